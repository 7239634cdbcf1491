"""Device sizes of tha_bias from the sizing point's lines and the device facts.

The cell's operating supply is a rail switched by two stacked sg13_lv_pmos, so that in power-down
every node fed from it falls to the rail's keep-alive level and no line follower's base rises.
A Widlar bandgap on the rail sets the tail lines through a divider and two diodes, each cascode
line comes from a string with a diode each side of its tap, and the keep-alive divider holds every
line, the rail and the middle of the pmos stack in power-down.
"""

import math

from .. import devices
from .. import spec as specification
from ..equations import bias as laws
from ..sizing import RPPD_CURRENT, SizingError, mim_side, need, rppd_length, snap

# Lines, in the cell's port order, and the lines of the plan they carry
TAIL_LINES = {"VTS": "tail_spa", "VTB": "tail_sef", "VTO": "tail_out", "VTK": "tail_clock", "VTI": "tail_bias"}
CASCODE_LINES = {"VKH": "cascode_high", "VKC": "cascode_clock", "VCB": "sef_cascode", "VCO": "out_cascode"}

# Reference core: Q1 and Q3 at Nx = 1, Q2 at CORE_NX, currents in mA
CORE_I1 = 0.02
CORE_I2 = 0.02
CORE_I3 = 0.1
CORE_NX = 4
DIVIDER_MA = 0.1
STACK_MA = 0.02                 # with the wiring on D, sets the tail lines' settling at wake
SHUNT_VCE_V = 0.4               # the shunt under its cascode
GAIN_STEPS = 48
GAIN_SPAN = (10.0, 50.0)        # R2 / R3

# Strings, followers and sinks
STRING_MA = 0.02                # likewise for the cascode lines
STRING_MA_OF = {"VKH": 0.1}     # VKH's follower carries every other follower, whose base current would sag a weaker string
SINK_MA = 0.02
COLLECTOR_DROP_V = {"VKH": 0.4, "VKC": 0.5, "VCB": 0.5, "VCO": 0.5}
FOLLOWER_NX = {"VKH": 4, "VKC": 1, "VCB": 1, "VCO": 1}
TOP_NX = 8                      # VOT's diode follower
TOP_MA = 0.02
RAIL_DROP_V = 0.02
CORE_SWITCH_UM = 5.0            # the shunt's and the strings' switch; its drop is in the equations
KELVIN_SWITCH_UM = 2.5          # Q1's and R3's own switch
# sg13_lv_nmos with 1.2 V on its gate: its resistance rises by Vds / RON_KNEE_V over the device facts' figure,
# which is taken at 10 mV (17% at 0.11 V in a tt ngspice run of the bias bench)
RON_KNEE_V = 0.65
# ngspice puts the tail lines this far above the equations at tt (bias bench on the schematic, tt, where the
# equations give 2.7 mV and the bench 7.9 mV over the law); the rest of the gap is in the core's own G
LINE_TRIM_V = 5.2e-3
SINK_SWITCH_UM = 0.5            # narrow: a sink's off-current is drawn from its line's keep-alive tap
RAIL_MA = 0.3                   # every current the rail carries, for the pmos width
PMOS_OHM_UM = 4200.0            # sg13_lv_pmos on-resistance at 0.9 V of gate drive, ohm um, ss_hot and ss_cold runs
CLAMP_OHM = 4000.0              # in series with the gate's clamp diode, for 0.9 to 1.1 V of drive over the corners
GATE_MA = 0.1
GATE_TT_SHARE = 1.4             # the gate's current at tt against its least, at the coldest corner
BLEEDER_RATIO = 1.0             # the rail's bleeder against one pmos, in width, balanced at ff_hot
GATE_HOLD_FF = 2000.0           # on the lower pmos' gate, a keep-alive tap, against the rail's kick at wake
GATE_DRIVE_V = 1.0              # at the coldest corner; the clamp takes the rest

