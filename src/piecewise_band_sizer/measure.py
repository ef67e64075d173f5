"""Testbench measurements"""

import bisect
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

GAIN_DC_HZ = 10.0
DEVIATION_BAND_HZ = (10.0, 1e9)
POINTS_PER_DECADE = 200
BANDWIDTH_DROP_DB = 3.0
RISE_SETTLE_S = 1e-9
TAIL_WINDOW_S = (1e-9, 10e-6)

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

    dc = gain_dc(frequency, gain)
    return {
        "gain_dc_db": dc,
        "gain_dev_db": gain_deviation(frequency, gain),
        "bw_ghz": bandwidth(frequency, gain, dc) / 1e9,
    }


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

    # small-step rise time
    small_time = scale(small)
    check_increasing(small_time, f"{small_path} time")
    small_edges = find_edges(small_time, column(small, "v(sig)", small_path))
    if not small_edges or not small_edges[0].rising:
        raise MeasureError(f"{small_path}: the small step has no rising input edge")
    rise = rise_time(small_time, column(small, "v(out)", small_path), small_edges[0].time)
    _progress("step", f"largest VCE on {worst_device}")

    figures = {"isupply_ma": 1e3 * max(current), "vce_max_v": worst_vce, "rise_ps": 1e12 * rise}
    figures.update({f"vce_{device}_v": value for device, value in vce.items()})
    return figures


def edge_tails(path: Path) -> tuple[float, float]:
    """Signed tails of the rising and the falling edge of one step run."""
    table = read_table(path)
    time = scale(table)
    check_increasing(time, f"{path} time")
    rising, falling = rising_then_falling(time, column(table, "v(sig)", path), str(path))
    output = column(table, "v(out)", path)
    tails = (tail_pct(time, output, rising.time), tail_pct(time, output, falling.time))
    _progress("tail", f"{path.name}, {len(time)} points, tails {tails[0]:+.4g} % and {tails[1]:+.4g} %")
    return tails


def measure_tail(folder: Path) -> dict[str, float]:
    tails = {name: edge_tails(folder / f"tail_{name}.dat") for name in ("full", "small")}

    rise_full, fall_full = tails["full"]
    return {
        "tail_pct": worse_edge(rise_full, fall_full),
        "tail_rise_pct": abs(rise_full),
        "tail_fall_pct": abs(fall_full),
        "tail_small_pct": worse_edge(*tails["small"]),
    }


MEASUREMENTS = {"ac": measure_ac, "step": measure_step, "tail": measure_tail}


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
