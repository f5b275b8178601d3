import math
import re

import pytest

from voles import constraints, spice
from voles.characterize import CharacterisationError
from voles.constraints import Bisection, Probe

TYPICAL = spice.corner("typ_3p30V_25C")
VDD = TYPICAL.vdd
PORTS = ["CLK", "D", "Q", "Q_N", "RESET_B", "VDD", "VSS"]


def table(timing_type, name):
    return next(entry for entry in constraints.TABLES if entry[1:3] == (timing_type, name))


# bisection

def settle(bisection, passes):
    runs = 0
    while values := bisection.wanted():
        for value in values:
            bisection.record(value, passes(value))
            runs += 1
    return runs


@pytest.mark.parametrize("threshold", [-0.73, -0.0417, 0.0123, 0.1999, 0.37, 1.9])
def test_bisection_ends_on_the_least_passing_value(threshold):
    bisection = Bisection(0.0, 0.2)
    settle(bisection, lambda value: value >= threshold)
    assert bisection.value - bisection.step < threshold <= bisection.value
    assert bisection.step == pytest.approx(0.2 * 2 ** bisection.widened / 2 ** constraints.STEPS)


def test_bisection_from_below_and_from_above_widens_toward_the_threshold():
    upward, downward = Bisection(0.0, 0.2), Bisection(0.0, 0.2)
    assert settle(upward, lambda value: value >= 0.5) == 2 + 2 + constraints.STEPS - 1
    assert settle(downward, lambda value: value >= -0.5) == 2 + 2 + constraints.STEPS - 1
    assert upward.widened == downward.widened == 2
    assert 0.5 <= upward.value < 0.5 + upward.step == pytest.approx(0.5 + 0.8 / 64)
    assert -0.5 <= downward.value < -0.5 + downward.step


def test_bisection_that_never_brackets_fails_after_its_widenings():
    bisection = Bisection(0.0, 0.2, widenings=3)
    with pytest.raises(CharacterisationError, match="fails at both ends of .* after 3 widenings"):
        settle(bisection, lambda value: value >= 100.0)
    assert bisection.widened == 3 and len(bisection.judged) == 2 + 3
    with pytest.raises(CharacterisationError, match="passes at both ends"):
        settle(Bisection(0.0, 0.2, widenings=2), lambda value: True)


def test_bisection_refuses_a_pass_below_a_fail():
    with pytest.raises(CharacterisationError, match="passes at 0 ns and fails at 0.2 ns"):
        settle(Bisection(0.0, 0.2), lambda value: value < 0.1)


def test_bisection_has_no_value_before_its_end():
    bisection = Bisection(0.0, 0.2)
    bisection.wanted()
    with pytest.raises(CharacterisationError, match="not finished"):
        bisection.value
    with pytest.raises(CharacterisationError, match="empty"):
        Bisection(0.2, 0.2)


def test_walk_seeds_each_point_from_a_neighbour_found_before_it():
    assert sorted(constraints.WALK) == [(row, column) for row in range(3) for column in range(3)]
    assert constraints.seed_of(constraints.WALK[0]) is None
    for index, point in enumerate(constraints.WALK[1:], start=1):
        seed = constraints.seed_of(point)
        assert seed in constraints.WALK[:index]
        assert abs(seed[0] - point[0]) + abs(seed[1] - point[1]) == 1


# judges

def capture(stored, end, delays=(4e-10, 3e-10)):
    return {"start_q": VDD if stored else 0.0, "start_qn": 0.0 if stored else VDD,
            "end_q": VDD if end else 0.0, "end_qn": 0.0 if end else VDD,
            "delay_q": delays[0], "delay_qn": delays[1]}


