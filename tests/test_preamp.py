import math

import numpy as np
import pytest

from pantas import measure, simulate, sizing, spec
from pantas.equations import hbt, preamp

VT_27C = 0.0258649


def test_thermal_voltage_hand_point():
    # 8.617e-5 V/K x 300.15 K
    assert hbt.thermal_voltage_v(27.0) == pytest.approx(VT_27C, rel=1e-5)


def test_ratio_hand_point():
    # 10.3 / 5.1 = 2.0196, squared 4.0788, squared again 16.637
    assert preamp.branch_ratio(9.3, 4.1) == pytest.approx(16.637, rel=1e-4)


def test_gain_loss_hand_point():
    # 16.637^-0.75 = 0.1214, so 0.8786 of the gain is left: 1.124 dB
    assert preamp.remaining_gain(16.637) == pytest.approx(0.8786, rel=1e-4)
    assert preamp.gain_loss_db(16.637) == pytest.approx(1.124, abs=1e-3)


def test_paper_figures_under_exact_cancellation():
    # 11^-0.75 = 0.1656, so 0.8344 is left: 1.572 dB; 0.9 dB leaves 0.9016, so r^-0.75 = 0.0984 and r = 22.0
    assert preamp.gain_loss_db(11.0) == pytest.approx(1.572, abs=1e-3)
    assert preamp.ratio_for_gain_loss(0.9) == pytest.approx(22.0, abs=0.05)


def test_a1_a3_hand_point():
    # 1.6 mA, 300 ohm: T = 0.48 V / 51.73 mV = 9.279
    # a1 = 30.93 mS / 10.279 = 3.009 mS
    # a3 = -1.6 mA / (24 x 17.304e-6 V^3) / 10.279^4 = -3.853 / 11163 = -3.451e-4 A/V^3
    assert preamp.loop_gain(1.6e-3, 300.0) == pytest.approx(9.279, rel=1e-4)
    assert preamp.a1_a_per_v(1.6e-3, 300.0) == pytest.approx(3.009e-3, rel=1e-3)
    assert preamp.a3_a_per_v3(1.6e-3, 300.0) == pytest.approx(-3.451e-4, rel=1e-3)


def test_device_resistance_adds_to_resistor():
    assert preamp.loop_gain(1e-3, 250.0, device_ohm=28.5) == pytest.approx(preamp.loop_gain(1e-3, 278.5))
    assert preamp.a1_a_per_v(1e-3, 250.0, device_ohm=28.5) < preamp.a1_a_per_v(1e-3, 250.0)


def test_pair_current_solves_its_equation():
    x = np.linspace(-0.4, 0.4, 33)
    current = preamp.pair_current_a(x, 1e-3, 200.0)
    assert np.allclose(2 * VT_27C * np.arctanh(current / 1e-3) + 200.0 * current, x, rtol=1e-5, atol=1e-9)
    assert np.all(np.abs(current) < 1e-3)


def test_pair_hd3_small_amplitude_against_closed_form():
    # HD3 = |a3| A^2 / (4 a1) at 10 mV peak
    tail, resistor, amplitude = 1.6e-3, 300.0, 0.01
    closed = abs(preamp.a3_a_per_v3(tail, resistor)) * amplitude ** 2 / (4 * preamp.a1_a_per_v(tail, resistor))
    numeric = preamp.pair_hd3_dbc(amplitude, preamp.loop_gain(tail, resistor))
    assert numeric == pytest.approx(20 * math.log10(closed), abs=0.01)


def test_spa_at_exact_cancellation_beats_main_pair():
    ratio = preamp.branch_ratio(9.3, 4.1)
    main = preamp.pair_hd3_dbc(0.025, 9.3)
    spa = preamp.spa_hd3_dbc(0.025, 1.6e-3, 9.3, 1.6e-3 / ratio, 4.1)
    assert spa < main - 30


def test_spa_track_gain_is_both_halves():
    ratio = preamp.branch_ratio(9.3, 4.1)
    slope = preamp.spa_current_a(1e-6, 1.6e-3, 9.3, 1.6e-3 / ratio, 4.1) / 1e-6
    one_pair = 1.6e-3 / (2 * VT_27C) / 10.3
    assert slope == pytest.approx(2 * one_pair * preamp.remaining_gain(ratio), rel=1e-6)


def test_hold_residual_hand_point():
    # 1% mismatch: 0.01 / 2.01 of the track output
    assert preamp.hold_residual_db(0.01) == pytest.approx(-46.06, abs=0.01)
    assert preamp.hold_residual_db(-0.01) == pytest.approx(20 * math.log10(0.01 / 1.99))
    assert preamp.hold_residual_db(0.0) == -math.inf


