"""Corner table tests"""

import concurrent.futures
import copy
import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from piecewise_band_sizer import cli, corners, netlist, solver
from piecewise_band_sizer import equations as eq
from piecewise_band_sizer.kit import Kit
from piecewise_band_sizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "embedded_amp.yaml"
SIZING = ROOT / "sizing" / "embedded_amp.yaml"
LIMITS = ROOT / "signoff" / "embedded_amp.limits.toml"
TYPICAL = corners.Point("typ", "typ", "typ", "typ", "tt", 27.0)
SLOW = corners.Point("slow", "wcs", "wcs", "wcs", "ss", 27.0)


@pytest.fixture(scope="module")
def kit():
    return Kit(os.environ.get("PDK_ROOT", "/opt/pdk"))


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def sizing():
    return netlist.load_sizing(SIZING)


@pytest.fixture(scope="module")
def typical_rows(spec, kit, sizing, tmp_path_factory):
    folder = tmp_path_factory.mktemp("typical")
    print(f"running the typical point in {folder}")
    return corners.run_point(spec, kit, sizing, TYPICAL, folder)


@pytest.fixture(scope="module")
def typical(spec, typical_rows):
    return next(row for row in typical_rows if row["vdd_v"] == spec.supply.nominal_v)


def full_rows(spec, typical_row):
    """Every point of the table, each a copy of the typical row under its own name."""
    rows = []
    for point in corners.points():
        for supply in corners.supplies(spec):
            row = dict(typical_row)
            row.update(corner=point.corner, hbt=point.hbt, res=point.res, cap=point.cap, mos=point.mos,
                       temp_c=point.temp_c, vdd_v=supply)
            rows.append(row)
    return rows


@pytest.fixture
def table_path(spec, typical, tmp_path):
    path = tmp_path / "corners.csv"
    corners.write_table(path, full_rows(spec, typical), "sizing/embedded_amp.yaml", "0000000")
    return path


def edit_line(path: Path, match, change) -> None:
    lines = path.read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if index > 1 and match(line))
    lines[index] = change(lines[index])
    path.write_text("\n".join(lines) + "\n")


def set_field(line: str, column: str, value: str) -> str:
    fields = line.split(",")
    fields[corners.columns().index(column)] = value
    return ",".join(fields)


# Points

def test_locked_corners_equal_the_limits_file():
    entries = tomllib.loads(LIMITS.read_text())["corner"]
    locked = {entry["name"]: (entry.get("hbt", "typ"), entry.get("res", "typ"), entry.get("cap", "typ"),
                              entry["process"]) for entry in entries}
    print(f"{len(locked)} locked corners in {LIMITS.name}")
    assert locked == corners.LOCKED_CORNERS


def test_points_cover_every_library_combination_and_the_crossings():
    found = corners.corners()
    names = [entry[0] for entry in found]
    assert len(found) == 29 and len(set(names)) == 29
    assert len(corners.points()) == 145
    libraries = {entry[0]: entry[1:] for entry in found}
    for name, corner in corners.LOCKED_CORNERS.items():
        assert libraries[name] == corner
    assert libraries["hbt_wcs_res_typ_cap_bcs"] == ("wcs", "typ", "bcs", "ss")
    assert all(corners.MOS_OF_HBT[hbt] == mos for name, (hbt, _, _, mos) in libraries.items()
               if name not in ("hbt_slow_res_low", "hbt_fast_res_high"))


# Figures of one run, against hand figures and a second simulation

def test_transit_frequency_near_the_hand_figure(typical):
    # The op's cbe and cbc leave out the overlap and parasitic junctions and the series resistances'
    # delay, so the replica's f_T lies below gm/(2 pi (C_pi + C_mu)): 0.56 to 0.63 of it at typ and 27 C
    for npn in corners.SIGNAL_NPN:
        hand = typical[f"{npn}_gm_s"] / (2 * math.pi * (typical[f"{npn}_cpi_f"] + typical[f"{npn}_cmu_f"]))
        ratio = typical[f"{npn}_ft_hz"] / hand
        print(f"{npn}: f_T {typical[f'{npn}_ft_hz'] / 1e9:.1f} GHz, hand {hand / 1e9:.1f} GHz, ratio {ratio:.3f}")
        assert 0.5 < ratio < 1.0


