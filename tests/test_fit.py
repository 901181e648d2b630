# ============================================================================
# test_fit.py   Level 1 fit, card file and card lookup
# ============================================================================

import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from akitune import fit, spice
from akitune.fit import FitError
from akitune.models import Card

ROOT   = Path(__file__).resolve().parents[1]
CARDS  = ROOT / "design" / "cards" / "sky130_level1.spice"
LIMITS = ROOT / "signoff" / "gmc_lpf.limits.toml"
TT_27  = spice.Corner("tt_27", "tt", 1.8, 27.0)
WHERE  = "nfet_01v8 l=4 um at tt_27"
SWEEP  = [round(step * fit.STEP, 6) for step in range(361)]

NFET = Card(vth=0.4537, kp=183.6e-6, lam=0.0617, gamma=0.452, phi=0.8)
PFET = Card(vth=0.7219, kp=58.3e-6,  lam=0.0423, gamma=0.507, phi=0.8)


def square_law(vth, slope, scale=1.0):
    """ID = (slope (VGS - VTH))^2 on SWEEP, zero below VTH."""
    return [scale * (slope * max(vgs - vth, 0.0)) ** 2 for vgs in SWEEP]


def curves(card, length, width=fit.WIDTH_UM):
    """Transfer, second saturation and body curves of a Level 1 device."""
    beta = card.kp * width / length
    raised = card.vth + card.gamma * (math.sqrt(card.phi + fit.VSB_BODY) - math.sqrt(card.phi))
    slope = math.sqrt(beta / 2)
    return (square_law(card.vth, slope, 1 + card.lam * fit.VDS_TRANSFER),
            square_law(card.vth, slope, 1 + card.lam * fit.VDS_SECOND),
            square_law(raised, slope, 1 + card.lam * fit.VDS_TRANSFER))


def card_file(folder, *lines):
    path = folder / "cards.spice"
    path.write_text("\n".join(["* cards under test", "", *lines]) + "\n")
    return path


# ----------------------------------------------------------------------------
# Fit of ngspice's own Level 1 model
# ----------------------------------------------------------------------------

# The sweep runs through the same deck, runner and reader as the kit devices,
# so a sign or unit slip anywhere along the way shows up as a wrong card.
@pytest.mark.parametrize("kind, polarity, known", [("nmos", +1, NFET), ("pmos", -1, PFET)])
def test_level1_parameters_come_back(tmp_path, kind, polarity, known):
    model = (f".model lvl1 {kind} level=1 vto={polarity * known.vth:g} kp={known.kp:g} "
             f"lambda={known.lam:g} gamma={known.gamma:g} phi={fit.PHI:g}")
    device = fit.Device(f"lvl1_{kind}", polarity, "m{index} d{index} g 0 b lvl1 w={w:g}u l={l:g}u", model)
    cards = fit.fit_corner(device, TT_27, tmp_path, models_on=False)

    assert sorted(cards) == sorted(fit.LENGTHS_UM)
    for length, card in cards.items():
        for field in ("vth", "kp", "lam", "gamma"):
            assert getattr(card, field) == pytest.approx(getattr(known, field), rel=0.01), (length, field)
        assert card.phi == fit.PHI


def test_fit_length_recovers_its_own_square_law():
    card = fit.fit_length(SWEEP, *curves(NFET, 4.0), 4.0, where=WHERE)
    for field in ("vth", "kp", "lam", "gamma", "phi"):
        assert getattr(card, field) == pytest.approx(getattr(NFET, field), rel=1e-9), field


# ----------------------------------------------------------------------------
# Threshold line
# ----------------------------------------------------------------------------

def test_threshold_of_square_law():
    vth, slope = fit.threshold_fit(SWEEP, square_law(0.4537, 0.0123), WHERE)
    assert vth == pytest.approx(0.4537, rel=1e-9)
    assert slope == pytest.approx(0.0123, rel=1e-9)


def test_threshold_window_too_sparse():
    coarse = [0.05 * step for step in range(37)]
    currents = [(0.0123 * max(vgs - 0.4537, 0.0)) ** 2 for vgs in coarse]
    with pytest.raises(FitError, match=rf"^{re.escape(WHERE)}: \d points in the overdrive window"):
        fit.threshold_fit(coarse, currents, WHERE)


