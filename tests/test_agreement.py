"""The switch-level evaluator, the expression and the Icarus model agree on every cell."""

import re

import pytest

from voles import agreement, expression, library, switch, verilog
from voles.template import ROOT

CELLS = library.read()
GENERATED = [name for name, cell in CELLS.items() if isinstance(cell, library.Generated)]
CONSTANT = [name for name, cell in CELLS.items() if isinstance(cell, library.Hand) and cell.outputs]


def setting(inputs, row):
    return " ".join(f"{name}={int(row[name])}" for name in inputs) or "no inputs"


def schematic(name):
    cell = CELLS[name]
    path = cell.netlist if isinstance(cell, library.Hand) else ROOT / "cdl" / f"{name}.cdl"
    return switch.read_cdl(path.read_text(), name)


def model(name, inputs, outputs, rows, folder):
    return agreement.simulate(ROOT / "verilog" / f"{name}.v", name, inputs, outputs, rows, folder)


def test_library_has_cells():
    assert GENERATED and CONSTANT


@pytest.mark.parametrize("name", GENERATED)
def test_switch_matches_expression(name):
    cell = CELLS[name]
    netlist = schematic(name)

    wrong = []
    for row in expression.rows(cell.inputs):
        wanted = str(int(expression.evaluate(cell.function, row)))
        found = switch.evaluate(netlist, row)[cell.output]
        if found != wanted:
            wrong.append(f"{name} at {setting(cell.inputs, row)}: expression {wanted}, switch {found}")
    assert not wrong, "\n".join(wrong)


@pytest.mark.parametrize("name", GENERATED)
def test_icarus_matches_expression(name, tmp_path):
    cell = CELLS[name]
    rows = expression.rows(cell.inputs)
    simulated = model(name, cell.inputs, [cell.output], rows, tmp_path)
    netlist = schematic(name)

    wrong = []
    for row, levels in zip(rows, simulated):
        wanted = str(int(expression.evaluate(cell.function, row)))
        if levels[cell.output] != wanted:
            found = switch.evaluate(netlist, row)[cell.output]
            wrong.append(f"{name} at {setting(cell.inputs, row)}: expression {wanted}, switch {found}, "
                         f"icarus {levels[cell.output]}")
    assert not wrong, "\n".join(wrong)


@pytest.mark.parametrize("name", CONSTANT)
def test_constant_outputs(name, tmp_path):
    outputs = CELLS[name].outputs
    wanted = {port: str(int(value)) for port, value in outputs.items()}
    found = switch.evaluate(schematic(name), {})
    [simulated] = model(name, [], list(outputs), [{}], tmp_path)

    wrong = [f"{name} {port}: library {level}, switch {found[port]}, icarus {simulated[port]}"
             for port, level in wanted.items() if found[port] != level or simulated[port] != level]
    assert not wrong, "\n".join(wrong)


# the flip-flop's sequence

FLOP = library.Flop(clock="CLK", data="D", clear="RESET_B", q="Q", q_n="Q_N")
SEQUENCE = ROOT / "tests" / "cases" / "sequences" / "hv_dfrbp_1.txt"


def test_flop_sequence_agrees(tmp_path):
    sequence = agreement.read_sequence(SEQUENCE)
    netlist = switch.read_cdl((ROOT / "cells" / "hv_dfrbp_1.cdl").read_text(), "hv_dfrbp_1")
    found = switch.evaluate_sequence(netlist, [step.vector for step in sequence.steps])
    source = tmp_path / "hv_dfrbp_1.v"
    source.write_text(verilog.flop("hv_dfrbp_1", FLOP.clock, FLOP.data, FLOP.clear, FLOP.q, FLOP.q_n))
    simulated = agreement.simulate_sequence(source, "hv_dfrbp_1", sequence, [FLOP.q, FLOP.q_n], tmp_path)
    assert len(found) == len(simulated) == len(sequence.steps)

    wrong = []
    first = sequence.judged[0]
    for number, (step, values, levels) in enumerate(zip(sequence.steps, found, simulated)):
        outputs = (values[FLOP.q], values[FLOP.q_n])
        wanted = (step.expected, "1" if step.expected == "0" else "0")
        if number >= first and not outputs == (levels[FLOP.q], levels[FLOP.q_n]) == wanted:
            wrong.append(f"step {number} ({step.name}): expected Q, Q_N {wanted}, switch {outputs}, "
                         f"icarus {(levels[FLOP.q], levels[FLOP.q_n])}")
    assert not wrong, "\n".join(wrong)


# RESET_B low as simulation starts, before any CLK edge: held by hv_tie_1, declared low, or from an
# hv_inv_1 whose input is declared high and later released

