"""The hand point of every cell of the track-and-hold, from the specification and the device facts."""

import dataclasses
import math
from dataclasses import dataclass, field

import numpy as np

from . import sizing
from .cells import bias as bias_cell
from .equations import bias, budgets, clocking, feedforward, follower, hbt, preamp, smallsignal, voltage_plan
from .equations.hbt import thermal_voltage_v

# Signal levels of the port table
FULL_SCALE_VPP = 0.5            # differential
INPUT_BELOW_VCC = 1.1           # input common mode
CLOCK_PEAK_V = (0.1, 0.25)      # per pin, 0.4 to 1.0 Vpp differential

# Switched preamplifier
SPA_MAIN_MA = 1.6               # per half
SPA_LOAD_DROP_V = 0.25          # SPA output below VCC in track
SPA = {"main_nx": 2, "aux_nx": 1, "quad_nx": 2, "cascode_nx": 2, "main_tail_nx": 8, "aux_tail_nx": 1}
RATIO_SPAN = (8.0, 40.0)        # I_M / I_A scanned for the least HD3 at the worst corner
AUX_SPREAD = 0.5                # T_A scanned this far either side of exact cancellation
AUX_STEPS = 21
AUX_ERROR_BUDGET = 0.01         # R_A's local variation in the auxiliary current, three sigma
RPPD_WIDTHS_UM = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0)     # R_A's candidates, from Rppd.a

# Switched emitter follower
SEF_MA = 1.2
SEF = {"follower_nx": 2, "switch_nx": 1, "cascode_nx": 2, "tail_nx": 2, "hold_cascode_nx": 1}

# Output stage
OUTPUT_PAIR_MA = 1.125          # each split tail
OUTPUT_LOAD_DROP_V = 0.3
OUTPUT_FOLLOWER_MA = 2.0
OUTPUT = {"pair_nx": 1, "top_cascode_nx": 1, "tail_cascode_nx": 3, "tail_nx": 6,
          "follower_nx": 4, "follower_cascode_nx": 4, "follower_tail_nx": 10}

# Clock path: CML1 from the pins, F1, CML2, F2 (the SEF clock), the delay stage CMLd from F2, CML3 (the SPA clock)
CLOCK_MA = {"cml1": 0.8, "cml2": 0.8, "cmld": 0.3, "cml3": 1.0, "f1": 0.3, "f2": 0.8}
CLOCK_SWING_V = {"cml1": 0.4, "cml2": 0.4, "cmld": 0.3, "cml3": 0.3}
CLOCK_COMMON_V = {"cml1": 0.15, "cmld": 0.7, "cml3": 0.3}
DELAY_TRIM_FF = 10.0            # least capacitance at the delay stage's loads
CLOCK = {"cml_nx": 2, "output_cascode_nx": 1, "delay_nx": 1, "delay_tail_nx": 1, "cml_cascode_nx": 2, "cml_tail_nx": 4, "follower_nx": 2, "follower_cascode_nx": 2,
         "follower_tail_nx": 2}
SEF_CLOCK_HIGH_BELOW_VCC = 1.1

# Hold capacitor and droop
HOLD_FF = 100.0                 # per side, the SNR budget's kT/C share
HOLD_UNITS = 4                  # MIM units per hold capacitor in the common-centroid array
DROOP_UA = 2.4                  # Q_F's current at the lowest held sample, the droop budget
DROOP_SHARE = 0.1               # R_H leaves Q_F at this share of the budget at the worst corner
HOLD_PHASE_PS = 62.5
RPPD_WIDTH_UM = 4.0             # every rppd of the signal path and the tails but R_A
SPA_AUX_TAIL_WIDTH_UM = 1.0     # the auxiliary tail's resistor, 46 um long at 4 um
SPA_EXTRA_FF = 20.0             # fixed load per side in the SPA's own bandwidth figures
INPUT_GHZ = 17 / 128 * 8        # the hd3 row's input frequency
SOURCE_OHM = 50.0               # per side
LOAD_FF = 200.0                 # per output
WIRING_FF = 10.0                # on each node of the track path, until the layout tells
SWITCH_WIRING_FF = 20.0         # on each clock line
EDGE_GHZ = 10.0                 # frequency at which a clock edge's loads are read
COMPARATOR_PAIR_MA = 0.25       # the comparator's input device, for the output common mode
COMPARATOR_ROOM_V = 0.65        # below its emitters, for its tail and switch
BANDWIDTH_TARGET_GHZ = 14.5     # the row's 12 GHz with 20% kept for extraction

# Bias
REFERENCE_MA = 0.2              # the tail replica, one emitter
DIVIDER_UA = 0.8
LINE_FOLLOWER_MA = 0.02
FOLLOWER_BASE_BELOW_V = 0.3     # a line follower's base below its line in power-down
SLEEP_MARGIN_V = 0.1            # least margin kept when a power-down level moves towards the operating level
HOLD_CASCODE_LINE_MA = 0.05
HOLD_CASCODE_LINE_NX = 4


@dataclass(frozen=True)
class Design:
    tails: dict
    tail_lines: dict
    lines: dict
    resistors: dict
    steer_main: float
    steer_aux: float
    widths: dict = field(default_factory=dict)
    input_below_vcc: float = INPUT_BELOW_VCC
    peak_v: float = FULL_SCALE_VPP / 4
    clock_peak_v: tuple = CLOCK_PEAK_V
    follower_base_below_v: float = FOLLOWER_BASE_BELOW_V
    line_follower_ma: float = LINE_FOLLOWER_MA
    spa_main_nx: int = SPA["main_nx"]
    spa_aux_nx: int = SPA["aux_nx"]
    spa_quad_nx: int = SPA["quad_nx"]
    spa_cascode_nx: int = SPA["cascode_nx"]
    sef_follower_nx: int = SEF["follower_nx"]
    sef_switch_nx: int = SEF["switch_nx"]
    sef_cascode_nx: int = SEF["cascode_nx"]
    sef_hold_cascode_nx: int = SEF["hold_cascode_nx"]
    hold_cascode_line_nx: int = HOLD_CASCODE_LINE_NX
    out_pair_nx: int = OUTPUT["pair_nx"]
    out_cascode_nx: int = OUTPUT["top_cascode_nx"]
    out_tail_cascode_nx: int = OUTPUT["tail_cascode_nx"]
    out_follower_nx: int = OUTPUT["follower_nx"]
    out_follower_cascode_nx: int = OUTPUT["follower_cascode_nx"]
    clock_cml_nx: int = CLOCK["cml_nx"]
    clock_output_cascode_nx: int = CLOCK["output_cascode_nx"]
    clock_delay_nx: int = CLOCK["delay_nx"]
    clock_cml_cascode_nx: int = CLOCK["cml_cascode_nx"]
    clock_follower_nx: int = CLOCK["follower_nx"]
    clock_follower_cascode_nx: int = CLOCK["follower_cascode_nx"]

    def with_line(self, name, **changes):
        lines = dict(self.lines)
        lines[name] = dataclasses.replace(lines[name], **changes)
        return dataclasses.replace(self, lines=lines)


def tail_lines():
    """One replica sets every tail line, each line with its own follower."""
    return {name: bias.TailLine(name, REFERENCE_MA) for name in ("tail_spa", "tail_sef", "tail_out", "tail_clock", "tail_bias")}


def initial_lines():
    """Every line with a starting level; choose_levels() moves the scanned ones."""
    lines = {}
    for name in tail_lines():
        lines[name] = bias.Line(name, "tail", REFERENCE_MA, "ratio", 0.32, supply="cascode_high", scan=("sleep_value", 0.2, 0.5))
    lines["sef_cascode"] = bias.Line("sef_cascode", "ratio", 0.49, supply="sef_hold_cascode", scan=("value", 0.35, 0.65))
    lines["out_cascode"] = bias.Line("out_cascode", "ratio", 0.47, supply="sef_hold_cascode", scan=("value", 0.35, 0.65))
    lines["cascode_clock"] = bias.Line("cascode_clock", "ratio", 0.53, supply="sef_hold_cascode", scan=("value", 0.35, 0.7))
    # the bias cell's rail: its lower pmos takes its gate from this line and its source sleeps at 0.625 VCC
    lines["cascode_high"] = bias.Line("cascode_high", "ratio", 0.65, supply="VCC", scan=("value", 0.63, 0.8))
    # a Vbe at 12.5 uA per emitter below VCC, for 0.3 V on the conducting hold switch at ff_cold
    lines["sef_hold_cascode"] = bias.Line("sef_hold_cascode", "vbe_below", HOLD_CASCODE_LINE_MA / HOLD_CASCODE_LINE_NX,
                                          supply="VCC")
    return lines


