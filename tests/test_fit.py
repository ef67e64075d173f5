"""Rational fit tests"""
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from piecewise_band_sizer import fit

CASES = Path(__file__).parent / "cases"
F0_HZ = 1 / (2 * math.pi * math.sqrt(1e-9 * 1e-12))


def run_case(name: str, folder: Path) -> Path:
    shutil.copy(CASES / name, folder / name)
    print(f"running ngspice on {name}")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "fit.dat"


def sweep(low_hz=10.0, high_hz=100e9, per_decade=200):
    decades = math.log10(high_hz / low_hz)
    return np.geomspace(low_hz, high_hz, round(decades * per_decade) + 1)


def response(frequency, poles, zeros=()):
    """Unit gain at dc from poles and zeros in Hz (s / 2 pi)."""
    s = 1j * np.asarray(frequency)
    value = np.ones_like(s)
    for zero in zeros:
        value *= (s - zero) / -zero
    for pole in poles:
        value *= -pole / (s - pole)
    return value


def pair_at(f0_hz: float, q: float) -> list[complex]:
    real = -f0_hz / (2 * q)
    imaginary = math.sqrt(max(f0_hz ** 2 - real ** 2, 0.0))
    return [complex(real, imaginary), complex(real, -imaginary)]


def held(frequency, value, crossover_hz=()):
    result = fit.fit_sweep(frequency, value)
    return result, fit.dominant_pair(result, crossover_hz, fit.sweep_bandwidth(frequency, value))


# Known decks

@pytest.mark.parametrize("name, q", [("known_fit_q_half.sp", 0.5), ("known_fit_q_butterworth.sp", 1 / math.sqrt(2)),
                                     ("known_fit_q_two.sp", 2.0), ("known_fit_doublet.sp", 1 / math.sqrt(2))])
def test_known_deck_gives_its_q(tmp_path, name, q):
    frequency, value = fit.read_sweep(run_case(name, tmp_path))
    result, pair = held(frequency, value)
    print(f"{name}: error {result.error:.2g}, Q {pair.q:.4f} against {q:.4f}, f0 {pair.f0_hz:.4g} Hz")
    assert result.error < fit.ERROR_BOUND
    assert pair.q == pytest.approx(q, rel=0.02)
    assert pair.f0_hz == pytest.approx(F0_HZ, rel=0.02)


def test_doublet_is_dropped_by_its_residue(tmp_path):
    frequency, value = fit.read_sweep(run_case("known_fit_doublet.sp", tmp_path))
    result = fit.fit_sweep(frequency, value)

    # the lag pole lies at 1/(2 pi 1 kohm 159 pF) and carries half a percent of the gain
    lag = 1 / (2 * math.pi * 1e3 * 159e-12)
    near = [mode for mode in result.modes if abs(abs(mode[0]) - lag) < 0.02 * lag]
    assert near, "the fit lost the lag pole"
    assert all(result.relative_residue(*mode) < fit.RESIDUE_FLOOR for mode in near)
    assert all(abs(abs(pole) - lag) > 0.02 * lag for pole, _ in fit.kept_modes(result, []))


def test_sparse_sweep_fails(tmp_path):
    frequency, value = fit.read_sweep(run_case("known_fit_sparse.sp", tmp_path))
    with pytest.raises(fit.FitError, match="points a decade"):
        fit.fit_sweep(frequency, value)


def test_sweep_just_at_the_density_passes_and_just_below_fails():
    frequency = sweep(per_decade=200)
    fit.check_sweep(frequency, response(frequency, pair_at(5e9, 0.7)))
    frequency = sweep(per_decade=199)
    with pytest.raises(fit.FitError, match="points a decade"):
        fit.check_sweep(frequency, response(frequency, pair_at(5e9, 0.7)))


# Sweep files

def test_missing_sweep_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no sweep file"):
        fit.read_sweep(tmp_path / "fit.dat")


