import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from pantas import sizing
from pantas.cells import sef, spa
from pantas.layout.draw import GRID

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
EMITTER_WINDOW = (33, 0)
MIM = (36, 0)
ACTIV = (1, 0)
GATE_POLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
GENERATOR = ROOT / "pantas" / "layout" / "sef.py"
SPA_GENERATOR = ROOT / "pantas" / "layout" / "spa.py"
TEXT = (63, 0)
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}


def start(folder, *arguments, generator=GENERATOR):
    """The layout generator in KLayout, with a temporary folder of its own."""
    temporary = Path(folder) / "klayout_tmp"
    temporary.mkdir(parents=True, exist_ok=True)
    return subprocess.Popen(["klayout", "-zz", "-r", str(generator), *arguments],
                            env=dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(temporary)),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish(process):
    out, _ = process.communicate(timeout=600)
    return subprocess.CompletedProcess(process.args, process.returncode, out, "")


def point_with(tmp_path, **changes):
    text = (ROOT / "sizing" / "tha.toml").read_text()
    start = text.index("\n[sef]\n")
    end = text.index("\n[", start + 1)
    table = text[start:end]
    for key, value in changes.items():
        table, count = re.subn(rf"(?m)^{key} = \S+", f"{key} = {value}", table)
        assert count == 1, key
    text = text[:start] + table + text[end:]
    point = tmp_path / "tha.toml"
    point.write_text(text)
    return point


def draw(tmp_path, **changes):
    point = point_with(tmp_path, **changes)
    out = tmp_path / "tha_sef.gds"
    return finish(start(tmp_path, "-rd", f"sizing={point}", "-rd", f"out={out}")), out


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def same_drawing(first, second):
    """Layers whose shapes differ between two GDS files."""
    (layout_a, cell_a), (layout_b, cell_b) = read(first), read(second)
    differ = []
    for info in {*layout_a.layer_infos(), *layout_b.layer_infos()}:
        region_a = db.Region(cell_a.begin_shapes_rec(layout_a.layer(info)))
        region_b = db.Region(cell_b.begin_shapes_rec(layout_b.layer(info)))
        if not (region_a ^ region_b).is_empty():
            differ.append(str(info))
    return differ


def shapes(path, layer):
    layout, cell = read(path)
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return [(round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3)) for box in (p.bbox() for p in region.each())]


def test_sizing_change_redraws_layout(tmp_path):
    done, out = draw(tmp_path, follower_nx=3, hold_cascode_nx=2, c_ff=2.0)
    assert done.returncode == 0, done.stdout + done.stderr

    # four followers of 3 emitters, eight switches of 1, four hold cascodes of 2, eight cascodes and tails of 2
    assert len(shapes(out, EMITTER_WINDOW)) == 4 * 3 + 8 * 1 + 4 * 2 + 8 * 2
    unit = sef.sizes(sizing.load())["c_hold_unit"]
    sides = sorted(set(shapes(out, MIM)))
    assert sides == [(2.0, 2.0), (unit, unit)]


def window_rows(path):
    """Centres of the emitter windows, row by row from the bottom, each row sorted by x."""
    layout, cell = read(path)
    region = db.Region(cell.begin_shapes_rec(layout.layer(*EMITTER_WINDOW)))
    rows = {}
    for box in (polygon.bbox() for polygon in region.each()):
        rows.setdefault(box.center().y, []).append(box.center().x * layout.dbu)
    return [sorted(rows[y]) for y in sorted(rows)]


def test_tail_and_cascode_of_other_widths_share_a_centre(tmp_path):
    done, out = draw(tmp_path, cascode_nx=4, tail_nx=1)
    assert done.returncode == 0, done.stdout + done.stderr
    tails, cascodes = window_rows(out)[:2]
    assert len(tails) == 4 and len(cascodes) == 16
    middles = [sum(cascodes[i:i + 4]) / 4 for i in range(0, 16, 4)]
    assert [round(x, 3) for x in tails] == [round(x, 3) for x in middles]


def power_switches(path):
    """Centres in x of the sg13_lv_nmos devices, each the Activ under its gate poly, in um."""
    layout, cell = read(path)

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))

    active = region(ACTIV)
    gates = (region(GATE_POLY) & active) - region(PSD) - region(NWELL) - region(THICK_OXIDE)
    boxes = [polygon.bbox() for polygon in active.interacting(gates).merged().each()]
    return sorted((box.left + box.right) / 2 * layout.dbu for box in boxes)


