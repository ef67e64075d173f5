"""Block specification loader."""

from __future__ import annotations

import dataclasses
import math
import re
import typing
from dataclasses import dataclass
from pathlib import Path

import yaml

KIT_NAME = "ihp-sg13g2"
INPUT_DC_LEVEL = "vref_in"

# Temperatures of the locked sign-off rows and the limit of their step_tail row. They are kept here
# rather than read, because the qcheck tests run the tool in a copy of the project without signoff/,
# and a test holds them equal to the locked file.
LOCKED_ROWS = "signoff/embedded_amp.limits.toml"
CHARACTERISED_C = (-40.0, 125.0)
STEP_TAIL_ROW = "step_tail"
STEP_TAIL_MAX_PCT = 2.0

# Binding rows of the sign-off that the second pass judges, each of which takes a margin
MARGIN_ROWS = (
    "gain_dc",
    "gain_deviation",
    "bandwidth",
    "supply_current",
    "vce_max",
    "step_tail",
    "gain_vce_static",
    "trim_network",
    "full_swing",
    "full_swing_step",
)

# A resistively loaded gain cell gives less than its collector drop over V_T, about 42 dB on
# 3.3 V before any degeneration, and its follower only loses, so 40 dB bounds the field
GAIN_DC_MAX_DB = 40.0


class SpecError(ValueError):
    def __init__(self, field: str, message: str, source: str | Path | None = None):
        self.field = field
        self.message = message
        self.source = str(source) if source is not None else None
        prefix = f"{self.source}: " if self.source else ""
        location = f"{field}: " if field else ""
        super().__init__(f"{prefix}{location}{message}")


@dataclass(frozen=True)
class Supply:
    nominal_v: float
    min_v: float
    max_v: float
    current_max_a: float


@dataclass(frozen=True)
class TemperatureRange:
    min: float
    max: float


@dataclass(frozen=True)
class GainTransistor:
    nx_min: int
    current_a: float
    vce_min_v: float
    vce_max_v: float


@dataclass(frozen=True)
class Crossover:
    tau_min_s: float
    tau_max_s: float


@dataclass(frozen=True)
class Trim:
    bits: int


@dataclass(frozen=True)
class Spec:
    block: str
    kit: str
    gain_dc_db: float
    gain_dc_tolerance_db: float
    source_resistance_ohm: float
    load_capacitance_f: float
    supply: Supply
    temperature_c: TemperatureRange
    output_swing_vpp: float
    input_dc_level: str
    gain_transistor: GainTransistor
    vce_limit_v: float
    crossover: Crossover
    trim: Trim
    signoff_margin: dict[str, float]


# YAML loader
class _Loader(yaml.SafeLoader):
    pass


# Resolve 1e-9 as a float. PyYAML follows YAML 1.1, which wants a dot in the
# mantissa and would otherwise hand back the string "1e-9".
_Loader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(
        r"""^(?:[-+]?(?:[0-9][0-9_]*)\.[0-9_]*(?:[eE][-+]?[0-9]+)?
        |[-+]?(?:[0-9][0-9_]*)(?:[eE][-+]?[0-9]+)
        |\.[0-9_]+(?:[eE][-+]?[0-9]+)?
        |[-+]?\.(?:inf|Inf|INF)
        |\.(?:nan|NaN|NAN))$""",
        re.X,
    ),
    list("-+0123456789."),
)


def _construct_mapping(loader: _Loader, node: yaml.MappingNode, deep: bool = False):
    # Refuse repeated keys, which PyYAML would otherwise resolve silently to the last one
    seen: set = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if key in seen:
            raise yaml.constructor.ConstructorError(
                None, None, f"duplicate key {key!r}", key_node.start_mark
            )
        seen.add(key)
    return loader.construct_mapping(node, deep=deep)


_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _construct_mapping)


