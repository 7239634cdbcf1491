"""Composition check of tha_spa: its track-mode DC transfer fitted with and without the auxiliary tails."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import benches, measure, netlist, simulate
from .cells import spa
from .equations import preamp

SPAN_V = 0.3
STEP_V = 0.005
ORDER = 5
MIRROR_V = 1e-9
COLUMNS = ("v-sweep", "built", "alone", "built_drop", "alone_drop")


class CompositionError(ValueError):
    pass


@dataclass(frozen=True)
class Composition:
    """Odd coefficients (a1, a3, a5) of the SPA as built and of its main pairs alone, I_M / I_A, and the
    output at zero input as built."""
    built: tuple
    alone: tuple
    ratio: float
    offset_v: float = 0.0

    @property
    def a1_loss_db(self):
        return 20 * math.log10(abs(self.alone[0]) / abs(self.built[0]))

    @property
    def a3_residual_db(self):
        return 20 * math.log10(abs(self.built[1]) / abs(self.alone[1]))


def failures(found):
    """Why the composition fails; empty when the auxiliary branch lowers both |a1| and |a3|."""
    reasons = []
    for index, name in ((0, "a1"), (1, "a3")):
        built, alone = abs(found.built[index]), abs(found.alone[index])
        if not built < alone:
            reasons.append(f"the auxiliary branch raises |{name}| from {alone:.6g} to {built:.6g}")
    return reasons


def read(path, span_v=SPAN_V):
    """The composition from a transfer table that the check's deck wrote."""
    try:
        table = measure.read_wrdata(path, COLUMNS)
    except ValueError as error:
        raise CompositionError(str(error)) from None
    x = table["v-sweep"]
    if x.min() > -span_v * (1 - 1e-6) or x.max() < span_v * (1 - 1e-6):
        raise CompositionError(f"transfer table {path}: the sweep covers {x.min():g} to {x.max():g} V, not +-{span_v:g} V")
    if not np.allclose(x, -x[::-1], rtol=0, atol=MIRROR_V):
        raise CompositionError(f"transfer table {path}: the sweep's points are not mirrored about zero")

    # A drawn cell has an offset and even terms from its wiring, so the odd part is fitted.
    try:
        built = measure.odd_fit(x, odd_part(table["built"]), ORDER)
        alone = measure.odd_fit(x, odd_part(table["alone"]), ORDER)
    except ValueError as error:
        raise CompositionError(f"transfer table {path}: {error}") from None

    # load drops at zero input: both halves' main tails, with and without the auxiliary ones
    middle = int(np.argmin(np.abs(x)))
    if abs(x[middle]) > 1e-9:
        raise CompositionError(f"transfer table {path}: no point at zero input")
    main, both = table["alone_drop"][middle], table["built_drop"][middle]
    if not 0 < main < both:
        raise CompositionError(f"transfer table {path}: load drops {both:g} V with and {main:g} V without the auxiliary "
                               "tails do not show an auxiliary current")
    return Composition(built, alone, main / (both - main), float(table["built"][middle]))


def odd_part(y):
    return (np.asarray(y) - np.asarray(y)[::-1]) / 2


def deck_text(netlist_path, point, corner, nominal, span_v=SPAN_V, step_v=STEP_V):
    return netlist.environment().get_template("compose.sp.j2").render(
        corner=corner, libraries=corner.library_lines(simulate.MODELS), netlist=Path(netlist_path).resolve(),
        l=benches.spa_levels(point, nominal), span=span_v, step=step_v)


def run(netlist_path, point, corner, nominal, folder):
    if not Path(netlist_path).is_file():
        raise CompositionError(f"netlist {netlist_path} is missing")
    simulate.run(deck_text(netlist_path, point, corner, nominal), folder)
    return read(Path(folder) / "transfer.txt")


def equations(point):
    """The point's ratio, a1 loss and a3 residual by Pantas's equations at 27 C."""
    s = spa.sizes(point)
    main_a, aux_a = s["i_main"] * 1e-3, s["i_aux"] * 1e-3
    t_main, t_aux = s["loop_gain_main"], s["loop_gain_aux"]
    found = preamp.spa_point(main_a, t_main, aux_a, t_aux, main_nx=s["main_nx"], aux_nx=s["aux_nx"])
    return {
        "ratio": s["ratio"],
        "exact_ratio": s["exact_ratio"],
        "a1_loss_db": found["gain_loss_db"],
        "exact_loss_db": preamp.gain_loss_db(s["ratio"]),
        # a3 goes as I / (1 + T)^4
        "a3_residual_db": 20 * math.log10(abs(1 - (aux_a / (1 + t_aux) ** 4) / (main_a / (1 + t_main) ** 4))),
    }


def report(found, expected, corner_name, netlist_path):
    rows = [
        ("I_M / I_A", f"{found.ratio:.2f}", f"{expected['ratio']:.2f} ({expected['exact_ratio']:.2f} at exact cancellation)",
         f"more than {preamp.PAPER_RATIO:.0f}"),
        ("a1 loss (dB)", f"{found.a1_loss_db:.2f}", f"{expected['a1_loss_db']:.2f} ({expected['exact_loss_db']:.2f} at exact cancellation)",
         f"{preamp.PAPER_GAIN_LOSS_DB}"),
        ("a3 residual (dB)", f"{found.a3_residual_db:.1f}", f"{expected['a3_residual_db']:.1f}", "-"),
    ]
    lines = [f"composition of tha_spa at {corner_name}, {netlist_path}, fitted over +-{SPAN_V:g} V to order {ORDER}",
             f"{'':18}{'a1 (V/V)':>12}{'a3 (V/V^3)':>12}{'a5 (V/V^5)':>12}"]
    for label, values in (("as built", found.built), ("main pairs alone", found.alone)):
        lines.append(f"{label:18}" + "".join(f"{value:>12.4g}" for value in values))
    lines.append(f"output at zero input as built: {found.offset_v * 1e3:.2f} mV")
    lines += ["", f"{'':18}{'simulated':>10}  {'equations at 27 C':<44}{'paper':>14}"]
    lines += [f"{label:18}{value:>10}  {equation:<44}{paper:>14}" for label, value, equation, paper in rows]
    return "\n".join(lines)
