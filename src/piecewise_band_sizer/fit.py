"""Rational fit of a frequency sweep"""
from __future__ import annotations

import math
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.linalg
from scipy.interpolate import AAA
from scipy.optimize import brentq

POINTS_PER_DECADE = 200
# AAA tolerances, loosest first: the fewest poles that meet the error bound are kept, because a
# tighter fit splits a pair into close real poles whose residues cancel
AAA_RTOLS = (1e-5, 1e-6, 1e-7, 1e-8)

# a sweep that needs more terms than this is not a circuit's response of low order
AAA_MAX_TERMS = 60
ERROR_BOUND = 1e-3

# a pole nearer its own mirror image than any other pole's is real; two poles that mirror each other
# within this share of their size are one pair
PAIR_TOLERANCE = 0.25

# AAA poles whose relative residue is a tenth of the error bound or less, and poles far beyond the sweep
# whose residue is below the doublet floor, are not identified by the data; they are dropped before the
# real refit, which must still meet the bound. Far poles with large residues stay, because they carry
# the response's fall toward the top of the sweep.
BEYOND_SWEEP = 10.0
SPURIOUS_RESIDUE = ERROR_BOUND / 10

# pole-zero pairs below this relative residue are doublets and are dropped
RESIDUE_FLOOR = 1e-2

# poles below this multiple of the highest predicted crossover singularity belong to the crossover
CROSSOVER_SPAN = 10.0

BANDWIDTH_TOLERANCE = 0.05

# the dominant pair is the slowest two of the poles whose relative residue reaches this share; ranking
# by residue alone swaps in a faster pole where two residues nearly tie, and where a tight fit splits a
# pair into close real poles with cancelling residues
PAIR_RESIDUE = 0.1

# the pair that sets the -3 dB frequency lies within this factor of it
PAIR_SPAN = 10.0
BANDWIDTH_DROP = 1.0 / math.sqrt(2.0)


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    """Real-coefficient partial fractions: response = constant + sum of residue / (f - pole), in Hz."""
    modes: tuple[tuple[complex, complex], ...]
    constant: float
    error: float
    reference: float
    zeros: tuple[complex, ...]

    @property
    def poles(self) -> tuple[complex, ...]:
        return tuple(pole for pole, _ in self.modes)

    def relative_residue(self, pole: complex, residue: complex) -> float:
        return abs(residue) / abs(pole) / self.reference

    def __call__(self, frequency_hz):
        s = 1j * np.asarray(frequency_hz, dtype=float)
        return self.constant + sum(residue / (s - pole) for pole, residue in self.modes)


@dataclass(frozen=True)
class Pair:
    poles: tuple[complex, complex]
    q: float
    f0_hz: float
    bandwidth_hz: float
    measured_bw_hz: float


# Sweep input

