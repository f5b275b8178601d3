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