CLEARED, CAPTURED = ("0", "1"), ("1", "0")
RESET_FROM_START = {
    "tie": [({"CLK": "0", "D": "1", "RESET_B": "0"}, CLEARED), ({"CLK": "1", "D": "1", "RESET_B": "0"}, CLEARED)],
    "declared": [({"CLK": "0", "D": "1", "RESET_B": "0"}, CLEARED), ({"CLK": "0", "D": "1", "RESET_B": "1"}, CLEARED),
                 ({"CLK": "1", "D": "1", "RESET_B": "1"}, CAPTURED)],
}
RESET_FROM_START["inverter"] = RESET_FROM_START["declared"]


@pytest.mark.parametrize("specify", [(), ("-gspecify",)], ids=["plain", "specify"])
@pytest.mark.parametrize("language", ["-g2005", "-g2012"])
@pytest.mark.parametrize("bench", sorted(RESET_FROM_START))
def test_flop_cleared_by_reset_low_from_start(tmp_path, bench, language, specify):
    flags = (language, *specify)
    vectors, wanted = zip(*RESET_FROM_START[bench])
    netlist = switch.read_cdl((ROOT / "cells" / "hv_dfrbp_1.cdl").read_text(), "hv_dfrbp_1")
    found = [(values[FLOP.q], values[FLOP.q_n]) for values in switch.evaluate_sequence(netlist, vectors)]

    source = ROOT / "tests" / "cases" / "verilog" / f"reset_low_from_start_{bench}.v"
    models = [ROOT / "verilog" / f"{name}.v" for name in ("hv_dfrbp_1", "hv_tie_1", "hv_inv_1")]
    printed = agreement.run_bench([source, *models], [FLOP.q, FLOP.q_n], len(vectors), tmp_path, "step", flags)
    simulated = [(levels[FLOP.q], levels[FLOP.q_n]) for levels in printed]

    assert found == list(wanted), f"switch {found}"
    assert simulated == list(wanted), f"icarus {simulated} with {' '.join(flags)}"


@pytest.mark.parametrize("old, new, message", [
    ("CLK D RESET_B  Q  step", "CLK D RESET_B  Q", "is not INPUT... OUTPUT step"),
    ("CLK D RESET_B  Q  step", "CLK D D  Q  step", "is not INPUT... OUTPUT step"),
    ("1   1 0        0  reset with CLK high\n", "1   1 0        0\n", "a step name"),
    ("1   1 0        0  reset with CLK high\n", "1   2 0        0  reset with CLK high\n", "not all 0 or 1"),
    ("1   1 0        0  reset with CLK high\n", "1   1 0        x  reset with CLK high\n", "'x' is not 0, 1 or -"),
    ("1   1 0        0  reset held with CLK high\n", "1   1 0        -  reset held with CLK high\n",
     "only steps before the first judged one"),
])
def test_garbled_sequence_fails(tmp_path, old, new, message):
    text = SEQUENCE.read_text()
    assert old in text
    path = tmp_path / "sequence.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(agreement.SequenceError, match=re.escape(message)):
        agreement.read_sequence(path)


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    ("CLK D RESET_B Q step\n", "no steps"),
    ("CLK D RESET_B Q step\n0 1 1 - power-up\n", "no step is judged"),
])
def test_empty_sequence_fails(tmp_path, text, message):
    path = tmp_path / "sequence.txt"
    path.write_text(text)
    with pytest.raises(agreement.SequenceError, match=message):
        agreement.read_sequence(path)


def test_missing_sequence_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        agreement.read_sequence(tmp_path / "hv_dfrbp_1.txt")


@pytest.mark.parametrize("printed", ["row 0 1 0\nrow 1 0 1\n", "step 0 1 0\n", "step 0 1 0\nstep 2 0 1\n",
                                     "step 0 1 0\nstep 1 0 q\n", "step 0 1 0\nstep 1 0\n"])
def test_garbled_step_lines_fail(printed):
    with pytest.raises(agreement.SimulationError):
        agreement.parse(printed, ["Q", "Q_N"], 2, "step")


def test_bench_with_a_missing_source_fails(tmp_path):
    source = ROOT / "tests" / "cases" / "verilog" / "reset_low_from_start_tie.v"
    with pytest.raises(agreement.SimulationError, match="iverilog .* exited with"):
        agreement.run_bench([source, ROOT / "verilog" / "hv_dfrbp_1.v"], [FLOP.q, FLOP.q_n], 2, tmp_path, "step")


def test_bench_that_prints_too_few_steps_fails(tmp_path):
    source = ROOT / "tests" / "cases" / "verilog" / "reset_low_from_start_tie.v"
    models = [ROOT / "verilog" / f"{name}.v" for name in ("hv_dfrbp_1", "hv_tie_1")]
    with pytest.raises(agreement.SimulationError, match="expected 3 printed steps but found 2"):
        agreement.run_bench([source, *models], [FLOP.q, FLOP.q_n], 3, tmp_path, "step")
