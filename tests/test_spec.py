# ============================================================================
# test_spec.py   user specification loader
# ============================================================================

import copy
import dataclasses
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from akitune import spec
from akitune.spec import SpecError

ROOT   = Path(__file__).resolve().parents[1]
SPEC   = ROOT / "specs" / "gmc_lpf.toml"
STATED = tomllib.loads(SPEC.read_text())

KEYS = ["block", "kit", "limits",
        "filter.cutoff", "filter.q", "filter.gain", "filter.c2", "filter.load", "filter.bits",
        "supply.vdd", "supply.vdd_low", "supply.current_max",
        "common_mode.input", "common_mode.output",
        "margins.saturation", "margins.window", "margins.phase", "margins.cm_error",
        "margins.node_rout", "margins.card_scale"]


def written(folder, table, name="spec.toml"):
    """A spec file holding table; only text, numbers and lists of text occur."""
    lines = [f"{key} = {json.dumps(value)}" for key, value in table.items() if not isinstance(value, dict)]
    for section, values in table.items():
        if isinstance(values, dict):
            lines += ["", f"[{section}]"] + [f"{key} = {json.dumps(value)}" for key, value in values.items()]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def edited(folder, key, value=None):
    """The committed spec with key set to value, or removed when value is None."""
    table = copy.deepcopy(STATED)
    *sections, name = key.split(".")
    place = table[sections[0]] if sections else table
    if value is None:
        del place[name]
    else:
        place[name] = value
    return written(folder, table)


def refused(path, key):
    with pytest.raises(SpecError, match=rf"^{re.escape(key)}: ") as caught:
        spec.load(path, ROOT)
    return str(caught.value)


# ----------------------------------------------------------------------------
# Committed spec
# ----------------------------------------------------------------------------

def test_committed_spec_loads():
    loaded = spec.load(SPEC, ROOT)
    assert loaded.block == "gmc_lpf"
    assert loaded.kit == "sky130"
    assert loaded.limits == ROOT / "signoff" / "gmc_lpf.limits.toml"

    assert loaded.filter.cutoff == pytest.approx(1e6)
    assert loaded.filter.q == 0.7071
    assert loaded.filter.gain == 0.0
    assert loaded.filter.c2 == pytest.approx(2e-12)
    assert loaded.filter.load == pytest.approx((0.5e-12, 1e-12))
    assert isinstance(loaded.filter.load, tuple)
    assert loaded.filter.bits == 4

    assert loaded.supply.vdd == pytest.approx(1.8)
    assert loaded.supply.vdd_low == pytest.approx(1.62)
    assert loaded.supply.current_max == pytest.approx(200e-6)

    assert loaded.common_mode.input == pytest.approx((0.9, 1.25))
    assert isinstance(loaded.common_mode.input, tuple)
    assert loaded.common_mode.output == pytest.approx(1.1)

    assert loaded.margins.saturation == pytest.approx(0.05)
    assert loaded.margins.window == pytest.approx(0.05)
    assert loaded.margins.phase == pytest.approx(60.0)
    assert loaded.margins.cm_error == pytest.approx(0.02)
    assert loaded.margins.node_rout == pytest.approx(3e6)
    assert loaded.margins.card_scale == pytest.approx(0.80)

    assert len(loaded.corners) == 9
    assert {corner.name for corner in loaded.corners} == {
        f"{process}_{temp}" for process in ("tt", "ss", "ff") for temp in ("m40", "27", "125")}


def test_spec_is_frozen():
    loaded = spec.load(SPEC, ROOT)
    with pytest.raises(dataclasses.FrozenInstanceError):
        loaded.filter.cutoff = 2e6


def test_every_key_is_checked():
    assert KEYS == [f"{section}.{name}" if section else name
                    for section, kinds in spec.LAYOUT.items() for name in kinds]


