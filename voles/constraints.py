"""Setup, hold, recovery and removal of hv_dfrbp_1 against its rising CLK, and its least pulse widths."""

import dataclasses
import math
import time
from pathlib import Path

from voles import characterize, spice
from voles.characterize import LOADS, PREFIX, SETTLED, SLEW_HIGH, SLEW_LOW, SLEWS, CharacterisationError, ports

CELL = "hv_dfrbp_1"
CONSTRAINT_SLEWS = (SLEWS[1], SLEWS[3], SLEWS[5])   # ns
WIDTH_SLEW = SLEWS[1]
LOAD = LOADS[2]           # pF on Q and on Q_N
MARGIN = 0.1              # share by which a delay may move from its reference
CLEARED = 0.1             # share of VDD within which a cleared output stays
STEPS = 6
WIDENINGS = 6
HALF_WIDTH = 0.1          # ns, the bracket of a point about its neighbour's value
# ns, the centre of the first point's bracket
FIRST = {"setup": 0.2, "hold": -0.1, "recovery": 0.2, "removal": -0.15, "clock_high": 0.25, "clock_low": 0.25,
         "clear": 0.3}
LONG_BEFORE = 2.5         # ns from a reference's D or RESET_B edge to its CLK edge, 50% to 50%
START = 0.1               # ns of rest before the first ramp of a session
SETTLE = 1.5              # ns from a session's last ramp to the end of its windows
LATE = 0.05               # ns, the ramp of the late sources past the window
TAIL = 0.02               # ns simulated past the late ramp
# CLK to Q and its share of the reference agree with those at a 10 ps limit within 1 ps and 0.05%
MAX_STEP = 0.02           # ns
NEAR = 9                  # decimals of ns within which two bracket values are the same

# (pin, timing type, table, probe kind, bit captured); a hold table is named by D's edge away from the bit
TABLES = (
    ("D", "setup_rising", "rise_constraint", "setup", True),
    ("D", "setup_rising", "fall_constraint", "setup", False),
    ("D", "hold_rising", "rise_constraint", "hold", False),
    ("D", "hold_rising", "fall_constraint", "hold", True),
    ("RESET_B", "recovery_rising", "rise_constraint", "recovery", True),
    ("RESET_B", "removal_rising", "rise_constraint", "removal", True),
)
WIDTHS = (("CLK", "high", "clock_high"), ("CLK", "low", "clock_low"), ("RESET_B", "low", "clear"))

# the centre first, its four neighbours from it, then each corner from its first neighbour in this order
WALK = ((1, 1), (0, 1), (1, 0), (1, 2), (2, 1), (0, 0), (0, 2), (2, 0), (2, 2))


def seed_of(point):
    for earlier in WALK[:WALK.index(point)]:
        if abs(earlier[0] - point[0]) + abs(earlier[1] - point[1]) == 1:
            return earlier
    return None


class Bisection:
    """The least value at which a pass test, failing below some threshold and passing above it, passes.

    The bracket is widened until its low end fails and its high end passes: the end on the wrong side
    moves out so that the width doubles, at most `widenings` times. Then `steps` halvings follow, and the
    value is the pass end of the final bracket. Every judged value is kept, so a midpoint that a widening
    has already judged costs no further run."""

    def __init__(self, low, high, steps=STEPS, widenings=WIDENINGS, name="bisection"):
        if not high > low:
            raise CharacterisationError(f"{name}: the bracket [{low:g}, {high:g}] ns is empty")
        self.low, self.high, self.name = low, high, name
        self.steps, self.widenings = steps, widenings
        self.widened = self.halved = 0
        self.bracketed = False
        self.judged = {}

    def known(self, value):
        return self.judged.get(round(value, NEAR))

    def record(self, value, passed):
        self.judged[round(value, NEAR)] = bool(passed)

    def wanted(self):
        """The values to judge before the search can go on; none once it is done."""
        while not self.bracketed:
            missing = [end for end in (self.low, self.high) if self.known(end) is None]
            if missing:
                return missing
            low, high = self.known(self.low), self.known(self.high)
            if high and not low:
                self.bracketed = True
                break
            if low and not high:
                raise CharacterisationError(f"{self.name}: passes at {self.low:.4g} ns and fails at {self.high:.4g} ns")
            if self.widened == self.widenings:
                raise CharacterisationError(
                    f"{self.name}: {'passes' if low else 'fails'} at both ends of [{self.low:.4g}, {self.high:.4g}] ns "
                    f"after {self.widenings} widenings")
            width = self.high - self.low
            if low:
                self.low = self.high - 2 * width
            else:
                self.high = self.low + 2 * width
            self.widened += 1
        while self.halved < self.steps:
            middle = (self.low + self.high) / 2
            passed = self.known(middle)
            if passed is None:
                return [middle]
            if passed:
                self.high = middle
            else:
                self.low = middle
            self.halved += 1
        return []

    @property
    def done(self):
        return self.bracketed and self.halved == self.steps

    @property
    def value(self):
        if not self.done:
            raise CharacterisationError(f"{self.name}: the search is not finished")
        return self.high

    @property
    def step(self):
        if not self.done:
            raise CharacterisationError(f"{self.name}: the search is not finished")
        return self.high - self.low


