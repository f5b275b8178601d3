import pytest

from voles import devices, library
from voles.template import ROOT

CELLS = library.read()
GOOD = """.SUBCKT probe A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=1.060u l=400.00n ng=1
.ENDS
"""


def schematic(cell):
    return cell.netlist if isinstance(cell, library.Hand) else ROOT / "cdl" / f"{cell.name}.cdl"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_schematic(name):
    assert devices.check(schematic(CELLS[name])) == []


@pytest.mark.parametrize("name", sorted(CELLS))
def test_extracted(name):
    assert devices.check(ROOT / "build" / "extracted" / f"{name}.spice") == []


def test_good():
    assert devices.faults(GOOD, "probe") == []


def test_extracted_units():
    text = ".subckt probe A Y VDD VSS\nX0 Y A VSS VSS sg13_hv_nmos ad=0.17p w=0.5u l=0.45u\nX1 Y A VDD VDD sg13_hv_pmos w=1.06u l=4e-07\n.ends\n"
    assert devices.faults(text, "probe") == []


def test_missing_or_empty():
    assert devices.check(ROOT / "build" / "extracted" / "no_such_cell.spice")
    assert devices.faults("", "empty") == ["empty: no subcircuit"]


@pytest.mark.parametrize("change, message", [
    (("sg13_hv_nmos", "sg13_lv_nmos"), "probe:2: MN0 is sg13_lv_nmos, not sg13_hv_nmos or sg13_hv_pmos"),
    (("l=450.00n", "l=500.00n"), "probe:2: MN0 has l = 0.5 um, not 0.45 um"),
    (("l=450.00n", "l=455.00n"), "probe:2: MN0 has l = 0.455 um, not 0.45 um"),
    ((" l=450.00n", ""), "probe:2: MN0 has no length"),
    (("l=450.00n", "l=long"), "probe:2: MN0: 'long' is not a length"),
    (("MN0 Y A VSS VSS", "MN0 Y"), "probe:2: MN0 has too few nodes to be a MOSFET"),
    (("sg13_hv_pmos", "nokit_pmos"), "probe:3: MP0 is nokit_pmos, not sg13_hv_nmos or sg13_hv_pmos"),
    (("l=400.00n", "l=395.00n"), "probe:3: MP0 has l = 0.395 um, not 0.4 um"),
    ((" l=400.00n", ""), "probe:3: MP0 has no length"),
    (("l=400.00n", "l=long"), "probe:3: MP0: 'long' is not a length"),
    (("MP0 Y A VDD VDD", "MP0 Y A VDD"), "probe:3: MP0 has too few nodes to be a MOSFET"),
    (("MN0 Y A VSS VSS", "MN0 Y A VSS"), "probe:2: MN0 has too few nodes to be a MOSFET"),
])
def test_fault_names_its_device_and_line(change, message):
    assert devices.faults(GOOD.replace(*change), "probe") == [message]


def test_continuation_line():
    text = GOOD.replace(" w=500.00n l=450.00n ng=1", "\n+ w=500.00n l=450.00n ng=1").replace("l=400.00n", "l=395.00n")
    assert devices.faults(text, "probe") == ["probe:4: MP0 has l = 0.395 um, not 0.4 um"]


def test_continuation_after_a_comment():
    text = GOOD.replace(" w=500.00n l=450.00n ng=1", "\n* drive 1\n\n+ w=500.00n l=450.00n ng=1")
    assert devices.faults(text, "probe") == []
    assert devices.faults(text.replace("l=450.00n", "l=500.00n"), "probe") == ["probe:2: MN0 has l = 0.5 um, not 0.45 um"]


def test_devices_without_a_subcircuit():
    assert devices.faults(GOOD.replace(".SUBCKT probe A Y VDD VSS\n", ""), "probe") == ["probe: no subcircuit"]


def test_check_names_the_file(tmp_path):
    path = tmp_path / "probe.cdl"
    path.write_text(GOOD.replace("sg13_hv_pmos", "nokit_pmos"))
    assert devices.check(path) == [f"{path}:3: MP0 is nokit_pmos, not sg13_hv_nmos or sg13_hv_pmos"]
    missing = tmp_path / "none.cdl"
    assert devices.check(missing) == [f"{missing}: no such netlist"]
