"""Invariant tests"""

import pytest

from piecewise_band_sizer.invariants import InvariantError, butterworth, flat_crossover, gain_equality

INSIDE, PAST = 0.999e-3, 1.001e-3


@pytest.mark.parametrize("kappa", [1.0, 0.967, 1.02])
@pytest.mark.parametrize("sign", [+1, -1])
def test_gain_equality_inside_and_past(sign, kappa):
    print(f"gain equality at kappa {kappa}, R_C1 moved by {sign * INSIDE:+.4%} then {sign * PAST:+.4%}")
    built = kappa * 120 * 8.0 / 3.0
    assert gain_equality(built * (1 + sign * INSIDE), 120, 8.0, 3.0, kappa) <= 1e-3
    with pytest.raises(InvariantError, match="gain equality"):
        gain_equality(built * (1 + sign * PAST), 120, 8.0, 3.0, kappa)


def test_gain_equality_holds_the_built_rc1_to_kappa():
    # the first sizing's case: R_C1 built 3.3 % below the relation passes only against kappa
    relation, built = 363.51, 351.55
    kappa = built / relation
    print(f"R_C1 {built} ohm against the relation's {relation} ohm, kappa {kappa:.4f}")
    assert gain_equality(built, 136.27, relation, 136.27, kappa) <= 1e-3
    with pytest.raises(InvariantError, match=r"\(3\.290 % apart\)"):
        gain_equality(built, 136.27, relation, 136.27, 1.0)


@pytest.mark.parametrize("sign", [+1, -1])
def test_flat_crossover_inside_and_past(sign):
    print(f"flat crossover, C_C moved by {sign * INSIDE:+.4%} then {sign * PAST:+.4%}")
    cc, cd, rc2, ce, ca, re2 = 48e-12, 0.2e-12, 229.0, 128.0e-12, 0.0, 86.0
    ce = (cc + cd) * rc2 / re2
    scale = lambda share: (cc + cd) * (1 + share) - cd
    assert flat_crossover(scale(sign * INSIDE), cd, rc2, ce, ca, re2) <= 1e-3
    with pytest.raises(InvariantError, match="flat crossover"):
        flat_crossover(scale(sign * PAST), cd, rc2, ce, ca, re2)


@pytest.mark.parametrize("sign", [+1, -1])
def test_butterworth_inside_and_past(sign):
    print(f"Butterworth, R_E1 moved by {sign * INSIDE:+.4%} then {sign * PAST:+.4%}")
    assert butterworth(120 * (1 + sign * INSIDE), 120) <= 1e-3
    with pytest.raises(InvariantError, match="Butterworth"):
        butterworth(120 * (1 + sign * PAST), 120)


def test_parasitics_count_on_both_sides():
    # without C_D the same values are 1 % apart
    with pytest.raises(InvariantError):
        flat_crossover(48e-12, 0.0, 229.0, (48.48e-12 * 229.0) / 86.0, 0.0, 86.0)


@pytest.mark.parametrize("call", [
    lambda: gain_equality("320", 120, 8, 3, 1.0),
    lambda: gain_equality(320, float("nan"), 8, 3, 1.0),
    lambda: gain_equality(320, 120, 0, 3, 1.0),
    lambda: gain_equality(320, 120, 8, 3, None),
    lambda: gain_equality(320, 120, 8, 3, float("nan")),
    lambda: gain_equality(320, 120, 8, 3, -0.967),
    lambda: flat_crossover(48e-12, None, 229, 128e-12, 0, 86),
    lambda: flat_crossover(48e-12, -1e-15, 229, 128e-12, 0, 86),
    lambda: butterworth(True, 120),
    lambda: butterworth(120, float("inf")),
])
def test_garbled_input_fails(call):
    with pytest.raises(InvariantError):
        call()
