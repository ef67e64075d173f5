"""qcheck tests"""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from piecewise_band_sizer import derivation, qcheck, solver
from piecewise_band_sizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "embedded_amp.yaml"
FAULT = ROOT / "tests" / "faults" / "solver_re1_twice_rs.patch"
ENVIRONMENT = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "PDK": "ihp-sg13g2"}

# Rounded from the solver's settled characterisation at the typical corner and 27 C
DEVICES = {"q1_gm": 0.0104628, "q1_re": 28.52, "q1_rbx": 25.8637, "q1_gx": 0.0159008, "q1_beta": 766.943,
           "q2_rbx": 3.58719, "q2_gx": 0.11727, "q2_gm": 0.0989092, "q2_re": 3.565, "q2_beta": 747.477}

# A corner table whose crossover time constant falls to 1/1.1 of typical at its least
SPREAD = solver.Spreads(current_low=0.9, current_low_at="slow -40 C 3.3 V", vce_below_v=0.05,
                        vce_below_at="fast 125 C 3.3 V", vce_above_v=0.05, vce_above_at="slow -40 C 3.3 V",
                        tau_low=1 / 1.1, tau_low_at="fast 27 C 3.3 V", tau_high=1.1,
                        tau_high_at="slow 27 C 3.3 V", trim_points=())


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


def run_qcheck(root: Path) -> subprocess.CompletedProcess:
    print(f"running qcheck in {root}")
    return subprocess.run([sys.executable, "-m", "piecewise_band_sizer.cli", "qcheck", "specs/embedded_amp.yaml"],
                          cwd=root, capture_output=True, text=True, env={**ENVIRONMENT, "PYTHONPATH": str(root / "src")})


def project_copy(folder: Path) -> Path:
    root = folder / "project"
    for part in ("src", "specs", "sizing", "cells", "benches"):
        shutil.copytree(ROOT / part, root / part, ignore=shutil.ignore_patterns("__pycache__"))
    return root


# Predictions by hand

def test_source_resistance_by_hand(spec):
    devices = solver.Devices(dict(DEVICES))
    drive = 1 / 0.0104628 + 28.52 + (50 + 25.8637 + 1 / 0.0159008) / 767.943
    assert qcheck.drive_resistance(spec, devices) == pytest.approx(drive, rel=1e-9)
    assert qcheck.source_resistance(spec, devices) == pytest.approx(drive + 3.58719 + 1 / 0.11727, rel=1e-9)
    assert qcheck.source_resistance(spec, devices) == pytest.approx(136.39, abs=0.01)


def test_crossover_prediction_by_hand(spec):
    # R_E1 = R_s = 136.39 ohm, R_E2 = 76.684 ohm, tau = 10 ns over a table whose least is 1/1.1 of typical
    devices = solver.Devices(dict(DEVICES))
    found = qcheck.predicted_crossover(spec, devices, {"re2_ohm": 76.684, "rc2_ohm": 204.79}, SPREAD)
    re1 = qcheck.source_resistance(spec, devices)
    tau = 11e-9
    assert abs(found["emitter zero"]) == pytest.approx(1 / (2 * math.pi * tau), rel=1e-9)
    assert abs(found["emitter zero"]) == pytest.approx(14.469e6, rel=1e-4)
    assert abs(found["emitter pole"]) == pytest.approx((re1 + 76.684) / (2 * math.pi * re1 * tau), rel=1e-9)
    assert abs(found["emitter pole"]) == pytest.approx(22.60e6, rel=1e-3)

    # the gain equality puts the collector's zero on the emitter's pole
    assert found["collector zero"] == pytest.approx(found["emitter pole"], rel=1e-9)
    assert found["collector pole"] == pytest.approx(found["emitter zero"], rel=1e-9)


def test_crossover_prediction_agrees_with_the_derivation(spec):
    # the full crossover of the derivation has the same singularities when the two sides agree
    devices = solver.Devices(dict(DEVICES))
    sides = qcheck.predicted_crossover(spec, devices, {"re2_ohm": 76.684, "rc2_ohm": 204.79}, SPREAD)
    re1 = qcheck.source_resistance(spec, devices)
    found = derivation.crossover(re1, 76.684, re1 * 204.79 / 76.684, 204.79, 11e-9, 11e-9)
    frequencies = sorted(abs(value) for _, value in found)
    assert frequencies[0] == pytest.approx(abs(sides["emitter zero"]), rel=1e-6)
    assert frequencies[-1] == pytest.approx(abs(sides["emitter pole"]), rel=1e-6)


# Rows

def test_row_just_inside_and_just_past_its_bound():
    assert qcheck.Row("p", "pole", 100.0, 114.9, 0.15).passed
    assert not qcheck.Row("p", "pole", 100.0, 115.1, 0.15).passed
    assert qcheck.Row("p", "pole", 100.0, 85.1, 0.15).passed
    assert not qcheck.Row("p", "pole", 100.0, 84.9, 0.15).passed


def test_row_without_a_fitted_value_fails():
    assert not qcheck.Row("p", "pole", 100.0, None, 0.15).passed


