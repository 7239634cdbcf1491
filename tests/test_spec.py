import pytest

from pantas import spec

LIMITS = spec.LIMITS.read_text()


def write(tmp_path, text):
    path = tmp_path / "tha.limits.toml"
    path.write_text(text)
    return path


def test_corners_read_from_locked_file():
    found = spec.load()
    assert [corner.name for corner in found.corners] == [
        "tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "skew_cap_low", "skew_cap_high"]
    ss_cold = found.corner("ss_cold")
    assert (ss_cold.vcc, ss_cold.temp_c, ss_cold.hbt, ss_cold.clock_cm_below_vcc) == (3.135, -40.0, "wcs", 0.8)
    assert found.corner("skew_cap_low").cap == "bcs" and found.corner("skew_cap_low").res == "typ"


def test_limits_read_from_locked_file():
    found = spec.load()
    assert found.limit("hbt_vce") == 1.5
    assert found.limit("track_bandwidth") == 12
    assert found.row("snr").stretch and found.row("snr").corners == ("tt", "ss_hot")


def test_library_lines():
    lines = spec.load().corner("ff_hot").library_lines("M")
    assert lines == [".lib M/cornerHBT.lib hbt_bcs", ".lib M/cornerMOSlv.lib mos_ff",
                     ".lib M/cornerRES.lib res_bcs", ".lib M/cornerCAP.lib cap_bcs"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="No such file"):
        spec.load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="tha.limits.toml"):
        spec.load(write(tmp_path, LIMITS.replace("[[corner]]", "[[corner]", 1)))


def test_unknown_process_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="process"):
        spec.load(write(tmp_path, LIMITS.replace('process = "ss"', 'process = "nokit"', 1)))


def test_missing_supply_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="vdd"):
        spec.load(write(tmp_path, LIMITS.replace("vdd = 3.135\n", "", 1)))


def test_missing_parameter_fails():
    corner = spec.Corner(name="x", process="tt", vcc=3.3, temp_c=27)
    with pytest.raises(spec.SpecError, match="clock_cm_below_vcc"):
        corner.clock_cm_below_vcc


def test_row_without_bound_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="neither min nor max"):
        spec.load(write(tmp_path, LIMITS.replace("min = 12\n", "", 1)))
