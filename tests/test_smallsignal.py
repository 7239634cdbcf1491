import math

import pytest

from pantas import devices, hand, simulate, spec
from pantas.equations import smallsignal

# V_T at 300.15 K
VT = 8.617333262e-5 * 300.15


# hybrid-pi

def test_hbt_hand_point():
    # gm = 1 mA / 25.865 mV = 38.662 mS; c_pi + c_mu = 38.662 mS / (2 pi x 200 GHz) = 30.767 fF
    device = smallsignal.Hbt.at(1.0, 27, 200, 500, 2.0, 30, 7)
    assert device.gm_s == pytest.approx(1e-3 / VT, rel=1e-9)
    assert device.gm_s == pytest.approx(38.662e-3, abs=1e-6)
    assert device.c_pi_ff + device.c_mu_ff == pytest.approx(30.767, abs=1e-3)
    assert device.c_mu_ff == 2.0
    assert device.r_pi_ohm == pytest.approx(500 / device.gm_s)


@pytest.mark.parametrize("arguments", [(0, 27, 200, 500), (-1, 27, 200, 500), (1, 27, 0, 500), (1, 27, 200, 0)])
def test_hbt_without_operating_point_fails(arguments):
    with pytest.raises(ValueError, match="no operating point"):
        smallsignal.Hbt.at(*arguments, 2.0, 30, 7)


def test_follower_into_capacitor():
    # fT of 1e6 GHz leaves c_pi near zero, so the pole is the emitter's output resistance on C
    # 1/gm + r_e + r_b/beta = 12.93 + 7 + 0.2 = 20.13 ohm on 200 fF: 1 / (2 pi x 20.13 ohm x 200 fF) = 39.53 GHz
    device = smallsignal.Hbt.at(2.0, 27, 1e6, 100, 0.0, 20, 7)

    def transfer(omega):
        return device.follower_gain(omega, smallsignal.capacitor(omega, 200))

    assert smallsignal.bandwidth_ghz(transfer) == pytest.approx(39.53, rel=0.02)


def test_common_base_into_emitter_capacitor():
    # alpha = 100 / 101 at low frequency; fT of 1e6 GHz leaves the emitter node's pole alone:
    # 1/gm + r_e + r_b / 101 = 12.93 + 7 + 0.2 = 20.13 ohm on 100 fF gives 79.06 GHz
    device = smallsignal.Hbt.at(2.0, 27, 1e6, 100, 0.0, 20, 7)
    assert abs(device.common_base_gain(2 * math.pi * 1e6, 100)) == pytest.approx(100 / 101, rel=1e-4)
    assert smallsignal.bandwidth_ghz(lambda omega: device.common_base_gain(omega, 100)) == pytest.approx(79.06, rel=0.02)


def test_pair_carries_its_c_mu_current():
    # with fT of 1e6 GHz the device itself is flat, so at 50 GHz only C_mu's 2 fF adds -j 0.628 mS
    device = smallsignal.Hbt.at(1.0, 27, 1e6, 1e6, 2.0, 0.0, 0.0)
    omega = 2 * math.pi * 50e9
    without = device.gm_s / (1 + device.gm_s * 500)
    assert device.pair_transconductance(omega, 500).imag == pytest.approx(-omega * 2e-15, rel=0.01)
    assert device.pair_transconductance(omega, 500).real == pytest.approx(without, rel=0.01)


def test_single_pole():
    # 1 / (2 pi x 100 ohm x 100 fF) = 15.9155 GHz
    def transfer(omega):
        return 1 / (1 + 1j * omega * 100 * 100e-15)

    assert smallsignal.bandwidth_ghz(transfer) == pytest.approx(15.9155, rel=1e-3)


def test_flat_transfer_fails():
    with pytest.raises(ValueError, match="within 3 dB"):
        smallsignal.bandwidth_ghz(lambda omega: 1.0)


def test_zero_transfer_fails():
    with pytest.raises(ValueError, match="zero"):
        smallsignal.bandwidth_ghz(lambda omega: 0.0)


# output stage against ngspice

