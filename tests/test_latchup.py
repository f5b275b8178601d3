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


@pytest.mark.parametrize("rule", RULES)
@pytest.mark.parametrize("gap, code", [(19.999, 0), (20.0, 0), (20.001, 1)])
def test_limit_to_the_nanometre(tmp_path, capsys, rule, gap, code):
    path = draw(tmp_path, rule, ties=[(0, 0, 1, 1)], diffusions=[(gap - 1, 0, gap + 1, 1)])
    status, out, err = run(capsys, path)
    assert status == code, out + err
    assert f"{rule} worst {gap:.3f} um" in out


def assert_worst(result, expected):
    """The reported worst distance bounds the true one from above, by at most the tolerance."""
    assert expected - 1e-6 <= result["worst"] <= expected + latchup.TOLERANCE + 1e-6


@pytest.mark.parametrize("rule", RULES)
@pytest.mark.parametrize("reverse", [False, True])
def test_same_diffusion_with_other_ties(tmp_path, rule, reverse):
    # the two diffusions are drawn alike. The first lies 6 um from ties at both ends, so its centre is
    # farther from a tie than that of the second, whose one tie stands 5 um above its centre but whose
    # lower corners lie 4.5 um aside and 5.5 um below that tie
    ties, diffusions = [(-2, 0, -1, 1), (11, 0, 12, 1), (54.5, 5.5, 55.5, 6.5)], [(0, 0, 10, 1), (50, 0, 60, 1)]
    if reverse:
        ties, diffusions = ties[::-1], diffusions[::-1]
    result = latchup.measure(draw(tmp_path, rule, ties=ties, diffusions=diffusions))[rule]
    assert_worst(result, math.hypot(4.5, 5.5))
    assert result["at"][1] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("rule", RULES)
def test_long_diffusion_between_three_ties(tmp_path, rule):
    # one tie stands 1 um above the middle of a diffusion 40 um long, the others 1 um beyond its ends. On
    # the lower edge the middle one and the right one are equally far where (x - 20.5)^2 + 2^2 = (41 - x)^2,
    # that is at x = 1256.75 / 41, and the left half mirrors it
    ties = [(19.5, 2, 20.5, 3), (-2, 0, -1, 1), (41, 0, 42, 1)]
    result = latchup.measure(draw(tmp_path, rule, ties=ties, diffusions=[(0, 0, 40, 1)]))[rule]
    assert_worst(result, 41 - 1256.75 / 41)


@pytest.mark.parametrize("rule", RULES)
def test_far_tie(tmp_path, rule):
    wells = [(-5, -5, 160, 5)]
    result = latchup.measure(draw(tmp_path, rule, ties=[(0, 0, 1, 1)], diffusions=[(150, 0, 151, 1)], wells=wells))[rule]
    assert_worst(result, 150)


def test_slanted_tie(tmp_path):
    # the diffusion's far corner (6, 6) is nearest to the tie's side on x + y = 4
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("interlock")
    triangle = db.DPolygon([db.DPoint(0, 0), db.DPoint(4, 0), db.DPoint(0, 4)])
    for layer in ("Activ", "pSD"):
        cell.shapes(layout.layer(*latchup.LAYERS[layer])).insert(triangle)
    cell.shapes(layout.layer(*latchup.LAYERS["Cont"])).insert(db.DBox(0.5, 0.5, 0.66, 0.66))
    cell.shapes(layout.layer(*latchup.LAYERS["Activ"])).insert(db.DBox(5, 5, 6, 6))
    path = tmp_path / "slanted.gds"
    layout.write(str(path))

    result = latchup.measure(path)["LU.b"]
    assert_worst(result, (6 + 6 - 4) / math.sqrt(2))
    assert result["at"] == pytest.approx((6, 6), abs=0.01)


