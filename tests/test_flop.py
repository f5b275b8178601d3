import re

import pytest

from voles import characterize, flop, spice
from voles.characterize import DATASHEET_POINT, LOADS, SLEWS, CharacterisationError

TYPICAL = spice.corner("typ_3p30V_25C")
VDD = TYPICAL.vdd
FIGURE = re.compile(r"^(?:(q|q_n)_(start|end|delay|slew)|(supply|input))(\d?)$")


def instance_named(words):
    return next(instance for instance in flop.INSTANCES if instance.name.endswith(words))


def settled(session):
    """Figures that every check passes: outputs at their rails, charges of the right sign."""
    figures = {}
    for name in session.expected:
        match = characterize.POINT_FIGURE.match(name)
        if not match:
            number, _, output = name.removeprefix("leak_l0_").partition("_")
            state = characterize.states(flop.LEAKAGE_PINS)[int(number)]
            figures[name] = VDD * flop.output_level(output.upper(), state["Q"]) if output else -1e-12
            continue
        instance = flop.INSTANCES[int(match[3])]
        output, kind, charge, window = FIGURE.match(match[4]).groups()
        states = instance.states()
        if kind in ("start", "end"):
            figures[name] = VDD * flop.output_level(output.upper(), states[0 if kind == "start" else int(window)][1])
        elif charge == "input":
            rising = states[int(window)][0][instance.edges[int(window) - 1]]
            figures[name] = -1e-14 if rising else 1e-14
        else:
            figures[name] = {"delay": 3e-10, "slew": 1e-10, "supply": -1e-13}[kind or charge]
    return figures


def printed(figures, drop=(), extra=()):
    lines = [f"{characterize.PREFIX} {name} = {value}" for name, value in figures.items() if name not in drop]
    return "\n".join(["Circuit: voles_hv", *lines, *extra]) + "\n"


@pytest.fixture(scope="module")
def whole():
    return flop.arcs_deck(TYPICAL)


@pytest.fixture(scope="module")
def still():
    return flop.leakage_deck(TYPICAL)


def tabled(session, figures, still):
    return flop.tables(session, figures, flop.leakage_of(still, settled(still)))


# the instances and the deck

def test_each_instance_moves_its_outputs_in_the_first_window_only():
    for instance in flop.INSTANCES:
        bits = [stored for _, stored in instance.states()]
        assert bits[0] != bits[1] and len(set(bits[1:])) == 1, instance.name
    assert [instance.states()[1][1] for instance in flop.INSTANCES] == [True, False, False, False, False, False]


def test_leakage_states():
    assert len(flop.LEAKAGE_STATES) == 12
    assert all(state["RESET_B"] or not state["Q"] for state in flop.LEAKAGE_STATES)


def test_deck_holds_every_point_once(whole):
    assert whole.text.count("\ntran ") == len(characterize.points())
    steps = [float(line.split()[-1].rstrip("n")) for line in whole.text.splitlines() if line.startswith("tran ")]
    assert min(steps) == characterize.MAX_STEP and max(steps) == 4 * characterize.MAX_STEP
    assert "reset" not in whole.text.splitlines()
    assert len(whole.expected) == len(set(whole.expected))


def test_transient_ends_on_a_stop_condition_short_of_its_stop_time():
    for point in characterize.points():
        bounds, count = flop.timing(point)
        stop, tran = flop.transient(point, bounds[count])
        assert stop == f"stop when time > {bounds[count] + characterize.TAIL:g}n"
        assert float(tran.split()[2].rstrip("n")) > bounds[count] + characterize.TAIL
        assert float(tran.split()[-1].rstrip("n")) == pytest.approx(flop.step_limit(point))


def test_later_windows_only_at_the_datasheet_load():
    for point in characterize.points():
        bounds, count = flop.timing(point)
        assert count == (flop.WINDOWS if point[1] == DATASHEET_POINT[1] else 1)
        ramp = SLEWS[point[0]] / 0.6
        assert bounds[1] - bounds[0] == pytest.approx(ramp + flop.SETTLE + flop.SETTLE_PER_PF * LOADS[point[1]])


