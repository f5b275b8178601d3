"""Per-cell datasheets, doc/datasheets/CELL.md and CELL.png, from one signoff run of the library."""

import argparse
import csv
import dataclasses
import datetime
import hashlib
import json
import math
import re
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

import klayout.lay

from voles import comparison, lef, liberty_view, library, spice
from voles.liberty_view import plain
from voles.template import ROOT

CONFIG = ROOT / "signoff" / "voles.toml"
SCALE = 100          # pixels per um, the same for every cell
MARGIN = 0.2         # um of background around the drawn shapes

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


@dataclasses.dataclass(frozen=True)
class Figure:
    label: str
    unit: str
    definition: str


FIGURES = {
    "delay_ps": Figure("delay", "ps",
                       "The delay (delay_ps) is the greatest over every arc and both output edges, from 50% of VDD "
                       "at the input to 50% at the output, with a 100 ps input ramp (10% to 90% of VDD) and 10 fF "
                       "on the output."),
    "energy_fj": Figure("energy per output toggle", "fJ",
                        "The energy per output toggle (energy_fj) is the energy that the cell's own supply delivers "
                        "over one input cycle less the load's C·VDD², halved, and the greatest over every arc."),
    "toggle_mhz": Figure("highest toggle rate", "MHz",
                         "The highest toggle rate (toggle_mhz) is the highest input frequency at which the output "
                         "still passes 10% and 90% of VDD, the least over every arc, found by bisection to within "
                         "0.54%."),
    "rail_current_pa": Figure("rail current", "pA",
                              "The rail current (rail_current_pa) is the DC current that the tap alone draws from "
                              "VDD at the full supply."),
    "rail_cap_ff": Figure("rail capacitance", "fF",
                          "The rail capacitance (rail_cap_ff) is the charge that a 1 ns ramp of the supply from "
                          "0 V to VDD draws, divided by VDD."),
}

# the flip-flop's bench prints the same figures, taken on CLK and Q
FLOP_FIGURES = {
    "delay_ps": Figure("CLK to Q delay", "ps",
                       "The CLK to Q delay (delay_ps) is the greater of Q rising and Q falling, from 50% of VDD at "
                       "CLK to 50% at Q, with a 100 ps CLK ramp (10% to 90% of VDD), D settled 1 ns before each "
                       "CLK rise and 10 fF on both outputs."),
    "energy_fj": Figure("energy per CLK cycle", "fJ",
                        "The energy per CLK cycle (energy_fj) is the energy that the cell's own supply delivers over "
                        "two CLK cycles, in which Q and Q_N each rise and fall once, less the C·VDD² of both loads, "
                        "halved. Q toggles once in each cycle, so it is also the internal energy per toggle of Q."),
    "toggle_mhz": Figure("highest clock rate", "MHz",
                         "The highest clock rate (toggle_mhz) is the highest CLK frequency at which Q, with D driven "
                         "from Q_N and 10 fF on both outputs, still changes at every CLK rise and reaches 10% and "
                         "90% of VDD at each edge, found by bisection to within 0.41%."),
}

# bench name prefixes, each with the figures its decks print
BENCHES = {
    "ds": ("delay_ps", "energy_fj", "toggle_mhz"),
    "tap": ("rail_current_pa", "rail_cap_ff"),
}

EDGES = {"rise": "rising", "fall": "falling"}

LEAKAGE = "The leakage is the Liberty's cell_leakage_power, the mean over every input state."
FLOP_LEAKAGE = ("The leakage is the Liberty's cell_leakage_power, the mean over every state of {clock}, {data}, "
                "{clear} and the stored bit.")
BOUNDING_BOX = "which takes in the NWell and ThickGateOx drawn beyond the outline"


class DatasheetError(liberty_view.LibertyError):
    pass


class Liberty(liberty_view.Library):
    error = DatasheetError


