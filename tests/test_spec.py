"""Specification loader tests."""

import copy
import dataclasses
import tomllib
from pathlib import Path

import pytest
import yaml

from piecewise_band_sizer.spec import (
    CHARACTERISED_C,
    LOCKED_ROWS,
    STEP_TAIL_MAX_PCT,
    STEP_TAIL_ROW,
    Crossover,
    GainTransistor,
    Spec,
    SpecError,
    Supply,
    TemperatureRange,
    Trim,
    load_spec,
)

ROOT = Path(__file__).resolve().parents[1]
REAL_SPEC = ROOT / "specs" / "embedded_amp.yaml"
CASES = Path(__file__).resolve().parent / "cases"

DELETE = object()


def write_variant(tmp_path: Path, changes: dict) -> Path:
    data = copy.deepcopy(yaml.safe_load(REAL_SPEC.read_text()))

    # Apply each change by its dotted path
    for dotted, value in changes.items():
        *parents, leaf = dotted.split(".")
        node = data
        for name in parents:
            node = node[name]
        if value is DELETE:
            del node[leaf]
        else:
            node[leaf] = value

    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def refused_field(path: Path) -> str:
    with pytest.raises(SpecError) as caught:
        load_spec(path)
    print(f"refused: {caught.value}")
    assert caught.value.field in str(caught.value)
    return caught.value.field


# Real file
def test_real_spec_values():
    spec = load_spec(REAL_SPEC)
    assert spec == Spec(
        block="embedded_amp",
        kit="ihp-sg13g2",
        gain_dc_db=8.0,
        gain_dc_tolerance_db=1.0,
        source_resistance_ohm=50.0,
        load_capacitance_f=100.0e-15,
        supply=Supply(nominal_v=3.3, min_v=3.135, max_v=3.465, current_max_a=8.0e-3),
        temperature_c=TemperatureRange(min=-40.0, max=125.0),
        output_swing_vpp=0.4,
        input_dc_level="vref_in",
        gain_transistor=GainTransistor(nx_min=8, current_a=3.0e-3, vce_min_v=0.8, vce_max_v=1.2),
        vce_limit_v=1.5,
        crossover=Crossover(tau_min_s=10.0e-9, tau_max_s=50.0e-9),
        trim=Trim(bits=3),
        signoff_margin={"gain_dc": 0.05, "gain_deviation": 0.1, "bandwidth": 1.6, "supply_current": 0.2,
                        "vce_max": 0.02, "step_tail": 0.3, "gain_vce_static": 0.01, "trim_network": 0.05,
                        "full_swing": 0.002, "full_swing_step": 0.002},
    )
    assert isinstance(spec.gain_transistor.nx_min, int)
    assert isinstance(spec.supply.min_v, float)


def test_spec_is_frozen():
    spec = load_spec(REAL_SPEC)
    with pytest.raises(dataclasses.FrozenInstanceError):
        spec.supply.min_v = 3.0


def test_plain_numbers_load_as_numbers():
    spec = load_spec(CASES / "spec_plain_numbers.yaml")
    assert spec == load_spec(REAL_SPEC)
    assert isinstance(spec.gain_dc_db, float)
    assert spec.crossover.tau_min_s == 1e-8


# Missing, garbled and unknown
@pytest.mark.parametrize(
    "field",
    ["block", "kit", "gain_dc_tolerance_db", "supply", "supply.min_v", "gain_transistor.vce_max_v", "crossover",
     "trim.bits"],
)
def test_missing_field(tmp_path, field):
    assert refused_field(write_variant(tmp_path, {field: DELETE})) == field


def test_missing_file(tmp_path):
    with pytest.raises(SpecError, match="cannot read"):
        load_spec(tmp_path / "absent.yaml")


@pytest.mark.parametrize(
    "case, message",
    [
        ("spec_not_yaml.yaml", "not valid YAML"),
        ("spec_list.yaml", "must hold a mapping, got list"),
        ("spec_empty.yaml", "the file is empty"),
        ("spec_zero_bytes.yaml", "the file is empty"),
        ("spec_null.yaml", "must hold a mapping, got NoneType"),
        ("spec_scalar.yaml", "must hold a mapping, got str"),
        ("spec_duplicate_key.yaml", "duplicate key 'min_v'"),
        ("spec_not_utf8.yaml", "not UTF-8"),
    ],
)
def test_garbled_file(case, message):
    with pytest.raises(SpecError, match=message) as caught:
        load_spec(CASES / case)
    assert case in str(caught.value)


