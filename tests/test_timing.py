import bisect
import hashlib
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from voles import characterize, library, liberty_view, spice
from voles.liberty_view import Library, grid, plain

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build/block"
CASES = ROOT / "tests/cases/timing"

spec = importlib.util.spec_from_file_location("block_timing", ROOT / "block/timing.py")
timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(timing)

UNTIMED_MARK = "Found 0 instances without timing.\n"


def report_text():
    return (CASES / "interlock_typ.rpt").read_text()


def case():
    return timing.parse(report_text())


# parser

def test_case_report_reads():
    report = case()
    worst = report.path("max")
    assert (worst.start, worst.end, worst.section) == ("EN", "LS_ON[2]", "inputs to outputs")
    assert worst.arrival == pytest.approx(0.6661)
    assert worst.slack == pytest.approx(9.3339)
    assert report.path("min").arrival == pytest.approx(0.5012)
    setup, hold = report.path("max", "registers"), report.path("min", "registers")
    assert (setup.start, setup.end, setup.slack) == ("_72_", "_76_", pytest.approx(9.1651))
    assert (hold.start, hold.end, hold.slack) == ("_63_", "_71_", pytest.approx(0.4437))
    assert [pin for _, pin, _, _ in setup.stages()][:3] == ["CLK", "_72_/CLK", "_72_/Q"]
    assert len(report.unannotated) == 24 and report.untimed == []


def test_row_columns():
    setup = case().path("max", "registers")
    edge, pin, cell, row = setup.stages()[2]
    assert (edge, pin, cell) == ("^", "_72_/Q", "hv_dfrbp_1")
    assert (row.cap, row.slew, row.delay, row.time) == (0.0180, 0.1891, 0.5159, 0.5218)
    edge, pin, cell, row = setup.stages()[3]
    assert row.cap is None and row.slew == 0.1891


@pytest.mark.parametrize("cut", ["unannotated drivers", "partially unannotated drivers"])
def test_missing_annotation_section_fails(cut):
    lines = report_text().splitlines(keepends=True)
    start = next(index for index, line in enumerate(lines) if re.fullmatch(rf"Found \d+ {cut}\.\n", line))
    end = start + 1
    while lines[end].startswith(" "):
        end += 1
    with pytest.raises(timing.TimingError, match="no section"):
        timing.parse("".join(lines[:start] + lines[end:]))


def test_missing_arrival_fails():
    text = report_text().replace("data arrival time", "data arival time", 1)
    with pytest.raises(timing.TimingError, match="unparsed row"):
        timing.parse(text)


@pytest.mark.parametrize("section", timing.SECTIONS)
@pytest.mark.parametrize("kind", ["max", "min"])
def test_missing_path_fails(section, kind):
    text = report_text()
    start = text.index(f"Section: {section}\n")
    paths = [match.start() for match in re.finditer("^Startpoint:", text, re.M) if match.start() > start][:2]
    cut = paths[0] if kind == "max" else paths[1]
    end = text.index("slack (", cut)
    end = text.index("\n\n", end) + 2
    with pytest.raises(timing.TimingError, match=f"0 paths of type {kind} among the {section}"):
        timing.parse(text[:cut] + text[end:])


def test_missing_section_fails():
    text = report_text().replace("Section: registers\n", "")
    with pytest.raises(timing.TimingError, match="2 paths of type max among the inputs to outputs"):
        timing.parse(text)


def test_unknown_section_fails():
    text = report_text().replace("Section: registers", "Section: latches")
    with pytest.raises(timing.TimingError, match="unknown section 'latches'"):
        timing.parse(text)


def test_path_before_any_section_fails():
    text = report_text().replace("Section: inputs to outputs\n", "")
    with pytest.raises(timing.TimingError, match="a path before any section"):
        timing.parse(text)


def test_unparsed_line_fails():
    text = report_text().replace("Path Group: virtual", "Path Group: virtual\nsomething else", 1)
    with pytest.raises(timing.TimingError, match="unparsed"):
        timing.parse(text)


