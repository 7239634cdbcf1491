import pytest

from pantas import sizing


def test_rppd_length_round_trip():
    length = sizing.rppd_length(250.0, 4.0)
    assert sizing.rppd_resistance(length, 4.0) == pytest.approx(250.0, abs=0.5)


def test_rppd_against_kit_model_point():
    # ngspice op on rppd w=4u l=2u at res_typ gave 147.14 ohm
    assert sizing.rppd_resistance(2.0, 4.0) == pytest.approx(147.14, rel=0.005)


def test_rppd_too_short_fails():
    with pytest.raises(sizing.SizingError, match="under"):
        sizing.rppd_length(35.0, 4.0)


def test_mim_capacitance_hand_point():
    # 4 x 4 um: 16 um2 at 1.5 fF/um2 and 16 um of edge at 0.04 fF/um
    assert sizing.mim_capacitance(4.0) == pytest.approx(24.64)
