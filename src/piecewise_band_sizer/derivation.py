"""Gain cell transfer functions"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache
from typing import Mapping

import numpy as np
import sympy as sp
from sympy.physics.units import Dimension
from sympy.physics.units.definitions.dimension_definitions import (capacitance, current, impedance, temperature,
                                                                    time, voltage)
from sympy.physics.units.systems.si import dimsys_SI

FORMS = ("paper", "beta", "hybrid_pi")

s = sp.Symbol("s")
tau = sp.Symbol("tau_alpha", positive=True)
alpha_0 = sp.Symbol("alpha_0", positive=True)
R_s, r_b, R_E1, R_C1 = sp.symbols("R_s r_b R_E1 R_C1", positive=True)
R_source = sp.Symbol("R_s'", positive=True)
R_x = sp.Symbol("R_x", positive=True)
g_m, C_pi, C_mu, beta = sp.symbols("g_m C_pi C_mu beta", positive=True)
R_E2, R_C2, tau_E, tau_C, C_B = sp.symbols("R_E2 R_C2 tau_E tau_C C_B", positive=True)
phi, R_th, C_th, V_CE, I_C, R_load = sp.symbols("phi R_th C_th V_CE I_C R_load", real=True)

DIMENSIONLESS = Dimension(1)
DIMENSIONS = {
    s: 1 / time, tau: time, tau_E: time, tau_C: time, alpha_0: DIMENSIONLESS,
    R_s: impedance, r_b: impedance, R_E1: impedance, R_C1: impedance, R_source: impedance, R_x: impedance,
    R_E2: impedance, R_C2: impedance, R_load: impedance,
    g_m: 1 / impedance, C_pi: capacitance, C_mu: capacitance, C_B: capacitance, beta: DIMENSIONLESS,
    phi: voltage / temperature, R_th: temperature / (voltage * current), C_th: voltage * current * time / temperature,
    V_CE: voltage, I_C: current,
}


class DerivationError(ValueError):
    pass


def _number(value, field: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DerivationError(f"{field}: expected a finite number, got {value!r}")
    return float(value)


def _positive(value, field: str) -> float:
    value = _number(value, field)
    if value <= 0:
        raise DerivationError(f"{field}: must be positive, got {value!r}")
    return value


def _not_negative(value, field: str) -> float:
    value = _number(value, field)
    if value < 0:
        raise DerivationError(f"{field}: must not be negative, got {value!r}")
    return value


def _frequencies(frequency_hz) -> np.ndarray:
    try:
        frequency = np.asarray(frequency_hz, dtype=float)
    except (TypeError, ValueError):
        raise DerivationError(f"frequency_hz: expected numbers, got {frequency_hz!r}") from None
    if frequency.size == 0 or not np.all(np.isfinite(frequency)) or np.any(frequency < 0):
        raise DerivationError("frequency_hz: expected finite frequencies of 0 Hz or more")
    return frequency


# Cell values

@dataclass(frozen=True)
class Cell:
    source_ohm: float
    base_ohm: float
    emitter_ohm: float
    ohmic_emitter_ohm: float
    gm_s: float
    cpi_f: float
    cmu_f: float
    beta: float

    def __post_init__(self):
        for name in ("source_ohm", "base_ohm", "emitter_ohm", "ohmic_emitter_ohm", "gm_s", "cpi_f", "beta"):
            _positive(getattr(self, name), f"Cell.{name}")
        _not_negative(self.cmu_f, "Cell.cmu_f")
        if self.external_emitter_ohm < self.ohmic_emitter_ohm:
            raise DerivationError(f"Cell.emitter_ohm: {self.emitter_ohm:g} ohm is below 1/g_m + r_E = "
                                  f"{1 / self.gm_s + self.ohmic_emitter_ohm:g} ohm")

    @property
    def rs_ohm(self) -> float:
        return self.source_ohm + self.base_ohm

    @property
    def external_emitter_ohm(self) -> float:
        return self.emitter_ohm - 1.0 / self.gm_s

    def tau_alpha(self) -> float:
        return (self.cpi_f + self.cmu_f) / self.gm_s


def tau_alpha(cell: Cell) -> float:
    return cell.tau_alpha()


OPERATING_POINT_KEYS = ("gm", "gx", "cbe", "cbeo", "cbc", "cbep", "cbco", "beta", "re", "rbx")


def cell_from_operating_point(op: Mapping[str, float], *, source_ohm: float, emitter_ohm: float) -> Cell:
    """Cell from an npn13G2 op: instance values gm gx cbe cbc cbep beta, model values re rbx cbeo cbco."""
    missing = [key for key in OPERATING_POINT_KEYS if key not in op]
    if missing:
        raise DerivationError(f"operating point: no {', '.join(missing)}")
    values = {key: _number(op[key], f"operating point {key}") for key in OPERATING_POINT_KEYS}

    # Count every base-collector capacitance in C_mu, because VBIC's cbc is only the intrinsic junction
    # (3 fF at Nx = 8). The extrinsic junction cbep and the overlap cbco add 11.6 fF there, and the
    # cell's own .ac follows the sum, not cbc alone. VBIC's gx is the modulated rbi only, so r_b
    # takes rbx beside it.
    return Cell(source_ohm=source_ohm, base_ohm=values["rbx"] + 1.0 / _positive(values["gx"], "operating point gx"),
                emitter_ohm=emitter_ohm, ohmic_emitter_ohm=values["re"], gm_s=values["gm"],
                cpi_f=values["cbe"] + values["cbeo"], cmu_f=values["cbc"] + values["cbep"] + values["cbco"],
                beta=values["beta"])


# Dimensions

def dimension_of(expr: sp.Expr):
    """Dimension of an expression in the symbols above, refusing a sum of unlike terms."""
    expr = sp.sympify(expr)
    if expr.is_Number:
        return DIMENSIONLESS
    if expr.is_Symbol:
        if expr not in DIMENSIONS:
            raise DerivationError(f"no dimension for symbol {expr}")
        return DIMENSIONS[expr]
    if expr.is_Mul:
        result = DIMENSIONLESS
        for factor in expr.args:
            result = result * dimension_of(factor)
        return result
    if expr.is_Pow:
        if not expr.exp.is_Number:
            raise DerivationError(f"exponent of {expr} is not a number")
        return dimension_of(expr.base) ** expr.exp
    if expr.is_Add:
        dimensions = [dimension_of(term) for term in expr.args]
        first = dimsys_SI.get_dimensional_dependencies(dimensions[0])
        if any(dimsys_SI.get_dimensional_dependencies(d) != first for d in dimensions[1:]):
            listed = ", ".join(f"{term} [{dimension_name(d)}]" for term, d in zip(expr.args, dimensions))
            raise DerivationError(f"unlike terms in a sum: {listed}")
        return dimensions[0]
    raise DerivationError(f"no dimension rule for {expr}")


def dimension_name(dimension) -> str:
    dependencies = dimsys_SI.get_dimensional_dependencies(dimension)
    if not dependencies:
        return "1"
    if dependencies == dimsys_SI.get_dimensional_dependencies(time):
        return "time"
    if dependencies == dimsys_SI.get_dimensional_dependencies(1 / time):
        return "1/time"
    return " ".join(f"{base.name}^{power}" for base, power in sorted(dependencies.items(), key=str))


def dimensions(polynomial: sp.Expr) -> list[tuple[str, str]]:
    """Each power of s in a polynomial with its dimension."""
    terms = sp.Poly(sp.expand(polynomial), s).terms()
    rows = []
    for (power,), coefficient in sorted(terms):
        term = sp.factor(coefficient) * s ** power
        rows.append((sp.sstr(term), dimension_name(dimension_of(term))))
    return rows


def dimensionally_consistent(expr: sp.Expr) -> bool:
    try:
        dimension_of(sp.expand(expr))
    except DerivationError:
        return False
    return True


# Symbolic forms

def printed_denominator() -> sp.Expr:
    return 1 + 2 * s * tau + (1 + R_s / R_E1) * s ** 2 * tau


def _normalised(expr: sp.Expr) -> tuple[sp.Expr, sp.Expr]:
    """Numerator and denominator in s, with the denominator's constant term made 1."""
    numerator, denominator = sp.fraction(sp.cancel(sp.together(expr)))
    numerator, denominator = sp.Poly(numerator, s), sp.Poly(denominator, s)
    constant = denominator.coeff_monomial(1)
    if constant == 0:
        raise DerivationError(f"denominator {denominator.as_expr()} has a pole at s = 0")

    def rebuilt(polynomial):
        return sum(sp.factor(sp.cancel(c / constant)) * s ** k for (k,), c in polynomial.terms())

    return rebuilt(numerator), rebuilt(denominator)