def build(spa, nominal):
    """The design at its hand sizes, lines at their starting levels.

    spa carries the SPA's equations: i_aux_ma, r_main_ohm, r_aux_ohm, steer_main, steer_aux.
    """
    lines = tail_lines()
    unsized = [
        *spa_tails(spa["i_aux_ma"], lines["tail_spa"]),
        bias.Tail("sef", SEF_MA, SEF["tail_nx"], lines["tail_sef"], 4),
        bias.Tail("out_pair", OUTPUT_PAIR_MA, OUTPUT["tail_nx"], lines["tail_out"], 2),
        bias.Tail("out_follower", OUTPUT_FOLLOWER_MA, OUTPUT["follower_tail_nx"], lines["tail_out"], 2),
        bias.Tail("clock_cml1", CLOCK_MA["cml1"], CLOCK["cml_tail_nx"], lines["tail_clock"], 1),
        bias.Tail("clock_cml2", CLOCK_MA["cml2"], CLOCK["cml_tail_nx"], lines["tail_clock"], 1),
        bias.Tail("clock_cmld", CLOCK_MA["cmld"], CLOCK["delay_tail_nx"], lines["tail_clock"], 1),
        bias.Tail("clock_cml3", CLOCK_MA["cml3"], CLOCK["cml_tail_nx"], lines["tail_clock"], 1),
        bias.Tail("clock_f1", CLOCK_MA["f1"], CLOCK["follower_tail_nx"], lines["tail_clock"], 2),
        bias.Tail("clock_f2", CLOCK_MA["f2"], CLOCK["follower_tail_nx"], lines["tail_clock"], 2),
        bias.Tail("hold_cascode_line", HOLD_CASCODE_LINE_MA, 1, lines["tail_bias"], 1),
    ]
    tails = {tail.name: tail.sized(nominal) for tail in unsized}

    spa_side_ma = SPA_MAIN_MA + spa["i_aux_ma"]
    f2_vbe = nominal.vbe_v(CLOCK_MA["f2"] / CLOCK["follower_nx"])
    common2 = SEF_CLOCK_HIGH_BELOW_VCC - f2_vbe
    resistors = {
        "spa_load": SPA_LOAD_DROP_V / spa_side_ma * 1e3,
        "spa_main_emitter": spa["r_main_ohm"],
        "spa_aux_emitter": spa["r_aux_ohm"],
        "sef_hold": spa["r_hold_ohm"],
        "out_load": OUTPUT_LOAD_DROP_V / OUTPUT_PAIR_MA * 1e3,
        "out_degeneration": spa["r_degeneration_ohm"],
        "clock_common1": CLOCK_COMMON_V["cml1"] / CLOCK_MA["cml1"] * 1e3,
        "clock_load1": CLOCK_SWING_V["cml1"] / CLOCK_MA["cml1"] * 1e3,
        "clock_common2": common2 / CLOCK_MA["cml2"] * 1e3,
        "clock_load2": CLOCK_SWING_V["cml2"] / CLOCK_MA["cml2"] * 1e3,
        "clock_commond": CLOCK_COMMON_V["cmld"] / CLOCK_MA["cmld"] * 1e3,
        "clock_loadd": CLOCK_SWING_V["cmld"] / CLOCK_MA["cmld"] * 1e3,
        "clock_common3": CLOCK_COMMON_V["cml3"] / CLOCK_MA["cml3"] * 1e3,
        "clock_load3": CLOCK_SWING_V["cml3"] / CLOCK_MA["cml3"] * 1e3,
        # the follower's collector sits no lower than its base at the high level
        "clock_collector1": CLOCK_COMMON_V["cml1"] / CLOCK_MA["f1"] * 1e3,
        "clock_collector2": common2 / CLOCK_MA["f2"] * 1e3,
    }
    return Design(tails=tails, tail_lines=lines, lines=initial_lines(), resistors=resistors,
                  steer_main=spa["steer_main"], steer_aux=spa["steer_aux"],
                  widths={"spa_aux_emitter": spa.get("r_aux_w", RPPD_WIDTH_UM),
                          "spa_load": rppd_width_um(spa_side_ma)})


def rppd_width_um(current_ma):
    """The narrowest rppd, in 0.5 um steps and at least RPPD_WIDTH_UM, that carries current_ma."""
    return max(RPPD_WIDTH_UM, math.ceil(current_ma / sizing.RPPD_CURRENT / 0.5 - 1e-9) * 0.5)


def spa_tails(aux_ma, line):
    """The SPA's main and auxiliary tails, two of each, before sizing."""
    return [bias.Tail("spa_main", SPA_MAIN_MA, SPA["main_tail_nx"], line, 2),
            bias.Tail("spa_aux", aux_ma, SPA["aux_tail_nx"], line, 2)]


def key(check):
    return (check.stack, check.device, check.corner, check.mode, check.drive, check.quantity)


def best_index(margins):
    """Index of the largest margin; of equal ones, the one nearest the middle of the scan."""
    if not margins:
        raise ValueError("no margins to choose from")
    middle = (len(margins) - 1) / 2
    return max(range(len(margins)), key=lambda index: (margins[index], -abs(index - middle)))


def choose_levels(design, spec, facts, steps=48):
    """Each scanned line at the level that leaves the most margin on the checks it moves.

    Returns the design and, for each line, (level, least margin, window low, window high) where the
    window is the part of the scan in which every moved check holds.
    """
    chosen = {}
    for name, line in design.lines.items():
        if not line.scan:
            continue
        attribute, low, high = line.scan
        first = {key(check): check.value for check in voltage_plan.evaluate(design.with_line(name, **{attribute: low}), spec, facts)}
        second = voltage_plan.evaluate(design.with_line(name, **{attribute: high}), spec, facts)
        moved = {key(check) for check in second if abs(check.value - first[key(check)]) > 1e-9}
        names = {check[0] for check in moved}
        if not moved:
            raise voltage_plan.PlanError(f"line {name}: no check moves with it")

        def margin(value):
            candidate = design.with_line(name, **{attribute: value})
            return min(check.margin for check in voltage_plan.evaluate(candidate, spec, facts, names) if key(check) in moved)

        grid = [low + (high - low) * index / steps for index in range(steps + 1)]
        margins = [margin(value) for value in grid]
        best = best_index(margins)
        inside = [value for value, found in zip(grid, margins) if found >= 0]
        if attribute == "sleep_value":
            # a power-down level near the operating level keeps the step at each mode change small
            nominal = facts.at(spec.corners[0].name)
            target = line.level_v("track", nominal.vcc, nominal, nominal, design.tail_lines.get(name)) / nominal.vcc
            enough = min(margins[best], SLEEP_MARGIN_V)
            best = min((index for index in range(len(grid)) if margins[index] >= enough),
                       key=lambda index: abs(grid[index] - target))
        level = round(grid[best], 4)
        design = design.with_line(name, **{attribute: level})
        chosen[name] = (level, margins[best], min(inside) if inside else None, max(inside) if inside else None)
    return design, chosen


# Device helpers

def current_scale(facts, nominal):
    return bias.current_scale(facts, nominal)


def current_at_vbe_a(facts, vbe_v, nx=1):
    """Collector current at a Vbe, from the leakage table below 1 uA and the forward table above.

    At 125 C the model leaks more than the smallest table currents at Vbe = 0, so the search starts at
    the least table current above that floor.
    """
    floor = facts.leak_floor_a[facts.temps_c.index(facts.temp_c)]
    low = next(nx * 10.0 ** exponent for exponent in range(-12, -5) if 10.0 ** exponent > floor)
    high = nx * 1e-6
    if vbe_v <= facts.vbe_leak_v(low, nx):
        return low
    if vbe_v > facts.vbe_leak_v(high, nx):
        low, high = nx * 1e-6, nx * 4e-3
        measure = lambda current: facts.vbe_v(current * 1e3, nx)  # noqa: E731
    else:
        measure = lambda current: facts.vbe_leak_v(current, nx)  # noqa: E731
    for _ in range(80):
        middle = math.sqrt(low * high)
        if measure(middle) > vbe_v:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def input_ff(facts, current_ma, nx, loop_gain=0.0, vbe_v=0.6):
    """Base input capacitance of a conducting npn13G2: junction and diffusion, less the bootstrap of its degeneration."""
    vt = thermal_voltage_v(facts.temp_c)
    diffusion = current_ma * 1e-3 / vt / (2 * math.pi * facts.ft_extrapolated_ghz(current_ma, nx) * 1e9) * 1e15
    return facts.cbc_ff(0.0, nx) + (facts.cbe_ff(vbe_v, nx) + diffusion) / (1 + loop_gain)


def collector_ff(facts, nx):
    return facts.cbc_ff(-0.5, nx) + facts.ccs_ff(nx)


# Cell sizes

@dataclass(frozen=True)
class SpaCorner:
    """The SPA's tails, rppd scale and device emitter resistances at one corner."""
    name: str
    temp_c: float
    main_a: float
    aux_a: float
    resistor: float
    main_re_ohm: float
    aux_re_ohm: float

    def loop_gains(self, r_main_ohm, r_aux_ohm):
        """T_M and T_A at this corner for resistors given at the typical corner; r_aux_ohm may be an array."""
        vt = thermal_voltage_v(self.temp_c)
        return (self.main_a * (r_main_ohm * self.resistor + self.main_re_ohm) / (2 * vt),
                self.aux_a * (np.asarray(r_aux_ohm) * self.resistor + self.aux_re_ohm) / (2 * vt))


def spa_corners(spec, facts, aux_ma):
    """The SPA at every corner, its tails sized as build() sizes them."""
    nominal = facts.at(spec.corners[0].name)
    main, aux = (tail.sized(nominal) for tail in spa_tails(aux_ma, tail_lines()["tail_spa"]))
    found = []
    for corner in spec.corners:
        cf = facts.at(corner.name)
        found.append(SpaCorner(corner.name, cf.temp_c, main.current_at(cf, nominal) * 1e-3, aux.current_at(cf, nominal) * 1e-3,
                               bias.resistor_scale(cf, nominal), cf.re_ohm(SPA["main_nx"]), cf.re_ohm(SPA["aux_nx"])))
    return found


def worst_corner(values):
    """The corner with the highest (worst) distortion figure: (name, value)."""
    if not values:
        raise ValueError("no corners given")
    return max(values.items(), key=lambda item: item[1])


def spa_linearity(spec, facts, aux_ma, r_main_ohm, r_aux_ohm):
    """HD3 and HD5 at full scale and the worst HD3 over amplitude, at every corner with its own currents and temperature."""
    amplitudes = preamp.SCAN_AMPLITUDES * preamp.FULL_SCALE_V
    found = {}
    for corner in spa_corners(spec, facts, aux_ma):
        t_main, t_aux = corner.loop_gains(r_main_ohm, r_aux_ohm)
        t_aux = float(t_aux)
        args = (corner.main_a, t_main, corner.aux_a, t_aux, corner.temp_c)
        found[corner.name] = {
            "t_main": t_main, "t_aux": t_aux, "main_ma": corner.main_a * 1e3, "aux_ma": corner.aux_a * 1e3,
            "hd3_dbc": preamp.spa_harmonic_dbc(preamp.FULL_SCALE_V, *args, order=3),
            "hd5_dbc": preamp.spa_harmonic_dbc(preamp.FULL_SCALE_V, *args, order=5),
            "worst_hd3_dbc": float(np.max(preamp.spa_harmonic_dbc(amplitudes, *args, order=3))),
        }
    return found