# Keep-alive levels that are not lines, as fractions of VCC
GATE_SLEEP_RATIO = 0.66         # the lower pmos' gate: 1.0 to 1.2 V of drive in operation, 1.0 V to the rail asleep
RAIL_SLEEP_RATIO = 0.37         # the rail asleep: each pmos under 1.32 V at 3.465 V
HOLD_STAND_IN_V = 1.6           # across the resistor of a stand-in for the SEF's hold cascode
ISOLATION_OHM = 20e3            # each tail line to the shared keep-alive tap

# Resistor geometry
NARROW_W = 0.5                  # um, the megohm strings and the small currents
CORE_W = 2.0                    # um, the core and its divider, for matching
SEGMENT_UM = 50.0               # longest straight rppd segment
WIDE_W = 4.0
SWITCH_L = 0.13
SWITCH_FINGER = 2.5
RAIL_L = 0.13
INVERTER_PMOS_W = 2.0
INVERTER_NMOS_W = 1.0

# EN delayed for the output stage's tails (F2): 50% about 0.35 ns after EN rises
DELAY_OHM = 10e3
DELAY_FF = 50.0

# the core's switches open about 10 ns after EN falls
SLOW_OHM = 100e3
SLOW_FF = 100.0


def segments(resistance, width=NARROW_W, longest=SEGMENT_UM):
    """Equal straight rppd segments in series for a resistance at the typical corner."""
    if resistance <= 0:
        raise SizingError(f"a resistor of {resistance} ohm")
    count = 1
    while True:
        length = rppd_length(resistance / count, width)
        if length <= longest:
            return count, length
        count += 1


def switch(current_ma):
    """An EN switch at the tails' density, in whole fingers of 2.5 um, at least one."""
    width, fingers = laws.switch_width_um(current_ma)
    return {"w": width, "ng": fingers}


def core_levels(facts, scale, vcc, design):
    """Output G of the Widlar core over the shunt's ground SH, and the shunt current, at one corner. R1 sees
    G over S, which sits under SH by the two switches' difference; the core's loop gain of about 0.6 makes
    those few millivolts count."""
    g = 1.2
    i2 = CORE_I2
    lift = common_drop_v(facts, scale) - kelvin_drop_v(facts, scale)
    for _ in range(40):
        i1 = max((g + lift - facts.vbe_v(CORE_I1)) / (design["r1"] * scale), 1.1e-3)
        for _ in range(30):
            i2 = 0.5 * i2 + 0.5 * max((facts.vbe_v(i1) - facts.vbe_v(i2, CORE_NX)) / (design["r3"] * scale),
                                      CORE_NX * 1.1e-3)
        i3 = (vcc - RAIL_DROP_V - g) / (design["r_pullup"] * scale) - i1 - i2 - g / (design["r_divider"] * scale)
        if i3 <= 0:
            raise SizingError(f"the reference core's shunt starves ({i3 * 1e3:.1f} uA)")
        g = 0.5 * g + 0.5 * (facts.vbe_v(i3) + i2 * design["gain"] * design["r3"] * scale)
    return g, i3


def strings_ma():
    return sum(STRING_MA_OF.get(port, STRING_MA) for port in CASCODE_LINES)


def common_drop_v(facts, scale):
    """Drop of the switch under the core's shunt and the strings."""
    current = (CORE_I3 + strings_ma()) / scale
    return current * facts.nmos_ron_ohm(CORE_SWITCH_UM) * 1e-3


def kelvin_drop_v(facts, scale):
    """Drop of Q1's and R3's own switch."""
    return (CORE_I1 + CORE_I2) / scale * facts.nmos_ron_ohm(KELVIN_SWITCH_UM) * 1e-3