def read_sweep(path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency, real and imaginary columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no sweep file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1:
                continue
            raise FitError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != 3:
            raise FitError(f"{path}:{number}: {len(values)} columns, expected frequency, real and imaginary")
        rows.append(values)
    if not rows:
        raise FitError(f"{path}: the sweep is empty")
    table = np.array(rows)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def check_sweep(frequency, response, points_per_decade: int = POINTS_PER_DECADE) -> None:
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 2 or frequency.shape != response.shape:
        raise FitError(f"the sweep has {frequency.size} frequencies and {response.size} values")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise FitError("the sweep holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError("the sweep's frequencies are not positive and increasing")
    if np.any(response == 0):
        raise FitError("the sweep's response is zero at some frequency")

    # every step no wider than the decade share, with a little room for the printed digits
    widest = float(np.max(np.diff(np.log10(frequency))))
    if widest > 1.0 / points_per_decade * 1.001:
        raise FitError(f"the sweep has {1.0 / widest:.0f} points a decade at its widest step, "
                       f"below {points_per_decade}")


# Fit

def _mirror_pairs(poles: np.ndarray) -> list[complex]:
    """Real poles and upper members of conjugate pairs, so that the fit has real coefficients."""
    left = list(np.argsort(np.abs(poles)))
    chosen = []
    while left:
        index = left.pop(0)
        pole = poles[index]
        partner = min(left, key=lambda other: abs(poles[other] - pole.conjugate()), default=None)
        gap = abs(poles[partner] - pole.conjugate()) if partner is not None else math.inf
        if abs(pole.imag) <= gap:
            chosen.append(complex(pole.real, 0.0))
            continue

        # AAA mirrors a pair only as closely as its support points fall; a pole without a near
        # mirror is paired with its own conjugate, and the refit's error bound judges the result
        if gap <= PAIR_TOLERANCE * abs(pole):
            left.remove(partner)
            pole = (pole + poles[partner].conjugate()) / 2
        chosen.append(complex(pole.real, abs(pole.imag)))
    return chosen


def fit_sweep(frequency, response, points_per_decade: int = POINTS_PER_DECADE,
              bound: float = ERROR_BOUND, rtols=AAA_RTOLS) -> Fit:
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    check_sweep(frequency, response, points_per_decade)
    failures = []
    for rtol in rtols:
        try:
            return _fit_once(frequency, response, rtol, bound)
        except FitError as error:
            failures.append(f"rtol {rtol:g}: {error}")
    raise FitError("no fit met its bound; " + "; ".join(failures))


def _fit_once(frequency, response, rtol: float, bound: float) -> Fit:
    # fit on both signs of frequency, so the data are conjugate-symmetric
    scale = math.sqrt(frequency[0] * frequency[-1])
    s = 1j * frequency / scale
    with warnings.catch_warnings():
        warnings.simplefilter("error", RuntimeWarning)
        try:
            approximant = AAA(np.concatenate([s, -s]), np.concatenate([response, response.conjugate()]),
                              rtol=rtol, max_terms=AAA_MAX_TERMS)
        except RuntimeWarning as warning:
            raise FitError(f"the AAA fit did not converge: {warning}") from None

    # drop poles that the sweep cannot identify, then make the rest real or conjugate pairs
    raw, residues = approximant.poles(), approximant.residues()
    reference = abs(response[0])
    relative = np.abs(residues) / np.abs(raw) / reference
    seen = (relative >= SPURIOUS_RESIDUE) & ((np.abs(raw) <= BEYOND_SWEEP * abs(s[-1])) | (relative >= RESIDUE_FLOOR))
    poles = _mirror_pairs(raw[seen])
    unstable = [pole for pole in poles if pole.real >= 0]
    if unstable:
        raise FitError(f"the fit has a right-half-plane pole at {_hz(unstable[0] * scale)}")

    # residues by least squares with real coefficients, weighted for relative error
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    columns.append(np.ones_like(s))
    matrix = np.array(columns).T
    weight = 1 / np.abs(response)
    weighted = matrix * weight[:, None]
    target = response * weight
    solution, *_ = np.linalg.lstsq(np.vstack([weighted.real, weighted.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    error = float(np.max(np.abs(matrix @ solution - response) / np.abs(response)))
    if not error <= bound:
        raise FitError(f"the fit's largest relative error is {error:.3g}, above its bound of {bound:g}")

    # modes in Hz, with each complex pair written out as two conjugate poles
    modes = []
    index = 0
    for pole in poles:
        if pole.imag == 0:
            residue = complex(solution[index])
            index += 1
            modes.append((pole * scale, residue * scale))
        else:
            residue = complex(solution[index], solution[index + 1])
            index += 2
            modes += [(pole * scale, residue * scale), (pole.conjugate() * scale, residue.conjugate() * scale)]
    constant = float(solution[-1])
    modes.sort(key=lambda mode: (abs(mode[0]), mode[0].imag))
    return Fit(modes=tuple(modes), constant=constant, error=error, reference=float(abs(response[0])),
               zeros=tuple(_zeros(modes, constant)))


def _zeros(modes, constant: float) -> list[complex]:
    """Finite zeros of constant + sum of residue / (s - pole), from the pencil of its state-space form."""
    if not modes:
        return []
    poles = np.array([pole for pole, _ in modes])
    residues = np.array([residue for _, residue in modes])
    size = len(poles)
    system = np.zeros((size + 1, size + 1), dtype=complex)
    system[:size, :size] = np.diag(poles)
    system[:size, size] = 1.0
    system[size, :size] = residues
    system[size, size] = constant
    mass = np.zeros_like(system)
    mass[:size, :size] = np.eye(size)
    found = scipy.linalg.eigvals(system, mass)
    return sorted((zero for zero in found if np.isfinite(zero)), key=abs)


# Dominant pair

def reduced_zeros(fit: Fit, modes) -> list[complex]:
    """Zeros of the fit with only the given modes kept, so that a dropped doublet's zero goes too."""
    return _zeros(list(modes), fit.constant)


def above_crossover_hz(crossover_hz) -> float:
    return CROSSOVER_SPAN * max(crossover_hz, default=0.0)


def sweep_bandwidth(frequency, response, reference_hz: float = 0.0, drop: float = BANDWIDTH_DROP) -> float:
    """First frequency above the reference where the sweep falls 3 dB below its value there."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    start = int(np.searchsorted(frequency, reference_hz))
    if start >= frequency.size:
        raise FitError(f"the sweep ends below its reference frequency of {reference_hz:.4g} Hz")
    level = magnitude[start] * drop
    below = np.nonzero(magnitude[start:] < level)[0]
    if below.size == 0:
        raise FitError(f"the sweep does not fall 3 dB by {frequency[-1]:.4g} Hz")
    index = start + int(below[0])
    if index == start:
        raise FitError(f"the sweep lies 3 dB below itself at {frequency[start]:.4g} Hz")
    low, high = math.log(frequency[index - 1]), math.log(frequency[index])
    share = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    return math.exp(low + share * (high - low))


def model_bandwidth(modes, top_hz: float, reference_hz: float = 0.0, drop: float = BANDWIDTH_DROP) -> float:
    def magnitude(frequency: float) -> float:
        s = 1j * frequency
        return abs(sum(residue / (s - pole) for pole, residue in modes))

    level = magnitude(reference_hz) * drop
    low = max(reference_hz, min(abs(pole) for pole, _ in modes) * 1e-3)
    grid = np.geomspace(low, top_hz, 4000)
    values = np.array([magnitude(frequency) for frequency in grid])
    below = np.nonzero(values < level)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError(f"the dominant pair's model does not fall 3 dB by {top_hz:.4g} Hz")
    index = int(below[0])
    return brentq(lambda frequency: magnitude(frequency) - level, grid[index - 1], grid[index])


def pair_q(poles) -> float:
    first, second = poles
    if first.imag != 0:
        return abs(first) / (2 * abs(first.real))
    low, high = abs(first.real), abs(second.real)
    return math.sqrt(low * high) / (low + high)


def kept_modes(fit: Fit, crossover_hz) -> list[tuple[complex, complex]]:
    """Modes above the crossover whose relative residue reaches the floor."""
    floor = above_crossover_hz(crossover_hz)
    kept = sorted(((pole, residue) for pole, residue in fit.modes
                   if abs(pole) > floor and fit.relative_residue(pole, residue) >= RESIDUE_FLOOR),
                  key=lambda mode: (abs(mode[0]), mode[0].imag))
    if not kept:
        raise FitError(f"the fit has no pole above {floor:.4g} Hz with a relative residue of {RESIDUE_FLOOR:g}")
    return kept


def hold_pair(kept, pair, measured_bw_hz: float, tolerance: float = BANDWIDTH_TOLERANCE,
              reference_hz: float = 0.0) -> Pair:
    """The pair must lie near the measured -3 dB frequency, and the kept modes must give it."""
    if not measured_bw_hz > 0:
        raise FitError(f"the measured -3 dB frequency {measured_bw_hz!r} is not positive")
    pair = sorted(pair, key=lambda mode: (abs(mode[0]), mode[0].imag))
    for pole, _ in pair:
        if not measured_bw_hz / PAIR_SPAN <= abs(pole) <= measured_bw_hz * PAIR_SPAN:
            raise FitError(f"the pair's pole {_hz(pole)} lies more than {PAIR_SPAN:g} times from the measured "
                           f"-3 dB frequency of {measured_bw_hz:.4g} Hz")

    # the modes left after the doublets and the crossover are dropped must still give the bandwidth
    model = list(kept) + [mode for mode in pair if mode not in kept]
    bandwidth = model_bandwidth(model, top_hz=1e3 * max(abs(pole) for pole, _ in model), reference_hz=reference_hz)
    miss = bandwidth / measured_bw_hz - 1
    if abs(miss) > tolerance:
        raise FitError(f"the modes kept beside the pair {_hz(pair[0][0])}, {_hz(pair[1][0])} give a -3 dB "
                       f"frequency of {bandwidth:.4g} Hz, {miss:+.1%} from the measured {measured_bw_hz:.4g} Hz")
    poles = (pair[0][0], pair[1][0])
    return Pair(poles=poles, q=pair_q(poles), f0_hz=math.sqrt(abs(poles[0] * poles[1])),
                bandwidth_hz=bandwidth, measured_bw_hz=measured_bw_hz)


def dominant_pair(fit: Fit, crossover_hz, measured_bw_hz: float,
                  tolerance: float = BANDWIDTH_TOLERANCE) -> Pair:
    """The slowest pair among the modes with large residues above the crossover, held to the measured -3 dB."""
    kept = kept_modes(fit, crossover_hz)
    large = [mode for mode in kept if fit.relative_residue(*mode) >= PAIR_RESIDUE]
    if not large:
        raise FitError(f"the fit has no pole above the crossover with a relative residue of {PAIR_RESIDUE:g}")

    # take the slowest large pole, and its conjugate or the next large real pole
    lead = large[0]
    if lead[0].imag != 0:
        partner = next(mode for mode in large if mode[0] == lead[0].conjugate())
    else:
        following = large[1] if len(large) > 1 else None
        if following is None or following[0].imag != 0:
            found = "no other" if following is None else f"a complex pair at {_hz(following[0])} as the next"
            raise FitError(f"the slowest large pole {_hz(lead[0])} is real with {found} large pole, so there is "
                           f"no dominant pair")
        partner = following
    return hold_pair(kept, [lead, partner], measured_bw_hz, tolerance, above_crossover_hz(crossover_hz))


def _hz(pole: complex) -> str:
    if pole.imag == 0:
        return f"{pole.real:.4g} Hz"
    return f"{pole.real:.4g}{pole.imag:+.4g}j Hz"
