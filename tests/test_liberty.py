import ast
import re
import subprocess

import liberty.parser
import pytest

from voles import characterize, library, spice
from voles.liberty_view import LibertyError, faults, grid, max_capacitance, plain, write
from voles.template import ROOT

SIZE = (len(characterize.SLEWS), len(characterize.LOADS))
LIBS = {corner.name: ROOT / "lib" / characterize.file_name(corner) for corner in spice.corners()}
TYPICAL = LIBS["typ_3p30V_25C"]


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_every_pin_has_its_tables_and_power(corner):
    assert faults(LIBS[corner].read_text(), SIZE) == []


# strict, so that the mark has to go when the flip-flop's Liberty lands
CELLS = sorted(library.read())


def cells_of(corner):
    return set(re.findall(r"^\s*cell \((\w+)\)", LIBS[corner].read_text(), re.M))


@pytest.mark.parametrize("corner", sorted(LIBS))
@pytest.mark.parametrize("cell", CELLS)
def test_every_cell_is_in_the_liberty(corner, cell):
    assert cell in cells_of(corner)


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_every_liberty_cell_is_in_the_library(corner):
    assert cells_of(corner) <= set(library.read())


def without(text, start, end="\n      }\n"):
    """text with the first group that begins with start cut out."""
    begin = text.index(start)
    return text[:begin] + text[text.index(end, begin) + len(end):]


def test_missing_internal_power_fails():
    text = without(TYPICAL.read_text(), "      internal_power () {\n        related_pin : \"B\";")
    assert faults(text, SIZE) == ["hv_nand2_1/Y: 0 internal_power groups from B"]


def test_missing_timing_group_fails():
    text = without(TYPICAL.read_text(), "      timing () {\n        related_pin : \"A2\";")
    assert faults(text, SIZE) == ["hv_aoi21_1/Y: 0 timing groups from A2"]


def test_missing_table_fails():
    text = TYPICAL.read_text()
    start = text.index("fall_transition (delay_7x7)", text.index("cell (hv_inv_1)"))
    text = text[:start] + text[text.index("\n        }\n", start) + len("\n        }\n"):]
    assert faults(text, SIZE) == ["hv_inv_1/Y from A: 0 fall_transition tables"]


def test_missing_leakage_state_fails():
    text = without(TYPICAL.read_text(), "    leakage_power () {\n      value", "\n    }\n")
    assert faults(text, SIZE) == ["hv_aoi21_1: leakage in 7 of 8 input states"]


def test_missing_capacitance_fails():
    text = TYPICAL.read_text()
    start = text.index("rise_capacitance", text.index("cell (hv_inv_1)"))
    text = text[:start] + text[text.index("\n", start) + 1:]
    assert faults(text, SIZE) == ["hv_inv_1/A: no rise_capacitance"]


def test_table_of_the_wrong_size_fails():
    assert faults(TYPICAL.read_text(), (7, 6))


def test_garbled_or_empty_liberty_fails():
    assert faults(TYPICAL.read_text()[:-200], SIZE)[0].startswith("not Liberty")
    assert faults("library (empty) { }", SIZE) == ["no cell"]


def test_missing_held_input_power_fails():
    text = TYPICAL.read_text()
    start = text.index("      internal_power () {\n        when : \"!B\";", text.index("cell (hv_nand2_1)"))
    text = text[:start] + text[text.index("\n      }\n", start) + len("\n      }\n"):]
    assert faults(text, SIZE) == ["hv_nand2_1/A: 0 internal_power groups when !B"]


def test_no_cell_group_for_a_flop():
    flop = library.Hand("hv_dfrbp_1", ROOT / "cells" / "hv_dfrbp_1.cdl", ROOT / "macros" / "hv_dfrbp_1.rb", "CORE", {},
                        library.Flop("CLK", "D", "RESET_B", "Q", "Q_N"))
    with pytest.raises(LibertyError, match="hv_dfrbp_1: the flip-flop's characterisation is not built yet"):
        write(spice.corner("typ_3p30V_25C"), {"hv_dfrbp_1": flop}, {}, {}, {"hv_dfrbp_1": 77.0}, characterize.SLEWS,
              characterize.LOADS, {})


# the flip-flop, from the made-up characterisation of the test case

FLOP_CASE = ROOT / "tests" / "cases" / "liberty" / "hv_dfrbp_1_typ.txt"
FLOP = library.read()["hv_dfrbp_1"]


def flop_data():
    return ast.literal_eval(FLOP_CASE.read_text())