def test_stray_line_between_paths_fails():
    text = report_text() + "\nWarning: 3 paths were not reported\n"
    with pytest.raises(timing.TimingError, match="unparsed line"):
        timing.parse(text)


def test_garbled_number_fails():
    text = report_text().replace("0.5159", "0.5x59", 1)
    with pytest.raises(timing.TimingError, match="not a number"):
        timing.parse(text)


def test_truncated_report_fails():
    text = report_text()
    text = text[:text.index("Path Type: max")]
    with pytest.raises(timing.TimingError):
        timing.parse(text)


def test_empty_report_fails():
    with pytest.raises(timing.TimingError):
        timing.parse("")


# cells without timing

def test_missing_untimed_section_fails():
    with pytest.raises(timing.TimingError, match="no section of instances without timing"):
        timing.parse(report_text().replace(UNTIMED_MARK, ""))


@pytest.mark.parametrize("untimed", [
    "Found 3 instances without timing.\n _72_ hv_dfrbp_1\n _76_ hv_dfrbp_1\n",
    "Found 1 instances without timing.\n _76_\n",
])
def test_garbled_untimed_section_fails(untimed):
    with pytest.raises(timing.TimingError, match="expected . instances and their cells"):
        timing.parse(report_text().replace(UNTIMED_MARK, untimed))


@pytest.mark.parametrize("untimed", [
    "Found 2 instances without timing.\n _76_ hv_dfrbp_1\n _44_ hv_inv_1\n",
    "Found 2 instances without timing.\n _44_ hv_inv_1\n _76_ hv_dfrbp_1\n",
])
def test_any_untimed_instance_fails(untimed):
    report = timing.parse(report_text().replace(UNTIMED_MARK, untimed))
    with pytest.raises(timing.TimingError, match=r"instances without timing: .*_44_ \(hv_inv_1\)"):
        timing.check_untimed(report)
    with pytest.raises(timing.TimingError, match=r"_76_ \(hv_dfrbp_1\)"):
        timing.check_untimed(report)


def test_case_has_every_instance_timed():
    timing.check_untimed(case())


# paths of each section

def test_case_paths_run_as_their_sections_say():
    timing.check_paths(case())


@pytest.mark.parametrize("old, new", [
    ("Startpoint: EN (input port clocked by virtual)", "Startpoint: _72_ (rising edge-triggered flip-flop clocked by CLK)"),
    ("Endpoint: LS_ON[2] (output port clocked by virtual)", "Endpoint: _76_ (rising edge-triggered flip-flop clocked by CLK)"),
    ("Startpoint: _72_ (rising edge-triggered flip-flop clocked by CLK)", "Startpoint: RESET_N (input port clocked by virtual)"),
    ("Endpoint: _71_ (rising edge-triggered flip-flop clocked by CLK)", "Endpoint: STATUS[0] (output port clocked by virtual)"),
])
def test_path_out_of_its_section_fails(old, new):
    text = report_text()
    assert old in text
    report = timing.parse(text.replace(old, new, 1))
    with pytest.raises(timing.TimingError, match="runs from"):
        timing.check_paths(report)


# annotation

NETLIST = """module interlock (CLK, STATUS);
 input CLK;
 output [3:0] STATUS;
 output [1:0] REV;
 hv_dfrbp_1 _58_ (.CLK(CLK),
    .D(_1_),
    .Q(_2_),
    .Q_N(_14_));
 hv_inv_1 _44_ (.A(_2_),
    .Y(_1_));
 hv_dfrbp_1 _59_ (.CLK(CLK),
    .Q(STATUS[0]),
    .Q_N(_15_));
 hv_inv_1 _45_ (.A(_15_),
    .Y(_16_));
 hv_tie_1 _78_ (.L_HI(REV[1]));
endmodule
"""