def choose_aux(spec, facts, t_main):
    """I_A and T_A that give the least worst-case HD3 at the worst corner, within the gain-loss budget at 27 C.

    A coarse scan of the tail ratio and of T_A about exact cancellation is refined once about its best.
    Returns (aux tail in A, T_A, the worst HD3 in dBc).
    """
    main_a = SPA_MAIN_MA * 1e-3
    vt = thermal_voltage_v(27.0)
    r_main = 2 * vt * t_main / main_a - hbt.emitter_resistance_ohm(SPA["main_nx"])
    amplitudes = preamp.SCAN_AMPLITUDES * preamp.FULL_SCALE_V

    def scan(ratios, shares):
        best = (math.inf, None, None)
        for ratio in ratios:
            aux_a = main_a / ratio
            t_aux = shares * preamp.exact_aux_loop_gain(t_main, ratio)
            r_aux = 2 * vt * t_aux / aux_a - hbt.emitter_resistance_ohm(SPA["aux_nx"])
            loss = -20 * np.log10(1 - (aux_a / (1 + t_aux)) / (main_a / (1 + t_main)))
            usable = (r_aux > 0) & (t_aux < t_main) & (loss <= preamp.GAIN_LOSS_BUDGET_DB)
            if not np.any(usable):
                continue
            t_aux, r_aux, share = t_aux[usable], r_aux[usable], shares[usable]
            worst = np.full(len(t_aux), -np.inf)
            for corner in spa_corners(spec, facts, aux_a * 1e3):
                corner_main, corner_aux = corner.loop_gains(r_main, r_aux)
                hd3 = preamp.spa_harmonic_dbc(amplitudes, corner.main_a, corner_main, corner.aux_a, corner_aux, corner.temp_c)
                worst = np.maximum(worst, np.max(hd3, axis=-1))
            index = int(np.argmin(worst))
            if worst[index] < best[0]:
                best = (float(worst[index]), float(ratio), float(share[index]))
        if best[1] is None:
            raise ValueError("no auxiliary branch in the scan keeps the gain loss within its budget")
        return best

    coarse = np.linspace(*RATIO_SPAN, 17)
    shares = np.linspace(1 - AUX_SPREAD, 1 + AUX_SPREAD, AUX_STEPS)
    _, ratio, share = scan(coarse, shares)
    ratio_step = coarse[1] - coarse[0]
    share_step = shares[1] - shares[0]
    fine_ratios = np.linspace(max(ratio - ratio_step, RATIO_SPAN[0]), min(ratio + ratio_step, RATIO_SPAN[1]), 17)
    worst, ratio, share = scan(fine_ratios, np.linspace(share - share_step, share + share_step, AUX_STEPS))
    return main_a / ratio, share * preamp.exact_aux_loop_gain(t_main, ratio), worst


def aux_width(spec, facts, r_aux_ohm, t_aux, aux_ma):
    """R_A's width: the narrowest rppd whose local variation keeps the auxiliary current within AUX_ERROR_BUDGET.

    The auxiliary pair's small-signal current moves by T_A / (1 + T_A) of R_A's relative error. Returns
    the width and one row per candidate.
    """
    nominal = facts.at(spec.corners[0].name)
    rows = []
    for width in RPPD_WIDTHS_UM:
        if aux_ma / 2 > sizing.RPPD_CURRENT * width:
            continue
        length = sizing.rppd_length(r_aux_ohm, width)
        sigma = nominal.rppd_sigma(length, width)
        rows.append({"width": width, "length": length, "end_ff": nominal.rppd_end_ff(length, width), "sigma": sigma,
                     "error": 3 * sigma * t_aux / (1 + t_aux)})
    fitting = [row for row in rows if row["error"] <= AUX_ERROR_BUDGET]
    if not fitting:
        raise sizing.SizingError(f"no R_A width up to {RPPD_WIDTHS_UM[-1]} um keeps the auxiliary current within "
                                 f"{AUX_ERROR_BUDGET:.0%} at three sigma")
    return fitting[0]["width"], rows


def spa_sizes(spec, facts, chosen=None):
    """SPA from its equations; R_L puts the output SPA_LOAD_DROP_V below VCC.

    chosen gives (I_A in mA, T_A, R_A's width in um) of a written point; without it the auxiliary branch and
    R_A's width are chosen afresh.
    """
    main_a = SPA_MAIN_MA * 1e-3
    first = preamp.design(main_tail_a=main_a, load_ohm=147.0, main_nx=SPA["main_nx"], aux_nx=SPA["aux_nx"])
    t_main = first["chosen"]["t_main"]
    if chosen is None:
        aux_a, t_aux, _ = choose_aux(spec, facts, t_main)
    else:
        aux_a, t_aux = chosen[0] * 1e-3, chosen[1]
    load = SPA_LOAD_DROP_V / (main_a + aux_a)
    point = preamp.spa_point(main_a, t_main, aux_a, t_aux, load, main_nx=SPA["main_nx"], aux_nx=SPA["aux_nx"])
    if chosen is None:
        width, widths = aux_width(spec, facts, point["aux_emitter_ohm"], t_aux, aux_a * 1e3)
    else:
        width, widths = chosen[2], []
    peak = FULL_SCALE_VPP / 2
    main_device = hbt.emitter_resistance_ohm(SPA["main_nx"])
    aux_device = hbt.emitter_resistance_ohm(SPA["aux_nx"])
    steer_main = float(preamp.pair_current_a(peak, main_a, point["main_emitter_ohm"], device_ohm=main_device)) / main_a
    steer_aux = float(preamp.pair_current_a(peak, point["aux_tail_a"], point["aux_emitter_ohm"], device_ohm=aux_device)) / point["aux_tail_a"]
    return {"point": point, "exact": first["exact"], "room_temperature": first["chosen"], "load_ohm": load,
            "steer_main": steer_main, "steer_aux": steer_aux, "i_aux_ma": point["aux_tail_a"] * 1e3,
            "r_main_ohm": point["main_emitter_ohm"], "r_aux_ohm": point["aux_emitter_ohm"], "r_aux_w": width,
            "widths": widths}


def hold_unit_um():
    """Side of the MIM unit for HOLD_UNITS units of at least HOLD_FF."""
    side = sizing.MIM_MIN_SIDE
    while HOLD_UNITS * sizing.mim_capacitance(side) < HOLD_FF:
        side = round(side + sizing.GRID, 3)
    return side


def hold_resistor(spec, facts, gain, load_ohm):
    """R_H from the hold-mode base drop at every corner: (least at each corner, the rounded value)."""
    nominal = facts.at(spec.corners[0].name)
    nx = SEF["follower_nx"]
    needed = {}
    for corner in spec.corners:
        cf = facts.at(corner.name)
        tail = SEF_MA * current_scale(cf, nominal)
        drop = follower.required_drop_v(cf.vbe_v(tail / nx), gain * FULL_SCALE_VPP / 4, cf.vbe_leak_v(DROOP_UA * DROOP_SHARE * 1e-6, nx))
        scale = bias.resistor_scale(cf, nominal)
        needed[corner.name] = follower.least_hold_ohm(drop, tail, load_ohm * scale) / scale
    return needed, 10 * math.ceil(max(needed.values()) / 10)


def degeneration_ohm(nominal, spa_gain):
    """R_D for a THA gain of one: the output pair gives back what the SPA loses."""
    r_out = OUTPUT_LOAD_DROP_V / OUTPUT_PAIR_MA * 1e3
    emitter = thermal_voltage_v(27.0) / (OUTPUT_PAIR_MA * 1e-3) + nominal.re_ohm(OUTPUT["pair_nx"])
    return round(2 * r_out * spa_gain - 2 * emitter, 1)


# Budgets

def corner_conditions(design, spec, facts):
    nominal = facts.at(spec.corners[0].name)
    return {corner.name: voltage_plan.Conditions(design, corner, facts.at(corner.name), nominal) for corner in spec.corners}


def bias_currents_ma(design):
    """Currents of the bias cell in operation, as the cell is drawn; the hold cascode line is a tail."""
    return bias_cell.operating_ma()


def power(design, spec, facts):
    """Supply current and power at every corner; the bias cell's currents follow the reference."""
    found = {}
    for name, op in corner_conditions(design, spec, facts).items():
        tails = sum(op.current[tail.name] * tail.count for tail in design.tails.values())
        scale = current_scale(op.facts, op.nominal)
        other = sum(bias_currents_ma(design).values()) * scale
        total = tails + other
        found[name] = {"current_ma": total, "power_mw": total * op.vcc}
    return found


def sleep_current(design, spec, facts):
    """Current in power-down: the keep-alive divider and the off-current of every tail's switch."""
    found = {}
    for corner in spec.corners:
        cf = facts.at(corner.name)
        width = sum(tail.switch_um * tail.count for tail in design.tails.values())
        switches = cf.nmos_ioff_a(width) * 1e6
        divider = DIVIDER_UA * corner.vcc / spec.corners[0].vcc
        found[corner.name] = {"switches_ua": switches, "divider_ua": divider, "total_ua": switches + divider}
    return found


def device(cf, current_ma, nx, vbc_v=-0.5):
    return smallsignal.Hbt.at(current_ma, cf.temp_c, cf.ft_extrapolated_ghz(current_ma, nx), cf.beta(current_ma, nx),
                              cf.cbc_ff(vbc_v, nx), hbt.base_resistance_ohm(nx), cf.re_ohm(nx))


STAGES = {"input": 50.0, "SPA load": 30.0, "hold node": 40.0, "output pair": 40.0, "output follower": 35.0}


def resistor_end_ff(op, name):
    """Capacitance to the substrate at each end of a resistor of the track path, at this corner."""
    width = op.design.widths.get(name, RPPD_WIDTH_UM)
    return op.facts.rppd_end_ff(sizing.rppd_length(op.design.resistors[name], width), width)


def degeneration(op, omega, name, share=1.0):
    """An emitter resistor (share of it, to the pair's virtual ground) with its emitter end's capacitance."""
    return smallsignal.parallel(op.ohm(name) * share, smallsignal.capacitor(omega, resistor_end_ff(op, name)))


def spa_stage(op):
    """Both SPA halves into one output node: their transconductance and the node's own admittance, as functions of omega.

    Each pair's current reaches the load through the cascode (or the quad's conducting device), whose
    emitter carries both pairs' collectors.
    """
    cf = op.facts
    main = device(cf, op.current["spa_main"] / 2, SPA["main_nx"])
    aux = device(cf, op.current["spa_aux"] / 2, SPA["aux_nx"])
    cascode = device(cf, (op.current["spa_main"] + op.current["spa_aux"]) / 2, SPA["cascode_nx"], vbc_v=0.0)
    c_collectors = collector_ff(cf, SPA["main_nx"]) + collector_ff(cf, SPA["aux_nx"])
    c_own = collector_ff(cf, SPA["cascode_nx"]) + 2 * collector_ff(cf, SPA["quad_nx"]) + resistor_end_ff(op, "spa_load")

    def at(omega):
        g = 2 * (main.pair_transconductance(omega, degeneration(op, omega, "spa_main_emitter"))
                 - aux.pair_transconductance(omega, degeneration(op, omega, "spa_aux_emitter")))
        g *= cascode.common_base_gain(omega, c_collectors)
        return g, 1 / op.ohm("spa_load") + 1j * omega * c_own * 1e-15
    return at