@pytest.mark.parametrize("rule", RULES)
def test_worst_inside_the_diffusion(tmp_path, rule):
    # on y = 5 the left tie's edge at x = -0.5 and the corners (8, -0.5) and (8, 10.5) of the other two are
    # equally far where (x + 0.5)^2 = (8 - x)^2 + 5.5^2, that is at x = 94 / 17, inside the diffusion and
    # farther than any point of its edges
    ties = [(-0.7, 4.9, -0.5, 5.1), (8, -0.7, 8.2, -0.5), (8, 10.5, 8.2, 10.7)]
    wells = [(-5, -5, 15, 15)]
    result = latchup.measure(draw(tmp_path, rule, ties=ties, diffusions=[(0, 0, 10, 10)], wells=wells))[rule]
    assert_worst(result, 94 / 17 + 0.5)
    assert result["at"] == pytest.approx((94 / 17, 5), abs=0.01)


def test_distance_to_a_slanted_tie():
    piece = db.SimplePolygon([db.Point(0, 0), db.Point(4000, 0), db.Point(0, 4000)])
    shape = latchup.convex_shape(piece)
    assert latchup.distance(shape, 1000, 1000) == 0
    assert latchup.distance(shape, 3000, 3000) == pytest.approx(1000 * math.sqrt(2))
    assert latchup.distance(shape, -3000, -4000) == pytest.approx(5000)
    assert latchup.distance(shape, 6000, -1000) == pytest.approx(math.hypot(2000, 1000))


@pytest.mark.parametrize("layer, message", [("Activ", "no diffusion"), ("Cont", "no NWell tie"), ("pSD", "no substrate tie")])
def test_missing_layer(tmp_path, capsys, layer, message):
    shapes = tie("LU.b", 0, 0, 1, 1) + diffusion("LU.b", 5, 0, 6, 1) + tie("LU.a", 0, 14, 1, 15) + diffusion("LU.a", 5, 14, 6, 15)
    shapes += [("NWell", (-5, 10, 40, 20))]
    path = write(tmp_path / "block.gds", [(name, box) for name, box in shapes if name != layer])

    status, out, err = run(capsys, path)
    assert status == 2 and out == ""
    assert message in err


def needs_splits(path):
    """The fewest splits a piece may take for the search to settle on the drawn block."""
    for splits in range(200):
        latchup.SPLITS = splits
        try:
            return splits, latchup.measure(path)
        except latchup.LatchupError as error:
            assert "is not settled after" in str(error)
    raise AssertionError("the search did not settle within 200 splits")


def test_unsettled_search_fails(tmp_path, capsys, monkeypatch):
    # the tie on the right stands 3 um higher, so on the diffusion's lower edge the two ties are equally far
    # where (x - 1)^2 = (20 - x)^2 + 3^2, that is at x = 408 / 38
    monkeypatch.setattr(latchup, "SPLITS", latchup.SPLITS)
    path = draw(tmp_path, "LU.b", ties=[(0, 0, 1, 1), (20, 3, 21, 4)], diffusions=[(8, 0, 13, 1)])
    splits, results = needs_splits(path)
    assert splits > 1
    assert_worst(results["LU.b"], 408 / 38 - 1)

    latchup.SPLITS = splits - 1
    status, out, err = run(capsys, path)
    assert status == 2 and out == ""
    assert f"is not settled after {splits - 1} splits" in err


def polygon_distance(points, x, y):
    inside = False
    nearest = math.inf
    for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1]):
        if (ay > y) != (by > y) and x < ax + (y - ay) * (bx - ax) / (by - ay):
            inside = not inside
        ex, ey = bx - ax, by - ay
        along = max(0.0, min(1.0, ((x - ax) * ex + (y - ay) * ey) / (ex * ex + ey * ey)))
        nearest = min(nearest, math.hypot(x - ax - along * ex, y - ay - along * ey))
    return 0.0 if inside else nearest


