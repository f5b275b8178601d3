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
WIDTHS = {"hv_inv_1": 2.88, "hv_tie_1": 2.4, "hv_tap_1": 0.48}
HEIGHT = 4.62
VALUES = "run/spec/values.csv"
REPORT = "run/report.json"
INV_TYP = f"run/spec/ds_hv_inv_1/{TYP}/run.log"
INV_SLOW = f"run/spec/ds_hv_inv_1/{SLOW}/run.log"
TAP_SLOW = f"run/spec/tap_hv_tap_1/{SLOW}/run.log"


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


def test_flip_flop_is_left_out_with_a_line(root, capsys):
    with (root / "library.yaml").open("a") as library:
        library.write("  hv_dfrbp_1:\n    netlist: cells/hv_dfrbp_1.cdl\n    macro: macros/hv_dfrbp_1.rb\n"
                      "    flop: {clock: CLK, data: D, clear: RESET_B, q: Q, q_n: Q_N}\n")
    assert "hv_dfrbp_1" not in documents(root)
    assert capsys.readouterr().out.count("hv_dfrbp_1: no datasheet") == 1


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
    "stale liberty": (edit("lib/slow.lib", "capacitance : 0.00296", "capacitance : 0.003"), ["lib/slow.lib", "differs"]),
    "lef not read by the run": (lambda root: change_report(root, lambda report: report["inputs"].pop("lef/hv_tap_1.lef")),
                                ["lef/hv_tap_1.lef", "not among the inputs"]),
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
