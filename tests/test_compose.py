import math

import numpy as np
import pytest

from pantas import compose, devices, measure, simulate, sizing, spec
from pantas.equations import preamp
from pantas.equations.hbt import emitter_resistance_ohm
from tests.cases import pair_plain

POINT = sizing.load()
TT = spec.load().corner("tt")
NOMINAL = devices.load().at("tt")
BUILT = (-0.84, 0.058, -0.75)
ALONE = (-0.94, 0.12, 0.36)


def table(path, built=BUILT, alone=ALONE, span=0.3, points=121, drops=(0.507, 0.478), even=(0.0, 0.0)):
    x = np.linspace(-span, span, points)
    rows = ["v-sweep built alone built_drop alone_drop"]
    for value in x:
        y = [sum(a * value ** (2 * k + 1) for k, a in enumerate(coefficients)) + even[0] + even[1] * value ** 2
             for coefficients in (built, alone)]
        rows.append(f"{value:.12e} {y[0]:.12e} {y[1]:.12e} {drops[0]:.12e} {drops[1]:.12e}")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_fit_recovers_a_synthetic_polynomial(tmp_path):
    found = compose.read(table(tmp_path / "t.txt"))
    assert found.built == pytest.approx(BUILT, rel=1e-6)
    assert found.alone == pytest.approx(ALONE, rel=1e-6)
    # I_M / I_A from the load drops: 0.478 / (0.507 - 0.478)
    assert found.ratio == pytest.approx(16.483, rel=1e-4)
    assert found.a1_loss_db == pytest.approx(20 * math.log10(0.94 / 0.84))
    assert found.a3_residual_db == pytest.approx(20 * math.log10(0.058 / 0.12))
    assert compose.failures(found) == []


def test_offset_and_even_terms_leave_the_odd_fit(tmp_path):
    found = compose.read(table(tmp_path / "t.txt", even=(0.9e-3, 0.02)))
    assert found.built == pytest.approx(BUILT, rel=1e-6)
    assert found.alone == pytest.approx(ALONE, rel=1e-6)
    assert found.offset_v == pytest.approx(0.9e-3, rel=1e-6)


def test_sweep_not_mirrored_fails(tmp_path):
    path = table(tmp_path / "t.txt")
    lines = path.read_text().splitlines()
    fields = lines[10].split()
    fields[0] = f"{float(fields[0]) + 1e-4:.12e}"
    lines[10] = " ".join(fields)
    path.write_text("\n".join(lines))
    with pytest.raises(compose.CompositionError, match="not mirrored"):
        compose.read(path)


@pytest.mark.parametrize("index", [0, 1])
def test_just_past_the_limit_each_way(index):
    alone = list(ALONE)
    for scale, passes in ((1 - 1e-9, True), (1 + 1e-9, False)):
        built = list(ALONE)
        built[index] = alone[index] * scale
        other = 1 - index
        built[other] = alone[other] * 0.5
        reasons = compose.failures(compose.Composition(tuple(built), tuple(alone), 17.0))
        assert (reasons == []) is passes
        if not passes:
            assert reasons == [f"the auxiliary branch raises |a{2 * index + 1}| from {abs(alone[index]):.6g} "
                               f"to {abs(built[index]):.6g}"]


def test_equal_coefficients_fail():
    assert len(compose.failures(compose.Composition(ALONE, ALONE, 17.0))) == 2


@pytest.mark.parametrize("built", [(-0.84, 0.13, 0.0), (-0.95, 0.05, 0.0)])
def test_only_one_coefficient_falling_fails(built):
    reasons = compose.failures(compose.Composition(built, ALONE, 17.0))
    assert len(reasons) == 1


def test_additive_branch_fails_both(tmp_path):
    found = compose.read(table(tmp_path / "t.txt", built=(-1.04, 0.19, 0.1)))
    assert len(compose.failures(found)) == 2


def test_sign_does_not_decide():
    flipped = tuple(-value for value in BUILT)
    assert compose.failures(compose.Composition(flipped, ALONE, 17.0)) == []


# missing and garbled output

def test_missing_table_fails(tmp_path):
    with pytest.raises(compose.CompositionError, match="No such file"):
        compose.read(tmp_path / "none.txt")


def test_garbled_line_fails(tmp_path):
    path = table(tmp_path / "t.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(compose.CompositionError, match="is not all numbers"):
        compose.read(path)


def test_truncated_line_fails(tmp_path):
    path = table(tmp_path / "t.txt")
    path.write_text(path.read_text()[:-20])
    with pytest.raises(compose.CompositionError, match="fields"):
        compose.read(path)


def test_missing_column_fails(tmp_path):
    path = table(tmp_path / "t.txt")
    path.write_text(path.read_text().replace("alone_drop", "other"))
    with pytest.raises(compose.CompositionError, match="lacks alone_drop"):
        compose.read(path)


def test_short_sweep_fails(tmp_path):
    with pytest.raises(compose.CompositionError, match="not \\+-0.3 V"):
        compose.read(table(tmp_path / "t.txt", span=0.25))


def test_no_auxiliary_current_fails(tmp_path):
    with pytest.raises(compose.CompositionError, match="do not show an auxiliary current"):
        compose.read(table(tmp_path / "t.txt", drops=(0.478, 0.478)))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(compose.CompositionError, match="is missing"):
        compose.run(tmp_path / "none.spice", POINT, TT, NOMINAL, tmp_path / "run")


def test_failed_simulation_fails(tmp_path):
    cell = tmp_path / "tha_spa.spice"
    cell.write_text(".subckt tha_spa INP INN OUTP OUTN CKP CKN VQC VTM VTA EN VCC GND\n.ends tha_spa\n")
    with pytest.raises((compose.CompositionError, simulate.SimulationError)):
        compose.run(cell, POINT, TT, NOMINAL, tmp_path / "run")


# second opinion: one degenerated pair against the architecture's a1 and a3

def test_one_pair_against_the_formula(tmp_path):
    tail_ma, resistor, nx = 1.6, 262.7, 2
    simulate.run(pair_plain.deck(TT, simulate.MODELS, tail_ma, resistor, 4.0, nx, compose.SPAN_V, compose.STEP_V), tmp_path)
    found = measure.read_wrdata(tmp_path / "pair.txt", ["v-sweep", "out"])
    a1, a3, _ = measure.odd_fit(found["v-sweep"], found["out"], compose.ORDER)
    device = emitter_resistance_ohm(nx)
    resistance = sizing.rppd_resistance(sizing.rppd_length(resistor, 4.0), 4.0)
    # run of 2026-12-20: a1 0.3% and a3 2% above the formula
    assert a1 == pytest.approx(preamp.a1_a_per_v(tail_ma * 1e-3, resistance, device_ohm=device), rel=0.02)
    assert a3 == pytest.approx(preamp.a3_a_per_v3(tail_ma * 1e-3, resistance, device_ohm=device), rel=0.1)


def test_committed_cell_beside_its_equations(tmp_path):
    found = compose.run(sizing.ROOT / "cells" / "tha_spa.spice", POINT, TT, NOMINAL, tmp_path)
    expected = compose.equations(POINT)
    assert compose.failures(found) == []
    # run of 2026-12-20 at tt: ratio 16.96 against 17.25, a1 loss 1.01 dB against 1.00 dB
    assert found.ratio == pytest.approx(expected["ratio"], rel=0.03)
    assert found.a1_loss_db == pytest.approx(expected["a1_loss_db"], abs=0.1)
    assert found.built[0] < 0 < found.built[1]
