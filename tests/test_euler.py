import itertools

import pytest

from voles import euler, expression, library, network
from voles.euler import Column


def trail_of(name):
    return library.ordered_network(library.read()[name])[1]


def test_nand2_and_aoi21_have_no_break():
    for name in ("hv_nand2_1", "hv_aoi21_1"):
        assert trail_of(name).cost == 0


def test_aoi21_trail():
    trail = trail_of("hv_aoi21_1")
    assert trail.gates == ["A1", "A2", "B1"]
    assert [gap[0] for gap in trail.n] == ["VSS", "n1", "Y", "VSS"]
    assert [gap[0] for gap in trail.p] == ["p1", "VDD", "p1", "Y"]


def test_equal_cost_trails_do_not_depend_on_device_order():
    # NOR2: A-B and B-A are both trails without a break; the canonical one starts with A
    columns = [Column(0, "A", ("Y", "VSS"), ("p1", "VDD")), Column(1, "B", ("Y", "VSS"), ("Y", "p1"))]
    first, second = euler.search(columns), euler.search(columns[::-1])
    assert first.gates == second.gates == ["A", "B"]
    assert first.n == second.n and first.p == second.p
    assert first.cost == 0


def test_reversed_edges_give_the_same_trail():
    columns = [Column(0, "A", ("VSS", "Y"), ("VDD", "p1")), Column(1, "B", ("VSS", "Y"), ("p1", "Y"))]
    forward = euler.search([Column(0, "A", ("Y", "VSS"), ("p1", "VDD")), Column(1, "B", ("Y", "VSS"), ("Y", "p1"))])
    assert euler.search(columns).n == forward.n and euler.search(columns).p == forward.p


def test_break_is_counted():
    # two inverters side by side share no diffusion net but a rail, so they need no break
    two = [Column(0, "A", ("X", "VSS"), ("X", "VDD")), Column(1, "B", ("Y", "VSS"), ("Y", "VDD"))]
    assert euler.search(two).cost == 0
    # a pull-down of two devices in parallel between different nets must break
    apart = [Column(0, "A", ("X", "n1"), ("X", "VDD")), Column(1, "B", ("Y", "n2"), ("Y", "VDD"))]
    trail = euler.search(apart)
    assert trail.cost == 1 and trail.breaks["n"] == [1]


def test_series_order_is_chosen_once_and_kept():
    function = expression.load("!(A&B)", ["A", "B"])
    built = network.synthesise(function, ["A", "B"], "Y")
    orders, trail = euler.choose(built)
    assert orders == {"n": [["B", "A"]], "p": []}
    kept, again = euler.choose(built, {"n": [["A", "B"]], "p": []})
    assert kept == {"n": [["A", "B"]], "p": []}
    assert [gap[0] for gap in again.n] == ["Y", "n1", "VSS"]


# the search against trying every order

def every_order(columns):
    best = None
    for order in itertools.permutations(sorted(columns, key=lambda column: column.key)):
        breaks_n, gaps_n = euler.strip([column.n for column in order])
        breaks_p, gaps_p = euler.strip([column.p for column in order])
        key = (breaks_n + breaks_p, tuple(column.gate for column in order), tuple(gaps_n), tuple(gaps_p))
        if best is None or key < best[0]:
            best = (key, [column.key for column in order], gaps_n, gaps_p)
    return list(best[1:])


def network_of(text, inputs):
    return network.synthesise(expression.load(text, inputs), inputs, "Y")


SMALL = [("!(A&B)", "A B"), ("!((A1&A2)|B1)", "A1 A2 B1"), ("!((A1|A2)&B1)", "A1 A2 B1"), ("A&B", "A B"), ("A^B", "A B"),
         ("(A&!B)|C", "A B C"), ("!((A&B)|(C&D))", "A B C D"), ("!((A&(B|C))|D)", "A B C D"), ("(A&B)|(!A&C)", "A B C"),
         ("!((A1&A2)|(B1&B2)|C1)", "A1 A2 B1 B2 C1")]


@pytest.mark.parametrize("text, inputs", SMALL)
def test_search_finds_what_every_order_finds(text, inputs):
    built = network_of(text, inputs.split())
    for orders in itertools.islice(network.all_orders(built), 4):
        columns = euler.columns_of(network.with_orders(built, orders))
        trail = euler.search(columns)
        assert trail.complete
        assert [[column.key for column in trail.columns], trail.n, trail.p] == every_order(columns)


# the bound

SIX = [("!(A&B&C&D&E&F)", "A B C D E F"), ("!(A|B|C|D|E|F)", "A B C D E F"), ("!((A1&A2&A3)|(B1&B2&B3))", "A1 A2 A3 B1 B2 B3"),
       ("!((A1&A2)|(B1&B2)|(C1&C2))", "A1 A2 B1 B2 C1 C2"), ("!((A1|A2)&(B1|B2)&(C1|C2))", "A1 A2 B1 B2 C1 C2")]


@pytest.mark.parametrize("text, inputs", SIX)
def test_six_input_cells_are_ordered_well_within_the_bound(text, inputs):
    orders, trail = euler.choose(network_of(text, inputs.split()), limit=euler.LIMIT // 10)
    assert trail.complete and len(trail.columns) == 6


def spent(columns, limit=euler.LIMIT):
    budget = euler.Budget(limit)
    trail = euler.search(columns, budget)
    return trail, limit - budget.left


def test_the_bound_is_a_count_of_candidates():
    built = network_of("!((A1&A2)|(B1&B2)|C1)", ["A1", "A2", "B1", "B2", "C1"])
    columns = euler.columns_of(network.with_orders(built, next(network.all_orders(built))))
    whole, count = spent(columns)
    assert whole.complete and count > 10
    inside, _ = spent(columns, count)
    past, _ = spent(columns, count - 1)
    assert inside.complete and inside == whole
    assert not past.complete


def test_a_search_stopped_by_the_bound_is_legal_and_repeatable():
    built = network_of("!((A&!B)|(C&!D)|(E&!F))", list("ABCDEF"))
    first_orders, first = euler.choose(built, limit=300)
    again_orders, again = euler.choose(built, limit=300)
    assert not first.complete and first_orders == again_orders and first == again
    columns = euler.columns_of(network.with_orders(built, first_orders))
    assert sorted(column.key for column in first.columns) == sorted(column.key for column in columns)
    assert first.cost == euler.strip([c.n for c in first.columns])[0] + euler.strip([c.p for c in first.columns])[0]


def test_a_search_stopped_by_the_bound_does_not_depend_on_device_order():
    built = network_of("!((A&!B)|(C&!D)|(E&!F))", list("ABCDEF"))
    columns = euler.columns_of(network.with_orders(built, next(network.all_orders(built))))
    forward, _ = spent(columns, 200)
    backward, _ = spent(columns[::-1], 200)
    assert not forward.complete and forward == backward


@pytest.mark.parametrize("name", [name for name, cell in library.read().items() if isinstance(cell, library.Generated)])
def test_committed_cells_are_searched_to_the_end(name):
    assert trail_of(name).complete
