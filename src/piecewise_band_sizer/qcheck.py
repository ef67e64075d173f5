"""Predicted poles and Q against the fit of the sized circuit"""
from __future__ import annotations

import dataclasses
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from . import amplifier, cellbench, crosscheck, derivation, fit, measure, netlist, solver
from .kit import Kit
from .ngspice import NgspiceError
from .ngspice import run as ngspice_run

CORNER_TABLE = Path("specs/embedded_amp_corners.csv")
POLE_TOLERANCE = 0.15
Q_TOLERANCE = 0.08
DOUBLET_TOLERANCE = 0.15

# the amplifier's sweep reaches ten times its bandwidth; the cell's runs to 1 THz
AMPLIFIER_TOP_HZ = 100e9
CELL_FORM = "hybrid_pi"

# singularities of the cell above this share of its sweep's top are not resolved by the fit
CELL_RESOLVED_SHARE = 0.2


# the crossover band, swept isothermal and fitted more tightly than the loosest fit, because each side's
# lead and lag must be resolved beside the other's
CROSSOVER_BAND_HZ = (1e3, 2e8)
CROSSOVER_RTOLS = (1e-7, 1e-8, 1e-9)
NPN_INSTANCE = re.compile(r"^(X\S+ .* npn13G2 Nx=\d+)$", re.M)


class QcheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    part: str
    quantity: str
    predicted: float | None
    fitted: float | None
    bound: float | None
    note: str = ""

    @property
    def miss(self) -> float | None:
        if self.predicted is None or self.fitted is None:
            return None
        return self.fitted / self.predicted - 1

    @property
    def compared(self) -> bool:
        return self.bound is not None

    @property
    def passed(self) -> bool:
        return not self.compared or (self.miss is not None and abs(self.miss) <= self.bound)


# Predictions from the specification and the device table

def drive_resistance(spec, devices: solver.Devices) -> float:
    """The input follower's output resistance, with its own r_b and r_E, from the 50 ohm source."""
    base = devices["q1_rbx"] + 1.0 / devices["q1_gx"]
    return 1.0 / devices["q1_gm"] + devices["q1_re"] + (spec.source_resistance_ohm + base) / (devices["q1_beta"] + 1)


def source_resistance(spec, devices: solver.Devices) -> float:
    """R_s: the drive and the gain transistor's own r_b."""
    return drive_resistance(spec, devices) + devices["q2_rbx"] + 1.0 / devices["q2_gx"]


def crossover_tau(spec, spread: solver.Spreads) -> float:
    return solver.crossover_tau(spec, spread)


def predicted_crossover(spec, devices: solver.Devices, figures: dict, spread: solver.Spreads) -> dict[str, complex]:
    """Each side's lead and lag with R_E1 = R_s, the gain equality and the specification's tau, in Hz."""
    re1 = source_resistance(spec, devices)
    re2, rc2 = figures["re2_ohm"], figures["rc2_ohm"]
    rc1 = re1 * rc2 / re2
    tau = crossover_tau(spec, spread)
    turn = 2 * math.pi
    return {"emitter pole": complex(-(re1 + re2) / (turn * re1 * tau), 0),
            "emitter zero": complex(-1 / (turn * tau), 0),
            "collector zero": complex(-(rc1 + rc2) / (turn * rc1 * tau), 0),
            "collector pole": complex(-1 / (turn * tau), 0)}


def routed_values(sizing: dict) -> "amplifier.Values":
    """The sizing's element values with the layout's routes lumped into the resistors they lie beside."""
    values = amplifier.values_from_sizing(sizing)
    route = sizing["figures"]
    return dataclasses.replace(
        values, rc1_ohm=values.rc1_ohm + route["r_c2_ohm"] + route["r_c_hf_ohm"],
        re1_drawn_ohm=values.re1_drawn_ohm + route["r_e2_ohm"] + route["r_e_hf_ohm"],
        rc2_ohm=values.rc2_ohm + route["r_c_dc_ohm"] - route["r_c_hf_ohm"],
        re2_ohm=values.re2_ohm + route["r_e_dc_ohm"] - route["r_e_hf_ohm"])


