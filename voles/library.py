"""The cell list, cells/library.yaml, and what each step needs from it."""

import dataclasses
import re
from pathlib import Path

import yaml

from voles import effort, euler, expression, network
from voles.template import ROOT

PATH = ROOT / "cells" / "library.yaml"


class LibraryError(ValueError):
    pass


@dataclasses.dataclass
class Generated:
    name: str
    function: object
    inputs: list
    output: str
    drive: float
    load_ff: float
    stack: dict


@dataclasses.dataclass
class Flop:
    clock: str
    data: str
    clear: str
    q: str
    q_n: str


@dataclasses.dataclass
class Hand:
    name: str
    netlist: Path
    macro: Path
    kind: str
    outputs: dict
    flop: Flop | None = None


def flop_of(name, entry):
    """The pins of a hand cell's `flop:` mapping, or None where the entry has none."""
    if "flop" not in entry:
        return None
    pins = entry["flop"]
    fields = [field.name for field in dataclasses.fields(Flop)]
    if not isinstance(pins, dict) or set(pins) != set(fields):
        raise LibraryError(f"{name}: flop must map exactly {', '.join(fields)} to pins")
    wrong = [key for key in fields if not isinstance(pins[key], str) or not re.fullmatch(r"[A-Za-z_]\w*", pins[key])]
    if wrong:
        raise LibraryError(f"{name}: flop {', '.join(wrong)} is not a pin name")
    if len(set(pins.values())) != len(fields):
        raise LibraryError(f"{name}: flop pins {', '.join(pins[key] for key in fields)} are not distinct")
    return Flop(**{key: pins[key] for key in fields})


def read(path=PATH):
    data = yaml.safe_load(Path(path).read_text())
    cells = {}
    for name, entry in (data.get("cells") or {}).items():
        try:
            function = expression.load(entry["expression"], entry["inputs"])
        except expression.ExpressionError as error:
            raise LibraryError(f"{name}: {error}") from error
        except KeyError as error:
            raise LibraryError(f"{name} has no {error.args[0]}") from error
        cells[name] = Generated(name, function, list(entry["inputs"]), entry.get("output", "Y"), float(entry.get("drive", 1)),
                                float(entry.get("load_ff", 10)), entry.get("stack") or {})
    for name, entry in (data.get("hand") or {}).items():
        cells[name] = Hand(name, ROOT / entry["netlist"], ROOT / entry["macro"], entry.get("class", "CORE"), entry.get("outputs") or {},
                           flop_of(name, entry))
    return cells


def ordered_network(cell):
    """(network with its recorded stack order, trail). A chain with no recorded order stops the build."""
    built = network.synthesise(cell.function, cell.inputs, cell.output, cell.drive)
    wanted = network.orders_of(built)
    if any(wanted.values()) and not any(cell.stack.get(side) for side in ("n", "p")):
        raise LibraryError(f"{cell.name} has no recorded stack order; run python -m voles.cli order {cell.name}")
    orders = {side: cell.stack.get(side, []) for side in ("n", "p")}
    orders, trail = euler.choose(built, orders if any(wanted.values()) else None)
    return network.with_orders(built, orders), trail


def sized(cell):
    built, trail = ordered_network(cell)
    return built, trail, effort.size(built)


def record_stack(name, orders, path=PATH):
    """Write a cell's stack orders into cells/library.yaml, after its load_ff line, keeping the rest of the file."""
    text = Path(path).read_text()
    block = re.search(rf"^  {re.escape(name)}:\n((?:    .*\n|\n)*?)(?=^  \S|^\S|\Z)", text, re.M)
    if not block:
        raise LibraryError(f"{name} is not in {path}")
    body = re.sub(r"^    stack:.*\n", "", block[1], flags=re.M)
    flow = yaml.safe_dump({"stack": orders}, default_flow_style=True, width=200).strip()[1:-1]
    body = re.sub(r"(^    load_ff:.*\n)", lambda match: match[1] + f"    {flow}\n", body, count=1, flags=re.M)
    Path(path).write_text(text[:block.start(1)] + body + text[block.end(1):])
