import pytest

from voles import characterize, expression, library, liberty_view, spice
from voles.characterize import CharacterisationError
from voles.template import ROOT

CELLS = library.read()
TYPICAL = spice.corner("typ_3p30V_25C")


def chosen(*names):
    return {name: CELLS[name] for name in names}


def printed(run, figures, drop=(), extra=()):
    lines = [f"{characterize.PREFIX} {name} = {value}" for name, value in figures.items() if name not in drop]
    return "\n".join(["Circuit: voles_hv characterisation", *lines, *extra]) + "\n"


def settled(run, vdd=TYPICAL.vdd):
    """Figures that every check passes: outputs at their rails, charges of the right sign."""
    figures = {}
    for name in run.expected:
        match = characterize.POINT_FIGURE.match(name)
        if not match:
            figures[name] = -1e-12
            continue
        slot, figure = run.slots[int(match[3])], match[4]
        window = int(figure[-1])
        if slot.sense == "held":
            high = slot.level
        else:
            high = slot.edges()[window - 1] == "rise"
        figures[name] = {"delay": 1e-10, "slew": 1.2e-10, "supply": -1e-14,
                         "input": -1e-14 if window == 1 else 1e-14,
                         "end": vdd if high else 0.0}[figure[:-1]]
    return figures


def senses(function, inputs, pin):
    return {tuple(sorted(side)): sense for side, sense, _ in characterize.side_states(function, inputs, pin)}


def test_side_states_of_the_aoi21():
    function = CELLS["hv_aoi21_1"].function
    assert senses(function, ["A1", "A2", "B1"], "A1") == {
        (("A2", False), ("B1", False)): "held", (("A2", False), ("B1", True)): "held",
        (("A2", True), ("B1", False)): "negative", (("A2", True), ("B1", True)): "held"}
    assert [sense for sense in senses(function, ["A1", "A2", "B1"], "B1").values()] == ["negative"] * 3 + ["held"]


def test_side_states_in_either_input_order():
    function = CELLS["hv_aoi21_1"].function
    for pin in ("A1", "A2", "B1"):
        assert senses(function, ["A1", "A2", "B1"], pin) == senses(function, ["B1", "A2", "A1"], pin)


def test_held_output_level():
    found = {side: level for side, sense, level in characterize.side_states(CELLS["hv_nand2_1"].function, ["A", "B"], "A")
             if sense == "held"}
    assert found == {(("B", False),): True}


@pytest.mark.parametrize("text, sense", [("A", "positive_unate"), ("!A", "negative_unate"), ("A^B", "non_unate")])
def test_timing_sense(text, sense):
    function = expression.load(text, sorted(expression.variables(expression.parse(text))))
    inputs = sorted(expression.variables(function))
    found = [item for _, item, _ in characterize.side_states(function, inputs, "A")]
    assert liberty_view.timing_sense(found) == sense


def test_input_that_never_switches_is_refused():
    with pytest.raises(CharacterisationError, match="never changes"):
        characterize.side_states(expression.load("A|!A&B", ["A", "B"]), ["A", "B", "C"], "C")


def test_windows_hold_the_ramp_and_grow_with_load():
    for point in characterize.points():
        ramp, first, second, end = characterize.timing(point)
        assert second - first > ramp + characterize.SETTLE and end - second == pytest.approx(second - first)
    assert characterize.timing((0, 6))[2] > characterize.timing((0, 0))[2]


def test_every_slot_in_the_deck():
    run = characterize.deck(TYPICAL, chosen("hv_inv_1", "hv_nand2_1", "hv_tie_1"))
    assert [slot.describe() for slot in run.slots] == [
        "hv_inv_1 A to Y", "hv_nand2_1 A to Y with B=0 (output held)", "hv_nand2_1 A to Y with B=1",
        "hv_nand2_1 B to Y with A=0 (output held)", "hv_nand2_1 B to Y with A=1"]
    assert run.text.count("\ntran ") == len(characterize.points())
    assert all(line.endswith(f" 0 {characterize.MAX_STEP:g}n") for line in run.text.splitlines() if line.startswith("tran "))
    assert len(run.expected) == (3 * 10 + 2 * 4) * len(characterize.points()) + 2 + 4 + 1


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="no extracted netlist"):
        characterize.deck(TYPICAL, chosen("hv_inv_1"), extracted=tmp_path)


def test_parse_takes_every_figure():
    run = characterize.deck(TYPICAL, chosen("hv_inv_1"))
    figures = settled(run)
    assert characterize.parse(run, printed(run, figures)) == figures


