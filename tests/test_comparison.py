import pytest

from voles import comparison
from voles.comparison import ComparisonError, Library, Pair
from voles.template import ROOT

CASES = ROOT / "tests" / "cases" / "comparison"
OURS = CASES / "ours.lib"
PICKS = CASES / "picks.lib"


@pytest.fixture(scope="module")
def kit():
    return Library(comparison.kit_liberty())


def close(expected):
    # figures in seconds, farads and joules lie far below pytest's default absolute tolerance of 1e-12
    return pytest.approx(expected, rel=1e-9, abs=0)


def variant(tmp_path, source, *replacements):
    text = source.read_text()
    for old, new in zip(replacements[::2], replacements[1::2]):
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def timing(library, cell_name):
    (group, where), *_ = comparison.arcs(library, cell_name, "timing")
    return group, where


# cell_rise of grid by hand: rows at 0.05 ns and 0.15 ns, each read a third of the way from 5 fF to 20 fF,
# then a quarter of the way from the first row to the second
LOW = 0.10 + (0.16 - 0.10) / 3
HIGH = 0.20 + (0.30 - 0.20) / 3
GRID = LOW + (HIGH - LOW) / 4


def grid_rise(path):
    library = Library(path)
    group, where = timing(library, "grid")
    return comparison.interpolate(library, group, "cell_rise", where)


def test_interpolation_by_hand():
    assert grid_rise(PICKS) == pytest.approx(GRID, abs=1e-12)


def test_point_is_read_in_the_library_units(tmp_path):
    path = variant(tmp_path, PICKS,
                   'time_unit : "1ns"', 'time_unit : "1ps"',
                   "capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)",
                   'index_1 ("0.05, 0.15")', 'index_1 ("50, 150")',
                   'index_2 ("0.005, 0.02")', 'index_2 ("5, 20")')
    assert grid_rise(path) == pytest.approx(GRID, abs=1e-12)


def test_template_with_load_first(tmp_path):
    path = variant(tmp_path, PICKS,
                   "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                   "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;",
                   'index_1 ("0.05, 0.15");\n          index_2 ("0.005, 0.02");\n          values ("0.10, 0.16", "0.20, 0.30");',
                   'index_1 ("0.005, 0.02");\n          index_2 ("0.05, 0.15");\n          values ("0.10, 0.20", "0.16, 0.30");')
    assert grid_rise(path) == pytest.approx(GRID, abs=1e-12)


def test_index_from_template():
    library = Library(OURS)
    group, where = timing(library, "hv_inv_1")
    assert comparison.interpolate(library, group, "cell_rise", where) == pytest.approx(0.02 + 0.5 * 0.075 + 5 * 0.01)


def test_point_on_an_index_end_is_inside(tmp_path):
    path = variant(tmp_path, PICKS, 'index_1 ("0.05, 0.15")', 'index_1 ("0.025, 0.075")')
    assert grid_rise(path) == pytest.approx(HIGH, abs=1e-12)


@pytest.mark.parametrize("index", ['index_1 ("0.0751, 0.15")', 'index_1 ("0.02, 0.0749")'])
def test_point_outside_table_fails(tmp_path, index):
    with pytest.raises(ComparisonError, match="grid.*outside the index"):
        grid_rise(variant(tmp_path, PICKS, 'index_1 ("0.05, 0.15")', index))


@pytest.mark.parametrize("cell", ["first_greater", "second_greater"])
def test_worst_delay_is_the_greatest(cell):
    assert comparison.worst_delay(Library(PICKS), cell) == close(0.30e-9)


@pytest.mark.parametrize("cell", ["first_greater", "second_greater"])
def test_input_capacitance_is_the_greatest(cell):
    assert comparison.input_capacitance(Library(PICKS), cell) == close(4e-15)


@pytest.mark.parametrize("cell", ["first_greater", "second_greater"])
def test_energy_is_the_greatest_mean(cell):
    # the greater group has means 3 fJ against 2.25 fJ; a rise and fall taken from different groups would give 3.75 fJ
    assert comparison.energy(Library(PICKS), cell) == close(3e-15)


