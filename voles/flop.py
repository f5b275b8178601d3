"""Delay arcs, pin capacitances, energies and leakage of the flip-flop hv_dfrbp_1, from ngspice runs on the
netlist that signoff extract writes."""

import argparse
import dataclasses
import itertools
import sys
import time
from pathlib import Path

from voles import characterize, spice
from voles.characterize import (DATASHEET_POINT, LOADS, MAX_STEP, PREFIX, SETTLED, SLEW_HIGH, SLEW_LOW, SLEWS, START, TAIL,
                                CharacterisationError, figure_name, points)
from voles.template import ROOT

CELL = "hv_dfrbp_1"
INPUTS = ("CLK", "D", "RESET_B")
OUTPUTS = ("Q", "Q_N")
SETTLE = 1.0           # ns after a ramp that moves the outputs, at the least load
SETTLE_PER_PF = 45.0   # ns more per pF of load
QUIET = 1.0            # ns after a ramp that moves no output
WINDOWS = 4
STEP_LOAD = 0.02       # pF, past which the step limit grows with the load
WHEN = {"CLK": ("D", "Q"), "D": ("CLK",), "RESET_B": ("CLK", "D", "Q")}   # the pins of an input energy's when
LEAKAGE_PINS = ("CLK", "D", "RESET_B", "Q")


@dataclasses.dataclass(frozen=True)
class Instance:
    """One flip-flop in the transient deck: its pins' levels and stored bit at the start, and the input that
    switches at the start of each window."""
    index: int
    name: str
    held: tuple         # ((pin, level), ...)
    stored: bool
    edges: tuple

    def describe(self):
        return f"{CELL} {self.name}"

    def states(self):
        """(pin levels, stored bit) before the first window and after each."""
        pins, stored = dict(self.held), self.stored
        found = [(dict(pins), stored)]
        for pin in self.edges:
            pins[pin] = not pins[pin]
            stored = next_bit(pins, stored, pin)
            found.append((dict(pins), stored))
        return found


def next_bit(pins, stored, moved):
    if not pins["RESET_B"]:
        return False
    if moved == "CLK" and pins["CLK"]:
        return pins["D"]
    return stored


def output_level(output, stored):
    return stored if output == "Q" else not stored


# the first window moves the outputs, the later ones give the input energies
INSTANCES = (
    Instance(0, "CLK to Q and Q_N capturing 1", (("CLK", False), ("D", True), ("RESET_B", True)), False, ("CLK", "CLK", "CLK", "D")),
    Instance(1, "CLK to Q and Q_N capturing 0", (("CLK", False), ("D", False), ("RESET_B", True)), True, ("CLK", "CLK", "CLK", "D")),
    Instance(2, "RESET_B to Q and Q_N clearing with CLK=0, D=0", (("CLK", False), ("D", False), ("RESET_B", True)), True,
             ("RESET_B", "RESET_B", "D", "RESET_B")),
    Instance(3, "RESET_B to Q and Q_N clearing with CLK=0, D=1", (("CLK", False), ("D", True), ("RESET_B", True)), True,
             ("RESET_B", "RESET_B", "D", "RESET_B")),
    Instance(4, "RESET_B to Q and Q_N clearing with CLK=1, D=0", (("CLK", True), ("D", False), ("RESET_B", True)), True,
             ("RESET_B", "RESET_B", "RESET_B")),
    Instance(5, "RESET_B to Q and Q_N clearing with CLK=1, D=1", (("CLK", True), ("D", True), ("RESET_B", True)), True,
             ("RESET_B", "RESET_B", "RESET_B")),
)

# RESET_B low forces the stored bit to 0, so 12 of the 16 levels of the four are states
LEAKAGE_STATES = [dict(zip(LEAKAGE_PINS, levels)) for levels in itertools.product((False, True), repeat=len(LEAKAGE_PINS))
                  if levels[2] or not levels[3]]