@pytest.mark.parametrize("currents", [[1e-6] * len(SWEEP), [0.0] * len(SWEEP),
                                      [1e-6 * (2.0 - vgs) for vgs in SWEEP]])
def test_threshold_without_rise(currents):
    with pytest.raises(FitError, match=rf"^{re.escape(WHERE)}: sqrt\(ID\) never rises"):
        fit.threshold_fit(SWEEP, currents, WHERE)


def test_threshold_does_not_settle():
    # ID linear in VGS, as in a fully velocity-saturated channel. Each new
    # window lands on the other side of the last estimate, so VTH swings.
    currents = [40e-6 * max(vgs - 0.5, 0.0) for vgs in SWEEP]
    with pytest.raises(FitError, match=rf"^{re.escape(WHERE)}: VTH did not settle within 50 iterations"):
        fit.threshold_fit(SWEEP, currents, WHERE)


# ----------------------------------------------------------------------------
# Fit failures
# ----------------------------------------------------------------------------

def test_negative_output_conductance_names_the_fit():
    transfer, _, body = curves(NFET, 4.0)
    second = [0.98 * current for current in transfer]
    with pytest.raises(FitError, match=rf"^{re.escape(WHERE)}: output conductance is negative"):
        fit.fit_length(SWEEP, transfer, second, body, 4.0, where=WHERE)


def test_falling_body_threshold_names_the_fit():
    transfer, second, _ = curves(NFET, 4.0)
    body = square_law(NFET.vth - 0.05, math.sqrt(NFET.kp * fit.WIDTH_UM / 4.0 / 2))
    with pytest.raises(FitError, match=rf"^{re.escape(WHERE)}: VTH falls with VSB"):
        fit.fit_length(SWEEP, transfer, second, body, 4.0, where=WHERE)


def test_flat_body_curve_names_the_fit():
    transfer, second, _ = curves(NFET, 4.0)
    with pytest.raises(FitError, match=rf"^{re.escape(WHERE)} at VSB = 0.5 V: sqrt\(ID\) never rises"):
        fit.fit_length(SWEEP, transfer, second, [0.0] * len(SWEEP), 4.0, where=WHERE)


def test_negative_threshold_names_the_fit():
    slope = math.sqrt(NFET.kp * fit.WIDTH_UM / 4.0 / 2)
    transfer = square_law(-0.05, slope, 1 + NFET.lam * fit.VDS_TRANSFER)
    second = square_law(-0.05, slope, 1 + NFET.lam * fit.VDS_SECOND)
    body = square_law(0.08, slope, 1 + NFET.lam * fit.VDS_TRANSFER)
    with pytest.raises(FitError, match=re.escape(WHERE)):
        fit.fit_length(SWEEP, transfer, second, body, 4.0, where=WHERE)


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def test_columns_are_magnitudes(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" 0.000e+00 -1.0e-12  0.000e+00 -2.0e-12\n\n"
                    "-5.000e-03 -3.0e-06 -5.000e-03 -4.0e-06\n")
    sweep, currents = fit.read_columns(path, 2)
    assert sweep == [0.0, 0.005]
    assert currents == [[1e-12, 3e-6], [2e-12, 4e-6]]


def test_columns_missing_file(tmp_path):
    with pytest.raises(FitError, match="sweep.dat was not written"):
        fit.read_columns(tmp_path / "sweep.dat", 2)


@pytest.mark.parametrize("text, reason", [
    ("0 1e-6 0 2e-6\n0.005 1e-6 0.005\n", "line 2 has 3 columns, not 4"),
    ("0 1e-6 0 2e-6\n0.005 1e-6 0.005 abc\n", "line 2 is not numbers"),
    ("0 1e-6 0 nan\n", "line 1 holds a value that is not finite"),
    ("0 1e-6 0 -inf\n", "line 1 holds a value that is not finite"),
    ("", "holds no data"),
    ("\n  \n", "holds no data"),
])
def test_columns_bad_file(tmp_path, text, reason):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(FitError, match=reason):
        fit.read_columns(path, 2)


