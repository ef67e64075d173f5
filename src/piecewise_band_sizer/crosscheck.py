"""Second-method check of the bench figures"""
from __future__ import annotations

import math
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches, measure, netlist
from .kit import Kit
from .ngspice import SIGNOFF_OPTIONS, NgspiceError
from .ngspice import run as ngspice_run

# the second method keeps 150 points a period, the bench's number before it took 100
SINE_POINTS_PER_PERIOD = 150

TEMP_C = 27.0

# second methods: a wide dc sweep, a sine sweep, and finer time steps
DC_SWEEP_V = 0.01
DC_SWEEP_STEP_V = 0.001
SWEEP_LOW_HZ = 1e5
SWEEP_HIGH_HZ = 1e9
SWEEP_PER_DECADE = 10
HIGH_SINE_PERIODS = 40
HIGH_SINE_SETTLE_S = 10e-9
BANDWIDTH_SHARES = (0.9, 1.0, 1.1)
FINE_RISE_STEP_S = 0.1e-12
FINE_TAIL_STEP_S = 0.1e-9

# ngspice's own 10-90 % crossings of the output, the fall after the rising input edge at 1 ns and the
# rise after the falling one at 2.5 ns, each between its level at the edge and 1 ns later
RISE_MEASURES = """
meas tran fall_top find v(out) at=1n
meas tran fall_bottom find v(out) at=2n
meas tran rise_bottom find v(out) at=2.5n
meas tran rise_top find v(out) at=3.5n
let fall_p90 = fall_bottom + 0.9 * (fall_top - fall_bottom)
let fall_p10 = fall_bottom + 0.1 * (fall_top - fall_bottom)
let rise_p10 = rise_bottom + 0.1 * (rise_top - rise_bottom)
let rise_p90 = rise_bottom + 0.9 * (rise_top - rise_bottom)
meas tran out_fall_s trig v(out) val=$&fall_p90 fall=1 targ v(out) val=$&fall_p10 fall=1
meas tran out_rise_s trig v(out) val=$&rise_p10 rise=1 td=2.5n targ v(out) val=$&rise_p90 rise=1 td=2.5n
print out_fall_s out_rise_s
"""

# largest difference that passes, against 0.1 dB and a factor of 2 in the tail or rise time
GAIN_AGREEMENT_DB = 0.02
TIME_AGREEMENT_SHARE = 0.005
TAIL_AGREEMENT_PCT = 0.02


class CrosscheckError(RuntimeError):
    pass


def header(kit: Kit, cell: str, title: str) -> list[str]:
    return [title] + kit.lib_lines() + [f".temp {TEMP_C:g}", f".option {SIGNOFF_OPTIONS}", cell]


def bench_parts(deck: str) -> tuple[str, str, str]:
    """Sources and device of a rendered bench, its control block's settings, and the rest of that block."""
    body = deck.split("\n", 1)[1].replace("{vdd}", "3.3")
    circuit, control = body.split(".control\n", 1)
    control = control.rsplit(".endc", 1)[0]
    settings, rest = control.split("set numdgt=12\n", 1)
    return circuit, settings + "set numdgt=12\n", rest


def refined(text: str, line: str, replacement: str, where: str) -> str:
    """The text with every line that reads exactly line replaced, so that a bench changed under it fails."""
    lines = text.split("\n")
    if line not in lines:
        raise CrosscheckError(f"{where}: no line {line!r} to run with a finer step")
    return "\n".join(replacement if each == line else each for each in lines)


def fine_small_step(step_rest: str, small_tran: str) -> str:
    """The step bench's small step at the fine time step, with ngspice's own 10-90 % crossings."""
    start = step_rest.find("alter @vsig[pwl]")
    if start < 0:
        raise CrosscheckError("step bench: no alter @vsig[pwl] line starts the small step")
    stop = small_tran.split()[2]
    fine = f"tran {FINE_RISE_STEP_S:g} {stop} 0 {FINE_RISE_STEP_S:g}"
    return refined(step_rest[start:], small_tran, fine, "step bench") + RISE_MEASURES


