"""npn13G2 facts shared by the hand equations."""

import math

BOLTZMANN_OVER_CHARGE = 8.617333262e-5    # V/K
ZERO_CELSIUS_K = 273.15

# VBIC card: re = 7.13 ohm x 4/Nx, times vbic_re (0.73 at bcs, 1.27 at wcs)
EMITTER_OHM_NX1 = 28.52


def thermal_voltage_v(temp_c=27.0):
    kelvin = temp_c + ZERO_CELSIUS_K
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ValueError(f"temperature {temp_c} C is not above absolute zero")
    return BOLTZMANN_OVER_CHARGE * kelvin


def emitter_resistance_ohm(nx, scale=1.0):
    """Ohmic emitter resistance of an npn13G2, typical corner unless scale says otherwise."""
    if nx != int(nx) or nx < 1:
        raise ValueError(f"Nx = {nx} is not a whole count of at least 1")
    if not scale > 0:
        raise ValueError(f"emitter resistance scale {scale} is not positive")
    return EMITTER_OHM_NX1 * scale / nx


# VBIC card: rbx + rbi = (6.93 + 22.0) ohm x (4/Nx)^0.95, times vbic_rbx
BASE_OHM_NX4 = 28.93


def base_resistance_ohm(nx, scale=1.0):
    """Base resistance of an npn13G2 at zero bias, typical corner unless scale says otherwise."""
    if nx != int(nx) or nx < 1:
        raise ValueError(f"Nx = {nx} is not a whole count of at least 1")
    return BASE_OHM_NX4 * scale * (4 / nx) ** 0.95
