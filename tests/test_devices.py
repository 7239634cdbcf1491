import math
import os
import shutil
import statistics
import tomllib

import pytest

from pantas import __main__, devices, simulate, spec
from pantas.equations import feedforward

FACTS = devices.load()
TEXT = devices.FACTS.read_text()
SPEC = spec.load()

# npn13G2 card (sg13g2_hbt_mod.lib) and its HBT corners (cornerHBT.lib)
RE_CARD = 7.13 * 4          # ohm at Nx = 1
XRE = -0.42
EA = 1.056                  # V
XIS = 2.3
CBEO_FF = 0.8               # fF at Nx = 4
CBCO_FF = 2.36              # fF at Nx = 4
VBIC_RE = {"typ": 1.0, "bcs": 0.73, "wcs": 1.27}
VBIC_CJE = {"typ": 1.0, "bcs": 0.83, "wcs": 1.17}
CAP_AREA = {"typ": 1.5, "bcs": 0.9 * 1.5, "wcs": 1.1 * 1.5}
K_OVER_Q = 8.617333e-5


def kelvin(celsius):
    return celsius + 273.15


def write(tmp_path, text):
    path = tmp_path / "devices.toml"
    path.write_text(text)
    return path


def values(tree, prefix=""):
    if isinstance(tree, dict):
        for key, value in tree.items():
            yield from values(value, f"{prefix}.{key}")
    elif isinstance(tree, list):
        for index, value in enumerate(tree):
            yield from values(value, f"{prefix}[{index}]")
    else:
        yield prefix, tree


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    """The committed file with the tt corner measured afresh."""
    folder = tmp_path_factory.mktemp("devices")
    out = folder / "devices.toml"
    shutil.copy(devices.FACTS, out)
    assert __main__.main(["devices", "--corners", "tt", "--out", str(out), "--build", str(folder / "build")]) == 0
    return out


# facts file

def test_first_line_names_generator():
    assert TEXT.splitlines()[0] == devices.HEADER


def test_every_corner_of_the_spec():
    assert FACTS.corners == [corner.name for corner in SPEC.corners]
    for corner in SPEC.corners:
        facts = FACTS.at(corner.name)
        assert (facts.temp_c, facts.vcc) == (corner.temp_c, corner.vcc)


def test_sample_matches_committed(sample):
    # tt within a unit of its last digit, the corners not asked for untouched
    committed = dict(values(tomllib.loads(TEXT)))
    fresh = dict(values(tomllib.loads(sample.read_text())))
    assert list(fresh) == list(committed)
    for key, value in committed.items():
        tolerance = {"rel": 1e-3, "abs": 2e-4} if key.startswith(".corner.tt.") else {"rel": 0, "abs": 0}
        if math.isnan(value):
            assert math.isnan(fresh[key]), key
        else:
            assert fresh[key] == pytest.approx(value, **tolerance), key


def test_jobs_at_most_two():
    assert devices.jobs_default() == min(2, os.cpu_count())


def test_unknown_corner_refused(tmp_path, capsys):
    out = tmp_path / "devices.toml"
    assert __main__.main(["devices", "--corners", "nokit", "--out", str(out)]) == 2
    assert "no corner named nokit" in capsys.readouterr().err
    assert not out.exists()


# loader errors

def test_missing_file_fails(tmp_path):
    with pytest.raises(devices.DeviceError, match="No such file"):
        devices.load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(devices.DeviceError, match="devices.toml"):
        devices.load(write(tmp_path, TEXT.replace("[corner.tt]", "[corner.tt", 1)))


def test_missing_corner_fails():
    with pytest.raises(devices.DeviceError, match="no corner nokit"):
        FACTS.at("nokit")


def test_missing_key_fails(tmp_path):
    text = "\n".join(line for line in TEXT.splitlines() if not line.startswith("re_ohm"))
    with pytest.raises(devices.DeviceError, match="corner tt: npn13g2.re_ohm is missing"):
        devices.load(write(tmp_path, text))