# probes

@dataclasses.dataclass(frozen=True)
class Probe:
    """One instance of the flip-flop in a deck, its edges placed about the edge that times it at 0 ns.

    kind is a table's probe kind, a width's, or a reference: capture (D settled long before), release
    (RESET_B released long before) and clear_long (RESET_B held low to the end of the window)."""
    kind: str
    value: bool               # the bit that the probe captures; the stored bit of a clear probe is 1
    data_slew: float          # ns, of D or RESET_B
    clock_slew: float         # ns
    offset: float = 0.0       # ns, tau of a constraint or the width of a pulse
    clock: bool = False       # CLK and D held during a clear probe
    data: bool = True

    def describe(self):
        what = {"setup": "setup of D", "hold": "hold of D", "recovery": "recovery of RESET_B",
                "removal": "removal of RESET_B", "capture": "reference capture", "release": "reference release",
                "clock_high": "CLK high width", "clock_low": "CLK low width", "clear": "RESET_B low width",
                "clear_long": "reference clear"}[self.kind]
        if self.kind in ("clear", "clear_long"):
            text = f"{what} with CLK={int(self.clock)} D={int(self.data)} at {self.data_slew:g} ns"
        else:
            text = (f"{what} capturing {int(self.value)} at D or RESET_B slew {self.data_slew:g} ns "
                    f"and CLK slew {self.clock_slew:g} ns")
        return text if self.kind in ("capture", "release", "clear_long") else text + f", {self.offset:.6g} ns"

    def stored(self):
        return True if self.kind in ("clear", "clear_long") else not self.value

    def edges(self):
        """{pin: (level at rest, [(time of the 50% point, ramp, level), ...])} in ns about the timing edge."""
        data_ramp, clock_ramp = self.data_slew / (SLEW_HIGH - SLEW_LOW), self.clock_slew / (SLEW_HIGH - SLEW_LOW)
        clock = (False, [(0.0, clock_ramp, True)])
        value, tau = self.value, self.offset
        kind = self.kind
        if kind == "setup":
            return {"CLK": clock, "D": (not value, [(-tau, data_ramp, value)]), "RESET_B": (True, [])}
        if kind == "hold":
            return {"CLK": clock, "D": (value, [(tau, data_ramp, not value)]), "RESET_B": (True, [])}
        if kind == "capture":
            return {"CLK": clock, "D": (not value, [(-LONG_BEFORE, data_ramp, value)]), "RESET_B": (True, [])}
        if kind == "recovery":
            return {"CLK": clock, "D": (True, []), "RESET_B": (False, [(-tau, data_ramp, True)])}
        if kind == "removal":
            return {"CLK": clock, "D": (True, []), "RESET_B": (False, [(tau, data_ramp, True)])}
        if kind == "release":
            return {"CLK": clock, "D": (True, []), "RESET_B": (False, [(-LONG_BEFORE, data_ramp, True)])}
        if kind in ("clock_high", "clock_low", "clear") and not tau > 0:
            raise CharacterisationError(f"{self.describe()}: a pulse must be wider than 0 ns")
        if kind == "clock_high":
            return {"CLK": (False, [(0.0, clock_ramp, True), (tau, clock_ramp, False)]), "D": (value, []),
                    "RESET_B": (True, [])}
        if kind == "clock_low":
            return {"CLK": (True, [(-tau, clock_ramp, False), (0.0, clock_ramp, True)]), "D": (value, []),
                    "RESET_B": (True, [])}
        if kind == "clear":
            return {"CLK": (self.clock, []), "D": (self.data, []),
                    "RESET_B": (True, [(0.0, data_ramp, False), (tau, data_ramp, True)])}
        if kind == "clear_long":
            return {"CLK": (self.clock, []), "D": (self.data, []), "RESET_B": (True, [(0.0, data_ramp, False)])}
        raise CharacterisationError(f"unknown probe kind {kind!r}")

    def timing_pin(self):
        return "RESET_B" if self.kind in ("clear", "clear_long") else "CLK"

    def ready(self):
        """Where the window before the timing edge ends: the first ramp of the timing pin, and for removal
        also of RESET_B, which may be released before the clock edge."""
        edges = self.edges()
        pins = ("CLK", "RESET_B") if self.kind == "removal" else (self.timing_pin(),)
        return min(time - ramp / 2 for pin in pins for time, ramp, _ in edges[pin][1])

    def span(self):
        """(first ramp's start, last ramp's end) in ns about the timing edge."""
        ramps = [(time - ramp / 2, time + ramp / 2) for _, edges in self.edges().values() for time, ramp, _ in edges]
        return min(start for start, _ in ramps), max(end for _, end in ramps)

    def figures(self):
        if self.kind == "removal":
            return ("start_q", "start_qn", "end_q", "end_qn", "peak_q", "trough_qn")
        if self.kind in ("clear", "clear_long"):
            return ("start_q", "start_qn", "end_q", "end_qn", "delay_q")
        return ("start_q", "start_qn", "end_q", "end_qn", "delay_q", "delay_qn")


