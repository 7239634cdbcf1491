import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from pantas import sizing
from pantas.cells import clock
from pantas.layout.draw import GRID

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
GENERATOR = ROOT / "pantas" / "layout" / "clock.py"
NETLIST = ROOT / "cells" / "tha_clock.spice"
EMITTER_WINDOW = (33, 0)
MIM = (36, 0)
GATE_POLY = (5, 0)
ACTIV = (1, 0)
TEXT = (63, 0)
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}


def draw(folder, point):
    """The generator in KLayout with a temporary folder of its own; returns the run and the GDS it wrote."""
    temporary = Path(folder) / "klayout_tmp"
    temporary.mkdir(parents=True, exist_ok=True)
    out = Path(folder) / "tha_clock.gds"
    done = subprocess.run(["klayout", "-zz", "-r", str(GENERATOR), "-rd", f"sizing={point}", "-rd", f"out={out}"],
                          env=dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(temporary)),
                          capture_output=True, text=True, timeout=600)
    return done, out


def point_with(folder, **changes):
    """The committed sizing point with some sizes of the [clock] table changed."""
    text = (ROOT / "sizing" / "tha.toml").read_text()
    start = text.index("\n[clock]\n")
    end = text.index("\n[", start + 1)
    table = text[start:end]
    for key, value in changes.items():
        table, count = re.subn(rf"(?m)^{key} = \S+", f"{key} = {value}", table)
        assert count == 1, key
    point = Path(folder) / "tha.toml"
    point.write_text(text[:start] + table + text[end:])
    return point


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def boxes(path, layer):
    """Merged shapes of one layer as (width, height) in um."""
    layout, top = read(path)
    found = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
    return sorted((round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3)) for box in (p.bbox() for p in found.each()))


def gate_fingers(path):
    """Gate poly stripes over active area, one per finger of every power-down switch."""
    layout, top = read(path)
    gates = db.Region(top.begin_shapes_rec(layout.layer(*GATE_POLY)))
    active = db.Region(top.begin_shapes_rec(layout.layer(*ACTIV)))
    return (gates & active).count()


def devices(path):
    """Placed instances under each TEXT name, as boxes in um."""
    layout, top = read(path)
    names = [(shape.text.string, shape.text.trans.disp.to_dtype(layout.dbu)) for shape in top.shapes(layout.layer(*TEXT)).each()
             if shape.is_text()]
    found = {}
    for instance in top.each_inst():
        box = instance.dbbox()
        for name, spot in names:
            if box.contains(db.DPoint(spot.x, spot.y)):
                found.setdefault(name, []).append(box)
    return found


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    done, out = draw(tmp_path_factory.mktemp("committed"), ROOT / "sizing" / "tha.toml")
    assert done.returncode == 0, done.stdout + done.stderr
    return out


def test_cell_is_tha_clock_with_every_emitter_of_the_netlist(committed):
    _, top = read(committed)
    assert top.name == "tha_clock"
    emitters = sum(int(n) for n in re.findall(r"npn13G2 Nx=(\d+)", NETLIST.read_text()))
    assert len(boxes(committed, EMITTER_WINDOW)) == emitters


def test_every_port_is_labelled_once_on_metal(committed):
    ports = re.search(r"(?m)^\.subckt tha_clock (.*)$", NETLIST.read_text()).group(1).split()
    layout, top = read(committed)
    labels = []
    for number in METALS.values():
        metal = db.Region(top.shapes(layout.layer(number, 0)))
        for shape in top.shapes(layout.layer(number, 25)).each():
            spot = shape.text.trans.disp
            touch = db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))
            if shape.is_text() and not metal.interacting(touch).is_empty():
                labels.append(shape.text.string)
    assert sorted(labels) == sorted(ports)


@pytest.mark.parametrize("pair", [("Q1P", "Q1N"), ("RL1P", "RL1N"), ("QF1P", "QF1N"), ("QO2P", "QO2N"), ("QF2P", "QF2N"),
                                  ("QDP", "QDN"), ("CDP", "CDN"), ("Q3P", "Q3N"), ("RU2P", "RU2N"), ("MU1P", "MU1N")])
def test_each_stage_is_mirrored_about_its_axis(committed, pair):
    found = devices(committed)
    (p,), (n,) = found[pair[0]], found[pair[1]]
    axis = (p.center().x + n.center().x) / 2
    assert n == db.DBox(2 * axis - p.right, p.bottom, 2 * axis - p.left, p.top)


@pytest.mark.parametrize("stage", ["1", "2", "D", "3"])
def test_tail_sits_on_the_axis_of_its_pair(committed, stage):
    found = devices(committed)
    (p,), (n,), (tail,) = found[f"Q{stage}P"], found[f"Q{stage}N"], found[f"QT{stage}"]
    assert abs(tail.center().x - (p.center().x + n.center().x) / 2) <= GRID


def test_sizing_change_redraws_layout(tmp_path, committed):
    changes = {"delay_c": 40.0, "switch_w_cml3": 12.5}
    done, out = draw(tmp_path, point_with(tmp_path, **changes))
    assert done.returncode == 0, done.stdout + done.stderr

    side = clock.sizes(sizing.load())["delay_side"]
    assert boxes(committed, MIM) == [(side, side)] * 2
    changed = clock.sizes(sizing.load(tmp_path / "tha.toml"))["delay_side"]
    assert changed > side
    assert boxes(out, MIM) == [(changed, changed)] * 2

    # CML3's switch goes from four fingers to five
    assert gate_fingers(out) == gate_fingers(committed) + 1