@pytest.mark.parametrize("old, new, reading, expected", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', comparison.worst_delay, 0.30e-12),
    ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)", comparison.input_capacitance, 4e-18),
    ('voltage_unit : "1V"', 'voltage_unit : "100mV"', comparison.energy, 3e-17),
])
def test_units_are_converted(tmp_path, old, new, reading, expected):
    assert reading(Library(variant(tmp_path, PICKS, old, new)), "first_greater") == close(expected)


@pytest.mark.parametrize("old, new", [
    ('time_unit : "1ns"', 'time_unit : "1ks"'),
    ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,nf)"),
    ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1pJ"'),
    ('voltage_unit : "1V"', 'voltage_unit : "volt"'),
])
def test_unknown_unit_fails(tmp_path, old, new):
    with pytest.raises(ComparisonError, match="picks.lib.*unit"):
        Library(variant(tmp_path, PICKS, old, new))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ComparisonError, match="none.lib: no such Liberty file"):
        Library(tmp_path / "none.lib")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "ours.lib"
    path.write_text(OURS.read_text()[:2000])
    with pytest.raises(ComparisonError, match="ours.lib: not readable as Liberty"):
        Library(path)


def test_cell_missing_from_ours_fails(tmp_path, kit):
    ours = Library(variant(tmp_path, OURS, "cell (hv_nand2_1)", "cell (hv_nand3_1)"))
    with pytest.raises(ComparisonError, match="ours.lib: no cell hv_nand2_1"):
        comparison.compare(ours, kit)


def test_cell_missing_from_kit_fails(kit):
    with pytest.raises(ComparisonError, match="typ_1p20V_25C.lib: no cell sg13g2_inv_3"):
        comparison.compare(Library(OURS), kit, pairs=(Pair("hv_inv_1", ("sg13g2_inv_3",), True),))


def test_missing_table_fails(tmp_path, kit):
    text = OURS.read_text()
    start = text.index("cell (hv_nand2_1)")
    fall = text.index("        cell_fall (delay_7x7) {", start)
    end = text.index("        }\n", fall) + len("        }\n")
    path = tmp_path / "ours.lib"
    path.write_text(text[:fall] + text[end:])
    with pytest.raises(ComparisonError, match="hv_nand2_1, timing from A to Y, cell_fall: no table"):
        comparison.compare(Library(path), kit)


@pytest.mark.parametrize("old, message", [
    ("      capacitance : 0.0032;\n", "hv_inv_1, pin A: no capacitance"),
    ("      direction : input;\n      capacitance : 0.0032;\n", "hv_inv_1, pin A has no direction"),
])
def test_missing_pin_attribute_fails(tmp_path, old, message):
    ours = Library(variant(tmp_path, OURS, old, ""))
    with pytest.raises(ComparisonError, match=message):
        comparison.input_capacitance(ours, "hv_inv_1")


def test_number_with_a_unit_fails(tmp_path):
    ours = Library(variant(tmp_path, OURS, "      capacitance : 0.0032;\n", "      capacitance : 0.0032ff;\n"))
    with pytest.raises(ComparisonError, match="hv_inv_1, pin A: .*0.0032ff.* is not a number"):
        comparison.input_capacitance(ours, "hv_inv_1")


def test_missing_threshold_fails(tmp_path, kit):
    ours = Library(variant(tmp_path, OURS, "  output_threshold_pct_fall : 50;\n", ""))
    with pytest.raises(ComparisonError, match="ours.lib: no output_threshold_pct_fall"):
        comparison.compare(ours, kit)


@pytest.mark.parametrize("old, new", [
    ("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 10"),
    ("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 90"),
    ("input_threshold_pct_rise : 50", "input_threshold_pct_rise : 50.5"),
    ("output_threshold_pct_fall : 50", "output_threshold_pct_fall : 49.5"),
    ("slew_derate_from_library : 1", "slew_derate_from_library : 0.99"),
])
def test_different_thresholds_fail(tmp_path, kit, old, new):
    ours = Library(variant(tmp_path, OURS, old, new))
    name = old.split()[0]
    with pytest.raises(ComparisonError, match=f"ours.lib: {name} is"):
        comparison.compare(ours, kit)


