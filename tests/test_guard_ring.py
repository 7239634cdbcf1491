import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases import guard_ring_layouts as layouts
from pantas.layout import guard_ring

ROOT = Path(__file__).resolve().parent.parent
REAL_GDS = ROOT / "build" / "gds" / "tha_sef.gds"
REAL_CELL = "tha_sef"
REAL_SOURCES = [ROOT / "sizing" / "tha.toml", ROOT / "pantas" / "sizing.py", ROOT / "pantas" / "cells" / "sef.py",
                *sorted((ROOT / "pantas" / "layout").glob("*.py"))]


def run(tmp_path, **options):
    path = layouts.draw(tmp_path / "case.gds", **options)
    return guard_ring.check(path, layouts.CELL)


def test_good_ring_passes(tmp_path):
    assert run(tmp_path) == []


def test_second_ring_without_followers_is_ignored(tmp_path):
    assert run(tmp_path, second_ring=True) == []


def test_uncontacted_device_rings_inside_pass(tmp_path):
    assert run(tmp_path, device_rings=True) == []


def test_device_ring_merged_into_guard_ring_passes(tmp_path):
    assert run(tmp_path, device_rings=True, moved={"QFP": (3.5, 3.5)}) == []


def test_device_rings_alone_are_no_guard_ring(tmp_path):
    failures = run(tmp_path, device_rings=True, no_ring=True)
    assert any("has no Cont" in failure for failure in failures), failures


def test_tie_through_the_via_stack_to_topmetal1_passes(tmp_path):
    assert run(tmp_path, ground_level=5) == []


