"""Worked example tests"""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from piecewise_band_sizer import files, worked_example
from piecewise_band_sizer.ngspice import NgspiceError
from piecewise_band_sizer.worked_example import Example, WorkedExampleError

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "tests" / "worked_example"
VT = 8.617333262e-5 * 300.15


@pytest.fixture(scope="module")
def plan():
    return worked_example.plan()


# Operating point by hand

def test_gain_cell_bias_by_hand(plan):
    emitter_a = 2e-3 * 51 / 50
    drawn = 30 - 1 - VT / emitter_a
    base_v = emitter_a * (drawn + 1000) + emitter_a * 1 + VT * math.log(2e-3 / 1e-15) + 2e-3 / 50 * 20
    print(f"drawn R_E1 {drawn:.4f} ohm, V(e2) {base_v:.5f} V")
    assert plan.re1_drawn_ohm == pytest.approx(drawn, rel=1e-9)
    assert plan.e2_v == pytest.approx(base_v, rel=1e-9)
    assert plan.rc2_ohm == pytest.approx(1000 * 100 / 30, rel=1e-12)
    assert plan.ce_f * 1000 == pytest.approx(1 / (2 * math.pi * 3e3), rel=1e-12)
    assert plan.cc_f * plan.rc2_ohm == pytest.approx(plan.ce_f * 1000, rel=1e-12)


def test_model_gives_the_paper_ft_by_hand(plan):
    gm = 2e-3 / VT
    assert plan.tf_s + (plan.cje_cell_f + 0.25e-12) / gm == pytest.approx(1 / (2 * math.pi * 4e9), rel=1e-12)
    assert plan.cjc_f * (1 + plan.vcb_cell_v / 0.7) ** -0.33 == pytest.approx(0.25e-12, rel=1e-12)


def test_bad_example_fails_by_name():
    with pytest.raises(ValueError, match="beta"):
        Example(beta=0)
    with pytest.raises(ValueError, match="cob_f"):
        Example(cob_f=float("nan"))
    with pytest.raises(WorkedExampleError, match="re1_ohm"):
        worked_example.plan(Example(re1_ohm=12.0))


# Losses by hand

def hand_terms(plan):
    """Each band loss of the default example, written out from the small-signal model."""
    beta, rb, re = 50, 20, 1
    dynamic = {name: VT / (device.collector_a * 51 / 50) for name, device in plan.devices.items()}

    def parallel(a, b):
        return a * b / (a + b)

    out1 = re + dynamic["q1"] + rb / 51
    th1 = parallel(plan.r1_ohm, out1)
    out2 = re + dynamic["q2"] + (th1 + rb) / 51
    rs = parallel(plan.r2_ohm, out2) + rb
    in5 = rb + 51 * (dynamic["q5"] + re + 50)
    load4 = parallel(plan.r4_ohm, in5)
    in4 = rb + 51 * (dynamic["q4"] + re + load4)
    out4 = re + dynamic["q4"] + rb / 51
    out5 = re + dynamic["q5"] + rb / 51
    return {
        "alpha_0": beta / (beta + 1),
        "First input follower": plan.r1_ohm / (plan.r1_ohm + out1),
        "Second input follower": plan.r2_ohm / (plan.r2_ohm + out2),
        "Source division": 51 * 30 / (51 * 30 + rs),
        "Loading of the collector": in4 / (in4 + 100),
        "First output follower": load4 / (load4 + out4),
        "Second output follower": 50 / (50 + out5),
        "Self-heating": 1.0,
    }


def test_each_band_loss_by_hand(plan):
    expected = hand_terms(plan)
    terms = worked_example.band_terms(plan)
    assert [term.name for term in terms] == list(expected)
    for term in terms:
        print(f"{term.name}: {term.db:+.4f} dB, by hand {20 * math.log10(expected[term.name]):+.4f} dB")
        assert 1 - term.ratio == pytest.approx(1 - expected[term.name], rel=1e-9, abs=1e-15)
    assert worked_example.band_gain(plan) == pytest.approx(100 / 30 * math.prod(expected.values()), rel=1e-12)


def test_dc_gain_moves_the_collector_and_the_cell(plan):
    band = {term.name: term.ratio for term in worked_example.band_terms(plan)}
    dc = {term.name: term.ratio for term in worked_example.dc_terms(plan)}
    assert dc["Loading of the collector"] < band["Loading of the collector"]
    assert dc["Source division"] > band["Source division"]
    in4 = 100 * band["Loading of the collector"] / (1 - band["Loading of the collector"])
    assert dc["Loading of the collector"] == pytest.approx(in4 / (in4 + 100 + plan.rc2_ohm), rel=1e-12)


# Pairs by hand

