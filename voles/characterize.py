"""Liberty of the library from ngspice runs on the netlists that signoff extract writes."""

import argparse
import concurrent.futures
import dataclasses
import itertools
import math
import re
import sys
import time
from pathlib import Path

from voles import expression, lef, library, liberty_view, spice, template
from voles.template import ROOT

SLEWS = (0.02, 0.075, 0.15, 0.3, 0.6, 1.2, 2.4)          # ns, 20% to 80% of a linear ramp
LOADS = (0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16)     # pF
DATASHEET_POINT = (1, 2)                                 # 100 ps from 10% to 90%, and 10 fF
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
START = 0.2            # ns, the first input edge
SETTLE = 1.5           # ns after a ramp before the next edge, at the least load
SETTLE_PER_PF = 150.0  # ns more per pF of load
SETTLED = 0.01         # share of VDD within which an output ends each window
TAIL = 0.05            # ns simulated past the end, so that the last window's end is a time point
MAX_STEP = 0.01        # ns; ngspice's own step control overstates transitions by up to a third at slow ramps
OUTPUT = ROOT / "build" / "views" / "lib"
RUNS = ROOT / "build" / "characterize"
PREFIX = "voles"
FIGURE = re.compile(rf"^{PREFIX} (\w+) = (.*)$")
FAILED = re.compile(r"^\s*(?:Error: measure\s+(\w+)|meas\w*\s+tran\s+(\w+)\b.*failed)", re.I)
BROKEN = re.compile(r"error|abort|timestep too small", re.I)
POINT_FIGURE = re.compile(r"^p(\d)(\d)_s(\d+)_(\w+)$")
LEAK_FIGURE = re.compile(r"^leak_l(\d+)_(\d+)$")


class CharacterisationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Slot:
    """An input of a cell and one level of the others, which are held. A held slot has two instances in
    the deck, one for each edge, and any other slot one."""
    index: int
    cell: str
    pin: str
    output: str
    side: tuple         # ((pin, level), ...)
    sense: str          # negative or positive as the output follows the input; held where it does not move
    level: bool = False # the output's level where it is held

    def describe(self):
        held = ", ".join(f"{pin}={int(level)}" for pin, level in self.side)
        text = f"{self.cell} {self.pin} to {self.output}" + (f" with {held}" if held else "")
        return text + (" (output held)" if self.sense == "held" else "")

    def edges(self):
        """Output edge in the first window (input rising) and in the second (input falling)."""
        return {"negative": ("fall", "rise"), "positive": ("rise", "fall")}[self.sense]


@dataclasses.dataclass
class Run:
    corner: spice.Corner
    cells: dict
    slots: list
    ports: dict
    leakage: dict       # cell: (instance prefix, inputs)
    text: str
    expected: list


def ports(cell, extracted=spice.EXTRACTED):
    path = Path(extracted) / f"{cell}.spice"
    if not path.exists():
        raise CharacterisationError(f"{cell}: no extracted netlist {path}; run make extract")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", path.read_text(), re.M | re.I)
    if not match:
        raise CharacterisationError(f"{cell}: {path} has no .subckt {cell}")
    return match[1].split()


def side_states(function, inputs, pin):
    """(side state, sense, output level where held) for every level of the inputs other than pin."""
    others = [name for name in inputs if name != pin]
    found = []
    for levels in itertools.product((False, True), repeat=len(others)):
        values = dict(zip(others, levels))
        low = expression.evaluate(function, {**values, pin: False})
        high = expression.evaluate(function, {**values, pin: True})
        sense = "held" if low == high else ("negative" if high < low else "positive")
        found.append((tuple(zip(others, levels)), sense, low))
    if all(sense == "held" for _, sense, _ in found):
        raise CharacterisationError(f"input {pin} never changes the output")
    return found


def inputs_of(cell):
    if isinstance(cell, library.Generated):
        return list(cell.inputs)
    pins = lef.directions(cell.netlist.read_text(), cell.name)
    inputs = [pin for pin, kind in pins.items() if kind == "INPUT"]
    if inputs:
        raise CharacterisationError(f"{cell.name}: a hand cell with inputs has no characterisation bench yet")
    return []


def split(cells):
    """(cells of the shared deck, flip-flops). A flip-flop has benches of its own in voles.flop and
    voles.constraints; any other hand cell with inputs still stops the run in inputs_of."""
    flops = {name: cell for name, cell in cells.items() if isinstance(cell, library.Hand) and cell.flop}
    return {name: cell for name, cell in cells.items() if name not in flops}, flops


