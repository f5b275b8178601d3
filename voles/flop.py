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
STEP_LOAD = 0.02       # pF, past which the step limit grows with the load
WHEN = {"CLK": ("D", "Q"), "D": ("CLK",), "RESET_B": ("CLK", "D", "Q")}   # the pins of an input energy's when
LEAKAGE_PINS = ("CLK", "D", "RESET_B", "Q")


@dataclasses.dataclass(frozen=True)
class Instance:
    """One flip-flop in a transient deck: its pins' levels and stored bit before its one input edge."""
    index: int
    name: str
    levels: tuple       # ((pin, level), ...)
    stored: bool
    pin: str

    def describe(self):
        return f"{CELL} {self.name}"

    def states(self):
        """(pin levels, stored bit) before the edge and after it."""
        before = dict(self.levels)
        after = before | {self.pin: not before[self.pin]}
        return (before, self.stored), (after, next_bit(after, self.stored, self.pin))

    def moves(self):
        """Whether the edge moves the outputs."""
        (_, before), (_, after) = self.states()
        return before != after


def next_bit(pins, stored, moved):
    if not pins["RESET_B"]:
        return False
    if moved == "CLK" and pins["CLK"]:
        return pins["D"]
    return stored


def output_level(output, stored):
    return stored if output == "Q" else not stored


def pin_levels(clock, data, reset):
    return (("CLK", bool(clock)), ("D", bool(data)), ("RESET_B", bool(reset)))


# edges that move both outputs, for the arcs
ARCS = (
    Instance(0, "CLK to Q and Q_N capturing 1", pin_levels(0, 1, 1), False, "CLK"),
    Instance(1, "CLK to Q and Q_N capturing 0", pin_levels(0, 0, 1), True, "CLK"),
    Instance(2, "RESET_B to Q and Q_N clearing with CLK=0, D=0", pin_levels(0, 0, 1), True, "RESET_B"),
    Instance(3, "RESET_B to Q and Q_N clearing with CLK=0, D=1", pin_levels(0, 1, 1), True, "RESET_B"),
    Instance(4, "RESET_B to Q and Q_N clearing with CLK=1, D=0", pin_levels(1, 0, 1), True, "RESET_B"),
    Instance(5, "RESET_B to Q and Q_N clearing with CLK=1, D=1", pin_levels(1, 1, 1), True, "RESET_B"),
)

# edges that move no output, for the input energies: (input, CLK, D, RESET_B, stored bit) before the edge
HELD_EDGES = (
    ("CLK", 0, 1, 1, 1), ("CLK", 1, 1, 1, 1), ("CLK", 0, 0, 1, 0), ("CLK", 1, 0, 1, 0),
    ("D", 1, 0, 1, 0), ("D", 1, 1, 1, 1), ("D", 0, 0, 1, 0), ("D", 0, 1, 1, 0),
    *(("RESET_B", clock, data, reset, 0) for clock in (0, 1) for data in (0, 1) for reset in (0, 1)),
)


def held_instance(index, pin, clock, data, reset, stored):
    levels = pin_levels(clock, data, reset)
    others = ", ".join(f"{other}={int(high)}" for other, high in levels if other != pin)
    edge = "falling" if dict(levels)[pin] else "rising"
    return Instance(index, f"{pin} {edge} with {others}, Q={stored} (outputs held)", levels, bool(stored), pin)


HELD = tuple(held_instance(len(ARCS) + number, *edge) for number, edge in enumerate(HELD_EDGES))
INSTANCES = ARCS + HELD

# RESET_B low forces the stored bit to 0, so 12 of the 16 levels of the four are states
LEAKAGE_STATES = [dict(zip(LEAKAGE_PINS, levels)) for levels in itertools.product((False, True), repeat=len(LEAKAGE_PINS))
                  if levels[2] or not levels[3]]


@dataclasses.dataclass
class Session:
    """What parse needs of one ngspice session: its corner, instances, leakage states and figures."""
    corner: spice.Corner
    slots: tuple        # every instance, by which characterize.where names a figure
    leakage: dict
    expected: list
    text: str
    grid: tuple = ()
    instances: tuple = ()


def ramp_of(point):
    return SLEWS[point[0]] / (SLEW_HIGH - SLEW_LOW)


def timing(point, instance):
    """(start, end) in ns of an instance's window at one table point. An edge that moves the outputs waits
    for them to settle, which takes longer at a greater load."""
    after = SETTLE + SETTLE_PER_PF * LOADS[point[1]] if instance.moves() else QUIET
    return START, START + ramp_of(point) + after