def tail_line_at(facts, nominal, corner, design):
    """The tail line the core gives at one corner: the divider's tap with its switch's drop and the
    stack's current, two stack diodes, less the follower's Vbe."""
    scale = facts.rppd_sheet_ohm / nominal.rppd_sheet_ohm
    g, _ = core_levels(facts, scale, corner.vcc, design)
    g += common_drop_v(facts, scale)
    stack = STACK_MA
    for _ in range(10):
        line = divider_tap_v(facts, scale, design, design["ratio"], g, stack) + 2 * facts.vbe_v(stack) - facts.vbe_v(SINK_MA)
        stack = max((corner.vcc - RAIL_DROP_V - line - facts.vbe_v(SINK_MA)) / (design["r_stack"] * scale), 1.1e-3)
    return line + LINE_TRIM_V


def switch_ohm(facts, width_um, current_ma):
    """An EN switch's resistance at its own drop."""
    linear = facts.nmos_ron_ohm(width_um)
    return linear / (1 - current_ma * linear * 1e-3 / RON_KNEE_V)


def law_level_v(law, facts, nominal):
    """The tail law with its replica's switch at its own drop, as the benches simulate it."""
    scale = laws.current_scale(facts, nominal)
    current = law.density_ma * scale
    width = laws.SWITCH_UM_PER_MA * law.density_ma
    extra = current * (switch_ohm(facts, width, current) - facts.nmos_ron_ohm(width)) * 1e-3
    return law.level_v(facts, nominal) + extra


def divider_tap_v(facts, scale, design, ratio, g, stack):
    """VF: the divider from G over its switch, with the stack's current flowing in at the tap. The switch is
    near a kilohm, as much as a third of the lower resistor, so it counts in both terms."""
    upper = design["r_divider"] * scale * (1 - ratio)
    switch = switch_ohm(facts, design["divider_switch_w"], DIVIDER_MA / scale + stack) * 1e-3
    lower = design["r_divider"] * scale * ratio + switch
    return (g + stack * upper) * lower / (upper + lower)


def core_design(point, spec, facts):
    """R2 / R3 and the divider ratio that hold the tail line to the plan's law at every corner, the
    largest error and the error at each corner."""
    nominal = facts.at(spec.corners[0].name)
    law = laws.TailLine("tail", need(point.get("bias", {}), "reference", "bias"))
    r3 = (nominal.vbe_v(CORE_I1) - nominal.vbe_v(CORE_I2, CORE_NX)) / CORE_I2
    divider_switch_w = snap(laws.SWITCH_UM_PER_MA * DIVIDER_MA)
    level = law_level_v(law, nominal, nominal)
    best = None
    for step in range(GAIN_STEPS + 1):
        gain = GAIN_SPAN[0] + (GAIN_SPAN[1] - GAIN_SPAN[0]) * step / GAIN_STEPS
        g0 = nominal.vbe_v(CORE_I3) + CORE_I2 * gain * r3
        design = {"gain": gain, "r3": r3, "r1": (g0 - nominal.vbe_v(CORE_I1)) / CORE_I1,
                  "r_divider": g0 / DIVIDER_MA, "divider_switch_w": divider_switch_w,
                  "r_pullup": (nominal.vcc - RAIL_DROP_V - g0) / (CORE_I1 + CORE_I2 + CORE_I3 + DIVIDER_MA),
                  "r_stack": (nominal.vcc - RAIL_DROP_V - level - nominal.vbe_v(SINK_MA)) / STACK_MA}

        # the ratio that meets the law at the typical corner
        top = g0 + common_drop_v(nominal, 1.0)
        wanted = level - LINE_TRIM_V - 2 * nominal.vbe_v(STACK_MA) + nominal.vbe_v(SINK_MA)
        low, high = 0.0, 1.0
        for _ in range(60):
            ratio = 0.5 * (low + high)
            if divider_tap_v(nominal, 1.0, design, ratio, top, STACK_MA) < wanted:
                low = ratio
            else:
                high = ratio
        if not 0.05 < ratio < 0.95:
            continue
        design["ratio"] = ratio
        try:
            errors = [tail_line_at(facts.at(corner.name), nominal, corner, design) - law_level_v(law, facts.at(corner.name), nominal)
                      for corner in spec.corners]
        except (SizingError, devices.DeviceError):
            continue
        worst = max(abs(error) for error in errors)
        if best is None or worst < best[0]:
            best = (worst, design, errors)
    if best is None:
        raise SizingError("no reference core meets the tail law at every corner")
    return best


