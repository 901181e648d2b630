# ============================================================================
# test_margin.py   saturation margin read from ngspice device tables
# ============================================================================

import re
from pathlib import Path

import pytest

from akitune.margin import CONDUCTING_A, MarginError, main, smallest

# ngspice-45 output of one op and 'show m : id vds vdsat' at tt_27. Inside
# xdut, xm1 is saturated, xm2 is 66 mV clear of vdsat and xm3 is off with
# vds under vdsat. xref lies outside the cell and is deep in triode.
FIXTURE        = Path(__file__).resolve().parent / "cases" / "margin" / "op_show.out"
FIXTURE_DEVICE = "m.xdut.xm2.msky130_fd"
FIXTURE_MARGIN = 0.299733 - 0.233726

RESET = "\nReset re-loads circuit akitune bench at tt_27\n\n"


def dut(number):
    return f"m.xdut.xm{number}.msky130_fd"


def row(label, words):
    return f"{label:>11}" + "".join(f" {word:>21}" for word in words)


def table(devices):
    """One 'show m' output in ngspice's layout, three devices to a group."""
    text = []
    for first in range(0, len(devices), 3):
        group = devices[first:first + 3]
        text.append(" BSIM4v5: Berkeley Short Channel IGFET Model-4")
        text.append(row("device", [name for name, *_ in group]))
        text.append(row("model", [name[2:].rsplit(".", 1)[0] + ":nshort_model" for name, *_ in group]))
        for column, label in enumerate(("id", "vds", "vdsat"), start=1):
            text.append(row(label, [f"{values[column]:.6g}" for values in group]))
        text.append("")
    return "\n".join(text) + "\n"


def fixture():
    return FIXTURE.read_text()


# ----------------------------------------------------------------------------
# Picking the worst device
# ----------------------------------------------------------------------------

def test_fixture_log():
    margin, name = smallest(fixture())
    assert name == FIXTURE_DEVICE
    assert margin == pytest.approx(FIXTURE_MARGIN, abs=1e-9)


@pytest.mark.parametrize("first, last, expected", [
    ((dut(1), 6e-6, 0.3000, 0.2000), (dut(4), 6e-6, 0.2999, 0.2000), dut(4)),
    ((dut(4), 6e-6, 0.2999, 0.2000), (dut(1), 6e-6, 0.3000, 0.2000), dut(4)),
])
def test_smaller_margin_picked(first, last, expected):
    filler = [(dut(2), 6e-6, 0.9, 0.1), (dut(3), 6e-6, 0.8, 0.1)]
    margin, name = smallest(table([first, *filler, last]))
    assert name == expected
    assert margin == pytest.approx(0.0999, abs=1e-9)


@pytest.mark.parametrize("current, expected", [
    (0.999 * CONDUCTING_A,  dut(1)),
    (-0.999 * CONDUCTING_A, dut(1)),
    (1.001 * CONDUCTING_A,  dut(2)),
    (-1.001 * CONDUCTING_A, dut(2)),
])
def test_conduction_threshold(current, expected):
    devices = [(dut(1), 6e-6, 0.5, 0.2), (dut(2), current, 0.01, 0.05)]
    assert smallest(table(devices))[1] == expected


@pytest.mark.parametrize("reversed_device, expected, margin", [
    ((dut(1), -6e-6, -0.50, -0.20), dut(2), 0.25),
    ((dut(1), -6e-6, -0.40, -0.25), dut(1), 0.15),
])
def test_reversed_device_magnitudes(reversed_device, expected, margin):
    devices = [reversed_device, (dut(2), 6e-6, 0.45, 0.20)]
    found = smallest(table(devices))
    assert found[1] == expected
    assert found[0] == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("worst_first", [True, False])
def test_names_cut_alike_are_kept_apart(worst_first):
    # ngspice cuts names to 21 characters, so two devices can print alike
    same = "m.xdut.x1.x23.msky130"
    devices = [(same, 6e-6, 0.6, 0.2), (same, 6e-6, 0.25, 0.2)]
    margin, name = smallest(table(devices if worst_first else devices[::-1]))
    assert name == same
    assert margin == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("worst_first", [True, False])
def test_two_operating_points(worst_first):
    worse  = table([(dut(1), 6e-6, 0.30, 0.2), (dut(2), 6e-6, 0.5, 0.2)])
    better = table([(dut(1), 6e-6, 0.35, 0.2), (dut(2), 6e-6, 0.6, 0.2)])
    first, second = (worse, better) if worst_first else (better, worse)
    margin, name = smallest(first + RESET + second)
    assert name == dut(1)
    assert margin == pytest.approx(0.10, abs=1e-9)


# ----------------------------------------------------------------------------
# Garbled logs
# ----------------------------------------------------------------------------

def drop_last_value(text, label):
    lines = text.splitlines()
    index = next(index for index, line in enumerate(lines) if line.split()[:1] == [label])
    lines[index] = lines[index].rsplit(None, 1)[0]
    return "\n".join(lines)


