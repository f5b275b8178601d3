"""The row template, template/hv_row.yaml, which python and the ruby macros both read."""

import functools
import math
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
PATH = ROOT / "template" / "hv_row.yaml"

TOLERANCE = 1e-6

NUMBER, POSITIVE, TEXT, PAIR, LAYER = "number", "positive", "text", "pair", "layer"

# every key that voles/ and macros/ read; macros/voles_cell.rb holds the same table for the ruby side
KEYS = {
    "site": {"name": TEXT, "width": POSITIVE, "height": POSITIVE},
    "rails": {"layer": LAYER, "width": POSITIVE},
    "pins": {"layer": LAYER},
    "strips": {"n_bottom": NUMBER, "n_top": NUMBER, "p_bottom": NUMBER, "p_top": NUMBER},
    "well": {"edge": NUMBER, "nwell_beyond": NUMBER, "tgo_beyond": NUMBER},
    "devices": {"nmos": TEXT, "pmos": TEXT, "n_length": POSITIVE, "p_length": POSITIVE, "unit_n": POSITIVE,
                "gamma": POSITIVE, "min_finger": POSITIVE},
    "poly": {"end_cap": NUMBER, "space": NUMBER, "gate_space": NUMBER, "to_activ": NUMBER},
    "activ": {"space": NUMBER, "extension": NUMBER},
    "contact": {"size": POSITIVE, "space": NUMBER, "activ_enclosure": NUMBER, "poly_enclosure": NUMBER,
                "to_gate": NUMBER, "metal_end": NUMBER},
    "metal1": {"width": POSITIVE, "space": NUMBER},
    "via1": {"size": POSITIVE, "enclosure": NUMBER, "end": NUMBER},
    "tracks": {"metal1": {"pitch": POSITIVE, "offset": NUMBER}, "metal2": {"pitch": POSITIVE, "offset": NUMBER}},
    "layout": {"pad_y": NUMBER, "pad_width": POSITIVE, "trunk_width": POSITIVE, "n_trunk": NUMBER, "p_trunk": NUMBER},
    "margins": {"n_activ": NUMBER, "n_activ_short": NUMBER, "n_activ_short_until": NUMBER, "p_activ": NUMBER,
                "p_activ_short": NUMBER, "p_activ_short_from": NUMBER, "metal1": NUMBER},
    "tap": {"tie_width": POSITIVE, "tie_height": POSITIVE, "substrate_tie_top": NUMBER, "psd_opening": PAIR,
            "nwell_tie_bottom": NUMBER},
}

# drawn by name in the procedures, beside the rail and pin layers
LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "DigiBnd", "NWell", "ThickGateOx", "prBoundary")


class TemplateError(ValueError):
    pass


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def shown(value):
    return yaml.safe_dump(value, default_flow_style=True).splitlines()[0]


def whole_multiple(value, step):
    count = round(value / step)
    return count >= 1 and abs(value - count * step) <= TOLERANCE


def at(data, *keys):
    for key in keys:
        data = data.get(key) if isinstance(data, dict) else None
    return data


