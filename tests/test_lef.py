import re

import pytest

import klayout.db as db

from voles import lef, library, switch
from voles.devices import microns
from voles.template import ROOT

CELLS = library.read()


def pins(name):
    text = (ROOT / "lef" / f"{name}.lef").read_text()
    found = {}
    for pin, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1", text, re.M | re.S):
        found[pin] = {key: float(value) for key, value in re.findall(r"(ANTENNAGATEAREA|ANTENNADIFFAREA) (\S+)", body)}
    return found


def schematic(name):
    cell = CELLS[name]
    path = cell.netlist if isinstance(cell, library.Hand) else ROOT / "cdl" / f"{name}.cdl"
    return switch.read_cdl(path.read_text(), name)


def test_inverter_by_hand():
    found = pins("hv_inv_1")
    assert found["A"]["ANTENNAGATEAREA"] == pytest.approx(0.50 * 0.45 + 1.06 * 0.40, abs=1e-4)
    # drains from the gate edge to the end of the diffusion: 0.34 um of NMOS, 0.365 um of the shorter PMOS gate
    assert found["Y"]["ANTENNADIFFAREA"] == pytest.approx(0.34 * 0.50 + 0.365 * 1.06, abs=1e-4)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_gate_area_is_the_schematic(name):
    netlist, found = schematic(name), pins(name)
    for pin in netlist.pins("I"):
        area = sum(microns(device.params["w"]) * microns(device.params["l"]) for device in netlist.devices if device.gate == pin)
        assert found[pin]["ANTENNAGATEAREA"] == pytest.approx(area, abs=1e-4), pin
    for pin in netlist.pins("O"):
        assert found[pin].get("ANTENNADIFFAREA", 0) > 0, pin


def test_unlabelled_pin_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / "hv_inv_1.gds"))
    cell = layout.cell("hv_inv_1")
    cell.shapes(layout.layer(8, 25)).clear()
    path = tmp_path / "hv_inv_1.gds"
    layout.write(str(path))
    with pytest.raises(ValueError, match="no labelled Metal1"):
        lef.cell_lef(path, ROOT / "cdl" / "hv_inv_1.cdl", "hv_inv_1")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(Exception):
        lef.cell_lef(tmp_path / "none.gds", ROOT / "cdl" / "hv_inv_1.cdl", "hv_inv_1")


def test_schematic_without_pininfo_fails():
    with pytest.raises(ValueError, match="PININFO"):
        lef.directions(".SUBCKT hv_inv_1 A Y VDD VSS\n.ENDS\n", "hv_inv_1")
