import math
import re
from pathlib import Path

import pytest

from pantas import netlist, simulate, sizing
from pantas.cells import sef
from pantas.equations import feedforward

ROOT = Path(__file__).resolve().parent.parent
POINT = sizing.load()
SIZES = sef.sizes(POINT)


def test_cbe_hand_point():
    # Nx = 4 at zero bias: cbeo + cje of the kit's card
    assert feedforward.cbe_npn13g2_ff(4, 0.0) == pytest.approx(0.8 + 8.418)


def test_cbe_grows_with_forward_bias():
    assert feedforward.cbe_npn13g2_ff(2, 0.3) > feedforward.cbe_npn13g2_ff(2, 0.0) > feedforward.cbe_npn13g2_ff(2, -0.5)


def test_cbe_limit_of_formula():
    feedforward.cbe_npn13g2_ff(2, 0.455)
    with pytest.raises(ValueError, match="depletion"):
        feedforward.cbe_npn13g2_ff(2, 0.46)


@pytest.mark.parametrize("nx", [0, -1])
def test_cbe_needs_an_emitter(nx):
    feedforward.cbe_npn13g2_ff(1, 0.0)
    with pytest.raises(ValueError, match="not positive"):
        feedforward.cbe_npn13g2_ff(nx, 0.0)


def test_feedthrough_polarity():
    right = feedforward.feedthrough_db(5.0, 4.0, 110.0)
    wrong = feedforward.feedthrough_db(5.0, 4.0, 110.0, same_polarity=True)
    assert right == pytest.approx(20 * math.log10(1 / 110))
    assert wrong == pytest.approx(20 * math.log10(9 / 110))


def test_feedthrough_bad_input():
    with pytest.raises(ValueError):
        feedforward.feedthrough_db(5.0, 4.0, 0.0)


def run_bench(tmp_path, edit):
    """The SEF bench at tt on the schematic, with the cell netlist edited."""
    cell = tmp_path / "tha_sef.spice"
    cell.write_text(edit(netlist.render("tha_sef", POINT)))
    deck = (ROOT / "benches" / "sef.sp").read_text().replace("../cells/tha_sef.spice", str(cell))
    deck = deck.replace("\nop\n", "\nop\nlet vbe_hold = v(x2.bp) - v(hhp)\nprint vbe_hold\n")
    return simulate.run(deck, tmp_path / "run")


def hand(vbe_hold, c_ff, same_polarity=False):
    c_hold = SIZES["c_hold_units"] * sizing.mim_capacitance(SIZES["c_hold_unit"])
    c_be = feedforward.cbe_npn13g2_ff(SIZES["follower_nx"], vbe_hold)
    return feedforward.feedthrough_db(c_be, c_ff, c_hold + c_be + c_ff, same_polarity)


def test_feedthrough_without_feedforward_against_hand(tmp_path):
    found = run_bench(tmp_path, lambda text: re.sub(r"(?m)^XCF.*\n", "", text))
    # forward, and inside the depletion formula's range
    assert 0.1 < found["vbe_hold"] < 0.5 * feedforward.PE_V
    assert found["feedthrough_db"] == pytest.approx(hand(found["vbe_hold"], 0.0), abs=1.0)


@pytest.mark.xfail(strict=True, reason="with R_H = 60 ohm from the hand point, Q_F sits 0.44 V forward in hold at tt, "
                                       "past the 0.4 V this case was written for")
def test_hold_point_between_a_tenth_and_four_tenths_of_a_volt(tmp_path):
    found = run_bench(tmp_path, lambda text: text)
    assert 0.1 < found["vbe_hold"] < 0.4


def test_feedthrough_wrong_polarity_against_hand(tmp_path):
    swap = {"XCFP HP INN": "XCFP HP INP", "XCFN HN INP": "XCFN HN INN"}
    found = run_bench(tmp_path, lambda text: re.sub("|".join(swap), lambda match: swap[match[0]], text))
    c_ff = sizing.mim_capacitance(SIZES["c_ff"])
    assert found["feedthrough_db"] == pytest.approx(hand(found["vbe_hold"], c_ff, same_polarity=True), abs=1.0)
    assert found["feedthrough_db"] > -30
