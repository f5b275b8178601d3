import bisect
import importlib.util
import re
from pathlib import Path

import pytest

from voles.liberty_view import Library, grid, plain

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build/block"
CASES = ROOT / "tests/cases/timing"

spec = importlib.util.spec_from_file_location("block_timing", ROOT / "block/timing.py")
timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(timing)


NONE_UNTIMED = "Found 0 instances without timing.\n"
FLOPS_UNTIMED = "Found 2 instances without timing.\n channel[0].hs_stage1 hv_dfrbp_1\n channel[0].status hv_dfrbp_1\n"


def report_text(untimed=NONE_UNTIMED):
    """The case report with the section of instances without timing, which block/timing.tcl writes after the
    annotation sections since the flip-flop came into the block."""
    text = (CASES / "interlock_typ.rpt").read_text()
    marker = "Found 0 partially unannotated drivers.\n"
    return text.replace(marker, marker + untimed, 1)


# parser

def test_case_report_reads():
    report = timing.parse(report_text())
    worst = report.path("max")
    assert (worst.start, worst.end) == ("EN", "LS_ON[0]")
    assert worst.arrival == pytest.approx(0.5937)
    assert worst.slack == pytest.approx(9.4064)
    assert report.path("min").arrival == pytest.approx(0.1532)
    assert [pin for _, pin, _, _ in worst.stages()][:3] == ["EN", "_36_/A", "_36_/Y"]
    assert report.unannotated == ["VDD", "VSS", "_37_/L_LO", "_38_/L_HI"]


def test_row_columns():
    worst = timing.parse(report_text()).path("max")
    edge, pin, cell, row = worst.stages()[2]
    assert (edge, pin, cell) == ("^", "_36_/Y", "hv_nand2_1")
    assert (row.cap, row.slew, row.delay, row.time) == (0.0227, 0.2405, 0.2112, 0.2113)
    edge, pin, cell, row = worst.stages()[1]
    assert row.cap is None and row.slew == 0.0752


@pytest.mark.parametrize("cut", ["Found 4 unannotated drivers.", "Found 0 partially unannotated drivers."])
def test_missing_annotation_section_fails(cut):
    text = report_text()
    if cut.startswith("Found 4"):
        text = text.replace(cut + "\n VDD\n VSS\n _37_/L_LO\n _38_/L_HI\n", "")
    else:
        text = text.replace(cut + "\n", "")
    with pytest.raises(timing.TimingError, match="no section"):
        timing.parse(text)


def test_missing_arrival_fails():
    text = report_text().replace("data arrival time", "data arival time", 1)
    with pytest.raises(timing.TimingError, match="unparsed row"):
        timing.parse(text)


def test_missing_path_fails():
    text = report_text()
    text = text[:text.index("Startpoint:")]
    with pytest.raises(timing.TimingError, match="no path"):
        timing.parse(text)


def test_missing_min_path_fails():
    text = report_text()
    second = text.index("Startpoint:", text.index("Startpoint:") + 1)
    report = timing.parse(text[:second])
    with pytest.raises(timing.TimingError, match="0 paths of type min"):
        report.path("min")


def test_unparsed_line_fails():
    text = report_text().replace("Path Group: virtual", "Path Group: virtual\nsomething else", 1)
    with pytest.raises(timing.TimingError, match="unparsed"):
        timing.parse(text)


def test_stray_line_between_paths_fails():
    text = report_text() + "\nWarning: 3 paths were not reported\n"
    with pytest.raises(timing.TimingError, match="unparsed line"):
        timing.parse(text)


def test_garbled_number_fails():
    text = report_text().replace("0.2112", "0.2x12", 1)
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


def test_missing_untimed_section_fails():
    with pytest.raises(timing.TimingError, match="no section of instances without timing"):
        timing.parse(report_text(untimed=""))