def test_example_q_in_the_paper_form_by_hand(plan):
    th1 = 1 / (1 / plan.r1_ohm + 1 / (1 + VT / 2.04e-3 + 20 / 51))
    out2 = 1 + VT / 5.1e-3 + (th1 + 20) / 51
    rs = 1 / (1 / plan.r2_ohm + 1 / out2) + 20
    pair = worked_example.paper_pair(plan)
    print(f"R_s {rs:.3f} ohm, Q {pair.q:.4f}, f0 {pair.f0_hz / 1e9:.4f} GHz")
    assert pair.rs_ohm == pytest.approx(rs, rel=1e-9)
    assert pair.q == pytest.approx(math.sqrt(1 + rs / 30) / 2, rel=1e-9)
    assert pair.f0_hz == pytest.approx(4e9 / math.sqrt(1 + rs / 30), rel=1e-9)


def test_follower_form_by_hand(plan):
    th1 = 1 / (1 / plan.r1_ohm + 1 / (1 + VT / 2.04e-3 + 20 / 51))
    series, front = 20 + 1 + VT / 5.1e-3, th1 + 20
    pair = worked_example.follower_pair(plan)
    q = math.sqrt(1 + (series + front) / 30) / (2 + series / 30)
    print(f"R_a {series:.3f} ohm, R_b {front:.3f} ohm, Q {pair.q:.4f}")
    assert pair.q == pytest.approx(q, rel=1e-9)
    assert pair.f0_hz == pytest.approx(4e9 / math.sqrt(1 + (series + front) / 30), rel=1e-9)


def t_model_gain(frequency_hz, tau, front, series, emitter_dynamic, follower_dynamic, re1):
    """Cell current times R_E1 over the source, from nodal equations of two T-model transistors (alpha_0 = 1)."""
    alpha = 1 / (1 + 2j * math.pi * frequency_hz * tau)

    # unknowns: follower base, follower emitter, cell base, cell emitter
    matrix = np.zeros((4, 4), dtype=complex)
    right = np.zeros(4, dtype=complex)
    follower = np.array([1, -1, 0, 0]) / follower_dynamic
    cell = np.array([0, 0, 1, -1]) / emitter_dynamic
    matrix[0] = np.array([1 / front, 0, 0, 0]) + (1 - alpha) * follower
    right[0] = 1 / front
    matrix[1] = follower - np.array([0, 1, -1, 0]) / series
    matrix[2] = np.array([0, 1, -1, 0]) / series - (1 - alpha) * cell
    matrix[3] = cell - np.array([0, 0, 0, 1]) / (re1 - emitter_dynamic)
    nodes = np.linalg.solve(matrix, right)
    return alpha * (nodes[2] - nodes[3]) / emitter_dynamic * re1


@pytest.mark.parametrize("frequency_hz", [0.5e9, 2e9, 6e9])
def test_follower_form_against_nodal_equations(frequency_hz):
    tau, front, series, re1 = 40e-12, 34.0, 21.0, 30.0
    dynamic = 5.0
    pair = worked_example.pair_from_orders("follower", series + dynamic + front, 2 + (series + dynamic) / re1,
                                           1 + (series + dynamic + front) / re1, tau)
    formula = worked_example.pair_response(pair, [frequency_hz], tau)[0]
    nodal = t_model_gain(frequency_hz, tau, front, series, 13.0, dynamic, re1)
    print(f"{frequency_hz / 1e9:g} GHz: form {formula:.5f}, nodal {nodal:.5f}")
    assert formula == pytest.approx(nodal, rel=1e-9)


def test_follower_form_without_series_resistance_is_the_paper_form():
    tau = 40e-12
    follower = worked_example.pair_from_orders("follower", 60.0, 2.0, 1 + 60 / 30, tau)
    nodal = t_model_gain(2e9, tau, 60.0, 1e-6, 13.0, 1e-6, 30.0)
    formula = worked_example.pair_response(follower, [2e9], tau)[0]
    assert follower.q == pytest.approx(math.sqrt(3) / 2, rel=1e-12)
    assert formula == pytest.approx(nodal, rel=1e-6)


# Reading a sweep

def grid(low=1e6, high=1e11):
    return np.logspace(math.log10(low), math.log10(high), int(round(200 * math.log10(high / low))) + 1)


def second_order(frequency, q, f0=1e9):
    x = 1j * frequency / f0
    return 2.0 / (1 + x / q + x ** 2)


