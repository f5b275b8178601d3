"""Switch-level evaluation of a cell from the transistors of its CDL netlist."""

import itertools
import re
from collections import defaultdict
from dataclasses import dataclass, field

SUPPLIES = {"VDD": "1", "VSS": "0"}
LEVELS = {"0": frozenset("0"), "1": frozenset("1"), "X": frozenset("01"), "Z": frozenset()}

# 2**10 trial evaluations stay well under a second for a cell; beyond that the nets are left at X
MOST_HELD = 10


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict = field(default_factory=dict)


@dataclass
class Netlist:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)

    @property
    def nets(self):
        names = dict.fromkeys(self.ports)
        for device in self.devices:
            names.update(dict.fromkeys((device.drain, device.gate, device.source, device.bulk)))
        return list(names)

    def pins(self, direction):
        return [port for port in self.ports if self.directions.get(port) == direction]


def _statements(text):
    """[line number, text] of each statement, continuations joined and plain comments dropped."""
    statements, last = [], None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if last is None:
                raise ValueError(f"line {number}: {line!r} continues nothing")
            last[1] += " " + line[1:].strip()
        elif line.upper().startswith("*.PININFO"):
            statements.append([number, line])
        elif line and not line.startswith("*"):
            last = [number, line]
            statements.append(last)
    return statements


def _device(words, where):
    if len(words) < 6:
        raise ValueError(f"{where}: a device needs M<name> drain gate source bulk model")
    name, drain, gate, source, bulk, model = words[:6]
    kinds = [kind for kind, mark in (("n", "nmos"), ("p", "pmos")) if mark in model.lower()]
    if len(kinds) != 1:
        raise ValueError(f"{where}: model {model} is neither an nmos nor a pmos")

    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not (key and equals and value):
            raise ValueError(f"{where}: {word!r} is not a name=value parameter")
        params[key.lower()] = value
    return Device(name, kinds[0], drain, gate, source, bulk, model, params)


def _pininfo(netlist, entries, where):
    for entry in entries:
        name, colon, direction = entry.partition(":")
        direction = direction.upper()
        if not colon or direction not in ("I", "O", "B"):
            raise ValueError(f"{where}: pin entry {entry!r} is not NAME:I, NAME:O or NAME:B")
        if name not in netlist.ports:
            raise ValueError(f"{where}: {name} is not a port of {netlist.name}")
        netlist.directions[name] = direction


def read_cdl(text, cell):
    netlist, opened, closed = None, None, False
    current, inside = None, False
    for number, line in _statements(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].upper()
        where = f"{cell}: line {number}: {line!r}"

        if keyword == ".SUBCKT":
            if current is not None:
                raise ValueError(f"{where}: .SUBCKT inside .SUBCKT {current}")
            if len(words) < 2:
                raise ValueError(f"{where}: .SUBCKT without a name")
            current = words[1]
            inside = current.upper() == cell.upper()
            if inside:
                if netlist is not None:
                    raise ValueError(f"{where}: second .SUBCKT {cell}")
                netlist = Netlist(current, [word for word in words[2:] if "=" not in word])
                opened = number
        elif keyword == ".ENDS":
            if current is None:
                raise ValueError(f"{where}: .ENDS outside a .SUBCKT")
            closed = closed or inside
            current, inside = None, False
        elif not inside:
            continue
        elif keyword == "*.PININFO":
            _pininfo(netlist, words[1:], where)
        elif keyword.startswith("M"):
            netlist.devices.append(_device(words, where))
        else:
            raise ValueError(f"{where}: only MOS devices can be evaluated")

    if netlist is None:
        raise ValueError(f"no .SUBCKT {cell} in the netlist")
    if not closed:
        raise ValueError(f"{cell}: line {opened}: .SUBCKT {cell} has no .ENDS")

    names = [device.name for device in netlist.devices]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ValueError(f"{cell}: device names used twice: {', '.join(twice)}")
    return netlist


def _level(value):
    if isinstance(value, bool) or value in (0, 1):
        return "1" if value else "0"
    text = str(value).upper()
    if text not in LEVELS:
        raise ValueError(f"{value!r} is not 0, 1, X or Z")
    return text


def _name(levels):
    return {frozenset("0"): "0", frozenset("1"): "1", frozenset(): "Z"}.get(frozenset(levels), "X")


def _join(count, pairs):
    parent = list(range(count))

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for first, second in pairs:
        parent[root(first)] = root(second)
    return [root(net) for net in range(count)]


def _between(pairs, drivers):
    """The switches with a driver at neither end; a driver is a fixed level that joins nothing."""
    return [(first, second) for first, second in pairs if first not in drivers and second not in drivers]


def _taps(pairs, drivers):
    """(net, driver) for each switch between a driver and a net that is not one."""
    for first, second in pairs:
        if second in drivers and first not in drivers:
            yield first, second
        elif first in drivers and second not in drivers:
            yield second, first


