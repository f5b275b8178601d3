import hashlib
import json
import shutil

import klayout.db
import pytest

from voles import datasheet
from voles.datasheet import DatasheetError, Row
from voles.template import ROOT

CASE = ROOT / "tests" / "cases" / "datasheet"
TYP, SLOW = "typ_3p30V_25C", "slow_3p00V_125C"
WIDTHS = {"hv_inv_1": 2.88, "hv_tie_1": 2.4, "hv_tap_1": 0.48, "hv_dfrbp_1": 16.32}
HEIGHT = 4.62
VALUES = "run/spec/values.csv"
REPORT = "run/report.json"
INV_TYP = f"run/spec/ds_hv_inv_1/{TYP}/run.log"
INV_SLOW = f"run/spec/ds_hv_inv_1/{SLOW}/run.log"
TAP_SLOW = f"run/spec/tap_hv_tap_1/{SLOW}/run.log"
FLOP_TYP = f"run/spec/ds_hv_dfrbp_1/{TYP}/run.log"


def draw(path, cell, width):
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    outline = klayout.db.DBox(0, 0, width, HEIGHT)
    top.shapes(layout.layer(189, 4)).insert(outline)
    top.shapes(layout.layer(31, 0)).insert(outline.enlarged(0.31, 0.31))
    top.shapes(layout.layer(8, 0)).insert(klayout.db.DBox(0, -0.22, width, 0.22))
    layout.write(str(path))


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def change_report(root, change):
    path = root / REPORT
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report, indent=2))


@pytest.fixture
def root(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)

    # git ignores *.log, so the case keeps its bench logs as run.out
    for log in root.glob("run/spec/*/*/run.out"):
        log.rename(log.with_suffix(".log"))

    (root / "gds").mkdir()
    for cell, width in WIDTHS.items():
        draw(root / "gds" / f"{cell}.gds", cell, width)
    read = sorted([*root.glob("lib/*.lib"), *root.glob("lef/*.lef"), *root.glob("gds/*.gds")])
    change_report(root, lambda report: report.update(inputs={str(path.relative_to(root)): digest(path) for path in read}))
    return root


def main(root, run=None):
    out = root / "out"
    datasheet.main(["--run", str(run or root / "run"), "--config", str(root / "voles.toml"),
                    "--library", str(root / "library.yaml"), "--out", str(out)], root=root)
    return out


def documents(root):
    config, run, sheets = datasheet.collect(root / "run", root / "voles.toml", root / "library.yaml", root)
    return {sheet.cell: datasheet.document(config, run, sheet) for sheet in sheets}


def columns(text):
    rows = {}
    for line in text.splitlines():
        if line.startswith("| "):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            rows[cells[0]] = cells[1:]
    return rows


def edit(path, old, new):
    def change(root):
        file = root / path
        text = file.read_text()
        assert old in text
        file.write_text(text.replace(old, new))
    return change


def edit_liberty(path, old, new):
    """An edit of a Liberty file that the run then names with its new digest, so that only its content is at fault."""
    def change(root):
        edit(path, old, new)(root)
        file = root / path
        change_report(root, lambda report: report["inputs"].update({path: digest(file)}))
    return change


def flop_edit(path, old, new):
    """An edit inside the flip-flop's cell group only."""
    def change(root):
        file = root / path
        text = file.read_text()
        start = text.index("cell (hv_dfrbp_1)")
        assert old in text[start:]
        file.write_text(text[:start] + text[start:].replace(old, new, 1))
        change_report(root, lambda report: report["inputs"].update({path: digest(file)}))
    return change


def status(row, value):
    def change(root):
        def update(report):
            for item in report["checks"]["spec"]["items"]:
                if item["name"] == row:
                    item["status"] = value
        change_report(root, update)
    return change


# figures under their corners

