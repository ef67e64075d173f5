"""Derivation tests"""

import dataclasses
import math
import os
from pathlib import Path

import numpy as np
import pytest
import sympy as sp
import yaml
from sympy.physics.units.definitions.dimension_definitions import impedance

from piecewise_band_sizer import derivation as d
from piecewise_band_sizer.kit import Kit
from piecewise_band_sizer.ngspice import SIGNOFF_OPTIONS
from piecewise_band_sizer.ngspice import run as ngspice_run

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing" / "embedded_amp.yaml"
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
MODEL_KEYS = ("re", "rbx", "cbeo", "cbco", "rth", "cth", "ea", "xis", "nf", "tnf", "xre")

# tau_alpha = (0.9 pF + 0.1 pF)/0.1 S = 10 ps, R_s = 40 + 10 = R_E1
HAND = d.Cell(source_ohm=40.0, base_ohm=10.0, emitter_ohm=50.0, ohmic_emitter_ohm=1.0, gm_s=0.1,
              cpi_f=0.9e-12, cmu_f=0.1e-12, beta=100.0)
TAU = 10e-12


@pytest.fixture(scope="module")
def kit():
    return Kit(os.environ.get("PDK_ROOT", "/opt/pdk"))


@pytest.fixture(scope="module")
def sizing():
    return yaml.safe_load(SIZING.read_text())


@pytest.fixture(scope="module")
def figures(sizing):
    return sizing["figures"]


def gain_transistor_op(kit, folder, vce_v, current_a, nx=8, temp_c=27.0):
    """Operating point of one npn13G2 at a forced emitter current, base at ground."""
    lines = [f"npn13G2 Nx={nx} at {current_a * 1e3:g} mA and {temp_c:g} C"] + kit.lib_lines() + [
        f".option {SIGNOFF_OPTIONS}", f".temp {temp_c:g}", f"xq c 0 e 0 npn13G2 Nx={nx}",
        f"vc c 0 {vce_v - 0.83:.6g}", f"iq e 0 dc {current_a:.6g}"]
    control = ["set num_threads=1", "op", "let vbe = 0 - v(e)", "print vbe"]
    for name in ("gm", "gx", "cbe", "cbc", "cbep", "beta", "ic", "vbe", "p"):
        target = "vbe_internal" if name == "vbe" else name
        control += [f"let {target} = @q.xq.qnpn13g2[{name}]", f"print {target}"]
    control.append(f"showmod q.xq.qnpn13g2 : {' '.join(MODEL_KEYS)}")
    deck = "\n".join(lines + [".control"] + control + [".endc", ".end", ""])
    result = ngspice_run(deck, Path(folder), ["gm", "gx", "cbe", "cbc", "cbep", "beta", "ic", "vbe", "p"], kit.root)
    values = dict(result.figures)
    for line in result.log.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in MODEL_KEYS:
            values[fields[0]] = float(fields[1])
    for key in MODEL_KEYS:
        assert key in values, f"showmod printed no {key} in {folder}"
    return values


@pytest.fixture(scope="module")
def bias(sizing):
    return sizing["bias"]["vce_gain_v"], sizing["bias"]["i_gain_a"], sizing["npn"]["q2"]["nx"]


