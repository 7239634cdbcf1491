"""Switched preamplifier: degenerated pairs, subtractive gain composition and hold-mode cancellation.

Each of the SPA's two halves has a main pair and a cross-connected auxiliary pair whose third-order
term cancels the main pair's. A pair is described by its tail and its loop gain T = I R / (2 V_T),
where R counts the device's own emitter resistance as well as the resistor.
"""

import math

import numpy as np

from .hbt import emitter_resistance_ohm, thermal_voltage_v

FULL_SCALE_V = 0.25             # differential peak at 0.5 Vpp
HALVES = 2
HD3_POINTS = 256
NEWTON_STEPS = 200

# rule for the design point
MAIN_STEERED = 0.5              # fraction of the main tail steered at the full-scale peak
GAIN_LOSS_BUDGET_DB = 1.0
SCAN_STEPS = 201
SCAN_AMPLITUDES = np.linspace(0.1, 1.0, 10)

# SiGe 32-GS/s THA paper, section II
PAPER_RATIO = 11.0
PAPER_GAIN_LOSS_DB = 0.9


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r} is not a positive number")


def _not_negative(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} = {value!r} is not a number of at least zero")


# small signal

def loop_gain(tail_a, emitter_ohm, temp_c=27.0, device_ohm=0.0):
    """T = I R / (2 V_T) of a pair with emitter_ohm per side; device_ohm is the HBT's own emitter resistance."""
    _positive("tail_a", tail_a)
    _positive("emitter_ohm", emitter_ohm)
    _not_negative("device_ohm", device_ohm)
    return tail_a * (emitter_ohm + device_ohm) / (2 * thermal_voltage_v(temp_c))


def a1_a_per_v(tail_a, emitter_ohm, temp_c=27.0, device_ohm=0.0):
    t = loop_gain(tail_a, emitter_ohm, temp_c, device_ohm)
    return tail_a / (2 * thermal_voltage_v(temp_c)) / (1 + t)


def a3_a_per_v3(tail_a, emitter_ohm, temp_c=27.0, device_ohm=0.0):
    t = loop_gain(tail_a, emitter_ohm, temp_c, device_ohm)
    return -tail_a / (24 * thermal_voltage_v(temp_c) ** 3) / (1 + t) ** 4


def branch_ratio(t_main, t_aux):
    """I_M / I_A at which the auxiliary pair's third-order term equals the main pair's."""
    _not_negative("t_main", t_main)
    _not_negative("t_aux", t_aux)
    if t_aux >= t_main:
        raise ValueError(f"T_A = {t_aux} is not below T_M = {t_main}, so the auxiliary pair would take all the gain")
    return ((1 + t_main) / (1 + t_aux)) ** 4


def remaining_gain(ratio):
    """Fraction of the main pair's a1 left at exact third-order cancellation."""
    _positive("ratio", ratio)
    if ratio <= 1:
        raise ValueError(f"ratio {ratio} leaves no gain")
    return 1 - ratio ** -0.75


def gain_loss_db(ratio):
    return -20 * math.log10(remaining_gain(ratio))


def ratio_for_gain_loss(loss_db):
    """The exact-cancellation ratio that costs loss_db of gain."""
    _positive("loss_db", loss_db)
    return (1 - 10 ** (-loss_db / 20)) ** (-4 / 3)


def exact_aux_loop_gain(t_main, ratio):
    """T_A that cancels the third-order term at a given I_M / I_A."""
    _not_negative("t_main", t_main)
    _positive("ratio", ratio)
    if ratio <= 1:
        raise ValueError(f"ratio {ratio} leaves no gain")
    t_aux = (1 + t_main) / ratio ** 0.25 - 1
    if t_aux < 0:
        raise ValueError(f"ratio {ratio} needs T_A = {t_aux:.3f} for T_M = {t_main}, below zero")
    return t_aux


# large signal

def _steered(drive, t):
    """Fraction of the tail steered at drive = x / (2 V_T), solving drive = atanh(s) + T s."""
    drive = np.asarray(drive, dtype=float)
    if not np.all(np.isfinite(drive)):
        raise ValueError("the input holds values that are not finite")

    # Newton on u = atanh(s) from the small-signal estimate. u + T tanh(u) is concave for u > 0
    # and convex for u < 0, so every step stays on the start's side of the root and none overshoots.
    u = drive / (1 + t)
    for _ in range(NEWTON_STEPS):
        tanh = np.tanh(u)
        step = (drive - u - t * tanh) / (1 + t * (1 - tanh * tanh))
        u = u + step
        if np.all(np.abs(step) <= 1e-14 * (1 + np.abs(u))):
            return np.tanh(u)
    raise ArithmeticError(f"the pair's transfer did not converge in {NEWTON_STEPS} steps")


