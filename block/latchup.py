"""Diffusion-to-tie distance of a routed block against LU.a and LU.b (SG13G2 Layout Rules, section 7.2.2)."""

import argparse
import heapq
import itertools
import math
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0)}
LIMIT = 20.0

RULES = {"LU.a": "P+ Activ in NWell", "LU.b": "N+ Activ in PWell"}

# the reported worst distance lies at most TOLERANCE above the true one (um)
TOLERANCE = 0.00001

# grid pitches of the tie and well indexes (um)
TIE_PITCH = 4.0
WELL_PITCH = 16.0

# triangles one piece of diffusion may be split into before the search gives up
SPLITS = 20000

# most ties in a triangle for the bound through their interpolants, beyond which the vertex bound serves
CLOSE = 5

# a 512-gon inside the circle falls short of it by 0.0004 um at 20 um, and truncating its
# vertices toward the centre costs at most 0.0014 um more
SIDES = 512


class LatchupError(Exception):
    pass


def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise LatchupError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LatchupError(f"{path}: KLayout cannot read it ({str(error).strip()})") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise LatchupError(f"{path}: no cell named {top}")
        return layout, cell

    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        names = ", ".join(layout.cell(index).name for index in tops) or "none"
        raise LatchupError(f"{path}: {len(tops)} top cells ({names}), so --top must name one")
    return layout, layout.cell(tops[0])


def shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def contacted(ties, contacts):
    return ties.overlapping(contacts)


def classify(layout, cell):
    activ = shapes(layout, cell, "Activ")
    index = layout.find_layer(*LAYERS["Cont"])
    contacts = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    psd = shapes(layout, cell, "pSD")

    # wells that meet only at a corner stay apart, so neither lends its ties to the other
    wells = shapes(layout, cell, "NWell")
    wells.min_coherence = True
    wells.merge()

    return {
        "wells": wells,
        "p_diffusion": activ & psd & wells,
        "nwell_ties": contacted((activ & wells) - psd, contacts),
        "n_diffusion": activ - psd - wells,
        "substrate_ties": contacted((activ & psd) - wells, contacts),
    }


def disc(radius):
    points = []
    for k in range(SIDES):
        angle = 2 * math.pi * k / SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def inside_point(region):
    polygons = sorted(region.each_merged(), key=lambda polygon: (-polygon.area(), polygon.bbox().left, polygon.bbox().bottom))
    polygon = polygons[0]
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    return next(polygon.each_point_hull())


def location(region, dbu):
    point = inside_point(region)
    return (round(point.x * dbu, 3), round(point.y * dbu, 3))


def grow(ties, radius):
    # Region.minkowski_sum costs milliseconds a polygon, so each distinct tie shape is grown once
    # and moved to its places
    shape = disc(radius)
    grown = db.Region()
    templates = {}
    for polygon in ties.each():
        corner = polygon.bbox().p1
        key = polygon.moved(-corner.x, -corner.y)
        if key not in templates:
            templates[key] = list(db.Region(key).minkowski_sum(shape).merged().each())
        for piece in templates[key]:
            grown.insert(piece.moved(corner.x, corner.y))
    return grown


def outline(piece):
    points = [(point.x, point.y) for point in piece.each_point()]
    area = sum(ax * by - bx * ay for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1]))
    if area < 0:
        points.reverse()
    return points


def convex_shape(piece):
    box = piece.bbox()
    hull = None if piece.is_box() else tuple(outline(piece))
    return (box.left, box.bottom, box.right, box.top, hull)


def hull_distance(hull, x, y):
    nearest = math.inf
    inside = True
    for (ax, ay), (bx, by) in zip(hull, hull[1:] + hull[:1]):
        ex, ey = bx - ax, by - ay
        px, py = x - ax, y - ay
        if ex * py - ey * px < 0:
            inside = False
        along = min(1.0, max(0.0, (px * ex + py * ey) / (ex * ex + ey * ey)))
        nearest = min(nearest, math.hypot(px - along * ex, py - along * ey))
    return 0.0 if inside else nearest


def distance(shape, x, y):
    left, bottom, right, top, hull = shape
    if hull is not None:
        return hull_distance(hull, x, y)
    dx = left - x if x < left else x - right if x > right else 0
    dy = bottom - y if y < bottom else y - top if y > top else 0
    return math.hypot(dx, dy)


