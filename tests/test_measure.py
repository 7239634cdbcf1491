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
