"""Build steps of the library, as the Makefile calls them."""

import argparse
import shutil
import sys

from voles import euler, layout, lef, library, netlist, network, template, verilog
from voles.liberty_view import plain
from voles.template import ROOT

VIEWS = ROOT / "build" / "views"
GDS = ROOT / "build" / "gds"
COMMITTED = {"cdl": "cdl", "macros": "macros", "lef": "lef", "verilog": "verilog", "lib": "lib"}


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def views(cells):
    """CDL and macro of every cell under build/views."""
    for cell in cells.values():
        if isinstance(cell, library.Hand):
            write(VIEWS / "macros" / f"{cell.name}.rb", cell.macro.read_text())
            continue
        built, trail, sizes = library.sized(cell)
        write(VIEWS / "cdl" / f"{cell.name}.cdl", netlist.cdl(cell.name, built, sizes))
        write(VIEWS / "macros" / f"{cell.name}.rb", layout.macro(layout.plan(cell.name, built, trail, sizes)))


def models(cells):
    """Verilog of every cell under build/views, its path delays and timing checks from the committed typical Liberty."""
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
        schematic = cell.netlist if isinstance(cell, library.Hand) else ROOT / "cdl" / f"{cell.name}.cdl"
        kind = cell.kind if isinstance(cell, library.Hand) else "CORE"
        write(VIEWS / "lef" / f"{cell.name}.lef", lef.cell_lef(GDS / f"{cell.name}.gds", schematic, cell.name, kind))


def install(chosen):
    """Copy the built views over the committed tree, the step before a commit."""
    for view in chosen or COMMITTED:
        folder = COMMITTED[view]
        for built in sorted((VIEWS / view).glob("*")):
            target = ROOT / folder / built.name
            if not target.exists() or target.read_bytes() != built.read_bytes():
                shutil.copyfile(built, target)
                print(f"updated {target.relative_to(ROOT)}")


def order(cells, names):
    """Let the trail search choose the series orders of each named cell once, and record them."""
    for name in names:
        cell = cells.get(name)
        if not isinstance(cell, library.Generated):
            raise SystemExit(f"{name} is not a generated cell of cells/library.yaml")
        built = network.synthesise(cell.function, cell.inputs, cell.output, cell.drive)
        orders, trail = euler.choose(built)
        library.record_stack(name, orders)
        print(f"{name}: stack {orders}, gate order {' '.join(trail.gates)}, {trail.cost} breaks")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m voles.cli")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("cells", help="print the cell names")
    commands.add_parser("views", help="write CDL and macros under build/views")
    commands.add_parser("verilog", help="write Verilog under build/views from the committed typical Liberty")
    commands.add_parser("lef", help="write LEF under build/views/lef from build/gds")
    copy = commands.add_parser("install", help="copy build/views over the committed views")
    copy.add_argument("views", nargs="*", choices=sorted(COMMITTED))
    chosen = commands.add_parser("order", help="choose and record the stack order of cells")
    chosen.add_argument("names", nargs="+")
    args = parser.parse_args(argv)
    try:
        cells = library.read()
        if args.command == "cells":
            print(" ".join(cells))
        elif args.command == "views":
            views(cells)
        elif args.command == "verilog":
            models(cells)
        elif args.command == "lef":
            abstracts(cells)
        elif args.command == "install":
            install(args.views)
        elif args.command == "order":
            order(cells, args.names)
    except (library.LibraryError, layout.LayoutError, ValueError, OSError) as error:
        print(f"voles: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