def annotated(names):
    text = report_text()
    start = text.index("Found 24 unannotated drivers.\n")
    end = text.index("Found 0 partially")
    return timing.parse(text[:start] + f"Found {len(names)} unannotated drivers.\n" + "".join(f" {name}\n" for name in names)
                        + text[end:])


def test_unloaded_outputs():
    assert timing.unloaded(NETLIST) == {"_58_/Q_N", "_45_/Y"}


def test_unannotated_idle_outputs_ties_and_supplies_pass():
    timing.check_annotation(annotated(["VDD", "VSS", "_58_/Q_N", "_78_/L_LO"]), NETLIST)


@pytest.mark.parametrize("driver", ["_59_/Q_N", "_59_/Q", "_44_/Y"])
def test_unannotated_loaded_driver_fails(driver):
    with pytest.raises(timing.TimingError, match=re.escape(driver)):
        timing.check_annotation(annotated(["VDD", "_58_/Q_N", driver]), NETLIST)


def test_case_annotation_passes_on_its_own_netlist():
    path = BLOCK / "final.v"
    assert path.is_file(), f"{path} is missing: run make block"
    for corner in timing.CORNERS:
        report = timing.parse((BLOCK / f"timing_{corner}.rpt").read_text())
        timing.check_annotation(report, path.read_text())


def test_partially_unannotated_driver_fails():
    text = report_text().replace("Found 0 partially unannotated drivers.",
                                 "Found 1 partially unannotated drivers.\n _43_/Y")
    with pytest.raises(timing.TimingError, match="_43_/Y"):
        timing.check_annotation(timing.parse(text), NETLIST)


# clock rate

def test_period_is_the_capturing_edge():
    assert timing.period(case().path("max", "registers")) == 10.0


def test_period_without_a_capturing_edge_fails():
    setup = case().path("max", "registers")
    setup.rows = [row for row in setup.rows if row.description != "clock CLK (rise edge)" or row.time == 0]
    with pytest.raises(timing.TimingError, match="capturing edge"):
        timing.period(setup)


@pytest.mark.parametrize("high, low", [(0.31, 0.36), (0.36, 0.31)])
def test_rate_from_the_setup_slack(high, low):
    # 10 ns less 9.1651 ns of slack leaves 0.8349 ns, longer than twice 0.36 ns
    assert timing.highest_rate(case(), high, low) == pytest.approx(1000 / 0.8349)


@pytest.mark.parametrize("high, low", [(0.45, 0.2), (0.2, 0.45)])
def test_rate_from_the_pulse_widths(high, low):
    assert timing.highest_rate(case(), high, low) == pytest.approx(1000 / 0.9)


def test_rate_just_either_side_of_the_widths():
    assert timing.highest_rate(case(), 0.4174, 0.1) == pytest.approx(1000 / 0.8349)
    assert timing.highest_rate(case(), 0.4176, 0.1) == pytest.approx(1000 / 0.8352)


@pytest.fixture
def flop_liberty(tmp_path):
    import ast
    text = (ROOT / "tests/cases/liberty/hv_dfrbp_1_typ.txt").read_text()
    data = ast.literal_eval("\n".join(line for line in text.splitlines() if not line.startswith("#")))
    corner = spice.corner("typ_3p30V_25C")
    cells = {"hv_dfrbp_1": library.read()["hv_dfrbp_1"]}
    written = liberty_view.write(corner, cells, {}, {}, {}, characterize.SLEWS, characterize.LOADS, {},
                                 flops={"hv_dfrbp_1": data})
    path = tmp_path / "flop.lib"
    path.write_text(written)
    return path, data


def test_widths_from_the_liberty(flop_liberty):
    path, data = flop_liberty
    assert timing.widths(path) == (data["widths"][("CLK", "high")], data["widths"][("CLK", "low")])


