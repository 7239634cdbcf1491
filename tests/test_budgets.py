import math

import pytest

from pantas import simulate, spec
from pantas.equations import budgets

# npn13G2 at Nx = 8 from the kit's VBIC card at the typical corner: re = 7.13 x 4/Nx, and
# rbx + rbi = (6.93 + 22.0) x (4/Nx)^0.95 with rbi at zero bias
EMITTER_OHM = 7.13 * 4 / 8
BASE_OHM = (6.93 + 22.0) * (4 / 8) ** 0.95

# output stage of the architecture's example: loads 0.3 V / 0.75 mA, 0.75 mA per tail.
# R_D and r_e are picked for the 90% share: 540 / (540 + 2 x 30)
R_OUT_OHM = 0.3 / 0.75e-3
TAIL_MA = 0.75
R_D_OHM = 540
PAIR_EMITTER_OHM = 30


# poles

def test_pole_hand_point():
    # 1 / (2 pi x 100 ohm x 100 fF) = 1e6 / 62832 GHz
    assert budgets.pole_ghz(100, 100) == pytest.approx(15.9155, rel=1e-5)


def test_follower_output_hand_point():
    # V_T at 300.15 K = 25.865 mV, so 1/gm at 2 mA = 12.93 ohm
    # low frequency: 12.93 + 3.565 + 100/101 = 17.49 ohm
    # at 40 GHz with fT 200 GHz: |beta| = 5 < 100, so 12.93 + 3.565 + 100/6 = 33.16 ohm
    assert budgets.follower_output_ohm(2, 27, EMITTER_OHM, 100, 100) == pytest.approx(17.488, abs=1e-3)
    assert budgets.follower_output_ohm(2, 27, EMITTER_OHM, 100, 100, 200, 40) == pytest.approx(33.164, abs=1e-3)


def test_follower_takes_the_smaller_gain():
    # beta 3 against fT/f = 5, then beta 10 against fT/f = 5: the source term is 60/4, then 60/6
    base = budgets.follower_output_ohm(2, 27, 0, 0, 3)
    assert budgets.follower_output_ohm(2, 27, 0, 60, 3, 200, 40) - base == pytest.approx(15)
    assert budgets.follower_output_ohm(2, 27, 0, 60, 10, 200, 40) - base == pytest.approx(10)
    assert budgets.follower_output_ohm(2, 27, 0, 60, 10, 400, 40) - base == pytest.approx(60 / 11)


def test_follower_input_hand_point():
    # 7 fF + 200 fF x 40 / 200
    assert budgets.follower_input_ff(7, 200, 200, 40) == pytest.approx(47)


def test_cascade_of_the_five_budget_poles():
    poles = [50, 30, 40, 40, 35]
    assert budgets.cascade_bandwidth_ghz(poles) == pytest.approx(14.5, abs=0.3)

    # the shortcut: 1 / sqrt(1/50^2 + 1/30^2 + 2/40^2 + 1/35^2) = 16.72 GHz, about 2.3 GHz high
    assert budgets.root_sum_square_bandwidth_ghz(poles) == pytest.approx(16.719, abs=1e-3)


def test_cascade_closed_forms():
    assert budgets.cascade_bandwidth_ghz([30]) == pytest.approx(30, rel=1e-9)
    assert budgets.cascade_bandwidth_ghz([40, 40]) == pytest.approx(40 * math.sqrt(math.sqrt(2) - 1), rel=1e-9)


def test_cascade_either_order():
    forward = budgets.cascade_bandwidth_ghz([30, 50])
    assert forward == pytest.approx(budgets.cascade_bandwidth_ghz([50, 30]), rel=1e-12)
    assert forward < 30


# noise

def test_ktc_of_the_hold_capacitor():
    # sqrt(1.380649e-23 x 300.15 / 100e-15) = 0.2036 mV per side, x sqrt(2) = 0.288 mV
    assert budgets.ktc_noise_mv(100, 27, differential=False) == pytest.approx(0.2036, abs=1e-4)
    assert budgets.ktc_noise_mv(100, 27) == pytest.approx(0.29, abs=0.005)


def test_resistor_and_shot_noise_hand_points():
    # sqrt(4 x 4.1441e-21 x 1000) = 4.071 nV; sqrt(2 x 1.6022e-19 x 1e-3) = 17.90 pA
    assert budgets.resistor_noise_nv(1000, 27) == pytest.approx(4.0714, abs=1e-4)
    assert budgets.shot_noise_pa(1) == pytest.approx(17.901, abs=1e-3)


