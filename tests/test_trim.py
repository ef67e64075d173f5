"""Trim network bench and measurement tests"""

import copy
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from piecewise_band_sizer import measure, netlist
from piecewise_band_sizer.benches import render_benches
from piecewise_band_sizer.measure import MeasureError
from piecewise_band_sizer.spec import load_spec
from test_benches import corner_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "src" / "piecewise_band_sizer" / "measure.py"
SIZING = ROOT / "sizing" / "embedded_amp.yaml"
SPEC = ROOT / "specs" / "embedded_amp.yaml"
FAULT = ROOT / "tests" / "faults" / "rt1_doubled.patch"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"


def row_bound() -> float:
    configuration = tomllib.loads((ROOT / "signoff" / "embedded_amp.toml").read_text())
    row = next(row for row in configuration["spec"] if row["name"] == "trim_network")
    assert row["figure"] == "trim.trim_error_steps"
    return row["max"]


def case_folder(tmp_path: Path, case: str) -> Path:
    shutil.copy(CASES / case, tmp_path / "trim.dat")
    print(f"measuring {case}")
    return tmp_path


def run_script(folder: Path) -> subprocess.CompletedProcess:
    result = subprocess.run([sys.executable, str(SCRIPT), "trim", str(folder)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figures_of(result: subprocess.CompletedProcess) -> dict[str, float]:
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def committed_context(sizing: dict | None = None) -> dict:
    sizing = netlist.load_sizing(SIZING) if sizing is None else sizing
    return netlist.bench_context(load_spec(SPEC), sizing, netlist.devices(sizing))


# Measurement

def test_every_code_on_its_view_gives_zero(tmp_path):
    figures = figures_of(run_script(case_folder(tmp_path, "trim_on_view.dat")))
    assert figures["trim_error_steps"] < 1e-9
    assert all(abs(figures[f"trim_error_c{code}_steps"]) < 1e-9 for code in range(8))


def test_just_past_half_a_step_breaks_the_row(tmp_path):
    figures = measure.measure_trim(case_folder(tmp_path, "trim_just_past_half.dat"))
    assert figures["trim_error_steps"] == pytest.approx(0.5001, abs=1e-9)
    assert figures["trim_worst_code"] == 2
    assert figures["trim_error_steps"] > row_bound()


def test_just_inside_half_a_step_meets_the_row(tmp_path):
    figures = measure.measure_trim(case_folder(tmp_path, "trim_just_inside_half.dat"))
    assert figures["trim_error_steps"] == pytest.approx(0.4999, abs=1e-9)
    assert figures["trim_worst_code"] == 2
    assert figures["trim_error_steps"] < row_bound()


def test_worst_at_the_first_code(tmp_path):
    figures = measure.measure_trim(case_folder(tmp_path, "trim_worst_first.dat"))
    assert figures["trim_error_c0_steps"] == pytest.approx(0.3, abs=1e-9)
    assert figures["trim_error_c7_steps"] == pytest.approx(-0.2, abs=1e-9)
    assert figures["trim_error_steps"] == pytest.approx(0.3, abs=1e-9)
    assert figures["trim_worst_code"] == 0


def test_worst_at_the_last_code(tmp_path):
    figures = measure.measure_trim(case_folder(tmp_path, "trim_worst_last.dat"))
    assert figures["trim_error_c0_steps"] == pytest.approx(0.2, abs=1e-9)
    assert figures["trim_error_c7_steps"] == pytest.approx(-0.3, abs=1e-9)
    assert figures["trim_error_steps"] == pytest.approx(0.3, abs=1e-9)
    assert figures["trim_worst_code"] == 7


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.measure_trim(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 1 and not result.stdout


@pytest.mark.parametrize("case, message", [
    ("trim_garbled.dat", "is not a number"),
    ("trim_missing_code.dat", "5 missing"),
    ("trim_design_code_zero.dat", "code 4: drops of 0 V"),
    ("trim_code_not_run.dat", "code 6: drops of -1 V"),
    ("trim_two_steps.dat", "one positive value"),
])
def test_bad_table_fails(tmp_path, case, message):
    folder = case_folder(tmp_path, case)
    with pytest.raises(MeasureError, match=message):
        measure.measure_trim(folder)
    result = run_script(folder)
    assert result.returncode == 1 and not result.stdout


# Rendering

def test_network_views_leave_out_the_transistor_and_routes():
    sizing = netlist.load_sizing(SIZING)
    figures = sizing["figures"]
    outside = figures["fixed_re1_ohm"] + figures["r_e2_ohm"] + figures["r_e_hf_ohm"]
    views = netlist.trim_network_views(sizing)
    print(f"views {views}")
    assert views == pytest.approx([whole - outside for whole in sizing["trim"]["whole_re1_ohm"]], abs=1e-4)
    assert views == sorted(views, reverse=True)


def test_network_views_need_eight_codes():
    sizing = copy.deepcopy(netlist.load_sizing(SIZING))
    sizing["trim"]["whole_re1_ohm"] = sizing["trim"]["whole_re1_ohm"][:7]
    with pytest.raises(netlist.NetlistError, match="8 values"):
        netlist.trim_network_views(sizing)


def test_network_views_refuse_a_code_with_nothing_drawn():
    sizing = copy.deepcopy(netlist.load_sizing(SIZING))
    sizing["figures"]["fixed_re1_ohm"] = max(sizing["trim"]["whole_re1_ohm"])
    with pytest.raises(netlist.NetlistError, match="no drawn network"):
        netlist.trim_network_views(sizing)


def test_trim_bench_sets_every_code_and_writes_its_view(tmp_path):
    context = committed_context()
    text = next(path for path in render_benches(context, tmp_path) if path.name == "trim.sp").read_text()
    lines = text.splitlines()
    assert "generated by piecewise_band_sizer.netlist from templates/trim.sp.j2" in lines[0]

    # check the pins of each code, in order, each followed by its operating point
    blocks = [index for index, line in enumerate(lines) if line.startswith("alter vt0 ")]
    assert len(blocks) == 8
    for code, start in enumerate(blocks):
        for bit in range(3):
            level = "$supply_v" if code >> bit & 1 else "0"
            assert lines[start + bit] == f"alter vt{bit} dc = {level}", code
        assert lines[start + 3] == "op", code
        assert lines[start + 4] == f"let {{$trim_plot}}.v_network[{code}] = v(xdut.e2) - v(xdut.nce)"
        assert lines[start + 5] == f"let {{$trim_plot}}.v_ladder[{code}] = v(xdut.nce) - v(vss)"

    # check the view, the step and the columns that measure.py reads
    views = next(line for line in lines if line.startswith("compose network_view_ohm values")).split()[3:]
    steps = next(line for line in lines if line.startswith("compose step_ohm values")).split()[3:]
    assert [float(view) for view in views] == context["trim_network_ohm"]
    assert [float(step) for step in steps] == [context["trim_step_ohm"]] * 8
    assert "wrdata trim.dat network_view_ohm step_ohm v_network v_ladder" in lines
    assert lines.index("let code = vector(8)") < lines.index(next(line for line in lines if line.startswith("compose")))


def test_trim_bench_drives_the_cell_as_the_operating_point_does(tmp_path):
    texts = {path.stem: path.read_text().splitlines() for path in render_benches(committed_context(), tmp_path)}
    trim, op = texts["trim"], texts["op"]
    assert trim[1:trim.index(".control")] == op[1:op.index(".control")]
    assert [line for line in trim if line.startswith("optran ")] == [line for line in op if line.startswith("optran ")]


def test_committed_trim_bench_is_the_rendered_one(tmp_path):
    # take the nodesets from the committed bench, because they come from a schematic run
    committed = (ROOT / "benches" / "trim.sp").read_text()
    points = [line[len(".nodeset v("):].split(")=") for line in committed.splitlines() if line.startswith(".nodeset")]
    assert points
    context = dict(committed_context(), nodesets={"trim": [tuple(point) for point in points]})
    rendered = next(path for path in render_benches(context, tmp_path) if path.name == "trim.sp")
    assert committed == rendered.read_text()


# Runs at the typical corner

def run_trim_bench(root: Path) -> dict[str, float]:
    folder = root / "run"
    folder.mkdir()
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    deck = corner_deck((root / "benches" / "trim.sp").read_text(), root / "cells" / "embedded_amp.spice")
    (folder / "run.sp").write_text(deck)

    print(f"running ngspice on the trim bench in {folder}")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not [line for line in log.splitlines() if "error" in line.lower()], log
    return figures_of(run_script(folder))


def test_committed_cell_meets_the_row(tmp_path):
    netlist.write_all(SIZING, load_spec(SPEC), tmp_path)
    figures = run_trim_bench(tmp_path)
    assert figures["trim_error_steps"] < 0.2 * row_bound()


def test_doubled_rt1_breaks_the_row(tmp_path):
    (tmp_path / "sizing").mkdir()
    shutil.copy(SIZING, tmp_path / "sizing" / "embedded_amp.yaml")
    print(f"applying {FAULT.name}")
    patched = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(FAULT)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    netlist.write_all(tmp_path / "sizing" / "embedded_amp.yaml", load_spec(SPEC), tmp_path)
    figures = run_trim_bench(tmp_path)
    assert figures["trim_error_steps"] > row_bound()
    assert figures["trim_worst_code"] in (2, 3, 6, 7)
    assert all(abs(figures[f"trim_error_c{code}_steps"]) < row_bound() for code in (0, 1, 4, 5))