def test_different_thresholds_in_the_kit_fail(tmp_path):
    kit = Library(variant(tmp_path, PICKS, "slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 90"))
    with pytest.raises(ComparisonError, match="picks.lib: slew_upper_threshold_pct_rise is 90"):
        comparison.compare(Library(OURS), kit)


def test_different_function_fails(kit):
    with pytest.raises(ComparisonError, match="hv_inv_1 .* sg13g2_nand2_1 .* differ in function"):
        comparison.compare(Library(OURS), kit, pairs=(Pair("hv_inv_1", ("sg13g2_nand2_1",), True),))


def test_kit_lef_area_is_its_liberty_area(kit):
    lef = comparison.lef_area(comparison.kit_lef(), "sg13g2_inv_1")
    assert lef == pytest.approx(kit.cell("sg13g2_inv_1")["area"], abs=1e-9)


def test_kit_inverter_lies_between_its_entries(kit):
    # cell_rise of sg13g2_inv_1 around 75 ps and 10 fF: slews 0.0186 and 0.0966 ns, loads 0.001 and 0.0234 pF
    entries = [0.0205647, 0.0848969, 0.0398334, 0.127379]
    delay = comparison.worst_delay(kit, "sg13g2_inv_1")
    assert min(entries) * 1e-9 < delay < max(entries) * 1e-9

    load = (0.01 - 0.001) / (0.0234 - 0.001)
    slew = (0.075 - 0.0186) / (0.0966 - 0.0186)
    low = entries[0] + load * (entries[1] - entries[0])
    high = entries[2] + load * (entries[3] - entries[2])
    assert delay == close((low + slew * (high - low)) * 1e-9)


def test_our_area_is_the_lef_outline(tmp_path, kit):
    ours = Library(variant(tmp_path, OURS, "area : 6.6528;", "area : 99.0;"))
    rows = {row.ours: row for row in comparison.compare(ours, kit)}
    assert rows["hv_inv_1"].area == pytest.approx((1.44 * 4.62, 1.44 * 3.78))
    assert rows["hv_tie_1"].area == pytest.approx((2.40 * 4.62, 2 * 1.92 * 3.78))
    assert rows["hv_tap_1"].area == (pytest.approx(0.48 * 4.62), None)


def test_document(tmp_path):
    out = tmp_path / "comparison.md"
    comparison.main(["--ours", str(OURS), "--out", str(out)])
    lines = out.read_text().splitlines()
    assert lines[0].startswith("<!-- generated by voles.comparison from tests/cases/comparison/ours.lib")
    rows = {line.split(" | ")[0][2:]: line for line in lines if line.startswith("| hv_")}
    assert list(rows) == [pair.ours for pair in comparison.PAIRS] + [ours for ours, _ in comparison.FLOPS]
    assert "| 107.5 | 67.1 | 1.60 |" in rows["hv_inv_1"]
    assert "the kit's Liberty has no tap cell" in rows["hv_tap_1"]


def test_document_refuses_a_missing_liberty(tmp_path):
    with pytest.raises(SystemExit, match="none.lib: no such Liberty file"):
        comparison.main(["--ours", str(tmp_path / "none.lib"), "--out", str(tmp_path / "comparison.md")])
    assert not (tmp_path / "comparison.md").exists()


# flip-flops

FLOP = "hv_dfrbp_1"
CONSTRAINT_INDEX = 'index_1 ("0.075, 0.3, 1.2");\n    index_2 ("0.075, 0.3, 1.2");'


def flop_table(text, timing_type, kind):
    """The span of one table of the case flip-flop, from its first line to its closing brace."""
    group = text.index(f"timing_type : {timing_type};", text.index(f"cell ({FLOP})"))
    start = text.index(f"        {kind} (", group)
    return start, text.index("        }\n", start) + len("        }\n")


