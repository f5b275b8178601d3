import re

import pytest

from voles import characterize, flop, spice
from voles.characterize import DATASHEET_POINT, LOADS, SLEWS, CharacterisationError

TYPICAL = spice.corner("typ_3p30V_25C")
VDD = TYPICAL.vdd
FIGURE = re.compile(r"^(?:(q|q_n)_(start|end|delay|slew)|(supply|input))$")


def instance_named(words):
    return next(instance for instance in flop.INSTANCES if instance.name.endswith(words))


def held_edge(words):
    return instance_named(f"{words} (outputs held)")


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
        output, kind, charge = FIGURE.match(match[4]).groups()
        states = instance.states()
        if kind in ("start", "end"):
            figures[name] = VDD * flop.output_level(output.upper(), states[kind == "end"][1])
        elif charge == "input":
            figures[name] = -1e-14 if states[1][0][instance.pin] else 1e-14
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
def held():
    return flop.held_deck(TYPICAL)


@pytest.fixture(scope="module")
def still():
    return flop.leakage_deck(TYPICAL)


def both(whole, held):
    return (whole, held), settled(whole) | settled(held)


def tabled(sessions, figures, still):
    return flop.tables(sessions, figures, flop.leakage_of(still, settled(still)))


# the instances and the deck

def test_arc_edges_move_both_outputs_and_held_edges_none():
    assert all(instance.moves() for instance in flop.ARCS) and not any(instance.moves() for instance in flop.HELD)
    assert [instance.states()[1][1] for instance in flop.ARCS] == [True, False, False, False, False, False]
    assert [instance.index for instance in flop.INSTANCES] == list(range(len(flop.INSTANCES)))


def test_held_edges_give_each_when_both_edges_once():
    found = {}
    for instance in flop.HELD:
        (pins, stored), (after, _) = instance.states()
        when = tuple((other, stored if other == "Q" else pins[other]) for other in flop.WHEN[instance.pin])
        found.setdefault((instance.pin, when), []).append("rise" if after[instance.pin] else "fall")
    assert len(found) == 8 and all(sorted(edges) == ["fall", "rise"] for edges in found.values())
    assert sorted(when for pin, when in found if pin == "RESET_B") == [
        (("CLK", clock), ("D", data), ("Q", False)) for clock in (False, True) for data in (False, True)]


def test_leakage_states():
    assert len(flop.LEAKAGE_STATES) == 12
    assert all(state["RESET_B"] or not state["Q"] for state in flop.LEAKAGE_STATES)


def test_deck_holds_every_point_once(whole, held):
    assert whole.text.count("\ntran ") == len(characterize.points())
    steps = [float(line.split()[-1].rstrip("n")) for line in whole.text.splitlines() if line.startswith("tran ")]
    assert min(steps) == characterize.MAX_STEP and max(steps) == 4 * characterize.MAX_STEP
    assert held.grid == tuple((slew, DATASHEET_POINT[1]) for slew in range(len(SLEWS)))
    assert held.text.count("\ntran ") == len(SLEWS)
    for session in (whole, held):
        assert "reset" not in session.text.splitlines()
        assert len(session.expected) == len(set(session.expected))
    assert not set(whole.expected) & set(held.expected)


def test_transient_ends_on_a_stop_condition_short_of_its_stop_time():
    for point in characterize.points():
        end = flop.timing(point, flop.ARCS[0])[1]
        stop, tran = flop.transient(point, end)
        assert stop == f"stop when time > {end + characterize.TAIL:g}n"
        assert float(tran.split()[2].rstrip("n")) > end + characterize.TAIL
        assert float(tran.split()[-1].rstrip("n")) == pytest.approx(flop.step_limit(point))


def test_held_window_is_the_ramp_and_a_quiet_time_at_every_load():
    for point in characterize.points():
        ramp = SLEWS[point[0]] / 0.6
        start, end = flop.timing(point, flop.ARCS[2])
        assert start == characterize.START
        assert end - start == pytest.approx(ramp + flop.SETTLE + flop.SETTLE_PER_PF * LOADS[point[1]])
        start, end = flop.timing(point, flop.HELD[0])
        assert end - start == pytest.approx(ramp + flop.QUIET)


