"""Device sizes of tha_spa from the sizing point, with the range each size may take."""

from ..equations import hbt, preamp
from ..sizing import RPPD_CURRENT, SizingError, ranged, rppd_length, snap

# Ranges the optimiser may explore.
RANGES = {
    "r_load": (60.0, 300.0),        # ohm
    "i_main": (0.8, 3.2),           # mA, each half
    "i_aux": (0.02, 0.4),           # mA, each half
    "r_main": (60.0, 600.0),        # ohm, each side
    "r_aux": (300.0, 6000.0),       # ohm, each side
    "r_load_w": (2.0, 8.0),         # um
    "r_main_w": (2.0, 8.0),
    "r_aux_w": (0.5, 4.0),
    "loop_gain_main": (2.0, 20.0),
    "loop_gain_aux": (0.5, 20.0),
    "main_nx": (1, 4),
    "aux_nx": (1, 2),
    "quad_nx": (1, 4),
    "cascode_nx": (1, 4),
    "main_tail_nx": (4, 16),
    "r_main_tail": (50.0, 400.0),
    "r_main_tail_w": (2.0, 8.0),
    "main_switch_w": (5.0, 30.0),
    "main_switch_ng": (2, 12),
    "aux_tail_nx": (1, 2),
    "r_aux_tail": (500.0, 8000.0),
    "r_aux_tail_w": (0.5, 4.0),
    "aux_switch_w": (1.0, 5.0),
    "aux_switch_ng": (1, 2),
}
COUNTS = ("main_nx", "aux_nx", "quad_nx", "cascode_nx", "main_tail_nx", "main_switch_ng", "aux_tail_nx", "aux_switch_ng")
SWITCH_L = 0.13
# R_M and R_A as written may differ from their loop gains' values by the file's rounding only.
ROUNDING = 0.001


def degeneration_ohm(tail_ma, loop_gain, nx):
    """The resistor per side that gives a pair its loop gain, its own emitter resistance taken out."""
    return 2 * hbt.thermal_voltage_v(27.0) * loop_gain / (tail_ma * 1e-3) - hbt.emitter_resistance_ohm(nx)


def sizes(point):
    """Device sizes of the tha_spa cell, in um and counts."""
    table = point.get("spa")
    if not isinstance(table, dict):
        raise SizingError("sizing: the [spa] table is missing")
    values = ranged(table, RANGES, COUNTS, "spa")

    # R_M and R_A from the loop gains
    for pair, tail in (("main", "i_main"), ("aux", "i_aux")):
        wanted = degeneration_ohm(values[tail], values[f"loop_gain_{pair}"], values[f"{pair}_nx"])
        if abs(values[f"r_{pair}"] - wanted) > ROUNDING * wanted:
            raise SizingError(f"sizing: spa.r_{pair} = {values[f'r_{pair}']} ohm, but its loop gain "
                              f"{values[f'loop_gain_{pair}']} gives {wanted:.1f} ohm")
    if values["i_aux"] >= values["i_main"]:
        raise SizingError(f"sizing: spa.i_aux = {values['i_aux']} mA is not below spa.i_main = {values['i_main']} mA")
    values["ratio"] = values["i_main"] / values["i_aux"]
    values["exact_ratio"] = preamp.branch_ratio(values["loop_gain_main"], values["loop_gain_aux"])

    # rppd current density, least length
    # a pair's resistor carries half its tail, a load one side of both halves, at balance
    carried = {"r_load": values["i_main"] + values["i_aux"], "r_main": values["i_main"] / 2, "r_aux": values["i_aux"] / 2,
               "r_main_tail": values["i_main"], "r_aux_tail": values["i_aux"]}
    for key, current in carried.items():
        if current > RPPD_CURRENT * values[f"{key}_w"]:
            raise SizingError(f"sizing: spa.{key}_w carries {current} mA, over {RPPD_CURRENT} mA/um")
        values[f"{key}_l"] = rppd_length(values[key], values[f"{key}_w"])
    for tail in ("main", "aux"):
        values[f"{tail}_switch_finger"] = snap(values[f"{tail}_switch_w"] / values[f"{tail}_switch_ng"])
    values["switch_l"] = SWITCH_L
    return values