@pytest.fixture(scope="module")
def gain_op(kit, bias, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gain_op")
    print(f"op of npn13G2 at V_CE, I_C, Nx = {bias} in {folder}")
    return gain_transistor_op(kit, folder, *bias)


@pytest.fixture(scope="module")
def amplifier_cell(gain_op, figures):
    # the sizing's R_s is the follower's drive plus 1/gx
    return d.cell_from_operating_point(gain_op, source_ohm=figures["rs_ohm"] - 1.0 / gain_op["gx"],
                                       emitter_ohm=figures["whole_re1_ohm"])


# Paper's form

def test_paper_pair_at_equal_resistances():
    prediction = d.predict("paper", HAND)
    print(f"paper: poles {prediction.poles}, Q {prediction.q:.4f}, f0 {prediction.f0_hz / 1e9:.3f} GHz")
    assert prediction.q == pytest.approx(0.7071, abs=1e-4)
    assert prediction.f0_hz == pytest.approx(1 / (2 * math.pi * TAU * math.sqrt(2)), rel=1e-9)
    sigma = -1 / (2 * math.pi * TAU * 2)
    assert sorted(p.imag for p in prediction.poles) == pytest.approx([sigma, -sigma], rel=1e-9)
    assert all(p.real == pytest.approx(sigma, rel=1e-9) for p in prediction.poles)
    assert prediction.zeros == [pytest.approx(-1 / (2 * math.pi * TAU), rel=1e-9)]
    assert prediction.dc_ratio == pytest.approx(1.0)


def test_paper_q_grows_with_the_source():
    # R_s = 3 R_E1 gives Q = sqrt(4)/2 = 1 and omega_0 = 1/(2 tau)
    cell = dataclasses.replace(HAND, source_ohm=140.0)
    prediction = d.predict("paper", cell)
    print(f"paper at R_s = 3 R_E1: Q {prediction.q:.4f}")
    assert prediction.q == pytest.approx(1.0, rel=1e-9)
    assert prediction.f0_hz == pytest.approx(1 / (2 * math.pi * TAU * 2), rel=1e-9)


def test_paper_symbolic_q():
    numerator, denominator = d.numerator_denominator("paper")
    omega, q = d.pair_of(denominator)
    print(f"paper: omega_0 {omega}, Q {q}")
    ratio = sp.Symbol("k", positive=True)
    assert sp.simplify(q.subs(d.R_s, ratio * d.R_E1) - sp.sqrt(1 + ratio) / 2) == 0
    assert sp.simplify(omega.subs(d.R_s, ratio * d.R_E1) - 1 / (d.tau * sp.sqrt(1 + ratio))) == 0


# Dimensions

def test_printed_denominator_is_dimensionally_wrong():
    rows = d.dimensions(d.printed_denominator())
    print("printed:", rows)
    assert [dimension for _, dimension in rows] == ["1", "1", "1/time"]
    assert not d.dimensionally_consistent(d.printed_denominator())
    with pytest.raises(d.DerivationError, match="unlike terms"):
        d.dimension_of(sp.expand(d.printed_denominator()))


def test_derived_denominator_is_dimensionless():
    _, denominator = d.numerator_denominator("paper")
    rows = d.dimensions(denominator)
    print("derived:", rows)
    assert [dimension for _, dimension in rows] == ["1", "1", "1"]
    expected = 1 + 2 * d.s * d.tau + (1 + d.R_s / d.R_E1) * d.s ** 2 * d.tau ** 2
    assert sp.cancel(denominator - expected) == 0
    for form in d.FORMS:
        for part in d.numerator_denominator(form):
            assert d.dimensionally_consistent(part / d.R_C1 * d.R_E1), form


def test_demonstration_text():
    text = d.demonstration()
    print(text[:400])
    assert "`s**2*tau_alpha*(1 + R_s/R_E1) + 2*s*tau_alpha + 1`" in text
    assert "| `s**2*tau_alpha*(R_E1 + R_s)/R_E1` | 1/time |" in text
    assert "| `s**2*tau_alpha**2*(R_E1 + R_s)/R_E1` | 1 |" in text
    assert "Q = 0.7071 at R_s = R_E1" in text
    assert "### Hybrid-pi cell" in text and "### Crossover" in text and "### Self-heating" in text


# Usual loading

def test_beta_single_pole():
    prediction = d.predict("beta", HAND)
    expected = -1 / (2 * math.pi * TAU * (1 + HAND.rs_ohm / HAND.emitter_ohm))
    print(f"beta: pole {prediction.poles[0].real / 1e9:.4f} GHz, hand {expected / 1e9:.4f} GHz")
    assert prediction.q is None
    assert prediction.zeros == []
    assert len(prediction.poles) == 1 and prediction.poles[0] == pytest.approx(expected, rel=1e-12)
    assert prediction.f0_hz == pytest.approx(-expected, rel=1e-12)


# Hybrid-pi cell

def test_hybrid_pi_reduces_to_the_usual_loading():
    numerator, denominator = d.numerator_denominator("hybrid_pi")
    limit = sp.limit(sp.limit((numerator / denominator).subs({d.C_mu: 0, d.C_pi: d.g_m * d.tau}), d.r_b, 0),
                     d.beta, sp.oo)
    usual = d.transfer("beta").subs(d.R_s, d.R_source - 1 / d.g_m)
    print(f"hybrid-pi limit: {sp.factor(limit)}")
    assert sp.cancel(limit - usual) == 0

    # with 1/g_m small against R_E1 the two agree numerically as well
    cell = d.Cell(source_ohm=50.0, base_ohm=1e-9, emitter_ohm=50.0, ohmic_emitter_ohm=1.0, gm_s=1e4,
                  cpi_f=1e4 * TAU, cmu_f=0.0, beta=1e12)
    hybrid, beta = d.predict("hybrid_pi", cell), d.predict("beta", dataclasses.replace(cell, cpi_f=1e4 * TAU))
    print(f"hybrid-pi pole {hybrid.poles[0] / 1e9:.5f} GHz, beta form {beta.poles[0] / 1e9:.5f} GHz")
    assert len(hybrid.poles) == 1 and hybrid.zeros == []
    assert hybrid.poles[0] == pytest.approx(beta.poles[0], rel=1e-5)


def test_hybrid_pi_against_its_nodal_equations_by_hand(amplifier_cell):
    cell = amplifier_cell
    rs, rx, gm, gpi = cell.rs_ohm, cell.external_emitter_ohm, cell.gm_s, cell.gm_s / cell.beta

    # zeros: g_m = s C_mu (1 + R_x (g_m + g_pi + s C_pi)); poles: (1 + R_x (g_m + y))(1 + s C_mu R_s) + R_s y
    zeros = np.roots([cell.cmu_f * rx * cell.cpi_f, cell.cmu_f * (1 + rx * (gm + gpi)), -gm]) / (2 * math.pi)
    poles = np.roots([rx * cell.cpi_f * cell.cmu_f * rs,
                      rx * cell.cpi_f + cell.cmu_f * rs * (1 + rx * (gm + gpi)) + rs * cell.cpi_f,
                      1 + rx * (gm + gpi) + rs * gpi]) / (2 * math.pi)
    prediction = d.predict("hybrid_pi", cell)
    print(f"hybrid-pi: poles {[f'{p.real / 1e9:.2f}' for p in prediction.poles]} GHz, "
          f"zeros {[f'{z.real / 1e9:.2f}' for z in prediction.zeros]} GHz, Q {prediction.q:.4f}")
    assert prediction.zeros == pytest.approx(sorted(zeros, key=abs), rel=1e-9)
    assert prediction.poles == pytest.approx(sorted(poles, key=abs), rel=1e-9)
    product, total = poles[0] * poles[1], poles[0] + poles[1]
    assert prediction.q == pytest.approx(math.sqrt(product) / abs(total), rel=1e-9)
    assert prediction.dc_ratio == pytest.approx(gm * cell.emitter_ohm / (1 + rx * (gm + gpi) + rs * gpi), rel=1e-12)


def test_hybrid_pi_cell_is_close_to_all_pass(amplifier_cell, gain_op):
    prediction = d.predict("hybrid_pi", amplifier_cell)
    pole, zero = prediction.poles[0], min(prediction.zeros, key=lambda z: -z.real)
    print(f"cell from the op: C_pi {amplifier_cell.cpi_f * 1e15:.2f} fF, C_mu {amplifier_cell.cmu_f * 1e15:.2f} fF "
          f"(cbc {gain_op['cbc'] * 1e15:.2f} fF); pole {pole.real / 1e9:.1f} GHz, zero {zero.real / 1e9:.1f} GHz")
    assert pole.real < 0 and zero.real > 0
    assert 50e9 < -pole.real < 90e9 and 50e9 < zero.real < 90e9
    assert zero.real == pytest.approx(-pole.real, rel=0.15)
    gain_db = 20 * np.log10(np.abs(d.response("hybrid_pi", amplifier_cell, np.logspace(6, 12, 61))))
    assert gain_db.max() - gain_db.min() < 1.0


def test_hybrid_pi_matches_the_cells_ac(kit, amplifier_cell, gain_op, bias, tmp_path):
    cell = amplifier_cell
    drawn = cell.external_emitter_ohm - cell.ohmic_emitter_ohm
    vce, current, nx = bias
    vbe = gain_op["vbe"]

    # the emitter resistor returns to a source at the emitter's own level, so the sink sets the bias
    lines = [f"npn13G2 Nx={nx} gain cell ac"] + kit.lib_lines() + [
        f".option {SIGNOFF_OPTIONS}", f"xq c b e 0 npn13G2 Nx={nx}", f"vc c 0 {vce - vbe:.6g}",
        f"iq e vneg dc {current:.6g}", "vneg vneg 0 -3", f"re e ve {drawn:.6g}", f"vve ve 0 {-vbe:.6g}",
        f"rs src b {cell.source_ohm:.6g}", "vs src 0 dc 0 ac 1"]
    control = ["set num_threads=1", "ac dec 20 1e9 1e12", f"let h = -i(vc) * {cell.emitter_ohm:.6g}",
               "wrdata cell.dat h"]
    ngspice_run("\n".join(lines + [".control"] + control + [".endc", ".end", ""]), tmp_path, [], kit.root)
    data = np.loadtxt(tmp_path / "cell.dat")
    frequency, simulated = data[:, 0], data[:, 1] + 1j * data[:, 2]
    predicted = d.response("hybrid_pi", cell, frequency)
    band = frequency <= 2e11
    phase_miss = np.degrees(np.abs(np.angle(simulated[band] / predicted[band])))
    gain_miss = np.abs(20 * np.log10(np.abs(simulated[band] / predicted[band])))
    print(f"hybrid-pi against .ac to 200 GHz: phase within {phase_miss.max():.2f} deg, gain within {gain_miss.max():.3f} dB")

    # the form puts all of C_mu behind the whole r_b, though cbco and cbep sit outside rbi, which
    # leaves about 0.3 dB at 200 GHz
    assert phase_miss.max() < 5.0 and gain_miss.max() < 0.4

    # cbc alone misses the phase by tens of degrees
    intrinsic = dataclasses.replace(cell, cmu_f=gain_op["cbc"])
    alone = np.degrees(np.abs(np.angle(simulated[band] / d.response("hybrid_pi", intrinsic, frequency[band]))))
    print(f"with cbc alone the phase misses by up to {alone.max():.1f} deg")
    assert alone.max() > 20.0


def test_predictions_sort_poles_by_frequency():
    for cmu in (0.05e-12, 0.5e-12):
        prediction = d.predict("hybrid_pi", dataclasses.replace(HAND, cmu_f=cmu))
        print(f"C_mu {cmu * 1e12:g} pF: poles {prediction.poles}")
        assert [abs(p) for p in prediction.poles] == sorted(abs(p) for p in prediction.poles)
        assert all(p.real < 0 for p in prediction.poles)


# Crossover

def test_crossover_cancels_at_equal_time_constants():
    # gain equality R_C2/R_E2 = R_C1/R_E1 and tau_E = tau_C: every pole meets a zero
    listed = d.crossover(100.0, 50.0, 300.0, 150.0, 20e-9, 20e-9)
    print("equal:", listed)
    poles = sorted((f for kind, f in listed if kind == "pole"), key=abs)
    zeros = sorted((f for kind, f in listed if kind == "zero"), key=abs)
    assert len(poles) == len(zeros) == 2
    assert poles == pytest.approx(zeros, rel=1e-9)

    # C_B does not matter there either
    with_cb = d.crossover(100.0, 50.0, 300.0, 150.0, 20e-9, 20e-9, cb_f=1e-9)
    poles = sorted((f for kind, f in with_cb if kind == "pole"), key=abs)
    zeros = sorted((f for kind, f in with_cb if kind == "zero"), key=abs)
    assert poles == pytest.approx(zeros, rel=1e-9)

    # tau_E = tau_C alone cancels the pair near 1/tau, not the doublet
    listed = d.crossover(100.0, 50.0, 330.0, 150.0, 20e-9, 20e-9)
    print("unequal gain:", listed)
    assert listed[2][1] == pytest.approx(listed[3][1], rel=1e-9)
    assert abs(listed[0][1] - listed[1][1]) > 1e-3 * abs(listed[0][1])


def test_crossover_doublet_of_the_sizing(figures):
    re1, re2, rc1, rc2 = (figures[key] for key in ("whole_re1_ohm", "re2_ohm", "whole_rc1_ohm", "rc2_ohm"))
    tau_e, tau_c = figures["tau_e_s"], figures["tau_c_s"]
    listed = d.crossover(re1, re2, rc1, rc2, tau_e, tau_c)
    print("sizing:", [(kind, f"{f.real / 1e6:.3f} MHz") for kind, f in listed])
    to_hz = 1 / (2 * math.pi)
    assert [kind for kind, _ in listed] == ["pole", "zero", "pole", "zero"]
    assert listed[0][1] == pytest.approx(-(re1 + re2) / (re1 * tau_e) * to_hz, rel=1e-9)
    assert listed[1][1] == pytest.approx(-(rc1 + rc2) / (rc1 * tau_c) * to_hz, rel=1e-9)
    assert listed[2][1] == pytest.approx(-1 / tau_c * to_hz, rel=1e-9)
    assert listed[3][1] == pytest.approx(-1 / tau_e * to_hz, rel=1e-9)

    # 211.18/138.66 and 550.84/358.11 over 2 pi 12.34 ns
    print(f"pole {-listed[0][1].real / 1e6:.3f} MHz against 19.65, zero {-listed[1][1].real / 1e6:.3f} MHz "
          f"against 19.84, pole {-listed[2][1].real / 1e6:.3f} MHz against 12.90")
    assert -listed[0][1].real == pytest.approx(19.65e6, rel=0.01)
    assert -listed[1][1].real == pytest.approx(19.84e6, rel=0.01)
    assert -listed[2][1].real == pytest.approx(12.90e6, rel=0.01)


@pytest.mark.parametrize("tau_e, tau_c", [(10e-9, 40e-9), (40e-9, 10e-9)])
def test_crossover_with_unequal_time_constants_in_both_orders(tau_e, tau_c):
    listed = d.crossover(100.0, 50.0, 300.0, 150.0, tau_e, tau_c)
    to_hz = 1 / (2 * math.pi)
    poles = sorted(f.real for kind, f in listed if kind == "pole")
    zeros = sorted(f.real for kind, f in listed if kind == "zero")
    print(f"tau_E {tau_e * 1e9:g} ns, tau_C {tau_c * 1e9:g} ns: poles {poles}, zeros {zeros}")
    assert poles == pytest.approx(sorted([-1.5 / tau_e * to_hz, -1 / tau_c * to_hz]), rel=1e-9)
    assert zeros == pytest.approx(sorted([-1.5 / tau_c * to_hz, -1 / tau_e * to_hz]), rel=1e-9)
    assert [abs(f) for kind, f in listed if kind == "pole"] == sorted((-p for p in poles), reverse=True)


def test_crossover_determinant_is_the_papers():
    s, cb = d.s, d.C_B
    determinant = ((1 + s * d.tau_C) * (1 + s * d.tau_E) + s * d.R_C2 * cb * (1 + s * d.tau_E)
                   + s * d.R_E2 * cb * (1 + s * d.tau_C))
    _, denominator = sp.fraction(sp.together(d.crossover_transfer()))
    ratio = sp.cancel(denominator / (d.R_E1 * determinant + d.R_E2 * (1 + s * d.tau_C)))
    print(f"derived denominator over R_E1 D + R_E2 (1 + s tau_C): {ratio}")
    assert s not in ratio.free_symbols

    # the printed form needs its first factor inverted and R_E1/R_E2 in its brackets to agree
    equal_gain = {d.R_C2: d.R_C1 * d.R_E2 / d.R_E1}
    assert sp.cancel(sp.together((d.printed_crossover() - d.crossover_transfer()).subs(equal_gain))) != 0
    assert sp.cancel(sp.together((d.reread_crossover() - d.crossover_transfer()).subs(equal_gain))) == 0


# Self-heating

def test_electrothermal_by_hand():
    # phi R_th (V_CE - I_C R_load) = -1e-3 * 1000 * (1 - 1.5) = +0.5 ohm, corner 1/(2 pi 1 ns)
    corner = 1 / (2 * math.pi * 1000 * 1e-12)
    result = d.electrothermal([0.0, corner], phi_v_per_k=-1e-3, rth_k_per_w=1000.0, cth_j_per_k=1e-12, vce_v=1.0,
                              current_a=3e-3, load_ohm=500.0, emitter_ohm=100.0)
    print(f"electrothermal: {result.delta_emitter_ohm}, {result.dc_gain_change_db:.4f} dB")
    assert result.dc_delta_emitter_ohm == pytest.approx(0.5, rel=1e-12)
    assert result.delta_emitter_ohm[1] == pytest.approx(0.25 - 0.25j, rel=1e-12)
    assert result.dc_gain_change_db == pytest.approx(20 * math.log10(100 / 100.5), rel=1e-12)
    assert result.corner_hz == pytest.approx(corner, rel=1e-12)
    unit = d.dimension_of(d.electrothermal_transfer())
    assert d.dimension_name(unit) == d.dimension_name(impedance)


@pytest.mark.parametrize("vce, sign", [(1.0, +1), (2.0, -1)])
def test_electrothermal_sign(vce, sign):
    # I_C R_load = 1.5 V: below it the power falls as the current rises, so the junction cools and V_BE rises
    result = d.electrothermal(0.0, phi_v_per_k=-1.5e-3, rth_k_per_w=1747.0, cth_j_per_k=3e-12, vce_v=vce,
                              current_a=3e-3, load_ohm=500.0, emitter_ohm=200.0)
    print(f"V_CE {vce} V: {result.dc_delta_emitter_ohm:+.3f} ohm, {result.dc_gain_change_db:+.4f} dB")
    assert math.copysign(1, result.dc_delta_emitter_ohm) == sign
    assert math.copysign(1, result.dc_gain_change_db) == -sign


def test_phi_from_two_temperatures_against_the_model_card(kit, bias, tmp_path):
    cold, hot = (gain_transistor_op(kit, tmp_path / f"t{temp:g}", *bias, temp_c=temp) for temp in (22.0, 32.0))
    phi = (hot["vbe"] - cold["vbe"]) / 10.0

    # VBIC at constant current: (V_BE' - EA - XIS V_T)/T + TNF V_BE'/NF, plus the ohmic r_E's own tempco
    temp = 27.0 + 273.15 + cold["rth"] * (cold["p"] + hot["p"]) / 2
    internal = (cold["vbe_internal"] + hot["vbe_internal"]) / 2
    hand = ((internal - cold["ea"] - cold["xis"] * BOLTZMANN_OVER_CHARGE * temp) / temp
            + cold["tnf"] * internal / (1 + cold["tnf"] * (temp - 300.15))
            + bias[1] * cold["re"] * cold["xre"] / temp)
    print(f"phi {phi * 1e3:.4f} mV/K from two ops, {hand * 1e3:.4f} mV/K from the model card")
    assert phi == pytest.approx(hand, rel=0.03)
    assert -2e-3 < phi < -0.5e-3


def slope_deck(kit, vb, selft, temp_c, collector_ohm, emitter_ohm):
    lines = [f"npn13G2 Nx=8 with R_C {collector_ohm:g} and R_E {emitter_ohm:g}"] + kit.lib_lines() + [
        f".option {SIGNOFF_OPTIONS}", f".temp {temp_c:.6g}", f"xq c b e 0 npn13G2 Nx=8 selft={selft}",
        "vic vcc cc 0", f"rc cc c {collector_ohm:g}", f"re e 0 {emitter_ohm:g}", "vcc vcc 0 3.3",
        f"vb b 0 dc {vb:.9g} ac 1"]
    control = ["set num_threads=1"]
    for name, offset in (("low", -0.5e-3), ("high", 0.5e-3), ("bias", 0.0)):
        control += [f"alter vb dc = {vb + offset:.9g}", "op", f"let ic_{name} = @q.xq.qnpn13g2[ic]", f"print ic_{name}"]
    control += ["let vce = v(c) - v(e)", "print vce", "let p = @q.xq.qnpn13g2[p]", "print p",
                "ac lin 1 1e5 1e5", "let ac_gm = mag(i(vic))", "print ac_gm"]
    return "\n".join(lines + [".control"] + control + [".endc", ".end", ""])


def test_electrothermal_against_dc_slopes(kit, gain_op, tmp_path):
    # the amplifier's case: I_C R_load = 2.27 V above V_CE = 1.03 V
    collector, emitter = 557.76, 200.0
    vb = 0.832 + 3e-3 * emitter
    for attempt in range(4):
        hot = ngspice_run(slope_deck(kit, vb, 1, 27.0, collector, emitter), tmp_path / f"find{attempt}",
                          ["ic_low", "ic_high", "ic_bias", "vce", "p", "ac_gm"], kit.root).figures
        slope = (hot["ic_high"] - hot["ic_low"]) / 1e-3
        if abs(hot["ic_bias"] - 3e-3) < 3e-6:
            break
        vb += (3e-3 - hot["ic_bias"]) / slope
    print(f"bias {hot['ic_bias'] * 1e3:.4f} mA at V_B {vb:.5f} V after {attempt + 1} runs")
    assert abs(hot["ic_bias"] - 3e-3) < 3e-6

    # without self-heating, at the junction temperature that self-heating gave
    junction = 27.0 + gain_op["rth"] * hot["p"]
    cold = ngspice_run(slope_deck(kit, vb, 0, junction, collector, emitter), tmp_path / "isothermal",
                       ["ic_low", "ic_high", "vce", "p", "ac_gm"], kit.root).figures
    measured = 1e-3 / (hot["ic_high"] - hot["ic_low"]) - 1e-3 / (cold["ic_high"] - cold["ic_low"])
    phi = -0.858e-3
    predicted = d.electrothermal(0.0, phi_v_per_k=phi, rth_k_per_w=gain_op["rth"], cth_j_per_k=gain_op["cth"],
                                 vce_v=hot["vce"], current_a=hot["ic_bias"], load_ohm=collector + emitter,
                                 emitter_ohm=200.0).dc_delta_emitter_ohm
    print(f"self-heating adds {measured:.3f} ohm to the dc slope's emitter resistance, the term predicts {predicted:.3f}")
    assert measured == pytest.approx(predicted, rel=0.1)

    # ngspice's .ac at 100 kHz, below the thermal corner, carries the same term with its sign reversed
    in_ac = 1 / hot["ac_gm"] - 1 / cold["ac_gm"]
    print(f".ac at 100 kHz moves the emitter resistance by {in_ac:.3f} ohm")
    assert in_ac == pytest.approx(-predicted, rel=0.15)


# Bad input

@pytest.mark.parametrize("field", ["source_ohm", "base_ohm", "emitter_ohm", "ohmic_emitter_ohm", "gm_s", "cpi_f",
                                   "beta"])
@pytest.mark.parametrize("value", [0.0, -1.0])
def test_cell_refuses_zero_or_negative(field, value):
    with pytest.raises(ValueError, match=f"Cell.{field}"):
        dataclasses.replace(HAND, **{field: value})


def test_cell_refuses_garbled_values():
    with pytest.raises(ValueError, match="Cell.cmu_f"):
        dataclasses.replace(HAND, cmu_f=-1e-15)
    with pytest.raises(ValueError, match="Cell.gm_s"):
        dataclasses.replace(HAND, gm_s=float("nan"))
    with pytest.raises(ValueError, match="Cell.beta"):
        dataclasses.replace(HAND, beta="100")


def test_cell_emitter_limit_is_1_over_gm_plus_r_e():
    # 1/g_m = 10 ohm and r_E = 1 ohm leave no room below 11 ohm
    assert dataclasses.replace(HAND, emitter_ohm=11.0).external_emitter_ohm == pytest.approx(1.0)
    with pytest.raises(ValueError, match="Cell.emitter_ohm"):
        dataclasses.replace(HAND, emitter_ohm=10.999)


def test_unknown_form_is_refused():
    with pytest.raises(ValueError, match="form: unknown form 'nokit'"):
        d.predict("nokit", HAND)
    with pytest.raises(ValueError, match="form"):
        d.transfer("Paper")


@pytest.mark.parametrize("field", ["re1", "re2", "rc1", "rc2", "tau_e", "tau_c"])
@pytest.mark.parametrize("value", [0.0, -5.0])
def test_crossover_refuses_zero_or_negative(field, value):
    arguments = {"re1": 100.0, "re2": 50.0, "rc1": 300.0, "rc2": 150.0, "tau_e": 20e-9, "tau_c": 20e-9}
    arguments[field] = value
    with pytest.raises(ValueError, match=field):
        d.crossover(**arguments)


@pytest.mark.parametrize("field", ["rth_k_per_w", "cth_j_per_k", "current_a", "load_ohm", "emitter_ohm"])
def test_electrothermal_refuses_zero(field):
    arguments = {"phi_v_per_k": -1e-3, "rth_k_per_w": 1000.0, "cth_j_per_k": 1e-12, "vce_v": 1.0,
                 "current_a": 3e-3, "load_ohm": 500.0, "emitter_ohm": 100.0}
    arguments[field] = 0.0
    with pytest.raises(ValueError, match=field):
        d.electrothermal(0.0, **arguments)
    with pytest.raises(ValueError, match="frequency_hz"):
        d.electrothermal([-1.0], **{**arguments, field: 1.0})


def test_operating_point_with_a_missing_value_is_refused(gain_op):
    values = {key: gain_op[key] for key in d.OPERATING_POINT_KEYS if key != "cbep"}
    with pytest.raises(ValueError, match="operating point: no cbep"):
        d.cell_from_operating_point(values, source_ohm=128.0, emitter_ohm=136.0)
    with pytest.raises(ValueError, match="operating point gx"):
        d.cell_from_operating_point({**gain_op, "gx": 0.0}, source_ohm=128.0, emitter_ohm=136.0)
