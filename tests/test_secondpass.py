"""Second pass tests"""

import copy
import dataclasses
import math
import pickle
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

from piecewise_band_sizer import measure, netlist, secondpass
from piecewise_band_sizer.kit import Kit
from piecewise_band_sizer.ngspice import NgspiceError
from piecewise_band_sizer.secondpass import CORNERS, ROWS, SecondPassError
from piecewise_band_sizer.spec import MARGIN_ROWS, SpecError, load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "embedded_amp.yaml"
SIZING = ROOT / "sizing" / "embedded_amp.yaml"
CASES = Path(__file__).resolve().parent / "cases"
ROW_BY_NAME = {row.name: row for row in ROWS}


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def sizing():
    return netlist.load_sizing(SIZING)


def locked_file(name: str) -> dict:
    return tomllib.loads((ROOT / "signoff" / name).read_text())


def safe_figures() -> dict:
    """Figures of every run, each halfway between its row's limits or well inside a one-sided one."""
    values = {}
    for row in ROWS:
        if row.min is not None and row.max is not None:
            values[row.key, row.bench] = (row.min + row.max) / 2
        elif row.min is not None:
            values[row.key, row.bench] = row.min * 1.5
        else:
            values[row.key, row.bench] = row.max / 2
    figures = {}
    for bench, corner, temp in secondpass.runs_needed():
        figures[bench, corner, temp] = {key: value for (key, owner), value in values.items() if owner == bench}
    return figures


def margins() -> dict:
    return {row.name: load_spec(SPEC).signoff_margin[row.name] for row in ROWS}


# Rows and corners against the locked files
def test_rows_equal_the_sign_off_files():
    rows = locked_file("embedded_amp.limits.toml")["spec"] + locked_file("embedded_amp.toml")["spec"]
    binding = [row for row in rows if not row.get("stretch") and "samples" not in row]
    print(f"binding rows: {' '.join(row['name'] for row in binding)}")
    assert [(row.name, row.figure, row.min, row.max, row.unit, list(row.temps_c)) for row in ROWS] == \
        [(row["name"], row["figure"], row.get("min"), row.get("max"), row["unit"], row["at"]["temp"])
         for row in binding]
    assert secondpass.SKIPPED_ROWS == tuple(row["name"] for row in rows if "samples" in row)
    assert tuple(row.name for row in ROWS) == MARGIN_ROWS


def test_corners_equal_the_locked_file():
    locked = locked_file("embedded_amp.limits.toml")["corner"]
    print(f"corners: {' '.join(corner['name'] for corner in locked)}")
    assert [dataclasses.astuple(corner) for corner in CORNERS] == \
        [(corner["name"], corner["process"], corner.get("hbt", "typ"), corner.get("res", "typ"),
          corner.get("cap", "typ")) for corner in locked]
    assert {corner["vdd"] for corner in locked} == {load_spec(SPEC).supply.nominal_v}


def test_every_run_once():
    runs = secondpass.runs_needed()
    print(f"{len(runs)} runs")
    assert len(runs) == len(set(runs)) == 7 * (5 + 5 + 5 + 3 + 5)
    folders = {secondpass.run_folder(Path("f"), *run) for run in runs}
    assert len(folders) == len(runs)
    assert secondpass.run_folder(Path("f"), "tail", "slow", 125) == Path("f/tail_slow_125")


