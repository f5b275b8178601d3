import pytest

import klayout.db as db

from voles import breaks, library
from voles.template import ROOT


def recorded(name):
    """The macro's recorded breaks, or None for a cell with no macro yet or one that is not a row."""
    path = ROOT / "macros" / f"{name}.rb"
    return breaks.recorded(path.read_text()) if path.is_file() else None


ROWS = sorted(name for name in library.read() if recorded(name) is not None)


def test_every_cell_with_devices_is_a_row():
    assert set(ROWS) == {name for name in library.read() if name != "hv_tap_1"}


@pytest.mark.parametrize("name", ROWS)
def test_built_breaks_match_the_macro(name):
    wanted = recorded(name)
    assert breaks.counted(ROOT / "build" / "gds" / f"{name}.gds", name) == wanted


def test_a_split_strip_is_counted(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    activ, poly = layout.layer(1, 0), layout.layer(5, 0)
    for left in (0, 1500):
        cell.shapes(activ).insert(db.Box(left, 270, left + 1130, 770))
        cell.shapes(poly).insert(db.Box(left + 340, 90, left + 790, 4400))
    cell.shapes(activ).insert(db.Box(0, 3160, 2630, 4220))
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    assert breaks.counted(path, "probe") == {"n": 1, "p": 0}


def test_recorded():
    assert breaks.recorded('Voles.row("x", 3) do |cell|\n  cell.breaks n: [2], p: []\nend\n') == {"n": 1, "p": 0}
    assert breaks.recorded('Voles.cell("x", 1) do |cell|\nend\n') is None
    with pytest.raises(ValueError):
        breaks.recorded('Voles.row("x", 3) do |cell|\nend\n')


def test_missing_gds_fails():
    with pytest.raises(FileNotFoundError):
        breaks.counted(ROOT / "build" / "gds" / "no_such_cell.gds", "no_such_cell")