def branch_centres(row, outer, inner):
    """Mean x of some emitter windows of each branch in one row, in um. From the outer edge of a side inwards,
    a branch has outer windows to pass over and then inner ones to average."""
    branch = outer + inner
    assert len(row) == 4 * branch, row
    centres = []
    for sign in (-1, 1):
        outward = sorted((abs(x) for x in row if sign * x > 0), reverse=True)
        for first in range(0, len(outward), branch):
            picked = outward[first + outer:first + branch]
            centres.append(sign * sum(picked) / len(picked))
    return sorted(centres)


def assert_centred(switches, centres):
    assert len(switches) == 4, switches
    offsets = [round(switch - centre, 4) for switch, centre in zip(switches, centres)]
    assert all(abs(offset) <= GRID for offset in offsets), f"switches {switches}, centres {centres}, offsets {offsets}"


WIDE_SWITCHES = {"switch_nx": 2, "hold_cascode_nx": 3, "tail_nx": 3, "switch_w": 20.0, "switch_ng": 8}


@pytest.mark.parametrize("changes", [
    pytest.param({}, id="committed"),
    pytest.param(WIDE_SWITCHES, id="wide_switches", marks=pytest.mark.xfail(strict=True, reason=(
        "the column's stack, power switch included, lines up on the first emitters of the track and hold "
        "switches, so with switch_nx above 1 it sits (switch_nx - 1) / 2 emitter pitches outside their middle"))),
])
def test_power_switch_is_centred_under_its_switch_pair(tmp_path, changes):
    done, out = draw(tmp_path, **changes)
    assert done.returncode == 0, done.stdout + done.stderr
    counts = dict(sef.sizes(sizing.load()), **changes)

    pairs = branch_centres(window_rows(out)[2], counts["hold_cascode_nx"], 2 * counts["switch_nx"])
    assert_centred(power_switches(out), pairs)


@pytest.mark.parametrize("changes", [{}, WIDE_SWITCHES], ids=["committed", "wide_switches"])
def test_power_switch_is_centred_under_its_tail(tmp_path, changes):
    done, out = draw(tmp_path, **changes)
    assert done.returncode == 0, done.stdout + done.stderr
    counts = dict(sef.sizes(sizing.load()), **changes)

    tails = branch_centres(window_rows(out)[0], 0, counts["tail_nx"])
    assert_centred(power_switches(out), tails)


def test_array_of_other_size_is_refused(tmp_path):
    done, out = draw(tmp_path, c_hold_units=6)
    assert done.returncode != 0
    assert "c_hold_units" in done.stdout + done.stderr
    assert not out.exists()


def test_default_sizing_point_is_the_committed_one(tmp_path):
    out = tmp_path / "default.gds"
    done = finish(start(tmp_path / "default", "-rd", f"out={out}"))
    assert done.returncode == 0, done.stdout
    committed = tmp_path / "committed.gds"
    done = finish(start(tmp_path / "committed", "-rd", f"sizing={ROOT / 'sizing' / 'tha.toml'}", "-rd", f"out={committed}"))
    assert done.returncode == 0, done.stdout
    assert same_drawing(out, committed) == []


def test_two_layouts_drawn_at_once(tmp_path):
    committed = ROOT / "sizing" / "tha.toml"
    changed = point_with(tmp_path, follower_nx=3)
    points = {"first": committed, "second": changed, "third": committed}
    runs = {name: start(tmp_path / name, "-rd", f"sizing={point}", "-rd", f"out={tmp_path / name / 'tha_sef.gds'}")
            for name, point in points.items()}
    for name, process in runs.items():
        done = finish(process)
        assert done.returncode == 0, f"{name}: {done.stdout}"
    follower_nx = {"first": 2, "second": 3, "third": 2}
    for name in runs:
        assert len(shapes(tmp_path / name / "tha_sef.gds", EMITTER_WINDOW)) == 4 * follower_nx[name] + 8 * 1 + 4 * 1 + 8 * 2
    assert same_drawing(tmp_path / "first" / "tha_sef.gds", tmp_path / "third" / "tha_sef.gds") == []


