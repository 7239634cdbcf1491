"""Safe operating area of tha_sef: its soa bench, written from the hand point, and the reader of the bench's
operating points, which prints the largest stresses for signoff."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import netlist, sizing
from .cells import sef

TEMPLATES = Path(__file__).resolve().parent / "templates"
CELL = sizing.ROOT / "cells" / "tha_sef.spice"
NODES = "soa_nodes.txt"

# instance prefix to mode, as the deck names them
MODES = {"xt": "track", "xh": "hold", "xs": "power-down"}

CLASSES = {"QF": "follower", "QG": "follower", "QT": "track switch", "QU": "track switch",
           "QH": "hold switch", "QI": "hold switch", "QK": "hold cascode", "QL": "hold cascode",
           "QC": "tail cascode", "QD": "tail cascode", "QS": "tail", "QR": "tail",
           "MS": "power-down switch", "MT": "power-down switch"}

NPN = "npn13g2"
NMOS = "sg13_lv_nmos"
PASSIVES = {"rppd", "cap_cmim"}
PRINTED = re.compile(r"^v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
INSTANCE = re.compile(r"^(x\w+)\s+(.*?)\s+tha_sef\s*$", re.IGNORECASE | re.MULTILINE)
RPPD_WIDTHS = (2.5, 3.0, 4.0, 5.0, 6.0, 8.0)


class SoaError(ValueError):
    pass


# Deck

@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple

    @property
    def mode(self):
        mode = MODES.get(self.name[:2].lower())
        if mode is None:
            raise SoaError(f"instance {self.name}: its name gives no mode (xt, xh or xs)")
        return mode

    def node(self, port_nets, net):
        """The printed vector of a cell net, or None for ground."""
        net = net.upper()
        if net in port_nets:
            outer = self.nets[port_nets.index(net)].lower()
            return None if outer in ("0", "gnd") else f"v({outer})"
        return f"v({self.name.lower()}.{net.lower()})"


def tail_stand_in(tail):
    """A line follower's or F2's tail as the bench draws it: Nx, rppd width and length, switch."""
    width = next((w for w in RPPD_WIDTHS if tail.current_ma <= sizing.RPPD_CURRENT * w + 1e-9), None)
    if width is None:
        raise sizing.SizingError(f"tail {tail.name}: {tail.current_ma} mA is over the widest rppd")
    return {"nx": tail.nx, "rw": width, "rl": sizing.rppd_length(tail.r_ohm, width), "sw": tail.switch_um,
            "ng": tail.switch_fingers}


def deck_text(point, design):
    """The soa bench of tha_sef from the sizing point and its design (hand.design_from_point)."""
    s = sef.sizes(point)
    lines = design.lines
    for name, law in (("sef_cascode", "ratio"), ("cascode_high", "ratio"), ("cascode_clock", "ratio"),
                      ("sef_hold_cascode", "vbe_below")):
        if lines[name].law != law or lines[name].two_levels:
            raise sizing.SizingError(f"sizing: the soa bench draws line {name} as one {law} level")
    if lines["tail_sef"].sleep_law != "ratio":
        raise sizing.SizingError("sizing: the soa bench draws tail_sef's power-down level as a ratio")
    levels = {"sef_cascode": lines["sef_cascode"].value, "cascode_high": lines["cascode_high"].value,
              "cascode_clock": lines["cascode_clock"].value, "tail_sleep": lines["tail_sef"].sleep_value}

    # SPA load currents, as the voltage plan takes them
    main, aux = design.tails["spa_main"].current_ma, design.tails["spa_aux"].current_ma
    load = {p: round(main * (1 + p * design.steer_main) + aux * (1 - p * design.steer_aux), 4) for p in (-1, 0, 1)}
    r_load = design.resistors["spa_load"]

    # each copy's nets by port; the clock and lines differ by mode
    common = {"VCB": "vcb", "VCC": "vcc", "GND": "0"}
    awake = dict(common, VCH="vch", VTB="vtb", EN="en")
    asleep = dict(common, VCH="vchs", VTB="vtbs", EN="0")
    track, held = {"CKP": "ckh", "CKN": "ckl"}, {"CKP": "ckl", "CKN": "ckh"}
    copies = [("xtp", "iptp", "intp", "htpp", "htpn", awake, track), ("xtn", "iptn", "intn", "htnp", "htnn", awake, track),
              ("xhp", "iphp", "inhp", "hhpp", "hhpn", awake, held), ("xhn", "iphn", "inhn", "hhnp", "hhnn", awake, held),
              ("xst", "ipst", "inst", "hstp", "hstn", asleep, track), ("xsh", "ipsh", "insh", "hshp", "hshn", asleep, held),
              ("xsa", "ipsa", "insa", "hsap", "hsan", asleep, {"CKP": "cks", "CKN": "cks"})]
    cell = netlist.render("tha_sef", point)
    ports, _ = cell_netlist(cell)
    instances = []
    for name, inp, inn, hp, hn, bias_nets, clock in copies:
        nets = dict(bias_nets, **clock, INP=inp, INN=inn, HP=hp, HN=hn)
        if set(nets) != set(ports):
            raise SoaError(f"soa deck: copy {name} drives {sorted(nets)}, but tha_sef has ports {ports}")
        instances.append(Instance(name, tuple(nets[port] for port in ports)))
    # input node, SPA current in mA (none when asleep)
    inputs = [("iptp", load[1]), ("intp", load[-1]), ("iptn", load[-1]), ("intn", load[1])]
    inputs += [(name, load[0]) for name in ("iphp", "inhp", "iphn", "inhn")]
    inputs += [(name, None) for name in ("ipst", "inst", "ipsh", "insh", "ipsa", "insa")]
    holds = [("hhpp", "htpp"), ("hhpn", "htpn"), ("hhnp", "htnp"), ("hhnn", "htnn")]

    nodes = []
    for instance in instances:
        for net in sorted(cell_nets(cell)):
            vector = instance.node(ports, net)
            if vector and vector not in nodes:
                nodes.append(vector)

    # CML2's on side, whose loads set the SEF clock's levels through F2
    cml_tail = tail_stand_in(design.tails["clock_cml2"])
    cml = {"rw": cml_tail["rw"], "common_l": sizing.rppd_length(design.resistors["clock_common2"], cml_tail["rw"]),
           "load_l": sizing.rppd_length(design.resistors["clock_load2"], cml_tail["rw"]),
           "cascode_nx": design.clock_cml_cascode_nx, "nx": cml_tail["nx"], "tail_rw": cml_tail["rw"],
           "tail_rl": cml_tail["rl"], "sw": cml_tail["sw"], "ng": cml_tail["ng"]}

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template("sef_soa.sp.j2").render(
        s=s, levels=levels, cml=cml,
        r_load={"w": 4.0, "l": sizing.rppd_length(r_load, 4.0)}, inputs=inputs, holds=holds, instances=instances,
        line=tail_stand_in(design.tails["hold_cascode_line"]), line_nx=design.hold_cascode_line_nx,
        clock=tail_stand_in(design.tails["clock_f2"]), nodes=nodes)


# Reader

def cell_netlist(text):
    """Ports and devices of the one subckt in a cell netlist: ([PORTS], [(name, model, [nets])])."""
    ports, devices, inside = None, [], False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise SoaError(f"cell netlist line {number}: a second .subckt")
            ports, inside = [word.upper() for word in words[2:]], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise SoaError(f"cell netlist line {number}: {line!r} is not a device")
            devices.append((words[0].upper(), positional[-1].lower(), [net.upper() for net in positional[:-1]]))
        elif inside:
            raise SoaError(f"cell netlist line {number}: {line!r} is not read")
    if ports is None:
        raise SoaError("cell netlist: no .subckt")
    if not devices:
        raise SoaError("cell netlist: no devices")
    return ports, devices


def cell_nets(text):
    ports, devices = cell_netlist(text)
    return set(ports) | {net for _, _, nets in devices for net in nets}


def deck_instances(text):
    found = [Instance(match[1], tuple(match[2].split())) for match in INSTANCE.finditer(text)]
    if not found:
        raise SoaError("soa deck: no tha_sef instance")
    return found


def printed_nodes(text):
    """{vector: volts} from the deck's print of node voltages; every line must read."""
    found = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        match = PRINTED.match(line)
        if not match:
            raise SoaError(f"node file line {number}: {line!r} is not read")
        try:
            value = float(match[2])
        except ValueError:
            raise SoaError(f"node file line {number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise SoaError(f"node file line {number}: {match[1]} is {value}")
        found[f"v({match[1].lower()})"] = value
    if not found:
        raise SoaError("node file: no node voltages")
    return found


@dataclass(frozen=True)
class Stress:
    figure: str
    volts: float
    instance: str
    device: str
    mode: str

    @property
    def device_class(self):
        return CLASSES.get(self.device[1:3], self.device)


def stresses(cell_text, deck, nodes):
    """Every stress of every device of every instance."""
    ports, devices = cell_netlist(cell_text)
    found = []
    for instance in deck_instances(deck):
        mode = instance.mode
        if len(instance.nets) != len(ports):
            raise SoaError(f"instance {instance.name}: {len(instance.nets)} nets for {len(ports)} ports")

        def volts(net):
            vector = instance.node(ports, net)
            if vector is None:
                return 0.0
            if vector not in nodes:
                raise SoaError(f"instance {instance.name}: {vector} was not printed")
            return nodes[vector]

        for name, model, nets in devices:
            if model == NPN:
                collector, base, emitter = (volts(net) for net in nets[:3])
                found.append(Stress("vce_max_v", collector - emitter, instance.name, name, mode))
                found.append(Stress("vbe_reverse_max_v", emitter - base, instance.name, name, mode))
            elif model == NMOS:
                drain, gate, source = (volts(net) for net in nets[:3])
                largest = max(abs(gate - source), abs(gate - drain), abs(drain - source))
                found.append(Stress("mos_vmax_v", largest, instance.name, name, mode))
            elif model not in PASSIVES:
                raise SoaError(f"device {name}: model {model} has no soa rule")
    return found


def worst(found, figure):
    chosen = [stress for stress in found if stress.figure == figure]
    if not chosen:
        raise SoaError(f"no device gives {figure}")
    return max(chosen, key=lambda stress: stress.volts)


def report(found):
    """Figures for signoff, then the worst of each device class in each mode."""
    lines = [f"{figure} = {worst(found, figure).volts:.4f}" for figure in ("vce_max_v", "vbe_reverse_max_v", "mos_vmax_v")]
    for figure in ("vce_max_v", "vbe_reverse_max_v", "mos_vmax_v"):
        top = worst(found, figure)
        lines.append(f"worst {figure}: {top.volts:.3f} V, {top.instance}.{top.device} ({top.device_class}, {top.mode})")
    lines.append("largest collector-emitter or lv voltage by class and mode (V):")
    classes = sorted({stress.device_class for stress in found if stress.figure != "vbe_reverse_max_v"})
    for device_class in classes:
        cells = []
        for mode in ("track", "hold", "power-down"):
            chosen = [stress for stress in found if stress.device_class == device_class and stress.mode == mode
                      and stress.figure != "vbe_reverse_max_v"]
            cells.append(f"{max(stress.volts for stress in chosen):.3f}" if chosen else "-")
        lines.append(f"  {device_class:<18} " + "  ".join(cells))
    return "\n".join(lines)


def main(argv=None):
    """Post step of the soa bench; the node file defaults to $SIGNOFF_DIR/soa_nodes.txt."""
    parser = argparse.ArgumentParser(prog="python -m pantas.soa")
    parser.add_argument("--cell", default=str(CELL))
    parser.add_argument("deck")
    parser.add_argument("nodes", nargs="?")
    arguments = parser.parse_args(argv)
    if arguments.nodes:
        nodes = Path(arguments.nodes)
    elif os.environ.get("SIGNOFF_DIR"):
        nodes = Path(os.environ["SIGNOFF_DIR"]) / NODES
    else:
        print("pantas.soa: no node file and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = stresses(Path(arguments.cell).read_text(), Path(arguments.deck).read_text(),
                         printed_nodes(nodes.read_text()))
        print(report(found))
    except (OSError, SoaError) as error:
        print(f"pantas.soa: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