def pair_current_a(x_v, tail_a, emitter_ohm, temp_c=27.0, device_ohm=0.0):
    """Differential output current of a degenerated pair, exact for ideal exponential devices."""
    t = loop_gain(tail_a, emitter_ohm, temp_c, device_ohm)
    return tail_a * _steered(np.asarray(x_v, dtype=float) / (2 * thermal_voltage_v(temp_c)), t)


def spa_current_a(x_v, main_tail_a, t_main, aux_tail_a, t_aux, temp_c=27.0):
    """Differential output current of the whole SPA in track: both halves, main less auxiliary."""
    _positive("main_tail_a", main_tail_a)
    _positive("aux_tail_a", aux_tail_a)
    _not_negative("t_main", t_main)
    _not_negative("t_aux", t_aux)
    drive = np.asarray(x_v, dtype=float) / (2 * thermal_voltage_v(temp_c))
    return HALVES * (main_tail_a * _steered(drive, t_main) - aux_tail_a * _steered(drive, t_aux))


def _harmonic_dbc(transfer, amplitude_v, order=3):
    amplitudes = np.asarray(amplitude_v, dtype=float)
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0):
        raise ValueError(f"amplitude {amplitude_v!r} V is not positive")
    if order not in (3, 5):
        raise ValueError(f"harmonic {order!r} is not 3 or 5")
    phase = 2 * np.pi * np.arange(HD3_POINTS) / HD3_POINTS
    spectrum = np.abs(np.fft.rfft(transfer(amplitudes[..., None] * np.sin(phase)), axis=-1))
    if np.any(spectrum[..., 1] == 0):
        raise ValueError("the transfer has no fundamental")
    with np.errstate(divide="ignore"):
        found = 20 * np.log10(spectrum[..., order] / spectrum[..., 1])
    return float(found) if found.ndim == 0 else found


def _hd3_dbc(transfer, amplitude_v):
    return _harmonic_dbc(transfer, amplitude_v, 3)


def pair_hd3_dbc(amplitude_v, t, temp_c=27.0):
    """HD3 of one degenerated pair at a differential peak amplitude, from the exact transfer."""
    _not_negative("t", t)
    scale = 2 * thermal_voltage_v(temp_c)
    return _hd3_dbc(lambda x: _steered(x / scale, t), amplitude_v)


def spa_hd3_dbc(amplitude_v, main_tail_a, t_main, aux_tail_a, t_aux, temp_c=27.0):
    return _hd3_dbc(lambda x: spa_current_a(x, main_tail_a, t_main, aux_tail_a, t_aux, temp_c), amplitude_v)


def spa_harmonic_dbc(amplitude_v, main_tail_a, t_main, aux_tail_a, t_aux, temp_c=27.0, order=3):
    """Third or fifth harmonic of the SPA in track, in dBc.

    t_aux may be an array of candidates; the result then has one row per candidate and one
    column per amplitude.
    """
    _positive("main_tail_a", main_tail_a)
    _positive("aux_tail_a", aux_tail_a)
    _not_negative("t_main", t_main)
    candidates = np.asarray(t_aux, dtype=float)
    if not np.all(np.isfinite(candidates)) or np.any(candidates < 0):
        raise ValueError(f"t_aux = {t_aux!r} holds a value that is not a number of at least zero")
    scale = 2 * thermal_voltage_v(temp_c)
    shape = candidates.shape + (1,) * (np.ndim(amplitude_v) + 1)
    t = candidates.reshape(shape)

    def transfer(x):
        drive = x / scale
        return main_tail_a * _steered(drive, t_main) - aux_tail_a * _steered(drive, t)

    return _harmonic_dbc(transfer, amplitude_v, order)


# hold mode

def hold_residual_db(mismatch):
    """Hold output relative to track output when one half's gain is (1 + mismatch) times the other's.

    Track gives g (2 + mismatch), hold leaves g x mismatch.
    """
    if isinstance(mismatch, bool) or not isinstance(mismatch, (int, float)) or not math.isfinite(mismatch):
        raise ValueError(f"mismatch = {mismatch!r} is not a number")
    if mismatch <= -1:
        raise ValueError(f"mismatch {mismatch} leaves the switched half without gain")
    residual = abs(mismatch) / (2 + mismatch)
    return 20 * math.log10(residual) if residual > 0 else -math.inf


