"""Voltage plan of every stack of the track-and-hold, at every corner and mode.

Each stack function returns its node voltages for one corner, mode and drive; the devices below
name their terminals by those nodes. Track and hold take the clock held each way round, power-down
takes every current off with each Vbe at the stack's leakage current, and entry is power-down with
the lines still at their operating levels, as in the first nanoseconds after EN falls.
"""

import math
from dataclasses import dataclass, field

from . import bias
from .hbt import thermal_voltage_v

MODES = ("track", "hold", "sleep", "entry")
OPERATING = ("track", "hold")

# Least collector-emitter voltage of a conducting HBT: the plan's rule for tails and cascodes, and for
# every HBT that carries the signal in track.
LEAST_BIAS_V = 0.3
LEAST_SIGNAL_V = 0.5

TRACK_SIGNAL = {"track": LEAST_SIGNAL_V, "hold": LEAST_BIAS_V}
CONDUCTING = {"track": LEAST_BIAS_V, "hold": LEAST_BIAS_V}
IN_TRACK = {"track": LEAST_SIGNAL_V}
IN_HOLD = {"hold": LEAST_BIAS_V}
CLOCK = CONDUCTING


class PlanError(ValueError):
    pass


@dataclass(frozen=True)
class Npn:
    name: str
    c: str
    b: str
    e: str
    least: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Lv:
    name: str
    d: str
    g: str
    s: str
    b: str = "GND"


@dataclass(frozen=True)
class Check:
    stack: str
    device: str
    corner: str
    mode: str
    drive: str
    quantity: str       # vce, vbe_reverse, lv, headroom
    value: float
    limit: float

    @property
    def margin(self):
        """Positive when the check holds, in volts."""
        if self.quantity == "headroom":
            return self.value - self.limit
        return self.limit - self.value


@dataclass(frozen=True)
class Limits:
    vce_v: float
    vbe_reverse_v: float
    lv_v: float

    @classmethod
    def from_spec(cls, spec):
        return cls(spec.limit("hbt_vce"), spec.limit("hbt_vbe_reverse"), spec.limit("lv_mos_voltage"))


# Conditions at one corner

class Conditions:
    """Currents, resistors, lines and device facts of the design at one corner."""

    def __init__(self, design, corner, facts, nominal):
        self.design = design
        self.corner = corner
        self.facts = facts
        self.nominal = nominal
        self.vcc = corner.vcc
        self.enable = corner.vdd_logic
        self.resistor = bias.resistor_scale(facts, nominal)
        self.leak_a = bias.leakage_a(facts)
        self.current = {name: tail.current_at(facts, nominal) for name, tail in design.tails.items()}

    def vbe(self, current_ma, nx=1):
        if current_ma <= 0:
            raise PlanError(f"{self.corner.name}: Vbe asked at {current_ma} mA")
        return self.facts.vbe_v(current_ma, nx)

    def leak(self, nx=1):
        return self.facts.vbe_leak_v(min(max(self.leak_a, nx * 1e-12), nx * 1e-6), nx)

    def ohm(self, name):
        return self.design.resistors[name] * self.resistor

    def line(self, name, mode):
        if name == "spa_clock_high":
            return clock_levels(self, mode)["spa_high"]
        if name not in self.design.lines:
            raise PlanError(f"no line named {name}")
        law_mode = "track" if mode == "entry" else mode
        tail = self.design.tail_lines.get(name)
        return self.design.lines[name].level_v(law_mode, self.vcc, self.facts, self.nominal, tail)

    def off(self, mode):
        return mode in ("sleep", "entry")



# Drives

def signal_drives(mode):
    """Input and held sample as multiples of the full-scale peak on side P (side N takes the opposite)."""
    if mode == "track":
        return [{"input": p} for p in (-1, 0, 1)]
    if mode == "hold":
        return [{"input": p, "held": q} for p in (-1, 0, 1) for q in (-1, 0, 1)]
    return [{"input": p} for p in (-1, 0, 1)]


def clock_drives(mode):
    """Clock swing at its least (-1) or greatest (+1) with P high, or at the crossing (0); in power-down
    the pins are static each way round."""
    if mode in OPERATING:
        return [{"swing": s} for s in (-1, 0, 1)]
    return [{"swing": s, "clock": k} for s in (-1, 1) for k in (-1, 1)]


