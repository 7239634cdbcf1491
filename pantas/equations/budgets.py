"""Bandwidth, noise and offset budgets of the THA's signal path."""

import math

from scipy import integrate, optimize

from .hbt import thermal_voltage_v

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS_K = 273.15


# input checks

def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value} is not a positive finite number")
    return value


def _not_negative(name, value):
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} = {value} is not a finite number of zero or more")
    return value


def _kelvin(temp_c):
    return _positive("temperature in kelvin", float(temp_c) + ZERO_CELSIUS_K)


def _poles(poles_ghz):
    poles = [_positive("pole_ghz", pole) for pole in poles_ghz]
    if not poles:
        raise ValueError("no poles given")
    return poles


# poles

def pole_ghz(resistance_ohm, capacitance_ff):
    """Frequency of the real pole of R and C."""
    resistance_ohm = _positive("resistance_ohm", resistance_ohm)
    capacitance_ff = _positive("capacitance_ff", capacitance_ff)
    return 1e6 / (2 * math.pi * resistance_ohm * capacitance_ff)


def follower_output_ohm(current_ma, temp_c, emitter_ohm, source_ohm, beta, ft_ghz=None, frequency_ghz=None):
    """Output resistance of an emitter follower, 1/gm + r_e + R_s / (beta + 1).

    emitter_ohm is the device's own emitter resistance and source_ohm everything in series with the
    base, the device's base resistance included. Given ft_ghz and frequency_ghz, the current gain is
    the smaller of beta and ft/f, as a magnitude. Above ft/beta the source term is inductive, so at
    the pole the result is an estimate, and adding its magnitude to the resistive terms errs towards
    a lower pole.
    """
    current_ma = _positive("current_ma", current_ma)
    emitter_ohm = _not_negative("emitter_ohm", emitter_ohm)
    source_ohm = _not_negative("source_ohm", source_ohm)
    gain = _positive("beta", beta)
    if (ft_ghz is None) != (frequency_ghz is None):
        raise ValueError("ft_ghz and frequency_ghz go together")
    if ft_ghz is not None:
        ratio = _positive("ft_ghz", ft_ghz) / _positive("frequency_ghz", frequency_ghz)
        gain = min(gain, ratio)
    return thermal_voltage_v(temp_c) / (current_ma * 1e-3) + emitter_ohm + source_ohm / (gain + 1)


def follower_input_ff(c_bc_ff, load_ff, ft_ghz, frequency_ghz):
    """Input capacitance of an emitter follower driving a capacitive load, C_bc + C_load f/fT.

    The load is reflected to the base through the current gain, taken as its magnitude fT/f, which
    holds between fT/beta and well below fT. Because the gain is really -j fT/f, most of the
    reflected load is a negative conductance and not a capacitance, so this is the size of the
    loading rather than its capacitive part. C_be is left out, being bootstrapped by the follower.
    """
    c_bc_ff = _not_negative("c_bc_ff", c_bc_ff)
    load_ff = _positive("load_ff", load_ff)
    ft_ghz = _positive("ft_ghz", ft_ghz)
    frequency_ghz = _positive("frequency_ghz", frequency_ghz)
    if frequency_ghz >= ft_ghz:
        raise ValueError(f"frequency {frequency_ghz} GHz is not below fT {ft_ghz} GHz")
    return c_bc_ff + load_ff * frequency_ghz / ft_ghz


def cascade_bandwidth_ghz(poles_ghz):
    """-3 dB frequency of real poles in cascade, where the product of 1 + (f/p)^2 reaches 2."""
    poles = _poles(poles_ghz)

    def excess(frequency):
        return sum(math.log1p((frequency / pole) ** 2) for pole in poles) - math.log(2)

    return optimize.brentq(excess, 0.0, min(poles), xtol=1e-12, rtol=1e-12)


def root_sum_square_bandwidth_ghz(poles_ghz):
    """The usual shortcut, 1 / sqrt(sum of 1/p^2). It reads high for a few similar poles."""
    poles = _poles(poles_ghz)
    return 1 / math.sqrt(sum(pole ** -2 for pole in poles))


# noise

def ktc_noise_mv(c_ff, temp_c, differential=True):
    """Sampled kT/C noise in mV rms, of one side or of the difference of two equal sides."""
    c_ff = _positive("c_ff", c_ff)
    per_side = math.sqrt(BOLTZMANN * _kelvin(temp_c) / (c_ff * 1e-15))
    return 1e3 * per_side * (math.sqrt(2) if differential else 1)


def resistor_noise_nv(resistance_ohm, temp_c):
    """Thermal noise voltage of a resistor, sqrt(4kTR), in nV/rtHz."""
    resistance_ohm = _positive("resistance_ohm", resistance_ohm)
    return 1e9 * math.sqrt(4 * BOLTZMANN * _kelvin(temp_c) * resistance_ohm)


def shot_noise_pa(current_ma):
    """Shot noise of a current, sqrt(2qI), in pA/rtHz."""
    current_ma = _positive("current_ma", current_ma)
    return 1e12 * math.sqrt(2 * CHARGE * current_ma * 1e-3)