def waveform(rest, edges, shift, vdd):
    """PWL points (ns, V) of one pin. Each edge is a ramp through half supply at its own time, and two edges
    closer than a ramp meet where their ramps cross, so a narrow pulse is a triangle of the stated width."""
    levels = [rest] + [level for _, _, level in edges]
    if any(one == other for one, other in zip(levels, levels[1:])):
        raise CharacterisationError("the edges of a pin must alternate")
    if not edges:
        return [(0.0, vdd if rest else 0.0)]
    times = [time + shift for time, _, _ in edges]
    bounds = [-math.inf] + [(one + other) / 2 for one, other in zip(times, times[1:])] + [math.inf]

    def voltage(at):
        for index, (time, (_, ramp, level)) in enumerate(zip(times, edges)):
            if bounds[index] <= at <= bounds[index + 1]:
                slope = (vdd if level else -vdd) / ramp
                return min(vdd, max(0.0, vdd / 2 + slope * (at - time)))
        raise AssertionError(at)

    candidates = {0.0}
    for index, (time, (_, ramp, _)) in enumerate(zip(times, edges)):
        for at in (time - ramp / 2, time + ramp / 2, bounds[index], bounds[index + 1]):
            if math.isfinite(at):
                candidates.add(min(max(at, bounds[index]), bounds[index + 1]))
    if min(candidates) < 0:
        raise CharacterisationError("an edge starts before 0 ns")
    return [(at, voltage(at)) for at in sorted(candidates)]


def nodesets(probe, prefix, vdd):
    """Starting levels of the storage nodes, so that the operating point holds the stored bit."""
    edges = probe.edges()
    clock, data, reset = edges["CLK"][0], edges["D"][0], edges["RESET_B"][0]
    stored = probe.stored() and reset
    master = stored if clock else (data and reset)
    levels = {"s": stored, "sb": not stored, "mb": master, "m": not master}
    return ".nodeset " + " ".join(f"v(x{prefix}.{node})={vdd if level else 0:g}" for node, level in levels.items())