def sef_stage(op, sizes):
    """One side of the SEF: the admittance its two branches put on the SEF input node, and the transfer
    from that node to the hold node, as a function of omega and of what else the hold node drives.

    The stabilisation branch charges C_H2 into the track switch's emitter, and that current leaves Q_F's
    emitter current, so Q_F drives only what hangs on H besides C_H. The stabilising follower drives
    C_H2 through the track switch's 1/gm.
    """
    cf = op.facts
    follower = device(cf, op.current["sef"], SEF["follower_nx"])
    c_hold = HOLD_UNITS * cf.mim_ff(sizes["sef"]["c_hold_unit"])
    c_ff = cf.mim_ff(sizes["sef"]["c_ff"])
    c_switch = collector_ff(cf, SEF["switch_nx"])
    c_hold_end = resistor_end_ff(op, "sef_hold")
    c_base = follower.c_mu_ff + collector_ff(cf, SEF["hold_cascode_nx"]) + c_hold_end
    switch_ohm = thermal_voltage_v(cf.temp_c) / (op.current["sef"] * 1e-3) + cf.re_ohm(SEF["switch_nx"])
    r_hold = op.ohm("sef_hold")
    cap, par = smallsignal.capacitor, smallsignal.parallel

    def at(omega, y_hold):
        # C_FF runs to the other side's input or hold node, which moves the other way
        principal = 1 / (1j * omega * (2 * c_ff + c_switch) * 1e-15 + y_hold)
        stabilisation = cap(omega, c_hold + c_switch) + switch_ohm
        y_input = 1j * omega * (2 * c_ff + 2 * c_hold_end) * 1e-15
        transfer = None
        for load in (principal, stabilisation):
            base = par(follower.follower_input(omega, load), cap(omega, c_base))
            y_input += 1 / (r_hold + base)
            if transfer is None:
                transfer = base / (r_hold + base) * follower.follower_gain(omega, load)
        return y_input, transfer
    return at


def spa_bandwidth_ghz(design, spec, facts, corner, extra_ff=0.0):
    """-3 dB point of the SPA alone into its loads, with extra_ff more on each output."""
    nominal = facts.at(spec.corners[0].name)
    stage = spa_stage(voltage_plan.Conditions(design, spec.corner(corner), facts.at(corner), nominal))

    def transfer(omega):
        g, y = stage(omega)
        return g / (y + 1j * omega * extra_ff * 1e-15)
    return smallsignal.bandwidth_ghz(transfer)


def sef_bench_bandwidths_ghz(design, sizes, spec, facts, corner, source_ohm, source_ff=0.0):
    """-3 dB points of the SEF cell's input node and hold node, each input driven through source_ohm
    with source_ff of the source's own capacitance on the input node, as the SEF bench drives them."""
    nominal = facts.at(spec.corners[0].name)
    stage = sef_stage(voltage_plan.Conditions(design, spec.corner(corner), facts.at(corner), nominal), sizes)

    def node(omega):
        y_input, hold = stage(omega, 0)
        input_node = 1 / (1 + source_ohm * (y_input + 1j * omega * source_ff * 1e-15))
        return input_node, input_node * hold

    return {"input": smallsignal.bandwidth_ghz(lambda omega: node(omega)[0]),
            "hold node": smallsignal.bandwidth_ghz(lambda omega: node(omega)[1])}


def track_path(design, sizes, spec, facts, corner="ss_hot"):
    """Transfers of the track path's stages (half circuit, one side) at one corner.

    Returns a function of omega giving each stage's transfer; the stages load each other as built.
    """
    op = corner_conditions(design, spec, facts)[corner]
    cf = op.facts
    cap = smallsignal.capacitor
    par = smallsignal.parallel
    wiring = WIRING_FF * 1e-15

    spa = spa_stage(op)
    sef = sef_stage(op, sizes)
    main = device(cf, op.current["spa_main"] / 2, SPA["main_nx"])
    aux = device(cf, op.current["spa_aux"] / 2, SPA["aux_nx"])
    pair = device(cf, op.current["out_pair"], OUTPUT["pair_nx"])
    out = device(cf, op.current["out_follower"], OUTPUT["follower_nx"])
    c_out = collector_ff(cf, OUTPUT["top_cascode_nx"]) + resistor_end_ff(op, "out_load") + WIRING_FF
    c_load = LOAD_FF + collector_ff(cf, OUTPUT["follower_cascode_nx"])

    def stages(omega):
        z_degeneration = degeneration(op, omega, "out_degeneration", 0.5)
        z_pair_in = par(pair.follower_input(omega, z_degeneration), cap(omega, pair.c_mu_ff))
        y_sef, hold = sef(omega, 1 / z_pair_in + 1j * omega * wiring)
        g_spa, y_spa = spa(omega)
        # the principal and the stabilisation branch both hang on the SPA load
        z_spa = 1 / (y_spa + y_sef + 1j * omega * wiring)
        y_input = sum(2 / par(d.follower_input(omega, degeneration(op, omega, name)), cap(omega, d.c_mu_ff))
                      for d, name in ((main, "spa_main_emitter"), (aux, "spa_aux_emitter")))
        y_input += 1j * omega * wiring
        z_follower_in = par(out.follower_input(omega, cap(omega, c_load)), cap(omega, out.c_mu_ff))
        z_out = par(op.ohm("out_load"), cap(omega, c_out), z_follower_in)
        return {
            "input": 1 / (1 + SOURCE_OHM * y_input),
            "SPA load": g_spa * z_spa,
            "hold node": hold,
            "output pair": pair.pair_transconductance(omega, z_degeneration) * z_out,
            "output follower": out.follower_gain(omega, cap(omega, c_load)),
        }
    return stages


def bandwidth(design, sizes, spec, facts, corner="ss_hot"):
    """Each stage's -3 dB point and peaking and the whole track path's, at one corner."""
    stages = track_path(design, sizes, spec, facts, corner)
    found = {}
    for name, share in STAGES.items():
        transfer = lambda omega, name=name: stages(omega)[name]  # noqa: E731
        found[name] = {"ghz": smallsignal.bandwidth_ghz(transfer), "share_ghz": share,
                       "peaking_db": smallsignal.peaking_db(transfer)}
    whole = lambda omega: np.prod(list(stages(omega).values()))  # noqa: E731
    found["track path"] = {"ghz": smallsignal.bandwidth_ghz(whole), "share_ghz": None,
                           "peaking_db": smallsignal.peaking_db(whole)}
    found["dc_gain"] = abs(whole(2 * math.pi * 1e8))
    return found


def noise(design, sizes, spec, facts, corner, found_poles):
    """Noise at the output in mV rms, by part, and the SNR of a full-scale sine; found_poles is bandwidth() at the corner."""
    op = corner_conditions(design, spec, facts)[corner]
    cf = op.facts
    temp = cf.temp_c
    kt4 = 4 * 1.380649e-23 * (temp + 273.15)
    spa = sizes["spa"]
    front = budgets.noise_bandwidth_ghz([found_poles[name]["ghz"] for name in ("input", "SPA load", "hold node")])
    back = budgets.noise_bandwidth_ghz([found_poles[name]["ghz"] for name in ("output pair", "output follower")])
    gain_out = sizes["output"]["gain"]

    # SPA, input-referred, differential: source, both halves' main pairs, loads and auxiliary pairs
    vt = thermal_voltage_v(temp)
    main = op.current["spa_main"]
    a1 = spa["point"]["a1_a_per_v"] * current_scale(cf, op.nominal)
    base_ohm = hbt.base_resistance_ohm(SPA["main_nx"])
    pair = 4 * kt4 * (op.ohm("spa_main_emitter") + cf.re_ohm(SPA["main_nx"]) + base_ohm + vt / (main * 1e-3))
    source = 2 * kt4 * SOURCE_OHM
    loads = 2 * kt4 / op.ohm("spa_load") / a1 ** 2
    aux = 4 * kt4 / op.ohm("spa_aux_emitter") / a1 ** 2
    density = math.sqrt((pair / 2 + source + loads + aux)) * 1e9
    spa_mv = budgets.integrated_noise_mv(density, front) * spa["point"]["gain"] * gain_out

    c_hold = HOLD_UNITS * cf.mim_ff(sizes["sef"]["c_hold_unit"])
    ktc_mv = budgets.ktc_noise_mv(c_hold, temp) * gain_out

    half = op.current["out_pair"]
    emitter = vt / (half * 1e-3) + cf.re_ohm(OUTPUT["pair_nx"])
    tail_pa = budgets.degenerated_tail_noise_pa(half, design.tails["out_pair"].r_ohm * op.resistor, temp,
                                                cf.re_ohm(OUTPUT["tail_nx"]))
    tails_mv = budgets.split_tail_output_noise_mv(tail_pa, op.ohm("out_load"), op.ohm("out_degeneration"), emitter, back)
    loads_out = math.sqrt(2 * kt4 * op.ohm("out_load")) * 1e9
    degeneration = math.sqrt(kt4 * op.ohm("out_degeneration")) * 1e9 * 2 * op.ohm("out_load") / (op.ohm("out_degeneration") + 2 * emitter)
    output_mv = budgets.integrated_noise_mv(math.hypot(loads_out, degeneration), back)
    parts = {"SPA": spa_mv, "kT/C": ktc_mv, "output stage tails": tails_mv, "output stage resistors": output_mv}
    total = budgets.total_noise_mv(*parts.values())
    gain = spa["point"]["gain"] * gain_out
    return {"parts_mv": parts, "density_nv": density, "front_ghz": front, "back_ghz": back, "total_mv": total,
            "snr_db": budgets.snr_db(FULL_SCALE_VPP * gain, total)}


def output_common_mode(design, spec, facts):
    """Output common mode and its lowest level at every corner, against the comparator's input stage."""
    found = {}
    for name, op in corner_conditions(design, spec, facts).items():
        middle = voltage_plan.output_follower_nodes(op, "track", {"input": 0})["OUT"]
        lowest = voltage_plan.output_follower_nodes(op, "track", {"input": -1})["OUT"]
        sleep = voltage_plan.output_follower_nodes(op, "sleep", {"input": 0})["OUT"]
        room = lowest - op.facts.vbe_v(COMPARATOR_PAIR_MA) - COMPARATOR_ROOM_V
        found[name] = {"middle_v": middle, "lowest_v": lowest, "sleep_v": sleep, "below_vcc_sleep_v": op.vcc - sleep,
                       "margin_v": room}
    return found


def hold_vbe_v(op, held):
    nodes = voltage_plan.sef_nodes(op, "hold", {"input": 0, "held": held})
    return nodes["B"] - nodes["H"]