@pytest.mark.parametrize("seed", range(6))
def test_agrees_with_sampling(tmp_path, seed):
    # boxes and boxes with a cut corner at random places, sampled every 0.02 um inside and every 0.005 um
    # along the edges of the diffusion, so the true worst lies at most 0.02 / sqrt(2) + 0.0025 um above the
    # greatest sample
    rng = random.Random(seed)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("interlock")
    layers = {name: layout.layer(*latchup.LAYERS[name]) for name in ("Activ", "pSD", "Cont")}

    taken = db.Region()
    drawn = {"tie": [], "diffusion": []}
    for kind, count, largest in [("tie", 5, 1500), ("diffusion", 3, 3000)]:
        while len(drawn[kind]) < count:
            x, y = rng.randint(0, 15000), rng.randint(0, 15000)
            width, height = rng.randint(300, largest), rng.randint(300, largest)
            cut = rng.choice([0, min(width, height) // 2])
            points = [(x, y), (x + width, y), (x + width, y + height - cut), (x + width - cut, y + height), (x, y + height)]
            polygon = db.Polygon([db.Point(*point) for point in dict.fromkeys(points)])
            if (db.Region(polygon).sized(300) & taken).is_empty():
                taken.insert(polygon)
                drawn[kind].append([(point.x, point.y) for point in polygon.each_point_hull()])
                cell.shapes(layers["Activ"]).insert(polygon)
                if kind == "tie":
                    cell.shapes(layers["pSD"]).insert(polygon)
                    cell.shapes(layers["Cont"]).insert(db.Box(x + 60, y + 60, x + 220, y + 220))
    path = tmp_path / "random.gds"
    layout.write(str(path))

    def nearest(x, y):
        return min(polygon_distance(points, x, y) for points in drawn["tie"])

    sampled = 0.0
    for points in drawn["diffusion"]:
        xs, ys = [x for x, _ in points], [y for _, y in points]
        inner = [(x, y) for x in range(min(xs), max(xs) + 1, 20) for y in range(min(ys), max(ys) + 1, 20) if polygon_distance(points, x, y) == 0]
        edges = []
        for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1]):
            steps = math.ceil(math.hypot(bx - ax, by - ay) / 5)
            edges += [(ax + (bx - ax) * k / steps, ay + (by - ay) * k / steps) for k in range(steps)]
        sampled = max(sampled, max(nearest(x, y) for x, y in inner + edges))

    worst = latchup.measure(path)["LU.b"]["worst"]
    assert sampled * 0.001 <= worst + 1e-6
    assert worst <= sampled * 0.001 + 0.02 / math.sqrt(2) + 0.0025 + latchup.TOLERANCE


@pytest.mark.parametrize("rows, expected", [
    # each tie is nearest at one corner, so the three interpolants are equal at the centre
    ([(0, 2, 2), (2, 0, 2), (2, 2, 0)], 4 / 3),
    # two ties, equal halfway along the first side
    ([(0, 2, 0), (2, 0, 0)], 1),
    # one tie nearer everywhere, which peaks at a corner
    ([(1, 2, 3), (4, 5, 6)], 3),
])
def test_bound_through_interpolants(rows, expected):
    assert latchup.interpolated_bound(rows) == pytest.approx(expected)
    assert latchup.interpolated_bound(rows[::-1]) == pytest.approx(expected)


ROW_HEIGHT = 4.62
GROUP = [("hv_tap_1", 0.0), ("hv_inv_1", 0.48), ("hv_aoi21_1", 1.92), ("hv_inv_1", 5.28)]
GROUP_WIDTH = 6.72
ROWS, GROUPS = 41, 122
GAP = (0, 61)


def generated_block(path, removed=None):
    """ROWS rows of GROUPS groups and a closing tap, odd rows flipped, without the tap of group removed[1]
    in row removed[0]."""
    names = sorted({name for name, _ in GROUP})
    missing = [name for name in names if not (BUILT / f"{name}.gds").is_file()]
    assert not missing, f"the block needs the built cells: {missing}"

    layout = db.Layout()
    for name in names:
        layout.read(str(BUILT / f"{name}.gds"))
    top = layout.create_cell("interlock")
    for row in range(ROWS):
        places = [(name, group, group * GROUP_WIDTH + x) for group in range(GROUPS) for name, x in GROUP]
        places.append(("hv_tap_1", GROUPS, GROUPS * GROUP_WIDTH))
        for name, group, x in places:
            if name == "hv_tap_1" and (row, group) == removed:
                continue
            if row % 2:
                placement = db.DTrans(db.DTrans.M0, x, (row + 1) * ROW_HEIGHT)
            else:
                placement = db.DTrans(x, row * ROW_HEIGHT)
            top.insert(db.DCellInstArray(layout.cell(name).cell_index(), placement))
    layout.write(str(path))
    return top.child_instances()


