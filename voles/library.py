"""The cell list, cells/library.yaml, and what each step needs from it."""

import dataclasses
import math
import re
from pathlib import Path

import yaml

from voles import effort, euler, expression, network, template
from voles.template import ROOT, shown

PATH = ROOT / "cells" / "library.yaml"

MAX_INPUTS = 6
SECTIONS = ("cells", "hand")
GENERATED_KEYS = ("expression", "inputs", "output", "drive", "load_ff", "stack")
HAND_KEYS = ("netlist", "macro", "class", "outputs", "flop")
SUBCLASSES = ("FEEDTHRU", "TIEHIGH", "TIELOW", "SPACER", "ANTENNACELL", "WELLTAP")
SUPPLIES = ("VDD", "VSS")

# the trail search names the inner nets of a series chain n1, n2, ... and p1, p2, ...
INNER_NET = re.compile(r"[np]\d+", re.I)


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


# checks of one entry, each giving the lines of its faults

def name_fault(name):
    """Why name cannot be a port of a generated cell, or None."""
    if not isinstance(name, str) or not expression.VERILOG_NAME.fullmatch(name):
        return f"{shown(name)} is not a Verilog identifier"
    if name in expression.VERILOG_KEYWORDS or name.upper() in expression.WORDS:
        return f"{name} is a Verilog keyword or an operator word"
    if name.upper() in SUPPLIES:
        return f"{name} is the name of a supply"
    if INNER_NET.fullmatch(name):
        return f"{name} is the name of an inner net"
    return None


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def unknown_keys(entry, allowed, kind):
    return [f"{key}: unknown key; {kind} takes {', '.join(allowed)}" for key in entry if key not in allowed]


def generated_faults(entry):
    found = unknown_keys(entry, GENERATED_KEYS, "a generated cell")
    inputs = entry.get("inputs")
    if "inputs" not in entry:
        found.append("inputs: missing")
    elif not isinstance(inputs, list) or not inputs:
        found.append(f"inputs: {shown(inputs)} is not a list of input names")
    elif len(inputs) > MAX_INPUTS:
        found.append(f"inputs: {len(inputs)} inputs, more than the {MAX_INPUTS} that the trail search takes")
    else:
        found += [f"inputs: {fault}" for fault in filter(None, map(name_fault, inputs))]
        named = [name for name in inputs if isinstance(name, str)]
        for index, name in enumerate(named):
            same = [other for other in named[:index] if other.upper() == name.upper()]
            if same and same[0] == name:
                found.append(f"inputs: {name} is given twice")
            elif same:
                found.append(f"inputs: {name} differs from {same[0]} only in case, which SPICE does not tell apart")
    output = entry.get("output", "Y")
    fault = name_fault(output)
    if fault:
        found.append(f"output: {fault}")
    elif isinstance(inputs, list) and output in inputs:
        found.append(f"output: {output} is also an input")
    elif isinstance(inputs, list) and output.upper() in [name.upper() for name in inputs if isinstance(name, str)]:
        found.append(f"output: {output} differs from an input only in case, which SPICE does not tell apart")
    for key in ("drive", "load_ff"):
        if key in entry and not positive(entry[key]):
            found.append(f"{key}: {shown(entry[key])} is not a positive number")
    if "expression" not in entry:
        found.append("expression: missing")
    elif not isinstance(entry["expression"], str):
        found.append(f"expression: {shown(entry['expression'])} is not a text")
    found += stack_faults(entry.get("stack"))
    return found


def stack_faults(stack):
    if stack is None:
        return []
    if not isinstance(stack, dict) or set(stack) - {"n", "p"}:
        return [f"stack: {shown(stack)} does not map n and p to lists of chains"]
    found = []
    for side, chains in stack.items():
        if not isinstance(chains, list) or not all(isinstance(chain, list) and chain and all(isinstance(label, str) for label in chain)
                                                   for chain in chains):
            found.append(f"stack: {side}: {shown(chains)} is not a list of chains of labels")
    return found


