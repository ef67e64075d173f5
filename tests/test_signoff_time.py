"""Sign-off run time tests"""

import hashlib
import json
import os
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

import pytest

from piecewise_band_sizer import cli, signoff_time
from piecewise_band_sizer.signoff_time import SignoffTimeError, Span

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "signoff_time"
RUN = Path("build/signoff/embedded_amp")
PRINTED = Path("build/signoff.txt")
CONFIG = Path("signoff/embedded_amp.toml")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def write_case(name: str, folder: Path, durations: str | None = None) -> Path:
    """Write a case's files, then set each timed log's last change that many seconds after its birth."""
    case = tomllib.loads((CASES / f"{name}.toml").read_text())
    for path, text in case["files"].items():
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        (folder / path).write_text(text)
    for path, seconds in case.get("durations", {}).get(durations, {}).items():
        end = signoff_time.birth(folder / path) + round(seconds * 1e9)
        os.utime(folder / path, ns=(end, end))
    return folder


def collect(folder: Path):
    return signoff_time.collect(folder / RUN, folder / PRINTED, folder, CONFIG, progress=print)


def costs(record) -> dict[str, float]:
    return {cost.label: cost.core_seconds for cost in record.benches} | {cost.name: cost.core_seconds
                                                                       for cost in record.faults}


# Sums
def test_sums_equal_a_hand_count(tmp_path):
    print("test: ac outweighs tail; each bench, fault and total against the case's durations added by hand")
    record = collect(write_case("run", tmp_path, "ac_heavy"))
    found = costs(record)
    print(found)
    assert found["ac"] == pytest.approx(40.0 + 1.0 + 50.0 + 2.0)
    assert found["tail"] == pytest.approx(20.0 + 0.5)
    assert found["tail, samples of step_tail_mc"] == pytest.approx(10.0 + 0.25 + 12.0 + 0.25)
    assert found["op"] == pytest.approx(3.0)
    assert record.bench_core_seconds == pytest.approx(93.0 + 20.5 + 22.5 + 3.0)

    # the patch holds no core, the build one, and the check run its -j 1
    assert found["ce_times_three_tail"] == pytest.approx(0 * 0.5 + 1 * 3.0 + 1 * 10.0)
    assert found["solver_re1_twice_rs"] == pytest.approx(2.5)
    assert found["clean-5d41402a"] == pytest.approx(1.5)
    assert record.fault_core_seconds == pytest.approx(13.0 + 2.5 + 1.5)
    assert [len(cost.runs) for cost in record.faults] == [1, 0, 0]

    ac = next(cost for cost in record.benches if cost.label == "ac")
    assert (ac.ngspice_seconds, ac.post_seconds) == (pytest.approx(90.0), pytest.approx(3.0))

    text = signoff_time.render(record, None, "abc1234", "piecewise-band-sizer signoff-time", "abc1234", 32)
    assert "| ac | 2 | 90.0 | 3.0 | 93.0 | 52.0 | slow_temp_125 |" in text
    assert "| all | 6 | 135.0 | 4.0 | 139.0 | | |" in text
    assert "| all | | | 1 | | | 17.0 |" in text
    assert "| spec | pass | 4 of 4 | 31 |" in text
    assert "| goals | n/a | | |" in text
    assert "were not compared on this sign-off run" in text


def test_largest_bench_and_fault_in_both_orders(tmp_path):
    print("test: the largest entry follows whichever bench and fault cost more")
    heavy_ac = signoff_time.render(collect(write_case("run", tmp_path / "ac", "ac_heavy")), None, "a", "c", "a", 32)
    heavy_tail = signoff_time.render(collect(write_case("run", tmp_path / "tail", "tail_heavy")), None, "a", "c", "a",
                                     32)
    assert "The largest entry is ac, 93.0 of the 139.0 core-seconds of the benches." in heavy_ac
    assert "The largest entry is tail, 61.0 of the 98.5 core-seconds of the benches." in heavy_tail
    assert "The largest entry is ce_times_three_tail, 13.0 of the 17.0 core-seconds of the faults." in heavy_ac
    assert "The largest entry is solver_re1_twice_rs, 20.0 of the 34.5 core-seconds of the faults." in heavy_tail

    # the longest run of the ac bench moves with it
    assert "| ac | 2 | 90.0 | 3.0 | 93.0 | 52.0 | slow_temp_125 |" in heavy_ac
    assert "| ac | 2 | 11.0 | 1.0 | 12.0 | 6.5 | typ_temp_27 |" in heavy_tail


