"""The library's typical figures set against the kit's 1.2 V cells of the same function."""

import argparse
import bisect
import collections
import sys
from pathlib import Path

import sympy
from liberty.boolean_functions import parse_boolean_function

from voles import lef, liberty_view, spice
from voles.liberty_view import plain
from voles.template import ROOT

OURS = ROOT / "lib" / "voles_hv_typ_3p30V_25C.lib"
OUT = ROOT / "doc" / "comparison.md"
LEF = ROOT / "lef"

# datasheet point, in seconds (20% to 80%) and farads
SLEW = 75e-12
LOAD = 10e-15

THRESHOLDS = {
    "input_threshold_pct_rise": 50,
    "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50,
    "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20,
    "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80,
    "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1,
}

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)

# a table's two variables, each with the datasheet point on it in seconds or farads
Axis = collections.namedtuple("Axis", "names value unit")
Table = collections.namedtuple("Table", "label first second")
DELAY = Table("slew and load", Axis(SLEW_VARIABLES, SLEW, "time"), Axis(LOAD_VARIABLES, LOAD, "capacitance"))
CONSTRAINT = Table("constrained and related pin transition", Axis(("constrained_pin_transition",), SLEW, "time"),
                   Axis(("related_pin_transition",), SLEW, "time"))

Pair = collections.namedtuple("Pair", "ours kit timed")

# hv_tie_1 drives both outputs, so it is set against the kit's two tie cells together, by area only
PAIRS = (
    Pair("hv_inv_1", ("sg13g2_inv_1",), True),
    Pair("hv_nand2_1", ("sg13g2_nand2_1",), True),
    Pair("hv_aoi21_1", ("sg13g2_a21oi_1",), True),
    Pair("hv_tie_1", ("sg13g2_tiehi", "sg13g2_tielo"), False),
    Pair("hv_tap_1", (), False),
)

FLOPS = (("hv_dfrbp_1", "sg13g2_dfrbp_1"),)

NO_TAP = "the kit's Liberty has no tap cell"

Row = collections.namedtuple("Row", "ours kit area delay capacitance energy")
FlopRow = collections.namedtuple("FlopRow", "ours kit area delay setup hold")


class ComparisonError(liberty_view.LibertyError):
    pass


def kit_liberty():
    return spice.kit() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def kit_lef():
    return spice.kit() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def number(value, where):
    # the parser reads 3.2ff as 3.2 with a unit, which plain() would drop, so the whole text is read
    try:
        return float(str(value).strip().strip('"'))
    except ValueError:
        raise ComparisonError(f"{where}: {value!r} is not a number") from None


def numbers(strings, where):
    """The floats of a Liberty array attribute, one list per quoted string."""
    if not isinstance(strings, list) or not strings:
        raise ComparisonError(f"{where}: no values")
    rows = []
    for text in strings:
        rows.append([number(item, where) for item in plain(text).replace("\\", " ").split(",")])
    return rows


class Library(liberty_view.Library):
    error = ComparisonError

    def __init__(self, path):
        super().__init__(path)
        self.time = self.unit("time_unit", "s")
        self.voltage = self.unit("voltage_unit", "V")
        self.leakage = self.unit("leakage_power_unit", "W")
        self.capacitance = self.load_unit()
        self.energy = self.capacitance * self.voltage**2

    def check_thresholds(self):
        """The delay and slew thresholds that give the datasheet point its meaning."""
        for name, expected in THRESHOLDS.items():
            value = number(self.attribute(name), f"{self.path}: {name}")
            if value != expected:
                raise ComparisonError(
                    f"{self.path}: {name} is {value:g}, where the comparison needs {expected:g} in both libraries")


def pins(library, cell_name, direction):
    found = []
    for pin in library.cell(cell_name).get_groups("pin"):
        if "direction" not in pin:
            raise ComparisonError(f"{library.path}: {cell_name}, pin {plain(pin.args[0])} has no direction")
        if plain(pin["direction"]) == direction:
            found.append(pin)
    return found


