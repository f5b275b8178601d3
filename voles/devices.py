"""Every device of a netlist is a thick-oxide MOSFET of the kit at its minimum length."""

import re
from pathlib import Path

from voles import template

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def microns(text):
    """A length in um, from a value in um units (450.00n, 0.45u) or in metres (4.5e-07)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([unpm]?)", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a length")
    value = float(match[1])
    if not match[2] and "e" in match[1]:
        return value * 1e6
    return value * SCALE[match[2]]


def lines(text):
    """(line number, text) of each statement, continuations joined to the line they continue. A comment
    or blank line between a statement and its continuation is passed over, as SPICE reads it."""
    joined, statement = [], None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and statement is not None:
            statement[1] += " " + line[1:]
            continue
        joined.append([number, line])
        if line.strip() and not line.lstrip().startswith("*"):
            statement = joined[-1]
    return joined


def faults(text, source):
    """One message per device that is not sg13_hv_nmos at n_length or sg13_hv_pmos at p_length."""
    wanted = {template.get("devices", "nmos"): template.get("devices", "n_length"),
              template.get("devices", "pmos"): template.get("devices", "p_length")}
    found, subcircuits = [], 0
    for number, line in lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            subcircuits += 1
        if head[0] not in "mx":
            continue
        where = f"{source}:{number}"
        names = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(names) < 5:
            found.append(f"{where}: {words[0]} has too few nodes to be a MOSFET")
            continue
        model = names[-1]
        if model not in wanted:
            found.append(f"{where}: {words[0]} is {model}, not {' or '.join(wanted)}")
            continue
        if "l" not in values:
            found.append(f"{where}: {words[0]} has no length")
            continue
        try:
            length = microns(values["l"])
        except ValueError as error:
            found.append(f"{where}: {words[0]}: {error}")
            continue
        if abs(length - wanted[model]) > 1e-6:
            found.append(f"{where}: {words[0]} has l = {length:g} um, not {wanted[model]:g} um")
    if not subcircuits:
        found.append(f"{source}: no subcircuit")
    return found


def check(path):
    path = Path(path)
    if not path.is_file():
        return [f"{path}: no such netlist"]
    return faults(path.read_text(), path)
