"""Build steps of the library, as the Makefile calls them."""

import argparse
import shutil
import sys
import tomllib
from pathlib import Path

from voles import euler, layout, lef, library, netlist, template
from voles.template import ROOT

VIEWS = ROOT / "build" / "views"
GDS = ROOT / "build" / "gds"
SIGNOFF = ROOT / "signoff" / "voles.toml"
COMMITTED = {"cdl": "cdl", "macros": "macros", "lef": "lef", "verilog": "verilog", "lib": "lib"}
PER_CELL = {"cdl": ".cdl", "macros": ".rb", "lef": ".lef", "verilog": ".v"}


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def refusal(name, error):
    text = str(error)
    return text if text.startswith(f"{name}:") or text.startswith(f"{name} ") else f"{name}: {text}"


def views(cells):
    """CDL and macro of every cell under build/views. Every cell is built first, and nothing is written
    while any of them is refused."""
    texts, refused = {}, []
    for cell in cells.values():
        try:
            if isinstance(cell, library.Hand):
                texts[VIEWS / "macros" / f"{cell.name}.rb"] = cell.macro.read_text()
                continue
            built, trail, sizes = library.sized(cell)
            cdl = netlist.cdl(cell.name, built, sizes)
            ruby = layout.macro(layout.plan(cell.name, built, trail, sizes))
        except (ValueError, OSError) as error:
            refused.append(refusal(cell.name, error))
            continue
        texts[VIEWS / "cdl" / f"{cell.name}.cdl"] = cdl
        texts[VIEWS / "macros" / f"{cell.name}.rb"] = ruby
    if refused:
        raise library.LibraryError("\n".join(refused))

    # views of cells that left the library must not be installed or compared
    for view in ("cdl", "macros"):
        for old in sorted((VIEWS / view).glob(f"*{PER_CELL[view]}")):
            if old.stem not in cells:
                old.unlink()
    for path, text in texts.items():
        write(path, text)


def macro_of(cell):
    """The macro that draws a cell: a hand cell's own, else the committed one, else the one just built."""
    if isinstance(cell, library.Hand):
        return cell.macro
    committed = ROOT / "macros" / f"{cell.name}.rb"
    return committed if committed.exists() else VIEWS / "macros" / f"{cell.name}.rb"


def schematic_of(cell):
    if isinstance(cell, library.Hand):
        return cell.netlist
    committed = ROOT / "cdl" / f"{cell.name}.cdl"
    return committed if committed.exists() else VIEWS / "cdl" / f"{cell.name}.cdl"


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def rules(cells):
    """Make rules that draw each cell's GDS from its macro. A hand cell is drawn again whenever the cell
    list changes, because its entry may name another macro."""
    lines = ["# written by python -m voles.cli rules from cells/library.yaml", ""]
    for cell in cells.values():
        source = macro_of(cell)
        if Path(source).is_relative_to(VIEWS):
            needs = "build/views/.made"
        elif isinstance(cell, library.Hand):
            needs = f"{relative(source)} cells/library.yaml"
        else:
            needs = f"{relative(source)}"
        lines += [f"build/gds/{cell.name}.gds: {needs} $(DRAWN_BY)", f"\t$(call draw,{relative(source)})", ""]
    write(VIEWS / "gds.mk", "\n".join(lines))


def extraction(cells, config=SIGNOFF):
    """A configuration for signoff extract that takes a new cell's schematic from build/views until it is
    committed. A cell that the signoff configuration does not list is refused, because signoff judges only
    the cells listed there."""
    text = Path(config).read_text()
    listed = tomllib.loads(text).get("library", {}).get("cells", [])
    missing = [name for name in cells if name not in listed]
    if missing:
        raise library.LibraryError("\n".join(f"{name}: not in the [library] cells of {relative(config)}, so signoff "
                                              "neither extracts nor judges it" for name in missing))
    for cell in cells.values():
        source = schematic_of(cell)
        if Path(source).is_relative_to(VIEWS):
            text += f'\n[[cell]]\nname = "{cell.name}"\nschematic = "{relative(source)}"\n'
    write(VIEWS / "extract.toml", f"# written by python -m voles.cli extract from {relative(config)}\n" + text)