def without_table(tmp_path, timing_type, kind):
    text = OURS.read_text()
    start, end = flop_table(text, timing_type, kind)
    path = tmp_path / "ours.lib"
    path.write_text(text[:start] + text[end:])
    return path


@pytest.mark.parametrize("cell", ["flop_rise_greater", "flop_fall_greater"])
def test_clock_to_q_is_the_greater_edge_of_q(cell):
    # Q_N takes 0.9 ns in both cells, so that a reading over both outputs would give 0.9 ns
    assert comparison.clock_to_output(Library(PICKS), cell) == close(0.30e-9)


@pytest.mark.parametrize("cell", ["flop_rise_greater", "flop_fall_greater"])
def test_setup_and_hold_are_the_greater_edge(cell):
    library = Library(PICKS)
    assert comparison.constraint(library, cell, "setup_rising") == close(0.15e-9)
    assert comparison.constraint(library, cell, "hold_rising") == close(0.05e-9)


def test_constraint_interpolation_by_hand(tmp_path):
    # D rows at 0.05 and 0.3 ns, read a tenth of the way; the CLK column at 0.075 ns, on the index
    library = Library(variant(tmp_path, OURS, CONSTRAINT_INDEX,
                              'index_1 ("0.05, 0.3, 1.2");\n    index_2 ("0.075, 0.3, 1.2");'))
    setup = max(0.15 + 0.1 * (0.2 - 0.15), 0.12 + 0.1 * (0.18 - 0.12))
    hold = max(-0.02 + 0.1 * (-0.06 + 0.02), -0.05 + 0.1 * (-0.09 + 0.05))
    assert comparison.constraint(library, FLOP, "setup_rising") == close(setup * 1e-9)
    assert comparison.constraint(library, FLOP, "hold_rising") == close(hold * 1e-9)


