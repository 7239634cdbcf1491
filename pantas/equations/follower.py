"""The switched emitter follower: base drop in hold, droop and the stabilisation branch."""

import math

from .hbt import thermal_voltage_v


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} = {value!r} is not a positive number")


def base_drop_v(tail_ma, load_ohm, hold_ohm):
    """Fall of Q_F's base in hold.

    Both the principal and the stabilisation branch steer their tail into their own R_H, and both
    R_H hang on the same SPA load, so the load carries twice the tail.
    """
    for name, value in (("tail_ma", tail_ma), ("load_ohm", load_ohm), ("hold_ohm", hold_ohm)):
        _positive(name, value)
    return tail_ma * (2 * load_ohm + hold_ohm) * 1e-3


def required_drop_v(vbe_track_v, peak_v, vbe_droop_v):
    """Least base drop that leaves Q_F at or below the droop current at the lowest held sample."""
    drop = vbe_track_v + peak_v - vbe_droop_v
    if drop <= 0:
        raise ValueError(f"track Vbe {vbe_track_v} V with a {peak_v} V peak is below the droop Vbe {vbe_droop_v} V")
    return drop


def least_hold_ohm(drop_v, tail_ma, load_ohm):
    """R_H that gives the drop with this tail and load."""
    _positive("drop_v", drop_v)
    _positive("tail_ma", tail_ma)
    _positive("load_ohm", load_ohm)
    return max(drop_v / tail_ma * 1e3 - 2 * load_ohm, 0.0)


def hold_vbe_v(base_hold_v, held_v):
    """Q_F's base-emitter voltage in hold; negative is reverse."""
    return base_hold_v - held_v


def droop_mv(current_ua, hold_ps, capacitance_ff):
    """Change of a held node by a constant current over the hold phase; no current is no droop."""
    if not (isinstance(current_ua, (int, float)) and math.isfinite(current_ua) and current_ua >= 0):
        raise ValueError(f"current_ua = {current_ua!r} is not a current of zero or more")
    _positive("hold_ps", hold_ps)
    _positive("capacitance_ff", capacitance_ff)
    return current_ua * hold_ps / capacitance_ff


def charging_current_ua(capacitance_ff, amplitude_v, frequency_ghz):
    """Peak current into a hold capacitor that tracks a sine; the stabilisation branch injects it."""
    for name, value in (("capacitance_ff", capacitance_ff), ("amplitude_v", amplitude_v), ("frequency_ghz", frequency_ghz)):
        _positive(name, value)
    return 2 * math.pi * frequency_ghz * capacitance_ff * amplitude_v


def vbe_swing_mv(charging_ua, tail_ma, temp_c):
    """Peak-to-peak Vbe modulation of Q_F if it had to carry the charging current itself."""
    _positive("tail_ma", tail_ma)
    if not (isinstance(charging_ua, (int, float)) and math.isfinite(charging_ua) and charging_ua >= 0):
        raise ValueError(f"charging current {charging_ua!r} uA is not a current of zero or more")
    ratio = charging_ua * 1e-3 / tail_ma
    if not ratio < 1:
        raise ValueError(f"charging current {charging_ua} uA is not below the tail's {tail_ma} mA")
    return thermal_voltage_v(temp_c) * math.log((1 + ratio) / (1 - ratio)) * 1e3