def test_reading_of_a_q_of_one_by_hand():
    frequency = grid()
    reading = worked_example.read_sweep(frequency, second_order(frequency, 1.0), band_hz=1e6)
    print(reading)
    assert reading.gain_band_db == pytest.approx(20 * math.log10(2), abs=1e-4)
    assert reading.peaking_db == pytest.approx(20 * math.log10(1 / math.sqrt(0.75)), abs=1e-3)
    assert reading.peak_hz == pytest.approx(1e9 / math.sqrt(2), rel=2e-3)
    assert reading.f3db_hz == pytest.approx(1e9 * math.sqrt((1 + math.sqrt(5)) / 2), rel=2e-4)


def test_reading_of_two_equal_real_poles_by_hand():
    frequency = grid()
    reading = worked_example.read_sweep(frequency, second_order(frequency, 0.5), band_hz=1e6)
    assert reading.peaking_db is None and reading.peak_hz is None
    assert reading.f3db_hz == pytest.approx(1e9 * math.sqrt(math.sqrt(2) - 1), rel=2e-4)


def bumped(frequency, bumps):
    logf = np.log10(frequency)
    level = sum(height * np.exp(-((logf - math.log10(centre)) / 0.05) ** 2) for centre, height in bumps)
    level = level - 40 * np.clip(logf - 9, 0, None)
    return 10 ** (level / 20)


@pytest.mark.parametrize("bumps, centre, height", [
    ([(1e8, 0.5), (3e8, 0.8)], 3e8, 0.8),
    ([(1e8, 0.8), (3e8, 0.5)], 1e8, 0.8),
])
def test_reading_takes_the_higher_peak_in_either_order(bumps, centre, height):
    frequency = grid()
    reading = worked_example.read_sweep(frequency, bumped(frequency, bumps), band_hz=1e7)
    assert reading.peak_hz == pytest.approx(centre, rel=2e-3)
    assert reading.peaking_db == pytest.approx(height, abs=2e-3)


@pytest.mark.parametrize("height, counted", [(0.011, True), (0.009, False)])
def test_peak_just_either_side_of_the_floor(height, counted):
    frequency = grid()
    reading = worked_example.read_sweep(frequency, bumped(frequency, [(1e8, height)]), band_hz=1e7)
    assert (reading.peaking_db is not None) == counted


def test_sweep_that_never_falls_3_db_fails():
    frequency = grid(high=1e8)
    with pytest.raises(WorkedExampleError, match="does not fall 3 dB"):
        worked_example.read_sweep(frequency, second_order(frequency, 0.7), band_hz=1e7)


@pytest.mark.parametrize("change, message", [
    (lambda f, h: (f, np.where(f > 1e9, np.nan, h)), "not finite"),
    (lambda f, h: (f[::-1], h), "increasing"),
    (lambda f, h: (f, h[:-1]), "frequencies"),
    (lambda f, h: (f * 100, h), "outside the sweep"),
])
def test_garbled_sweep_fails(change, message):
    frequency = grid()
    with pytest.raises(WorkedExampleError, match=message):
        worked_example.read_sweep(*change(frequency, second_order(frequency, 0.7)), band_hz=1e7)


def figures_of(reading):
    return {"gain_dc_db": reading.gain_dc_db, "gain_band_db": reading.gain_band_db,
            "peak_db": reading.gain_band_db + (reading.peaking_db or 0.0), "peak_hz": reading.peak_hz or 1e7,
            "f3db_hz": reading.f3db_hz, "gain_slope": 10 ** (reading.gain_dc_db / 20)}


@pytest.mark.parametrize("name, scale", [("f3db_hz", 1.02), ("gain_band_db", 1.01), ("gain_slope", 0.99),
                                         ("peak_hz", 0.97)])
def test_meas_against_the_sweep_off_fails(name, scale):
    frequency = grid()
    reading = worked_example.read_sweep(frequency, second_order(frequency, 1.0), band_hz=1e7)
    figures = figures_of(reading)
    worked_example.check_readings(reading, figures)
    figures[name] *= scale
    with pytest.raises(WorkedExampleError, match=name):
        worked_example.check_readings(reading, figures)


def test_meas_missing_fails_by_name():
    frequency = grid()
    reading = worked_example.read_sweep(frequency, second_order(frequency, 1.0), band_hz=1e7)
    figures = figures_of(reading)
    del figures["peak_db"]
    with pytest.raises(WorkedExampleError, match="peak_db"):
        worked_example.check_readings(reading, figures)


# Deck and commit

def test_deck_renders_the_example(plan):
    text = worked_example.deck(plan)
    print(text.splitlines()[0])
    assert text.startswith("worked example of section III, generated by piecewise_band_sizer.worked_example")
    for line in ["rc1 c3 y3 100", "re2 x3 0 1000", "rload out tt 50", "set num_threads=1",
                 "ac dec 200 10 2e+10", f"rc2 y3 vcc {plan.rc2_ohm:.4f}", f"re1 e3 x3 {plan.re1_drawn_ohm:.4f}"]:
        assert line in text.splitlines(), line
    for name in ("q1 vcc in e1", "q2 vcc e1 e2", "q3 c3 e2 e3", "q4 vcc c3 e4", "q5 vcc e4 out"):
        assert f"{name} npn1972" in text
    assert f"cjc={plan.cjc_f:.6g}" in text and f"tf={plan.tf_s:.6g}" in text
    assert "{" not in text and "selft" not in text.lower()