def drive_name(drive):
    return ", ".join(f"{key} {value:+d}" for key, value in drive.items())


# Levels shared by several stacks

def spa_load(op, mode, p):
    """SPA load of side P with the input at p x full scale."""
    d = op.design
    if op.off(mode):
        return op.vcc
    main = op.current["spa_main"]
    aux = op.current["spa_aux"]
    if mode == "track":
        load = main * (1 + p * d.steer_main) + aux * (1 - p * d.steer_aux)
    else:
        load = main + aux + 2 * op.current["sef"]
    return op.vcc - op.ohm("spa_load") * load * 1e-3


def follower_base(op, p):
    """Base of Q_F in track: the SPA load less its base current across R_H."""
    d = op.design
    current = op.current["sef"]
    base_current = current / op.facts.beta(current / d.sef_follower_nx)
    return spa_load(op, "track", p) - op.ohm("sef_hold") * base_current * 1e-3


def hold_node(op, p):
    current = op.current["sef"]
    return follower_base(op, p) - op.vbe(current / op.design.sef_follower_nx)


def hold_nodes(op, mode, drive):
    """Hold nodes of sides P and N as the output pair sees them."""
    if op.off(mode):
        level = op.vcc - op.leak(op.design.sef_follower_nx)
        return level, level
    sample = drive["input"] if mode == "track" else drive["held"]
    return hold_node(op, sample), hold_node(op, -sample)


def output_pair_current(op, mode, drive):
    """Signal current through R_D, from H_P - H_N = R_D i + Vbe(I + i) - Vbe(I - i)."""
    d = op.design
    high, low = hold_nodes(op, mode, drive)
    half = op.current["out_pair"]
    r_d = op.ohm("out_degeneration") * 1e-3
    target = high - low
    lower, upper = -0.98 * half, 0.98 * half
    for _ in range(60):
        middle = 0.5 * (lower + upper)
        value = r_d * middle + op.vbe((half + middle) / d.out_pair_nx) - op.vbe((half - middle) / d.out_pair_nx)
        if value > target:
            upper = middle
        else:
            lower = middle
    return 0.5 * (lower + upper)


def output_load(op, mode, drive):
    """Output pair loads of sides P and N, the output followers' bases."""
    if op.off(mode):
        return op.vcc, op.vcc
    half = op.current["out_pair"]
    signal = output_pair_current(op, mode, drive)
    r_out = op.ohm("out_load") * 1e-3
    return op.vcc - r_out * (half + signal), op.vcc - r_out * (half - signal)


def cml_levels(op, stage):
    """Common node and low level of a CML stage's loads."""
    current = op.current[f"clock_cml{stage}"]
    common = op.vcc - op.ohm(f"clock_common{stage}") * current * 1e-3
    return common, common - op.ohm(f"clock_load{stage}") * current * 1e-3


def clock_levels(op, mode):
    """High and low levels of CML2's loads, of the SEF clock (F2), of the delay stage's loads and of the
    SPA clock (CML3's loads)."""
    d = op.design
    if op.off(mode):
        sef = op.vcc - op.leak(d.clock_follower_nx)
        return {"sef_high": sef, "sef_low": sef, "spa_high": op.vcc, "spa_low": op.vcc,
                "cml2_high": op.vcc, "cml2_low": op.vcc, "delay_high": op.vcc, "delay_low": op.vcc}
    high2, low2 = cml_levels(op, 2)
    high_delay, low_delay = cml_levels(op, "d")
    high3, low3 = cml_levels(op, 3)
    vbe = op.vbe(op.current["clock_f2"] / d.clock_follower_nx)
    return {"sef_high": high2 - vbe, "sef_low": low2 - vbe, "cml2_high": high2, "cml2_low": low2,
            "delay_high": high_delay, "delay_low": low_delay, "spa_high": high3, "spa_low": low3}