@pytest.mark.parametrize("bit", [True, False])
@pytest.mark.parametrize("output", ["delay_q", "delay_qn"])
@pytest.mark.parametrize("share, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_capture_delays_within_ten_percent_of_the_reference(bit, output, share, passed):
    reference = capture(not bit, bit)
    figures = capture(not bit, bit)
    figures[output] = reference[output] * share
    assert constraints.captures(figures, reference, bit, VDD) is passed


@pytest.mark.parametrize("bit", [True, False])
def test_capture_of_the_wrong_bit_fails(bit):
    assert constraints.captures(capture(not bit, not bit), capture(not bit, bit), bit, VDD) is False


@pytest.mark.parametrize("changes, words", [
    ({"delay_qn": None}, "no figure delay_qn"),
    ({"delay_q": "4e-10ps"}, "not a number"),
    ({"delay_q": math.nan}, "not a number"),
    ({"end_q": 0.5 * VDD}, "not within 1% of a rail"),
    ({"end_q": 0.0101 * VDD}, "not within 1% of a rail"),
    ({"start_q": VDD, "start_qn": 0.0}, "did not hold 0"),
    ({"end_qn": VDD}, "both high"),
])
def test_capture_figure_missing_garbled_or_unsettled_fails(changes, words):
    figures = capture(False, True)
    for name, value in changes.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    with pytest.raises(CharacterisationError, match=words):
        constraints.captures(figures, capture(False, True), True, VDD)


def test_capture_settled_within_one_percent_passes_and_a_missing_reference_fails():
    figures = capture(False, True)
    figures["end_q"] = 0.9901 * VDD
    figures["start_qn"] = 0.9901 * VDD
    assert constraints.captures(figures, capture(False, True), True, VDD)
    reference = capture(False, True)
    del reference["delay_q"]
    with pytest.raises(CharacterisationError, match="no figure delay_q"):
        constraints.captures(capture(False, True), reference, True, VDD)


def cleared(peak, trough):
    return {"start_q": 0.0, "start_qn": VDD, "end_q": 0.0, "end_qn": VDD, "peak_q": peak, "trough_qn": trough}


@pytest.mark.parametrize("peak, trough, passed", [
    (0.0999, 0.9001, True), (0.1001, 0.95, False), (0.05, 0.8999, False), (0.6, 0.95, False), (0.05, 0.4, False)])
def test_removal_stays_within_ten_percent_of_the_cleared_rails(peak, trough, passed):
    assert constraints.stays_clear(cleared(peak * VDD, trough * VDD), VDD) is passed


def test_removal_figure_missing_or_garbled_fails():
    figures = cleared(0.0, VDD)
    del figures["trough_qn"]
    with pytest.raises(CharacterisationError, match="no figure trough_qn"):
        constraints.stays_clear(figures, VDD)
    with pytest.raises(CharacterisationError, match="not a number"):
        constraints.stays_clear({**cleared(0.0, VDD), "peak_q": "0.1 V"}, VDD)


def clear(end_cleared, delay):
    return {"start_q": VDD, "start_qn": 0.0, "end_q": 0.0 if end_cleared else VDD,
            "end_qn": VDD if end_cleared else 0.0, "delay_q": delay}


@pytest.mark.parametrize("share, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_clear_within_ten_percent_of_the_long_pulse(share, passed):
    assert constraints.clears(clear(True, 2e-10 * share), clear(True, 2e-10), VDD) is passed


def test_clear_that_does_not_hold_fails_and_a_missing_delay_raises():
    assert constraints.clears(clear(False, 2e-10), clear(True, 2e-10), VDD) is False
    figures = clear(True, 2e-10)
    del figures["delay_q"]
    with pytest.raises(CharacterisationError, match="no figure delay_q"):
        constraints.clears(figures, clear(True, 2e-10), VDD)


# edges and decks

def crossings(points, level):
    found = []
    for (start, low), (end, high) in zip(points, points[1:]):
        if (low - level) * (high - level) < 0:
            found.append(start + (level - low) / (high - low) * (end - start))
    return found


@pytest.mark.parametrize("width", [0.05, 0.125, 0.4])
def test_pulse_crosses_half_supply_at_its_stated_edges(width):
    ramp = constraints.WIDTH_SLEW / 0.6
    rest, edges = Probe("clock_high", True, 0.075, 0.075, width).edges()["CLK"]
    points = constraints.waveform(rest, edges, 1.0, VDD)
    assert crossings(points, VDD / 2) == pytest.approx([1.0, 1.0 + width])
    assert max(volts for _, volts in points) == pytest.approx(min(VDD, VDD / 2 + VDD * width / (2 * ramp)))


def test_pulse_of_no_width_and_edges_that_do_not_alternate_fail():
    with pytest.raises(CharacterisationError, match="wider than 0 ns"):
        Probe("clear", True, 0.075, 0.075, 0.0).edges()
    with pytest.raises(CharacterisationError, match="alternate"):
        constraints.waveform(False, [(1.0, 0.1, False)], 0.0, VDD)


@pytest.mark.parametrize("kind, pin, sign", [("setup", "D", -1), ("hold", "D", 1), ("recovery", "RESET_B", -1),
                                             ("removal", "RESET_B", 1)])
def test_constrained_edge_sits_tau_before_or_after_the_clock(kind, pin, sign):
    edges = Probe(kind, True, 1.2, 0.075, 0.2).edges()
    (time, ramp, level), = edges["CLK"][1]
    assert (time, ramp, level) == (0.0, pytest.approx(0.075 / 0.6), True)
    (time, ramp, level), = edges[pin][1]
    assert (time, ramp, level) == (pytest.approx(sign * 0.2), pytest.approx(1.2 / 0.6), kind != "hold")


def test_hold_captures_the_bit_that_d_leaves():
    assert table("hold_rising", "rise_constraint")[4] is False
    assert table("hold_rising", "fall_constraint")[4] is True
    assert table("setup_rising", "rise_constraint")[4] is True
    rest, ((time, ramp, level),) = Probe("hold", False, 0.3, 0.3, 0.1).edges()["D"]
    assert (rest, time, level) == (False, 0.1, True)


@pytest.fixture
def stub(tmp_path):
    (tmp_path / "hv_dfrbp_1.spice").write_text(f".subckt hv_dfrbp_1 {' '.join(PORTS)}\n.ends\n")
    return tmp_path


PROBES = [Probe("setup", True, 0.3, 1.2, 0.2), Probe("removal", True, 0.3, 1.2, -0.1),
          Probe("clear", True, 0.075, 0.075, 0.3, clock=True, data=False)]


def test_deck_puts_every_timing_edge_at_one_time(stub):
    session = constraints.deck(TYPICAL, PROBES, PORTS, stub)
    sources = dict(re.findall(r"^v(k\d+_\w+) \S+ 0 pwl\((.*)\)$", session.text, re.M))
    for prefix, pin in (("k0", "clk"), ("k1", "clk"), ("k2", "reset_b")):
        words = sources[f"{prefix}_{pin}"].split()
        points = [(float(words[index][:-1]), float(words[index + 1])) for index in range(0, len(words), 2)]
        assert crossings(points, VDD / 2)[0] == pytest.approx(session.edge)
    assert ".nodeset v(xk2.s)=3.3 v(xk2.sb)=0 v(xk2.mb)=3.3 v(xk2.m)=0" in session.text
    assert len(session.expected) == 6 + 6 + 5 and session.end > session.edge + constraints.SETTLE


def printed(session, drop=(), extra=()):
    lines = [f"voles {name} = 1e-10" for name in session.expected if name not in drop]
    return "\n".join(["Circuit: voles_hv hv_dfrbp_1 constraints", *lines, *extra]) + "\n"


@pytest.mark.parametrize("drop, extra, words", [
    ((), (), None),
    (("k1_trough_qn",), (), r"removal of RESET_B .* -0.1 ns \(trough_qn\): no figure printed"),
    ((), ("voles k0_delay_q = 1.2e-10ps",), "is not a number"),
    ((), ("voles k0_delay_q = nan",), "is not a number"),
    ((), ("voles k0_delay_q 1.2e-10",), "unparsed line"),
    ((), (" meas tran k2_delay_q trig v(k2_reset_b) val=1.65 td=1n fall=1 targ k2_q_late val=1.65 failed!",),
     r"RESET_B low width with CLK=1 D=0 .* \(delay_q\): the measure failed"),
    ((), ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",), "ngspice failed"),
])
def test_parse_takes_every_figure_and_stops_on_any_fault(stub, drop, extra, words):
    session = constraints.deck(TYPICAL, PROBES, PORTS, stub)
    if words is None:
        assert constraints.parse(session, printed(session), "here") == {name: 1e-10 for name in session.expected}
    else:
        with pytest.raises(CharacterisationError, match=words):
            constraints.parse(session, printed(session, drop, extra), "here")


# the whole corner, on a bench of known thresholds

def threshold(probe, worst):
    row = constraints.CONSTRAINT_SLEWS.index(probe.data_slew)
    column = constraints.CONSTRAINT_SLEWS.index(probe.clock_slew)
    # one table jumps by twice the half-width between its middle and last rows, which widens its bracket once
    jump = 0.2 if row == 2 else 0.0
    if probe.kind == "setup":
        return 0.15 + 0.02 * row + 0.01 * column + (jump if worst == "one" and not probe.value else 0.0)
    if probe.kind == "hold":
        return -0.1 - 0.03 * row + (0.02 if probe.value else 0.0) - (jump if worst == "zero" else 0.0)
    if probe.kind == "recovery":
        return 0.17 + 0.03 * row - 0.01 * column
    if probe.kind == "removal":
        return -0.15 - 0.02 * row - (jump if worst == "removal" else 0.0)
    if probe.kind in ("clock_high", "clock_low"):
        return 0.25 if probe.value == (worst == "one") else 0.21
    return 0.33 if (probe.clock, probe.data) == ((True, True) if worst == "one" else (False, False)) else 0.29


class Bench:
    """Figures from known thresholds: a capture short of its threshold either misses the bit or comes 15%
    late, and one that passes comes 5% late."""

    def __init__(self, corner, worst):
        self.corner, self.worst = corner, worst
        self.sessions = self.transients = 0

    def run(self, probes):
        self.sessions += 1
        self.transients += len(probes)
        return [self.figures(probe) for probe in probes]

    def figures(self, probe):
        if probe.kind in ("capture", "release"):
            return capture(not probe.value, probe.value)
        if probe.kind == "clear_long":
            return clear(True, 2e-10)
        margin = probe.offset - threshold(probe, self.worst)
        if probe.kind == "removal":
            if margin >= 0:
                return cleared(0.02 * VDD, 0.98 * VDD)
            return {**cleared(VDD, 0.0), "end_q": VDD, "end_qn": 0.0}
        if probe.kind == "clear":
            return clear(True, 2.1e-10) if margin >= 0 else clear(False, 2e-10)
        if margin < -0.02:
            return capture(not probe.value, not probe.value)
        late = 1.05 if margin >= 0 else 1.15
        return capture(not probe.value, probe.value, (4e-10 * late, 3e-10 * late))


@pytest.mark.parametrize("worst", ["one", "zero", "removal"])
def test_corner_takes_the_least_passing_value_and_the_widest_final_step(worst, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(constraints, "Bench", lambda corner, folder, extracted: Bench(corner, worst))
    result = constraints.characterise(TYPICAL, tmp_path)
    nominal = 2 * constraints.HALF_WIDTH / 2 ** constraints.STEPS
    assert result["resolution"] == pytest.approx(2 * nominal)
    assert result["constraint_slews"] == (0.075, 0.3, 1.2)
    found = 0
    for entry in constraints.TABLES:
        pin, timing_type, name, kind, bit = entry
        values = result["constraints"][(pin, timing_type)][name]
        assert sorted(values) == sorted(constraints.WALK)
        for (row, column), value in values.items():
            probe = Probe(kind, bit, constraints.CONSTRAINT_SLEWS[row], constraints.CONSTRAINT_SLEWS[column], value)
            assert 0 <= value - threshold(probe, worst) < result["resolution"]
            found += 1
    assert found == 54
    for (pin, level), value in result["widths"].items():
        kind = {("CLK", "high"): "clock_high", ("CLK", "low"): "clock_low", ("RESET_B", "low"): "clear"}[(pin, level)]
        probes = constraints.width_search((pin, level, kind), TYPICAL).probes(1.0)
        need = max(threshold(probe, worst) for probe in probes)
        assert need in (0.25, 0.33) and 0 <= value - need < result["resolution"]
    assert re.fullmatch(r"typ_3p30V_25C: hv_dfrbp_1 constraints and widths in \d+ ngspice sessions of \d+ "
                        r"flip-flop transients, \d+ s\n", capsys.readouterr().out)


def test_a_reference_that_misses_its_level_stops_the_corner(monkeypatch, tmp_path):
    class Broken(Bench):
        def figures(self, probe):
            return capture(False, False) if probe.kind == "release" else super().figures(probe)
    monkeypatch.setattr(constraints, "Bench", lambda corner, folder, extracted: Broken(corner, "one"))
    with pytest.raises(CharacterisationError, match="reference release .* does not reach its level"):
        constraints.characterise(TYPICAL, tmp_path)


# one point of each kind against transients written apart from the module

CENTRE = (1, 1)
SLEW = constraints.CONSTRAINT_SLEWS[1]
RAMP = SLEW / 0.6
EDGE = 3.5       # ns, the capturing CLK edge of the second transients
END = 2.5        # ns after it


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    """The module's own search at the centre of the tables and for the RESET_B low width, at typical."""
    bench = constraints.Bench(TYPICAL, tmp_path_factory.mktemp("constraints"))
    wanted = [Probe("capture", True, SLEW, SLEW), Probe("release", True, SLEW, SLEW)]
    wanted += [probe for probe in constraints.every_reference() if probe.kind == "clear_long"]
    reference = constraints.references(bench, wanted)
    half = constraints.HALF_WIDTH
    first = lambda kind: (constraints.FIRST[kind] - half, constraints.FIRST[kind] + half)
    searches = {name: constraints.table_search(table(*key), CENTRE, *first(table(*key)[3]), TYPICAL)
                for name, key in (("setup", ("setup_rising", "rise_constraint")),
                                  ("recovery", ("recovery_rising", "rise_constraint")),
                                  ("removal", ("removal_rising", "rise_constraint")))}
    searches["width"] = constraints.width_search(constraints.WIDTHS[2], TYPICAL)
    return constraints.drive(bench, searches, reference)


def pwl(rest, edges):
    """A source from its level at rest and (50% time, ramp, level) edges that are at least a ramp apart."""
    points = [(0.0, rest)]
    for time, ramp, level in edges:
        points += [(time - ramp / 2, points[-1][1]), (time + ramp / 2, level)]
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))
    return "pwl(" + " ".join(f"{time:.6f}n {VDD if level else 0}" for time, level in points) + ")"


def flop(name, clock, data, reset):
    return [f"x{name} {name}_clk {name}_d {name}_q {name}_qn {name}_rb vdd 0 hv_dfrbp_1",
            f"v{name}_clk {name}_clk 0 {clock}", f"v{name}_d {name}_d 0 {data}", f"v{name}_rb {name}_rb 0 {reset}",
            f"c{name}_q {name}_q 0 10f", f"c{name}_qn {name}_qn 0 10f"]


def transient(folder, instances, measures, stop):
    # a measure's result hides a node of the same name, so no figure is named as a node
    names = [line.split()[2] for line in measures]
    deck = "\n".join(["second transient", *spice.header(TYPICAL, ["hv_dfrbp_1"]), f"vdd vdd 0 {VDD}", *instances,
                      ".control", f"tran 1p {stop}n 0 10p", *measures,
                      *[f'echo "figure {name} = $&{name}"' for name in names], ".endc", ".end"]) + "\n"
    values = {}
    for line in spice.run(deck, folder, "second").splitlines():
        match = re.match(r"^figure (\w+) = (\S+)$", line)
        if match:
            values[match[1]] = float(match[2])
    return values


def ends(values, name):
    q, qn = values[f"{name}_end_q"], values[f"{name}_end_qn"]
    assert min(abs(q), abs(q - VDD)) <= 0.01 * VDD and min(abs(qn), abs(qn - VDD)) <= 0.01 * VDD, "outputs not settled"
    return q > VDD / 2, qn > VDD / 2


def capture_measures(name, before, trigger):
    return [f"meas tran {name}_dq {trigger} targ v({name}_q) val={VDD / 2} td={before}n rise=1",
            f"meas tran {name}_dqn {trigger} targ v({name}_qn) val={VDD / 2} td={before}n fall=1",
            f"meas tran {name}_before find v({name}_q) at={before}n",
            f"meas tran {name}_end_q find v({name}_q) at={EDGE + END}n",
            f"meas tran {name}_end_qn find v({name}_qn) at={EDGE + END}n"]


def captures_one(values, name):
    assert values[f"{name}_before"] < 0.01 * VDD, "Q was not 0 before the edge"
    if ends(values, name) != (True, False):
        return False
    return all(abs(values[f"{name}_{delay}"] / values[f"long_{delay}"] - 1) <= 0.1 for delay in ("dq", "dqn"))


def constraint_transient(folder, values, moving):
    """A reference, the value and the value moved past by twice the final step, each with RESET_B low at the
    start and released, or with the constrained edge, as moving gives."""
    clock = pwl(False, [(EDGE, RAMP, True)])
    trigger = f"trig v(NAME_clk) val={VDD / 2} rise=1"
    instances, measures = [], []
    for name, tau in values.items():
        instances += flop(name, clock, *moving(tau))
        measures += [line.replace("NAME", name) for line in capture_measures(name, EDGE - 1.0, trigger)]
        measures += [f"meas tran {name}_peak max v({name}_q) from={EDGE - 1.5}n to={EDGE + END}n",
                     f"meas tran {name}_trough min v({name}_qn) from={EDGE - 1.5}n to={EDGE + END}n"]
    return transient(folder, instances, measures, EDGE + END + 0.05)


def test_setup_point_against_a_second_transient(found, tmp_path):
    search = found["setup"]
    values = {"long": 3.0, "at": search.value, "past": search.value - 2 * search.step}
    moving = lambda tau: (pwl(False, [(EDGE - tau, RAMP, True)]), pwl(False, [(0.4, 0.1, True)]))
    result = constraint_transient(tmp_path, values, moving)
    assert captures_one(result, "long")
    assert captures_one(result, "at")
    assert not captures_one(result, "past")


def test_recovery_point_against_a_second_transient(found, tmp_path):
    search = found["recovery"]
    values = {"long": 3.0, "at": search.value, "past": search.value - 2 * search.step}
    moving = lambda tau: (VDD, pwl(False, [(EDGE - tau, RAMP, True)]))
    result = constraint_transient(tmp_path, values, moving)
    assert captures_one(result, "long")
    assert captures_one(result, "at")
    assert not captures_one(result, "past")


def test_removal_point_against_a_second_transient(found, tmp_path):
    search = found["removal"]
    values = {"at": search.value, "past": search.value - 2 * search.step}
    moving = lambda tau: (VDD, pwl(False, [(EDGE + tau, RAMP, True)]))
    result = constraint_transient(tmp_path, values, moving)
    clear_at = (result["at_peak"] <= 0.1 * VDD, result["at_trough"] >= 0.9 * VDD)
    clear_past = (result["past_peak"] <= 0.1 * VDD, result["past_trough"] >= 0.9 * VDD)
    assert ends(result, "at") == (False, True) and clear_at == (True, True)
    assert clear_past != (True, True)


def test_reset_low_width_against_a_second_transient(found, tmp_path):
    search = found["width"]
    slew = constraints.WIDTH_SLEW / 0.6
    assert search.value - 2 * search.step > slew, "each pulse of this transient must reach both rails"
    widths = {"long": None, "at": search.value, "past": search.value - 2 * search.step}
    instances, measures, names = [], [], []
    for clock_level in (False, True):
        for data_level in (False, True):
            clock = pwl(False, [(1.0, slew, True)] + ([] if clock_level else [(2.0, slew, False)]))
            data = pwl(True, [] if data_level else [(2.5, slew, False)])
            for label, width in widths.items():
                name = f"{label}_c{int(clock_level)}d{int(data_level)}"
                pulse = [(0.3, slew, True), (EDGE, slew, False)] + ([(EDGE + width, slew, True)] if width else [])
                instances += flop(name, clock, data, pwl(False, pulse))
                measures += [f"meas tran {name}_delay trig v({name}_rb) val={VDD / 2} td=3n fall=1 "
                             f"targ v({name}_q) val={VDD / 2} td=3n fall=1",
                             f"meas tran {name}_before find v({name}_q) at={EDGE - 0.2}n",
                             f"meas tran {name}_end_q find v({name}_q) at={EDGE + END}n",
                             f"meas tran {name}_end_qn find v({name}_qn) at={EDGE + END}n"]
                names.append((label, name, f"c{int(clock_level)}d{int(data_level)}"))
    result = transient(tmp_path, instances, measures, EDGE + END + 0.05)
    passed = {}
    for label, name, side in names:
        assert result[f"{name}_before"] > 0.99 * VDD, "Q was not 1 before the pulse"
        delay = result.get(f"{name}_delay")
        holds = ends(result, name) == (False, True) and delay is not None
        passed[(label, side)] = holds and abs(delay / result[f"long_{side}_delay"] - 1) <= 0.1
    sides = [side for _, _, side in names[::3]]
    assert all(passed[("long", side)] and passed[("at", side)] for side in sides)
    assert not all(passed[("past", side)] for side in sides)
