import argparse
import sys
from pathlib import Path

from . import compose, devices, hand, netlist, simulate, sizing, soa, spec
from .cells import sef
from .equations import bias, preamp, voltage_plan


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pantas")
    commands = parser.add_subparsers(dest="command", required=True)
    render = commands.add_parser("render", help="write cell netlists from the sizing point")
    render.add_argument("--sizing", default=str(sizing.ROOT / "sizing" / "tha.toml"))
    render.add_argument("--out", default=str(sizing.ROOT / "cells"))
    render.add_argument("--benches", help="folder for the generated benches (the soa bench of tha_sef)")
    render.add_argument("cells", nargs="*", default=sorted(netlist.CELLS))
    edge = commands.add_parser("edge", help="write a sizing file with every tha_sef size at one end of its range")
    edge.add_argument("edge", choices=("low", "high"))
    edge.add_argument("--sizing", default=str(sizing.ROOT / "sizing" / "tha.toml"))
    edge.add_argument("--out", required=True)
    spa = commands.add_parser("spa", help="print the SPA's hand sizing beside the paper's figures")
    spa.add_argument("--main-tail-ma", type=float, default=1.6)
    spa.add_argument("--load-ohm", type=float, default=147.0)
    spa.add_argument("--temp-c", type=float, default=27.0)
    facts = commands.add_parser("devices", help="measure the device facts on the kit's models")
    facts.add_argument("--out", default=str(devices.FACTS))
    facts.add_argument("--corners", help="comma-separated corners to measure; the file's other corners are kept")
    facts.add_argument("--jobs", type=int, choices=(1, 2), default=devices.jobs_default(),
                       help="ngspice runs at once")
    facts.add_argument("--build", default=str(devices.BUILD), help="folder for the run folders")
    point = commands.add_parser("hand", help="write the hand point of every cell and its report")
    point.add_argument("--limits", default=str(spec.LIMITS))
    point.add_argument("--facts", default=str(devices.FACTS))
    point.add_argument("--out", default=str(sizing.ROOT / "sizing" / "tha.toml"))
    point.add_argument("--report", default=str(sizing.ROOT / "doc" / "hand_point.md"))
    check = commands.add_parser("compose", help="check the SPA's gain composition on its DC transfer")
    check.add_argument("--netlist", default=str(sizing.ROOT / "cells" / "tha_spa.spice"))
    check.add_argument("--sizing", default=str(sizing.ROOT / "sizing" / "tha.toml"))
    check.add_argument("--corner", default="tt")
    check.add_argument("--out", default=str(sizing.ROOT / "build" / "compose"), help="run folder")
    arguments = parser.parse_args(argv)

    if arguments.command == "compose":
        return run_compose(arguments)

    if arguments.command == "spa":
        try:
            result = preamp.design(arguments.main_tail_ma * 1e-3, arguments.load_ohm, arguments.temp_c)
        except ValueError as error:
            print(f"pantas: {error}", file=sys.stderr)
            return 2
        print(preamp.report(result))
        return 0

    try:
        if arguments.command == "hand":
            return write_hand(arguments)
        if arguments.command == "edge":
            print(sef.write_edge(arguments.sizing, arguments.edge, arguments.out))
            return 0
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
        if arguments.benches:
            design = hand.design_from_point(point, spec.load(), devices.load())
            path = Path(arguments.benches) / "sef_soa.sp"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(soa.deck_text(point, design))
            print(path)
            nominal = devices.load().at(spec.load().corners[0].name)
            for name in netlist.BENCHES:
                path = Path(arguments.benches) / f"{name}.sp"
                path.write_text(netlist.render_bench(name, point, nominal))
                print(path)
    except (sizing.SizingError, spec.SpecError, devices.DeviceError, simulate.SimulationError,
            voltage_plan.PlanError, bias.BiasError, soa.SoaError) as error:
        print(f"pantas: {error}", file=sys.stderr)
        return 2
    return 0


def run_compose(arguments):
    try:
        limits = spec.load()
        corner = limits.corner(arguments.corner)
        point = sizing.load(arguments.sizing)
        nominal = devices.load().at(limits.corners[0].name)
        found = compose.run(arguments.netlist, point, corner, nominal, Path(arguments.out) / corner.name)
        print(compose.report(found, compose.equations(point), corner.name, arguments.netlist))
    except (compose.CompositionError, sizing.SizingError, spec.SpecError, devices.DeviceError,
            simulate.SimulationError) as error:
        print(f"pantas: {error}", file=sys.stderr)
        return 2
    reasons = compose.failures(found)
    for reason in reasons:
        print(f"composition: FAIL: {reason}")
    if reasons:
        return 1
    print("composition: PASS, the auxiliary branch lowers both |a1| and |a3|")
    return 0


def write_hand(arguments):
    limits = spec.load(arguments.limits)
    facts = devices.load(arguments.facts)
    found = hand.make(limits, facts)
    for path, text in ((arguments.out, hand.sizing_text(found)), (arguments.report, hand.report_text(found, limits, facts))):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(path)
    for name, reason in hand.open_budgets(found, limits, facts):
        print(f"open: {name}: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