def test_missing_figure_names_cell_arc_and_point():
    run = characterize.deck(TYPICAL, chosen("hv_inv_1"))
    with pytest.raises(CharacterisationError, match=r"hv_inv_1 A to Y at slew 0.3 ns and load 0.04 pF \(slew2\): no figure"):
        characterize.parse(run, printed(run, settled(run), drop={"p34_s0_slew2"}))


def test_failed_measure_names_cell_arc_and_point():
    run = characterize.deck(TYPICAL, chosen("hv_nand2_1"))
    line = " meas tran p61_s3_delay1 trig v(s3_b) val=1.65 td=0.2n rise=1 targ v(s3_y) val=1.65 td=0.2n fall=1 failed!"
    with pytest.raises(CharacterisationError, match=r"hv_nand2_1 B to Y with A=1 at slew 2.4 ns and load 0.005 pF \(delay1\): the measure failed"):
        characterize.parse(run, printed(run, settled(run), extra=[line]))
    line = "Error: measure  p00_s0_end2  find(AT) : out of interval"
    with pytest.raises(CharacterisationError, match=r"hv_nand2_1 A to Y with B=0 \(output held\) .* \(end2\): the measure failed"):
        characterize.parse(run, printed(run, settled(run), extra=[line]))


@pytest.mark.parametrize("line, words", [
    ("voles p00_s0_delay1 = ", "is not a number"),
    ("voles p00_s0_delay1 = 1.2e-10ps", "is not a number"),
    ("voles p00_s0_delay1 1.2e-10", "unparsed line"),
    ("voles leak_l0_1 = nan-", "is not a number"),
    ("voles leak_l0_1 = nan", "is not a number"),
    ("voles p00_s0_delay1 = inf", "is not a number"),
])
def test_garbled_line_fails(line, words):
    run = characterize.deck(TYPICAL, chosen("hv_inv_1"))
    with pytest.raises(CharacterisationError, match=words):
        characterize.parse(run, printed(run, settled(run), extra=[line]))


def test_empty_output_fails():
    run = characterize.deck(TYPICAL, chosen("hv_inv_1"))
    with pytest.raises(CharacterisationError, match="no figure printed"):
        characterize.parse(run, "")


def tabled(run, figures):
    return characterize.tables(run, figures, characterize.leakage_of(run, figures))


@pytest.mark.parametrize("first, second", [(1.5e-10, 1.1e-10), (1.1e-10, 1.5e-10)])
def test_slowest_side_state_in_either_order(first, second):
    run = characterize.deck(TYPICAL, chosen("hv_aoi21_1"))
    b1 = [slot for slot in run.slots if slot.pin == "B1" and slot.sense != "held"]
    figures = settled(run)
    figures[characterize.figure_name((3, 4), b1[0], "delay1")] = first
    figures[characterize.figure_name((3, 4), b1[2], "delay1")] = second
    figures[characterize.figure_name((3, 4), b1[1], "supply2")] = -5e-14
    arc = tabled(run, figures)[("hv_aoi21_1", "B1")]
    assert arc["cell_fall"][(3, 4)] == pytest.approx(0.15)
    assert arc["cell_fall"][(3, 3)] == pytest.approx(0.1)
    assert arc["rise_power"][(3, 4)] == pytest.approx(TYPICAL.vdd * 5e-14 * 1e12 - 0.04 * TYPICAL.vdd ** 2, rel=1e-3)


def test_energy_takes_the_load_off_the_rising_edge_only():
    run = characterize.deck(TYPICAL, chosen("hv_inv_1"))
    arc = tabled(run, settled(run))[("hv_inv_1", "A")]
    charge = TYPICAL.vdd * 1e-14 * 1e12
    assert arc["fall_power"][(2, 6)] == pytest.approx(charge, rel=1e-3)
    assert arc["rise_power"][(2, 6)] == pytest.approx(charge - 0.16 * TYPICAL.vdd ** 2, rel=1e-3)


@pytest.mark.parametrize("share, passes", [(0.0099, True), (0.0101, False)])
def test_output_must_settle(share, passes):
    run = characterize.deck(TYPICAL, chosen("hv_inv_1"))
    figures = settled(run)
    figures["p66_s0_end2"] = TYPICAL.vdd * (1 - share)
    if passes:
        tabled(run, figures)
    else:
        with pytest.raises(CharacterisationError, match=r"hv_inv_1 A to Y at slew 2.4 ns and load 0.16 pF \(end2\): the output ended"):
            tabled(run, figures)


def test_input_charge_of_the_wrong_sign_fails():
    run = characterize.deck(TYPICAL, chosen("hv_inv_1"))
    figures = settled(run)
    figures[characterize.figure_name(characterize.DATASHEET_POINT, run.slots[0], "input1")] = 1e-14
    with pytest.raises(CharacterisationError, match="wrong sign"):
        tabled(run, figures)


