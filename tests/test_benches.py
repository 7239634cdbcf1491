import re

import pytest

from pantas import sizing
from pantas.cells import sef

ROOT = sizing.ROOT
POINT = sizing.load()
SIZES = sef.sizes(POINT)
BENCHES = ["benches/sef.sp", "benches/sef_tran.sp"]


def parameters(text):
    found = {}
    for line in re.findall(r"(?m)^\.param (.*)$", text):
        for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
            found[name] = value
    return found


@pytest.mark.parametrize("bench", BENCHES)
def test_tail_replica_is_the_cells_emitter_resistor(bench):
    text = (ROOT / bench).read_text()
    replica = re.search(r"(?m)^xrb \S+ \S+ \S+ rppd w=(\S+)u l=(\S+)u", text)
    assert replica, "no tail replica resistor"
    assert float(replica[1]) == SIZES["r_emitter_w"]
    assert float(replica[2]) == SIZES["r_emitter_l"]


@pytest.mark.parametrize("bench", BENCHES)
def test_cascode_line_follows_the_hand_point(bench):
    ratio = POINT["bias"]["lines"]["sef_cascode"]["value"]
    assert parameters((ROOT / bench).read_text())["vcb"] == f"{{{ratio}*vdd}}"


def test_drive_levels_follow_the_hand_point():
    found = parameters((ROOT / "benches/sef.sp").read_text())
    bias = SIZES["bias"]
    assert found["vin"] == f"{{vdd-{bias['input_below_vcc']}}}"
    assert found["vckh"] == f"{{vdd-{bias['clock_high_below_vcc']}}}"
    low = round(bias["clock_high_below_vcc"] + bias["clock_swing"], 3)
    assert found["vckl"] == f"{{vdd-{low}}}"



@pytest.mark.parametrize("bench", BENCHES)
def test_hold_cascode_line_follows_the_hand_point(bench):
    text = (ROOT / bench).read_text()
    follower = re.search(r"(?m)^xqh vcc vcc vch 0 npn13G2 Nx=(\d+)$", text)
    sink = re.search(r"(?m)^ich vch 0 (\S+)u$", text)
    assert follower and sink, "no hold-cascode line"
    assert int(follower[1]) == POINT["bias"]["hold_cascode_line_nx"]
    assert float(sink[1]) * 1e-3 == pytest.approx(POINT["bias"]["hold_cascode_line"])