# design

def main_loop_gain(amplitude_v=FULL_SCALE_V, steered=MAIN_STEERED, temp_c=27.0):
    """T of a pair that steers the given fraction of its tail at the given differential peak."""
    _positive("amplitude_v", amplitude_v)
    _positive("steered", steered)
    if steered >= 1:
        raise ValueError(f"a pair cannot steer {steered} of its tail")
    t = (amplitude_v / (2 * thermal_voltage_v(temp_c)) - math.atanh(steered)) / steered
    if t <= 0:
        raise ValueError(f"{amplitude_v} V steers more than {steered} of the tail without degeneration")
    return t


def spa_point(main_tail_a, t_main, aux_tail_a, t_aux, load_ohm=147.0, temp_c=27.0, main_nx=1, aux_nx=1,
              amplitude_v=FULL_SCALE_V):
    """Resistors, gain and HD3 of the SPA at given tails and loop gains.

    main_emitter_ohm and aux_emitter_ohm are the resistors per side, the devices' own emitter
    resistance (npn13G2 at main_nx and aux_nx, typical corner) taken out of R.
    """
    _positive("load_ohm", load_ohm)
    _positive("main_tail_a", main_tail_a)
    _positive("aux_tail_a", aux_tail_a)
    _not_negative("t_main", t_main)
    _not_negative("t_aux", t_aux)
    vt = thermal_voltage_v(temp_c)
    main_a1 = main_tail_a / (2 * vt) / (1 + t_main)
    aux_a1 = aux_tail_a / (2 * vt) / (1 + t_aux)
    if aux_a1 >= main_a1:
        raise ValueError("the auxiliary pair's gain is not below the main pair's")

    main_emitter_ohm = 2 * vt * t_main / main_tail_a - emitter_resistance_ohm(main_nx)
    aux_emitter_ohm = 2 * vt * t_aux / aux_tail_a - emitter_resistance_ohm(aux_nx)
    for name, value in (("main", main_emitter_ohm), ("aux", aux_emitter_ohm)):
        if value <= 0:
            raise ValueError(f"the {name} pair's loop gain is below what its own emitter resistance gives")

    a1 = HALVES * (main_a1 - aux_a1)
    return {
        "t_main": t_main,
        "t_aux": t_aux,
        "main_tail_a": main_tail_a,
        "aux_tail_a": aux_tail_a,
        "ratio": main_tail_a / aux_tail_a,
        "main_emitter_ohm": main_emitter_ohm,
        "aux_emitter_ohm": aux_emitter_ohm,
        "a1_a_per_v": a1,
        "gain": load_ohm * a1,
        "gain_loss_db": -20 * math.log10(1 - aux_a1 / main_a1),
        "hd3_dbc": spa_hd3_dbc(amplitude_v, main_tail_a, t_main, aux_tail_a, t_aux, temp_c),
        "main_hd3_dbc": pair_hd3_dbc(amplitude_v, t_main, temp_c),
    }


def design(main_tail_a=1.6e-3, load_ohm=147.0, temp_c=27.0, t_main=None, t_aux=None,
           gain_loss_budget_db=GAIN_LOSS_BUDGET_DB, main_nx=1, aux_nx=1):
    """Hand sizing of the SPA, at exact third-order cancellation and at the chosen point.

    Rule: T_M makes the main pair steer half its tail at the 0.25 V full-scale peak, the auxiliary
    tail is the one whose exact cancellation costs gain_loss_budget_db, and T_A is then retuned at
    that tail, by a scan between half and one and a half times its exact-cancellation value, to give
    the lowest worst-case HD3 over amplitudes from a tenth of full scale up to full scale.
    A given t_main or t_aux replaces its rule, and a given t_aux also sets the tail ratio.
    """
    _positive("main_tail_a", main_tail_a)
    if t_main is None:
        t_main = main_loop_gain(FULL_SCALE_V, MAIN_STEERED, temp_c)
    if t_aux is None:
        ratio = ratio_for_gain_loss(gain_loss_budget_db)
        t_aux = exact_aux_loop_gain(t_main, ratio)
    else:
        ratio = branch_ratio(t_main, t_aux)
    aux_tail_a = main_tail_a / ratio
    exact = spa_point(main_tail_a, t_main, aux_tail_a, t_aux, load_ohm, temp_c, main_nx, aux_nx)

    # Near full scale the auxiliary pair's fifth-order term adds to its third harmonic, so exact
    # small-signal cancellation over-cancels there. We scan for the worst case over amplitude
    # rather than the HD3 at full scale alone, which has a notch whose depth only the grid sets.
    candidates = np.linspace(0.5 * t_aux, min(1.5 * t_aux, t_main * (1 - 1e-6)), SCAN_STEPS)
    amplitudes = SCAN_AMPLITUDES * FULL_SCALE_V
    worst = [np.max(spa_hd3_dbc(amplitudes, main_tail_a, t_main, aux_tail_a, float(t), temp_c)) for t in candidates]
    best = float(candidates[int(np.argmin(worst))])
    chosen = spa_point(main_tail_a, t_main, aux_tail_a, best, load_ohm, temp_c, main_nx, aux_nx)
    chosen["worst_hd3_dbc"] = float(np.min(worst))
    return {"exact": exact, "chosen": chosen}


