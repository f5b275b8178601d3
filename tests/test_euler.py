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