def fake_git(head, status, code=0):
    def run(command, **_):
        text = head if "rev-parse" in command else status
        return subprocess.CompletedProcess(command, code, stdout=text, stderr="")
    return run


@pytest.mark.parametrize("status, expected", [("", "abc1234"), (" M src/x.py\n", "abc1234 with uncommitted changes")])
def test_commit_names_uncommitted_changes(monkeypatch, status, expected):
    monkeypatch.setattr(files.subprocess, "run", fake_git("abc1234\n", status))
    assert worked_example.commit() == expected


def test_commit_without_git_fails(monkeypatch):
    monkeypatch.setattr(files.subprocess, "run", fake_git("", "", code=128))
    with pytest.raises(WorkedExampleError, match="no commit"):
        worked_example.commit()


# One ngspice run

@pytest.fixture(scope="module")
def simulated(plan):
    return worked_example.simulate(plan, RUNS / "run", print)


def test_run_matches_the_planned_bias(plan, simulated):
    figures = simulated.figures
    for name, device in plan.devices.items():
        print(f"{name}: I_C {figures[f'ic_{name}_a'] * 1e3:.4f} mA, planned {device.collector_a * 1e3:.4f} mA")
        assert figures[f"ic_{name}_a"] == pytest.approx(device.collector_a, rel=5e-3)
        assert figures[f"vce_{name}_v"] == pytest.approx(plan.vce_v[name], abs=0.01)
    assert figures["ft_q3_hz"] == pytest.approx(4e9, rel=5e-3)
    assert figures["cmu_q3_f"] == pytest.approx(0.25e-12, rel=5e-3)


def test_run_matches_the_loss_budget(plan, simulated):
    reading = simulated.reading
    print(f"ngspice {reading.gain_dc_db:.4f} dB at dc, {reading.gain_band_db:.4f} dB in the band")
    assert reading.gain_dc_db == pytest.approx(20 * math.log10(worked_example.dc_gain(plan)), abs=0.01)
    assert reading.gain_band_db == pytest.approx(20 * math.log10(worked_example.band_gain(plan)), abs=0.01)
    assert 20 * math.log10(abs(simulated.figures["gain_slope"])) == pytest.approx(reading.gain_dc_db, abs=0.01)


def test_run_gives_a_pair_above_the_crossover(simulated):
    pair = simulated.pair
    print(f"pair {pair.poles[0]:.4g} Hz, Q {pair.q:.3f}, f0 {pair.f0_hz / 1e9:.3f} GHz, fit error {simulated.fit_error:.2e}")
    assert 1e8 < pair.f0_hz < 20e9
    assert pair.bandwidth_hz == pytest.approx(simulated.reading.f3db_hz, rel=0.05)


def test_missing_figure_fails_with_its_name(plan, monkeypatch):
    text = "\n".join(line.replace(" f3db_hz", "") for line in worked_example.deck(plan).splitlines()
                     if not line.startswith("meas ac f3db_hz"))
    monkeypatch.setattr(worked_example, "deck", lambda _: text)
    with pytest.raises(NgspiceError, match="f3db_hz"):
        worked_example.simulate(plan, RUNS / "missing", print)


def test_write_names_generator_and_commit(tmp_path):
    out = RUNS / "doc" / "worked_example.md"
    worked_example.write(out, RUNS / "write", print)
    lines = out.read_text().splitlines()
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    assert lines[0].startswith("<!-- generated by piecewise-band-sizer worked-example "
                               "(src/piecewise_band_sizer/worked_example.py) on ")
    assert head.stdout.strip() in lines[0]
    for heading in ("## Circuit and assumptions", "## Gain", "## Poles of the gain cell", "## The resonance of Fig. 9",
                    "## Operating point"):
        assert heading in lines
    assert any(line.startswith("| Band gain |") for line in lines)


def test_failed_run_leaves_the_old_page(monkeypatch):
    out = RUNS / "old" / "worked_example.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("old page\n")

    def fail(*_, **__):
        raise WorkedExampleError("no run")

    monkeypatch.setattr(worked_example, "simulate", fail)
    with pytest.raises(WorkedExampleError):
        worked_example.write(out, RUNS / "old_run", print)
    assert out.read_text() == "old page\n"
    assert [path.name for path in out.parent.iterdir()] == ["worked_example.md"]