def test_each_figure_stands_under_its_own_corner(root):
    inv = columns(documents(root)["hv_inv_1"])
    assert inv["figure"] == [TYP, SLOW]
    assert inv["delay (ps)"] == ["125.999", "183.001"]
    assert inv["energy per output toggle (fJ)"] == ["11.25", "13.5"]
    assert inv["highest toggle rate (MHz)"] == ["1599.99", "1150.01"]
    assert inv["leakage (pW)"] == ["0.25", "40.5"]
    assert inv["A"] == ["input", "3.1", "2.96"]

    tap = columns(documents(root)["hv_tap_1"])
    assert tap["rail current (pA)"] == ["0.02", "0.07"]
    assert tap["rail capacitance (fF)"] == ["0.2", "0.21"]


def test_met_follows_the_bound_both_ways(root):
    inv = columns(documents(root)["hv_inv_1"])
    assert inv["bound of hv_inv_1_delay_typ"] == ["at most 126 ps, met", "-"]
    assert inv["bound of hv_inv_1_delay_slow"] == ["-", "at most 183 ps, missed"]
    assert inv["bound of hv_inv_1_toggle_typ"] == ["at least 1600 MHz, missed", "-"]
    assert inv["bound of hv_inv_1_toggle_slow"] == ["-", "at least 1150 MHz, met"]
    assert inv["bound of hv_inv_1_delay_kit (stretch)"] == ["at most 76 ps, missed", "-"]


@pytest.mark.parametrize("value, met", [(126.001, False), (125.999, True), (126, True)])
def test_max(value, met):
    assert Row("delay", "ds_x.delay_ps", None, 126, "ps", (TYP,), False).met(value) is met


@pytest.mark.parametrize("value, met", [(1599.99, False), (1600.01, True), (1600, True)])
def test_min(value, met):
    assert Row("toggle", "ds_x.toggle_mhz", 1600, None, "MHz", (TYP,), False).met(value) is met


def test_cell_without_bench(root):
    tie = documents(root)["hv_tie_1"]
    assert "No bench exists for hv_tie_1" in tie
    assert columns(tie)["leakage (pW)"] == ["0.0125", "0.75"]
    assert "L_HI = 1 and L_LO = 0" in tie


def test_flop_sheet(root):
    text = documents(root)["hv_dfrbp_1"]
    assert "D flip-flop with the outputs Q and Q_N = !Q. It takes D at the rising edge of CLK" in text
    flop = columns(text)
    assert flop["CLK to Q delay (ps)"] == ["708.999", "1028.01"]
    assert flop["bound of hv_dfrbp_1_clk_to_q_typ"] == ["at most 709 ps, met", "-"]
    assert flop["bound of hv_dfrbp_1_clk_to_q_slow"] == ["-", "at most 1028 ps, missed"]
    assert flop["energy per CLK cycle (fJ)"] == ["640.25", "520.5"]
    assert flop["highest clock rate (MHz)"] == ["999.99", "650.01"]
    assert flop["bound of hv_dfrbp_1_toggle_typ"] == ["at least 1000 MHz, missed", "-"]
    assert flop["bound of hv_dfrbp_1_toggle_slow"] == ["-", "at least 650 MHz, met"]
    assert flop["RESET_B"] == ["input", "4.13", "4.02"]
    assert "an area of 75.3984 um2" in text


def table_rows(text, header):
    """The rows of the table that starts with header, keyed by their first two cells."""
    lines = text.splitlines()
    start = lines.index(header)
    rows = {}
    for line in lines[start + 2:]:
        if not line.startswith("| "):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        rows[tuple(cells[:2])] = cells[2:]
    return rows


def test_flop_arcs_at_the_datasheet_point(root):
    # every case table holds its datasheet entry first, and the slow corner is the typical one times 1.5
    arcs = table_rows(documents(root)["hv_dfrbp_1"], f"| arc | output edge | delay at {TYP} (ps) | delay at {SLOW} (ps) "
                                                     f"| transition at {TYP} (ps) | transition at {SLOW} (ps) |")
    assert arcs == {
        ("CLK rising to Q", "rise"): ["450", "675", "200", "300"],
        ("CLK rising to Q", "fall"): ["420", "630", "180", "270"],
        ("CLK rising to Q_N", "rise"): ["430", "645", "210", "315"],
        ("CLK rising to Q_N", "fall"): ["410", "615", "190", "285"],
        ("RESET_B falling to Q (clear)", "fall"): ["300", "450", "170", "255"],
        ("RESET_B falling to Q_N (preset)", "rise"): ["250", "375", "200", "300"],
    }