def test_noise_bandwidth_closed_forms():
    assert budgets.noise_bandwidth_ghz([30]) == pytest.approx(math.pi / 2 * 30, rel=1e-8)
    assert budgets.noise_bandwidth_ghz([40, 40]) == pytest.approx(math.pi / 4 * 40, rel=1e-8)

    # two unequal poles: pi/2 x p1 p2 / (p1 + p2)
    assert budgets.noise_bandwidth_ghz([40, 35]) == pytest.approx(math.pi / 2 * 1400 / 75, rel=1e-8)
    assert budgets.noise_bandwidth_ghz([35, 40]) == pytest.approx(budgets.noise_bandwidth_ghz([40, 35]), rel=1e-12)


def test_spa_noise_before_its_gain():
    # 4.2 nV x sqrt(18.8e9) = 0.576 mV. The architecture's 0.44 mV at the hold node then implies an
    # SPA gain of 0.44 / 0.576 = 0.764 (-2.3 dB). The 18.8 GHz is the noise bandwidth of the first
    # four budget poles (50, 30, 40, 40 GHz: 18.88 GHz), or 1.3 times the five-pole 14.47 GHz.
    spa_mv = budgets.integrated_noise_mv(4.2, 18.8)
    assert spa_mv == pytest.approx(0.58, abs=0.005)
    assert 0.44 / spa_mv == pytest.approx(0.764, abs=0.001)
    assert budgets.noise_bandwidth_ghz([50, 30, 40, 40]) == pytest.approx(18.8, abs=0.1)


def test_total_and_snr_hand_points():
    # 0.5 Vpp sine = 176.78 mV rms; against 1 mV, 20 log10(176.78) = 44.95 dB
    assert budgets.total_noise_mv(0.3, 0.4) == pytest.approx(0.5)
    assert budgets.snr_db(0.5, 1.0) == pytest.approx(44.949, abs=1e-3)


def test_snr_stretch_row_missed_by_3_to_6_db():
    # the plan's 0.54 mV with the split tails' 0.60 mV: 0.807 mV, 46.8 dB, 3.2 dB short
    split_tails_mv = budgets.split_tail_output_noise_mv(
        6.9, R_OUT_OHM, R_D_OHM, PAIR_EMITTER_OHM, budgets.noise_bandwidth_ghz([40, 35]))
    plan_db = budgets.snr_db(0.5, budgets.total_noise_mv(0.54, split_tails_mv))
    assert plan_db == pytest.approx(46.8, abs=0.1)
    assert 3 <= 50 - plan_db <= 6

    # with the hold node's kT/C taken to the output through 1/0.764 and the SPA's 0.576 mV at
    # unity gain overall: sqrt(0.576^2 + 0.377^2 + 0.60^2) = 0.914 mV, 45.7 dB, 4.3 dB short
    spa_gain = 0.44 / budgets.integrated_noise_mv(4.2, 18.8)
    output_mv = budgets.total_noise_mv(budgets.integrated_noise_mv(4.2, 18.8),
                                       budgets.ktc_noise_mv(100, 27) / spa_gain, split_tails_mv)
    assert output_mv == pytest.approx(0.914, abs=0.005)
    assert 3 <= 50 - budgets.snr_db(0.5, output_mv) <= 6


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="0.54 mV against a 0.5 Vpp sine gives 50.3 dB; 48 dB would need 0.70 mV")
def test_snr_of_design_review_r10():
    # the design review of the architecture (R10): 0.54 mV in total, SNR about 48 dB at tt
    assert budgets.snr_db(0.5, 0.54) == pytest.approx(48, abs=0.5)


# output stage with split tails

def test_split_tail_noise_hand_point():
    # share 540 / 600 = 0.9; sqrt(2) x 6.9 pA x 0.9 x 400 ohm = 3.513 nV/rtHz
    # over pi/2 x 40 x 35 / 75 = 29.32 GHz: 3.513 nV x 171237 = 0.6015 mV, the architecture's 0.6 mV
    assert budgets.split_tail_fraction(R_D_OHM, PAIR_EMITTER_OHM) == pytest.approx(0.9)
    bandwidth_ghz = budgets.noise_bandwidth_ghz([40, 35])
    found = budgets.split_tail_output_noise_mv(6.9, R_OUT_OHM, R_D_OHM, PAIR_EMITTER_OHM, bandwidth_ghz)
    assert found == pytest.approx(0.6015, abs=1e-3)


def test_split_tail_offset_of_the_architecture():
    # 0.7% of 0.75 mA = 5.25 uA, x 0.9 x 400 ohm = 1.89 mV (2.1 mV if all of it reached the loads)
    found = budgets.split_tail_offset_mv(0.007, TAIL_MA, R_OUT_OHM, R_D_OHM, PAIR_EMITTER_OHM)
    assert R_OUT_OHM == pytest.approx(400)
    assert found == pytest.approx(1.89, abs=1e-6)