def flop_liberty(data, areas=None):
    return write(spice.corner("typ_3p30V_25C"), {"hv_dfrbp_1": FLOP}, {}, {}, areas or {}, characterize.SLEWS, characterize.LOADS, {},
                 flops={"hv_dfrbp_1": data})


@pytest.fixture(scope="module")
def flop_text():
    return flop_liberty(flop_data())


@pytest.fixture(scope="module")
def flop_cell(flop_text):
    return liberty.parser.parse_liberty(flop_text).get_groups("cell")[0]


def pin_of(cell, name):
    return next(pin for pin in cell.get_groups("pin") if plain(pin.args[0]) == name)


def timings(pin, **wanted):
    return [group for group in pin.get_groups("timing") if all(plain(group.get(key, "")) == value for key, value in wanted.items())]


def values(group, kind):
    [found] = group.get_groups(kind)
    return {(row, column): value for row, line in enumerate(grid(found)) for column, value in enumerate(line)}


def written(table):
    """A table of the case as the Liberty writes it, to 6 digits."""
    return {point: float(f"{value:.6g}") for point, value in table.items()}


def test_flop_liberty_has_no_faults(flop_text):
    assert faults(flop_text, SIZE) == []


def test_ff_group_and_pin_roles(flop_text, flop_cell):
    assert 'ff (IQ, IQN) {\n      next_state : "D";\n      clocked_on : "CLK";\n      clear : "!RESET_B";\n    }' in flop_text
    assert [plain(pin_of(flop_cell, name)["function"]) for name in ("Q", "Q_N")] == ["IQ", "IQN"]
    assert plain(pin_of(flop_cell, "CLK")["clock"]) == "true"
    assert plain(pin_of(flop_cell, "D")["nextstate_type"]) == "data"


@pytest.mark.parametrize("output, related, timing_type, sense, tables", [
    ("Q", "CLK", "rising_edge", "non_unate", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]),
    ("Q_N", "CLK", "rising_edge", "non_unate", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]),
    ("Q", "RESET_B", "clear", "positive_unate", ["cell_fall", "fall_transition"]),
    ("Q_N", "RESET_B", "preset", "negative_unate", ["cell_rise", "rise_transition"]),
])
def test_every_delay_arc_with_its_type_and_sense(flop_cell, output, related, timing_type, sense, tables):
    [timing] = timings(pin_of(flop_cell, output), related_pin=related)
    assert (plain(timing["timing_type"]), plain(timing["timing_sense"])) == (timing_type, sense)
    assert [group.group_name for group in timing.groups] == tables
    arc = flop_data()["arcs"][related, output]
    assert all(values(timing, kind) == written(arc[kind]) for kind in tables)


@pytest.mark.parametrize("pin, timing_type, tables", [
    ("D", "setup_rising", ["rise_constraint", "fall_constraint"]),
    ("D", "hold_rising", ["rise_constraint", "fall_constraint"]),
    ("RESET_B", "recovery_rising", ["rise_constraint"]),
    ("RESET_B", "removal_rising", ["rise_constraint"]),
])
def test_every_constraint_table(flop_cell, pin, timing_type, tables):
    [timing] = timings(pin_of(flop_cell, pin), related_pin="CLK", timing_type=timing_type)
    assert [group.group_name for group in timing.groups] == tables
    # rows run over the constrained pin's transition and columns over the clock's, as the keys of the case
    wanted = flop_data()["constraints"][pin, timing_type]
    assert all(values(timing, kind) == written(wanted[kind]) for kind in tables)


def test_constraint_template_comes_with_a_flop(flop_text):
    template = ('lu_table_template (constraint_3x3) {\n    variable_1 : constrained_pin_transition;\n'
                '    variable_2 : related_pin_transition;\n    index_1 ( \\\n      "0.075, 0.3, 1.2" \\\n    );\n'
                '    index_2 ( \\\n      "0.075, 0.3, 1.2" \\\n    );\n  }')
    assert flop_text.count(template) == 1
    tap = library.read()["hv_tap_1"]
    text = write(spice.corner("typ_3p30V_25C"), {"hv_tap_1": tap}, {}, {"hv_tap_1": [({}, 1e-13)]}, {"hv_tap_1": 2.2176},
                 characterize.SLEWS, characterize.LOADS, {})
    assert "constraint" not in text and "ff (" not in text


