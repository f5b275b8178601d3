"""The switch-level evaluator, the expression and the Icarus model agree on every cell."""

import pytest

from voles import agreement, expression, library, switch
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