def drop_last_row(text, label):
    lines = text.splitlines()
    index = max(index for index, line in enumerate(lines) if line.split()[:1] == [label])
    return "\n".join(lines[:index] + lines[index + 1:])


@pytest.mark.parametrize("edit, reason", [
    (lambda text: drop_last_value(text, "vds"),                  "values for 3 devices"),
    (lambda text: text.replace("0.299733", "failed"),            "unreadable value"),
    (lambda text: text.replace("0.299733", "nan"),               "nan"),
    (lambda text: text.split(" BSIM4v5")[0],                     "no device table"),
    (lambda text: text.replace("xdut", "xamp"),                  "no device under m.xdut."),
    (lambda text: text.replace("3.35088e-05", "9e-08")
                      .replace("3.49193e-05", "-9e-08"),         "conducts"),
    (lambda text: drop_last_row(text, "vdsat"),                  "lacks vdsat"),
], ids=["missing column", "not a number", "nan", "no table", "no device under prefix",
        "none conducting", "no vdsat row"])
def test_garbled_log_fails(edit, reason):
    text = edit(fixture())
    assert text != fixture()
    with pytest.raises(MarginError, match=reason):
        smallest(text)


def test_missing_log_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.log")]) == 1
    assert "absent.log" in capsys.readouterr().err


def test_garbled_log_main_fails(tmp_path, capsys):
    log = tmp_path / "bench.log"
    log.write_text(fixture().replace("0.299733", "nan"))
    assert main([str(log)]) == 1
    assert "nan" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Printed result
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, millivolts", [
    (fixture(),                                             1000 * FIXTURE_MARGIN),
    (table([(dut(1), 6e-6, 0.2925, 0.25), (dut(2), 6e-6, 0.9, 0.2)]), 42.5),
], ids=["fixture", "built"])
def test_main_prints_millivolts(tmp_path, capsys, text, millivolts):
    log = tmp_path / "bench.log"
    log.write_text(text)
    assert main([str(log)]) == 0
    printed = capsys.readouterr().out.splitlines()
    match = re.fullmatch(r"sat_margin_mv = (\S+)", printed[0])
    assert match, printed
    assert float(match[1]) == pytest.approx(millivolts, abs=1e-3)


# ----------------------------------------------------------------------------
# Devices told apart by their nets in a flat extraction
# ----------------------------------------------------------------------------

FLAT = """* flat extraction
.subckt gmc_lpf a b vdd vss
X1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=2
X12 xbias_su vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2
X2 xbias_pu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
.ends
"""


def flat_dut(number):
    return f"m.xdut.x{number}.msky130_fd"


def test_devices_on_a_skipped_net_are_left_out():
    from akitune.margin import touching
    skip = touching(FLAT, ["xbias_su", "xbias_pu"])
    assert skip == ["m.xdut.x12.", "m.xdut.x2."]
    text = table([(flat_dut(1), 2e-6, 0.40, 0.20), (flat_dut(12), 2e-6, 0.01, 0.20),
                  (flat_dut(2), 2e-6, 0.02, 0.20)])
    assert smallest(text)[1] == flat_dut(12)
    margin, name = smallest(text, skip=skip)
    assert name == flat_dut(1)
    assert margin == pytest.approx(0.20)


def test_a_skipped_net_missing_from_the_netlist_fails():
    from akitune.margin import touching
    with pytest.raises(MarginError, match="no net xbias_start"):
        touching(FLAT, ["xbias_start"])


def test_skip_net_without_netlist_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(table([(flat_dut(1), 2e-6, 0.40, 0.20)]))
    assert main(["--skip-net", "xbias_su", str(log)]) == 1
    assert "needs --netlist" in capsys.readouterr().err


def test_skip_net_on_the_command_line(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(table([(flat_dut(1), 2e-6, 0.40, 0.20), (flat_dut(12), 2e-6, 0.01, 0.20)]))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT)
    assert main(["--netlist", str(netlist), "--skip-net", "xbias_su", str(log)]) == 0
    assert "sat_margin_mv = 200" in capsys.readouterr().out


HIERARCHY = """* schematic
.subckt gmc_lpf a b vdd vss
xbias vbn vdd vss gmc_bias
xm1 a vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends gmc_lpf
.subckt gmc_bias vbn vdd vss
xm5 pd su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xm6 su vss pu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2
.ends gmc_bias
"""


def test_a_schematic_is_walked_to_the_same_net_names():
    from akitune.margin import touching
    assert touching(HIERARCHY, ["xbias_su"]) == ["m.xdut.xbias.xm5.", "m.xdut.xbias.xm6."]
    assert touching(HIERARCHY, ["vbn"]) == ["m.xdut.xbias.xm1.", "m.xdut.xm1."]


def test_a_netlist_with_two_tops_fails():
    from akitune.margin import touching
    with pytest.raises(MarginError, match="2 top subcircuits"):
        touching(FLAT + ".subckt other a\nX1 a a a a sky130_fd_pr__nfet_01v8\n.ends\n", ["xbias_su"])
