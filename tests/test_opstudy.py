"""Operating-point study tests"""

import os
from pathlib import Path

import pytest

from piecewise_band_sizer import opstudy

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STUDY_CASES = CASES / "opstudy"
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


# One diode-connected npn13G2

def run_diode(tmp_path, monkeypatch, temp_c):
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))
    text = (CASES / "npn_diode_125c.sp").read_text()
    assert ".temp 125\n" in text
    log, _ = opstudy.run_deck(text.replace(".temp 125\n", f".temp {temp_c}\n"), tmp_path / f"at_{temp_c}", SPICEINIT)
    print(f"diode at {temp_c} C: {log.count(chr(10))} log lines")
    return log, opstudy.read_log(log)


def test_diode_at_27_c_is_found_by_newton(tmp_path, monkeypatch):
    log, outcome = run_diode(tmp_path, monkeypatch, 27)
    assert outcome.stage == "newton"
    assert not outcome.nan
    assert 0.90 < outcome.figures["opstudy_out"] < 0.97


def test_diode_at_125_c_needs_gmin_stepping_after_nan(tmp_path, monkeypatch):
    _, cold = run_diode(tmp_path, monkeypatch, 27)
    log, hot = run_diode(tmp_path, monkeypatch, 125)
    assert hot.stage == "dynamic_gmin"
    assert hot.nan
    assert log.index(opstudy.NAN_MESSAGE) < log.index("Note: Starting dynamic gmin stepping")
    assert 0.84 < hot.figures["opstudy_out"] < cold.figures["opstudy_out"]


# Reordering

@pytest.fixture
def extraction():
    return opstudy.read_extraction(STUDY_CASES / "extracted_small.spice")


def written(tmp_path, extraction, name):
    path = tmp_path / name
    path.write_text(extraction.text())
    return opstudy.read_extraction(path)


def test_labelled_nets_and_ports_are_not_internal(extraction):
    assert extraction.labelled() == {"c1", "e1", "e2", *opstudy.PORTS}
    assert {"g", "vss__label15xt57", "net_61_6_200_235"} <= extraction.internal()
    assert not extraction.internal() & ({"0"} | extraction.labelled())


def test_seed_zero_is_the_netlist_as_extracted(extraction):
    same, mapping = opstudy.reorder(extraction, 0)
    assert same == extraction
    assert all(old == new for old, new in mapping.items())


@pytest.mark.parametrize("seed", [1, 7])
def test_reordering_keeps_the_circuit(tmp_path, extraction, seed):
    reordered, mapping = opstudy.reorder(extraction, seed)
    back = {new: old for old, new in mapping.items()}
    read = written(tmp_path, reordered, f"seed_{seed}.spice")
    assert read.ports == extraction.ports
    assert read.labelled() == extraction.labelled()
    restored = sorted(opstudy.Element(element.name, tuple(back.get(node, node) for node in element.nodes),
                                      element.rest).line() for element in read.elements)
    assert restored == sorted(element.line() for element in extraction.elements)


def test_reordering_changes_order_and_names(extraction):
    reordered, mapping = opstudy.reorder(extraction, 1)
    assert [element.name for element in reordered.elements] != [element.name for element in extraction.elements]
    assert any(old != new for old, new in mapping.items())


def test_reordering_differs_between_seeds(extraction):
    texts = {seed: opstudy.reorder(extraction, seed)[0].text() for seed in (0, 1, 2)}
    assert len(set(texts.values())) == 3


