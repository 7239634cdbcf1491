import copy

import pytest

from pantas import netlist, sizing
from pantas.cells import clock

POINT = sizing.load()


def changed(**sizes):
    point = copy.deepcopy(POINT)
    point["clock"].update(sizes)
    return point


def devices(text):
    return {words[0]: words[1:] for words in (line.split() for line in text.splitlines()) if words and words[0][0] == "X"}


def test_every_size_has_a_range():
    assert set(clock.RANGES) == set(POINT["clock"])
    for key, (low, high) in clock.RANGES.items():
        assert 0 < low <= high
        assert low <= POINT["clock"][key] <= high, key


@pytest.mark.parametrize("key", sorted(clock.RANGES))
def test_just_outside_a_range_fails(key):
    low, high = clock.RANGES[key]
    step = 1 if key in clock.COUNTS else sizing.GRID
    with pytest.raises(sizing.SizingError, match=f"clock.{key} = .* is outside its range"):
        clock.sizes(changed(**{key: high + step}))


def test_missing_table_size_and_whole_fingers():
    with pytest.raises(sizing.SizingError, match=r"\[clock\] table is missing"):
        clock.sizes({})
    point = changed()
    del point["clock"]["i_cmld"]
    with pytest.raises(sizing.SizingError, match="clock.i_cmld is missing"):
        clock.sizes(point)
    with pytest.raises(sizing.SizingError, match="not whole fingers"):
        clock.sizes(changed(switch_w_cml1=6.0))


def test_resistors_take_the_width_their_current_needs():
    assert clock.width_um(0.3) == clock.RPPD_WIDTH
    assert clock.width_um(1.2) == 4.0
    assert clock.width_um(1.21) == 4.5
    sizes = clock.sizes(changed(i_cml3=1.5, r_clock_load3=200.0, r_clock_common3=200.0))
    assert sizes["r_clock_common3_w"] == 5.0


def test_netlist_polarity_and_ports():
    text = netlist.render("tha_clock", POINT)
    found = devices(text)
    assert ".subckt tha_clock CLKP CLKN SCKP SCKN QCKP QCKN VQH VTK VKC VKH VCO EN VCC GND" in text
    # CLKP high steers CML1's current into X1N, so X1P, F1P, SCKP and QCKP are high in track
    assert found["XQ1P"][:3] == ["X1N", "CLKP", "E1"]
    assert found["XQF1P"][1:3] == ["X1P", "F1P"]
    assert found["XQF2P"][1:3] == ["X2P", "SCKP"]
    assert found["XQDP"][:2] == ["XDN", "SCKP"]
    assert found["XQ3P"][:2] == ["C3N", "XDP"] and found["XQO3P"][0] == "QCKN"
    # the delay stage's capacitors and the SPA clock's common node
    assert found["XCDP"][:2] == ["XDP", "GND"] and found["XRC3"][:2] == ["VCC", "VQH"]


def test_a_changed_delay_changes_the_netlist():
    assert netlist.render("tha_clock", changed(delay_c=40.0)) != netlist.render("tha_clock", POINT)