def axis(strings, where):
    rows = numbers(strings, where)
    if len(rows) != 1:
        raise ComparisonError(f"{where}: an index is one quoted list")
    index = rows[0]
    if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise ComparisonError(f"{where}: index {index} is not increasing over at least two points")
    return index


def segment(index, value, where):
    if not index[0] <= value <= index[-1]:
        raise ComparisonError(f"{where}: {value:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    return min(bisect.bisect_right(index, value), len(index) - 1) - 1


def bilinear(first, second, values, x, y, where):
    i, j = segment(first, x, where), segment(second, y, where)
    t = (x - first[i]) / (first[i + 1] - first[i])
    u = (y - second[j]) / (second[j + 1] - second[j])
    return ((1 - t) * (1 - u) * values[i][j] + (1 - t) * u * values[i][j + 1]
            + t * (1 - u) * values[i + 1][j] + t * u * values[i + 1][j + 1])


def interpolate(library, group, name, where, kind=DELAY):
    """The table `name` of a timing or internal_power group at the datasheet point, in the library's units."""
    where = f"{where}, {name}"
    found = group.get_groups(name)
    if len(found) != 1:
        raise ComparisonError(f"{where}: {'no' if not found else 'more than one'} table")
    table = found[0]
    template_name = plain(table.args[0]) if table.args else ""
    template = library.templates.get(template_name)
    if template is None:
        raise ComparisonError(f"{where}: no template {template_name!r} in {library.path}")

    variables = [plain(template.get(key, "")) for key in ("variable_1", "variable_2")]
    if variables[0] in kind.first.names and variables[1] in kind.second.names:
        axes = (kind.first, kind.second)
    elif variables[0] in kind.second.names and variables[1] in kind.first.names:
        axes = (kind.second, kind.first)
    else:
        raise ComparisonError(f"{where}: template {template_name} is over {variables}, not {kind.label}")

    indices = []
    for key in ("index_1", "index_2"):
        source = table if key in table else template
        if key not in source:
            raise ComparisonError(f"{where}: neither the table nor template {template_name} gives {key}")
        indices.append(axis(source[key], f"{where} {key}"))

    if "values" not in table:
        raise ComparisonError(f"{where}: no values")
    values = numbers(table["values"], where)
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise ComparisonError(f"{where}: values are not {len(indices[0])} by {len(indices[1])}")

    # round away the last bits of the unit conversion, so that a point on an index end stays inside
    point = [round(variable.value / getattr(library, variable.unit), 12) for variable in axes]
    return bilinear(indices[0], indices[1], values, *point, where)


def arcs(library, cell_name, kind):
    for pin in pins(library, cell_name, "output"):
        for group in pin.get_groups(kind):
            related = plain(group.get("related_pin", "?"))
            yield group, f"{library.path}: {cell_name}, {kind} from {related} to {plain(pin.args[0])}"


def worst_delay(library, cell_name):
    """The greatest cell_rise or cell_fall over every arc, in seconds."""
    delays = []
    for group, where in arcs(library, cell_name, "timing"):
        delays += [interpolate(library, group, name, where) for name in ("cell_rise", "cell_fall")]
    if not delays:
        raise ComparisonError(f"{library.path}: {cell_name} has no timing arc")
    return max(delays) * library.time


def input_capacitance(library, cell_name):
    """The greatest capacitance over the input pins, in farads."""
    values = []
    for pin in pins(library, cell_name, "input"):
        where = f"{library.path}: {cell_name}, pin {plain(pin.args[0])}"
        if "capacitance" not in pin:
            raise ComparisonError(f"{where}: no capacitance")
        values.append(number(pin["capacitance"], where))
    if not values:
        raise ComparisonError(f"{library.path}: {cell_name} has no input pin")
    return max(values) * library.capacitance


def energy(library, cell_name):
    """The greatest mean of rise_power and fall_power over the internal_power groups, in joules."""
    values = []
    for group, where in arcs(library, cell_name, "internal_power"):
        rise = interpolate(library, group, "rise_power", where)
        fall = interpolate(library, group, "fall_power", where)
        values.append((rise + fall) / 2)
    if not values:
        raise ComparisonError(f"{library.path}: {cell_name} has no internal_power group")
    return max(values) * library.energy


def functions(library, cell_names):
    found = {}
    for cell_name in cell_names:
        for pin in pins(library, cell_name, "output"):
            text = pin.get("function")
            if text is None:
                raise ComparisonError(f"{library.path}: {cell_name}, pin {plain(pin.args[0])} has no function")
            try:
                found[plain(pin.args[0])] = parse_boolean_function(plain(text))
            except Exception as error:
                raise ComparisonError(f"{library.path}: {cell_name}, function {plain(text)!r} ({error})") from None
    return found


def check_functions(ours, kit, pair):
    mine, theirs = functions(ours, [pair.ours]), functions(kit, pair.kit)
    same = set(mine) == set(theirs) and not any(sympy.satisfiable(sympy.Xor(mine[pin], theirs[pin])) for pin in mine)
    if not same:
        raise ComparisonError(f"{pair.ours} in {ours.path} and {' and '.join(pair.kit)} in {kit.path} differ in function")


def lef_area(path, cell_name):
    try:
        width, height = lef.size(path, cell_name)
    except ValueError as error:
        raise ComparisonError(str(error)) from None
    return width * height


# flip-flops

def flop(library, cell_name):
    """The ff group of a cell: its state and inverse variables and its clocked_on, next_state, clear and preset."""
    where = f"{library.path}: {cell_name}"
    groups = library.cell(cell_name).get_groups("ff")
    if len(groups) != 1:
        raise ComparisonError(f"{where}: {len(groups)} ff groups, not one")
    group = groups[0]
    names = [plain(name) for name in group.args]
    if len(names) != 2 or not all(names):
        raise ComparisonError(f"{where}: ff {names} does not name a state and its inverse")
    found = {"state": names[0], "inverse": names[1]}
    for key in ("clocked_on", "next_state", "clear", "preset"):
        found[key] = plain(group[key]) if key in group else None
    for key in ("clocked_on", "next_state"):
        if not found[key]:
            raise ComparisonError(f"{where}: ff has no {key}")
    return found


def pin(library, cell_name, name, direction):
    found = [group for group in pins(library, cell_name, direction) if plain(group.args[0]) == name]
    if len(found) != 1:
        raise ComparisonError(f"{library.path}: {cell_name} has {len(found)} {direction} pins {name}, not one")
    return found[0]


def state_output(library, cell_name):
    """The output pin whose function is the ff group's state variable."""
    state = flop(library, cell_name)["state"]
    found = [group for group in pins(library, cell_name, "output") if plain(group.get("function", "")) == state]
    if len(found) != 1:
        raise ComparisonError(f"{library.path}: {cell_name} has {len(found)} outputs with the function {state}, not one")
    return found[0]


def timing_group(library, cell_name, owner, related, timing_type):
    """The one timing group of a pin with this related pin and timing_type, and its place for messages."""
    where = f"{library.path}: {cell_name}, {timing_type} from {related} to {plain(owner.args[0])}"
    found = [group for group in owner.get_groups("timing")
             if plain(group.get("related_pin", "")) == related and plain(group.get("timing_type", "")) == timing_type]
    if len(found) != 1:
        raise ComparisonError(f"{where}: {len(found)} timing groups, not one")
    return found[0], where


def clock_to_output(library, cell_name):
    """The greater of cell_rise and cell_fall from the clock to the state output, in seconds."""
    clock = flop(library, cell_name)["clocked_on"]
    group, where = timing_group(library, cell_name, state_output(library, cell_name), clock, "rising_edge")
    return max(interpolate(library, group, name, where) for name in ("cell_rise", "cell_fall")) * library.time


def constraint(library, cell_name, timing_type):
    """The greater of rise_constraint and fall_constraint of the data pin against the clock, in seconds."""
    found = flop(library, cell_name)
    data = pin(library, cell_name, found["next_state"], "input")
    group, where = timing_group(library, cell_name, data, found["clocked_on"], timing_type)
    return max(interpolate(library, group, name, where, CONSTRAINT)
               for name in ("rise_constraint", "fall_constraint")) * library.time


def flop_functions(library, cell_name):
    """The ff group's functions and each output's, with the state variables named alike in every library."""
    found = flop(library, cell_name)
    names = {found["state"]: "state", found["inverse"]: "inverse"}
    parsed = {}
    texts = {key: found[key] for key in ("clocked_on", "next_state", "clear", "preset") if found[key]}
    texts.update({plain(group.args[0]): plain(group.get("function", ""))
                  for group in pins(library, cell_name, "output")})
    for key, text in texts.items():
        try:
            function = parse_boolean_function(text)
        except Exception as error:
            raise ComparisonError(f"{library.path}: {cell_name}, function {text!r} of {key} ({error})") from None
        parsed[key] = function.subs({sympy.Symbol(name): sympy.Symbol(label) for name, label in names.items()},
                                    simultaneous=True)
    return parsed


def check_flop(ours, kit, pair):
    mine, theirs = flop_functions(ours, pair[0]), flop_functions(kit, pair[1])
    same = set(mine) == set(theirs) and not any(sympy.satisfiable(sympy.Xor(mine[key], theirs[key])) for key in mine)
    if not same:
        raise ComparisonError(f"{pair[0]} in {ours.path} and {pair[1]} in {kit.path} differ in function")


def compare_flops(ours, kit, lef_folder=LEF, kit_lef_path=None, pairs=FLOPS):
    """One FlopRow per pair, each figure an (ours, kit's) tuple in um2 or seconds."""
    kit_lef_path = kit_lef_path or kit_lef()
    for library in (ours, kit):
        library.check_thresholds()

    rows = []
    for mine, theirs in pairs:
        check_flop(ours, kit, (mine, theirs))
        area = (lef_area(Path(lef_folder) / f"{mine}.lef", mine), lef_area(kit_lef_path, theirs))
        delay = (clock_to_output(ours, mine), clock_to_output(kit, theirs))
        setup = (constraint(ours, mine, "setup_rising"), constraint(kit, theirs, "setup_rising"))
        hold = (constraint(ours, mine, "hold_rising"), constraint(kit, theirs, "hold_rising"))
        rows.append(FlopRow(mine, theirs, area, delay, setup, hold))
    return rows


def compare(ours, kit, lef_folder=LEF, kit_lef_path=None, pairs=PAIRS):
    """One Row per pair, each figure an (ours, kit's) tuple in um2 or SI units, None where not compared."""
    kit_lef_path = kit_lef_path or kit_lef()
    for library in (ours, kit):
        library.check_thresholds()

    rows = []
    for pair in pairs:
        ours.cell(pair.ours)
        for name in pair.kit:
            kit.cell(name)
        if not pair.kit:
            taps = [name for name in kit.cells if "tap" in name]
            if taps:
                raise ComparisonError(f"{kit.path} has {', '.join(taps)}; pair {pair.ours} with it")
        else:
            check_functions(ours, kit, pair)

        our_area = lef_area(Path(lef_folder) / f"{pair.ours}.lef", pair.ours)
        area = (our_area, sum(lef_area(kit_lef_path, name) for name in pair.kit) if pair.kit else None)
        delay = capacitance = toggle = None
        if pair.timed:
            (theirs,) = pair.kit
            delay = (worst_delay(ours, pair.ours), worst_delay(kit, theirs))
            capacitance = (input_capacitance(ours, pair.ours), input_capacitance(kit, theirs))
            toggle = (energy(ours, pair.ours), energy(kit, theirs))
        rows.append(Row(pair.ours, pair.kit, area, delay, capacitance, toggle))
    return rows


def shown(path):
    path = Path(path).resolve()
    for base, label in ((ROOT, ""), (spice.kit().parent.resolve(), "$PDK_ROOT/")):
        if path.is_relative_to(base):
            return label + str(path.relative_to(base))
    return str(path)


def figures(pair, unit, digits, signed=False):
    """A signed figure, such as a hold time, has a ratio only where both figures are positive."""
    if pair is None:
        return ["-", "-", "-"]
    mine, theirs = pair
    if theirs is None:
        return [f"{mine / unit:.{digits}f}", "-", "-"]
    ratio = f"{mine / theirs:.2f}" if not signed or (mine > 0 and theirs > 0) else "-"
    return [f"{mine / unit:.{digits}f}", f"{theirs / unit:.{digits}f}", ratio]


def document(ours, kit, rows, flop_rows=(), lef_folder=LEF, kit_lef_path=None):
    kit_lef_path = kit_lef_path or kit_lef()
    lines = [
        f"<!-- generated by voles.comparison from {shown(ours.path)}, {shown(lef_folder)}/*.lef, "
        f"{shown(kit.path)} and {shown(kit_lef_path)}; do not edit -->",
        "",
        "# Comparison with the kit's 1.2 V cells",
        "",
        f"Every figure is read at an input slew of {SLEW * 1e12:g} ps (20% to 80%) and a load of "
        f"{LOAD * 1e15:g} fF, by bilinear interpolation in each Liberty table, from {ours.name} for the library "
        f"and from {kit.name} for the kit. The library's figures come from the characterisation run recorded in "
        "[characterisation.md](characterisation.md). The area of every cell, the kit's included, is its LEF SIZE "
        "outline (width by height), never a GDS bounding box.",
        "",
        "The worst delay is the greatest cell_rise or cell_fall over every arc. The input capacitance is the "
        "greatest pin capacitance, and the energy is the greatest mean of rise_power and fall_power over the "
        "internal_power groups. Each ratio is the library's figure over the kit's. hv_tie_1 has both outputs, "
        "so it is set against the kit's two tie cells together and by area only.",
        "",
        "| cell | kit's cell | area (um2) | kit's area (um2) | ratio | worst delay (ps) | kit's worst delay (ps) "
        "| ratio | input capacitance (fF) | kit's input capacitance (fF) | ratio | energy per toggle (fJ) "
        "| kit's energy per toggle (fJ) | ratio |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        kit_cells = " and ".join(row.kit) or NO_TAP
        cells = [row.ours, kit_cells, *figures(row.area, 1, 3), *figures(row.delay, 1e-12, 1),
                 *figures(row.capacitance, 1e-15, 2), *figures(row.energy, 1e-15, 2)]
        lines.append("| " + " | ".join(cells) + " |")

    if flop_rows:
        lines += [
            "",
            "## Flip-flops",
            "",
            "Each flip-flop is set against the kit's flip-flop of the same function, as the ff groups and output "
            "functions of both Liberty files state it. The CLK to Q delay is the greater of cell_rise and cell_fall "
            f"in the rising_edge timing group of Q, at the point above. Setup and hold are the greater of "
            f"rise_constraint and fall_constraint in the setup_rising and hold_rising groups of D, read at "
            f"{SLEW * 1e12:g} ps on both D and CLK. A hold or setup time can be negative, and its ratio is given "
            "only where both figures are positive.",
            "",
            "| cell | kit's cell | area (um2) | kit's area (um2) | ratio | CLK to Q (ps) | kit's CLK to Q (ps) | ratio "
            "| setup (ps) | kit's setup (ps) | ratio | hold (ps) | kit's hold (ps) | ratio |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        for row in flop_rows:
            cells = [row.ours, row.kit, *figures(row.area, 1, 3), *figures(row.delay, 1e-12, 1),
                     *figures(row.setup, 1e-12, 1, signed=True), *figures(row.hold, 1e-12, 1, signed=True)]
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the comparison of the library with the kit's 1.2 V cells")
    parser.add_argument("--ours", type=Path, default=OURS)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        ours, kit = Library(args.ours), Library(kit_liberty())
        text = document(ours, kit, compare(ours, kit), compare_flops(ours, kit))
    except ComparisonError as error:
        sys.exit(f"voles.comparison: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)


if __name__ == "__main__":
    main()