def test_nodesets_name_the_inner_nets_of_the_extracted_netlist():
    text = (spice.EXTRACTED / f"{flop.CELL}.spice").read_text()
    for net in ("s", "sb", "m", "mb"):
        assert re.search(rf"^X\d+ .*\b{net}\b", text, re.M), net
    line = flop.nodesets("k", {"CLK": True, "D": False, "RESET_B": True}, True, VDD)
    assert line == f".nodeset v(xk.s)={VDD:g} v(xk.sb)=0 v(xk.mb)={VDD:g} v(xk.m)=0"


def test_missing_netlist_or_port_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="no extracted netlist"):
        flop.arcs_deck(TYPICAL, tmp_path)
    (tmp_path / f"{flop.CELL}.spice").write_text(f".subckt {flop.CELL} CLK D Q Q_N VDD VSS\n.ends\n")
    with pytest.raises(CharacterisationError, match="no port RESET_B"):
        flop.leakage_deck(TYPICAL, tmp_path)


# parsing

def test_parse_takes_every_figure(whole, still):
    for session in (whole, still):
        figures = settled(session)
        assert characterize.parse(session, printed(figures)) == figures


def test_missing_figure_names_instance_and_point(whole):
    with pytest.raises(CharacterisationError, match=r"capturing 1 at slew 0.3 ns and load 0.04 pF \(q_slew1\): no figure"):
        characterize.parse(whole, printed(settled(whole), drop={"p34_s0_q_slew1"}))


def test_missing_leakage_figure_names_its_state(still):
    name = flop.leakage_name({"CLK": True, "D": False, "RESET_B": True, "Q": True})
    with pytest.raises(CharacterisationError, match=r"leakage with CLK=1, D=0, RESET_B=1, Q=1: no figure"):
        characterize.parse(still, printed(settled(still), drop={name}))


def test_failed_measure_fails(whole):
    line = "Error: measure  p12_s3_q_n_delay1  trig : out of interval"
    with pytest.raises(CharacterisationError, match=r"clearing with CLK=0, D=1 at slew 0.075 ns and load 0.01 pF \(q_n_delay1\): the measure failed"):
        characterize.parse(whole, printed(settled(whole), extra=[line]))


@pytest.mark.parametrize("line, words", [
    ("voles p12_s0_q_delay1 = ", "is not a number"),
    ("voles p12_s0_q_delay1 = 4.6e-10ns", "is not a number"),
    ("voles p12_s0_q_delay1 4.6e-10", "unparsed line"),
])
def test_garbled_figure_fails(whole, line, words):
    with pytest.raises(CharacterisationError, match=words):
        characterize.parse(whole, printed(settled(whole), extra=[line]))


def test_failed_transient_fails(whole):
    lines = ["voles point = 64", "doAnalyses: TRAN:  Timestep too small; time = 4e-08", "tran simulation(s) aborted"]
    with pytest.raises(CharacterisationError, match="ngspice failed in the transient at slew 2.4 ns and load 0.04 pF"):
        characterize.parse(whole, printed(settled(whole), extra=lines))


# judges

@pytest.mark.parametrize("share, passes", [(0.0099, True), (0.0101, False)])
@pytest.mark.parametrize("figure", ["p66_s0_q_end1", "p02_s5_q_n_end3", "p40_s1_q_start"])
def test_outputs_must_sit_at_their_rails(whole, still, figure, share, passes):
    figures = settled(whole)
    value = figures[figure]
    figures[figure] = value - share * VDD if value else share * VDD
    if passes:
        tabled(whole, figures, still)
    else:
        with pytest.raises(CharacterisationError, match=rf"\({figure.split('_', 2)[2]}\): the output is at"):
            tabled(whole, figures, still)


@pytest.mark.parametrize("share, passes", [(0.0099, True), (0.0101, False)])
def test_operating_point_must_hold_its_stored_bit(still, share, passes):
    state = {"CLK": False, "D": True, "RESET_B": True, "Q": True}
    figures = settled(still)
    figures[flop.leakage_name(state) + "_q"] = VDD * (1 - share)
    if passes:
        flop.leakage_of(still, figures)
    else:
        with pytest.raises(CharacterisationError, match=r"leakage with CLK=0, D=1, RESET_B=1, Q=1, Q: the output is at"):
            flop.leakage_of(still, figures)