def test_degenerated_tail_hand_point():
    # 1 mA, 100 ohm, 27 C: gm = 38.66 mS, gm R = 3.866
    # (2qI + 4kT R gm^2) / (1 + gm R)^2 = (3.204e-22 + 2.478e-21) / 23.68 = 1.1817e-22, 10.87 pA
    assert budgets.degenerated_tail_noise_pa(1, 100, 27) == pytest.approx(10.870, abs=1e-3)

    # the device's own r_e adds to the resistor
    assert budgets.degenerated_tail_noise_pa(1, 90, 27, emitter_ohm=10) == pytest.approx(10.870, abs=1e-3)


def test_degenerated_tail_limits():
    resistor_pa = budgets.resistor_noise_nv(1e5, 27) / 1e5 * 1e3
    assert budgets.degenerated_tail_noise_pa(1, 1e5, 27) == pytest.approx(resistor_pa, rel=1e-3)
    assert budgets.degenerated_tail_noise_pa(1, 1e-3, 27) == pytest.approx(budgets.shot_noise_pa(1), rel=1e-6)


def test_tail_noise_of_the_architecture_at_27_c():
    # 0.75 mA over 0.22 V (293.3 ohm): gm R = 0.22 / 25.865 mV = 8.51, which gives 6.92 pA at 27 C
    assert budgets.degenerated_tail_noise_pa(TAIL_MA, 0.22 / 0.75e-3, 27) == pytest.approx(6.9, abs=0.05)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="0.75 mA over 0.22 V gives 6.21 pA/rtHz at -40 C; 6.9 needs 0.93 mA there")
def test_tail_noise_of_the_architecture_at_ss_cold():
    # gm R = 0.22 / 20.09 mV = 10.95 at -40 C
    assert budgets.degenerated_tail_noise_pa(TAIL_MA, 0.22 / 0.75e-3, -40) >= 6.9 - 0.05


# follower against the kit's models

def follower_deck(corner):
    lines = "\n".join(spec.load().corner(corner).library_lines(simulate.MODELS))
    return f"""* npn13G2 follower Nx=8 at 2 mA into 200 fF, and h21 of a copy at the same bias
{lines}
.temp {spec.load().corner(corner).temp_c}

vcc vcc 0 3.3
vin in 0 dc 2.2 ac 1
xf vcc in out 0 npn13G2 Nx=8
itail out 0 2m
cload out 0 200f

* the copy's emitter is held at AC ground by a large capacitor
vcc2 c2 0 3.3
vbase b2 0 dc 2.2 ac 1
vprobe b2 b2i 0
xq c2 b2i e2 0 npn13G2 Nx=8
itail2 e2 0 2m
cbig e2 0 1

.control
ac dec 100 1e6 1e12
let gain = db(v(out)/v(in))
meas ac gain_ref find gain at=1e8
let target = gain_ref - 3
meas ac f3db when gain=target fall=1
let cin_ff = -imag(i(vin))/(2*pi*frequency)*1e15
meas ac cin_40g find cin_ff at=40e9
let h21 = abs(i(vcc2)/i(vprobe))
meas ac beta_ac find h21 at=1e6
meas ac h21_10g find h21 at=10e9
.endc
.end
"""


@pytest.fixture(scope="module")
def follower_tt(tmp_path_factory):
    return simulate.run(follower_deck("tt"), tmp_path_factory.mktemp("follower_tt"))


def test_follower_pole_against_ac(follower_tt):
    # fT from |h21| x f at 10 GHz, beta from |h21| at 1 MHz. The DC beta is no use here, because
    # weak avalanche at Vcb = 1.1 V reverses the base current in the operating point.
    # The stiff base makes C_be a feedforward path, not a load, so only the 200 fF is counted.
    # Run at tt, 27 C: fT 183 GHz, beta 905, -3 dB at 42.8 GHz; hand 12.93 + 3.57 + 2.8 ohm, 41.3 GHz.
    # Without the base resistance term the hand pole would be 48.2 GHz.
    ft_ghz = follower_tt["h21_10g"] * 10
    frequency_ghz = ft_ghz
    for _ in range(20):
        output_ohm = budgets.follower_output_ohm(2, 27, EMITTER_OHM, BASE_OHM, follower_tt["beta_ac"],
                                                 ft_ghz, frequency_ghz)
        frequency_ghz = budgets.pole_ghz(output_ohm, 200)
    assert 100 < ft_ghz < 400
    assert frequency_ghz == pytest.approx(follower_tt["f3db"] / 1e9, rel=0.1)


