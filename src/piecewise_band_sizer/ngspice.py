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
        steps_limit: int = 2_000_000) -> Run:
    """Run one deck in its own folder with one thread and a fixed seed."""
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
    text = deck.replace(".control", f".options seed={SEED} itl6={steps_limit} klu\n.control", 1)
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
    wrong = solver_fault(log)
    if wrong:
        raise NgspiceError(f"{wrong} in {folder}")
    unrecovered = singular_without_recovery(log)
    if unrecovered:
        raise NgspiceError(f"ngspice reported '{unrecovered}' in {folder}")
    return Run(folder, parse_figures(log, wanted), log)


def linear_solvers(log: str) -> list[str]:
    """The linear solver of every analysis, as the log names it."""
    return SOLVER.findall(log)


def solver_fault(log: str) -> str | None:
    """What is wrong with the solvers a log names, where any analysis ran without KLU."""
    solvers = linear_solvers(log)
    if not solvers:
        return "ngspice named no linear solver, so no analysis ran on KLU"
    others = sorted(set(solvers) - {"KLU"})
    if others:
        return f"ngspice used {', '.join(others)} where KLU was selected"
    return None


def singular_without_recovery(log: str) -> str | None:
    """The first singular-matrix warning that no completed gmin or source stepping follows."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    for index, line in enumerate(lines):
        if "singular matrix" not in line:
            continue

        # ngspice retries the operating point at once; only a completed retry clears the warning
        following = lines[index + 1:index + 1 + RECOVERY_LINES]
        started = [text for text in following if text.startswith("Note: Starting")]
        if not started or not any("stepping completed" in text for text in following):
            return line
    return None
