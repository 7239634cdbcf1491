import math

import pytest

from pantas.equations import follower


# hand points

def test_base_drop():
    # 1.2 mA x (2 x 147 + 250) ohm = 1.2 mA x 544 ohm = 0.6528 V
    assert follower.base_drop_v(1.2, 147, 250) == pytest.approx(0.6528, rel=1e-9)


def test_least_hold_resistor_inverts_the_drop():
    # 0.6528 V / 1.2 mA = 544 ohm, less 2 x 147 ohm of load
    assert follower.least_hold_ohm(0.6528, 1.2, 147) == pytest.approx(250, rel=1e-9)
    assert follower.least_hold_ohm(follower.base_drop_v(0.9, 180, 75), 0.9, 180) == pytest.approx(75, rel=1e-9)


def test_least_hold_resistor_is_zero_when_the_load_suffices():
    # 0.2 V / 1.2 mA = 167 ohm, under the 294 ohm the loads already give
    assert follower.least_hold_ohm(0.2, 1.2, 147) == 0.0


def test_required_drop():
    # 0.85 V track Vbe + 0.125 V peak - 0.60 V droop Vbe
    assert follower.required_drop_v(0.85, 0.125, 0.60) == pytest.approx(0.375, rel=1e-9)
    with pytest.raises(ValueError, match="droop Vbe"):
        follower.required_drop_v(0.45, 0.125, 0.60)


def test_hold_vbe_is_signed():
    assert follower.hold_vbe_v(2.6, 2.9) == pytest.approx(-0.3)


def test_droop():
    # uA x ps / fF is mV: 2.4 uA x 62.5 ps / 100 fF = 1.5 mV
    assert follower.droop_mv(2.4, 62.5, 100) == pytest.approx(1.5, rel=1e-12)


def test_charging_current():
    # 2 pi x 1.0625 GHz x 100 fF x 0.125 V = 83.449 uA
    assert follower.charging_current_ua(100, 0.125, 1.0625) == pytest.approx(83.449, abs=1e-3)


def test_vbe_swing():
    # V_T at 300.15 K = 25.865 mV, r = 83.449 uA / 1.2 mA = 0.06954
    # 25.865 mV x ln(1.06954 / 0.93046) = 25.865 mV x 0.13931 = 3.603 mV
    assert follower.vbe_swing_mv(83.449, 1.2, 27) == pytest.approx(3.603, abs=1e-3)
    assert follower.vbe_swing_mv(0.0, 1.2, 27) == 0.0


# refused inputs

@pytest.mark.parametrize("arguments", [(0, 147, 250), (-1.2, 147, 250), (1.2, 0, 250), (1.2, 147, -250),
                                       (1.2, math.nan, 250), (1.2, 147, math.inf), (1.2, "147", 250)])
def test_base_drop_refuses(arguments):
    with pytest.raises(ValueError, match="not a positive number"):
        follower.base_drop_v(*arguments)


@pytest.mark.parametrize("arguments", [(0, 1.2, 147), (-0.6, 1.2, 147), (0.6, 0, 147), (0.6, 1.2, -147)])
def test_least_hold_resistor_refuses(arguments):
    with pytest.raises(ValueError, match="not a positive number"):
        follower.least_hold_ohm(*arguments)


@pytest.mark.parametrize("arguments", [(2.4, 0, 100), (2.4, -62.5, 100), (2.4, 62.5, 0), (2.4, 62.5, -100)])
def test_droop_refuses(arguments):
    with pytest.raises(ValueError, match="not a positive number"):
        follower.droop_mv(*arguments)


@pytest.mark.parametrize("current_ua", [
    pytest.param(0.0, marks=pytest.mark.xfail(strict=True, reason="droop_mv takes no current as no droop and returns 0")),
    -2.4])
def test_droop_refuses_a_current_that_is_not_positive(current_ua):
    with pytest.raises(ValueError):
        follower.droop_mv(current_ua, 62.5, 100)


@pytest.mark.parametrize("arguments", [(0, 0.125, 1.0625), (100, -0.125, 1.0625), (100, 0.125, 0), (-100, 0.125, 1.0625)])
def test_charging_current_refuses(arguments):
    with pytest.raises(ValueError, match="not a positive number"):
        follower.charging_current_ua(*arguments)


@pytest.mark.parametrize("arguments", [(83.4, 0, 27), (83.4, -1.2, 27)])
def test_vbe_swing_refuses_a_tail_that_is_not_positive(arguments):
    with pytest.raises(ValueError, match="not a positive number"):
        follower.vbe_swing_mv(*arguments)


@pytest.mark.parametrize("charging_ua", [1200.0, 1500.0])
def test_vbe_swing_refuses_a_charging_current_not_below_the_tail(charging_ua):
    with pytest.raises(ValueError, match="not below the tail"):
        follower.vbe_swing_mv(charging_ua, 1.2, 27)


def test_vbe_swing_refuses_a_negative_charging_current():
    with pytest.raises(ValueError):
        follower.vbe_swing_mv(-83.4, 1.2, 27)
