"""Diffusion-to-tie distance of a routed block against LU.a and LU.b (SG13G2 Layout Rules, section 7.2.2)."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0)}
LIMIT = 20.0

# a 512-gon inside the circle falls short of it by 0.0004 um at 20 um, and truncating its
# vertices toward the centre costs at most 0.0014 um more
SIDES = 512

RULES = {"LU.a": "P+ Activ in NWell", "LU.b": "N+ Activ in PWell"}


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
    return ties.interacting(contacts & ties)


def classify(layout, cell):
    activ = shapes(layout, cell, "Activ")
    contacts = shapes(layout, cell, "Cont")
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


def groups_of(classes, rule, dbu):
    if rule == "LU.b":
        diffusion, ties = classes["n_diffusion"], classes["substrate_ties"]
        if diffusion.is_empty():
            return []
        if ties.is_empty():
            x, y = location(diffusion, dbu)
            raise LatchupError(f"no substrate tie for the N+ Activ at ({x:.2f}, {y:.2f})")
        return [(diffusion, ties)]

    groups = []
    for well in classes["wells"].each():
        well = db.Region(well)
        diffusion = classes["p_diffusion"] & well
        if diffusion.is_empty():
            continue
        ties = classes["nwell_ties"] & well
        if ties.is_empty():
            x, y = location(diffusion, dbu)
            raise LatchupError(f"no NWell tie in the NWell at ({x:.2f}, {y:.2f})")
        groups.append((diffusion, ties))
    return groups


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


def uncovered(groups, radius):
    missed = []
    for diffusion, ties in groups:
        rest = diffusion - grow(ties, radius)
        if not rest.is_empty():
            missed.append((rest, ties))
    return missed


def union(groups):
    region = db.Region()
    for diffusion, _ in groups:
        region += diffusion
    return region.merged()


def worst(groups, dbu):
    # the upper bound is the widest diagonal of a group, enlarged for the polygon that stands in for the circle
    diagonal = 0.0
    for diffusion, ties in groups:
        box = diffusion.bbox() + ties.bbox()
        diagonal = max(diagonal, math.hypot(box.width(), box.height()))
    low, high = 0, math.ceil(diagonal / math.cos(math.pi / SIDES)) + 4

    # diffusion covered at a failing radius lies within that radius of a tie, so only the uncovered part
    # is carried to the larger radii that follow, and with it only the ties that can still reach it
    missed = union(groups)
    for _ in range(high.bit_length()):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        remaining = uncovered(groups, middle)
        if remaining:
            low, missed = middle, union(remaining)
            groups = [(diffusion, ties.interacting(diffusion.extents(high))) for diffusion, ties in remaining]
        else:
            high = middle

    return {"worst": round(high * dbu, 6), "at": location(missed, dbu)}


def measure_cell(layout, cell):
    dbu = layout.dbu
    classes = classify(layout, cell)
    if classes["p_diffusion"].is_empty() and classes["n_diffusion"].is_empty():
        raise LatchupError(f"{cell.name}: no diffusion, neither P+ Activ in NWell nor N+ Activ in PWell")

    results = {}
    for rule in RULES:
        groups = groups_of(classes, rule, dbu)
        results[rule] = worst(groups, dbu) if groups else None
    return results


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