def own_deck(head: str, circuit: str, settings: str, lines: list[str]) -> str:
    """A deck of this check's own analyses on a bench's circuit, with the bench's control settings."""
    return "\n".join([head, circuit, ".control", settings] + lines + [".endc", ".end", ""])


def sine_lines(hz: float) -> list[str]:
    step, stop, _ = sine_plan(hz)
    return [f"alter @vsig[sin] = [ 0 {netlist.SINE_V} {hz:.6g} ]", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            f"let freq_hz = v(sig) * 0 + {hz:.6g}", "wrdata sine.dat v(sig) v(out) freq_hz"]


def sine_gain(folder: Path, hz: float) -> float:
    path = folder / "sine.dat"
    return measure.sine_gain_db(measure.read_table(path), path, sine_plan(hz)[2])[1]


def sine_plan(hz: float) -> tuple[float, float, float]:
    """Step, stop and settling time of one sine: the bench's settling below 100 MHz, 40 periods after 10 ns above."""
    period = 1 / hz
    if hz < 1e8:
        settle = measure.SINE_SETTLE_S
        periods = max(measure.SINE_FEWEST_PERIODS, math.ceil(netlist.SINE_SHORTEST_WINDOW_S / period))
    else:
        settle, periods = HIGH_SINE_SETTLE_S, HIGH_SINE_PERIODS
    stop = (math.ceil(settle / period) + periods) * period
    return period / SINE_POINTS_PER_PERIOD, stop, settle


def run_all(jobs: list[tuple[str, str]], folder: Path, kit: Kit, workers: int, progress) -> dict:
    """Run every deck in its own folder, and return the figures each printed."""
    done, logs = [], {}

    def one(job):
        name, deck = job
        wanted = ["out_fall_s", "out_rise_s"] if name == "fine_rise" else []
        logs[name] = ngspice_run(deck, folder / name, wanted, kit.root).figures
        done.append(name)
        progress(f"crosscheck: {len(done)} of {len(jobs)} runs, {name} done")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for future in [pool.submit(one, job) for job in jobs]:
            future.result()
    return logs