# Worst of a row
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_least(order):
    values = dict(list({("typ", 27): 4.8, ("slow", 125): 4.3, ("fast", -40): 5.1}.items())[::order])
    place, worst = secondpass.worst_of(ROW_BY_NAME["bandwidth"], values)
    print(f"order {order}: {worst} at {place}")
    assert (place, worst) == (("slow", 125), 4.3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_the_greatest(order):
    values = dict(list({("typ", 27): 0.4, ("hbt_slow_res_low", 125): 1.93, ("fast", 0): 0.7}.items())[::order])
    place, worst = secondpass.worst_of(ROW_BY_NAME["step_tail"], values)
    print(f"order {order}: {worst} at {place}")
    assert (place, worst) == (("hbt_slow_res_low", 125), 1.93)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("low, high, expected", [(7.3, 8.8, 8.8), (7.1, 8.8, 7.1)])
def test_worst_of_a_two_sided_row_has_the_least_margin_left(order, low, high, expected):
    values = dict(list({("slow", -40): low, ("fast", 125): high, ("typ", 27): 8.0}.items())[::order])
    place, worst = secondpass.worst_of(ROW_BY_NAME["gain_dc"], values)
    print(f"order {order}: {worst} at {place}")
    assert worst == expected


def test_worst_of_nothing_fails():
    with pytest.raises(SecondPassError, match="no figure"):
        secondpass.worst_of(ROW_BY_NAME["bandwidth"], {})


# Margins
@pytest.mark.parametrize("row, value, refused", [
    ("step_tail", 1.701, True), ("step_tail", 1.699, False),
    ("bandwidth", 5.599, True), ("bandwidth", 5.601, False),
    ("gain_dc", 7.049, True), ("gain_dc", 8.951, True), ("gain_dc", 8.949, False),
])
def test_row_just_past_and_just_inside_its_margin(row, value, refused):
    figures = safe_figures()
    target = ROW_BY_NAME[row]
    figures[target.bench, "hbt_slow_res_low", 125][target.key] = value
    result = secondpass.judge(figures, margins(), len(figures))
    print(f"{row} {value}: {result['misses']}")
    assert bool(result["misses"]) == refused
    entry = result["rows"][row]
    assert (entry["worst"], entry["corner"], entry["temp_c"]) == (value, "hbt_slow_res_low", 125)
    assert entry["margin"] == margins()[row] and (entry["min"], entry["max"]) == (target.min, target.max)
    if refused:
        assert result["misses"][0].startswith(f"{row}: {value:.4g} {target.unit} at hbt_slow_res_low 125 C, ")


def fake_runs(monkeypatch, figures, failing=()):
    def run_bench(spec, kit, sizing, bench, corner, temp_c, folder, starts=None):
        if (bench, corner, temp_c) in failing:
            raise SecondPassError(f"{bench} at {corner} {temp_c:g} C in {folder}: NgspiceError: made to fail")
        return dict(figures[bench, corner, temp_c])
    monkeypatch.setattr(secondpass, "run_bench", run_bench)
    monkeypatch.setattr(secondpass, "bench_nodesets", lambda *arguments: {})


def test_second_pass_names_every_miss(monkeypatch, spec, tmp_path):
    figures = safe_figures()
    figures["tail", "hbt_slow_res_low", 125]["tail_pct"] = 1.93
    figures["ac", "slow", -40]["bw_ghz"] = 5.5
    fake_runs(monkeypatch, figures)
    lines = []
    with pytest.raises(SecondPassError) as caught:
        secondpass.second_pass(spec, None, {}, tmp_path, progress=lines.append)
    message = str(caught.value)
    print(message)
    assert "step_tail: 1.93 % at hbt_slow_res_low 125 C, above the limit 2 % less its margin 0.3 %" in message
    assert "bandwidth: 5.5 GHz at slow -40 C, below the limit 4 GHz plus its margin 1.6 GHz" in message
    assert caught.value.result["runs"] == 161
    assert len([line for line in lines if line.startswith("second pass: run ")]) == 161
    assert "8 of 10 binding rows" in lines[-1]


def test_second_pass_returns_worst_rows_through_an_executor(monkeypatch, spec, tmp_path):
    figures = safe_figures()
    figures["op", "fast", -40]["vce_xq2_v"] = 1.15
    fake_runs(monkeypatch, figures)
    lines = []
    with ThreadPoolExecutor(2) as executor:
        result = secondpass.second_pass(spec, None, {}, tmp_path, executor, progress=lines.append)
    print(lines[0], lines[-1], sep="\n")
    assert result["runs"] == 161 and result["rows"]["gain_vce_static"]["worst"] == 1.15
    assert (result["rows"]["gain_vce_static"]["corner"], result["rows"]["gain_vce_static"]["temp_c"]) == ("fast", -40)
    assert any("step_tail_mc" in note for note in result["notes"])
    assert lines[0].startswith("second pass: run 1/161 ")


def test_a_failed_run_is_never_a_pass(monkeypatch, spec, tmp_path):
    fake_runs(monkeypatch, safe_figures(), failing={("tail", "slow", 125)})
    with pytest.raises(SecondPassError) as caught:
        secondpass.second_pass(spec, None, {}, tmp_path, progress=print)
    print(caught.value)
    assert "1 of 161" in str(caught.value) and "tail at slow 125 C" in str(caught.value)
    assert caught.value.result["rows"]["step_tail"]["points"] == 34


def test_a_missing_margin_is_named(spec, tmp_path):
    partial = dict(spec.signoff_margin)
    del partial["trim_network"]
    with pytest.raises(SecondPassError, match="no margin for trim_network"):
        secondpass.second_pass(dataclasses.replace(spec, signoff_margin=partial), None, {}, tmp_path)


# Figures of a run
def op_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "deck.log")
    return tmp_path


def test_op_figures_are_read_from_the_log(tmp_path):
    figures = secondpass.measured("op", op_folder(tmp_path, "secondpass_op_good.txt"))
    assert figures["vce_xq2_v"] == 1.047837


