"""Datasheet of the embedded amplifier"""
from __future__ import annotations

import csv
import hashlib
import json
import subprocess
import time
from pathlib import Path

import yaml

TYPICAL = "typ temp=27"
PORTS = [
    ("in", "input", "Signal input, biased at V(vref_in) by the driver through its source resistance"),
    ("out", "output", "Output of the emitter follower, about 0.82 V at dc"),
    ("vref_in", "output", "Input reference, a high-impedance output. Copy it with a buffer to set the driver's dc "
                          "level, and return no signal current to it."),
    ("vcc", "supply", "3.3 V"),
    ("vss", "ground", "Ground and substrate"),
    ("t0", "input", "Trim bit 0 (least significant), 0 V or 3.3 V"),
    ("t1", "input", "Trim bit 1"),
    ("t2", "input", "Trim bit 2 (most significant)"),
]
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")
UNKNOWN_COMMIT = "an unknown commit"
CROSSCHECK = Path("doc/crosscheck.md")


class ReportError(ValueError):
    pass


def read_values(path: Path) -> dict[str, dict[str, tuple[float, str]]]:
    """Every value of the last sign-off run, by row and place."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist; run signoff first")
    rows: dict[str, dict[str, tuple[float, str]]] = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ReportError(f"{path}: header {reader.fieldnames} lacks row, where, value or unit")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            rows.setdefault(record["row"], {})[record["where"]] = (value, record["unit"])
    if not rows:
        raise ReportError(f"{path} holds no values")
    return rows


def read_table(path: Path) -> list[str]:
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist; run signoff first")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise ReportError(f"{path} holds no table")
    return lines


def commit() -> str:
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else UNKNOWN_COMMIT


def read_run(path: Path) -> dict:
    """The report.json of a sign-off run, with the verdict that signoff recorded in it."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist; run signoff first")
    try:
        run = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path} is not JSON ({error}); verdict not read") from None
    if not isinstance(run, dict):
        raise ReportError(f"{path} holds no report; verdict not read")
    if run.get("name") != path.parent.name:
        raise ReportError(f"{path} is a run of {run.get('name')!r}, not of {path.parent.name}")
    if run.get("verdict") not in VERDICTS:
        raise ReportError(f"{path}: verdict {run.get('verdict')!r} not read")
    return run


def check_inputs(run: dict, path: Path, root: Path) -> None:
    """Every file the run read is unchanged, so the commit named now is the run's."""
    inputs = run.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise ReportError(f"{path} lists no inputs, so the commit of its run is not known; run signoff again")
    for name, digest in inputs.items():
        file = Path(root) / name
        if not file.is_file():
            raise ReportError(f"{name}, an input of the run in {path}, is missing; run signoff again")
        if hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            raise ReportError(f"{name} changed after the run in {path}; run signoff again")


def run_source(path: Path, root: Path = Path(".")) -> str:
    """The run a datasheet is written from: commit, end time and verdict line."""
    path = Path(path)
    run = read_run(path)
    check_inputs(run, path, root)
    revision = commit()
    if revision == UNKNOWN_COMMIT:
        raise ReportError("git describe gave no commit, so the datasheet can't name its run")

    # Date the run by report.json, which signoff writes last
    ended = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(path.stat().st_mtime))
    return f"`signoff run signoff/embedded_amp.toml` on {revision}, ended {ended} with the verdict SIGNOFF {run['verdict']}"


