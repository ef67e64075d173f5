"""Testbench measurement tests"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from piecewise_band_sizer import measure, netlist
from piecewise_band_sizer.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "src" / "piecewise_band_sizer" / "measure.py"
SIZING = ROOT / "sizing" / "embedded_amp.yaml"


# Helpers

def write_table(path: Path, names, rows) -> Path:
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" if isinstance(value, float) else str(value) for value in row)
              for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def step_wave(edges, tau=5e-9, end=20.2e-6):
    """Input and output of a step response 1 - a exp(-t/tau) for each (time, input step, output step, a)."""
    times = {0.0, end}
    for edge_time, _, _, _ in edges:
        times.add(edge_time)
        times.add(edge_time + 1e-12)
        times.update(edge_time + 1e-12 * 10 ** (k / 60) for k in range(0, 421))
    time = sorted(t for t in times if t <= end)

    signal, output = [], []
    for t in time:
        level, value = 0.0, 0.0
        for edge_time, input_step, output_step, share in edges:
            if t <= edge_time:
                continue
            ramp = min(1.0, (t - edge_time) / 1e-12)
            level += input_step * ramp
            value += output_step * (1.0 - share * math.exp(-(t - edge_time) / tau)) * ramp
        signal.append(level)
        output.append(value)
    return time, signal, output


def run_deck(deck_name: str, folder: Path) -> None:
    # fill in the tail bench's breakpoints where a deck asks for them
    text = (CASES / deck_name).read_text()
    points = " ".join(f"{time:.12g} {level}" for time, level in netlist.tail_breakpoints())
    (folder / deck_name).write_text(text.replace("{breakpoints}", points))
    print(f"running ngspice on {deck_name}")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def run_script(bench: str, folder: Path) -> dict[str, float]:
    result = subprocess.run([sys.executable, str(SCRIPT), bench, str(folder)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    print(f"{bench}: {figures}")
    return figures


# Data files

def test_read_table_reads_columns(tmp_path):
    path = write_table(tmp_path / "a.dat", ["time", "v(out)"], [[0.0, 1.0], [1e-9, 2.0]])
    table = measure.read_table(path)
    assert table == {"time": [0.0, 1e-9], "v(out)": [1.0, 2.0]}


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_table(tmp_path / "absent.dat")


def test_read_table_empty_file_fails(tmp_path):
    (tmp_path / "a.dat").write_text("\n \n")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_table(tmp_path / "a.dat")


def test_read_table_header_only_fails(tmp_path):
    (tmp_path / "a.dat").write_text("time v(out)\n")
    with pytest.raises(MeasureError, match="no data"):
        measure.read_table(tmp_path / "a.dat")


def test_read_table_without_header_fails(tmp_path):
    (tmp_path / "a.dat").write_text("0 1\n1e-9 2\n")
    with pytest.raises(MeasureError, match="header"):
        measure.read_table(tmp_path / "a.dat")


def test_read_table_garbled_number_fails(tmp_path):
    (tmp_path / "a.dat").write_text("time v(out)\n0 1\n1e-9 2.0.1\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_table(tmp_path / "a.dat")


@pytest.mark.parametrize("field", ["nan", "-nan", "inf", "-inf"])
def test_read_table_non_finite_fails(tmp_path, field):
    (tmp_path / "a.dat").write_text(f"time v(out)\n0 1\n1e-9 {field}\n")
    with pytest.raises(MeasureError, match="v\\(out\\) is"):
        measure.read_table(tmp_path / "a.dat")


def test_read_table_short_row_fails(tmp_path):
    (tmp_path / "a.dat").write_text("time v(out) v(sig)\n0 1 0\n1e-9 2\n")
    with pytest.raises(MeasureError, match="2 fields"):
        measure.read_table(tmp_path / "a.dat")


def test_read_table_complex_columns_fail(tmp_path):
    (tmp_path / "a.dat").write_text("frequency v(out) v(out)\n10 1 0\n")
    with pytest.raises(MeasureError, match="twice"):
        measure.read_table(tmp_path / "a.dat")


def test_missing_vector_fails():
    with pytest.raises(MeasureError, match="no vector v\\(out\\)"):
        measure.column({"time": [0.0]}, "v(out)")


# Monotonic scale and interpolation

def test_increasing_scale_passes():
    measure.check_increasing([0.0, 1.0, 2.0], "time")


@pytest.mark.parametrize("values", [[0.0, 1.0, 1.0, 2.0], [0.0, 2.0, 1.0]])
def test_non_increasing_scale_fails(values):
    with pytest.raises(MeasureError, match="not increasing"):
        measure.check_increasing(values, "time")


def test_interpolate_between_points():
    assert measure.interpolate([0.0, 2.0], [1.0, 3.0], 0.5) == pytest.approx(1.5)


def test_interpolate_just_past_the_data_fails():
    with pytest.raises(MeasureError, match="outside"):
        measure.interpolate([0.0, 2.0], [1.0, 3.0], 2.0 * (1 + 1e-6))


# Largest value

def test_largest_picks_first_device_when_larger():
    assert measure.largest({"qa": 1.4, "qb": 1.2}) == ("qa", 1.4)


def test_largest_picks_second_device_when_larger():
    assert measure.largest({"qa": 1.2, "qb": 1.4}) == ("qb", 1.4)


def test_largest_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.largest({})


def test_largest_with_nan_fails():
    with pytest.raises(MeasureError):
        measure.largest({"qa": 1.2, "qb": math.nan})


# Frequency response

def log_sweep(start, stop, per_decade=200):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def test_gain_db_of_zero_fails():
    with pytest.raises(MeasureError, match="zero"):
        measure.gain_db([1.0, 0.0], [0.0, 0.0])


def test_gain_db_uses_magnitude():
    assert measure.gain_db([0.0], [-2.0]) == [pytest.approx(20 * math.log10(2.0))]


def test_density_of_200_a_decade_passes():
    measure.check_density(log_sweep(10, 1e9, 200))


def test_density_of_199_a_decade_fails():
    with pytest.raises(MeasureError, match="fewer than 200"):
        measure.check_density(log_sweep(10, 1e9, 199))


def test_density_with_falling_frequency_fails():
    with pytest.raises(MeasureError, match="not increasing"):
        measure.check_density([10.0, 20.0, 15.0])


def test_gain_dc_at_10_hz():
    frequency = log_sweep(10, 1e3)
    gain = [5.0 - 0.001 * k for k in range(len(frequency))]
    assert measure.gain_dc(frequency, gain) == 5.0


def test_gain_dc_from_a_sweep_starting_past_10_hz_fails():
    frequency = log_sweep(10.01, 1e3)
    with pytest.raises(MeasureError, match="outside"):
        measure.gain_dc(frequency, [0.0] * len(frequency))


@pytest.mark.parametrize("peak_first", [True, False])
def test_gain_deviation_in_both_orders(peak_first):
    frequency = log_sweep(10, 1e10)
    gain = [8.0] * len(frequency)
    peak, dip = frequency.index(min(frequency, key=lambda f: abs(f - 1e4))), \
        frequency.index(min(frequency, key=lambda f: abs(f - 1e8)))
    if not peak_first:
        peak, dip = dip, peak
    gain[peak] = 8.7
    gain[dip] = 7.6
    assert measure.gain_deviation(frequency, gain) == pytest.approx(1.1)


def test_gain_deviation_ignores_points_past_1_ghz():
    frequency = log_sweep(10, 1e10)
    gain = [8.0 if f <= 1e9 else 2.0 for f in frequency]
    assert measure.gain_deviation(frequency, gain) == pytest.approx(0.0, abs=1e-9)


def test_gain_deviation_band_not_covered_fails():
    frequency = log_sweep(10, 0.99e9)
    with pytest.raises(MeasureError, match="band end"):
        measure.gain_deviation(frequency, [0.0] * len(frequency))


def test_bandwidth_interpolates_in_log_frequency():
    frequency = [10.0, 1e9, 1e10]
    assert measure.bandwidth(frequency, [0.0, -2.0, -4.0], 0.0) == pytest.approx(10 ** 9.5, rel=1e-9)


def test_bandwidth_takes_the_first_crossing():
    frequency = [10.0, 1e8, 1e9, 1e10, 1e11]
    gain = [0.0, -3.5, 1.0, -3.5, -10.0]
    assert measure.bandwidth(frequency, gain, 0.0) < 1e8


def test_bandwidth_just_short_of_3_db_fails():
    frequency = log_sweep(10, 1e11)
    gain = [-2.99 * (f / 1e11) for f in frequency]
    with pytest.raises(MeasureError, match="does not fall 3 dB"):
        measure.bandwidth(frequency, gain, 0.0)


def test_bandwidth_just_past_3_db_is_found():
    frequency = log_sweep(10, 1e11)
    gain = [-3.01 * (f / 1e11) for f in frequency]
    assert measure.bandwidth(frequency, gain, 0.0) == pytest.approx(1e11 * 3.0 / 3.01, rel=2e-3)


# Edges

# Gain at dc, sines and the join

def dc_table(low, high, out_low, out_high):
    return {"v-sweep": [low, 0.0, high], "v(sig)": [low, 0.0, high],
            "v(out)": [out_low, 0.5 * (out_low + out_high), out_high]}


def test_dc_slope_of_an_inverting_stage():
    assert measure.dc_slope(dc_table(-0.002, 0.002, 0.805, 0.795)) == pytest.approx(-2.5)


def test_dc_slope_off_centre_fails():
    with pytest.raises(MeasureError, match="not centred"):
        measure.dc_slope(dc_table(-0.002, 0.003, 0.805, 0.795))


def test_dc_slope_flat_output_fails():
    with pytest.raises(MeasureError, match="does not move"):
        measure.dc_slope(dc_table(-0.002, 0.002, 0.8, 0.8))


def test_dc_slope_without_output_fails():
    table = dc_table(-0.002, 0.002, 0.805, 0.795)
    del table["v(out)"]
    with pytest.raises(MeasureError, match="no vector v\\(out\\)"):
        measure.dc_slope(table)


def sine_table(hz, gain, phase=0.3, drift=0.0, periods=3, per_period=200, settle=measure.SINE_SETTLE_S):
    stop = settle + periods / hz
    count = round(stop * hz * per_period)
    time = [stop * k / count for k in range(count + 1)]
    signal = [1e-3 * math.sin(2 * math.pi * hz * t) for t in time]
    output = [0.8 + drift * t + gain * 1e-3 * math.sin(2 * math.pi * hz * t + phase) for t in time]
    return {"time": time, "v(sig)": signal, "v(out)": output, "freq_hz": [hz] * len(time)}


@pytest.mark.parametrize("hz", [1.4e6, 3.1e7, 1.16e8])
def test_sine_gain_of_a_known_sine(hz):
    found, gain_db = measure.sine_gain_db(sine_table(hz, 2.4, drift=2e3))
    assert found == hz
    assert gain_db == pytest.approx(20 * math.log10(2.4), abs=1e-4)


def test_sine_gain_just_dense_enough_passes():
    measure.sine_gain_db(sine_table(1e7, 2.4, per_period=measure.SINE_POINTS_PER_PERIOD))


def test_sine_gain_just_too_coarse_fails():
    with pytest.raises(MeasureError, match="wider than"):
        measure.sine_gain_db(sine_table(1e7, 2.4, per_period=measure.SINE_POINTS_PER_PERIOD - 1))


def test_sine_gain_with_one_period_fails():
    with pytest.raises(MeasureError, match="whole periods"):
        measure.sine_gain_db(sine_table(1e7, 2.4, periods=1.9))


def test_sine_gain_with_two_frequencies_fails():
    table = sine_table(1e7, 2.4)
    table["freq_hz"][-1] = 2e7
    with pytest.raises(MeasureError, match="one positive value"):
        measure.sine_gain_db(table)


def flat_sweep(level_db=8.0):
    frequency = log_sweep(10, 1e12)
    return frequency, [level_db] * len(frequency)


def test_join_corrects_below_the_last_sine():
    frequency, gain = flat_sweep()
    sines = [(1e6, 7.8), (1e7, 7.9), (1e8, 8.005)]
    joined = measure.joined_gain(frequency, gain, 7.8, sines)
    assert measure.gain_dc(frequency, joined) == pytest.approx(7.8)
    assert measure.interpolate([math.log10(f) for f in frequency], joined, 7.0) == pytest.approx(7.9)
    assert joined[-1] == 8.0
    assert measure.gain_deviation(frequency, joined) == pytest.approx(0.205, abs=1e-6)


@pytest.mark.parametrize("gap", [measure.JOIN_TOLERANCE_DB * 0.99, -measure.JOIN_TOLERANCE_DB * 0.99])
def test_join_just_inside_the_tolerance_passes(gap):
    frequency, gain = flat_sweep()
    measure.joined_gain(frequency, gain, 7.8, [(1e6, 7.8), (1e7, 7.9), (1e8, 8.0 + gap)])


@pytest.mark.parametrize("gap", [measure.JOIN_TOLERANCE_DB * 1.01, -measure.JOIN_TOLERANCE_DB * 1.01])
def test_join_just_past_the_tolerance_fails(gap):
    frequency, gain = flat_sweep()
    with pytest.raises(MeasureError, match="cannot be joined"):
        measure.joined_gain(frequency, gain, 7.8, [(1e6, 7.8), (1e7, 7.9), (1e8, 8.0 + gap)])


def test_join_with_two_sines_fails():
    frequency, gain = flat_sweep()
    with pytest.raises(MeasureError, match="fewer than 3"):
        measure.joined_gain(frequency, gain, 7.8, [(1e6, 7.8), (1e8, 8.0)])


def test_join_with_falling_frequencies_fails():
    frequency, gain = flat_sweep()
    with pytest.raises(MeasureError, match="must rise"):
        measure.joined_gain(frequency, gain, 7.8, [(1e7, 7.8), (1e6, 7.9), (1e8, 8.0)])


@pytest.mark.parametrize("dip_first", [True, False])
def test_joined_deviation_in_both_orders(dip_first):
    frequency, gain = flat_sweep()
    low, high = (7.7, 8.3) if dip_first else (8.3, 7.7)
    sines = [(1e6, low), (1e7, high), (1e8, 8.0)]
    joined = measure.joined_gain(frequency, gain, 8.0, sines)
    assert measure.gain_deviation(frequency, joined) == pytest.approx(0.6, abs=1e-6)


def write_ac_files(folder, dc_db=7.8, sines=((1e6, 7.8), (1e7, 7.9), (1e8, 8.0))):
    # one pole at 8 GHz below a flat 8 dB
    frequency = log_sweep(10, 1e12)
    rows = []
    for f in frequency:
        response = -10 ** (8.0 / 20) / complex(1, f / 8e9)
        rows.append((f, response.real, response.imag))
    write_table(folder / "ac.dat", ["frequency", "gain_re", "gain_im"], rows)
    slope = 10 ** (dc_db / 20)
    write_table(folder / "ac_dc.dat", ["v-sweep", "v(sig)", "v(out)"],
                [(-0.002, -0.002, 0.8 + 0.002 * slope), (0.0, 0.0, 0.8), (0.002, 0.002, 0.8 - 0.002 * slope)])
    for index, (hz, sine_db) in enumerate(sines):
        table = sine_table(hz, 10 ** (sine_db / 20))
        write_table(folder / f"ac_sine{index}.dat", list(table), zip(*table.values()))


def test_ac_bench_takes_the_dc_slope(tmp_path):
    write_ac_files(tmp_path)
    figures = measure.measure_ac(tmp_path)
    assert figures["gain_dc_db"] == pytest.approx(7.8, abs=1e-6)
    assert figures["gain_ac_db"] == pytest.approx(8.0, abs=1e-6)
    assert figures["gain_dev_db"] == pytest.approx(0.2, abs=1e-3)
    assert figures["gain_dev_ac_db"] == pytest.approx(10 * math.log10(1 + (1e9 / 8e9) ** 2), rel=1e-3)

    # 3 dB below the dc slope's 7.8 dB, not below the .ac reading's 8 dB
    assert figures["bw_ghz"] == pytest.approx(8 * math.sqrt(10 ** ((3 + 0.2) / 10) - 1), rel=1e-3)


def test_ac_bench_without_dc_sweep_fails(tmp_path):
    write_ac_files(tmp_path)
    (tmp_path / "ac_dc.dat").unlink()
    with pytest.raises(MeasureError, match="ac_dc.dat: no such file"):
        measure.measure_ac(tmp_path)


def test_ac_bench_without_sines_fails(tmp_path):
    write_ac_files(tmp_path, sines=())
    with pytest.raises(MeasureError, match="0 sine runs"):
        measure.measure_ac(tmp_path)


def test_ac_bench_with_a_garbled_sine_fails(tmp_path):
    write_ac_files(tmp_path)
    (tmp_path / "ac_sine1.dat").write_text("time v(sig) v(out) freq_hz\n0 0 0.8 1e7\n1e-9 x 0.8 1e7\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.measure_ac(tmp_path)


# Tail density

def log_times(edge, per_decade, start=1e-9, end=10e-6):
    count = round(per_decade * math.log10(end / start))
    return [edge + start * 10 ** (k / per_decade) for k in range(count + 1)]


def test_tail_density_at_the_bound_passes():
    time = [0.0, 1e-9] + log_times(1e-9, measure.TAIL_POINTS_PER_DECADE) + [20e-6]
    measure.check_tail_density(time, 1e-9)


def test_tail_density_just_past_the_bound_fails():
    time = [0.0, 1e-9] + log_times(1e-9, measure.TAIL_POINTS_PER_DECADE - 1) + [20e-6]
    with pytest.raises(MeasureError, match="coarser than"):
        measure.check_tail_density(time, 1e-9)


def test_tail_density_of_a_10_ns_step_fails():
    time = [0.0, 1e-9, 1.001e-9, 2e-9, 3e-9] + [3e-9 + 10e-9 * k for k in range(1, 1100)]
    with pytest.raises(MeasureError, match="coarser than"):
        measure.check_tail_density(time, 1e-9)


def test_tail_bench_prints_the_swing(tmp_path):
    write_tail_files(tmp_path, 0.04, 0.02)
    assert measure.measure_tail(tmp_path)["swing_vpp"] == pytest.approx(0.4, rel=1e-6)


def test_constant_input_has_no_edge():
    with pytest.raises(MeasureError, match="never changes"):
        measure.find_edges([0.0, 1.0, 2.0], [0.1, 0.1, 0.1])


def test_edges_start_where_the_input_leaves_its_level():
    time = [0.0, 1e-9, 1.0005e-9, 1.001e-9, 5e-9, 5.001e-9, 6e-9]
    signal = [-0.08, -0.08, 0.0, 0.08, 0.08, -0.08, -0.08]
    edges = measure.find_edges(time, signal)
    assert edges == [measure.Edge(1e-9, True), measure.Edge(5e-9, False)]


def test_falling_edge_first_fails():
    time = [0.0, 1e-9, 1.001e-9, 5e-9, 5.001e-9]
    signal = [0.08, 0.08, -0.08, -0.08, 0.08]
    with pytest.raises(MeasureError, match="rising then a falling"):
        measure.rising_then_falling(time, signal, "input")


def test_single_edge_fails():
    with pytest.raises(MeasureError, match="rising then a falling"):
        measure.rising_then_falling([0.0, 1e-9, 1.001e-9], [-1.0, -1.0, 1.0], "input")


# Rise time

def exponential_step(tau, sign=1.0, edge=1e-9, end=2.5e-9, points=4000):
    time = [end * k / points for k in range(points + 1)]
    output = [1.0 + sign * 0.02 * (1 - math.exp(-(t - edge) / tau)) if t > edge else 1.0 for t in time]
    return time, output


def two_edges(first_tau, second_tau, sign=1.0, end=4e-9, points=8000):
    """Output moving by 0.02 V after an edge at 1 ns, and back after one at 2.5 ns."""
    time = [end * k / points for k in range(points + 1)]
    output = []
    for t in time:
        value = 1.0
        if t > 1e-9:
            value += sign * 0.02 * (1 - math.exp(-(t - 1e-9) / first_tau))
        if t > 2.5e-9:
            value -= sign * 0.02 * (1 - math.exp(-(t - 2.5e-9) / second_tau))
        output.append(value)
    return time, output


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_rise_time_of_an_exponential(sign):
    time, output = exponential_step(20e-12, sign)
    assert measure.rise_time(time, output, 1e-9) == pytest.approx(math.log(9) * 20e-12, rel=0.01)


def test_rise_time_settle_point_not_covered_fails():
    time, output = exponential_step(20e-12, end=1.999e-9)
    with pytest.raises(MeasureError, match="settled point"):
        measure.rise_time(time, output, 1e-9)


def test_rise_time_without_movement_fails():
    time = [0.0, 1e-9, 3e-9]
    with pytest.raises(MeasureError, match="too little"):
        measure.rise_time(time, [1.0, 1.0, 1.0], 1e-9)


# Tail

def test_tail_of_an_undershoot_is_negative():
    time, _, output = step_wave([(1e-9, 0.16, 0.4, 0.1)])
    expected = -10.0 * math.exp(-1e-9 / 5e-9)
    assert measure.tail_pct(time, output, 1e-9) == pytest.approx(expected, rel=1e-3)


def test_tail_of_a_falling_overshoot_is_positive():
    time, _, output = step_wave([(1e-9, -0.16, -0.4, -0.1)])
    expected = 10.0 * math.exp(-1e-9 / 5e-9)
    assert measure.tail_pct(time, output, 1e-9) == pytest.approx(expected, rel=1e-3)


def test_tail_window_not_covered_fails():
    time, _, output = step_wave([(1e-9, 0.16, 0.4, 0.1)], end=1e-9 + 9.99e-6)
    with pytest.raises(MeasureError, match="window end"):
        measure.tail_pct(time, output, 1e-9)


def test_tail_of_a_flat_output_fails():
    time = [0.0, 1e-9, 11e-6]
    with pytest.raises(MeasureError, match="too little"):
        measure.tail_pct(time, [0.5, 0.5, 0.5], 1e-9)


def glitch(at):
    time = [0.0, 1e-9, 1e-9 + at - 1e-12, 1e-9 + at, 1e-9 + at + 1e-12, 1e-9 + 1e-8, 12e-6]
    output = [0.0, 0.0, 1.0, 1.5, 1.0, 1.0, 1.0]
    return time, output


def test_tail_ignores_a_departure_just_before_1_ns():
    time, output = glitch(0.99e-9)
    assert measure.tail_pct(time, output, 1e-9) == pytest.approx(0.0, abs=1e-9)


def test_tail_sees_a_departure_just_after_1_ns():
    time, output = glitch(1.01e-9)
    assert measure.tail_pct(time, output, 1e-9) == pytest.approx(50.0)


@pytest.mark.parametrize("rising, falling", [(3.0, -1.0), (-1.0, 3.0), (-3.0, 1.0), (1.0, -3.0)])
def test_worse_edge_in_both_orders(rising, falling):
    assert measure.worse_edge(rising, falling) == 3.0


# Bench files

def write_tail_files(folder, share_rise, share_fall, small_share=0.05):
    for name, amplitude, shares in (("full", 0.4, (share_rise, share_fall)), ("small", 0.02, (small_share,) * 2)):
        edges = [(1e-9, 0.16, amplitude, shares[0]), (10.1e-6, -0.16, -amplitude, shares[1])]
        time, signal, output = step_wave(edges)
        signal = [s - 0.08 for s in signal]
        write_table(folder / f"tail_{name}.dat", ["time", "v(sig)", "v(out)"], zip(time, signal, output))


def test_tail_bench_rising_edge_worse(tmp_path):
    write_tail_files(tmp_path, 0.04, 0.02)
    figures = measure.measure_tail_long(tmp_path)
    scale = math.exp(-0.2)
    assert figures["tail_pct"] == pytest.approx(4 * scale, rel=1e-3)
    assert figures["tail_rise_pct"] == pytest.approx(4 * scale, rel=1e-3)
    assert figures["tail_fall_pct"] == pytest.approx(2 * scale, rel=1e-3)
    assert figures["tail_small_pct"] == pytest.approx(5 * scale, rel=1e-3)


def test_tail_bench_falling_edge_worse(tmp_path):
    write_tail_files(tmp_path, 0.02, -0.04)
    figures = measure.measure_tail(tmp_path)
    scale = math.exp(-0.2)
    assert figures["tail_pct"] == pytest.approx(4 * scale, rel=1e-3)
    assert figures["tail_rise_pct"] == pytest.approx(2 * scale, rel=1e-3)
    assert figures["tail_fall_pct"] == pytest.approx(4 * scale, rel=1e-3)


def test_long_form_missing_small_step_fails(tmp_path):
    write_tail_files(tmp_path, 0.04, 0.02)
    (tmp_path / "tail_small.dat").unlink()
    with pytest.raises(MeasureError, match="tail_small.dat: no such file"):
        measure.measure_tail_long(tmp_path)


def test_short_form_reads_the_full_step_alone(tmp_path):
    write_tail_files(tmp_path, 0.02, -0.04)
    (tmp_path / "tail_small.dat").unlink()
    figures = measure.measure_tail(tmp_path)
    assert "tail_small_pct" not in figures
    assert figures["tail_pct"] == pytest.approx(4 * math.exp(-0.2), rel=1e-3)


def test_short_form_missing_full_step_fails(tmp_path):
    write_tail_files(tmp_path, 0.04, 0.02)
    (tmp_path / "tail_full.dat").unlink()
    with pytest.raises(MeasureError, match="tail_full.dat: no such file"):
        measure.measure_tail(tmp_path)


def write_step_files(folder, static, during, static_current=5e-3, peak_current=6e-3, small_end=4e-9,
                     fall_tau=20e-12):
    devices = sorted(static)
    write_table(folder / "step_op.dat", ["vcc", "isupply"] + [f"vce_{d}" for d in devices],
                [[3.3, static_current] + [static[d] for d in devices]])

    time = [0.0, 1e-9, 1.001e-9, 1e-7, 2.01e-7, 2.01001e-7, 3e-7, 4.01e-7]
    signal = [-0.08, -0.08, 0.08, 0.08, 0.08, -0.08, -0.08, -0.08]
    current = [static_current, static_current, peak_current, static_current, static_current,
               static_current, static_current, static_current]
    columns = [[static[d]] * len(time) for d in devices]
    for index, device in enumerate(devices):
        columns[index][3] = during[device]
    rows = [[t, s, 1.0, i] + [c[k] for c in columns] for k, (t, s, i) in enumerate(zip(time, signal, current))]
    write_table(folder / "step_full.dat", ["time", "v(sig)", "v(out)", "isupply"] + [f"vce_{d}" for d in devices],
                rows)

    small_time, small_output = two_edges(20e-12, fall_tau, end=small_end)
    small_signal = [-0.004 if t <= 1e-9 or t > 2.5e-9 else 0.004 for t in small_time]
    write_table(folder / "step_small.dat", ["time", "v(sig)", "v(out)"],
                zip(small_time, small_signal, small_output))


def test_step_bench_first_device_worse(tmp_path):
    write_step_files(tmp_path, {"qa": 1.1, "qb": 1.0}, {"qa": 1.45, "qb": 1.3})
    figures = measure.measure_step(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.45)
    assert figures["vce_qa_v"] == pytest.approx(1.45)
    assert figures["vce_qb_v"] == pytest.approx(1.3)
    assert figures["isupply_ma"] == pytest.approx(6.0)
    assert figures["rise_ps"] == pytest.approx(math.log(9) * 20, rel=0.01)


def test_step_bench_second_device_worse(tmp_path):
    write_step_files(tmp_path, {"qa": 1.1, "qb": 1.0}, {"qa": 1.3, "qb": 1.45})
    assert measure.measure_step(tmp_path)["vce_max_v"] == pytest.approx(1.45)


def test_step_bench_static_point_worse(tmp_path):
    write_step_files(tmp_path, {"qa": 1.49, "qb": 1.0}, {"qa": 1.3, "qb": 1.45},
                     static_current=7e-3, peak_current=6e-3)
    figures = measure.measure_step(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.49)
    assert figures["isupply_ma"] == pytest.approx(7.0)


def test_step_bench_device_lists_differ_fails(tmp_path):
    write_step_files(tmp_path, {"qa": 1.1, "qb": 1.0}, {"qa": 1.3, "qb": 1.45})
    write_table(tmp_path / "step_op.dat", ["vcc", "isupply", "vce_qa"], [[3.3, 5e-3, 1.1]])
    with pytest.raises(MeasureError, match="different devices"):
        measure.measure_step(tmp_path)


def test_step_bench_without_devices_fails(tmp_path):
    write_step_files(tmp_path, {"qa": 1.1}, {"qa": 1.3})
    write_table(tmp_path / "step_op.dat", ["vcc", "isupply"], [[3.3, 5e-3]])
    with pytest.raises(MeasureError, match="no vce_"):
        measure.measure_step(tmp_path)


def test_step_bench_short_small_step_fails(tmp_path):
    write_step_files(tmp_path, {"qa": 1.1}, {"qa": 1.3}, small_end=3.4e-9)
    with pytest.raises(MeasureError, match="settled point"):
        measure.measure_step(tmp_path)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_bench_second_edge_slower(tmp_path, sign):
    write_step_files(tmp_path, {"qa": 1.1}, {"qa": 1.3}, fall_tau=30e-12)
    if sign < 0:
        time, output = two_edges(20e-12, 30e-12, sign=-1.0)
        table = measure.read_table(tmp_path / "step_small.dat")
        write_table(tmp_path / "step_small.dat", ["time", "v(sig)", "v(out)"], zip(time, table["v(sig)"], output))
    figures = measure.measure_step(tmp_path)
    print(f"output {'rising' if sign > 0 else 'falling'} first: {figures}")
    assert figures["rise_ps"] == pytest.approx(math.log(9) * 30, rel=0.01)
    first, second = ("out_rise_ps", "out_fall_ps") if sign > 0 else ("out_fall_ps", "out_rise_ps")
    assert figures[first] == pytest.approx(math.log(9) * 20, rel=0.01)
    assert figures[second] == pytest.approx(math.log(9) * 30, rel=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_bench_first_edge_slower(tmp_path, sign):
    write_step_files(tmp_path, {"qa": 1.1}, {"qa": 1.3})
    time, output = two_edges(30e-12, 20e-12, sign=sign)
    table = measure.read_table(tmp_path / "step_small.dat")
    write_table(tmp_path / "step_small.dat", ["time", "v(sig)", "v(out)"], zip(time, table["v(sig)"], output))
    figures = measure.measure_step(tmp_path)
    assert figures["rise_ps"] == pytest.approx(math.log(9) * 30, rel=0.01)
    slower = "out_rise_ps" if sign > 0 else "out_fall_ps"
    assert figures[slower] == pytest.approx(math.log(9) * 30, rel=0.01)


def test_step_bench_small_step_without_falling_edge_fails(tmp_path):
    write_step_files(tmp_path, {"qa": 1.1}, {"qa": 1.3})
    table = measure.read_table(tmp_path / "step_small.dat")
    signal = [-0.004 if t <= 1e-9 else 0.004 for t in table["time"]]
    write_table(tmp_path / "step_small.dat", ["time", "v(sig)", "v(out)"], zip(table["time"], signal, table["v(out)"]))
    with pytest.raises(MeasureError, match="rising then a falling"):
        measure.measure_step(tmp_path)


def test_step_bench_prints_the_output_swing(tmp_path):
    write_step_files(tmp_path, {"qa": 1.1}, {"qa": 1.3})
    table = measure.read_table(tmp_path / "step_full.dat")
    output = [1.0 + (0.2 if 1.001e-9 <= t <= 2.01e-7 else -0.2) for t in table["time"]]
    table["v(out)"] = output
    write_table(tmp_path / "step_full.dat", list(table), zip(*table.values()))
    assert measure.measure_step(tmp_path)["swing_vpp"] == pytest.approx(0.4)


@pytest.mark.parametrize("first, second", [(0.40, 0.39), (0.39, 0.40)])
def test_output_swing_takes_the_smaller_edge(first, second):
    time = [0.0, 1e-9, 2e-9, 10e-9, 11e-9, 20e-9]
    output = [0.0, 0.0, first, first, first - second, first - second]
    assert measure.output_swing(time, output, (1e-9, 10e-9, 20e-9)) == pytest.approx(0.39)


# Command line

def test_command_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["ac"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    write_tail_files(tmp_path, 0.04, 0.02)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["tail"]) == 0
    assert "tail_pct = " in capsys.readouterr().out


def test_command_with_unknown_bench_fails(tmp_path):
    assert measure.main(["noise", str(tmp_path)]) == 2


def test_script_with_missing_files_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "ac", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "ac.dat: no such file" in result.stderr
    assert result.stdout == ""


def test_script_with_garbled_file_fails(tmp_path):
    (tmp_path / "ac.dat").write_text("frequency gain_re gain_im\n10 1 0\n12 x 0\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "ac", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "not a number" in result.stderr


# Known answers from ngspice

def test_known_rc_low_pass(tmp_path):
    run_deck("known_ac_lowpass.sp", tmp_path)
    figures = run_script("ac", tmp_path)

    # 50 ohm into 150 ohm and 1 pF
    pole = 1 / (2 * math.pi * (50 * 150 / 200) * 1e-12)
    assert figures["gain_dc_db"] == pytest.approx(20 * math.log10(150 / 200), rel=0.01)
    assert figures["bw_ghz"] == pytest.approx(pole * math.sqrt(10 ** 0.3 - 1) / 1e9, rel=0.01)
    assert figures["gain_dev_db"] == pytest.approx(10 * math.log10(1 + (1e9 / pole) ** 2), rel=0.02)


def shelf_gain_db(frequency):
    s = 2j * math.pi * frequency
    upper = 1 / (1 / 1e3 + s * 10e-12)
    lower = 1 / (1 / 1e3 + s * 15e-12)
    return 20 * math.log10(abs(lower / (1 + upper + lower)))


def test_known_shelving_network(tmp_path):
    run_deck("known_ac_shelf.sp", tmp_path)
    figures = run_script("ac", tmp_path)

    # closed form: divider ratio at dc against capacitor ratio at high frequency
    dc = 20 * math.log10(1e3 / 2001)
    high = 20 * math.log10(10 / 25)
    assert figures["gain_dc_db"] == pytest.approx(dc, rel=0.01)
    assert figures["gain_dev_db"] == pytest.approx(dc - high, rel=0.02)

    # full transfer function, swept and bisected
    grid = [10 * 10 ** (k / 2000) for k in range(16001)]
    gains = [shelf_gain_db(f) for f in grid]
    assert figures["gain_dev_db"] == pytest.approx(max(gains) - min(gains), rel=0.005)
    low, high = 1e9, 1e12
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if shelf_gain_db(middle) > dc - 3 else (low, middle)
    assert figures["bw_ghz"] == pytest.approx(low / 1e9, rel=0.01)


def test_known_rc_step(tmp_path):
    run_deck("known_step_rc.sp", tmp_path)
    figures = run_script("step", tmp_path)

    # 1k and 20f, supply into 1k to the input (low at -0.08 V) and a 20k divider
    assert figures["rise_ps"] == pytest.approx(math.log(9) * 1e3 * 20e-15 * 1e12, rel=0.01)
    assert figures["isupply_ma"] == pytest.approx((3.3 + 0.08) / 1e3 * 1e3 + 3.3 / 20e3 * 1e3, rel=0.005)
    assert figures["vce_max_v"] == pytest.approx(3.3 + 0.08, rel=0.005)
    assert figures["vce_qa_v"] == pytest.approx(1.65, rel=0.005)


@pytest.mark.parametrize("deck, share", [("known_tail_under.sp", 0.1), ("known_tail_over.sp", -0.1)])
def test_known_tail(tmp_path, deck, share):
    run_deck(deck, tmp_path)
    figures = run_script("tail", tmp_path)

    # 1k || 1k with 10 pF in all: tau 5 ns
    expected = 100 * abs(share) * math.exp(-1e-9 / 5e-9)
    for name in ("tail_pct", "tail_rise_pct", "tail_fall_pct"):
        assert figures[name] == pytest.approx(expected, rel=0.02)
    assert measure.measure_tail_long(tmp_path)["tail_small_pct"] == pytest.approx(expected, rel=0.02)

    # Undershoot is negative and overshoot positive, on both edges
    for name in ("full", "small"):
        table = measure.read_table(tmp_path / f"tail_{name}.dat")
        time, signal, output = table["time"], table["v(sig)"], table["v(out)"]
        for edge in measure.rising_then_falling(time, signal, name):
            signed = measure.tail_pct(time, output, edge.time)
            assert signed == pytest.approx(-100 * share * math.exp(-0.2), rel=0.02)


# q from the rational fit

def test_q_of_a_known_deck_through_the_ac_measurement(tmp_path):
    run_deck("known_fit_q_two.sp", tmp_path)
    figures = measure.pair_figures(tmp_path / "fit.dat", SIZING)
    print(f"q figures: {figures}")
    assert figures["q"] == pytest.approx(2.0, rel=0.02)
    assert figures["q_pole_low_ghz"] == pytest.approx(figures["q_pole_high_ghz"], rel=1e-6)


def test_q_needs_the_sizing_view(tmp_path):
    run_deck("known_fit_q_two.sp", tmp_path)
    with pytest.raises(measure.MeasureError, match="no crossover figures"):
        measure.pair_figures(tmp_path / "fit.dat", tmp_path / "missing.yaml")


def test_q_refuses_a_sweep_short_of_ten_bandwidths(tmp_path):
    run_deck("known_fit_q_two.sp", tmp_path)
    path = tmp_path / "fit.dat"
    rows = path.read_text().splitlines()
    kept = [rows[0]] + [row for row in rows[1:] if float(row.split()[0]) <= 50e9]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(measure.MeasureError, match="10 times"):
        measure.pair_figures(path, SIZING)


def test_crossover_prediction_by_hand(tmp_path):
    # tau 10 ns on both sides, R_E2 = R_E1 and R_C2 = 3 R_C1: 15.9 MHz, 31.8 MHz and 63.7 MHz
    path = tmp_path / "sizing.yaml"
    path.write_text("figures:\n  whole_re1_ohm: 100\n  re2_ohm: 100\n  whole_rc1_ohm: 50\n  rc2_ohm: 150\n"
                    "  tau_e_s: 1.0e-8\n  tau_c_s: 1.0e-8\n")
    found = measure.crossover_hz(path)
    assert found == pytest.approx([15.915e6, 15.915e6, 31.831e6, 63.662e6], rel=1e-4)


def test_ac_measurement_leaves_q_out_when_the_fit_fails(tmp_path):
    # a single pole has no pair, so the other figures stand and q is not printed
    run_deck("known_ac_lowpass.sp", tmp_path)
    figures = run_script("ac", tmp_path)
    assert "q" not in figures
    assert "gain_dc_db" in figures
