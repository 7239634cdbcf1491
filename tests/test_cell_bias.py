import copy
import functools

import pytest

from pantas import benches, devices, netlist, sizing, spec
from pantas.cells import bias

POINT = sizing.load()


@functools.lru_cache(maxsize=None)
def nominal_sizes():
    return bias.sizes(POINT)


def changed(**lines):
    point = copy.deepcopy(POINT)
    for name, table in lines.items():
        point["bias"]["lines"][name] = table
    return point


def test_segments_meet_the_resistance():
    count, length = bias.segments(100e3)
    assert length <= bias.SEGMENT_UM
    total = count * sizing.rppd_resistance(length, bias.NARROW_W)
    assert total == pytest.approx(100e3, rel=2e-3)
    assert bias.segments(1e3) [0] == 1
    with pytest.raises(sizing.SizingError):
        bias.segments(-5.0)


def test_keep_alive_carries_the_divider_current_and_taps_in_order():
    sizes = nominal_sizes()
    total = sum(count * sizing.rppd_resistance(length, bias.NARROW_W) for _, _, (count, length) in sizes["keep_alive"])
    assert 3.3 / total * 1e6 == pytest.approx(POINT["bias"]["divider_ua"], rel=0.01)
    nodes = [upper for upper, _, _ in sizes["keep_alive"]] + ["GND"]
    assert nodes[0] == "VCC" and "VOT" not in nodes
    # the lower pmos' gate sits above VKH, which shields it from the rail's middle in operation
    assert "M" not in nodes
    assert nodes.index("PG") < nodes.index("VKH") < nodes.index("VR") < nodes.index("TS")


def test_reference_errors_are_reported_for_every_corner():
    sizes = nominal_sizes()
    assert len(sizes["errors_mv"]) == len(spec.load().corners)
    assert sizes["core_error_mv"] == pytest.approx(max(abs(error) for error in sizes["errors_mv"]), abs=0.1)


def test_missing_tables_and_lines_fail():
    with pytest.raises(sizing.SizingError, match=r"\[bias\] table is missing"):
        bias.sizes({})
    point = copy.deepcopy(POINT)
    del point["bias"]["lines"]["out_cascode"]
    with pytest.raises(sizing.SizingError, match="bias.lines.out_cascode is missing"):
        bias.sizes(point)


def test_a_line_by_another_law_fails():
    with pytest.raises(sizing.SizingError, match="tail_sef is not a tail line"):
        bias.sizes(changed(tail_sef={"law": "ratio", "value": 0.33, "supply": "VCC"}))
    with pytest.raises(sizing.SizingError, match="sef_cascode is not one ratio"):
        bias.sizes(changed(sef_cascode={"law": "ratio", "value": 0.49, "supply": "VCC", "sleep_law": "ratio",
                                        "sleep_value": 0.4}))


def test_two_taps_at_one_level_fail():
    line = dict(POINT["bias"]["lines"]["sef_cascode"])
    line["value"] = POINT["bias"]["lines"]["out_cascode"]["value"]
    with pytest.raises(sizing.SizingError, match="two keep-alive taps at one level"):
        bias.sizes(changed(sef_cascode=line))


def test_cascode_high_at_the_pmos_gate_fails():
    line = dict(POINT["bias"]["lines"]["cascode_high"])
    line["value"] = bias.GATE_SLEEP_RATIO
    with pytest.raises(sizing.SizingError, match="gate from the tap above VKH"):
        bias.sizes(changed(cascode_high=line))
    line["value"] = bias.GATE_SLEEP_RATIO + 0.005
    with pytest.raises(sizing.SizingError, match="gate from the tap above VKH"):
        bias.sizes(changed(cascode_high=line))


def test_string_design_out_of_reach_fails():
    nominal = devices.load().at("tt")
    with pytest.raises(sizing.SizingError, match="cannot give"):
        bias.string_design(0.2, bias.SINK_MA, 1, nominal, 3.3)


def test_netlist_ports_and_rail():
    text = netlist.render("tha_bias", POINT)
    assert ".subckt tha_bias VTS VTB VTO VTK VCB VCO VKC VKH VCH VOT EN END ENB VDD VCC GND" in text
    assert "XMP1 M G1 VCC VCC sg13_lv_pmos" in text
    assert "XMP2 VR PG M M sg13_lv_pmos" in text
    for port in bias.TAIL_LINES:
        assert f"XQF{port} VKH D {port} GND npn13G2" in text


# The bias bench's probe list, read from a cell's netlist

CELL = """.subckt cell A B GND
XQ1 A B N1 GND npn13G2 Nx=1
XR1 N1 GND GND rppd w=1u l=1u b=0
XQ2 N1 A GND GND npn13G2 Nx=2
.ends cell
"""


def test_probes_map_ports_and_inner_nodes():
    found = benches.npn_probes(CELL, "xb", ["na", "nb", "0"])
    assert found == [("xb.xq1", "v(na)", "v(xb.n1)"), ("xb.xq2", "v(xb.n1)", "0")]


def test_probes_of_a_garbled_netlist_fail():
    with pytest.raises(sizing.SizingError, match="no subcircuit"):
        benches.npn_probes("XQ1 A B C GND npn13G2 Nx=1\n", "xb", ["a", "b", "0"])
    with pytest.raises(sizing.SizingError, match="2 nets for 3 ports"):
        benches.npn_probes(CELL, "xb", ["a", "0"])


def test_switch_resistance_at_its_drop():
    facts = devices.load().at("tt")
    linear = facts.nmos_ron_ohm(1.0)
    assert bias.switch_ohm(facts, 1.0, 1e-9) == pytest.approx(linear, rel=1e-6)
    # half the knee across the switch doubles it
    current = bias.RON_KNEE_V / 2 / linear * 1e3
    assert bias.switch_ohm(facts, 1.0, current) == pytest.approx(2 * linear, rel=1e-6)


def test_divider_tap_against_a_hand_calculation():
    facts = devices.load().at("tt")
    design = {"r_divider": 10.0, "divider_switch_w": 1e6}
    # a switch of a metre has no resistance left: 1 V over 8 k and 2 k, 0.1 mA into the tap
    assert bias.divider_tap_v(facts, 1.0, design, 0.2, 1.0, 0.0) == pytest.approx(0.2, rel=1e-4)
    assert bias.divider_tap_v(facts, 1.0, design, 0.2, 1.0, 0.1) == pytest.approx(0.2 + 0.1 * 1.6, rel=1e-4)


def test_line_loads_and_the_high_followers_current():
    loads = bias.line_loads_ma(POINT)
    tails = bias.line_tails(POINT)
    assert sum(loads[name] for name in ("VTS", "VTB", "VTO", "VTK")) == pytest.approx(
        sum(tail["count"] * tail["current"] for tail in tails if tail["line"] != "vch"), rel=1e-9)
    facts = devices.load().at("tt")
    high = bias.follower_ma("VKH", loads, facts)
    assert high > 9 * bias.SINK_MA
    assert high > bias.follower_ma("VKC", loads, facts) > bias.SINK_MA