def test_main_loop_gain_steers_half_at_full_scale():
    t = preamp.main_loop_gain(0.25, 0.5)
    resistor = 2 * VT_27C * t / 1.6e-3
    assert preamp.pair_current_a(0.25, 1.6e-3, resistor) == pytest.approx(0.8e-3, rel=1e-5)


def test_design_at_plan_point():
    result = preamp.design(1.6e-3, 147.0, 27.0, t_main=9.3, t_aux=4.1)
    exact, chosen = result["exact"], result["chosen"]
    assert exact["ratio"] == pytest.approx(16.637, rel=1e-4)
    assert exact["gain_loss_db"] == pytest.approx(1.124, abs=1e-3)
    assert exact["aux_tail_a"] == pytest.approx(96.2e-6, rel=1e-3)
    # R = 2 V_T T / I less 28.5 ohm of the Nx = 1 device
    assert exact["main_emitter_ohm"] == pytest.approx(2 * VT_27C * 9.3 / 1.6e-3 - 28.52, rel=1e-5)
    assert exact["gain"] == pytest.approx(147.0 * exact["a1_a_per_v"])
    assert chosen["ratio"] == exact["ratio"]
    assert chosen["hd3_dbc"] < exact["hd3_dbc"] < exact["main_hd3_dbc"]


def test_design_by_rule():
    result = preamp.design()
    chosen = result["chosen"]
    assert chosen["t_main"] == pytest.approx(preamp.main_loop_gain())
    assert result["exact"]["gain_loss_db"] == pytest.approx(preamp.GAIN_LOSS_BUDGET_DB)
    assert 0 < chosen["t_aux"] < chosen["t_main"]
    assert chosen["worst_hd3_dbc"] < result["exact"]["hd3_dbc"]
    assert chosen["hd3_dbc"] < -60
    assert 0.5 < chosen["gain"] < 1.0


def test_paper_comparison_text():
    text = preamp.paper_comparison(16.637, 1.124)
    assert "16.6" in text and "1.12" in text
    assert "1.57 dB" in text and "22.0" in text
    assert "off exact cancellation" not in text
    assert "off exact cancellation" in preamp.paper_comparison(16.637, 1.0)


@pytest.mark.parametrize("call", [
    lambda: preamp.loop_gain(0.0, 300.0),
    lambda: preamp.loop_gain(-1e-3, 300.0),
    lambda: preamp.loop_gain(1e-3, 0.0),
    lambda: preamp.loop_gain(1e-3, -300.0),
    lambda: preamp.loop_gain(1e-3, 300.0, device_ohm=-1.0),
    lambda: preamp.loop_gain(1e-3, 300.0, temp_c=-300.0),
    lambda: preamp.a1_a_per_v(0.0, 300.0),
    lambda: preamp.a3_a_per_v3(1e-3, 0.0),
    lambda: preamp.branch_ratio(4.1, 9.3),
    lambda: preamp.branch_ratio(9.3, -1.0),
    lambda: preamp.remaining_gain(1.0),
    lambda: preamp.gain_loss_db(0.0),
    lambda: preamp.ratio_for_gain_loss(0.0),
    lambda: preamp.exact_aux_loop_gain(9.3, 1.0),
    lambda: preamp.exact_aux_loop_gain(1.0, 1e4),
    lambda: preamp.pair_current_a(0.1, 0.0, 300.0),
    lambda: preamp.pair_current_a(0.1, 1e-3, 0.0),
    lambda: preamp.pair_current_a(float("nan"), 1e-3, 300.0),
    lambda: preamp.spa_current_a(0.1, 1.6e-3, 9.3, 0.0, 4.1),
    lambda: preamp.spa_current_a(0.1, -1.6e-3, 9.3, 1e-4, 4.1),
    lambda: preamp.pair_hd3_dbc(0.0, 9.3),
    lambda: preamp.pair_hd3_dbc(0.25, -1.0),
    lambda: preamp.spa_hd3_dbc(-0.25, 1.6e-3, 9.3, 1e-4, 4.1),
    lambda: preamp.hold_residual_db(-1.0),
    lambda: preamp.hold_residual_db(float("inf")),
    lambda: preamp.main_loop_gain(0.01),
    lambda: preamp.main_loop_gain(0.25, 1.0),
    lambda: preamp.spa_point(1.6e-3, 9.3, 1.6e-3, 9.3),
    lambda: preamp.spa_point(1.6e-3, 9.3, 1e-4, 4.1, load_ohm=0.0),
    lambda: preamp.spa_point(1.6e-3, 0.5, 1e-5, 0.1),
    lambda: preamp.design(0.0),
    lambda: preamp.design(1.6e-3, load_ohm=-147.0),
    lambda: preamp.design(1.6e-3, gain_loss_budget_db=0.0),
    lambda: preamp.paper_comparison(0.0, 0.9),
    lambda: hbt.emitter_resistance_ohm(0),
    lambda: hbt.emitter_resistance_ohm(1.5),
])
def test_nonsense_input_fails(call):
    with pytest.raises(ValueError):
        call()