def check(spec, sizing: dict, kit: Kit, cell_path: Path, folder: Path, workers: int = 4, progress=print) -> dict:
    """Bench figures at the typical corner and 27 C beside a second method for each."""
    cell = Path(cell_path).read_text()
    folder = Path(folder)
    context = netlist.bench_context(spec, sizing, netlist.devices(sizing), long_form=True)
    decks = {path.stem: path.read_text() for path in benches.render_benches(context, folder / "decks")}
    head = "\n".join(header(kit, cell, "crosscheck"))

    # Run the step bench in its short form, which sign-off runs, so that the fine step checks its breakpoints
    short = dict(context, long_form=False, **netlist.step_sources(long_form=False))
    decks["step"] = benches.render_texts(short)["step.sp"]
    (folder / "decks" / "step.sp").write_text(decks["step"])

    # the sign-off benches, the tail bench in its long form
    jobs = [(f"bench_{name}", head + "\n" + decks[name].split("\n", 1)[1].replace("{vdd}", "3.3"))
            for name in ("ac", "step", "tail")]

    # wide dc sweep
    ac_circuit, ac_settings, _ = bench_parts(decks["ac"])
    jobs.append(("dc_sweep", own_deck(head, ac_circuit, ac_settings,
                                      [f"dc vsig -{DC_SWEEP_V} {DC_SWEEP_V} {DC_SWEEP_STEP_V}",
                                       "wrdata dc.dat v(sig) v(out)"])))

    # sine sweep, then sines around the bench's bandwidth
    count = round(SWEEP_PER_DECADE * math.log10(SWEEP_HIGH_HZ / SWEEP_LOW_HZ))
    sweep = [SWEEP_LOW_HZ * 10 ** (k / SWEEP_PER_DECADE) for k in range(count + 1)]
    jobs += [(f"sine{index}", own_deck(head, ac_circuit, ac_settings, sine_lines(hz)))
             for index, hz in enumerate(sweep)]

    # small step with a finer step, and the tail with a fine constant step
    step_circuit, step_settings, step_rest = bench_parts(decks["step"])
    jobs.append(("fine_rise", own_deck(head, step_circuit, step_settings,
                                       [fine_small_step(step_rest, short["step_small_tran"])])))
    tail_circuit, tail_settings, tail_rest = bench_parts(decks["tail"])
    fine = refined(tail_rest, context["tail_tran"],
                   f"tran {FINE_TAIL_STEP_S:g} {2 * netlist.TAIL_EDGE_SPACING_S:.12g} 0 {FINE_TAIL_STEP_S:g}", "tail bench")
    jobs.append(("fine_tail", own_deck(head, tail_circuit, tail_settings, [fine])))

    progress(f"crosscheck: {len(jobs)} runs at typ and {TEMP_C:g} C on {cell_path}, {workers} at a time")
    printed = run_all(jobs, folder, kit, workers, progress)

    # bench figures
    figures = {}
    for name in ("ac", "step"):
        figures.update(measure.MEASUREMENTS[name](folder / f"bench_{name}"))
    figures.update(measure.measure_tail_long(folder / "bench_tail"))

    # sines around the bandwidth, now that the bench has given it
    bandwidth_hz = figures["bw_ghz"] * 1e9
    band_jobs = [(f"band{index}", own_deck(head, ac_circuit, ac_settings, sine_lines(bandwidth_hz * share)))
                 for index, share in enumerate(BANDWIDTH_SHARES)]
    run_all(band_jobs, folder, kit, workers, progress)

    # second methods
    table = measure.read_table(folder / "dc_sweep" / "dc.dat")
    dc_fit = odd_slope(table["v(sig)"], table["v(out)"])
    sine_db = [sine_gain(folder / f"sine{index}", hz) for index, hz in enumerate(sweep)]
    low_db = sine_db[0]
    band_db = [sine_gain(folder / f"band{index}", bandwidth_hz * share) for index, share in enumerate(BANDWIDTH_SHARES)]
    crossing = sine_crossing([bandwidth_hz * share for share in BANDWIDTH_SHARES], band_db, figures["gain_dc_db"] - 3)

    ac_table = measure.read_table(folder / "bench_ac" / "ac.dat")
    frequency = measure.scale(ac_table)
    ac_gain = measure.gain_db(ac_table["gain_re"], ac_table["gain_im"])
    joined = joined_from_bench(folder / "bench_ac", frequency, ac_gain, figures["gain_dc_db"])
    logs = [math.log10(f) for f in frequency]
    joined_at = [measure.interpolate(logs, joined, math.log10(hz)) for hz in sweep]
    ac_at = [measure.interpolate(logs, ac_gain, math.log10(hz)) for hz in sweep]
    worst_joined = max(range(len(sweep)), key=lambda k: abs(joined_at[k] - sine_db[k]))
    worst_ac = max(range(len(sweep)), key=lambda k: abs(ac_at[k] - sine_db[k]))
    sweep_deviation = max(sine_db + [figures["gain_dc_db"]]) - min(sine_db + [figures["gain_dc_db"]])

    fine_rise = {"out_rise_ps": printed["fine_rise"]["out_rise_s"] * 1e12,
                 "out_fall_ps": printed["fine_rise"]["out_fall_s"] * 1e12}
    fine_tail = measure.measure_tail_long(folder / "fine_tail")

    return {
        "figures": figures,
        "dc_sweep_db": 20 * math.log10(abs(dc_fit)),
        "low_sine_db": low_db,
        "sweep_hz": sweep,
        "sweep_db": sine_db,
        "joined_at_db": joined_at,
        "ac_at_db": ac_at,
        "worst_joined": (sweep[worst_joined], joined_at[worst_joined] - sine_db[worst_joined]),
        "worst_ac": (sweep[worst_ac], ac_at[worst_ac] - sine_db[worst_ac]),
        "sweep_deviation_db": sweep_deviation,
        "band_hz": [bandwidth_hz * share for share in BANDWIDTH_SHARES],
        "band_db": band_db,
        "sine_bw_ghz": crossing / 1e9,
        "fine_rise": fine_rise,
        "fine_tail": fine_tail,
    }