def test_operating_point_that_lost_its_bit_fails(still):
    state = {"CLK": True, "D": True, "RESET_B": True, "Q": True}
    figures = settled(still)
    figures[flop.leakage_name(state) + "_q"], figures[flop.leakage_name(state) + "_q_n"] = 0.0, VDD
    with pytest.raises(CharacterisationError, match=r"CLK=1, D=1, RESET_B=1, Q=1, Q: the output is at 0 V"):
        flop.leakage_of(still, figures)


def test_leakage_is_the_supply_current_times_vdd(still):
    figures = settled(still)
    state = {"CLK": False, "D": False, "RESET_B": False, "Q": False}
    figures[flop.leakage_name(state)] = -2e-12
    found = dict((tuple(state.items()), watts) for state, watts in flop.leakage_of(still, figures))
    assert found[tuple(state.items())] == pytest.approx(2e-12 * VDD)
    assert len(found) == 12


@pytest.mark.parametrize("first, second", [(5.2e-10, 3.1e-10), (3.1e-10, 5.2e-10)])
def test_clear_arc_is_the_slowest_side_state_in_either_order(whole, still, first, second):
    figures = settled(whole)
    figures[characterize.figure_name((3, 4), instance_named("CLK=0, D=1"), "q_n_delay1")] = first
    figures[characterize.figure_name((3, 4), instance_named("CLK=1, D=1"), "q_n_delay1")] = second
    figures[characterize.figure_name((3, 4), instance_named("CLK=1, D=0"), "q_slew1")] = 2.5e-10
    figures[characterize.figure_name((3, 4), instance_named("CLK=0, D=0"), "supply1")] = -4e-13
    arcs, _, _ = tabled(whole, figures, still)
    assert arcs[("RESET_B", "Q_N")]["cell_rise"][(3, 4)] == pytest.approx(0.52)
    assert arcs[("RESET_B", "Q_N")]["cell_rise"][(3, 3)] == pytest.approx(0.3)
    assert arcs[("RESET_B", "Q")]["fall_transition"][(3, 4)] == pytest.approx(0.25)
    assert arcs[("RESET_B", "Q")]["cell_fall"][(3, 4)] == pytest.approx(0.3)
    energy = arcs[("RESET_B", "Q_N")]["rise_power"][(3, 4)]
    assert energy == pytest.approx((4e-13 * VDD - LOADS[4] * 1e-12 * VDD ** 2) * 1e12 / 2, rel=1e-3)
    assert arcs[("RESET_B", "Q")]["fall_power"][(3, 4)] == energy


def test_arcs_hold_the_tables_of_the_contract(whole, still):
    arcs, pins, input_power = tabled(whole, settled(whole), still)
    clocked = {"cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power"}
    assert {key: set(arc) for key, arc in arcs.items()} == {
        ("CLK", "Q"): clocked, ("CLK", "Q_N"): clocked,
        ("RESET_B", "Q"): {"cell_fall", "fall_transition", "fall_power"},
        ("RESET_B", "Q_N"): {"cell_rise", "rise_transition", "rise_power"}}
    assert all(set(table) == set(characterize.points()) for arc in arcs.values() for table in arc.values())
    assert arcs[("CLK", "Q")]["cell_rise"][(0, 0)] == pytest.approx(0.3)
    assert set(pins) == {"CLK", "D", "RESET_B"}
    whens = {pin: sorted(tuple(sorted(when.items())) for when, _ in groups) for pin, groups in input_power.items()}
    assert whens["CLK"] == [(("D", False), ("Q", False)), (("D", True), ("Q", True))]
    assert whens["D"] == [(("CLK", False),), (("CLK", True),)]
    assert whens["RESET_B"] == [(("CLK", clock), ("D", data), ("Q", False)) for clock in (False, True) for data in (False, True)]
    for groups in input_power.values():
        for _, edges in groups:
            assert set(edges) == {"rise_power", "fall_power"}
            assert all(sorted(table) == list(range(len(SLEWS))) for table in edges.values())


