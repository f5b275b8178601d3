"""Diffusion breaks of a built cell, counted in its GDS and read from its macro."""

import re
from pathlib import Path

import klayout.db as db

from voles import template


def recorded(macro_text):
    """{"n": count, "p": count} from the macro's breaks line, or None for a cell that is not a row of columns."""
    if "Voles.row(" not in macro_text:
        return None
    line = re.search(r"^\s*cell\.breaks n: \[([\d, ]*)\], p: \[([\d, ]*)\]\s*$", macro_text, re.M)
    if not line:
        raise ValueError("the macro draws a row of columns but records no breaks line")
    return {side: len([gap for gap in found.split(",") if gap.strip()]) for side, found in zip("np", line.groups())}


def counted(gds, cell_name):
    """{"n": count, "p": count}: pieces of Activ that carry a gate, less one, below and above the well edge."""
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds} is not built")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{gds} holds no cell {cell_name}")
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*template.get("layers", "Activ")))).merged()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*template.get("layers", "GatPoly"))))
    edge = round(template.get("well", "edge") / layout.dbu)
    found = {}
    for side, strip in (("n", db.Box(-10**6, -10**6, 10**7, edge)), ("p", db.Box(-10**6, edge, 10**7, 10**7))):
        pieces = activ.interacting(poly).inside(db.Region(strip))
        found[side] = max(pieces.count() - 1, 0) if pieces.count() else None
    return found