def droop(design, sizes, spec, facts):
    """Droop of the held node over a hold phase at every corner, by cause, in mV."""
    found = {}
    for name, op in corner_conditions(design, spec, facts).items():
        cf = op.facts
        c_hold = HOLD_UNITS * cf.mim_ff(sizes["sef"]["c_hold_unit"])
        worst_vbe = max(hold_vbe_v(op, held) for held in (-1, 0, 1))
        leak_ua = current_at_vbe_a(cf, worst_vbe, SEF["follower_nx"]) * 1e6
        half = op.current["out_pair"]
        signal = voltage_plan.output_pair_current(op, "hold", {"input": 0, "held": 1})
        beta = cf.beta(half, OUTPUT["pair_nx"])
        found[name] = {
            "hold_vbe_v": worst_vbe,
            "follower_ua": leak_ua,
            "follower_mv": follower.droop_mv(leak_ua, HOLD_PHASE_PS, c_hold),
            "base_common_mv": follower.droop_mv(half / beta * 1e3, HOLD_PHASE_PS, c_hold),
            "base_differential_mv": follower.droop_mv(abs(2 * signal / beta * 1e3), HOLD_PHASE_PS, c_hold),
        }
    return found


def feedforward_residual(design, sizes, spec, facts):
    """C_be of Q_F at the hold point against C_FF, and the residual feedthrough, at every corner."""
    found = {}
    for name, op in corner_conditions(design, spec, facts).items():
        cf = op.facts
        vbe = hold_vbe_v(op, 0)
        c_be = cf.cbe_ff(vbe, SEF["follower_nx"])
        c_ff = cf.mim_ff(sizes["sef"]["c_ff"])
        c_hold = HOLD_UNITS * cf.mim_ff(sizes["sef"]["c_hold_unit"])
        found[name] = {"hold_vbe_v": vbe, "c_be_ff": c_be, "c_ff_ff": c_ff,
                       "residual_db": feedforward.feedthrough_db(c_be, c_ff, c_hold + c_be + c_ff)}
    return found


def clock_timing(design, spec, facts, corner="tt"):
    """Switching times of the SEF and SPA clocks, the bounds of the SEF clock's lead and the delay element."""
    op = corner_conditions(design, spec, facts)[corner]
    cf = op.facts
    temp = cf.temp_c
    sef = op.current["sef"]
    switch = input_ff(cf, sef, SEF["switch_nx"])
    delay_input = input_ff(cf, op.current["clock_cmld"] / 2, CLOCK["delay_nx"])
    sef_line = 4 * switch / 2 + delay_input + SWITCH_WIRING_FF
    f2 = op.current["clock_f2"]
    sef_swing = op.ohm("clock_load2") * op.current["clock_cml2"] * 1e-3
    # the falling clock line is slewed by F2's tail, the rising one follows its base
    fall = 0.8 * sef_swing * sef_line * 1e-15 / (f2 * 1e-3)
    f2_input = budgets.follower_input_ff(cf.cbc_ff(-0.5, CLOCK["follower_nx"]), sef_line,
                                        cf.ft_extrapolated_ghz(f2, CLOCK["follower_nx"]), EDGE_GHZ)
    rise = 2.2 * op.ohm("clock_load2") * (collector_ff(cf, CLOCK["cml_nx"]) + f2_input + SWITCH_WIRING_FF / 2) * 1e-15
    sef_edge = max(fall, rise)
    sef_switch = clocking.edge_window_time_s(2 * sef_swing, sef_edge, temp)

    quad = op.current["spa_main"] / 2
    spa_line = 2 * input_ff(cf, quad, SPA["quad_nx"]) + collector_ff(cf, CLOCK["output_cascode_nx"]) + SWITCH_WIRING_FF
    spa_swing = op.ohm("clock_load3") * op.current["clock_cml3"] * 1e-3
    tau3 = op.ohm("clock_load3") * spa_line * 1e-15
    spa_switch = clocking.edge_window_time_s(2 * spa_swing, 2.2 * tau3, temp)
    hold = clocking.hold_phase_s()
    least = clocking.least_lead_s(sef_switch, spa_switch)
    greatest = clocking.greatest_lead_s(hold, sef_switch, spa_switch)
    plan = {"least_s": least, "greatest_s": greatest, "chosen_s": clocking.chosen_lead_s(least, greatest)}

    # The delay stage switches as F2's output crosses and CML3 as the delay stage's does, so the lead is
    # their two delays; capacitance at the delay stage's loads sets it.
    delay_line = collector_ff(cf, CLOCK["delay_nx"]) + input_ff(cf, op.current["clock_cml3"] / 2, CLOCK["cml_nx"]) + SWITCH_WIRING_FF / 2
    tau_delay = op.ohm("clock_loadd") * delay_line * 1e-15
    own_lead = 0.69 * (tau_delay + tau3)
    extra = max(DELAY_TRIM_FF, (plan["chosen_s"] / 0.69 - tau3) / op.ohm("clock_loadd") * 1e15 - delay_line)
    return {"sef_line_ff": sef_line, "sef_edge_ps": sef_edge * 1e12, "sef_switch_ps": sef_switch * 1e12,
            "spa_line_ff": spa_line, "spa_edge_ps": 2.2 * tau3 * 1e12, "spa_switch_ps": spa_switch * 1e12,
            "least_ps": plan["least_s"] * 1e12, "greatest_ps": plan["greatest_s"] * 1e12,
            "chosen_ps": plan["chosen_s"] * 1e12, "own_lead_ps": own_lead * 1e12, "delay_ff": extra}


# The hand point

@dataclass
class HandPoint:
    design: Design
    sizes: dict
    levels: dict
    checks: list
    budgets: dict


def sef_sizes(spa, design, spec, facts, needed, r_hold):
    """SEF sizes; C_FF equals Q_F's C_be at the typical hold point."""
    nominal = facts.at(spec.corners[0].name)
    op = voltage_plan.Conditions(design, spec.corners[0], nominal, nominal)
    nodes = voltage_plan.sef_nodes(op, "hold", {"input": 0, "held": 0})
    c_be = nominal.cbe_ff(nodes["B"] - nodes["H"], SEF["follower_nx"])
    tail = design.tails["sef"]
    return {"hold_vbe_v": nodes["B"] - nodes["H"], "c_be_ff": c_be, "c_ff": sizing.mim_side(c_be),
            "c_hold_unit": hold_unit_um(), "r_hold": r_hold, "r_hold_needed": needed, "r_emitter": tail.r_ohm,
            "switch_w": tail.switch_um, "switch_ng": tail.switch_fingers}


def make(spec, facts):
    spa = spa_sizes(spec, facts)
    design, levels = choose_levels(spa_design(spa, spec, facts), spec, facts)
    return evaluate(design, spa, levels, spec, facts)


def written_point(point, spec, facts):
    """The hand point of a written sizing point, its auxiliary branch and line levels as written; no scan runs."""
    spa = spa_sizes(spec, facts, written_spa(point))
    return evaluate(written_lines(spa_design(spa, spec, facts), point), spa, {}, spec, facts)


def spa_design(spa, spec, facts):
    """The design at the SPA's sizes, R_H and R_D from its gain, lines at their starting levels."""
    nominal = facts.at(spec.corners[0].name)
    gain = spa["point"]["gain"]
    _, r_hold = hold_resistor(spec, facts, gain, spa["load_ohm"])
    return build(dict(spa, r_hold_ohm=r_hold, r_degeneration_ohm=degeneration_ohm(nominal, gain)), nominal)


def evaluate(design, spa, levels, spec, facts):
    """Sizes, voltage plan checks and budgets of a design."""
    nominal = facts.at(spec.corners[0].name)
    needed, r_hold = hold_resistor(spec, facts, spa["point"]["gain"], spa["load_ohm"])
    checks = voltage_plan.evaluate(design, spec, facts)

    sizes = {"spa": spa}
    sizes["sef"] = sef_sizes(spa, design, spec, facts, needed, r_hold)
    r_out = design.resistors["out_load"]
    r_d = design.resistors["out_degeneration"]
    emitter = thermal_voltage_v(27.0) / (OUTPUT_PAIR_MA * 1e-3) + nominal.re_ohm(OUTPUT["pair_nx"])
    sizes["output"] = {"r_out": r_out, "r_degeneration": r_d, "gain": 2 * r_out / (r_d + 2 * emitter)}

    found_bandwidth = {name: bandwidth(design, sizes, spec, facts, name) for name in ("tt", "ss_hot")}
    found = {
        "power": power(design, spec, facts),
        "sleep": sleep_current(design, spec, facts),
        "bandwidth": found_bandwidth,
        "noise": {name: noise(design, sizes, spec, facts, name, found_bandwidth[name]) for name in ("tt", "ss_hot")},
        "output": output_common_mode(design, spec, facts),
        "droop": droop(design, sizes, spec, facts),
        "feedforward": feedforward_residual(design, sizes, spec, facts),
        "clock": clock_timing(design, spec, facts),
        "stabilisation": stabilisation(design, sizes, spec, facts),
        "spa": spa_figures(design, spa, spec, facts),
    }
    return HandPoint(design, sizes, levels, checks, found)


def spa_figures(design, spa, spec, facts):
    """The SPA's linearity at every corner beside the 27 C rule's, its own bandwidths, and R_A's width candidates."""
    room = spa["room_temperature"]
    linearity = spa_linearity(spec, facts, spa["i_aux_ma"], spa["r_main_ohm"], spa["r_aux_ohm"])
    room_linearity = spa_linearity(spec, facts, room["aux_tail_a"] * 1e3, room["main_emitter_ohm"], room["aux_emitter_ohm"])
    alone = {(corner, extra): spa_bandwidth_ghz(design, spec, facts, corner, extra)
             for corner in ("tt", "ss_hot") for extra in (0.0, SPA_EXTRA_FF)}
    widths = [dict(row, ghz=spa_bandwidth_ghz(dataclasses.replace(design, widths={**design.widths, "spa_aux_emitter": row["width"]}),
                                              spec, facts, "ss_hot", SPA_EXTRA_FF)) for row in spa["widths"]]
    return {"linearity": linearity, "room": room, "room_linearity": room_linearity, "alone": alone, "widths": widths}


def stabilisation(design, sizes, spec, facts):
    nominal = facts.at(spec.corners[0].name)
    c_hold = HOLD_UNITS * nominal.mim_ff(sizes["sef"]["c_hold_unit"])
    amplitude = sizes["spa"]["point"]["gain"] * FULL_SCALE_VPP / 4
    charging = follower.charging_current_ua(c_hold, amplitude, INPUT_GHZ)
    return {"charging_ua": charging, "vbe_swing_mv": follower.vbe_swing_mv(charging, SEF_MA, 27.0)}


# The sizing file

