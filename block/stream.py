"""GDS of the routed block: the DEF's wires and pins through the kit's layer map, with each cell's own GDS
in place of its LEF abstract."""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db


class StreamError(Exception):
    pass


def kit_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StreamError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"
    if not path.is_file():
        raise StreamError(f"the kit's layer map {path} is missing")
    return path


def macros(def_path):
    """Names of the macros that the DEF's COMPONENTS place."""
    text = Path(def_path).read_text()
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise StreamError(f"{def_path} has no COMPONENTS section")
    found = set(re.findall(r"^\s*-\s+\S+\s+(\S+)", section[1], re.M))
    if not found:
        raise StreamError(f"{def_path} places no cell")
    return found


def stream(def_path, lefs, cells, out, top):
    for path in [def_path, *lefs, *cells]:
        if not Path(path).is_file():
            raise StreamError(f"{path} is missing")

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(kit_map())
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layout_files = [str(Path(path).resolve()) for path in cells]

    layout = db.Layout()
    layout.read(str(def_path), options)

    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != top:
        raise StreamError(f"the DEF gives top cells {[cell.name for cell in tops]}, not {top}")

    # a macro that no GDS supplied comes through as an empty cell, which would pass DRC unseen
    drawn = {Path(path).stem for path in cells}
    for name in sorted(macros(def_path)):
        if name not in drawn:
            raise StreamError(f"no GDS for {name}")
        index = layout.cell_by_name(name)
        if index is None or layout.cell(index).bbox().empty():
            raise StreamError(f"{name} has no shapes in the streamed layout")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--top", default="interlock")
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    try:
        layout = stream(args.def_path, args.lef, args.gds, args.out, args.top)
    except (StreamError, RuntimeError) as error:
        print(f"stream: {error}", file=sys.stderr)
        return 2
    top = layout.top_cells()[0]
    print(f"stream: {args.out}, {sum(1 for _ in top.each_inst())} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