@pytest.mark.parametrize("key", ["end_ff_um2", "smm_w"])
def test_missing_rppd_fact_fails(tmp_path, key):
    text = "\n".join(line for line in TEXT.splitlines() if not line.startswith(f"{key} ="))
    with pytest.raises(devices.DeviceError, match=f"corner tt: rppd.{key} is missing"):
        devices.load(write(tmp_path, text))


def test_table_edges():
    tt = FACTS.at("tt")
    tt.vbe_v(0.001)
    tt.vbe_v(4.0)
    tt.cbe_ff(0.6)
    tt.cbc_ff(0.0)
    tt.vbe_leak_v(1e-12, temp_c=-40)
    with pytest.raises(devices.DeviceError, match="outside the table"):
        tt.vbe_v(4.001)
    with pytest.raises(devices.DeviceError, match="outside the table"):
        tt.ft_ghz(0.000999)
    with pytest.raises(devices.DeviceError, match="outside the table"):
        tt.cbe_ff(0.601)
    with pytest.raises(devices.DeviceError, match="outside the table"):
        tt.cbc_ff(0.001)
    with pytest.raises(devices.DeviceError, match="outside the table"):
        tt.vbe_leak_v(1.001e-6)


def test_bad_queries_fail():
    tt = FACTS.at("tt")
    with pytest.raises(devices.DeviceError, match="no table at 60 C"):
        tt.beta(1.0, temp_c=60)
    with pytest.raises(devices.DeviceError, match="Nx = 1.5"):
        tt.vbe_v(1.0, nx=1.5)
    with pytest.raises(devices.DeviceError, match="Nx = 0"):
        tt.re_ohm(nx=0)
    with pytest.raises(devices.DeviceError, match="not a positive number"):
        tt.rppd_ohm(-1.0, 4.0)


def test_leakage_below_the_model_floor_fails():
    tt = FACTS.at("tt")
    assert tt.vbe_leak_v(1e-10, temp_c=125) > 0
    with pytest.raises(devices.DeviceError, match="does not reach 1e-12 A"):
        tt.vbe_leak_v(1e-12, temp_c=125)
    with pytest.raises(devices.DeviceError, match="does not reach"):
        tt.vbe_leak_v(5e-11, temp_c=125)


def test_leakage_current_inverts_the_leakage_vbe():
    tt = FACTS.at("tt")
    for current in (3e-12, 4.2e-9, 7e-7):
        assert tt.leak_current_a(tt.vbe_leak_v(current)) == pytest.approx(current, rel=1e-9)
    assert tt.leak_current_a(0.4825, nx=2) == pytest.approx(2e-9, rel=1e-3)
    # a decade per 61 mV at 27 C, so 0.1 V more is 43 times the current, not twice or half
    assert tt.leak_current_a(0.5825) / tt.leak_current_a(0.4825) == pytest.approx(43, rel=0.1)


def test_leakage_current_outside_the_reached_table_fails():
    tt = FACTS.at("tt")
    low, high = tt.leak_span_v(temp_c=125)
    assert (low, high) == (pytest.approx(0.1214), pytest.approx(0.5221))
    with pytest.raises(devices.DeviceError, match="outside the table"):
        tt.leak_current_a(low - 0.001, temp_c=125)
    with pytest.raises(devices.DeviceError, match="outside the table"):
        tt.leak_current_a(high + 0.001, temp_c=125)
    with pytest.raises(devices.DeviceError, match="not a number"):
        tt.leak_current_a(float("nan"))


def test_leakage_table_that_falls_fails(tmp_path):
    text = TEXT.replace("[0.2995, 0.3606, 0.4216, 0.4825,", "[0.2995, 0.3606, 0.4216, 0.4116,", 1)
    assert text != TEXT
    tt = devices.load(write(tmp_path, text)).at("tt")
    with pytest.raises(devices.DeviceError, match="not a rising curve"):
        tt.leak_current_a(0.45)


# npn13G2 against hand figures