@pytest.mark.parametrize("case, message", [
    ("secondpass_op_missing.txt", "vce_xq2_v was not printed"),
    ("secondpass_op_garbled.txt", "vce_xq2_v is not a number"),
    ("secondpass_op_nan.txt", "vce_xq2_v is not"),
])
def test_missing_or_garbled_op_figure_fails(tmp_path, case, message):
    with pytest.raises(measure.MeasureError, match=message) as caught:
        secondpass.measured("op", op_folder(tmp_path, case))
    print(caught.value)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError) as caught:
        secondpass.measured("tail", tmp_path)
    print(caught.value)


@pytest.mark.parametrize("value, message", [(None, "no figure vce_max_v"), (float("nan"), "not a finite"),
                                            ("1.3", "not a finite")])
def test_missing_or_garbled_measured_figure_fails(monkeypatch, tmp_path, value, message):
    figures = {"isupply_ma": 5.0, "swing_vpp": 0.43}
    if value is not None:
        figures["vce_max_v"] = value
    monkeypatch.setitem(measure.MEASUREMENTS, "step", lambda folder: dict(figures))
    with pytest.raises(measure.MeasureError, match=message):
        secondpass.measured("step", tmp_path)


def test_ac_fit_reads_the_candidate_not_the_committed_sizing(monkeypatch, tmp_path):
    seen = []

    def measure_ac(folder):
        seen.append(measure.SIZING)
        return {"gain_dc_db": 7.6, "gain_dev_db": 0.1, "bw_ghz": 9.0}
    monkeypatch.setattr(measure, "measure_ac", measure_ac)
    secondpass.measured("ac", tmp_path)
    print(f"q fit read {seen}")
    assert seen == [tmp_path / secondpass.SIZING_COPY]
    assert measure.SIZING == Path("sizing/embedded_amp.yaml")


def test_failed_ngspice_run_names_bench_corner_and_folder(monkeypatch, spec, kit, sizing, tmp_path):
    def failing(*arguments, **options):
        raise NgspiceError("ngspice exited 1")
    monkeypatch.setattr(secondpass, "ngspice_run", failing)
    folder = tmp_path / "step_fast_-40"
    with pytest.raises(SecondPassError) as caught:
        secondpass.run_bench(spec, kit, sizing, "step", "fast", -40, folder)
    print(caught.value)
    assert str(caught.value).startswith(f"step at fast -40 C in {folder}: NgspiceError: ngspice exited 1")


def test_unknown_corner_fails(spec, kit, sizing, tmp_path):
    with pytest.raises(SecondPassError, match="unknown corner 'nocorner'"):
        secondpass.run_bench(spec, kit, sizing, "op", "nocorner", 27, tmp_path / "op")


def test_deck_takes_the_corner_and_temperature(spec, kit, sizing):
    deck = secondpass.deck_text(spec, kit, sizing, "tail", "hbt_slow_res_low", 125)
    sections = [line.split()[-1] for line in deck.splitlines() if line.startswith(".lib ")]
    print(sections)
    assert sections == ["hbt_wcs", "res_bcs", "cap_typ", "mos_sf"]
    assert ".temp 125" in deck.splitlines() and "{vdd}" not in deck
    assert "vcc vcc 0 3.3" in deck and "Rroute_c2 c2_route c2" in deck


def test_run_arguments_pickle(spec, kit, sizing):
    spec_copy, kit_copy, sizing_copy, function = pickle.loads(pickle.dumps((spec, kit, sizing, secondpass.run_bench)))
    assert (spec_copy, kit_copy.root, sizing_copy, function) == (spec, kit.root, sizing, secondpass.run_bench)


# Margin field of the specification
def margin_variant(tmp_path, change) -> Path:
    data = copy.deepcopy(yaml.safe_load(SPEC.read_text()))
    change(data)
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


@pytest.mark.parametrize("change, field, message", [
    (lambda data: data.pop("signoff_margin"), "signoff_margin", "missing"),
    (lambda data: data.update(signoff_margin=None), "signoff_margin", "must be a mapping"),
    (lambda data: data["signoff_margin"].update(step_tail=-0.1), "signoff_margin.step_tail", "must not be negative"),
    (lambda data: data["signoff_margin"].update(step_tail=math.nan), "signoff_margin.step_tail", "must be finite"),
    (lambda data: data["signoff_margin"].update(step_tail=math.inf), "signoff_margin.step_tail", "must be finite"),
    (lambda data: data["signoff_margin"].update(step_tail="0.1"), "signoff_margin.step_tail", "expected a number"),
    (lambda data: data["signoff_margin"].update(step_tail=True), "signoff_margin.step_tail", "expected a number"),
    (lambda data: data["signoff_margin"].update(step_tal=0.1), "signoff_margin.step_tal", "not a binding row"),
])
def test_margin_field_refusals(tmp_path, change, field, message):
    with pytest.raises(SpecError) as caught:
        load_spec(margin_variant(tmp_path, change))
    print(caught.value)
    assert caught.value.field == field and message in caught.value.message
    assert f"{field}: " in str(caught.value)