def test_peak_counts_cores_held_at_once():
    print("test: overlapping runs add their cores; a run that ends as another starts does not overlap it")
    assert signoff_time.peak([(Span(0, 10), 1), (Span(5, 15), 2)]) == 3
    assert signoff_time.peak([(Span(5, 15), 2), (Span(0, 10), 1)]) == 3
    assert signoff_time.peak([(Span(0, 10), 1), (Span(10, 20), 1)]) == 1
    assert signoff_time.peak([(Span(0, 10), 0), (Span(0, 10), 1)]) == 1


def test_core_count_not_given_is_the_peak_at_least(tmp_path):
    record = collect(write_case("run", tmp_path, "ac_heavy"))
    text = signoff_time.render(record, None, "a", "c", "a", None)
    assert f"signoff does not record its core count, and at most {record.peak_cores} of the runs" in text
    assert f"so it had at least {record.peak_cores}." in text


def test_cores_below_the_peak_fail(tmp_path):
    print("test: --cores one below the runs seen at once is refused, and at the peak it is taken")
    folder = write_case("run", tmp_path, "ac_heavy")
    record = collect(folder)
    subprocess.run(["git", "init", "-q"], cwd=folder, check=True)
    with pytest.raises(SignoffTimeError, match="held a core at once"):
        signoff_time.write(folder / "doc.md", folder / RUN, folder / PRINTED, folder, CONFIG, record.peak_cores - 1,
                           "c", progress=print)
    assert not (folder / "doc.md").exists()


def test_run_start_is_the_earliest_file(tmp_path):
    print("test: the run's start is the birth of its first file, whichever name that file has")
    for first, second in (("a.log", "b.log"), ("b.log", "a.log")):
        folder = tmp_path / first
        folder.mkdir()
        (folder / first).write_text("x")
        time.sleep(0.05)
        (folder / second).write_text("x")
        (folder / ".signoff").write_text("")
        assert signoff_time._first_birth(folder) == signoff_time.birth(folder / first)


# Times that cannot be read
def test_copied_folder_fails(tmp_path):
    print("test: a run folder copied with its old times has logs last written before they were made")
    folder = write_case("run", tmp_path / "first", "ac_heavy")
    log = folder / RUN / "spec/ac/typ_temp_27/run.log"
    born = signoff_time.birth(log)
    os.utime(log, ns=(born - 1, born - 1))
    with pytest.raises(SignoffTimeError, match=r"spec/ac/typ_temp_27/run.log: last written .* before it was made"):
        collect(folder)
    os.utime(log, ns=(born, born))
    assert signoff_time.span(log).seconds == 0.0


def test_missing_run_folder_fails(tmp_path):
    folder = write_case("run", tmp_path, "ac_heavy")
    shutil.rmtree(folder / RUN)
    with pytest.raises(SignoffTimeError, match="build/signoff/embedded_amp: no such run folder"):
        collect(folder)


def test_missing_bench_folder_fails(tmp_path):
    folder = write_case("run", tmp_path, "ac_heavy")
    shutil.rmtree(folder / RUN / "spec/op")
    with pytest.raises(SignoffTimeError, match="spec/op: no such run folder"):
        collect(folder)


def test_missing_fault_folder_fails(tmp_path):
    folder = write_case("run", tmp_path, "ac_heavy")
    shutil.rmtree(folder / RUN / "faults/solver_re1_twice_rs")
    with pytest.raises(SignoffTimeError, match="faults/solver_re1_twice_rs: no such run folder"):
        collect(folder)


def test_missing_printed_output_fails(tmp_path):
    folder = write_case("run", tmp_path, "ac_heavy")
    (folder / PRINTED).unlink()
    with pytest.raises(SignoffTimeError, match=r"signoff.txt: no such file"):
        collect(folder)


def test_missing_report_fails(tmp_path):
    folder = write_case("run", tmp_path, "ac_heavy")
    (folder / RUN / "report.json").unlink()
    with pytest.raises(SignoffTimeError, match="report.json: no such report"):
        collect(folder)


def test_run_folder_without_its_log_fails(tmp_path):
    folder = write_case("run", tmp_path, "ac_heavy")
    (folder / RUN / "spec/tail/typ_temp_27_sample_2/run.log").unlink()
    with pytest.raises(SignoffTimeError, match="typ_temp_27_sample_2: no run.log"):
        collect(folder)


