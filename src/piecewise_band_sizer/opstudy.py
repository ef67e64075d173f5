"""Operating points at 125 C"""
from __future__ import annotations

import contextlib
import dataclasses
import hashlib
import json
import math
import multiprocessing
import os
import random
import re
import resource
import shutil
import statistics
import subprocess
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .files import commit_name, replaced

STUDY_TEMP_C = 125
START_TEMP_C = 27
CONTINUATION_STEP_C = 7
SUPPLY_V = 3.3
OPTIONS = ".option klu reltol=1e-4 seed=1"
LAST_RESORT = "optran 1 1 1 100n 100u 2u"
PORTS = ("in", "out", "vref_in", "vcc", "vss", "t0", "t1", "t2")
SOURCE_DRIVEN = ("vcc", "vss", "t0", "t1", "t2")
BENCHES = ("ac", "step", "tail", "op", "trim")
KIT = "ihp-sg13g2"

# step and tail are counted at the transient's start; the others at their first analysis
BENCH_POINTS = {"ac": "first", "step": "tran", "tail": "tran", "op": "first", "trim": "first"}

# A found point whose output is this far from the median of its bench and corner is not the circuit's
ODD_OUT_V = 1e-3

LIMITS = Path("signoff/embedded_amp.limits.toml")
SCHEMATIC = Path("cells/embedded_amp.spice")
BENCH_FOLDER = Path("benches")
SIGNED_NETLIST = Path("build/signoff/embedded_amp/netlists/embedded_amp.spice")
WORK = Path("build/opstudy")
DOC = Path("doc/op_study.md")

STAGES = ("newton", "dynamic_gmin", "true_gmin", "spice3_gmin", "source", "optran", "lost")
STAGE_TITLES = {"newton": "Newton", "dynamic_gmin": "dynamic gmin", "true_gmin": "true gmin",
                "spice3_gmin": "spice3 gmin", "source": "source stepping", "optran": "ramped transient",
                "lost": "lost"}
STARTS = {
    "Note: Starting dynamic gmin stepping": "dynamic_gmin",
    "Note: Starting true gmin stepping": "true_gmin",
    "Note: Starting spice3 gmin stepping": "spice3_gmin",
    "Note: Starting source stepping": "source",
    "Note: Transient op started": "optran",
}
COMPLETIONS = {
    "Note: Dynamic gmin stepping completed": "dynamic_gmin",
    "Note: True gmin stepping completed": "true_gmin",
    "Note: spice3 gmin stepping completed": "spice3_gmin",
    "Note: Source stepping completed": "source",
    "Note: Transient op finished successfully": "optran",
}
FAILURES = {
    "Warning: Dynamic gmin stepping failed": "dynamic_gmin",
    "Warning: True gmin stepping failed": "true_gmin",
    "Warning: spice3 gmin stepping failed": "spice3_gmin",
    "Warning: source stepping failed": "source",
    "Error: Transient op failed, timestep too small": "optran",
    "Error: Transient op failed, cause unrecorded": "optran",
}
KNOWN_ERRORS = ("Error: Transient op failed", "Error: The operating point could not be simulated successfully")
NAN_MESSAGE = "The temperature limiting function received NaN"
ABORTED = re.compile(r"^\S+ simulation\(s\) aborted", re.MULTILINE)
FIGURE = re.compile(r"^(opstudy_\w+) = (\S+)\s*$", re.MULTILINE)
END_MARK = "opstudy-end"
ANALYSES = ("op", "dc", "ac", "tran", "noise", "tf", "sens", "pz", "disto", "sp")


class OpStudyError(RuntimeError):
    pass


# Extracted netlist

@dataclasses.dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple[str, ...]
    rest: tuple[str, ...]

    def line(self) -> str:
        return " ".join((self.name, *self.nodes, *self.rest))


@dataclasses.dataclass(frozen=True)
class Extraction:
    comments: tuple[str, ...]
    cell: str
    ports: tuple[str, ...]
    elements: tuple[Element, ...]

    def text(self) -> str:
        lines = [*self.comments, f".subckt {self.cell} {' '.join(self.ports)}"]
        lines += [element.line() for element in self.elements]
        return "\n".join(lines + [f".ends {self.cell}", ""])

    def nodes(self) -> set[str]:
        return {node for element in self.elements for node in element.nodes}

    def labelled(self) -> set[str]:
        """Nets named by a label of the top cell, which Magic keeps from run to run."""
        nodes = self.nodes()
        named = {node.split("__label", 1)[0] for node in nodes if "__label" in node}
        return (named & nodes) | set(self.ports)

    def internal(self) -> set[str]:
        return self.nodes() - self.labelled() - {"0"}