# Typed conversion
def _convert(value, kind, path: str):
    if dataclasses.is_dataclass(kind):
        return _build(kind, value, path)

    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(path, f"expected a number, got {type(value).__name__} {value!r}")
        if not math.isfinite(value):
            raise SpecError(path, f"must be finite, got {value!r}")
        return float(value)

    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise SpecError(path, f"expected an integer, got {type(value).__name__} {value!r}")
        return value

    if kind is str:
        if not isinstance(value, str):
            raise SpecError(path, f"expected a string, got {type(value).__name__} {value!r}")
        return value

    if typing.get_origin(kind) is dict:
        key_kind, value_kind = typing.get_args(kind)
        if not isinstance(value, dict):
            raise SpecError(path, f"must be a mapping, got {type(value).__name__}")
        return {_convert(key, key_kind, path): _convert(item, value_kind, _join(path, str(key)))
                for key, item in value.items()}

    raise TypeError(f"no conversion for {kind!r}")


def _build(cls, data, path: str):
    if not isinstance(data, dict):
        where = path or "the file"
        raise SpecError(path, f"{where} must be a mapping, got {type(data).__name__}")

    hints = typing.get_type_hints(cls)
    names = [field.name for field in dataclasses.fields(cls)]

    # Reject unknown keys
    for key in data:
        if key not in names:
            raise SpecError(_join(path, str(key)), "unknown key")

    # Convert every field
    values = {}
    for name in names:
        field_path = _join(path, name)
        if name not in data:
            raise SpecError(field_path, "missing")
        values[name] = _convert(data[name], hints[name], field_path)
    return cls(**values)


def _join(path: str, name: str) -> str:
    return f"{path}.{name}" if path else name


