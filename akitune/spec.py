# ============================================================================
# spec.py   user specification of a filter block
# ============================================================================

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import spice

KITS     = ("sky130",)
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}
QUANTITY = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?) +(\S+)")

# A key maps to its kind: str for text, float for a bare number, int for a
# whole number, a unit for one quantity and [unit] for a pair of quantities.
LAYOUT = {
    "":            {"block": str, "kit": str, "limits": str},
    "filter":      {"cutoff": "Hz", "q": float, "gain": "dB", "c2": "F", "load": ["F"], "bits": int},
    "supply":      {"vdd": "V", "vdd_low": "V", "current_max": "A"},
    "common_mode": {"input": ["V"], "output": "V"},
    "margins":     {"saturation": "V", "window": "V", "phase": "deg", "cm_error": "V",
                    "node_rout": "Ohm", "card_scale": float},
}


class SpecError(Exception):
    pass


# ----------------------------------------------------------------------------
# Spec tree
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Filter:
    cutoff: float                  # Hz
    q:      float
    gain:   float                  # dB
    c2:     float                  # F, differential
    load:   tuple[float, float]    # F per side, least and most
    bits:   int


@dataclass(frozen=True)
class Supply:
    vdd:         float             # V
    vdd_low:     float             # V
    current_max: float             # A


@dataclass(frozen=True)
class CommonMode:
    input:  tuple[float, float]    # V, least and most
    output: float                  # V


@dataclass(frozen=True)
class Margins:
    saturation: float              # V
    window:     float              # V
    phase:      float              # deg
    cm_error:   float              # V
    node_rout:  float              # Ohm
    card_scale: float


@dataclass(frozen=True)
class Spec:
    block:       str
    kit:         str
    limits:      Path
    filter:      Filter
    supply:      Supply
    common_mode: CommonMode
    margins:     Margins
    corners:     tuple[spice.Corner, ...]


TABLES = {"filter": Filter, "supply": Supply, "common_mode": CommonMode, "margins": Margins}


# ----------------------------------------------------------------------------
# Quantities
# ----------------------------------------------------------------------------

def _text(raw):
    return json.dumps(raw, default=str)


def quantity(text, unit):
    """The SI value of a string such as "50 mV", refused unless its unit is unit."""
    match = QUANTITY.fullmatch(text) if isinstance(text, str) else None
    if not match:
        raise SpecError(f"expected a number, a space and {unit}, got {_text(text)}")
    prefix = match[2][:-len(unit)] if match[2].endswith(unit) else None
    if prefix not in PREFIXES:
        raise SpecError(f"expected a value in {unit}, got {_text(text)}")
    value = float(match[1]) * PREFIXES[prefix]
    if not math.isfinite(value):
        raise SpecError(f"{_text(text)} is not a finite value")
    return value


def show(value, unit):
    if unit in ("dB", "deg") or value == 0:
        return f"{value:g} {unit}"
    exponent = min(max(math.floor(math.log10(abs(value)) / 3) * 3, -15), 9)
    prefix = {math.floor(math.log10(scale) + 0.5): name for name, scale in PREFIXES.items()}[exponent]
    return f"{value / 10 ** exponent:.6g} {prefix}{unit}"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def _value(key, raw, kind):
    if kind is str:
        if not isinstance(raw, str) or not raw.strip():
            raise SpecError(f"{key}: expected text, got {_text(raw)}")
        return raw
    if kind is int:
        if type(raw) is not int:
            raise SpecError(f"{key}: expected a whole number, got {_text(raw)}")
        return raw
    if kind is float:
        if isinstance(raw, bool) or not isinstance(raw, (int, float)):
            raise SpecError(f"{key}: expected a bare number, got {_text(raw)}")
        return float(raw)
    if isinstance(kind, list):
        if not isinstance(raw, list) or len(raw) != 2:
            raise SpecError(f"{key}: expected two values in {kind[0]}, got {_text(raw)}")
        return tuple(_value(key, one, kind[0]) for one in raw)
    try:
        return quantity(raw, kind)
    except SpecError as error:
        raise SpecError(f"{key}: {error}") from None


def _flatten(table):
    values, written = {}, {}
    for section, kinds in LAYOUT.items():
        if section and section not in table:
            raise SpecError(f"{section}: missing table")
        found = table[section] if section else table
        if not isinstance(found, dict):
            raise SpecError(f"{section}: expected a table, got {_text(found)}")
        for name in found:
            if name not in kinds and not (section == "" and name in LAYOUT):
                raise SpecError(f"{section + '.' if section else ''}{name}: unknown key")
        for name, kind in kinds.items():
            key = f"{section}.{name}" if section else name
            if name not in found:
                raise SpecError(f"{key}: missing")
            written[key] = found[name]
            values[key] = _value(key, found[name], kind)
    return values, written


