"""Gain cell study tests"""

import math
import os
import subprocess
from pathlib import Path

import pytest

from piecewise_band_sizer import derivation, fit, study
from piecewise_band_sizer.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "specs" / "embedded_amp.yaml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def prediction(poles, zeros, q):
    return derivation.Prediction(form="hybrid_pi", poles=poles, zeros=zeros, q=q, f0_hz=1.0, dc_ratio=1.0)


def found(poles, zeros):
    return study.Singularities(poles=list(poles), zeros=list(zeros))


# Matching

@pytest.mark.parametrize("predicted", [[-10.5e9, -1.1e9], [-1.1e9, -10.5e9]])
def test_match_takes_the_nearest_in_either_order(predicted):
    rows = study.match([-1e9, -10e9], predicted)
    print(rows)
    assert [row[1] for row in rows] == [-1.1e9, -10.5e9]
    assert [row[2] for row in rows] == pytest.approx([0.1, 0.05])


def test_match_lists_what_either_side_lacks():
    assert study.match([-1e9, -5e9], [-1e9]) == [(-1e9, -1e9, 0.0), (-5e9, None, math.inf)]
    assert study.match([-1e9], [-1e9, -7e9]) == [(-1e9, -1e9, 0.0), (None, -7e9, math.inf)]


def test_a_complex_pair_misses_a_real_pole_by_its_imaginary_part():
    assert study.miss(complex(-1e9, 1e9), -1e9) == pytest.approx(1.0)


def test_a_zero_in_the_other_half_plane_misses_by_twice_its_size():
    assert study.miss(-1e11, 1e11) == pytest.approx(2.0)