def slots_of(cells):
    found = []
    for cell in cells.values():
        if isinstance(cell, library.Hand):
            continue
        for pin in cell.inputs:
            try:
                states_of_pin = side_states(cell.function, cell.inputs, pin)
            except CharacterisationError as error:
                raise CharacterisationError(f"{cell.name}: {error}") from error
            for side, sense, level in states_of_pin:
                found.append(Slot(len(found), cell.name, pin, cell.output, side, sense, level))
    return found


def timing(point):
    """(ramp, first edge, second edge, end) in ns at one table point."""
    ramp = SLEWS[point[0]] / (SLEW_HIGH - SLEW_LOW)
    window = ramp + SETTLE + SETTLE_PER_PF * LOADS[point[1]]
    return ramp, START, START + window, START + 2 * window


def points():
    return list(itertools.product(range(len(SLEWS)), range(len(LOADS))))


def node(prefix, port):
    return f"{prefix}_{port.lower()}"


def instance(prefix, cell, cell_ports, sources):
    """An instance with its own VDD source, inputs driven by {pin: source value} and every output loaded."""
    lines = [f"x{prefix} {' '.join('0' if port == 'VSS' else node(prefix, port) for port in cell_ports)} {cell}",
             f"v{prefix}_vdd {node(prefix, 'VDD')} 0 'vdd'"]
    for pin, value in sources.items():
        lines.append(f"v{prefix}_{pin.lower()} {node(prefix, pin)} 0 {value}")
    for port in cell_ports:
        if port not in sources and port not in ("VDD", "VSS"):
            lines.append(f"c{prefix}_{port.lower()} {node(prefix, port)} 0 'load'")
    return lines


def held_prefixes(slot):
    """Instances of a held slot, the input rising in the first and falling in the second."""
    return f"s{slot.index}", f"s{slot.index}f"


def figure_name(point, slot, figure):
    return f"p{point[0]}{point[1]}_s{slot.index}_{figure}"


def measures(slot, point, vdd):
    """Control lines that measure one slot at one point, and the names of the figures they print."""
    _, first, second, end = timing(point)
    prefix = f"s{slot.index}"
    pin, out = f"v({node(prefix, slot.pin)})", f"v({node(prefix, slot.output)})"
    half = vdd / 2
    lines, names = [], []
    if slot.sense == "held":
        for window, held in enumerate(held_prefixes(slot), 1):
            name = lambda figure: figure_name(point, slot, f"{figure}{window}")
            lines += [f"meas tran {name('supply')} integ i(v{held}_vdd) from={first:g}n to={second:g}n",
                      f"meas tran {name('end')} find v({node(held, slot.output)}) at={second:g}n"]
            names += [name("supply"), name("end")]
        return lines, names
    windows = ((1, first, second, "rise", slot.edges()[0]), (2, second, end, "fall", slot.edges()[1]))
    for window, start, stop, edge_in, edge_out in windows:
        low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
        begin, finish = (low, high) if edge_out == "rise" else (high, low)
        name = lambda figure: figure_name(point, slot, f"{figure}{window}")
        lines += [
            f"meas tran {name('delay')} trig {pin} val={half:g} td={start:g}n {edge_in}=1 "
            f"targ {out} val={half:g} td={start:g}n {edge_out}=1",
            f"meas tran {name('slew')} trig {out} val={begin:g} td={start:g}n {edge_out}=1 "
            f"targ {out} val={finish:g} td={start:g}n {edge_out}=1",
            f"meas tran {name('supply')} integ i(v{prefix}_vdd) from={start:g}n to={stop:g}n",
            f"meas tran {name('input')} integ i(v{prefix}_{slot.pin.lower()}) from={start:g}n to={stop:g}n",
            f"meas tran {name('end')} find {out} at={stop:g}n",
        ]
        names += [name(figure) for figure in ("delay", "slew", "supply", "input", "end")]
    return lines, names


def states(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((False, True), repeat=len(inputs))]