@pytest.mark.parametrize("old, new, message", [
    ("min_pulse_width_high", "min_pulse_width_hi", "0 min_pulse_width_high"),
    ("min_pulse_width_low : ", "min_pulse_width_low : x", "not a number"),
])
def test_garbled_widths_fail(flop_liberty, old, new, message):
    path, _ = flop_liberty
    text = path.read_text()
    start = text.index("pin (CLK)")
    path.write_text(text[:start] + text[start:].replace(old, new, 1))
    with pytest.raises(timing.TimingError, match=message):
        timing.widths(path)


def test_widths_of_a_missing_liberty_fail(tmp_path):
    with pytest.raises(timing.TimingError, match="no such Liberty"):
        timing.widths(tmp_path / "none.lib")


# hand sum along the worst path

def axis(table, name):
    return [[float(word) for word in plain(row).split(",")] for row in table.get(name) or []]


def lookup(table, slew, load):
    """Bilinear interpolation of a 7 by 7 table at (input slew, load), both in the Liberty's units."""
    first, second = (sum(grid_rows, []) for grid_rows in (axis(table, "index_1"), axis(table, "index_2")))
    values = grid(table)

    def bracket(axis, value):
        index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    row, u = bracket(first, slew)
    column, v = bracket(second, load)
    return ((1 - u) * (1 - v) * values[row][column] + (1 - u) * v * values[row][column + 1]
            + u * (1 - v) * values[row + 1][column] + u * v * values[row + 1][column + 1])


def arc(library, cell, output, related):
    pin = next(group for group in library.cell(cell).get_groups("pin") if plain(group.args[0]) == output)
    found = [group for group in pin.get_groups("timing") if plain(group["related_pin"]) == related]
    assert len(found) == 1, f"{cell} {related} to {output}"
    return found[0]


def hand_sum(report, library, input_slew):
    """The path's delay from the Liberty tables alone, each stage's input slew being the transition that the
    stage before gives, and each edge following from the timing senses. Only the loads come from the report."""
    stages = report.path("max").stages()
    edge = stages[0][0]
    slew = input_slew
    total = 0.0
    for (in_edge, in_pin, cell, _), (out_edge, out_pin, out_cell, out_row) in zip(stages[1::2], stages[2::2]):
        if cell in ("in", "out"):
            break
        instance, related = in_pin.rsplit("/", 1)
        assert out_cell == cell and out_pin.startswith(instance + "/")
        group = arc(library, cell, out_pin.rsplit("/", 1)[1], related)
        sense = plain(group["timing_sense"])
        assert sense in ("positive_unate", "negative_unate")
        edge = edge if sense == "positive_unate" else ("v" if edge == "^" else "^")
        assert out_edge == edge, f"{out_pin}: the report gives {out_edge}, the timing sense {edge}"
        rise = edge == "^"
        total += lookup(group.get_groups("cell_rise" if rise else "cell_fall")[0], slew, out_row.cap)
        slew = lookup(group.get_groups("rise_transition" if rise else "fall_transition")[0], slew, out_row.cap)
    return total


@pytest.mark.parametrize("corner", timing.CORNERS)
def test_worst_delay_against_hand_sum(corner):
    path = BLOCK / f"timing_{corner}.rpt"
    assert path.is_file(), f"{path} is missing: run make block"
    report = timing.parse(path.read_text())
    library = Library(ROOT / f"lib/voles_hv_{corner}.lib")
    total = hand_sum(report, library, 0.075)
    assert total == pytest.approx(report.path("max").arrival, rel=0.02)


@pytest.mark.parametrize("corner", timing.CORNERS)
def test_enable_and_fault_are_timed_to_the_gate_commands(corner):
    """The flip-flops have no Liberty yet, so the block keeps timed paths only while EN and FAULT_N reach
    HS_ON and LS_ON through logic alone."""
    path = BLOCK / f"timing_{corner}.rpt"
    assert path.is_file(), f"{path} is missing: run make block"
    report = timing.parse(path.read_text())
    for kind in ("max", "min"):
        found = report.path(kind)
        assert found.start in ("EN", "FAULT_N") and re.fullmatch(r"(HS|LS)_ON\[\d\]", found.end), timing.route(found)