def test_every_edge_starts_from_the_operating_point_of_its_state(whole, held):
    for session in (whole, held):
        lines = session.text.splitlines()
        for instance in session.instances:
            (pins, stored), (after, _) = instance.states()
            prefix = f"s{instance.index}"
            assert flop.nodesets(prefix, pins, stored, VDD) in lines, instance.name
            source = next(line for line in lines if line.startswith(f"v{prefix}_{instance.pin.lower()} "))
            levels = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()[1::2]]
            assert levels == [VDD * pins[instance.pin]] * 2 + [VDD * after[instance.pin]] * 2, instance.name
            for other in flop.INPUTS:
                if other != instance.pin:
                    assert f"v{prefix}_{other.lower()} {prefix}_{other.lower()} 0 {flop.level(pins[other])}" in lines


def test_edge_and_window_end_are_corners_of_the_input():
    point = (4, 2)
    ramp = SLEWS[4] / 0.6
    for instance in (flop.ARCS[0], flop.HELD[0]):
        start, end = flop.timing(point, instance)
        corners = [float(word.rstrip("n")) for word in flop.waveform(instance, point, VDD).split()[::2]]
        assert corners == pytest.approx([0, start, start + ramp, end])


def test_nodesets_name_the_inner_nets_of_the_extracted_netlist():
    text = (spice.EXTRACTED / f"{flop.CELL}.spice").read_text()
    for net in ("s", "sb", "m", "mb"):
        assert re.search(rf"^X\d+ .*\b{net}\b", text, re.M), net
    line = flop.nodesets("k", {"CLK": True, "D": False, "RESET_B": True}, True, VDD)
    assert line == f".nodeset v(xk.s)={VDD:g} v(xk.sb)=0 v(xk.mb)={VDD:g} v(xk.m)=0"


def test_missing_netlist_or_port_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="no extracted netlist"):
        flop.arcs_deck(TYPICAL, tmp_path)
    with pytest.raises(CharacterisationError, match="no extracted netlist"):
        flop.held_deck(TYPICAL, tmp_path)
    (tmp_path / f"{flop.CELL}.spice").write_text(f".subckt {flop.CELL} CLK D Q Q_N VDD VSS\n.ends\n")
    with pytest.raises(CharacterisationError, match="no port RESET_B"):
        flop.leakage_deck(TYPICAL, tmp_path)


# parsing

def test_parse_takes_every_figure(whole, held, still):
    for session in (whole, held, still):
        figures = settled(session)
        assert characterize.parse(session, printed(figures)) == figures


def test_missing_figure_names_instance_and_point(whole):
    with pytest.raises(CharacterisationError, match=r"capturing 1 at slew 0.3 ns and load 0.04 pF \(q_slew\): no figure"):
        characterize.parse(whole, printed(settled(whole), drop={"p34_s0_q_slew"}))


def test_missing_held_figure_names_its_edge(held):
    name = characterize.figure_name((5, 2), held_edge("RESET_B rising with CLK=1, D=1, Q=0"), "supply")
    with pytest.raises(CharacterisationError, match=r"RESET_B rising with CLK=1, D=1, Q=0 \(outputs held\) at slew 1.2 ns "
                                                    r"and load 0.01 pF \(supply\): no figure"):
        characterize.parse(held, printed(settled(held), drop={name}))


def test_missing_leakage_figure_names_its_state(still):
    name = flop.leakage_name({"CLK": True, "D": False, "RESET_B": True, "Q": True})
    with pytest.raises(CharacterisationError, match=r"leakage with CLK=1, D=0, RESET_B=1, Q=1: no figure"):
        characterize.parse(still, printed(settled(still), drop={name}))


def test_failed_measure_fails(whole):
    line = "Error: measure  p12_s3_q_n_delay  trig : out of interval"
    with pytest.raises(CharacterisationError, match=r"clearing with CLK=0, D=1 at slew 0.075 ns and load 0.01 pF \(q_n_delay\): the measure failed"):
        characterize.parse(whole, printed(settled(whole), extra=[line]))


