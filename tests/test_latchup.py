import importlib.util
import math
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "block" / "latchup.py"
BUILT = ROOT / "build" / "gds"

spec = importlib.util.spec_from_file_location("latchup", SCRIPT)
latchup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(latchup)

RULES = ["LU.a", "LU.b"]
WELL = (-40, -40, 120, 40)


def tie(rule, left, bottom, right, top, contact=True):
    box = (left, bottom, right, top)
    shapes = [("Activ", box)] + ([("pSD", box)] if rule == "LU.b" else [])
    if contact:
        x, y = (left + right) / 2, (bottom + top) / 2
        shapes.append(("Cont", (x - 0.08, y - 0.08, x + 0.08, y + 0.08)))
    return shapes


def diffusion(rule, left, bottom, right, top):
    box = (left, bottom, right, top)
    return [("Activ", box), ("pSD", box)] if rule == "LU.a" else [("Activ", box)]


def write(path, shapes, tops=("interlock",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in tops:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*latchup.LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def draw(tmp_path, rule, ties=(), diffusions=(), bare=(), wells=(WELL,)):
    shapes = []
    for box in ties:
        shapes += tie(rule, *box)
    for box in bare:
        shapes += tie(rule, *box, contact=False)
    for box in diffusions:
        shapes += diffusion(rule, *box)
    if rule == "LU.a":
        shapes += [("NWell", box) for box in wells]
    return write(tmp_path / "block.gds", shapes)


def run(capsys, *arguments):
    code = latchup.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.mark.parametrize("rule", RULES)
@pytest.mark.parametrize("gap, code", [(19.95, 0), (20.05, 1)])
def test_limit(tmp_path, capsys, rule, gap, code):
    path = draw(tmp_path, rule, ties=[(0, 0, 1, 1)], diffusions=[(gap - 1, 0, gap + 1, 1)])

    result = latchup.measure(path)[rule]
    assert result["worst"] == pytest.approx(gap, abs=0.01)
    assert result["at"][0] == pytest.approx(gap + 1, abs=0.01)

    status, out, err = run(capsys, path)
    assert status == code, out + err
    assert f"{rule} worst {gap:.2f}" in out
    assert out.splitlines()[-1].startswith("latchup: pass" if code == 0 else f"latchup: fail ({rule} worst")


@pytest.mark.parametrize("rule", RULES)
@pytest.mark.parametrize("far_first", [True, False])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_two_diffusions(tmp_path, rule, far_first, reverse):
    ties = [(0, 0, 1, 1), (60, 0, 61, 1)]
    if far_first:
        diffusions, far_edge = [(5, 0, 13, 1), (52, 0, 56, 1)], 13
    else:
        diffusions, far_edge = [(5, 0, 9, 1), (48, 0, 56, 1)], 48
    if reverse:
        ties, diffusions = ties[::-1], diffusions[::-1]

    result = latchup.measure(draw(tmp_path, rule, ties=ties, diffusions=diffusions))[rule]
    assert result["worst"] == pytest.approx(12, abs=0.01)
    assert result["at"][0] == pytest.approx(far_edge, abs=0.01)


@pytest.mark.parametrize("rule", RULES)
@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_of_two_ties(tmp_path, rule, mirrored, reverse):
    if mirrored:
        ties, expected, far_edge = [(5, 0, 6, 1), (35, 0, 36, 1)], 5, 11
    else:
        ties, expected, far_edge = [(14, 0, 15, 1), (-10, 0, -9, 1)], 4, 10
    if reverse:
        ties = ties[::-1]

    result = latchup.measure(draw(tmp_path, rule, ties=ties, diffusions=[(10, 0, 11, 1)]))[rule]
    assert result["worst"] == pytest.approx(expected, abs=0.01)
    assert result["at"][0] == pytest.approx(far_edge, abs=0.01)


@pytest.mark.parametrize("gaps, failing", [((8, 12), "LU.b"), ((12, 8), "LU.a")])
def test_worst_rule_of_two(tmp_path, capsys, gaps, failing):
    nwell_gap, substrate_gap = gaps
    shapes = tie("LU.b", 0, 0, 1, 1) + diffusion("LU.b", substrate_gap - 1, 0, substrate_gap + 1, 1)
    shapes += tie("LU.a", 0, 14, 1, 15) + diffusion("LU.a", nwell_gap - 1, 14, nwell_gap + 1, 15)
    shapes += [("NWell", (-5, 10, 40, 20))]
    path = write(tmp_path / "block.gds", shapes)

    results = latchup.measure(path)
    assert results["LU.a"]["worst"] == pytest.approx(nwell_gap, abs=0.01)
    assert results["LU.b"]["worst"] == pytest.approx(substrate_gap, abs=0.01)

    status, out, _ = run(capsys, path, "--limit", 10)
    assert status == 1
    assert out.splitlines()[-1].startswith(f"latchup: fail ({failing} worst 12.00")


@pytest.mark.parametrize("rule", RULES)
def test_diagonal_is_euclidean(tmp_path, rule):
    # the far corner of the diffusion is 12 um right of and 16 um above the tie's corner
    result = latchup.measure(draw(tmp_path, rule, ties=[(0, 0, 1, 1)], diffusions=[(12.5, 16.5, 13, 17)]))[rule]
    assert result["worst"] == pytest.approx(20, abs=0.01)
    assert result["at"] == pytest.approx((13, 17), abs=0.01)


def test_tie_of_another_well_does_not_count(tmp_path, capsys):
    wells = [(-2, -2, 23, 3), (24, -2, 40, 3)]
    path = draw(tmp_path, "LU.a", ties=[(0, 0, 1, 1), (25, 0, 26, 1)], diffusions=[(20, 0, 22, 1)], wells=wells)
    assert latchup.measure(path)["LU.a"]["worst"] == pytest.approx(21, abs=0.01)
    assert run(capsys, path)[0] == 1

    path = draw(tmp_path, "LU.a", ties=[(25, 0, 26, 1)], diffusions=[(20, 0, 22, 1)], wells=wells)
    with pytest.raises(latchup.LatchupError, match=r"no NWell tie in the NWell at \(2\d\.\d\d, 0\.\d\d\)"):
        latchup.measure(path)


def test_wells_meeting_at_a_corner_stay_apart(tmp_path):
    wells = [(0, 0, 10, 10), (10, 10, 20, 20)]
    path = draw(tmp_path, "LU.a", ties=[(11, 11, 12, 12)], diffusions=[(7, 7, 8, 8)], wells=wells)
    with pytest.raises(latchup.LatchupError, match="no NWell tie"):
        latchup.measure(path)


@pytest.mark.parametrize("rule", RULES)
def test_uncontacted_tie_does_not_count(tmp_path, capsys, rule):
    path = draw(tmp_path, rule, ties=[(-20, 0, -19, 1)], bare=[(3, 0, 4, 1)], diffusions=[(5, 0, 6, 1)])
    assert latchup.measure(path)[rule]["worst"] == pytest.approx(25, abs=0.01)
    assert run(capsys, path)[0] == 1

    path = draw(tmp_path, rule, bare=[(3, 0, 4, 1)], diffusions=[(5, 0, 6, 1)])
    with pytest.raises(latchup.LatchupError, match="no (NWell|substrate) tie"):
        latchup.measure(path)


@pytest.mark.parametrize("rule, message", [("LU.a", "no NWell tie in the NWell at"), ("LU.b", "no substrate tie")])
def test_missing_tie(tmp_path, capsys, rule, message):
    path = draw(tmp_path, rule, diffusions=[(5, 0, 6, 1)])
    with pytest.raises(latchup.LatchupError, match=message):
        latchup.measure(path)

    status, out, err = run(capsys, path)
    assert status == 2 and out == ""
    assert message in err


def test_inputs_that_cannot_be_checked(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    cases = [
        ([tmp_path / "absent.gds"], "no such file"),
        ([garbled], "KLayout cannot read it"),
        ([draw(tmp_path, "LU.b", ties=[(0, 0, 1, 1)], diffusions=[(5, 0, 6, 1)]), "--top", "nocell"], "no cell named nocell"),
        ([write(tmp_path / "ties.gds", tie("LU.b", 0, 0, 1, 1) + tie("LU.a", 0, 5, 1, 6) + [("NWell", (-1, 4, 2, 7))])], "no diffusion"),
        ([write(tmp_path / "two.gds", tie("LU.b", 0, 0, 1, 1) + diffusion("LU.b", 5, 0, 6, 1), tops=("one", "two"))], "2 top cells"),
    ]
    for arguments, message in cases:
        status, out, err = run(capsys, *arguments)
        assert status == 2 and out == "", arguments
        assert message in err, err

    with pytest.raises(latchup.LatchupError, match="KLayout cannot read it"):
        latchup.measure(garbled)


@pytest.mark.parametrize("limit", ["0", "-20", "nan"])
def test_limit_must_be_a_positive_distance(tmp_path, capsys, limit):
    path = draw(tmp_path, "LU.b", ties=[(0, 0, 1, 1)], diffusions=[(5, 0, 6, 1)])
    assert run(capsys, path, "--limit", limit)[0] == 2


def test_disc_stays_inside_the_circle():
    radius = 20000
    points = list(latchup.disc(radius).each_point_hull())
    assert max(math.hypot(point.x, point.y) for point in points) <= radius

    inradius = min(
        abs(first.x * second.y - second.x * first.y) / math.hypot(second.x - first.x, second.y - first.y)
        for first, second in zip(points, points[1:] + points[:1])
    )
    assert inradius > radius - 2


def test_script_exit_codes(tmp_path):
    for gap, code in [(19.95, 0), (20.05, 1)]:
        path = draw(tmp_path, "LU.b", ties=[(0, 0, 1, 1)], diffusions=[(gap - 1, 0, gap + 1, 1)])
        done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=120)
        assert done.returncode == code, done.stdout + done.stderr
        lines = done.stdout.splitlines()
        assert lines[0] == "LU.a none (no P+ Activ in NWell)"
        assert lines[1] == f"LU.b worst {gap:.3f} um at ({gap + 1:.2f}, 0.50)"

    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")], capture_output=True, text=True, timeout=120)
    assert done.returncode == 2 and "no such file" in done.stderr


def test_row_of_built_cells(tmp_path):
    sources = [BUILT / "hv_tap_1.gds", BUILT / "hv_inv_1.gds"]
    missing = [str(path) for path in sources if not path.is_file()]
    assert not missing, f"the row needs the built cells: {missing}"

    layout = db.Layout()
    for path in sources:
        layout.read(str(path))
    inverters = [0.48 + 1.44 * k for k in range(13)]
    taps = [0.0, 0.48 + 1.44 * 13]
    row = layout.create_cell("interlock")
    for name, places in [("hv_tap_1", taps), ("hv_inv_1", inverters)]:
        for x in places:
            row.insert(db.DCellInstArray(layout.cell(name).cell_index(), db.DTrans(x, 0)))
    path = tmp_path / "row.gds"
    layout.write(str(path))

    # Activ of the cells in their own frames, read from their GDS
    expected = {
        "p_diffusion": [(x + 0.155, 3.16, x + 1.285, 4.22) for x in inverters],
        "n_diffusion": [(x + 0.155, 0.27, x + 1.285, 0.77) for x in inverters],
        "nwell_ties": [(x + 0.11, 2.03, x + 0.37, 2.50) for x in taps],
        "substrate_ties": [(x + 0.11, 0.96, x + 0.37, 1.43) for x in taps],
    }
    layout, cell = latchup.load(path)
    classes = latchup.classify(layout, cell)
    assert classes["wells"].count() == 1
    for name, boxes in expected.items():
        region = db.Region([db.DBox(*box).to_itype(layout.dbu) for box in boxes])
        assert (classes[name] ^ region).is_empty(), name

    # the middle of the row, over the seventh inverter, is equally far from the ties of both taps
    half = (taps[1] + 0.11 - 0.37) / 2
    results = latchup.measure(path)
    assert results["LU.a"]["worst"] == pytest.approx(math.hypot(half, 4.22 - 2.50), abs=0.01)
    assert results["LU.b"]["worst"] == pytest.approx(math.hypot(half, 0.96 - 0.27), abs=0.01)
    assert results["LU.a"]["at"] == pytest.approx((0.37 + half, 4.22), abs=0.02)
    assert results["LU.b"]["at"] == pytest.approx((0.37 + half, 0.27), abs=0.02)
