import pytest

from pantas import simulate


def test_values_parsed():
    found = simulate.values("gain_db = -3.01e+00\nnot a value\nnoise = nan\nbw = 1.2e10 at=4\n")
    assert found == {"gain_db": -3.01, "bw": 1.2e10}


def test_deck_error_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="ngspice failed"):
        simulate.run("* broken\nr1 a 0 1k\n.control\nop\nprint v(nothere)\n.endc\n.end\n", tmp_path)


def test_failed_measure_fails(tmp_path):
    deck = "* measure\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nmeas dc x find v(a) at=5\n.endc\n.end\n"
    with pytest.raises(simulate.SimulationError):
        simulate.run(deck, tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(simulate.SimulationError, match="not on PATH"):
        simulate.run("* x\n.end\n", tmp_path)


def test_plain_run(tmp_path):
    found = simulate.run("* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n", tmp_path)
    assert found["half"] == pytest.approx(1.0)
