import re
from collections import defaultdict
from pathlib import Path

import pytest

from voles import library, template

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build/block"
TAP = "hv_tap_1"


def routed_def():
    path = BLOCK / "final.def"
    assert path.is_file(), f"{path} is missing: run make block"
    return path.read_text()


def units(text):
    return int(re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)[1])


def sizes():
    found = {}
    for path in (ROOT / "lef").glob("hv_*.lef"):
        match = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", path.read_text())
        found[path.stem] = float(match[1])
    return found


def placements(text):
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)[1]
    scale = units(text)
    return [(name, cell, int(x) / scale, int(y) / scale)
            for name, cell, x, y in re.findall(r"^\s*-\s+(\S+)\s+(\S+).*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \)",
                                               section, re.M | re.S)]


def rows(text):
    scale = units(text)
    found = []
    for x, y, count, step in re.findall(r"^ROW \S+ \S+ (\d+) (\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0", text, re.M):
        found.append((int(x) / scale, int(y) / scale, int(count) * int(step) / scale))
    return found


def by_row(text):
    placed = defaultdict(list)
    width = sizes()
    for name, cell, x, y in placements(text):
        placed[round(y, 3)].append((x, x + width[cell], cell))
    return {y: sorted(cells) for y, cells in placed.items()}


def test_every_row_filled_and_ended_by_taps():
    text = routed_def()
    placed = by_row(text)
    assert len(rows(text)) >= 4
    for left, y, length in rows(text):
        cells = placed[round(y, 3)]
        assert cells[0][2] == TAP and cells[-1][2] == TAP
        assert cells[0][0] == pytest.approx(left) and cells[-1][1] == pytest.approx(left + length)
        for (_, right, _), (start, _, _) in zip(cells, cells[1:]):
            assert start == pytest.approx(right), f"a gap in the row at y = {y} after x = {right}"


def test_every_row_has_a_tap_between_its_ends():
    text = routed_def()
    placed = by_row(text)
    for left, y, length in rows(text):
        assert length > 36
        # fill is hv_tap_1 too, so tapcell's own taps are told apart by their instance names
        inner = [name for name, cell, x, row_y in placements(text)
                 if cell == TAP and round(row_y, 3) == round(y, 3) and name.startswith("TAP_")]
        assert inner, f"the row at y = {y} has no tap of tapcell's between its ends"


def test_straps_on_metal2_tracks():
    text = routed_def()
    scale = units(text)
    pitch = template.get("tracks", "metal2", "pitch")
    offset = template.get("tracks", "metal2", "offset")
    straps = re.findall(r"(?:ROUTED|NEW) Metal2 (\d+) \+ SHAPE STRIPE \( (\d+) \d+ \) \( (\d+) \d+ \)", text)
    assert len(straps) >= 4
    for width, x1, x2 in straps:
        assert x1 == x2
        assert int(width) / scale <= 0.25
        assert (int(x1) / scale - offset) / pitch == pytest.approx(round((int(x1) / scale - offset) / pitch), abs=1e-6)

    # one strap every 20.16 um, so that a flip-flop of 34 sites (16.32 um) fits between two
    centres = sorted({int(x1) / scale for _, x1, _ in straps})
    assert [right - left for left, right in zip(centres, centres[1:])] == pytest.approx([20.16] * (len(centres) - 1))


def test_synthesis_uses_every_row_cell():
    netlist = (BLOCK / "final.v").read_text()
    used = set(re.findall(r"^\s*(hv_\w+)\s+\S+\s*\(", netlist, re.M))
    assert set(library.read()) - {TAP} <= used


def flops(netlist):
    """{instance: {pin: net}} of every hv_dfrbp_1 in a Verilog netlist."""
    found = {}
    for name, body in re.findall(r"^\s*hv_dfrbp_1\s+(\S+)\s*\((.*?)\);", netlist, re.M | re.S):
        found[name.lstrip("\\")] = dict(re.findall(r"\.(\w+)\(([^()]*)\)", body))
    return found


def test_twenty_flops_on_clk_and_reset_n():
    found = flops((BLOCK / "final.v").read_text())
    assert len(found) == 20
    assert all(pins.get("CLK") == "CLK" and pins.get("RESET_B") == "RESET_N" for pins in found.values())
    assert sorted(pins.get("Q", "") for pins in found.values() if pins.get("Q", "").startswith("STATUS")) == [f"STATUS[{bit}]" for bit in range(4)]


def test_taps_alone_meet_the_latchup_rules(tmp_path):
    """The fill is hv_tap_1 until a filler exists. With every fill instance replaced by a copy of the tap
    that has no Activ and no contact, tapcell's taps and end caps alone must still hold LU.a and LU.b."""
    import importlib.util
    import os

    import klayout.db as db

    def load(name):
        spec = importlib.util.spec_from_file_location(f"block_{name}", ROOT / f"block/{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module

    stream, latchup = load("stream"), load("latchup")
    stand_in = "hv_fill_stand_in"

    layout = db.Layout()
    layout.read(str(ROOT / f"build/gds/{TAP}.gds"))
    cell = layout.top_cell()
    cell.name = stand_in
    for number, datatype in (template.get("layers", "Activ"), template.get("layers", "Cont")):
        cell.shapes(layout.layer(number, datatype)).clear()
    gds = tmp_path / f"{stand_in}.gds"
    layout.write(str(gds))

    lef = tmp_path / f"{stand_in}.lef"
    lef.write_text((ROOT / f"lef/{TAP}.lef").read_text().replace(TAP, stand_in))
    text = re.sub(rf"^(\s*-\s+FILLER_\S+\s+){TAP}\b", rf"\g<1>{stand_in}", routed_def(), flags=re.M)
    assert stand_in in text
    def_path = tmp_path / "taps_alone.def"
    def_path.write_text(text)

    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    lefs = [tech, ROOT / "lef/voles_hv_site.lef", *sorted((ROOT / "lef").glob("hv_*.lef")), lef]
    cells = [*sorted((ROOT / "build/gds").glob("hv_*.gds")), gds]
    stream.stream(def_path, lefs, cells, tmp_path / "taps_alone.gds", "interlock")

    results = latchup.measure(tmp_path / "taps_alone.gds")
    worst = max(result["worst"] for result in results.values() if result)
    filled = latchup.measure(BLOCK / "final.gds")
    assert worst > max(result["worst"] for result in filled.values() if result)
    assert worst < 20.0
