import collections
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from pantas import netlist, sizing

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
GENERATOR = ROOT / "pantas" / "layout" / "bias.py"
PIN, LABEL = 2, 25
MIM = (36, 0)
MODELS = {"rppd": "rppd", "npn13G2": "npn13G2", "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim"}


def start(folder, point):
    """The generator in KLayout on one sizing point, with a temporary folder of its own."""
    temporary = folder / "klayout_tmp"
    temporary.mkdir(parents=True, exist_ok=True)
    return subprocess.Popen(["klayout", "-zz", "-r", str(GENERATOR), "-rd", f"sizing={point}",
                             "-rd", f"out={folder / 'tha_bias.gds'}"],
                            env=dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(temporary)),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def point_with(folder, **changes):
    text = (ROOT / "sizing" / "tha.toml").read_text()
    start = text.index("\n[bias]\n")
    end = text.index("\n[", start + 1)
    table = text[start:end]
    for key, value in changes.items():
        table, count = re.subn(rf"(?m)^{key} = \S+", f"{key} = {value}", table)
        assert count == 1, key
    point = folder / "tha.toml"
    point.write_text(text[:start] + table + text[end:])
    return point


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The committed point and one with less keep-alive current, drawn side by side."""
    folder = tmp_path_factory.mktemp("bias")
    for name in ("committed", "divider"):
        (folder / name).mkdir()
    points = {"committed": ROOT / "sizing" / "tha.toml", "divider": point_with(folder / "divider", divider_ua=0.6)}
    runs = {name: start(folder / name, point) for name, point in points.items()}
    for name, process in runs.items():
        out, _ = process.communicate(timeout=600)
        assert process.returncode == 0, f"{name}: {out}"
    return {name: (point, folder / name / "tha_bias.gds") for name, point in points.items()}


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def drawn_devices(path):
    _, top = read(path)
    return collections.Counter(instance.cell.name.split("$")[0] for instance in top.each_inst())


def netlist_devices(point):
    text = netlist.render("tha_bias", sizing.load(point))
    models = re.findall(r"(?m)^X\S+ .* (rppd|npn13G2|sg13_lv_nmos|sg13_lv_pmos|cap_cmim)\b", text)
    return collections.Counter(MODELS[model] for model in models), text


def test_every_port_labelled_once_on_its_pin(drawn):
    _, path = drawn["committed"]
    layout, top = read(path)
    assert top.name == "tha_bias"

    ports = re.search(r"(?m)^\.subckt tha_bias (.*)$", (ROOT / "cells" / "tha_bias.spice").read_text()).group(1).split()
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL:
            continue
        pins = db.Region(top.shapes(layout.layer(info.layer, PIN)))
        for shape in top.shapes(index).each():
            if shape.is_text():
                spot = shape.text.trans.disp
                assert not pins.interacting(db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))).is_empty()
                labels.append(shape.text.string)
    assert sorted(labels) == sorted(ports)


def test_every_device_of_the_netlist_drawn(drawn):
    point, path = drawn["committed"]
    expected, text = netlist_devices(point)
    assert drawn_devices(path) == expected + collections.Counter(ntap1=3)

    caps = re.findall(r"cap_cmim w=([\d.]+)u l=([\d.]+)u", text)
    sides = sorted((float(width), float(length)) for width, length in caps)
    layout, top = read(path)
    mim = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(layout.layer(*MIM))).each()]
    assert sorted((round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3)) for box in mim) == sides


def test_keep_alive_current_redraws_the_divider(drawn):
    (committed, first), (changed, second) = drawn["committed"], drawn["divider"]
    segments = [netlist_devices(point)[0]["rppd"] for point in (committed, changed)]
    assert segments[1] > segments[0]
    assert [drawn_devices(path)["rppd"] for path in (first, second)] == segments

    (layout_a, top_a), (layout_b, top_b) = read(first), read(second)
    assert top_a.dbbox() != top_b.dbbox()