def test_every_pin_has_its_power(flop_cell):
    data = flop_data()
    for pin, entries in data["input_power"].items():
        groups = pin_of(flop_cell, pin).get_groups("internal_power")
        assert [plain(group["when"]) for group in groups] == ["&".join(name if level else f"!{name}" for name, level in state.items())
                                                              for state, _ in entries]
        for group, (_, energies) in zip(groups, entries):
            for kind in ("rise_power", "fall_power"):
                [table] = group.get_groups(kind)
                assert grid(table) == [[float(f"{energies[kind][row]:.6g}") for row in range(7)]]
    for output, falling in (("Q", "fall_power"), ("Q_N", "rise_power")):
        powers = {plain(group["related_pin"]): group for group in pin_of(flop_cell, output).get_groups("internal_power")}
        assert sorted(powers) == ["CLK", "RESET_B"]
        assert [group.group_name for group in powers["CLK"].groups] == ["rise_power", "fall_power"]
        assert [group.group_name for group in powers["RESET_B"].groups] == [falling]
        assert values(powers["RESET_B"], falling) == written(data["arcs"]["RESET_B", output][falling])


def test_pulse_widths_capacitance_area_and_leakage(flop_cell):
    clock, clear = pin_of(flop_cell, "CLK"), pin_of(flop_cell, "RESET_B")
    assert [float(plain(clock[key])) for key in ("min_pulse_width_high", "min_pulse_width_low")] == [0.31, 0.36]
    assert float(plain(clear["min_pulse_width_low"])) == 0.42 and clear.get("min_pulse_width_high") is None
    assert [float(plain(clock[key])) for key in ("capacitance", "rise_capacitance", "fall_capacitance")] == [0.00312, 0.00312, 0.00296]
    assert float(plain(pin_of(flop_cell, "D")["capacitance"])) == 0.00201
    assert float(plain(flop_cell["area"])) == 75.3984
    # the case's twelve states hold 18 + 2.1 n + 3.4 Q pW, n counting CLK, D and RESET_B as binary: 322 pW in all
    assert float(plain(flop_cell["cell_leakage_power"])) == pytest.approx(322 / 12, abs=1e-4)
    assert len(flop_cell.get_groups("leakage_power")) == 12


def test_max_capacitance_of_the_case_by_hand(flop_cell):
    # Q: CLK to Q rises at 0.093 + 16 C ns at 2.4 ns in, 1.373 ns at 80 fF and 2.653 ns at 160 fF
    # Q_N: RESET_B to Q_N rises at 0.0984 + 15.5 C ns, 1.3384 ns at 80 fF and 2.5784 ns at 160 fF
    assert float(plain(pin_of(flop_cell, "Q")["max_capacitance"])) == round(0.08 + 0.08 * (2.4 - 1.373) / (2.653 - 1.373), 4)
    assert float(plain(pin_of(flop_cell, "Q_N")["max_capacitance"])) == round(0.08 + 0.08 * (2.4 - 1.3384) / (2.5784 - 1.3384), 4)


LOADS = characterize.LOADS


def ramp(values):
    return {(row, column): value for row in range(2) for column, value in enumerate(values)}


@pytest.mark.parametrize("last, expected", [(2.4, 0.16), (2.4001, None)])
def test_max_capacitance_just_past_the_limit(last, expected):
    found = max_capacitance([ramp([0.1, 0.2, 0.3, 0.5, 0.9, 1.6, last])], LOADS, 2.4)
    assert found == expected if expected else 0.08 < found < 0.16


def test_max_capacitance_takes_the_least_in_either_order():
    early, late = ramp([0.1, 0.2, 0.3, 0.5, 0.9, 3.0, 4.0]), ramp([0.1, 0.2, 0.3, 0.5, 0.9, 1.6, 3.2])
    assert max_capacitance([early, late], LOADS, 2.4) == max_capacitance([late, early], LOADS, 2.4) == pytest.approx(0.04 + 0.04 * 1.5 / 2.1)


def test_max_capacitance_refuses_an_output_too_slow_at_the_least_load():
    with pytest.raises(LibertyError, match="at the least load exceeds 2.4 ns"):
        max_capacitance([ramp([2.5] * 7)], LOADS, 2.4)


