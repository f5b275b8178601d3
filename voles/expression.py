"""Boolean cell functions: parsing, checks and negation normal form for synthesis."""

import re
from dataclasses import dataclass

WORDS = {"NOT", "AND", "OR", "XOR", "NAND", "NOR", "XNOR"}

VERILOG_KEYWORDS = frozenset("""
    always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config
    deassign default defparam design disable edge else end endcase endconfig endfunction
    endgenerate endmodule endprimitive endspecify endtable endtask event for force forever
    fork function generate genvar highz0 highz1 if ifnone incdir include initial inout input
    instance integer join large liblist library localparam macromodule medium module nand
    negedge nmos nor noshowcancelled not notif0 notif1 or output parameter pmos posedge
    primitive pull0 pull1 pulldown pullup pulsestyle_ondetect pulsestyle_onevent rcmos real
    realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1 scalared showcancelled
    signed small specify specparam strong0 strong1 supply0 supply1 table task time tran
    tranif0 tranif1 tri tri0 tri1 triand trior trireg unsigned use uwire vectored wait wand
    weak0 weak1 while wire wor xnor xor
""".split())

VERILOG_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
NAME_START = set("ABCDEFGHIJKLMNOPQRSTUVWXYZabcdefghijklmnopqrstuvwxyz_")
NAME_BODY = NAME_START | set("0123456789")

SYMBOLS = {
    "!": "not", "~": "not", "¬": "not", "'": "prime",
    "&": "and", "*": "and", "·": "and",
    "|": "or", "+": "or",
    "^": "xor",
    "(": "(", ")": ")",
}


class ExpressionError(ValueError):
    def __init__(self, column, reason):
        super().__init__(f"column {column}: {reason}")
        self.column = column
        self.reason = reason


class _Node:
    def __str__(self):
        return text(self)


@dataclass(frozen=True)
class Var(_Node):
    name: str


@dataclass(frozen=True)
class Not(_Node):
    arg: _Node


@dataclass(frozen=True)
class _Group(_Node):
    args: tuple

    def __post_init__(self):
        flat = []
        for arg in self.args:
            if not isinstance(arg, _Node):
                raise TypeError(f"{type(self).__name__} argument {arg!r} is not an expression node")
            flat.extend(arg.args if type(arg) is type(self) else [arg])
        if not flat:
            raise ValueError(f"{type(self).__name__} needs at least one argument")
        object.__setattr__(self, "args", tuple(flat))


@dataclass(frozen=True)
class And(_Group):
    pass


@dataclass(frozen=True)
class Or(_Group):
    pass


@dataclass(frozen=True)
class Xor(_Group):
    pass


@dataclass(frozen=True)
class _Token:
    kind: str
    value: str
    column: int

    def describe(self):
        return "the end of the expression" if self.kind == "end" else f"'{self.value}'"


def _split(word, names):
    """Declared names that spell out word, longest name first at each step, or None."""
    if not word:
        return []
    for name in names:
        if word.startswith(name):
            rest = _split(word[len(name):], names)
            if rest is not None:
                return [name] + rest
    return None


def _tokens(source, inputs):
    declared = None if inputs is None else sorted(dict.fromkeys(inputs), key=len, reverse=True)
    found = []
    index = 0
    while index < len(source):
        char = source[index]
        column = index + 1

        if char.isspace():
            index += 1
            continue

        if char in SYMBOLS:
            found.append(_Token(SYMBOLS[char], char, column))
            index += 1
            continue

        if char not in NAME_START:
            reason = f"expected a name, an operator or a parenthesis but found unknown character '{char}'"
            found.append(_Token("error", reason, column))
            break

        end = index
        while end < len(source) and source[end] in NAME_BODY:
            end += 1
        word = source[index:end]
        index = end
        if word in WORDS:
            found.append(_Token(word.lower(), word, column))
        elif declared is None or word in declared:
            found.append(_Token("name", word, column))
        else:
            parts = _split(word, declared)
            if parts is None:
                known = ", ".join(inputs) if inputs else "none"
                reason = f"expected a declared input ({known}) but found '{word}'"
                found.append(_Token("error", reason, column))
                break
            offset = column
            for part in parts:
                found.append(_Token("name", part, offset))
                offset += len(part)

    last = len(source.rstrip()) + 1
    found.append(_Token("end", "", last))
    return found


class _Parser:
    OPERAND_START = {"name", "(", "not"}

    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        token = self.tokens[self.position]
        if token.kind == "error":
            raise ExpressionError(token.column, token.value)
        return token

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def top(self):
        node = self.disjunction()
        token = self.peek()
        if token.kind != "end":
            unmatched = " with no matching '('" if token.kind == ")" else ""
            reason = f"expected an operator or the end of the expression but found {token.describe()}{unmatched}"
            raise ExpressionError(token.column, reason)
        return node

    def disjunction(self):
        node = self.exclusive()
        while self.peek().kind in ("or", "nor"):
            kind = self.take().kind
            node = Or((node, self.exclusive()))
            if kind == "nor":
                node = Not(node)
        return node

    def exclusive(self):
        node = self.conjunction()
        while self.peek().kind in ("xor", "xnor"):
            kind = self.take().kind
            node = Xor((node, self.conjunction()))
            if kind == "xnor":
                node = Not(node)
        return node

    def conjunction(self):
        node = self.unary()
        while True:
            kind = self.peek().kind
            if kind in ("and", "nand"):
                self.take()
            elif kind not in self.OPERAND_START:
                return node
            node = And((node, self.unary()))
            if kind == "nand":
                node = Not(node)

    def unary(self):
        if self.peek().kind == "not":
            self.take()
            return Not(self.unary())
        node = self.primary()
        while self.peek().kind == "prime":
            self.take()
            node = Not(node)
        return node

    def primary(self):
        token = self.take()
        if token.kind == "name":
            return Var(token.value)
        if token.kind == "(":
            node = self.disjunction()
            closing = self.peek()
            if closing.kind != ")":
                raise ExpressionError(
                    closing.column,
                    f"expected ')' to close the '(' at column {token.column} but found {closing.describe()}")
            self.take()
            return node
        raise ExpressionError(token.column, f"expected an operand or '(' but found {token.describe()}")