def first_follower_levels(op, mode):
    """High and low emitter levels of F1, CML1's followers."""
    d = op.design
    if op.off(mode):
        level = op.vcc - op.leak(d.clock_follower_nx)
        return level, level
    high, low = cml_levels(op, 1)
    vbe = op.vbe(op.current["clock_f1"] / d.clock_follower_nx)
    return high - vbe, low - vbe


# Switched tails

def tail_nodes(op, mode, tail, line, prefix="", cascode=None, cascode_nx=1):
    """Cascode emitter (TC), tail emitter (TE) and switch drain (TD) of a switched tail."""
    nodes = {}
    if op.off(mode):
        leak = op.leak()
        if cascode:
            nodes[f"{prefix}TC"] = op.line(cascode, mode) - leak
        nodes[f"{prefix}TE"] = op.line(line, mode) - leak
        nodes[f"{prefix}TD"] = nodes[f"{prefix}TE"]
        return nodes
    current = op.current[tail]
    sized = op.design.tails[tail]
    nodes[f"{prefix}TD"] = current * op.facts.nmos_ron_ohm(sized.switch_um) * 1e-3
    nodes[f"{prefix}TE"] = nodes[f"{prefix}TD"] + current * sized.r_ohm * op.resistor * 1e-3
    if cascode:
        nodes[f"{prefix}TC"] = op.line(cascode, mode) - op.vbe(current / cascode_nx)
    return nodes


def tail_devices(top, line, cascode=None, prefix="", side=""):
    """The devices of a switched tail hung from node top."""
    label = f" {side}" if side else ""
    devices = []
    if cascode:
        devices.append(Npn(f"tail cascode{label}", top, cascode.upper(), f"{prefix}TC", CONDUCTING))
        top = f"{prefix}TC"
    devices.append(Npn(f"tail{label}", top, line.upper(), f"{prefix}TE", CONDUCTING))
    devices.append(Lv(f"switch{label}", f"{prefix}TD", "EN", "GND"))
    return devices


def base_nodes(op, mode):
    """Every line, EN and the supplies."""
    nodes = {"VCC": op.vcc, "GND": 0.0, "EN": 0.0 if op.off(mode) else op.enable}
    for name in op.design.lines:
        nodes[name.upper()] = op.line(name, mode)
    nodes["SPA_CLOCK_HIGH"] = op.line("spa_clock_high", mode)
    return nodes


# Stacks

@dataclass(frozen=True)
class Stack:
    name: str
    cell: str
    nodes: object
    devices: tuple
    drives: object = signal_drives


