import re

import pytest

from voles import characterize, library, spice
from voles.liberty_view import LibertyError, faults, write
from voles.template import ROOT

SIZE = (len(characterize.SLEWS), len(characterize.LOADS))
LIBS = {corner.name: ROOT / "lib" / characterize.file_name(corner) for corner in spice.corners()}
TYPICAL = LIBS["typ_3p30V_25C"]


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_every_pin_has_its_tables_and_power(corner):
    assert faults(LIBS[corner].read_text(), SIZE) == []


# strict, so that the mark has to go when the flip-flop's Liberty lands
NOT_CHARACTERISED = pytest.mark.xfail(strict=True, reason="the flip-flop's characterisation is not built yet")
CELLS = [pytest.param(name, marks=NOT_CHARACTERISED) if name == "hv_dfrbp_1" else name for name in sorted(library.read())]


def cells_of(corner):
    return set(re.findall(r"^\s*cell \((\w+)\)", LIBS[corner].read_text(), re.M))


@pytest.mark.parametrize("corner", sorted(LIBS))
@pytest.mark.parametrize("cell", CELLS)
def test_every_cell_is_in_the_liberty(corner, cell):
    assert cell in cells_of(corner)


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_every_liberty_cell_is_in_the_library(corner):
    assert cells_of(corner) <= set(library.read())


def without(text, start, end="\n      }\n"):
    """text with the first group that begins with start cut out."""
    begin = text.index(start)
    return text[:begin] + text[text.index(end, begin) + len(end):]


def test_missing_internal_power_fails():
    text = without(TYPICAL.read_text(), "      internal_power () {\n        related_pin : \"B\";")
    assert faults(text, SIZE) == ["hv_nand2_1/Y: 0 internal_power groups from B"]


def test_missing_timing_group_fails():
    text = without(TYPICAL.read_text(), "      timing () {\n        related_pin : \"A2\";")
    assert faults(text, SIZE) == ["hv_aoi21_1/Y: 0 timing groups from A2"]


def test_missing_table_fails():
    text = TYPICAL.read_text()
    start = text.index("fall_transition (delay_7x7)", text.index("cell (hv_inv_1)"))
    text = text[:start] + text[text.index("\n        }\n", start) + len("\n        }\n"):]
    assert faults(text, SIZE) == ["hv_inv_1/Y from A: 0 fall_transition tables"]


def test_missing_leakage_state_fails():
    text = without(TYPICAL.read_text(), "    leakage_power () {\n      value", "\n    }\n")
    assert faults(text, SIZE) == ["hv_aoi21_1: leakage in 7 of 8 input states"]


def test_missing_capacitance_fails():
    text = TYPICAL.read_text()
    start = text.index("rise_capacitance", text.index("cell (hv_inv_1)"))
    text = text[:start] + text[text.index("\n", start) + 1:]
    assert faults(text, SIZE) == ["hv_inv_1/A: no rise_capacitance"]


def test_table_of_the_wrong_size_fails():
    assert faults(TYPICAL.read_text(), (7, 6))


def test_garbled_or_empty_liberty_fails():
    assert faults(TYPICAL.read_text()[:-200], SIZE)[0].startswith("not Liberty")
    assert faults("library (empty) { }", SIZE) == ["no cell"]


def test_missing_held_input_power_fails():
    text = TYPICAL.read_text()
    start = text.index("      internal_power () {\n        when : \"!B\";", text.index("cell (hv_nand2_1)"))
    text = text[:start] + text[text.index("\n      }\n", start) + len("\n      }\n"):]
    assert faults(text, SIZE) == ["hv_nand2_1/A: 0 internal_power groups when !B"]


def test_no_cell_group_for_a_flop():
    flop = library.Hand("hv_dfrbp_1", ROOT / "cells" / "hv_dfrbp_1.cdl", ROOT / "macros" / "hv_dfrbp_1.rb", "CORE", {},
                        library.Flop("CLK", "D", "RESET_B", "Q", "Q_N"))
    with pytest.raises(LibertyError, match="hv_dfrbp_1: the flip-flop's characterisation is not built yet"):
        write(spice.corner("typ_3p30V_25C"), {"hv_dfrbp_1": flop}, {}, {}, {"hv_dfrbp_1": 77.0}, characterize.SLEWS,
              characterize.LOADS, {})
