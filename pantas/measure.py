"""Fits and readers for simulated characteristics."""

import math
from pathlib import Path

import numpy as np

POINTS_PER_COEFFICIENT = 3
SYMMETRY = 0.02                 # of the half span
MAX_RESIDUAL = 1e-3             # rms, relative to the rms of y


def odd_fit(x_v, y, order=3, symmetry=SYMMETRY, max_residual=MAX_RESIDUAL):
    """Least-squares fit of y = a1 x + a3 x^3 (+ a5 x^5 at order 5), returned as (a1, a3[, a5]).

    The sweep must be symmetric about zero to within symmetry times its half span, and the rms
    residual must stay within max_residual of the rms of y.
    """
    if order not in (3, 5):
        raise ValueError(f"order {order} is not 3 or 5")
    x = np.asarray(x_v, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"x and y are not one-dimensional and of equal length ({x.shape}, {y.shape})")
    powers = range(1, order + 1, 2)
    needed = POINTS_PER_COEFFICIENT * len(powers)
    if len(x) < needed:
        raise ValueError(f"{len(x)} points are too few for an order-{order} fit, which needs {needed}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("the data holds values that are not finite")

    low, high = x.min(), x.max()
    if not low < 0 < high:
        raise ValueError(f"the sweep from {low:g} to {high:g} does not straddle zero")
    half_span = (high - low) / 2
    if abs(high + low) > symmetry * half_span:
        raise ValueError(f"the sweep from {low:g} to {high:g} is not symmetric about zero "
                         f"within {symmetry:g} of its half span")

    matrix = np.column_stack([x ** power for power in powers])
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, y, rcond=None)
    if rank < len(powers):
        raise ValueError("the points do not fix every coefficient")
    scale = math.sqrt(np.mean(y * y))
    if scale == 0:
        raise ValueError("y is zero everywhere")
    residual = math.sqrt(np.mean((matrix @ coefficients - y) ** 2)) / scale
    if residual > max_residual:
        raise ValueError(f"the order-{order} fit leaves an rms residual of {residual:.2e} of y, "
                         f"over {max_residual:.2e}")
    return tuple(float(value) for value in coefficients)


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=()):
    """Columns of an ngspice wrdata table as {name: array}.

    The deck must set wr_singlescale and wr_vecnames before wrdata, so the file has one header
    line of names, the scale first, and one row of numbers for each point.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"wrdata table {path}: {error.strerror}") from None
    if not lines:
        raise ValueError(f"wrdata table {path} is empty")

    header = lines[0]
    if len(set(header)) != len(header):
        raise ValueError(f"wrdata table {path}: repeated names in the header {header}")
    if any(_number(name) for name in header):
        raise ValueError(f"wrdata table {path} has no header of names (set wr_vecnames)")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"wrdata table {path} lacks {', '.join(missing)} (it has {', '.join(header)})")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"wrdata table {path}, line {number}: {len(fields)} fields, not {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"wrdata table {path}, line {number}: {' '.join(fields)!r} is not all numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"wrdata table {path}, line {number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"wrdata table {path} has {len(rows)} rows of data, too few for a sweep")
    columns = np.array(rows).T
    return {name: column for name, column in zip(header, columns)}


SPAN_TOLERANCE = 1e-6           # of a period, for a whole number of them
STEP_TOLERANCE = 1e-6           # of the step


def harmonic_dbc(time_s, values, frequency_hz, order=3):
    """A harmonic of a coherently sampled record over its fundamental, in dBc.

    The record must hold a whole number of the fundamental's periods at one time step; a last sample
    that closes the span (as ngspice's linearize writes it) is dropped.
    """
    time = np.asarray(time_s, dtype=float)
    y = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != y.shape:
        raise ValueError(f"time and values are not one-dimensional and of equal length ({time.shape}, {y.shape})")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(y))):
        raise ValueError("the record holds values that are not finite")
    if isinstance(order, bool) or not isinstance(order, int) or order < 2:
        raise ValueError(f"harmonic {order!r} is not a whole number of at least 2")
    if not (isinstance(frequency_hz, (int, float)) and math.isfinite(frequency_hz) and frequency_hz > 0):
        raise ValueError(f"frequency {frequency_hz!r} Hz is not positive")
    if len(time) < 4:
        raise ValueError(f"{len(time)} samples are too few")

    steps = np.diff(time)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise ValueError("the samples are not at one time step")
    periods = (time[-1] - time[0]) * frequency_hz
    if abs(periods - round(periods)) <= SPAN_TOLERANCE:
        time, y = time[:-1], y[:-1]
    periods = len(time) * step * frequency_hz
    cycles = round(periods)
    if cycles < 1 or abs(periods - cycles) > SPAN_TOLERANCE:
        raise ValueError(f"the record spans {periods:.6f} periods, not a whole number")
    if order * cycles >= len(time) / 2:
        raise ValueError(f"{len(time)} samples over {cycles} periods cannot show harmonic {order}")

    spectrum = np.abs(np.fft.rfft(y - np.mean(y)))
    if spectrum[cycles] == 0:
        raise ValueError("the record has no fundamental")
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(spectrum[order * cycles] / spectrum[cycles]))
