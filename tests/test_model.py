# ---------------------------------------------------------------
# test_model.py  model parameters, linearisation and Icarus runs
# ---------------------------------------------------------------

import math
import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches.model_blocks import (LAG_HZ, SWEEP_HZ, TABLES, BlockError, Parameters, at_frequency, cross, fit_core,
                                  fitted, matrix, operating_point, poles, read_tables, sense_current, terms_only,
                                  unit_currents)
from benches.model_records import F0_NOMINAL, F0_UNITS, at_codes, read_parameters

ROOT = Path(__file__).resolve().parents[1]

# the typical corner's figures, rounded
TYPICAL = Parameters(if1=4.136e-6, if2=8.32e-7, if3=3.577e-7, if4=7.154e-8, iq=4.438e-6,
                     c1=13.89e-12, c2=10.94e-12, c1c=13.90e-12, c2c=10.78e-12, c12=-23e-15, c21=11e-15,
                     g1r=-0.29e-6, g2r=-0.38e-6, vt=0.02649, tau1=0.271e-9, tau2=0.571e-9,
                     beta_state1=535.0, beta_sink2=599.0, beta_sense=446.0, beta_cross1=700.0,
                     beta_cross2=657.0, sense_r=36.06e3)
FITTED = ("c1", "c2", "c12", "c21", "g1r", "g2r")


def bare(p):
    return replace(p, **{name: 0.0 for name in FITTED + ("c1c", "c2c", "tau1", "tau2")})


def sweep_of(p):
    """The core run's columns that a core with exactly the model's
    admittances would give."""
    grid = np.linspace(*SWEEP_HZ)
    rows = [matrix(p, 2j * math.pi * f) for f in grid]
    columns = {"hz": grid, "c1c_f": np.full_like(grid, p.c1c), "c2c_f": np.full_like(grid, p.c2c),
               "phi1_rad": 2 * math.pi * grid * p.tau1, "phi2_rad": 2 * math.pi * grid * p.tau2}
    for index, pair in enumerate(("11", "12", "21", "22")):
        columns[f"y{pair}_re"] = np.array([row[index].real for row in rows])
        columns[f"y{pair}_im"] = np.array([row[index].imag for row in rows])
    return columns


# ---------------------------------------------------------------
# terms
# ---------------------------------------------------------------

@pytest.mark.parametrize("state", np.geomspace(1e-9, 1e-3, 13))
def test_sense_copy_solves_its_law(state):
    copy = sense_current(TYPICAL, state)
    assert copy * math.exp(copy * TYPICAL.sense_r / TYPICAL.vt) == pytest.approx(state, rel=1e-12)


def test_sense_copy_at_rest_is_near_a_quarter():
    x1, _ = operating_point(TYPICAL)
    assert sense_current(TYPICAL, x1) / x1 == pytest.approx(0.233, abs=0.01)


@pytest.mark.parametrize("ratio", [0.3, 0.92, 1.08, 5.0])
def test_cross_device_takes_its_base_from_its_shift(ratio):
    emitter, base = cross(TYPICAL, ratio, 700.0)
    collector = emitter - base
    assert collector == pytest.approx((TYPICAL.if1 - base) * ratio, rel=1e-12)
    assert collector == pytest.approx(700.0 * base, rel=1e-12)


def test_operating_point_balances_both_nodes():
    p = replace(TYPICAL, cancel1=0.002)
    x1, x2 = operating_point(p)
    emitter1, base1 = cross(p, x2 / x1, p.beta_cross1)
    emitter2, base2 = cross(p, x1 / x2, p.beta_cross2)
    node1 = (emitter1 + p.if2 * p.iq / x1 - x1 - x1 * (2 / p.beta_state1 - p.cancel1)
             - sense_current(p, x1) / p.beta_sense - base2)
    node2 = emitter2 - p.if3 + p.if4 * p.iq / x2 - x2 - x2 / p.beta_sink2 - base1
    assert abs(node1) < 1e-9 * p.if1
    assert abs(node2) < 1e-9 * p.if1
    assert x1 / p.if1 == pytest.approx(1.11, abs=0.02)
    assert x2 / p.if1 == pytest.approx(1.02, abs=0.02)


def test_cancellation_lowers_the_damping():
    assert poles(replace(TYPICAL, cancel1=0.002))[1] > poles(TYPICAL)[1]


def test_base_currents_lower_q():
    strong = replace(TYPICAL, **{name: 1e9 for name in ("beta_state1", "beta_sink2", "beta_sense", "beta_cross1",
                                                        "beta_cross2")})
    assert poles(strong)[1] > poles(TYPICAL)[1]


