import argparse
import sys
from pathlib import Path

from .kit import KitError
from .unit import SizesError, read_sizes


def command_unit(args):
    sizes = read_sizes(args.sizes)

    from .layout.unit import draw_unit
    from .netlist import write_unit_netlist

    out = Path(args.out)
    netlist = out / "vga_unit.spice"
    write_unit_netlist(sizes, netlist, source=args.sizes)
    print(f"gemsize unit: netlist {netlist}")
    gds = draw_unit(sizes, out)
    print(f"gemsize unit: layout {gds}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gemsize", description="gm/ID sizing of the SG13G2 baseband VGA")
    commands = parser.add_subparsers(dest="command", required=True)

    unit = commands.add_parser("unit", help="netlist and layout of the unit commutating cell")
    unit.add_argument("sizes", help="sizes file (JSON) with every device of the unit")
    unit.add_argument("--out", default="build/vga", help="output folder (default build/vga)")
    unit.set_defaults(run=command_unit)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (SizesError, KitError, ValueError, RuntimeError, OSError) as error:
        print(f"gemsize {args.command}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