def render(sizing: dict, values: dict, table: list[str], source: str, crosscheck: list[str]) -> str:
    figures, bias, resistors = sizing["figures"], sizing["bias"], sizing["resistors"]
    capacitors = sizing["capacitors"]
    lines = [
        f"<!-- generated by piecewise-band-sizer report (src/piecewise_band_sizer/report.py) from {source} -->",
        "# embedded_amp datasheet",
        "",
        "`embedded_amp` is a dc-coupled split-band amplifier on IHP SG13G2 at 3.3 V. An npn13G2 gain cell "
        "with Nx = {nx} embeds the fast pair R_C1 and R_E1 in the slow pair R_C2 and R_E2, which C_C and C_E "
        "bypass with equal time constants, so the gain is flat from dc through the crossover. An input "
        "follower, an output follower and an input reference `vref_in` are on the cell, and three trim pins "
        "set R_E1.".format(nx=sizing["npn"]["q2"]["nx"]),
        "",
        "## Ports",
        "",
        "| Port | Direction | Function |",
        "|---|---|---|",
    ]
    lines += [f"| `{name}` | {direction} | {text} |" for name, direction, text in PORTS]
    lines += [
        "",
        "## Operating conditions",
        "",
        "| Quantity | Value |",
        "|---|---|",
        "| Supply | 3.3 V |",
        "| Temperature | -40 C to 125 C |",
        "| Source | 50 ohm, with its dc level taken from a buffered copy of V(vref_in). A source returned to the "
        "`vref_in` pin itself fails the bandwidth row at the slow corner. |",
        "| Load | 100 fF |",
        "| Output swing | 0.4 Vpp |",
        f"| Trim code | {sizing['trim']['code']} (fixed until the sensor's trim table exists) |",
        "",
        "## Specification",
        "",
        "Every row is taken on the RC-extracted netlist (wire resistance and capacitance) from "
        f"{source}. Each row but step_tail_mc is taken at the seven locked corners and the temperatures of the "
        "row. The step_tail_mc row is sampled at the typical corner only, at its temperatures. Its samples at "
        "the other six corners are not run.",
        "",
    ]
    lines += table
    lines += ["", f"## Typical values ({TYPICAL.replace('temp=', '')} C)", "", "| Row | Value | Unit |",
              "|---|---|---|"]
    for row, places in values.items():
        if TYPICAL in places:
            value, unit = places[TYPICAL]
            lines.append(f"| {row} | {value:.4g} | {unit} |")
    lines += [
        "",
        "## Design values",
        "",
        "From `sizing/embedded_amp.yaml`, at the typical corner.",
        "",
        "| Quantity | Value |",
        "|---|---|",
        f"| Gain transistor current | {bias['i_gain_a'] * 1e3:.3f} mA |",
        f"| Gain transistor VCE | {bias['vce_gain_v']:.3f} V |",
        f"| Input follower current | {bias['i_follower_a'] * 1e3:.3f} mA |",
        f"| Output follower current | {bias['i_output_a'] * 1e3:.3f} mA |",
        f"| V(vref_in) | {bias['v_in_v']:.3f} V |",
        f"| Whole R_E1 (code {sizing['trim']['code']}) | {figures['whole_re1_ohm']:.2f} ohm |",
        f"| R_C1, drawn and whole | {figures['rc1_ohm']:.2f} ohm, {figures['whole_rc1_ohm']:.2f} ohm |",
        f"| R_C2 / R_E2, whole | {figures['rc2_ohm']:.2f} ohm / {figures['re2_ohm']:.2f} ohm "
        f"({resistors['rc2_units']} and {resistors['re2_units']} units) |",
        f"| Routes to R_E1 and through C_E | {figures['r_e2_ohm']:.2f} ohm and {figures['r_e_hf_ohm']:.2f} ohm |",
        f"| Routes to R_C1 and through C_C | {figures['r_c2_ohm']:.2f} ohm and {figures['r_c_hf_ohm']:.2f} ohm |",
        f"| C_C / C_E | {figures['cc_f'] * 1e12:.2f} pF / {figures['ce_f'] * 1e12:.2f} pF "
        f"({capacitors['cc_units']} and {capacitors['ce_units']} units) |",
        f"| tau_C = tau_E | {figures['tau_c_s'] * 1e9:.2f} ns |",
        f"| Trim step | {sizing['trim']['step_ohm']:.2f} ohm of R_E1 |",
        "",
        "## Notes on the measurements",
        "",
        "The gain at dc is the slope of two operating points 2 mV either side of the input level. The kit's "
        "npn13G2 heats itself, and ngspice's .ac moves the gain by that heating in the opposite sense to the "
        "dc transfer and the transient, so .ac at 10 Hz reads about 0.2 dB high, twice what the heating takes "
        "off (the derivation's section on self-heating gives both). The dominant pair's "
        "Q is fitted on the .ac sweep, whose fall above the crossover the heating does not reach. The gain deviation is taken on the .ac sweep corrected below about 100 MHz by the "
        "dc slope and by transient sines spread from a decade below the crossover and thermal corners to 3.5 "
        "times the fastest of them, and the bandwidth is measured 3 dB below the dc slope. The rise time is "
        "the worse of the output's rise and fall for a 20 mVpp input step. The full-swing step is sized for "
        "0.4 Vpp at the output at the lowest gain the specification allows (7 dB), so the output swings more "
        "at every corner with more gain. The rows full_swing and full_swing_step hold the swing of the tail "
        "and the step benches at 0.4 Vpp or more.",
        "",
    ]
    lines += crosscheck
    return "\n".join(lines)


def crosscheck_notes(path: Path) -> list[str]:
    """The comparison table of the second-method check, with the run it names."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist; run piecewise-band-sizer crosscheck first")
    lines = path.read_text().splitlines()
    if not lines or "generated by piecewise-band-sizer crosscheck" not in lines[0] or " on " not in lines[0]:
        raise ReportError(f"{path}: the first line does not name the crosscheck run")
    revision = lines[0].rsplit(" on ", 1)[1].removesuffix("-->").strip()
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("| Figure |"))
    except StopIteration:
        raise ReportError(f"{path} holds no comparison table") from None
    table = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        table.append(line)
    if len(table) < 3:
        raise ReportError(f"{path}: the comparison table has no rows")
    if any(line.rstrip(" |").endswith("no") for line in table[2:]):
        raise ReportError(f"{path}: a figure disagrees with its second method")
    return [f"A second method was run for each of these figures at the typical corner and 27 C on {revision} "
            f"(`{path}`):", ""] + table + [""]


def write(sizing_path: Path, spec_folder: Path, out: Path, root: Path = Path(".")) -> Path:
    source = run_source(Path(spec_folder).parent / "report.json", root)
    sizing = yaml.safe_load(Path(sizing_path).read_text())
    values = read_values(Path(spec_folder) / "values.csv")
    table = read_table(Path(spec_folder) / "table.md")
    crosscheck = crosscheck_notes(Path(root) / CROSSCHECK)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(render(sizing, values, table, source, crosscheck))
    return Path(out)
