"""Levels of the benches that pantas render writes from the sizing point."""

from . import hand
from .cells import sef
from .equations import bias
from .sizing import SizingError, need, rppd_length, snap

# The SPA bench's lines and clocks, as the bias cell and the clock path will give them
REJECTION_GHZ = 4.0
SAMPLES_PER_PERIOD = 64
SETTLE_PERIODS = 2
RECORD_PERIODS = 4


def tail_line(point, nominal):
    """The replica of the benches' tail line, as the bias cell's reference sets it."""
    reference = need(point.get("bias", {}), "reference", "bias")
    replica_ohm = bias.TAIL_DROP_V / reference * 1e3
    replica_w = 4.0
    replica_l = rppd_length(replica_ohm, replica_w)
    return {"reference_ma": reference, "replica_w": replica_w, "replica_l": replica_l,
            "replica_nominal_ohm": round(nominal.rppd_ohm(replica_l, replica_w), 2),
            "replica_switch_w": snap(bias.SWITCH_UM_PER_MA * reference),
            "rppd_tc1": bias.RPPD_TC1, "rppd_tc2": bias.RPPD_TC2}


def line_values(point, laws):
    """Each named line's value, checked against the law the bench draws it by."""
    lines = point.get("bias", {}).get("lines", {})
    for name, law in laws.items():
        if lines.get(name, {}).get("law") != law:
            raise SizingError(f"sizing: the bench draws line {name} by the {law} law")
    return {name: need(lines[name], "value", f"bias.lines.{name}") for name in laws}


def spa_levels(point, nominal):
    """Levels, replicas and analysis settings of benches/spa.sp; nominal is the device facts at tt."""
    sef_sizes = sef.sizes(point)
    clock = point.get("clock", {})
    cml3 = need(clock, "i_cml3", "clock")
    hold_line = need(point.get("bias", {}), "hold_cascode_line", "bias")
    lines = line_values(point, {"tail_spa": "tail", "tail_sef": "tail", "sef_cascode": "ratio"})
    period_s = 1 / (hand.INPUT_GHZ * 1e9)
    step_s = period_s / SAMPLES_PER_PERIOD
    return {
        "input_below_vcc": hand.INPUT_BELOW_VCC,
        "full_scale": hand.FULL_SCALE_VPP,
        "quad_high_below_vcc": round(need(clock, "r_clock_common3", "clock") * cml3 * 1e-3, 4),
        "quad_swing": round(need(clock, "r_clock_load3", "clock") * cml3 * 1e-3, 4),
        **tail_line(point, nominal),
        "sef_cascode": lines["sef_cascode"],
        "hold_line_ma": hold_line,
        "hold_line_nx": int(need(point["bias"], "hold_cascode_line_nx", "bias")),
        "sef_clock_high_below_vcc": sef_sizes["bias"]["clock_high_below_vcc"],
        "sef_clock_swing": sef_sizes["bias"]["clock_swing"],
        "input_ghz": hand.INPUT_GHZ,
        "rejection_ghz": REJECTION_GHZ,
        "step_s": step_s,
        "start_s": SETTLE_PERIODS * period_s,
        "stop_s": (SETTLE_PERIODS + RECORD_PERIODS) * period_s,
    }


# The clock bench's analysis
CLOCK_GHZ = 8.0
CLOCK_SETTLE_PERIODS = 4
CLOCK_RECORD_PERIODS = 8
CLOCK_STEP_S = 1e-12
CLOCK_SEARCH_S = 40e-12         # the SPA clock's crossing is looked for from this long before the SEF clock's
CLOCK_RANGE_BELOW_VCC = (0.8, 0.5)


def clock_levels(point, nominal):
    """Levels and analysis settings of benches/clock.sp; nominal is the device facts at tt."""
    sef_sizes = sef.sizes(point)
    lines = line_values(point, {"tail_clock": "tail", "tail_spa": "tail", "tail_sef": "tail", "sef_cascode": "ratio",
                                "cascode_clock": "ratio", "cascode_high": "ratio", "out_cascode": "ratio"})
    period_s = 1 / (CLOCK_GHZ * 1e9)
    start_s = CLOCK_SETTLE_PERIODS * period_s
    return {
        "input_below_vcc": hand.INPUT_BELOW_VCC,
        "sef_input_below_vcc": sef_sizes["bias"]["input_below_vcc"],
        **tail_line(point, nominal),
        "sef_cascode": lines["sef_cascode"],
        "cascode_clock": lines["cascode_clock"],
        "cascode_high": lines["cascode_high"],
        "out_cascode": lines["out_cascode"],
        "hold_line_ma": need(point.get("bias", {}), "hold_cascode_line", "bias"),
        "hold_line_nx": int(need(point["bias"], "hold_cascode_line_nx", "bias")),
        "least_peak": hand.CLOCK_PEAK_V[0],
        "greatest_peak": hand.CLOCK_PEAK_V[1],
        "range_low": CLOCK_RANGE_BELOW_VCC[0],
        "range_high": CLOCK_RANGE_BELOW_VCC[1],
        "clock_ghz": CLOCK_GHZ,
        "step_s": CLOCK_STEP_S,
        "start_s": start_s,
        "stop_s": start_s + CLOCK_RECORD_PERIODS * period_s,
        "edges": CLOCK_RECORD_PERIODS - 1,
        "search_s": CLOCK_SEARCH_S,
    }
