import copy

import pytest

from pantas import sizing

POINT = sizing.load()


def changed(**sef):
    point = copy.deepcopy(POINT)
    point["sef"].update(sef)
    return point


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


def test_sef_sizes():
    sizes = sizing.sef(POINT)
    assert sizes["follower_nx"] == 2
    assert sizes["r_hold_l"] == sizing.rppd_length(sizes["r_hold"], sizes["r_hold_w"])
    assert sizes["r_emitter_l"] == sizing.rppd_length(sizes["r_emitter"], sizes["r_emitter_w"])
    assert sizes["switch_w_finger"] == pytest.approx(2.5)


def test_resistor_current_density_limit():
    at_limit = sizing.sef(changed(i_tail=1.2, r_hold_w=4.0, r_emitter_w=4.0))
    assert at_limit["r_hold_w"] == 4.0
    with pytest.raises(sizing.SizingError, match="mA/um"):
        sizing.sef(changed(r_hold_w=3.995))


def test_mim_side_limit():
    sizing.sef(changed(c_ff=1.14))
    with pytest.raises(sizing.SizingError, match="under the MIM"):
        sizing.sef(changed(c_ff=1.135))


def test_nx_limits():
    sizing.sef(changed(follower_nx=10))
    with pytest.raises(sizing.SizingError, match="whole count"):
        sizing.sef(changed(follower_nx=11))
    with pytest.raises(sizing.SizingError, match="whole count"):
        sizing.sef(changed(follower_nx=1.5))


@pytest.mark.parametrize("value", [0, -1.0, "1.2", True, float("nan")])
def test_garbled_value_fails(value):
    with pytest.raises(sizing.SizingError, match="positive number"):
        sizing.sef(changed(i_tail=value))


def test_missing_key_fails():
    point = copy.deepcopy(POINT)
    del point["sef"]["r_hold"]
    with pytest.raises(sizing.SizingError, match="sef.r_hold is missing"):
        sizing.sef(point)


def test_missing_table_fails():
    with pytest.raises(sizing.SizingError, match=r"\[sef\]"):
        sizing.sef({"spa": {"r_load": 147.0}})


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="No such file"):
        sizing.load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[sef\ni_tail = = 1.2\n")
    with pytest.raises(sizing.SizingError, match="bad.toml"):
        sizing.load(path)