def spa_stack(pair, half):
    """One pair of one SPA half with its load, its cascode or quad and its tail; both sides."""
    main = pair == "main"
    tail = f"spa_{pair}"

    def nodes(op, mode, drive):
        d = op.design
        p = drive["input"]
        n = base_nodes(op, mode)
        n["LP"], n["LN"] = spa_load(op, mode, p), spa_load(op, mode, -p)
        n["INP"] = op.vcc - d.input_below_vcc + p * d.peak_v
        n["INN"] = op.vcc - d.input_below_vcc - p * d.peak_v
        nx = d.spa_main_nx if main else d.spa_aux_nx
        if op.off(mode):
            leak = op.leak()
            top = op.line("spa_clock_high", mode)
            n["CP"] = n["CN"] = top - leak
            n["CKH"] = n["CKL"] = top
            n["EP"] = n["EN_"] = n["TAIL"] = max(n["INP"], n["INN"]) - leak
        else:
            current = op.current[tail]
            steer = d.steer_main if main else d.steer_aux
            side = {"P": 0.5 * current * (1 + p * steer), "N": 0.5 * current * (1 - p * steer)}

            # a side's cascode or quad carries that side's main current and the other side's auxiliary current
            main_current, aux_current = op.current["spa_main"], op.current["spa_aux"]
            carried = {s: 0.5 * main_current * (1 + sign * p * d.steer_main) + 0.5 * aux_current * (1 - sign * p * d.steer_aux)
                       for s, sign in (("P", 1), ("N", -1))}
            clocks = clock_levels(op, mode)
            top = clocks["spa_high"]
            top_nx = d.spa_quad_nx if half == "switched" else d.spa_cascode_nx
            n["CP"] = top - op.vbe(carried["P"] / top_nx)
            n["CN"] = top - op.vbe(carried["N"] / top_nx)
            n["CKH"], n["CKL"] = clocks["spa_high"], clocks["spa_low"]
            n["EP"] = n["INP"] - op.vbe(side["P"] / nx)
            n["EN_"] = n["INN"] - op.vbe(side["N"] / nx)
            resistor = op.ohm("spa_main_emitter" if main else "spa_aux_emitter") * 1e-3
            n["TAIL"] = 0.5 * (n["EP"] - resistor * side["P"] + n["EN_"] - resistor * side["N"])
        n.update(tail_nodes(op, mode, tail, "tail_spa"))
        return n

    # the auxiliary pair is cross-connected
    collector = {"P": "CP", "N": "CN"} if main else {"P": "CN", "N": "CP"}
    devices = [Npn("pair P", collector["P"], "INP", "EP", TRACK_SIGNAL),
               Npn("pair N", collector["N"], "INN", "EN_", TRACK_SIGNAL)]
    if half == "fixed":
        devices += [Npn("cascode P", "LP", "SPA_CLOCK_HIGH", "CP", TRACK_SIGNAL),
                    Npn("cascode N", "LN", "SPA_CLOCK_HIGH", "CN", TRACK_SIGNAL)]
    else:
        devices += [Npn("quad on P", "LP", "CKH", "CP", TRACK_SIGNAL), Npn("quad off P", "LN", "CKL", "CP"),
                    Npn("quad on N", "LN", "CKH", "CN", TRACK_SIGNAL), Npn("quad off N", "LP", "CKL", "CN")]
    devices += tail_devices("TAIL", "tail_spa")
    return Stack(f"SPA {pair} pair, {half} half", "tha_spa", nodes, tuple(devices))


def sef_nodes(op, mode, drive):
    """Principal branch of side P; the stabilisation branch is its copy at the same voltages."""
    d = op.design
    n = base_nodes(op, mode)
    clocks = clock_levels(op, mode)
    if op.off(mode):
        leak = op.leak()
        n["B"] = op.vcc
        n["H"] = op.vcc - op.leak(d.sef_follower_nx)
        n["CKP"] = n["CKN"] = clocks["sef_high"]
        n["S"] = clocks["sef_high"] - leak
        n["K"] = op.line("sef_hold_cascode", mode) - leak
    else:
        current = op.current["sef"]
        p = drive["input"]
        if mode == "track":
            n["B"] = follower_base(op, p)
            n["H"] = hold_node(op, p)
            n["CKP"], n["CKN"] = clocks["sef_high"], clocks["sef_low"]
            n["S"] = n["CKP"] - op.vbe(current / d.sef_switch_nx)

            # The hold switch is off, so its cascode carries the switch's off-current, read from the leakage
            # table at the switch's own Vbe. A swing over the clock's Vt scale would miss it by 50 mV.
            nx = d.sef_hold_cascode_nx
            off_vbe = n["CKN"] - n["S"]
            table = op.facts
            low, high = table.leak_span_v()
            off_a = table.leak_current_a(min(max(off_vbe, low), high), d.sef_switch_nx)
            off_a = min(max(off_a, nx * 1e-12), nx * 1e-6)
            n["K"] = op.line("sef_hold_cascode", mode) - table.vbe_leak_v(off_a, nx)
        else:
            n["B"] = spa_load(op, "hold", 0) - op.ohm("sef_hold") * current * 1e-3
            n["H"] = hold_node(op, drive["held"])
            n["CKP"], n["CKN"] = clocks["sef_low"], clocks["sef_high"]
            n["S"] = n["CKN"] - op.vbe(current / d.sef_switch_nx)
            n["K"] = op.line("sef_hold_cascode", mode) - op.vbe(current / d.sef_hold_cascode_nx)
    n.update(tail_nodes(op, mode, "sef", "tail_sef", cascode="sef_cascode", cascode_nx=d.sef_cascode_nx))
    return n


