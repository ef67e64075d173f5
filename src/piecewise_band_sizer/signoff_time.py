"""Sign-off run time"""
from __future__ import annotations

import ctypes
import functools
import hashlib
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .files import commit_name, replaced
from .ngspice import linear_solvers

RUN = Path("build/signoff/embedded_amp")
PRINTED = Path("build/signoff.txt")
CONFIG = Path("signoff/embedded_amp.toml")
DOCUMENT = Path("doc/signoff_time.md")
SOLVER_RUNS = Path("build/signoff_time")
SOLVER_RECORD = SOLVER_RUNS / "solvers.json"
SOLVER_POINT = "typ_temp_27"
SOLVER_CORNER = {"SIGNOFF_CORNER": "typ", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27"}
SOLVER_NAMES = {"klu": "KLU", "sparse": "SPARSE 1.3"}
BUDGET_MINUTES = 20
BUDGET_CORES = 2
COMMITS_SEARCHED = 50

CHECK_LINE = re.compile(r"^(PASS|FAIL|ERROR|OPEN)\s+(\S+)\s+(\d+) of (\d+) items passed, (\d+) s$")
NOT_APPLICABLE_LINE = re.compile(r"^N/A\s+(\S+)(?:\s+(.*))?$")
STATUS_WORD = re.compile(r"^(PASS|FAIL|ERROR|OPEN|N/A)\b")
HEADER_LINE = re.compile(r"^signoff \S+: (\S+) \(([^)]*)\); logs in (\S+)$")
VERDICT_LINE = re.compile(r"^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
# the whole line goes, because its pivot threshold is KLU's own; the benches set it in .control below 65 C
KLU_LINE = re.compile(r"(?im)^[ \t]*\.?options?[ \t]+klu\b[^\n]*\n")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
TIMED_OUT = re.compile(r"had not finished after ([\d.]+) minutes.*?; see (\S+?\.log)\b")


class SignoffTimeError(RuntimeError):
    pass


# File times
class _Timestamp(ctypes.Structure):
    _fields_ = [("seconds", ctypes.c_int64), ("nanoseconds", ctypes.c_uint32), ("reserved", ctypes.c_int32)]


class _Statx(ctypes.Structure):
    _fields_ = [("mask", ctypes.c_uint32), ("block_size", ctypes.c_uint32), ("attributes", ctypes.c_uint64),
                ("links", ctypes.c_uint32), ("user", ctypes.c_uint32), ("group", ctypes.c_uint32),
                ("mode", ctypes.c_uint16), ("spare", ctypes.c_uint16), ("inode", ctypes.c_uint64),
                ("size", ctypes.c_uint64), ("blocks", ctypes.c_uint64), ("attributes_mask", ctypes.c_uint64),
                ("accessed", _Timestamp), ("born", _Timestamp), ("changed", _Timestamp),
                ("modified", _Timestamp), ("rest", ctypes.c_uint64 * 16)]


AT_CURRENT_FOLDER = -100
AT_NO_FOLLOW = 0x100
STATX_MODIFIED = 0x40
STATX_BORN = 0x800


@dataclass(frozen=True)
class Span:
    """A log's life, from its creation to its last write, in nanoseconds since the epoch."""
    start: int
    end: int

    @property
    def seconds(self) -> float:
        return (self.end - self.start) / 1e9


@functools.cache
def _library() -> ctypes.CDLL:
    return ctypes.CDLL(None, use_errno=True)


def _statx(path: Path) -> _Statx:
    try:
        statx = _library().statx
    except AttributeError:
        raise SignoffTimeError(f"{path}: this C library has no statx, so the start of the run cannot be read") from None
    record = _Statx()
    if statx(AT_CURRENT_FOLDER, os.fsencode(path), AT_NO_FOLLOW, STATX_BORN | STATX_MODIFIED, ctypes.byref(record)) != 0:
        raise SignoffTimeError(f"{path}: statx failed ({os.strerror(ctypes.get_errno())})")
    if not record.mask & STATX_BORN or record.born.seconds <= 0:
        raise SignoffTimeError(f"{path}: the file system keeps no birth time, so the start of the run cannot be read")
    return record


def birth(path: Path) -> int:
    born = _statx(path).born
    return born.seconds * 10**9 + born.nanoseconds


def span(path: Path) -> Span:
    """The birth and last change of a file, which signoff's logs hold as the start and end of a tool run."""
    path = Path(path)
    if not path.is_file():
        raise SignoffTimeError(f"{path}: no such log")
    record = _statx(path)
    born = record.born.seconds * 10**9 + record.born.nanoseconds
    modified = record.modified.seconds * 10**9 + record.modified.nanoseconds
    if modified < born:
        raise SignoffTimeError(f"{path}: last written {(born - modified) / 1e9:.3f} s before it was made, "
                               f"so the folder was copied and its times are not the run's")
    return Span(born, modified)


def timed_out(report: dict, root: Path) -> dict[Path, float]:
    """Logs of runs that signoff stopped at its time-out, with that time-out in seconds, from the report's items."""
    found = {}
    for result in report["checks"].values():
        for item in result.get("items", []) if isinstance(result, dict) else []:
            for minutes, log in TIMED_OUT.findall(str(item.get("text", "")) if isinstance(item, dict) else ""):
                found[(root / log).resolve()] = float(minutes) * 60
    return found


def run_span(path: Path, limits: dict[Path, float]) -> tuple[Span, bool]:
    """A log's span, or for a run that was stopped at a time-out, its start and that time-out.

    Such a run's log holds only what the tool printed before it stalled, so its last change is not its end.
    """
    found = span(path)
    limit = limits.get(Path(path).resolve())
    if limit is None:
        return found, False
    return Span(found.start, found.start + round(limit * 1e9)), True


def peak(spans: list[tuple[Span, int]]) -> int:
    """The most cores held at once by the runs given, each with the cores it held."""
    events = sorted([(one.start, 1, cores) for one, cores in spans] + [(one.end, 0, -cores) for one, cores in spans])
    held = most = 0
    for _, _, change in events:
        held += change
        most = max(most, held)
    return most


# Configuration
@dataclass
class Configuration:
    benches: dict[str, str | None]
    sample_rows: dict[str, list[str]]
    faults: dict[str, str]


def _toml(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SignoffTimeError(f"{path}: no such configuration") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SignoffTimeError(f"{path}: not TOML ({error})") from None


def read_configuration(root: Path, config: Path) -> Configuration:
    """Benches with their post scripts, the rows that take samples, and the faults, from a file and its includes."""
    settings = _toml(root / config)
    tables = [settings]
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        tables.append(_toml(root / name))

    benches: dict[str, str | None] = {}
    sample_rows: dict[str, list[str]] = {}
    faults: dict[str, str] = {}
    for table in tables:
        for entry in table.get("bench", []):
            if "name" not in entry:
                raise SignoffTimeError(f"{config}: a [[bench]] has no name")
            benches[entry["name"]] = entry.get("post")
        for row in table.get("spec", []):
            if row.get("samples"):
                sample_rows.setdefault(str(row.get("figure", "")).split(".")[0], []).append(row.get("name", "?"))
        for entry in table.get("fault", []):
            name = re.sub(r"[^\w.-]", "_", entry.get("name") or Path(entry.get("patch", "")).stem)
            faults[name] = entry.get("fails") or f"`{entry.get('command', '?')}`"
    if not benches:
        raise SignoffTimeError(f"{config}: no [[bench]]")
    return Configuration(benches, sample_rows, faults)


# Printed output
@dataclass
class Check:
    name: str
    status: str
    passed: int | None
    items: int | None
    seconds: int | None


@dataclass
class Printed:
    header: str
    folder: str
    checks: list[Check]
    verdict: str


def read_printed(path: Path) -> Printed:
    """The check lines of signoff's printed output; any line that is none of its forms is an error."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SignoffTimeError(f"{path}: no such file (make signoff writes it)") from None
    except UnicodeDecodeError:
        raise SignoffTimeError(f"{path}: not text") from None

    header = folder = verdict = None
    checks: list[Check] = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line[0].isspace() or line.startswith(("note: ", "figures: ")):
            continue
        if match := HEADER_LINE.match(line):
            header, folder = line, match[3]
        elif match := CHECK_LINE.match(line):
            checks.append(Check(match[2], match[1].lower(), int(match[3]), int(match[4]), int(match[5])))
        elif match := NOT_APPLICABLE_LINE.match(line):
            checks.append(Check(match[1], "n/a", None, None, None))
        elif VERDICT_LINE.match(line):
            verdict = line
        else:
            kind = "check line" if STATUS_WORD.match(line) else "line"
            raise SignoffTimeError(f"{path} line {number}: cannot parse this {kind}: {line[:120]!r}")
    if header is None:
        raise SignoffTimeError(f"{path}: no line 'signoff VERSION: NAME (...); logs in FOLDER'")
    if verdict is None:
        raise SignoffTimeError(f"{path}: no SIGNOFF verdict line, so the run did not end")
    if not checks:
        raise SignoffTimeError(f"{path}: no check line")
    return Printed(header, folder, checks, verdict)


def read_report(path: Path) -> dict:
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise SignoffTimeError(f"{path}: no such report") from None
    except (ValueError, UnicodeDecodeError) as error:
        raise SignoffTimeError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or "verdict" not in report:
        raise SignoffTimeError(f"{path}: no verdict or checks")
    for name, result in report["checks"].items():
        seconds = result.get("seconds") if isinstance(result, dict) else None
        if not isinstance(seconds, (int, float)) or not math.isfinite(seconds) or seconds < 0:
            raise SignoffTimeError(f"{path}: check {name} has no time in seconds")
    return report


def agree(printed: Printed, report: dict, printed_path: Path, report_path: Path) -> None:
    """Refuse printed output and a report of two different runs."""
    said = VERDICT_LINE.match(printed.verdict)[1]
    if said != report["verdict"]:
        raise SignoffTimeError(f"{printed_path} prints SIGNOFF {said}, and {report_path} holds {report['verdict']}, "
                               f"so they are of different runs")
    shown = {check.name: check for check in printed.checks}
    if set(shown) != set(report["checks"]):
        raise SignoffTimeError(f"{printed_path} prints the checks {', '.join(sorted(shown))}, and {report_path} holds "
                               f"{', '.join(sorted(report['checks']))}, so they are of different runs")
    for name, check in shown.items():
        recorded = report["checks"][name]
        if check.seconds is not None and f"{recorded['seconds']:.0f}" != str(check.seconds):
            raise SignoffTimeError(f"{printed_path} prints {check.seconds} s for {name}, and {report_path} holds "
                                   f"{recorded['seconds']} s, so they are of different runs")


# Bench runs
@dataclass
class BenchRun:
    point: str
    ngspice: Span
    post: Span | None
    timed_out: bool = False

    @property
    def sample(self) -> bool:
        return bool(SAMPLE_FOLDER.search(self.point))

    @property
    def core_seconds(self) -> float:
        return self.ngspice.seconds + (self.post.seconds if self.post else 0.0)


def bench_runs(folder: Path, limits: dict[Path, float] | None = None, stopped: bool = False
               ) -> tuple[list[BenchRun], int]:
    """Every run of one bench (its ngspice or command log, and its post script's log), and how many never started.

    Only a signoff run that was itself stopped (stopped) may leave a folder whose run never started.
    """
    if not folder.is_dir():
        raise SignoffTimeError(f"{folder}: no such run folder")
    runs, unstarted = [], 0
    for point in sorted(path for path in folder.iterdir() if path.is_dir()):
        logs = [point / name for name in ("run.log", "command.log") if (point / name).exists()]
        if not logs and stopped:
            unstarted += 1
            continue
        if not logs:
            raise SignoffTimeError(f"{point}: no run.log")
        ngspice, late = run_span(logs[0], limits or {})
        post = None
        if (point / "post.log.cmd").exists() or (point / "post.log").exists():
            post = span(point / "post.log")
        runs.append(BenchRun(point.name, ngspice, post, late))
    if not runs and not stopped:
        raise SignoffTimeError(f"{folder}: no run folder")
    return runs, unstarted


@dataclass
class BenchCost:
    label: str
    runs: list[BenchRun]

    @property
    def ngspice_seconds(self) -> float:
        return sum(run.ngspice.seconds for run in self.runs)

    @property
    def post_seconds(self) -> float:
        return sum(run.post.seconds for run in self.runs if run.post)

    @property
    def core_seconds(self) -> float:
        return sum(run.core_seconds for run in self.runs)

    @property
    def longest(self) -> BenchRun:
        return max(self.runs, key=lambda run: run.core_seconds)


def bench_costs(run: Path, configuration: Configuration, limits: dict[Path, float] | None = None) -> list[BenchCost]:
    costs = []
    for bench in configuration.benches:
        runs, _ = bench_runs(run / "spec" / bench, limits)
        corners = [one for one in runs if not one.sample]
        samples = [one for one in runs if one.sample]
        if corners:
            costs.append(BenchCost(bench, corners))
        if samples:
            rows = configuration.sample_rows.get(bench)
            costs.append(BenchCost(f"{bench}, samples" + (f" of {', '.join(rows)}" if rows else ""), samples))
    return costs


# Faults
@dataclass
class Phase:
    log: str
    cores: int
    span: Span
    timed_out: bool = False

    @property
    def core_seconds(self) -> float:
        return self.cores * self.span.seconds


@dataclass
class FaultCost:
    name: str
    catches: str
    phases: list[Phase]
    runs: list[BenchRun] = field(default_factory=list)
    unstarted: int = 0

    @property
    def core_seconds(self) -> float:
        return sum(phase.core_seconds for phase in self.phases)

    @property
    def wall_seconds(self) -> float:
        return (max(phase.span.end for phase in self.phases) - min(phase.span.start for phase in self.phases)) / 1e9

    @property
    def cores(self) -> int:
        return max(phase.cores for phase in self.phases)


def _check_run_cores(command: Path) -> int:
    """The -j of a nested signoff run, from its command file."""
    try:
        words = shlex.split(command.read_text().split("&&", 1)[-1])
    except FileNotFoundError:
        raise SignoffTimeError(f"{command}: no such command file") from None
    except ValueError as error:
        raise SignoffTimeError(f"{command}: cannot split the command ({error})") from None
    if "-j" in words[:-1] and words[words.index("-j") + 1].isdigit():
        return int(words[words.index("-j") + 1])
    raise SignoffTimeError(f"{command}: no '-j CORES' in the command")


def fault_cost(folder: Path, name: str, catches: str, limits: dict[Path, float] | None = None) -> FaultCost:
    """A planted fault's logs: patch (no core), build and command (one core each) and the check run (its -j)."""
    if not folder.is_dir():
        raise SignoffTimeError(f"{folder}: no such run folder")
    phases = []
    for log, cores in (("patch.log", 0), ("build.log", 1), ("command.log", 1), ("run.log", None)):
        if (folder / log).exists() or (folder / f"{log}.cmd").exists():
            if cores is None:
                cores = _check_run_cores(folder / "run.log.cmd")
            phases.append(Phase(log, cores, *run_span(folder / log, limits or {})))
    if not phases:
        raise SignoffTimeError(f"{folder}: no log of the fault")

    # Runs of the check run; where signoff stopped it, its last runs are cut short or never started
    stopped = any(phase.timed_out and phase.log == "run.log" for phase in phases)
    runs, unstarted = [], 0
    spec = folder / "run" / "spec"
    if spec.is_dir():
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            found, missing = bench_runs(bench, limits, stopped)
            runs += found
            unstarted += missing
    return FaultCost(name, catches, phases, runs, unstarted)


def fault_costs(run: Path, configuration: Configuration, limits: dict[Path, float] | None = None) -> list[FaultCost]:
    faults = run / "faults"
    if not configuration.faults:
        return []
    if not faults.is_dir():
        raise SignoffTimeError(f"{faults}: no such run folder")
    costs = [fault_cost(faults / name, name, catches, limits) for name, catches in configuration.faults.items()]

    # Clean runs that the faults are compared with
    for path in sorted(faults.iterdir()):
        if path.is_dir() and path.name.startswith("clean-"):
            costs.append(fault_cost(path, path.name, "none (without the fault)", limits))
        elif path.is_file() and path.name.startswith("clean-") and path.suffix == ".log":
            command = path.with_name(path.name + ".cmd")
            line = command.read_text().split("&&", 1)[-1].strip() if command.exists() else "?"
            costs.append(FaultCost(path.stem, f"none (`{line}` without the fault)",
                                   [Phase(path.name, 1, *run_span(path, limits or {}))]))
        elif path.is_dir() and path.name not in configuration.faults:
            raise SignoffTimeError(f"{path}: a fault folder that the configuration does not list")
    return costs


# Commit of the run
def _git(root: Path, *arguments: str) -> str:
    return _git_bytes(root, *arguments).decode(errors="replace")


def _git_bytes(root: Path, *arguments: str) -> bytes:
    try:
        done = subprocess.run(["git", *arguments], cwd=root, capture_output=True)
    except OSError as error:
        raise SignoffTimeError(f"git could not be run: {error}") from None
    if done.returncode != 0:
        raise SignoffTimeError(f"git {' '.join(arguments[:2])} failed in {root}: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout


def run_commit(root: Path, inputs: dict, started_ns: int, ended_ns: int) -> str:
    """The commit that the run started on, and how the inputs that report.json hashed at its end compare with it.

    signoff hashes its inputs when the run ends, so a file committed or changed during the run shows there.
    """
    if not isinstance(inputs, dict) or not inputs:
        raise SignoffTimeError("report.json lists no inputs, so the run's commit cannot be found")
    tracked = sorted(name for name in _git(root, "ls-files", "-z", "--", *inputs).split("\0") if name)
    if not tracked:
        raise SignoffTimeError("no input of the run is tracked by git, so its commit cannot be found")
    history = [line.split() for line in _git(root, "log", f"--max-count={COMMITS_SEARCHED}", "--format=%H %h %ct").splitlines()]
    started = [(full, short) for full, short, stamp in history if int(stamp) * 10**9 <= started_ns]
    ended = [(full, short) for full, short, stamp in history if int(stamp) * 10**9 <= ended_ns]
    if not started:
        raise SignoffTimeError(f"none of the last {COMMITS_SEARCHED} commits was made before the run started")

    digests: dict[str, str] = {}

    def differing(full: str) -> list[str]:
        blobs = {}
        for entry in _git(root, "ls-tree", "-r", "-z", full, "--", *tracked).split("\0"):
            if entry:
                details, name = entry.split("\t", 1)
                blobs[name] = details.split()[2]
        for blob in set(blobs.values()) - set(digests):
            digests[blob] = hashlib.sha256(_git_bytes(root, "cat-file", "blob", blob)).hexdigest()
        return [name for name in tracked if name not in blobs or digests[blobs[name]] != inputs[name]]

    first, short = started[0]
    changed = differing(first)
    if not changed:
        return f"{short}, and its inputs when it ended (report.json) equal that commit's"
    later = next((other for full, other in ended if full != first and not differing(full)), None)
    found = f"equal those of {later}" if later else f"equal no commit of the last {COMMITS_SEARCHED}"
    return (f"{short}. Its inputs when it ended (report.json) differ from that commit in {', '.join(changed)}, "
            f"and {found}, so a file was changed while the run went on")


# Whole record
@dataclass
class Record:
    run: Path
    printed_path: Path
    printed: Printed
    report: dict
    ended_ns: int
    started_ns: int
    benches: list[BenchCost]
    faults: list[FaultCost]
    peak_cores: int

    @property
    def bench_core_seconds(self) -> float:
        return sum(cost.core_seconds for cost in self.benches)

    @property
    def fault_core_seconds(self) -> float:
        return sum(cost.core_seconds for cost in self.faults)


def _first_birth(run: Path) -> int:
    """The earliest file of the run; the mark file outlives every run, so it does not count."""
    births = [birth(path) for path in run.rglob("*")
              if path.is_file() and not path.is_symlink() and path.name != ".signoff"]
    if not births:
        raise SignoffTimeError(f"{run}: no file")
    return min(births)


def collect(run: Path, printed_path: Path, root: Path, config: Path, progress=print,
            report_path: Path | None = None) -> Record:
    run, printed_path = Path(run), Path(printed_path)
    if not run.is_dir():
        raise SignoffTimeError(f"{run}: no such run folder")
    printed = read_printed(printed_path)
    report_path = Path(report_path or run / "report.json")
    report = read_report(report_path)
    agree(printed, report, printed_path, report_path)
    configuration = read_configuration(root, config)
    progress(f"signoff-time: {run}, {len(printed.checks)} checks, {len(configuration.benches)} benches, "
             f"{len(configuration.faults)} faults")

    limits = timed_out(report, root)
    benches = bench_costs(run, configuration, limits)
    for cost in benches:
        progress(f"signoff-time: {cost.label}: {len(cost.runs)} runs, {cost.core_seconds:.1f} core-s")
    faults = fault_costs(run, configuration, limits)
    for cost in faults:
        progress(f"signoff-time: fault {cost.name}: {cost.core_seconds:.1f} core-s")

    held = [(one.ngspice, 1) for cost in benches for one in cost.runs]
    held += [(one.post, 1) for cost in benches for one in cost.runs if one.post]
    held += [(phase.span, phase.cores) for cost in faults for phase in cost.phases]
    return Record(run, printed_path, printed, report, span(report_path).end, _first_birth(run), benches, faults,
                  peak(held))


# KLU against Sparse
def solver_deck(text: str, solver: str) -> str:
    """The deck as sign-off ran it (KLU), or with its option klu line taken out (ngspice's default Sparse)."""
    if not KLU_LINE.search(text):
        raise SignoffTimeError("the deck has no '.option klu' or 'option klu' line, so sign-off did not run it on KLU")
    if not re.search(r"(?im)^\s*\.options?\b.*\bseed\s*=\s*\d+", text):
        raise SignoffTimeError("the deck sets no seed")
    return text if solver == "klu" else KLU_LINE.sub("", text)


def read_figures(text: str, source: str) -> dict[str, float]:
    """Every 'name = number' line, as signoff judges them; a name printed again gets #2, #3."""
    figures: dict[str, float] = {}
    counts: dict[str, int] = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match[3].strip() == "bytes.":
            continue
        name = match[1].lower()
        # ngspice prints a real result of a complex vector with a zero imaginary part
        real = re.fullmatch(r"([^,]+)(,-?0\.0*e\+00)?", match[2])
        try:
            value = float(real[1]) if real else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SignoffTimeError(f"{source}: {name} is printed as {match[2]!r}")
        counts[name] = counts.get(name, 0) + 1
        figures[name if counts[name] == 1 else f"{name}#{counts[name]}"] = value
    return figures


def relative_difference(first: float, second: float) -> float:
    scale = max(abs(first), abs(second))
    return 0.0 if scale == 0 else abs(first - second) / scale


def _spiceinit(run: Path, kit_root: Path) -> str:
    """The kit's start-up file with the settings that signoff adds to its own."""
    try:
        kit = (kit_root / "libs.tech" / "ngspice" / ".spiceinit").read_text()
        signoff = (run / "spice" / ".spiceinit").read_text()
    except FileNotFoundError as error:
        raise SignoffTimeError(f"{error.filename}: no such start-up file") from None
    settings = [line for line in signoff.splitlines() if line.startswith("set ")]
    if "set num_threads=1" not in settings:
        settings.append("set num_threads=1")
    return kit.rstrip("\n") + "\n* as signoff sets them\n" + "\n".join(settings) + "\n"


def _timed(command: list[str], log: Path, cwd: Path, environment: dict) -> tuple[int, float, float]:
    """Exit code, wall seconds and processor seconds of one run, its output in the log."""
    before = os.times()
    start = time.monotonic()
    with open(log, "wb") as stream:
        code = subprocess.run(command, cwd=cwd, env=environment, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL).returncode
    wall = time.monotonic() - start
    after = os.times()
    return code, wall, (after.children_user - before.children_user) + (after.children_system - before.children_system)


def run_solver(bench: str, solver: str, source: Path, folder: Path, post: str | None, root: Path, kit_root: Path,
               init: str, core: int) -> dict:
    """One run of a bench's sign-off deck on one solver, with its post script, in its own folder."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        deck = (source / "run.sp").read_text()
        shutil.copy(source / "cells.spice", folder / "cells.spice")
    except FileNotFoundError as error:
        raise SignoffTimeError(f"{error.filename}: no such file") from None
    try:
        (folder / "run.sp").write_text(solver_deck(deck, solver))
    except SignoffTimeError as error:
        raise SignoffTimeError(f"{source / 'run.sp'}: {error}") from None
    (folder / ".spiceinit").write_text(init)

    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment |= {"PDK": "ihp-sg13g2", "PDK_ROOT": str(kit_root.parent), "OMP_NUM_THREADS": "1"}
    command = ["taskset", "-c", str(core), "stdbuf", "-oL", "ngspice", "-b", "run.sp"]
    (folder / "run.log.cmd").write_text(f"cd {shlex.quote(str(folder))} && {shlex.join(command)}\n")
    code, wall, processor = _timed(command, folder / "run.log", folder, environment)
    text = (folder / "run.log").read_text(errors="replace")
    if code != 0:
        raise SignoffTimeError(f"{folder / 'run.log'}: ngspice exited {code}")
    for marker in ("Error", "error:", "Timestep too small", "simulation(s) aborted", "doAnalyses:"):
        if marker in text:
            line = next(line for line in text.splitlines() if marker in line)
            raise SignoffTimeError(f"{folder / 'run.log'}: ngspice printed {line.strip()!r}")
    used = set(linear_solvers(text))
    if used != {SOLVER_NAMES[solver]}:
        raise SignoffTimeError(f"{folder / 'run.log'}: ngspice names {', '.join(sorted(used)) or 'no solver'}, "
                               f"not only {SOLVER_NAMES[solver]}")
    figures = read_figures(text, str(folder / "run.log"))

    post_wall = post_processor = 0.0
    if post:
        environment |= SOLVER_CORNER | {"SIGNOFF_DIR": str(folder.resolve()), "SIGNOFF_SEED": "",
                                        "SIGNOFF_NETLIST": str((folder / "cells.spice").resolve()),
                                        "OPENBLAS_NUM_THREADS": "1"}
        command = ["taskset", "-c", str(core), "bash", "-e", "-o", "pipefail", "-c", post]
        (folder / "post.log.cmd").write_text(f"cd {shlex.quote(str(root))} && {shlex.join(command)}\n")
        code, post_wall, post_processor = _timed(command, folder / "post.log", root, environment)
        if code != 0:
            raise SignoffTimeError(f"{folder / 'post.log'}: the post script of {bench} exited {code}")
        printed = read_figures((folder / "post.log").read_text(errors="replace"), str(folder / "post.log"))
        figures |= {name: value for name, value in printed.items() if name not in figures}
    if not figures:
        raise SignoffTimeError(f"{folder}: no figure was printed")
    return {"seconds": wall, "processor_seconds": processor, "post_seconds": post_wall,
            "post_processor_seconds": post_processor, "figures": figures}


def signoff_figures(source: Path) -> dict[str, float]:
    """The figures that the sign-off run itself printed at this point."""
    figures = read_figures((source / "run.log").read_text(errors="replace"), str(source / "run.log"))
    if (source / "post.log").exists():
        printed = read_figures((source / "post.log").read_text(errors="replace"), str(source / "post.log"))
        figures |= {name: value for name, value in printed.items() if name not in figures}
    return figures


def _post_ran(command: Path) -> str | None:
    """The script that a post.log.cmd ran with bash -c, or None."""
    try:
        words = shlex.split(command.read_text().split("&&", 1)[-1])
    except (FileNotFoundError, ValueError):
        return None
    return words[words.index("-c") + 1] if "-c" in words[:-1] else None


def compare_solvers(run: Path, root: Path, config: Path, kit_root: Path, core: int, out: Path,
                    progress=print) -> dict:
    """Each bench's typ 27 C deck on KLU and on Sparse, one run at a time on one core."""
    configuration = read_configuration(root, config)
    init = _spiceinit(run, kit_root)
    benches = {}
    for bench, post in configuration.benches.items():
        source = run / "spec" / bench / SOLVER_POINT
        if not (source / "run.sp").is_file():
            raise SignoffTimeError(f"{source}: no such run folder with a run.sp")
        if post and _post_ran(source / "post.log.cmd") != post:
            raise SignoffTimeError(f"{source / 'post.log.cmd'}: sign-off did not run the post script {post!r} there")
        results = {}
        for solver in ("klu", "sparse"):
            progress(f"signoff-time: {bench} on {SOLVER_NAMES[solver]}, core {core}")
            results[solver] = run_solver(bench, solver, source, out / bench / solver, post, root, kit_root, init, core)
            progress(f"signoff-time: {bench} on {SOLVER_NAMES[solver]}: {results[solver]['seconds']:.1f} s, "
                     f"{len(results[solver]['figures'])} figures")
        if set(results["klu"]["figures"]) != set(results["sparse"]["figures"]):
            missing = set(results["klu"]["figures"]) ^ set(results["sparse"]["figures"])
            raise SignoffTimeError(f"{out / bench}: the figures {', '.join(sorted(missing))} are printed by one "
                                   f"solver only")
        results["signoff"] = signoff_figures(source)
        results["signoff_seconds"] = span(source / "run.log").seconds
        benches[bench] = results
    return {"decks": deck_digests(run, configuration), "core": core, "benches": benches}


def deck_digests(run: Path, configuration: Configuration) -> dict[str, str]:
    """A digest of each bench's typ 27 C deck and cells, which tie a comparison to the run that it was made on."""
    digests = {}
    for bench in configuration.benches:
        source = run / "spec" / bench / SOLVER_POINT
        parts = [(source / name).read_bytes() if (source / name).is_file() else b"" for name in ("run.sp", "cells.spice")]
        digests[bench] = hashlib.sha256(b"\0".join(parts)).hexdigest()
    return digests


def read_solvers(path: Path, run: Path, configuration: Configuration) -> dict | None:
    """The comparison recorded on this run's decks, or None where none was made on them."""
    if not path.exists():
        return None
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise SignoffTimeError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict) or not isinstance(record.get("benches"), dict):
        raise SignoffTimeError(f"{path}: no benches")
    for bench, results in record["benches"].items():
        if not isinstance(results, dict) or {"klu", "sparse", "signoff", "signoff_seconds"} - set(results):
            raise SignoffTimeError(f"{path}: bench {bench} lacks a solver's run or the sign-off run's figures; "
                                   f"run with --solvers again")
    return record if record.get("decks") == deck_digests(run, configuration) else None


# Document
def _seconds(value: float) -> str:
    return f"{value:,.1f}"


def _largest(entries: list[tuple[str, float]], what: str) -> str:
    name, value = max(entries, key=lambda entry: entry[1])
    total = sum(value for _, value in entries)
    return f"The largest entry is {name}, {_seconds(value)} of the {_seconds(total)} core-seconds of {what}."


def render(record: Record, solvers: dict | None, commit: str, command: str, made_on: str, cores: int | None) -> str:
    ended = time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime(record.ended_ns / 1e9))
    wall = (record.ended_ns - record.started_ns) / 1e9
    total = record.bench_core_seconds + record.fault_core_seconds
    lines = [
        f"<!-- generated by piecewise-band-sizer signoff-time (src/piecewise_band_sizer/signoff_time.py) on {made_on} -->",
        "# Sign-off run time",
        "",
        f"This page gives the cost of the sign-off run in `{record.run}`, whose printed output is "
        f"`{record.printed_path}`. The run started at commit {commit}. It ended at {ended} "
        f"with `{record.printed.verdict.split(':')[0]}`. "
        + (f"It was given {cores} cores (`--cores`), and at most {record.peak_cores} of the runs counted below held a "
           f"core at the same time. " if cores else
           f"signoff does not record its core count, and at most {record.peak_cores} of the runs counted below held a "
           f"core at the same time, so it had at least {record.peak_cores}. ")
        + f"From its first file to report.json the run took "
        f"{_seconds(wall)} s ({wall / 60:.1f} min), against the budget of {BUDGET_MINUTES} min on {BUDGET_CORES} cores. "
        f"Its bench and fault runs held {_seconds(total)} core-seconds, so on {BUDGET_CORES} cores they need at least "
        f"{total / BUDGET_CORES / 60:.1f} min. The page was written by `{command}` on {made_on}.",
        "",
        "## Where the times come from",
        "",
        "signoff writes no time for a single run. report.json holds the wall time of each check, which signoff also "
        "prints. For every tool run, signoff writes the command to `NAME.log.cmd` before the run waits for a core, "
        "then creates `NAME.log` when it starts the tool and writes to it until the tool's last line. Each run's time "
        "on this page is its log's birth time to its last change (statx), so a wait for a core is not counted. A bench "
        "run is its ngspice log (`run.log`) and its post script's log (`post.log`), each on one core. A fault is its "
        "`build.log` or `command.log` on one core and the `run.log` of the signoff run that checks it, on the cores "
        "given to that run with `-j`. The copy of the project that signoff makes for each fault writes no log, so its "
        "time is not in the fault rows. A run that signoff stopped at its time-out prints nothing more once it stalls, "
        "so its log ends early. Such a run is counted from its start to the time-out that report.json names for it. "
        "The run's own command line is not recorded, so a core count is the one given with `--cores`.",
        "",
        "## Checks",
        "",
        "| Check | Status | Items passed | Wall time (s) |",
        "|---|---|---|---|",
    ]
    for check in record.printed.checks:
        if check.seconds is None:
            lines.append(f"| {check.name} | {check.status} | | |")
        else:
            lines.append(f"| {check.name} | {check.status} | {check.passed} of {check.items} | {check.seconds} |")

    lines += ["", "## Benches", "",
              "| Bench | Runs | ngspice (core-s) | Post (core-s) | Core-seconds | Longest run (s) | Longest at |",
              "|---|---|---|---|---|---|---|"]
    for cost in record.benches:
        longest = cost.longest
        lines.append(f"| {cost.label} | {len(cost.runs)} | {_seconds(cost.ngspice_seconds)} | "
                     f"{_seconds(cost.post_seconds)} | {_seconds(cost.core_seconds)} | "
                     f"{_seconds(longest.core_seconds)} | {longest.point} |")
    lines.append(f"| all | {sum(len(cost.runs) for cost in record.benches)} | "
                 f"{_seconds(sum(cost.ngspice_seconds for cost in record.benches))} | "
                 f"{_seconds(sum(cost.post_seconds for cost in record.benches))} | "
                 f"{_seconds(record.bench_core_seconds)} | | |")
    lines += ["", _largest([(cost.label, cost.core_seconds) for cost in record.benches], "the benches")]
    stopped = [f"{cost.label} {run.point}" for cost in record.benches for run in cost.runs if run.timed_out]
    if stopped:
        lines[-1] += f" signoff stopped {len(stopped)} runs at their time-out: {', '.join(stopped)}."

    if record.faults:
        lines += ["", "## Faults", "",
                  "Each fault is planted in a copy of the project, built, and checked by a signoff run of its own "
                  "(or by its command). The rows named `clean-` are the runs without a fault that the faults are "
                  "compared with.", "",
                  "| Fault | Must fail | Logs | Bench runs | Cores | Wall time (s) | Core-seconds |",
                  "|---|---|---|---|---|---|---|"]
        for cost in record.faults:
            logs = ", ".join(f"{phase.log} {_seconds(phase.span.seconds)} s" + " (timed out)" * phase.timed_out
                             for phase in cost.phases)
            runs = f"{len(cost.runs)}" + f", {cost.unstarted} never started" * bool(cost.unstarted)
            lines.append(f"| {cost.name} | {cost.catches} | {logs} | {runs} | {cost.cores} | "
                         f"{_seconds(cost.wall_seconds)} | {_seconds(cost.core_seconds)} |")
        lines.append(f"| all | | | {sum(len(cost.runs) for cost in record.faults)} | | | "
                     f"{_seconds(record.fault_core_seconds)} |")
        lines += ["", _largest([(cost.name, cost.core_seconds) for cost in record.faults], "the faults")]

    lines += ["", "## KLU and Sparse", ""]
    if solvers is None:
        lines.append("The two solvers were not compared on this sign-off run's decks. "
                     "`piecewise-band-sizer signoff-time specs/embedded_amp.yaml --solvers` compares them.")
    else:
        lines += render_solvers(solvers)
    return "\n".join(lines) + "\n"


def render_solvers(solvers: dict) -> list[str]:
    benches = solvers["benches"]
    lines = [
        f"Each bench's deck of the sign-off run at typ and 27 C (`spec/BENCH/{SOLVER_POINT}/run.sp` with its "
        f"`cells.spice`) was run twice under `{SOLVER_RUNS}/BENCH/`, one run at a time on core {solvers['core']} with "
        "one ngspice thread: as sign-off ran it, with its line that selects KLU (`.option klu`, or `option klu` in "
        "`.control`, which the benches read below 65 C) (klu), and with that line taken out, which leaves ngspice's "
        "default Sparse 1.3 (sparse). Each log was checked to name only the solver meant. The bench's post "
        "script was run on each from the project's root with `SIGNOFF_DIR` set to the run folder, as signoff runs "
        "it. The times are wall and processor seconds of ngspice, and wall seconds of the post script. The first "
        "column is the same deck's ngspice time in the sign-off run, from its log, while other runs shared the "
        "machine.",
        "",
        "| Bench | In the sign-off run (s) | KLU wall (s) | KLU processor (s) | Sparse wall (s) | "
        "Sparse processor (s) | Sparse / KLU | Post on KLU (s) | Post on Sparse (s) | Figures | "
        "Largest relative difference | Of figure |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    worst = (0.0, "", "")
    replayed = (0.0, "", "")
    for bench, results in benches.items():
        klu, sparse = results["klu"], results["sparse"]
        differences = {name: relative_difference(klu["figures"][name], sparse["figures"][name])
                       for name in klu["figures"]}
        name = max(differences, key=differences.get)
        worst = max(worst, (differences[name], bench, name))
        for figure, value in results["signoff"].items():
            if figure in klu["figures"]:
                replayed = max(replayed, (relative_difference(value, klu["figures"][figure]), bench, figure))
        lines.append(f"| {bench} | {results['signoff_seconds']:.2f} | {klu['seconds']:.2f} | "
                     f"{klu['processor_seconds']:.2f} | {sparse['seconds']:.2f} | "
                     f"{sparse['processor_seconds']:.2f} | {sparse['seconds'] / klu['seconds']:.2f} | "
                     f"{klu['post_seconds']:.2f} | {sparse['post_seconds']:.2f} | {len(differences)} | "
                     f"{differences[name]:.2e} | {name if differences[name] else 'all equal'} |")
    if worst[0]:
        summary = (f"The largest relative difference of any figure between the two solvers is {worst[0]:.2e} "
                   f"({worst[1]}, {worst[2]}).")
    else:
        summary = "Every figure is the same on both solvers, as printed."
    if replayed[0]:
        summary += (f" The run on KLU differs from the figures that the sign-off run printed at the same point by at "
                    f"most {replayed[0]:.2e} ({replayed[1]}, {replayed[2]}).")
    else:
        summary += " The run on KLU printed exactly the figures that the sign-off run printed at the same point."
    lines += ["", summary, "",
              "| Bench | Figure | Sign-off | KLU | Sparse | Relative difference |", "|---|---|---|---|---|---|"]
    for bench, results in benches.items():
        for name, value in results["klu"]["figures"].items():
            other = results["sparse"]["figures"][name]
            signed = results["signoff"].get(name)
            shown = "" if signed is None else f"{signed:.6g}"
            lines.append(f"| {bench} | {name} | {shown} | {value:.6g} | {other:.6g} | "
                         f"{relative_difference(value, other):.2e} |")
    return lines


def write(out: Path, run: Path, printed: Path, root: Path, config: Path, cores: int | None, command: str,
          solvers: bool = False, kit_root: Path | None = None, core: int = 2, progress=print) -> Record:
    if solvers:
        if kit_root is None:
            raise SignoffTimeError("PDK_ROOT is not set, so the kit's .spiceinit cannot be found")
        compared = compare_solvers(Path(run), root, config, kit_root, core, root / SOLVER_RUNS, progress)
        with replaced(root / SOLVER_RECORD) as temporary:
            temporary.write_text(json.dumps(compared, indent=1) + "\n")
        progress(f"signoff-time: wrote {SOLVER_RECORD}")

    record = collect(run, printed, root, config, progress)
    if cores is not None and cores < record.peak_cores:
        raise SignoffTimeError(f"--cores {cores}: {record.peak_cores} runs held a core at once in {run}")
    commit = run_commit(root, record.report.get("inputs"), record.started_ns, record.ended_ns)
    made_on = commit_name(root)
    recorded = read_solvers(root / SOLVER_RECORD, Path(run), read_configuration(root, config))
    with replaced(out) as temporary:
        temporary.write_text(render(record, recorded, commit, command, made_on, cores))
    progress(f"signoff-time: wrote {out}: benches {record.bench_core_seconds:.1f} core-s, "
             f"faults {record.fault_core_seconds:.1f} core-s, {len(record.printed.checks)} checks")
    return record


def add_arguments(parser) -> None:
    parser.add_argument("--cores", type=int,
                        help="cores the sign-off run was given, which signoff does not record (it takes them from "
                             "the CPU affinity or -j)")
    parser.add_argument("--solvers", action="store_true",
                        help=f"also run each bench's typ 27 C deck on KLU and on Sparse under {SOLVER_RUNS}")
    parser.add_argument("--core", type=int, default=2, help="core for those runs (default 2)")
    parser.add_argument("--run", type=Path, default=RUN, help=f"sign-off run folder (default {RUN})")
    parser.add_argument("--printed", type=Path, default=PRINTED, help=f"its printed output (default {PRINTED})")
