import argparse
import sys

from .cells import cell as schematic_cell
from .files import replace, write_text
from .kits import Kit, KitError
from .layout.cells import draw
from .layout.lef import lef_text
from .layout.rules import rules_for
from .netlist import netlist_file


def netlist(kit, name, out):
    write_text(out, netlist_file(schematic_cell(kit, name), generator="python -m saa_size.build netlist"))


def gds(kit, name, out):
    drawing = draw(kit, name)
    replace(out, drawing.write)


def lef(kit, name, gds_path, out):
    write_text(out, lef_text(gds_path, rules_for(kit), cell_name=name))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m saa_size.build")
    parser.add_argument("view", choices=("netlist", "gds", "lef"))
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds", help="drawn layout, for the LEF view")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        kit = Kit.from_name(args.kit)
        if args.view == "netlist":
            netlist(kit, args.cell, args.out)
        elif args.view == "gds":
            gds(kit, args.cell, args.out)
        else:
            if not args.gds:
                parser.error("the LEF view needs --gds")
            lef(kit, args.cell, args.gds, args.out)
    except (KitError, KeyError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