def test_empty_sweep_fails(tmp_path):
    path = tmp_path / "fit.dat"
    path.write_text(" frequency gain_re gain_im\n")
    with pytest.raises(fit.FitError, match="empty"):
        fit.read_sweep(path)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "fit.dat"
    path.write_text(" frequency gain_re gain_im\n 1.0e1 1.0 0.0\n 1.2e1 1.0 oops\n")
    with pytest.raises(fit.FitError, match=r"fit.dat:3"):
        fit.read_sweep(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "fit.dat"
    path.write_text(" frequency gain_re gain_im\n 1.0e1 1.0\n")
    with pytest.raises(fit.FitError, match="2 columns"):
        fit.read_sweep(path)


def test_value_that_is_not_finite_fails():
    frequency = sweep()
    value = response(frequency, pair_at(5e9, 0.7))
    value[100] = complex("nan")
    with pytest.raises(fit.FitError, match="not finite"):
        fit.fit_sweep(frequency, value)


def test_frequencies_out_of_order_fail():
    frequency = sweep()[::-1]
    with pytest.raises(fit.FitError, match="increasing"):
        fit.fit_sweep(frequency, response(frequency, pair_at(5e9, 0.7)))


# Design review finding 11

def test_right_half_plane_pole_fails():
    # a fit of the typical sweep on positive frequencies alone put a pole at +391 Hz
    frequency = sweep()
    value = response(frequency, [complex(391.0, 0.0)] + pair_at(7.29e9, 0.5))
    with pytest.raises(fit.FitError, match="right-half-plane"):
        fit.fit_sweep(frequency, value)


# the crossover of finding 11, with zeros that keep it flat within 0.01 dB as the amplifier is
FINDING_POLES = [complex(-13.9e6, 0), complex(-22.3e6, 0)] + pair_at(7.289e9, 0.5006) + [complex(-11.0e9, 0)]
FINDING_ZEROS = [complex(-14.3e6, 0), complex(-21.7e6, 0)]
FINDING_CROSSOVER_HZ = [14.5e6, 22.6e6, 22.9e6]


def test_crossover_poles_are_not_the_pair():
    frequency = sweep()
    value = response(frequency, FINDING_POLES, FINDING_ZEROS)
    result, pair = held(frequency, value, FINDING_CROSSOVER_HZ)
    print(f"pair {pair.poles}, Q {pair.q:.4f}")
    assert pair.q == pytest.approx(0.5006, rel=0.02)
    assert min(abs(pole) for pole in pair.poles) > 1e9


def test_two_poles_nearest_the_origin_fail_the_bandwidth():
    # the rule of the two poles nearest the origin took 22.3 MHz and 7.29 GHz, Q = 0.055
    frequency = sweep()
    value = response(frequency, FINDING_POLES, FINDING_ZEROS)
    result = fit.fit_sweep(frequency, value)
    measured = fit.sweep_bandwidth(frequency, value)
    crossover = min(result.modes, key=lambda mode: abs(abs(mode[0]) - 22.3e6))
    pair = min(result.modes, key=lambda mode: abs(mode[0] - FINDING_POLES[2]))
    assert fit.pair_q((crossover[0], pair[0])) == pytest.approx(0.055, abs=0.01)
    with pytest.raises(fit.FitError, match="times from the measured"):
        fit.hold_pair(list(result.modes), [crossover, pair], measured)


def test_without_the_crossover_list_the_doublets_stay_out_by_residue_or_fail():
    frequency = sweep()
    value = response(frequency, FINDING_POLES, FINDING_ZEROS)
    result = fit.fit_sweep(frequency, value)
    try:
        pair = fit.dominant_pair(result, [], fit.sweep_bandwidth(frequency, value))
    except fit.FitError as error:
        print(f"refused: {error}")
        return
    assert min(abs(pole) for pole in pair.poles) > 1e9


# Choice of the dominant pair

def modes_fit(modes, reference=1.0):
    return fit.Fit(modes=tuple(modes), constant=0.0, error=0.0, reference=reference, zeros=())


def real_mode(pole_hz: float, share: float):
    """A real pole carrying the given share of the dc gain."""
    return (complex(-pole_hz, 0), complex(share * pole_hz, 0))


def pair_of(modes):
    measured = fit.model_bandwidth(modes, 1e13)
    pair = fit.dominant_pair(modes_fit(modes), [], measured)
    return sorted(abs(pole) for pole in pair.poles)


@pytest.mark.parametrize("order", [1, -1])
def test_pair_is_the_slowest_two_large_poles_in_either_order(order):
    modes = [real_mode(6e9, 1.0), real_mode(9e9, 0.3), real_mode(30e9, 0.5)][::order]
    assert pair_of(modes) == pytest.approx([6e9, 9e9])


@pytest.mark.parametrize("order", [1, -1])
def test_pole_below_the_pair_residue_is_passed_over_in_either_order(order):
    modes = [real_mode(6e9, 1.0), real_mode(9e9, 0.05), real_mode(30e9, 0.5)][::order]
    assert pair_of(modes) == pytest.approx([6e9, 30e9])


def test_pair_residue_just_at_and_just_below_its_share():
    at = [real_mode(6e9, 1.0), real_mode(9e9, fit.PAIR_RESIDUE * 1.001), real_mode(30e9, 0.5)]
    assert pair_of(at) == pytest.approx([6e9, 9e9])
    below = [real_mode(6e9, 1.0), real_mode(9e9, fit.PAIR_RESIDUE * 0.999), real_mode(30e9, 0.5)]
    assert pair_of(below) == pytest.approx([6e9, 30e9])


def test_complex_pair_as_the_slowest_large_poles():
    pair = pair_at(5e9, 0.9)
    modes = [(pole, complex(0.5 * abs(pole), 0.1 * abs(pole)) if pole.imag > 0 else
              complex(0.5 * abs(pole), -0.1 * abs(pole))) for pole in pair] + [real_mode(40e9, 0.2)]
    measured = fit.model_bandwidth(modes, 1e13)
    found = fit.dominant_pair(modes_fit(modes), [], measured)
    assert found.q == pytest.approx(0.9, rel=1e-9)


def test_bandwidth_just_inside_and_just_past_the_tolerance():
    frequency = sweep()
    value = response(frequency, pair_at(5e9, 0.707))
    result = fit.fit_sweep(frequency, value)
    measured = fit.sweep_bandwidth(frequency, value)
    fit.dominant_pair(result, [], measured * 1.049)
    fit.dominant_pair(result, [], measured / 1.049)
    with pytest.raises(fit.FitError, match="-3 dB"):
        fit.dominant_pair(result, [], measured * 1.06)
    with pytest.raises(fit.FitError, match="-3 dB"):
        fit.dominant_pair(result, [], measured / 1.06)


def test_lone_real_pole_has_no_pair():
    frequency = sweep()
    value = response(frequency, [complex(-5e9, 0)])
    result = fit.fit_sweep(frequency, value)
    with pytest.raises(fit.FitError, match="no dominant pair"):
        fit.dominant_pair(result, [], fit.sweep_bandwidth(frequency, value))


# Q against the hand formulas

def test_q_of_a_complex_pair_by_hand():
    # poles -1 +/- 2j: |p| = sqrt 5, Q = sqrt 5 / 2
    assert fit.pair_q((complex(-1, 2), complex(-1, -2))) == pytest.approx(math.sqrt(5) / 2, rel=1e-12)


def test_q_of_two_real_poles_by_hand():
    # 1 and 4: sqrt 4 / 5 = 0.4, in either order
    assert fit.pair_q((complex(-1, 0), complex(-4, 0))) == pytest.approx(0.4, rel=1e-12)
    assert fit.pair_q((complex(-4, 0), complex(-1, 0))) == pytest.approx(0.4, rel=1e-12)


def test_zeros_of_a_known_response():
    frequency = sweep()
    value = response(frequency, [complex(-1e9, 0), complex(-20e9, 0)], [complex(-5e9, 0)])
    result = fit.fit_sweep(frequency, value)
    finite = [zero for zero in result.zeros if abs(zero) < 1e12]
    assert len(finite) == 1
    assert finite[0] == pytest.approx(complex(-5e9, 0), rel=1e-3)


def test_fit_error_past_its_bound_fails():
    frequency = sweep(low_hz=1e8, high_hz=1e11)
    value = response(frequency, pair_at(5e9, 0.707))
    noisy = value * (1 + 0.01 * np.cos(np.arange(frequency.size) * 2.1))
    with pytest.raises(fit.FitError, match="error|converge"):
        fit.fit_sweep(frequency, noisy)


def test_pair_just_inside_and_just_past_its_span():
    measured = 1e9
    near = [real_mode(0.5e9, 1.0), real_mode(9.9e9, 0.3)]
    try:
        fit.hold_pair(near, near, measured)
    except fit.FitError as error:
        assert "times from the measured" not in str(error)
    far = [real_mode(0.5e9, 1.0), real_mode(10.1e9, 0.3)]
    with pytest.raises(fit.FitError, match="times from the measured"):
        fit.hold_pair(far, far, measured)