@dataclasses.dataclass
class Deck:
    text: str
    expected: list
    probes: list
    edge: float     # ns, where every probe's timing edge sits
    end: float      # ns, where every window ends


def deck(corner, probes, cell_ports, extracted=spice.EXTRACTED):
    """One session's netlist and control script for the probes, every timing edge at one time."""
    vdd, half = corner.vdd, corner.vdd / 2
    edge = START - min(min(probe.span()[0], probe.ready()) for probe in probes)
    end = edge + max(max(probe.span()[1], 0.0) for probe in probes) + SETTLE
    lines = [f"voles_hv {CELL} constraints at {corner.name}", *spice.header(corner, [CELL], extracted),
             "vvdd vdd 0 'vdd'",
             # an output that never reaches the captured level still crosses half supply against these,
             # just past the window, so that its delay is a figure and not a failed measure
             f"vlate_up late_up 0 pwl(0 0 {end:.9g}n 0 {end + LATE:.9g}n {-vdd:g})",
             f"vlate_down late_down 0 pwl(0 0 {end:.9g}n 0 {end + LATE:.9g}n {vdd:g})"]
    control = [".control", f"tran {MAX_STEP:g}n {end + LATE + TAIL:.9g}n 0 {MAX_STEP:g}n"]
    expected = []
    nodes = {"VDD": "vdd", "VSS": "0"}
    for index, probe in enumerate(probes):
        prefix = f"k{index}"
        net = lambda port: nodes.get(port, f"{prefix}_{port.lower()}")
        lines.append(f"* {probe.describe()}")
        lines.append(f"x{prefix} {' '.join(net(port) for port in cell_ports)} {CELL}")
        for pin, (rest, pin_edges) in probe.edges().items():
            points = " ".join(f"{at:.9g}n {volts:.6g}" for at, volts in waveform(rest, pin_edges, edge, vdd))
            lines.append(f"v{prefix}_{pin.lower()} {net(pin)} 0 pwl({points})")
        lines += [f"c{prefix}_q {net('Q')} 0 {LOAD:g}p", f"c{prefix}_q_n {net('Q_N')} 0 {LOAD:g}p",
                  nodesets(probe, prefix, vdd)]

        # a measure's result hides a node of the same name, so no figure is named as a node
        ready = edge + probe.ready()
        name = lambda figure: f"{prefix}_{figure}"
        q, qn = f"v({net('Q')})", f"v({net('Q_N')})"
        measures = {"start_q": f"find {q} at={ready:.9g}n", "start_qn": f"find {qn} at={ready:.9g}n",
                    "end_q": f"find {q} at={end:.9g}n", "end_qn": f"find {qn} at={end:.9g}n",
                    "peak_q": f"max {q} from={ready:.9g}n to={end:.9g}n",
                    "trough_qn": f"min {qn} from={ready:.9g}n to={end:.9g}n"}
        pin = net(probe.timing_pin())
        if probe.kind in ("clear", "clear_long"):
            trigger, timed = f"trig v({pin}) val={half:g} td={ready:.9g}n fall=1", (("delay_q", "Q", False),)
        else:
            trigger = f"trig v({pin}) val={half:g} td={ready:.9g}n rise=1"
            timed = (("delay_q", "Q", probe.value), ("delay_qn", "Q_N", not probe.value))
        for figure, port, rising in timed:
            target = f"{net(port)}_late"
            control.append(f"let {target} = v({net(port)}) - v({'late_up' if rising else 'late_down'})")
            measures[figure] = f"{trigger} targ {target} val={half:g} td={ready:.9g}n {'rise' if rising else 'fall'}=1"
        for figure in probe.figures():
            control.append(f"meas tran {name(figure)} {measures[figure]}")
            control.append(f'echo "{PREFIX} {name(figure)} = $&{name(figure)}"')
            expected.append(name(figure))
    control += [".endc", ".end"]
    return Deck("\n".join(lines + control) + "\n", expected, list(probes), edge, end)


