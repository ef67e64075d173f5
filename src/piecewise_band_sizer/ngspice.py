"""ngspice runner"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

SEED = 20261222

# The sign-off configuration's [spice] options, so that the tool's own runs solve as sign-off's do
SIGNOFF_OPTIONS = "reltol=1e-4"

# lines after a singular-matrix warning within which ngspice must report its retry completed
RECOVERY_LINES = 4
SOLVER = re.compile(r"^Using (.+?) as Direct Linear Solver", re.MULTILINE)
# the linear solvers as ngspice names them in its log
KLU = "KLU"
SPARSE = "SPARSE 1.3"
# the npn13G2's one-time notice, which ngspice may print between a warning and its retry
NOTICE = re.compile(r"^(The temperature limiting function received NaN\.|Please check your power dissipation|"
                    r"This message will be shown only once\.)")
# the start and end of ngspice's gmin and source stepping, by kind
STEPPING = re.compile(r"^(?:Note|Warning): (?:Starting (.+? stepping)|(.+? stepping) (completed|failed))",
                      re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class NgspiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    folder: Path
    figures: dict[str, float]
    log: str


def parse_figures(text: str, wanted: list[str] | None = None) -> dict[str, float]:
    figures: dict[str, float] = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            if wanted and name in wanted:
                raise NgspiceError(f"figure {name} is not a number: {raw!r}")
            continue
        if not math.isfinite(value):
            raise NgspiceError(f"figure {name} is not finite: {raw}")
        figures[name] = value
    for name in wanted or []:
        if name not in figures:
            raise NgspiceError(f"figure {name} was not printed")
    return figures


def run(deck: str, folder: Path, wanted: list[str], kit_root: Path | None = None,
        steps_limit: int = 2_000_000, solver: str = KLU) -> Run:
    """Run one deck in its own folder with one thread and a fixed seed. The runner selects KLU; a sign-off
    bench that chooses its own solver by temperature is run with the solver it chooses there, and the log
    must name exactly that one."""
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")

    # place the kit's init file beside the deck
    environment = dict(os.environ)
    if kit_root is not None:
        shutil.copy(kit_root / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
        environment["PDK_ROOT"] = str(kit_root.parent)
        environment["PDK"] = kit_root.name
    if "set num_threads=1" not in deck:
        raise NgspiceError("deck does not set num_threads=1")
    selected = " klu" if solver == KLU else ""
    text = deck.replace(".control", f".options seed={SEED} itl6={steps_limit}{selected}\n.control", 1)
    (folder / "deck.sp").write_text(text)

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited {result.returncode} in {folder}")
    for marker in ("Error:", "error:", "doAnalyses:", "Timestep too small"):
        if marker in log:
            line = next(l for l in log.splitlines() if marker in l)
            raise NgspiceError(f"ngspice reported '{line.strip()}' in {folder}")
    wrong = solver_fault(log, solver)
    if wrong:
        raise NgspiceError(f"{wrong} in {folder}")
    unrecovered = singular_without_recovery(log)
    if unrecovered:
        raise NgspiceError(f"ngspice reported '{unrecovered}' in {folder}")
    return Run(folder, parse_figures(log, wanted), log)


def linear_solvers(log: str) -> list[str]:
    """The linear solver of every analysis, as the log names it."""
    return SOLVER.findall(log)


def solver_fault(log: str, expected: str = KLU) -> str | None:
    """What is wrong with the solvers a log names, where any analysis ran on another than the one expected."""
    solvers = linear_solvers(log)
    if not solvers:
        return f"ngspice named no linear solver, so no analysis ran on {expected}"
    others = sorted(set(solvers) - {expected})
    if others:
        return f"ngspice used {', '.join(others)} where {expected} was selected"
    return None


def singular_without_recovery(log: str) -> str | None:
    """The first singular-matrix warning that no completed gmin or source stepping follows or encloses."""
    lines = [line.strip() for line in log.splitlines() if line.strip() and not NOTICE.match(line.strip())]
    for index, line in enumerate(lines):
        if "singular matrix" not in line:
            continue

        # ngspice retries the operating point at once; only a completed retry clears the warning
        following = lines[index + 1:index + 1 + RECOVERY_LINES]
        started = [text for text in following if text.startswith("Note: Starting")]
        if started and any("stepping completed" in text for text in following):
            continue

        # a warning at one step of a gmin or source stepping is cleared when that stepping completes
        if enclosed_by_completed_stepping(lines, index):
            continue
        return line
    return None


def enclosed_by_completed_stepping(lines: list[str], index: int) -> bool:
    """Whether line `index` lies after a stepping's start and before that stepping's completion, with no
    other start, completion or failure between."""
    before = next((STEPPING.match(text) for text in reversed(lines[:index]) if STEPPING.match(text)), None)
    after = next((STEPPING.match(text) for text in lines[index + 1:] if STEPPING.match(text)), None)
    if before is None or after is None or before.group(1) is None or after.group(2) is None:
        return False
    return after.group(3).lower() == "completed" and before.group(1).lower() == after.group(2).lower()