def test_device_figures_against_a_second_characterisation(spec, kit, sizing, typical, tmp_path):
    # solver.characterise biases lone devices from ideal sources at the same currents
    devices = solver.characterise(kit, tmp_path, spec.supply.nominal_v, typical["q2_ic_a"], sizing["npn"]["q2"]["nx"],
                                  typical["q1_ic_a"], typical["q1r_ic_a"], sizing["bias"]["v_in_v"],
                                  sizing["bias"]["v_e2_v"] - typical["q2_ic_a"] * sizing["resistors"]["re1"]["ohm"])
    for npn, other in (("q1", "q1"), ("q2", "q2")):
        pairs = {"gm_s": f"{other}_gm", "beta": f"{other}_beta", "cpi_f": f"{other}_cbe", "cmu_f": f"{other}_cbc"}
        for column, key in pairs.items():
            print(f"{npn}_{column}: {typical[f'{npn}_{column}']:.5g} here, {devices[key]:.5g} alone")
            assert typical[f"{npn}_{column}"] == pytest.approx(devices[key], rel=0.03)
        assert typical[f"{npn}_rb_ohm"] == pytest.approx(solver.base_resistance(devices, other), rel=0.03)
        assert typical[f"{npn}_vbe_v"] == pytest.approx(devices[f"{other}_vbe"], abs=0.01)
    print(f"ron_ohm: {typical['ron_ohm']:.2f} here, {devices['ron']:.2f} alone")
    assert typical["ron_ohm"] == pytest.approx(devices["ron"], rel=0.05)


def test_device_figures_against_hand_figures(spec, sizing, typical):
    for npn in corners.NPN_INSTANCES:
        nx = sizing["npn"][npn]["nx"]
        ohmic = eq.ohmic_emitter_resistance(nx)
        base = eq.base_resistance(nx)
        print(f"{npn}: r_E {typical[f'{npn}_re_ohm']:.3f} against {ohmic:.3f} ohm, r_b {typical[f'{npn}_rb_ohm']:.2f} "
              f"against {base:.2f} ohm at zero bias")
        # self-heating of a few kelvin lowers r_E by under 1 % (xre = -0.42)
        assert typical[f"{npn}_re_ohm"] == pytest.approx(ohmic, rel=0.02)
        # the op's internal base resistance falls with the current, so r_b lies below its zero-bias value
        assert 0.6 * base < typical[f"{npn}_rb_ohm"] < base
        ideal = typical[f"{npn}_ic_a"] / eq.thermal_voltage(27.0)
        assert 0.75 * ideal < typical[f"{npn}_gm_s"] < 1.02 * ideal

    bias = sizing["bias"]
    assert typical["q2_ic_a"] == pytest.approx(bias["i_gain_a"], rel=0.03)
    assert typical["q2_vce_v"] == pytest.approx(bias["vce_gain_v"], abs=0.03)
    assert typical["isupply_a"] == pytest.approx(solver.supply_current(bias, 1.0), rel=0.03)
    assert typical["rppd_scale"] == pytest.approx(1.0, abs=0.02)
    assert typical["cmim_scale"] == pytest.approx(1.0, abs=0.02)


def test_rows_follow_the_supply(spec, typical_rows):
    low, nominal, high = typical_rows
    assert [row["vdd_v"] for row in typical_rows] == list(corners.supplies(spec))
    assert low["isupply_a"] < nominal["isupply_a"] < high["isupply_a"]
    assert low["q2_ic_a"] < nominal["q2_ic_a"] < high["q2_ic_a"]


# Runs that print too little

def test_run_without_a_figure_fails(spec, kit, sizing, tmp_path, monkeypatch):
    real = corners.deck

    def short_deck(*arguments):
        text, wanted = real(*arguments)
        return text.replace("print s1_q2_gm\n", ""), wanted

    monkeypatch.setattr(corners, "deck", short_deck)
    with pytest.raises(corners.CornerError, match="typ 27 C: figure s1_q2_gm was not printed"):
        corners.run_point(spec, kit, sizing, TYPICAL, tmp_path)


def test_figures_with_one_missing_fail(spec, sizing):
    figures = {name: 1.0 for name in corners.wanted_names(spec)}
    del figures["s2_cap_i"]
    with pytest.raises(corners.CornerError, match="printed no s2_cap_i"):
        corners.rows_from(figures, {}, spec, sizing, TYPICAL)


def test_model_card_without_a_parameter_fails():
    log = "".join(f"showmod_{npn}\n re 1\n rbx 2\n xre -0.42\n xrbx 0.9\n tnom 27\n" for npn in corners.NPN_INSTANCES)
    assert corners.model_cards(log)["q2"]["xrbx"] == 0.9
    with pytest.raises(corners.CornerError, match="no xrbx for q2r"):
        corners.model_cards(log.rsplit(" xrbx 0.9\n", 1)[0] + " tnom 27\n")