SEF = Stack("SEF branch", "tha_sef", sef_nodes, tuple([
    Npn("follower Q_F", "VCC", "B", "H", IN_TRACK),
    Npn("track switch Q_T", "H", "CKP", "S", IN_TRACK),
    Npn("hold switch Q_H", "K", "CKN", "S", IN_HOLD),
    Npn("hold cascode Q_K", "B", "SEF_HOLD_CASCODE", "K", IN_HOLD),
] + tail_devices("S", "tail_sef", "sef_cascode")))


def output_pair_nodes(op, mode, drive):
    d = op.design
    n = base_nodes(op, mode)
    n["HP"], n["HN"] = hold_nodes(op, mode, drive)
    n["LP"], n["LN"] = output_load(op, mode, drive)
    top = op.line("spa_clock_high", mode)
    if op.off(mode):
        leak = op.leak()
        n["CP"] = n["CN"] = top - leak
        n["EP"] = n["HP"] - leak
        n["EN_"] = n["HN"] - leak
    else:
        half = op.current["out_pair"]
        signal = output_pair_current(op, mode, drive)
        currents = {"P": half + signal, "N": half - signal}
        for side in "PN":
            n[f"C{side}"] = top - op.vbe(currents[side] / d.out_cascode_nx)
        n["EP"] = n["HP"] - op.vbe(currents["P"] / d.out_pair_nx)
        n["EN_"] = n["HN"] - op.vbe(currents["N"] / d.out_pair_nx)
    for side in "PN":
        n.update(tail_nodes(op, mode, "out_pair", "tail_out", side, "out_cascode", d.out_tail_cascode_nx))
    return n


OUTPUT_PAIR = Stack("output pair", "tha_output", output_pair_nodes, tuple([
    Npn("top cascode P", "LP", "SPA_CLOCK_HIGH", "CP", TRACK_SIGNAL),
    Npn("top cascode N", "LN", "SPA_CLOCK_HIGH", "CN", TRACK_SIGNAL),
    Npn("pair P", "CP", "HP", "EP", TRACK_SIGNAL),
    Npn("pair N", "CN", "HN", "EN_", TRACK_SIGNAL),
] + tail_devices("EP", "tail_out", "out_cascode", "P", "P") + tail_devices("EN_", "tail_out", "out_cascode", "N", "N")))


def output_follower_nodes(op, mode, drive):
    d = op.design
    n = base_nodes(op, mode)
    n["LP"], _ = output_load(op, mode, drive)
    if op.off(mode):
        n["OUT"] = op.vcc - op.leak(d.out_follower_nx)
    else:
        n["OUT"] = n["LP"] - op.vbe(op.current["out_follower"] / d.out_follower_nx)
    n.update(tail_nodes(op, mode, "out_follower", "tail_out", cascode="cascode_high",
                        cascode_nx=d.out_follower_cascode_nx))
    return n


OUTPUT_FOLLOWER = Stack("output follower", "tha_output", output_follower_nodes, tuple(
    [Npn("follower", "VCC", "LP", "OUT", TRACK_SIGNAL)] + tail_devices("OUT", "tail_out", "cascode_high")))


