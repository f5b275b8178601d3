import pytest

from voles import expression, library, network
from voles.network import Leaf, Parallel, Series


def build(text, inputs, output="Y"):
    return network.synthesise(expression.load(text, inputs), inputs, output)


@pytest.mark.parametrize("name", [name for name, cell in library.read().items() if isinstance(cell, library.Generated)])
def test_library_pullup_is_dual(name):
    built, _ = library.ordered_network(library.read()[name])
    for stage in built.stages:
        assert network.is_dual(stage.pulldown, stage.pullup)


def test_dual_shapes():
    pulldown = Parallel((Series((Leaf("A1", 0), Leaf("A2", 1))), Leaf("B1", 2)))
    assert network.dual(pulldown) == Series((Parallel((Leaf("A1", 0), Leaf("A2", 1))), Leaf("B1", 2)))
    assert network.is_dual(pulldown, Series((Leaf("B1", 2), Parallel((Leaf("A2", 1), Leaf("A1", 0))))))
    assert not network.is_dual(pulldown, Series((Leaf("A1", 0), Leaf("A2", 1), Leaf("B1", 2))))
    assert not network.is_dual(pulldown, pulldown)


@pytest.mark.parametrize("text, inputs, one_stage, inverter_output, chosen", [
    ("!A", ["A"], 2, 6, "one-stage"),
    ("!(A&B)", ["A", "B"], 4, 10, "one-stage"),
    ("!((A1&A2)|B1)", ["A1", "A2", "B1"], 6, 14, "one-stage"),
    ("A&B", ["A", "B"], 8, 6, "inverter-output"),
    ("A^B", ["A", "B"], 12, 14, "one-stage"),
    ("A&!B", ["A", "B"], 6, 8, "one-stage"),
])
def test_counts(text, inputs, one_stage, inverter_output, chosen):
    function = expression.load(text, inputs)
    assert network.one_stage(function, inputs, "Y").transistors == one_stage
    assert network.inverter_output(function, inputs, "Y").transistors == inverter_output
    assert build(text, inputs).form == chosen


def test_tie_goes_to_one_stage():
    function = expression.load("A", ["A"])
    assert network.one_stage(function, ["A"], "X").transistors == network.inverter_output(function, ["A"], "X").transistors == 4
    assert build("A", ["A"], "X").form == "one-stage"


def test_one_stage_pulldown_is_complement():
    built = build("!((A1&A2)|B1)", ["A1", "A2", "B1"])
    main = built.stages[-1]
    assert network.label(main.pulldown) == "((A1&A2)|B1)"
    assert network.label(main.pullup) == "((A1|A2)&B1)"


def test_internal_net_clashes_with_port():
    with pytest.raises(network.NetworkError, match="A_n"):
        build("A&!A_n", ["A", "A_n"])