def test_margin_of_zero_loads(tmp_path):
    spec = load_spec(margin_variant(tmp_path, lambda data: data["signoff_margin"].update(vce_max=0)))
    assert spec.signoff_margin["vce_max"] == 0.0 and isinstance(spec.signoff_margin["vce_max"], float)


# Real runs on the committed sizing
def test_op_at_typ_27(spec, kit, sizing, tmp_path):
    figures = secondpass.run_bench(spec, kit, sizing, "op", "typ", 27, tmp_path / "op_typ_27")
    predicted = sizing["bias"]["vce_gain_v"]
    print(f"op typ 27 C: vce_xq2 {figures['vce_xq2_v']:.4f} V, the sizing's {predicted:.4f} V")
    assert 0.8 <= figures["vce_xq2_v"] <= 1.2
    assert figures["vce_xq2_v"] == pytest.approx(predicted, abs=0.03)
    assert "TEMP = 27.0" in (tmp_path / "op_typ_27" / "deck.log").read_text()


def test_tail_at_the_centrings_worst_place_repeats_it(spec, kit, sizing, tmp_path):
    corner, temp, _ = sizing["figures"]["centred_tail_at"].split()
    figures = secondpass.run_bench(spec, kit, sizing, "tail", corner, float(temp), tmp_path / "tail")
    centred = sizing["figures"]["centred_tail_pct"]
    print(f"tail {corner} {temp} C: {figures['tail_pct']:.4f} %, the centring's {centred:.4f} %, "
          f"swing {figures['swing_vpp']:.4f} Vpp")
    assert figures["tail_pct"] == pytest.approx(centred, abs=0.002)
    assert 0.4 <= figures["swing_vpp"] <= 0.5


def test_tail_at_slow_125(spec, kit, sizing, tmp_path):
    folder = tmp_path / "tail_slow_125"
    figures = secondpass.run_bench(spec, kit, sizing, "tail", "slow", 125, folder)
    print(f"tail slow 125 C: {figures['tail_pct']:.4f} %, swing {figures['swing_vpp']:.4f} Vpp")
    assert 0 < figures["tail_pct"] < 2.0
    assert 0.4 <= figures["swing_vpp"] <= 0.5
    assert "TEMP = 125.0" in (folder / "deck.log").read_text()
    assert "Using SPARSE 1.3 as Direct Linear Solver" in (folder / "deck.log").read_text()


def test_ac_and_step_at_typ_27(spec, kit, sizing, tmp_path):
    ac = secondpass.run_bench(spec, kit, sizing, "ac", "typ", 27, tmp_path / "ac_typ_27")
    step = secondpass.run_bench(spec, kit, sizing, "step", "typ", 27, tmp_path / "step_typ_27")
    op = secondpass.run_bench(spec, kit, sizing, "op", "typ", 27, tmp_path / "op_typ_27")
    predicted_db = 20 * math.log10(sizing["figures"]["gain_dc"])
    print(f"ac typ 27 C: gain at dc {ac['gain_dc_db']:.4f} dB against the sizing's {predicted_db:.4f} dB, "
          f"bandwidth {ac['bw_ghz']:.3f} GHz, q {ac['q']:.3f} from the copy in the run folder")
    print(f"step typ 27 C: supply {step['isupply_ma']:.4f} mA against {op['isupply_ma']:.4f} mA static, "
          f"vce_max {step['vce_max_v']:.4f} V, swing {step['swing_vpp']:.4f} Vpp")
    assert ac["gain_dc_db"] == pytest.approx(predicted_db, abs=0.25)
    assert 4.0 < ac["bw_ghz"] < 20.0 and 0 < ac["gain_dev_db"] < 1.5
    assert (tmp_path / "ac_typ_27" / secondpass.SIZING_COPY).is_file()
    assert measure.SIZING == Path("sizing/embedded_amp.yaml")
    assert op["isupply_ma"] <= step["isupply_ma"] < op["isupply_ma"] + 1.0
    assert op["vce_xq2_v"] < step["vce_max_v"] < 1.5
    assert step["swing_vpp"] == pytest.approx(10 ** (ac["gain_dc_db"] / 20) * netlist.full_step_v(spec), rel=0.02)
