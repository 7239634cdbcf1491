import copy
import dataclasses
import math

import pytest

from pantas import devices, hand, sizing, spec
from pantas.equations import voltage_plan

SPEC = spec.load()
FACTS = devices.load()
POINT = sizing.load()
BUDGETS = ["core_power", "sleep_current", "track_bandwidth", "voltage_plan", "output_common_mode", "clock_lead",
           "tail_spread", "sef_feedforward", "droop", "snr"]


@pytest.fixture(scope="module")
def written():
    return hand.written_point(POINT, SPEC, FACTS)


def with_budget(point, name, value):
    budgets = copy.deepcopy(point.budgets)
    budgets[name] = value
    return dataclasses.replace(point, budgets=budgets)


def row(point, name):
    return next(found for found in hand.budget_rows(point, SPEC, FACTS) if found[0] == name)


# level scan

def test_flat_margins_pick_the_middle():
    assert hand.best_index([0.1] * 49) == 24
    assert hand.best_index([0.1] * 5) == 2


@pytest.mark.parametrize("margins, index", [
    ([0.2] * 10 + [0.1] * 39, 9),
    ([0.1] * 39 + [0.2] * 10, 39),
    ([0.1, 0.3, 0.2], 1),
    ([0.2, 0.3, 0.1], 1),
    ([-0.4, -0.1, -0.2, -0.3, -0.5], 1),
])
def test_largest_margin_wins_over_the_middle(margins, index):
    assert hand.best_index(margins) == index


def test_no_margins_fail():
    with pytest.raises(ValueError, match="no margins"):
        hand.best_index([])


# budget rows

def test_one_row_per_budget(written):
    rows = hand.budget_rows(written, SPEC, FACTS)
    assert [found[0] for found in rows] == BUDGETS
    assert all(len(found) == 5 and isinstance(found[4], bool) for found in rows)


def test_report_lists_every_budget(written):
    text = hand.report_text(written, SPEC, FACTS)
    section = text.split("## Budgets\n", 1)[1].split("\n## ", 1)[0]
    lines = [line for line in section.splitlines() if line.startswith("| ") and not line.startswith("| budget |")]
    assert [line.split(" | ")[0][2:] for line in lines] == [found[1] for found in hand.budget_rows(written, SPEC, FACTS)]


def test_budget_figures_are_the_points(written):
    power = max(value["power_mw"] for value in written.budgets["power"].values())
    assert row(written, "core_power")[2].startswith(f"{power:.1f} mW at ")
    bandwidth = written.budgets["bandwidth"]["ss_hot"]["track path"]["ghz"]
    assert row(written, "track_bandwidth")[2] == f"{bandwidth:.1f} GHz"
    assert row(written, "track_bandwidth")[4] == (bandwidth >= hand.BANDWIDTH_TARGET_GHZ)


@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_worst_power_in_either_order(written, order):
    values = {"tt": {"current_ma": 20.0, "power_mw": 66.0}, "ff_cold": {"current_ma": 24.0, "power_mw": 81.0}}
    point = with_budget(written, "power", {name: values[name] for name in order})
    assert row(point, "core_power")[2:] == ("81.0 mW at ff_cold", "80 mW", False)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_sleep_current_in_either_order(written, order):
    values = {"tt": {"total_ua": 1.2}, "ff_hot": {"total_ua": 5.1}}
    point = with_budget(written, "sleep", {name: values[name] for name in order})
    assert row(point, "sleep_current")[2:] == ("5.10 uA at ff_hot", "5 uA", False)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_least_snr_in_either_order(written, order):
    noise = {name: dict(written.budgets["noise"][name]) for name in ("tt", "ss_hot")}
    noise["tt"]["snr_db"], noise["ss_hot"]["snr_db"] = 51.0, 49.9
    point = with_budget(written, "noise", {name: noise[name] for name in order})
    assert row(point, "snr")[4] is False


@pytest.mark.parametrize("order", [("tt", "skew_cap_low"), ("skew_cap_low", "tt")])
def test_worst_feedforward_residual_in_either_order(written, order):
    values = {"tt": {"residual_db": -45.0}, "skew_cap_low": {"residual_db": -29.9}}
    point = with_budget(written, "feedforward", {name: values[name] for name in order})
    assert row(point, "sef_feedforward")[2:] == ("-29.9 dB worst", "-30 dB", False)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_droop_in_either_order(written, order):
    # the follower's droop and the output pair's base current add, each as a magnitude
    values = {"tt": {"follower_mv": 0.1, "base_differential_mv": -0.5},
              "ss_hot": {"follower_mv": 0.2, "base_differential_mv": -1.7}}
    point = with_budget(written, "droop", {name: values[name] for name in order})
    assert row(point, "droop")[2:] == ("1.90 mV", "2 mV", True)


