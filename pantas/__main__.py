import argparse
import sys

from . import netlist, sizing
from .equations import preamp


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pantas")
    commands = parser.add_subparsers(dest="command", required=True)
    render = commands.add_parser("render", help="write cell netlists from the sizing point")
    render.add_argument("--sizing", default=str(sizing.ROOT / "sizing" / "tha.toml"))
    render.add_argument("--out", default=str(sizing.ROOT / "cells"))
    render.add_argument("cells", nargs="*", default=sorted(netlist.CELLS))
    spa = commands.add_parser("spa", help="print the SPA's hand sizing beside the paper's figures")
    spa.add_argument("--main-tail-ma", type=float, default=1.6)
    spa.add_argument("--load-ohm", type=float, default=147.0)
    spa.add_argument("--temp-c", type=float, default=27.0)
    arguments = parser.parse_args(argv)

    if arguments.command == "spa":
        try:
            result = preamp.design(arguments.main_tail_ma * 1e-3, arguments.load_ohm, arguments.temp_c)
        except ValueError as error:
            print(f"pantas: {error}", file=sys.stderr)
            return 2
        print(preamp.report(result))
        return 0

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