BAD = {
    "ring_gap": ({"ring_gap": True}, "ptap ring round QFP, QFN, QGP, QGN is open at (29.000, 11.000)-(30.000, 11.500) um"),
    "metal_gap": ({"metal_gap": True}, "Metal1 over the guard ring is open at (14.900, 23.100)-(15.100, 23.900) um"),
    "contact_gap": ({"contact_gap": 5.0}, "guard ring runs more than 2.00 um without Cont at"),
    "no_contacts": ({"contacts": False}, "has no Cont"),
    "untied": ({"tie": None}, "is not connected to GND"),
    "tied_to_vcc": ({"tie": "VCC"}, "is on net VCC, not GND"),
    "tie_through_mim": ({"ground_level": 5, "over_mim": True}, "is not connected to GND"),
    "follower_outside": ({"moved": {"QGN": (36.0, 16.0)}}, "follower QGN at (36.000, 16.000) um is not inside a closed ptap ring"),
    "split_rings": ({"second_ring": True, "moved": {"QGN": (47.0, 16.0)}}, "guard ring at (40.000, 0.000)-(54.000, 24.000) um has no Cont"),
    "ring_in_nwell": ({"nwell": True}, "no ptap"),
    "no_ring": ({"no_ring": True}, "no ptap"),
    "missing_follower": ({"omit": ("QGN",)}, "no follower label QGN on TEXT 63/0"),
    "no_followers": ({"omit": tuple(layouts.FOLLOWERS)}, "no follower label (QFP, QFN, QGP, QGN)"),
    "no_ground_label": ({"ground_purpose": None}, "no GND port label"),
    "ground_on_pin_purpose": ({"ground_purpose": 2}, "GND text at (-4.000, 12.000) um on 10/2 is not read"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_ring_fails(tmp_path, case):
    options, expected = BAD[case]
    failures = run(tmp_path, **options)
    assert any(expected in failure for failure in failures), failures


@pytest.mark.parametrize("case", ["metal_gap", "contact_gap", "untied", "tied_to_vcc", "follower_outside"])
def test_single_defect_gives_one_failure(tmp_path, case):
    options, _ = BAD[case]
    assert len(run(tmp_path, **options)) == 1


def test_ground_text_off_metal_is_named(tmp_path):
    failures = run(tmp_path, **layouts.CASES["ground_off_metal"])
    assert failures == [
        "no GND port label on a metal: the kit's LVS reads port labels from "
        "8/25, 10/25, 30/25, 50/25, 67/25, 126/25, 134/25; "
        "the GND text at (-10.000, 12.000) um on 10/25 lies on no metal"
    ]


# open ptap only

NO_HOLE = f"no closed ptap ring in {layouts.CELL}: no ptap shape has a hole"
ALL = ", ".join(layouts.FOLLOWERS)

OPEN = {
    "ring_gap": ({"ring_gap": True}, f"ptap ring round {ALL} is open at (29.000, 11.000)-(30.000, 11.500) um"),
    "open_l": (layouts.CASES["open_l"], f"ptap at (0.000, 0.000)-(30.000, 24.000) um does not close round {ALL}"),
    "nested_open": (layouts.CASES["nested_open"], f"ptap ring round {ALL} is open at (3.000, 11.000)-(4.000, 11.500) um"),
}


@pytest.mark.parametrize("case", OPEN)
def test_open_ptap_gives_exact_failures(tmp_path, case):
    options, expected = OPEN[case]
    assert run(tmp_path, **options) == [NO_HOLE, expected]


# The tightest bounding box is wanted whichever shape the merge lists first, so both orders are drawn.
TIGHTEST = {
    "interleaved_narrow_down": (["(-6.000, -8.000)-(36.000, 32.000) um", "(5.000, 2.000)-(25.000, 35.000) um"],
                                "(12.000, 2.000)-(18.000, 3.000) um"),
    "interleaved_narrow_up": (["(5.000, -11.000)-(25.000, 22.000) um", "(-6.000, -8.000)-(36.000, 32.000) um"],
                              "(12.000, 21.000)-(18.000, 22.000) um"),
}


@pytest.mark.parametrize("case", TIGHTEST)
def test_tightest_open_shape_is_reported(tmp_path, case):
    listed, gap = TIGHTEST[case]
    path = layouts.draw(tmp_path / "case.gds", **layouts.CASES[case])
    flat = guard_ring.FlatCell(*guard_ring.load(path, layouts.CELL))
    assert [flat.box(polygon.bbox()) for polygon in flat.ptap().each()] == listed

    assert guard_ring.check(path, layouts.CELL) == [NO_HOLE, f"ptap ring round {ALL} is open at {gap}"]


# The tab's Metal1 is one plain rectangle, so its check probes a shape that decomposes into a single trapezoid.
def test_tab_metal1_tied_through_metal2_passes(tmp_path):
    assert run(tmp_path, **layouts.CASES["tab_tied"]) == []


def test_floating_tab_metal1_fails(tmp_path):
    assert run(tmp_path, **layouts.CASES["tab_floating"]) == [
        "guard ring Metal1 near (-1.300, 5.000) um is not connected to GND"
    ]


@pytest.mark.parametrize("gap, passes", [
    (guard_ring.MAX_UNCONTACTED - 0.01, True),
    (guard_ring.MAX_UNCONTACTED, True),
    (guard_ring.MAX_UNCONTACTED + 0.01, False),
])
def test_contact_spacing_limit(tmp_path, gap, passes):
    failures = run(tmp_path, contact_gap=gap)
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1 and "without Cont" in failures[0], failures


# Round a corner the run is measured on Manhattan paths hugging the inner corner, so it may exceed the limit by up to a Cont width.
@pytest.mark.parametrize("run_length, passes", [
    (guard_ring.MAX_UNCONTACTED - 0.01, True),
    (guard_ring.MAX_UNCONTACTED + layouts.CONTACT + 0.05, False),
])
def test_contact_spacing_round_a_corner(tmp_path, run_length, passes):
    failures = run(tmp_path, corner_run=run_length)
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1 and "without Cont" in failures[0], failures


def test_other_followers_can_be_named(tmp_path):
    path = layouts.draw(tmp_path / "case.gds")
    assert guard_ring.check(path, layouts.CELL, ("QFP", "QGN")) == []
    assert "no follower label QXX on TEXT 63/0" in guard_ring.check(path, layouts.CELL, ("QFP", "QXX"))


# command line

def test_main_passes_good_ring(tmp_path, capsys):
    path = layouts.draw(tmp_path / "good.gds")
    assert guard_ring.main([str(path), layouts.CELL]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "guard ring: pass"


def test_main_counts_failures(tmp_path, capsys):
    path = layouts.draw(tmp_path / "bad.gds", tie=None, metal_gap=True)
    assert guard_ring.main([str(path), layouts.CELL]) != 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "guard ring: FAIL (2)"
    assert len(lines) == 3


def test_main_fails_on_missing_gds(tmp_path, capsys):
    assert guard_ring.main([str(tmp_path / "none.gds"), layouts.CELL]) != 0
    out = capsys.readouterr().out
    assert "no GDS file at" in out
    assert out.splitlines()[-1] == "guard ring: FAIL (1)"


def test_main_fails_on_garbage_gds(tmp_path, capsys):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert guard_ring.main([str(path), layouts.CELL]) != 0
    out = capsys.readouterr().out
    assert "cannot read GDS" in out
    assert out.splitlines()[-1] == "guard ring: FAIL (1)"


def test_main_fails_on_missing_cell(tmp_path, capsys):
    path = layouts.draw(tmp_path / "good.gds")
    assert guard_ring.main([str(path), "no_such_cell"]) != 0
    out = capsys.readouterr().out
    assert "no cell no_such_cell in" in out
    assert out.splitlines()[-1] == "guard ring: FAIL (1)"


def test_module_runs_from_the_shell(tmp_path):
    path = layouts.draw(tmp_path / "untied.gds", tie=None)
    result = subprocess.run([sys.executable, "-m", "pantas.layout.guard_ring", str(path), layouts.CELL],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines()[-1] == "guard ring: FAIL (1)"


# the real cell

def fresh(gds, sources):
    """gds, once it is known to exist and to be no older than any of its sources."""
    assert gds.is_file(), f"{gds} is missing: build the layout first (make layout)"
    missing = [str(source) for source in sources if not source.is_file()]
    assert not missing, f"sources of {gds} are missing: {', '.join(missing)}"
    drawn = gds.stat().st_mtime_ns
    newer = [str(source) for source in sources if source.stat().st_mtime_ns > drawn]
    assert not newer, f"{gds} is older than {', '.join(newer)}: redraw it (make layout)"
    return gds


def real_gds():
    return fresh(REAL_GDS, REAL_SOURCES)


def dated(path, seconds):
    path.write_text("")
    os.utime(path, (seconds, seconds))
    return path


@pytest.mark.parametrize("drawn, stale", [(2000, []), (1000, []), (950, ["sef.py"]), (500, ["sef.py", "tha.toml"])])
def test_gds_older_than_a_source_is_refused(tmp_path, drawn, stale):
    sources = [dated(tmp_path / "sef.py", 1000), dated(tmp_path / "tha.toml", 900)]
    gds = dated(tmp_path / "tha_sef.gds", drawn)
    if not stale:
        assert fresh(gds, sources) == gds
        return
    with pytest.raises(AssertionError) as refused:
        fresh(gds, sources)
    listed = ", ".join(str(tmp_path / name) for name in stale)
    assert f"{gds} is older than {listed}: redraw it (make layout)" in str(refused.value)


def test_missing_gds_is_refused(tmp_path):
    sources = [dated(tmp_path / "sef.py", 1000)]
    with pytest.raises(AssertionError, match="tha_sef.gds is missing"):
        fresh(tmp_path / "tha_sef.gds", sources)


def test_missing_source_is_refused(tmp_path):
    gds = dated(tmp_path / "tha_sef.gds", 2000)
    with pytest.raises(AssertionError, match="sources of .* are missing: .*sef.py"):
        fresh(gds, [tmp_path / "sef.py"])


def test_real_sources_are_the_makefiles():
    done = subprocess.run(["make", "-qp", "build/gds/tha_sef.gds"], cwd=ROOT, capture_output=True, text=True)
    rules = [line for line in done.stdout.splitlines() if line.startswith("build/gds/tha_sef.gds:")]
    assert len(rules) == 1, done.stderr
    assert sorted(ROOT / name for name in rules[0].split(":", 1)[1].split()) == sorted(REAL_SOURCES)


def real_cell():
    layout, cell = guard_ring.load(real_gds(), REAL_CELL)
    cell.flatten(-1, True)
    flat = guard_ring.FlatCell(layout, cell)
    name, point = flat.followers(list(guard_ring.FOLLOWERS))[0]
    contacts = flat.region(layouts.CONT)
    rings = [ring for ring in flat.ptap().each() if guard_ring.in_hole(ring, point)
             and not (contacts & db.Region(ring)).is_empty()]
    assert rings, f"no contacted ptap ring holds {name} in the real cell"
    return layout, cell, flat, rings[0], [(name, point)]


def replace(layout, cell, layer, region):
    shapes = cell.shapes(layout.layer(*layer))
    shapes.clear()
    shapes.insert(region)


def test_real_cell_passes():
    assert guard_ring.check(real_gds(), REAL_CELL) == []


def test_real_cell_with_cut_ring_fails(tmp_path):
    layout, cell, flat, ring, held = real_cell()

    # Cut the contacted ring in a 1 um band from its outer edge to the follower; the kit HBT's own ring stays, uncontacted.
    _, point = held[0]
    half = flat.to_dbu(0.5)
    band = db.Region(db.Box(ring.bbox().left - half, point.y - half, point.x, point.y + half)) & db.Region(ring)
    replace(layout, cell, layouts.ACTIV, flat.region(layouts.ACTIV) - band)

    path = tmp_path / "cut.gds"
    layout.write(str(path))
    failures = guard_ring.check(path, REAL_CELL)
    assert any("open" in failure or "has no Cont" in failure for failure in failures), failures


def test_real_cell_without_tie_fails(tmp_path):
    layout, cell, flat, ring, held = real_cell()

    # Trim the ring's Metal1 to the ring itself and drop the vias and labels on it, so no strap leaves the ring.
    footprint = db.Region(ring)
    contacts = flat.region(layouts.CONT) & footprint
    metal1 = flat.region((8, 0))
    ring_metal = guard_ring.merged(metal1).interacting(contacts)
    replace(layout, cell, (8, 0), (metal1 - ring_metal) + (ring_metal & footprint))
    replace(layout, cell, (19, 0), flat.region((19, 0)).not_interacting(ring_metal & footprint))
    labels = cell.shapes(layout.layer(8, 25))
    for shape in list(labels.each()):
        if shape.is_text() and ring.inside(shape.text.position()):
            labels.erase(shape)

    path = tmp_path / "untied.gds"
    layout.write(str(path))
    failures = guard_ring.check(path, REAL_CELL)
    assert any(guard_ring.GROUND in failure for failure in failures), failures
