import argparse
import sys
from pathlib import Path

from . import schematic
from .design import default_path, read_sizing
from .files import replace, write_text
from .kits import Kit, KitError
from .layout.cells import cell_sizes, draw
from .layout.lef import lef_text
from .layout.rules import rules_for
from .netlist import netlist_file

VIEWS = ("netlist", "gds", "lef")


def generator(sizing_path):
    return f"python -m saa_size.build netlist from the sizing {Path(sizing_path).as_posix()}"


def netlist(kit, name, sizing_path, out):
    sizing = read_sizing(sizing_path, kit)
    cell = schematic.cell(kit, name, sizing)
    held = sorted({instance.cell for instance in cell.instances})
    library = schematic.library(kit, sizing, names=held)
    write_text(out, netlist_file(cell, generator=generator(sizing_path), library=library))


def gds(kit, name, sizing_path, out):
    sizing = read_sizing(sizing_path, kit)
    drawing = draw(kit, name, cell_sizes(name, sizing["cells"]))
    replace(out, drawing.write)


def lef(kit, name, gds_path, out):
    write_text(out, lef_text(gds_path, rules_for(kit), cell_name=name))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m saa_size.build")
    parser.add_argument("view", choices=VIEWS)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--sizing", help="sizing that the netlist and the layout are made from "
                                         "(default build/KIT/chopamp/sizing.json)")
    parser.add_argument("--gds", help="drawn layout, for the LEF view")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        kit = Kit.from_name(args.kit)
        schematic.module(args.cell)
        sizing_path = args.sizing or default_path(kit)
        if args.view == "netlist":
            netlist(kit, args.cell, sizing_path, args.out)
        elif args.view == "gds":
            gds(kit, args.cell, sizing_path, args.out)
        else:
            if not args.gds:
                parser.error("the LEF view needs --gds")
            lef(kit, args.cell, args.gds, args.out)
    except (KitError, ValueError, OSError, RuntimeError, ImportError) as error:
        print(f"error: {args.view} of {args.cell}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
