from pathlib import Path

import pytest
import yaml

from voles import stacks, switch

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "stacks"
CELLS = yaml.safe_load((ROOT / "cells" / "library.yaml").read_text())["cells"]

AOI21_N = [["A2", "A1"]]


def load(name):
    return switch.read_cdl((CASES / f"{name}.cdl").read_text(), name)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_committed_order(cell):
    netlist = switch.read_cdl((ROOT / "cdl" / f"{cell}.cdl").read_text(), cell)
    assert stacks.faults(netlist, CELLS[cell].get("stack")) == []


def test_chains():
    trees = stacks.networks(load("nested"))
    assert list(trees) == ["Y"]
    assert stacks.chains(trees["Y"]["n"]) == [["A", "((B&C)|D)"], ["B", "C"]]
    assert stacks.chains(trees["Y"]["p"]) == [["D", "(B|C)"]]
    assert stacks.label(trees["Y"]["p"]) == "(((B|C)&D)|A)"


@pytest.mark.parametrize("name, recorded, passes", [
    ("nand2_a_top", {"n": [["A", "B"]]}, True),
    ("nand2_b_top", {"n": [["A", "B"]]}, False),
    ("nand2_a_top", {"n": [["B", "A"]]}, False),
    ("nand2_b_top", {"n": [["B", "A"]]}, True),
    ("aoi21_b1_top", {"n": AOI21_N, "p": [["B1", "(A1|A2)"]]}, True),
    ("aoi21_pair_top", {"n": AOI21_N, "p": [["B1", "(A1|A2)"]]}, False),
    ("aoi21_b1_top", {"n": AOI21_N, "p": [["(A1|A2)", "B1"]]}, False),
    ("aoi21_pair_top", {"n": AOI21_N, "p": [["(A1|A2)", "B1"]]}, True),
])
def test_both_orders(name, recorded, passes):
    found = stacks.faults(load(name), recorded)
    if passes:
        assert found == []
    else:
        assert len(found) == 1 and "from the output, recorded" in found[0]


@pytest.mark.parametrize("recorded", [None, {}, {"n": [], "p": []}, {"p": [["A", "B"]]}])
def test_missing_order(recorded):
    found = stacks.faults(load("nand2_a_top"), recorded)
    assert "nand2_a_top: n chain [A, B] at Y has no recorded order" in found


def test_recorded_chain_lacking():
    assert stacks.faults(load("nand2_a_top"), {"n": [["A", "B"]], "p": [["A", "B"]]}) == [
        "nand2_a_top: recorded p chain [A, B] is not in the netlist"]


def test_inner_stage():
    netlist = load("and2")
    assert list(stacks.networks(netlist)) == ["Y", "Y_n"]
    assert stacks.faults(netlist, {"n": [["B", "A"]]}) == []
    assert stacks.faults(netlist, {"n": [["A", "B"]]}) == [
        "and2: n chain at Y_n is [B, A] from the output, recorded [A, B]"]


@pytest.mark.parametrize("name", ["dangling", "bridge"])
def test_garbled(name):
    with pytest.raises(ValueError, match=name):
        stacks.networks(load(name))


def test_repeated_order():
    assert stacks.faults(load("nand2_a_top"), {"n": [["A", "B"], ["B", "A"]], "p": []}) == [
        "nand2_a_top: recorded n chain [B, A] repeats [A, B] in another order"]


STRAYS = "MN2 n5 A n6 VSS sg13_hv_nmos w=1u l=450n\nMP2 n7 B n8 VDD sg13_hv_pmos w=1u l=400n\n.ENDS"


@pytest.mark.parametrize("name, change, message", [
    ("dangling", None, "dangling: MN1 does not join Y to VSS"),
    ("bridge", None, "bridge: MN0, MN1, MN2, MN3, MN4 between Y and VSS are not series-parallel"),
    ("nand2_a_top", ("MN1 n1 B VSS", "MN1 n1 B n2"), "nand2_a_top: MN0, MN1 do not join Y to VSS"),
    ("nand2_a_top", ("MN1 n1 B VSS", "MN1 n1 B A"), "nand2_a_top: MN1 joins Y to A"),
    ("nand2_a_top", (".ENDS", STRAYS), "nand2_a_top: no path from a driven net to its rail runs through MN2, MP2"),
])
def test_garbled_names_its_devices(name, change, message):
    text = (CASES / f"{name}.cdl").read_text()
    if change:
        assert change[0] in text
        text = text.replace(*change, 1)
    with pytest.raises(ValueError) as caught:
        stacks.networks(switch.read_cdl(text, name))
    assert str(caught.value) == message