def test_nx_scaling(sample):
    # Nx = 4 measured against the Nx = 1 tables: within 5 mV (self-heating differs a little) and 3 %
    tt = devices.load(sample).at("tt")
    assert tt.nx4["ic_ma"] == 4.0
    assert tt.nx4["vbe_v"] == pytest.approx(tt.vbe_v(4.0, nx=4), abs=0.005)
    assert tt.nx4["cbe_ff"] == pytest.approx(tt.cbe_ff(tt.nx4["cbe_vbe_v"], nx=4), rel=0.03)
    assert tt.vbe_v(4.0, nx=4) == tt.vbe_v(1.0)


@pytest.mark.parametrize("corner", [corner.name for corner in SPEC.corners])
def test_emitter_resistance_against_card(corner):
    # card re x vbic_re at the device temperature: the corner plus about 11 K of self-heating
    # (1 mA at Vce = 1 V into rth = 3.26 kK/W x 4^0.9), with re scaled by (T / Tnom)^xre
    skew = SPEC.corner(corner).hbt
    device = kelvin(SPEC.corner(corner).temp_c) + 11.3
    expected = RE_CARD * VBIC_RE[skew] * (device / kelvin(27)) ** XRE
    facts = FACTS.at(corner)
    assert facts.re_ohm() == pytest.approx(expected, rel=0.02)
    assert facts.re_ohm(nx=4) == pytest.approx(facts.re_ohm() / 4)


@pytest.mark.parametrize("current_ma", [0.01, 1.0])
def test_vbe_against_temperature(current_ma):
    # Vbe(T) = EA - (EA - Vbe0) T/T0 - XIS VT ln(T/T0) with the card's EA and XIS,
    # within 12 % of the change from 27 C
    tt = FACTS.at("tt")
    room = tt.vbe_v(current_ma, temp_c=27)
    for temperature in (-40, 125):
        ratio = kelvin(temperature) / kelvin(27)
        hand = EA - (EA - room) * ratio - XIS * K_OVER_Q * kelvin(temperature) * math.log(ratio)
        assert tt.vbe_v(current_ma, temp_c=temperature) - room == pytest.approx(hand - room, rel=0.12)


@pytest.mark.xfail(strict=True, reason="the card's EA = 1.056 V and XIS = 2.3 give about -0.8 mV/K at 1 mA, "
                                       "not the -1.5 to -2 mV/K of a silicon BJT")
def test_vbe_slope_at_one_milliamp():
    tt = FACTS.at("tt")
    slope = (tt.vbe_v(1.0, temp_c=125) - tt.vbe_v(1.0, temp_c=27)) / 98
    assert -0.002 <= slope <= -0.0015


@pytest.mark.parametrize("corner", ["tt", "skew_cap_low", "skew_cap_high"])
@pytest.mark.parametrize("vbe", [-0.5, 0.3])
def test_cbe_against_card(corner, vbe):
    facts = FACTS.at(corner)
    scale = VBIC_CJE[SPEC.corner(corner).hbt]
    assert facts.cbe_ff(vbe) == pytest.approx(feedforward.cbe_npn13g2_ff(1, vbe, scale), rel=0.02)
    assert facts.cbe_ff(vbe, nx=2) == pytest.approx(feedforward.cbe_npn13g2_ff(2, vbe, scale), rel=0.02)


def test_ft_against_small_signal_estimate(tmp_path):
    # gm / (2 pi C) at 10 uA, from the operating point of one device, overlaps from the card
    tt = FACTS.at("tt")
    lines = ["* npn13G2 small-signal parameters at 10 uA", *SPEC.corner("tt").library_lines(simulate.MODELS),
             "vc c 0 1", f"vb b 0 {tt.vbe_v(0.01)}", "xq c b 0 0 npn13G2 Nx=1", ".control", "op"]
    for name in ("ic", "gm", "cbe", "cbc", "cbep"):
        lines += [f"let q_{name} = @q.xq.qnpn13g2[{name}]", f"print q_{name}"]
    found = simulate.run("\n".join(lines + [".endc", ".end", ""]), tmp_path)
    assert found["q_ic"] == pytest.approx(1e-5, rel=0.01)
    overlap = (CBEO_FF * 0.25 ** 0.975 + CBCO_FF * 0.25) * 1e-15
    capacitance = found["q_cbe"] + found["q_cbc"] + found["q_cbep"] + overlap
    estimate = found["q_gm"] / (2 * math.pi * capacitance) * 1e-9
    assert tt.ft_extrapolated_ghz(0.01) == pytest.approx(estimate, rel=0.05)
    # The |h21| = 1 crossing sits above: C_bc feeds the base signal straight to the collector.
    assert estimate < tt.ft_ghz(0.01) < 1.15 * estimate