def test_every_klayout_run_of_the_makefile_has_its_own_temporary_folder():
    targets = [f"build/gds/{cell}.gds" for cell in ("tha_sef", "tha_spa")]
    targets += [f"build/edge/{edge}/gds/{cell}.gds" for edge in ("low", "high") for cell in ("tha_sef", "tha_spa")]
    done = subprocess.run(["make", "-n", "-B", *targets], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    runs = [line for line in done.stdout.splitlines() if "klayout " in line]
    assert len(runs) == len(targets)
    for line in runs:
        assert re.match(r"tmp=\$\(mktemp -d\) && TMPDIR=\$tmp .*klayout -zz -r ", line), line


@pytest.fixture(scope="module")
def spa_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spa")
    out = folder / "tha_spa.gds"
    done = finish(start(folder, "-rd", f"sizing={ROOT / 'sizing' / 'tha.toml'}", "-rd", f"out={out}", generator=SPA_GENERATOR))
    assert done.returncode == 0, done.stdout
    return out


def spa_ports():
    text = (ROOT / "cells" / "tha_spa.spice").read_text()
    return re.search(r"(?m)^\.subckt tha_spa (.*)$", text).group(1).split()


def labelled_devices(path):
    """Every device instance with a name on the TEXT layer: its box and emitter window centres, in um."""
    layout, top = read(path)
    names = []
    for shape in top.shapes(layout.layer(*TEXT)).each():
        if shape.is_text():
            names.append((shape.text.string, shape.text.trans.disp.to_dtype(layout.dbu)))
    windows = layout.layer(*EMITTER_WINDOW)
    found = {}
    for instance in top.each_inst():
        box = instance.dbbox()
        region = db.Region(instance.cell.begin_shapes_rec(windows)).transformed(instance.cplx_trans)
        centres = [(window.center().x * layout.dbu, window.center().y * layout.dbu) for window in (p.bbox() for p in region.each())]
        for name, point in names:
            if box.contains(db.DPoint(point.x, point.y)):
                found.setdefault(name, []).append({"box": box, "windows": centres})
    return found


def test_spa_is_drawn_from_the_committed_sizing(spa_gds):
    layout, top = read(spa_gds)
    assert top.name == "tha_spa"

    # every emitter of the schematic, and the two dummies of half a main pair each
    counts = sum(int(n) for n in re.findall(r"npn13G2 Nx=(\d+)", (ROOT / "cells" / "tha_spa.spice").read_text()))
    main_nx = spa.sizes(sizing.load())["main_nx"]
    assert len(shapes(spa_gds, EMITTER_WINDOW)) == counts + 2 * (main_nx // 2)


def test_every_spa_port_is_labelled_on_metal(spa_gds):
    layout, top = read(spa_gds)
    labelled = set()
    for number in METALS.values():
        metal = db.Region(top.shapes(layout.layer(number, 0)))
        for shape in top.shapes(layout.layer(number, 25)).each():
            spot = shape.text.trans.disp
            if shape.is_text() and not metal.interacting(db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))).is_empty():
                labelled.add(shape.text.string)
    assert set(spa_ports()) <= labelled, set(spa_ports()) - labelled


def test_main_pairs_in_common_centroid_between_dummies(spa_gds):
    devices = labelled_devices(spa_gds)
    assert len(devices["dummy"]) == 2
    row_y = devices["dummy"][0]["windows"][0][1]
    row = [(device["box"].center().x, name) for name, placed in devices.items() for device in placed
           if device["windows"] and device["windows"][0][1] == row_y and (name == "dummy" or name.startswith("QM"))]
    order = [name for _, name in sorted(row)]
    assert order == ["dummy", "QMFP", "QMFN", "QMSP", "QMSN", "QMSN", "QMSP", "QMFN", "QMFP", "dummy"]

    everything = [x for _, placed in devices.items() for device in placed for x, y in device["windows"] if y == row_y]
    middle = (min(everything) + max(everything)) / 2
    for name in ("QMFP", "QMFN", "QMSP", "QMSN"):
        windows = [x for device in devices[name] for x, _ in device["windows"]]
        assert abs(sum(windows) / len(windows) - middle) <= GRID, name


@pytest.mark.parametrize("pair", [("QCP", "QCN"), ("QQP", "QQN"), ("QXP", "QXN"), ("QAFP", "QAFN"), ("QASP", "QASN"),
                                  ("RLP", "RLN"), ("RMFP", "RMFN"), ("RMSP", "RMSN"), ("RAFP", "RAFN"), ("RASP", "RASN")],
                         ids=lambda pair: pair[0][:-1])
def test_side_n_is_the_mirror_image_of_side_p(spa_gds, pair):
    _, top = read(spa_gds)
    axis = top.dbbox().center().x
    devices = labelled_devices(spa_gds)
    (p,), (n,) = devices[pair[0]], devices[pair[1]]
    assert n["box"] == db.DBox(2 * axis - p["box"].right, p["box"].bottom, 2 * axis - p["box"].left, p["box"].top)
    mirrored = sorted((round(2 * axis - x, 3), round(y, 3)) for x, y in p["windows"])
    assert mirrored == sorted((round(x, 3), round(y, 3)) for x, y in n["windows"])