def logical_lines(text: str) -> list[str]:
    """Lines with their continuations joined, without blank lines."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise OpStudyError("a continuation line starts the text")
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line)
    return lines


def parse_element(line: str, where: str) -> Element:
    words = line.split()
    kind = words[0][0].upper()
    if kind in "RCLD":
        count = 2
    elif kind == "M":
        count = 4
    elif kind == "X":
        positional = [word for word in words[1:] if "=" not in word]
        if any("=" in word for word in words[1:len(positional) + 1]) or len(positional) < 2:
            raise OpStudyError(f"{where}: subcircuit call {words[0]} names no nodes and model")
        count = len(positional) - 1
    else:
        raise OpStudyError(f"{where}: element {words[0]} is of a kind an extraction does not hold")
    if len(words) < count + 2:
        raise OpStudyError(f"{where}: element {words[0]} is cut short")
    return Element(words[0], tuple(words[1:count + 1]), tuple(words[count + 1:]))


def read_extraction(path: Path) -> Extraction:
    path = Path(path)
    if not path.is_file():
        raise OpStudyError(f"extracted netlist {path} is missing")
    comments, elements = [], []
    cell, ports, ended = None, (), False
    for number, line in enumerate(logical_lines(path.read_text()), 1):
        where = f"{path} line {number}"
        words = line.split()
        if line.startswith("*"):
            if cell is None:
                comments.append(line)
            continue
        if ended:
            raise OpStudyError(f"{where}: text after .ends")
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise OpStudyError(f"{where}: a second .subckt")
            if len(words) < 3:
                raise OpStudyError(f"{where}: .subckt names no ports")
            cell, ports = words[1], tuple(words[2:])
        elif keyword == ".ends":
            if cell is None:
                raise OpStudyError(f"{where}: .ends before .subckt")
            ended = True
        elif cell is None:
            raise OpStudyError(f"{where}: element outside the subcircuit")
        else:
            elements.append(parse_element(line, where))
    if cell is None or not ended:
        raise OpStudyError(f"extracted netlist {path} has no whole .subckt ... .ends block")
    if tuple(ports) != PORTS:
        raise OpStudyError(f"extracted netlist {path} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    if not elements:
        raise OpStudyError(f"extracted netlist {path} holds no element")
    return Extraction(tuple(comments), cell, tuple(ports), tuple(elements))


def reorder(extraction: Extraction, seed: int) -> tuple[Extraction, dict[str, str]]:
    """The extraction with its elements shuffled and its internal nodes renamed among themselves.

    Seed 0 gives the netlist as extracted."""
    if seed == 0:
        return extraction, {node: node for node in extraction.internal()}
    generator = random.Random(seed)
    elements = list(extraction.elements)
    generator.shuffle(elements)
    names = sorted(extraction.internal())
    drawn = list(names)
    generator.shuffle(drawn)
    mapping = dict(zip(names, drawn))
    renamed = tuple(Element(element.name, tuple(mapping.get(node, node) for node in element.nodes), element.rest)
                    for element in elements)
    comments = extraction.comments + (f"* element order and internal node names drawn with seed {seed}",)
    return Extraction(comments, extraction.cell, extraction.ports, renamed), mapping


# Benches

@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    circuit: tuple[str, ...]
    settings: tuple[str, ...]
    first: str
    cards: tuple[str, ...] = ()


def read_bench(path: Path) -> Bench:
    path = Path(path)
    if not path.is_file():
        raise OpStudyError(f"bench {path} is missing")
    text = path.read_text()
    if "\n.control" not in text:
        raise OpStudyError(f"bench {path} has no .control block")
    circuit_text, control_text = text.split("\n.control", 1)
    lines = [line for line in logical_lines(circuit_text.split("\n", 1)[1] if "\n" in circuit_text else "")
             if not line.startswith("*")]
    circuit = tuple(line for line in lines if not line.startswith("."))
    cards = tuple(line for line in lines if line.startswith("."))
    if not any(line.lower().startswith("xdut ") for line in circuit):
        raise OpStudyError(f"bench {path} places no xdut")
    settings = []
    for line in logical_lines(control_text.split("\n.endc", 1)[0]):
        words = line.split()
        if words and words[0].lower() in ANALYSES:
            return Bench(path.stem, circuit, tuple(settings), line.strip(), cards)
        if not line.startswith("*"):
            settings.append(line.strip())
    raise OpStudyError(f"bench {path} runs no analysis")


@dataclasses.dataclass(frozen=True)
class Source:
    name: str
    plus: str
    minus: str
    dc: str | None
    function: str | None
    arguments: tuple[float, ...]


SOURCE = re.compile(r"^([vi]\S*)\s+(\S+)\s+(\S+)\s*(.*)$", re.IGNORECASE)
FUNCTION = re.compile(r"\b(pwl|sin|pulse|exp|sffm|am|trnoise|trrandom)\s*\(([^)]*)\)", re.IGNORECASE)


NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
SCALES = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
          "t": 1e12, "mil": 25.4e-6}


def spice_number(word: str) -> float:
    match = NUMBER.match(word)
    if not match:
        raise ValueError(f"{word!r} is not a number")
    scale = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALES[scale]


def parse_source(line: str) -> Source:
    match = SOURCE.match(line.strip())
    if not match:
        raise OpStudyError(f"source line {line.strip()[:60]!r} names no two nodes")
    name, plus, minus, rest = match.groups()
    function, arguments = None, ()
    found = FUNCTION.search(rest)
    if found:
        function = found.group(1).lower()
        try:
            arguments = tuple(spice_number(word) for word in found.group(2).replace(",", " ").split())
        except ValueError:
            raise OpStudyError(f"source {name}: {function} takes numbers only here") from None
        rest = rest[:found.start()] + rest[found.end():]
    words = rest.split()
    dc = None
    for index, word in enumerate(words):
        if word.lower() == "dc":
            if index + 1 >= len(words):
                raise OpStudyError(f"source {name}: dc without a value")
            dc = words[index + 1]
            break
    if dc is None and words and words[0].lower() not in ("ac", "dc"):
        dc = words[0]
    return Source(name, plus, minus, dc, function, arguments)


def start_value(source: Source) -> str:
    """The source's value at t = 0 of a transient."""
    if source.function is None:
        return source.dc if source.dc is not None else "0"
    values = source.arguments
    if not values:
        raise OpStudyError(f"source {source.name}: {source.function} has no values")
    if source.function == "pwl":
        if len(values) < 2 or len(values) % 2:
            raise OpStudyError(f"source {source.name}: pwl needs time and value pairs")
        return f"{values[1]:.12g}"
    if source.function in ("pulse", "exp"):
        return f"{values[0]:.12g}"
    if source.function == "sin":
        phase = values[5] if len(values) > 5 else 0.0
        delay = values[3] if len(values) > 3 else 0.0
        shift = values[1] * math.sin(math.radians(phase)) if delay <= 0 and len(values) > 1 else 0.0
        return f"{values[0] + shift:.12g}"
    raise OpStudyError(f"source {source.name}: no start value is known for {source.function}")


def dc_value(source: Source) -> str:
    if source.dc is not None:
        return source.dc
    return start_value(source) if source.function else "0"


def operating_circuit(bench: Bench, point: str) -> tuple[list[str], str]:
    """The bench's circuit with every independent source at its value for the point, and what the point is."""
    words = bench.first.split()
    sweep = None
    if point == "tran":
        described = "the transient's start (t = 0)"
    elif point == "first" and words[0].lower() == "tran":
        point, described = "tran", "the transient's start (t = 0)"
    elif point == "first" and words[0].lower() == "dc":
        if len(words) < 3:
            raise OpStudyError(f"bench {bench.name}: {bench.first!r} is no dc sweep")
        sweep = (words[1].lower(), words[2])
        described = f"the first point of its dc sweep ({words[1]} = {words[2]} V)"
    elif point == "first":
        described = f"its first analysis ({words[0]})"
    else:
        raise OpStudyError(f"bench {bench.name}: unknown point {point!r}")

    lines = []
    for line in bench.circuit:
        if line[0].lower() not in "vi":
            lines.append(line)
            continue
        source = parse_source(line)
        if sweep and source.name.lower() == sweep[0]:
            value = sweep[1]
        elif point == "tran":
            value = start_value(source)
        else:
            value = dc_value(source)
        lines.append(f"{source.name} {source.plus} {source.minus} dc {value}")
    if sweep and not any(line.split()[0].lower() == sweep[0] for line in lines):
        raise OpStudyError(f"bench {bench.name}: the swept source {sweep[0]} is not in the circuit")
    return lines, described