def cml_nodes(stage):
    """A CML stage: the pins drive CML1, F1 drives CML2, F2 (the SEF clock) drives the delay stage CMLd,
    and CMLd drives CML3, the SPA clock's driver.

    CML2 and CML3 reach their loads through cascodes on the SPA clock's high line, because their loads sit
    near VCC while their inputs come two Vbe lower. CMLd's inputs sleep a leakage Vbe below VCC, and the
    cascode under it sits on the output stage's cascode line; CML3's inputs sleep at VCC, and its tail's
    cascode sits on the high cascode line.
    """
    cascode = {"d": "out_cascode", 3: "cascode_high"}.get(stage, "cascode_clock")
    output_cascode = stage in (2, 3)

    def nodes(op, mode, drive):
        d = op.design
        n = base_nodes(op, mode)
        swing = drive["swing"]
        sense = drive.get("clock", 1 if mode != "hold" else -1)
        if stage == 1:
            middle = op.vcc - op.corner.clock_cm_below_vcc
            peak = d.clock_peak_v[0] if swing < 0 else d.clock_peak_v[1]
            upper, lower = middle + peak, middle - peak
        elif stage == 2:
            upper, lower = first_follower_levels(op, mode)
        elif stage == "d":
            clocks = clock_levels(op, mode)
            upper, lower = clocks["sef_high"], clocks["sef_low"]
        else:
            clocks = clock_levels(op, mode)
            upper, lower = clocks["delay_high"], clocks["delay_low"]
        if swing == 0 and mode in OPERATING:
            upper = lower = 0.5 * (upper + lower)
        n["BP"], n["BN"] = (upper, lower) if sense > 0 else (lower, upper)
        top = op.line("spa_clock_high", mode)
        pair_nx = d.clock_delay_nx if stage == "d" else d.clock_cml_nx
        if op.off(mode):
            n["XP"] = n["XN"] = op.vcc
            n["E"] = upper - op.leak(pair_nx)
            n["CP"] = n["CN"] = top - op.leak(d.clock_output_cascode_nx)
        else:
            current = op.current[f"clock_cml{stage}"]
            common, low = cml_levels(op, stage)
            if swing == 0:
                n["XP"] = n["XN"] = 0.5 * (common + low)
                n["E"] = upper - op.vbe(0.5 * current / pair_nx)
                n["CP"] = n["CN"] = top - op.vbe(0.5 * current / d.clock_output_cascode_nx)
            else:
                # the load of the side whose base is high carries the current
                n["XN"], n["XP"] = (low, common) if sense > 0 else (common, low)
                n["E"] = upper - op.vbe(current / pair_nx)
                on, off = top - op.vbe(current / d.clock_output_cascode_nx), top - op.leak(d.clock_output_cascode_nx)
                n["CN"], n["CP"] = (on, off) if sense > 0 else (off, on)
        n.update(tail_nodes(op, mode, f"clock_cml{stage}", "tail_clock", cascode=cascode,
                            cascode_nx=pair_nx if stage == "d" else d.clock_cml_cascode_nx))
        return n

    if output_cascode:
        devices = [Npn("pair P", "CN", "BP", "E", CLOCK), Npn("pair N", "CP", "BN", "E", CLOCK),
                   Npn("output cascode N", "XN", "SPA_CLOCK_HIGH", "CN", CLOCK),
                   Npn("output cascode P", "XP", "SPA_CLOCK_HIGH", "CP", CLOCK)]
    else:
        devices = [Npn("pair P", "XN", "BP", "E", CLOCK), Npn("pair N", "XP", "BN", "E", CLOCK)]
    devices += tail_devices("E", "tail_clock", cascode)
    return Stack(f"clock CML{stage}" if stage != "d" else "clock CML delay", "tha_clock", nodes, tuple(devices),
                 clock_drives)


def clock_follower(stage):
    """F1 after CML1, F2 after CML2 (the SEF clock), each with a collector resistor."""
    tail = f"clock_f{stage}"

    def nodes(op, mode, drive):
        d = op.design
        n = base_nodes(op, mode)
        if op.off(mode):
            n["B"] = n["COL"] = op.vcc
            n["OUT"] = op.vcc - op.leak(d.clock_follower_nx)
        else:
            common, low = cml_levels(op, stage)
            n["B"] = {1: common, 0: 0.5 * (common + low), -1: low}[drive["swing"]]
            current = op.current[tail]
            n["COL"] = op.vcc - op.ohm(f"clock_collector{stage}") * current * 1e-3
            n["OUT"] = n["B"] - op.vbe(current / d.clock_follower_nx)
        n.update(tail_nodes(op, mode, tail, "tail_clock", cascode="cascode_high",
                            cascode_nx=d.clock_follower_cascode_nx))
        return n

    devices = [Npn("follower", "COL", "B", "OUT", CLOCK)] + tail_devices("OUT", "tail_clock", "cascode_high")
    return Stack(f"clock follower F{stage}", "tha_clock", nodes, tuple(devices), clock_drives)