def test_flop_checks_and_pulse_widths(root):
    text = documents(root)["hv_dfrbp_1"]
    checks = table_rows(text, f"| check | pin and edge | {TYP} (ps) | {SLOW} (ps) |")
    assert checks == {
        ("setup", "D rising"): ["150", "225"],
        ("setup", "D falling"): ["120", "180"],
        ("hold", "D rising"): ["-20", "-30"],
        ("hold", "D falling"): ["-50", "-75"],
        ("recovery", "RESET_B rising"): ["110", "165"],
        ("removal", "RESET_B rising"): ["20", "30"],
    }
    widths = columns(text)
    assert widths["CLK high"] == ["280", "420"]
    assert widths["CLK low"] == ["310", "465"]
    assert widths["RESET_B low"] == ["260", "390"]


def test_flop_constraint_between_entries(root):
    # the typical template's D index moves to 0.05 ns, so that 75 ps lies a tenth of the way to 0.3 ns
    edit_liberty("lib/typ.lib", 'index_1 ("0.075, 0.3, 1.2");\n    index_2 ("0.075, 0.3, 1.2");',
                 'index_1 ("0.05, 0.3, 1.2");\n    index_2 ("0.075, 0.3, 1.2");')(root)
    checks = table_rows(documents(root)["hv_dfrbp_1"], f"| check | pin and edge | {TYP} (ps) | {SLOW} (ps) |")
    assert checks[("setup", "D rising")] == ["155", "225"]
    assert checks[("hold", "D falling")] == ["-54", "-75"]


def test_cell_missing_from_the_liberty_fails(root):
    with (root / "library.yaml").open("a") as library:
        library.write("  hv_buf_9:\n    netlist: cells/hv_tie_1.cdl\n    macro: macros/hv_tie_1.rb\n"
                      "    outputs: {L_HI: 1, L_LO: 0}\n")
    with pytest.raises(DatasheetError, match="no cell hv_buf_9"):
        documents(root)


# area

def test_area_from_lef_size(root):
    width, height, _, _ = datasheet.read_lef(root / "lef" / "hv_inv_1.lef", "hv_inv_1")
    assert width * height == pytest.approx(2.88 * 4.62, abs=1e-12)
    text = documents(root)["hv_inv_1"]
    assert "an area of 13.3056 um2" in text
    assert "16.9 um2 against at most 5.86 um2, from the GDS bounding box" in text


# the run named

def test_run_is_named(root):
    first = documents(root)["hv_inv_1"].splitlines()[0]
    run = datasheet.read_run(root / "run")
    for word in ("voles.datasheet", "run case", "signoff 1.6c", "verdict FAIL", run.written, run.digest, "make docs"):
        assert word in first
    assert first.startswith("<!--") and first.endswith("-->")


def test_digest_tells_runs_apart(root):
    before = datasheet.read_run(root / "run").digest
    change_report(root, lambda report: report.update(inputs=dict(reversed(report["inputs"].items()))))
    assert datasheet.read_run(root / "run").digest == before
    change_report(root, lambda report: report["inputs"].update({"lib/typ.lib": "0" * 64}))
    assert datasheet.read_run(root / "run").digest != before


# inputs that stop the command