def test_hand_sum_catches_a_swapped_edge():
    report = timing.parse(report_text())
    library = Library(ROOT / "lib/voles_hv_typ_3p30V_25C.lib")
    worst = report.path("max")
    first = worst.rows.index(worst.stages()[0][3])
    worst.rows[first].description = worst.rows[first].description.replace("v ", "^ ", 1)
    with pytest.raises(AssertionError, match="timing sense"):
        hand_sum(report, library, 0.075)


def test_lookup_at_a_grid_point_and_between():
    library = Library(ROOT / "lib/voles_hv_typ_3p30V_25C.lib")
    table = arc(library, "hv_inv_1", "Y", "A").get_groups("cell_fall")[0]
    values = grid(table)
    assert lookup(table, 0.075, 0.01) == pytest.approx(values[1][2])
    middle = lookup(table, 0.1125, 0.015)
    corners = [values[1][2], values[1][3], values[2][2], values[2][3]]
    assert middle == pytest.approx(sum(corners) / 4)


def test_arrival_without_a_figure_fails():
    text = report_text().replace("                                 0.6661   data arrival time",
                                 "                                          data arrival time", 1)
    with pytest.raises(timing.TimingError, match="no data arrival time figure"):
        timing.parse(text)


def test_digest_leaves_out_the_spef_date(tmp_path):
    first, second = tmp_path / "a.spef", tmp_path / "b.spef"
    first.write_text('*SPEF "ieee 1481-1999"\n*DATE "01:31:57 Sunday December 20, 2026"\n*D_NET x 1.0\n')
    second.write_text('*SPEF "ieee 1481-1999"\n*DATE "04:04:54 Sunday December 20, 2026"\n*D_NET x 1.0\n')
    assert timing.digest([first]) == timing.digest([second])
    second.write_text('*SPEF "ieee 1481-1999"\n*DATE "04:04:54 Sunday December 20, 2026"\n*D_NET x 2.0\n')
    assert timing.digest([first]) != timing.digest([second])


# register paths against the Liberty

def timing_group(library, pin, related, kind):
    group = next(group for group in library.cell(timing.FLOP).get_groups("pin") if plain(group.args[0]) == pin)
    found = [entry for entry in group.get_groups("timing")
             if plain(entry["related_pin"]) == related and plain(entry["timing_type"]) == kind]
    assert len(found) == 1, f"{timing.FLOP} {related} to {pin} ({kind})"
    return found[0]


def register_check(report, library, kind):
    """(reported, from the Liberty) of the CLK-to-Q stage and the setup or hold time of a register path, each
    looked up at the slews and load that the report gives."""
    path = report.path(kind, "registers")
    pins = {pin: (edge, row) for edge, pin, _, row in path.stages()}
    stages = path.stages()
    launch = next(index for index, (_, pin, cell, _) in enumerate(stages) if cell == timing.FLOP)
    _, clock_pin, _, clock_row = stages[launch]
    q_edge, q_pin, _, q_row = stages[launch + 1]
    group = timing_group(library, q_pin.rsplit("/", 1)[1], "CLK", "rising_edge")
    table = group.get_groups("cell_rise" if q_edge == "^" else "cell_fall")[0]
    found = [(q_row.delay, lookup(table, clock_row.slew, q_row.cap))]

    data_edge, data_pin, _, data_row = next(stage for stage in stages if stage[1].endswith("/D"))
    capture = data_pin.rsplit("/", 1)[0] + "/CLK"
    capture_row = [row for _, pin, _, row in stages if pin == capture][-1]
    check = timing_group(library, "D", "CLK", "setup_rising" if kind == "max" else "hold_rising")
    table = check.get_groups("rise_constraint" if data_edge == "^" else "fall_constraint")[0]
    description = "library setup time" if kind == "max" else "library hold time"
    reported = [row for row in path.rows if row.description == description]
    assert len(reported) == 1
    found.append((abs(reported[0].delay), abs(lookup(table, data_row.slew, capture_row.slew))))
    return found