# Corners

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def lib_lines(self, models: Path) -> list[str]:
        sections = {"MOSlv": f"mos_{self.process}", "MOShv": f"mos_{self.process}", "RES": f"res_{self.res}",
                    "CAP": f"cap_{self.cap}", "HBT": f"hbt_{self.hbt}",
                    "DIO": f"dio_{self.process if self.process in ('ss', 'ff') else 'tt'}"}
        lines = [f".lib {models / f'corner{library}.lib'} {section}" for library, section in sections.items()]
        return lines + [f".include {models / 'sg13g2_bondpad.lib'}"]


def read_corners(path: Path = LIMITS) -> list[Corner]:
    path = Path(path)
    if not path.is_file():
        raise OpStudyError(f"limits file {path} is missing")
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise OpStudyError(f"{path}: {error}") from None
    corners = []
    for entry in entries:
        name = entry.get("name")
        process = entry.get("process")
        if not name or process not in ("tt", "ss", "ff", "sf", "fs"):
            raise OpStudyError(f"{path}: corner {name!r} has no process of tt, ss, ff, sf or fs")
        parts = {part: entry.get(part, "typ") for part in ("res", "cap", "hbt")}
        for part, value in parts.items():
            if value not in ("typ", "bcs", "wcs"):
                raise OpStudyError(f"{path}: corner {name}: {part} = {value!r} is not typ, bcs or wcs")
        corners.append(Corner(name, process, **parts))
    if not corners:
        raise OpStudyError(f"{path} lists no corner")
    return corners


def model_folder() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise OpStudyError("PDK_ROOT is not set")
    folder = Path(root) / KIT / "libs.tech" / "ngspice" / "models"
    for name in ("cornerHBT.lib", "cornerMOShv.lib", "cornerRES.lib", "sg13g2_bondpad.lib"):
        if not (folder / name).is_file():
            raise OpStudyError(f"kit file {folder / name} is missing")
    return folder


# Methods

@dataclasses.dataclass(frozen=True)
class Method:
    name: str
    about: str
    control: tuple[str, ...] | None
    options: tuple[str, ...] = ()
    nodesets: bool = False
    continuation: bool = False
    nodeset_corner: str | None = None

    def control_lines(self, bench: Bench) -> list[str]:
        if self.control is None:
            if not any(line.replace(" ", "") == "setnum_threads=1" for line in bench.settings):
                raise OpStudyError(f"bench {bench.name} does not set num_threads=1 before its first analysis")
            # drop the bench's save lines, because the study prints the supply current as well
            return [line for line in bench.settings if line.split()[0].lower() != "save"]
        return ["set num_threads=1", *self.options, *self.control]

    def analysis(self) -> tuple[str, int]:
        if self.continuation:
            count = (STUDY_TEMP_C - START_TEMP_C) // CONTINUATION_STEP_C + 1
            if START_TEMP_C + (count - 1) * CONTINUATION_STEP_C != STUDY_TEMP_C:
                raise OpStudyError("the continuation's steps do not land on the study temperature")
            return f"dc temp {START_TEMP_C} {STUDY_TEMP_C} {CONTINUATION_STEP_C}", count
        return "op", 1


METHODS = {
    "baseline": Method("baseline", "ngspice as the templates set it", (LAST_RESORT,)),
    "as-rendered": Method("as-rendered", "each bench's own lines from .control to its first analysis", None),
    "continuation": Method("continuation", f"a dc sweep of the temperature from {START_TEMP_C} C in "
                                           f"{CONTINUATION_STEP_C} C steps", (LAST_RESORT,), continuation=True),
    "nodeset": Method("nodeset", "nodesets on the labelled nets from the schematic at the same corner",
                      (LAST_RESORT,), nodesets=True),
    "nodeset-typ": Method("nodeset-typ", "nodesets on the labelled nets from the schematic at typ, at every corner",
                          (LAST_RESORT,), nodesets=True, nodeset_corner="typ"),
    "itl": Method("itl", "ten times ngspice's iteration limits for the operating point and each step",
                  (LAST_RESORT,), options=("option itl1=1000 itl2=500",)),
    "gminfactor": Method("gminfactor", "gmin stepped by a factor of 2 instead of 10",
                         (LAST_RESORT,), options=("option gminfactor=2",)),
    "source-steps": Method("source-steps", "40 fixed source steps in place of adaptive source stepping",
                           ("optran 1 1 40 100n 100u 2u",)),
}


# ngspice logs

@dataclasses.dataclass(frozen=True)
class Outcome:
    stage: str
    nan: bool
    figures: dict[str, float]


def read_log(log: str, points: int = 1) -> Outcome:
    """Which stage found the operating point, from a study deck's log; a garbled or cut log raises."""
    lines = [line.strip() for line in log.splitlines()]
    if END_MARK not in lines:
        raise OpStudyError("the log ends before the deck's last line")
    solvers = re.findall(r"^Using (.+?) as Direct Linear Solver", log, re.MULTILINE)
    if not solvers:
        raise OpStudyError("the log names no linear solver, so no analysis ran")
    if set(solvers) != {"KLU"}:
        raise OpStudyError(f"the log names {', '.join(sorted(set(solvers)))} where KLU was set")

    # Follow each stage from its start to its end
    started = False
    aborted = bool(ABORTED.search(log))
    running, worst, failed_last = None, "newton", False
    for line in lines:
        if line.startswith("Using ") and line.endswith("Direct Linear Solver"):
            started = True
        if not started:
            if line.lower().startswith("error"):
                raise OpStudyError(f"ngspice reported {line!r} before the analysis")
            continue
        if line in STARTS:
            if running is not None:
                raise OpStudyError(f"{STARTS[line]} started while {running} had not ended")
            running = STARTS[line]
        elif line in COMPLETIONS or line in FAILURES:
            stage = COMPLETIONS.get(line) or FAILURES[line]
            if running != stage:
                raise OpStudyError(f"{stage} ended without having started")
            running = None
            failed_last = line in FAILURES
            if not failed_last and STAGES.index(stage) > STAGES.index(worst):
                worst = stage
        elif line.startswith("Error") and not aborted and not line.startswith(KNOWN_ERRORS):
            raise OpStudyError(f"ngspice reported {line!r}")
    if running is not None:
        raise OpStudyError(f"the log ends inside {running}")

    # Read the figures and check them against the stages
    figures = {}
    for name, raw in FIGURE.findall(log):
        try:
            figures[name] = float(raw)
        except ValueError:
            raise OpStudyError(f"figure {name} is not a number: {raw!r}") from None
    nan = NAN_MESSAGE in log
    if aborted:
        if figures:
            raise OpStudyError("the analysis was aborted, yet figures were printed")
        return Outcome("lost", nan, {})
    if failed_last:
        raise OpStudyError("a stage failed and none after it found the point, yet nothing was aborted")
    for name in ("opstudy_out", "opstudy_supply", "opstudy_points"):
        if name not in figures:
            raise OpStudyError(f"figure {name} was not printed")
        if not math.isfinite(figures[name]):
            raise OpStudyError(f"figure {name} is not finite")
    if figures["opstudy_points"] != points:
        raise OpStudyError(f"the analysis gave {figures['opstudy_points']:g} points, expected {points}")
    return Outcome(worst, nan, figures)


