"""The sizing point, and the rppd and MIM sizes of the kit."""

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
MIM_MIN_SIDE = 1.145        # um, MIM.f asks 1.30 um2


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


def ranged(table, ranges, counts, where):
    """Every size of a cell's table, whole where it is a count, each inside its range."""
    values = {key: need(table, key, where) for key in ranges}
    for key in counts:
        if values[key] != int(values[key]):
            raise SizingError(f"sizing: {where}.{key} = {values[key]} is not a whole count")
        values[key] = int(values[key])
    for key, (low, high) in ranges.items():
        if not low <= values[key] <= high:
            raise SizingError(f"sizing: {where}.{key} = {values[key]} is outside its range {low} to {high}")
    return values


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


def mim_side(capacitance_ff):
    """Square MIM side nearest a capacitance, typical corner."""
    side = math.sqrt(capacitance_ff / MIM_AREA)
    for _ in range(20):
        side -= (mim_capacitance(side) - capacitance_ff) / (2 * MIM_AREA * side + 4 * MIM_PERIMETER)
    side = snap(side)
    if side < MIM_MIN_SIDE:
        raise SizingError(f"a MIM of {capacitance_ff:.2f} fF would be under {MIM_MIN_SIDE} um")
    return side