def where(session, name):
    prefix, _, figure = name.partition("_")
    if prefix.startswith("k") and prefix[1:].isdigit() and int(prefix[1:]) < len(session.probes):
        return f"{session.probes[int(prefix[1:])].describe()} ({figure})"
    return name


def parse(session, printed, label):
    """{figure: value} from one session's output, by the characteriser's strict reader."""
    return characterize.figures(printed, session.expected, label, lambda name: where(session, name))


# judges

def figure(figures, name):
    if name not in figures:
        raise CharacterisationError(f"no figure {name}")
    try:
        value = float(figures[name])
    except (TypeError, ValueError):
        raise CharacterisationError(f"figure {name} is {figures[name]!r}, not a number") from None
    if not math.isfinite(value):
        raise CharacterisationError(f"figure {name} is {value!r}, not a number")
    return value


def rail(figures, name, vdd):
    """The output's level where it lies within SETTLED of a rail; anywhere else the point cannot be judged."""
    value = figure(figures, name)
    if abs(value) <= SETTLED * vdd:
        return False
    if abs(value - vdd) <= SETTLED * vdd:
        return True
    raise CharacterisationError(f"{name} is {value:.4g} V, not within {SETTLED:.0%} of a rail")


def outputs(figures, when, vdd):
    """(Q, Q_N) at the start or the end of the window, which must be complementary rails."""
    q, qn = rail(figures, f"{when}_q", vdd), rail(figures, f"{when}_qn", vdd)
    if q == qn:
        raise CharacterisationError(f"Q and Q_N are both {'high' if q else 'low'} at the {when} of the window")
    return q


def started(figures, stored, vdd):
    if outputs(figures, "start", vdd) != stored:
        raise CharacterisationError(f"the flip-flop did not hold {int(stored)} before the edge")


def within(delay, reference):
    if not reference > 0:
        raise CharacterisationError(f"the reference delay is {reference:.4g} s")
    return abs(delay - reference) <= MARGIN * reference


def captures(figures, reference, value, vdd):
    """A setup, hold, recovery or clock width point passes when Q and Q_N end at the bit and CLK to Q and
    CLK to Q_N both lie within MARGIN of the reference's."""
    started(figures, not value, vdd)
    if outputs(figures, "end", vdd) != value:
        return False
    return all(within(figure(figures, name), figure(reference, name)) for name in ("delay_q", "delay_qn"))


def stays_clear(figures, vdd):
    """A removal point passes when Q stays at most CLEARED VDD and Q_N at least 1 - CLEARED of VDD over the
    whole window, which also holds any glitch short of half swing."""
    started(figures, False, vdd)
    outputs(figures, "end", vdd)
    return figure(figures, "peak_q") <= CLEARED * vdd and figure(figures, "trough_qn") >= (1 - CLEARED) * vdd


def clears(figures, reference, vdd):
    """A RESET_B low width passes when Q clears from 1 and stays cleared, with RESET_B to Q within MARGIN of
    the long pulse's."""
    started(figures, True, vdd)
    if outputs(figures, "end", vdd):
        return False
    return within(figure(figures, "delay_q"), figure(reference, "delay_q"))


# the corner's run