class Grid:
    def __init__(self, pitch):
        self.pitch = pitch
        self.cells = defaultdict(list)
        self.extent = {}

    def add(self, key, box, item):
        first_i, last_i = math.floor(box.left / self.pitch), math.floor(box.right / self.pitch)
        first_j, last_j = math.floor(box.bottom / self.pitch), math.floor(box.top / self.pitch)
        for i in range(first_i, last_i + 1):
            for j in range(first_j, last_j + 1):
                self.cells[key, i, j].append(item)
        low_i, high_i, low_j, high_j = self.extent.get(key, (first_i, last_i, first_j, last_j))
        self.extent[key] = (min(low_i, first_i), max(high_i, last_i), min(low_j, first_j), max(high_j, last_j))

    def cell(self, x, y):
        return math.floor(x / self.pitch), math.floor(y / self.pitch)

    def ring(self, key, centre_i, centre_j, k):
        if k == 0:
            yield from self.cells.get((key, centre_i, centre_j), ())
            return
        for i in range(centre_i - k, centre_i + k + 1):
            yield from self.cells.get((key, i, centre_j - k), ())
            yield from self.cells.get((key, i, centre_j + k), ())
        for j in range(centre_j - k + 1, centre_j + k):
            yield from self.cells.get((key, centre_i - k, j), ())
            yield from self.cells.get((key, centre_i + k, j), ())


class Ties:
    def __init__(self, pitch):
        self.grid = Grid(pitch)
        self.shapes = []
        self.polygons = []

    def add(self, well, piece):
        self.grid.add(well, piece.bbox(), len(self.shapes))
        self.shapes.append(convex_shape(piece))
        self.polygons.append(db.Polygon(piece))

    def wells(self):
        return set(self.grid.extent)

    def around(self, well, x, y, spread):
        """Distance from (x, y) to the nearest tie of the well, and every tie of the well within that
        distance plus spread."""
        grid = self.grid
        centre_i, centre_j = grid.cell(x, y)
        low_i, high_i, low_j, high_j = grid.extent[well]
        reach = max(centre_i - low_i, high_i - centre_i, centre_j - low_j, high_j - centre_j)

        # a tie outside rings 0 to k lies at least k pitches away
        found = {}
        nearest = math.inf
        for k in range(reach + 1):
            for index in grid.ring(well, centre_i, centre_j, k):
                if index not in found:
                    found[index] = gap = distance(self.shapes[index], x, y)
                    nearest = min(nearest, gap)
            if k * grid.pitch > nearest + spread:
                break

        return nearest, [index for index, gap in found.items() if gap <= nearest + spread]


class Wells:
    def __init__(self, wells, dbu):
        self.dbu = dbu
        self.polygons = [well.to_dtype(1.0) for well in wells]
        self.grid = Grid(WELL_PITCH / dbu)
        for index, well in enumerate(wells):
            self.grid.add(None, well.bbox(), index)

    def of(self, piece):
        points = list(piece.each_point())
        x = sum(point.x for point in points) / len(points)
        y = sum(point.y for point in points) / len(points)
        centre = db.DPoint(x, y)
        for index in sorted(self.grid.cells.get((None, *self.grid.cell(x, y)), ())):
            if self.polygons[index].inside(centre):
                return index
        raise LatchupError(f"the Activ at ({x * self.dbu:.2f}, {y * self.dbu:.2f}) lies in no NWell")


def pieces(polygons, wells):
    """Convex pieces of each polygon: (corners, polygon index, well index)."""
    found = []
    for index, polygon in enumerate(polygons):
        for piece in polygon.decompose_trapezoids():
            well = None if wells is None else wells.of(piece)
            found.append((outline(piece), index, well))
    return found


def interpolated_bound(rows):
    """Greatest over the triangle of the least of the linear interpolants of rows, each a tie's
    distances at the three corners."""
    # the least of planes peaks at a corner, where two of them cross a side, or where three meet inside
    best = max(min(row[corner] for row in rows) for corner in range(3))

    for start, end in ((0, 1), (1, 2), (2, 0)):
        for first, second in itertools.combinations(rows, 2):
            slope = (first[end] - first[start]) - (second[end] - second[start])
            if slope == 0:
                continue
            along = (second[start] - first[start]) / slope
            if 0 < along < 1:
                best = max(best, min(row[start] + along * (row[end] - row[start]) for row in rows))

    for first, second, third in itertools.combinations(rows, 3):
        a = [first[corner] - second[corner] for corner in range(3)]
        b = [first[corner] - third[corner] for corner in range(3)]
        weights = [a[1] * b[2] - a[2] * b[1], a[2] * b[0] - a[0] * b[2], a[0] * b[1] - a[1] * b[0]]
        total = sum(weights)
        if total == 0:
            continue
        weights = [weight / total for weight in weights]
        if min(weights) >= 0:
            best = max(best, min(sum(weight * value for weight, value in zip(weights, row)) for row in rows))

    return best