def string_diodes(ratio):
    """Diodes below a string's tap: with n of them the line is ratio x VCC plus (n (1 - ratio) - 1) Vbe, so n
    near 1 / (1 - ratio) leaves the least Vbe, and with it the least temperature drift, in the line."""
    return max(2, round(1 / (1 - ratio)))


def tail(name, count, line, nx, resistance, current, switch_w, switch_ng, cascode=None, cascode_nx=1, top=None,
         top_nx=1, enable="en"):
    """A cell's tail as the bias bench draws it, its resistor at the block's least width for its current."""
    width = max(4.0, math.ceil(current / RPPD_CURRENT / 0.5 - 1e-9) * 0.5)
    return {"name": name, "count": count, "current": current, "line": line, "nx": nx, "w": width,
            "l": rppd_length(resistance, width),
            "switch_w": switch_w, "switch_ng": switch_ng, "cascode": cascode, "cascode_nx": cascode_nx, "top": top,
            "top_nx": top_nx, "enable": enable}


def line_tails(point):
    """The tails of every cell on the bias lines, with their counts, as the sizing point has them."""
    from . import clock, sef, spa

    a = spa.sizes(point)
    s = sef.sizes(point)
    c = clock.sizes(point)
    o = point.get("output", {})
    o = {key: need(o, key, "output") for key in ("i_pair", "tail_nx", "tail_cascode_nx", "top_cascode_nx", "r_tail",
                                                  "switch_w", "switch_ng", "i_follower", "follower_tail_nx",
                                                  "follower_cascode_nx", "r_follower_tail", "follower_switch_w",
                                                  "follower_switch_ng")}
    found = [
        tail("spam", 2, "vts", a["main_tail_nx"], a["r_main_tail"], a["i_main"], a["main_switch_w"], a["main_switch_ng"]),
        tail("spaa", 2, "vts", a["aux_tail_nx"], a["r_aux_tail"], a["i_aux"], a["aux_switch_w"], a["aux_switch_ng"]),
        tail("sef", 4, "vtb", s["tail_nx"], s["r_emitter"], s["i_tail"], s["switch_w"], s["switch_ng"], "vcb",
             s["cascode_nx"]),
        # the SEF's hold cascodes carry its tail in hold
        tail("hold", 4, "vch", s["hold_cascode_nx"], HOLD_STAND_IN_V / s["i_tail"] * 1e3, s["i_tail"], s["switch_w"],
             s["switch_ng"]),
        tail("out", 2, "vto", o["tail_nx"], o["r_tail"], o["i_pair"], o["switch_w"], o["switch_ng"], "vco",
             o["tail_cascode_nx"], "vot", o["top_cascode_nx"], "end"),
        tail("outf", 2, "vto", o["follower_tail_nx"], o["r_follower_tail"], o["i_follower"], o["follower_switch_w"],
             o["follower_switch_ng"], "vkh", o["follower_cascode_nx"], enable="end"),
    ]
    stages = {"cml1": ("vkc", c["cml_cascode_nx"], c["cml_tail_nx"], 1), "cml2": ("vkc", c["cml_cascode_nx"], c["cml_tail_nx"], 1),
              "cmld": ("vco", c["delay_nx"], c["delay_tail_nx"], 1), "cml3": ("vkh", c["cml_cascode_nx"], c["cml_tail_nx"], 1),
              "f1": ("vkh", c["follower_cascode_nx"], c["follower_tail_nx"], 2),
              "f2": ("vkh", c["follower_cascode_nx"], c["follower_tail_nx"], 2)}
    for stage, (cascode, cascode_nx, nx, count) in stages.items():
        found.append(tail(stage, count, "vtk", nx, c[f"r_tail_{stage}"], c[f"i_{stage}"], c[f"switch_w_{stage}"],
                          c[f"switch_ng_{stage}"], cascode, cascode_nx))
    return found


