"""Lead of the SEF clock over the SPA clock at the track-to-hold edge.

The SEF must be fully in hold before the SPA starts to go silent, or the silencing reaches the hold
node, and the SPA must be silent before the hold phase ends. Leads are between zero crossings of
the two differential clocks, and a switch pair counts as switched outside its 1% to 99% window.
"""

import math

from .hbt import thermal_voltage_v

STEERED = 0.99


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r} is not a positive number")


def steering_window_v(temp_c=27.0):
    """Differential voltage over which a pair goes from 1% to 99% of its tail, 2 V_T ln 99."""
    return 2 * thermal_voltage_v(temp_c) * math.log(STEERED / (1 - STEERED))


def edge_window_time_s(swing_v, rise_time_s, temp_c=27.0):
    """Time a linear edge of swing_v (differential, low to high) and 10-90% rise time spends in the window."""
    _positive("swing_v", swing_v)
    _positive("rise_time_s", rise_time_s)
    window = steering_window_v(temp_c)
    if window > 0.8 * swing_v:
        raise ValueError(f"the {window * 1e3:.0f} mV window reaches past the 10-90% part of a {swing_v} V edge")
    return window * rise_time_s / (0.8 * swing_v)


def sine_window_time_s(amplitude_v, clock_hz, temp_c=27.0):
    """Time a differential sine of peak amplitude_v spends in the window at each zero crossing."""
    _positive("amplitude_v", amplitude_v)
    _positive("clock_hz", clock_hz)
    window = steering_window_v(temp_c)
    if window >= 2 * amplitude_v:
        raise ValueError(f"a {amplitude_v} V peak never leaves the {window * 1e3:.0f} mV window")
    return 2 * math.asin(window / (2 * amplitude_v)) / (2 * math.pi * clock_hz)


def hold_phase_s(sample_rate_hz=8e9, duty=0.5):
    _positive("sample_rate_hz", sample_rate_hz)
    _positive("duty", duty)
    if duty >= 1:
        raise ValueError(f"duty {duty} leaves no track phase")
    return duty / sample_rate_hz


def least_lead_s(sef_switch_s, spa_switch_s):
    """The SEF finishes half its switching time after its crossing, the SPA starts half its own before."""
    _positive("sef_switch_s", sef_switch_s)
    _positive("spa_switch_s", spa_switch_s)
    return (sef_switch_s + spa_switch_s) / 2


def greatest_lead_s(hold_s, sef_switch_s, spa_switch_s):
    """The SPA is silent half its switching time after its crossing, and the SEF starts to leave hold
    half its own before the end of the hold phase."""
    _positive("hold_s", hold_s)
    lead = hold_s - least_lead_s(sef_switch_s, spa_switch_s)
    if lead <= 0:
        raise ValueError(f"switching of {sef_switch_s * 1e12:.1f} ps and {spa_switch_s * 1e12:.1f} ps "
                         f"does not fit a {hold_s * 1e12:.1f} ps hold phase")
    return lead


def chosen_lead_s(least_s, greatest_s):
    """Twice the least lead, for the spread of the two branches' own delays, but no more than halfway
    from the least to the greatest."""
    _positive("least_s", least_s)
    _positive("greatest_s", greatest_s)
    if least_s >= greatest_s:
        raise ValueError(f"the least lead {least_s * 1e12:.1f} ps is not below the greatest "
                         f"{greatest_s * 1e12:.1f} ps")
    return min(2 * least_s, (least_s + greatest_s) / 2)


def delay_rc_s(lead_s, clock_hz):
    """RC of a first-order low-pass whose phase delay at the clock frequency is lead_s.

    The same RC delays a sharp step by only RC ln 2 at its midpoint, and it scales a sine by
    cos(2 pi f lead), so a limiting stage must follow it.
    """
    _positive("lead_s", lead_s)
    _positive("clock_hz", clock_hz)
    phase = 2 * math.pi * clock_hz * lead_s
    if phase >= math.pi / 2:
        raise ValueError(f"a first-order section cannot delay {clock_hz / 1e9:g} GHz by {lead_s * 1e12:.1f} ps")
    return math.tan(phase) / (2 * math.pi * clock_hz)


def clock_plan(sef_switch_s, spa_switch_s, sample_rate_hz=8e9, duty=0.5):
    hold = hold_phase_s(sample_rate_hz, duty)
    least = least_lead_s(sef_switch_s, spa_switch_s)
    greatest = greatest_lead_s(hold, sef_switch_s, spa_switch_s)
    chosen = chosen_lead_s(least, greatest)
    return {"hold_s": hold, "least_s": least, "greatest_s": greatest, "chosen_s": chosen,
            "rc_s": delay_rc_s(chosen, sample_rate_hz)}