def step_limit(point):
    """ns. MAX_STEP up to STEP_LOAD, then in proportion to the load up to four times MAX_STEP. The output
    edges there are slow enough that no delay, transition or energy moves by more than 0.7% against a
    2.5 ps limit, less than MAX_STEP itself moves the transitions at the least load (1.6%)."""
    return MAX_STEP * min(4.0, max(1.0, LOADS[point[1]] / STEP_LOAD))


def transient(point, end):
    """Control lines of one transient that runs to end and a little past it. The run ends on a stop condition,
    with its stop time beyond reach, because ngspice can be left a last step too small to take on its way
    to a stop time and abort with 'timestep too small'."""
    return [f"stop when time > {end + TAIL:g}n", f"tran {ramp_of(point) / 20:g}n {2 * (end + TAIL):g}n 0 {step_limit(point):g}n"]


def waveform(instance, point, vdd):
    """The PWL corners of the input that moves, at one point. The end of the window is a corner too, so that
    it is a time point of the transient and the supply's integral ends on it rather than a step short."""
    (before, _), (after, _) = instance.states()
    start, stop = timing(point, instance)
    found = [(0.0, before[instance.pin]), (start, before[instance.pin]), (start + ramp_of(point), after[instance.pin]),
             (stop, after[instance.pin])]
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
    start, stop = timing(point, instance)
    prefix = f"s{instance.index}"
    pin = instance.pin
    (_, before), (pins_after, after) = instance.states()
    half, low, high = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    edge_in = "rise" if pins_after[pin] else "fall"
    lines, names = [], []

    def add(name, text):
        full = figure_name(point, instance, name)
        lines.append(f"meas tran {full} {text}")
        names.append(full)

    for output in OUTPUTS:
        out = output_node(prefix, output)
        add(f"{output.lower()}_start", f"find {out} at={start:g}n")
        if output_level(output, before) != output_level(output, after):
            edge_out = "rise" if output_level(output, after) else "fall"
            begin, finish = (low, high) if edge_out == "rise" else (high, low)
            add(f"{output.lower()}_delay", f"trig v({characterize.node(prefix, pin)}) val={half:g} td={start:g}n "
                f"{edge_in}=1 targ {out} val={half:g} td={start:g}n {edge_out}=1")
            add(f"{output.lower()}_slew", f"trig {out} val={begin:g} td={start:g}n {edge_out}=1 "
                f"targ {out} val={finish:g} td={start:g}n {edge_out}=1")
        add(f"{output.lower()}_end", f"find {out} at={stop:g}n")
    add("supply", f"integ i(v{prefix}_vdd) from={start:g}n to={stop:g}n")
    add("input", f"integ i(v{prefix}_{pin.lower()}) from={start:g}n to={stop:g}n")
    return lines, names


def deck(corner, title, instances, grid, extracted=spice.EXTRACTED):
    """A transient session: every instance at every table point of grid, each started from the operating
    point of its state before the edge, on the stored bit that its nodesets give it."""
    ports = cell_ports(extracted)
    first = grid[0]
    lines = [f"voles_hv {CELL} {title} at {corner.name}", *spice.header(corner, [CELL], extracted), f".param load={LOADS[first[1]]}p"]
    for instance in instances:
        prefix = f"s{instance.index}"
        sources = {pin: level(high) for pin, high in instance.levels}
        sources[instance.pin] = f"pwl({waveform(instance, first, corner.vdd)})"
        lines.append(f"* {instance.describe()}")
        lines += characterize.instance(prefix, CELL, ports, sources)
        lines.append(nodesets(prefix, dict(instance.levels), instance.stored, corner.vdd))

    # alter in place of alterparam and reset, which would read the kit's model files again at every point
    control, expected = [".control"], []
    for point in grid:
        control.append(f"* slew {SLEWS[point[0]]} ns, load {LOADS[point[1]]} pF")
        for instance in instances:
            prefix = f"s{instance.index}"
            control.append(f"alter @v{prefix}_{instance.pin.lower()}[pwl] = [ {waveform(instance, point, corner.vdd)} ]")
            control += [f"alter c{prefix}_{output.lower()} = {LOADS[point[1]]:g}p" for output in OUTPUTS]
        end = max(timing(point, instance)[1] for instance in instances)
        control += [f'echo "{PREFIX} point = {point[0]}{point[1]}"', *transient(point, end)]
        for instance in instances:
            instance_lines, instance_names = measures(instance, point, corner.vdd)
            control += instance_lines
            control += [f'echo "{PREFIX} {name} = $&{name}"' for name in instance_names]
            expected += instance_names
        control += ["delete all", "destroy all"]
    control += [".endc", ".end"]
    return Session(corner, INSTANCES, {}, expected, "\n".join(lines + control) + "\n", tuple(grid), tuple(instances))