def odd_slope(signal, output) -> float:
    """Slope at zero of a least-squares fit of a + b x + c x^2 + d x^3."""
    size = 4
    normal = [[0.0] * size for _ in range(size)]
    right = [0.0] * size
    for x, y in zip(signal, output):
        basis = [x ** power for power in range(size)]
        for row in range(size):
            right[row] += basis[row] * y
            for column in range(size):
                normal[row][column] += basis[row] * basis[column]
    return measure.solve_linear(normal, right)[1]


def sine_crossing(frequencies, gains, target_db: float) -> float:
    """Frequency where the sine gains fall through the target, in log frequency."""
    for index in range(1, len(frequencies)):
        if gains[index - 1] > target_db >= gains[index]:
            share = (gains[index - 1] - target_db) / (gains[index - 1] - gains[index])
            low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            return 10 ** (low + share * (high - low))
    raise CrosscheckError(f"the sines around the bandwidth ({', '.join(f'{g:.3f}' for g in gains)} dB) do not "
                          f"cross {target_db:.3f} dB")


def joined_from_bench(folder: Path, frequency, gain, dc_db: float) -> list[float]:
    return measure.joined_gain(frequency, gain, dc_db, measure.bench_sines(folder))


def agreements(result: dict) -> list[tuple[str, str, str, str, bool]]:
    """Rows of figure, bench value, second method and its value, and whether they agree."""
    figures = result["figures"]
    fine_rise, fine_tail = result["fine_rise"], result["fine_tail"]
    worst_hz, worst_gap = result["worst_joined"]
    rows = [
        ("gain_dc_db", f"{figures['gain_dc_db']:.4f} dB", f"dc sweep +/-{DC_SWEEP_V * 1e3:g} mV, cubic fit",
         f"{result['dc_sweep_db']:.4f} dB", abs(result["dc_sweep_db"] - figures["gain_dc_db"]) <= GAIN_AGREEMENT_DB),
        ("gain_dc_db", f"{figures['gain_dc_db']:.4f} dB", f"sine at {SWEEP_LOW_HZ / 1e3:g} kHz",
         f"{result['low_sine_db']:.4f} dB", abs(result["low_sine_db"] - figures["gain_dc_db"]) <= GAIN_AGREEMENT_DB),
        ("joined gain", "every sweep frequency", f"{len(result['sweep_hz'])} sines, 100 kHz to 1 GHz",
         f"largest gap {worst_gap:+.4f} dB at {worst_hz / 1e6:.4g} MHz", abs(worst_gap) <= GAIN_AGREEMENT_DB),
        ("gain_dev_db", f"{figures['gain_dev_db']:.4f} dB", "sine sweep and dc slope",
         f"{result['sweep_deviation_db']:.4f} dB",
         abs(result["sweep_deviation_db"] - figures["gain_dev_db"]) <= GAIN_AGREEMENT_DB),
        ("bw_ghz", f"{figures['bw_ghz']:.4f} GHz", "sines at 0.9, 1 and 1.1 times it",
         f"{result['sine_bw_ghz']:.4f} GHz",
         abs(result["sine_bw_ghz"] / figures["bw_ghz"] - 1) <= TIME_AGREEMENT_SHARE),
    ]
    for key in ("out_rise_ps", "out_fall_ps"):
        rows.append((key, f"{figures[key]:.2f} ps", f"ngspice meas, time step {FINE_RISE_STEP_S * 1e12:g} ps",
                     f"{fine_rise[key]:.2f} ps", abs(fine_rise[key] / figures[key] - 1) <= TIME_AGREEMENT_SHARE))
    for key in ("tail_pct", "tail_small_pct"):
        rows.append((key, f"{figures[key]:.4f} %", f"time step {FINE_TAIL_STEP_S * 1e9:g} ns throughout",
                     f"{fine_tail[key]:.4f} %", abs(fine_tail[key] - figures[key]) <= TAIL_AGREEMENT_PCT))
    return rows