HEADER = ("# generated by pantas hand (pantas/hand.py) from signoff/tha.limits.toml and sizing/devices.toml; do not edit\n"
          "# Lengths in um, resistances in ohm, capacitances in fF, currents in mA, voltages in V.\n")


def tail_table(tail, prefix):
    return {f"{prefix}tail_nx": tail.nx, f"r_{prefix}tail": tail.r_ohm, f"{prefix}switch_w": tail.switch_um,
            f"{prefix}switch_ng": tail.switch_fingers}


def tables(point):
    d = point.design
    spa = point.sizes["spa"]
    sef = point.sizes["sef"]
    out = point.sizes["output"]
    clock = point.budgets["clock"]
    found = {}
    found["spa"] = {
        "r_load": round(d.resistors["spa_load"], 1), "i_main": SPA_MAIN_MA, "i_aux": round(spa["i_aux_ma"], 6),
        "r_main": round(spa["r_main_ohm"], 1), "r_aux": round(spa["r_aux_ohm"], 1),
        "r_load_w": d.widths["spa_load"], "r_main_w": RPPD_WIDTH_UM, "r_aux_w": spa["r_aux_w"],
        "loop_gain_main": round(spa["point"]["t_main"], 6), "loop_gain_aux": round(spa["point"]["t_aux"], 6),
        "main_nx": SPA["main_nx"], "aux_nx": SPA["aux_nx"], "quad_nx": SPA["quad_nx"], "cascode_nx": SPA["cascode_nx"],
        **tail_table(d.tails["spa_main"], "main_"), **tail_table(d.tails["spa_aux"], "aux_"),
        "r_main_tail_w": rppd_width_um(SPA_MAIN_MA), "r_aux_tail_w": SPA_AUX_TAIL_WIDTH_UM}
    found["sef"] = {
        "i_tail": SEF_MA, "follower_nx": SEF["follower_nx"], "switch_nx": SEF["switch_nx"], "cascode_nx": SEF["cascode_nx"],
        "tail_nx": SEF["tail_nx"], "hold_cascode_nx": SEF["hold_cascode_nx"],
        "r_hold": float(sef["r_hold"]), "r_hold_w": RPPD_WIDTH_UM, "r_emitter": sef["r_emitter"], "r_emitter_w": RPPD_WIDTH_UM,
        "c_hold_unit": sef["c_hold_unit"], "c_hold_units": HOLD_UNITS, "c_ff": sef["c_ff"],
        "switch_w": sef["switch_w"], "switch_l": 0.13, "switch_ng": sef["switch_ng"]}
    found["sef.bias"] = {
        "cascode_base": round(d.lines["sef_cascode"].value * 3.3, 3), "clock_high_below_vcc": SEF_CLOCK_HIGH_BELOW_VCC,
        "clock_swing": CLOCK_SWING_V["cml2"], "input_below_vcc": SPA_LOAD_DROP_V}
    found["output"] = {
        "i_pair": OUTPUT_PAIR_MA, "r_load": round(out["r_out"], 1), "r_degeneration": out["r_degeneration"],
        "pair_nx": OUTPUT["pair_nx"], "top_cascode_nx": OUTPUT["top_cascode_nx"], "tail_cascode_nx": OUTPUT["tail_cascode_nx"],
        **tail_table(d.tails["out_pair"], ""),
        "i_follower": OUTPUT_FOLLOWER_MA, "follower_nx": OUTPUT["follower_nx"], "follower_cascode_nx": OUTPUT["follower_cascode_nx"],
        **tail_table(d.tails["out_follower"], "follower_")}
    found["clock"] = {
        **{f"i_{name}": value for name, value in CLOCK_MA.items()},
        **{key: value for key, value in CLOCK.items()},
        **{f"r_{name}": round(value, 1) for name, value in d.resistors.items() if name.startswith("clock_")},
        **{f"r_tail_{name}": d.tails[f"clock_{name}"].r_ohm for name in CLOCK_MA},
        **{f"switch_w_{name}": d.tails[f"clock_{name}"].switch_um for name in CLOCK_MA},
        "lead_ps": round(clock["chosen_ps"], 1), "delay_c": round(clock["delay_ff"], 1)}
    found["bias"] = {"reference": REFERENCE_MA, "line_follower": LINE_FOLLOWER_MA, "follower_base_below": FOLLOWER_BASE_BELOW_V,
                     "divider_ua": DIVIDER_UA, "hold_cascode_line": HOLD_CASCODE_LINE_MA,
                     "hold_cascode_line_nx": HOLD_CASCODE_LINE_NX,
                     **tail_table(d.tails["hold_cascode_line"], "hold_cascode_line_")}
    found["bias.lines"] = {name: line_table(line) for name, line in d.lines.items()}
    return found


def line_table(line):
    table = {"law": line.law, "value": round(line.value, 4), "supply": line.supply}
    if line.sleep_law:
        table.update(sleep_law=line.sleep_law, sleep_value=round(line.sleep_value, 4))
    return table


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    if isinstance(value, float):
        return repr(round(value, 6))
    return str(value)


def sizing_text(point):
    lines = [HEADER]
    for name, table in tables(point).items():
        lines.append(f"[{name}]")
        lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
        lines.append("")
    return "\n".join(lines)


# The report

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def volts(value):
    return f"{value:.3f}"


def mark(ok):
    return "closes" if ok else "**does not close**"


def device_rows(checks, stack):
    """Worst figure of each device of a stack, by mode, with its corner and drive."""
    rows = []
    devices = []
    for check in checks:
        if check.stack == stack and check.device not in devices:
            devices.append(check.device)
    for device in devices:
        own = [check for check in checks if check.stack == stack and check.device == device]
        cells = [device]
        for mode in voltage_plan.MODES:
            found = [check for check in own if check.mode == mode and check.quantity in ("vce", "lv")]
            worst = voltage_plan.worst(found)
            cells.append(f"{worst.value:.2f} {worst.corner}" if worst else "")
        headroom = voltage_plan.worst([check for check in own if check.quantity == "headroom"])
        cells.append(f"{headroom.value:.2f} ({headroom.limit}) {headroom.corner} {headroom.mode}" if headroom else "")
        reverse = voltage_plan.worst([check for check in own if check.quantity == "vbe_reverse"])
        cells.append(("none" if reverse.value <= 0 else f"{reverse.value:.2f} {reverse.corner}") if reverse else "")
        failed = any(check.margin < 0 for check in own)
        cells.append("**over**" if failed else "")
        rows.append(cells)
    return rows


def node_rows(point, spec, facts, stack):
    cases = [("tt", "track", 0), ("tt", "hold", 0), ("tt", "sleep", 0), ("ss_cold", "track", -1), ("ff_hot", "sleep", 1)]
    columns = []
    for corner, mode, level in cases:
        found = next(s for s in voltage_plan.stacks(point.design) if s.name == stack)
        drive = found.drives(mode)[0].copy()
        if "input" in drive:
            drive["input"] = level
            if mode == "hold":
                drive["held"] = level
        if "swing" in drive:
            drive["swing"] = 1 if level >= 0 else -1
        columns.append(voltage_plan.nodes_at(point.design, spec, facts, stack, corner, mode, drive))
    lines = set(name.upper() for name in point.design.lines) | {"SPA_CLOCK_HIGH", "VCC", "GND", "EN"}
    names = [name for name in columns[0] if name not in lines]
    return [[name] + [volts(column[name]) for column in columns] for name in names]