@pytest.mark.parametrize("old, new, found", [
    ('      clear : "!RESET_B";\n', "", ["hv_dfrbp_1: the ff group has no clear"]),
    ('clear : "!RESET_B";', 'clear : "RESET_B";', ["hv_dfrbp_1: the ff group's clear is 'RESET_B', not !PIN of an input"]),
    ('timing_type : preset;', 'timing_type : clear;', ["hv_dfrbp_1/Q_N from RESET_B: timing_type clear, not preset"]),
    ('timing_type : setup_rising;', 'timing_type : setup_falling;', ["hv_dfrbp_1/D: 0 setup_rising groups from CLK"]),
    ('      min_pulse_width_low : 0.42;\n', "", ["hv_dfrbp_1/RESET_B: no min_pulse_width_low"]),
    ('      clock : true;\n', "", ["hv_dfrbp_1/CLK: no clock : true"]),
    ('      max_capacitance : 0.1485;\n', "", ["hv_dfrbp_1/Q_N: no max_capacitance"]),
    ('when : "CLK&D&RESET_B&Q";', 'when : "CLK&D&RESET_B&!Q";',
     ["hv_dfrbp_1: 2 leakage_power groups when CLK&D&RESET_B&!Q", "hv_dfrbp_1: 0 leakage_power groups when CLK&D&RESET_B&Q"]),
])
def test_broken_flop_liberty_fails(flop_text, old, new, found):
    assert flop_text.count(old) == 1
    assert faults(flop_text.replace(old, new), SIZE) == found


def test_missing_constraint_table_fails(flop_text):
    start = flop_text.index("fall_constraint (constraint_3x3)", flop_text.index("timing_type : hold_rising;"))
    text = flop_text[:start] + flop_text[flop_text.index("\n        }\n", start) + len("\n        }\n"):]
    assert faults(text, SIZE) == ["hv_dfrbp_1/D hold_rising: 0 fall_constraint tables"]


def edited(edit):
    data = flop_data()
    edit(data)
    return data


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["arcs"]["RESET_B", "Q_N"]["cell_rise"].pop((3, 4)), "arcs RESET_B/Q_N cell_rise does not hold the 7x7 points"),
    (lambda data: data["arcs"]["CLK", "Q"].pop("fall_power"), "has no arcs CLK/Q fall_power"),
    (lambda data: data["constraints"]["D", "hold_rising"]["fall_constraint"].update({(2, 1): "fast"}),
     "constraints D/hold_rising fall_constraint 2/1 is 'fast', not a number"),
    (lambda data: data["constraints"]["RESET_B", "removal_rising"]["rise_constraint"].update({(0, 0): float("nan")}), "is nan, not a number"),
    (lambda data: data["widths"].pop(("CLK", "low")), "has no widths CLK/low"),
    (lambda data: data["pins"]["D"].pop("fall_capacitance"), "has no pins D fall_capacitance"),
    (lambda data: data["input_power"]["D"][1][1].pop("fall_power"), "input_power D 1 fall_power does not hold the 7 points"),
    (lambda data: data.update(leakage=[1e-12] * 12), "leakage is not a list of"),
    (lambda data: data.update(slews=data["slews"][:-1]), "its slews .* are not the library's"),
    (lambda data: data.update(area=float("inf")), "area is inf, not a number"),
])
def test_missing_or_garbled_figure_is_refused(edit, message):
    with pytest.raises(LibertyError, match=message):
        flop_liberty(edited(edit))


def test_missing_leakage_state_is_refused():
    with pytest.raises(LibertyError, match="0 leakage_power groups when CLK&D&RESET_B&Q"):
        flop_liberty(edited(lambda data: data["leakage"].pop()))


def test_area_must_be_the_lef_area():
    with pytest.raises(LibertyError, match="area 75.3984 um2 in its characterisation, 77.0 um2 from its LEF"):
        flop_liberty(flop_data(), {"hv_dfrbp_1": 77.0})
    assert "area : 75.3984;" in flop_liberty(flop_data(), {"hv_dfrbp_1": 75.3984})


def test_characterisation_of_a_cell_that_is_no_flop_is_refused():
    tap = library.read()["hv_tap_1"]
    with pytest.raises(LibertyError, match="hv_tap_1: characterised as a flip-flop"):
        write(spice.corner("typ_3p30V_25C"), {"hv_tap_1": tap}, {}, {"hv_tap_1": [({}, 1e-13)]}, {"hv_tap_1": 2.2176},
              characterize.SLEWS, characterize.LOADS, {}, flops={"hv_tap_1": flop_data()})


# OpenSTA and Yosys on the written Liberty

NETLIST = """module top (CLK, D, RESET_B, Q, Q_N);
  input CLK, D, RESET_B;
  output Q, Q_N;
  hv_dfrbp_1 flop (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));
endmodule
"""

