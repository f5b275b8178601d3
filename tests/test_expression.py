import dataclasses

import pytest

from voles.expression import (
    And, ExpressionError, Not, Or, Var, Xor, check, evaluate, literals, load, negate, nnf, parse, rows,
    text, truth_table, variables,
)

ABC = ["A", "B", "C"]


def same(left, right, inputs=ABC):
    return truth_table(parse(left, inputs), inputs) == truth_table(parse(right, inputs), inputs)


@pytest.mark.parametrize("spelling, plain", [
    ("A*B", "A&B"), ("A·B", "A&B"), ("A AND B", "A&B"), ("AB", "A&B"), ("A B", "A&B"), ("(A)(B)", "A&B"),
    ("A(B|C)", "A&(B|C)"), ("(A|B)(C|A)", "(A|B)&(C|A)"), ("ABC", "A&B&C"),
    ("~A", "!A"), ("¬A", "!A"), ("A'", "!A"), ("NOT A", "!A"), ("A''", "A"), ("!!A", "A"),
    ("A+B", "A|B"), ("A OR B", "A|B"),
    ("A XOR B", "A^B"),
    ("A NAND B", "!(A&B)"), ("A NOR B", "!(A|B)"), ("A XNOR B", "!(A^B)"),
    ("A|B&C", "A|(B&C)"), ("A^B&C", "A^(B&C)"), ("A|B^C", "A|(B^C)"), ("!A&B", "(!A)&B"),
    ("A'B", "(!A)&B"), ("!A B", "(!A)&B"), ("AB'", "A&!B"), ("(A|B)'", "!(A|B)"),
    ("A NAND B & C", "!(A&B)&C"), ("A NOR B NOR C", "!(!(A|B)|C)"), ("A | B XNOR C", "A|!(B^C)"),
])
def test_spellings(spelling, plain):
    assert same(spelling, plain)


def test_declared_name_wins_over_split():
    assert parse("AB", ["A", "B", "AB"]) == Var("AB")
    assert parse("A1A2", ["A1", "A2"]) == And((Var("A1"), Var("A2")))
    assert parse("AB", None) == Var("AB")


def test_flattening():
    assert parse("A&B&C") == And((Var("A"), Var("B"), Var("C")))
    assert parse("(A|B)|(C|A)") == Or((Var("A"), Var("B"), Var("C"), Var("A")))


@pytest.mark.parametrize("source, column, expected", [
    ("(A&B", 5, "expected ')'"),
    ("A&B)", 4, "no matching '('"),
    ("((A)", 5, "expected ')'"),
    ("A &", 4, "expected an operand"),
    ("& A", 1, "expected an operand"),
    ("A | | B", 5, "expected an operand"),
    ("A AND", 6, "expected an operand"),
    ("A $ B", 3, "unknown character '$'"),
    ("", 1, "expected an expression"),
    ("   ", 1, "expected an expression"),
    ("A & D", 5, "expected a declared input"),
])
def test_garbled(source, column, expected):
    with pytest.raises(ExpressionError) as caught:
        parse(source, ABC)
    assert caught.value.column == column
    assert str(caught.value).startswith(f"column {column}: ")
    assert expected in str(caught.value)


@pytest.mark.parametrize("source, inputs, expected", [
    ("A & !A", ["A"], "always 0"),
    ("A | !A", ["A"], "always 1"),
    ("(A^B)^(B^A)", ["A", "B"], "always 0"),
    ("A & B", ABC, "C is unused"),
    ("A & B1", ["A", "1A"], "Verilog identifier"),
    ("module & B", ["module", "B"], "Verilog keyword"),
    ("A & B", ["A", "B", "OR"], "operator word"),
    ("A & B", ["A", "B", "A"], "twice"),
])
def test_whole_function_rejected(source, inputs, expected):
    with pytest.raises(ExpressionError, match=r"^column 1: .*" + expected):
        load(source, inputs)


def test_check_takes_built_nodes():
    check(Xor((Var("A"), Var("B"))), ["A", "B"])
    with pytest.raises(ExpressionError, match="unused"):
        check(Var("A"), ["A", "B"])
    with pytest.raises(ExpressionError, match="declared inputs"):
        check(And((Var("A"), Var("B"))), ["A"])


def only_literal_negation(node):
    if isinstance(node, Not):
        return isinstance(node.arg, Var)
    if isinstance(node, (And, Or)):
        return all(only_literal_negation(arg) for arg in node.args)
    return isinstance(node, Var)


@pytest.mark.parametrize("source, inputs", [
    ("!((A1&A2)|B1)", ["A1", "A2", "B1"]),
    ("!(A^B)", ["A", "B"]),
    ("A^B^C", ABC),
    ("!(A XNOR B) | C''", ABC),
    ("(A NAND B) NOR !(C^A)", ABC),
])
def test_nnf(source, inputs):
    node = load(source, inputs)
    normal = nnf(node)
    assert only_literal_negation(normal)
    assert truth_table(normal, inputs) == truth_table(node, inputs)
    assert truth_table(negate(node), inputs) == [not value for value in truth_table(node, inputs)]
    assert len(literals(normal)) >= len(variables(node))


def test_nnf_shapes():
    a, b = Var("A"), Var("B")
    assert nnf(parse("!(A&B)")) == Or((Not(a), Not(b)))
    assert nnf(parse("A^B")) == Or((And((a, Not(b))), And((Not(a), b))))
    assert nnf(parse("!(A^B)")) == Or((And((a, b)), And((Not(a), Not(b)))))
    assert nnf(parse("!!(A|A)")) == Or((a, a))
    assert literals(nnf(parse("!((A1&A2)|B1)"))) == [Not(Var("A1")), Not(Var("A2")), Not(Var("B1"))]
    with pytest.raises(ValueError):
        literals(parse("A^B"))


def test_rows_and_evaluate():
    assert rows(["A", "B"]) == [
        {"A": False, "B": False}, {"A": False, "B": True}, {"A": True, "B": False}, {"A": True, "B": True}]
    assert truth_table(parse("A&!B"), ["A", "B"]) == [False, False, True, False]
    assert evaluate(parse("A^B^C"), {"A": True, "B": True, "C": True})
    assert variables(parse("A1 & (B|A1)'")) == {"A1", "B"}


@pytest.mark.parametrize("source", [
    "!((A1&A2)|B1)", "A^B^C", "!!A", "(A|B)&(C|!A)", "A&B^C|!(A^B)", "(A^B)&C", "!(A|B)'", "A NAND B NOR C XNOR A",
])
def test_text_round_trip(source):
    node = parse(source)
    assert parse(text(node)) == node
    assert parse(text(nnf(node))) == nnf(node)


def test_text_is_plain():
    assert text(parse("A1 A2 + B1'")) == "A1&A2|!B1"
    assert text(parse("(A+B)(C^D)")) == "(A|B)&(C^D)"


@pytest.mark.parametrize("node, field, value", [
    (Var("A"), "name", "B"),
    (Not(Var("A")), "arg", Var("B")),
    (And((Var("A"), Var("B"))), "args", ()),
])
def test_nodes_are_frozen(node, field, value):
    with pytest.raises(dataclasses.FrozenInstanceError):
        setattr(node, field, value)


def test_nodes_are_hashable():
    nodes = [Var("A"), Var("A"), Not(Var("A")), Not(Var("A")), Or((Var("A"), Not(Var("B"))))]
    assert len(set(nodes)) == 3
    assert {Not(Var("A")): 1}[nnf(parse("!!!A"))] == 1