@pytest.mark.parametrize("order", [(5.0, 20.0), (20.0, 5.0)])
def test_transit_frequency_takes_the_point_nearest_a_gain_of_ten(order):
    figures = {f"s0_ft{index}_hz": 10.0 ** (9 + (index - 6) / 2) for index in corners.FT_POINTS}
    figures.update({f"s0_q1_h21_{index}": 100.0 for index in corners.FT_POINTS})
    figures["s0_q1_h21_7"], figures["s0_q1_h21_8"] = order
    nearer = 7 if order[0] == 5.0 else 8
    assert corners.transit_frequency(figures, "s0_", "q1") == figures[f"s0_q1_h21_{nearer}"] * \
        figures[f"s0_ft{nearer}_hz"]
    for index in corners.FT_POINTS:
        figures[f"s0_q1_h21_{index}"] = 2.9
    with pytest.raises(corners.CornerError, match="never between 3 and 30"):
        corners.transit_frequency(figures, "s0_", "q1")


# Table file

def test_table_loads(spec, table_path):
    table = corners.load_table(table_path, spec)
    assert len(table.rows) == 435 and len(table.points) == 435
    assert table.typical["corner"] == "typ" and table.typical["vdd_v"] == 3.3
    assert table.row("slow", -40, 3.135)["mos"] == "ss"
    assert isinstance(table.typical["q2_ic_a"], float)


def test_table_without_a_point_fails(spec, table_path):
    lines = table_path.read_text().splitlines()
    kept = [line for line in lines if not line.startswith("fast,") or ",125,3.465," not in line]
    table_path.write_text("\n".join(kept) + "\n")
    with pytest.raises(corners.CornerError, match=r"no row at corner fast, 125 C, 3.465 V"):
        corners.load_table(table_path, spec)


def test_table_without_a_corner_fails(spec, table_path):
    lines = table_path.read_text().splitlines()
    table_path.write_text("\n".join(line for line in lines if not line.startswith("hbt_slow_res_low,")) + "\n")
    with pytest.raises(corners.CornerError, match="no row at corner hbt_slow_res_low, -40 C, 3.135 V"):
        corners.load_table(table_path, spec)


@pytest.mark.parametrize("value, reason", [("nan", "not finite"), ("inf", "not finite"), ("-inf", "not finite"),
                                           ("1.2.3", "not a number"), ("", "not a number")])
def test_table_with_a_bad_value_fails(spec, table_path, value, reason):
    edit_line(table_path, lambda line: line.startswith("slow,") and ",0,3.3," in line,
              lambda line: set_field(line, "q2_re_ohm", value))
    with pytest.raises(corners.CornerError, match=f"column q2_re_ohm is .* at slow 0 C 3.3 V, {reason}"):
        corners.load_table(table_path, spec)


def test_table_with_an_unknown_column_fails(spec, table_path):
    text = table_path.read_text().replace(",isupply_a\n", ",isupply_ma\n", 1)
    table_path.write_text(text)
    with pytest.raises(corners.CornerError, match="unknown column isupply_ma"):
        corners.load_table(table_path, spec)


def test_table_with_a_wrong_first_line_fails(spec, table_path):
    text = table_path.read_text().replace("piecewise-band-sizer corners", "piecewise-band-sizer size", 1)
    table_path.write_text(text)
    with pytest.raises(corners.CornerError, match="first line"):
        corners.load_table(table_path, spec)


def test_table_with_a_corner_on_the_wrong_library_fails(spec, table_path):
    edit_line(table_path, lambda line: line.startswith("fast,"), lambda line: set_field(line, "mos", "ss"))
    with pytest.raises(corners.CornerError, match="corner fast at -40 C 3.135 V names bcs bcs bcs ss"):
        corners.load_table(table_path, spec)


def test_missing_table_fails_the_check(tmp_path, capsys):
    code = cli.main(["corners", str(SPEC), "--check", "--out", str(tmp_path / "none.csv"), "--jobs", "1"])
    printed = capsys.readouterr()
    assert code == 1
    assert "does not exist" in printed.err and printed.out.rstrip().endswith("corners-check: FAIL")


# Check against the committed table

@pytest.mark.parametrize("column, change, off", [
    ("q2_ic_a", 1.0101, True), ("q2_ic_a", 0.9899, True), ("q2_ic_a", 1.0099, False), ("q2_ic_a", 0.9901, False),
    ("cmim_scale", 1.0101, True), ("cmim_scale", 0.9901, False),
])
def test_check_limit_on_parameters(typical, column, change, off):
    fresh = dict(typical, **{column: typical[column] * change})
    misses = corners.compare(typical, fresh)
    assert [miss[0] for miss in misses] == ([column] if off else [])