def test_pair_against_ngspice(tmp_path):
    """DC sweep of one degenerated npn13G2 pair at tt, fitted, against a1 and a3 of the formula."""
    models = simulate.MODELS
    tail_ma, length_um = 1.0, 4.0
    deck = "\n".join([
        "* degenerated npn13G2 pair, DC transfer at tt",
        *spec.load().corner("tt").library_lines(models),
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        "vcm cm 0 1.6",
        "vx x 0 0",
        "ep bp cm x 0 0.5",
        "en bn cm x 0 -0.5",
        "vcp cm cp 0",
        "vcn cm cn 0",
        "xqp cp bp ep 0 npn13G2 Nx=1",
        "xqn cn bn en 0 npn13G2 Nx=1",
        f"xrp ep t 0 rppd w=4u l={length_um}u b=0",
        f"xrn en t 0 rppd w=4u l={length_um}u b=0",
        f"itail t 0 {tail_ma}m",
        "* a copy of the resistor at the quiescent current, to read its value",
        f"ir 0 rr {tail_ma / 2}m",
        f"xrr rr 0 0 rppd w=4u l={length_um}u b=0",
        ".control",
        "op",
        f"let r_emitter = v(rr) / {tail_ma / 2e3}",
        "print r_emitter",
        "dc vx -0.1 0.1 2.5m",
        "let d = i(vcp) - i(vcn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata transfer.txt d",
        ".endc",
        ".end",
        ""])
    found = simulate.run(deck, tmp_path / "run")
    table = measure.read_wrdata(tmp_path / "run" / "transfer.txt", names=("v-sweep", "d"))
    assert len(table["d"]) == 81
    assert found["r_emitter"] == pytest.approx(sizing.rppd_resistance(length_um, 4.0), rel=0.01)

    a1, a3, _ = measure.odd_fit(table["v-sweep"], table["d"], order=5)
    tail = tail_ma * 1e-3
    device = hbt.emitter_resistance_ohm(1)
    a1_hand = preamp.a1_a_per_v(tail, found["r_emitter"], device_ohm=device)
    a3_hand = preamp.a3_a_per_v3(tail, found["r_emitter"], device_ohm=device)

    # The kit's model adds high injection and self-heating, which the formula leaves out.
    # At this point they leave a1 about 1% and a3 about 2% under the formula.
    assert a1 == pytest.approx(a1_hand, rel=0.03)
    assert a3 == pytest.approx(a3_hand, rel=0.08)


def test_harmonic_over_candidates_matches_one_at_a_time():
    amplitudes = np.array([0.05, 0.15, 0.25])
    candidates = np.array([3.5, 4.1, 4.7])
    rows = preamp.spa_harmonic_dbc(amplitudes, 1.6e-3, 8.57, 92.8e-6, candidates, 125.0)
    assert rows.shape == (3, 3)
    for row, t_aux in zip(rows, candidates):
        assert row == pytest.approx(preamp.spa_hd3_dbc(amplitudes, 1.6e-3, 8.57, 92.8e-6, float(t_aux), 125.0), abs=1e-9)


def test_fifth_harmonic_of_one_pair_against_series():
    # An undegenerated pair steers tanh(y) = y - y^3 / 3 + 2 y^5 / 15 - ...; sin^5 holds sin 5x / 16, so at y = 0.1
    # the fifth harmonic over the fundamental is 2 / 15 / 16 x 0.1^4 = 8.33e-7, -121.6 dBc
    vt = 2 * hbt.thermal_voltage_v(27.0)
    hd5 = preamp.spa_harmonic_dbc(0.1 * vt, 1e-3, 0.0, 1e-9, 0.0, 27.0, order=5)
    assert hd5 == pytest.approx(20 * math.log10(2 / 15 / 16 * 0.1 ** 4), abs=0.5)


@pytest.mark.parametrize("arguments, message", [
    (dict(order=4), "not 3 or 5"),
    (dict(t_aux=-1.0), "at least zero"),
    (dict(t_aux=math.nan), "at least zero"),
    (dict(amplitude_v=0.0), "not positive"),
])
def test_harmonic_refuses_nonsense(arguments, message):
    given = dict(amplitude_v=0.25, main_tail_a=1.6e-3, t_main=8.57, aux_tail_a=92.8e-6, t_aux=4.1, temp_c=27.0, order=3)
    given.update(arguments)
    with pytest.raises(ValueError, match=message):
        preamp.spa_harmonic_dbc(**given)