# Decks

def deck(corner: Corner, models: Path, cell_path: Path, circuit: list[str], method: Method, bench: Bench,
         nodesets: dict[str, float] | None = None) -> tuple[str, int]:
    """A study deck without its title line, and the points its analysis gives."""
    analysis, points = method.analysis()
    lines = [*corner.lib_lines(models), OPTIONS, f".temp {STUDY_TEMP_C}", f".param vdd={SUPPLY_V}",
             f".include {cell_path}", *circuit]

    # Only the bench as rendered brings its own cards, such as nodesets
    if method.control is None:
        lines += bench.cards
    for net, value in sorted((nodesets or {}).items()):
        lines.append(f".nodeset v({net})={value:.9g}")
    # ngspice refuses an index into the scalars that op leaves
    last = "[length(v(out)) - 1]" if points > 1 else ""
    lines += [".control", *method.control_lines(bench), analysis,
              "let opstudy_points = length(v(out))",
              f"let opstudy_out = v(out){last}",
              f"let opstudy_supply = -i(vcc){last}",
              "print opstudy_points opstudy_out opstudy_supply",
              f"echo {END_MARK}", ".endc", ".end", ""]
    return "\n".join(lines), points


def probe_lines(nets: list[str]) -> list[str]:
    """Print each net's voltage under a name the log reader takes."""
    lines = []
    for index, net in enumerate(nets):
        lines += [f"let opstudy_net{index} = v({net})", f"print opstudy_net{index}"]
    return lines


def run_deck(text: str, folder: Path, spiceinit: Path) -> tuple[str, float]:
    """Run one deck in its own folder; the log and the CPU seconds of ngspice."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK=KIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "deck.log", "w") as log:
        subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return (folder / "deck.log").read_text(errors="replace"), seconds


# Workers

_worker_folder: Path | None = None


def _start_worker(counter, work: str) -> None:
    global _worker_folder
    with counter.get_lock():
        counter.value += 1
        index = counter.value
    _worker_folder = Path(work) / f"worker-{index}"
    _worker_folder.mkdir(parents=True, exist_ok=True)


def _run_job(job: dict) -> dict:
    folder = _worker_folder / job["key"]
    log, seconds = run_deck(job["deck"], folder, Path(job["spiceinit"]))
    try:
        outcome = read_log(log, job["points"])
    except OpStudyError as error:
        return {**job, "deck": None, "error": f"{error} (see {folder / 'deck.log'})", "seconds": seconds}
    if outcome.stage != "lost":
        shutil.rmtree(folder, ignore_errors=True)
    return {**job, "deck": None, "stage": outcome.stage, "nan": outcome.nan, "figures": outcome.figures,
            "seconds": seconds, "folder": str(folder)}


def run_jobs(jobs: list[dict], workers: int, work: Path, progress) -> list[dict]:
    """Run every job in a pool, one run folder a worker; an unreadable log stops the study."""
    counter = multiprocessing.Value("i", 0)
    results, started = [], time.monotonic()
    with ProcessPoolExecutor(max_workers=workers, initializer=_start_worker, initargs=(counter, str(work))) as pool:
        futures = [pool.submit(_run_job, job) for job in jobs]
        for future in as_completed(futures):
            result = future.result()
            if "error" in result:
                for other in futures:
                    other.cancel()
                raise OpStudyError(f"{result['label']}: {result['error']}")
            results.append(result)
            if len(results) % 20 == 0 or len(results) == len(jobs) or result["stage"] == "lost":
                elapsed = time.monotonic() - started
                lost = sum(1 for item in results if item["stage"] == "lost")
                progress(f"op-study: {len(results)} of {len(jobs)} runs in {elapsed:.0f} s, {lost} lost"
                         + (f"; lost {result['label']}" if result["stage"] == "lost" else ""))
    return results


# Study

@dataclasses.dataclass
class Plan:
    netlist: Path
    reorderings: int
    methods: list[str]
    benches: list[str]
    corners: list[Corner]
    jobs: int
    command: str
    fewer: dict[str, int] = dataclasses.field(default_factory=dict)
    bench_folder: Path = BENCH_FOLDER

    def seeds(self, method: str) -> int:
        """Reorderings that a method is run on, seed 0 first."""
        return min(self.fewer.get(method, self.reorderings), self.reorderings)


def schematic_nodesets(plan: Plan, benches: dict[str, Bench], circuits: dict[str, list[str]],
                       nets: list[str], models: Path, spiceinit: Path, progress) -> dict:
    """Labelled nets' voltages of the schematic at each bench and corner, found as the baseline finds them."""
    probes = [f"xdut.{net}" for net in nets if net not in PORTS]
    probes += [net for net in nets if net in PORTS and net not in SOURCE_DRIVEN]
    every = any(METHODS[name].nodesets and not METHODS[name].nodeset_corner for name in plan.methods)
    wanted = {METHODS[name].nodeset_corner for name in plan.methods if METHODS[name].nodeset_corner}
    corners = [corner for corner in plan.corners if every or corner.name in wanted]
    if not every and len(corners) != len(wanted):
        raise OpStudyError(f"the nodesets' corner {' '.join(sorted(wanted))} is not among the study's corners")
    jobs = []
    for bench in plan.benches:
        for corner in corners:
            body, points = deck(corner, models, SCHEMATIC.resolve(), circuits[bench], METHODS["baseline"],
                                benches[bench])
            text = f"* {bench} schematic operating point, {corner.name}, {STUDY_TEMP_C} C\n" + body.replace(f"echo {END_MARK}", "\n".join(probe_lines(probes)) + f"\necho {END_MARK}")
            jobs.append({"key": f"schematic-{bench}-{corner.name}", "label": f"schematic {bench} {corner.name}",
                         "bench": bench, "corner": corner.name, "deck": text, "points": points,
                         "spiceinit": str(spiceinit)})
    progress(f"op-study: {len(jobs)} schematic operating points for the nodesets")
    values = {}
    for result in run_jobs(jobs, plan.jobs, WORK / "work", progress):
        if result["stage"] == "lost":
            raise OpStudyError(f"the schematic found no operating point for {result['label']}")
        figures = result["figures"]
        found = {}
        for index, net in enumerate(probes):
            name = f"opstudy_net{index}"
            if name not in figures:
                raise OpStudyError(f"{result['label']}: {net} was not printed")
            found[net] = figures[name]
        values[(result["bench"], result["corner"])] = found
    return values