class Search:
    def __init__(self, ties, dbu):
        self.ties = ties
        self.dbu = dbu
        self.tolerance = TOLERANCE / dbu
        self.best = -1.0
        self.point = None
        self.piece = None
        self.ceiling = 0.0
        self.bound = 0.0

    def assess(self, corners, values, piece):
        for corner in range(3):
            value = min(row[corner] for _, row in values)
            if value > self.best:
                self.best, self.point, self.piece = value, corners[corner], piece

        # the distance to one convex tie is convex, so over the triangle it peaks at a corner and
        # lies under the plane through its corner values
        least, chosen = min((max(row), number) for number, (_, row) in enumerate(values))
        if least <= self.best + self.tolerance:
            return least, values

        # a tie that cannot come nearer than that bound anywhere in the triangle, judged from its box
        # and from its corner values, never decides the nearest tie there
        span = max(math.dist(corners[first], corners[second]) for first, second in ((0, 1), (1, 2), (2, 0)))
        xs, ys = [x for x, _ in corners], [y for _, y in corners]
        low_x, high_x, low_y, high_y = min(xs), max(xs), min(ys), max(ys)
        kept = []
        for number, (shape, row) in enumerate(values):
            left, bottom, right, top, _ = shape
            apart = math.hypot(max(0, left - high_x, low_x - right), max(0, bottom - high_y, low_y - top))
            if number == chosen or max(apart, max(row) - span) < least:
                kept.append((shape, row))
        if len(kept) == 1 or len(kept) > CLOSE:
            return least, kept
        return interpolated_bound([row for _, row in kept]), kept

    def push(self, heap, upper, order, triangle, values):
        if upper <= self.best + self.tolerance:
            self.bound = max(self.bound, upper)
        else:
            heapq.heappush(heap, (-upper, order, triangle, values))

    def refine(self, corners, near, piece):
        """Search one piece until nothing in it can lie more than the tolerance above the best distance
        found so far, and return the bound that the piece was left with."""
        shapes = [self.ties.shapes[index] for index in near]
        self.bound = 0.0
        heap = []
        order = itertools.count()
        for second in range(1, len(corners) - 1):
            triangle = (corners[0], corners[second], corners[second + 1])
            values = [(shape, tuple(distance(shape, x, y) for x, y in triangle)) for shape in shapes]
            upper, kept = self.assess(triangle, values, piece)
            self.push(heap, upper, next(order), triangle, kept)

        splits = 0
        while heap:
            upper, _, triangle, values = heapq.heappop(heap)
            if -upper <= self.best + self.tolerance:
                self.bound = max(self.bound, -upper)
                break
            if splits == SPLITS:
                x, y = corners[0]
                raise LatchupError(f"the worst distance near ({x * self.dbu:.2f}, {y * self.dbu:.2f}) is not settled after {SPLITS} splits")
            splits += 1

            # halve the longest side
            start, end, other = max(((0, 1, 2), (1, 2, 0), (2, 0, 1)), key=lambda side: math.dist(triangle[side[0]], triangle[side[1]]))
            (ax, ay), (bx, by) = triangle[start], triangle[end]
            middle = ((ax + bx) / 2, (ay + by) / 2)
            rows = [(shape, row, distance(shape, *middle)) for shape, row in values]
            halves = (
                ((triangle[start], middle, triangle[other]), [(shape, (row[start], gap, row[other])) for shape, row, gap in rows]),
                ((middle, triangle[end], triangle[other]), [(shape, (gap, row[end], row[other])) for shape, row, gap in rows]),
            )
            for child, child_values in halves:
                upper, kept = self.assess(child, child_values, piece)
                self.push(heap, upper, next(order), child, kept)
        return self.bound


def setting(corners, shapes):
    """A piece and its ties, moved so that the piece's box starts at the origin."""
    x = min(x for x, _ in corners)
    y = min(y for _, y in corners)
    placed = []
    for left, bottom, right, top, hull in shapes:
        hull = () if hull is None else tuple((corner_x - x, corner_y - y) for corner_x, corner_y in hull)
        placed.append((left - x, bottom - y, right - x, top - y, hull))
    return tuple((corner_x - x, corner_y - y) for corner_x, corner_y in corners), tuple(sorted(placed))