def arcs_deck(corner, extracted=spice.EXTRACTED, grid=None):
    """The edges that move the outputs, by default over the whole table."""
    return deck(corner, "arcs", ARCS, tuple(grid or points()), extracted)


def held_deck(corner, extracted=spice.EXTRACTED, slews=None):
    """The edges that move no output, at the datasheet load and by default at every input transition. They
    have a session of their own, so that the arcs' 49 transients carry none of their instances."""
    slews = range(len(SLEWS)) if slews is None else slews
    return deck(corner, "held edges", HELD, tuple((slew, DATASHEET_POINT[1]) for slew in slews), extracted)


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


def tables(sessions, figures, leakage):
    """(arcs, pin capacitances, input energies) from the figures of the transient sessions, each arc the worst
    of its instances."""
    corner, vdd = sessions[0].corner, sessions[0].corner.vdd
    mean_leakage = sum(power for _, power in leakage) / len(leakage)
    arcs, pins, energies, rows = {}, {pin: {"rise_capacitance": 0.0, "fall_capacitance": 0.0} for pin in INPUTS}, {}, set()
    for session in sessions:
        for point in session.grid:
            for instance in session.instances:
                name = lambda figure: figure_name(point, instance, figure)
                start, stop = timing(point, instance)
                pin = instance.pin
                (pins_before, before), (pins_after, after) = instance.states()
                edge_in = "rise" if pins_after[pin] else "fall"
                rising = 0
                for output in OUTPUTS:
                    at_rail(corner, characterize.where(session, name(f"{output.lower()}_start")),
                            figures[name(f"{output.lower()}_start")], output_level(output, before))
                    high = output_level(output, after)
                    at_rail(corner, characterize.where(session, name(f"{output.lower()}_end")),
                            figures[name(f"{output.lower()}_end")], high)
                    rising += high and not output_level(output, before)
                energy = -vdd * figures[name("supply")] - mean_leakage * (stop - start) * 1e-9
                energy -= rising * LOADS[point[1]] * 1e-12 * vdd ** 2

                # both outputs move in one window, so each arc books half of its energy and a power tool
                # that adds the two outputs counts it once
                if instance.moves():
                    for output in OUTPUTS:
                        edge = "rise" if output_level(output, after) else "fall"
                        values = {f"cell_{edge}": figures[name(f"{output.lower()}_delay")] * 1e9,
                                  f"{edge}_transition": figures[name(f"{output.lower()}_slew")] * 1e9,
                                  f"{edge}_power": energy * 1e12 / len(OUTPUTS)}
                        arc = arcs.setdefault((pin, output), {})
                        for key, value in values.items():
                            table = arc.setdefault(key, {})
                            table[point] = max(table.get(point, value), value)
                else:
                    when = tuple((other, before if other == "Q" else pins_before[other]) for other in WHEN[pin])
                    table = energies.setdefault(pin, {}).setdefault(when, {}).setdefault(f"{edge_in}_power", {})
                    table[point[0]] = max(table.get(point[0], energy * 1e12), energy * 1e12)
                    rows.add(point[0])

                if point == DATASHEET_POINT:
                    charge = figures[name("input")] / vdd * 1e12
                    farads = -charge if edge_in == "rise" else charge
                    if farads <= 0:
                        raise CharacterisationError(f"{corner.name}: {instance.describe()}: {pin} draws a charge of the wrong sign "
                                                    f"({farads:.4g} pF)")
                    key = f"{edge_in}_capacitance"
                    pins[pin][key] = max(pins[pin][key], farads)

    input_power = {}
    for pin in INPUTS:
        if pin not in energies:
            raise CharacterisationError(f"{corner.name}: {CELL} {pin}: no input energy, because no held edge of it was simulated")
        for when, edges in energies[pin].items():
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
    figures, sessions = {}, (arcs_deck(corner, extracted), held_deck(corner, extracted))
    for session, name in zip(sessions, ("arcs", "held")):
        figures |= characterize.parse(session, run(session, folder / f"{CELL}_{name}", name))
    arcs, pins, input_power = tables(sessions, figures, leakage)
    print(f"{corner.name}: {CELL}: 3 ngspice sessions, {sum(len(session.grid) for session in sessions)} transients and "
          f"{len(LEAKAGE_STATES)} operating points in {time.monotonic() - started:.0f} s")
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