@pytest.mark.parametrize("corner", timing.CORNERS)
@pytest.mark.parametrize("kind", ["max", "min"])
def test_register_paths_against_the_liberty(corner, kind):
    path = BLOCK / f"timing_{corner}.rpt"
    assert path.is_file(), f"{path} is missing: run make block"
    report = timing.parse(path.read_text())
    library = Library(ROOT / f"lib/voles_hv_{corner}.lib")
    for reported, expected in register_check(report, library, kind):
        assert reported == pytest.approx(expected, rel=0.02, abs=0.001)


def test_register_check_catches_a_swapped_edge():
    path = BLOCK / "timing_typ_3p30V_25C.rpt"
    assert path.is_file(), f"{path} is missing: run make block"
    report = timing.parse(path.read_text())
    library = Library(ROOT / "lib/voles_hv_typ_3p30V_25C.lib")
    setup = report.path("max", "registers")
    launch = next(index for index, (_, _, cell, _) in enumerate(setup.stages()) if cell == timing.FLOP)
    row = setup.stages()[launch + 1][3]
    row.description = row.description.replace("v ", "^ ", 1) if row.description.startswith("v") else row.description.replace("^ ", "v ", 1)
    reported, expected = register_check(report, library, "max")[0]
    assert reported != pytest.approx(expected, rel=0.02, abs=0.001)


# messages name their line, path, pin or tool

def line_of(text, needle):
    return next(number for number, line in enumerate(text.splitlines(), 1) if needle in line)


def first_path_without_arrival(text):
    cut = text.index("Startpoint: FAULT_N")
    head = "".join(line for line in text[:cut].splitlines(keepends=True) if "data arrival time" not in line)
    return head + text[cut:]


SLACK = "                                 9.3339   slack (MET)\n"


@pytest.mark.parametrize("alter, message", [
    (lambda text: text.replace("0.5159", "0.5x59", 1),
     lambda text: f"line {line_of(text, '0.5x59')}: '0.5x59' is not a number: "
                  f"   0.0180    0.1891    0.5x59    0.5218 ^ _72_/Q (hv_dfrbp_1)"),
    (lambda text: text.replace("data arrival time", "data arival time", 1),
     lambda text: f"line {line_of(text, 'data arival time')}: unparsed row: "
                  f"                                 0.6661   data arival time"),
    (lambda text: text.replace("Found 24 unannotated", "Found 25 unannotated", 1),
     lambda text: f"line {line_of(text, 'Found 0 partially')}: expected 25 driver names"),
    (lambda text: text.replace(UNTIMED_MARK, "Found 2 instances without timing.\n _76_ hv_dfrbp_1\n _44_\n"),
     lambda text: f"line {line_of(text, ' _44_')}: expected 2 instances and their cells"),
    (lambda text: text.replace("Section: registers", "Section: latches"),
     lambda text: f"line {line_of(text, 'latches')}: unknown section 'latches'"),
    (lambda text: text.replace("Section: inputs to outputs\n", ""),
     lambda text: f"line {line_of(text, 'Startpoint')}: a path before any section"),
    (lambda text: text + "\nWarning: 3 paths were not reported\n",
     lambda text: f"line {line_of(text, 'Warning')}: unparsed line: Warning: 3 paths were not reported"),
    (lambda text: text.replace("Path Group: virtual", "Path Grope: virtual", 1),
     lambda text: f"line {line_of(text, 'Grope')}: unparsed line: Path Grope: virtual"),
    (lambda text: text[:text.index("Path Group: virtual")],
     lambda text: f"line {len(text.splitlines()) + 1}: the report ends inside a path"),
    (lambda text: text.replace("      Cap      Slew     Delay      Time   Description\n", "", 1),
     lambda text: f"line {line_of(text, '-----')}: the path of EN has no table header"),
    (first_path_without_arrival, lambda text: "path EN to LS_ON[2] (max) has no data arrival time"),
    (lambda text: text.replace(SLACK, SLACK * 2, 1), lambda text: "path EN to LS_ON[2] (max) has 2 slack rows"),
    (lambda text: text.replace(SLACK, SLACK.replace("9.3339", "      "), 1),
     lambda text: "path EN to LS_ON[2] (max) has no slack figure"),
], ids=["number", "row", "drivers", "instances", "section", "before a section", "stray line", "path line",
        "truncated path", "table header", "arrival row", "two slack rows", "slack figure"])
