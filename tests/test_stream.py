import importlib.util
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "build/block"
TECH_LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

spec = importlib.util.spec_from_file_location("block_stream", ROOT / "block/stream.py")
stream = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stream)


def lefs():
    return [TECH_LEF, ROOT / "lef/voles_hv_site.lef"] + sorted((ROOT / "lef").glob("hv_*.lef"))


def cells():
    found = sorted((ROOT / "build/gds").glob("hv_*.gds"))
    assert found, "build/gds holds no cell: run make gds"
    return found


def routed():
    path = BLOCK / "final.def"
    assert path.is_file(), f"{path} is missing: run make block"
    return path


def test_streamed_block_has_every_port_labelled(tmp_path):
    out = tmp_path / "block.gds"
    layout = stream.stream(routed(), lefs(), cells(), out, "interlock")
    top = layout.top_cells()[0]
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 25:
            labels |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    netlist = (BLOCK / "final.v").read_text()
    ports = set()
    for width, name in re.findall(r"^\s*(?:input|output)\s+(?:\[(\d+):0\]\s+)?(\w+)", netlist, re.M):
        ports |= {f"{name}[{bit}]" for bit in range(int(width) + 1)} if width else {name}
    assert len(ports) == 26
    assert ports | {"VDD", "VSS"} <= labels


def test_every_placed_cell_has_its_drawing(tmp_path):
    layout = stream.stream(routed(), lefs(), cells(), tmp_path / "block.gds", "interlock")
    for name in stream.macros(routed()):
        drawn = db.Layout()
        drawn.read(str(ROOT / f"build/gds/{name}.gds"))
        assert layout.cell(layout.cell_by_name(name)).bbox() == drawn.top_cell().bbox()


def test_macro_without_gds_fails(tmp_path):
    given = [path for path in cells() if path.stem != "hv_tap_1"]
    with pytest.raises(stream.StreamError, match="no GDS for hv_tap_1"):
        stream.stream(routed(), lefs(), given, tmp_path / "block.gds", "interlock")


def test_missing_def_fails(tmp_path):
    assert stream.main([str(tmp_path / "none.def"), "--lef", *map(str, lefs()), "--gds", *map(str, cells()),
                        "-o", str(tmp_path / "block.gds")]) == 2


def test_def_without_components_fails(tmp_path):
    text = routed().read_text()
    cut = re.sub(r"^COMPONENTS.*?^END COMPONENTS\n", "", text, flags=re.M | re.S)
    path = tmp_path / "bare.def"
    path.write_text(cut)
    with pytest.raises(stream.StreamError, match="no COMPONENTS"):
        stream.macros(path)


def test_wrong_top_fails(tmp_path):
    with pytest.raises(stream.StreamError, match="not nokit_top"):
        stream.stream(routed(), lefs(), cells(), tmp_path / "block.gds", "nokit_top")


def test_missing_layer_map_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(stream.StreamError, match="layer map"):
        stream.kit_map()