@dataclasses.dataclass
class Session:
    """What parse needs of one ngspice session: its corner, instances, leakage states and figures."""
    corner: spice.Corner
    slots: tuple        # the instances, by which characterize.where names a figure
    leakage: dict
    expected: list
    text: str
    grid: tuple = ()


def timing(point):
    """(window bounds, windows simulated) in ns at one table point. The bounds are the start of each window
    and the end of the last. The windows after the first, where no output moves, are simulated only at the
    datasheet load, where the input energies and capacitances are taken."""
    ramp = SLEWS[point[0]] / (SLEW_HIGH - SLEW_LOW)
    bounds = [START, START + ramp + SETTLE + SETTLE_PER_PF * LOADS[point[1]]]
    for _ in range(WINDOWS - 1):
        bounds.append(bounds[-1] + ramp + QUIET)
    return bounds, (WINDOWS if point[1] == DATASHEET_POINT[1] else 1)


def step_limit(point):
    """ns. MAX_STEP up to STEP_LOAD, then in proportion to the load up to four times MAX_STEP. The output
    edges there are slow enough that no delay, transition or energy moves by more than 0.7% against a
    2.5 ps limit, less than MAX_STEP itself moves the transitions at the least load (1.6%)."""
    return MAX_STEP * min(4.0, max(1.0, LOADS[point[1]] / STEP_LOAD))


def transient(point, end):
    """Control lines of one transient that runs to end and a little past it. The run ends on a stop condition,
    with its stop time beyond reach, because ngspice can be left a last step too small to take on its way
    to a stop time and abort with 'timestep too small'."""
    ramp = SLEWS[point[0]] / (SLEW_HIGH - SLEW_LOW)
    return [f"stop when time > {end + TAIL:g}n", f"tran {ramp / 20:g}n {2 * (end + TAIL):g}n 0 {step_limit(point):g}n"]


def waveform(instance, pin, point, vdd):
    """The PWL corners of an input at one point, or None where the input never moves."""
    levels = [state[0][pin] for state in instance.states()]
    if len(set(levels)) == 1:
        return None
    bounds, _ = timing(point)
    ramp = SLEWS[point[0]] / (SLEW_HIGH - SLEW_LOW)
    found = [(0.0, levels[0])]
    for window, moved in enumerate(instance.edges, 1):
        if moved == pin:
            found += [(bounds[window - 1], levels[window - 1]), (bounds[window - 1] + ramp, levels[window])]
    return " ".join(f"{when:.6g}n {vdd if high else 0:g}" for when, high in found)


def nodesets(prefix, pins, stored, vdd):
    """Inner nets of a stored bit. With CLK high the master holds it too; with CLK low the master follows n1."""
    values = {"s": stored, "sb": not stored}
    values |= {"mb": stored, "m": not stored} if pins["CLK"] else {"mb": pins["D"] and pins["RESET_B"], "m": not (pins["D"] and pins["RESET_B"])}
    return ".nodeset " + " ".join(f"v(x{prefix}.{net})={vdd if high else 0:g}" for net, high in values.items())


def level(high):
    return "'vdd'" if high else "0"


def cell_ports(extracted):
    found = characterize.ports(CELL, extracted)
    missing = [pin for pin in (*INPUTS, *OUTPUTS, "VDD", "VSS") if pin not in found]
    if missing:
        raise CharacterisationError(f"{CELL}: the extracted netlist has no port {', '.join(missing)}")
    return found


def output_node(prefix, output):
    return f"v({characterize.node(prefix, output)})"