def predicted_values(spec, devices: solver.Devices, sizing: dict, spread: solver.Spreads) -> "amplifier.Values":
    """Routed values with R_E1 = R_s, R_C1 from the gain equality and C_E, C_C from the specification's tau."""
    values = routed_values(sizing)
    figures = sizing["figures"]
    re1 = source_resistance(spec, devices)
    rc1 = re1 * figures["rc2_ohm"] / figures["re2_ohm"]
    tau = crossover_tau(spec, spread)

    # whole R_E1 holds V_T/I_C, the ohmic r_E and the reflected base as the solver counts them
    fixed = 1.0 / devices["q2_gm"] + devices["q2_re"] + re1 / (devices["q2_beta"] + 1)
    return dataclasses.replace(values, re1_drawn_ohm=re1 - fixed, rc1_ohm=rc1,
                               ce_f=tau / figures["re2_ohm"] - figures["ca_f"],
                               cc_f=tau / figures["rc2_ohm"] - figures["cd_f"])


def routed_cell(cell: str, figures: dict) -> str:
    """The schematic with the routes and the crossover nodes' capacitance of the committed parasitics.

    A 0 V source in the gain transistor's collector route carries the collector current for the
    crossover runs.
    """
    lines = solver.with_routes(cell, figures).splitlines()
    route = next(index for index, line in enumerate(lines) if line.startswith("Rroute_c2 "))
    fields = lines[route].split()
    lines[route] = " ".join([fields[0], fields[1], "c2_probe"] + fields[3:])
    extra = ["Vprobe_c2 c2_probe c2 0", f"Cpar_ncc ncc vss {figures['cd_f']:.6g}",
             f"Cpar_nce nce vss {figures['ca_f']:.6g}"]
    end = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    return "\n".join(lines[:end] + extra + lines[end:]) + "\n"


def isothermal(cell: str) -> str:
    """Self-heating off in every npn13G2, so that the crossover's singularities stand alone."""
    text, count = NPN_INSTANCE.subn(r"\1 selft=0", cell)
    if count == 0:
        raise QcheckError("the cell has no npn13G2 to hold isothermal")
    return text


# Comparisons

def nearest(values, target: complex) -> complex | None:
    values = list(values)
    if not values:
        return None
    return min(values, key=lambda value: abs(value - target))


def singularity_rows(part: str, kind: str, predicted, fitted, top_hz: float) -> list[Row]:
    rows = []
    for number, value in enumerate(sorted(predicted, key=abs), start=1):
        side = "right" if value.real > 0 else "left"
        name = f"{kind} {number} ({side} half-plane)"
        if abs(value) > CELL_RESOLVED_SHARE * top_hz:
            rows.append(Row(part, name, abs(value), None, None,
                            f"above {CELL_RESOLVED_SHARE:g} of the sweep's top, not resolved"))
            continue
        match = nearest(fitted, value)
        rows.append(Row(part, name, abs(value), abs(match) if match is not None else None, POLE_TOLERANCE))
    return rows


def pair_rows(part: str, predicted: fit.Pair, fitted: fit.Pair) -> list[Row]:
    rows = []
    for index, name in enumerate(("pair pole, lower", "pair pole, upper")):
        low = sorted(abs(pole) for pole in predicted.poles)[index]
        high = sorted(abs(pole) for pole in fitted.poles)[index]
        rows.append(Row(part, name, low, high, POLE_TOLERANCE))
    # two real poles still have a Q, sqrt(p1 p2)/(p1 + p2), so it is held to the same bound
    rows.append(Row(part, "Q", fit.pair_q(predicted.poles), fit.pair_q(fitted.poles), Q_TOLERANCE))
    return rows


# Runs