@pytest.mark.parametrize("change, off", [(0.0101, True), (-0.0101, True), (0.0099, False), (-0.0099, False)])
def test_check_limit_on_voltages(typical, change, off):
    fresh = dict(typical, q2_vce_v=typical["q2_vce_v"] + change)
    assert [miss[0] for miss in corners.compare(typical, fresh)] == (["q2_vce_v"] if off else [])


@pytest.mark.parametrize("first, second", [(1.02, 1.005), (1.005, 1.02)])
def test_largest_offset_is_found_in_either_order(typical, first, second):
    fresh = dict(typical, q1_beta=typical["q1_beta"] * first, q3_beta=typical["q3_beta"] * second,
                 q1_vbe_v=typical["q1_vbe_v"] + (first - 1), q3_vbe_v=typical["q3_vbe_v"] + (second - 1))
    relative, volts = corners.largest_offsets(typical, fresh)
    larger = "q1" if first > second else "q3"
    assert relative[0] == f"{larger}_beta" and relative[1] == pytest.approx(0.02)
    assert volts[0] == f"{larger}_vbe_v" and volts[1] == pytest.approx(0.02)


@pytest.fixture(scope="module")
def check_rows(spec, kit, sizing, tmp_path_factory):
    folder = tmp_path_factory.mktemp("check")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as executor:
        return corners.build_table(spec, kit, sizing, corners.check_points(), executor, folder)


def card_exponent(name: str) -> float:
    # read the npn13G2 card itself rather than showmod
    text = (Kit(os.environ.get("PDK_ROOT", "/opt/pdk")).model_dir / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    card = text[text.index(".subckt npn13G2 "):text.index(".ends npn13G2")]
    return float(re.search(rf"^\+ {name} = (\S+)$", card, re.M).group(1))


def test_emitter_resistance_follows_the_card_exponent_over_temperature(spec, check_rows):
    exponent = card_exponent("xre")
    row = {(row["corner"], row["temp_c"]): row for row in check_rows if row["vdd_v"] == spec.supply.nominal_v}
    for corner in ("slow", "fast"):
        for npn in corners.NPN_INSTANCES:
            hot, cold = row[(corner, 125.0)][f"{npn}_re_ohm"], row[(corner, -40.0)][f"{npn}_re_ohm"]
            # self-heating of a few kelvin at each end moves the ratio by under 1 %
            hand = ((125 + 273.15) / (-40 + 273.15)) ** exponent
            print(f"{corner} {npn}: r_E {cold:.3f} ohm at -40 C, {hot:.3f} ohm at 125 C, ratio {hot / cold:.4f} "
                  f"against {hand:.4f} for xre {exponent:g}")
            assert hot / cold == pytest.approx(hand, rel=0.02)


def test_check_passes_its_own_runs_and_fails_a_moved_point(spec, kit, sizing, check_rows, tmp_path, capsys):
    rows = check_rows
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as executor:
        table = corners.Table(tmp_path / "table.csv", rows, [], spec.supply.nominal_v)
        assert corners.run_check(spec, kit, sizing, table, executor, tmp_path / "again")
        assert capsys.readouterr().out.rstrip().endswith("corners-check: PASS")

        moved = copy.deepcopy(rows)
        row = next(row for row in moved if row["corner"] == "slow" and row["temp_c"] == 125.0
                   and row["vdd_v"] == spec.supply.nominal_v)
        row["q2_ic_a"] *= 1.02
        table = corners.Table(tmp_path / "table.csv", moved, [], spec.supply.nominal_v)
        assert not corners.run_check(spec, kit, sizing, table, executor, tmp_path / "third")
    printed = capsys.readouterr().out
    print(printed)
    assert "off at slow 125 C 3.3 V: q2_ic_a" in printed
    assert printed.rstrip().endswith("corners-check: FAIL")


# Executors

def test_dask_cluster_gives_the_rows_of_the_process_pool(spec, kit, sizing, tmp_path):
    from distributed import LocalCluster
    table_points = [TYPICAL, SLOW]
    with corners.make_executor(2) as executor:
        pooled = corners.build_table(spec, kit, sizing, table_points, executor, tmp_path / "pool")
    with LocalCluster(n_workers=2, threads_per_worker=1, dashboard_address=None) as cluster:
        with corners.make_executor(scheduler=cluster.scheduler_address) as executor:
            clustered = corners.build_table(spec, kit, sizing, table_points, executor, tmp_path / "dask")
    workers = sorted(path.name for path in (tmp_path / "dask").iterdir())
    print(f"dask worker folders {workers}, pool folders {sorted(p.name for p in (tmp_path / 'pool').iterdir())}")
    assert workers and all(name.startswith("dask-") for name in workers)
    assert len(pooled) == 6
    assert clustered == pooled