PAIR_MA = 1.125
FOLLOWER_MA = 2.0
LOAD_OHM = 267.0
DEGENERATION_OHM = 358.5
LOAD_FF = 200.0


def output_stage_deck(corner):
    vcc = corner.vcc
    lines = ["* output stage: degenerated pair with split tails, top cascodes, Nx=4 followers into 200 fF",
             *corner.library_lines(simulate.MODELS),
             f".temp {corner.temp_c:g}",
             f"vcc vcc 0 {vcc}",
             f"vcascode cascode 0 {vcc - 0.3:.4f}",
             f"vinp inp 0 dc {vcc - 1.1:.4f} ac 0.5",
             f"vinn inn 0 dc {vcc - 1.1:.4f} ac 0.5 180"]
    for side, base in (("p", "inp"), ("n", "inn")):
        lines += [f"xpair{side} c{side} {base} e{side} 0 npn13G2 Nx=1",
                  f"itail{side} e{side} 0 dc {PAIR_MA}m",
                  f"xcascode{side} l{side} cascode c{side} 0 npn13G2 Nx=1",
                  f"rload{side} vcc l{side} {LOAD_OHM}",
                  f"xfollower{side} vcc l{side} out{side} 0 npn13G2 Nx=4",
                  f"ifollower{side} out{side} 0 dc {FOLLOWER_MA}m",
                  f"cload{side} out{side} 0 {LOAD_FF:g}f"]
    lines += [f"rdegeneration ep en {DEGENERATION_OHM}",
              ".control",
              "op",
              "let load_dc = v(lp)",
              "let pair_vce = v(cp) - v(ep)",
              "let out_dc = v(outp)",
              "print load_dc pair_vce out_dc",
              "ac dec 100 1e8 2e11",
              "let gain = mag(v(outp) - v(outn))",
              "let gain_low = gain[0]",
              "let edge = gain_low / sqrt(2)",
              "print gain_low",
              "meas ac bw when gain=$&edge fall=1",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def output_stage_model(facts):
    # half circuit as track_path writes it, without wiring and without the follower's tail cascode
    pair = hand.device(facts, PAIR_MA, 1)
    out = hand.device(facts, FOLLOWER_MA, 4)
    c_out = hand.collector_ff(facts, 1)
    cap, par = smallsignal.capacitor, smallsignal.parallel

    def transfer(omega):
        z_follower_in = par(out.follower_input(omega, cap(omega, LOAD_FF)), cap(omega, out.c_mu_ff))
        z_out = par(LOAD_OHM, cap(omega, c_out), z_follower_in)
        return (pair.pair_transconductance(omega, DEGENERATION_OHM / 2) * z_out
                * out.follower_gain(omega, cap(omega, LOAD_FF)))
    return transfer


@pytest.fixture(scope="module")
def output_stage(tmp_path_factory):
    corner = spec.load().corner("tt")
    found = simulate.run(output_stage_deck(corner), tmp_path_factory.mktemp("output_stage"))
    return found, output_stage_model(devices.load().at("tt"))


def test_output_stage_operating_point(output_stage):
    found, _ = output_stage
    assert found["load_dc"] == pytest.approx(3.0, abs=0.01)
    assert found["pair_vce"] > 0.5
    assert found["out_dc"] == pytest.approx(2.15, abs=0.05)


def test_output_stage_bandwidth(output_stage):
    # at tt the model gave 29.5 GHz and ngspice 28.7 GHz
    found, transfer = output_stage
    assert smallsignal.bandwidth_ghz(transfer) == pytest.approx(found["bw"] * 1e-9, rel=0.10)


@pytest.mark.xfail(strict=True, reason="Hbt.at takes gm = I/VT, but the kit's npn13G2 Nx=1 at 1.125 mA has "
                                       "about 31.6 mS against 43.5 mS, so the model's gain is 4% high (1.156 against 1.112)")
def test_output_stage_gain(output_stage):
    found, transfer = output_stage
    assert abs(transfer(2 * math.pi * 1e8)) == pytest.approx(found["gain_low"], rel=0.02)
