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

    def evaluate(self, inputs, stored=None):
        drivers = self.drivers(inputs)
        if stored is None:
            charge = [LEVELS["Z"]] * len(self.nets)
        else:
            charge = [LEVELS[level] for level in stored]
        values, driven = self.settle(drivers, charge, {})

        # nets held only by their own devices
        held = [net for net in self.gates if values[net] in ("X", "Z") and not driven[net]]
        if not held or len(held) > MOST_HELD:
            return values

        states = []
        for guess in itertools.product("01", repeat=len(held)):
            assumed = dict(zip(held, guess))
            # an unknown stored charge takes the assumed level; a known one must agree with it
            trial_charge = list(charge)
            for net, level in assumed.items():
                if level in charge[net]:
                    trial_charge[net] = LEVELS[level]
            trial, _ = self.settle(drivers, trial_charge, assumed)
            if all(trial[net] in (level, "Z") for net, level in assumed.items()):
                trial = [assumed.get(net, level) for net, level in enumerate(trial)]
                states.append((guess, trial))
        if not states:
            return values

        # a bistable stays in its previous state while that state is still self-consistent
        if stored is not None:
            previous = [stored[net] for net in held]
            kept = [state for state in states
                    if all(old not in ("0", "1") or old == new for old, new in zip(previous, state[0]))]
            states = kept or states

        columns = zip(*(trial for _, trial in states))
        return [column[0] if len(set(column)) == 1 else "X" for column in columns]


def evaluate(netlist, inputs):
    circuit = _Circuit(netlist)
    return dict(zip(circuit.nets, circuit.evaluate(inputs)))


def evaluate_sequence(netlist, vectors):
    circuit = _Circuit(netlist)
    stored = ["X"] * len(circuit.nets)
    results = []
    for vector in vectors:
        stored = circuit.evaluate(vector, stored)
        results.append(dict(zip(circuit.nets, stored)))
    return results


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