def test_ft_peak_against_kit_figure():
    # the kit's README gives up to 350 GHz for the npn-HBTs
    tt = FACTS.at("tt")
    peak = max(tt.ft_extrapolated_ghz(current) for current in devices.CURRENTS_MA)
    assert peak == pytest.approx(350, rel=0.1)


# passives and the lv switch

def test_rppd_against_kit_model_point():
    # ngspice op on rppd w=4u l=2u at res_typ gave 147.14 ohm
    tt = FACTS.at("tt")
    assert tt.rppd_ohm(2.0, 4.0) == pytest.approx(147.14, rel=5e-4)
    assert tt.rppd_sheet_ohm == pytest.approx(260.0, rel=0.002)
    assert tt.rppd_end_ohm_um == pytest.approx(35.0, rel=0.002)


def rppd_ac_deck(corner, width, length):
    """One rppd at 1 GHz, each end driven in turn with the other end held, and the same with the ends swapped."""
    return "\n".join([f"* one rppd at corner {corner.name}", *corner.library_lines(simulate.MODELS), f".temp {corner.temp_c:g}",
                      "va a 0 dc 0 ac 1", f"xa a b 0 rppd w={width}u l={length}u b=0", "vb b 0 0",
                      "vc c 0 0", f"xc c d 0 rppd w={width}u l={length}u b=0", "vd d 0 dc 0 ac 1",
                      ".control", "ac lin 1 1e9 1e9", "let first = -imag(i(va)) / (2 * pi * 1e9)",
                      "let second = -imag(i(vd)) / (2 * pi * 1e9)", "print first second", ".endc", ".end", ""])


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_rppd_end_capacitance_against_ac(tmp_path, corner):
    # a size between the four the facts were fitted at, as R_A is drawn
    found = simulate.run(rppd_ac_deck(SPEC.corner(corner), 1.5, 13.0), tmp_path)
    hand = FACTS.at(corner).rppd_end_ff(13.0, 1.5)
    assert hand == pytest.approx(found["first"] * 1e15, rel=0.01)
    assert hand == pytest.approx(found["second"] * 1e15, rel=0.01)


def test_rppd_end_capacitance_hand_point():
    # the card's ca = 0.09 fF/um2 on half of (l + 0.86 um) w, cp = 0.025 fF/um on l + 0.86 um + w:
    # 4 x 20 um gives 3.755 + 0.622 = 4.38 fF at each end, and the fit reads within 2% of it
    assert FACTS.at("tt").rppd_end_ff(20.0, 4.0) == pytest.approx(4.38, rel=0.02)


def test_rppd_end_capacitance_from_four_sizes():
    # 0.01 + 0.05 w + 0.03 l + 0.04 w l at the four sizes returns its own terms
    terms = (0.01, 0.05, 0.03, 0.04)
    measured = [terms[0] + terms[1] * w + terms[2] * l + terms[3] * w * l for w, l in devices.rppd_cap_sizes()]
    found = devices.rppd_end_capacitance(measured, "tt")
    assert [found[key] for key in ("end_ff", "end_ff_um_width", "end_ff_um_length", "end_ff_um2")] == pytest.approx(terms)