def deck(corner, cells, extracted=spice.EXTRACTED):
    """The control script of one corner, with the names of every figure that it must print."""
    names = sorted(cells)
    slots = slots_of(cells)
    cell_ports = {name: ports(name, extracted) for name in names}
    lines = [f"voles_hv characterisation at {corner.name}", *spice.header(corner, names, extracted),
             f".param slew={SLEWS[0]}n ramp='slew/{SLEW_HIGH - SLEW_LOW:g}' load={LOADS[0]}p first={START}n second=2n end=4n"]

    # one instance an arc and side state, input rising then falling
    for slot in slots:
        sources = {pin: ("'vdd'" if level else "0") for pin, level in slot.side}
        lines.append(f"* {slot.describe()}")
        if slot.sense != "held":
            sources[slot.pin] = "pwl(0 0 'first' 0 'first+ramp' 'vdd' 'second' 'vdd' 'second+ramp' 0)"
            lines += instance(f"s{slot.index}", slot.cell, cell_ports[slot.cell], sources)
            continue

        # Each edge of a held input has an instance of its own that starts from the operating point of the
        # state before it. A node that floats in that state is recharged by leakage between rare edges, and
        # an edge that followed the other one by a few ns would miss that charge.
        rising, falling = held_prefixes(slot)
        sources[slot.pin] = "pwl(0 0 'first' 0 'first+ramp' 'vdd')"
        lines += instance(rising, slot.cell, cell_ports[slot.cell], sources)
        sources[slot.pin] = "pwl(0 'vdd' 'first' 'vdd' 'first+ramp' 0)"
        lines += instance(falling, slot.cell, cell_ports[slot.cell], sources)

    # one instance a cell for leakage, its inputs on parameters
    leakage = {}
    for number, name in enumerate(names):
        inputs = inputs_of(cells[name])
        missing = [pin for pin in inputs if pin not in cell_ports[name]]
        if missing:
            raise CharacterisationError(f"{name}: the extracted netlist has no port {', '.join(missing)}")
        prefix = f"l{number}"
        leakage[name] = (prefix, inputs)
        lines.append(f"* {name} leakage")
        if inputs:
            lines.append(".param " + " ".join(f"{prefix}_{pin.lower()}=0" for pin in inputs))
        lines += instance(prefix, name, cell_ports[name], {pin: f"'{prefix}_{pin.lower()}'" for pin in inputs})

    control, expected = [".control"], []
    for point in points():
        ramp, first, second, end = timing(point)
        control += [f"* slew {SLEWS[point[0]]} ns, load {LOADS[point[1]]} pF",
                    f"alterparam slew={SLEWS[point[0]]}n", f"alterparam load={LOADS[point[1]]}p",
                    f"alterparam first={first:g}n", f"alterparam second={second:g}n", f"alterparam end={end:g}n",
                    f'echo "{PREFIX} point = {point[0]}{point[1]}"',
                    "reset", f"tran {ramp / 20:g}n {end + TAIL:g}n 0 {MAX_STEP:g}n"]
        for slot in slots:
            slot_lines, slot_names = measures(slot, point, corner.vdd)
            control += slot_lines
            control += [f'echo "{PREFIX} {figure} = $&{figure}"' for figure in slot_names]
            expected += slot_names
        control.append("destroy all")

    control.append(f'echo "{PREFIX} point = leakage"')
    for name in names:
        prefix, inputs = leakage[name]
        for number, state in enumerate(states(inputs)):
            figure = f"leak_{prefix}_{number}"
            control += [f"alterparam {prefix}_{pin.lower()}={corner.vdd if state[pin] else 0:g}" for pin in inputs]
            control += ["reset", "op", f"let {figure} = i(v{prefix}_vdd)", f'echo "{PREFIX} {figure} = $&{figure}"',
                        "destroy all"]
            expected.append(figure)

    control += [".endc", ".end"]
    return Run(corner, cells, slots, cell_ports, leakage, "\n".join(lines + control) + "\n", expected)


def where(run, name):
    """The cell, arc and point of a figure's name, for messages."""
    match = POINT_FIGURE.match(name)
    if match and int(match[3]) < len(run.slots):
        slot = run.slots[int(match[3])]
        return (f"{slot.describe()} at slew {SLEWS[int(match[1])]} ns and load {LOADS[int(match[2])]} pF "
                f"({match[4]})")
    match = LEAK_FIGURE.match(name)
    if match:
        for cell, (prefix, inputs) in run.leakage.items():
            if prefix == f"l{match[1]}" and int(match[2]) < 2 ** len(inputs):
                state = states(inputs)[int(match[2])]
                held = ", ".join(f"{pin}={int(level)}" for pin, level in state.items())
                return f"{cell} leakage" + (f" with {held}" if held else "")
    return name