def report_text(point, spec, facts):
    d = point.design
    b = point.budgets
    spa = point.sizes["spa"]
    sef = point.sizes["sef"]
    out = []
    add = out.append
    add("<!-- generated by pantas hand (pantas/hand.py) from signoff/tha.limits.toml and sizing/devices.toml; do not edit -->")
    add("# Hand point of the track-and-hold\n")
    add("This is the starting point of every THA cell, computed by `pantas hand` from the specification's corners and limits "
        "and from the device facts that `pantas devices` measured on the kit's models. It is written to sizing/tha.toml. "
        "Every figure below is a hand calculation of this run unless it names a simulation. "
        "The cells are refined later by simulation; where a budget does not close here, it says so and stands in signoff/pending.\n")

    # Summary
    add("## Budgets\n")
    add(table(["budget", "hand figure", "limit or target", "status"],
              [[label, figure, limit, mark(ok)] for key, label, figure, limit, ok in budget_rows(point, spec, facts)]))
    add("")
    powers = b["power"]
    sleep = b["sleep"]
    clock = b["clock"]

    # SPA
    add("## Switched preamplifier\n")
    point_spa = spa["point"]
    exact = spa["exact"]
    figures = b["spa"]
    linearity = figures["linearity"]
    room = figures["room"]
    worst_name, worst_hd3 = worst_corner({name: row["worst_hd3_dbc"] for name, row in linearity.items()})
    room_worst_name, room_worst_hd3 = worst_corner({name: row["worst_hd3_dbc"] for name, row in figures["room_linearity"].items()})
    add(f"The main pair's loop gain T_M = {point_spa['t_main']:.2f} makes it steer half its tail at the 0.25 V full-scale peak at 27 C. "
        f"The loop gains I R / (2 V_T) fall as V_T rises and rise with the cold corners' currents, so a branch ratio set at 27 C "
        f"cancels less at the other corners. The tail ratio and T_A are therefore scanned together, each corner at its own tail "
        f"currents, rppd corner and temperature, for the least worst-case HD3 over amplitude (a tenth of full scale up to full scale) "
        f"at the worst corner, and the gain loss at 27 C is held within {preamp.GAIN_LOSS_BUDGET_DB:.0f} dB. The chosen point has "
        f"I_M / I_A = {point_spa['ratio']:.2f} and T_A = {point_spa['t_aux']:.3f}. Its worst corner is {worst_name} at "
        f"{worst_hd3:.1f} dBc, and tt keeps {linearity['tt']['hd3_dbc']:.1f} dBc at full scale. The earlier rule, exact cancellation at "
        f"1 dB with T_A tuned at 27 C (I_M / I_A = {room['ratio']:.1f}, T_A = {room['t_aux']:.2f}), gives "
        f"{figures['room_linearity']['tt']['hd3_dbc']:.1f} dBc at tt but {room_worst_hd3:.1f} dBc at {room_worst_name}. "
        f"R_L = {d.resistors['spa_load']:.1f} ohm puts the output {SPA_LOAD_DROP_V} V below VCC.\n")
    add(table(["", "exact cancellation at 27 C", "27 C rule", "hand point", "paper"], [
        ["T_M, T_A", f"{exact['t_main']:.2f}, {exact['t_aux']:.2f}", f"{room['t_main']:.2f}, {room['t_aux']:.2f}",
         f"{point_spa['t_main']:.2f}, {point_spa['t_aux']:.2f}", ""],
        ["I_M / I_A", f"{exact['ratio']:.1f}", f"{room['ratio']:.1f}", f"{point_spa['ratio']:.1f}", "more than 11"],
        ["gain loss", f"{exact['gain_loss_db']:.2f} dB", f"{room['gain_loss_db']:.2f} dB", f"{point_spa['gain_loss_db']:.2f} dB", "0.9 dB"],
        ["I_A", f"{exact['aux_tail_a'] * 1e6:.1f} uA", f"{room['aux_tail_a'] * 1e6:.1f} uA", f"{point_spa['aux_tail_a'] * 1e6:.1f} uA", ""],
        ["R_M, R_A", f"{exact['main_emitter_ohm']:.0f}, {exact['aux_emitter_ohm']:.0f} ohm",
         f"{room['main_emitter_ohm']:.0f}, {room['aux_emitter_ohm']:.0f} ohm",
         f"{point_spa['main_emitter_ohm']:.0f}, {point_spa['aux_emitter_ohm']:.0f} ohm", ""],
        ["differential gain", f"{exact['gain']:.3f}", f"{room['gain']:.3f}", f"{point_spa['gain']:.3f}", ""],
        ["HD3 at 0.5 Vpp, 27 C", f"{exact['hd3_dbc']:.1f} dBc", f"{room['hd3_dbc']:.1f} dBc", f"{point_spa['hd3_dbc']:.1f} dBc", ""],
        ["HD3 of the main pair alone, 27 C", f"{exact['main_hd3_dbc']:.1f} dBc", f"{room['main_hd3_dbc']:.1f} dBc",
         f"{point_spa['main_hd3_dbc']:.1f} dBc", ""],
    ]))
    add("")
    add("Each corner below has its own tail currents, rppd sheet and temperature; HD3 and HD5 are at the 0.5 Vpp full scale.\n")
    add(table(["corner", "I_M (mA)", "I_A (uA)", "T_M", "T_A", "HD3 (dBc)", "HD5 (dBc)", "worst HD3 over amplitude (dBc)",
               "27 C rule: HD3 (dBc)"],
              [[name, f"{row['main_ma']:.3f}", f"{row['aux_ma'] * 1e3:.1f}", f"{row['t_main']:.2f}", f"{row['t_aux']:.2f}",
                f"{row['hd3_dbc']:.1f}", f"{row['hd5_dbc']:.1f}", f"{row['worst_hd3_dbc']:.1f}",
                f"{figures['room_linearity'][name]['hd3_dbc']:.1f}"] for name, row in linearity.items()]))
    add("")
    add(preamp.paper_comparison(point_spa["ratio"], point_spa["gain_loss_db"]))
    add("")
    chosen_width = spa["r_aux_w"]
    add(f"Every rppd has capacitance to the substrate at both ends, which on the long R_A bypasses the auxiliary degeneration at "
        f"GHz frequencies, so the subtracted current rises with frequency and the SPA slows down. That capacitance follows R_A's area, "
        f"which at a fixed resistance grows as the square of its width, while R_A's local variation grows as the width falls. "
        f"The auxiliary pair's current moves by T_A / (1 + T_A) of R_A's error, and the composition tolerates about "
        f"{AUX_ERROR_BUDGET:.0%} of auxiliary current error, so R_A takes the narrowest width whose three-sigma error stays within "
        f"that: {chosen_width} um. R_M stays {RPPD_WIDTH_UM} um wide, where its capacitance is small beside the collectors on "
        f"the same nodes, and R_L and the main tails' resistors take the least width that carries their current at "
        f"{sizing.RPPD_CURRENT} mA per um ({point.design.widths['spa_load']} um for R_L).\n")
    add(table(["R_A width (um)", "length (um)", "capacitance at each end (fF)", "sigma of R_A", "auxiliary current error, three sigma",
               f"SPA alone at ss_hot, {SPA_EXTRA_FF:.0f} fF more per side (GHz)"],
              [[f"{row['width']}", f"{row['length']}", f"{row['end_ff']:.2f}", f"{row['sigma']:.2%}", f"{row['error']:.2%}",
                f"{row['ghz']:.1f}"] for row in figures["widths"]]))
    add("")
    alone = figures["alone"]
    add(f"The SPA alone into its loads, with only its own capacitances and with {SPA_EXTRA_FF:.0f} fF more per side, has its -3 dB "
        f"point at {alone[('tt', 0.0)]:.1f} and {alone[('tt', SPA_EXTRA_FF)]:.1f} GHz at tt and at {alone[('ss_hot', 0.0)]:.1f} and "
        f"{alone[('ss_hot', SPA_EXTRA_FF)]:.1f} GHz at ss_hot. tests/test_hand.py sets these beside ngspice AC runs of a plain deck "
        f"of the same SPA (ideal tails and lines, rppd resistors), and the HD3 at ss_hot beside a coherent-sampled transient of it.\n")
    add(f"In hold the two halves cancel to the extent that they match: a gain mismatch of 1% leaves "
        f"{preamp.hold_residual_db(0.01):.1f} dB of the track output, 0.1% leaves {preamp.hold_residual_db(0.001):.1f} dB.\n")

    # SEF
    add("## Switched emitter follower\n")
    stab = b["stabilisation"]
    add(f"C_H is {HOLD_UNITS} MIM units of {sef['c_hold_unit']} um, {HOLD_UNITS * facts.at('tt').mim_ff(sef['c_hold_unit']):.1f} fF at tt. "
        f"In hold both branches' tails cross R_L, so Q_F's base falls by I_SEF (2 R_L + R_H). R_H is the least value, rounded up to 10 ohm, "
        f"that leaves Q_F below {DROOP_UA * DROOP_SHARE:.2f} uA at the lowest held sample at every corner: {sef['r_hold']} ohm. "
        f"The stabilisation branch injects up to {stab['charging_ua']:.0f} uA into the switch node at the full-scale 1.06 GHz input; "
        f"without it Q_F's Vbe would swing by {stab['vbe_swing_mv']:.2f} mV peak to peak.\n")
    add(table(["corner", "R_H needed (ohm)", "Q_F hold Vbe, lowest sample (V)", "Q_F current (uA)", "droop by Q_F (mV)",
               "droop by output pair base current, differential (mV)"],
              [[name, f"{sef['r_hold_needed'][name]:.0f}", volts(value["hold_vbe_v"]), f"{value['follower_ua']:.3f}",
                f"{value['follower_mv']:.3f}", f"{abs(value['base_differential_mv']):.2f}"] for name, value in b["droop"].items()]))
    add("")
    add(f"C_FF equals Q_F's C_be at the typical hold point ({sef['hold_vbe_v']:.3f} V forward, {sef['c_be_ff']:.2f} fF): "
        f"a MIM of {sef['c_ff']} um. A MIM follows the cap corner and C_be the HBT corner, so the residual moves with them.\n")
    add(table(["corner", "hold Vbe (V)", "C_be (fF)", "C_FF (fF)", "residual feedthrough (dB)"],
              [[name, volts(value["hold_vbe_v"]), f"{value['c_be_ff']:.2f}", f"{value['c_ff_ff']:.2f}", f"{value['residual_db']:.1f}"]
               for name, value in b["feedforward"].items()]))
    add("")

    # Output
    add("## Output stage\n")
    o = point.sizes["output"]
    add(f"The output pair has split tails of {OUTPUT_PAIR_MA} mA and loads of {o['r_out']:.0f} ohm ({OUTPUT_LOAD_DROP_V} V below VCC). "
        f"R_D = {o['r_degeneration']} ohm gives the stage a gain of {o['gain']:.3f}, which restores the SPA's loss for a THA gain of one. "
        f"Each output follower carries {OUTPUT_FOLLOWER_MA} mA at Nx = {OUTPUT['follower_nx']}.\n")
    add(table(["corner", "output common mode (V)", "lowest output (V)", "in power-down (V)", "below VCC in power-down (V)",
               "margin for the comparator (V)"],
              [[name, volts(v["middle_v"]), volts(v["lowest_v"]), volts(v["sleep_v"]), volts(v["below_vcc_sleep_v"]), volts(v["margin_v"])]
               for name, v in b["output"].items()]))
    add(f"\nThe comparator's margin is the lowest output less a Vbe at {COMPARATOR_PAIR_MA} mA and less the "
        f"{COMPARATOR_ROOM_V} V its tail and switch need.\n")

    # Bandwidth
    add("## Bandwidth\n")
    add("The track path is a chain of complex stage transfers (hybrid-pi HBTs from the device facts, followers loaded as built). "
        "Each stage's -3 dB point is read from its own transfer in the chain. Every rppd of the path carries its capacitance to "
        "the substrate at both ends, as the kit's card splits it, and each pair's C_mu passes its own current to the cascode "
        "above it. The SPA's currents reach its loads through the cascodes' common-base transfer. In the SEF the stabilisation "
        "branch charges C_H2 into the track switch's emitter, which takes C_H's charging current out of Q_F's emitter current, "
        "so the principal follower drives only C_FF, the track switch and the output pair, and only the stabilising follower "
        "loads the SEF input with a follower into C_H. The model is compared with ngspice AC runs of the output stage, of the "
        "SPA alone and of the SEF bench in tests/test_smallsignal.py and tests/test_hand.py.\n")
    rows = []
    for name, share in STAGES.items():
        tt, hot = b["bandwidth"]["tt"][name], b["bandwidth"]["ss_hot"][name]
        rows.append([name, f"{tt['ghz']:.1f}", f"{hot['ghz']:.1f}", f"{share:.0f}", mark(hot["ghz"] >= share)])
    tt, hot = b["bandwidth"]["tt"]["track path"], b["bandwidth"]["ss_hot"]["track path"]
    rows.append(["track path", f"{tt['ghz']:.1f}", f"{hot['ghz']:.1f}", "14.5 (12 after extraction)", mark(hot["ghz"] >= 14.5)])
    add(table(["stage", "tt (GHz)", "ss_hot (GHz)", "share (GHz)", "status at ss_hot"], rows))
    add(f"\nThe DC gain of the track path is {b['bandwidth']['tt']['dc_gain']:.3f} at tt.\n")

    # Noise
    add("## Noise\n")
    rows = []
    for name, value in b["noise"].items():
        parts = value["parts_mv"]
        rows.append([name] + [f"{parts[key]:.3f}" for key in parts] + [f"{value['total_mv']:.3f}", f"{value['snr_db']:.1f}"])
    first = next(iter(b["noise"].values()))
    add(table(["corner"] + [f"{key} (mV rms)" for key in first["parts_mv"]] + ["total (mV rms)", "SNR (dB)"], rows))
    add(f"\nThe SPA's input-referred density is {first['density_nv']:.2f} nV/rtHz at tt, over a {first['front_ghz']:.1f} GHz noise "
        f"bandwidth to the hold node. The output stage's noise is taken over {first['back_ghz']:.1f} GHz.\n")

    # Clock
    add("## Clock\n")
    add(table(["figure", "value"], [
        ["SEF clock line load", f"{clock['sef_line_ff']:.0f} fF"], ["SEF clock edge, 10-90%", f"{clock['sef_edge_ps']:.1f} ps"],
        ["SEF switching time", f"{clock['sef_switch_ps']:.1f} ps"], ["SPA clock line load", f"{clock['spa_line_ff']:.0f} fF"],
        ["SPA clock edge, 10-90%", f"{clock['spa_edge_ps']:.1f} ps"], ["SPA switching time", f"{clock['spa_switch_ps']:.1f} ps"],
        ["least lead", f"{clock['least_ps']:.1f} ps"], ["greatest lead", f"{clock['greatest_ps']:.1f} ps"],
        ["chosen lead", f"{clock['chosen_ps']:.1f} ps"], ["delay stage and CML3 without the capacitors", f"{clock['own_lead_ps']:.1f} ps"],
        ["delay capacitance at the delay stage's loads", f"{clock['delay_ff']:.0f} fF"]]))
    add("")

    # Tails and power
    add("## Tail currents and power\n")
    add(f"One replica at {REFERENCE_MA} mA per emitter sets every tail line; each tail's resistor is sized at tt for "
        f"{bias.TAIL_DROP_V} V. The reference's voltage follows rppd's temperature coefficient, so the currents move with rppd's "
        "sheet corner and with each tail's Vbe against the replica's.\n")
    names = [corner.name for corner in spec.corners]
    conditions = corner_conditions(d, spec, facts)
    rows = [[tail.name, tail.count, tail.nx, f"{tail.r_ohm:.1f}", f"{tail.switch_um}"] +
            [f"{conditions[name].current[tail.name]:.3f}" for name in names] for tail in d.tails.values()]
    add(table(["tail", "count", "Nx", "R (ohm)", "switch (um)"] + [f"{name} (mA)" for name in names], rows))
    add("")
    add(table(["corner", "current (mA)", "power (mW)", "power-down current (uA)"],
              [[name, f"{powers[name]['current_ma']:.2f}", f"{powers[name]['power_mw']:.1f}", f"{sleep[name]['total_ua']:.2f}"]
               for name in names]))
    add("")

    # Lines
    add("## Bias lines\n")
    add("Each scanned line sits where the checks it moves keep the most margin; the window is where all of them hold.\n")
    rows = []
    for name, line in d.lines.items():
        chosen = point.levels.get(name)
        levels = [voltage_plan.Conditions(d, spec.corner(corner), facts.at(corner), facts.at("tt")).line(name, mode)
                  for corner, mode in (("tt", "track"), ("ss_cold", "track"), ("ff_hot", "track"), ("ff_hot", "sleep"))]
        window = f"{chosen[2]:.3f} to {chosen[3]:.3f}" if chosen and chosen[2] is not None else ""
        rows.append([name, line.law, f"{line.value:.4g}", line.sleep_law or "same", f"{line.sleep_value:.4g}" if line.sleep_law else "",
                     line.supply] + [volts(level) for level in levels] + [window, f"{chosen[1]:.3f}" if chosen else ""])
    add(table(["line", "law", "value", "sleep law", "sleep value", "follower supply", "tt (V)", "ss_cold (V)", "ff_hot (V)",
               "ff_hot power-down (V)", "window", "least margin (V)"], rows))
    add("")
    levels = sorted({round(line.level_v("sleep", 3.3, facts.at("tt"), facts.at("tt"), d.tail_lines.get(name)), 3)
                     for name, line in d.lines.items() if line.law != "vbe_below"}, reverse=True)
    taps = levels + [round(level - FOLLOWER_BASE_BELOW_V, 3) for level in levels]
    resistors, source = bias.divider(taps, DIVIDER_UA)
    add(f"The keep-alive divider carries {DIVIDER_UA} uA at tt ({sum(resistors):.2f} Mohm of rppd) and has a tap for each line's "
        f"power-down level and one {FOLLOWER_BASE_BELOW_V} V lower for its follower's base. Its taps' source resistances run from "
        f"{min(source.values()):.2f} to {max(source.values()):.2f} Mohm.\n")

    # Voltage plan
    add("## Voltage plan\n")
    add("Each stack is computed at every corner in track and hold (clock held each way round, input at both full-scale peaks and at "
        "its common mode), in power-down (every current off, each Vbe at the stack's leakage current, the clock pins static each way "
        "round) and at power-down entry (currents off, lines still at their operating levels). A device's column gives its largest "
        "collector-emitter voltage in that mode (drain-source for the lv switches) and the corner where it occurs. Headroom is the least "
        "collector-emitter voltage of a conducting device against its rule (0.3 V for tails and cascodes, 0.5 V in the signal path in track).\n")
    seen = set()
    for stack in voltage_plan.stacks(d):
        if stack.name in seen:
            continue
        seen.add(stack.name)
        add(f"### {stack.name} ({stack.cell})\n")
        add(table(["device", "track", "hold", "power-down", "entry", "least headroom", "reverse Vbe", ""],
                  device_rows(point.checks, stack.name)))
        add("")
        add(table(["node", "tt track", "tt hold", "tt power-down", "ss_cold track, low peak", "ff_hot power-down"],
                  node_rows(point, spec, facts, stack.name)))
        add("")
    return "\n".join(out)