def test_follower_input_against_ac(follower_tt):
    # C_bc from the card at Vcb = 1.1 V: 4.72 + 3.06 x (1 + 1.1/0.558)^-0.12 = 7.4 fF.
    # The formula counts the size of the reflected load, most of which the run shows as a negative
    # conductance, so it reads high: 51 fF against 31 fF at 40 GHz in the run at tt.
    c_bc_ff = 2.36 * 2 + 1.53 * 2 * (1 + 1.1 / 0.558) ** -0.12
    hand_ff = budgets.follower_input_ff(c_bc_ff, 200, follower_tt["h21_10g"] * 10, 40)
    assert follower_tt["cin_40g"] < hand_ff < 2 * follower_tt["cin_40g"]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="Nx=8 at 2 mA into 200 fF reaches 32.5 GHz at ss_hot from an ideal source")
def test_output_follower_share_at_ss_hot(tmp_path):
    # the architecture's budget: the output follower into 200 fF above 35 GHz at ss_hot, about Nx=8 at 2 mA
    found = simulate.run(follower_deck("ss_hot"), tmp_path)
    assert found["f3db"] > 35e9


# refused inputs

CASES = [
    (budgets.pole_ghz, dict(resistance_ohm=100, capacitance_ff=100), ()),
    (budgets.follower_output_ohm, dict(current_ma=2, temp_c=27, emitter_ohm=3.565, source_ohm=100, beta=100,
                                       ft_ghz=200, frequency_ghz=40), ("emitter_ohm", "source_ohm")),
    (budgets.follower_input_ff, dict(c_bc_ff=7, load_ff=200, ft_ghz=200, frequency_ghz=40), ("c_bc_ff",)),
    (budgets.ktc_noise_mv, dict(c_ff=100, temp_c=27), ()),
    (budgets.resistor_noise_nv, dict(resistance_ohm=1000, temp_c=27), ()),
    (budgets.shot_noise_pa, dict(current_ma=1), ()),
    (budgets.integrated_noise_mv, dict(density_nv=4.2, bandwidth_ghz=18.8), ()),
    (budgets.snr_db, dict(full_scale_vpp_differential=0.5, noise_mv_rms=1), ()),
    (budgets.split_tail_fraction, dict(r_d_ohm=540, emitter_ohm=30), ()),
    (budgets.split_tail_output_noise_mv, dict(tail_noise_pa=6.9, r_out_ohm=400, r_d_ohm=540, emitter_ohm=30,
                                              bandwidth_ghz=29.3), ()),
    (budgets.split_tail_offset_mv, dict(mismatch_fraction=0.007, tail_ma=0.75, r_out_ohm=400, r_d_ohm=540,
                                        emitter_ohm=30), ()),
    (budgets.degenerated_tail_noise_pa, dict(current_ma=0.75, r_emitter_ohm=293, temp_c=-40, emitter_ohm=3.6),
     ("emitter_ohm",)),
]


def bad_arguments():
    cases = []
    for function, good, may_be_zero in CASES:
        for name in good:
            if name == "temp_c":
                values = (-273.15, -300, math.nan, math.inf)
            elif name in may_be_zero:
                values = (-1, math.nan, math.inf)
            else:
                values = (0, -1, math.nan, math.inf)
            for value in values:
                name_value = f"{function.__name__}-{name}={value}"
                cases.append(pytest.param(function, dict(good, **{name: value}), id=name_value))
    return cases


@pytest.mark.parametrize("function, good, may_be_zero", CASES, ids=[case[0].__name__ for case in CASES])
def test_good_arguments_accepted(function, good, may_be_zero):
    assert math.isfinite(function(**good))
    for name in may_be_zero:
        assert math.isfinite(function(**dict(good, **{name: 0})))


@pytest.mark.parametrize("function, arguments", bad_arguments())
def test_bad_argument_refused(function, arguments):
    with pytest.raises(ValueError):
        function(**arguments)


@pytest.mark.parametrize("poles", [[], [30, 0], [30, -1], [30, math.nan], [30, math.inf]])
@pytest.mark.parametrize("function", [budgets.cascade_bandwidth_ghz, budgets.root_sum_square_bandwidth_ghz,
                                      budgets.noise_bandwidth_ghz])
def test_bad_poles_refused(function, poles):
    with pytest.raises(ValueError):
        function(poles)


@pytest.mark.parametrize("parts", [(), (0.3, 0), (0.3, -0.1), (0.3, math.nan), (0.3, math.inf)])
def test_bad_noise_parts_refused(parts):
    with pytest.raises(ValueError):
        budgets.total_noise_mv(*parts)


def test_inconsistent_arguments_refused():
    with pytest.raises(ValueError, match="go together"):
        budgets.follower_output_ohm(2, 27, 3.565, 100, 100, ft_ghz=200)
    with pytest.raises(ValueError, match="not below fT"):
        budgets.follower_input_ff(7, 200, 200, 200)
    with pytest.raises(ValueError, match="not below one"):
        budgets.split_tail_offset_mv(1.0, 0.75, 400, 540, 30)
