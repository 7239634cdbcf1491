from types import SimpleNamespace

import pytest

from pantas import devices, hand, spec
from pantas.equations import follower, voltage_plan
from pantas.equations.voltage_plan import Check, Lv, Npn, PlanError, Stack

SPEC = spec.load()
FACTS = devices.load()
LIMITS = voltage_plan.Limits.from_spec(SPEC)


# check logic on a hand-made stack

def conditions():
    return SimpleNamespace(corner=SimpleNamespace(name="tt"))


def checks(nodes, *stack_devices, mode="track"):
    stack = Stack("test", "test_cell", lambda op, mode, drive: dict(nodes, GND=0.0), stack_devices)
    return voltage_plan.check_stack(stack, conditions(), mode, {"input": 0}, LIMITS)


def margin(found, device, quantity):
    chosen = [check for check in found if check.device == device and check.quantity == quantity]
    assert len(chosen) == 1
    return chosen[0].margin


def test_limits_from_spec():
    assert (LIMITS.vce_v, LIMITS.vbe_reverse_v, LIMITS.lv_v) == (1.5, 1.0, 1.32)


def test_collector_emitter_limit():
    found = checks({"C1": 1.51, "C2": 1.49, "B": 0.8},
                   Npn("over", "C1", "B", "GND"), Npn("under", "C2", "B", "GND"))
    assert margin(found, "over", "vce") == pytest.approx(-0.01)
    assert margin(found, "under", "vce") == pytest.approx(0.01)


def test_reverse_base_emitter_limit():
    found = checks({"E1": 1.01, "E2": 0.99, "C": 1.2},
                   Npn("over", "C", "GND", "E1"), Npn("under", "C", "GND", "E2"))
    assert margin(found, "over", "vbe_reverse") == pytest.approx(-0.01)
    assert margin(found, "under", "vbe_reverse") == pytest.approx(0.01)


def test_lv_limit():
    found = checks({"D1": 1.33, "D2": 1.31, "G": 1.2},
                   Lv("over", "D1", "G", "GND"), Lv("under", "D2", "G", "GND"))
    assert margin(found, "over", "lv") == pytest.approx(-0.01)
    assert margin(found, "under", "lv") == pytest.approx(0.01)


def test_lv_takes_the_largest_terminal_difference():
    # |Vgd| = 1.33 V with |Vds| and |Vgs| under the limit, then the bulk 1.33 V under the other three
    found = checks({"D": 0.6, "G": -0.73, "LOW": -0.73, "HIGH": 0.6},
                   Lv("gate to drain", "D", "G", "GND"), Lv("bulk", "HIGH", "HIGH", "HIGH", "LOW"),
                   Lv("all at one level", "HIGH", "HIGH", "HIGH", "HIGH"))
    assert margin(found, "gate to drain", "lv") == pytest.approx(-0.01)
    assert margin(found, "bulk", "lv") == pytest.approx(-0.01)
    assert margin(found, "all at one level", "lv") == pytest.approx(1.32)


def test_headroom():
    found = checks({"C1": 0.29, "C2": 0.31, "B": 0.8},
                   Npn("short", "C1", "B", "GND", {"track": 0.3}), Npn("enough", "C2", "B", "GND", {"track": 0.3}))
    assert margin(found, "short", "headroom") == pytest.approx(-0.01)
    assert margin(found, "enough", "headroom") == pytest.approx(0.01)


def test_headroom_only_in_its_own_modes():
    found = checks({"C": 0.29, "B": 0.8}, Npn("short", "C", "B", "GND", {"track": 0.3}), mode="hold")
    assert [check.quantity for check in found] == ["vce", "vbe_reverse"]


def test_check_carries_its_place():
    found = checks({"C": 1.0, "B": 0.8}, Npn("q", "C", "B", "GND"))
    assert {(check.stack, check.corner, check.mode, check.drive) for check in found} == {("test", "tt", "track", "input +0")}


def test_unknown_node_fails():
    with pytest.raises(PlanError, match="NOWHERE"):
        checks({"C": 1.0}, Npn("lost", "C", "NOWHERE", "GND"))
    with pytest.raises(PlanError, match="NOWHERE"):
        checks({"D": 1.0}, Lv("lost switch", "D", "NOWHERE", "GND"))


# worst and failures

def check(device, value, quantity="vce"):
    return Check("test", device, "tt", "track", "", quantity, value, 1.5)


def test_worst_in_both_orders():
    low, high = check("low", 1.2), check("high", 1.45)
    assert voltage_plan.worst([low, high]) is high
    assert voltage_plan.worst([high, low]) is high