def parse(source, inputs=None):
    if not source.strip():
        raise ExpressionError(1, "expected an expression but found nothing")
    return _Parser(_tokens(source, inputs)).top()


def _check_names(inputs):
    seen = set()
    for name in inputs:
        if not isinstance(name, str) or not VERILOG_NAME.fullmatch(name):
            raise ExpressionError(1, f"expected a Verilog identifier as input name but found {name!r}")
        if name in VERILOG_KEYWORDS:
            raise ExpressionError(1, f"expected an input name but found the Verilog keyword '{name}'")
        if name in WORDS:
            raise ExpressionError(1, f"expected an input name but found the operator word '{name}'")
        if name in seen:
            raise ExpressionError(1, f"expected each input once but found '{name}' twice")
        seen.add(name)


def check(node, inputs):
    _check_names(inputs)

    used = variables(node)
    unknown = sorted(used - set(inputs))
    if unknown:
        raise ExpressionError(1, f"expected only declared inputs but found {', '.join(unknown)}")
    unused = [name for name in inputs if name not in used]
    if unused:
        verb = "is" if len(unused) == 1 else "are"
        names = ", ".join(unused)
        raise ExpressionError(1, f"expected every declared input in the expression but {names} {verb} unused")

    table = truth_table(node, inputs)
    if all(table) or not any(table):
        raise ExpressionError(1, f"expected a function of the inputs but the expression is always {int(table[0])}")


def load(source, inputs):
    inputs = list(inputs)
    _check_names(inputs)
    node = parse(source, inputs)
    check(node, inputs)
    return node


def _push(node, negative):
    if isinstance(node, Var):
        return Not(node) if negative else node
    if isinstance(node, Not):
        return _push(node.arg, not negative)
    if isinstance(node, And):
        return (Or if negative else And)(tuple(_push(arg, negative) for arg in node.args))
    if isinstance(node, Or):
        return (And if negative else Or)(tuple(_push(arg, negative) for arg in node.args))
    if isinstance(node, Xor):
        return _xor(node.args, negative)
    raise TypeError(f"not an expression node: {node!r}")


def _xor(args, negative):
    if len(args) == 1:
        return _push(args[0], negative)

    # fold from the left: (a ^ b) ^ c
    head, last = args[:-1], args[-1]
    if negative:
        return Or((And((_xor(head, False), _push(last, False))), And((_xor(head, True), _push(last, True)))))
    return Or((And((_xor(head, False), _push(last, True))), And((_xor(head, True), _push(last, False)))))


def nnf(node):
    return _push(node, False)


def negate(node):
    return nnf(Not(node))


def evaluate(node, values):
    if isinstance(node, Var):
        return bool(values[node.name])
    if isinstance(node, Not):
        return not evaluate(node.arg, values)
    if isinstance(node, And):
        return all(evaluate(arg, values) for arg in node.args)
    if isinstance(node, Or):
        return any(evaluate(arg, values) for arg in node.args)
    if isinstance(node, Xor):
        return sum(evaluate(arg, values) for arg in node.args) % 2 == 1
    raise TypeError(f"not an expression node: {node!r}")


def variables(node):
    if isinstance(node, Var):
        return {node.name}
    if isinstance(node, Not):
        return variables(node.arg)
    return set().union(*(variables(arg) for arg in node.args))


def rows(inputs):
    count = len(inputs)
    return [{name: bool(index >> (count - 1 - bit) & 1) for bit, name in enumerate(inputs)}
            for index in range(2 ** count)]


def truth_table(node, inputs):
    return [evaluate(node, row) for row in rows(inputs)]


def literals(node):
    if isinstance(node, Var) or (isinstance(node, Not) and isinstance(node.arg, Var)):
        return [node]
    if isinstance(node, (And, Or)):
        return [leaf for arg in node.args for leaf in literals(arg)]
    raise ValueError(f"{text(node)} is not in negation normal form")


PRECEDENCE = {Or: 1, Xor: 2, And: 3, Not: 4, Var: 5}
JOINERS = {Or: "|", Xor: "^", And: "&"}


def text(node):
    if isinstance(node, Var):
        return node.name
    if isinstance(node, Not):
        inner = text(node.arg)
        return "!" + (inner if isinstance(node.arg, (Var, Not)) else f"({inner})")

    level = PRECEDENCE[type(node)]
    parts = []
    for arg in node.args:
        part = text(arg)
        if len(node.args) > 1 and PRECEDENCE[type(_single(arg))] < level:
            part = f"({part})"
        parts.append(part)
    return JOINERS[type(node)].join(parts)


def _single(node):
    """A one-argument group prints as its argument, so it binds like it."""
    while isinstance(node, _Group) and len(node.args) == 1:
        node = node.args[0]
    return node
