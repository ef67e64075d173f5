"""Embedded amplifier relations"""
from __future__ import annotations

import math

from scipy.optimize import brentq

BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# SG13G2 rppd and cmim, from the kit's typical model cards
RPPD_SHEET_OHM = 260.0
RPPD_HEAD_OHM_M = 35e-6
RPPD_WIDTH_OFFSET_M = 0.006e-6
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 40e-18

# npn13G2 resistances scale with the emitter count Nx
NPN_EMITTER_OHM_AT_NX4 = 7.13
NPN_BASE_OHM_AT_NX4 = 6.93 + 22.0


def thermal_voltage(temp_c: float = 27.0) -> float:
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def dynamic_emitter_resistance(current_a: float, temp_c: float = 27.0) -> float:
    return thermal_voltage(temp_c) / current_a


def ohmic_emitter_resistance(nx: int, count: int = 1) -> float:
    return NPN_EMITTER_OHM_AT_NX4 * 4.0 / nx / count


def base_resistance(nx: int, count: int = 1) -> float:
    return NPN_BASE_OHM_AT_NX4 * (4.0 / nx) ** 0.95 / count


def source_resistance(source_ohm: float, base_ohm: float) -> float:
    """R_s counts the gain transistor's own base resistance."""
    return source_ohm + base_ohm


def emitter_branch(drawn_ohm: float, dynamic_ohm: float, ohmic_ohm: float) -> float:
    """Whole R_E1: drawn part, V_T/I_C and the ohmic emitter resistance."""
    return drawn_ohm + dynamic_ohm + ohmic_ohm


def gain_dc(rc1: float, rc2: float, re1: float, re2: float) -> float:
    return (rc1 + rc2) / (re1 + re2)


def gain_hf(rc1: float, re1: float) -> float:
    return rc1 / re1


def tau_collector(cc: float, cd: float, rc2: float) -> float:
    return (cc + cd) * rc2


def tau_emitter(ce: float, ca: float, re2: float) -> float:
    return (ce + ca) * re2


def parallel(*resistances: float) -> float:
    return 1.0 / sum(1.0 / r for r in resistances)


def rppd_resistance(width_m: float, length_m: float) -> float:
    return RPPD_SHEET_OHM * length_m / (width_m + RPPD_WIDTH_OFFSET_M) + 2 * RPPD_HEAD_OHM_M / width_m


def rppd_length(resistance_ohm: float, width_m: float) -> float:
    body = resistance_ohm - 2 * RPPD_HEAD_OHM_M / width_m
    if body <= 0:
        raise ValueError(f"{resistance_ohm:.2f} ohm is below the contact heads of a {width_m * 1e6:g} um rppd")
    return body * (width_m + RPPD_WIDTH_OFFSET_M) / RPPD_SHEET_OHM


def cmim_capacitance(width_m: float, length_m: float) -> float:
    width_um, length_um = width_m * 1e6, length_m * 1e6
    return CMIM_AREA_F_PER_UM2 * width_um * length_um + CMIM_EDGE_F_PER_UM * 2 * (width_um + length_um)


def headroom_resistance(supply_v: float, vce_v: float, current_a: float) -> float:
    """R_C + R_E that leaves the gain transistor at vce_v."""
    return (supply_v - vce_v) / current_a


def follower_gain(dynamic_ohm: float, load_ohm: float) -> float:
    return load_ohm / (load_ohm + dynamic_ohm)


def db(ratio: float) -> float:
    return 20.0 * math.log10(ratio)


def stationary_emitter_resistance(vce_v: float, current_a: float, gain: float) -> float:
    """Whole R_E1 at which the gain transistor's power is stationary for a fast step."""
    return vce_v / (current_a * (1.0 + gain))


def compression_error(re1_ohm: float, current_a: float, step_v: float, dc_emitter_ohm: float,
                      temp_c: float = 27.0) -> tuple[float, float]:
    """Large-signal error of the fast path on the rising and falling edge, relative to the small-signal step.

    The emitter bypass holds its voltage through the edge, so the cell's current moves by the
    solution of V_T ln(I_a/I_b) + R_drawn (I_a - I_b) = step, starting from the settled current.
    """
    vt = thermal_voltage(temp_c)
    drawn = re1_ohm - vt / current_a
    if drawn <= 0:
        raise ValueError("R_E1 is smaller than V_T/I_C")
    settle = step_v / 2 / dc_emitter_ohm
    linear = step_v / re1_ohm
    errors = []
    for sign in (+1, -1):
        start = current_a - sign * settle

        def residual(end: float) -> float:
            return vt * math.log(end / start) + drawn * (end - start) - sign * step_v

        low, high = (start, start + 2 * linear + 1e-3) if sign > 0 else (1e-9, start)
        end = brentq(residual, low, high, xtol=1e-15)
        errors.append(abs(end - start) / linear - 1.0)
    return errors[0], errors[1]