def measures(instance, point, vdd):
    """Control lines that measure one instance at one point, and the names of the figures they print."""
    bounds, count = timing(point)
    prefix = f"s{instance.index}"
    states = instance.states()
    half, low, high = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    lines, names = [], []

    def add(name, text):
        full = figure_name(point, instance, name)
        lines.append(f"meas tran {full} {text}")
        names.append(full)

    for output in OUTPUTS:
        add(f"{output.lower()}_start", f"find {output_node(prefix, output)} at={bounds[0]:g}n")
    for window in range(1, min(count, len(instance.edges)) + 1):
        pin = instance.edges[window - 1]
        start, stop = bounds[window - 1], bounds[window]
        edge_in = "rise" if states[window][0][pin] else "fall"
        for output in OUTPUTS:
            out = output_node(prefix, output)
            before, after = (output_level(output, state[1]) for state in states[window - 1:window + 1])
            if before != after:
                edge_out = "rise" if after else "fall"
                begin, finish = (low, high) if after else (high, low)
                add(f"{output.lower()}_delay{window}", f"trig v({characterize.node(prefix, pin)}) val={half:g} td={start:g}n "
                    f"{edge_in}=1 targ {out} val={half:g} td={start:g}n {edge_out}=1")
                add(f"{output.lower()}_slew{window}", f"trig {out} val={begin:g} td={start:g}n {edge_out}=1 "
                    f"targ {out} val={finish:g} td={start:g}n {edge_out}=1")
            add(f"{output.lower()}_end{window}", f"find {out} at={stop:g}n")
        add(f"supply{window}", f"integ i(v{prefix}_vdd) from={start:g}n to={stop:g}n")
        add(f"input{window}", f"integ i(v{prefix}_{pin.lower()}) from={start:g}n to={stop:g}n")
    return lines, names


def arcs_deck(corner, extracted=spice.EXTRACTED, grid=None):
    """The transient session: every instance at every table point of grid, by default the whole table."""
    grid = tuple(grid or points())
    ports = cell_ports(extracted)
    first = grid[0]
    lines = [f"voles_hv {CELL} arcs at {corner.name}", *spice.header(corner, [CELL], extracted), f".param load={LOADS[first[1]]}p"]
    for instance in INSTANCES:
        prefix = f"s{instance.index}"
        sources = {}
        for pin in INPUTS:
            found = waveform(instance, pin, first, corner.vdd)
            sources[pin] = f"pwl({found})" if found else level(dict(instance.held)[pin])
        lines.append(f"* {instance.describe()}")
        lines += characterize.instance(prefix, CELL, ports, sources)
        lines.append(nodesets(prefix, dict(instance.held), instance.stored, corner.vdd))

    # alter in place of alterparam and reset, which would read the kit's model files again at every point
    control, expected = [".control"], []
    for point in grid:
        bounds, count = timing(point)
        control.append(f"* slew {SLEWS[point[0]]} ns, load {LOADS[point[1]]} pF")
        for instance in INSTANCES:
            prefix = f"s{instance.index}"
            control += [f"alter @v{prefix}_{pin.lower()}[pwl] = [ {found} ]" for pin in INPUTS
                        if (found := waveform(instance, pin, point, corner.vdd))]
            control += [f"alter c{prefix}_{output.lower()} = {LOADS[point[1]]:g}p" for output in OUTPUTS]
        control += [f'echo "{PREFIX} point = {point[0]}{point[1]}"', *transient(point, bounds[count])]
        for instance in INSTANCES:
            instance_lines, instance_names = measures(instance, point, corner.vdd)
            control += instance_lines
            control += [f'echo "{PREFIX} {name} = $&{name}"' for name in instance_names]
            expected += instance_names
        control += ["delete all", "destroy all"]
    control += [".endc", ".end"]
    return Session(corner, INSTANCES, {}, expected, "\n".join(lines + control) + "\n", grid)


def leakage_number(state):
    return characterize.states(LEAKAGE_PINS).index(state)


def leakage_name(state):
    return f"leak_l0_{leakage_number(state)}"