def line_loads_ma(point):
    """Emitter current of the tails that each line's bases hold, summed, by port."""
    loads = {}
    for load in line_tails(point):
        for line in (load["line"], load["cascode"], load["top"]):
            if line:
                loads[line.upper()] = loads.get(line.upper(), 0.0) + load["count"] * load["current"]
    return loads


def follower_ma(port, loads, facts):
    """A cascode line follower's current at a corner: its sink and the base current of the tails on its line.
    VKH's follower also carries the collector current of every other line follower."""
    beta = facts.beta(SINK_MA)
    ports = list(TAIL_LINES) + list(CASCODE_LINES) if port == "VKH" else [port]
    return SINK_MA * len(ports) + sum(loads.get(name, 0.0) for name in ports) / beta


def string_line_at(facts, nominal, vcc, upper, lower, diodes, string_ma, follower_current, follower_nx):
    """A cascode line at one corner from its string's resistors, in kohm at tt."""
    scale = facts.rppd_sheet_ohm / nominal.rppd_sheet_ohm
    rail = vcc - RAIL_DROP_V
    current = string_ma
    for _ in range(30):
        base = common_drop_v(facts, scale) + diodes * facts.vbe_v(current) + current * lower * scale
        current = 0.5 * current + 0.5 * max((rail - base) / (upper * scale), 1e-4)
    return base - facts.vbe_v(follower_current / follower_nx)


def string_design(target_v, follower_ma, follower_nx, nominal, vcc, diodes=2, current_ma=None):
    """Top and bottom resistors of a cascode line's string: a diode below the follower's base and the rest
    at the bottom. The top resistor also carries the follower's base current."""
    current = current_ma or STRING_MA
    rail = vcc - RAIL_DROP_V
    diode = nominal.vbe_v(current)
    base = target_v + nominal.vbe_v(follower_ma / follower_nx)
    bottom = (base - diodes * diode - common_drop_v(nominal, 1.0)) / current
    top = (rail - base) / (current + follower_ma / nominal.beta(follower_ma / follower_nx))
    if bottom <= 0 or top <= 0:
        raise SizingError(f"a string cannot give {target_v:.3f} V")
    return top, bottom