STA = """read_liberty {lib}
report_lib_cell voles_hv_typ_3p30V_25C/hv_dfrbp_1
read_verilog {netlist}
link_design top
set sta_preset_clear_arcs_enabled 1
set_input_transition 0.075 [get_ports {{CLK RESET_B}}]
set_input_transition 0.3 [get_ports D]
set_load 0.01 [get_ports {{Q Q_N}}]
foreach {{from to}} {{RESET_B Q_N RESET_B Q CLK Q CLK D CLK RESET_B}} {{
  report_edges -from flop/$from -to flop/$to -digits 6
}}
"""


def opensta(tmp_path, text):
    (tmp_path / "flop.lib").write_text(text)
    (tmp_path / "top.v").write_text(NETLIST)
    (tmp_path / "edges.tcl").write_text(STA.format(lib=tmp_path / "flop.lib", netlist=tmp_path / "top.v"))
    run = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "edges.tcl")], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout + run.stderr


def edge(printed, start, end, kind, sense):
    """The delay that report_edges prints for one edge of the arc start -> end."""
    found = re.findall(rf"^{start} -> {end} {kind}\n(?:  .*\n)*?  {re.escape(sense)} (-?[\d.]+):(-?[\d.]+)$", printed, re.M)
    assert len(found) == 1 and found[0][0] == found[0][1], printed
    return float(found[0][0])


def test_opensta_reads_the_flop_and_reports_its_preset_arc(tmp_path, flop_text):
    printed = opensta(tmp_path, flop_text)
    assert not re.findall(r"(?im)^\[?(warning|error)", printed), printed
    assert re.search(r"^ RESET_B -> Q_N\n  Reg Set/Clr\n  v -> \^$", printed, re.M), printed
    # by hand from the case's coefficients, at 75 ps on CLK and RESET_B, 0.3 ns on D and 10 fF
    assert edge(printed, "RESET_B", "Q_N", "Reg Set/Clr", "v -> ^") == pytest.approx(0.35 + 0.14 * 0.075 + 6.1 * 0.01, abs=1e-6)
    assert edge(printed, "RESET_B", "Q", "Reg Set/Clr", "v -> v") == pytest.approx(0.29 + 0.13 * 0.075 + 5.0 * 0.01, abs=1e-6)
    assert edge(printed, "CLK", "Q", "Reg Clk to Q", "^ -> ^") == pytest.approx(0.36 + 0.11 * 0.075 + 6.2 * 0.01, abs=1e-6)
    assert edge(printed, "CLK", "Q", "Reg Clk to Q", "^ -> v") == pytest.approx(0.33 + 0.10 * 0.075 + 4.9 * 0.01, abs=1e-6)
    assert edge(printed, "CLK", "D", "setup", "^ -> ^") == pytest.approx(0.21 + 0.18 * 0.3 - 0.05 * 0.075, abs=1e-6)
    assert edge(printed, "CLK", "D", "hold", "^ -> v") == pytest.approx(0.035 - 0.03 * 0.3 + 0.07 * 0.075, abs=1e-6)
    assert edge(printed, "CLK", "RESET_B", "removal", "^ -> ^") == pytest.approx(-0.08 + 0.03 * 0.075 + 0.05 * 0.075, abs=1e-6)


def test_opensta_drops_a_rising_clear_arc_without_a_word(tmp_path, flop_text):
    # review finding F4, the reason why Q_N takes a preset arc
    printed = opensta(tmp_path, flop_text.replace("timing_type : preset;", "timing_type : clear;"))
    assert not re.findall(r"(?im)^\[?(warning|error)", printed), printed
    assert "RESET_B -> Q_N" not in printed and "RESET_B -> Q\n" in printed


def test_yosys_maps_a_register_with_a_clear_to_the_flop(tmp_path, flop_text):
    (tmp_path / "flop.lib").write_text(flop_text)
    (tmp_path / "register.v").write_text("module top (input C, D, R, output Q);\n"
                                         "  \\$_DFF_PN0_ register (.C(C), .D(D), .R(R), .Q(Q));\nendmodule\n")
    script = (f"read_verilog -icells {tmp_path / 'register.v'}; read_liberty -lib {tmp_path / 'flop.lib'}; "
              f"dfflibmap -liberty {tmp_path / 'flop.lib'}; select -assert-count 1 t:hv_dfrbp_1; select -assert-none t:$_DFF_*")
    run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "mapped 1 $_DFF_PN0_ cells to \\hv_dfrbp_1 cells" in run.stdout
    assert "warning" not in run.stdout.lower()