def test_energy_takes_the_load_off_the_rising_output_only(whole, still):
    figures = settled(whole)
    capture = instance_named("capturing 1")
    point = (2, 6)
    bounds, _ = flop.timing(point)
    leakage = flop.leakage_of(still, settled(still))
    mean = sum(watts for _, watts in leakage) / len(leakage)
    arcs, _, _ = flop.tables(whole, figures, leakage)
    drawn = 1e-13 * VDD - mean * (bounds[1] - bounds[0]) * 1e-9
    assert arcs[("CLK", "Q")]["rise_power"][point] == pytest.approx((drawn - LOADS[6] * 1e-12 * VDD ** 2) * 1e12 / 2, rel=1e-6)
    assert arcs[("CLK", "Q_N")]["fall_power"][point] == arcs[("CLK", "Q")]["rise_power"][point]
    figures[characterize.figure_name(point, capture, "supply1")] = -3e-13
    arcs, _, _ = flop.tables(whole, figures, leakage)
    assert arcs[("CLK", "Q")]["rise_power"][point] == pytest.approx((drawn + 2e-13 * VDD - LOADS[6] * 1e-12 * VDD ** 2) * 1e12 / 2, rel=1e-6)


def test_input_energy_where_no_output_moves(whole, still):
    figures = settled(whole)
    capture = instance_named("capturing 1")
    figures[characterize.figure_name((5, 2), capture, "supply2")] = -5e-14
    _, _, input_power = tabled(whole, figures, still)
    groups = dict((tuple(sorted(when.items())), edges) for when, edges in input_power["CLK"])
    edges = groups[(("D", True), ("Q", True))]
    assert edges["fall_power"][5] == pytest.approx(5e-14 * VDD * 1e12, rel=1e-3)
    assert edges["rise_power"][5] == pytest.approx(1e-13 * VDD * 1e12, rel=1e-3)


@pytest.mark.parametrize("clearing, quiet", [(5e-15, 4e-15), (4e-15, 5e-15)])
def test_capacitance_is_the_most_charge_over_vdd_in_either_order(whole, still, clearing, quiet):
    figures = settled(whole)
    figures[characterize.figure_name(DATASHEET_POINT, instance_named("CLK=1, D=0"), "input1")] = clearing * VDD
    figures[characterize.figure_name(DATASHEET_POINT, instance_named("CLK=1, D=0"), "input3")] = quiet * VDD
    figures[characterize.figure_name(DATASHEET_POINT, instance_named("capturing 0"), "input4")] = -6e-15 * VDD
    _, pins, _ = tabled(whole, figures, still)
    assert pins["RESET_B"]["fall_capacitance"] == pytest.approx(0.005)
    assert pins["D"]["rise_capacitance"] == pytest.approx(0.006)
    assert pins["CLK"]["rise_capacitance"] == pytest.approx(1e-14 / VDD * 1e12)


def test_input_charge_of_the_wrong_sign_fails(whole, still):
    figures = settled(whole)
    figures[characterize.figure_name(DATASHEET_POINT, instance_named("capturing 1"), "input2")] = -1e-15
    with pytest.raises(CharacterisationError, match="capturing 1: CLK draws a charge of the wrong sign in window 2"):
        tabled(whole, figures, still)


def test_input_energy_needs_both_edges(still, monkeypatch):
    shorter = flop.Instance(0, "CLK to Q and Q_N capturing 1", flop.INSTANCES[0].held, False, ("CLK", "CLK", "CLK"))
    monkeypatch.setattr(flop, "INSTANCES", (shorter, *flop.INSTANCES[1:]))
    session = flop.arcs_deck(TYPICAL, grid=[(0, 2), (1, 2)])
    with pytest.raises(CharacterisationError, match=r"D when \(\('CLK', True\),\): an input energy without both edges"):
        tabled(session, settled(session), still)


