import math

import pytest

from pantas import spec
from pantas.equations import clocking

WINDOW_27C = 2 * 25.85e-3 * math.log(99)


def test_window_hand_point():
    assert clocking.steering_window_v(27.0) == pytest.approx(WINDOW_27C, rel=1e-3)
    assert clocking.steering_window_v(125.0) > clocking.steering_window_v(27.0) > clocking.steering_window_v(-40.0)


def test_edge_time_hand_point():
    # 0.8 V in 10 ps over 10-90% is 64 mV/ps, so 237.7 mV takes 3.71 ps
    assert clocking.edge_window_time_s(0.8, 10e-12) == pytest.approx(3.714e-12, rel=1e-3)


def test_sine_time_hand_point():
    # 0.4 V peak at 8 GHz: 2 asin(0.2377 / 0.8) / (2 pi 8 GHz) = 0.6035 / 50.27e9 = 12.0 ps
    assert clocking.sine_window_time_s(0.4, 8e9) == pytest.approx(12.004e-12, rel=1e-3)


def test_hold_phase():
    assert clocking.hold_phase_s(8e9, 0.5) == pytest.approx(62.5e-12)


def test_plan_bounds():
    switch = clocking.edge_window_time_s(0.8, 10e-12)
    plan = clocking.clock_plan(switch, switch)
    assert plan["least_s"] == pytest.approx(switch)
    assert plan["greatest_s"] == pytest.approx(62.5e-12 - switch)
    assert plan["least_s"] < plan["chosen_s"] < plan["greatest_s"]
    assert plan["chosen_s"] == pytest.approx(2 * switch)
    assert plan["chosen_s"] >= spec.load().limit("clock_order") * 1e-12


def test_chosen_lead_capped_at_midpoint():
    assert clocking.chosen_lead_s(20e-12, 30e-12) == pytest.approx(25e-12)


def test_delay_rc_hand_point():
    # 7.43 ps at 8 GHz is 0.3734 rad: tan 0.3917 / 50.27e9 = 7.79 ps
    assert clocking.delay_rc_s(7.43e-12, 8e9) == pytest.approx(7.793e-12, rel=1e-3)
    assert clocking.delay_rc_s(0.1e-12, 8e9) == pytest.approx(0.1e-12, rel=1e-3)


def test_switching_slower_than_hold_fails():
    with pytest.raises(ValueError, match="does not fit"):
        clocking.clock_plan(70e-12, 70e-12)
    with pytest.raises(ValueError, match="not below"):
        clocking.clock_plan(40e-12, 40e-12)


@pytest.mark.parametrize("call", [
    lambda: clocking.steering_window_v(-274.0),
    lambda: clocking.edge_window_time_s(0.0, 10e-12),
    lambda: clocking.edge_window_time_s(0.8, -1e-12),
    lambda: clocking.edge_window_time_s(0.25, 10e-12),
    lambda: clocking.sine_window_time_s(0.1, 8e9),
    lambda: clocking.sine_window_time_s(0.4, 0.0),
    lambda: clocking.hold_phase_s(0.0),
    lambda: clocking.hold_phase_s(8e9, 1.0),
    lambda: clocking.least_lead_s(0.0, 5e-12),
    lambda: clocking.greatest_lead_s(-62.5e-12, 5e-12, 5e-12),
    lambda: clocking.chosen_lead_s(0.0, 50e-12),
    lambda: clocking.delay_rc_s(40e-12, 8e9),
    lambda: clocking.delay_rc_s(-1e-12, 8e9),
])
def test_nonsense_input_fails(call):
    with pytest.raises(ValueError):
        call()