@pytest.mark.parametrize("untimed", [
    "Found 3 instances without timing.\n channel[0].hs_stage1 hv_dfrbp_1\n channel[0].status hv_dfrbp_1\n",
    "Found 1 instances without timing.\n channel[0].status\n",
])
def test_garbled_untimed_section_fails(untimed):
    with pytest.raises(timing.TimingError, match="expected . instances and their cells"):
        timing.parse(report_text(untimed))


# cells without timing

def test_untimed_flops_read_and_pass():
    report = timing.parse(report_text(FLOPS_UNTIMED))
    assert report.untimed == [("channel[0].hs_stage1", "hv_dfrbp_1"), ("channel[0].status", "hv_dfrbp_1")]
    timing.check_untimed(report)


@pytest.mark.parametrize("untimed", [
    "Found 2 instances without timing.\n channel[0].status hv_dfrbp_1\n _29_ hv_inv_1\n",
    "Found 2 instances without timing.\n _29_ hv_inv_1\n channel[0].status hv_dfrbp_1\n",
])
def test_untimed_logic_cell_fails(untimed):
    report = timing.parse(report_text(untimed))
    with pytest.raises(timing.TimingError, match=r"instances without timing: _29_ \(hv_inv_1\)$"):
        timing.check_untimed(report)


def test_document_says_what_is_not_timed():
    flops = timing.parse(report_text(FLOPS_UNTIMED))
    text = " ".join(timing.untimed_text({corner: flops for corner in timing.CORNERS}))
    assert "hv_dfrbp_1 has no Liberty yet" in text and "its 2 instances" in text and "not timed" in text
    none = timing.parse(report_text())
    assert timing.untimed_text({corner: none for corner in timing.CORNERS}) == []


@pytest.mark.parametrize("order", [0, 1])
def test_corners_listing_different_untimed_instances_fail(order):
    reports = [timing.parse(report_text(FLOPS_UNTIMED)), timing.parse(report_text())]
    with pytest.raises(timing.TimingError, match="different instances without timing"):
        timing.untimed_text(dict(zip(timing.CORNERS, reports[order:] + reports[:order])))


# input-to-output paths

def test_case_paths_run_from_input_to_output():
    timing.check_paths(timing.parse(report_text()))


@pytest.mark.parametrize("old, new", [
    ("Startpoint: EN (input port clocked by virtual)", "Startpoint: channel[0].hs_stage2 (rising edge-triggered flip-flop clocked by CLK)"),
    ("Endpoint: LS_ON[0] (output port clocked by virtual)", "Endpoint: channel[0].status (rising edge-triggered flip-flop clocked by CLK)"),
])
def test_path_through_a_register_fails(old, new):
    text = report_text()
    assert old in text
    report = timing.parse(text.replace(old, new, 1))
    with pytest.raises(timing.TimingError, match="not from an input port to an output port"):
        timing.check_paths(report)


# annotation

def test_unannotated_tie_output_and_supplies_pass():
    report = timing.parse(report_text())
    timing.check_annotation(report, "hv_tie_1 _37_ (.L_HI(REV[1]));\nhv_tie_1 _38_ (.L_LO(REV[0]));\n")


def test_unannotated_logic_driver_fails():
    report = timing.parse(report_text())
    with pytest.raises(timing.TimingError, match="_37_/L_LO"):
        timing.check_annotation(report, "hv_tie_1 _38_ (.L_LO(REV[0]));\n")


def test_partially_unannotated_driver_fails():
    text = report_text().replace("Found 0 partially unannotated drivers.",
                                 "Found 1 partially unannotated drivers.\n _36_/Y")
    report = timing.parse(text)
    with pytest.raises(timing.TimingError, match="_36_/Y"):
        timing.check_annotation(report, "hv_tie_1 _37_ (.L_HI(REV[1]));\nhv_tie_1 _38_ (.L_LO(REV[0]));\n")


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
    text = report_text().replace("                                 0.5937   data arrival time",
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