def test_row_not_compared_stands_apart():
    row = qcheck.Row("p", "Q", 0.49, 0.30, None, "two real poles")
    assert not row.compared
    assert row.passed


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_in_either_order(order):
    values = [complex(-10, 0), complex(-20, 0), complex(-31, 0)][::order]
    assert qcheck.nearest(values, complex(-22, 0)) == complex(-20, 0)
    assert qcheck.nearest(values, complex(-27, 0)) == complex(-31, 0)


def test_nearest_of_nothing_is_none():
    assert qcheck.nearest([], complex(-1, 0)) is None


def real_pair(low_hz: float, high_hz: float, order: int = 1):
    from piecewise_band_sizer import fit
    poles = (complex(-low_hz, 0), complex(-high_hz, 0))[::order]
    return fit.Pair(poles, fit.pair_q(poles), math.sqrt(low_hz * high_hz), low_hz, low_hz)


@pytest.mark.parametrize("order", [1, -1])
def test_q_of_two_real_poles_in_either_order(order):
    # 6 and 9 GHz: sqrt(54)/15 = 0.48990
    pair = real_pair(6e9, 9e9, order)
    assert pair.q == pytest.approx(math.sqrt(54) / 15, rel=1e-12)
    row = qcheck.pair_rows("amplifier", real_pair(6e9, 9e9), pair)[-1]
    assert row.compared and row.passed and row.miss == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_q_of_two_real_poles_just_inside_and_just_past_the_bound(order):
    # against 0.4899 for 6 and 9 GHz, 6 and 15.54 GHz give 8.5 % less and 6 and 14.78 GHz 7.5 % less
    predicted = real_pair(6e9, 9e9)
    past = qcheck.pair_rows("amplifier", predicted, real_pair(6e9, 15.54e9, order))[-1]
    inside = qcheck.pair_rows("amplifier", predicted, real_pair(6e9, 14.78e9, order))[-1]
    print(f"past {past.miss:+.4f}, inside {inside.miss:+.4f}")
    assert past.compared and not past.passed and past.miss < -qcheck.Q_TOLERANCE
    assert inside.compared and inside.passed and -qcheck.Q_TOLERANCE < inside.miss < -0.07


def test_q_of_a_complex_pair_against_two_real_poles():
    from piecewise_band_sizer import fit
    pair = fit.Pair((complex(-5e9, 6e9), complex(-5e9, -6e9)), 0.78, 7.8e9, 8e9, 8e9)
    rows = qcheck.pair_rows("amplifier", pair, real_pair(6e9, 9e9))
    assert rows[-1].compared and not rows[-1].passed


# Netlist edits

CELL = """.subckt embedded_amp in out vref_in vcc vss t0 t1 t2
XQ2 c2 e1 e2 vss npn13G2 Nx=8
XRC1 c2 ncc vss rppd w=10u l=13.115u b=0
XRE1 e2 nce vss rppd w=10u l=4.535u b=0
XRC2_0 ncc vcc vss rppd w=10.5u l=0.605u b=0
XRE2_0 nce vss vss rppd w=11.5u l=0.63u b=0
.ends embedded_amp
"""
FIGURES = {"r_e2_ohm": 1.13, "r_c2_ohm": 0.89, "r_e_hf_ohm": 2.04, "r_c_hf_ohm": 4.17, "r_e_dc_ohm": 17.75,
           "r_c_dc_ohm": 35.85, "cd_f": 2.5e-13, "ca_f": 5.6e-13}


def test_routed_cell_probes_the_collector_and_adds_the_node_capacitance():
    routed = qcheck.routed_cell(CELL, FIGURES)
    assert "Vprobe_c2 c2_probe c2 0" in routed
    assert "Rroute_c2 c2_route c2_probe 0.89" in routed
    assert "Cpar_ncc ncc vss 2.5e-13" in routed and "Cpar_nce nce vss 5.6e-13" in routed
    assert routed.rstrip().endswith(".ends embedded_amp")


def test_isothermal_cell_turns_self_heating_off():
    assert "XQ2 c2 e1 e2 vss npn13G2 Nx=8 selft=0" in qcheck.isothermal(CELL)


def test_isothermal_refuses_a_cell_without_npn():
    with pytest.raises(qcheck.QcheckError, match="no npn13G2"):
        qcheck.isothermal(CELL.replace("npn13G2", "pnpMPA"))


def test_routed_cell_refuses_a_cell_without_the_gain_transistor():
    with pytest.raises(solver.SolverError, match="XQ2"):
        qcheck.routed_cell(CELL.replace("XQ2", "XQ9"), FIGURES)


# Whole runs

def test_qcheck_passes_on_the_specification(tmp_path):
    result = run_qcheck(project_copy(tmp_path))
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert result.stdout.rstrip().endswith("qcheck: PASS")


def test_qcheck_fails_on_a_sizing_with_re1_twice_rs(tmp_path):
    root = project_copy(tmp_path)
    patched = subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=root, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result = run_qcheck(root)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert result.stdout.rstrip().endswith("qcheck: FAIL")

    # half of the sized whole R_E1 of 138.66 ohm
    print(f"R_s expected near {138.6581 / 2:.2f} ohm")
    assert "qcheck: R_s 69." in result.stdout
    failed = [line for line in result.stdout.splitlines() if line.rstrip().endswith("FAIL")
              and line.startswith("gain cell")]
    assert failed, "the gain cell's poles did not move off the prediction"