def marked(value):
    """The words for a point marker such as 34 or leakage."""
    if value == "leakage":
        return "the leakage operating points"
    if re.fullmatch(r"\d\d", value) and int(value[0]) < len(SLEWS) and int(value[1]) < len(LOADS):
        return f"the transient at slew {SLEWS[int(value[0])]} ns and load {LOADS[int(value[1])]} pF"
    raise CharacterisationError(f"unparsed point marker {value!r}")


def figures(printed, expected, label, place):
    """{figure: value} from one session's output. A failed measure, an ngspice error, a garbled, infinite or
    missing figure stops it; place names a figure's cell, arc and point in the message."""
    found, point = {}, "the set-up"
    for line in printed.splitlines():
        failed = FAILED.match(line)
        if failed:
            raise CharacterisationError(f"{label}: {place(failed[1] or failed[2])}: the measure failed: {line.strip()}")
        if not line.startswith(PREFIX + " "):
            if BROKEN.search(line):
                raise CharacterisationError(f"{label}: ngspice failed in {point}: {line.strip()}")
            continue
        match = FIGURE.match(line)
        if not match:
            raise CharacterisationError(f"{label}: unparsed line {line!r}")
        name, value = match[1], match[2].strip()
        if name == "point":
            point = marked(value)
            continue
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise CharacterisationError(f"{label}: {place(name)}: {value!r} is not a number")
        found[name] = number
    missing = [name for name in expected if name not in found]
    if missing:
        raise CharacterisationError(f"{label}: {place(missing[0])}: no figure printed"
                                    + (f" ({len(missing)} figures missing in all)" if len(missing) > 1 else ""))
    return found


def parse(run, printed):
    """{figure: value} from a characterisation session's output."""
    return figures(printed, run.expected, run.corner.name, lambda name: where(run, name))


def leakage_of(run, figures):
    """{cell: [(state, power in W)]}; the supply current is negative where the supply delivers."""
    found = {}
    for cell, (prefix, inputs) in run.leakage.items():
        found[cell] = [(state, -run.corner.vdd * figures[f"leak_{prefix}_{number}"])
                       for number, state in enumerate(states(inputs))]
    return found


def settled(run, figures, point, slot, window, target):
    value = figures[figure_name(point, slot, f"end{window}")]
    if abs(value - target) > SETTLED * run.corner.vdd:
        raise CharacterisationError(
            f"{run.corner.name}: {where(run, figure_name(point, slot, f'end{window}'))}: the output "
            f"ended at {value:.4g} V, not within {SETTLED:.0%} of {target:g} V")


def tables(run, figures, leakage):
    """{(cell, pin): arc} with 7x7 tables in ns and pJ, each the worst switching side state, the pin's
    capacitances in pF, and the energy of each edge of a held side state, from the operating point
    before it, against the input transition."""
    vdd = run.corner.vdd
    found = {}
    for slot in run.slots:
        mean_leakage = sum(power for _, power in leakage[slot.cell]) / len(leakage[slot.cell])
        arc = found.setdefault((slot.cell, slot.pin), {"senses": set(), "output": slot.output, "held": {},
                                                       "rise_capacitance": 0.0, "fall_capacitance": 0.0})
        arc["senses"].add(slot.sense)
        for point in points():
            _, first, second, end = timing(point)
            lengths = {1: second - first, 2: end - second}
            if slot.sense == "held":
                for window, edge in ((1, "rise"), (2, "fall")):
                    settled(run, figures, point, slot, window, vdd if slot.level else 0.0)
                    if point[1] == DATASHEET_POINT[1]:
                        energy = -vdd * figures[figure_name(point, slot, f"supply{window}")] - mean_leakage * (second - first) * 1e-9
                        arc["held"].setdefault(slot.side, {}).setdefault(f"{edge}_power", {})[point[0]] = energy * 1e12
                continue
            for window, edge in ((1, slot.edges()[0]), (2, slot.edges()[1])):
                figure = lambda name: figures[figure_name(point, slot, f"{name}{window}")]
                settled(run, figures, point, slot, window, vdd if edge == "rise" else 0.0)
                energy = -vdd * figure("supply") - mean_leakage * lengths[window] * 1e-9
                if edge == "rise":
                    energy -= LOADS[point[1]] * 1e-12 * vdd ** 2
                values = {f"cell_{edge}": figure("delay") * 1e9, f"{edge}_transition": figure("slew") * 1e9,
                          f"{edge}_power": energy * 1e12}
                for key, value in values.items():
                    table = arc.setdefault(key, {})
                    table[point] = max(table.get(point, value), value)
            if point == DATASHEET_POINT:
                rising = -figures[figure_name(point, slot, "input1")] / vdd * 1e12
                falling = figures[figure_name(point, slot, "input2")] / vdd * 1e12
                if rising <= 0 or falling <= 0:
                    raise CharacterisationError(f"{run.corner.name}: {slot.describe()}: input charge of the wrong sign "
                                                f"({rising:.4g} and {falling:.4g} pF)")
                arc["rise_capacitance"] = max(arc["rise_capacitance"], rising)
                arc["fall_capacitance"] = max(arc["fall_capacitance"], falling)
    return found