def test_unit_currents_follow_the_states():
    bias = {"if1_a": TYPICAL.if1, "if2_a": TYPICAL.if2, "if3_a": TYPICAL.if3, "if4_a": TYPICAL.if4}
    units = unit_currents(bias, TYPICAL.iq)
    assert units["state1_unit_a"] * 128 / TYPICAL.if1 == pytest.approx(1.11, abs=0.02)
    assert units["sink2_unit_a"] * 32 / TYPICAL.if1 == pytest.approx(1.02, abs=0.02)
    assert units["sense_unit_a"] == pytest.approx(units["state1_unit_a"] / 4)
    assert units["cross1_unit_a"] * 2 * units["cross2_unit_a"] * 8 == pytest.approx(TYPICAL.if1 ** 2)


# ---------------------------------------------------------------
# fit to the core run
# ---------------------------------------------------------------

def test_fit_recovers_the_admittances():
    freq = 2.01e6
    measured = matrix(TYPICAL, 2j * math.pi * freq)
    result = fitted(replace(TYPICAL, **{name: 0.0 for name in FITTED}), measured, freq)
    for name in FITTED:
        assert getattr(result, name) == pytest.approx(getattr(TYPICAL, name), rel=1e-9, abs=1e-21)


def test_fit_on_the_sweep_finds_the_model_f0():
    params, at = fit_core(bare(TYPICAL), sweep_of(TYPICAL))
    assert at["f_meas_hz"] == pytest.approx(poles(TYPICAL)[0], rel=1e-6)
    for name in FITTED + ("c1c", "c2c", "tau1", "tau2"):
        assert getattr(params, name) == pytest.approx(getattr(TYPICAL, name), rel=1e-4, abs=1e-18)


def test_terms_only_drops_the_residuals():
    result = terms_only(TYPICAL)
    assert (result.c12, result.c21, result.g1r, result.g2r) == (0.0, 0.0, 0.0, 0.0)
    assert (result.c1, result.c2) == (TYPICAL.c1, TYPICAL.c2)


def test_f0_outside_the_sweep_fails():
    with pytest.raises(BlockError, match="outside the sweep"):
        at_frequency(sweep_of(TYPICAL), SWEEP_HZ[1] * 1.01)
    assert SWEEP_HZ[0] < LAG_HZ < SWEEP_HZ[1]


def test_short_table_fails(tmp_path):
    columns = sweep_of(TYPICAL)
    for table, names in TABLES.items():
        data = np.column_stack([columns["hz"]] + [columns[name] for name in names])
        np.savetxt(tmp_path / f"model_core_{table}.txt", data, header=" ".join(["frequency"] + names), comments="")
    assert set(read_tables(SimpleNamespace(folder=tmp_path))) == set(columns)

    lines = (tmp_path / "model_core_node2.txt").read_text().splitlines()
    (tmp_path / "model_core_node2.txt").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(BlockError, match="model_core_node2"):
        read_tables(SimpleNamespace(folder=tmp_path))


# ---------------------------------------------------------------
# parameter files and benches
# ---------------------------------------------------------------

@pytest.mark.parametrize("source", ["ifband.sv", "ifband_tb.sv", "ifband_drive.sv"])
def test_every_parameter_reaches_the_bench(source):
    text = (ROOT / "model" / source).read_text()
    for name in TYPICAL.values():
        assert re.search(rf"parameter real {name.upper()}\b", text), name
        if source != "ifband.sv":
            assert f".{name.upper()}({name.upper()})" in text, name


def test_parameter_file_needs_every_value(tmp_path):
    path = tmp_path / "model_parameters.txt"
    values = TYPICAL.values()
    path.write_text("".join(f"{key} {value:.9e}\n" for key, value in values.items() if key != "beta_sense"))
    with pytest.raises(SystemExit, match="beta_sense"):
        read_parameters(path)
    path.write_text("".join(f"{key} {value:.9e}\n" for key, value in values.items()))
    assert read_parameters(path) == pytest.approx(values)


def test_other_codes_scale_the_residual_losses():
    nominal = TYPICAL.values()
    values = at_codes(nominal, F0_NOMINAL + 10, 7)
    scale = (F0_UNITS + F0_NOMINAL + 10) / (F0_UNITS + F0_NOMINAL)
    assert values["g1r"] == pytest.approx(nominal["g1r"] * scale)
    assert values["g2r"] == pytest.approx(nominal["g2r"] * scale)
    assert values["c12"] == nominal["c12"]


@pytest.mark.parametrize("change", [{}, {"cancel1": 0.003, "g1r": 0.0, "c21": 60e-15}])
def test_model_rings_as_its_linearisation(tmp_path, change):
    from benches.model_sim import compile_model, response
    p = replace(TYPICAL, **change)
    f0, q = poles(p)
    result = response(compile_model(tmp_path, p.values()))
    assert result.f0 == pytest.approx(f0, rel=5e-4)
    assert result.q == pytest.approx(q, rel=3e-3)
