import math

import numpy as np
import pytest

from pantas import measure

X = np.linspace(-0.2, 0.2, 41)


def test_fit_third_order_exact():
    a1, a3 = measure.odd_fit(X, 3e-3 * X - 4e-4 * X ** 3)
    assert a1 == pytest.approx(3e-3, rel=1e-9)
    assert a3 == pytest.approx(-4e-4, rel=1e-9)


def test_fit_fifth_order_exact():
    a1, a3, a5 = measure.odd_fit(X, 3e-3 * X - 4e-4 * X ** 3 + 2e-4 * X ** 5, order=5)
    assert (a1, a3, a5) == pytest.approx((3e-3, -4e-4, 2e-4), rel=1e-6)


def test_fit_point_count_limit():
    # order 3 needs six points
    x = np.array([-0.2, -0.1, -0.05, 0.05, 0.1, 0.2])
    assert measure.odd_fit(x, 2 * x)[0] == pytest.approx(2.0)
    x = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    with pytest.raises(ValueError, match="too few"):
        measure.odd_fit(x, 2 * x)


def test_fit_symmetry_limit():
    # the ends may differ by 2% of the half span, here about 4 mV
    x = np.linspace(-0.2, 0.2039, 41)
    measure.odd_fit(x, 2 * x)
    x = np.linspace(-0.2, 0.2042, 41)
    with pytest.raises(ValueError, match="not symmetric"):
        measure.odd_fit(x, 2 * x)


@pytest.mark.parametrize("target, passes", [(0.95e-3, True), (1.05e-3, False)])
def test_fit_residual_limit(target, passes):
    # An even term is orthogonal to the odd fit, so it is exactly the residual. Its weight k
    # solves k^2 m4 = target^2 (m2 + k^2 m4) for y = x + k x^2.
    m2, m4 = np.mean(X ** 2), np.mean(X ** 4)
    k = target * math.sqrt(m2 / (m4 * (1 - target ** 2)))
    y = X + k * X ** 2
    if passes:
        assert measure.odd_fit(X, y)[0] == pytest.approx(1.0, rel=1e-9)
    else:
        with pytest.raises(ValueError, match="residual"):
            measure.odd_fit(X, y)


@pytest.mark.parametrize("x, y, order, message", [
    (X, np.where(X == X[3], np.nan, X), 3, "not finite"),
    (np.where(X == X[0], -np.inf, X), X, 3, "not finite"),
    (X, X, 4, "order"),
    (X, X[:-1], 3, "equal length"),
    (np.linspace(0.0, 0.2, 41), np.linspace(0.0, 0.2, 41), 3, "straddle"),
    (X, np.zeros_like(X), 3, "zero everywhere"),
    (np.repeat([-0.1, 0.1], 10), np.repeat([-0.1, 0.1], 10), 3, "fix every coefficient"),
])
def test_fit_refuses(x, y, order, message):
    with pytest.raises(ValueError, match=message):
        measure.odd_fit(x, y, order=order)


GOOD = " v-sweep         d              \n-1.0e-01 -2.0e-04 \n0.0e+00 0.0e+00 \n1.0e-01 2.0e-04 \n"


def test_read_wrdata(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text(GOOD)
    table = measure.read_wrdata(path, names=("v-sweep", "d"))
    assert list(table) == ["v-sweep", "d"]
    assert table["d"] == pytest.approx([-2e-4, 0.0, 2e-4])


@pytest.mark.parametrize("text, names, message", [
    ("", (), "empty"),
    (" v-sweep d \n", (), "too few"),
    (" v-sweep d \n-1.0e-01 -2.0e-04 \n", (), "too few"),
    ("-1.0e-01 -2.0e-04 \n0.0e+00 0.0e+00 \n1.0e-01 2.0e-04 \n", (), "no header"),
    (GOOD.replace("0.0e+00 0.0e+00", "0.0e+00"), (), "1 fields, not 2"),
    (GOOD.replace("2.0e-04 \n", "2.0e-04 1.0 \n"), (), "3 fields, not 2"),
    (GOOD.replace("0.0e+00 0.0e+00", "0.0e+00 0.0e+0x"), (), "not all numbers"),
    (GOOD.replace("0.0e+00 0.0e+00", "0.0e+00 nan"), (), "not finite"),
    (GOOD, ("v-sweep", "vout"), "lacks vout"),
    (" d d \n1 2\n3 4\n", (), "repeated"),
])
def test_read_wrdata_refuses(tmp_path, text, names, message):
    path = tmp_path / "transfer.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(path, names)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="No such file"):
        measure.read_wrdata(tmp_path / "nothere.txt")


# coherent harmonics

def record(points=257, cycles=4, third=1e-3, fifth=0.0, frequency=1e9):
    time = np.arange(points) * cycles / frequency / (points - 1 if points % 2 else points)
    phase = 2 * np.pi * frequency * time
    return time, np.sin(phase) + third * np.sin(3 * phase + 0.3) + fifth * np.sin(5 * phase) + 0.2


@pytest.mark.parametrize("points", [256, 257])
def test_harmonic_of_a_known_record(points):
    # 1e-3 of the fundamental is -60 dBc, 1e-4 is -80 dBc; the closing sample of 257 is dropped
    time, values = record(points, third=1e-3, fifth=1e-4)
    assert measure.harmonic_dbc(time, values, 1e9, 3) == pytest.approx(-60.0, abs=1e-6)
    assert measure.harmonic_dbc(time, values, 1e9, 5) == pytest.approx(-80.0, abs=1e-6)


@pytest.mark.parametrize("offset, passes", [(5e-7, True), (2e-6, False)])
def test_harmonic_span_limit(offset, passes):
    # the record must span a whole number of periods within a millionth of one
    time, values = record(256)
    frequency = 1e9 * (1 + offset / 4)
    if passes:
        measure.harmonic_dbc(time, values, frequency)
    else:
        with pytest.raises(ValueError, match="not a whole number"):
            measure.harmonic_dbc(time, values, frequency)


@pytest.mark.parametrize("points, passes", [(26, True), (24, False)])
def test_harmonic_sample_limit(points, passes):
    # the third harmonic of four periods sits in bin 12, which needs more than 24 samples
    time, values = record(points, third=0.0)
    if passes:
        measure.harmonic_dbc(time, values, 1e9)
    else:
        with pytest.raises(ValueError, match="cannot show harmonic 3"):
            measure.harmonic_dbc(time, values, 1e9)


def test_harmonic_uneven_step_fails():
    time, values = record(256)
    time[100] += 1e-14
    with pytest.raises(ValueError, match="one time step"):
        measure.harmonic_dbc(time, values, 1e9)


@pytest.mark.parametrize("change", ["nan", "short", "order", "frequency", "flat"])
def test_harmonic_garbled_input_fails(change):
    time, values = record(256)
    arguments = {"time_s": time, "values": values, "frequency_hz": 1e9, "order": 3}
    if change == "nan":
        values[7] = math.nan
    elif change == "short":
        arguments["values"] = values[:-1]
    elif change == "order":
        arguments["order"] = 1
    elif change == "frequency":
        arguments["frequency_hz"] = -1e9
    else:
        arguments["values"] = np.zeros_like(values)
    with pytest.raises(ValueError):
        measure.harmonic_dbc(**arguments)