class Bench:
    """The sessions of one corner, each in its own deck and log under one folder."""

    def __init__(self, corner, folder, extracted=spice.EXTRACTED):
        self.corner, self.folder, self.extracted = corner, Path(folder), extracted
        self.ports = ports(CELL, extracted)
        missing = [port for port in ("CLK", "D", "Q", "Q_N", "RESET_B", "VDD", "VSS") if port not in self.ports]
        if missing:
            raise CharacterisationError(f"{CELL}: the extracted netlist has no port {', '.join(missing)}")
        self.sessions = self.transients = 0
        self.seconds = 0.0

    def run(self, probes):
        """The figures of each probe, from one ngspice session for each pair of slews among them. Every
        instance adds its ramps' corners to the time points of all the others in its session, so a few
        instances of like windows run in about half the time that they take among many."""
        groups = {}
        for index, probe in enumerate(probes):
            groups.setdefault((probe.data_slew, probe.clock_slew), []).append(index)
        found = [None] * len(probes)
        for slew in sorted(groups):
            for index, figures in zip(groups[slew], self.session([probes[index] for index in groups[slew]])):
                found[index] = figures
        return found

    def session(self, probes):
        session = deck(self.corner, probes, self.ports, self.extracted)
        self.sessions += 1
        self.transients += len(probes)
        name = f"constraints_{self.sessions:03d}"
        label = f"{self.corner.name}: {CELL} session {name}"
        started_at = time.monotonic()
        try:
            printed = spice.run(session.text, self.folder, name)
        except spice.SpiceError as error:
            raise CharacterisationError(f"{label}: {error}") from error
        self.seconds += time.monotonic() - started_at
        found = parse(session, printed, label)
        return [{figure: found[f"k{index}_{figure}"] for figure in probe.figures()}
                for index, probe in enumerate(probes)]


def judged(label, judge):
    try:
        return judge()
    except CharacterisationError as error:
        raise CharacterisationError(f"{label}: {error}") from None


def basis(probe):
    """The reference against which a probe is judged."""
    if probe.kind in ("setup", "hold", "clock_high", "clock_low"):
        return Probe("capture", probe.value, probe.data_slew, probe.clock_slew)
    if probe.kind == "recovery":
        return Probe("release", True, probe.data_slew, probe.clock_slew)
    if probe.kind == "clear":
        return Probe("clear_long", True, probe.data_slew, probe.clock_slew, clock=probe.clock, data=probe.data)
    return None


def passes(probe, figures, reference, vdd):
    if probe.kind == "removal":
        return stays_clear(figures, vdd)
    if basis(probe) not in reference:
        raise CharacterisationError("its reference was not simulated")
    if probe.kind == "clear":
        return clears(figures, reference[basis(probe)], vdd)
    return captures(figures, reference[basis(probe)], probe.value, vdd)


def holds(reference, figures, vdd):
    """Whether a reference reaches the level that its searches judge against."""
    if reference.kind == "clear_long":
        started(figures, True, vdd)
        return not outputs(figures, "end", vdd)
    return captures(figures, figures, reference.value, vdd)


def every_reference():
    found = [Probe("capture", value, data, clock) for value in (True, False)
             for data in CONSTRAINT_SLEWS for clock in CONSTRAINT_SLEWS]
    found += [Probe("release", True, data, clock) for data in CONSTRAINT_SLEWS for clock in CONSTRAINT_SLEWS]
    found += [Probe("clear_long", True, WIDTH_SLEW, WIDTH_SLEW, clock=clock, data=data)
              for clock in (False, True) for data in (False, True)]
    return found


def references(bench, wanted=None):
    """{reference: figures} for capture with D settled long before, capture after RESET_B released long
    before and the clear of a RESET_B held low, by default at every slew that a search judges."""
    wanted = every_reference() if wanted is None else list(wanted)
    found = {}
    for probe, figures in zip(wanted, bench.run(wanted)):
        label = f"{bench.corner.name}: {probe.describe()}"
        if not judged(label, lambda: holds(probe, figures, bench.corner.vdd)):
            raise CharacterisationError(f"{label}: the reference does not reach its level")
        found[probe] = figures
    return found


@dataclasses.dataclass
class Search:
    name: str
    bisection: Bisection
    probes: object      # value in ns -> the probes that must all pass at it


def table_search(table, point, low, high, corner):
    pin, timing_type, table_name, kind, value = table
    data, clock = CONSTRAINT_SLEWS[point[0]], CONSTRAINT_SLEWS[point[1]]
    name = f"{corner.name}: {pin} {timing_type} {table_name} at {data:g} ns and CLK at {clock:g} ns"
    return Search(name, Bisection(low, high, name=name), lambda tau: [Probe(kind, value, data, clock, tau)])