class _Circuit:
    def __init__(self, netlist):
        self.netlist = netlist
        self.nets = netlist.nets
        index = {net: i for i, net in enumerate(self.nets)}
        self.index = index
        self.switches = [(device.kind, index[device.drain], index[device.gate], index[device.source])
                         for device in netlist.devices]
        self.gates = sorted({gate for _, _, gate, _ in self.switches})
        self.limit = 4 * len(self.nets) + 10

    def drivers(self, inputs):
        netlist = self.netlist
        levels = {port: level for port, level in SUPPLIES.items() if port in netlist.ports}
        for name, value in inputs.items():
            if name not in netlist.ports or name in SUPPLIES or netlist.directions.get(name) == "O":
                raise ValueError(f"{netlist.name}: {name} is not an input port")
            levels[name] = _level(value)
        missing = [port for port in netlist.pins("I") if port not in inputs]
        if missing:
            raise ValueError(f"{netlist.name}: no value for input {', '.join(missing)}")
        return {self.index[name]: LEVELS[level] for name, level in levels.items() if level != "Z"}

    def settle(self, drivers, charge, assumed):
        """Net values, and whether closed switches join each net to a driver, once no net changes."""
        count = len(self.nets)
        values = ["X"] * count
        for _ in range(self.limit):
            closed, undecided = [], []
            for kind, drain, gate, source in self.switches:
                level = assumed.get(gate, values[gate])
                if level not in ("0", "1"):
                    undecided.append((drain, source))
                elif (level == "1") == (kind == "n"):
                    closed.append((drain, source))

            # groups joined by closed switches
            groups = _join(count, _between(closed, drivers))
            strong, held = defaultdict(set), defaultdict(set)
            for net in range(count):
                held[groups[net]] |= charge[net]
            for net, source in _taps(closed, drivers):
                strong[groups[net]] |= drivers[source]

            # what undecided switches could join
            wide = _join(count, _between(closed + undecided, drivers))
            reach, shared = defaultdict(set), defaultdict(set)
            for root in held:
                reach[wide[root]] |= strong[root]
                shared[wide[root]] |= held[root]
            for net, source in _taps(undecided, drivers):
                reach[wide[net]] |= drivers[source]

            settled = []
            for net in range(count):
                root = groups[net]
                if net in drivers:
                    outcomes = {_name(drivers[net])}
                elif strong[root]:
                    outcomes = {_name(strong[root])} | reach[wide[root]]
                else:
                    outcomes = {_name(held[root])} | reach[wide[root]] | shared[wide[root]]
                settled.append(outcomes.pop() if len(outcomes) == 1 else "X")

            if settled == values:
                return values, [net in drivers or bool(strong[groups[net]]) for net in range(count)]
            values = settled
        raise RuntimeError(f"{self.netlist.name}: nets still change after {self.limit} passes")

    def loops(self, values, drivers):
        """The seed nets of each loop, a cycle of groups through the switches of undecided gates."""
        count = len(self.nets)
        decided = [values[gate] in ("0", "1") for gate in range(count)]
        closed = [(drain, source) for kind, drain, gate, source in self.switches
                  if decided[gate] and (values[gate] == "1") == (kind == "n")]
        groups = _join(count, _between(closed, drivers))

        # gate edges between groups
        edges, leads = defaultdict(set), defaultdict(set)
        for _, drain, gate, source in self.switches:
            if decided[gate] or gate in drivers:
                continue
            for end in (drain, source):
                if end not in drivers:
                    edges[groups[gate]].add(groups[end])
                    leads[gate].add(groups[end])

        found = []
        for component in _components(edges):
            if len(component) == 1 and not component & edges[next(iter(component))]:
                continue
            seeds = sorted(gate for gate, reached in leads.items() if groups[gate] in component and reached & component)
            found.append(seeds)
        return found

    def evaluate(self, inputs, stored=None):
        drivers = self.drivers(inputs)
        if stored is None:
            return self.combinational(drivers)

        charge = [LEVELS[level] for level in stored]
        values, _ = self.settle(drivers, charge, {})
        loops = self.loops(values, drivers)

        # each loop first keeps the levels it held when it closed
        known = [seeds for seeds in loops if all(stored[net] in ("0", "1") for net in seeds)]
        guessed = [seeds for seeds in loops if seeds not in known]
        kept = {}
        if known:
            assumed = {net: stored[net] for seeds in known for net in seeds}
            trial, _ = self.settle(drivers, charge, assumed)

            # A seed that settles to X is driven against the level it was given. Its loop is left unassumed,
            # so it stays X, because trying the other level would let the driver win every fight.
            for seeds in known:
                found = [trial[net] for net in seeds]
                if all(level in (stored[net], "Z") for net, level in zip(seeds, found)):
                    kept.update((net, stored[net]) for net in seeds)
                elif "X" not in found:
                    guessed.append(seeds)

        # the other loops try both levels of their seeds
        held = [net for seeds in guessed for net in seeds]
        if not held or len(held) > MOST_HELD:
            return self.assuming(drivers, charge, kept)

        states = []
        for guess in itertools.product("01", repeat=len(held)):
            assumed = {**kept, **dict(zip(held, guess))}
            # a guessed seed holds the charge of its guess, since its stored level is unknown or has failed
            trial_charge = list(charge)
            for net, level in zip(held, guess):
                trial_charge[net] = LEVELS[level]
            trial, _ = self.settle(drivers, trial_charge, assumed)

            # a fight in any guess leaves every guessed loop at X
            if any(trial[net] == "X" for net in assumed):
                return self.assuming(drivers, charge, kept)
            if all(trial[net] in (level, "Z") for net, level in assumed.items()):
                states.append([assumed.get(net, level) for net, level in enumerate(trial)])
        if not states:
            return self.assuming(drivers, charge, kept)

        columns = zip(*states)
        return [column[0] if len(set(column)) == 1 else "X" for column in columns]

    def assuming(self, drivers, charge, assumed):
        values, _ = self.settle(drivers, charge, assumed)
        return [assumed.get(net, level) for net, level in enumerate(values)]

    def combinational(self, drivers):
        charge = [LEVELS["Z"]] * len(self.nets)
        values, driven = self.settle(drivers, charge, {})

        # nets held only by their own devices
        held = [net for net in self.gates if values[net] in ("X", "Z") and not driven[net]]
        if not held or len(held) > MOST_HELD:
            return values

        states = []
        for guess in itertools.product("01", repeat=len(held)):
            assumed = dict(zip(held, guess))
            trial, _ = self.settle(drivers, charge, assumed)
            if all(trial[net] in (level, "Z") for net, level in assumed.items()):
                states.append([assumed.get(net, level) for net, level in enumerate(trial)])
        if not states:
            return values

        columns = zip(*states)
        return [column[0] if len(set(column)) == 1 else "X" for column in columns]


