# ============================================================================
# test_spice.py   tests of the ngspice runner
# ============================================================================

import subprocess
from pathlib import Path

import pytest

from akitune import spice
from akitune.spice import Corner, Limits, SpiceError

REPO  = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "cases" / "spice"
TT_27 = Corner("tt_27", "tt", 1.8, 27.0)

RC_LOAD = """
vin in  0   1
r1  in  out 1k
c1  out 0   1n
"""


def bare(body, folder, **options):
    return spice.run(body, folder, TT_27, models=False, **options)


def no_ngspice(*args, **options):
    raise AssertionError("ngspice was started")


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("2.0", 2.0), ("-4.7n", -4.7e-9), ("1.5meg", 1.5e6), ("10u", 10e-6), ("3f", 3e-15),
    ("2k", 2e3), ("1m", 1e-3), ("4g", 4e9), ("1t", 1e12), ("2p", 2e-12),
    ("1e-9", 1e-9), ("1ns", 1e-9), (".5", 0.5), ("100.001U", 100.001e-6),
])
def test_number_suffixes(text, value):
    assert spice.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "nan", "-nan", "inf", "failed",
                                  "1.0e+00,-2e-05", "1 2", "{tstop}"])
def test_number_garbage(text):
    with pytest.raises(SpiceError, match="not a SPICE number"):
        spice.number(text)


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------

def test_print_and_measure(tmp_path):
    result = bare((DECKS / "divider.sp").read_text(), tmp_path, want=("gain", "VMID"))
    assert result.values["gain"] == 2.0
    assert result.values["vmid"] == pytest.approx(0.9, rel=1e-3)
    assert "vmid" in result.log

    deck = (tmp_path / "deck.sp").read_text().splitlines()
    assert deck[0] == "akitune bench at tt_27" and deck[-1] == ".end"
    assert ".options itl1=200 itl2=200 itl4=50" in deck
    assert ".param vdd=1.8" in deck
    assert "set ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()


def test_corner_supply_wins_over_deck_default(tmp_path):
    body = ".param vdd=1.8\nv1 a 0 {vdd}\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n"
    low = spice.run(body, tmp_path / "low", Corner("low", "tt", 1.62, 27), models=False)
    high = spice.run(body, tmp_path / "high", Corner("high", "tt", 1.95, 27), models=False)
    assert low.values["v(a)"] == pytest.approx(1.62)
    assert high.values["v(a)"] == pytest.approx(1.95)


def test_error_line_fails(tmp_path):
    with pytest.raises(SpiceError, match="unknown subckt.*deck.log"):
        bare((DECKS / "unknown_subckt.sp").read_text(), tmp_path)


def test_syntax_error_fails(tmp_path):
    with pytest.raises(SpiceError, match="ngspice error.*frobnicate"):
        bare(RC_LOAD + ".op\n.frobnicate\n", tmp_path)


def test_missing_value_fails(tmp_path):
    body = RC_LOAD + ".control\nop\nlet gain = 2\nprint gain\n.endc\n"
    with pytest.raises(SpiceError, match="absent was not printed"):
        bare(body, tmp_path, want=("gain", "absent"))


def test_nan_value_fails(tmp_path):
    body = RC_LOAD + ".control\nop\nlet big = 1e308*10\nlet z = big - big\nprint z\n.endc\n"
    with pytest.raises(SpiceError, match="z is not one finite number"):
        bare(body, tmp_path, want=("z",))


def test_complex_value_fails(tmp_path):
    body = "vin in 0 dc 0 ac 1\nr1 in out 1k\nc1 out 0 1n\n.control\nac lin 3 1k 3k\nprint v(out)[1]\n.endc\n"
    with pytest.raises(SpiceError, match="not one finite number"):
        bare(body, tmp_path, want=("v(out)[1]",))


def test_failed_value_fails(tmp_path):
    body = RC_LOAD + ".control\nop\necho x = failed\n.endc\n"
    with pytest.raises(SpiceError, match="measure failed"):
        bare(body, tmp_path)


def test_failed_measure_fails(tmp_path):
    body = RC_LOAD + ".tran 10n 10u\n.control\nrun\nmeas tran tx when v(out)=2\n.endc\n"
    with pytest.raises(SpiceError, match="measure.*tx"):
        bare(body, tmp_path, want=("tx",))


# ----------------------------------------------------------------------------
# Point limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("analysis, points, limit", [
    (".tran 1n 1m",                  1_000_000, 100_000),
    (".tran 1n 100.001u",              100_001, 100_000),
    (".tran 10n 100u 0 1n",            100_000,  99_999),
    (".tran 1n {tstop}",               100_001, 100_000),
    (".control\ntran 1n 1m\n.endc",  1_000_000, 100_000),
    (".ac dec 100000 1 10",            100_001, 100_000),
    (".ac lin 100001 1 1meg",          100_001, 100_000),
    (".dc vin 0 1 1u",               1_000_001, 100_000),
])
def test_points_over_limit(monkeypatch, tmp_path, analysis, points, limit):
    monkeypatch.setattr(subprocess, "run", no_ngspice)
    with pytest.raises(SpiceError, match=f"asks for {points} points, over the limit of {limit}"):
        bare(RC_LOAD + analysis, tmp_path, limits=Limits(points=limit), params={"tstop": "100.001u"})