def crossover_sweeps(kit: Kit, root: Path, cell: str, folder: Path):
    """The collector current over the source, and the output over the collector current, isothermal."""
    circuit, settings, _ = crosscheck.bench_parts((root / "benches" / "ac.sp").read_text())
    low, high = CROSSOVER_BAND_HZ
    lines = [f"ac dec {fit.POINTS_PER_DECADE} {low:g} {high:g}", "let collector = i(v.xdut.vprobe_c2)",
             "let emitter_re = real(collector / v(sig))", "let emitter_im = imag(collector / v(sig))",
             "wrdata emitter.dat emitter_re emitter_im",
             "let collector_re = real(v(out) / collector)", "let collector_im = imag(v(out) / collector)",
             "wrdata collector.dat collector_re collector_im"]
    head = "\n".join(crosscheck.header(kit, isothermal(cell), "qcheck: crossover of the sized amplifier"))
    ngspice_run(crosscheck.own_deck(head, circuit, settings, lines), folder, [], kit.root)
    return fit.read_sweep(folder / "emitter.dat"), fit.read_sweep(folder / "collector.dat")


def check(spec, spec_path: Path, kit: Kit, parasitics: dict, folder: Path, progress=print) -> list[Row]:
    folder = Path(folder)

    # size past the invariant gate
    progress("qcheck: sizing from the specification, past the invariant gate")
    from . import corners
    spread = solver.spreads(corners.load_table(CORNER_TABLE, spec), spec)
    devices, sizing = solver.settle(spec, kit, parasitics, spread, folder / "size", progress)
    figures = sizing["figures"]
    rs = source_resistance(spec, devices)
    progress(f"qcheck: R_s {rs:.3f} ohm from the device table, whole R_E1 {figures['whole_re1_ohm']:.3f} ohm "
             f"in the sizing")

    # gain cell: driven from the follower's drive, with the sizing's R_E1 against R_E1 = R_s
    drive = drive_resistance(spec, devices)
    emitter = figures["whole_re1_ohm"] - devices["q2_re"] - 1.0 / devices["q2_gm"]
    run = cellbench.run_cell(kit, folder / "cell", source_ohm=drive, emitter_ohm=emitter,
                             nx=sizing["npn"]["q2"]["nx"], current_a=sizing["bias"]["i_gain_a"],
                             vce_v=sizing["bias"]["vce_gain_v"])
    cell = dataclasses.replace(run.cell, source_ohm=drive, emitter_ohm=rs)
    prediction = derivation.predict(CELL_FORM, cell)
    cell_fit = fit.fit_sweep(run.frequency_hz, run.response)
    top = float(run.frequency_hz[-1])
    kept = fit.kept_modes(cell_fit, [])
    rows = singularity_rows("gain cell", "pole", prediction.poles, [pole for pole, _ in kept], top)
    rows += singularity_rows("gain cell", "zero", prediction.zeros, fit.reduced_zeros(cell_fit, kept), top)
    if prediction.q is not None and any(pole.imag != 0 for pole in prediction.poles):
        fitted_pair = [pole for pole, _ in kept if pole.imag > 0]
        fitted_q = fit.pair_q((fitted_pair[0], fitted_pair[0].conjugate())) if fitted_pair else None
        rows.append(Row("gain cell", "Q", prediction.q, fitted_q, Q_TOLERANCE))
    progress(f"qcheck: gain cell fitted with {len(cell_fit.poles)} poles, error {cell_fit.error:.2g}")

    # amplifier: the routed netlist of this sizing against the nodal model with the predicted values
    root = folder / "views"
    sizing_path = root / "sizing" / "embedded_amp.yaml"
    solver.write(sizing, sizing_path, str(spec_path), "specs/embedded_amp_parasitics.yaml", str(CORNER_TABLE))
    netlist.write_all(sizing_path, spec, root)
    sized_view = netlist.load_sizing(sizing_path)
    cell_path = folder / "routed.spice"
    cell_path.write_text(routed_cell((root / "cells" / f"{netlist.CELL}.spice").read_text(), figures))
    table, frequency, response = amplifier.schematic_sweep(kit, folder / "amplifier", cell_path,
                                                           stop_hz=AMPLIFIER_TOP_HZ)
    crossover = measure.crossover_hz(sizing_path)
    band = fit.above_crossover_hz(crossover)
    sized_fit = fit.fit_sweep(frequency, response)
    sized = fit.dominant_pair(sized_fit, crossover, fit.sweep_bandwidth(frequency, response, band))

    model = amplifier.response(predicted_values(spec, devices, sized_view, spread), table, frequency)
    model_fit = fit.fit_sweep(frequency, model)
    predicted = fit.dominant_pair(model_fit, crossover, fit.sweep_bandwidth(frequency, model, band))
    rows += pair_rows("amplifier", predicted, sized)
    progress(f"qcheck: amplifier fitted with {len(sized_fit.poles)} poles, error {sized_fit.error:.2g}; "
             f"the nodal model's prediction with {len(model_fit.poles)}, error {model_fit.error:.2g}")

    # crossover: each side of the isothermal routed circuit against its lead and lag
    emitter, collector = crossover_sweeps(kit, root, cell_path.read_text(), folder / "crossover")
    predicted_side = predicted_crossover(spec, devices, figures, spread)
    for side, response_side in (("emitter", emitter), ("collector", collector)):
        side_fit = fit.fit_sweep(response_side[0], response_side[1], rtols=CROSSOVER_RTOLS)

        # match against the singularities left when the doublets below the residue floor are dropped
        kept_side = fit.kept_modes(side_fit, [])
        significant = (("pole", [pole for pole, _ in kept_side]), ("zero", fit.reduced_zeros(side_fit, kept_side)))
        for kind, found in significant:
            value = predicted_side[f"{side} {kind}"]
            match = nearest(found, value)
            rows.append(Row("crossover", f"{side} side {kind}", abs(value),
                            abs(match) if match is not None else None, DOUBLET_TOLERANCE))
        progress(f"qcheck: {side} side of the crossover fitted with {len(side_fit.poles)} poles, "
                 f"error {side_fit.error:.2g}")
    return rows


