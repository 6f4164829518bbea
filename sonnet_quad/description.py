import math
import pathlib
import re
from dataclasses import dataclass

import yaml


POLE_TOLERANCE = 0.02
WHOLE_TOLERANCE = 1e-9
SENSES = ("lead", "lag")


class DescriptionError(ValueError):
    pass


@dataclass(frozen=True)
class Polyphase:
    name: str
    stages: int
    poles_mhz: tuple[float, ...]
    impedance_ohm: tuple[float, ...]
    unit_r_ohm: float
    unit_c_ff: float
    sense: str
    r_units: tuple[int, ...]
    c_units: tuple[int, ...]
    realized_poles_mhz: tuple[float, ...]


@dataclass(frozen=True)
class Mixer:
    switch_w_um: float
    switch_l_um: float
    fingers: int
    rf_bias_v: float


@dataclass(frozen=True)
class Buffer:
    current_ma: float
    load_ohm: float
    degeneration_ohm: float
    reference_ohm: float
    mirror_ratio: int
    mirror_w_um: float
    mirror_l_um: float
    replica_tail_ohm: float
    header_w_um: float
    header_l_um: float


@dataclass(frozen=True)
class Coupling:
    input_pf: float
    buffer_pf: float
    input_bias_ohm: float
    mixer_bias_ohm: float


@dataclass(frozen=True)
class Description:
    path: pathlib.Path
    qgen: Polyphase
    irpf: Polyphase
    mixer: Mixer | None = None
    buffer: Buffer | None = None
    coupling: Coupling | None = None

    def polyphase(self) -> tuple[Polyphase, ...]:
        return (self.qgen, self.irpf)

    def chain(self) -> tuple[Mixer, Buffer, Coupling]:
        """The mixer, buffer and coupling sections, which a chain analysis needs."""
        for name in CHAIN_SECTIONS:
            if getattr(self, name) is None:
                raise DescriptionError(f"{self.path}: {name}: missing section, needed by the chain analysis")
        return (self.mixer, self.buffer, self.coupling)


# SCHEMA

@dataclass(frozen=True)
class Field:
    kind: str                   # count, number, numbers or choice
    per: str = ""               # count key that sets a list length
    noun: str = ""              # plural used in a length message
    choices: tuple[str, ...] = ()


POLYPHASE_FIELDS = {
    "stages": Field("count"),
    "poles_mhz": Field("numbers", per="stages", noun="poles"),
    "impedance_ohm": Field("numbers", per="stages", noun="impedances"),
    "unit_r_ohm": Field("number"),
    "unit_c_ff": Field("number"),
    "sense": Field("choice", choices=SENSES),
}

MIXER_FIELDS = {
    "switch_w_um": Field("number"),
    "switch_l_um": Field("number"),
    "fingers": Field("count"),
    "rf_bias_v": Field("number"),
}

BUFFER_FIELDS = {
    "current_ma": Field("number"),
    "load_ohm": Field("number"),
    "degeneration_ohm": Field("number"),
    "reference_ohm": Field("number"),
    "mirror_ratio": Field("count"),
    "mirror_w_um": Field("number"),
    "mirror_l_um": Field("number"),
    "replica_tail_ohm": Field("number"),
    "header_w_um": Field("number"),
    "header_l_um": Field("number"),
}

COUPLING_FIELDS = {
    "input_pf": Field("number"),
    "buffer_pf": Field("number"),
    "input_bias_ohm": Field("number"),
    "mixer_bias_ohm": Field("number"),
}

SECTIONS = {
    "qgen": POLYPHASE_FIELDS,
    "irpf": POLYPHASE_FIELDS,
    "mixer": MIXER_FIELDS,
    "buffer": BUFFER_FIELDS,
    "coupling": COUPLING_FIELDS,
}

# A description of the polyphase cells alone leaves out all three; one of them calls for the others.
CHAIN_SECTIONS = ("mixer", "buffer", "coupling")


# YAML READER

class _Loader(yaml.SafeLoader):
    pass


def _mapping_without_duplicates(loader, node):
    seen = set()
    for key_node, _ in node.value:
        if not isinstance(key_node, yaml.ScalarNode) or key_node.tag == "tag:yaml.org,2002:merge":
            continue
        key = loader.construct_object(key_node)
        if key in seen:
            raise yaml.constructor.ConstructorError(
                None, None, f"duplicate key {key!r}", key_node.start_mark)
        seen.add(key)
    return loader.construct_mapping(node, deep=True)


_Loader.add_constructor(
    yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping_without_duplicates)

# PyYAML follows YAML 1.1 and reads 1e3 (no dot) as a string. Resolve it as a
# float so an exponent written without a dot is not reported as a wrong type.
_Loader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(r"^[-+]?(?:[0-9][0-9_]*)(?:\.[0-9_]*)?[eE][-+]?[0-9]+$"),
    list("-+0123456789"))


def _read(path: pathlib.Path):
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DescriptionError(f"{path}: cannot read: {error}") from error

    try:
        return yaml.load(text, Loader=_Loader)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f"line {mark.line + 1}, column {mark.column + 1}: " if mark else ""
        problem = getattr(error, "problem", None) or str(error)
        raise DescriptionError(f"{path}: {where}YAML parse error: {problem}") from error


# FIELD CHECKS

def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _positive(value, where: str) -> float:
    if not _is_number(value):
        raise DescriptionError(f"{where}: must be a number, got {value!r}")
    if not math.isfinite(value):
        raise DescriptionError(f"{where}: must be finite, got {value!r}")
    if value <= 0:
        raise DescriptionError(f"{where}: must be greater than zero, got {value!r}")
    return float(value)