def leakage_deck(corner, extracted=spice.EXTRACTED):
    """The operating-point session: one instance a state, each started on its stored bit by nodesets."""
    ports = cell_ports(extracted)
    lines = [f"voles_hv {CELL} leakage at {corner.name}", *spice.header(corner, [CELL], extracted), f".param load={LOADS[0]}p"]
    control, expected = [".control", f'echo "{PREFIX} point = leakage"', "op"], []
    for state in LEAKAGE_STATES:
        prefix = f"l{leakage_number(state)}"
        lines.append(f"* {CELL} leakage with " + ", ".join(f"{pin}={int(high)}" for pin, high in state.items()))
        lines += characterize.instance(prefix, CELL, ports, {pin: level(state[pin]) for pin in INPUTS})
        lines.append(nodesets(prefix, state, state["Q"], corner.vdd))
        name = leakage_name(state)
        figures = {name: f"i(v{prefix}_vdd)"} | {f"{name}_{output.lower()}": output_node(prefix, output) for output in OUTPUTS}
        for figure, text in figures.items():
            control += [f"let {figure} = {text}", f'echo "{PREFIX} {figure} = $&{figure}"']
            expected.append(figure)
    control += ["destroy all", ".endc", ".end"]
    return Session(corner, (), {CELL: ("l0", list(LEAKAGE_PINS))}, expected, "\n".join(lines + control) + "\n")


def at_rail(corner, where, value, high):
    target = corner.vdd if high else 0.0
    if abs(value - target) > SETTLED * corner.vdd:
        raise CharacterisationError(f"{corner.name}: {where}: the output is at {value:.4g} V, not within {SETTLED:.0%} of {target:g} V")


def leakage_of(session, figures):
    """[(state, power in W)] of every state, each operating point held to the state that it was meant for."""
    corner, found = session.corner, []
    for state in LEAKAGE_STATES:
        name = leakage_name(state)
        for output in OUTPUTS:
            at_rail(corner, f"{characterize.where(session, name)}, {output}", figures[f"{name}_{output.lower()}"],
                    output_level(output, state["Q"]))
        found.append((state, -corner.vdd * figures[name]))
    return found


def tables(session, figures, leakage):
    """(arcs, pin capacitances, input energies) from the transient figures, each arc the worst of its instances."""
    corner, vdd = session.corner, session.corner.vdd
    mean_leakage = sum(power for _, power in leakage) / len(leakage)
    arcs, pins, energies = {}, {pin: {"rise_capacitance": 0.0, "fall_capacitance": 0.0} for pin in INPUTS}, {}
    for point in session.grid:
        bounds, count = timing(point)
        for instance in INSTANCES:
            name = lambda figure: figure_name(point, instance, figure)
            states = instance.states()
            for output in OUTPUTS:
                at_rail(corner, characterize.where(session, name(f"{output.lower()}_start")),
                        figures[name(f"{output.lower()}_start")], output_level(output, states[0][1]))
            for window in range(1, min(count, len(instance.edges)) + 1):
                pin = instance.edges[window - 1]
                (pins_before, before), (pins_after, after) = states[window - 1], states[window]
                edge_in = "rise" if pins_after[pin] else "fall"
                rising = 0
                for output in OUTPUTS:
                    high = output_level(output, after)
                    at_rail(corner, characterize.where(session, name(f"{output.lower()}_end{window}")),
                            figures[name(f"{output.lower()}_end{window}")], high)
                    rising += high and not output_level(output, before)
                energy = -vdd * figures[name(f"supply{window}")] - mean_leakage * (bounds[window] - bounds[window - 1]) * 1e-9
                energy -= rising * LOADS[point[1]] * 1e-12 * vdd ** 2
                # both outputs move in one window, so each arc books half of its energy and a power tool
                # that adds the two outputs counts it once
                if before != after:
                    for output in OUTPUTS:
                        edge = "rise" if output_level(output, after) else "fall"
                        values = {f"cell_{edge}": figures[name(f"{output.lower()}_delay{window}")] * 1e9,
                                  f"{edge}_transition": figures[name(f"{output.lower()}_slew{window}")] * 1e9,
                                  f"{edge}_power": energy * 1e12 / len(OUTPUTS)}
                        arc = arcs.setdefault((pin, output), {})
                        for key, value in values.items():
                            table = arc.setdefault(key, {})
                            table[point] = max(table.get(point, value), value)
                else:
                    when = tuple((other, before if other == "Q" else pins_before[other]) for other in WHEN[pin])
                    table = energies.setdefault(pin, {}).setdefault(when, {}).setdefault(f"{edge_in}_power", {})
                    table[point[0]] = max(table.get(point[0], energy * 1e12), energy * 1e12)
                if point == DATASHEET_POINT:
                    charge = figures[name(f"input{window}")] / vdd * 1e12
                    farads = -charge if edge_in == "rise" else charge
                    if farads <= 0:
                        raise CharacterisationError(f"{corner.name}: {instance.describe()}: {pin} draws a charge of the wrong sign "
                                                    f"in window {window} ({farads:.4g} pF)")
                    key = f"{edge_in}_capacitance"
                    pins[pin][key] = max(pins[pin][key], farads)
    input_power, rows = {}, {point[0] for point in session.grid if point[1] == DATASHEET_POINT[1]}
    for pin, groups in energies.items():
        for when, edges in groups.items():
            if sorted(edges) != ["fall_power", "rise_power"] or any(set(table) != rows for table in edges.values()):
                raise CharacterisationError(f"{corner.name}: {CELL} {pin} when {when}: an input energy without both edges at every transition")
            input_power.setdefault(pin, []).append((dict(when), edges))
    return arcs, pins, input_power