def sizes(point, spec=None, facts=None):
    """Device sizes of the tha_bias cell: resistors as (count, length) of narrow segments or a length at
    WIDE_W, switches as width and fingers."""
    spec = spec or specification.load()
    facts = facts or devices.load()
    nominal = facts.at(spec.corners[0].name)
    vcc = nominal.vcc
    table = point.get("bias")
    if not isinstance(table, dict):
        raise SizingError("sizing: the [bias] table is missing")
    lines = table.get("lines")
    if not isinstance(lines, dict):
        raise SizingError("sizing: the [bias.lines] table is missing")
    for name in list(TAIL_LINES.values()) + list(CASCODE_LINES.values()) + ["sef_hold_cascode"]:
        if name not in lines:
            raise SizingError(f"sizing: bias.lines.{name} is missing")
    for name in TAIL_LINES.values():
        if lines[name].get("law") != "tail" or lines[name].get("sleep_law") != "ratio":
            raise SizingError(f"sizing: bias.lines.{name} is not a tail line with a ratio sleep level")
    for name in CASCODE_LINES.values():
        if lines[name].get("law") != "ratio" or lines[name].get("sleep_law"):
            raise SizingError(f"sizing: bias.lines.{name} is not one ratio in both modes")
    values = {}

    # reference core and the tail lines' stack
    worst, core, errors = core_design(point, spec, facts)
    values["core_error_mv"] = round(worst * 1e3, 2)
    r3 = core["r3"] * 1e3
    g0 = nominal.vbe_v(CORE_I3) + CORE_I2 * core["gain"] * core["r3"]
    cascode_drop = g0 - SHUNT_VCE_V - nominal.vbe_v(CORE_I3)
    if not 0 < cascode_drop < g0 * (1 - core["ratio"]):
        raise SizingError(f"the shunt's cascode base would sit {cascode_drop:.3f} V under G")
    values["core"] = {
        "r1": segments(core["r1"] * 1e3, CORE_W), "r2": segments(core["gain"] * r3, CORE_W), "r3": segments(r3, CORE_W),
        "r_pullup": segments(core["r_pullup"] * 1e3, CORE_W),
        "r_cascode": segments(cascode_drop / DIVIDER_MA * 1e3, CORE_W),
        "r_top": segments(core["r_divider"] * (1 - core["ratio"]) * 1e3 - cascode_drop / DIVIDER_MA * 1e3, CORE_W),
        "r_bottom": segments(core["r_divider"] * core["ratio"] * 1e3, CORE_W), "r_stack": segments(core["r_stack"] * 1e3),
        "nx": CORE_NX, "divider_switch_w": core["divider_switch_w"], "gain": round(core["gain"], 3),
        "ratio": round(core["ratio"], 4)}
    values["core_switch"] = {"w": CORE_SWITCH_UM, "ng": max(1, round(CORE_SWITCH_UM / SWITCH_FINGER))}
    values["kelvin_switch"] = {"w": KELVIN_SWITCH_UM, "ng": max(1, round(KELVIN_SWITCH_UM / SWITCH_FINGER))}

    # sinks under the followers, sized as tails on the tail_bias line
    line = laws.TailLine("tail_bias", need(table, "reference", "bias"))
    level = line.level_v(nominal, nominal)
    for key, current in (("sink", SINK_MA), ("top_sink", TOP_MA)):
        drop = current * nominal.nmos_ron_ohm(SINK_SWITCH_UM) * 1e-3
        values[key] = {"r": segments((level - nominal.vbe_v(current) - drop) / current * 1e3), "w": SINK_SWITCH_UM, "ng": 1}
    hold = {key: need(table, f"hold_cascode_line{key}", "bias") for key in ("_nx", "_tail_nx", "_switch_w", "_switch_ng")}
    values["hold"] = {"nx": int(hold["_nx"]), "tail_nx": int(hold["_tail_nx"]),
                      "r": segments(need(table, "r_hold_cascode_line_tail", "bias")),
                      "w": hold["_switch_w"], "ng": int(hold["_switch_ng"])}

    # cascode line strings
    strings = {}
    loads = line_loads_ma(point)
    for port, name in CASCODE_LINES.items():
        target = need(lines[name], "value", f"bias.lines.{name}") * vcc
        diodes = string_diodes(target / vcc)
        string_ma = STRING_MA_OF.get(port, STRING_MA)
        currents = [follower_ma(port, loads, facts.at(corner.name)) for corner in spec.corners]
        upper, lower = string_design(target, currents[0], FOLLOWER_NX[port], nominal, vcc, diodes, string_ma)

        # the string leaves a Vbe's fraction in the line, so the corners spread it; aim for their middle
        spread = [string_line_at(facts.at(corner.name), nominal, corner.vcc, upper, lower, diodes, string_ma, current,
                                 FOLLOWER_NX[port]) - target / vcc * corner.vcc
                  for corner, current in zip(spec.corners, currents)]
        aim = target - (max(spread) + min(spread)) / 2
        upper, lower = string_design(aim, currents[0], FOLLOWER_NX[port], nominal, vcc, diodes, string_ma)
        strings[port] = {"top": segments(upper * 1e3), "bottom": segments(lower * 1e3), "nx": FOLLOWER_NX[port],
                         "diodes": diodes,
                         "collector": segments(COLLECTOR_DROP_V[port] / SINK_MA * 1e3)}
    values["strings"] = strings

    # rail: two pmos and the gate's level shift
    width = snap(PMOS_OHM_UM * RAIL_MA * 1e-3 / (RAIL_DROP_V / 2))
    fingers = max(1, math.ceil(width / 5.0))
    values["rail"] = {"w": snap(fingers * 5.0), "ng": fingers}
    bleeder = math.ceil(BLEEDER_RATIO * fingers)
    values["bleeder"] = {"w": snap(bleeder * 5.0), "ng": bleeder}
    values["gate_hold_side"] = mim_side(GATE_HOLD_FF)
    # the gate's sink runs from VDD, so the rail opens before any line is up; the least current is at the
    # cold corners, where VDD is lowest and Vbe highest, and a diode from VCC holds the gate's drive elsewhere
    width, fingers = laws.switch_width_um(GATE_MA)
    coldest = min(spec.corners, key=lambda corner: corner.vdd_logic - facts.at(corner.name).vbe_v(GATE_MA))
    cold = facts.at(coldest.name)
    drive = coldest.vdd_logic - cold.vbe_v(GATE_MA) - GATE_MA * cold.nmos_ron_ohm(width) * 1e-3
    emitter = drive / GATE_MA * nominal.rppd_sheet_ohm / cold.rppd_sheet_ohm
    values["gate"] = {"r": segments(GATE_DRIVE_V / GATE_MA * 1e3), "start": segments(emitter * 1e3), "w": width,
                      "ng": fingers, "clamp": segments(CLAMP_OHM)}

    # keep-alive divider, taps from the top
    taps = {"PG": GATE_SLEEP_RATIO, "VR": RAIL_SLEEP_RATIO,
            "TS": need(lines["tail_bias"], "sleep_value", "bias.lines.tail_bias")}
    for port, name in CASCODE_LINES.items():
        taps[port] = need(lines[name], "value", f"bias.lines.{name}")
    if taps["PG"] <= taps["VKH"]:
        raise SizingError(f"the rail's lower pmos takes its gate from the tap above VKH: {taps['PG']} VCC is not "
                          f"above {taps['VKH']} VCC")
    order = sorted(taps.items(), key=lambda item: -item[1])
    ratios = [1.0] + [ratio for _, ratio in order] + [0.0]
    if len(set(ratios)) != len(ratios):
        raise SizingError(f"two keep-alive taps at one level: {order}")
    total = vcc / (need(table, "divider_ua", "bias") * 1e-6)
    nodes = ["VCC"] + [name for name, _ in order] + ["GND"]
    values["keep_alive"] = [(nodes[index], nodes[index + 1], segments((ratios[index] - ratios[index + 1]) * total))
                            for index in range(len(nodes) - 1)]
    values["isolation"] = segments(ISOLATION_OHM)

    values["delay"] = {"r": segments(DELAY_OHM), "side": snap(math.sqrt(DELAY_FF / 1.5))}
    values["slow"] = {"r": segments(SLOW_OHM), "side": mim_side(SLOW_FF)}
    values["tails"] = TAIL_LINES
    values["cascodes"] = CASCODE_LINES
    values["top_nx"] = TOP_NX
    values["inverter"] = {"pmos_w": INVERTER_PMOS_W, "nmos_w": INVERTER_NMOS_W}
    values["rail_l"] = RAIL_L
    values["narrow_w"] = NARROW_W
    values["core_w"] = CORE_W
    values["switch_l"] = SWITCH_L
    values["errors_mv"] = [round(error * 1e3, 1) for error in errors]
    return values


def operating_ma():
    """The cell's own currents in operation at the typical corner, for the power budget."""
    followers = len(TAIL_LINES) + len(CASCODE_LINES)
    return {"reference core": CORE_I1 + CORE_I2 + CORE_I3 + DIVIDER_MA + STACK_MA,
            "strings": strings_ma(),
            "line followers": followers * SINK_MA + TOP_MA,
            "rail gate": GATE_MA * GATE_TT_SHARE}