@pytest.mark.parametrize("line, words", [
    ("voles p12_s0_q_delay = ", "is not a number"),
    ("voles p12_s0_q_delay = 4.6e-10ns", "is not a number"),
    ("voles p12_s0_q_delay 4.6e-10", "unparsed line"),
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
@pytest.mark.parametrize("figure", ["p66_s0_q_end", "p40_s1_q_start", "p02_s21_q_n_end", "p62_s6_q_start"])
def test_outputs_must_sit_at_their_rails(whole, held, still, figure, share, passes):
    sessions, figures = both(whole, held)
    value = figures[figure]
    figures[figure] = value - share * VDD if value else share * VDD
    if passes:
        tabled(sessions, figures, still)
    else:
        with pytest.raises(CharacterisationError, match=rf"\({figure.split('_', 2)[2]}\): the output is at"):
            tabled(sessions, figures, still)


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
def test_clear_arc_is_the_slowest_side_state_in_either_order(whole, held, still, first, second):
    sessions, figures = both(whole, held)
    figures[characterize.figure_name((3, 4), instance_named("CLK=0, D=1"), "q_n_delay")] = first
    figures[characterize.figure_name((3, 4), instance_named("CLK=1, D=1"), "q_n_delay")] = second
    figures[characterize.figure_name((3, 4), instance_named("CLK=1, D=0"), "q_slew")] = 2.5e-10
    figures[characterize.figure_name((3, 4), instance_named("CLK=0, D=0"), "supply")] = -4e-13
    arcs, _, _ = tabled(sessions, figures, still)
    assert arcs[("RESET_B", "Q_N")]["cell_rise"][(3, 4)] == pytest.approx(0.52)
    assert arcs[("RESET_B", "Q_N")]["cell_rise"][(3, 3)] == pytest.approx(0.3)
    assert arcs[("RESET_B", "Q")]["fall_transition"][(3, 4)] == pytest.approx(0.25)
    assert arcs[("RESET_B", "Q")]["cell_fall"][(3, 4)] == pytest.approx(0.3)
    energy = arcs[("RESET_B", "Q_N")]["rise_power"][(3, 4)]
    assert energy == pytest.approx((4e-13 * VDD - LOADS[4] * 1e-12 * VDD ** 2) * 1e12 / 2, rel=1e-3)
    assert arcs[("RESET_B", "Q")]["fall_power"][(3, 4)] == energy


def test_arcs_hold_the_tables_of_the_contract(whole, held, still):
    arcs, pins, input_power = tabled(*both(whole, held), still)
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


def test_energy_takes_the_load_off_the_rising_output_only(whole, held, still):
    sessions, figures = both(whole, held)
    capture = instance_named("capturing 1")
    point = (2, 6)
    start, end = flop.timing(point, capture)
    leakage = flop.leakage_of(still, settled(still))
    mean = sum(watts for _, watts in leakage) / len(leakage)
    arcs, _, _ = flop.tables(sessions, figures, leakage)
    drawn = 1e-13 * VDD - mean * (end - start) * 1e-9
    assert arcs[("CLK", "Q")]["rise_power"][point] == pytest.approx((drawn - LOADS[6] * 1e-12 * VDD ** 2) * 1e12 / 2, rel=1e-6)
    assert arcs[("CLK", "Q_N")]["fall_power"][point] == arcs[("CLK", "Q")]["rise_power"][point]
    figures[characterize.figure_name(point, capture, "supply")] = -3e-13
    arcs, _, _ = flop.tables(sessions, figures, leakage)
    assert arcs[("CLK", "Q")]["rise_power"][point] == pytest.approx((drawn + 2e-13 * VDD - LOADS[6] * 1e-12 * VDD ** 2) * 1e12 / 2, rel=1e-6)


@pytest.mark.parametrize("rising, falling", [(-2e-14, -5e-14), (-5e-14, -2e-14)])
def test_input_energy_where_no_output_moves(whole, held, still, rising, falling):
    sessions, figures = both(whole, held)
    figures[characterize.figure_name((5, 2), held_edge("CLK rising with D=1, RESET_B=1, Q=1"), "supply")] = rising
    figures[characterize.figure_name((5, 2), held_edge("CLK falling with D=1, RESET_B=1, Q=1"), "supply")] = falling
    figures[characterize.figure_name((5, 2), instance_named("capturing 1"), "supply")] = -7e-13
    _, _, input_power = tabled(sessions, figures, still)
    groups = dict((tuple(sorted(when.items())), edges) for when, edges in input_power["CLK"])
    edges = groups[(("D", True), ("Q", True))]
    assert edges["rise_power"][5] == pytest.approx(-rising * VDD * 1e12, rel=1e-3)
    assert edges["fall_power"][5] == pytest.approx(-falling * VDD * 1e12, rel=1e-3)
    assert groups[(("D", False), ("Q", False))]["rise_power"][5] == pytest.approx(1e-13 * VDD * 1e12, rel=1e-3)


@pytest.mark.parametrize("clearing, quiet", [(5e-15, 4e-15), (4e-15, 5e-15)])
def test_capacitance_is_the_most_charge_over_vdd_in_either_order(whole, held, still, clearing, quiet):
    sessions, figures = both(whole, held)
    figures[characterize.figure_name(DATASHEET_POINT, instance_named("clearing with CLK=1, D=0"), "input")] = clearing * VDD
    figures[characterize.figure_name(DATASHEET_POINT, held_edge("RESET_B falling with CLK=1, D=0, Q=0"), "input")] = quiet * VDD
    figures[characterize.figure_name(DATASHEET_POINT, held_edge("D rising with CLK=1, RESET_B=1, Q=0"), "input")] = -6e-15 * VDD
    figures[characterize.figure_name((2, 2), held_edge("D rising with CLK=0, RESET_B=1, Q=0"), "input")] = -9e-15 * VDD
    _, pins, _ = tabled(sessions, figures, still)
    assert pins["RESET_B"]["fall_capacitance"] == pytest.approx(0.005)
    assert pins["D"]["rise_capacitance"] == pytest.approx(0.006)
    assert pins["CLK"]["rise_capacitance"] == pytest.approx(1e-14 / VDD * 1e12)


@pytest.mark.parametrize("words", ["capturing 1", "CLK falling with D=1, RESET_B=1, Q=1 (outputs held)"])
def test_input_charge_of_the_wrong_sign_fails(whole, held, still, words):
    sessions, figures = both(whole, held)
    figures[characterize.figure_name(DATASHEET_POINT, instance_named(words), "input")] *= -0.1
    with pytest.raises(CharacterisationError, match=re.escape(f"{words}: CLK draws a charge of the wrong sign")):
        tabled(sessions, figures, still)


def test_input_energy_needs_both_edges(whole, still, monkeypatch):
    dropped = held_edge("D falling with CLK=1, RESET_B=1, Q=1")
    monkeypatch.setattr(flop, "HELD", tuple(instance for instance in flop.HELD if instance != dropped))
    held = flop.held_deck(TYPICAL, slews=[0, 1])
    with pytest.raises(CharacterisationError, match=r"typ_3p30V_25C: hv_dfrbp_1 D when \(\('CLK', True\),\): an input energy without both"):
        tabled(*both(whole, held), still)


def test_input_energy_needs_every_transition_of_the_held_session(whole, still):
    held = flop.held_deck(TYPICAL, slews=[0, 1])
    late = flop.deck(TYPICAL, "held edges", flop.HELD[:2], ((6, DATASHEET_POINT[1]),))
    sessions, figures = both(whole, held)
    with pytest.raises(CharacterisationError, match=r"CLK when \(\('D', False\), \('Q', False\)\): an input energy without both edges at"):
        tabled((*sessions, late), figures | settled(late), still)


def test_no_held_session_fails(whole, still):
    with pytest.raises(CharacterisationError, match="typ_3p30V_25C: hv_dfrbp_1 CLK: no input energy"):
        tabled((whole,), settled(whole), still)


def test_summary_gives_each_arc_pin_and_the_leakage_range(whole, held, still):
    arcs, pins, input_power = tabled(*both(whole, held), still)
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
    sessions = (flop.arcs_deck(TYPICAL, grid=[DATASHEET_POINT]), flop.held_deck(TYPICAL, slews=[DATASHEET_POINT[0]]))
    figures = {}
    for session, name in zip(sessions, ("arcs", "held")):
        figures |= characterize.parse(session, flop.run(session, folder / name, name))
    arcs, pins, input_power = flop.tables(sessions, figures, leakage)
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


def test_held_reset_energy_against_a_deck_of_its_own(measured):
    ramp = SLEWS[DATASHEET_POINT[0]] / 0.6
    clear = 0.2 + ramp + flop.SETTLE + flop.SETTLE_PER_PF * LOADS[DATASHEET_POINT[1]]
    # RESET_B rises in one flip-flop and falls in another, with CLK and D low and Q cleared, each from the
    # operating point of the state before its edge. In a third, RESET_B clears a stored 1 at 0.2 ns and
    # rises again as soon as the arc's window ends. x1, between the D and RESET_B NMOS of the input NAND,
    # floats while RESET_B and D are low, and charges from VDD when RESET_B rises.
    lines = ["vclk clk 0 0", "vd d 0 0",
             f"xrise clk d q qn rb vr 0 {flop.CELL}", f"vr vr 0 {VDD}", f"vrb rb 0 pwl(0 0 1n 0 {1 + ramp}n {VDD})",
             "cq q 0 10f", "cqn qn 0 10f",
             f"xfall clk d fq fqn frb vf 0 {flop.CELL}", f"vf vf 0 {VDD}", f"vfrb frb 0 pwl(0 {VDD} 1n {VDD} {1 + ramp}n 0)",
             "cfq fq 0 10f", "cfqn fqn 0 10f",
             f".nodeset v(xfall.s)=0 v(xfall.sb)={VDD} v(xfall.mb)=0 v(xfall.m)={VDD}",
             f"xsoon clk d sq sqn srb vs 0 {flop.CELL}", f"vs vs 0 {VDD}",
             f"vsrb srb 0 pwl(0 {VDD} 0.2n {VDD} {0.2 + ramp}n 0 {clear}n 0 {clear + ramp}n {VDD})",
             "csq sq 0 10f", "csqn sqn 0 10f",
             f".nodeset v(xsoon.s)={VDD} v(xsoon.sb)=0 v(xsoon.mb)=0 v(xsoon.m)={VDD}"]
    control = ["tran 1p 10n 0 5p",
               "meas tran rising integ i(vr) from=0.5n to=8n", "meas tran falling integ i(vf) from=0.5n to=8n",
               f"meas tran soon integ i(vs) from={clear}n to={clear + 7.5}n",
               "meas tran held_before find v(fq) at=0.5n", "meas tran held_after find v(fq) at=8n",
               "meas tran cleared_after find v(q) at=8n", "meas tran soon_after find v(sq) at=9.5n",
               "meas tran x1_still find v(xrise.x1) at=0.5n", f"meas tran x1_soon find v(xsoon.x1) at={clear}n"]
    figure = simulate(measured["folder"], "reset", lines, control)
    for level in ("held_before", "held_after", "cleared_after", "soon_after"):
        assert figure(level) == pytest.approx(0, abs=0.01), level
    assert figure("x1_still") < 0.2 and figure("x1_soon") > 1.2

    groups = {tuple(sorted(when.items())): edges for when, edges in measured["input_power"]["RESET_B"]}
    edges = groups[(("CLK", False), ("D", False), ("Q", False))]
    rise, fall = edges["rise_power"][DATASHEET_POINT[0]], edges["fall_power"][DATASHEET_POINT[0]]
    assert rise < 0 < fall, "the edges must differ in sign here for a swap to show"
    assert rise == pytest.approx(-VDD * figure("rising") * 1e12, rel=0.02)
    assert fall == pytest.approx(-VDD * figure("falling") * 1e12, rel=0.02)
    assert abs(-VDD * figure("soon") * 1e12 - rise) > 0.03 * abs(rise), "a rise soon after a clear must fall outside the tolerance"