FAULTS = {
    "no report": (lambda root: (root / REPORT).unlink(), ["report.json"]),
    "no values": (lambda root: (root / VALUES).unlink(), ["values.csv"]),
    "no bench log": (lambda root: (root / INV_SLOW).unlink(), ["run.log", "hv_inv_1", SLOW]),
    "no energy": (edit(INV_TYP, "energy_fj = 11.25\n", ""), ["run.log", "hv_inv_1", TYP, "energy_fj"]),
    "no rail capacitance": (edit(TAP_SLOW, "rail_cap_ff = 0.21\n", ""), ["run.log", "hv_tap_1", SLOW, "rail_cap_ff"]),
    "no row value": (edit(VALUES, "hv_inv_1_delay_slow,slow_3p00V_125C,183.001,ps,layout\n", ""),
                     ["values.csv", "hv_inv_1_delay_slow", "hv_inv_1", SLOW]),
    "garbled line": (edit(VALUES, "125.999,ps,layout\nhv_inv_1_delay_slow", "125.999\nhv_inv_1_delay_slow"),
                     ["values.csv line 2", "hv_inv_1_delay_typ", TYP]),
    "value not a number": (edit(VALUES, "1599.99,MHz", "1599.9x,MHz"), ["values.csv", "hv_inv_1_toggle_typ", TYP]),
    "log not a number": (edit(INV_SLOW, "energy_fj = 13.5", "energy_fj = nan"), ["run.log", "hv_inv_1", SLOW, "nan"]),
    "printed twice": (edit(INV_TYP, "toggle_mhz = 1599.99", "toggle_mhz = 1599.99\ntoggle_mhz = 1700"),
                      ["run.log", "hv_inv_1", TYP, "toggle_mhz"]),
    "log and values differ": (edit(INV_TYP, "delay_ps = 125.999", "delay_ps = 120"), ["values.csv", "hv_inv_1", TYP]),
    "wrong unit": (edit(VALUES, "183.001,ps", "183.001,ns"), ["values.csv", "hv_inv_1_delay_slow", SLOW]),
    "schematic netlist": (edit(VALUES, "1150.01,MHz,layout", "1150.01,MHz,schematic"), ["values.csv", SLOW, "schematic"]),
    "status disagrees": (status("hv_inv_1_delay_slow", "pass"), ["report.json", "hv_inv_1_delay_slow"]),
    "capacitance with a unit": (edit_liberty("lib/typ.lib", "capacitance : 0.0031;", "capacitance : 0.0031ff;"),
                                ["lib/typ.lib", "hv_inv_1, pin A capacitance", "0.0031ff"]),
    "stale liberty": (edit("lib/slow.lib", "capacitance : 0.00296", "capacitance : 0.003"), ["lib/slow.lib", "differs"]),
    "lef not read by the run": (lambda root: change_report(root, lambda report: report["inputs"].pop("lef/hv_tap_1.lef")),
                                ["lef/hv_tap_1.lef", "not among the inputs"]),
    "no flop toggle rate": (edit(FLOP_TYP, "toggle_mhz = 999.99\n", ""), ["run.log", "hv_dfrbp_1", TYP, "toggle_mhz"]),
    "no flop cell": (edit_liberty("lib/slow.lib", "cell (hv_dfrbp_1)", "cell (hv_dfrbp_9)"),
                     ["lib/slow.lib", "no cell hv_dfrbp_1", SLOW]),
    "no hold table": (flop_edit("lib/slow.lib", 'fall_constraint (constraint_3x3) {\n          values ( \\\n            "-0.075',
                                'fall_table (constraint_3x3) {\n          values ( \\\n            "-0.075'),
                      ["lib/slow.lib", "hold_rising from CLK to D, fall_constraint: no table"]),
    "garbled hold table": (flop_edit("lib/typ.lib", '"-0.05, -0.02, 0.02"', '"-0.05, late, 0.02"'),
                           ["lib/typ.lib", "hold_rising from CLK to D, fall_constraint", "late"]),
    "short setup table": (flop_edit("lib/typ.lib", '"0.15, 0.12, 0.08", ', ""),
                          ["lib/typ.lib", "setup_rising from CLK to D, rise_constraint: values are not 3 by 3"]),
    "no recovery group": (flop_edit("lib/typ.lib", "timing_type : recovery_rising;", "timing_type : recovery_falling;"),
                          ["lib/typ.lib", "recovery_rising from CLK to RESET_B: 0 timing groups, not one"]),
    "no clear arc": (flop_edit("lib/slow.lib", "timing_type : clear;", "timing_type : combinational;"),
                     ["lib/slow.lib", "clear from RESET_B to Q: 0 timing groups, not one"]),
    "no pulse width": (flop_edit("lib/typ.lib", "      min_pulse_width_high : 0.28;\n", ""),
                       ["lib/typ.lib", "pin CLK, min_pulse_width_high: missing"]),
    "garbled pulse width": (flop_edit("lib/slow.lib", "min_pulse_width_low : 0.39;", "min_pulse_width_low : 0.39ns;"),
                            ["lib/slow.lib", "pin RESET_B, min_pulse_width_low", "0.39ns"]),
    "pulse width of zero": (flop_edit("lib/slow.lib", "min_pulse_width_low : 0.39;", "min_pulse_width_low : 0;"),
                            ["lib/slow.lib", "pin RESET_B, min_pulse_width_low: 0 is not a positive width"]),
    "clear of the wrong sense": (flop_edit("lib/typ.lib", 'clear : "!RESET_B";', 'clear : "RESET_B";'),
                                 ["lib/typ.lib", "clear 'RESET_B' in place of a D flip-flop"]),
    "outputs swapped": (flop_edit("lib/typ.lib", 'function : "IQ";', 'function : "IQN";'),
                        ["lib/typ.lib", "Q function 'IQN'"]),
    "no ff group": (flop_edit("lib/typ.lib", "ff (IQ, IQN)", "latch (IQ, IQN)"), ["lib/typ.lib", "0 ff groups, not one"]),
    "no slew threshold": (edit_liberty("lib/typ.lib", "  slew_upper_threshold_pct_rise : 80;\n", ""),
                          ["lib/typ.lib", "no slew_upper_threshold_pct_rise"]),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_stops_and_writes_nothing(root, fault):
    change, words = FAULTS[fault]
    change(root)
    with pytest.raises(SystemExit) as stop:
        main(root)
    for word in words:
        assert word in str(stop.value.code)
    assert not (root / "out").exists()


def test_no_run_folder(root):
    with pytest.raises(SystemExit) as stop:
        main(root, run=root / "nowhere")
    assert str(root / "nowhere") in str(stop.value.code)
    assert not (root / "out").exists()


# a row over two corners is met only where both meet it, whichever corner misses

@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_one_missed_corner_fails_the_row(root, corner):
    old = {TYP: "0.02", SLOW: "0.07"}[corner]
    edit(VALUES, f"rail_current,{corner},{old},", f"rail_current,{corner},0.1001,")(root)
    edit(f"run/spec/tap_hv_tap_1/{corner}/run.log", f"rail_current_pa = {old}", "rail_current_pa = 0.1001")(root)
    with pytest.raises(DatasheetError, match="hv_tap_1_rail_current"):
        documents(root)
    status("hv_tap_1_rail_current", "fail")(root)
    marks = columns(documents(root)["hv_tap_1"])["bound of hv_tap_1_rail_current"]
    assert marks == [f"at most 0.1 pA, {'missed' if this == corner else 'met'}" for this in (TYP, SLOW)]


# picture

def test_datasheets_and_pictures_are_written(root):
    out = main(root)
    for cell in WIDTHS:
        assert (out / f"{cell}.md").read_text().startswith("<!-- generated by voles.datasheet")
        picture = (out / f"{cell}.png").read_bytes()
        assert picture.startswith(b"\x89PNG\r\n\x1a\n") and len(picture) > 100


def test_picture_of_the_wrong_cell(root, tmp_path):
    with pytest.raises(DatasheetError, match="not hv_inv_1"):
        datasheet.picture(root / "gds" / "hv_tap_1.gds", tmp_path / "hv_inv_1.png", "hv_inv_1")
