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


def spa_levels(point, nominal):
    """Levels, replicas and analysis settings of benches/spa.sp; nominal is the device facts at tt."""
    sef_sizes = sef.sizes(point)
    clock = point.get("clock", {})
    lines = point.get("bias", {}).get("lines", {})
    reference = need(point.get("bias", {}), "reference", "bias")
    cml3 = need(clock, "i_cml3", "clock")
    hold_line = need(point.get("bias", {}), "hold_cascode_line", "bias")
    for name, law in (("tail_spa", "tail"), ("tail_sef", "tail"), ("sef_cascode", "ratio")):
        if lines.get(name, {}).get("law") != law:
            raise SizingError(f"sizing: the SPA bench draws line {name} by the {law} law")
    replica_ohm = bias.TAIL_DROP_V / reference * 1e3
    replica_w = 4.0
    replica_l = rppd_length(replica_ohm, replica_w)
    period_s = 1 / (hand.INPUT_GHZ * 1e9)
    step_s = period_s / SAMPLES_PER_PERIOD
    return {
        "input_below_vcc": hand.INPUT_BELOW_VCC,
        "full_scale": hand.FULL_SCALE_VPP,
        "quad_high_below_vcc": round(need(clock, "r_clock_common3", "clock") * cml3 * 1e-3, 4),
        "quad_swing": round(need(clock, "r_clock_load3", "clock") * cml3 * 1e-3, 4),
        "reference_ma": reference,
        "replica_w": replica_w,
        "replica_l": replica_l,
        "replica_nominal_ohm": round(nominal.rppd_ohm(replica_l, replica_w), 2),
        "replica_switch_w": snap(bias.SWITCH_UM_PER_MA * reference),
        "rppd_tc1": bias.RPPD_TC1,
        "rppd_tc2": bias.RPPD_TC2,
        "sef_cascode": need(lines["sef_cascode"], "value", "bias.lines.sef_cascode"),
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