def test_post_command_without_its_log_fails(tmp_path):
    folder = write_case("run", tmp_path, "ac_heavy")
    (folder / RUN / "spec/ac/slow_temp_125/post.log").unlink()
    with pytest.raises(SignoffTimeError, match="slow_temp_125/post.log: no such log"):
        collect(folder)


def test_check_run_without_its_cores_fails(tmp_path):
    folder = write_case("run", tmp_path, "ac_heavy")
    command = folder / RUN / "faults/ce_times_three_tail/run.log.cmd"
    command.write_text(command.read_text().replace(" -j 1", ""))
    with pytest.raises(SignoffTimeError, match=r"run.log.cmd: no '-j CORES'"):
        collect(folder)


def time_out(folder: Path, check: str, log: str, minutes: str) -> None:
    report = json.loads((folder / RUN / "report.json").read_text())
    report["checks"][check]["items"] = [{"name": "x", "status": "error", "text": f"signoff had not finished after "
                                         f"{minutes} minutes (patience = 3 triples every time-out); see {RUN}/{log}"}]
    (folder / RUN / "report.json").write_text(json.dumps(report))


def test_timed_out_fault_counts_its_time_out(tmp_path):
    print("test: a check run stopped at 1 minute counts 60 s, and its run that never started is allowed")
    folder = write_case("run", tmp_path, "ac_heavy")
    (folder / RUN / "faults/ce_times_three_tail/run/spec/tail/typ_temp_27/run.log").unlink()
    time_out(folder, "faults", "faults/ce_times_three_tail/run.log", "1")
    record = collect(folder)
    fault = next(cost for cost in record.faults if cost.name == "ce_times_three_tail")
    assert fault.core_seconds == pytest.approx(3.0 + 60.0)
    assert (len(fault.runs), fault.unstarted) == (0, 1)
    text = signoff_time.render(record, None, "a", "c", "a", 32)
    assert "run.log 60.0 s (timed out) | 0, 1 never started | 1 |" in text


def test_run_never_started_fails_where_nothing_timed_out(tmp_path):
    folder = write_case("run", tmp_path, "ac_heavy")
    (folder / RUN / "faults/ce_times_three_tail/run/spec/tail/typ_temp_27/run.log").unlink()
    time_out(folder, "faults", "faults/solver_re1_twice_rs/command.log", "1")
    with pytest.raises(SignoffTimeError, match="ce_times_three_tail/run/spec/tail/typ_temp_27: no run.log"):
        collect(folder)


def test_timed_out_bench_run_counts_its_time_out(tmp_path):
    print("test: an op run stopped at 0.5 minutes counts 30 s in place of its log's 3 s")
    folder = write_case("run", tmp_path, "ac_heavy")
    time_out(folder, "spec", "spec/op/typ_temp_27/run.log", "0.5")
    record = collect(folder)
    assert costs(record)["op"] == pytest.approx(30.0)
    assert "signoff stopped 1 runs at their time-out: op typ_temp_27." in signoff_time.render(record, None, "a", "c",
                                                                                               "a", 32)


def test_unlisted_fault_folder_fails(tmp_path):
    folder = write_case("run", tmp_path, "ac_heavy")
    (folder / RUN / "faults/unknown_fault").mkdir()
    with pytest.raises(SignoffTimeError, match="unknown_fault: a fault folder that the configuration does not list"):
        collect(folder)


# Printed output
@pytest.mark.parametrize("line", [
    "PASS  spec         4 of 4 items passed, 31.5 s",
    "PASS  spec         4 of four items passed, 31 s",
    "PASS  spec",
    "Traceback (most recent call last):",
])
def test_unparsed_check_line_fails(tmp_path, line):
    folder = write_case("run", tmp_path, "ac_heavy")
    text = (folder / PRINTED).read_text().replace("PASS  spec         4 of 4 items passed, 31 s", line)
    (folder / PRINTED).write_text(text)
    with pytest.raises(SignoffTimeError, match=r"signoff.txt line 4: cannot parse"):
        collect(folder)


def test_printed_output_without_a_verdict_fails(tmp_path):
    folder = write_case("run", tmp_path, "ac_heavy")
    text = (folder / PRINTED).read_text()
    (folder / PRINTED).write_text(text[:text.index("SIGNOFF PASS")])
    with pytest.raises(SignoffTimeError, match="no SIGNOFF verdict line"):
        collect(folder)