def hand_faults(entry):
    found = unknown_keys(entry, HAND_KEYS, "a hand cell")
    for key in ("netlist", "macro"):
        if key not in entry:
            found.append(f"{key}: missing")
        elif not isinstance(entry[key], str) or not entry[key].strip():
            found.append(f"{key}: {shown(entry[key])} is not a file name")
        elif not (ROOT / entry[key]).is_file():
            found.append(f"{key}: {entry[key]} does not exist")
    kind = entry.get("class", "CORE")
    words = kind.split() if isinstance(kind, str) else []
    if not (words[:1] == ["CORE"] and (len(words) == 1 or (len(words) == 2 and words[1] in SUBCLASSES))):
        found.append(f"class: {shown(kind)} is not CORE, or CORE and one of {', '.join(SUBCLASSES)}")
    outputs = entry.get("outputs") or {}
    if not isinstance(outputs, dict):
        found.append(f"outputs: {shown(outputs)} does not map pins to 0 or 1")
    else:
        found += [f"outputs: {pin}: {shown(value)} is not 0 or 1" for pin, value in outputs.items()
                  if isinstance(value, bool) or value not in (0, 1)]
        found += [f"outputs: {shown(pin)} is not a pin name" for pin in outputs
                  if not isinstance(pin, str) or not expression.VERILOG_NAME.fullmatch(pin)]
    return found