# Range rules
def _check(spec: Spec) -> None:
    def require(condition: bool, field: str, message: str) -> None:
        if not condition:
            raise SpecError(field, message)

    require(spec.block.strip() != "", "block", "must not be empty")
    require(spec.kit == KIT_NAME, "kit", f"must be {KIT_NAME!r}, got {spec.kit!r}")
    require(spec.gain_dc_db > 0, "gain_dc_db", f"must be above 0 dB, got {spec.gain_dc_db}")
    require(
        spec.gain_dc_db <= GAIN_DC_MAX_DB,
        "gain_dc_db",
        f"must be at most {GAIN_DC_MAX_DB:g} dB, the most a single embedded gain cell with its "
        f"follower can give on a few volts of supply, got {spec.gain_dc_db:g} dB",
    )
    require(
        spec.gain_dc_tolerance_db > 0,
        "gain_dc_tolerance_db",
        f"must be above 0 dB, got {spec.gain_dc_tolerance_db:g}",
    )
    require(
        spec.gain_dc_tolerance_db < spec.gain_dc_db,
        "gain_dc_tolerance_db",
        f"{spec.gain_dc_tolerance_db:g} dB is not below gain_dc_db ({spec.gain_dc_db:g} dB)",
    )
    require(
        spec.source_resistance_ohm > 0,
        "source_resistance_ohm",
        f"must be above 0, got {spec.source_resistance_ohm}",
    )
    require(
        spec.load_capacitance_f >= 0,
        "load_capacitance_f",
        f"must not be negative, got {spec.load_capacitance_f}",
    )

    supply = spec.supply
    require(supply.min_v > 0, "supply.min_v", f"must be above 0, got {supply.min_v}")
    require(
        supply.min_v <= supply.max_v,
        "supply.min_v",
        f"{supply.min_v} is above supply.max_v ({supply.max_v})",
    )
    require(
        supply.min_v <= supply.nominal_v <= supply.max_v,
        "supply.nominal_v",
        f"{supply.nominal_v} is outside {supply.min_v} to {supply.max_v}",
    )
    require(
        supply.current_max_a > 0,
        "supply.current_max_a",
        f"must be above 0, got {supply.current_max_a}",
    )
    require(
        supply.current_max_a >= spec.gain_transistor.current_a,
        "supply.current_max_a",
        f"{supply.current_max_a * 1e3:g} mA is below the {spec.gain_transistor.current_a * 1e3:g} mA that the "
        f"gain transistor alone draws (gain_transistor.current_a)",
    )

    temperature = spec.temperature_c
    require(
        temperature.min >= -273.15,
        "temperature_c.min",
        f"{temperature.min} is below absolute zero",
    )
    require(
        temperature.min <= temperature.max,
        "temperature_c.min",
        f"{temperature.min} is above temperature_c.max ({temperature.max})",
    )
    low, high = CHARACTERISED_C
    for name in ("min", "max"):
        value = getattr(temperature, name)
        require(
            low <= value <= high,
            f"temperature_c.{name}",
            f"{value:g} C lies outside {low:g} to {high:g} C, the temperatures of the locked rows in {LOCKED_ROWS}",
        )

    require(
        spec.output_swing_vpp > 0,
        "output_swing_vpp",
        f"must be above 0, got {spec.output_swing_vpp}",
    )
    require(
        spec.input_dc_level == INPUT_DC_LEVEL,
        "input_dc_level",
        f"must be {INPUT_DC_LEVEL!r}, got {spec.input_dc_level!r}",
    )

    require(spec.vce_limit_v > 0, "vce_limit_v", f"must be above 0, got {spec.vce_limit_v}")

    transistor = spec.gain_transistor
    require(
        transistor.nx_min >= 1,
        "gain_transistor.nx_min",
        f"must be at least 1, got {transistor.nx_min}",
    )
    require(
        transistor.current_a > 0,
        "gain_transistor.current_a",
        f"must be above 0, got {transistor.current_a}",
    )
    require(
        transistor.vce_min_v > 0,
        "gain_transistor.vce_min_v",
        f"must be above 0, got {transistor.vce_min_v}",
    )
    require(
        transistor.vce_min_v <= transistor.vce_max_v,
        "gain_transistor.vce_min_v",
        f"{transistor.vce_min_v} is above gain_transistor.vce_max_v ({transistor.vce_max_v})",
    )
    require(
        transistor.vce_max_v <= spec.vce_limit_v,
        "gain_transistor.vce_max_v",
        f"{transistor.vce_max_v} is above vce_limit_v ({spec.vce_limit_v})",
    )

    crossover = spec.crossover
    require(
        crossover.tau_min_s > 0,
        "crossover.tau_min_s",
        f"must be above 0, got {crossover.tau_min_s}",
    )
    require(
        crossover.tau_min_s < crossover.tau_max_s,
        "crossover.tau_min_s",
        f"{crossover.tau_min_s} is not below crossover.tau_max_s ({crossover.tau_max_s})",
    )

    require(spec.trim.bits >= 1, "trim.bits", f"must be at least 1, got {spec.trim.bits}")

    for row, margin in spec.signoff_margin.items():
        require(
            row in MARGIN_ROWS,
            f"signoff_margin.{row}",
            f"is not a binding row of {LOCKED_ROWS} or its project file, expected one of {', '.join(MARGIN_ROWS)}",
        )
        require(margin >= 0, f"signoff_margin.{row}", f"must not be negative, got {margin:g}")


def _holds_nothing(text: str) -> bool:
    # Tell blank, comment-only and bare "---" files from an explicit null
    node = yaml.compose(text, Loader=_Loader)
    return node is None or node.value == ""


def load_spec(path: str | Path) -> Spec:
    path = Path(path)

    # Read the file
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise SpecError("", f"cannot read: {error.strerror or error}", path) from error
    except UnicodeDecodeError as error:
        raise SpecError("", f"not UTF-8 text: {error}", path) from error

    # Parse the YAML
    try:
        data = yaml.load(text, Loader=_Loader)
    except yaml.YAMLError as error:
        raise SpecError("", f"not valid YAML: {error}", path) from error
    if data is None and _holds_nothing(text):
        raise SpecError("", "the file is empty, with no specification in it", path)
    if not isinstance(data, dict):
        raise SpecError("", f"must hold a mapping, got {type(data).__name__}", path)

    # Convert and range-check
    try:
        spec = _build(Spec, data, "")
        _check(spec)
    except SpecError as error:
        raise SpecError(error.field, error.message, path) from None
    return spec