def plan_jobs(plan: Plan, extraction: Extraction, benches: dict[str, Bench], circuits: dict[str, list[str]],
              nodesets: dict, models: Path, spiceinit: Path) -> tuple[dict[str, dict], dict[tuple, str]]:
    """Every run of the study by its deck's digest, and the digest of each point.

    Points whose decks are equal apart from the title share one run, because ngspice on one thread
    gives equal decks equal results."""
    netlists = WORK / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    jobs: dict[str, dict] = {}
    points: dict[tuple, str] = {}
    for seed in range(plan.reorderings):
        reordered, _ = reorder(extraction, seed)
        cell_path = (netlists / f"seed-{seed:03d}.spice").resolve()
        with replaced(cell_path) as temporary:
            temporary.write_text(reordered.text())
        for method_name in plan.methods:
            method = METHODS[method_name]
            if seed >= plan.seeds(method_name):
                continue
            for bench_name in plan.benches:
                for corner in plan.corners:
                    sets = nodesets[(bench_name, method.nodeset_corner or corner.name)] if method.nodesets else None
                    body, count = deck(corner, models, cell_path, circuits[bench_name], method, benches[bench_name],
                                       sets)
                    digest = hashlib.sha256(body.encode()).hexdigest()[:20]
                    points[(seed, method_name, bench_name, corner.name)] = digest
                    if digest in jobs:
                        continue
                    title = f"{bench_name} operating point, {corner.name}, {STUDY_TEMP_C} C, seed {seed}, {method_name}"
                    jobs[digest] = {"key": f"{method_name}-{bench_name}-{corner.name}-s{seed:03d}",
                                    "label": f"{method_name} {bench_name} {corner.name} seed {seed}",
                                    "deck": f"* {title}\n{body}", "points": count, "spiceinit": str(spiceinit)}
    return jobs, points


def study(plan: Plan, progress=print) -> dict:
    for name in plan.methods:
        if name not in METHODS:
            raise OpStudyError(f"unknown method {name!r}; the methods are {', '.join(METHODS)}")
    for name in plan.benches:
        if name not in BENCH_POINTS:
            raise OpStudyError(f"unknown bench {name!r}; the benches are {', '.join(BENCH_POINTS)}")
    if plan.reorderings < 1 or any(count < 1 for count in plan.fewer.values()):
        raise OpStudyError("reorderings must be 1 or more")
    if shutil.which("ngspice") is None or shutil.which("stdbuf") is None:
        raise OpStudyError("ngspice or stdbuf is not on PATH")
    models = model_folder()
    spiceinit = models.parent / ".spiceinit"
    if not spiceinit.is_file():
        raise OpStudyError(f"kit file {spiceinit} is missing")
    extraction = read_extraction(plan.netlist)
    progress(f"op-study: {plan.netlist}, {len(extraction.elements)} elements, {len(extraction.internal())} internal "
             f"nodes renamed between reorderings, labelled nets kept: {' '.join(sorted(extraction.labelled()))}")

    # Read the benches and set their sources for the point
    benches = {name: read_bench(Path(plan.bench_folder) / f"{name}.sp") for name in plan.benches}
    circuits, described = {}, {}
    for name, bench in benches.items():
        circuits[name], described[name] = operating_circuit(bench, BENCH_POINTS[name])

    # Take the nodesets from the schematic
    nodesets: dict = {}
    labelled = sorted(extraction.labelled())
    if any(METHODS[name].nodesets for name in plan.methods):
        nodesets = schematic_nodesets(plan, benches, circuits, labelled, models, spiceinit, progress)

    # Run every distinct deck
    jobs, points = plan_jobs(plan, extraction, benches, circuits, nodesets, models, spiceinit)
    progress(f"op-study: {len(points)} points, {len(jobs)} distinct decks, {plan.jobs} at a time")
    started = time.monotonic()
    results = {result["key"]: result for result in run_jobs(list(jobs.values()), plan.jobs, WORK / "work", progress)}
    rows = []
    for (seed, method, bench, corner), digest in points.items():
        result = results[jobs[digest]["key"]]
        rows.append({"seed": seed, "method": method, "bench": bench, "corner": corner, "stage": result["stage"],
                     "nan": result["nan"], "out": result["figures"].get("opstudy_out"),
                     "seconds": result["seconds"], "run": result["label"]})
    mark_odd(rows)
    return {"rows": rows, "described": described, "runs": len(jobs), "seconds": time.monotonic() - started,
            "labelled": labelled, "nodesets": nodesets, "cpu_seconds": sum(item["seconds"] for item in results.values())}


def mark_odd(rows: list[dict]) -> None:
    """Flag found points whose output is far from the median of every found point of their bench and corner."""
    outputs: dict[tuple, list[float]] = {}
    for row in rows:
        if row["stage"] != "lost":
            outputs.setdefault((row["bench"], row["corner"]), []).append(row["out"])
    for row in rows:
        row["odd"] = False
        if row["stage"] != "lost":
            middle = statistics.median(outputs[(row["bench"], row["corner"])])
            row["odd"] = abs(row["out"] - middle) > ODD_OUT_V


# Counts

