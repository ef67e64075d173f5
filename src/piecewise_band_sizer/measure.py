"""Testbench measurements"""

import bisect
import importlib
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# numpy's BLAS in the rational fit on one thread, because sign-off counts each post script as one core;
# on its own threads the ac post script took 1.7 s of processor time in 0.67 s, on one 0.50 s in 0.58 s
for _threads in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_threads, "1")

GAIN_DC_HZ = 10.0
DEVIATION_BAND_HZ = (10.0, 1e9)
POINTS_PER_DECADE = 200
BANDWIDTH_DROP_DB = 3.0
RISE_SETTLE_S = 1e-9
TAIL_WINDOW_S = (1e-9, 10e-6)

# tail samples at least this dense in log time after the edge, so the early peak is resolved
TAIL_POINTS_PER_DECADE = 50

# sines: settling before the fitted window, samples a period, and the largest gap to .ac at the join
SINE_SETTLE_S = 50e-9
SINE_POINTS_PER_PERIOD = 100
SINE_FEWEST_PERIODS = 2
SINE_FEWEST_RUNS = 3
JOIN_TOLERANCE_DB = 0.01

# rational fit of the sweep for q: its top, which must reach ten times the bandwidth, and the sizing
# view whose crossover the fit leaves out
FIT_TOP_HZ = 100e9
FIT_BANDWIDTHS = 10.0
SIZING = Path("sizing/embedded_amp.yaml")

# Smallest output step that a rise time or a tail is taken from
SMALLEST_STEP_V = 1e-9

# Share of an edge's input step within which the input still counts as before the edge
EDGE_START_SHARE = 1e-3


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    time: float
    rising: bool


# Data files

