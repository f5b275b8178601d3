import pytest

from voles import effort, expression, library, network


def main_stage(text, inputs):
    return network.synthesise(expression.load(text, inputs), inputs, "Y").stages[-1]


def test_aoi21_widths_at_drive_1():
    built, _, sizes = library.sized(library.read()["hv_aoi21_1"])
    by_gate = {}
    for stage in built.stages:
        for leaf in network.leaves(stage.pulldown):
            by_gate["n", leaf.gate] = sizes["n", leaf.key]
        for leaf in network.leaves(stage.pullup):
            by_gate["p", leaf.gate] = sizes["p", leaf.key]
    assert by_gate == {("n", "A1"): 1.0, ("n", "A2"): 1.0, ("n", "B1"): 0.5,
                       ("p", "A1"): 2.12, ("p", "A2"): 2.12, ("p", "B1"): 2.12}


@pytest.mark.parametrize("text, inputs, gate, value", [
    ("!A", ["A"], "A", 1.0),
    ("!(A&B)", ["A", "B"], "A", 4 / 3),
    ("!(A|B)", ["A", "B"], "B", 5 / 3),
])
def test_logical_effort_at_gamma_2(text, inputs, gate, value):
    stage = main_stage(text, inputs)
    assert effort.logical_effort(stage.pulldown, stage.pullup, gate, 2.0) == pytest.approx(value)


def test_best_stage_effort():
    assert effort.best_stage_effort(1.0) == pytest.approx(3.59, abs=0.005)
    assert effort.best_stage_effort(0.0) == pytest.approx(2.718, abs=0.001)


def test_longest_path_sets_width():
    # D is on the three-device path B-C-D and on A-D
    tree = network.Series((network.Parallel((network.Leaf("A", 0), network.Series((network.Leaf("B", 1), network.Leaf("C", 2))))), network.Leaf("D", 3)))
    assert effort.path_depths(tree) == {0: 2, 1: 3, 2: 3, 3: 3}


def test_too_wide_for_the_strip():
    stage = main_stage("!(A&B&C)", ["A", "B", "C"])
    built = network.Network("one-stage", [stage], ["A", "B", "C"], "Y")
    with pytest.raises(effort.SizingError, match="folding"):
        effort.size(built)