# ----------------------------------------------------------------------------
# Ranges
# ----------------------------------------------------------------------------

def _check(value, written):
    vdd = value["supply.vdd"]
    least, most = value["filter.load"]
    low, high = value["common_mode.input"]
    rules = [
        ("filter.cutoff",      value["filter.cutoff"] > 0,            "must be above zero"),
        ("filter.q",           0.5 <= value["filter.q"] <= 2,         "must lie from 0.5 to 2"),
        ("filter.c2",          value["filter.c2"] > 0,                "must be above zero"),
        ("filter.load",        least >= 0,                            "must not be negative"),
        ("filter.load",        least < most,                          "must be two increasing values"),
        ("filter.bits",        1 <= value["filter.bits"] <= 8,        "must lie from 1 to 8"),
        ("supply.vdd",         vdd > 0,                               "must be above zero"),
        ("supply.vdd_low",     value["supply.vdd_low"] > 0,           "must be above zero"),
        ("supply.vdd_low",     value["supply.vdd_low"] < vdd,         "must be below supply.vdd"),
        ("supply.current_max", value["supply.current_max"] > 0,       "must be above zero"),
        ("common_mode.input",  low < high,                            "must be two increasing values"),
        ("common_mode.input",  0 <= low and high <= vdd,              "must lie from 0 V to supply.vdd"),
        ("common_mode.output", 0 < value["common_mode.output"] < vdd, "must lie between 0 V and supply.vdd"),
        ("margins.saturation", value["margins.saturation"] > 0,       "must be above zero"),
        ("margins.window",     value["margins.window"] > 0,           "must be above zero"),
        ("margins.phase",      0 < value["margins.phase"] < 180,      "must lie between 0 and 180 deg"),
        ("margins.cm_error",   value["margins.cm_error"] > 0,         "must be above zero"),
        ("margins.node_rout",  value["margins.node_rout"] > 0,        "must be above zero"),
        ("margins.card_scale", 0 < value["margins.card_scale"] <= 1,  "must be above 0 and at most 1"),
    ]
    for key, met, rule in rules:
        if not met:
            raise SpecError(f"{key}: {rule}, got {_text(written[key])}")


def _corners(path, kit):
    if not path.is_file():
        raise SpecError(f"limits: no file {path}")
    try:
        named = spice.kit(path)
        found = spice.corners(path)
    except spice.SpiceError as error:
        raise SpecError(f"limits: {error}") from None
    if named != kit:
        raise SpecError(f"kit: {kit} differs from {named}, the kit of {path}")
    return tuple(found)


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

def load(path, root=None):
    """The spec at path, with the limits file taken relative to root (default: the working folder)."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"cannot read {path}: {error}") from None

    values, written = _flatten(table)
    if values["kit"] not in KITS:
        raise SpecError(f"kit: no kit {_text(values['kit'])} on this machine, "
                        f"akitune supports {', '.join(KITS)}")
    _check(values, written)

    limits = Path(root or ".") / values["limits"]
    parts = {section: kind(**{name: values[f"{section}.{name}"] for name in LAYOUT[section]})
             for section, kind in TABLES.items()}
    return Spec(values["block"], values["kit"], limits, **parts,
                corners=_corners(limits, values["kit"]))


# ----------------------------------------------------------------------------
# Listing
# ----------------------------------------------------------------------------

def rows(spec):
    lines = [("block", spec.block), ("kit", spec.kit), ("limits", str(spec.limits)),
             ("corners", f"{len(spec.corners)}, {' '.join(corner.name for corner in spec.corners)}")]
    for section in TABLES:
        part = getattr(spec, section)
        for name, kind in LAYOUT[section].items():
            value = getattr(part, name)
            if isinstance(kind, list):
                text = " to ".join(show(one, kind[0]) for one in value)
            elif isinstance(kind, str):
                text = show(value, kind)
            else:
                text = f"{value:g}"
            lines.append((f"{section}.{name}", text))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="akitune spec")
    parser.add_argument("spec", help="user specification, e.g. specs/gmc_lpf.toml")
    parser.add_argument("--root", default=None, help="folder the limits path is relative to (default: .)")
    args = parser.parse_args(argv)
    try:
        spec = load(args.spec, args.root)
    except SpecError as error:
        print(f"spec: {error}", file=sys.stderr)
        return 1
    table = rows(spec)
    width = max(len(key) for key, _ in table)
    for key, text in table:
        print(f"{key:<{width}}   {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