def _alpha_form(loading: sp.Expr) -> sp.Expr:
    alpha = alpha_0 / (1 + s * tau)
    base = loading.subs(sp.Symbol("alpha"), alpha)
    gain = alpha * R_C1 / R_E1 * base / (base + R_s)
    return gain.subs(alpha_0, 1)


@lru_cache(maxsize=None)
def _forms() -> dict:
    alpha = sp.Symbol("alpha")
    forms = {
        "paper": _alpha_form(R_E1 / (1 - alpha) ** 2),
        "beta": _alpha_form(R_E1 / (1 - alpha)),
        "hybrid_pi": _hybrid_pi(),
    }
    return {name: _normalised(expr) for name, expr in forms.items()}


def _hybrid_pi() -> sp.Expr:
    """Collector short-circuit current times R_C1 over the source voltage."""
    base, internal, emitter = sp.symbols("V_b V_bp V_e")
    r_pi = beta / g_m
    admittance = 1 / r_pi + s * C_pi
    external = R_E1 - 1 / g_m
    equations = [
        sp.Eq((1 - base) / R_source, (base - internal) / r_b),
        sp.Eq((base - internal) / r_b, (internal - emitter) * admittance + s * C_mu * internal),
        sp.Eq((internal - emitter) * (admittance + g_m), emitter / external),
    ]
    solution = sp.solve(equations, [base, internal, emitter], dict=True)[0]

    # take the C_mu current as well, which flows from the collector short into b'
    collector = g_m * (solution[internal] - solution[emitter]) - s * C_mu * solution[internal]
    return R_C1 * collector