def test_root_defaults_to_working_folder(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert len(spec.load(SPEC).corners) == 9


# ----------------------------------------------------------------------------
# Missing and unknown keys
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key", KEYS)
def test_missing_key_is_named(tmp_path, key):
    assert "missing" in refused(edited(tmp_path, key), key)


@pytest.mark.parametrize("section", ["filter", "supply", "common_mode", "margins"])
def test_missing_table_is_named(tmp_path, section):
    table = copy.deepcopy(STATED)
    del table[section]
    refused(written(tmp_path, table), section)


@pytest.mark.parametrize("key", ["owner", "filter.order", "supply.vss", "common_mode.swing", "margins.gain"])
def test_unknown_key_is_named(tmp_path, key):
    assert "unknown key" in refused(edited(tmp_path, key, "1 V"), key)


def test_unknown_table_is_named(tmp_path):
    table = copy.deepcopy(STATED)
    table["noise"] = {"density": "10 nV"}
    refused(written(tmp_path, table), "noise")


# ----------------------------------------------------------------------------
# Units and types
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key, value", [
    ("filter.cutoff",      "1 pF"),
    ("filter.cutoff",      "1 mhz"),
    ("filter.gain",        "0 V"),
    ("filter.c2",          "2"),
    ("filter.c2",          "2 pf"),
    ("filter.load",        ["0.5 pF", "1 pV"]),
    ("supply.vdd",         "1.8 A"),
    ("supply.vdd_low",     "1.62 Ohm"),
    ("supply.current_max", "200 uV"),
    ("common_mode.input",  ["0.9 A", "1.25 V"]),
    ("common_mode.output", "1.05 F"),
    ("margins.saturation", "50 mA"),
    ("margins.window",     "50 m"),
    ("margins.phase",      "60 rad"),
    ("margins.cm_error",   "20 mv"),
    ("margins.node_rout",  "3 Mohm"),
    ("margins.node_rout",  "3 MOhms"),
])
def test_wrong_unit_is_named(tmp_path, key, value):
    refused(edited(tmp_path, key, value), key)


@pytest.mark.parametrize("value", ["1MHz", "MHz", "1 M Hz", "one MHz", "1.0.0 MHz", "1 XHz", "", " 1 MHz"])
def test_unreadable_quantity_is_named(tmp_path, value):
    refused(edited(tmp_path, "filter.cutoff", value), "filter.cutoff")


@pytest.mark.parametrize("key, value", [
    ("block",              5),
    ("kit",                ""),
    ("limits",             ["signoff/gmc_lpf.limits.toml"]),
    ("filter.c2",          2e-12),
    ("filter.q",           "0.7071"),
    ("filter.q",           True),
    ("filter.bits",        4.0),
    ("filter.bits",        True),
    ("filter.load",        "1 pF"),
    ("filter.load",        ["0.5 pF", "1 pF", "2 pF"]),
    ("common_mode.input",  ["0.9 V"]),
    ("margins.card_scale", "0.8"),
    ("margins.phase",      "1e999 deg"),
])
def test_wrong_type_is_named(tmp_path, key, value):
    refused(edited(tmp_path, key, value), key)


def test_table_given_as_value_is_named(tmp_path):
    table = copy.deepcopy(STATED)
    table["supply"] = "1.8 V"
    refused(written(tmp_path, table), "supply")


@pytest.mark.parametrize("text, unit, value", [
    ("1 MHz",    "Hz",  1e6),
    ("1 mHz",    "Hz",  1e-3),
    ("3 MOhm",   "Ohm", 3e6),
    ("50 mV",    "V",   0.05),
    ("2 pF",     "F",   2e-12),
    ("10 fF",    "F",   10e-15),
    ("3 nA",     "A",   3e-9),
    ("200 uA",   "A",   200e-6),
    ("10 kOhm",  "Ohm", 10e3),
    ("1 GHz",    "Hz",  1e9),
    ("-3 dB",    "dB",  -3.0),
    ("1.5e3 Hz", "Hz",  1.5e3),
    (".5 V",     "V",   0.5),
    ("60 deg",   "deg", 60.0),
])
def test_prefixes(text, unit, value):
    assert spec.quantity(text, unit) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("value, unit, text", [
    (1e6, "Hz", "1 MHz"), (0.5e-12, "F", "500 fF"), (3e6, "Ohm", "3 MOhm"),
    (0.05, "V", "50 mV"), (0.0, "V", "0 V"), (60.0, "deg", "60 deg"),
])
def test_show(value, unit, text):
    assert spec.show(value, unit) == text


# ----------------------------------------------------------------------------
# Files and kit
# ----------------------------------------------------------------------------

def test_garbled_toml(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text().replace('cutoff = "1 MHz"', "cutoff = 1 MHz"))
    with pytest.raises(SpecError, match=r"^cannot read .*spec\.toml"):
        spec.load(path, ROOT)


def test_missing_file(tmp_path):
    with pytest.raises(SpecError, match=r"^cannot read .*absent\.toml"):
        spec.load(tmp_path / "absent.toml", ROOT)


