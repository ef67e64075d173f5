"""Embedded amplifier invariants"""
from __future__ import annotations

import math

TOLERANCE = 1e-3


class InvariantError(ValueError):
    pass


def _positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InvariantError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise InvariantError(f"{name} must be positive and finite, got {value!r}")
    return float(value)


def _relative(a: float, b: float) -> float:
    return abs(a - b) / b


def gain_equality(rc1: float, re1: float, rc2: float, re2: float, kappa: float,
                  tolerance: float = TOLERANCE) -> float:
    """R_C1/R_E1 = kappa R_C2/R_E2 on the built R_C1, with R_E1 the whole emitter resistance of the fast path."""
    rc1, re1 = _positive("R_C1", rc1), _positive("R_E1", re1)
    rc2, re2 = _positive("R_C2", rc2), _positive("R_E2", re2)
    kappa = _positive("kappa", kappa)
    error = _relative(rc1 / re1, kappa * rc2 / re2)
    if error > tolerance:
        raise InvariantError(
            f"gain equality: R_C1/R_E1 = {rc1:.4g}/{re1:.4g} = {rc1 / re1:.5g} but "
            f"kappa R_C2/R_E2 = {kappa:.5g} x {rc2:.4g}/{re2:.4g} = {kappa * rc2 / re2:.5g} ({100 * error:.3f} % apart)")
    return error


def flat_crossover(cc: float, cd: float, rc2: float, ce: float, ca: float, re2: float,
                   tolerance: float = TOLERANCE) -> float:
    """tau_C = (C_C + C_D) R_C2 equals tau_E = (C_A + C_E) R_E2."""
    cc, rc2, ce, re2 = (_positive(name, value) for name, value in
                        (("C_C", cc), ("R_C2", rc2), ("C_E", ce), ("R_E2", re2)))
    for name, value in (("C_D", cd), ("C_A", ca)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise InvariantError(f"{name} must be a finite number of at least 0, got {value!r}")
    tau_c, tau_e = (cc + cd) * rc2, (ce + ca) * re2
    error = _relative(tau_c, tau_e)
    if error > tolerance:
        raise InvariantError(
            f"flat crossover: tau_C = {tau_c * 1e9:.5g} ns but tau_E = {tau_e * 1e9:.5g} ns "
            f"({100 * error:.3f} % apart)")
    return error


def butterworth(re1: float, rs: float, tolerance: float = TOLERANCE) -> float:
    """Whole R_E1 equals the whole resistance R_s that drives the gain transistor's base."""
    re1, rs = _positive("R_E1", re1), _positive("R_s", rs)
    error = _relative(re1, rs)
    if error > tolerance:
        raise InvariantError(f"Butterworth: R_E1 = {re1:.5g} ohm but R_s = {rs:.5g} ohm "
                             f"({100 * error:.3f} % apart)")
    return error