class Timing(comparison.Library):
    """A Liberty file read with its units, for the flip-flop's tables."""
    error = DatasheetError


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float
    high: float
    unit: str
    corners: tuple
    stretch: bool

    @property
    def subject(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    def bound(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")

    def met(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


@dataclasses.dataclass
class Config:
    path: Path
    corners: dict        # name: {process, vdd, temp, lib}
    benches: set
    hand_benches: dict   # cell: bench named by its [[cell]] entry
    rows: list
    layout: str
    lef: str


@dataclasses.dataclass
class Run:
    folder: Path
    version: str
    name: str
    verdict: str
    written: str
    digest: str
    inputs: dict
    statuses: dict


@dataclasses.dataclass
class Pin:
    name: str
    direction: str
    capacitance: dict    # corner: fF, empty for a pin with none


@dataclasses.dataclass
class Line:
    label: str
    by_corner: dict      # corner: text


@dataclasses.dataclass
class FlopTiming:
    arcs: list           # (arc, output edge, {corner: (delay, transition)}), in seconds
    checks: list         # (check, pin and edge, {corner: seconds})
    widths: list         # (pulse, {corner: seconds})


@dataclasses.dataclass
class Sheet:
    cell: str
    function: str
    pins: list
    width: float
    height: float
    area_row: object     # (Row, value) or None
    benches: list
    lines: list
    definitions: list
    gds: str             # relative to the project's root
    timing: FlopTiming | None = None


def number(text, where):
    text = str(text).strip()
    if not NUMBER.fullmatch(text):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def scalar(value, where):
    """A numeric attribute. The parser reads 0.39ns as 0.39 with a unit, which plain() would drop, so the
    attribute's whole text is judged."""
    return number(str(value).strip().strip('"'), where)


def shown(value):
    return f"{value + 0.0:.6g}"


def relative(path, root):
    path = Path(path)
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# configuration

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def gathered(path, root):
    """A configuration with its included files added up, as signoff reads it."""
    data = read_toml(path)
    include = data.pop("include", [])
    for name in [include] if isinstance(include, str) else include:
        other = gathered(Path(root) / name, root)
        for key, value in other.items():
            if isinstance(value, list):
                data[key] = value + data.get(key, [])
            else:
                data.setdefault(key, value)
    return data


def configuration(path, root):
    data = gathered(path, root)
    where = str(path)

    corners = {}
    for entry in data.get("corner", []):
        if "name" not in entry:
            raise DatasheetError(f"{where}: a [[corner]] has no name")
        corners.setdefault(entry["name"], {}).update(entry)
    for name, corner in corners.items():
        if len(corner.get("lib", [])) != 1:
            raise DatasheetError(f"{where}: corner {name} names no single Liberty file")
    if not corners:
        raise DatasheetError(f"{where}: no [[corner]]")

    rows = []
    for entry in data.get("spec", []):
        name = entry.get("name", "?")
        figure = entry.get("figure", "")
        if "." not in figure:
            raise DatasheetError(f"{where}: spec row {name} has no figure BENCH.NAME or CELL.NAME")
        low, high = entry.get("min"), entry.get("max")
        if low is None and high is None:
            raise DatasheetError(f"{where}: spec row {name} has neither min nor max")
        for corner in entry.get("corners", []):
            if corner not in corners:
                raise DatasheetError(f"{where}: spec row {name} names corner {corner}, which is not a [[corner]]")
        rows.append(Row(name, figure, low, high, entry.get("unit", ""), tuple(entry.get("corners") or corners),
                        bool(entry.get("stretch", False))))

    patterns = data.get("library", {})
    lef = [pattern for pattern in patterns.get("lef", []) if "{cell}" in pattern]
    if "{cell}" not in patterns.get("layout", "") or len(lef) != 1:
        raise DatasheetError(f"{where}: [library] names no layout and LEF pattern with {{cell}}")

    return Config(Path(path), corners, {entry["name"] for entry in data.get("bench", [])},
                  {entry["name"]: entry["bench"] for entry in data.get("cell", []) if "bench" in entry},
                  rows, patterns["layout"], lef[0])


def benches_of(config, cell):
    """The bench that the cell's [[cell]] entry names, or else those named PREFIX_CELL."""
    if cell in config.hand_benches:
        found = [config.hand_benches[cell]]
    else:
        found = [f"{prefix}_{cell}" for prefix in BENCHES if f"{prefix}_{cell}" in config.benches]
    for bench in found:
        if bench not in config.benches or bench.split("_", 1)[0] not in BENCHES:
            raise DatasheetError(f"{config.path}: bench {bench} of {cell} is not a [[bench]] named "
                                 f"{' or '.join(f'{prefix}_CELL' for prefix in BENCHES)}")
    return found


def bench_figures(bench):
    return BENCHES[bench.split("_", 1)[0]]


# the run

def read_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such signoff run folder; run make signoff")
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no report.json in the run folder")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    for key in ("version", "name", "verdict", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    inputs = report["inputs"]
    if not isinstance(inputs, dict) or not all(re.fullmatch(r"[0-9a-f]{64}", str(value)) for value in inputs.values()):
        raise DatasheetError(f"{path}: inputs is not a map of file to sha256")
    try:
        items = report["checks"]["spec"]["items"]
        statuses = {item["name"]: item["status"] for item in items}
    except (KeyError, TypeError):
        raise DatasheetError(f"{path}: no checks.spec.items with a name and status each") from None

    written = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    listing = "".join(f"{name} {inputs[name]}\n" for name in sorted(inputs))
    return Run(folder, str(report["version"]), str(report["name"]), str(report["verdict"]),
               written.strftime("%Y-%m-%d %H:%M:%S UTC"), hashlib.sha256(listing.encode()).hexdigest()[:12],
               inputs, statuses)


def read_values(folder):
    """{(row, where): (value, unit, netlist)} of spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no values.csv in the run folder")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number_of_line, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {number_of_line}"
        if len(fields) != len(VALUES_HEADER) or not all(field.strip() for field in fields):
            raise DatasheetError(f"{where}: {','.join(fields)!r} is not five fields row,where,value,unit,netlist")
        row, place, text, unit, netlist = (field.strip() for field in fields)
        key = (row, place)
        if key in values:
            raise DatasheetError(f"{where}: a second value of row {row} at {place}")
        values[key] = (number(text, f"{where}, row {row} at {place}"), unit, netlist)
    return values


def read_log(path, names, cell, corner):
    """The figures `names` of one bench log, each printed exactly once as `name = number`."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no bench log of {cell} at {corner}")
    printed = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match and match[1] in names:
            printed.setdefault(match[1], []).append(match[2])
    figures = {}
    for name in names:
        texts = printed.get(name, [])
        if not texts:
            raise DatasheetError(f"{path}: {cell} at {corner}: no line {name} = NUMBER")
        if len(texts) > 1:
            raise DatasheetError(f"{path}: {cell} at {corner}: {name} is printed {len(texts)} times")
        figures[name] = number(texts[0], f"{path}: {cell} at {corner}, {name}")
    return figures


def check_input(run, root, path):
    name = relative(path, root)
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: no such file")
    if name not in run.inputs:
        raise DatasheetError(f"{name}: not among the inputs of run {run.name} in {run.folder}; run make signoff")
    if sha256(path) != run.inputs[name]:
        raise DatasheetError(f"{name}: differs from the file that run {run.name} in {run.folder} read; "
                             "run make signoff")


# views

def read_liberty(path):
    """{cell: (functions {pin: text}, pins {pin: (direction, fF or None)}, leakage in pW)} of a Liberty file."""
    read = Liberty(path)
    femtofarads = read.load_unit() / 1e-15
    picowatts = read.unit("leakage_power_unit", "W") / 1e-12

    cells = {}
    for cell in read.group.get_groups("cell"):
        name = plain(cell.args[0])
        where = f"{path}: {name}"
        if "cell_leakage_power" not in cell:
            raise DatasheetError(f"{where}: no cell_leakage_power")
        leakage = scalar(cell["cell_leakage_power"], f"{where}, cell_leakage_power") * picowatts
        functions, pins = {}, {}
        for pin in cell.get_groups("pin"):
            pin_name = plain(pin.args[0])
            direction = plain(pin.get("direction", ""))
            if direction not in ("input", "output", "inout"):
                raise DatasheetError(f"{where}, pin {pin_name}: direction {direction!r}")
            capacitance = None
            if "capacitance" in pin:
                capacitance = scalar(pin["capacitance"], f"{where}, pin {pin_name} capacitance") * femtofarads
            elif direction == "input":
                raise DatasheetError(f"{where}, pin {pin_name}: an input with no capacitance")
            if "function" in pin:
                functions[pin_name] = plain(pin["function"])
            pins[pin_name] = (direction, capacitance)
        cells[name] = (functions, pins, leakage)
    return cells


def read_lef(path, cell):
    """(width, height, class, [(pin, direction, use)]) of one MACRO."""
    path = Path(path)
    match = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", path.read_text(),
                      re.M | re.S)
    if not match:
        raise DatasheetError(f"{path}: no MACRO {cell}")
    body = match[1]
    try:
        width, height = lef.size(path, cell)
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    kind = re.search(r"^\s*CLASS\s+([^;]+);", body, re.M)
    pins = []
    for name, pin in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        direction = re.search(r"DIRECTION\s+(\w+)", pin)
        use = re.search(r"USE\s+(\w+)", pin)
        pins.append((name, direction[1].lower() if direction else "", use[1].lower() if use else "signal"))
    return width, height, kind[1].strip() if kind else "", pins


# one cell

def pin_table(cell, lef_pins, liberties):
    pins = []
    known = {name for name, _, _ in lef_pins}
    for corner, cells in liberties.items():
        for name in cells[cell][1]:
            if name not in known:
                raise DatasheetError(f"{cell} at {corner}: Liberty pin {name} is not a LEF pin")
    for name, direction, use in lef_pins:
        label = use if use in ("power", "ground") else direction
        capacitance = {}
        for corner, cells in liberties.items():
            found = cells[cell][1].get(name)
            if found and found[1] is not None:
                capacitance[corner] = found[1]
        pins.append(Pin(name, label, capacitance))
    return pins


def function_text(cell, liberties, kind):
    seen = {corner: cells[cell][0] for corner, cells in liberties.items()}
    first = next(iter(seen.values()))
    if any(functions != first for functions in seen.values()):
        raise DatasheetError(f"{cell}: the Liberty functions differ between corners ({seen})")
    if not first:
        return f"{cell} has no logic function. Its LEF class is {kind}."
    equations = [f"{pin} = {text}" for pin, text in first.items()]
    plural = "s" if len(equations) > 1 else ""
    return f"{cell} is a 3.3 V thick-oxide cell with the function{plural} {' and '.join(equations)}."


def figure_lines(config, run, values, cell, bench, corners, figures=FIGURES):
    """Lines of the performance table for one bench, and the spec rows it bears."""
    logs = {corner: read_log(run.folder / "spec" / bench / corner / "run.log", bench_figures(bench), cell, corner)
            for corner in corners}
    lines, verdicts = [], {}
    for figure in bench_figures(bench):
        rows = [row for row in config.rows if row.subject == bench and row.quantity == figure]
        cells = {}
        for corner in corners:
            value = logs[corner][figure]
            for row in rows:
                if corner not in row.corners:
                    continue
                found = values.get((row.name, corner))
                if found is None:
                    raise DatasheetError(f"{run.folder / 'spec' / 'values.csv'}: no value of row {row.name} "
                                         f"({cell}) at {corner}")
                checked, unit, netlist = found
                where = f"{run.folder / 'spec' / 'values.csv'}: row {row.name} ({cell}) at {corner}"
                if row.unit and unit != row.unit:
                    raise DatasheetError(f"{where}: unit {unit}, where the row is in {row.unit}")
                if netlist != "layout":
                    raise DatasheetError(f"{where}: simulated on the {netlist} netlist, not the extracted layout")
                if not math.isclose(checked, value, rel_tol=1e-5, abs_tol=1e-9):
                    raise DatasheetError(f"{where}: {shown(checked)}, where its bench log printed {figure} = "
                                         f"{shown(value)}")
                verdicts.setdefault(row, []).append(row.met(checked))
                value = checked
            cells[corner] = shown(value)
        unit = figures[figure].unit
        lines.append(Line(f"{figures[figure].label} ({unit})", cells))
        for row in rows:
            marks = {corner: f"{row.bound()}, {'met' if row.met(values[(row.name, corner)][0]) else 'missed'}"
                     for corner in corners if corner in row.corners}
            lines.append(Line(f"bound of {row.name}" + (" (stretch)" if row.stretch else ""), marks))

    # signoff's own judgement must agree with the bound, or the table would contradict the report
    for row, met in verdicts.items():
        status = run.statuses.get(row.name)
        if status in ("pass", "fail") and (status == "pass") != all(met):
            raise DatasheetError(f"{run.folder / 'report.json'}: row {row.name} ({cell}) has status {status}, "
                                 f"but its values in values.csv {'meet' if all(met) else 'miss'} {row.bound()}")
    return lines


def flop_text(cell, flop):
    return (f"{cell} is a 3.3 V thick-oxide D flip-flop with the outputs {flop.q} and {flop.q_n} = !{flop.q}. It "
            f"takes {flop.data} at the rising edge of {flop.clock}, and while {flop.clear} is low it holds {flop.q} "
            "at 0.")


def check_flop_group(read, cell, flop):
    """The Liberty's ff group and output functions must be the flip-flop of the cell list."""
    found = comparison.flop(read, cell)
    functions = {flop.q: found["state"], flop.q_n: found["inverse"]}
    expected = {"clocked_on": flop.clock, "next_state": flop.data, "clear": f"!{flop.clear}", "preset": None}
    wrong = [f"{key} {found[key]!r}" for key, value in expected.items()
             if (found[key] or "").replace(" ", "") != (value or "")]
    wrong += [f"{pin} function {plain(comparison.pin(read, cell, pin, 'output').get('function', ''))!r}"
              for pin, state in functions.items()
              if plain(comparison.pin(read, cell, pin, "output").get("function", "")) != state]
    if wrong:
        raise DatasheetError(f"{read.path}: {cell}: {', '.join(wrong)} in place of a D flip-flop on {flop.clock} "
                             f"with {flop.data}, cleared by {flop.clear} low, {flop.q} = {found['state']} and "
                             f"{flop.q_n} = {found['inverse']}")


def flop_corner(path, cell, flop):
    """(arcs, checks, widths) of one corner's Liberty, each figure in seconds, at the datasheet point."""
    try:
        read = Timing(path)
        read.cell(cell)
        read.check_thresholds()
        check_flop_group(read, cell, flop)

        arcs = []
        for output in (flop.q, flop.q_n):
            group, where = comparison.timing_group(read, cell, comparison.pin(read, cell, output, "output"),
                                                   flop.clock, "rising_edge")
            for edge in ("rise", "fall"):
                arcs.append((f"{flop.clock} rising to {output}", edge,
                             [comparison.interpolate(read, group, name, where) * read.time
                              for name in (f"cell_{edge}", f"{edge}_transition")]))
        for output, kind, edge in ((flop.q, "clear", "fall"), (flop.q_n, "preset", "rise")):
            group, where = comparison.timing_group(read, cell, comparison.pin(read, cell, output, "output"),
                                                   flop.clear, kind)
            arcs.append((f"{flop.clear} falling to {output} ({kind})", edge,
                         [comparison.interpolate(read, group, name, where) * read.time
                          for name in (f"cell_{edge}", f"{edge}_transition")]))

        checks = []
        for pin, kind, edges in ((flop.data, "setup_rising", ("rise", "fall")),
                                 (flop.data, "hold_rising", ("rise", "fall")),
                                 (flop.clear, "recovery_rising", ("rise",)),
                                 (flop.clear, "removal_rising", ("rise",))):
            group, where = comparison.timing_group(read, cell, comparison.pin(read, cell, pin, "input"),
                                                   flop.clock, kind)
            for edge in edges:
                value = comparison.interpolate(read, group, f"{edge}_constraint", where, comparison.CONSTRAINT)
                checks.append((kind.split("_")[0], f"{pin} {EDGES[edge]}", value * read.time))

        widths = []
        for pin, level in ((flop.clock, "high"), (flop.clock, "low"), (flop.clear, "low")):
            where = f"{path}: {cell}, pin {pin}, min_pulse_width_{level}"
            group = comparison.pin(read, cell, pin, "input")
            if f"min_pulse_width_{level}" not in group:
                raise DatasheetError(f"{where}: missing")
            value = scalar(group[f"min_pulse_width_{level}"], where)
            if value <= 0:
                raise DatasheetError(f"{where}: {value:g} is not a positive width")
            widths.append((f"{pin} {level}", value * read.time))
    except comparison.ComparisonError as error:
        raise DatasheetError(str(error)) from None
    return arcs, checks, widths


def flop_timing(config, root, cell, flop):
    """The flip-flop's arcs, checks and pulse widths at every corner, which each corner gives in the same order."""
    read = {corner: flop_corner(root / entry["lib"][0], cell, flop) for corner, entry in config.corners.items()}
    arcs, checks, widths = next(iter(read.values()))
    return FlopTiming(
        [(label, edge, {corner: found[0][number][2] for corner, found in read.items()})
         for number, (label, edge, _) in enumerate(arcs)],
        [(check, pin, {corner: found[1][number][2] for corner, found in read.items()})
         for number, (check, pin, _) in enumerate(checks)],
        [(label, {corner: found[2][number][1] for corner, found in read.items()})
         for number, (label, _) in enumerate(widths)])


def area_row(config, run, values, cell):
    rows = [row for row in config.rows if row.figure == f"{cell}.area_um2"]
    if not rows:
        return None
    row = rows[0]
    found = [value for (name, _), value in values.items() if name == row.name]
    if len(found) != 1:
        raise DatasheetError(f"{run.folder / 'spec' / 'values.csv'}: {len(found)} values of row {row.name} "
                             f"({cell}), not one")
    return row, found[0][0]


def sheet(config, run, values, liberties, root, cell, kind, flop=None):
    corners = list(config.corners)
    for corner, cells in liberties.items():
        if cell not in cells:
            raise DatasheetError(f"{root / config.corners[corner]['lib'][0]}: no cell {cell} at {corner}")

    lef_path = root / config.lef.format(cell=cell)
    gds = root / config.layout.format(cell=cell)
    for path in (lef_path, gds):
        check_input(run, root, path)
    width, height, lef_class, lef_pins = read_lef(lef_path, cell)

    figures = FLOP_FIGURES if flop else FIGURES
    benches = benches_of(config, cell)
    lines, definitions = [], []
    for bench in benches:
        lines += figure_lines(config, run, values, cell, bench, corners, figures)
        definitions += [figures[figure].definition for figure in bench_figures(bench)]
    lines.append(Line("leakage (pW)", {corner: shown(cells[cell][2]) for corner, cells in liberties.items()}))
    definitions.append(FLOP_LEAKAGE.format(clock=flop.clock, data=flop.data, clear=flop.clear) if flop else LEAKAGE)

    if flop:
        return Sheet(cell, flop_text(cell, flop), pin_table(cell, lef_pins, liberties), width, height,
                     area_row(config, run, values, cell), benches, lines, definitions, relative(gds, root),
                     flop_timing(config, root, cell, flop))
    return Sheet(cell, function_text(cell, liberties, lef_class or kind), pin_table(cell, lef_pins, liberties),
                 width, height, area_row(config, run, values, cell), benches, lines, definitions, relative(gds, root))


def collect(run_folder, config_path=CONFIG, library_path=library.PATH, root=ROOT):
    root = Path(root)
    config = configuration(config_path, root)
    run = read_run(run_folder)
    values = read_values(run.folder)
    liberties = {}
    for corner, entry in config.corners.items():
        path = root / entry["lib"][0]
        check_input(run, root, path)
        liberties[corner] = read_liberty(path)

    try:
        cells = library.read(library_path)
    except (OSError, library.LibraryError) as error:
        raise DatasheetError(f"{library_path}: {error}") from None
    sheets = []
    for name, cell in cells.items():
        kind = getattr(cell, "kind", "CORE")
        sheets.append(sheet(config, run, values, liberties, root, name, kind, getattr(cell, "flop", None)))
    return config, run, sheets


# text

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def corner_words(config):
    words = []
    for name, corner in config.corners.items():
        if {"process", "vdd", "temp"} <= corner.keys():
            words.append(f"{name} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)")
        else:
            words.append(name)
    return " and ".join(words)


def document(config, run, sheet):
    corners = list(config.corners)
    named = (f"run {run.name} of signoff {run.version} (verdict {run.verdict}, written {run.written}, "
             f"inputs {run.digest})")
    lines = [
        f"<!-- generated by voles.datasheet from {named}; run make signoff, then make docs, to regenerate it -->",
        "",
        f"# {sheet.cell}",
        "",
        sheet.function,
        "",
        f"![layout of {sheet.cell}]({sheet.cell}.png)",
        "",
        f"The picture is drawn by KLayout from {sheet.gds}, the layout that the run read, at {SCALE} pixels per "
        "micrometre with the kit's layer properties.",
        "",
        "## Pins",
        "",
    ]
    header = ["pin", "direction"] + [f"capacitance at {corner} (fF)" for corner in corners]
    lines += table(header, [[pin.name, pin.direction] + [shown(pin.capacitance[corner]) if corner in pin.capacitance
                                                         else "-" for corner in corners] for pin in sheet.pins])

    area = sheet.width * sheet.height
    lines += ["", "## Area", "",
              f"The LEF outline (SIZE) is {sheet.width:.3f} um wide and {sheet.height:.3f} um high, "
              f"an area of {shown(area)} um2."]
    if sheet.area_row:
        row, value = sheet.area_row
        lines[-1] += (f" Signoff's {'stretch ' if row.stretch else ''}row {row.name} reads a larger area, "
                      f"{shown(value)} um2 against {row.bound()}, from the GDS bounding box, {BOUNDING_BOX}.")
    else:
        lines[-1] += (f" Signoff's area rows, none of which bounds {sheet.cell}, read a larger area from the GDS "
                      f"bounding box, {BOUNDING_BOX}.")

    lines += ["", "## Characteristics", ""]
    if sheet.benches:
        text = (f"The figures come from bench {', '.join(sheet.benches)} on the extracted layout and from the "
                f"Liberty files, at {corner_words(config)}.")
    else:
        text = (f"No bench exists for {sheet.cell}, so the run gives no delay, energy or toggle rate for it. "
                f"The leakage comes from the Liberty files, at {corner_words(config)}.")
    lines += [" ".join([text] + sheet.definitions), ""]
    lines += table(["figure"] + corners, [[line.label] + [line.by_corner.get(corner, "-") for corner in corners]
                                          for line in sheet.lines])
    if sheet.timing:
        lines += flop_sections(sheet.timing, corners)

    lines += ["", "## Source run", "",
              "The inputs digest is the first 12 hex digits of the SHA-256 of report.json's inputs, one "
              "`file sha256` line each, sorted by file.", ""]
    lines += table(["item", "value"], [["signoff version", run.version], ["configuration", run.name],
                                       ["verdict", run.verdict], ["report.json written", run.written],
                                       ["inputs digest", run.digest]])
    return "\n".join(lines) + "\n"


def picoseconds(seconds):
    return shown(seconds * 1e12)


def flop_sections(timing, corners):
    lines = ["", "## Timing", "",
             "The arcs and checks come from the Liberty files. Every arc is read at an input transition of "
             f"{comparison.SLEW * 1e12:g} ps (20% to 80%) and {comparison.LOAD * 1e15:g} fF on the output, by bilinear "
             "interpolation, with delays from 50% to 50% of VDD and transitions from 20% to 80%. The setup, hold, "
             f"recovery and removal times are read at {comparison.SLEW * 1e12:g} ps on both the checked pin and CLK.",
             ""]
    header = (["arc", "output edge"] + [f"delay at {corner} (ps)" for corner in corners]
              + [f"transition at {corner} (ps)" for corner in corners])
    lines += table(header, [[label, edge] + [picoseconds(by_corner[corner][0]) for corner in corners]
                            + [picoseconds(by_corner[corner][1]) for corner in corners]
                            for label, edge, by_corner in timing.arcs])
    lines.append("")
    lines += table(["check", "pin and edge"] + [f"{corner} (ps)" for corner in corners],
                   [[check, pin] + [picoseconds(by_corner[corner]) for corner in corners]
                    for check, pin, by_corner in timing.checks])
    lines += ["", "The least pulse widths are the Liberty's min_pulse_width_high and min_pulse_width_low.", ""]
    lines += table(["pulse"] + [f"least width at {corner} (ps)" for corner in corners],
                   [[label] + [picoseconds(by_corner[corner]) for corner in corners]
                    for label, by_corner in timing.widths])
    return lines


# picture

def layer_properties():
    return spice.kit() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def picture(gds, png, cell, properties=None):
    properties = Path(properties or layer_properties())
    if not properties.is_file():
        raise DatasheetError(f"{properties}: no layer properties")
    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    top = view.active_cellview().cell
    if top is None or top.name != cell:
        raise DatasheetError(f"{gds}: the top cell is not {cell}")
    view.load_layer_props(str(properties))
    view.max_hier()
    box = top.dbbox().enlarged(MARGIN, MARGIN)
    width, height = round(box.width() * SCALE), round(box.height() * SCALE)
    view.save_image_with_options(str(png), width, height, 0, 2, 0, box, False)
    if not Path(png).is_file() or Path(png).stat().st_size == 0:
        raise DatasheetError(f"{png}: KLayout wrote no picture of {cell}")


def write(config, run, sheets, out, root=ROOT, properties=None):
    """Every picture is rendered before any file lands in out."""
    out = Path(out)
    with tempfile.TemporaryDirectory(prefix="datasheet") as scratch:
        scratch = Path(scratch)
        for sheet in sheets:
            picture(root / sheet.gds, scratch / f"{sheet.cell}.png", sheet.cell, properties)
            (scratch / f"{sheet.cell}.md").write_text(document(config, run, sheet))
        out.mkdir(parents=True, exist_ok=True)
        for sheet in sheets:
            for suffix in (".md", ".png"):
                shutil.copyfile(scratch / f"{sheet.cell}{suffix}", out / f"{sheet.cell}{suffix}")


def main(argv=None, root=ROOT):
    parser = argparse.ArgumentParser(description="write doc/datasheets/CELL.md and CELL.png from a signoff run")
    parser.add_argument("--run", type=Path, default=Path(root) / "build" / "signoff" / "voles")
    parser.add_argument("--config", type=Path, default=Path(root) / "signoff" / "voles.toml")
    parser.add_argument("--library", type=Path, default=Path(root) / "cells" / "library.yaml")
    parser.add_argument("--out", type=Path, default=Path(root) / "doc" / "datasheets")
    args = parser.parse_args(argv)
    try:
        config, run, sheets = collect(args.run, args.config, args.library, root)
        write(config, run, sheets, args.out, Path(root))
    except DatasheetError as error:
        sys.exit(f"voles.datasheet: {error}")


if __name__ == "__main__":
    main()
