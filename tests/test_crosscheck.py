"""Second-method check tests"""

import math
from pathlib import Path

import pytest

from piecewise_band_sizer import crosscheck, netlist


# Fits and crossings

def test_odd_slope_of_a_cubic():
    signal = [k * 1e-3 for k in range(-10, 11)]
    output = [0.8 - 2.4 * x + 3.0 * x ** 2 + 40.0 * x ** 3 for x in signal]
    assert crosscheck.odd_slope(signal, output) == pytest.approx(-2.4, rel=1e-9)


def test_odd_slope_of_too_few_points_fails():
    with pytest.raises(Exception, match="singular"):
        crosscheck.odd_slope([0.0, 0.0, 0.0, 0.0], [1.0, 1.0, 1.0, 1.0])


def test_sine_crossing_interpolates_in_log_frequency():
    found = crosscheck.sine_crossing([1e9, 1e10], [5.0, 3.0], 4.0)
    assert found == pytest.approx(math.sqrt(1e9 * 1e10))


@pytest.mark.parametrize("gains", [[4.9, 4.6, 4.5], [4.0, 3.8, 3.7]])
def test_sine_crossing_missed_fails(gains):
    with pytest.raises(crosscheck.CrosscheckError, match="do not cross"):
        crosscheck.sine_crossing([0.9e9, 1e9, 1.1e9], gains, 4.2)


def test_sine_crossing_on_a_rising_gain_fails():
    with pytest.raises(crosscheck.CrosscheckError, match="do not cross"):
        crosscheck.sine_crossing([0.9e9, 1e9, 1.1e9], [4.0, 4.3, 4.5], 4.2)


# Agreement rows

def result(**changes):
    figures = {"gain_dc_db": 7.6, "gain_dev_db": 0.12, "bw_ghz": 6.2, "gain_ac_db": 7.8, "gain_dev_ac_db": 0.28,
               "out_rise_ps": 40.0, "out_fall_ps": 39.0, "tail_pct": 1.2, "tail_small_pct": 0.8}
    base = {"figures": figures, "dc_sweep_db": 7.6, "low_sine_db": 7.6, "sweep_hz": [1e5, 1e9],
            "sweep_db": [7.6, 7.5], "joined_at_db": [7.6, 7.5], "ac_at_db": [7.8, 7.5],
            "worst_joined": (1e5, 0.0), "worst_ac": (1e5, 0.2), "sweep_deviation_db": 0.12,
            "band_hz": [5.6e9, 6.2e9, 6.8e9], "band_db": [5.0, 4.6, 4.2], "sine_bw_ghz": 6.2,
            "fine_rise": {"out_rise_ps": 40.0, "out_fall_ps": 39.0},
            "fine_tail": {"tail_pct": 1.2, "tail_small_pct": 0.8}}
    base.update(changes)
    return base


def verdicts(data) -> dict[str, list[bool]]:
    found = {}
    for name, _, _, _, agree in crosscheck.agreements(data):
        found.setdefault(name, []).append(agree)
    return found


def test_equal_figures_agree():
    assert all(all(values) for values in verdicts(result()).values())


@pytest.mark.parametrize("sign", [1, -1])
def test_gain_just_past_the_agreement_disagrees(sign):
    inside = verdicts(result(dc_sweep_db=7.6 + sign * 0.99 * crosscheck.GAIN_AGREEMENT_DB))
    past = verdicts(result(dc_sweep_db=7.6 + sign * 1.01 * crosscheck.GAIN_AGREEMENT_DB))
    assert inside["gain_dc_db"] == [True, True]
    assert past["gain_dc_db"] == [False, True]


def test_swapped_output_edges_disagree():
    swapped = verdicts(result(fine_rise={"out_rise_ps": 39.0, "out_fall_ps": 40.0}))
    print(swapped)
    assert swapped["out_rise_ps"] == [False] and swapped["out_fall_ps"] == [False]


def test_bandwidth_off_by_a_factor_of_2_disagrees():
    assert verdicts(result(sine_bw_ghz=3.1))["bw_ghz"] == [False]


def test_tail_just_past_the_agreement_disagrees():
    past = result(fine_tail={"tail_pct": 1.2 + 1.01 * crosscheck.TAIL_AGREEMENT_PCT, "tail_small_pct": 0.8})
    assert verdicts(past)["tail_pct"] == [False]


def test_rendered_table_marks_a_disagreement():
    text = crosscheck.render(result(low_sine_db=7.8), Path("netlist.spice"), "abc1234")
    print(text)
    assert text.splitlines()[0].endswith("on abc1234 -->")
    assert "| gain_dc_db | 7.6000 dB | sine at 100 kHz | 7.8000 dB | no |" in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(crosscheck.CrosscheckError, match="run signoff first"):
        crosscheck.write(None, {}, None, tmp_path / "missing.spice", tmp_path / "work", tmp_path / "out.md")
    assert not (tmp_path / "out.md").exists()


# Fine steps on the rendered benches

ROOT = Path(__file__).resolve().parents[1]


def committed_step_rest() -> str:
    return crosscheck.bench_parts((ROOT / "benches" / "step.sp").read_text())[2]


def test_fine_small_step_of_the_committed_bench():
    small_tran = netlist.step_sources(long_form=False)["step_small_tran"]
    lines = crosscheck.fine_small_step(committed_step_rest(), small_tran).splitlines()
    print("\n".join(line for line in lines if not line.startswith("+")))
    assert lines[0] == "alter @vsig[pwl] = ["
    assert small_tran not in lines and lines.count("tran 1e-13 4n 0 1e-13") == 1
    assert lines.index("tran 1e-13 4n 0 1e-13") > lines.index("+ ]")
    assert "wrdata step_small.dat v(sig) v(out)" in lines
    assert "print out_fall_s out_rise_s" in lines
    assert not any(line.startswith("wrdata step_full.dat") for line in lines)


def test_fine_small_step_of_another_time_step_fails():
    rest = committed_step_rest().replace("\ntran 100p 4n\n", "\ntran 1p 4n\n")
    with pytest.raises(crosscheck.CrosscheckError, match="no line 'tran 100p 4n'"):
        crosscheck.fine_small_step(rest, "tran 100p 4n")


def test_fine_small_step_without_the_small_step_fails():
    rest = committed_step_rest()
    with pytest.raises(crosscheck.CrosscheckError, match="alter @vsig"):
        crosscheck.fine_small_step(rest[:rest.index("alter @vsig[pwl]")], "tran 100p 4n")


def test_refined_takes_whole_lines_only():
    text = "tran 100p 40n\nwrdata a.dat v(out)\ntran 10n 2.02e-05\nwrdata b.dat v(out)\ntran 10n 2.02e-05"
    with pytest.raises(crosscheck.CrosscheckError, match="no line 'tran 100p 4n'"):
        crosscheck.refined(text, "tran 100p 4n", "tran 0.1p 4n", "bench")
    refined = crosscheck.refined(text, "tran 10n 2.02e-05", "tran 0.1n 2.02e-05", "bench").splitlines()
    assert refined == ["tran 100p 40n", "wrdata a.dat v(out)", "tran 0.1n 2.02e-05", "wrdata b.dat v(out)",
                       "tran 0.1n 2.02e-05"]