@pytest.mark.parametrize("analysis, reason", [
    (".tran 1n {tstop}",      "cannot read {tstop}"),
    (".tran 1n {2*stop}",     "cannot read {2\\*stop}"),
    (".tran 1n stop",         "cannot read stop"),
    (".ac dec 10 1",          "cannot read sweep"),
    (".dc vin 0 1",           "cannot read sweep"),
])
def test_unreadable_sweep_fails(monkeypatch, tmp_path, analysis, reason):
    monkeypatch.setattr(subprocess, "run", no_ngspice)
    with pytest.raises(SpiceError, match=reason):
        bare(RC_LOAD + analysis, tmp_path)


def test_points_inside_limit(tmp_path):
    body = RC_LOAD + ".param tstop=100u\n.tran 1n {tstop}\n.control\nrun\nmeas tran vend find v(out) at=50u\n.endc\n"
    result = bare(body, tmp_path, limits=Limits(points=100_000), want=("vend",))
    assert result.values["vend"] == pytest.approx(1.0, rel=1e-3)


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corners_from_limits():
    found = spice.corners(REPO / "signoff" / "gmc_lpf.limits.toml")
    assert len(found) == 9
    assert found[0] == TT_27
    assert {(corner.res, corner.cap) for corner in found if corner.process == "ss"} == {("high", "high")}


def test_corners_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="cannot read"):
        spice.corners(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, reason", [
    ("[[corner]\nname = ", "cannot read"),
    ('[[corner]]\nname = "tt_27"\nprocess = "tt"\ntemp = 27\n', "missing or wrong.*vdd"),
    ('[[corner]]\nname = "hh_27"\nprocess = "hh"\nvdd = 1.8\ntemp = 27\n', "unknown process"),
    ('[[corner]]\nname = "tt_27"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nres = "mid"\n', "unknown res"),
    ('kind = "analog"\n', "no \\[\\[corner\\]\\]"),
])
def test_corners_bad_file(tmp_path, text, reason):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SpiceError, match=reason):
        spice.corners(path)


# ----------------------------------------------------------------------------
# Model lines
# ----------------------------------------------------------------------------

def test_model_lines_passive_swap():
    lines = spice.model_lines(Corner("ss_27", "ss", 1.8, 27.0, res="high", cap="high"))
    text = "\n".join(lines)
    assert "parameters_fet_ss" in text and "parameters_res_high" in text
    assert "parameters_cap_high" in text and "res_high__cap_high" in text
    assert "res_nom" not in text and "res_typical" not in text
    includes = [line.split('"')[1] for line in lines if line.startswith(".include")]
    assert includes and all(Path(path).is_absolute() for path in includes)


def test_model_lines_unpaired_passives():
    with pytest.raises(SpiceError, match="res_high__cap_typical"):
        spice.model_lines(Corner("ss_27", "ss", 1.8, 27.0, res="high"))


def test_model_lines_wrong_kit():
    with pytest.raises(SpiceError, match="nokit"):
        spice.model_lines(TT_27, kit="nokit")


def test_model_lines_empty_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="is missing"):
        spice.model_lines(TT_27)


def test_model_lines_no_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        spice.model_lines(TT_27)


def test_model_lines_missing_section(tmp_path):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(".lib ff\n.param corner_factor=1\n.endl ff\n")
    with pytest.raises(SpiceError, match="no .lib tt section"):
        spice.model_lines(TT_27, pdk_root=tmp_path)


@pytest.mark.parametrize("switch, fails", [(".param mc_mm_switch=0", False), ("", True)])
def test_a_seed_needs_the_mismatch_switch(tmp_path, switch, fails):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(f".lib tt\n{switch}\n.param corner_factor=1\n.endl tt\n")
    if fails:
        with pytest.raises(SpiceError, match="no MC_MM_SWITCH"):
            spice.model_lines(TT_27, pdk_root=tmp_path, seed=3)
    else:
        lines = spice.model_lines(TT_27, pdk_root=tmp_path, seed=3)
        assert lines[0] == ".option seed=3" and ".param MC_MM_SWITCH=1" in lines
    # without a seed the section is taken as it stands
    assert ".param MC_MM_SWITCH=1" not in spice.model_lines(TT_27, pdk_root=tmp_path)


# ----------------------------------------------------------------------------
# Kit models
# ----------------------------------------------------------------------------

def test_nfet_current_with_models(tmp_path):
    result = spice.run((DECKS / "nfet_id.sp").read_text(), tmp_path, TT_27, want=("id",))
    assert 100e-6 < result.values["id"] < 1e-3
