import argparse
import sys

from . import netlist, sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pantas")
    commands = parser.add_subparsers(dest="command", required=True)
    render = commands.add_parser("render", help="write cell netlists from the sizing point")
    render.add_argument("--sizing", default=str(sizing.ROOT / "sizing" / "tha.toml"))
    render.add_argument("--out", default=str(sizing.ROOT / "cells"))
    render.add_argument("cells", nargs="*", default=sorted(netlist.CELLS))
    arguments = parser.parse_args(argv)

    try:
        point = sizing.load(arguments.sizing)
        for cell in arguments.cells:
            print(netlist.write(cell, point, arguments.out))
    except sizing.SizingError as error:
        print(f"pantas: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
