import os
import re
import subprocess
from pathlib import Path

import klayout.db as db

from pantas import sizing

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
EMITTER_WINDOW = (33, 0)
MIM = (36, 0)


def draw(tmp_path, **changes):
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
    out = tmp_path / "tha_sef.gds"
    done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "pantas" / "layout" / "sef.py"),
                           "-rd", f"sizing={point}", "-rd", f"out={out}"],
                          env=dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH)), capture_output=True, text=True)
    return done, out


def shapes(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return [(round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3)) for box in (p.bbox() for p in region.each())]


def test_sizing_change_redraws_layout(tmp_path):
    done, out = draw(tmp_path, follower_nx=3, hold_cascode_nx=2, c_ff=2.0)
    assert done.returncode == 0, done.stdout + done.stderr

    # four followers of 3 emitters, eight switches of 1, four hold cascodes of 2, eight cascodes and tails of 2
    assert len(shapes(out, EMITTER_WINDOW)) == 4 * 3 + 8 * 1 + 4 * 2 + 8 * 2
    unit = sizing.sef(sizing.load())["c_hold_unit"]
    sides = sorted(set(shapes(out, MIM)))
    assert sides == [(2.0, 2.0), (unit, unit)]


def test_array_of_other_size_is_refused(tmp_path):
    done, out = draw(tmp_path, c_hold_units=6)
    assert done.returncode != 0
    assert "c_hold_units" in done.stdout + done.stderr
    assert not out.exists()
