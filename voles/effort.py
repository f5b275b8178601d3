"""Sizing by logical effort: device widths, each input's logical effort and the best stage effort."""

import math

from voles import template
from voles.network import Leaf, Series, leaves

GRID = 0.005


class SizingError(ValueError):
    pass


def depth(tree):
    """Devices in series on the longest path from one end of the tree to the other."""
    if isinstance(tree, Leaf):
        return 1
    parts = [depth(child) for child in tree.children]
    return sum(parts) if isinstance(tree, Series) else max(parts)


def path_depths(tree, extra=0):
    """{leaf key: devices on the longest rail-to-output path through that leaf}."""
    if isinstance(tree, Leaf):
        return {tree.key: extra + 1}
    found = {}
    if isinstance(tree, Series):
        total = sum(depth(child) for child in tree.children)
        for child in tree.children:
            found.update(path_depths(child, extra + total - depth(child)))
    else:
        for child in tree.children:
            found.update(path_depths(child, extra))
    return found


def snap(width):
    return round(round(width / GRID) * GRID, 3)


def widths(tree, unit, drive):
    """Series devices widen in proportion to their depth; parallel ones keep the full width."""
    return {key: snap(unit * drive * count) for key, count in path_depths(tree).items()}


def size(network, gamma=None):
    """{("n" or "p", leaf key): width in um} for every device of the network."""
    unit_n = template.get("devices", "unit_n")
    unit_p = unit_n * (gamma or template.get("devices", "gamma"))
    strip_n = template.get("strips", "n_top") - template.get("strips", "n_bottom")
    strip_p = template.get("strips", "p_top") - template.get("strips", "p_bottom")
    found = {}
    for stage in network.stages:
        for key, width in widths(stage.pulldown, unit_n, stage.drive).items():
            found["n", key] = width
        for key, width in widths(stage.pullup, unit_p, stage.drive).items():
            found["p", key] = width
    least = template.get("devices", "min_finger")
    for (side, key), width in found.items():
        strip = strip_n if side == "n" else strip_p
        device = {"n": "an NMOS", "p": "a PMOS"}[side]
        if width > strip + 1e-9:
            raise SizingError(f"{device} of {width:g} um does not fit the {strip:g} um {side} strip, and folding into fingers is not built yet")
        if width < least - 1e-9:
            raise SizingError(f"{device} of {width:g} um is narrower than the {least:g} um that a contact needs")
    return found


def logical_effort(tree_n, tree_p, gate, gamma):
    """Input capacitance of one input over that of the reference inverter (1 + gamma), from depth sizing."""
    width_n = widths(tree_n, 1.0, 1.0)
    width_p = widths(tree_p, gamma, 1.0)
    load = sum(width_n[leaf.key] for leaf in leaves(tree_n) if leaf.gate == gate)
    load += sum(width_p[leaf.key] for leaf in leaves(tree_p) if leaf.gate == gate)
    return load / (1 + gamma)


def best_stage_effort(p_inv, start=4.0, steps=60):
    """rho solving rho = exp(1 + p_inv / rho), found by a fixed number of fixed-point steps."""
    rho = start
    for _ in range(steps):
        rho = math.exp(1 + p_inv / rho)
    return rho