def test_summary_gives_each_arc_pin_and_the_leakage_range(whole, still):
    arcs, pins, input_power = tabled(whole, settled(whole), still)
    leakage = [({}, 2e-12), ({}, 7e-12)]
    text = flop.summary(TYPICAL, {"arcs": arcs, "pins": pins, "input_power": input_power, "leakage": leakage})
    assert "  CLK to Q: rise 0.3000 ns, transition 0.1000 ns" in text
    assert "  RESET_B to Q_N: rise 0.3000 ns" in text and "RESET_B to Q_N: fall" not in text
    assert f"  D: {1e-14 / VDD * 1e15:.3f} fF rising" in text
    assert text.endswith("leakage 2 to 7 pW over 2 states")


# a second simulation at the datasheet point

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flop")
    still = flop.leakage_deck(TYPICAL)
    leakage = flop.leakage_of(still, characterize.parse(still, flop.run(still, folder / "leakage", "leakage")))
    session = flop.arcs_deck(TYPICAL, grid=[DATASHEET_POINT])
    arcs, pins, input_power = flop.tables(session, characterize.parse(session, flop.run(session, folder / "arcs", "arcs")), leakage)
    return {"arcs": arcs, "pins": pins, "input_power": input_power, "leakage": leakage, "folder": folder}


def simulate(folder, name, lines, control):
    """Figures of a deck written here, on the same netlist and models; each must be printed as a number."""
    deck = [f"{name} check", *spice.header(TYPICAL, [flop.CELL]), *lines, ".control", *control, ".endc", ".end"]
    text = spice.run("\n".join(deck) + "\n", folder / name, name)
    found = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", text, re.M))
    return lambda figure: float(found[figure])


def test_clock_arcs_and_energies_against_a_deck_of_its_own(measured):
    ramp, load = SLEWS[DATASHEET_POINT[0]] / 0.6, LOADS[DATASHEET_POINT[1]]
    half, low, high = VDD / 2, 0.2 * VDD, 0.8 * VDD
    # both cleared by a RESET_B pulse, not by nodesets; then the first captures D = 1 at 3 ns, and the
    # second, with D = 0, takes a rising CLK edge at 3 ns and a falling one at 5.5 ns that move no output
    lines = [f"xdut clk d q qn rb vdd 0 {flop.CELL}", f"vvdd vdd 0 {VDD}", f"vd d 0 {VDD}",
             f"vrb rb 0 pwl(0 0 1n 0 1.1n {VDD})", f"vclk clk 0 pwl(0 0 3n 0 {3 + ramp}n {VDD})",
             f"cq q 0 {load}p", f"cqn qn 0 {load}p",
             f"xidle idle_clk 0 idle_q idle_qn rb idle_vdd 0 {flop.CELL}", f"vidle idle_vdd 0 {VDD}",
             f"vidle_clk idle_clk 0 pwl(0 0 3n 0 {3 + ramp}n {VDD} 5.5n {VDD} {5.5 + ramp}n 0)",
             f"cidle_q idle_q 0 {load}p", f"cidle_qn idle_qn 0 {load}p"]
    control = ["stop when time > 8n", "tran 1p 16n 0 5p",
               f"meas tran clk_q trig v(clk) val={half} rise=1 targ v(q) val={half} rise=1",
               f"meas tran q_slew trig v(q) val={low} rise=1 targ v(q) val={high} rise=1",
               f"meas tran clk_qn trig v(clk) val={half} rise=1 targ v(qn) val={half} fall=1",
               f"meas tran qn_slew trig v(qn) val={high} fall=1 targ v(qn) val={low} fall=1",
               "meas tran drawn integ i(vvdd) from=3n to=8n",
               "meas tran idle_rise integ i(vidle) from=3n to=5.5n",
               "meas tran idle_fall integ i(vidle) from=5.5n to=8n",
               "meas tran idle_q find v(idle_q) at=8n"]
    figure = simulate(measured["folder"], "capture", lines, control)
    arcs = measured["arcs"]
    assert arcs[("CLK", "Q")]["cell_rise"][DATASHEET_POINT] == pytest.approx(figure("clk_q") * 1e9, rel=0.02)
    assert arcs[("CLK", "Q")]["rise_transition"][DATASHEET_POINT] == pytest.approx(figure("q_slew") * 1e9, rel=0.03)
    assert arcs[("CLK", "Q_N")]["cell_fall"][DATASHEET_POINT] == pytest.approx(figure("clk_qn") * 1e9, rel=0.02)
    assert arcs[("CLK", "Q_N")]["fall_transition"][DATASHEET_POINT] == pytest.approx(figure("qn_slew") * 1e9, rel=0.03)
    energy = (-VDD * figure("drawn") - load * 1e-12 * VDD ** 2) * 1e12
    booked = arcs[("CLK", "Q")]["rise_power"][DATASHEET_POINT] + arcs[("CLK", "Q_N")]["fall_power"][DATASHEET_POINT]
    assert booked == pytest.approx(energy, rel=0.03)

    assert figure("idle_q") == pytest.approx(0, abs=0.01)
    groups = {tuple(sorted(when.items())): edges for when, edges in measured["input_power"]["CLK"]}
    idle = groups[(("D", False), ("Q", False))]
    assert idle["rise_power"][DATASHEET_POINT[0]] == pytest.approx(-VDD * figure("idle_rise") * 1e12, rel=0.03)
    assert idle["fall_power"][DATASHEET_POINT[0]] == pytest.approx(-VDD * figure("idle_fall") * 1e12, rel=0.03)


