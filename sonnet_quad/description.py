import pathlib
import re
from dataclasses import dataclass

import yaml

from . import compiler
from .schema import DescriptionError, Field, Resistor, shown, value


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
    replica_feed: Resistor


@dataclass(frozen=True)
class Coupling:
    input_pf: float
    buffer_pf: float
    input_bias: Resistor
    mixer_bias: Resistor


@dataclass(frozen=True)
class Description:
    path: pathlib.Path
    sections: dict              # section name to checked values

    def __getattr__(self, name):
        given = self.__dict__.get("sections", {})
        if name in given or name in sections():
            return given.get(name)
        raise AttributeError(name)

    def cells(self):
        """(kind, section) of every cell the description asks for, in the registry's order."""
        return [(kind, self.sections[name]) for kind, name in compiler.cell_sections() if name in self.sections]

    def chain(self) -> tuple[Mixer, Buffer, Coupling]:
        """The mixer, buffer and coupling sections, which a chain analysis needs."""
        for name in CHAIN_SECTIONS:
            if self.sections.get(name) is None:
                raise DescriptionError(f"{self.path}: {name}: missing section, needed by the chain analysis")
        return (self.mixer, self.buffer, self.coupling)


# SCHEMA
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
    "replica_feed": Field("resistor"),
}

COUPLING_FIELDS = {
    "input_pf": Field("number"),
    "buffer_pf": Field("number"),
    "input_bias": Field("resistor"),
    "mixer_bias": Field("resistor"),
}


def _plain(kind):
    def build(name, values, path):
        return kind(**values)
    return build


# The chain sections feed the hand analysis until their cells are built.
CHAIN = {
    "mixer": (MIXER_FIELDS, _plain(Mixer)),
    "buffer": (BUFFER_FIELDS, _plain(Buffer)),
    "coupling": (COUPLING_FIELDS, _plain(Coupling)),
}
CHAIN_SECTIONS = tuple(CHAIN)


def sections():
    """Section name to (fields, loader): every cell kind's sections in the registry's order, then the chain."""
    found = {name: (kind.FIELDS, kind.section) for kind, name in compiler.cell_sections()}
    for name in CHAIN:
        if name in found:
            raise ValueError(f"{name} is a chain section and cannot be a cell kind's as well")
    found.update(CHAIN)
    return found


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

# NUMBERS
# PyYAML follows YAML 1.1, which reads 4:10 as 250, 0xFA and 2_50 as numbers, 017 as octal
# and 1e3 (no dot) as a string. Only plain decimal numbers are numbers here.
INT = re.compile(r"^[-+]?[0-9]+$")
FLOAT = re.compile(r"^[-+]?(?:[0-9]+\.[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$|^[-+]?[0-9]+[eE][-+]?[0-9]+$"
                   r"|^[-+]?\.(?:inf|Inf|INF)$|^\.(?:nan|NaN|NAN)$")
NUMBER_TAGS = ("tag:yaml.org,2002:int", "tag:yaml.org,2002:float")

_Loader.yaml_implicit_resolvers = {
    first: [(tag, pattern) for tag, pattern in resolvers if tag not in NUMBER_TAGS]
    for first, resolvers in yaml.SafeLoader.yaml_implicit_resolvers.items()
}
_Loader.add_implicit_resolver(NUMBER_TAGS[0], INT, list("-+0123456789"))
_Loader.add_implicit_resolver(NUMBER_TAGS[1], FLOAT, list("-+0123456789."))


def _decimal(loader, node):
    text = loader.construct_scalar(node)
    try:
        return int(text, 10)
    except ValueError as error:
        raise yaml.constructor.ConstructorError(None, None, f"cannot read {shown(text)}: {error}",
                                                node.start_mark) from None


_Loader.add_constructor(NUMBER_TAGS[0], _decimal)


def _read(path: pathlib.Path):
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DescriptionError(f"{path}: cannot read: {error}") from error

    try:
        return yaml.load(text, Loader=_Loader)
    except RecursionError:
        raise DescriptionError(f"{path}: YAML parse error: values nested too deep") from None
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f"line {mark.line + 1}, column {mark.column + 1}: " if mark else ""
        problem = getattr(error, "problem", None) or str(error)
        raise DescriptionError(f"{path}: {where}YAML parse error: {problem}") from error


# CHECKS

def _same_keys(raw: dict, expected: dict, path: pathlib.Path, prefix: str, noun: str, optional=()):
    for key in raw:
        if key not in expected:
            allowed = ", ".join(expected)
            named = key if isinstance(key, str) else shown(key)
            raise DescriptionError(f"{path}: {prefix}{named}: unknown {noun} (expected {allowed})")
    for key in expected:
        if key not in raw and key not in optional:
            raise DescriptionError(f"{path}: {prefix}{key}: missing {noun}")


def _section(raw, name: str, fields: dict, path: pathlib.Path) -> dict:
    if not isinstance(raw, dict):
        raise DescriptionError(f"{path}: {name}: must be a mapping of keys, got {shown(raw)}")

    defaults = tuple(key for key, field in fields.items() if field.default is not None)
    _same_keys(raw, fields, path, f"{name}.", "key", optional=defaults)

    # Count keys go first because list lengths are checked against them.
    order = sorted(fields, key=lambda key: fields[key].kind != "count")
    values = {}
    for key in order:
        if key not in raw:
            values[key] = fields[key].default
            continue
        values[key] = value(raw[key], fields[key], f"{path}: {name}.{key}", values)
    return values


# LOAD

def load(path, drawn=True) -> Description:
    """The checked description. With drawn, every cell section must also fit its layout, which the analysis of
    a description that is never built can leave out."""
    path = pathlib.Path(path)
    raw = _read(path)

    if not isinstance(raw, dict):
        raise DescriptionError(f"{path}: top level must be a mapping of sections, got {type(raw).__name__}")

    schema = sections()
    optional = CHAIN_SECTIONS + tuple(name for kind, name in compiler.cell_sections() if kind.OPTIONAL)
    _same_keys(raw, schema, path, "", "section", optional=optional)

    # chain sections go together
    given = [name for name in CHAIN_SECTIONS if name in raw]
    for name in CHAIN_SECTIONS:
        if given and name not in raw:
            raise DescriptionError(
                f"{path}: {name}: missing section ({given[0]} is given, and "
                f"{', '.join(CHAIN_SECTIONS[:-1])} and {CHAIN_SECTIONS[-1]} go together)")

    # sections in schema order
    loaded = {}
    for name, (fields, build) in schema.items():
        if name in raw:
            loaded[name] = build(name, _section(raw[name], name, fields, path), path)

    # cells that fit their layout
    if drawn:
        for kind, name in compiler.cell_sections():
            if name in loaded:
                kind.check_drawable(loaded[name], path)
    return Description(path=path, sections=loaded)