def test_reordering_repeats_for_one_seed(extraction):
    assert opstudy.reorder(extraction, 5)[0].text() == opstudy.reorder(extraction, 5)[0].text()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(opstudy.OpStudyError, match="missing"):
        opstudy.read_extraction(tmp_path / "absent.spice")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends embedded_amp\n", ""), "no whole"),
    (lambda text: text.replace("Rw0 c1", "Q9 c1"), "kind"),
    (lambda text: text.replace("in out vref_in", "in vref_in out"), "ports"),
    (lambda text: text.replace("Rw1 t2 t2__label14xt0 43.2948", "Rw1 t2"), "cut short"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    path = tmp_path / "garbled.spice"
    path.write_text(change((STUDY_CASES / "extracted_small.spice").read_text()))
    with pytest.raises(opstudy.OpStudyError, match=message):
        opstudy.read_extraction(path)


# Logs

@pytest.mark.parametrize("name, stage, nan", [
    ("log_newton.log", "newton", False),
    ("log_dynamic_gmin.log", "dynamic_gmin", True),
    ("log_true_gmin.log", "true_gmin", True),
    ("log_optran.log", "optran", True),
    ("log_lost.log", "lost", True),
])
def test_log_names_the_stage_that_found_the_point(name, stage, nan):
    outcome = opstudy.read_log((STUDY_CASES / name).read_text())
    assert outcome.stage == stage
    assert outcome.nan == nan
    assert (outcome.figures == {}) == (stage == "lost")


def test_continuation_log_takes_the_last_stage_of_the_sweep():
    outcome = opstudy.read_log((STUDY_CASES / "log_continuation.log").read_text(), 15)
    assert outcome.stage == "newton"
    assert outcome.figures["opstudy_points"] == 15


def test_log_with_fewer_points_than_the_sweep_fails():
    with pytest.raises(opstudy.OpStudyError, match="expected 16"):
        opstudy.read_log((STUDY_CASES / "log_continuation.log").read_text(), 16)


def garbled(name, change):
    return change((STUDY_CASES / name).read_text())


@pytest.mark.parametrize("name, change, message", [
    ("log_true_gmin.log", lambda text: text[:text.index("Note: True gmin stepping completed")], "ends"),
    ("log_true_gmin.log", lambda text: text.replace("Note: True gmin stepping completed", ""), "ends inside"),
    ("log_optran.log", lambda text: text.replace("Warning: source stepping failed", ""), "started while"),
    ("log_dynamic_gmin.log", lambda text: text.replace("Note: Starting dynamic gmin stepping", ""),
     "without having started"),
    ("log_dynamic_gmin.log", lambda text: text.replace("Using KLU as", "Using SPARSE as"), "SPARSE"),
    ("log_dynamic_gmin.log", lambda text: text.replace("Using KLU as Direct Linear Solver", ""), "no linear solver"),
    ("log_dynamic_gmin.log", lambda text: text.replace("opstudy_out = 8.683145e-01", "opstudy_out = 8.68x"),
     "not a number"),
    ("log_dynamic_gmin.log", lambda text: text.replace("opstudy_out = 8.683145e-01", ""), "opstudy_out"),
    ("log_dynamic_gmin.log", lambda text: text.replace("Note: Dynamic gmin stepping completed",
                                                       "Warning: Dynamic gmin stepping failed"), "none after it"),
    ("log_lost.log", lambda text: text.replace("opstudy-end", "opstudy_out = 0.8\nopstudy-end"), "aborted, yet"),
    ("log_newton.log", lambda text: text.replace("Circuit:", "Error: unknown subckt\nCircuit:"), "before"),
    ("log_newton.log", lambda text: "", "ends before"),
])
def test_garbled_or_cut_log_fails(name, change, message):
    with pytest.raises(opstudy.OpStudyError, match=message):
        opstudy.read_log(garbled(name, change))


# Bench points

def test_tail_point_is_the_transient_start():
    bench = opstudy.read_bench(STUDY_CASES / "bench_tail_short.sp")
    circuit, described = opstudy.operating_circuit(bench, "tran")
    assert "vunit unit 0 dc -1" in circuit
    assert "vcc vcc 0 dc {vdd}" in circuit
    assert "t = 0" in described
    assert bench.settings == ("set num_threads=1", "optran 1 1 1 100n 100u 2u", "set wr_singlescale")
    assert bench.first == "tran 10n 2.02e-05"


def test_ac_point_is_the_first_of_its_dc_sweep():
    bench = opstudy.read_bench(STUDY_CASES / "bench_ac_short.sp")
    circuit, described = opstudy.operating_circuit(bench, "first")
    assert "vsig sig 0 dc -0.002" in circuit
    assert "vsig = -0.002" in described


def test_source_without_a_known_start_fails():
    source = opstudy.parse_source("vx a 0 sffm(0 1 1k 5 100)")
    with pytest.raises(opstudy.OpStudyError, match="no start value"):
        opstudy.start_value(source)


@pytest.mark.parametrize("word, value", [("1n", 1e-9), ("2.5meg", 2.5e6), ("-0.0893365", -0.0893365), ("10uF", 1e-5)])
def test_spice_numbers(word, value):
    assert opstudy.spice_number(word) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(ValueError):
        opstudy.spice_number("1.2.3n")


def test_bench_without_analysis_fails(tmp_path):
    path = tmp_path / "bench.sp"
    text = (STUDY_CASES / "bench_ac_short.sp").read_text()
    path.write_text(text.replace("dc vsig -0.002 0.002 0.002\n", ""))
    with pytest.raises(opstudy.OpStudyError, match="no analysis"):
        opstudy.read_bench(path)


# Corners

def test_corners_of_the_limits_file():
    corners = {corner.name: corner for corner in opstudy.read_corners(ROOT / opstudy.LIMITS)}
    assert len(corners) == 7
    lines = corners["hbt_fast_res_high"].lib_lines(Path("/kit"))
    assert lines[:6] == [".lib /kit/cornerMOSlv.lib mos_fs", ".lib /kit/cornerMOShv.lib mos_fs",
                         ".lib /kit/cornerRES.lib res_wcs", ".lib /kit/cornerCAP.lib cap_typ",
                         ".lib /kit/cornerHBT.lib hbt_bcs", ".lib /kit/cornerDIO.lib dio_tt"]


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "x"\nprocess = "nokit"\n', "process"),
    ('[[corner]]\nname = "x"\nprocess = "tt"\nhbt = "fast"\n', "hbt"),
    ('kind = "analog"\n', "no corner"),
    ("[[corner\n", "Expected"),
])
def test_bad_corner_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(opstudy.OpStudyError, match=message):
        opstudy.read_corners(path)