def transfer(form: str) -> sp.Expr:
    """H(s) = -V_o/V_i of a form, positive at dc."""
    numerator, denominator = _forms()[_form(form)]
    return numerator / denominator


def numerator_denominator(form: str) -> tuple[sp.Expr, sp.Expr]:
    return _forms()[_form(form)]


def _form(form) -> str:
    if form not in FORMS:
        raise DerivationError(f"form: unknown form {form!r}, expected one of {', '.join(FORMS)}")
    return form


def pair_of(denominator: sp.Expr) -> tuple[sp.Expr, sp.Expr]:
    """omega_0 and Q of a quadratic 1 + a s + b s^2."""
    polynomial = sp.Poly(denominator, s)
    if polynomial.degree() != 2:
        raise DerivationError(f"{denominator} is not a quadratic in s")
    c2, c1, c0 = polynomial.all_coeffs()
    return sp.simplify(sp.sqrt(c0 / c2)), sp.simplify(sp.sqrt(c0 * c2) / c1)


# Numbers for a cell

@dataclass(frozen=True)
class Prediction:
    form: str
    poles: list
    zeros: list
    q: float | None
    f0_hz: float
    dc_ratio: float


def _arguments(form: str, cell: Cell) -> dict:
    if not isinstance(cell, Cell):
        raise DerivationError(f"cell: expected a Cell, got {type(cell).__name__}")
    if form == "hybrid_pi":
        return {R_source: cell.source_ohm, r_b: cell.base_ohm, R_E1: cell.emitter_ohm, g_m: cell.gm_s,
                C_pi: cell.cpi_f, C_mu: cell.cmu_f, beta: cell.beta, R_C1: cell.emitter_ohm}
    return {R_s: cell.rs_ohm, R_E1: cell.emitter_ohm, tau: cell.tau_alpha(), R_C1: cell.emitter_ohm}