def test_unknown_kit_is_named(tmp_path):
    assert "nokit" in refused(edited(tmp_path, "kit", "nokit"), "kit")


def test_kit_must_match_limits(tmp_path):
    limits = tmp_path / "other.limits.toml"
    limits.write_text((ROOT / "signoff" / "gmc_lpf.limits.toml").read_text()
                      .replace('kit  = "sky130"', 'kit  = "nokit"'))
    assert "nokit" in refused(edited(tmp_path, "limits", str(limits)), "kit")


def test_missing_limits_is_named(tmp_path):
    refused(edited(tmp_path, "limits", "signoff/absent.limits.toml"), "limits")


def test_limits_without_corners_is_named(tmp_path):
    limits = tmp_path / "empty.limits.toml"
    limits.write_text('kind = "analog"\nkit  = "sky130"\n')
    assert "corner" in refused(edited(tmp_path, "limits", str(limits)), "limits")


def test_garbled_limits_is_named(tmp_path):
    limits = tmp_path / "garbled.limits.toml"
    limits.write_text('kit = "sky130"\n[[corner]\n')
    refused(edited(tmp_path, "limits", str(limits)), "limits")


# ----------------------------------------------------------------------------
# Ranges
# ----------------------------------------------------------------------------

# Each pair is the value just past the edge of its rule, then the value just inside.
EDGES = [
    ("filter.cutoff",      "0 Hz",                  "1 Hz"),
    ("filter.q",           0.49,                    0.5),
    ("filter.q",           2.01,                    2.0),
    ("filter.c2",          "0 pF",                  "0.01 pF"),
    ("filter.load",        ["-0.01 pF", "1 pF"],    ["0 pF", "1 pF"]),
    ("filter.load",        ["1 pF", "1 pF"],        ["0.99 pF", "1 pF"]),
    ("filter.load",        ["1 pF", "0.5 pF"],      ["0.5 pF", "1 pF"]),
    ("filter.bits",        0,                       1),
    ("filter.bits",        9,                       8),
    ("supply.vdd",         "0 V",                   None),
    ("supply.vdd_low",     "1.8 V",                 "1.79 V"),
    ("supply.vdd_low",     "0 V",                   "0.01 V"),
    ("supply.current_max", "0 uA",                  "1 uA"),
    ("common_mode.input",  ["0.9 V", "0.9 V"],      ["0.89 V", "0.9 V"]),
    ("common_mode.input",  ["-0.01 V", "1.25 V"],   ["0 V", "1.25 V"]),
    ("common_mode.input",  ["0.9 V", "1.81 V"],     ["0.9 V", "1.8 V"]),
    ("common_mode.output", "1.8 V",                 "1.79 V"),
    ("common_mode.output", "0 V",                   "0.01 V"),
    ("margins.saturation", "0 mV",                  "1 mV"),
    ("margins.window",     "0 mV",                  "1 mV"),
    ("margins.phase",      "0 deg",                 "1 deg"),
    ("margins.phase",      "180 deg",               "179 deg"),
    ("margins.cm_error",   "0 mV",                  "1 mV"),
    ("margins.node_rout",  "0 MOhm",                "1 kOhm"),
    ("margins.card_scale", 0.0,                     0.01),
    ("margins.card_scale", 1.01,                    1.0),
]


@pytest.mark.parametrize("key, outside, inside", EDGES)
def test_range_edge(tmp_path, key, outside, inside):
    refused(edited(tmp_path, key, outside), key)
    if inside is not None:
        spec.load(edited(tmp_path, key, inside), ROOT)


def test_vdd_at_vdd_low_is_named(tmp_path):
    refused(edited(tmp_path, "supply.vdd", "1.62 V"), "supply.vdd_low")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_lists_the_spec():
    done = subprocess.run([sys.executable, "-m", "akitune.spec", "specs/gmc_lpf.toml"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.search(r"^filter\.cutoff +1 MHz$", done.stdout, re.M)
    assert re.search(r"^margins\.node_rout +3 MOhm$", done.stdout, re.M)
    assert re.search(r"^corners +9, tt_27 ", done.stdout, re.M)
    assert done.stderr == ""


def test_command_reports_a_refusal(tmp_path, capsys):
    path = edited(tmp_path, "supply.vdd", "1.8 A")
    assert spec.main([str(path), "--root", str(ROOT)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("spec: supply.vdd: ")