def test_missing_limits_fails(tmp_path):
    with pytest.raises(opstudy.OpStudyError, match="missing"):
        opstudy.read_corners(tmp_path / "absent.toml")


# Odd points and the choice

def rows_of(outputs, method="baseline", stage="true_gmin"):
    return [{"method": method, "bench": "op", "corner": "typ", "seed": index, "stage": stage, "out": value,
             "seconds": 1.0, "nan": True} for index, value in enumerate(outputs)]


@pytest.mark.parametrize("offset, odd", [(1.0001e-3, True), (0.9999e-3, False), (-1.0001e-3, True)])
def test_odd_point_just_past_the_limit(offset, odd):
    rows = rows_of([0.8, 0.8, 0.8 + offset])
    opstudy.mark_odd(rows)
    assert [row["odd"] for row in rows] == [False, False, odd]


def result_of(lost_by_method, nodesets=False):
    rows = []
    for method, lost in lost_by_method.items():
        rows += rows_of([0.8] * (4 - lost), method) + rows_of([None] * lost, method, "lost")
    opstudy.mark_odd(rows)
    return {"rows": rows, "nodesets": {("op", "typ"): {}} if nodesets else {}}


@pytest.mark.parametrize("lost, chosen", [
    ({"baseline": 2, "itl": 1}, "itl"),
    ({"baseline": 1, "itl": 2}, "baseline"),
    ({"itl": 2, "baseline": 1}, "baseline"),
])
def test_choice_takes_the_fewest_lost(lost, chosen):
    assert opstudy.choose(result_of(lost), list(lost)) == chosen


