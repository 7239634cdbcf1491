import pytest

from pantas import devices, spec
from pantas.equations import bias

FACTS = devices.load()
SPEC = spec.load()
NOMINAL = FACTS.at("tt")


# keep-alive divider

def test_divider_hand_point():
    # 3.3 V / 0.8 uA = 4.125 Mohm, cut at 2.0, 1.5 and 1.0 V:
    # 1.3, 0.5, 0.5 and 1.0 V of 3.3 V give 1.625, 0.625, 0.625 and 1.25 Mohm
    resistors, source = bias.divider([1.0, 2.0, 1.5, 1.0, 2.0], 0.8, 3.3)
    assert resistors == pytest.approx([1.625, 0.625, 0.625, 1.25], rel=1e-9)
    assert sum(resistors) == pytest.approx(3.3 / 0.8, rel=1e-9)

    # each tap sees the resistance above it in parallel with the one below
    assert list(source) == [2.0, 1.5, 1.0]
    assert source[2.0] == pytest.approx(1.625 * 2.5 / 4.125, rel=1e-9)
    assert source[1.5] == pytest.approx(2.25 * 1.875 / 4.125, rel=1e-9)
    assert source[1.0] == pytest.approx(2.875 * 1.25 / 4.125, rel=1e-9)


def test_divider_merges_taps_closer_than_its_rounding():
    resistors, source = bias.divider([1.20001, 1.2], 0.5, 3.3)
    assert list(source) == [1.2]
    assert len(resistors) == 2


@pytest.mark.parametrize("total_ua", [1.0, 1.5, 0.0, -0.8])
def test_divider_refuses_its_current(total_ua):
    with pytest.raises(bias.BiasError, match="under 1 uA"):
        bias.divider([1.0, 2.0], total_ua, 3.3)


@pytest.mark.parametrize("levels", [[3.3, 1.0], [1.0, 3.5], [0.0, 1.0], [], [-0.2]])
def test_divider_refuses_taps_outside_the_supply(levels):
    with pytest.raises(bias.BiasError, match="not between GND and VCC"):
        bias.divider(levels, 0.8, 3.3)


# power-down switch

@pytest.mark.parametrize("current_ma, width_um, fingers", [
    (1.2, 10.0, 4),        # 1.2 x 25/3 = 10 um exactly
    (1.3, 12.5, 5),        # 10.83 um, rounded up to whole fingers
    (0.05, 2.5, 1),        # at least one finger
    (2.0, 17.5, 7),        # 16.67 um
])
def test_switch_width(current_ma, width_um, fingers):
    assert bias.switch_width_um(current_ma) == (pytest.approx(width_um), fingers)


@pytest.mark.parametrize("current_ma", [0.0, -1.2])
def test_switch_width_refuses_a_current_that_is_not_positive(current_ma):
    with pytest.raises(bias.BiasError, match="not positive"):
        bias.switch_width_um(current_ma)


# rppd against temperature

def test_rppd_thermal():
    # 1 + 170e-6 x 98 + 0.4e-6 x 98^2 = 1 + 0.01666 + 0.0038416 = 1.0205016
    assert bias.rppd_thermal(27) == 1.0
    assert bias.rppd_thermal(125) == pytest.approx(1.0205016, rel=1e-12)


# tails

def sef_tail():
    return bias.Tail("sef", 1.2, 2, bias.TailLine("tail_sef", 0.2)).sized(NOMINAL)


def test_sized_tail_gives_its_current_back():
    tail = sef_tail()
    assert tail.switch_um == 10.0 and tail.switch_fingers == 4
    assert tail.r_ohm > 0
    assert tail.current_at(NOMINAL, NOMINAL) == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("corner", ["ss_hot", "ss_cold", "ff_hot", "ff_cold"])
def test_tail_current_moves_against_rppd_sheet(corner):
    facts = FACTS.at(corner)

    # sheet corner alone, the temperature's part taken out: wcs about +10%, bcs about -10%
    sheet = facts.rppd_sheet_ohm / NOMINAL.rppd_sheet_ohm / bias.rppd_thermal(facts.temp_c)
    assert abs(sheet - 1) > 0.05
    move = sef_tail().current_at(facts, NOMINAL) / 1.2 - 1
    assert move * (sheet - 1) < 0


def test_tail_without_room_for_its_resistor_fails():
    with pytest.raises(bias.BiasError, match="left for its resistor"):
        bias.Tail("tight", 1.2, 1, bias.TailLine("tail_tight", 0.2, drop_v=0.0)).sized(NOMINAL)


# line laws

def test_line_laws():
    assert bias.Line("a", "ratio", 0.49).level_v("track", 3.3) == pytest.approx(1.617)
    assert bias.Line("a", "below", 0.5).level_v("hold", 3.3) == pytest.approx(2.8)
    assert bias.Line("a", "fixed", 1.65).level_v("track", 3.465) == 1.65

    line = bias.Line("a", "vbe_below", 0.05)
    assert line.level_v("track", 3.3, NOMINAL) == pytest.approx(3.3 - NOMINAL.vbe_v(0.05))
    assert line.level_v("sleep", 3.3, NOMINAL) == pytest.approx(3.3 - NOMINAL.vbe_leak_v(bias.leakage_a(NOMINAL)))


def test_tail_law_is_the_replica():
    # Vbe at 0.2 mA, 0.2 V on the resistor, and 0.2 mA through a 25/3 x 0.2 um switch
    replica = bias.TailLine("tail_sef", 0.2)
    expected = NOMINAL.vbe_v(0.2) + 0.2 + 0.2e-3 * NOMINAL.nmos_ron_ohm_um / (25 / 3 * 0.2)
    line = bias.Line("tail_sef", "tail", 0.0)
    assert line.level_v("track", 3.3, NOMINAL, NOMINAL, replica) == pytest.approx(expected, abs=1e-9)


def test_sleep_law_only_in_sleep():
    line = bias.Line("a", "tail", 0.0, "ratio", 0.32)
    replica = bias.TailLine("tail_a", 0.2)
    assert line.level_v("sleep", 3.3, NOMINAL, NOMINAL, replica) == pytest.approx(0.32 * 3.3)
    assert line.level_v("hold", 3.3, NOMINAL, NOMINAL, replica) == pytest.approx(replica.level_v(NOMINAL, NOMINAL))
    assert line.two_levels
    assert not bias.Line("b", "ratio", 0.5, "ratio", 0.5).two_levels


@pytest.mark.parametrize("line", [bias.Line("a", "sideways", 0.5), bias.Line("a", "ratio", 0.5, "sideways", 0.3)])
def test_unknown_law_fails(line):
    with pytest.raises(bias.BiasError, match="unknown law 'sideways'"):
        line.level_v("sleep", 3.3, NOMINAL, NOMINAL)