# ----------------------------------------------------------------------------
# Card file
# ----------------------------------------------------------------------------

GOOD = ".model nfet_01v8__tt_27__l4p00 nmos level=1 vto=+0.4537 kp=1.8360e-04 lambda=6.1700e-02 gamma=0.4520 phi=0.8"


def test_cards_round_trip(tmp_path):
    written = {("nfet_01v8", "tt_27", 0.15):  Card(vth=0.453712, kp=1.83649e-4, lam=0.0617392, gamma=0.452149, phi=0.8),
               ("pfet_01v8", "ss_m40", 4.0):  Card(vth=0.721863, kp=5.83127e-5, lam=0.0423318, gamma=0.507264, phi=0.8)}
    path = tmp_path / "cards" / "level1.spice"
    fit.write_cards(written, path)
    read = fit.read_cards(path)

    assert sorted(read) == sorted(written)
    for key, card in written.items():
        for field in ("vth", "kp", "lam", "gamma", "phi"):
            assert getattr(read[key], field) == pytest.approx(getattr(card, field), rel=5e-4), (key, field)

    text = path.read_text()
    assert re.search(r"(?m)^\.model nfet_01v8__tt_27__l0p15\s+nmos level=1 vto=\+0\.4537 ", text)
    assert re.search(r"(?m)^\.model pfet_01v8__ss_m40__l4p00\s+pmos level=1 vto=-0\.7219 ", text)


def test_cards_missing_file(tmp_path):
    with pytest.raises(FitError, match="card file .* is missing"):
        fit.read_cards(tmp_path / "absent.spice")


def test_cards_only_comments(tmp_path):
    with pytest.raises(FitError, match="holds no cards"):
        fit.read_cards(card_file(tmp_path))


@pytest.mark.parametrize("line, reason", [
    ("nfet_01v8 tt_27 4.0 0.4537 1.836e-4", "not a Level 1 card"),
    (GOOD.replace("nfet_01v8__tt_27__l4p00", "nfet_01v8_tt_27_l4"), "not a Level 1 card"),
    (GOOD.replace("level=1", "level=3"), "not a Level 1 card"),
    (GOOD.replace(" gamma=0.4520", ""), "needs exactly vto, kp, lambda, gamma, phi"),
    (GOOD + " tox=4.1e-09", "needs exactly vto, kp, lambda, gamma, phi"),
    (GOOD.replace("kp=1.8360e-04", "kp=abc"), "line 4: could not convert"),
    (GOOD.replace("kp=1.8360e-04", "kp=1.8360e-04u"), "line 4: could not convert"),
    (GOOD.replace("vto=+0.4537", "vto=nan"), "line 4: card .* not finite"),
    (GOOD.replace("kp=1.8360e-04", "kp=-1.8360e-04"), "line 4: card .* out of range"),
    (GOOD.replace("kp=1.8360e-04", "kp=inf"), "line 4: card .* not finite"),
])
def test_cards_bad_line(tmp_path, line, reason):
    with pytest.raises(FitError, match=reason):
        fit.read_cards(card_file(tmp_path, GOOD.replace("l4p00", "l8p00"), line))


# ----------------------------------------------------------------------------
# Committed against rebuilt cards
# ----------------------------------------------------------------------------

KEY = ("nfet_01v8", "tt_27", 4.0)


@pytest.mark.parametrize("field", ["vth", "kp", "lam", "gamma", "phi"])
@pytest.mark.parametrize("factor, reported", [(1.00102, True), (1.00098, False)])
@pytest.mark.parametrize("bigger", ["committed", "rebuilt"])
def test_differences_at_the_edge(field, factor, reported, bigger):
    moved = dataclasses.replace(NFET, **{field: factor * getattr(NFET, field)})
    committed, rebuilt = ({KEY: moved}, {KEY: NFET}) if bigger == "committed" else ({KEY: NFET}, {KEY: moved})
    found = fit.differences(committed, rebuilt)
    if reported:
        assert len(found) == 1 and found[0].startswith(f"nfet_01v8__tt_27__l4p00 {field}: committed ")
    else:
        assert found == []