def test_generated_block(tmp_path):
    # Activ of the cells in their own frames, which the arithmetic below reads
    activ = {
        "hv_tap_1": [(0.11, 0.96, 0.37, 1.43), (0.11, 2.03, 0.37, 2.50)],
        "hv_inv_1": [(0.155, 0.27, 1.285, 0.77), (0.155, 3.16, 1.285, 4.22)],
        "hv_aoi21_1": [(0.31, 0.27, 2.11, 1.27), (2.11, 0.27, 3.05, 0.77), (0.31, 2.10, 3.05, 4.22)],
    }
    for name, boxes in activ.items():
        layout = db.Layout()
        layout.read(str(BUILT / f"{name}.gds"))
        drawn = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*latchup.LAYERS["Activ"])))
        assert (drawn ^ db.Region([db.DBox(*box).to_itype(layout.dbu) for box in boxes])).is_empty(), name

    assert generated_block(tmp_path / "block.gds") == ROWS * (len(GROUP) * GROUPS + 1) >= 20000
    assert generated_block(tmp_path / "gap.gds", removed=GAP) == ROWS * (len(GROUP) * GROUPS + 1) - 1

    # between the ties of two taps (x 0.37 and 6.72 + 0.11 of a group) the middle is 3.23 um from both, at
    # x 3.60, where the aoi21 (x 2.23 to 4.97) has N+ Activ down to y 0.27 and P+ Activ up to y 4.22. The
    # substrate tie starts at y 0.96 and the NWell tie ends at 2.50. Rows pair up by their shared rails and
    # wells, and the taps of a neighbouring row stand at the same x but farther off in y.
    half = (GROUP_WIDTH + 0.11 - 0.37) / 2
    results = latchup.measure(tmp_path / "block.gds")
    assert_worst(results["LU.a"], math.hypot(half, 4.22 - 2.50))
    assert_worst(results["LU.b"], math.hypot(half, 0.96 - 0.27))
    for result in results.values():
        offset = result["at"][0] % GROUP_WIDTH
        assert offset == pytest.approx(3.60, abs=0.01)

    # the tap of group 61 in row 0 is gone, which leaves its 0.48 um slot empty at x = 61 * 6.72.
    # LU.b: row 0 has no row below, and row 1's substrate ties lie beyond its NWell, 7.81 - 0.27 = 7.54 um
    # above the bottom of the N+ Activ. The N+ Activ nearest the slot ends 0.155 um to its left (inverter at
    # -1.44) and starts 0.155 um to its right (inverter at 0.48), each 6.72 - 0.37 - 0.155 = 6.195 um from
    # the tie beyond.
    # LU.a: row 1 shares the NWell and keeps its tap above the slot, with its tie's lower left corner at
    # (0.11, 2 * 4.62 - 2.50 = 6.74). The aoi21 left of the slot (at -4.80) ends at x -1.75, which lies 4.60
    # um right of the upper right corner (-6.35, 2.50) of row 0's tie beyond and 1.86 um left of row 1's.
    # Up that edge the two ties are equally far at height y, where 4.60^2 + (y - 2.50)^2 = 1.86^2 +
    # (6.74 - y)^2, and the aoi21 right of the slot mirrors it.
    slot = GAP[1] * GROUP_WIDTH
    height = (1.86**2 + 6.74**2 - 4.60**2 - 2.50**2) / (2 * (6.74 - 2.50))
    results = latchup.measure(tmp_path / "gap.gds")
    assert_worst(results["LU.a"], math.hypot(4.60, height - 2.50))
    assert_worst(results["LU.b"], math.hypot(GROUP_WIDTH - 0.37 - 0.155, 0.96 - 0.27))
    assert min(abs(results["LU.a"]["at"][0] - x) for x in (slot - 1.75, slot + 1.92 + 0.31)) < 0.01
    assert min(abs(results["LU.b"]["at"][0] - x) for x in (slot - 0.155, slot + 0.48 + 0.155)) < 0.01
    assert results["LU.b"]["at"][1] == pytest.approx(0.27, abs=0.01)
