"""Gate order of a cell by Uehara and vanCleemput: trails through the NMOS and the PMOS graph with one gate sequence."""

import dataclasses
import itertools

from voles.network import Leaf, Series, all_orders, with_orders


@dataclasses.dataclass(frozen=True)
class Edge:
    key: int
    gate: str
    ends: tuple


@dataclasses.dataclass(frozen=True)
class Column:
    key: int
    gate: str
    n: tuple
    p: tuple


@dataclasses.dataclass
class Trail:
    columns: list
    n: list  # per gap: (net,), or (left net, right net) where the strip breaks
    p: list

    @property
    def gates(self):
        return [column.gate for column in self.columns]

    @property
    def breaks(self):
        return {side: [gap for gap, entry in enumerate(getattr(self, side)) if len(entry) == 2] for side in ("n", "p")}

    @property
    def cost(self):
        return sum(len(found) for found in self.breaks.values())


def edges(tree, top, bottom, names):
    """The devices of a tree between nets top (output side) and bottom (rail side)."""
    if isinstance(tree, Leaf):
        return [Edge(tree.key, tree.gate, (top, bottom))]
    if isinstance(tree, Series):
        nets = [top] + [next(names) for _ in tree.children[1:]] + [bottom]
        return [edge for child, upper, lower in zip(tree.children, nets, nets[1:]) for edge in edges(child, upper, lower, names)]
    return [edge for child in tree.children for edge in edges(child, top, bottom, names)]


def columns_of(network):
    n_names = (f"n{index}" for index in itertools.count(1))
    p_names = (f"p{index}" for index in itertools.count(1))
    n_edges, p_edges = {}, {}
    for stage in network.stages:
        n_edges.update((edge.key, edge) for edge in edges(stage.pulldown, stage.output, "VSS", n_names))
        p_edges.update((edge.key, edge) for edge in edges(stage.pullup, stage.output, "VDD", p_names))
    if set(n_edges) != set(p_edges):
        raise ValueError("the pull-down and pull-up hold different devices")
    return [Column(key, n_edges[key].gate, n_edges[key].ends, p_edges[key].ends) for key in sorted(n_edges)]


def strip(ends):
    """Fewest breaks along devices in this order, each turned either way; ties go to the least gap sequence."""
    best = {}
    for start, end in (ends[0], ends[0][::-1]):
        best[end] = min(best.get(end, (float("inf"),)), (0, ((start,),)))
    for pair in ends[1:]:
        following = {}
        for end, (breaks, gaps) in best.items():
            for start, after in (pair, pair[::-1]):
                entry = (end,) if start == end else (end, start)
                candidate = (breaks + len(entry) - 1, gaps + (entry,))
                if candidate < following.get(after, (float("inf"),)):
                    following[after] = candidate
        best = following
    breaks, gaps = min((value[0], value[1] + ((end,),)) for end, value in best.items())
    return breaks, list(gaps)


def search(columns):
    """The trail pair with the fewest breaks, then the least gate sequence, then the least net sequences."""
    best = None
    for order in itertools.permutations(columns):
        breaks_n, gaps_n = strip([column.n for column in order])
        breaks_p, gaps_p = strip([column.p for column in order])
        key = (breaks_n + breaks_p, tuple(column.gate for column in order), tuple(gaps_n), tuple(gaps_p))
        if best is None or key < best[0]:
            best = (key, Trail(list(order), gaps_n, gaps_p))
    return best[1]


def choose(network, orders=None):
    """(series orders, trail). With no orders given, every order is tried once and the best is returned for recording."""
    candidates = [orders] if orders else all_orders(network)
    best = None
    for candidate in candidates:
        trail = search(columns_of(with_orders(network, candidate)))
        key = (trail.cost, tuple(trail.gates), tuple(trail.n), tuple(trail.p))
        if best is None or key < best[0]:
            best = (key, candidate, trail)
    return best[1], best[2]