def test_capacitance_is_taken_at_the_datasheet_point():
    run = characterize.deck(TYPICAL, chosen("hv_inv_1"))
    figures = settled(run)
    figures[characterize.figure_name(characterize.DATASHEET_POINT, run.slots[0], "input2")] = 2 * TYPICAL.vdd * 1e-15
    arc = tabled(run, figures)[("hv_inv_1", "A")]
    assert arc["fall_capacitance"] == pytest.approx(0.002)
    assert arc["rise_capacitance"] == pytest.approx(1e-14 / TYPICAL.vdd * 1e12)


def test_area_from_lef(tmp_path):
    assert characterize.area("hv_inv_1") == pytest.approx(1.44 * 4.62)
    (tmp_path / "hv_inv_1.lef").write_text("MACRO hv_inv_1\nEND hv_inv_1\n")
    with pytest.raises(CharacterisationError, match="no SIZE"):
        characterize.area("hv_inv_1", tmp_path)
    with pytest.raises(CharacterisationError, match="no such LEF file"):
        characterize.area("hv_nand2_1", tmp_path)


def test_failed_transient_names_its_point():
    run = characterize.deck(TYPICAL, chosen("hv_inv_1"))
    lines = ["voles point = 00", "voles point = 25", "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09", "tran simulation(s) aborted"]
    with pytest.raises(CharacterisationError, match=r"ngspice failed in the transient at slew 0.15 ns and load 0.08 pF: doAnalyses"):
        characterize.parse(run, printed(run, settled(run), extra=lines))
    with pytest.raises(CharacterisationError, match="unparsed point marker"):
        characterize.parse(run, printed(run, settled(run), extra=["voles point = 79"]))


def test_held_input_energy_against_its_transition():
    run = characterize.deck(TYPICAL, chosen("hv_nand2_1"))
    held = [slot for slot in run.slots if slot.pin == "A" and slot.sense == "held"][0]
    figures = settled(run)
    figures[characterize.figure_name((4, characterize.DATASHEET_POINT[1]), held, "supply1")] = 2e-15
    figures[characterize.figure_name((4, 0), held, "supply1")] = 9e-15
    energies = tabled(run, figures)[("hv_nand2_1", "A")]["held"][(("B", False),)]
    assert energies["rise_power"][4] == pytest.approx(-TYPICAL.vdd * 2e-3, rel=1e-3)
    assert energies["fall_power"][4] == pytest.approx(TYPICAL.vdd * 1e-2, rel=1e-3)
    assert sorted(energies["rise_power"]) == list(range(len(characterize.SLEWS)))


def test_each_held_edge_has_an_instance_from_its_operating_point():
    run = characterize.deck(TYPICAL, chosen("hv_nand2_1"))
    held = [slot for slot in run.slots if slot.pin == "A" and slot.sense == "held"][0]
    rising, falling = characterize.held_prefixes(held)
    assert rising != falling
    sources = {line.split()[0]: line.split(None, 3)[3] for line in run.text.splitlines() if line.startswith("v")}
    assert sources[f"v{rising}_a"] == "pwl(0 0 'first' 0 'first+ramp' 'vdd')"
    assert sources[f"v{falling}_a"] == "pwl(0 'vdd' 'first' 'vdd' 'first+ramp' 0)"
    assert sources[f"v{rising}_b"] == sources[f"v{falling}_b"] == "0"

    point = characterize.DATASHEET_POINT
    _, first, second, _ = characterize.timing(point)
    lines, _ = characterize.measures(held, point, TYPICAL.vdd)
    for window, prefix in ((1, rising), (2, falling)):
        supply = characterize.figure_name(point, held, f"supply{window}")
        end = characterize.figure_name(point, held, f"end{window}")
        assert f"meas tran {supply} integ i(v{prefix}_vdd) from={first:g}n to={second:g}n" in lines
        assert f"meas tran {end} find v({prefix}_y) at={second:g}n" in lines


def test_held_output_must_stay():
    run = characterize.deck(TYPICAL, chosen("hv_nand2_1"))
    figures = settled(run)
    figures["p10_s0_end1"] = TYPICAL.vdd * 0.98
    with pytest.raises(CharacterisationError, match=r"hv_nand2_1 A to Y with B=0 \(output held\) at slew 0.075 ns and load 0.001 pF \(end1\)"):
        tabled(run, figures)


