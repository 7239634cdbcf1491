"""The sizing point and the device sizes that follow from it."""

import math
from pathlib import Path

from . import spec

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# rppd, typical corner
RPPD_SHEET = 260.0          # ohm per square
RPPD_END = 35.0             # ohm um, each end
RPPD_WIDTH_BIAS = 0.006     # um
RPPD_MIN_LENGTH = 0.5       # um
RPPD_CURRENT = 0.3          # mA per um of width

# cap_cmim
MIM_AREA = 1.5              # fF per um2
MIM_PERIMETER = 0.04        # fF per um
MIM_MIN_SIDE = 1.14         # um


class SizingError(ValueError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def load(path=ROOT / "sizing" / "tha.toml"):
    return spec.read_toml(path, SizingError, "sizing file")


def need(table, key, where):
    if key not in table:
        raise SizingError(f"sizing: {where}.{key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"sizing: {where}.{key} = {value!r} is not a positive number")
    return value


def rppd_length(resistance, width):
    """Body length of an unbent rppd for a typical-corner resistance."""
    body = resistance - 2 * RPPD_END / width
    length = snap(body * (width + RPPD_WIDTH_BIAS) / RPPD_SHEET)
    if length < RPPD_MIN_LENGTH:
        raise SizingError(f"rppd of {resistance} ohm at w = {width} um would be {length} um long, under {RPPD_MIN_LENGTH}")
    return length


def rppd_resistance(length, width):
    return RPPD_SHEET * length / (width + RPPD_WIDTH_BIAS) + 2 * RPPD_END / width


def mim_capacitance(side):
    return MIM_AREA * side * side + MIM_PERIMETER * 4 * side


def sef(point):
    """Device sizes of the tha_sef cell, in um and counts."""
    table = point.get("sef")
    if not isinstance(table, dict):
        raise SizingError("sizing: the [sef] table is missing")
    bias = table.get("bias")
    if not isinstance(bias, dict):
        raise SizingError("sizing: the [sef.bias] table is missing")
    values = {key: need(table, key, "sef") for key in (
        "i_tail", "follower_nx", "switch_nx", "cascode_nx", "tail_nx", "hold_cascode_nx", "r_hold", "r_hold_w", "r_emitter",
        "r_emitter_w", "c_hold_unit", "c_hold_units", "c_ff", "switch_w", "switch_l", "switch_ng")}
    for key in ("follower_nx", "switch_nx", "cascode_nx", "tail_nx", "hold_cascode_nx", "c_hold_units", "switch_ng"):
        if values[key] != int(values[key]) or not 1 <= values[key] <= (10 if key.endswith("nx") else 64):
            raise SizingError(f"sizing: sef.{key} = {values[key]} is not a whole count in range")
        values[key] = int(values[key])
    for key in ("r_hold", "r_emitter"):
        if values["i_tail"] > RPPD_CURRENT * values[f"{key}_w"]:
            raise SizingError(f"sizing: sef.{key}_w carries {values['i_tail']} mA, over {RPPD_CURRENT} mA/um")
        values[f"{key}_l"] = rppd_length(values[key], values[f"{key}_w"])
    for key in ("c_hold_unit", "c_ff"):
        if values[key] < MIM_MIN_SIDE:
            raise SizingError(f"sizing: sef.{key} = {values[key]} um is under the MIM's {MIM_MIN_SIDE} um")
    values["switch_w_finger"] = snap(values["switch_w"] / values["switch_ng"])
    values["bias"] = {key: need(bias, key, "sef.bias") for key in (
        "cascode_base", "clock_high_below_vcc", "clock_swing", "input_below_vcc")}
    values["r_load"] = need(point.get("spa", {}), "r_load", "spa")
    return values