def test_parse_messages(alter, message):
    text = alter(report_text())
    assert text != report_text()
    with pytest.raises(timing.TimingError) as caught:
        timing.parse(text)
    assert str(caught.value) == message(text)


def test_arrival_without_a_figure_names_its_path():
    text = report_text().replace("                                 0.6661   data arrival time",
                                 "                                          data arrival time", 1)
    with pytest.raises(timing.TimingError) as caught:
        timing.parse(text)
    assert str(caught.value) == "path EN to LS_ON[2] (max) has no data arrival time figure"


def test_annotation_message_names_every_driver():
    text = report_text()
    start, end = text.index("Found 24 unannotated drivers.\n"), text.index("Found 0 instances")
    text = (text[:start] + "Found 3 unannotated drivers.\n VDD\n _59_/Q_N\n _44_/Y\n"
            + "Found 1 partially unannotated drivers.\n _43_/Y\n" + text[end:])
    with pytest.raises(timing.TimingError) as caught:
        timing.check_annotation(timing.parse(text), NETLIST)
    assert str(caught.value) == "drivers without parasitics: _59_/Q_N, _44_/Y, _43_/Y"


def test_untimed_message_names_every_instance():
    untimed = "Found 2 instances without timing.\n _76_ hv_dfrbp_1\n _44_ hv_inv_1\n"
    report = timing.parse(report_text().replace(UNTIMED_MARK, untimed))
    with pytest.raises(timing.TimingError) as caught:
        timing.check_untimed(report)
    assert str(caught.value) == "instances without timing: _76_ (hv_dfrbp_1), _44_ (hv_inv_1)"


def test_path_out_of_its_section_names_it():
    text = report_text().replace("Startpoint: EN (input port clocked by virtual)",
                                 "Startpoint: _72_ (rising edge-triggered flip-flop clocked by CLK)", 1)
    with pytest.raises(timing.TimingError) as caught:
        timing.check_paths(timing.parse(text))
    assert str(caught.value) == ("path _72_ to LS_ON[2] (max, inputs to outputs) runs from rising edge-triggered "
                                 "flip-flop clocked by CLK to output port clocked by virtual")


def test_period_message_names_its_path():
    setup = case().path("max", "registers")
    setup.rows = [row for row in setup.rows if row.description != "clock CLK (rise edge)" or row.time == 0]
    with pytest.raises(timing.TimingError) as caught:
        timing.period(setup)
    assert str(caught.value) == "path _72_ to _76_ (max) has no launching edge at 0 and capturing edge of CLK"


@pytest.mark.parametrize("old, new, message", [
    ("pin (CLK)", "pin (CK)", "hv_dfrbp_1 has no pin CLK"),
    ("min_pulse_width_high", "min_pulse_width_hi", "hv_dfrbp_1/CLK has 0 min_pulse_width_high, not one"),
    ("min_pulse_width_low : ", "min_pulse_width_low : x",
     "hv_dfrbp_1/CLK min_pulse_width_low: 'x{low}' is not a number"),
])
def test_width_messages_name_the_file_and_pin(flop_liberty, old, new, message):
    path, data = flop_liberty
    text = path.read_text()
    start = text.index("pin (CLK)")
    path.write_text(text[:start] + text[start:].replace(old, new, 1))
    with pytest.raises(timing.TimingError) as caught:
        timing.widths(path)
    assert str(caught.value) == f"{path}: " + message.format(low=f"{data['widths'][('CLK', 'low')]:g}")