def test_worst_of_a_selection():
    low, high, headroom = check("low", 1.2), check("high", 1.45), Check("test", "h", "tt", "track", "", "headroom", 0.31, 0.3)
    assert voltage_plan.worst([low, high, headroom], key=lambda found: found.quantity == "headroom") is headroom
    assert voltage_plan.worst([headroom, low, high], key=lambda found: found.device != "high") is headroom


def test_worst_of_nothing():
    assert voltage_plan.worst([]) is None
    assert voltage_plan.worst([check("low", 1.2)], key=lambda found: False) is None


def test_failures():
    over = check("over", 1.6)
    assert voltage_plan.failures([check("low", 1.2), over]) == [over]


# the hand design

@pytest.fixture(scope="module")
def design():
    # the first lines of hand.make; choose_levels is left out, so the lines keep their starting levels
    nominal = FACTS.at("tt")
    spa = hand.spa_sizes(SPEC, FACTS)
    gain = spa["point"]["gain"]
    _, r_hold = hand.hold_resistor(SPEC, FACTS, gain, spa["load_ohm"])
    r_d = hand.degeneration_ohm(nominal, gain)
    return hand.build(dict(spa, r_hold_ohm=r_hold, r_degeneration_ohm=r_d), nominal)


def test_sef_track_nodes_by_hand(design):
    facts = FACTS.at("tt")
    nodes = voltage_plan.nodes_at(design, SPEC, FACTS, "SEF branch", "tt", "track", {"input": 0})

    # SPA load 0.25 V below VCC, less Q_F's base current on R_H; Q_F is Nx=2 at 1.2 mA
    base = 3.3 - 0.25 - design.resistors["sef_hold"] * 1.2e-3 / facts.beta(0.6)
    assert nodes["B"] == pytest.approx(base, abs=2e-3)
    assert nodes["H"] == pytest.approx(base - facts.vbe_v(0.6), abs=3e-3)

    # F2 puts the SEF clock high 1.1 V below VCC; the track switch is Nx=1 at 1.2 mA
    assert nodes["CKP"] == pytest.approx(2.2, abs=2e-3)
    assert nodes["S"] == pytest.approx(2.2 - facts.vbe_v(1.2), abs=3e-3)

    # tail: 1.2 mA through the 10 um switch, and the cascode one Vbe under its 0.49 VCC line
    assert nodes["TD"] == pytest.approx(1.2e-3 * facts.nmos_ron_ohm_um / 10, abs=2e-3)
    assert nodes["TC"] == pytest.approx(0.49 * 3.3 - facts.vbe_v(0.6), abs=3e-3)


def test_sef_base_falls_in_hold(design):
    track = voltage_plan.nodes_at(design, SPEC, FACTS, "SEF branch", "tt", "track", {"input": 0})
    hold = voltage_plan.nodes_at(design, SPEC, FACTS, "SEF branch", "tt", "hold", {"input": 0, "held": 0})

    # both branches' tails on the SPA load, one on R_H; the track side also loses Q_F's base current on R_H
    drop = follower.base_drop_v(1.2, design.resistors["spa_load"], design.resistors["sef_hold"])
    base_current = design.resistors["sef_hold"] * 1.2e-3 / FACTS.at("tt").beta(0.6)
    assert track["B"] - hold["B"] == pytest.approx(drop - base_current, abs=2e-3)


def test_tail_switches_in_sleep(design):
    drains = {}
    for stack in voltage_plan.stacks(design):
        for drive in stack.drives("sleep"):
            nodes = voltage_plan.nodes_at(design, SPEC, FACTS, stack.name, "ff_hot", "sleep", drive)
            drains.update({(stack.name, name): value for name, value in nodes.items() if name.endswith("TD")})
    # every stack with a tail: four SPA pairs, SEF, two output pair sides, output follower, four CML, two followers,
    # hold cascode line
    assert len(drains) == 15
    assert max(drains.values()) < 1.32


def test_unknown_line_fails(design):
    nominal = FACTS.at("tt")
    op = voltage_plan.Conditions(design, SPEC.corner("tt"), nominal, nominal)
    with pytest.raises(PlanError, match="no line named nowhere"):
        op.line("nowhere", "track")


def test_unknown_stack_fails(design):
    with pytest.raises(PlanError, match="no stack named nowhere"):
        voltage_plan.nodes_at(design, SPEC, FACTS, "nowhere", "tt", "track", {"input": 0})