def evaluate(netlist, inputs):
    circuit = _Circuit(netlist)
    return dict(zip(circuit.nets, circuit.evaluate(inputs)))


def evaluate_sequence(netlist, vectors, start=None):
    """Net values after each vector, every step starting from the last; start gives stored levels of named nets."""
    circuit = _Circuit(netlist)
    stored = ["X"] * len(circuit.nets)
    for net, value in (start or {}).items():
        if net not in circuit.index:
            raise ValueError(f"{netlist.name} has no net {net}")
        stored[circuit.index[net]] = _level(value)
    results = []
    for vector in vectors:
        stored = circuit.evaluate(vector, stored)
        results.append(dict(zip(circuit.nets, stored)))
    return results


def _components(edges):
    """The strongly connected sets of nodes of a graph given as {node: {successor}}."""
    nodes = set(edges) | {node for targets in edges.values() for node in targets}

    def reached(node):
        seen, pending = set(), [node]
        while pending:
            for target in edges.get(pending.pop(), ()):
                if target not in seen:
                    seen.add(target)
                    pending.append(target)
        return seen

    forward = {node: reached(node) for node in nodes}
    components, placed = [], set()
    for node in sorted(nodes):
        if node not in placed:
            component = {node} | {other for other in forward[node] if node in forward[other]}
            placed |= component
            components.append(component)
    return components


def table(netlist):
    inputs, outputs = netlist.pins("I"), netlist.pins("O")
    circuit = _Circuit(netlist)
    rows = []
    for index in range(2 ** len(inputs)):
        row = {name: str(index >> (len(inputs) - 1 - bit) & 1) for bit, name in enumerate(inputs)}
        values = dict(zip(circuit.nets, circuit.evaluate(row)))
        rows.append((row, {name: values[name] for name in outputs}))
    return rows


def compare(netlist, expression_text, output, inputs):
    """One message for each input row where output is not the expression's value."""
    # imported here so that evaluation alone does not need the expression parser
    from voles import expression

    inputs = list(inputs)
    if output not in netlist.nets:
        raise ValueError(f"{netlist.name} has no net {output}")
    node = expression.load(expression_text, inputs)
    circuit = _Circuit(netlist)

    messages = []
    for row in expression.rows(inputs):
        found = dict(zip(circuit.nets, circuit.evaluate(row)))[output]
        expected = "1" if expression.evaluate(node, row) else "0"
        if found != expected:
            setting = " ".join(f"{name}={_level(row[name])}" for name in inputs)
            messages.append(f"{netlist.name} at {setting}: {output} is {found}, expected {expected}")
    return messages
