"""Small-signal model of the track path: hybrid-pi HBTs, followers and degenerated pairs.

Followers see their load through a current gain that falls as fT/f, so their input is mostly a
negative resistance and their output an inductance at the frequencies of interest. A single RC per
node does not describe that, so each stage is written as a complex transfer and the -3 dB point of
the cascade is found numerically.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from .hbt import thermal_voltage_v


@dataclass(frozen=True)
class Hbt:
    """Hybrid-pi of one npn13G2 at its operating point; resistances in ohm, capacitances in fF."""
    gm_s: float
    c_pi_ff: float
    c_mu_ff: float
    r_pi_ohm: float
    r_b_ohm: float
    r_e_ohm: float

    @classmethod
    def at(cls, current_ma, temp_c, ft_ghz, beta, c_mu_ff, r_b_ohm, r_e_ohm):
        if current_ma <= 0 or ft_ghz <= 0 or beta <= 0:
            raise ValueError(f"no operating point at {current_ma} mA, fT {ft_ghz} GHz, beta {beta}")
        gm = current_ma * 1e-3 / thermal_voltage_v(temp_c)
        c_total = gm / (2 * math.pi * ft_ghz * 1e9) * 1e15
        return cls(gm, max(c_total - c_mu_ff, 0.0), c_mu_ff, beta / gm, r_b_ohm, r_e_ohm)

    def z_pi(self, omega):
        return 1 / (1 / self.r_pi_ohm + 1j * omega * self.c_pi_ff * 1e-15)

    def follower_input(self, omega, z_load):
        """Impedance into the external base of a follower with z_load on its emitter (C_mu apart)."""
        z_pi = self.z_pi(omega)
        return self.r_b_ohm + z_pi + (1 + self.gm_s * z_pi) * (self.r_e_ohm + z_load)

    def follower_gain(self, omega, z_load):
        """Emitter over external base voltage."""
        z_pi = self.z_pi(omega)
        return (1 + self.gm_s * z_pi) * z_load / self.follower_input(omega, z_load)

    def pair_transconductance(self, omega, z_degeneration):
        """Collector current over base voltage of one side of a pair with z_degeneration to a virtual ground.

        The collector sits on a cascode's emitter, so C_mu's current from the base reaches the load
        too, against the transistor's own current.
        """
        z_pi = self.z_pi(omega)
        return self.gm_s * z_pi / self.follower_input(omega, z_degeneration) - 1j * omega * self.c_mu_ff * 1e-15


    def common_base_gain(self, omega, c_emitter_ff):
        """Collector current over the current fed into the emitter of a common-base stage (base at AC
        ground), with c_emitter_ff from the emitter node to ground."""
        z_pi = self.z_pi(omega)
        z_emitter = (z_pi + self.r_b_ohm) / (1 + self.gm_s * z_pi) + self.r_e_ohm
        alpha = self.gm_s * z_pi / (1 + self.gm_s * z_pi)
        return alpha / (1 + 1j * omega * c_emitter_ff * 1e-15 * z_emitter)


def capacitor(omega, c_ff):
    return 1 / (1j * omega * c_ff * 1e-15)


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def bandwidth_ghz(transfer, start_ghz=0.1, stop_ghz=400.0):
    """First frequency where |transfer| falls 3 dB below its value at start_ghz."""
    reference = abs(transfer(2 * math.pi * start_ghz * 1e9))
    if not reference > 0:
        raise ValueError("the transfer is zero at the reference frequency")

    def excess(frequency_ghz):
        return abs(transfer(2 * math.pi * frequency_ghz * 1e9)) / reference - 1 / math.sqrt(2)

    grid = np.geomspace(start_ghz, stop_ghz, 400)
    for low, high in zip(grid, grid[1:]):
        if excess(low) > 0 >= excess(high):
            return optimize.brentq(excess, low, high, xtol=1e-6)
    raise ValueError(f"the transfer stays within 3 dB up to {stop_ghz} GHz")


def peaking_db(transfer, start_ghz=0.1, stop_ghz=400.0):
    reference = abs(transfer(2 * math.pi * start_ghz * 1e9))
    grid = np.geomspace(start_ghz, stop_ghz, 400)
    return 20 * math.log10(max(abs(transfer(2 * math.pi * f * 1e9)) for f in grid) / reference)
