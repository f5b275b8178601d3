"""Gate order of a cell by Uehara and vanCleemput: trails through the NMOS and the PMOS graph with one gate sequence."""

import dataclasses
import itertools

from voles.network import Leaf, Series, all_orders, with_orders

# candidates that one choose() may try; the 6-input AOI and OAI cells of the tests need fewer than 6,000
LIMIT = 100_000


class TrailError(ValueError):
    pass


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
    complete: bool = True  # False where the search stopped at its budget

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
        raise TrailError("the pull-down and pull-up hold different devices")
    return [Column(key, n_edges[key].gate, n_edges[key].ends, p_edges[key].ends) for key in sorted(n_edges)]



class Budget:
    """Candidates left to a search. A candidate is a partial trail extended by one device."""

    def __init__(self, limit=LIMIT):
        self.left = limit
        self.reached = False

    def spend(self):
        if self.left <= 0:
            self.reached = True
            return False
        self.left -= 1
        return True


def extend(state, pair):
    """The strip after one more device, turned either way: {end net: (fewest breaks, least gap sequence)}."""
    following = {}
    if state is None:
        for start, end in (pair, pair[::-1]):
            following[end] = min(following.get(end, (float("inf"),)), (0, ((start,),)))
        return following
    for end, (breaks, gaps) in state.items():
        for start, after in (pair, pair[::-1]):
            entry = (end,) if start == end else (end, start)
            candidate = (breaks + len(entry) - 1, gaps + (entry,))
            if candidate < following.get(after, (float("inf"),)):
                following[after] = candidate
    return following


def close(state):
    breaks, gaps = min((value[0], value[1] + ((end,),)) for end, value in state.items())
    return breaks, list(gaps)


def strip(ends):
    """Fewest breaks along devices in this order, each turned either way; ties go to the least gap sequence."""
    state = None
    for pair in ends:
        state = extend(state, pair)
    return close(state)


class Rest:
    """The devices of one strip still to be placed, as the degree of each net and the count of odd ones."""

    def __init__(self, ends):
        self.degree = {}
        self.odd = 0
        self.count = 0
        for pair in ends:
            self.change(pair, 1)

    def change(self, pair, step):
        self.count += step
        for net in pair:
            self.degree[net] = self.degree.get(net, 0) + step
            self.odd += 1 if self.degree[net] % 2 else -1

    def least_breaks(self, state):
        """A lower bound on the breaks of a strip that has reached state. The rest takes at least one trail, or
        half its nets of odd degree, and every trail but one that goes on from the strip's end starts at a break."""
        if not self.count:
            return min(breaks for breaks, _ in state.values())
        trails = max(1, self.odd // 2)
        return min(breaks + trails - (self.degree.get(end, 0) > 0) for end, (breaks, _) in state.items())


def search(columns, budget=None, beat=None):
    """The trail pair with the fewest breaks, then the least gate sequence, then the least net sequences, then
    the least device keys. With beat, only a trail whose (breaks, gates, n, p) is less than beat's, else None.

    Columns are placed one at a time in order of gate, and a partial trail is dropped once its breaks and gates
    can no longer come below the best trail in hand, so the result is that of trying every order. Once the
    budget is spent, the best trail found so far is returned with complete set to False. It is a legal trail
    whose breaks the layout draws, and it depends only on the columns and the budget.
    """
    budget = budget or Budget()
    ordered = sorted(columns, key=lambda column: (column.gate, column.key))
    free = [True] * len(ordered)
    rest = {"n": Rest(column.n for column in ordered), "p": Rest(column.p for column in ordered)}
    best = None

    def visit(placed, gates, state_n, state_p):
        nonlocal best
        if len(placed) == len(ordered):
            breaks_n, gaps_n = close(state_n)
            breaks_p, gaps_p = close(state_p)
            key = (breaks_n + breaks_p, gates, tuple(gaps_n), tuple(gaps_p), tuple(column.key for column in placed))
            if (best is None or key < best[0]) and (beat is None or key[:4] < beat[:4]):
                best = (key, Trail(list(placed), gaps_n, gaps_p))
            return
        tried = set()
        for index, column in enumerate(ordered):
            if not free[index] or (column.gate, column.n, column.p) in tried:
                continue
            tried.add((column.gate, column.n, column.p))
            target = best[0] if best else beat
            if target is not None and not budget.spend():
                return
            next_n, next_p = extend(state_n, column.n), extend(state_p, column.p)
            longer = gates + (column.gate,)
            free[index] = False
            rest["n"].change(column.n, -1)
            rest["p"].change(column.p, -1)
            low = rest["n"].least_breaks(next_n) + rest["p"].least_breaks(next_p)
            if target is None or (low, longer) <= (target[0], target[1][:len(longer)]):
                visit(placed + [column], longer, next_n, next_p)
            free[index] = True
            rest["n"].change(column.n, 1)
            rest["p"].change(column.p, 1)
            if budget.reached:
                return

    visit([], (), None, None)
    if best is None:
        return None
    best[1].complete = not budget.reached
    return best[1]


def choose(network, orders=None, limit=LIMIT):
    """(series orders, trail). With no orders given, every order is tried and the best is returned for
    recording, ties going to the order tried first. One budget of limit candidates serves every order."""
    budget = Budget(limit)
    best = None
    for candidate in [orders] if orders else all_orders(network):
        trail = search(columns_of(with_orders(network, candidate)), budget, best[0] if best else None)
        if trail is not None:
            best = ((trail.cost, tuple(trail.gates), tuple(trail.n), tuple(trail.p)), candidate, trail)
        if budget.reached:
            break
    best[2].complete = not budget.reached
    return best[1], best[2]