def integrated_noise_mv(density_nv, bandwidth_ghz):
    """rms noise in mV of a white density in nV/rtHz over a noise bandwidth."""
    density_nv = _positive("density_nv", density_nv)
    bandwidth_ghz = _positive("bandwidth_ghz", bandwidth_ghz)
    return density_nv * 1e-9 * math.sqrt(bandwidth_ghz * 1e9) * 1e3


def noise_bandwidth_ghz(poles_ghz):
    """Noise bandwidth of real poles in cascade, the integral of |H|^2 from zero to infinity."""
    poles = _poles(poles_ghz)
    lowest = min(poles)

    # scaled to the lowest pole
    def power(x):
        return math.prod(1 / (1 + (x * lowest / pole) ** 2) for pole in poles)

    value, error = integrate.quad(power, 0, math.inf, epsabs=0, epsrel=1e-10, limit=200)
    if not math.isfinite(value) or error > 1e-8 * value:
        raise ArithmeticError(f"noise bandwidth integral did not converge: {value} +- {error}")
    return lowest * value


def total_noise_mv(*parts_mv):
    """Root-sum-square of uncorrelated noise parts."""
    if not parts_mv:
        raise ValueError("no noise parts given")
    return math.sqrt(sum(_positive("noise part in mV", part) ** 2 for part in parts_mv))


def snr_db(full_scale_vpp_differential, noise_mv_rms):
    """SNR of a full-scale sine against rms noise."""
    full_scale_vpp_differential = _positive("full_scale_vpp_differential", full_scale_vpp_differential)
    noise_mv_rms = _positive("noise_mv_rms", noise_mv_rms)
    signal_mv_rms = 1e3 * full_scale_vpp_differential / (2 * math.sqrt(2))
    return 20 * math.log10(signal_mv_rms / noise_mv_rms)


# output stage with split tails

def split_tail_fraction(r_d_ohm, emitter_ohm):
    """Share of the difference of the two tail currents that reaches the loads, R_D / (R_D + 2 r_e).

    emitter_ohm is the resistance seen into one emitter of the pair, 1/gm and the device's own r_e.
    """
    r_d_ohm = _positive("r_d_ohm", r_d_ohm)
    emitter_ohm = _positive("emitter_ohm", emitter_ohm)
    return r_d_ohm / (r_d_ohm + 2 * emitter_ohm)


def split_tail_output_noise_mv(tail_noise_pa, r_out_ohm, r_d_ohm, emitter_ohm, bandwidth_ghz):
    """Differential noise at the output loads from two uncorrelated split tails, in mV rms.

    tail_noise_pa is the noise current of one tail and bandwidth_ghz the stage's noise bandwidth.
    """
    tail_noise_pa = _positive("tail_noise_pa", tail_noise_pa)
    r_out_ohm = _positive("r_out_ohm", r_out_ohm)
    difference_a = math.sqrt(2) * tail_noise_pa * 1e-12
    density_nv = 1e9 * difference_a * split_tail_fraction(r_d_ohm, emitter_ohm) * r_out_ohm
    return integrated_noise_mv(density_nv, bandwidth_ghz)


def split_tail_offset_mv(mismatch_fraction, tail_ma, r_out_ohm, r_d_ohm, emitter_ohm):
    """Differential output offset from a mismatch between the two split tails.

    mismatch_fraction is the difference of the tail currents over one tail current (0.007 for 0.7%).
    """
    mismatch_fraction = _positive("mismatch_fraction", mismatch_fraction)
    if mismatch_fraction >= 1:
        raise ValueError(f"mismatch_fraction = {mismatch_fraction} is not below one")
    tail_ma = _positive("tail_ma", tail_ma)
    r_out_ohm = _positive("r_out_ohm", r_out_ohm)
    return mismatch_fraction * tail_ma * split_tail_fraction(r_d_ohm, emitter_ohm) * r_out_ohm


def degenerated_tail_noise_pa(current_ma, r_emitter_ohm, temp_c, emitter_ohm=0):
    """Collector noise current of a tail HBT over an emitter resistor, in pA/rtHz.

    r_emitter_ohm is the resistor and switch under the emitter, emitter_ohm the device's own r_e;
    both degenerate and both are noisy. With loop gain gm R the collector shot noise is divided by
    (1 + gm R) and the resistor's noise carries gm R / (1 + gm R), which tends to 4kT/R for
    gm R >> 1. The base is taken as an AC ground, so base resistance and base shot noise are
    left out.
    """
    current_a = _positive("current_ma", current_ma) * 1e-3
    resistance_ohm = _positive("r_emitter_ohm", r_emitter_ohm) + _not_negative("emitter_ohm", emitter_ohm)
    kelvin = _kelvin(temp_c)
    gm = current_a / thermal_voltage_v(temp_c)
    loop = gm * resistance_ohm
    power = (2 * CHARGE * current_a + 4 * BOLTZMANN * kelvin * resistance_ohm * gm ** 2) / (1 + loop) ** 2
    return 1e12 * math.sqrt(power)