@pytest.mark.parametrize("field", ["notes", "supply.typ_v", "gain_transistor.nx_max"])
def test_unknown_key(tmp_path, field):
    assert refused_field(write_variant(tmp_path, {field: 1.0})) == field


# Wrong types
@pytest.mark.parametrize(
    "field, value",
    [
        ("supply.min_v", "3.135"),
        ("gain_dc_db", True),
        ("gain_dc_tolerance_db", "1.0"),
        ("vce_limit_v", None),
        ("gain_transistor.nx_min", 8.5),
        ("gain_transistor.nx_min", 8.0),
        ("gain_transistor.nx_min", True),
        ("trim.bits", "3"),
        ("kit", 5),
        ("input_dc_level", 1.2),
        ("supply", 3.3),
        ("temperature_c", [-40.0, 125.0]),
    ],
)
def test_wrong_type(tmp_path, field, value):
    assert refused_field(write_variant(tmp_path, {field: value})) == field


@pytest.mark.parametrize("field", ["gain_dc_db", "gain_dc_tolerance_db"])
@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_not_finite(tmp_path, field, value):
    assert refused_field(write_variant(tmp_path, {field: value})) == field


# Range rules, each just inside and just past its boundary
RANGE_CASES = [
    ("gain_dc_db", {"gain_dc_db": 1.5e-3, "gain_dc_tolerance_db": 1e-3}, {"gain_dc_db": 0.0}),
    ("gain_dc_db", {"gain_dc_db": 40.0}, {"gain_dc_db": 40.001}),
    ("gain_dc_tolerance_db", {"gain_dc_tolerance_db": 1e-3}, {"gain_dc_tolerance_db": 0.0}),
    ("gain_dc_tolerance_db", {"gain_dc_tolerance_db": 7.999}, {"gain_dc_tolerance_db": 8.0}),
    ("source_resistance_ohm", {"source_resistance_ohm": 1e-3}, {"source_resistance_ohm": 0.0}),
    ("load_capacitance_f", {"load_capacitance_f": 0.0}, {"load_capacitance_f": -1e-18}),
    (
        "supply.min_v",
        {"supply.min_v": 1e-3},
        {"supply.min_v": 0.0},
    ),
    (
        "supply.min_v",
        {"supply.min_v": 3.465, "supply.nominal_v": 3.465},
        {"supply.min_v": 3.466, "supply.nominal_v": 3.465},
    ),
    ("supply.nominal_v", {"supply.nominal_v": 3.465}, {"supply.nominal_v": 3.466}),
    ("supply.nominal_v", {"supply.nominal_v": 3.135}, {"supply.nominal_v": 3.134}),
    (
        "supply.current_max_a",
        {"supply.current_max_a": 1e-6, "gain_transistor.current_a": 1e-6},
        {"supply.current_max_a": 0.0},
    ),
    ("supply.current_max_a", {"supply.current_max_a": 3.0e-3}, {"supply.current_max_a": 2.999e-3}),
    ("temperature_c.min", {"temperature_c.min": 125.0}, {"temperature_c.min": 125.001}),
    ("temperature_c.min", {"temperature_c.min": -40.0}, {"temperature_c.min": -40.001}),
    ("temperature_c.max", {"temperature_c.max": 125.0}, {"temperature_c.max": 125.001}),
    ("output_swing_vpp", {"output_swing_vpp": 1e-3}, {"output_swing_vpp": 0.0}),
    (
        "vce_limit_v",
        {
            "vce_limit_v": 1e-3,
            "gain_transistor.vce_min_v": 1e-3,
            "gain_transistor.vce_max_v": 1e-3,
        },
        {"vce_limit_v": 0.0},
    ),
    ("gain_transistor.nx_min", {"gain_transistor.nx_min": 1}, {"gain_transistor.nx_min": 0}),
    ("gain_transistor.current_a", {"gain_transistor.current_a": 1e-6}, {"gain_transistor.current_a": 0.0}),
    ("gain_transistor.vce_min_v", {"gain_transistor.vce_min_v": 1e-3}, {"gain_transistor.vce_min_v": 0.0}),
    ("gain_transistor.vce_min_v", {"gain_transistor.vce_min_v": 1.2}, {"gain_transistor.vce_min_v": 1.201}),
    ("gain_transistor.vce_max_v", {"gain_transistor.vce_max_v": 1.5}, {"gain_transistor.vce_max_v": 1.501}),
    ("crossover.tau_min_s", {"crossover.tau_min_s": 1e-12}, {"crossover.tau_min_s": 0.0}),
    ("crossover.tau_min_s", {"crossover.tau_min_s": 49.9e-9}, {"crossover.tau_min_s": 50.0e-9}),
    ("trim.bits", {"trim.bits": 1}, {"trim.bits": 0}),
]