def counts(rows: list[dict], method: str, seeds: int | None = None, **where) -> dict[str, int]:
    """Points of a method by the stage that found them, with lost and odd points, on the first seeds only if given."""
    found = {stage: 0 for stage in STAGES}
    found["odd"] = 0
    for row in rows:
        if row["method"] != method or any(row[key] != value for key, value in where.items()):
            continue
        if seeds is not None and row["seed"] >= seeds:
            continue
        found[row["stage"]] += 1
        found["odd"] += row["odd"]
    return found


def runs_per_point(result: dict, method: str) -> float:
    """ngspice runs that a bench needs for one point under the method.

    Nodesets add their share of the schematic runs. The continuation adds a whole run, because ngspice
    starts every later analysis from its own initial guesses, so the sweep's last point reaches a bench
    only as nodesets written by one run and read by the next."""
    rows = [row for row in result["rows"] if row["method"] == method]
    if not rows:
        return math.nan
    found = METHODS[method]
    if found.continuation:
        return 2.0
    if not found.nodesets:
        return 1.0
    schematic = [key for key in result["nodesets"] if found.nodeset_corner in (None, key[1])]
    return 1 + len(schematic) / len(rows)


def choose(result: dict, methods: list[str]) -> str:
    """The method that loses the fewest points, and among equals the cheapest in runs, then in CPU time.

    Methods run on fewer reorderings than others are compared by their share of points lost."""
    def cost(method):
        rows = [row for row in result["rows"] if row["method"] == method]
        found = counts(result["rows"], method)
        seconds = sum(row["seconds"] for row in rows) / len(rows)
        return (found["lost"] + found["odd"]) / len(rows), runs_per_point(result, method), seconds
    return min(methods, key=cost)


def control_block(method: Method, bench: Bench | None = None) -> list[str]:
    if method.control is None:
        return list(bench.settings) if bench else ["(each bench's own)"]
    analysis, _ = method.analysis()
    lines = list(method.options) + list(method.control)
    return lines + ([analysis] if method.continuation else [])


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def report(result: dict, plan: Plan, commit: str, netlist_digest: str, rewritten_by: str | None = None) -> str:
    rows, methods = result["rows"], plan.methods
    chosen = choose(result, methods)
    origin = (f"This file is written by `{plan.command}` at commit {commit}, from the extracted netlist "
              f"`{plan.netlist}` (sha256 {netlist_digest[:16]}). Run the same command to make it again.")
    if rewritten_by:
        origin = (f"The counts in this file come from `{plan.command}` at commit {commit}, on the extracted netlist "
                  f"`{plan.netlist}` (sha256 {netlist_digest[:16]}). The text was written from that run's "
                  f"`{WORK / 'result.json'}` by `{rewritten_by}` at commit {commit_name()}.")
    for entry in result.get("added", []):
        origin += (f" The rows of {', '.join(entry['methods'])} come from `{entry['command']}` at commit "
                   f"{entry['commit']}, added to that run's.")
    lines = [
        "# Operating points at 125 C",
        "",
        origin,
        "",
        "## The study",
        "",
        f"Each sign-off bench is cut down to the operating point that its first analysis solves at "
        f"{STUDY_TEMP_C} C, and that point is solved on up to {plan.reorderings} reorderings of the extracted "
        f"netlist at "
        f"each of the {len(plan.corners)} corners of `{LIMITS}`. A reordering shuffles the order of the "
        f"extraction's elements and renames its internal nodes among themselves with a fixed seed, as Magic "
        f"does from one extraction to the next. Seed 0 is the netlist as extracted. The ports and the nets "
        f"labelled in the top cell ({', '.join(result['labelled'])}) keep their names.",
        "",
        "The deck's header is the one signoff writes for the corner (the kit's corner libraries and the bondpad "
        f"library), with `{OPTIONS}`, `.temp {STUDY_TEMP_C}` and `.param vdd={SUPPLY_V:g}`. Each deck runs one "
        "analysis on one thread and prints the output voltage and the supply current. The sources are set "
        "to their values at the point, because `op` is run in place of each bench's own analysis:",
        "",
    ]
    lines += table(["Bench", "Point"], [[name, result["described"][name]] for name in plan.benches])
    lines += [
        "",
        "The step and tail points are the start of the transient (t = 0), which `tran` solves first. The step "
        "bench's own `op` comes before its transient and solves the same circuit as the op bench, so it is not "
        "run again here. The later operating points of each bench (the ac bench's `ac`, the step bench's small "
        "step, the trim bench's eight codes) are not counted.",
        "",
        f"ngspice reads the kit's `.spiceinit` in each run folder. Points whose decks are equal apart from the "
        f"title line share one run, because ngspice on one thread gives equal decks equal results, so the "
        f"{len(rows)} points took {result['runs']} runs. The op and trim decks are equal for every method that "
        f"does not use the bench's own lines, so their counts repeat.",
        "",
        "## Methods",
        "",
        "Every method runs under KLU and keeps the ramped transient (`optran`) as its last resort.",
        "",
    ]
    lines += table(["Method", "What it does", "Lines in `.control`"],
                   [[name, METHODS[name].about, "<br>".join(f"`{line}`" for line in control_block(METHODS[name]))]
                    for name in methods])
    lines += [
        "",
        "A point is counted under the stage that found it: Newton, dynamic gmin stepping, true gmin stepping "
        "(ngspice 45 tries it when dynamic gmin stepping fails), spice3 gmin stepping, source stepping or the "
        "ramped transient. For the continuation the stage is the last one that any step of the sweep needed. "
        "A point is lost when every stage failed. A found point is odd when its output lies more than "
        f"{ODD_OUT_V * 1e3:g} mV from the median of every found point of its bench and corner, because the "
        "ramped transient can end on a state that is not the circuit's operating point.",
        "",
        "## Counts",
        "",
        f"A method run on N reorderings has {len(plan.benches) * len(plan.corners)} N points "
        f"({len(plan.benches)} benches, {len(plan.corners)} corners).",
        "",
    ]
    header = ["Method", "Reorderings", *[STAGE_TITLES[stage] for stage in STAGES], "odd", "runs a point",
              "CPU s a point"]
    body = []
    for name in methods:
        found = counts(rows, name)
        seconds = [row["seconds"] for row in rows if row["method"] == name]
        body.append([name, str(plan.seeds(name)), *[str(found[stage]) for stage in STAGES], str(found["odd"]),
                     f"{runs_per_point(result, name):.2f}", f"{statistics.mean(seconds):.2f}"])
    lines += table(header, body)
    common = min(plan.seeds(name) for name in methods)
    if any(plan.seeds(name) != common for name in methods):
        lines += ["", f"On the first {common} reorderings, which every method was run on:", ""]
        lines += table(["Method", "Points", "lost", "odd"],
                       [[name, str(sum(counts(rows, name, common)[stage] for stage in STAGES)),
                         str(counts(rows, name, common)["lost"]), str(counts(rows, name, common)["odd"])]
                        for name in methods])
    lines += ["", "Lost points by bench:", ""]
    lines += table(["Method", *plan.benches],
                   [[name, *[str(counts(rows, name, bench=bench)["lost"]) for bench in plan.benches]]
                    for name in methods])
    lines += ["", "Lost points by corner:", ""]
    lines += table(["Method", *[corner.name for corner in plan.corners]],
                   [[name, *[str(counts(rows, name, corner=corner.name)["lost"]) for corner in plan.corners]]
                    for name in methods])
    nan = sum(row["nan"] for row in rows)
    lines += [
        "",
        f"ngspice printed \"{NAN_MESSAGE}\" in {nan} of {len(rows)} points.",
        "",
        "## Choice",
        "",
        f"The method that loses the smallest share of its points, and among equals takes the fewest runs, is "
        f"`{chosen}`. Its lines for the operating-point block of the templates are:",
        "",
        "```",
        *control_block(METHODS[chosen]),
        "```",
        "",
    ]
    if METHODS[chosen].nodeset_corner:
        corner = METHODS[chosen].nodeset_corner
        lines += [f"It also needs these `.nodeset` lines in the netlist part of each bench, from the schematic at "
                  f"{corner} and {STUDY_TEMP_C} C. They were counted at {STUDY_TEMP_C} C only.", ""]
        for bench in plan.benches:
            values = result["nodesets"][(bench, corner)]
            lines += [f"{bench}:", "", "```",
                      *[f".nodeset v({net})={value:.6g}" for net, value in sorted(values.items())], "```", ""]
    elif METHODS[chosen].nodesets:
        lines += ["It also needs `.nodeset` lines on the labelled nets, taken from the schematic at the bench's "
                  "corner, in the netlist part of each bench.", ""]
    if "continuation" in methods:
        lines += ["Note that ngspice starts every later `op`, `dc` or `tran` from its own initial guesses, so the "
                  "continuation's point reaches a bench's analyses only as nodesets written by one run and read by "
                  "a second. It is counted as two runs a point for that reason.", ""]

    # Lost and odd points, their seeds gathered by method, bench and corner
    lines += ["## Lost points", ""]
    gathered: dict[tuple, list[str]] = {}
    for row in sorted(rows, key=lambda item: (methods.index(item["method"]), item["bench"], item["corner"],
                                             item["seed"])):
        if row["stage"] == "lost" or row["odd"]:
            key = (row["method"], row["bench"], row["corner"])
            gathered.setdefault(key, []).append(f"{row['seed']}" + (" (odd)" if row["odd"] else ""))
    if not gathered:
        lines += ["No point was lost or odd.", ""]
    else:
        lines += table(["Method", "Bench", "Corner", "Seeds"],
                       [[*key, ", ".join(seeds)] for key, seeds in gathered.items()])
        lines += [""]
    return "\n".join(lines)