# Report

def _hz(value: float | None) -> str:
    if value is None:
        return "-"
    for unit, size in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3)):
        if value >= size:
            return f"{value / size:.4g} {unit}"
    return f"{value:.4g} Hz"


def table(rows: list[Row]) -> str:
    lines = [f"{'part':10s} {'quantity':28s} {'predicted':>12s} {'fitted':>12s} {'miss':>8s} {'bound':>6s}  result"]
    for row in rows:
        quantity = row.quantity
        show = (lambda value: "-" if value is None else f"{value:.4f}") if quantity == "Q" else _hz
        miss = "-" if row.miss is None else f"{100 * row.miss:+.1f}%"
        bound = "-" if row.bound is None else f"{100 * row.bound:.0f}%"
        result = ("pass" if row.passed else "FAIL") if row.compared else f"not compared: {row.note}"
        lines.append(f"{row.part:10s} {quantity:28s} {show(row.predicted):>12s} {show(row.fitted):>12s} "
                     f"{miss:>8s} {bound:>6s}  {result}")
    return "\n".join(lines)


def run(spec, spec_path: Path, kit: Kit, parasitics: dict, folder: Path, progress=print) -> bool:
    start = time.monotonic()
    try:
        rows = check(spec, spec_path, kit, parasitics, folder, progress)
    except (fit.FitError, cellbench.CellBenchError, derivation.DerivationError, measure.MeasureError,
            amplifier.AmplifierError, QcheckError, NgspiceError) as error:
        progress(f"qcheck: error: {error}")
        progress("qcheck: FAIL")
        return False
    print(table(rows), flush=True)
    compared = [row for row in rows if row.compared]
    failed = [row for row in compared if not row.passed]
    progress(f"qcheck: {len(compared) - len(failed)} of {len(compared)} comparisons within their bounds "
             f"in {time.monotonic() - start:.0f} s")
    verdict = "PASS" if compared and not failed else "FAIL"
    progress(f"qcheck: {verdict}")
    return verdict == "PASS"