def test_constraint_template_with_clock_first(tmp_path):
    library = Library(variant(tmp_path, OURS,
                              "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                              "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;"))
    assert comparison.constraint(library, FLOP, "setup_rising") == close(0.15e-9)


def test_constraint_template_over_other_variables_fails(tmp_path):
    library = Library(variant(tmp_path, OURS, "variable_1 : constrained_pin_transition;",
                              "variable_1 : input_net_transition;"))
    with pytest.raises(ComparisonError, match="setup_rising from CLK to D, rise_constraint: template constraint_3x3 "
                                              "is over .*, not constrained and related pin transition"):
        comparison.constraint(library, FLOP, "setup_rising")


def test_flop_figures(kit):
    (row,) = comparison.compare_flops(Library(OURS), kit)
    assert row.area == pytest.approx((16.32 * 4.62, 13.92 * 3.78))
    assert row.delay[0] == close(0.45e-9)
    assert row.setup[0] == close(0.15e-9)
    assert row.hold[0] == close(-0.02e-9)


def test_kit_flop_lies_between_its_entries(kit):
    # CLK to Q of sg13g2_dfrbp_1 is its cell_rise: slews 0.0186 and 0.0966 ns, loads 0.001 and 0.0234 pF
    entries = [0.189861, 0.248624, 0.227802, 0.286641]
    load = (0.01 - 0.001) / (0.0234 - 0.001)
    slew = (0.075 - 0.0186) / (0.0966 - 0.0186)
    low = entries[0] + load * (entries[1] - entries[0])
    high = entries[2] + load * (entries[3] - entries[2])
    assert comparison.clock_to_output(kit, "sg13g2_dfrbp_1") == close((low + slew * (high - low)) * 1e-9)

    # its setup is the fall_constraint, both slews 0.0186 and 0.51636 ns; the rise_constraint gives less
    share = (0.075 - 0.0186) / (0.51636 - 0.0186)

    def at_point(first, second, third, fourth):
        return (first + share * (second - first)) * (1 - share) + (third + share * (fourth - third)) * share

    rise = at_point(0.112479, 0.0401797, 0.271798, 0.185892)
    fall = at_point(0.114924, -0.0122326, 0.294261, 0.170613)
    assert comparison.constraint(kit, "sg13g2_dfrbp_1", "setup_rising") == close(max(rise, fall) * 1e-9)


@pytest.mark.parametrize("timing_type, kind", [("hold_rising", "fall_constraint"), ("setup_rising", "rise_constraint")])
def test_missing_constraint_table_fails(tmp_path, kit, timing_type, kind):
    path = without_table(tmp_path, timing_type, kind)
    with pytest.raises(ComparisonError, match=f"hv_dfrbp_1, {timing_type} from CLK to D, {kind}: no table"):
        comparison.compare_flops(Library(path), kit)


@pytest.mark.parametrize("old, new, message", [
    ('"-0.05, -0.02, 0.02"', '"-0.05, late, 0.02"', "hold_rising from CLK to D, fall_constraint: .* is not a number"),
    ('"0.15, 0.12, 0.08", ', "", "setup_rising from CLK to D, rise_constraint: values are not 3 by 3"),
    ("timing_type : hold_rising;", "timing_type : setup_rising;", "setup_rising from CLK to D: 2 timing groups, not one"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "rising_edge from CLK to Q: 0 timing groups, not one"),
    ("ff (IQ, IQN)", "latch (IQ, IQN)", "hv_dfrbp_1: 0 ff groups, not one"),
])
def test_garbled_flop_fails(tmp_path, kit, old, new, message):
    text = OURS.read_text()
    start = text.index(f"cell ({FLOP})")
    assert old in text[start:]
    path = tmp_path / "ours.lib"
    path.write_text(text[:start] + text[start:].replace(old, new, 1))
    with pytest.raises(ComparisonError, match=message):
        comparison.compare_flops(Library(path), kit)


def test_flop_without_a_state_output_fails(tmp_path):
    library = Library(variant(tmp_path, OURS, 'function : "IQ";', 'function : "IQN";'))
    with pytest.raises(ComparisonError, match="hv_dfrbp_1 has 0 outputs with the function IQ, not one"):
        comparison.clock_to_output(library, FLOP)


@pytest.mark.parametrize("old, new", [('clear : "!RESET_B"', 'clear : "RESET_B"'), ('next_state : "D"', 'next_state : "!D"'),
                                      ('function : "IQN"', 'function : "IQ"')])
def test_different_flop_function_fails(tmp_path, kit, old, new):
    with pytest.raises(ComparisonError, match="hv_dfrbp_1 .* sg13g2_dfrbp_1 .* differ in function"):
        comparison.compare_flops(Library(variant(tmp_path, OURS, old, new)), kit)


@pytest.mark.parametrize("pair, ratio", [((2e-11, 4e-11), "0.50"), ((-2e-11, 4e-11), "-"), ((2e-11, -4e-11), "-"),
                                         ((-2e-11, -4e-11), "-")])
def test_signed_ratio_only_of_two_positive_figures(pair, ratio):
    assert comparison.figures(pair, 1e-12, 1, signed=True)[2] == ratio


def test_document_has_the_flop(tmp_path):
    out = tmp_path / "comparison.md"
    comparison.main(["--ours", str(OURS), "--out", str(out)])
    rows = [line for line in out.read_text().splitlines() if line.startswith("| hv_dfrbp_1 |")]
    assert rows == ["| hv_dfrbp_1 | sg13g2_dfrbp_1 | 75.398 | 52.618 | 1.43 | 450.0 | 240.9 | 1.87 | 150.0 | 122.2 | 1.23 "
                    "| -20.0 | -38.2 | - |"]


def test_document_refuses_a_liberty_without_the_flop(tmp_path):
    path = variant(tmp_path, OURS, f"cell ({FLOP})", "cell (hv_dfrbp_9)")
    with pytest.raises(SystemExit, match="ours.lib: no cell hv_dfrbp_1"):
        comparison.main(["--ours", str(path), "--out", str(tmp_path / "comparison.md")])
    assert not (tmp_path / "comparison.md").exists()