def line_follower(name):
    """The EN-switched follower that drives a line in operation; in power-down its base sits on its own tap."""
    def nodes(op, mode, drive):
        d = op.design
        line = d.lines[name]
        n = base_nodes(op, mode)
        n["SUPPLY"] = op.vcc if line.supply == "VCC" else op.line(line.supply, mode)
        n["LINE"] = op.line(name, mode)
        if op.off(mode):
            n["B"] = op.line(name, "sleep") - d.follower_base_below_v
        else:
            n["B"] = n["LINE"] + op.vbe(d.line_follower_ma)
        return n

    return Stack(f"line follower {name}", "tha_bias", nodes,
                 (Npn("line follower", "SUPPLY", "B", "LINE", CONDUCTING),), lambda mode: [{}])


def hold_cascode_line_nodes(op, mode, drive):
    """The hold-switch cascode line: a follower with its base at VCC over a cascoded tail."""
    n = base_nodes(op, mode)
    n["LINE"] = op.line("sef_hold_cascode", mode)
    n.update(tail_nodes(op, mode, "hold_cascode_line", "tail_bias", cascode="cascode_high"))
    return n


HOLD_CASCODE_LINE = Stack("hold cascode line", "tha_bias", hold_cascode_line_nodes, tuple(
    [Npn("diode follower", "VCC", "VCC", "LINE", CONDUCTING)] + tail_devices("LINE", "tail_bias", "cascode_high")),
    lambda mode: [{}])


def stacks(design):
    """Every stack of the design."""
    found = [spa_stack(pair, half) for pair in ("main", "aux") for half in ("fixed", "switched")]
    found += [SEF, OUTPUT_PAIR, OUTPUT_FOLLOWER]
    found += [cml_nodes(stage) for stage in (1, 2, "d", 3)]
    found += [clock_follower(stage) for stage in (1, 2)]
    found += [line_follower(name) for name, line in design.lines.items() if line.law != "vbe_below"]
    found.append(HOLD_CASCODE_LINE)
    return found


# Checks

def check_stack(stack, op, mode, drive, limits):
    nodes = stack.nodes(op, mode, drive)
    found = []
    label = drive_name(drive)
    for device in stack.devices:
        try:
            if isinstance(device, Npn):
                vce = nodes[device.c] - nodes[device.e]
                vbe = nodes[device.b] - nodes[device.e]
                found.append(Check(stack.name, device.name, op.corner.name, mode, label, "vce", vce, limits.vce_v))
                found.append(Check(stack.name, device.name, op.corner.name, mode, label, "vbe_reverse", -vbe,
                                   limits.vbe_reverse_v))
                least = device.least.get(mode)
                if least is not None:
                    found.append(Check(stack.name, device.name, op.corner.name, mode, label, "headroom", vce, least))
            else:
                terminals = [nodes[device.d], nodes[device.g], nodes[device.s], nodes[device.b]]
                largest = max(abs(a - b) for a in terminals for b in terminals)
                found.append(Check(stack.name, device.name, op.corner.name, mode, label, "lv", largest, limits.lv_v))
        except KeyError as error:
            raise PlanError(f"{stack.name}: {device.name} names node {error}, which the stack does not give") from None
    return found


def evaluate(design, spec, facts, names=None, modes=MODES):
    """Every check of every stack (or of the named ones) at every corner, mode and drive."""
    limits = Limits.from_spec(spec)
    nominal = facts.at(spec.corners[0].name)
    found = []
    for corner in spec.corners:
        op = Conditions(design, corner, facts.at(corner.name), nominal)
        for stack in stacks(design):
            if names is not None and stack.name not in names:
                continue
            for mode in modes:
                for drive in stack.drives(mode):
                    found.extend(check_stack(stack, op, mode, drive, limits))
    return found


def nodes_at(design, spec, facts, stack_name, corner_name, mode, drive):
    """Node voltages of one stack at one corner, mode and drive."""
    nominal = facts.at(spec.corners[0].name)
    op = Conditions(design, spec.corner(corner_name), facts.at(corner_name), nominal)
    for stack in stacks(design):
        if stack.name == stack_name:
            return stack.nodes(op, mode, drive)
    raise PlanError(f"no stack named {stack_name}")


def worst(checks, key=lambda check: True):
    """The check with the least margin among those selected, or None."""
    chosen = [check for check in checks if key(check)]
    return min(chosen, key=lambda check: check.margin) if chosen else None


def failures(checks):
    return [check for check in checks if check.margin < 0]