@pytest.mark.parametrize(
    "field, inside, past", RANGE_CASES, ids=[f"{case[0]}-{index}" for index, case in enumerate(RANGE_CASES)]
)
def test_range_boundary(tmp_path, field, inside, past):
    load_spec(write_variant(tmp_path, inside))
    assert refused_field(write_variant(tmp_path, past)) == field


@pytest.mark.parametrize(
    "field, value",
    [
        ("source_resistance_ohm", -50.0),
        ("gain_dc_tolerance_db", -1.0),
        ("gain_dc_db", 80.0),
        ("output_swing_vpp", -0.4),
        ("gain_transistor.vce_min_v", -0.1),
        ("crossover.tau_min_s", 60.0e-9),
        ("supply.min_v", 3.6),
        ("temperature_c.min", 150.0),
        ("block", ""),
    ],
)
def test_out_of_range(tmp_path, field, value):
    assert refused_field(write_variant(tmp_path, {field: value})) == field


def test_absurd_gain_is_refused_by_the_loader():
    case = CASES / "spec_gain_8000_db.yaml"
    with pytest.raises(SpecError) as caught:
        load_spec(case)
    message = str(caught.value)
    print(f"refused: {message}")
    assert caught.value.field == "gain_dc_db"
    assert str(case) in message and "gain_dc_db" in message
    assert "40 dB" in message and "8000 dB" in message


@pytest.mark.parametrize("gain, tolerance, refused", [(9.0, 8.0, False), (8.0, 9.0, True)])
def test_tolerance_against_gain_in_both_orders(tmp_path, gain, tolerance, refused):
    path = write_variant(tmp_path, {"gain_dc_db": gain, "gain_dc_tolerance_db": tolerance})
    if refused:
        assert refused_field(path) == "gain_dc_tolerance_db"
    else:
        assert load_spec(path).gain_dc_tolerance_db == tolerance


@pytest.mark.parametrize(
    "field, value",
    [("kit", "nokit"), ("input_dc_level", "vin_dc"), ("input_dc_level", "VREF_IN")],
)
def test_fixed_names(tmp_path, field, value):
    assert refused_field(write_variant(tmp_path, {field: value})) == field


def test_below_absolute_zero_is_named(tmp_path):
    path = write_variant(tmp_path, {"temperature_c.min": -273.16})
    with pytest.raises(SpecError, match="below absolute zero") as caught:
        load_spec(path)
    assert caught.value.field == "temperature_c.min"


# Cases a new user tried
def test_supply_limit_below_the_gain_transistor_is_refused():
    case = CASES / "spec_supply_current_1_ma.yaml"
    with pytest.raises(SpecError) as caught:
        load_spec(case)
    message = str(caught.value)
    print(f"refused: {message}")
    assert caught.value.field == "supply.current_max_a"
    assert str(case) in message and "1 mA" in message and "3 mA" in message


def test_temperature_past_the_locked_rows_is_refused():
    case = CASES / "spec_temperature_175_c.yaml"
    with pytest.raises(SpecError) as caught:
        load_spec(case)
    message = str(caught.value)
    print(f"refused: {message}")
    assert caught.value.field == "temperature_c.max"
    assert str(case) in message and "175 C" in message and "-40 to 125 C" in message
    assert "signoff/embedded_amp.limits.toml" in message


# Locked rows
def test_limits_equal_the_locked_rows():
    locked = tomllib.loads((ROOT / LOCKED_ROWS).read_text())
    temperatures = [corner["temp"] for corner in locked["corner"]]
    for row in locked["spec"]:
        temperatures += row.get("at", {}).get("temp", [])
    tails = [row["max"] for row in locked["spec"] if row["name"] == STEP_TAIL_ROW]
    print(f"locked temperatures {sorted(set(temperatures))} C, {STEP_TAIL_ROW} at most {tails} %")
    assert (min(temperatures), max(temperatures)) == CHARACTERISED_C
    assert tails == [STEP_TAIL_MAX_PCT]