@pytest.mark.parametrize("measured", [[1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 0.0], [1.0, math.nan, 3.0, 4.0]])
def test_rppd_end_capacitance_refuses_bad_runs(measured):
    with pytest.raises(devices.DeviceError, match="not four positive numbers"):
        devices.rppd_end_capacitance(measured, "tt")


def rppd_monte_carlo_deck(width, length, count, seed):
    lines = ["* rppd local variation", f".lib {simulate.MODELS}/cornerRES.lib res_typ_mismatch", f".option seed={seed}",
             "vsupply a 0 0.01"]
    for index in range(count):
        lines += [f"x{index} a b{index} 0 rppd w={width}u l={length}u b=0", f"v{index} b{index} 0 0"]
    lines += [".control", "op"] + [f"print 0.01 / i(v{index})" for index in range(count)] + [".endc", ".end", ""]
    return "\n".join(lines)


def test_rppd_sigma_against_monte_carlo(tmp_path):
    # 300 resistors of 1 x 10 um: the card's terms give 0.58%; the sample's own sigma is good to about 4%
    count = 300
    simulate.run(rppd_monte_carlo_deck(1.0, 10.0, count, 20261220), tmp_path)
    log = (tmp_path / "run.log").read_text()
    values = [float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith("0.01 / i(")]
    assert len(values) == count
    spread = statistics.stdev(values) / statistics.mean(values)
    assert FACTS.at("tt").rppd_sigma(10.0, 1.0) == pytest.approx(spread, rel=0.15)


def test_rppd_sigma_hand_point():
    # 1.5 % um over sqrt(10 um2), 0.01 um^1.5 / 1 um over sqrt(10 um), 0.01 / 10 um over sqrt(1 um)
    expected = math.sqrt(0.015 ** 2 / 10 + (0.01 / 1.0) ** 2 / 10 + (0.01 / 10) ** 2 / 1.0)
    assert FACTS.at("tt").rppd_sigma(10.0, 1.0) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.00579, rel=1e-3)


def test_rppd_mismatch_card_read(tmp_path):
    assert devices.rppd_mismatch() == {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01}


@pytest.mark.parametrize("change", ["absent", "no subcircuit", "no smm_w", "garbled"])
def test_rppd_mismatch_card_faults_fail(tmp_path, change):
    card = (simulate.MODELS / devices.MISMATCH_CARD).read_text()
    if change == "no subcircuit":
        card = card.replace(".subckt rppd ", ".subckt nokit_rppd ")
    elif change == "no smm_w":
        card = card.replace("+smm_w=", "+smm_x=")
    elif change == "garbled":
        card = card.replace("+smm_rsh=1.5", "+smm_rsh=-1.5")
    if change != "absent":
        (tmp_path / devices.MISMATCH_CARD).write_text(card)
    with pytest.raises(devices.DeviceError, match="rppd mismatch card"):
        devices.rppd_mismatch(tmp_path)


@pytest.mark.parametrize("corner", [corner.name for corner in SPEC.corners if corner.temp_c == 27])
def test_mim_against_card(corner):
    facts = FACTS.at(corner)
    assert facts.mim_area_ff_um2 == pytest.approx(CAP_AREA[SPEC.corner(corner).cap], rel=0.002)
    assert facts.mim_perimeter_ff_um == pytest.approx(0.04, rel=0.002)


def test_mim_hand_point():
    # 4 x 4 um: 16 um2 at 1.5 fF/um2 and 16 um of edge at 0.04 fF/um
    assert FACTS.at("tt").mim_ff(4.0) == pytest.approx(24.64, rel=1e-3)


def test_nmos_scaling():
    tt = FACTS.at("tt")
    assert tt.nmos_ron_ohm(10.0) == pytest.approx(tt.nmos_ron_ohm_um / 10)
    assert tt.nmos_ioff_a(10.0) == pytest.approx(tt.nmos_ioff_a_um * 10)
    assert 100 < tt.nmos_ron_ohm_um < 5000
    assert FACTS.at("ff_hot").nmos_ioff_a_um > 100 * FACTS.at("ss_cold").nmos_ioff_a_um
