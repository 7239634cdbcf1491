import argparse
import sys

from . import devices, netlist, simulate, sizing, spec


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pantas")
    commands = parser.add_subparsers(dest="command", required=True)
    render = commands.add_parser("render", help="write cell netlists from the sizing point")
    render.add_argument("--sizing", default=str(sizing.ROOT / "sizing" / "tha.toml"))
    render.add_argument("--out", default=str(sizing.ROOT / "cells"))
    render.add_argument("cells", nargs="*", default=sorted(netlist.CELLS))
    facts = commands.add_parser("devices", help="measure the device facts on the kit's models")
    facts.add_argument("--out", default=str(devices.FACTS))
    facts.add_argument("--corners", help="comma-separated corners to measure; the file's other corners are kept")
    facts.add_argument("--jobs", type=int, choices=(1, 2), default=devices.jobs_default(),
                       help="ngspice runs at once")
    facts.add_argument("--build", default=str(devices.BUILD), help="folder for the run folders")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "devices":
            names = [name.strip() for name in arguments.corners.split(",")] if arguments.corners else None
            seconds = devices.regenerate(arguments.out, names, arguments.jobs, arguments.build)
            for name, elapsed in seconds.items():
                print(f"{name}: {elapsed:.1f} s")
            print(arguments.out)
            return 0
        point = sizing.load(arguments.sizing)
        for cell in arguments.cells:
            print(netlist.write(cell, point, arguments.out))
    except (sizing.SizingError, spec.SpecError, devices.DeviceError, simulate.SimulationError) as error:
        print(f"pantas: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