def worst(diffusion, ties, dbu):
    """Greatest distance from a point of the diffusion pieces to the nearest tie of the same well, as
    (upper bound, attained value, point, piece index), all in database units."""
    search = Search(ties, dbu)

    # the distance from the centre of a piece's box, plus half its diagonal, bounds the piece
    coarse = []
    near = []
    for corners, _, well in diffusion:
        xs, ys = [x for x, _ in corners], [y for _, y in corners]
        half = math.hypot(max(xs) - min(xs), max(ys) - min(ys)) / 2
        nearest, found = ties.around(well, (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2, 2 * half)
        coarse.append(nearest + half)
        near.append(found)

    # a piece placed exactly like one searched before keeps that one's bound, which stays within the
    # tolerance of the best distance because the best only grows
    known = {}
    for index in sorted(range(len(diffusion)), key=coarse.__getitem__, reverse=True):
        if coarse[index] <= search.best + search.tolerance:
            search.ceiling = max(search.ceiling, coarse[index])
            break
        corners = diffusion[index][0]
        key = setting(corners, [ties.shapes[tie] for tie in near[index]])
        if key not in known:
            known[key] = search.refine(corners, near[index], index)
        search.ceiling = max(search.ceiling, known[key])

    return max(search.ceiling, search.best), search.best, search.point, search.piece


def locate(polygon, well, ties, best, point, dbu):
    """The centre of the part of the polygon that lies farther from every tie than the worst distance
    less one database unit, or the point that attained it where that part is too thin to draw."""
    box = polygon.bbox()
    half = math.hypot(box.width(), box.height()) / 2
    _, near = ties.around(well, box.center().x, box.center().y, 2 * half)
    radius = math.ceil(best) - 1
    if radius > 0:
        rest = db.Region(polygon) - grow(db.Region([ties.polygons[index] for index in near]), radius)
        if not rest.is_empty():
            return location(rest, dbu)
    return (round(point[0] * dbu, 3), round(point[1] * dbu, 3))


def measure_rule(classes, rule, dbu):
    if rule == "LU.a":
        region, tie_region = classes["p_diffusion"], classes["nwell_ties"]
        wells = Wells(list(classes["wells"].each()), dbu)
    else:
        region, tie_region = classes["n_diffusion"], classes["substrate_ties"]
        wells = None
    if region.is_empty():
        return None

    polygons = list(region.each())
    diffusion = pieces(polygons, wells)
    ties = Ties(TIE_PITCH / dbu)
    for polygon in tie_region.each():
        for piece in polygon.decompose_trapezoids():
            ties.add(None if wells is None else wells.of(piece), piece)

    tied = ties.wells()
    for well in sorted({well for _, _, well in diffusion} - tied, key=lambda well: -1 if well is None else well):
        lonely = db.Region([polygons[index] for index in sorted({index for _, index, owner in diffusion if owner == well})])
        x, y = location(lonely, dbu)
        if rule == "LU.b":
            raise LatchupError(f"no substrate tie for the N+ Activ at ({x:.2f}, {y:.2f})")
        raise LatchupError(f"no NWell tie in the NWell at ({x:.2f}, {y:.2f})")

    upper, best, point, piece = worst(diffusion, ties, dbu)
    _, index, well = diffusion[piece]
    return {"worst": round(upper * dbu, 6), "at": locate(polygons[index], well, ties, best, point, dbu)}


def measure_cell(layout, cell):
    classes = classify(layout, cell)
    if classes["p_diffusion"].is_empty() and classes["n_diffusion"].is_empty():
        raise LatchupError(f"{cell.name}: no diffusion, neither P+ Activ in NWell nor N+ Activ in PWell")
    return {rule: measure_rule(classes, rule, layout.dbu) for rule in RULES}


def measure(path, top=None):
    layout, cell = load(path, top)
    return measure_cell(layout, cell)


def verdict(results, limit):
    lines = []
    worst_rule = None
    for rule, result in results.items():
        if result is None:
            lines.append(f"{rule} none (no {RULES[rule]})")
            continue
        x, y = result["at"]
        lines.append(f"{rule} worst {result['worst']:.3f} um at ({x:.2f}, {y:.2f})")
        if worst_rule is None or result["worst"] > results[worst_rule]["worst"]:
            worst_rule = rule
    if worst_rule is None:
        raise LatchupError("no rule had diffusion to measure")

    result = results[worst_rule]
    x, y = result["at"]
    if result["worst"] > limit + 1e-9:
        lines.append(f"latchup: fail ({worst_rule} worst {result['worst']:.3f} um at ({x:.2f}, {y:.2f}), over {limit:.3f})")
        return False, lines
    lines.append(f"latchup: pass (worst {result['worst']:.3f} um of {limit:.3f})")
    return True, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.a and LU.b on a GDS: the worst distance from diffusion to a tie of its own well")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", help="cell to check, flattened (default: the only top cell)")
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest allowed distance in um (default: %(default)s)")
    options = parser.parse_args(argv)

    try:
        if not (options.limit > 0 and math.isfinite(options.limit)):
            raise LatchupError(f"--limit {options.limit} is not a positive distance")
        passed, lines = verdict(measure(options.gds, options.top), options.limit)
    except LatchupError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