def test_garbled_report_fails(tmp_path):
    folder = write_case("run", tmp_path, "ac_heavy")
    (folder / RUN / "report.json").write_text('{"verdict": "PASS", "checks": ')
    with pytest.raises(SignoffTimeError, match="report.json: not JSON"):
        collect(folder)


@pytest.mark.parametrize("seconds, agrees", [(31.49, True), (30.5, False), (31.51, False)])
def test_printed_time_must_match_the_report(tmp_path, seconds, agrees):
    print(f"test: report.json {seconds} s against 31 s printed")
    folder = write_case("run", tmp_path, "ac_heavy")
    report = json.loads((folder / RUN / "report.json").read_text())
    report["checks"]["spec"]["seconds"] = seconds
    (folder / RUN / "report.json").write_text(json.dumps(report))
    if agrees:
        collect(folder)
    else:
        with pytest.raises(SignoffTimeError, match="prints 31 s for spec.*different runs"):
            collect(folder)


def test_printed_verdict_must_match_the_report(tmp_path):
    folder = write_case("run", tmp_path, "ac_heavy")
    report = json.loads((folder / RUN / "report.json").read_text())
    report["verdict"] = "FAIL"
    (folder / RUN / "report.json").write_text(json.dumps(report))
    with pytest.raises(SignoffTimeError, match="prints SIGNOFF PASS.*holds FAIL"):
        collect(folder)


# Commit of the run
def commit(folder: Path, text: str, stamp: int) -> str:
    (folder / "benches").mkdir(exist_ok=True)
    (folder / "benches/tail.sp").write_text(text)
    environment = os.environ | {"GIT_AUTHOR_DATE": f"@{stamp} +0000", "GIT_COMMITTER_DATE": f"@{stamp} +0000",
                                "GIT_AUTHOR_NAME": "test", "GIT_AUTHOR_EMAIL": "test@example.invalid",
                                "GIT_COMMITTER_NAME": "test", "GIT_COMMITTER_EMAIL": "test@example.invalid"}
    subprocess.run(["git", "add", "benches/tail.sp"], cwd=folder, check=True, env=environment)
    subprocess.run(["git", "commit", "-q", "-m", text], cwd=folder, check=True, env=environment)
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True, text=True,
                          check=True).stdout.strip()


def test_run_commit_is_the_one_the_run_started_on(tmp_path):
    print("test: the commit made last before the start; one a second after the start is not it")
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    first = commit(tmp_path, "first\n", 1_700_000_000)
    second = commit(tmp_path, "second\n", 1_700_000_100)
    sha = {text: hashlib.sha256(text.encode()).hexdigest() for text in ("first\n", "second\n", "third\n")}
    start, end = 1_700_000_100 * 10**9, 1_700_000_200 * 10**9
    untracked = {"build/gds/embedded_amp.gds": "0" * 64}
    same = "and its inputs when it ended (report.json) equal that commit's"

    assert signoff_time.run_commit(tmp_path, {"benches/tail.sp": sha["second\n"]} | untracked, start, end) == \
        f"{second}, {same}"
    assert signoff_time.run_commit(tmp_path, {"benches/tail.sp": sha["first\n"]}, start - 1, end) == f"{first}, {same}"
    assert signoff_time.run_commit(tmp_path, {"benches/tail.sp": sha["second\n"]}, start - 1, end) == \
        f"{first}. Its inputs when it ended (report.json) differ from that commit in benches/tail.sp, and equal " \
        f"those of {second}, so a file was changed while the run went on"
    assert signoff_time.run_commit(tmp_path, {"benches/tail.sp": sha["third\n"]}, start, end).endswith(
        "benches/tail.sp, and equal no commit of the last 50, so a file was changed while the run went on")
    with pytest.raises(SignoffTimeError, match="no input of the run is tracked"):
        signoff_time.run_commit(tmp_path, untracked, start, end)
    with pytest.raises(SignoffTimeError, match="lists no inputs"):
        signoff_time.run_commit(tmp_path, {}, start, end)
    with pytest.raises(SignoffTimeError, match="was made before the run started"):
        signoff_time.run_commit(tmp_path, {"benches/tail.sp": sha["first\n"]}, 1_600_000_000 * 10**9, end)