@lru_cache(maxsize=None)
def _coefficient_functions(form: str):
    numerator, denominator = _forms()[form]
    symbols = sorted(numerator.free_symbols | denominator.free_symbols, key=str)
    symbols = [symbol for symbol in symbols if symbol != s]

    def coefficients(polynomial):
        polynomial = sp.Poly(polynomial, s)
        return [sp.lambdify(symbols, c, "math") for c in reversed(polynomial.all_coeffs())]

    return symbols, coefficients(numerator), coefficients(denominator)


def _polynomials(form: str, cell: Cell) -> tuple[list[float], list[float]]:
    """Coefficients of s^0, s^1, ... of numerator and denominator, with R_C1 = R_E1."""
    values = _arguments(form, cell)
    symbols, numerator, denominator = _coefficient_functions(form)
    arguments = [values[symbol] for symbol in symbols]
    return [f(*arguments) for f in numerator], [f(*arguments) for f in denominator]


def _roots(ascending: list[float], scale_s: float) -> list[complex]:
    """Roots in s of a polynomial, found in s * scale_s to keep the coefficients near 1."""
    scaled = [c / scale_s ** k for k, c in enumerate(ascending)]
    while scaled and scaled[-1] == 0:
        scaled.pop()
    if len(scaled) < 2:
        return []
    return [complex(root) / scale_s for root in np.roots(scaled[::-1])]


def predict(form: str, cell: Cell) -> Prediction:
    form = _form(form)
    numerator, denominator = _polynomials(form, cell)
    scale = cell.tau_alpha()
    to_hz = 1.0 / (2.0 * math.pi)
    poles = sorted((p * to_hz for p in _roots(denominator, scale)), key=abs)
    zeros = sorted((z * to_hz for z in _roots(numerator, scale)), key=abs)
    if len(poles) == 2:
        product, total = (poles[0] * poles[1]).real, (poles[0] + poles[1]).real
        f0, q = math.sqrt(abs(product)), math.sqrt(abs(product)) / abs(total)
    else:
        f0, q = abs(poles[0]), None
    return Prediction(form=form, poles=poles, zeros=zeros, q=q, f0_hz=f0, dc_ratio=numerator[0] / denominator[0])


def response(form: str, cell: Cell, frequency_hz) -> np.ndarray:
    """H(j 2 pi f) over R_C1/R_E1, which is the collector current times R_E1 over the source voltage."""
    form = _form(form)
    frequency = _frequencies(frequency_hz)
    numerator, denominator = _polynomials(form, cell)
    x = 2j * math.pi * frequency
    return np.polyval(numerator[::-1], x) / np.polyval(denominator[::-1], x)


# Crossover of the embedded cell

def printed_crossover(first=None, ratio=None) -> sp.Expr:
    first = (1 + s * tau_C) / (1 + s * tau_E) if first is None else first
    ratio = R_C1 / R_E1 if ratio is None else ratio
    bypass = s * C_B * R_C2 * (1 + s * tau_E) + s * C_B * R_E2 * (1 + s * tau_C)
    coupled = (1 + s * tau_C) * (1 + s * tau_E) + bypass
    return R_C1 / R_E1 * first * (
        ((ratio * (1 + s * tau_C) + 1) * coupled - bypass) / ((ratio * (1 + s * tau_E) + 1) * coupled - bypass))


def reread_crossover() -> sp.Expr:
    """The printed form with its first factor inverted and R_E1/R_E2 inside the brackets."""
    return printed_crossover(first=(1 + s * tau_E) / (1 + s * tau_C), ratio=R_E1 / R_E2)


@lru_cache(maxsize=None)
def crossover_transfer() -> sp.Expr:
    """-V_o/V_in of the embedded cell at low frequency, with alpha = 1 and C_B between the two bypassed nodes."""
    collector_node, emitter_node, cell_current = sp.symbols("V_X V_Y I")
    collector_admittance = (1 + s * tau_C) / R_C2
    emitter_admittance = (1 + s * tau_E) / R_E2
    equations = [
        sp.Eq(cell_current, emitter_node * emitter_admittance + s * C_B * (emitter_node - collector_node)),
        sp.Eq(-cell_current, collector_node * collector_admittance + s * C_B * (collector_node - emitter_node)),
        sp.Eq(cell_current, (1 - emitter_node) / R_E1),
    ]
    solution = sp.solve(equations, [collector_node, emitter_node, cell_current], dict=True)[0]
    numerator, denominator = _normalised(-(solution[collector_node] - solution[cell_current] * R_C1))
    return numerator / denominator