def write_rows(rows: list[dict], path: Path) -> None:
    names = ["method", "bench", "corner", "seed", "stage", "odd", "nan", "out", "seconds", "run"]
    with replaced(path) as temporary:
        with open(temporary, "w") as handle:
            handle.write(",".join(names) + "\n")
            for row in rows:
                handle.write(",".join(str(row[name]) for name in names) + "\n")


def run(plan: Plan, progress=print, add: bool = False) -> str:
    """Run the study, write the rows and the report, and return the chosen method.

    With add, the methods' rows replace or join those of the last study, which must have run on the same
    netlist, benches and corners."""
    netlist = Path(plan.netlist)
    if not netlist.is_file():
        raise OpStudyError(f"extracted netlist {netlist} is missing; give one with --netlist")
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()
    commit = commit_name()
    if add:
        record, saved = load_record()
        if saved["digest"] != digest:
            raise OpStudyError(f"the last study ran on another netlist ({saved['netlist']}, sha256 "
                               f"{saved['digest'][:16]}), so {netlist} cannot be added to it")
        if saved["benches"] != plan.benches or saved["corners"] != [corner.name for corner in plan.corners]:
            raise OpStudyError("the last study ran on other benches or corners")
    with study_lock():
        result = study(plan, progress)
    if add:
        result, plan = merged(record, saved, result, plan, commit)
        commit = saved["commit"]
    write_rows(result["rows"], WORK / "points.csv")
    save_result(result, plan, commit, digest)
    text = report(result, plan, commit, digest)
    with replaced(DOC) as temporary:
        temporary.write_text(text)

    # Summary
    progress(f"op-study: {len(result['rows'])} points in {result['runs']} runs, {result['seconds']:.0f} s, "
             f"{result['cpu_seconds']:.0f} CPU s")
    for name in plan.methods:
        found = counts(result["rows"], name)
        stages = ", ".join(f"{STAGE_TITLES[stage]} {found[stage]}" for stage in STAGES[:-1] if found[stage])
        progress(f"op-study: {name:>13}: lost {found['lost']}, odd {found['odd']}; found by {stages}")
    chosen = choose(result, plan.methods)
    progress(f"op-study: chosen {chosen}; wrote {DOC} and {WORK / 'points.csv'}")
    return chosen


@contextlib.contextmanager
def study_lock():
    """Refuse a second study at once, because studies share the worker folders under the work folder."""
    lock = WORK / "study.lock"
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        descriptor = os.open(lock, os.O_CREAT | os.O_EXCL | os.O_WRONLY)
    except FileExistsError:
        raise OpStudyError(f"another op-study is running, or one stopped without removing {lock}") from None
    os.write(descriptor, f"{os.getpid()}\n".encode())
    os.close(descriptor)
    try:
        yield
    finally:
        lock.unlink(missing_ok=True)