# report tables of the voltage plan

def test_each_stack_lists_its_own_devices(written):
    for stack in voltage_plan.stacks(written.design):
        rows = hand.device_rows(written.checks, stack.name)
        assert [found[0] for found in rows] == [device.name for device in stack.devices], stack.name


def test_device_row_gives_the_worst_corner(written):
    stack = "SEF branch"
    device = "hold cascode Q_K"
    track = [check for check in written.checks if (check.stack, check.device, check.mode) == (stack, device, "track")
             and check.quantity in ("vce", "lv")]
    worst = max(track, key=lambda check: check.value)
    found = next(cells for cells in hand.device_rows(written.checks, stack) if cells[0] == device)
    assert found[1] == f"{worst.value:.2f} {worst.corner}"


# the SPA's load node

@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_spa_load_node_sum(written, corner):
    # cascode and two quad collectors (C_bc at -0.5 V, C_cs at 1 V, Nx = 2) and R_L's own end
    cf = FACTS.at(corner)
    op = voltage_plan.Conditions(written.design, SPEC.corner(corner), cf, FACTS.at("tt"))
    collector = cf.cbc_ff(-0.5, 2) + cf.ccs_ff(2, 1.0)
    width = written.design.widths["spa_load"]
    length = sizing.rppd_length(written.design.resistors["spa_load"], width)
    expected = 3 * collector + cf.rppd_end_ff(length, width)
    omega = 2 * math.pi * 1e9
    _, admittance = hand.spa_stage(op)(omega)
    assert admittance.imag / omega * 1e15 == pytest.approx(expected, rel=1e-9)
    assert admittance.real == pytest.approx(1 / (written.design.resistors["spa_load"] * op.resistor), rel=1e-9)


# the SPA's auxiliary branch

@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_hot"), ("ff_hot", "ss_hot", "tt")])
def test_worst_corner_in_either_order(order):
    values = {"tt": -83.8, "ss_hot": -61.0, "ff_hot": -59.7}
    assert hand.worst_corner({name: values[name] for name in order}) == ("ff_hot", -59.7)


def test_worst_corner_of_nothing_fails():
    with pytest.raises(ValueError, match="no corners"):
        hand.worst_corner({})


@pytest.fixture(scope="module")
def chosen():
    spa = hand.spa_sizes(SPEC, FACTS)
    return spa, hand.choose_aux(SPEC, FACTS, spa["point"]["t_main"])


def test_chosen_branch_is_the_written_one(chosen):
    spa, _ = chosen
    assert hand.written_spa(POINT) == pytest.approx((spa["i_aux_ma"], spa["point"]["t_aux"], spa["r_aux_w"]), rel=1e-5)


def test_chosen_branch_reports_its_worst_corner(chosen):
    # the scan's figure is the largest of the corners' worst HD3, and the gain loss stays within budget
    spa, (_, _, worst) = chosen
    rows = hand.spa_linearity(SPEC, FACTS, spa["i_aux_ma"], spa["r_main_ohm"], spa["r_aux_ohm"])
    assert worst == pytest.approx(max(row["worst_hd3_dbc"] for row in rows.values()), abs=1e-6)
    assert spa["point"]["gain_loss_db"] <= 1.0 + 1e-9


def test_chosen_branch_does_not_hang_on_corner_order(chosen):
    _, first = chosen
    corners = (SPEC.corners[0], *reversed(SPEC.corners[1:]))
    reordered = dataclasses.replace(SPEC, corners=corners)
    spa = hand.spa_sizes(reordered, FACTS)
    assert hand.choose_aux(reordered, FACTS, spa["point"]["t_main"]) == pytest.approx(first, rel=1e-12)


@pytest.mark.parametrize("t_aux, width", [(5.40, 1.5), (5.50, 2.0)])
def test_aux_width_limit(t_aux, width):
    # R_A of 2258.5 ohm at 1.5 um has sigma 0.395%, so three sigma times T_A / (1 + T_A) passes 1% up to T_A = 5.43
    assert hand.aux_width(SPEC, FACTS, 2258.5, t_aux, 0.0928)[0] == width


def test_aux_width_needs_one_that_fits(monkeypatch):
    monkeypatch.setattr(hand, "AUX_ERROR_BUDGET", 0.001)
    with pytest.raises(sizing.SizingError, match="no R_A width"):
        hand.aux_width(SPEC, FACTS, 2258.5, 4.1, 0.0928)


def test_written_point_without_aux_width_fails():
    point = copy.deepcopy(POINT)
    del point["spa"]["r_aux_w"]
    with pytest.raises(sizing.SizingError, match="spa.r_aux_w is missing"):
        hand.design_from_point(point, SPEC, FACTS)