def _field(value, field: Field, where: str, section: dict):
    if field.kind == "count":
        if not isinstance(value, int) or isinstance(value, bool):
            raise DescriptionError(f"{where}: must be an integer, got {value!r}")
        if value < 1:
            raise DescriptionError(f"{where}: must be at least 1, got {value!r}")
        return value

    if field.kind == "number":
        return _positive(value, where)

    if field.kind == "numbers":
        if not isinstance(value, list):
            raise DescriptionError(f"{where}: must be a list of numbers, got {value!r}")
        count = section[field.per]
        if len(value) != count:
            raise DescriptionError(f"{where}: {len(value)} {field.noun} for {count} {field.per}")
        return tuple(_positive(item, f"{where}[{index}]") for index, item in enumerate(value))

    if field.kind == "choice":
        if value not in field.choices:
            allowed = " or ".join(field.choices)
            raise DescriptionError(f"{where}: must be {allowed}, got {value!r}")
        return value

    raise AssertionError(f"unknown field kind {field.kind!r}")


def _same_keys(raw: dict, expected: dict, path: pathlib.Path, prefix: str, noun: str, optional=()):
    for key in raw:
        if key not in expected:
            allowed = ", ".join(expected)
            raise DescriptionError(f"{path}: {prefix}{key}: unknown {noun} (expected {allowed})")
    for key in expected:
        if key not in raw and key not in optional:
            raise DescriptionError(f"{path}: {prefix}{key}: missing {noun}")


def _section(raw, name: str, fields: dict, path: pathlib.Path) -> dict:
    if not isinstance(raw, dict):
        raise DescriptionError(f"{path}: {name}: must be a mapping of keys, got {raw!r}")

    _same_keys(raw, fields, path, f"{name}.", "key")

    # Count keys go first because list lengths are checked against them.
    order = sorted(fields, key=lambda key: fields[key].kind != "count")
    values = {}
    for key in order:
        values[key] = _field(raw[key], fields[key], f"{path}: {name}.{key}", values)
    return values


# POLYPHASE UNITS

def _polyphase(name: str, values: dict, path: pathlib.Path) -> Polyphase:
    unit_r = values["unit_r_ohm"]
    unit_c = values["unit_c_ff"] * 1e-15
    r_units, c_units, realized = [], [], []

    for stage, (pole_mhz, impedance) in enumerate(zip(values["poles_mhz"], values["impedance_ohm"])):
        ratio = impedance / unit_r
        count = round(ratio)
        if abs(ratio - count) > WHOLE_TOLERANCE * ratio:
            raise DescriptionError(
                f"{path}: {name}.impedance_ohm[{stage}]: {impedance:.12g} ohm is {ratio:.12g} "
                f"units of {unit_r:g} ohm, not a whole number")
        if count % 2:
            raise DescriptionError(
                f"{path}: {name}.impedance_ohm[{stage}]: {impedance:g} ohm is {count} "
                f"units of {unit_r:g} ohm, an odd count, and every arm is split into two halves")

        resistance = count * unit_r
        ideal_c = 1 / (2 * math.pi * resistance * pole_mhz * 1e6)
        units = max(1, round(ideal_c / unit_c))
        pole = 1 / (2 * math.pi * resistance * units * unit_c) / 1e6
        error = (pole - pole_mhz) / pole_mhz
        if abs(error) > POLE_TOLERANCE:
            raise DescriptionError(
                f"{path}: {name}.poles_mhz[{stage}]: {units} x {values['unit_c_ff']:g} fF "
                f"with {count} x {unit_r:g} ohm gives {pole:.4g} MHz for {pole_mhz:g} MHz "
                f"({error:+.2%}), outside {POLE_TOLERANCE:.0%}")

        r_units.append(count)
        c_units.append(units)
        realized.append(pole)

    return Polyphase(
        name=name,
        stages=values["stages"],
        poles_mhz=values["poles_mhz"],
        impedance_ohm=values["impedance_ohm"],
        unit_r_ohm=unit_r,
        unit_c_ff=values["unit_c_ff"],
        sense=values["sense"],
        r_units=tuple(r_units),
        c_units=tuple(c_units),
        realized_poles_mhz=tuple(realized),
    )


def _plain(kind):
    def build(name, values, path):
        return kind(**values)
    return build


BUILDERS = {
    "qgen": _polyphase,
    "irpf": _polyphase,
    "mixer": _plain(Mixer),
    "buffer": _plain(Buffer),
    "coupling": _plain(Coupling),
}


# LOAD

def load(path) -> Description:
    path = pathlib.Path(path)
    raw = _read(path)

    if not isinstance(raw, dict):
        raise DescriptionError(f"{path}: top level must be a mapping of sections, got {type(raw).__name__}")

    _same_keys(raw, SECTIONS, path, "", "section", optional=CHAIN_SECTIONS)
    given = [name for name in CHAIN_SECTIONS if name in raw]
    for name in CHAIN_SECTIONS:
        if given and name not in raw:
            raise DescriptionError(
                f"{path}: {name}: missing section ({given[0]} is given, and "
                f"{', '.join(CHAIN_SECTIONS[:-1])} and {CHAIN_SECTIONS[-1]} go together)")

    built = {}
    for name, fields in SECTIONS.items():
        if name not in raw:
            continue
        values = _section(raw[name], name, fields, path)
        built[name] = BUILDERS[name](name, values, path)

    return Description(path=path, **built)
