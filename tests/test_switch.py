import ast
import re
from pathlib import Path

import pytest

from voles import switch

CASES = Path(__file__).parent / "cases" / "switch"


def load(name, cell=None):
    return switch.read_cdl((CASES / f"{name}.cdl").read_text(), cell or name)


def test_read():
    netlist = load("aoi21", "hv_aoi21_1")
    assert netlist.ports == ["A1", "A2", "B1", "Y", "VDD", "VSS"]
    assert netlist.directions == {"A1": "I", "A2": "I", "B1": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    assert netlist.devices[-1] == switch.Device(
        "MP2", "p", "Y", "B1", "p1", "VDD", "sg13_hv_pmos", {"m": "1", "w": "2.120u", "l": "400.00n", "ng": "1"})


@pytest.mark.parametrize("name, cell, expression, inputs", [
    ("nand2", "hv_nand2_1", "!(A&B)", ["A", "B"]),
    ("aoi21", "hv_aoi21_1", "!((A1&A2)|B1)", ["A1", "A2", "B1"]),
])
def test_gates_agree(name, cell, expression, inputs):
    netlist = load(name, cell)
    assert switch.compare(netlist, expression, "Y", inputs) == []

    rows = switch.table(netlist)
    assert len(rows) == 2 ** len(inputs)
    assert all(outputs["Y"] in ("0", "1") for _, outputs in rows)
    assert all("X" not in switch.evaluate(netlist, row).values() for row, _ in rows)


def test_tie():
    netlist = load("tie", "hv_tie_1")
    assert switch.table(netlist) == [({}, {"L_HI": "1", "L_LO": "0"})]
    assert switch.evaluate(netlist, {})["g"] == "0"
    assert switch.evaluate_sequence(netlist, [{}, {}])[-1]["L_HI"] == "1"


def test_nondual_pull_up():
    netlist = load("nondual")
    assert [outputs["Y"] for _, outputs in switch.table(netlist)] == ["1", "Z", "Z", "0"]
    assert switch.compare(netlist, "!(A&B)", "Y", ["A", "B"]) == [
        "nondual at A=0 B=1: Y is Z, expected 1",
        "nondual at A=1 B=0: Y is Z, expected 1",
    ]


def test_floating_output():
    assert [outputs["Y"] for _, outputs in switch.table(load("floating"))] == ["Z", "Z"]


def test_fight():
    netlist = load("fight")
    assert switch.evaluate(netlist, {"A": 1, "B": 0})["Y"] == "X"
    assert switch.evaluate(netlist, {"A": 1, "B": 1})["Y"] == "0"
    assert switch.compare(netlist, "!(A|B)", "Y", ["A", "B"]) == [
        "fight at A=0 B=1: Y is Z, expected 0",
        "fight at A=1 B=0: Y is X, expected 0",
    ]


def test_self_held_both_ways():
    values = switch.evaluate(load("cross"), {})
    assert (values["Q"], values["QB"]) == ("X", "X")


def test_sampled_node_keeps_value():
    vectors = [
        {"D": 1, "S": 0, "SB": 1},
        {"D": 1, "S": 1, "SB": 0},
        {"D": 0, "S": 0, "SB": 1},
        {"D": 0, "S": 1, "SB": 0},
        {"D": 1, "S": 0, "SB": 1},
    ]
    results = switch.evaluate_sequence(load("sample"), vectors)
    assert [(values["n"], values["m"], values["Y"]) for values in results] == [
        ("X", "X", "X"), ("1", "1", "0"), ("1", "1", "0"), ("0", "0", "1"), ("0", "0", "1")]


def test_latch_holds_through_feedback():
    netlist = load("hold")
    assert switch.evaluate(netlist, {"D": 0, "E": 0, "EB": 1})["Q"] == "X"

    vectors = [
        {"D": 1, "E": 0, "EB": 1},
        {"D": 1, "E": 1, "EB": 0},
        {"D": 0, "E": 0, "EB": 1},
        {"D": 0, "E": 1, "EB": 0},
        {"D": 1, "E": 0, "EB": 1},
    ]
    results = switch.evaluate_sequence(netlist, vectors)
    assert [values["Q"] for values in results] == ["X", "0", "0", "1", "1"]


@pytest.mark.parametrize("name, cell, message", [
    ("resistor", "resistor", "line 6: 'R0 n1 Y 1k'"),
    ("model", "model", "model nokit is neither"),
    ("unclosed", "unclosed", "has no .ENDS"),
    ("nand2", "hv_nor2_1", "no .SUBCKT hv_nor2_1"),
    ("short", "short", "line 4: 'MN0 Y A VSS VSS'"),
])
def test_read_errors(name, cell, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        load(name, cell)


def test_no_generator_imports():
    tree = ast.parse(Path(switch.__file__).read_text())
    modules = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            modules.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = ".".join(filter(None, ["voles" if node.level else "", node.module]))
            modules.add(base)
            modules.update(f"{base}.{alias.name}" for alias in node.names)
    forbidden = ("voles.network", "voles.effort", "voles.layout", "voles.euler")
    assert not [module for module in modules if module.startswith(forbidden)]