def max_capacitance(arcs, output, limit=SLEWS[-1]):
    """The least load in pF at which any transition of the output's arcs reaches limit ns, read linearly
    between load points, or the greatest load where none does."""
    transitions = [arc[kind] for arc in arcs if arc["output"] == output for kind in ("rise_transition", "fall_transition")]
    try:
        return liberty_view.max_capacitance(transitions, LOADS, limit)
    except liberty_view.LibertyError as error:
        raise CharacterisationError(f"output {output}: {error}") from None


def area(cell, folder=ROOT / "lef"):
    try:
        width, height = lef.size(Path(folder) / f"{cell}.lef", cell)
    except ValueError as error:
        raise CharacterisationError(f"{cell}: {error}") from None
    return width * height


def characterise(corner, cells, folder=RUNS, extracted=spice.EXTRACTED, lef_folder=ROOT / "lef"):
    """Run one corner and return (Liberty text, transient count, seconds)."""
    # the flip-flop's benches import this module for its grid and errors
    from voles import constraints, flop

    shared, flops = split(cells)
    run = deck(corner, shared, extracted)
    started = time.monotonic()
    try:
        printed = spice.run(run.text, Path(folder) / corner.name, "characterize")
        characterised = {}
        for name in flops:
            data = flop.characterise(corner, Path(folder) / corner.name / name, extracted, lef_folder)
            data.update(constraints.characterise(corner, Path(folder) / corner.name / f"{name}_constraints", extracted))
            characterised[name] = data
    except spice.SpiceError as error:
        raise CharacterisationError(f"{corner.name}: {error}") from error
    seconds = time.monotonic() - started
    figures = parse(run, printed)
    leakage = leakage_of(run, figures)
    arcs_found = tables(run, figures, leakage)
    areas = {name: area(name, lef_folder) for name in cells}
    limits = {}
    for name, cell in shared.items():
        if isinstance(cell, library.Generated):
            try:
                limits[name] = max_capacitance([arc for (owner, _), arc in arcs_found.items() if owner == name], cell.output)
            except CharacterisationError as error:
                raise CharacterisationError(f"{corner.name}: {name}: {error}") from None
    try:
        text = liberty_view.write(corner, cells, arcs_found, leakage, areas, SLEWS, LOADS, limits, flops=characterised)
    except liberty_view.LibertyError as error:
        raise CharacterisationError(f"{corner.name}: {error}") from None
    return text, len(points()), seconds


def file_name(corner):
    return f"voles_hv_{corner.name}.lib"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m voles.characterize")
    parser.add_argument("corners", nargs="*", help="corner names; every corner of the specification by default")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        template.load(template.PATH)
        cells = library.read()
        chosen = [spice.corner(name) for name in args.corners] if args.corners else spice.corners()
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(chosen)) as pool:
            results = list(pool.map(lambda corner: characterise(corner, cells), chosen))
    except (CharacterisationError, spice.SpiceError, library.LibraryError, template.TemplateError) as error:
        print(f"voles.characterize: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for corner, (text, transients, seconds) in zip(chosen, results):
        (args.out / file_name(corner)).write_text(text)
        shared, flops = split(cells)
        print(f"{corner.name}: {transients} transients and {sum(2 ** len(inputs_of(cell)) for cell in shared.values())} "
              f"operating points, and the benches of {', '.join(flops) or 'no flip-flop'}, in {seconds:.0f} s, "
              f"wrote {args.out / file_name(corner)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