def render(result: dict, cell_path: Path, revision: str) -> str:
    figures = result["figures"]
    lines = [
        f"<!-- generated by piecewise-band-sizer crosscheck (src/piecewise_band_sizer/crosscheck.py) on {revision} -->",
        "# Second-method check of the bench figures",
        "",
        f"The sign-off benches and a second method for each of their figures were run on `{cell_path}` at the "
        f"typical corner, {TEMP_C:g} C and 3.3 V, on {revision}. The gain at dc is the slope of two operating "
        f"points {netlist.DC_STEP_V * 1e3:g} mV either side of the input level, because .ac reads "
        f"{figures['gain_ac_db'] - figures['gain_dc_db']:+.3f} dB beside it at 10 Hz. ngspice's small-signal "
        "model moves the gain by the npn13G2's self-heating in the sense opposite to the dc transfer and the "
        "transient, so .ac reads about twice the self-heating high. The gain deviation and the bandwidth are taken on .ac corrected by the "
        "dc slope and the bench's sines below the last sine.",
        "",
        "| Figure | Bench | Second method | Second value | Agree |",
        "|---|---|---|---|---|",
    ]
    for name, bench, method, value, agree in agreements(result):
        lines.append(f"| {name} | {bench} | {method} | {value} | {'yes' if agree else 'no'} |")
    lines += [
        "",
        f"Gains agree within {GAIN_AGREEMENT_DB:g} dB, times within {TIME_AGREEMENT_SHARE:.1%} and tails within "
        f"{TAIL_AGREEMENT_PCT:g} of a percentage point. The .ac gain alone misses the sines by up to "
        f"{result['worst_ac'][1]:+.4f} dB (at {result['worst_ac'][0] / 1e6:.4g} MHz) and gives a deviation of "
        f"{figures['gain_dev_ac_db']:.4f} dB.",
        "",
        "| Frequency | Sine | Joined bench gain | .ac alone |",
        "|---|---|---|---|",
    ]
    for hz, sine, joined, ac in zip(result["sweep_hz"], result["sweep_db"], result["joined_at_db"], result["ac_at_db"]):
        lines.append(f"| {hz / 1e6:.4g} MHz | {sine:.4f} dB | {joined:.4f} dB | {ac:.4f} dB |")
    return "\n".join(lines) + "\n"


def revision_name() -> str:
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise CrosscheckError("git describe gave no commit, so the check can't name its run")
    return result.stdout.strip()


def write(spec, sizing: dict, kit: Kit, cell_path: Path, folder: Path, out: Path, workers: int = 4,
          progress=print) -> tuple[Path, bool]:
    start = time.monotonic()
    if not Path(cell_path).is_file():
        raise CrosscheckError(f"{cell_path} does not exist; run signoff first for the extracted netlist")
    try:
        result = check(spec, sizing, kit, cell_path, folder, workers, progress)
    except (NgspiceError, measure.MeasureError) as error:
        raise CrosscheckError(str(error)) from None
    text = render(result, cell_path, revision_name())
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    rows = agreements(result)
    for name, bench, method, value, agree in rows:
        progress(f"crosscheck: {name}: bench {bench}, {method} {value}: {'agrees' if agree else 'DISAGREES'}")
    progress(f"crosscheck: wrote {out} in {time.monotonic() - start:.0f} s")
    return Path(out), all(row[4] for row in rows)