def paper_comparison(ratio, loss_db):
    """Our tail ratio and gain loss beside the paper's (SiGe 32-GS/s THA paper, section II)."""
    _positive("ratio", ratio)
    _positive("loss_db", loss_db)
    exact_loss = gain_loss_db(ratio)
    lines = [
        f"{'':24}{'Pantas':>10}{'paper':>16}",
        f"{'tail ratio I_M / I_A':24}{ratio:>10.1f}{'more than 11':>16}",
        f"{'gain loss (dB)':24}{loss_db:>10.2f}{PAPER_GAIN_LOSS_DB:>16.1f}",
        "",
        "At exact third-order cancellation the ratio fixes the gain loss at -20 log10(1 - r^-0.75).",
        f"A ratio of {PAPER_RATIO:.0f} would cost {gain_loss_db(PAPER_RATIO):.2f} dB, and {PAPER_GAIN_LOSS_DB} dB "
        f"needs a ratio of {ratio_for_gain_loss(PAPER_GAIN_LOSS_DB):.1f}.",
        "The paper's two figures fit one exact-cancellation point only if its ratio is near that,",
        "which 'more than 11' allows but does not say. Its condition is written for branches that",
        "differ only by a stretch in gain and input range, while the circuit sets them by transistor",
        "size, tail current and resistor, so the built branch need not sit exactly at cancellation.",
    ]
    if abs(loss_db - exact_loss) > 0.005:
        lines += [
            f"Our point is off exact cancellation as well: it loses {loss_db:.2f} dB where exact",
            f"cancellation at a ratio of {ratio:.1f} would lose {exact_loss:.2f} dB.",
        ]
    return "\n".join(lines)


def report(result):
    """The design's two points as a table, then the paper comparison for the chosen point."""
    rows = [
        ("T_M", "t_main", 1, "{:.2f}"),
        ("T_A", "t_aux", 1, "{:.2f}"),
        ("I_M (mA)", "main_tail_a", 1e3, "{:.3f}"),
        ("I_A (uA)", "aux_tail_a", 1e6, "{:.1f}"),
        ("I_M / I_A", "ratio", 1, "{:.1f}"),
        ("R_M (ohm)", "main_emitter_ohm", 1, "{:.1f}"),
        ("R_A (ohm)", "aux_emitter_ohm", 1, "{:.0f}"),
        ("a1, both halves (mS)", "a1_a_per_v", 1e3, "{:.3f}"),
        ("gain R_L a1 (V/V)", "gain", 1, "{:.3f}"),
        ("gain loss (dB)", "gain_loss_db", 1, "{:.2f}"),
        ("HD3 at 0.5 Vpp (dBc)", "hd3_dbc", 1, "{:.1f}"),
        ("main pair alone (dBc)", "main_hd3_dbc", 1, "{:.1f}"),
    ]
    lines = [f"{'':24}{'exact':>10}{'chosen':>10}"]
    for label, key, scale, form in rows:
        lines.append(f"{label:24}" + "".join(f"{form.format(result[point][key] * scale):>10}"
                                             for point in ("exact", "chosen")))
    chosen = result["chosen"]
    return "\n".join(lines) + "\n\n" + paper_comparison(chosen["ratio"], chosen["gain_loss_db"])