@pytest.mark.parametrize("order", [["nodeset", "itl"], ["itl", "nodeset"]])
def test_choice_among_equals_takes_the_fewest_runs(order):
    result = result_of({"nodeset": 1, "itl": 1}, nodesets=True)
    assert opstudy.runs_per_point(result, "nodeset") > opstudy.runs_per_point(result, "itl")
    assert opstudy.choose(result, order) == "itl"


def test_unknown_method_fails():
    plan = opstudy.Plan(STUDY_CASES / "extracted_small.spice", 1, ["nokit"], ["op"], [], 1, "test")
    with pytest.raises(opstudy.OpStudyError, match="unknown method"):
        opstudy.study(plan)


# Report written again from saved results

def small_result():
    rows = rows_of([0.8, 0.8, 0.8], "baseline") + rows_of([None], "baseline", "lost")
    rows += rows_of([0.8] * 4, "nodeset-typ")
    opstudy.mark_odd(rows)
    return {"rows": rows, "described": {"op": "its first analysis (op)"}, "runs": 8, "seconds": 10.0,
            "labelled": ["c1", "out"], "cpu_seconds": 8.0, "nodesets": {("op", "typ"): {"xdut.c1": 2.41, "out": 0.81}}}


def test_report_is_written_again_from_saved_results(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(opstudy, "commit_name", lambda: "abc1234")
    (tmp_path / "signoff").mkdir()
    (tmp_path / opstudy.LIMITS).write_text((ROOT / opstudy.LIMITS).read_text())
    corners = [corner for corner in opstudy.read_corners(opstudy.LIMITS) if corner.name == "typ"]
    plan = opstudy.Plan(Path("cells.spice"), 4, ["baseline", "nodeset-typ"], ["op"], corners, 1, "op-study test")
    opstudy.save_result(small_result(), plan, "abc1234", "0" * 64)
    opstudy.rewrite_report("op-study --report-only")
    text = (tmp_path / opstudy.DOC).read_text()
    assert "is `nodeset-typ`" in text
    assert ".nodeset v(xdut.c1)=2.41" in text
    assert "| baseline | op | typ | 0 |" in text


def test_report_without_saved_results_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(opstudy.OpStudyError, match="missing"):
        opstudy.rewrite_report("op-study --report-only")


def test_garbled_saved_results_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / opstudy.WORK).mkdir(parents=True)
    (tmp_path / opstudy.WORK / "result.json").write_text('{"rows": [')
    with pytest.raises(opstudy.OpStudyError, match="cannot be read"):
        opstudy.rewrite_report("op-study --report-only")


def test_added_rows_replace_the_methods_rows(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    corners = [opstudy.Corner("typ", "tt")]
    plan = opstudy.Plan(Path("cells.spice"), 4, ["baseline", "nodeset-typ"], ["op"], corners, 1, "first")
    opstudy.save_result(small_result(), plan, "abc1234", "0" * 64)
    record, saved = opstudy.load_record()
    later = {"rows": rows_of([0.8, 0.8, 0.8, 0.8], "baseline"), "runs": 4, "seconds": 2.0, "cpu_seconds": 2.0,
             "nodesets": {}}
    added = opstudy.Plan(Path("cells.spice"), 4, ["baseline", "as-rendered"], ["op"], corners, 1, "second")
    together, merged_plan = opstudy.merged(record, saved, later, added, "def5678")
    assert opstudy.counts(together["rows"], "baseline")["lost"] == 0
    assert opstudy.counts(together["rows"], "nodeset-typ")["true_gmin"] == 4
    assert merged_plan.methods == ["baseline", "nodeset-typ", "as-rendered"]
    assert together["added"] == [{"command": "second", "commit": "def5678", "methods": ["baseline", "as-rendered"]}]
    assert together["runs"] == 12


def test_second_study_at_once_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with opstudy.study_lock():
        with pytest.raises(opstudy.OpStudyError, match="another op-study"):
            with opstudy.study_lock():
                pass
    with opstudy.study_lock():
        pass
