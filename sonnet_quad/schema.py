import math
import reprlib
from dataclasses import dataclass


class DescriptionError(ValueError):
    pass


@dataclass(frozen=True)
class Field:
    kind: str                   # count, number, numbers, choice or resistor
    per: str = ""               # count key setting the length
    noun: str = ""              # plural for length messages
    choices: tuple[str, ...] = ()
    default: object = None      # taken when the key is left out; None makes the key required


# A YAML alias can nest one list a billion times over while the loaded value stays small,
# because every level shares the one below. A full repr of it never ends, so a message
# quotes only the first levels and items of a value.
_SHORT = reprlib.Repr()
_SHORT.maxlevel = 2
_SHORT.maxlist = _SHORT.maxtuple = _SHORT.maxdict = _SHORT.maxset = 4
_SHORT.maxstring = _SHORT.maxother = _SHORT.maxlong = 40


RESISTOR_DEVICES = ("rhigh", "rppd")
RESISTOR_KEYS = ("device", "ohm")


@dataclass(frozen=True)
class Resistor:
    device: str                 # kit resistor
    ohm: float                  # at the typical corner


def shown(value) -> str:
    return _SHORT.repr(value)


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def positive(value, where: str) -> float:
    if not _is_number(value):
        raise DescriptionError(f"{where}: must be a number, got {shown(value)}")
    if not math.isfinite(value):
        raise DescriptionError(f"{where}: must be finite, got {shown(value)}")
    if value <= 0:
        raise DescriptionError(f"{where}: must be greater than zero, got {shown(value)}")
    return float(value)


def value(raw, field: Field, where: str, section: dict):
    """One key's value checked against its field. List lengths are read from the counts in section."""
    if field.kind == "count":
        if not isinstance(raw, int) or isinstance(raw, bool):
            raise DescriptionError(f"{where}: must be an integer, got {shown(raw)}")
        if raw < 1:
            raise DescriptionError(f"{where}: must be at least 1, got {shown(raw)}")
        return raw

    if field.kind == "number":
        return positive(raw, where)

    if field.kind == "numbers":
        if not isinstance(raw, list):
            raise DescriptionError(f"{where}: must be a list of numbers, got {shown(raw)}")
        count = section[field.per]
        if len(raw) != count:
            raise DescriptionError(f"{where}: {len(raw)} {field.noun} for {count} {field.per}")
        return tuple(positive(item, f"{where}[{index}]") for index, item in enumerate(raw))

    if field.kind == "choice":
        if raw not in field.choices:
            allowed = " or ".join(field.choices)
            raise DescriptionError(f"{where}: must be {allowed}, got {shown(raw)}")
        return raw

    if field.kind == "resistor":
        if not isinstance(raw, dict):
            raise DescriptionError(f"{where}: must be a mapping of device and ohm, got {shown(raw)}")
        for key in raw:
            if key not in RESISTOR_KEYS:
                named = key if isinstance(key, str) else shown(key)
                raise DescriptionError(f"{where}.{named}: unknown key (expected {', '.join(RESISTOR_KEYS)})")
        for key in RESISTOR_KEYS:
            if key not in raw:
                raise DescriptionError(f"{where}.{key}: missing key")
        if raw["device"] not in RESISTOR_DEVICES:
            allowed = " or ".join(RESISTOR_DEVICES)
            raise DescriptionError(f"{where}.device: must be {allowed}, got {shown(raw['device'])}")
        return Resistor(raw["device"], positive(raw["ohm"], f"{where}.ohm"))

    raise AssertionError(f"unknown field kind {field.kind!r}")