def budget_rows(point, spec, facts):
    """Each budget: key, label, hand figure, limit, whether it closes."""
    b = point.budgets
    worst_power = max(b["power"].items(), key=lambda item: item[1]["power_mw"])
    worst_sleep = max(b["sleep"].items(), key=lambda item: item[1]["total_ua"])
    bandwidth = b["bandwidth"]["ss_hot"]["track path"]["ghz"]
    snr = {name: value["snr_db"] for name, value in b["noise"].items()}
    failures = voltage_plan.failures(point.checks)
    output_margin = min(value["margin_v"] for value in b["output"].values())
    clock = b["clock"]
    droop_worst = max(abs(value["follower_mv"]) + abs(value["base_differential_mv"]) for value in b["droop"].values())
    residual = max(value["residual_db"] for value in b["feedforward"].values())
    spread = tail_spread(point.design, spec, facts)
    return [
        ("core_power", "core power", f"{worst_power[1]['power_mw']:.1f} mW at {worst_power[0]}", "80 mW",
         worst_power[1]["power_mw"] <= spec.limit("core_power")),
        ("sleep_current", "power-down current", f"{worst_sleep[1]['total_ua']:.2f} uA at {worst_sleep[0]}", "5 uA",
         worst_sleep[1]["total_ua"] <= spec.limit("sleep_current")),
        ("track_bandwidth", "track bandwidth at ss_hot", f"{bandwidth:.1f} GHz", "14.5 GHz before extraction (row: 12 GHz)",
         bandwidth >= BANDWIDTH_TARGET_GHZ),
        ("voltage_plan", "voltage plan of every stack", f"{len(failures)} checks over their limit",
         "1.5 V, 1.0 V, 1.32 V; 0.3 V and 0.5 V of headroom", not failures),
        ("output_common_mode", "output common mode for the comparator", f"{output_margin:.2f} V least margin",
         f"{COMPARATOR_ROOM_V} V under its input pair", output_margin >= 0),
        ("clock_lead", "SEF clock lead", f"{clock['least_ps']:.1f} to {clock['greatest_ps']:.1f} ps, {clock['chosen_ps']:.1f} ps chosen",
         "a quarter of the hold phase at most", clock["least_ps"] < clock["greatest_ps"] and clock["chosen_ps"] <= HOLD_PHASE_PS / 4),
        ("tail_spread", "tail currents over the corners", f"{spread[0]:+.1f}% ({spread[1]} at {spread[2]})", "under 10%",
         abs(spread[0]) < 10),
        ("sef_feedforward", "feedforward residual of the SEF cell", f"{residual:.1f} dB worst", "-30 dB",
         residual <= spec.limit("sef_hold_feedthrough")),
        ("droop", "droop (stretch)", f"{droop_worst:.2f} mV", "2 mV", droop_worst <= spec.limit("droop")),
        ("snr", "SNR (stretch)", ", ".join(f"{value:.1f} dB at {name}" for name, value in snr.items()), "50 dB",
         min(snr.values()) >= spec.limit("snr")),
    ]


def open_budgets(point, spec, facts):
    return [(key, f"{label}: {figure} against {limit}") for key, label, figure, limit, ok in budget_rows(point, spec, facts) if not ok]


def tail_spread(design, spec, facts):
    """Largest move of any tail current from its typical value: percent, tail, corner."""
    conditions = corner_conditions(design, spec, facts)
    nominal = conditions[spec.corners[0].name]
    largest = (0.0, "", "")
    for corner, op in conditions.items():
        for name in design.tails:
            move = (op.current[name] / nominal.current[name] - 1) * 100
            if abs(move) > abs(largest[0]):
                largest = (move, name, corner)
    return largest


def written_spa(point):
    """The auxiliary branch of a written point: (I_A in mA, T_A, R_A's width in um)."""
    table = point.get("spa") if isinstance(point, dict) else None
    if not isinstance(table, dict):
        raise sizing.SizingError("sizing: the [spa] table is missing")
    return tuple(sizing.need(table, key, "spa") for key in ("i_aux", "loop_gain_aux", "r_aux_w"))


def design_from_point(point, spec, facts):
    """The design of a written hand point: sizes from the equations, line levels as the point gives them."""
    return written_lines(spa_design(spa_sizes(spec, facts, written_spa(point)), spec, facts), point)


def written_lines(design, point):
    """The design with its line levels as the written point gives them."""
    try:
        written = point["bias"]["lines"]
    except (KeyError, TypeError):
        raise sizing.SizingError("sizing: the [bias.lines] table is missing") from None
    for name in design.lines:
        if name not in written:
            raise sizing.SizingError(f"sizing: bias.lines.{name} is missing")
        changes = {"value": sizing.need(written[name], "value", f"bias.lines.{name}")}
        if "sleep_value" in written[name]:
            changes["sleep_value"] = sizing.need(written[name], "sleep_value", f"bias.lines.{name}")
        design = design.with_line(name, **changes)
    return design