@lru_cache(maxsize=None)
def _crossover_functions():
    numerator, denominator = sp.fraction(sp.together(crossover_transfer()))
    symbols = [R_E1, R_E2, R_C1, R_C2, tau_E, tau_C, C_B]

    def coefficients(polynomial):
        polynomial = sp.Poly(polynomial, s)
        return [sp.lambdify(symbols, c, "math") for c in reversed(polynomial.all_coeffs())]

    return coefficients(numerator), coefficients(denominator)


def crossover(re1: float, re2: float, rc1: float, rc2: float, tau_e: float, tau_c: float,
              cb_f: float = 0.0) -> list[tuple[str, complex]]:
    """Poles and zeros in Hz, each kind from the highest frequency down, alternating pole and zero."""
    arguments = [_positive(re1, "re1"), _positive(re2, "re2"), _positive(rc1, "rc1"), _positive(rc2, "rc2"),
                 _positive(tau_e, "tau_e"), _positive(tau_c, "tau_c"), _not_negative(cb_f, "cb_f")]
    numerator, denominator = _crossover_functions()
    scale = math.sqrt(tau_e * tau_c)
    to_hz = 1.0 / (2.0 * math.pi)
    zeros = sorted((z * to_hz for z in _roots([f(*arguments) for f in numerator], scale)), key=abs, reverse=True)
    poles = sorted((p * to_hz for p in _roots([f(*arguments) for f in denominator], scale)), key=abs, reverse=True)
    listed = []
    for index in range(max(len(poles), len(zeros))):
        if index < len(poles):
            listed.append(("pole", poles[index]))
        if index < len(zeros):
            listed.append(("zero", zeros[index]))
    return listed


# Self-heating

@lru_cache(maxsize=None)
def electrothermal_transfer() -> sp.Expr:
    """Change of the emitter resistance that self-heating adds, from V_BE = V_T ln(I/I_s) + phi T_rise."""
    collector_current, supply = sp.symbols("I V_0", positive=True)
    power = collector_current * (supply - collector_current * R_load)
    rise = R_th / (1 + s * R_th * C_th) * sp.diff(power, collector_current)
    change = sp.expand(phi * rise).subs(supply, V_CE + collector_current * R_load)
    return sp.factor(sp.simplify(change.subs(collector_current, I_C)))


@dataclass(frozen=True)
class Electrothermal:
    frequency_hz: list
    delta_emitter_ohm: list
    dc_delta_emitter_ohm: float
    dc_gain_change_db: float
    corner_hz: float


def electrothermal(frequency_hz, *, phi_v_per_k: float, rth_k_per_w: float, cth_j_per_k: float, vce_v: float,
                   current_a: float, load_ohm: float, emitter_ohm: float) -> Electrothermal:
    """Self-heating's share of the emitter resistance over frequency, and its gain change at dc.

    load_ohm is what the collector current drops across outside the transistor, and emitter_ohm the
    whole emitter resistance that sets the isothermal dc gain (R_E1 + R_E2).
    """
    values = {phi: _number(phi_v_per_k, "phi_v_per_k"), R_th: _positive(rth_k_per_w, "rth_k_per_w"),
              C_th: _positive(cth_j_per_k, "cth_j_per_k"), V_CE: _positive(vce_v, "vce_v"),
              I_C: _positive(current_a, "current_a"), R_load: _positive(load_ohm, "load_ohm")}
    emitter_ohm = _positive(emitter_ohm, "emitter_ohm")
    frequency = np.atleast_1d(_frequencies(frequency_hz))

    # evaluate the term over frequency and at dc
    term = electrothermal_transfer().subs(values)
    delta = np.asarray(sp.lambdify(s, term, "numpy")(2j * math.pi * frequency), dtype=complex) * np.ones_like(frequency)
    dc = float(sp.re(term.subs(s, 0)))
    if emitter_ohm + dc <= 0:
        raise DerivationError(f"emitter_ohm: self-heating takes {-dc:.3g} ohm from {emitter_ohm:g} ohm")
    return Electrothermal(frequency_hz=list(frequency), delta_emitter_ohm=[complex(d) for d in delta],
                          dc_delta_emitter_ohm=dc, dc_gain_change_db=20.0 * math.log10(emitter_ohm / (emitter_ohm + dc)),
                          corner_hz=1.0 / (2.0 * math.pi * rth_k_per_w * cth_j_per_k))


