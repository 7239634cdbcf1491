"""Device sizes of tha_clock from the sizing point, with the range each size may take."""

import math

from ..sizing import RPPD_CURRENT, SizingError, mim_side, ranged, rppd_length, snap

RANGES = {
    "i_cml1": (0.3, 2.0),           # mA
    "i_cml2": (0.3, 2.0),
    "i_cmld": (0.1, 1.0),
    "i_cml3": (0.3, 2.0),
    "i_f1": (0.1, 1.0),
    "i_f2": (0.3, 2.0),
    "cml_nx": (1, 4),
    "output_cascode_nx": (1, 4),
    "delay_nx": (1, 4),
    "delay_tail_nx": (1, 4),
    "cml_cascode_nx": (1, 4),
    "cml_tail_nx": (1, 8),
    "follower_nx": (1, 4),
    "follower_cascode_nx": (1, 4),
    "follower_tail_nx": (1, 8),
    "r_clock_common1": (50.0, 600.0),      # ohm
    "r_clock_load1": (150.0, 1500.0),
    "r_clock_common2": (100.0, 1000.0),
    "r_clock_load2": (150.0, 1500.0),
    "r_clock_commond": (500.0, 8000.0),
    "r_clock_loadd": (300.0, 3000.0),
    "r_clock_common3": (100.0, 1000.0),
    "r_clock_load3": (100.0, 1000.0),
    "r_clock_collector1": (100.0, 2000.0),
    "r_clock_collector2": (50.0, 1000.0),
    "r_tail_cml1": (50.0, 1000.0),
    "r_tail_cml2": (50.0, 1000.0),
    "r_tail_cmld": (200.0, 4000.0),
    "r_tail_cml3": (50.0, 1000.0),
    "r_tail_f1": (100.0, 3000.0),
    "r_tail_f2": (50.0, 1000.0),
    "switch_w_cml1": (2.5, 20.0),         # um
    "switch_w_cml2": (2.5, 20.0),
    "switch_w_cmld": (2.5, 10.0),
    "switch_w_cml3": (2.5, 20.0),
    "switch_w_f1": (2.5, 10.0),
    "switch_w_f2": (2.5, 20.0),
    "lead_ps": (5.0, 60.0),
    "delay_c": (10.0, 400.0),            # fF at each of the delay stage's loads
}
COUNTS = ("cml_nx", "output_cascode_nx", "delay_nx", "delay_tail_nx", "cml_cascode_nx", "cml_tail_nx", "follower_nx", "follower_cascode_nx", "follower_tail_nx")
STAGES = ("cml1", "cml2", "cmld", "cml3", "f1", "f2")
SWITCH_L = 0.13
SWITCH_FINGER = 2.5                 # um, as every tail switch of the block
RPPD_WIDTH = 4.0                    # um, the least width of the block's resistors

# What each resistor carries: a CML stage's common resistor and its tail resistor carry the whole
# tail, a load carries it on its own side, a follower's collector resistor carries that follower.
CARRIED = {
    "r_clock_common1": "i_cml1", "r_clock_load1": "i_cml1", "r_tail_cml1": "i_cml1",
    "r_clock_common2": "i_cml2", "r_clock_load2": "i_cml2", "r_tail_cml2": "i_cml2",
    "r_clock_commond": "i_cmld", "r_clock_loadd": "i_cmld", "r_tail_cmld": "i_cmld",
    "r_clock_common3": "i_cml3", "r_clock_load3": "i_cml3", "r_tail_cml3": "i_cml3",
    "r_clock_collector1": "i_f1", "r_tail_f1": "i_f1",
    "r_clock_collector2": "i_f2", "r_tail_f2": "i_f2",
}


def width_um(current_ma):
    """The narrowest rppd, in 0.5 um steps and at least RPPD_WIDTH, for current_ma."""
    return max(RPPD_WIDTH, math.ceil(current_ma / RPPD_CURRENT / 0.5 - 1e-9) * 0.5)


def sizes(point):
    """Device sizes of the tha_clock cell, in um and counts."""
    table = point.get("clock")
    if not isinstance(table, dict):
        raise SizingError("sizing: the [clock] table is missing")
    values = ranged(table, RANGES, COUNTS, "clock")

    for key, current in CARRIED.items():
        width = width_um(values[current])
        values[f"{key}_w"] = width
        values[f"{key}_l"] = rppd_length(values[key], width)
    for stage in STAGES:
        fingers = values[f"switch_w_{stage}"] / SWITCH_FINGER
        if abs(fingers - round(fingers)) > 1e-6:
            raise SizingError(f"sizing: clock.switch_w_{stage} = {values[f'switch_w_{stage}']} um is not whole "
                              f"fingers of {SWITCH_FINGER} um")
        values[f"switch_ng_{stage}"] = int(round(fingers))
    values["switch_finger"] = snap(SWITCH_FINGER)
    values["switch_l"] = SWITCH_L
    values["delay_side"] = mim_side(values["delay_c"])
    return values
