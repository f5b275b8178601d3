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


def one_stage(text, inputs, drive):
    stage = network.synthesise(expression.load(text, inputs), inputs, "Y", drive).stages[-1]
    return network.Network("one-stage", [stage], inputs, "Y")


@pytest.mark.parametrize("text, drive, widest", [
    ("!(A&B)", 1.0, ("n", 1.0)),
    ("!(A|B)", 1.0, ("p", 2.12)),
    ("!(A|B)", 1.014, ("p", 2.15)),
    ("!A", 0.6, ("n", 0.3)),
])
def test_widths_inside_the_strip_and_the_floor(text, drive, widest):
    sizes = effort.size(one_stage(text, ["A", "B"] if "B" in text else ["A"], drive))
    side, width = widest
    assert width in [value for (found, _), value in sizes.items() if found == side]


@pytest.mark.parametrize("text, drive, message", [
    ("!(A&B)", 1.01, "an NMOS of 1.01 um does not fit the 1 um n strip"),
    ("!(A|B)", 1.0165, "a PMOS of 2.155 um does not fit the 2.15 um p strip"),
    ("!A", 0.59, "an NMOS of 0.295 um is narrower than the 0.3 um that a contact needs"),
])
def test_widths_past_the_strip_and_the_floor(text, drive, message):
    with pytest.raises(effort.SizingError, match=message):
        effort.size(one_stage(text, ["A", "B"] if "B" in text else ["A"], drive))