@pytest.mark.parametrize("share, matches", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_pole_just_past_the_tolerance_fails(share, matches, sign):
    fitted = found([-1e11, -5e11], [1.2e11])
    moved = -1e11 * (1 + sign * share * study.POLE_TOLERANCE)
    q = study.pair_q([complex(moved), complex(-5e11)])
    comparison = study.compare("hybrid_pi", prediction([moved, -5e11], [1.2e11], q), fitted, 1e12)
    print(comparison)
    assert comparison.q_miss == pytest.approx(q / study.pair_q([complex(-1e11), complex(-5e11)]) - 1)
    assert comparison.matches is (matches and abs(comparison.q_miss) <= study.Q_TOLERANCE)


@pytest.mark.parametrize("share, matches", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_q_just_past_its_tolerance_fails(share, matches, sign):
    fitted = found([-1e11, -5e11], [1.2e11])
    q = study.pair_q(fitted.poles) * (1 + sign * share * study.Q_TOLERANCE)
    comparison = study.compare("hybrid_pi", prediction([-1e11, -5e11], [1.2e11], q), fitted, 1e12)
    assert comparison.matches is matches


def test_a_form_without_the_zero_does_not_match():
    fitted = found([-1e11, -5e11], [1.2e11])
    q = study.pair_q(fitted.poles)
    comparison = study.compare("hybrid_pi", prediction([-1e11, -5e11], [], q), fitted, 1e12)
    assert not comparison.matches and comparison.missing == 1


def test_predicted_values_beyond_the_sweep_are_not_counted():
    fitted = found([-1e11, -5e11], [1.2e11])
    q = study.pair_q(fitted.poles)
    comparison = study.compare("hybrid_pi", prediction([-1e11, -5e11, -3e12], [1.2e11, -4e12], q), fitted, 1e12)
    assert comparison.matches


def comparison(largest: float, matches: bool = True) -> study.Comparison:
    return study.Comparison(form="x", poles=[], zeros=[], q_fitted=None, q_predicted=None, q_miss=None,
                            largest_miss=largest, matches=matches)


@pytest.mark.parametrize("first, second, expected", [(0.03, 0.10, "paper"), (0.10, 0.03, "beta")])
def test_matching_form_is_the_least_miss_in_either_order(first, second, expected):
    runs = {"paper": [comparison(first), comparison(0.01)], "beta": [comparison(second), comparison(0.01)],
            "hybrid_pi": [comparison(0.01), comparison(0.5, matches=False)]}
    assert study.matching_form(runs) == expected


def test_no_matching_form_when_every_form_fails_a_run():
    runs = {name: [comparison(0.01), comparison(0.2, matches=False)] for name in derivation.FORMS}
    assert study.matching_form(runs) is None


def test_pair_q_by_hand():
    # sqrt(1 * 4)/(1 + 4) for two real poles, and |p|/(2 |Re p|) = sqrt(2)/2 for a pole at 45 degrees
    assert study.pair_q([complex(-1e9), complex(-4e9)]) == pytest.approx(0.4)
    assert study.pair_q([complex(-1e9, 1e9)]) == pytest.approx(math.sqrt(2) / 2)
    assert study.pair_q([complex(-1e9)]) is None


def test_upper_keeps_real_values_and_upper_members():
    values = study.upper([complex(-2, -1e-9), complex(-3, 4), complex(-3, -4), complex(-1, 0)])
    assert values == [complex(-1, 0), complex(-2, 0), complex(-3, 4)]


# Fitted singularities

def test_cell_singularities_set_apart_the_doublets():
    thermal_hz = 29.47e6
    modes = ((complex(-30.3e6), complex(-0.8e6)),         # thermal doublet
             (complex(-8.5e9), complex(-1e4)),            # relative residue 1.2e-6
             (complex(-1.2e11), complex(-2e11)),          # kept
             (complex(-7e11), complex(-2e11)),            # kept
             (complex(-3e12), complex(-1e12)))            # above the sweep
    result = fit.Fit(modes=modes, constant=1.0, error=1e-4, reference=1.0,
                     zeros=(complex(-29.47e6), complex(-8.51e9), complex(1.4e11), complex(-5.8e11), complex(-4e12)))
    found = study.cell_singularities(result, thermal_hz, 1e12)
    print(found)
    assert found.poles == [complex(-1.2e11), complex(-7e11)]
    assert found.zeros == [complex(1.4e11), complex(-5.8e11)]
    assert found.thermal == [("pole", complex(-30.3e6)), ("zero", complex(-29.47e6))]
    assert found.dropped == [("pole", complex(-8.5e9)), ("zero", complex(-8.51e9))]
    assert found.above == 2


# Self-heating

def test_thermal_change_at_the_corner_by_hand():
    # delta = -phi rth (I_C R - VCE) = 1747 * 1.5e-3 * (3e-3 * 757 - 1.03) = 3.2521 ohm at dc, and
    # 3.2521/(1 + j) at 1/(2 pi rth cth); |213/(213 + 1.62605 - 1.62605j)| = 0.992395, or -0.0663 dB
    corner = 1 / (2 * math.pi * 1747 * 3.091e-12)
    values = dict(phi_v_per_k=-1.5e-3, rth_k_per_w=1747, cth_j_per_k=3.091e-12, vce_v=1.03, current_a=3e-3)
    found = study.thermal_change_db([0.0, corner], emitter_ohm=[213, 213], load_ohm=[757, 757], **values)
    print(found)
    assert found[1] == pytest.approx(-0.0663, abs=2e-4)
    assert found[0] == pytest.approx(20 * math.log10(213 / (213 + 3.2521)), abs=1e-5)


def test_thermal_change_rises_when_vce_exceeds_the_load_drop():
    values = dict(phi_v_per_k=-1.5e-3, rth_k_per_w=1747, cth_j_per_k=3.091e-12, vce_v=1.03, current_a=3e-3)
    assert study.thermal_change_db([0.0], emitter_ohm=[50], load_ohm=[36], **values)[0] > 0
    assert study.thermal_change_db([0.0], emitter_ohm=[213], load_ohm=[757], **values)[0] < 0


def test_thermal_change_at_dc_is_the_derivation_figure():
    values = dict(phi_v_per_k=-0.857e-3, rth_k_per_w=1747, cth_j_per_k=3.091e-12, vce_v=0.978, current_a=3.31e-3)
    found = study.thermal_change_db([0.0], emitter_ohm=[212.95], load_ohm=[756.9], **values)[0]
    figure = derivation.electrothermal([0.0], load_ohm=756.9, emitter_ohm=212.95, **values).dc_gain_change_db
    assert found == pytest.approx(figure, abs=1e-9)


def test_amplifier_impedances_by_hand():
    inputs = study.load_inputs(SPEC, CASES / "study_sizing.yaml")
    emitter, load = study.amplifier_impedances(inputs, [0.0, 1e12])
    # dc: 136.2689 + 76.684; load 352.9683 + 204.7925 + (136.2689 - 13.8575) + 76.684
    assert emitter[0] == pytest.approx(212.9529)
    assert load[0] == pytest.approx(756.8562)
    # far above the crossover R_E2 and R_C2 are bypassed
    assert abs(emitter[1]) == pytest.approx(136.2689, rel=1e-6)
    assert abs(load[1]) == pytest.approx(352.9683 + 122.4114, rel=1e-6)


def test_isothermal_netlist_holds_every_npn13g2():
    cell = "XQ1 c1 in e1 vss npn13G2 Nx=1\nXRB1 e1 vss vss rppd w=1u l=18.565u b=0\nXQ2 c2 e1 e2 vss npn13G2 Nx=8\n"
    held = study.isothermal_netlist(cell, {"XQ1": 3.39, "XQ2": 5.66})
    assert held.splitlines() == ["XQ1 c1 in e1 vss npn13G2 Nx=1 selft=0 dtemp=3.39",
                                 "XRB1 e1 vss vss rppd w=1u l=18.565u b=0",
                                 "XQ2 c2 e1 e2 vss npn13G2 Nx=8 selft=0 dtemp=5.66"]


def test_isothermal_netlist_refuses_a_missing_rise():
    with pytest.raises(study.StudyError, match="rises"):
        study.isothermal_netlist("XQ1 c1 in e1 vss npn13G2 Nx=1\nXQ2 c2 e1 e2 vss npn13G2 Nx=8\n", {"XQ1": 3.39})


# Inputs

def test_inputs_load():
    inputs = study.load_inputs(SPEC, CASES / "study_sizing.yaml")
    assert inputs.nx == 8 and inputs.paper_source_ohm == 50.0 and inputs.rs_ohm == 136.3959


@pytest.mark.parametrize("case, field", [("study_sizing_not_yaml.yaml", "not a YAML sizing view"),
                                         ("study_sizing_no_rs.yaml", "figures.rs_ohm is missing"),
                                         ("study_sizing_text_current.yaml", "bias.i_gain_a must be a positive")])
def test_garbled_sizing_fails_naming_the_file_and_field(case, field):
    with pytest.raises(study.StudyError) as error:
        study.load_inputs(SPEC, CASES / case)
    print(error.value)
    assert str(CASES / case) in str(error.value) and field in str(error.value)


@pytest.mark.parametrize("spec", [CASES / "spec_not_yaml.yaml", CASES / "no_such_spec.yaml"])
def test_missing_or_garbled_spec_fails_naming_the_file(spec):
    with pytest.raises(study.StudyError, match=str(spec)):
        study.load_inputs(spec, CASES / "study_sizing.yaml")


def test_garbled_sizing_writes_nothing(tmp_path):
    said = []
    out = tmp_path / "doc" / "derivation.md"
    with pytest.raises(study.StudyError, match="study_sizing_no_rs.yaml"):
        study.write_derivation(SPEC, CASES / "study_sizing_no_rs.yaml", out, tmp_path / "runs", said.append)
    assert not out.exists() and not (tmp_path / "runs").exists()
    assert not any("run 1" in line for line in said)


def test_missing_netlist_fails_before_any_run(tmp_path):
    with pytest.raises(study.StudyError, match="schematic netlist is missing"):
        study.write_derivation(SPEC, CASES / "study_sizing.yaml", tmp_path / "derivation.md", tmp_path / "runs",
                               print, cell_path=tmp_path / "embedded_amp.spice")
    assert not (tmp_path / "derivation.md").exists()


def test_runner_clears_each_run_folder_and_counts(tmp_path):
    stale = tmp_path / "amplifier_bench" / "ac_sine11.dat"
    stale.parent.mkdir()
    stale.write_text("left by an earlier run\n")
    said = []
    runner = study.Runner(said.append, 2, tmp_path)
    assert runner("amplifier_bench", lambda: sorted(p.name for p in (tmp_path / "amplifier_bench").glob("*"))) == []
    assert runner.count == 1 and said == ["derivation: run 1 of 2, amplifier_bench done in 0.0 s"]


def test_revision_outside_a_repository_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(study.StudyError, match="no commit"):
        study.revision()


# Real runs

def test_cell_cases_match_the_hybrid_pi_form(tmp_path):
    inputs = study.load_inputs(SPEC, CASES / "study_sizing.yaml")
    runner = study.Runner(print, 3)
    cases = study.cell_cases(Kit(PDK_ROOT), inputs, tmp_path, runner)
    assert runner.count == 3
    for case in cases:
        for form, result in case.comparisons.items():
            print(f"{case.name} {form}: largest miss {result.largest_miss:.3f}, matches {result.matches}")
        assert case.comparisons["hybrid_pi"].matches
        assert not case.comparisons["paper"].matches and not case.comparisons["beta"].matches
        assert case.run.cell.rs_ohm == pytest.approx(case.rs_ohm, rel=1e-6)
        assert case.run.cell.emitter_ohm == pytest.approx(case.whole_re1_ohm, rel=1e-4)
    assert study.matching_form({form: [c.comparisons[form] for c in cases] for form in derivation.FORMS}) == "hybrid_pi"


def test_write_derivation_names_its_runs(tmp_path):
    said = []
    out = tmp_path / "derivation.md"
    def progress(line):
        said.append(line)
        print(line)

    study.write_derivation(SPEC, ROOT / "sizing" / "embedded_amp.yaml", out, tmp_path / "runs", progress,
                           cell_path=ROOT / "cells" / "embedded_amp.spice", bench_path=ROOT / "benches" / "ac.sp")
    first = out.read_text().splitlines()[0]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=ROOT).stdout.strip()
    print(first)
    assert "generated by piecewise-band-sizer derivation" in first and "src/piecewise_band_sizer/study.py" in first
    assert f"{study.planned_runs()} ngspice runs on {commit}" in first
    assert said[-1].startswith(f"derivation: wrote {out} from {study.planned_runs()} ngspice runs")
    assert "The hybrid_pi form matches ngspice" in out.read_text()