def read_table(path) -> dict[str, list[float]]:
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    names = rows[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: the first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector name appears twice in the header (a complex vector?)")
    if len(rows) < 2:
        raise MeasureError(f"{path}: header but no data")

    columns: dict[str, list[float]] = {name: [] for name in names}
    for line_number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{line_number}: {len(fields)} fields, the header names {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{line_number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{line_number}: {name} is {field}")
            columns[name].append(value)
    return columns


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def column(table: dict, name: str, source="table") -> list[float]:
    if name not in table:
        raise MeasureError(f"{source}: no vector {name} (has {' '.join(table)})")
    return table[name]


def scale(table: dict) -> list[float]:
    return next(iter(table.values()))


def check_increasing(values, what: str) -> None:
    if not values:
        raise MeasureError(f"{what}: no points")
    for index in range(1, len(values)):
        if not values[index] > values[index - 1]:
            raise MeasureError(
                f"{what} is not increasing at point {index}: {values[index - 1]:g} then {values[index]:g}")


def interpolate(xs, ys, x: float, what: str = "value") -> float:
    span = xs[-1] - xs[0]
    slack = 1e-9 * abs(span) if span else 0.0
    if x < xs[0] - slack or x > xs[-1] + slack:
        raise MeasureError(f"{what}: {x:g} lies outside the data ({xs[0]:g} to {xs[-1]:g})")
    x = min(max(x, xs[0]), xs[-1])
    index = bisect.bisect_left(xs, x)
    if index < len(xs) and xs[index] == x:
        return ys[index]
    low, high = index - 1, index
    share = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + share * (ys[high] - ys[low])


def largest(values: dict[str, float]) -> tuple[str, float]:
    if not values:
        raise MeasureError("nothing to take the largest of")
    worst_name, worst_value = None, -math.inf
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        if value > worst_value:
            worst_name, worst_value = name, value
    return worst_name, worst_value


# Frequency response

def gain_db(real, imaginary) -> list[float]:
    gains = []
    for index, (re, im) in enumerate(zip(real, imaginary)):
        magnitude = math.hypot(re, im)
        if magnitude == 0.0:
            raise MeasureError(f"gain is zero at point {index}")
        gains.append(20.0 * math.log10(magnitude))
    return gains


def check_density(frequency, per_decade: int = POINTS_PER_DECADE) -> None:
    check_increasing(frequency, "frequency")
    if frequency[0] <= 0.0:
        raise MeasureError(f"frequency starts at {frequency[0]:g} Hz")
    widest = 1.0 / per_decade * (1.0 + 1e-6)
    for index in range(1, len(frequency)):
        step = math.log10(frequency[index] / frequency[index - 1])
        if step > widest:
            raise MeasureError(
                f"sweep has fewer than {per_decade} points a decade between "
                f"{frequency[index - 1]:g} and {frequency[index]:g} Hz")


def gain_dc(frequency, gain, at_hz: float = GAIN_DC_HZ) -> float:
    logs = [math.log10(f) for f in frequency]
    return interpolate(logs, gain, math.log10(at_hz), "gain at dc frequency (log10 Hz)")


def gain_deviation(frequency, gain, band=DEVIATION_BAND_HZ) -> float:
    low, high = band
    logs = [math.log10(f) for f in frequency]
    inside = [interpolate(logs, gain, math.log10(low), "deviation band start (log10 Hz)"),
              interpolate(logs, gain, math.log10(high), "deviation band end (log10 Hz)")]
    inside += [g for f, g in zip(frequency, gain) if low < f < high]
    return max(inside) - min(inside)


def bandwidth(frequency, gain, reference_db: float, drop_db: float = BANDWIDTH_DROP_DB) -> float:
    target = reference_db - drop_db
    for index in range(1, len(frequency)):
        if gain[index] <= target:
            if gain[index - 1] <= target:
                raise MeasureError(f"gain is already {drop_db:g} dB down at {frequency[index - 1]:g} Hz")
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            share = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
            return 10.0 ** (low + share * (high - low))
    raise MeasureError(
        f"gain does not fall {drop_db:g} dB below {reference_db:.4g} dB within the sweep "
        f"(ends at {frequency[-1]:g} Hz, lowest gain {min(gain):.4g} dB)")


def dc_slope(table: dict, source="dc sweep") -> float:
    """Gain at dc from the end points of a symmetric dc sweep of the source."""
    signal, output = column(table, "v(sig)", source), column(table, "v(out)", source)
    if len(signal) < 2:
        raise MeasureError(f"{source}: {len(signal)} point, a slope needs two")
    span = signal[-1] - signal[0]
    if not span > 0:
        raise MeasureError(f"{source}: the source does not rise across the sweep ({signal[0]:g} to {signal[-1]:g} V)")
    if abs(signal[-1] + signal[0]) > 1e-6 * span:
        raise MeasureError(f"{source}: the sweep is not centred on the input level ({signal[0]:g} to {signal[-1]:g} V)")
    slope = (output[-1] - output[0]) / span
    if slope == 0.0:
        raise MeasureError(f"{source}: the output does not move across the sweep")
    return slope


def solve_linear(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column_index in range(size):
        pivot = max(range(column_index, size), key=lambda row: abs(rows[row][column_index]))
        if rows[pivot][column_index] == 0.0:
            raise MeasureError("the sine fit is singular")
        rows[column_index], rows[pivot] = rows[pivot], rows[column_index]
        for row in range(size):
            if row != column_index:
                share = rows[row][column_index] / rows[column_index][column_index]
                rows[row] = [a - share * b for a, b in zip(rows[row], rows[column_index])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def sine_amplitude(time, values, hz: float, start: float, end: float) -> float:
    """Amplitude at hz over [start, end], with an offset and a drift fitted beside it."""
    inside = [(t, v) for t, v in zip(time, values) if start < t < end]
    points = [(start, interpolate(time, values, start, "sine window start (s)"))] + inside
    points.append((end, interpolate(time, values, end, "sine window end (s)")))
    middle = 0.5 * (start + end)

    # weight each point by its share of the window, as a trapezoid rule does
    normal = [[0.0] * 4 for _ in range(4)]
    right = [0.0] * 4
    for index, (t, v) in enumerate(points):
        before = points[index - 1][0] if index else t
        after = points[index + 1][0] if index + 1 < len(points) else t
        weight = 0.5 * (after - before)
        angle = 2 * math.pi * hz * t
        basis = (1.0, (t - middle) * hz, math.cos(angle), math.sin(angle))
        for row in range(4):
            right[row] += weight * basis[row] * v
            for col in range(4):
                normal[row][col] += weight * basis[row] * basis[col]
    coefficients = solve_linear(normal, right)
    return math.hypot(coefficients[2], coefficients[3])


def sine_gain_db(table: dict, source="sine run", settle_s: float = SINE_SETTLE_S) -> tuple[float, float]:
    """Frequency and gain of one sine run, fitted over its whole periods after the settling time."""
    time = scale(table)
    check_increasing(time, f"{source} time")
    frequencies = column(table, "freq_hz", source)
    hz = frequencies[0]
    if not hz > 0 or any(f != hz for f in frequencies):
        raise MeasureError(f"{source}: freq_hz must be one positive value")
    period = 1.0 / hz
    periods = math.floor((time[-1] - settle_s) / period + 1e-6)
    if periods < SINE_FEWEST_PERIODS:
        raise MeasureError(f"{source}: {periods} whole periods after {settle_s:g} s, fewer than "
                           f"{SINE_FEWEST_PERIODS}")
    start, end = time[-1] - periods * period, time[-1]

    # refuse a window sampled too coarsely for the fit
    widest = period / SINE_POINTS_PER_PERIOD * (1 + 1e-6)
    for index in range(1, len(time)):
        if time[index] > start and time[index - 1] < end and time[index] - time[index - 1] > widest:
            raise MeasureError(f"{source}: a step of {time[index] - time[index - 1]:g} s at {time[index - 1]:g} s "
                               f"is wider than a {SINE_POINTS_PER_PERIOD}th of the {period:g} s period")

    signal = sine_amplitude(time, column(table, "v(sig)", source), hz, start, end)
    output = sine_amplitude(time, column(table, "v(out)", source), hz, start, end)
    if signal == 0.0 or output == 0.0:
        raise MeasureError(f"{source}: no sine at {hz:g} Hz")
    return hz, 20.0 * math.log10(output / signal)


def joined_gain(frequency, gain, dc_db: float, sines: list[tuple[float, float]],
                tolerance_db: float = JOIN_TOLERANCE_DB) -> list[float]:
    """The .ac gain corrected by the dc slope and the sines, which see self-heating, up to the last sine."""
    if len(sines) < SINE_FEWEST_RUNS:
        raise MeasureError(f"{len(sines)} sine runs, fewer than {SINE_FEWEST_RUNS}")
    logs = [math.log10(f) for f in frequency]
    anchors = [(logs[0], dc_db - gain[0])]
    for hz, sine_db in sines:
        if not math.log10(hz) > anchors[-1][0]:
            raise MeasureError(f"sine frequencies must rise above the sweep's start, got {hz:g} Hz after "
                               f"{10 ** anchors[-1][0]:g} Hz")
        anchors.append((math.log10(hz), sine_db - interpolate(logs, gain, math.log10(hz), "sine frequency (log10 Hz)")))

    # .ac must meet the last sine, or the join leaves self-heating out
    join_log, join_gap = anchors[-1]
    if abs(join_gap) > tolerance_db:
        raise MeasureError(f"the sine at {10 ** join_log:g} Hz differs from .ac by {join_gap:+.4f} dB, more than "
                           f"{tolerance_db:g} dB, so .ac cannot be joined there")

    positions = [anchor[0] for anchor in anchors]
    gaps = [anchor[1] for anchor in anchors]
    return [g + (interpolate(positions, gaps, x) if x <= join_log else 0.0) for x, g in zip(logs, gain)]


# Step response

def find_edges(time, signal) -> list[Edge]:
    low, high = min(signal), max(signal)
    swing = high - low
    if swing <= 0.0:
        raise MeasureError("the input never changes, so no edge is found")
    middle = 0.5 * (low + high)

    edges = []
    above = signal[0] > middle
    for index in range(1, len(signal)):
        now_above = signal[index] > middle
        if now_above == above:
            continue
        level = low if now_above else high
        start = index - 1
        while start > 0 and abs(signal[start] - level) > EDGE_START_SHARE * swing:
            start -= 1
        edges.append(Edge(time=time[start], rising=now_above))
        above = now_above
    return edges


def rising_then_falling(time, signal, what: str) -> tuple[Edge, Edge]:
    edges = find_edges(time, signal)
    if len(edges) != 2 or not edges[0].rising or edges[1].rising:
        found = ", ".join(("rising" if edge.rising else "falling") + f" at {edge.time:g} s" for edge in edges)
        raise MeasureError(f"{what}: expected a rising then a falling input edge, found {found or 'none'}")
    return edges[0], edges[1]


def rise_time(time, output, edge_time: float, settle_s: float = RISE_SETTLE_S,
              low_share: float = 0.1, high_share: float = 0.9) -> float:
    base = interpolate(time, output, edge_time, "rise time edge (s)")
    top = interpolate(time, output, edge_time + settle_s, "rise time settled point (s)")
    swing = top - base
    if abs(swing) < SMALLEST_STEP_V:
        raise MeasureError(f"output moves by {swing:g} V after the edge, too little for a rise time")

    end = edge_time + settle_s
    points = [(edge_time, 0.0)]
    points += [(t, (v - base) / swing) for t, v in zip(time, output) if edge_time < t < end]
    points.append((end, 1.0))

    def first_crossing(share):
        for (t0, u0), (t1, u1) in zip(points, points[1:]):
            if u0 < share <= u1:
                return t0 + (share - u0) / (u1 - u0) * (t1 - t0)
        raise MeasureError(f"output never crosses {share:.0%} within {settle_s:g} s of the edge")

    return first_crossing(high_share) - first_crossing(low_share)


def tail_pct(time, output, edge_time: float, window_s=TAIL_WINDOW_S) -> float:
    start, end = edge_time + window_s[0], edge_time + window_s[1]
    before = interpolate(time, output, edge_time, "tail edge (s)")
    final = interpolate(time, output, end, "tail window end (s)")
    step = final - before
    if abs(step) < SMALLEST_STEP_V:
        raise MeasureError(f"output steps by {step:g} V, too little for a tail")

    values = [interpolate(time, output, start, "tail window start (s)"), final]
    values += [v for t, v in zip(time, output) if start < t < end]
    departures = [100.0 * (v - final) / step for v in values]
    return max(departures, key=abs)


def worse_edge(rising_pct: float, falling_pct: float) -> float:
    return max(abs(rising_pct), abs(falling_pct))


# Benches

def measure_ac(folder: Path) -> dict[str, float]:
    path = folder / "ac.dat"
    table = read_table(path)
    frequency = scale(table)
    check_density(frequency)
    gain = gain_db(column(table, "gain_re", path), column(table, "gain_im", path))
    _progress("ac", f"{len(frequency)} points from {frequency[0]:g} to {frequency[-1]:g} Hz")

    # gain at dc from the slope
    dc_path = folder / "ac_dc.dat"
    dc = 20.0 * math.log10(abs(dc_slope(read_table(dc_path), dc_path)))
    _progress("ac", f"gain at dc {dc:.4f} dB from the slope, {gain_dc(frequency, gain):.4f} dB from .ac at "
                    f"{GAIN_DC_HZ:g} Hz")

    sines = bench_sines(folder)
    joined = joined_gain(frequency, gain, dc, sines)

    figures = {
        "gain_dc_db": dc,
        "gain_dev_db": gain_deviation(frequency, joined),
        "bw_ghz": bandwidth(frequency, joined, dc) / 1e9,
        "gain_ac_db": gain_dc(frequency, gain),
        "gain_dev_ac_db": gain_deviation(frequency, gain),
    }

    # q from the rational fit; a fit that fails leaves q unprinted, so its row fails alone
    fit = _sibling("fit")
    try:
        figures.update(pair_figures(path, SIZING))
    except (fit.FitError, MeasureError) as error:
        _progress("ac", f"q: error: {error}")
    return figures


def _sibling(name: str):
    """A module of this package, also when this file runs as a script."""
    return importlib.import_module(f".{name}", __package__) if __package__ else importlib.import_module(name)


def crossover_hz(sizing_path: Path) -> list[float]:
    """The crossover's predicted singularities: 1/tau on each side, and the doublet's pole and zero."""
    import yaml

    try:
        figures = yaml.safe_load(Path(sizing_path).read_text())["figures"]
        re1, re2 = float(figures["whole_re1_ohm"]), float(figures["re2_ohm"])
        rc1, rc2 = float(figures["whole_rc1_ohm"]), float(figures["rc2_ohm"])
        tau_e, tau_c = float(figures["tau_e_s"]), float(figures["tau_c_s"])
    except (OSError, yaml.YAMLError, KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{sizing_path}: no crossover figures ({error})") from None
    if min(re1, re2, rc1, rc2, tau_e, tau_c) <= 0:
        raise MeasureError(f"{sizing_path}: a crossover figure is not positive")
    return [1 / (2 * math.pi * tau_e), 1 / (2 * math.pi * tau_c),
            (re1 + re2) / (2 * math.pi * re1 * tau_e), (rc1 + rc2) / (2 * math.pi * rc1 * tau_c)]


def pair_figures(path: Path, sizing_path: Path) -> dict[str, float]:
    fit = _sibling("fit")
    frequency, response = fit.read_sweep(path)
    crossover = crossover_hz(sizing_path)

    # the -3 dB frequency below the gain above the crossover, which the fit's kept modes stand for
    measured = fit.sweep_bandwidth(frequency, response, fit.above_crossover_hz(crossover))
    if FIT_TOP_HZ < FIT_BANDWIDTHS * measured or frequency[-1] < FIT_TOP_HZ:
        raise MeasureError(f"{path}: the fit needs the sweep to {FIT_BANDWIDTHS:g} times the bandwidth of "
                           f"{measured:.4g} Hz, within {FIT_TOP_HZ:.4g} Hz; it ends at {frequency[-1]:.4g} Hz")
    band = frequency <= FIT_TOP_HZ
    result = fit.fit_sweep(frequency[band], response[band])
    pair = fit.dominant_pair(result, crossover, measured)
    first, second = sorted(abs(pole) for pole in pair.poles)
    _progress("ac", f"fit of {band.sum()} points: {len(result.poles)} poles, error {result.error:.2g}; "
                    f"dominant pair {first / 1e9:.4g} and {second / 1e9:.4g} GHz, Q {pair.q:.4f}, its -3 dB "
                    f"{pair.bandwidth_hz / 1e9:.4g} GHz against {measured / 1e9:.4g} GHz")
    return {"q": pair.q, "q_pole_low_ghz": first / 1e9, "q_pole_high_ghz": second / 1e9,
            "fit_error": result.error, "q_bw_miss_pct": 100 * (pair.bandwidth_hz / measured - 1)}


def bench_sines(folder: Path) -> list[tuple[float, float]]:
    """Frequency and gain of each of the ac bench's sines, in the order the bench ran them."""
    paths = sorted(folder.glob("ac_sine*.dat"), key=lambda sine: _run_index(sine, "ac_sine"))
    sines = []
    for path in paths:
        hz, sine_db = sine_gain_db(read_table(path), path)
        sines.append((hz, sine_db))
        _progress("ac", f"sine at {hz:.4g} Hz: {sine_db:.4f} dB")
    return sines


def _run_index(path: Path, stem: str) -> int:
    suffix = path.stem[len(stem):]
    if not suffix.isdigit():
        raise MeasureError(f"{path}: not a numbered {stem} file")
    return int(suffix)


def output_edges(output, time, rising_input: float, after_rising: float, after_falling: float) -> tuple[float, float]:
    """Rise and fall times of the output, from the times after the rising and the falling input edge."""
    before = interpolate(time, output, rising_input, "rising input edge (s)")
    after = interpolate(time, output, rising_input + RISE_SETTLE_S, "rising edge settled point (s)")
    if after < before:
        return after_falling, after_rising
    return after_rising, after_falling


def output_swing(time, output, edges) -> float:
    """Smaller output step of the full-swing edges, each settled just before the next edge."""
    steps = []
    for edge, next_edge in zip(edges, edges[1:]):
        before = interpolate(time, output, edge, "swing edge (s)")
        settled = interpolate(time, output, next_edge, "swing settled point (s)")
        steps.append(abs(settled - before))
    return min(steps)


def small_step_edges(path: Path, table: dict | None = None) -> dict[str, float]:
    """10-90 % times of the output's rise and fall in a small step, rising then falling at the input."""
    table = read_table(path) if table is None else table
    time = scale(table)
    check_increasing(time, f"{path} time")
    rising, falling = rising_then_falling(time, column(table, "v(sig)", path), str(path))
    output = column(table, "v(out)", path)
    after_rising = rise_time(time, output, rising.time)
    after_falling = rise_time(time, output, falling.time)
    _progress("step", f"10-90 % times {after_rising * 1e12:.2f} ps after the rising input edge and "
                      f"{after_falling * 1e12:.2f} ps after the falling one")
    output_rise, output_fall = output_edges(output, time, rising.time, after_rising, after_falling)
    return {"out_rise_ps": 1e12 * output_rise, "out_fall_ps": 1e12 * output_fall}


def measure_step(folder: Path) -> dict[str, float]:
    static_path, full_path, small_path = (folder / f"step_{name}.dat" for name in ("op", "full", "small"))
    static, full, small = read_table(static_path), read_table(full_path), read_table(small_path)

    # full-swing edges
    time = scale(full)
    check_increasing(time, f"{full_path} time")
    rising, falling = rising_then_falling(time, column(full, "v(sig)", full_path), str(full_path))
    if time[-1] - falling.time < 0.99 * (falling.time - rising.time):
        raise MeasureError(f"{full_path}: data ends {time[-1] - falling.time:g} s after the falling edge, "
                           f"sooner than the {falling.time - rising.time:g} s after the rising edge")
    _progress("step", f"{len(time)} points, edges at {rising.time:g} and {falling.time:g} s")

    # supply current and VCE, static and on both edges
    current = column(static, "isupply", static_path) + column(full, "isupply", full_path)
    static_devices = sorted(name for name in static if name.startswith("vce_"))
    full_devices = sorted(name for name in full if name.startswith("vce_"))
    if not static_devices:
        raise MeasureError(f"{static_path}: no vce_ vector")
    if static_devices != full_devices:
        raise MeasureError(f"{static_path} and {full_path} list different devices")
    vce = {name[len("vce_"):]: max(static[name] + full[name]) for name in static_devices}
    worst_device, worst_vce = largest(vce)

    # output swing of both full edges
    output = column(full, "v(out)", full_path)
    swing = output_swing(time, output, (rising.time, falling.time, time[-1]))
    _progress("step", f"output swings {swing:.4f} Vpp")

    # small-step rise time of both output edges
    edges = small_step_edges(small_path, small)
    _progress("step", f"largest VCE on {worst_device}")

    figures = {"isupply_ma": 1e3 * max(current), "vce_max_v": worst_vce,
               "rise_ps": max(edges["out_rise_ps"], edges["out_fall_ps"]), **edges, "swing_vpp": swing}
    figures.update({f"vce_{device}_v": value for device, value in vce.items()})
    return figures


def check_tail_density(time, edge_time: float, window_s=TAIL_WINDOW_S,
                       per_decade: int = TAIL_POINTS_PER_DECADE) -> None:
    """Refuse a tail window whose steps are wider than 1/per_decade of a decade of the time since the edge."""
    start, end = edge_time + window_s[0], edge_time + window_s[1]
    growth = 10 ** (1.0 / per_decade) - 1.0
    for index in range(1, len(time)):
        earlier, later = time[index - 1], time[index]
        if later <= start or earlier >= end:
            continue
        widest = (max(earlier, start) - edge_time) * growth * (1 + 1e-6)
        if later - earlier > widest:
            raise MeasureError(f"a step of {later - earlier:g} s at {earlier - edge_time:g} s after the edge is "
                               f"coarser than {per_decade} points a decade of the tail window")


def tail_run(path: Path) -> tuple[tuple[float, float], float]:
    """Signed tails of the rising and the falling edge of one step run, and its output swing."""
    table = read_table(path)
    time = scale(table)
    check_increasing(time, f"{path} time")
    rising, falling = rising_then_falling(time, column(table, "v(sig)", path), str(path))
    output = column(table, "v(out)", path)
    for edge in (rising, falling):
        try:
            check_tail_density(time, edge.time)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    tails = (tail_pct(time, output, rising.time), tail_pct(time, output, falling.time))
    swing = output_swing(time, output, (rising.time, falling.time, time[-1]))
    _progress("tail", f"{path.name}, {len(time)} points, tails {tails[0]:+.4g} % and {tails[1]:+.4g} %, "
                      f"swing {swing:.4f} Vpp")
    return tails, swing


def edge_tails(path: Path) -> tuple[float, float]:
    return tail_run(path)[0]


def measure_tail(folder: Path) -> dict[str, float]:
    (rise_full, fall_full), swing = tail_run(folder / "tail_full.dat")
    return {
        "tail_pct": worse_edge(rise_full, fall_full),
        "tail_rise_pct": abs(rise_full),
        "tail_fall_pct": abs(fall_full),
        "swing_vpp": swing,
    }


def measure_tail_long(folder: Path) -> dict[str, float]:
    """The tail bench's figures and the 20 mVpp step's tail of its long form."""
    figures = measure_tail(folder)
    figures["tail_small_pct"] = worse_edge(*edge_tails(folder / "tail_small.dat"))
    return figures


# Trim network

TRIM_CODES = 8
DESIGN_CODE = 4


def trim_errors(table: dict, source="trim table") -> list[float]:
    """Signed error of each code's R_E1 network in trim steps, scaled to the sizing view at the design code."""
    codes = scale(table)
    views = column(table, "network_view_ohm", source)
    steps = column(table, "step_ohm", source)
    network = column(table, "v_network", source)
    ladder = column(table, "v_ladder", source)

    # require one row for every code, in order
    if codes != [float(code) for code in range(TRIM_CODES)]:
        listed = " ".join(f"{code:g}" for code in codes)
        missing = " ".join(str(code) for code in range(TRIM_CODES) if code not in codes)
        raise MeasureError(f"{source}: codes {listed} are not 0 to {TRIM_CODES - 1} in order"
                           + (f", {missing} missing" if missing else ""))

    # require one positive step, and positive views and drops
    if not steps[0] > 0 or any(step != steps[0] for step in steps):
        listed = " ".join(f"{step:g}" for step in steps)
        raise MeasureError(f"{source}: step_ohm must be one positive value, got {listed}")
    for code in range(TRIM_CODES):
        if not views[code] > 0:
            raise MeasureError(f"{source}: code {code}: network_view_ohm is {views[code]:g}")
        if not network[code] > 0 or not ladder[code] > 0:
            raise MeasureError(f"{source}: code {code}: drops of {network[code]:g} V across the network and "
                               f"{ladder[code]:g} V across R_E2 give no ratio (an operating point missing?)")

    # scale the network over R_E2 so that the design code sits on its view
    ratios = [network[code] / ladder[code] for code in range(TRIM_CODES)]
    ohm_per_ratio = views[DESIGN_CODE] / ratios[DESIGN_CODE]
    return [(ratios[code] * ohm_per_ratio - views[code]) / steps[0] for code in range(TRIM_CODES)]


def measure_trim(folder: Path) -> dict[str, float]:
    path = folder / "trim.dat"
    errors = trim_errors(read_table(path), path)
    for code, error in enumerate(errors):
        _progress("trim", f"code {code}: {error:+.4f} steps from the sizing view")

    worst_code, worst_error = largest({code: abs(error) for code, error in enumerate(errors)})
    _progress("trim", f"worst code {worst_code}")
    figures = {"trim_error_steps": worst_error, "trim_worst_code": float(worst_code)}
    figures.update({f"trim_error_c{code}_steps": error for code, error in enumerate(errors)})
    return figures


MEASUREMENTS = {"ac": measure_ac, "step": measure_step, "tail": measure_tail, "trim": measure_trim}


def _progress(bench: str, text: str) -> None:
    print(f"measure {bench}: {text}", file=sys.stderr)


def main(argv=None) -> int:
    arguments = sys.argv[1:] if argv is None else list(argv)
    if not 1 <= len(arguments) <= 2 or arguments[0] not in MEASUREMENTS:
        print(f"usage: measure.py {{{'|'.join(MEASUREMENTS)}}} [FOLDER]", file=sys.stderr)
        return 2
    bench = arguments[0]

    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"measure {bench}: error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        figures = MEASUREMENTS[bench](Path(folder))
    except MeasureError as error:
        print(f"measure {bench}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