def run(session, folder, name):
    try:
        return spice.run(session.text, Path(folder), name)
    except spice.SpiceError as error:
        raise CharacterisationError(f"{session.corner.name}: {CELL}: {error}") from error


def characterise(corner, folder, extracted=spice.EXTRACTED, lef_folder=ROOT / "lef"):
    """The flip-flop's slews, loads, pins, arcs, input_power, leakage and area at one corner."""
    started = time.monotonic()
    folder = Path(folder) / corner.name
    still = leakage_deck(corner, extracted)
    leakage = leakage_of(still, characterize.parse(still, run(still, folder / f"{CELL}_leakage", "leakage")))
    moving = arcs_deck(corner, extracted)
    arcs, pins, input_power = tables(moving, characterize.parse(moving, run(moving, folder / f"{CELL}_arcs", "arcs")), leakage)
    print(f"{corner.name}: {CELL}: 2 ngspice sessions, {len(moving.grid)} transients and {len(LEAKAGE_STATES)} operating points "
          f"in {time.monotonic() - started:.0f} s")
    return {"slews": SLEWS, "loads": LOADS, "pins": pins, "arcs": arcs, "input_power": input_power, "leakage": leakage,
            "area": characterize.area(CELL, lef_folder)}


def summary(corner, found):
    """Lines of the figures at the datasheet point."""
    lines = [f"{corner.name} at {SLEWS[DATASHEET_POINT[0]]} ns and {LOADS[DATASHEET_POINT[1]]} pF"]
    for (pin, output), arc in found["arcs"].items():
        edges = [edge for edge in ("rise", "fall") if f"cell_{edge}" in arc]
        lines.append(f"  {pin} to {output}: " + ", ".join(
            f"{edge} {arc[f'cell_{edge}'][DATASHEET_POINT]:.4f} ns, transition {arc[f'{edge}_transition'][DATASHEET_POINT]:.4f} ns, "
            f"energy {arc[f'{edge}_power'][DATASHEET_POINT]:.4f} pJ" for edge in edges))
    for pin, capacitance in found["pins"].items():
        lines.append(f"  {pin}: {capacitance['rise_capacitance'] * 1e3:.3f} fF rising, {capacitance['fall_capacitance'] * 1e3:.3f} fF falling")
    powers = [power for _, power in found["leakage"]]
    lines.append(f"  leakage {min(powers) * 1e12:.3g} to {max(powers) * 1e12:.3g} pW over {len(powers)} states")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m voles.flop")
    parser.add_argument("corners", nargs="*", help="corner names; every corner of the specification by default")
    parser.add_argument("--folder", type=Path, default=characterize.RUNS)
    args = parser.parse_args(argv)
    try:
        for corner in [spice.corner(name) for name in args.corners] if args.corners else spice.corners():
            print(summary(corner, characterise(corner, args.folder)))
    except (CharacterisationError, spice.SpiceError) as error:
        print(f"voles.flop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