def width_search(width, corner):
    """The CLK high width runs from CLK's rising 50% point to its falling one, and CLK to Q and CLK to Q_N
    are timed from the rising edge. The CLK low width runs from CLK's falling 50% point to its rising one,
    and both delays are timed from that rising edge, which captures. Each is judged for a 1 and for a 0
    captured, against the capture with D settled long before at the same slews. The RESET_B low width runs
    from RESET_B's falling 50% point to its rising one, and RESET_B to Q is timed from the falling edge,
    against RESET_B held low, at each level of CLK and D. A width passes where all of its probes pass."""
    pin, level, kind = width
    if kind == "clear":
        sides = [(clock, data) for clock in (False, True) for data in (False, True)]
        make = lambda value: [Probe(kind, True, WIDTH_SLEW, WIDTH_SLEW, value, clock, data) for clock, data in sides]
    else:
        make = lambda value: [Probe(kind, bit, WIDTH_SLEW, WIDTH_SLEW, value) for bit in (True, False)]
    name = f"{corner.name}: {pin} {level} width"
    return Search(name, Bisection(FIRST[kind] - HALF_WIDTH, FIRST[kind] + HALF_WIDTH, name=name), make)


def drive(bench, searches, reference, follow=None):
    """Run the searches to their ends; at each step the values that every open search wants go to one
    batch. follow(key, value) gives the searches that a finished one seeds. Returns {key: Bisection}."""
    searches, finished = dict(searches), {}
    vdd = bench.corner.vdd
    while True:
        wanted = []
        for key in list(searches):
            values = searches[key].bisection.wanted()
            if values:
                wanted += [(key, value) for value in values]
                continue
            finished[key] = searches.pop(key).bisection
            for later, search in (follow(key, finished[key].value) if follow else {}).items():
                searches[later] = search
                wanted += [(later, value) for value in search.bisection.wanted()]
        if not wanted:
            return finished

        batch = [(key, value, probe) for key, value in wanted for probe in searches[key].probes(value)]
        results = {}
        for (key, value, probe), figures in zip(batch, bench.run([probe for _, _, probe in batch])):
            label = f"{bench.corner.name}: {probe.describe()}"
            passed = judged(label, lambda: passes(probe, figures, reference, vdd))
            results[(key, value)] = results.get((key, value), True) and passed
        for (key, value), passed in results.items():
            searches[key].bisection.record(value, passed)


def exact(value):
    return round(value, NEAR) + 0.0


def characterise(corner, folder, extracted=spice.EXTRACTED):
    """The constraints, widths, constraint_slews and resolution of the flip-flop at one corner, in ns."""
    bench = Bench(corner, Path(folder) / corner.name, extracted)
    started_at = time.monotonic()
    reference = references(bench)

    searches = {(table, WALK[0]): table_search(table, WALK[0], FIRST[table[3]] - HALF_WIDTH,
                                               FIRST[table[3]] + HALF_WIDTH, corner) for table in TABLES}
    searches.update({width: width_search(width, corner) for width in WIDTHS})

    def follow(key, value):
        if key in WIDTHS:
            return {}
        table, point = key
        return {(table, later): table_search(table, later, value - HALF_WIDTH, value + HALF_WIDTH, corner)
                for later in WALK if seed_of(later) == point}

    finished = drive(bench, searches, reference, follow)
    constraints = {}
    for table in TABLES:
        pin, timing_type, table_name = table[:3]
        missing = [point for point in WALK if (table, point) not in finished]
        if missing:
            raise CharacterisationError(f"{corner.name}: {pin} {timing_type} {table_name} has no value at {missing[0]}")
        constraints.setdefault((pin, timing_type), {})[table_name] = {
            point: exact(finished[(table, point)].value) for point in sorted(WALK)}
    widths = {(pin, level): exact(finished[(pin, level, kind)].value) for pin, level, kind in WIDTHS}
    resolution = exact(max(bisection.step for bisection in finished.values()))
    print(f"{corner.name}: {CELL} constraints and widths in {bench.sessions} ngspice sessions of "
          f"{bench.transients} flip-flop transients, {time.monotonic() - started_at:.0f} s")
    return {"constraint_slews": CONSTRAINT_SLEWS, "resolution": resolution, "constraints": constraints,
            "widths": widths}