def models(cells):
    """Verilog of every cell under build/views, its path delays and timing checks from the committed typical Liberty."""
    from voles import verilog
    from voles.liberty_view import plain

    typical = verilog.read_liberty(verilog.TYPICAL)
    named = {plain(group.args[0]) for group in typical.get_groups("cell")}
    missing = sorted(name for name in cells if name not in named)
    if missing:
        raise ValueError(f"{verilog.TYPICAL.name} has no {', '.join(missing)}; make views characterises a new "
                         "cell and installs its Liberty before its Verilog is written")
    for cell in cells.values():
        if isinstance(cell, library.Hand) and cell.flop:
            pins = cell.flop
            text = verilog.flop(cell.name, pins.clock, pins.data, pins.clear, pins.q, pins.q_n, typical)
        elif isinstance(cell, library.Hand):
            text = verilog.constant(cell.name, cell.outputs)
        else:
            text = verilog.combinational(cell.name, cell.function, cell.inputs, cell.output, typical)
        write(VIEWS / "verilog" / f"{cell.name}.v", text)


def abstracts(cells):
    """LEF of every built cell and of the site, under build/views/lef."""
    write(VIEWS / "lef" / f"{template.get('site', 'name')}.lef", lef.site_lef())
    for cell in cells.values():
        schematic = schematic_of(cell)
        kind = cell.kind if isinstance(cell, library.Hand) else "CORE"
        write(VIEWS / "lef" / f"{cell.name}.lef", lef.cell_lef(GDS / f"{cell.name}.gds", schematic, cell.name, kind))


def install(cells, chosen):
    """Copy the built views of the library's cells over the committed tree, the step before a commit."""
    site = f"{template.get('site', 'name')}.lef"
    for view in chosen or COMMITTED:
        folder = COMMITTED[view]
        for built in sorted((VIEWS / view).glob("*")):
            if view in PER_CELL and built.name != site and (built.suffix != PER_CELL[view] or built.stem not in cells):
                print(f"not installed: {relative(built)} is not a view of a cell of cells/library.yaml")
                continue
            target = ROOT / folder / built.name
            if not target.exists() or target.read_bytes() != built.read_bytes():
                shutil.copyfile(built, target)
                print(f"updated {target.relative_to(ROOT)}")


def order(cells, names):
    """Let the trail search choose the series orders of each named cell once, and record them. Every name
    is checked and ordered before any is recorded."""
    wrong = [name for name in names if not isinstance(cells.get(name), library.Generated)]
    if wrong:
        raise library.LibraryError("\n".join(f"{name}: not a generated cell of cells/library.yaml" for name in wrong))
    chosen = {name: library.chosen_order(cells[name]) for name in names}
    for name, (orders, trail) in chosen.items():
        library.record_stack(name, orders)
        searched = "" if trail.complete else f", the best found within {euler.LIMIT} candidates"
        print(f"{name}: stack {orders}, gate order {' '.join(trail.gates)}, {trail.cost} breaks{searched}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m voles.cli")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("cells", help="print the cell names")
    commands.add_parser("views", help="write CDL and macros under build/views")
    commands.add_parser("verilog", help="write Verilog under build/views from the committed typical Liberty")
    commands.add_parser("lef", help="write LEF under build/views/lef from build/gds")
    commands.add_parser("rules", help="write the make rules that draw each GDS, build/views/gds.mk")
    commands.add_parser("extract", help="write build/views/extract.toml, the configuration for signoff extract")
    copy = commands.add_parser("install", help="copy build/views over the committed views")
    copy.add_argument("views", nargs="*", choices=sorted(COMMITTED))
    chosen = commands.add_parser("order", help="choose and record the stack order of cells")
    chosen.add_argument("names", nargs="+")
    args = parser.parse_args(argv)
    try:
        template.load(template.PATH)
        cells = library.read()
        if args.command == "cells":
            print(" ".join(cells))
        elif args.command == "views":
            views(cells)
        elif args.command == "verilog":
            models(cells)
        elif args.command == "lef":
            abstracts(cells)
        elif args.command == "rules":
            rules(cells)
        elif args.command == "extract":
            extraction(cells)
        elif args.command == "install":
            install(cells, args.views)
        elif args.command == "order":
            order(cells, args.names)
    except (ValueError, OSError) as error:
        for line in str(error).splitlines():
            print(f"voles: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
