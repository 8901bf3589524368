"""Design inputs of a block, with units"""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

PREFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9}
BASES = ("F", "V", "A", "Hz", "rtHz", "T", "m", "Ohm", "S", "J")
# Units that take no prefix
PLAIN = ("C", "%")

NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)\s*$")

# Each key's unit and the least value it may take; an empty unit is a plain number
POSITIVE, NONNEGATIVE, CELSIUS, COUNT = "positive", "non-negative", "above absolute zero", "a whole number from 1"
SECTIONS = {
    "sensor": {
        "cm": ("F", POSITIVE),
        "sensitivity": ("F/T", POSITIVE),
        "vbias": ("V", POSITIVE),
        "f0": ("Hz", POSITIVE),
        "full_scale": ("T", POSITIVE),
    },
    "system": {
        "bmin": ("T", POSITIVE),
        "bandwidth": ("Hz", POSITIVE),
    },
    "stage": {
        "cf": ("F", POSITIVE),
        "cc": ("F", POSITIVE),
        "cpar": ("F", NONNEGATIVE),
        "swing": ("V", POSITIVE),
        "corner_ratio": ("", POSITIVE),
        "loop_ratio": ("", POSITIVE),
        "feedback_resistors": ("", COUNT),
        "temperature": ("C", CELSIUS),
    },
}
OPTIONAL = {
    "input_pair": {
        "device": (str, None),
        "corner": (str, None),
        "l": ("m", POSITIVE),
        "id_w": ("A/m", POSITIVE),
        "vds": ("V", POSITIVE),
        "vsb": ("V", NONNEGATIVE),
    },
    "reference": {
        "source": (str, None),
        "tolerance": ("%", POSITIVE),
        "en": ("V/rtHz", POSITIVE),
        "ibias": ("A", POSITIVE),
        "i1": ("A", POSITIVE),
        "cf_max": ("F", POSITIVE),
    },
}


class SpecError(Exception):
    """A design input file that can't be used."""


def unit_scale(unit):
    """Return the base unit and the scale of a unit such as fF, aF/uT or nA/um."""
    if unit in ("", *PLAIN):
        return unit, 1.0
    if unit.startswith("1/"):
        base, scale = unit_scale(unit[2:])
        return f"1/{base}", 1 / scale
    bases, scale = [], 1.0
    for index, part in enumerate(unit.split("/")):
        if part in BASES:
            base, factor = part, 1.0
        elif part[:1] in PREFIXES and part[1:] in BASES:
            base, factor = part[1:], PREFIXES[part[:1]]
        else:
            raise ValueError(f"unknown unit {unit!r}")
        bases.append(base)
        scale = scale * factor if index == 0 else scale / factor
    return "/".join(bases), scale


def quantity(text, unit):
    """Read a value such as "600 fF" into SI units, checking its unit."""
    if unit == "":
        if isinstance(text, bool) or not isinstance(text, (int, float)):
            raise ValueError(f"{text!r} is not a plain number")
        value = float(text)
    else:
        if not isinstance(text, str):
            raise ValueError(f"{text!r} has no unit, expected a value in {unit}")
        match = NUMBER.match(text)
        if not match:
            raise ValueError(f"{text!r} is not a number with a unit")
        base, scale = unit_scale(match.group(2))
        if base != unit:
            raise ValueError(f"{text!r} is in {base or 'no unit'}, expected {unit}")
        value = float(match.group(1)) * scale
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    return value


def _bounded(value, bound):
    if bound == POSITIVE:
        return value > 0
    if bound == NONNEGATIVE:
        return value >= 0
    if bound == CELSIUS:
        return value > -273.15
    if bound == COUNT:
        return value >= 1 and value == int(value)
    return True


@dataclass
class Design:
    path: Path
    values: dict
    pair: dict | None
    reference: dict | None
    limits: Path | None


def section(path, name, entries, schema):
    """Read one table of a design input file against its schema."""
    if not isinstance(entries, dict):
        raise SpecError(f"{path}: [{name}] is not a table")
    unknown = sorted(set(entries) - set(schema))
    if unknown:
        raise SpecError(f"{path}: [{name}] has unknown keys {', '.join(unknown)}")
    values = {}
    for key, (unit, bound) in schema.items():
        if key not in entries:
            raise SpecError(f"{path}: [{name}] lacks {key}")
        if unit is str:
            if not isinstance(entries[key], str) or not entries[key]:
                raise SpecError(f"{path}: [{name}] {key} must be a name")
            values[key] = entries[key]
            continue
        try:
            values[key] = quantity(entries[key], unit)
        except ValueError as error:
            raise SpecError(f"{path}: [{name}] {key}: {error}") from None
        if not _bounded(values[key], bound):
            raise SpecError(f"{path}: [{name}] {key} = {entries[key]!r} must be {bound}")
    return values


def load(path):
    """Read a design input file into SI values."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"design input file {path} is missing")
    try:
        document = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path} can't be read: {error}") from None
    unknown = sorted(set(document) - set(SECTIONS) - set(OPTIONAL) - {"limits"})
    if unknown:
        raise SpecError(f"{path} has unknown entries {', '.join(unknown)}")

    values = {}
    for name, schema in SECTIONS.items():
        if name not in document:
            raise SpecError(f"{path} lacks the section [{name}]")
        values.update(section(path, name, document[name], schema))
    optional = {name: section(path, name, document[name], schema) if name in document else None
                for name, schema in OPTIONAL.items()}

    limits = document.get("limits")
    if limits is not None:
        if not isinstance(limits, str):
            raise SpecError(f"{path}: limits must be a path")
        limits = Path(os.path.normpath(path.parent / limits))
        if not limits.is_file():
            raise SpecError(f"{path}: the specification {limits} is missing")
    return Design(path, values, optional["input_pair"], optional["reference"], limits)