def test_differences_card_in_one_set():
    extra = ("pfet_01v8", "ff_125", 0.5)
    assert fit.differences({KEY: NFET, extra: PFET}, {KEY: NFET}) == [
        "pfet_01v8__ff_125__l0p50 is only in the committed cards"]
    assert fit.differences({KEY: NFET}, {KEY: NFET, extra: PFET}) == [
        "pfet_01v8__ff_125__l0p50 is only in the rebuilt cards"]


# ----------------------------------------------------------------------------
# Lookup between fitted lengths
# ----------------------------------------------------------------------------

SHORT  = Card(vth=0.4412, kp=162.0e-6, lam=0.2100, gamma=0.381, phi=0.8)
MEDIUM = Card(vth=0.4790, kp=201.5e-6, lam=0.0480, gamma=0.437, phi=0.8)
LONG   = Card(vth=0.4855, kp=208.3e-6, lam=0.0231, gamma=0.452, phi=0.8)
FITTED = {("nfet_01v8", "tt_27", 1.0): SHORT,
          ("nfet_01v8", "tt_27", 4.0): MEDIUM,
          ("nfet_01v8", "tt_27", 8.0): LONG,
          ("pfet_01v8", "tt_27", 2.0): PFET}


def test_lookup_exact_length():
    assert fit.lookup(FITTED, "nfet_01v8", "tt_27", 4.0) is MEDIUM
    assert fit.lookup(FITTED, "pfet_01v8", "tt_27", 2.0) is PFET


@pytest.mark.parametrize("length, low, high", [(2.0, SHORT, MEDIUM), (math.sqrt(32.0), MEDIUM, LONG)])
def test_lookup_midpoint_in_log_length(length, low, high):
    card = fit.lookup(FITTED, "nfet_01v8", "tt_27", length)
    for field in ("vth", "kp", "lam", "gamma", "phi"):
        mean = (getattr(low, field) + getattr(high, field)) / 2
        assert getattr(card, field) == pytest.approx(mean, rel=1e-12), field


@pytest.mark.parametrize("device, corner, length, reason", [
    ("nfet_01v8", "tt_27",  0.5,  "l=0.5 um lies outside the fitted 1 to 8 um of nfet_01v8 at tt_27"),
    ("nfet_01v8", "tt_27",  16.0, "l=16 um lies outside the fitted 1 to 8 um"),
    ("nfet_01v8", "tt_m40", 4.0,  "no cards for nfet_01v8 at tt_m40"),
    ("nfet_03v3", "tt_27",  4.0,  "no cards for nfet_03v3 at tt_27"),
])
def test_lookup_fails(device, corner, length, reason):
    with pytest.raises(FitError, match=re.escape(reason)):
        fit.lookup(FITTED, device, corner, length)


# ----------------------------------------------------------------------------
# Committed card file
# ----------------------------------------------------------------------------

def test_committed_cards_complete():
    if not CARDS.is_file():
        pytest.skip(f"{CARDS.relative_to(ROOT)} is not committed yet")
    cards = fit.read_cards(CARDS)
    expected = {(device, corner.name, length) for device in fit.KIT
                for corner in spice.corners(LIMITS) for length in fit.LENGTHS_UM}
    assert len(expected) == 2 * 9 * len(fit.LENGTHS_UM)
    assert set(cards) == expected


def test_unknown_kit_fails_before_any_run(tmp_path):
    corner = spice.Corner("tt_27", "tt", 1.8, 27.0)
    with pytest.raises(spice.SpiceError, match="kit 'nokit' is not supported"):
        fit.fit_all([corner], tmp_path, kit="nokit")
    assert not any(tmp_path.iterdir())


def test_command_reads_the_kit_from_the_limits(tmp_path):
    limits = tmp_path / "signoff" / "gmc_lpf.limits.toml"
    limits.parent.mkdir()
    limits.write_text((ROOT / "signoff" / "gmc_lpf.limits.toml").read_text().replace('kit  = "sky130"', 'kit  = "nokit"'))
    done = subprocess.run([sys.executable, "-m", "akitune.cli", "--root", str(tmp_path), "fit"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "kit 'nokit' is not supported" in done.stderr