def merged(record: dict, saved: dict, result: dict, plan: Plan, commit: str) -> tuple[dict, Plan]:
    """The last study's results with the new methods' rows in place of any it had for them."""
    new = set(plan.methods)
    rows = [row for row in record["rows"] if row["method"] not in new] + result["rows"]
    mark_odd(rows)
    seeds = {name: min(saved["fewer"].get(name, saved["reorderings"]), saved["reorderings"])
             for name in saved["methods"]}
    seeds.update({name: plan.seeds(name) for name in plan.methods})
    methods = [name for name in saved["methods"]] + [name for name in plan.methods if name not in saved["methods"]]
    reorderings = max(seeds.values())
    added = [{**entry, "methods": [name for name in entry["methods"] if name not in new]}
             for entry in saved.get("added", [])]
    added = [entry for entry in added if entry["methods"]]
    added.append({"command": plan.command, "commit": commit, "methods": plan.methods})
    nodesets = {**record["nodesets"], **result["nodesets"]}
    together = {**record, "rows": rows, "runs": record["runs"] + result["runs"],
                "seconds": record["seconds"] + result["seconds"], "nodesets": nodesets,
                "cpu_seconds": record["cpu_seconds"] + result["cpu_seconds"], "added": added}
    fewer = {name: count for name, count in seeds.items() if count < reorderings}
    return together, Plan(Path(saved["netlist"]), reorderings, methods, plan.benches, plan.corners, plan.jobs,
                          saved["command"], fewer, plan.bench_folder)


def save_result(result: dict, plan: Plan, commit: str, digest: str) -> None:
    record = {key: value for key, value in result.items() if key not in ("nodesets", "added")}
    record["nodesets"] = [[bench, corner, values] for (bench, corner), values in result["nodesets"].items()]
    record["plan"] = {"netlist": str(plan.netlist), "reorderings": plan.reorderings, "methods": plan.methods,
                      "benches": plan.benches, "corners": [corner.name for corner in plan.corners],
                      "jobs": plan.jobs, "command": plan.command, "fewer": plan.fewer,
                      "bench_folder": str(plan.bench_folder), "commit": commit, "digest": digest,
                      "added": result.get("added", [])}
    with replaced(WORK / "result.json") as temporary:
        temporary.write_text(json.dumps(record, indent=1))


def load_record() -> tuple[dict, dict]:
    """The last study's results and its plan, as save_result wrote them."""
    path = WORK / "result.json"
    if not path.is_file():
        raise OpStudyError(f"{path} is missing; run op-study first")
    try:
        record = json.loads(path.read_text())
        saved = record.pop("plan")
        record["nodesets"] = {(bench, corner): values for bench, corner, values in record["nodesets"]}
        record["added"] = saved.setdefault("added", [])
        for key in ("netlist", "reorderings", "methods", "benches", "corners", "jobs", "command", "fewer",
                    "bench_folder", "commit", "digest"):
            saved[key]
        for key in ("rows", "described", "runs", "seconds", "labelled", "cpu_seconds"):
            record[key]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise OpStudyError(f"{path} cannot be read: {error!r}") from None
    return record, saved


def rewrite_report(command_line: str, progress=print) -> None:
    """Write the report again from the last study's results, without running ngspice."""
    record, saved = load_record()
    try:
        corners = {corner.name: corner for corner in read_corners(LIMITS)}
        plan = Plan(Path(saved["netlist"]), saved["reorderings"], saved["methods"], saved["benches"],
                    [corners[name] for name in saved["corners"]], saved["jobs"], saved["command"], saved["fewer"],
                    Path(saved["bench_folder"]))
        text = report(record, plan, saved["commit"], saved["digest"], command_line)
    except (ValueError, KeyError, TypeError) as error:
        raise OpStudyError(f"{WORK / 'result.json'} cannot be read: {error!r}") from None
    with replaced(DOC) as temporary:
        temporary.write_text(text)
    progress(f"op-study: wrote {DOC} from {WORK / 'result.json'}")


# Command line

# The step counts that lost as many points as the baseline or more in a first look are run on fewer reorderings
DEFAULT_METHODS = ("baseline", "continuation", "nodeset", "nodeset-typ", "gminfactor:12", "itl:12", "source-steps:12")


def add_arguments(parser) -> None:
    parser.add_argument("--netlist", type=Path, default=SIGNED_NETLIST,
                        help=f"extracted netlist to reorder (default {SIGNED_NETLIST}, the last sign-off run's)")
    parser.add_argument("--reorderings", type=int, default=50, help="reorderings, seed 0 first (default 50)")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time (default 4)")
    parser.add_argument("--methods", default=",".join(DEFAULT_METHODS),
                        help=f"methods to count, from {', '.join(METHODS)}; NAME:N runs one on the first N "
                             f"reorderings only (default {','.join(DEFAULT_METHODS)})")
    parser.add_argument("--benches", default=",".join(BENCHES), help=f"benches (default {','.join(BENCHES)})")
    parser.add_argument("--bench-folder", type=Path, default=BENCH_FOLDER,
                        help=f"folder of the rendered benches (default {BENCH_FOLDER})")
    parser.add_argument("--add", action="store_true",
                        help="run only these methods and put their rows into the last study's results")
    parser.add_argument("--report-only", action="store_true",
                        help=f"write {DOC} again from the last study's {WORK / 'result.json'}, running nothing")


def command(arguments, progress=print) -> int:
    if arguments.report_only:
        rewrite_report(f"piecewise-band-sizer op-study {arguments.spec} --report-only", progress)
        return 0
    words = ["piecewise-band-sizer", "op-study", str(arguments.spec), "--netlist", str(arguments.netlist),
             "--reorderings", str(arguments.reorderings), "--methods", arguments.methods]
    if arguments.add:
        words.append("--add")
    if arguments.benches != ",".join(BENCHES):
        words += ["--benches", arguments.benches]
    if Path(arguments.bench_folder) != BENCH_FOLDER:
        words += ["--bench-folder", str(arguments.bench_folder)]
    if arguments.jobs < 1:
        raise OpStudyError("--jobs must be 1 or more")
    methods, fewer = [], {}
    for word in arguments.methods.split(","):
        name, _, count = word.partition(":")
        methods.append(name)
        if count:
            if not count.isdigit():
                raise OpStudyError(f"--methods: {word!r} is not NAME or NAME:REORDERINGS")
            fewer[name] = int(count)
    plan = Plan(arguments.netlist, arguments.reorderings, methods, arguments.benches.split(","),
                read_corners(LIMITS), arguments.jobs, " ".join(words), fewer, arguments.bench_folder)
    run(plan, progress, arguments.add)
    return 0