# Figures and solvers
def test_figures_as_signoff_reads_them():
    text = ("out_v = 1.100000e+00\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "gain = 2.5e+00 at= 1.0e+03\nout_v = 1.2\nmemory = 1024 bytes.\nvalue = 3.0,0.000000e+00\n")
    assert signoff_time.read_figures(text, "log") == {"out_v": 1.1, "gain": 2.5, "out_v#2": 1.2, "value": 3.0}
    for garbled in ("tail_pct = failed", "tail_pct = nan", "value = 3.0,1.0e+00"):
        with pytest.raises(SignoffTimeError, match="log: .* is printed as"):
            signoff_time.read_figures(garbled, "log")


def test_solver_decks():
    deck = "* title\n.option seed=1 reltol=1e-4\n.OPTIONS KLU\nr1 a 0 1\n.end\n"
    assert signoff_time.solver_deck(deck, "klu") == deck
    assert signoff_time.solver_deck(deck, "sparse") == "* title\n.option seed=1 reltol=1e-4\nr1 a 0 1\n.end\n"
    with pytest.raises(SignoffTimeError, match="no '.option klu' or 'option klu' line"):
        signoff_time.solver_deck(deck.replace(".OPTIONS KLU\n", ".option klu_extra\n"), "sparse")
    with pytest.raises(SignoffTimeError, match="sets no seed"):
        signoff_time.solver_deck(deck.replace("seed=1 ", ""), "klu")

    # the benches choose KLU in .control below 65 C; the Sparse run drops that line and keeps the rest
    control = "* title\n.option seed=1\nr1 a 0 1\n.control\nif $temp < 65\n  option klu pivrel=0.01\nend\nop\n.endc\n.end\n"
    assert signoff_time.solver_deck(control, "klu") == control
    assert signoff_time.solver_deck(control, "sparse") == control.replace("  option klu pivrel=0.01\n", "")


def solver_record(first: float, second: float) -> dict:
    def bench(value):
        return {"signoff": {"x": value}, "signoff_seconds": 3.0,
                "klu": {"seconds": 1.0, "processor_seconds": 1.0, "post_seconds": 0.1, "figures": {"x": value}},
                "sparse": {"seconds": 2.0, "processor_seconds": 2.0, "post_seconds": 0.1,
                           "figures": {"x": value * 1.001}}}
    record = {"core": 2, "benches": {"ac": bench(first), "tail": bench(second)}}
    record["benches"]["tail"]["sparse"]["figures"]["x"] = second * 1.01
    return record


def test_largest_solver_difference_in_both_orders():
    print("test: the largest relative difference names its bench whichever comes first")
    tail_worse = "\n".join(signoff_time.render_solvers(solver_record(1.0, 2.0)))
    assert "between the two solvers is 9.90e-03 (tail, x)" in tail_worse
    record = solver_record(1.0, 2.0)
    record["benches"] = dict(reversed(record["benches"].items()))
    assert "between the two solvers is 9.90e-03 (tail, x)" in "\n".join(signoff_time.render_solvers(record))
    record["benches"]["ac"]["sparse"]["figures"]["x"] = 1.02
    assert "between the two solvers is 1.96e-02 (ac, x)" in "\n".join(signoff_time.render_solvers(record))


def test_equal_figures_name_no_figure():
    record = solver_record(1.0, 2.0)
    for bench in record["benches"].values():
        bench["sparse"]["figures"] = dict(bench["klu"]["figures"])
    text = "\n".join(signoff_time.render_solvers(record))
    assert "Every figure is the same on both solvers" in text
    assert "| 1 | 0.00e+00 | all equal |" in text
    record["benches"]["tail"]["signoff"]["x"] = 2.002
    assert "differs from the figures that the sign-off run printed at the same point by at most 9.99e-04 (tail, x)" \
        in "\n".join(signoff_time.render_solvers(record))


def test_klu_and_sparse_runs_of_a_divider(tmp_path):
    print("test: one bench's deck on KLU and on Sparse, core 2, with its post script")
    folder = write_case("divider", tmp_path)
    compared = signoff_time.compare_solvers(folder / RUN, folder, CONFIG, KIT, 2, folder / "build/signoff_time",
                                            progress=print)
    divider = compared["benches"]["divider"]
    for solver, name in (("klu", "KLU"), ("sparse", "SPARSE 1.3")):
        log = (folder / f"build/signoff_time/divider/{solver}/run.log").read_text()
        assert f"Using {name} as Direct Linear Solver" in log
        assert divider[solver]["figures"] == {"out_v": pytest.approx(1.1), "out_ratio": pytest.approx(1 / 3, rel=1e-5)}
        assert divider[solver]["seconds"] > 0
    assert ".option klu" not in (folder / "build/signoff_time/divider/sparse/run.sp").read_text()
    assert divider["signoff"] == {"out_v": 1.1, "out_ratio": 0.333333}


def test_comparison_is_kept_only_for_the_same_decks(tmp_path):
    print("test: a recorded comparison is shown while the run's deck is the one it ran, and not after a change")
    folder = write_case("divider", tmp_path)
    configuration = signoff_time.read_configuration(folder, CONFIG)
    compared = signoff_time.compare_solvers(folder / RUN, folder, CONFIG, KIT, 2, folder / "build/signoff_time",
                                            progress=print)
    record = folder / "solvers.json"
    record.write_text(json.dumps(compared))
    assert signoff_time.read_solvers(record, folder / RUN, configuration) == json.loads(record.read_text())
    cells = folder / RUN / "spec/divider/typ_temp_27/cells.spice"
    cells.write_text(cells.read_text().replace("2k", "3k"))
    assert signoff_time.read_solvers(record, folder / RUN, configuration) is None
    assert signoff_time.read_solvers(folder / "none.json", folder / RUN, configuration) is None
    record.write_text('{"decks": ')
    with pytest.raises(SignoffTimeError, match="solvers.json: not JSON"):
        signoff_time.read_solvers(record, folder / RUN, configuration)


def test_deck_without_klu_fails(tmp_path):
    folder = write_case("divider", tmp_path)
    deck = folder / RUN / "spec/divider/typ_temp_27/run.sp"
    deck.write_text(deck.read_text().replace(".option klu\n", ""))
    with pytest.raises(SignoffTimeError, match="run.sp: the deck has no '.option klu' or 'option klu' line"):
        signoff_time.compare_solvers(folder / RUN, folder, CONFIG, KIT, 2, folder / "build/signoff_time",
                                     progress=print)


def test_post_that_sign_off_did_not_run_fails(tmp_path):
    folder = write_case("divider", tmp_path)
    (folder / RUN / "spec/divider/typ_temp_27/post.log.cmd").write_text("cd /project && bash -c 'python3 other.py'\n")
    with pytest.raises(SignoffTimeError, match="post.log.cmd: sign-off did not run the post script"):
        signoff_time.compare_solvers(folder / RUN, folder, CONFIG, KIT, 2, folder / "build/signoff_time",
                                     progress=print)


def test_failing_post_script_fails(tmp_path):
    folder = write_case("divider", tmp_path)
    (folder / "post.py").write_text("raise SystemExit(3)\n")
    with pytest.raises(SignoffTimeError, match="post.log: the post script of divider exited 3"):
        signoff_time.compare_solvers(folder / RUN, folder, CONFIG, KIT, 2, folder / "build/signoff_time",
                                     progress=print)


# Command
def test_command_names_the_missing_file(tmp_path, monkeypatch, capsys):
    folder = write_case("run", tmp_path, "ac_heavy")
    (folder / PRINTED).unlink()
    monkeypatch.chdir(folder)
    assert cli.main(["signoff-time", str(ROOT / "specs/embedded_amp.yaml"), "--cores", "32"]) == 1
    error = capsys.readouterr().err.strip()
    assert error == "error: build/signoff.txt: no such file (make signoff writes it)"
    assert not (folder / "doc/signoff_time.md").exists()


def test_command_writes_the_document(tmp_path, monkeypatch, capsys):
    print("test: the whole command in a project of its own, whose commit holds the run's input")
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    revision = commit(tmp_path, "* tail bench of the synthetic run\n.option klu\n.end\n", int(time.time()) - 5)
    folder = write_case("run", tmp_path, "ac_heavy")
    monkeypatch.chdir(folder)
    assert cli.main(["signoff-time", str(ROOT / "specs/embedded_amp.yaml"), "--cores", "32"]) == 0
    text = (folder / "doc/signoff_time.md").read_text()
    print(text)
    assert text.startswith("<!-- generated by piecewise-band-sizer signoff-time")
    assert f"The run started at commit {revision}, and its inputs when it ended" in text
    assert "It was given 32 cores (`--cores`)" in text
    assert "`piecewise-band-sizer signoff-time " in text and "--cores 32`" in text