# tool versions

def tool(folder, name, body):
    path = folder / name
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return path


def test_version_is_the_last_line(tmp_path):
    assert timing.version([str(tool(tmp_path, "sta", "echo OpenSTA; echo 3.1.0")), "-version"]) == "3.1.0"


@pytest.mark.parametrize("body, reason", [
    ("exit 1", ": Command"),
    ("true", ""),
    (None, ": [Errno 2]"),
])
def test_version_failure_names_the_tool(tmp_path, body, reason):
    command = tmp_path / "sta"
    if body is not None:
        tool(tmp_path, "sta", body)
    with pytest.raises(timing.TimingError) as caught:
        timing.version([str(command), "-version"])
    assert str(caught.value).startswith(f"{command} gives no version{reason}")


# main as make runs it

@pytest.fixture
def block_folder(tmp_path, monkeypatch):
    """A block folder with the case report at both corners, and an openroad and sta that give their versions."""
    folder = tmp_path / "block"
    folder.mkdir()
    (folder / "final.v").write_text("module interlock ();\nendmodule\n")
    (folder / "final.spef").write_text('*SPEF "ieee 1481-1999"\n*DESIGN "interlock"\n')
    text = report_text()
    start, end = text.index("Found 24 unannotated drivers.\n"), text.index("Found 0 partially")
    for corner in timing.CORNERS:
        (folder / f"timing_{corner}.rpt").write_text(text[:start] + "Found 2 unannotated drivers.\n VDD\n VSS\n"
                                                     + text[end:])
    tools = tmp_path / "bin"
    tools.mkdir()
    tool(tools, "openroad", "echo 26Q2")
    tool(tools, "sta", "echo OpenSTA; echo 3.1.0")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.chdir(ROOT)
    return folder


def test_main_writes_the_document(block_folder, capsys):
    written = block_folder / "timing.md"
    assert timing.main(["--folder", str(block_folder), "--write", str(written)]) == 0
    text = written.read_text()

    # 0.0270 pF, 0.2804 ns and 0.2390 ns in the case report
    assert "| _55_/Y | hv_nand2_1 | rise | 27.0 | 280.4 | 239.0 |" in text.splitlines()

    inputs = [block_folder / "final.v", block_folder / "final.spef"]
    inputs += [ROOT / f"lib/voles_hv_{corner}.lib" for corner in timing.CORNERS]
    digest = hashlib.sha256(b"".join(path.read_bytes() for path in inputs)).hexdigest()[:12]
    assert re.search(r"^Run: `make block` on \d{4}-\d\d-\d\d \d\d:\d\d UTC, OpenROAD 26Q2 and OpenSTA 3\.1\.0, "
                     rf"inputs digest {digest} \(netlist, parasitics and both Liberty files\)\.$", text, re.M)


@pytest.mark.parametrize("missing", ["final.v", "timing_slow_3p00V_125C.rpt", "final.spef"])
def test_main_fails_on_a_missing_input(block_folder, capsys, missing):
    (block_folder / missing).unlink()
    assert timing.main(["--folder", str(block_folder), "--write", str(block_folder / "timing.md")]) == 2
    assert capsys.readouterr().err == f"timing: {block_folder / missing} is missing\n"
    assert not (block_folder / "timing.md").exists()


def test_main_exit_status_as_make_runs_it(block_folder):
    command = [sys.executable, "block/timing.py", "--folder", str(block_folder), "--write", str(block_folder / "timing.md")]
    assert subprocess.run(command, capture_output=True).returncode == 0
    (block_folder / "final.v").unlink()
    assert subprocess.run(command, capture_output=True).returncode == 2
