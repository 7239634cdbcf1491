"""Tail currents, bias lines and the keep-alive divider."""

import math
from dataclasses import dataclass, field

# rppd temperature coefficients, from the kit's card
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
NOMINAL_C = 27.0

# Each tail's emitter resistor drops this at the typical corner.
TAIL_DROP_V = 0.2
SWITCH_UM_PER_MA = 25.0 / 3     # 10 um for 1.2 mA, as the SEF's power-down switch
SWITCH_FINGER_UM = 2.5


class BiasError(ValueError):
    pass


def rppd_thermal(temp_c):
    delta = temp_c - NOMINAL_C
    return 1 + RPPD_TC1 * delta + RPPD_TC2 * delta * delta


def resistor_scale(facts, nominal):
    """rppd at this corner and temperature over rppd at the typical corner and 27 C."""
    return facts.rppd_sheet_ohm / nominal.rppd_sheet_ohm


def current_scale(facts, nominal):
    """Reference current over its typical value.

    The reference's voltage follows rppd's temperature coefficient, so the currents move only with
    rppd's sheet corner.
    """
    return nominal.rppd_sheet_ohm * rppd_thermal(facts.temp_c) / facts.rppd_sheet_ohm


def switch_width_um(current_ma):
    """Power-down switch for a tail, in whole fingers of 2.5 um."""
    if current_ma <= 0:
        raise BiasError(f"tail current {current_ma} mA is not positive")
    fingers = max(1, math.ceil(current_ma * SWITCH_UM_PER_MA / SWITCH_FINGER_UM - 1e-9))
    return fingers * SWITCH_FINGER_UM, fingers


@dataclass(frozen=True)
class TailLine:
    """A tail base line: a replica of a tail at density_ma per emitter, its resistor and switch."""
    name: str
    density_ma: float
    drop_v: float = TAIL_DROP_V

    def level_v(self, facts, nominal):
        scale = current_scale(facts, nominal)
        switch = scale * self.density_ma * facts.nmos_ron_ohm(SWITCH_UM_PER_MA * self.density_ma) * 1e-3
        return facts.vbe_v(self.density_ma * scale) + self.drop_v * rppd_thermal(facts.temp_c) + switch


@dataclass(frozen=True)
class Tail:
    """A switched HBT current source: tail HBT, emitter resistor, sg13_lv_nmos switch."""
    name: str
    current_ma: float
    nx: int
    line: TailLine
    count: int = 1
    r_ohm: float = 0.0
    switch_um: float = 0.0
    switch_fingers: int = 0

    def sized(self, nominal):
        """The tail with its resistor and switch sized at the typical corner."""
        width, fingers = switch_width_um(self.current_ma)
        level = self.line.level_v(nominal, nominal)
        drop = level - nominal.vbe_v(self.current_ma / self.nx) - self.current_ma * nominal.nmos_ron_ohm(width) * 1e-3
        if drop <= 0.05:
            raise BiasError(f"tail {self.name}: {drop:.3f} V left for its resistor")
        return Tail(self.name, self.current_ma, self.nx, self.line, self.count, round(drop / self.current_ma * 1e3, 1),
                    width, fingers)

    def current_at(self, facts, nominal):
        """Current at a corner: line level = Vbe + I (R + R_on), solved by bisection."""
        level = self.line.level_v(facts, nominal)
        resistance = self.r_ohm * 1e-3 * resistor_scale(facts, nominal) + facts.nmos_ron_ohm(self.switch_um) * 1e-3
        low, high = 0.2 * self.current_ma, 3.0 * self.current_ma
        for _ in range(60):
            middle = 0.5 * (low + high)
            if facts.vbe_v(middle / self.nx) + middle * resistance > level:
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)


@dataclass(frozen=True)
class Line:
    """A base line and the law of its level in operation and in power-down.

    Laws: "ratio" is value x VCC, "below" is VCC - value, "vbe_below" is VCC less a Vbe at value mA,
    "tail" is a TailLine's replica level (value: the replica's mA per emitter), "fixed" is the value in volts.
    """
    name: str
    law: str
    value: float
    sleep_law: str = ""
    sleep_value: float = 0.0
    supply: str = "VCC"
    scan: tuple = ()
    users: tuple = field(default_factory=tuple)

    def level_v(self, mode, vcc, facts=None, nominal=None, tail=None):
        law, value = (self.sleep_law, self.sleep_value) if mode == "sleep" and self.sleep_law else (self.law, self.value)
        if law == "ratio":
            return value * vcc
        if law == "below":
            return vcc - value
        if law == "vbe_below":
            if mode == "sleep":
                return vcc - facts.vbe_leak_v(leakage_a(facts))
            return vcc - facts.vbe_v(value)
        if law == "fixed":
            return value
        if law == "tail":
            return tail.level_v(facts, nominal)
        raise BiasError(f"line {self.name}: unknown law {law!r}")

    @property
    def two_levels(self):
        return bool(self.sleep_law) and (self.sleep_law, self.sleep_value) != (self.law, self.value)


def leakage_a(facts):
    """Current in a stack whose switch is open: a 10 um switch's off-current, within the leakage table."""
    return min(max(facts.nmos_ioff_a(10.0), 1e-12), 1e-6)


def divider(levels_v, total_ua=0.8, vcc=3.3):
    """Keep-alive divider of rppd from VCC to GND with taps at the given levels (typical corner).

    Returns the resistors from the top down in Mohm and each tap's source resistance in Mohm.
    """
    if not 0 < total_ua < 1.0:
        raise BiasError(f"divider current {total_ua} uA is not under 1 uA")
    taps = sorted(set(round(level, 4) for level in levels_v), reverse=True)
    if not taps or taps[0] >= vcc or taps[-1] <= 0:
        raise BiasError(f"divider taps {taps} are not between GND and VCC")
    total = vcc / total_ua
    points = [vcc] + taps + [0.0]
    resistors = [(upper - lower) / vcc * total for upper, lower in zip(points, points[1:])]
    source = {}
    for index, tap in enumerate(taps):
        above = sum(resistors[: index + 1])
        below = total - above
        source[tap] = above * below / total
    return resistors, source
