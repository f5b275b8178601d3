import ast
import re
from pathlib import Path

import pytest

from voles import agreement, switch
from voles.template import ROOT

CASES = Path(__file__).parent / "cases" / "switch"
FLOP_SEQUENCE = Path(__file__).parent / "cases" / "sequences" / "hv_dfrbp_1.txt"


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


def test_driven_fight_is_not_guessed():
    values = switch.evaluate(load("fight_held"), {"A": 1, "B": 0})
    assert (values["Y"], values["Z"], values["g"]) == ("X", "X", "0")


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


# sequences

def flop_steps(name="hv_dfrbp_1", path=ROOT / "cells" / "hv_dfrbp_1.cdl"):
    sequence = agreement.read_sequence(FLOP_SEQUENCE)
    netlist = switch.read_cdl(path.read_text(), name)
    return sequence, switch.evaluate_sequence(netlist, [step.vector for step in sequence.steps])


def test_flop_sequence():
    sequence, results = flop_steps()
    first = sequence.judged[0]
    assert first > 0 and sequence.steps[first].vector["RESET_B"] == "0"

    wrong = []
    for number, (step, values) in enumerate(zip(sequence.steps, results)):
        if number < first:
            continue
        levels = (values["Q"], values["Q_N"])
        if levels not in (("0", "1"), ("1", "0")) or values["Q"] != step.expected:
            wrong.append(f"step {number} ({step.name}): Q, Q_N are {levels}, expected Q {step.expected}")
    assert not wrong, "\n".join(wrong)


def test_flop_sequence_covers_every_case():
    sequence = agreement.read_sequence(FLOP_SEQUENCE)
    steps = sequence.steps
    first = sequence.judged[0]
    pairs = list(zip(steps[first:], steps[first + 1:]))
    assert all(sum(before.vector[pin] != after.vector[pin] for pin in sequence.inputs) <= 1
               for before, after in zip(steps, steps[1:]))

    def changed(before, after, pin):
        return before.vector[pin] != after.vector[pin]

    reset = {step.vector["CLK"] for step in steps[first:] if step.vector["RESET_B"] == "0"}
    toggled = [after for before, after in pairs if changed(before, after, "CLK") and after.vector["RESET_B"] == "0"
               and before.vector["RESET_B"] == "0"]
    released = {after.vector["CLK"] for before, after in pairs if changed(before, after, "RESET_B")
                and after.vector["RESET_B"] == "1"}
    captures = {(before.expected, after.expected) for before, after in pairs
                if (before.vector["CLK"], after.vector["CLK"]) == ("0", "1") and after.vector["RESET_B"] == "1"}
    ignored = {after.vector["CLK"] for before, after in pairs if changed(before, after, "D")
               and after.vector["RESET_B"] == "1" and before.expected == after.expected}
    repeated = [after for before, after in pairs if before.vector == after.vector]

    assert reset == {"0", "1"} and released == {"0", "1"} and ignored == {"0", "1"}
    assert len({step.vector["CLK"] for step in toggled}) == 2
    assert captures == {("0", "0"), ("0", "1"), ("1", "0"), ("1", "1")}
    assert {step.vector["CLK"] for step in repeated} == {"0", "1"}


def test_keeper_fight_gives_x():
    sequence, results = flop_steps("keeper_fight", CASES / "keeper_fight.cdl")
    fought = [number for number, values in enumerate(results) if number >= sequence.judged[0] and values["Q"] == "X"]
    assert fought


@pytest.mark.parametrize("q, qb", [("1", "0"), ("0", "1")])
def test_ring_keeps_its_stored_state(q, qb):
    results = switch.evaluate_sequence(load("cross"), [{}, {}, {}], start={"Q": q, "QB": qb})
    assert [(values["Q"], values["QB"]) for values in results] == [(q, qb)] * 3


def test_ring_with_unknown_state_stays_unknown():
    results = switch.evaluate_sequence(load("cross"), [{}, {}], start={"Q": "X", "QB": "X"})
    assert [(values["Q"], values["QB"]) for values in results] == [("X", "X")] * 2


def test_inconsistent_stored_loop_falls_back_to_its_only_state():
    results = switch.evaluate_sequence(load("tie", "hv_tie_1"), [{}], start={"g": 1, "h": 0})
    assert (results[0]["g"], results[0]["h"], results[0]["L_HI"], results[0]["L_LO"]) == ("0", "1", "1", "0")


def diodes(count):
    lines = [f".SUBCKT diodes {' '.join(f'g{index}' for index in range(count))} VDD VSS"]
    lines += [f"MN{index} g{index} g{index} VSS VSS sg13_hv_nmos w=1u l=450n" for index in range(count)]
    return switch.read_cdl("\n".join([*lines, ".ENDS"]), "diodes")


@pytest.mark.parametrize("count, level", [(switch.MOST_HELD, "0"), (switch.MOST_HELD + 1, "X")])
def test_unknown_loops_past_the_limit_stay_x(count, level):
    [values] = switch.evaluate_sequence(diodes(count), [{}])
    assert {values[f"g{index}"] for index in range(count)} == {level}


@pytest.mark.parametrize("count, level", [(switch.MOST_HELD, "0"), (switch.MOST_HELD + 1, "X")])
def test_held_nets_past_the_limit_stay_x(count, level):
    values = switch.evaluate(diodes(count), {})
    assert {values[f"g{index}"] for index in range(count)} == {level}


@pytest.mark.parametrize("start, message", [
    ({"nowhere": "1"}, "cross has no net nowhere"),
    ({"Q": "2"}, "'2' is not 0, 1, X or Z"),
])
def test_garbled_start_fails(start, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        switch.evaluate_sequence(load("cross"), [{}], start=start)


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