# Demonstration text

def _vanishes(expr: sp.Expr) -> bool:
    return sp.cancel(sp.together(expr)) == 0


def _code(expr) -> str:
    return f"`{sp.sstr(expr)}`"


def demonstration() -> str:
    ratio = R_s / R_E1
    lines = []

    # derive the paper's form and check the printed one
    paper_numerator, paper_denominator = numerator_denominator("paper")
    printed = printed_denominator()
    derived = 1 + 2 * s * tau + (1 + ratio) * s ** 2 * tau ** 2
    if not _vanishes(paper_denominator - derived) or not _vanishes(paper_numerator - R_C1 / R_E1 * (1 + s * tau)):
        raise DerivationError(f"the paper's form gave {paper_numerator} / {paper_denominator}")
    omega, q = pair_of(paper_denominator)
    poles = sp.solve(paper_denominator, s)
    printed_poles = [(-1 + sign * sp.I * sp.sqrt(ratio)) / (1 + ratio) / tau for sign in (-1, 1)]
    if not all(any(sp.simplify(p - printed) == 0 for p in poles) for printed in printed_poles):
        raise DerivationError(f"the paper's poles {poles} differ from the printed ones over tau_alpha")
    lines += [
        "### Base loading R_E1/(1 - alpha)^2",
        "",
        "With alpha = alpha_0/(1 + s tau_alpha) and alpha_0 = 1, the gain "
        f"{_code(sp.Symbol('alpha') * R_C1 / R_E1 * sp.Symbol('Z') / (sp.Symbol('Z') + R_s))} with the base loading "
        f"{_code(R_E1 / (1 - sp.Symbol('alpha')) ** 2)} reduces to {_code(sp.factor(paper_numerator))} over "
        f"{_code(paper_denominator)}.",
        "",
        f"The printed denominator is {_code(printed)}. When tau_alpha is given the dimension of time, its terms do "
        "not share a dimension, so it cannot be a transfer function:",
        "",
        "| Term | Dimension |",
        "|---|---|",
        *[f"| `{term}` | {dimension} |" for term, dimension in dimensions(printed)],
        "",
        "The derived denominator has the square of tau_alpha in its last term, and every term is dimensionless:",
        "",
        "| Term | Dimension |",
        "|---|---|",
        *[f"| `{term}` | {dimension} |" for term, dimension in dimensions(paper_denominator)],
        "",
        f"Its poles are {', '.join(_code(sp.simplify(p)) for p in poles)}, which are the printed poles divided by "
        f"tau_alpha. The pair has omega_0 = {_code(omega)} and Q = {_code(q)}, "
        f"so Q = {float(q.subs(R_s, R_E1)):.4f} at R_s = R_E1.",
        "",
    ]

    # derive the usual loading
    beta_numerator, beta_denominator = numerator_denominator("beta")
    lines += [
        "### Base loading R_E1/(1 - alpha)",
        "",
        "The usual loading is the input resistance (beta + 1) R_E1 with beta = alpha/(1 - alpha). The same steps give "
        f"{_code(beta_numerator)} over {_code(beta_denominator)}, a single pole at "
        f"{_code(sp.simplify(sp.solve(beta_denominator, s)[0]))} and no zero.",
        "",
    ]

    # tabulate the hybrid-pi coefficients
    hybrid_numerator, hybrid_denominator = numerator_denominator("hybrid_pi")
    readable = {R_E1: R_x + 1 / g_m}

    def rows(polynomial):
        terms = sp.Poly(polynomial, s).terms()
        return [f"| s^{power} | `{sp.sstr(sp.factor(sp.cancel(c.subs(readable))))}` |"
                for (power,), c in sorted(terms)]

    lines += [
        "### Hybrid-pi cell",
        "",
        "The source R_s' drives r_b into the internal base b', which carries r_pi = beta/g_m and C_pi to the "
        "emitter and C_mu to the collector. The collector is held at ac ground, and the emitter returns to ground "
        "through R_x = R_E1 - 1/g_m (the drawn resistance and the ohmic r_E). The output is the collector's "
        "short-circuit current, C_mu's current included, times R_C1. Solving the three nodal equations gives the "
        "numerator and denominator below, each divided so that the denominator is 1 at dc.",
        "",
        "| Power | Numerator coefficient |",
        "|---|---|",
        *rows(hybrid_numerator),
        "",
        "| Power | Denominator coefficient |",
        "|---|---|",
        *rows(hybrid_denominator),
        "",
        "The numerator is a quadratic whose constant and s^2 coefficients have opposite signs, so one zero "
        "lies in the right half-plane. To first order it sits at g_m/(C_mu (1 + g_m R_x)) = 1/(C_mu R_E1). "
        "The two capacitors give two poles. With C_mu = 0, r_b = 0, C_pi = g_m tau_alpha and beta large, the "
        "form becomes the usual loading with R_s - 1/g_m in place of R_s. The difference arises because the "
        "alpha model keeps 1/g_m outside the time constant, which the hybrid-pi model does not.",
        "",
    ]

    # compare the crossover with the printed one
    derived_crossover = crossover_transfer()
    dropped = sp.factor(derived_crossover.subs(C_B, 0))
    equal_gain = {R_C2: R_C1 * R_E2 / R_E1}
    printed_agrees = _vanishes((printed_crossover() - derived_crossover).subs(equal_gain))
    reread_agrees = _vanishes((reread_crossover() - derived_crossover).subs(equal_gain))
    if printed_agrees:
        comparison = "The printed expression agrees with the derived one under R_C2/R_E2 = R_C1/R_E1."
    elif reread_agrees:
        comparison = ("The printed expression does not reduce to the derived one under R_C2/R_E2 = R_C1/R_E1. "
                      "It does when its first factor is read as (1 + s tau_E)/(1 + s tau_C) and the ratio inside "
                      "its brackets as R_E1/R_E2 (which equals R_C1/R_C2 there). Both read R_C1/R_E1 at dc and "
                      "cancel at tau_E = tau_C.")
    else:
        comparison = "The printed expression does not reduce to the derived one under R_C2/R_E2 = R_C1/R_E1."
    lines += [
        "### Crossover",
        "",
        "At low frequency the transistor is an ideal follower with alpha = 1. R_C2 carries C'_C = C_C + C_D and "
        "R_E2 carries C'_E = C_A + C_E, and C_B joins the two bypassed nodes. The nodal determinant of those two "
        "nodes is the paper's D. The derived transfer function is",
        "",
        f"{_code(derived_crossover)}.",
        "",
        f"The amplifier has no C_B, so C_B = 0 is used, which gives {_code(dropped)}. Its poles lie at "
        "-(R_E1 + R_E2)/(R_E1 tau_E) and -1/tau_C, and its zeros at -(R_C1 + R_C2)/(R_C1 tau_C) and -1/tau_E. "
        "With tau_E = tau_C the pair near 1/tau cancels, and with R_C2/R_E2 = R_C1/R_E1 as well the doublet cancels.",
        "",
        comparison,
        "",
    ]

    # state the self-heating term
    lines += [
        "### Self-heating",
        "",
        "At constant current V_BE moves by phi = dV_BE/dT times the junction's temperature rise "
        "R_th P/(1 + s R_th C_th). The power is I_C (V_0 - I_C R_load), so dP/dI_C = V_CE - I_C R_load, and the "
        f"emitter resistance grows by {_code(electrothermal_transfer())}. Because phi is negative, the term is "
        "positive and lowers the gain below the thermal corner when I_C R_load exceeds V_CE.",
        "",
    ]
    return "\n".join(lines)