def arc(rise_last, fall_last):
    """Transitions of 0.1 ns at every point but the greatest load, where they are as given."""
    columns = len(characterize.LOADS)
    found = {"output": "Y"}
    for kind, last in (("rise_transition", rise_last), ("fall_transition", fall_last)):
        found[kind] = {(row, column): (last if column == columns - 1 else 0.1)
                       for row in range(len(characterize.SLEWS)) for column in range(columns)}
    return found


def test_max_capacitance_where_a_transition_passes_the_limit():
    limit = characterize.SLEWS[-1]
    low, high = characterize.LOADS[-2], characterize.LOADS[-1]
    assert characterize.max_capacitance([arc(limit - 0.01, 0.5)], "Y") == high
    just_past = characterize.max_capacitance([arc(limit + 0.01, 0.5)], "Y")
    assert just_past == pytest.approx(low + (limit - 0.1) / (limit + 0.01 - 0.1) * (high - low))
    assert just_past < high


def test_max_capacitance_takes_the_least_in_either_order():
    first, second = arc(4.0, 0.5), arc(0.5, 3.0)
    one, other = characterize.max_capacitance([first, second], "Y"), characterize.max_capacitance([second, first], "Y")
    assert one == other == characterize.max_capacitance([first], "Y") < characterize.max_capacitance([second], "Y")


def test_max_capacitance_refuses_an_output_too_slow_at_the_least_load():
    slow = arc(0.5, 0.5)
    slow["rise_transition"][(6, 0)] = characterize.SLEWS[-1] + 0.1
    with pytest.raises(CharacterisationError, match="least load"):
        characterize.max_capacitance([slow], "Y")


# hand cells with inputs

def hand(name, flop, folder=ROOT / "cells"):
    pins = library.Flop("CLK", "D", "RESET_B", "Q", "Q_N") if flop else None
    return library.Hand(name, folder / f"{name}.cdl", ROOT / "macros" / f"{name}.rb", "CORE", {}, pins)


def extracted_with(tmp_path, name):
    """build/extracted's hv_inv_1 and a netlist of name with the flip-flop's ports."""
    (tmp_path / "hv_inv_1.spice").write_text((spice.EXTRACTED / "hv_inv_1.spice").read_text())
    (tmp_path / f"{name}.spice").write_text(f".subckt {name} CLK D Q Q_N RESET_B VDD VSS\n.ends\n")
    return tmp_path


def test_flop_is_kept_out_of_the_shared_deck(tmp_path):
    shared, flops = characterize.split({**chosen("hv_inv_1"), "hv_dfrbp_1": hand("hv_dfrbp_1", True)})
    assert list(shared) == ["hv_inv_1"] and list(flops) == ["hv_dfrbp_1"]
    run = characterize.deck(TYPICAL, shared, extracted_with(tmp_path, "hv_dfrbp_1"))
    assert "hv_dfrbp_1" not in run.text


def test_hand_cell_with_inputs_and_no_flop_still_fails(tmp_path):
    (tmp_path / "hv_latch_1.cdl").write_text((ROOT / "cells" / "hv_dfrbp_1.cdl").read_text().replace("hv_dfrbp_1", "hv_latch_1"))
    shared, flops = characterize.split({**chosen("hv_inv_1"), "hv_latch_1": hand("hv_latch_1", False, tmp_path)})
    assert list(shared) == ["hv_inv_1", "hv_latch_1"] and flops == {}
    with pytest.raises(CharacterisationError, match="hv_latch_1: a hand cell with inputs has no characterisation bench yet"):
        characterize.deck(TYPICAL, shared, extracted_with(tmp_path, "hv_latch_1"))


def test_run_passes_the_flop_to_every_corner(tmp_path, monkeypatch, capsys):
    given = []
    monkeypatch.setattr(library, "read", lambda: {**chosen("hv_inv_1"), "hv_dfrbp_1": hand("hv_dfrbp_1", True)})
    monkeypatch.setattr(characterize, "characterise", lambda corner, cells: given.append(sorted(cells)) or ("", 49, 0.0))
    assert characterize.main(["--out", str(tmp_path)]) == 0
    assert given == [["hv_dfrbp_1", "hv_inv_1"]] * len(spice.corners())
    assert capsys.readouterr().out.count("the benches of hv_dfrbp_1") == len(spice.corners())


def test_a_bad_template_stops_with_its_key(tmp_path, monkeypatch, capsys):
    bad = tmp_path / "hv_row.yaml"
    bad.write_text((ROOT / "template" / "hv_row.yaml").read_text().replace("  unit_n: 0.50 ", "  unit_n: abc "))
    monkeypatch.setattr(characterize.template, "PATH", bad)
    assert characterize.main(["--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err == f"voles.characterize: {bad}: devices.unit_n: abc is not a number\n"
    assert not (tmp_path / "out").exists()