def read(path=PATH):
    """Every cell of the library. Every entry is checked first, and one LibraryError gives a line for every
    fault, each naming the cell and the key."""
    where = template.shown_path(path)
    try:
        data, twice = template.parse(Path(path).read_text())
    except OSError as error:
        raise LibraryError(f"{where}: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise LibraryError(f"{where}: {template.syntax(error)}") from None
    faults = []
    for keys, first, second in twice:
        if len(keys) == 1:
            faults.append(f"{where}: {keys[0]}: given twice, at lines {first} and {second}")
        elif keys[0] in SECTIONS:
            inner = ".".join(map(str, keys[2:]))
            faults.append(f"{keys[1]}: {inner + ': ' if inner else ''}given twice, at lines {first} and {second}")
    if not isinstance(data, dict):
        raise LibraryError("\n".join(faults + [f"{where}: holds {shown(data)}, not the sections cells and hand"]))
    faults += [f"{where}: {key}: unknown key; the library takes {' and '.join(SECTIONS)}" for key in data if key not in SECTIONS]
    sections = {}
    for section in SECTIONS:
        entries = data.get(section) or {}
        if not isinstance(entries, dict):
            faults.append(f"{where}: {section}: {shown(entries)} is not a mapping of cells")
            entries = {}
        sections[section] = entries
    if not any(sections.values()) and not faults:
        faults.append(f"{where}: holds no cells")

    seen = {}
    for section, entries in sections.items():
        for name in entries:
            folded = str(name).upper()
            if not isinstance(name, str) or not expression.VERILOG_NAME.fullmatch(name) or name in expression.VERILOG_KEYWORDS:
                faults.append(f"{shown(name)}: the cell name is not a Verilog identifier")
            elif folded in seen and seen[folded][0] == name:
                faults.append(f"{name}: given twice, in {seen[folded][1]} and in {section}")
            elif folded in seen:
                faults.append(f"{name}: differs from {seen[folded][0]} only in case, which SPICE does not tell apart")
            seen.setdefault(folded, (name, section))

    cells = {}
    for name, entry in sections["cells"].items():
        if not isinstance(entry, dict):
            faults.append(f"{name}: {shown(entry)} is not a mapping of keys")
            continue
        found = generated_faults(entry)
        if not found:
            try:
                function = expression.load(entry["expression"], entry["inputs"])
            except expression.ExpressionError as error:
                found.append(f"expression: {error}")
        faults += [f"{name}: {line}" for line in found]
        if not found:
            cells[name] = Generated(name, function, list(entry["inputs"]), entry.get("output", "Y"), float(entry.get("drive", 1)),
                                    float(entry.get("load_ff", 10)), entry.get("stack") or {})
    for name, entry in sections["hand"].items():
        if not isinstance(entry, dict):
            faults.append(f"{name}: {shown(entry)} is not a mapping of keys")
            continue
        found = [f"{name}: {line}" for line in hand_faults(entry)]
        try:
            flop = flop_of(name, entry)
        except LibraryError as error:
            found.append(str(error))
        faults += found
        if not found:
            cells[name] = Hand(name, ROOT / entry["netlist"], ROOT / entry["macro"], entry.get("class", "CORE"),
                               entry.get("outputs") or {}, flop)
    if faults:
        raise LibraryError("\n".join(faults))
    return cells


def synthesised(cell):
    built = network.synthesise(cell.function, cell.inputs, cell.output, cell.drive)
    ports = {name.upper() for name in cell.inputs + [cell.output]}
    inner = {net for column in euler.columns_of(built) for net in column.n + column.p} - set(cell.inputs) - {cell.output}
    clash = sorted(net for net in inner if net.upper() in ports)
    if clash:
        raise LibraryError(f"{cell.name}: inputs: inner net {', '.join(clash)} differs from a port only in case")
    return built


def chosen_order(cell):
    """(series orders, trail) that the trail search chooses for a cell, for `order` to record."""
    try:
        return euler.choose(synthesised(cell))
    except (network.NetworkError, euler.TrailError) as error:
        raise LibraryError(f"{cell.name}: {error}") from None


def ordered_network(cell):
    """(network with its recorded stack order, trail). A chain with no recorded order stops the build."""
    try:
        built = synthesised(cell)
        wanted = network.orders_of(built)
        if any(wanted.values()) and not any(cell.stack.get(side) for side in ("n", "p")):
            raise LibraryError(f"{cell.name} has no recorded stack order; run python -m voles.cli order {cell.name}")
        orders = {side: cell.stack.get(side, []) for side in ("n", "p")}
        orders, trail = euler.choose(built, orders if any(wanted.values()) else None)
        return network.with_orders(built, orders), trail
    except (network.NetworkError, euler.TrailError) as error:
        raise LibraryError(f"{cell.name}: {error}") from None


def sized(cell):
    built, trail = ordered_network(cell)
    try:
        return built, trail, effort.size(built)
    except effort.SizingError as error:
        raise LibraryError(f"{cell.name}: {error}") from None


def record_stack(name, orders, path=PATH):
    """Write a cell's stack orders into cells/library.yaml, after its load_ff line, keeping the rest of the file.
    The library is read strictly before, and the new text after, so that nothing is written unless the new text
    differs from the old in this stack alone."""
    cells = read(path)
    if not isinstance(cells.get(name), Generated):
        raise LibraryError(f"{name}: not a generated cell of {template.shown_path(path)}")
    text = Path(path).read_text()
    block = re.search(rf"^  {re.escape(name)}:[ \t]*\n((?:    .*\n|[ \t]*\n)*?)(?=^  \S|^\S|\Z)", text, re.M)
    if not block:
        raise LibraryError(f"{name}: stack: the entry is not in the form that order can write into")
    body = re.sub(r"^    stack:.*\n(?:      .*\n)*", "", block[1], flags=re.M)
    flow = yaml.safe_dump({"stack": orders}, default_flow_style=True, width=200).strip()[1:-1]
    anchor = re.search(r"^    load_ff:.*\n", body, re.M) or list(re.finditer(r"^    \S.*\n", body, re.M))[-1]
    body = body[:anchor.end()] + f"    {flow}\n" + body[anchor.end():]
    written = text[:block.start(1)] + body + text[block.end(1):]
    before, _ = template.parse(text)
    after, twice = template.parse(written)
    before["cells"][name]["stack"] = orders
    if after != before or twice:
        raise LibraryError(f"{name}: stack: writing the order would change more of {template.shown_path(path)} than the stack")
    Path(path).write_text(written)