def faults(data):
    """One line for every key of the template that the code cannot read as it needs."""
    if not isinstance(data, dict):
        return [f"the template is {shown(data)}, not a mapping of keys"]
    found = []
    layers = data.get("layers")

    def walk(node, schema, where):
        for key, kind in schema.items():
            name = f"{where}.{key}" if where else key
            if not isinstance(node, dict) or key not in node:
                found.append(f"{name}: missing")
                continue
            value = node[key]
            if isinstance(kind, dict):
                walk(value, kind, name)
            elif kind == TEXT and not (isinstance(value, str) and value.strip()):
                found.append(f"{name}: {shown(value)} is not a name")
            elif kind in (NUMBER, POSITIVE) and not is_number(value):
                found.append(f"{name}: {shown(value)} is not a number")
            elif kind == POSITIVE and value <= 0:
                found.append(f"{name}: {shown(value)} is not a positive number")
            elif kind == PAIR and not (isinstance(value, list) and len(value) == 2 and all(map(is_number, value))):
                found.append(f"{name}: {shown(value)} is not a pair of numbers")
            elif kind == LAYER:
                found.extend(f"{name}: {line}" for line in layer_faults(value, layers))

    walk(data, KEYS, "")
    if not isinstance(layers, dict):
        found.append("layers: missing" if layers is None else f"layers: {shown(layers)} is not a table of layers")
    else:
        for layer, pair in layers.items():
            if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(part, int) and not isinstance(part, bool)
                                                                    and part >= 0 for part in pair)):
                found.append(f"layers.{layer}: {shown(pair)} is not a layer number and datatype")
        found.extend(f"layers.{layer}: missing" for layer in LAYERS if layer not in layers)

    height, metal1 = at(data, "site", "height"), at(data, "tracks", "metal1", "pitch")
    if is_number(height) and is_number(metal1) and height > 0 and metal1 > 0 and not whole_multiple(height, metal1):
        found.append(f"site.height: {shown(height)} is not a whole number of Metal1 tracks of {shown(metal1)}")
    width, metal2 = at(data, "site", "width"), at(data, "tracks", "metal2", "pitch")
    if is_number(width) and is_number(metal2) and width > 0 and metal2 > 0 and abs(width - metal2) > TOLERANCE:
        found.append(f"site.width: {shown(width)} is not the Metal2 pitch {shown(metal2)}")
    return found


def layer_faults(name, layers):
    if not isinstance(name, str):
        return [f"{shown(name)} is not a layer name"]
    if not isinstance(layers, dict):
        return []
    wanted = [name] if name not in layers else [f"{name}_pin", f"{name}_text"]
    return [f"{layer} is not in layers" for layer in wanted if layer not in layers]


def shown_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def repeated(node, where=()):
    """(keys, first line, second line) of every key given twice in a mapping, which YAML would keep only the last of."""
    if isinstance(node, yaml.MappingNode):
        seen = {}
        for key, value in node.value:
            name = key.value if isinstance(key, yaml.ScalarNode) else str(key.value)
            if name in seen:
                yield where + (name,), seen[name] + 1, key.start_mark.line + 1
            seen.setdefault(name, key.start_mark.line)
            yield from repeated(value, where + (name,))
    elif isinstance(node, yaml.SequenceNode):
        for item in node.value:
            yield from repeated(item, where)


def parse(text):
    """(data, keys given twice) of a YAML text; a syntax fault raises yaml.YAMLError."""
    loader = yaml.SafeLoader(text)
    try:
        node = loader.get_single_node()
        if node is None:
            return None, []
        return loader.construct_document(node), list(repeated(node))
    finally:
        loader.dispose()


def syntax(error):
    mark = getattr(error, "problem_mark", None)
    line = f"line {mark.line + 1}: " if mark else ""
    return f"{line}{getattr(error, 'problem', None) or error}"


@functools.cache
def load(path=PATH):
    where = shown_path(path)
    try:
        data, twice = parse(Path(path).read_text())
    except OSError as error:
        raise TemplateError(f"{where}: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise TemplateError(f"{where}: {syntax(error)}") from None
    found = [f"{'.'.join(keys)}: given twice, at lines {first} and {second}" for keys, first, second in twice] or faults(data)
    if found:
        raise TemplateError("\n".join(f"{where}: {line}" for line in found))
    return data


def get(*keys):
    node = load(PATH)
    for depth, key in enumerate(keys):
        if not isinstance(node, dict) or key not in node:
            raise TemplateError(f"{shown_path(PATH)}: {'.'.join(keys[:depth + 1])}: missing")
        node = node[key]
    return node


def rail_layer():
    return get("rails", "layer")


def pin_layer():
    return get("pins", "layer")