def test_leakage_states_against_a_deck_of_its_own(measured):
    chosen = [{"CLK": True, "D": False, "RESET_B": True, "Q": False}, {"CLK": True, "D": False, "RESET_B": True, "Q": True},
              {"CLK": False, "D": True, "RESET_B": False, "Q": False}]
    lines, control = [], ["op"]
    for number, state in enumerate(chosen):
        level = {pin: VDD if state[pin] else 0 for pin in state}
        master = state["Q"] if state["CLK"] else state["D"] and state["RESET_B"]
        lines += [f"x{number} c{number} d{number} q{number} n{number} r{number} v{number} 0 {flop.CELL}",
                  f"vv{number} v{number} 0 {VDD}", f"vc{number} c{number} 0 {level['CLK']}",
                  f"vd{number} d{number} 0 {level['D']}", f"vr{number} r{number} 0 {level['RESET_B']}",
                  f".nodeset v(x{number}.s)={level['Q']} v(x{number}.sb)={VDD - level['Q']} "
                  f"v(x{number}.mb)={VDD * master} v(x{number}.m)={VDD * (1 - master)}"]
        control += [f"let watts{number} = -{VDD} * i(vv{number})", f"let level{number} = v(q{number})",
                    f"print watts{number}", f"print level{number}"]
    figure = simulate(measured["folder"], "still", lines, control)
    found = {tuple(state.items()): watts for state, watts in measured["leakage"]}
    for number, state in enumerate(chosen):
        assert figure(f"level{number}") == pytest.approx(VDD * state["Q"], abs=0.01)
        assert found[tuple(state.items())] == pytest.approx(figure(f"watts{number}"), rel=0.02)
    assert found[tuple(chosen[1].items())] > 1.2 * found[tuple(chosen[0].items())]


def test_data_capacitance_against_a_deck_of_its_own(measured):
    ramp, load = SLEWS[DATASHEET_POINT[0]] / 0.6, LOADS[DATASHEET_POINT[1]]
    lines, control = [], ["stop when time > 7n", "tran 1p 14n 0 5p"]
    for number, clock in enumerate((0, VDD)):
        lines += [f"x{number} c{number} d{number} q{number} n{number} r{number} v{number} 0 {flop.CELL}",
                  f"vv{number} v{number} 0 {VDD}", f"vc{number} c{number} 0 {clock}",
                  f"vd{number} d{number} 0 pwl(0 0 3n 0 {3 + ramp}n {VDD})",
                  f"vr{number} r{number} 0 pwl(0 0 1n 0 1.1n {VDD})", f"cq{number} q{number} 0 {load}p", f"cn{number} n{number} 0 {load}p"]
        control.append(f"meas tran charge{number} integ i(vd{number}) from=3n to=7n")
    figure = simulate(measured["folder"], "data", lines, control)
    farads = max(-figure(f"charge{number}") / VDD * 1e12 for number in (0, 1))
    assert measured["pins"]["D"]["rise_capacitance"] == pytest.approx(farads, rel=0.05)
