# ============================================================================
# test_models.py   hand equations against their textbook forms
# ============================================================================

import dataclasses
import math
from pathlib import Path

import pytest

from akitune import fit, models, spice
from akitune.models import Card

ROOT  = Path(__file__).resolve().parents[1]
CARDS = ROOT / "design" / "cards" / "sky130_level1.spice"

CARD  = Card(vth=0.4821, kp=241.7e-6, lam=0.0213, gamma=0.4617, phi=0.8)
W, L  = 16e-6, 4e-6


@pytest.fixture(params=["explicit", "committed"])
def nfet_l4(request):
    if request.param == "explicit":
        return CARD
    if not CARDS.is_file():
        pytest.skip(f"{CARDS.relative_to(ROOT)} is not committed yet")
    return fit.read_cards(CARDS)[("nfet_01v8", "tt_27", 4.0)]


# ----------------------------------------------------------------------------
# Transconductor Gm by hand
# ----------------------------------------------------------------------------

def test_hand_gm_written_out(nfet_l4):
    current, vds, vsb, rs = 6e-6, 0.7, 0.3, 29.05e3
    gm = math.sqrt(2 * nfet_l4.kp * W / L * current * (1 + nfet_l4.lam * vds))
    gmb = gm * nfet_l4.gamma / (2 * math.sqrt(nfet_l4.phi + vsb))
    n = 1 + (gm + gmb) * rs / 2
    expected = gm / (2 * n)

    device = models.gm_from_current(nfet_l4, W, L, current, vds)
    found = models.pair_gm(device, rs, models.gmb(nfet_l4, device, vsb))
    assert found == pytest.approx(expected, rel=1e-3)
    assert found != pytest.approx(gm / n, rel=0.1)
    assert found != pytest.approx(gm / (4 * n), rel=0.1)


# ----------------------------------------------------------------------------
# Level 1 device
# ----------------------------------------------------------------------------

def test_threshold_with_body_effect():
    assert models.threshold(CARD) == CARD.vth
    assert models.threshold(CARD, 0.5) == pytest.approx(0.4821 + 0.4617 * (math.sqrt(1.3) - math.sqrt(0.8)))
    assert models.threshold(CARD, -0.3) < CARD.vth


def test_threshold_refuses_forward_bias_past_phi():
    with pytest.raises(ValueError, match="vsb=-0.81"):
        models.threshold(CARD, -0.81)


def test_drain_current_cut_off():
    assert models.drain_current(CARD, W, L, 0.48, 0.9) == 0.0
    assert models.drain_current(CARD, W, L, 0.55, 0.9, vsb=0.5) == 0.0


def test_drain_current_triode():
    vov = 1.0 - 0.4821
    expected = 241.7e-6 * 4 * (vov * 0.2 - 0.2 ** 2 / 2) * (1 + 0.0213 * 0.2)
    assert models.drain_current(CARD, W, L, 1.0, 0.2) == pytest.approx(expected, rel=1e-12)


def test_drain_current_saturation():
    vth = 0.4821 + 0.4617 * (math.sqrt(1.1) - math.sqrt(0.8))
    expected = 241.7e-6 * 4 / 2 * (0.9 - vth) ** 2 * (1 + 0.0213 * 1.2)
    assert models.drain_current(CARD, W, L, 0.9, 1.2, vsb=0.3) == pytest.approx(expected, rel=1e-12)


def test_drain_current_continuous_at_vdsat():
    vdsat = 0.9 - models.threshold(CARD, 0.3)
    below = models.drain_current(CARD, W, L, 0.9, vdsat * (1 - 1e-9), vsb=0.3)
    at = models.drain_current(CARD, W, L, 0.9, vdsat, vsb=0.3)
    above = models.drain_current(CARD, W, L, 0.9, vdsat * (1 + 1e-9), vsb=0.3)
    assert below == pytest.approx(at, rel=1e-8) and above == pytest.approx(at, rel=1e-8)


def test_overdrive_and_gate_source_invert_drain_current():
    current, vds, vsb = 20e-6, 0.9, 0.3
    vov = models.overdrive(CARD, W, L, current, vds)
    assert vov == pytest.approx(math.sqrt(2 * current / (241.7e-6 * 4 * (1 + 0.0213 * vds))), rel=1e-12)
    assert vov < vds

    vgs = models.gate_source(CARD, W, L, current, vds, vsb)
    assert vgs == pytest.approx(models.threshold(CARD, vsb) + vov, rel=1e-12)
    assert models.drain_current(CARD, W, L, vgs, vds, vsb) == pytest.approx(current, rel=1e-9)


def test_gm_from_current_and_from_overdrive_agree():
    flat = dataclasses.replace(CARD, lam=0.0)
    vov = models.overdrive(flat, W, L, 6e-6)
    assert models.gm_from_current(flat, W, L, 6e-6) == pytest.approx(models.gm_from_overdrive(6e-6, vov), rel=1e-12)
    assert models.gm_from_overdrive(6e-6, 0.1) == pytest.approx(120e-6)


def test_gmb_textbook():
    assert models.gmb(CARD, 100e-6, 0.3) == pytest.approx(100e-6 * 0.4617 / (2 * math.sqrt(1.1)), rel=1e-12)


def test_rds():
    assert models.rds(CARD, 10e-6) == pytest.approx(1 / (0.0213 * 10e-6), rel=1e-12)
    with pytest.raises(ValueError, match="lam"):
        models.rds(dataclasses.replace(CARD, lam=0.0), 10e-6)


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

def test_cs_gain():
    assert models.cs_gain(100e-6, 400e3, 100e3) == pytest.approx(100e-6 * 80e3, rel=1e-12)


def test_cascode_rout():
    rds2, gm2, gmb2, rds4 = 400e3, 90e-6, 18e-6, 150e3
    expected = rds2 * (1 + (gm2 + gmb2) * rds4) + rds4
    found = models.cascode_rout(rds2, gm2, gmb2, rds4)
    assert found == pytest.approx(expected, rel=1e-12)
    assert found != pytest.approx(rds2 * (1 + gm2 * rds4) + rds4, rel=0.05)

    # The form is symmetric in rDS2 and rDS4, so a swap of the two cannot be
    # told apart from the result.
    assert models.cascode_rout(rds4, gm2, gmb2, rds2) == pytest.approx(found, rel=1e-12)


def test_pair_input_range():
    assert models.pair_input_range(0.93, 0.21, 0.56, 1.24) == pytest.approx((0.93 + 0.21, 1.24 + 0.56))


def test_pair_output_range():
    assert models.pair_output_range(0.9, 0.56, 1.45) == pytest.approx((0.9 - 0.56, 1.45))


def test_cascode_ceiling():
    assert models.cascode_ceiling(0.62, 0.81) == pytest.approx(0.62 + 0.81)


def test_floating_capacitance():
    assert models.floating_capacitance(2.4e-12) == pytest.approx(1.2e-12)


# ----------------------------------------------------------------------------
# Kit resistor
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("res, sheet", [("typ", 2000.0), ("low", 1700.0), ("high", 2300.0)])
def test_xhigh_po_textbook(res, sheet):
    assert models.SHEET_OHMS[res] == sheet
    length, width = 9.8, 1.41
    expected = sheet * (length - 0.0592) / (width - 0.056) + 2 * 188.2 / (width - 0.056 + 1.41)
    assert models.xhigh_po_ohms(length, width, models.SHEET_OHMS[res]) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("res", ["typ", "low", "high"])
def test_xhigh_po_against_kit(tmp_path, res):
    corner = spice.Corner(f"tt_25_{res}", "tt", 1.8, 25.0, res=res, cap=res)
    body = ("v1 a 0 1m\n"
            "xr1 a 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=9.8\n"
            ".control\nop\nlet r = 1m / abs(i(v1))\nprint r\n.endc\n")
    simulated = spice.run(body, tmp_path, corner, want=("r",)).values["r"]
    assert simulated == pytest.approx(models.xhigh_po_at(9.8, 1.41, res), rel=1e-5)


# ----------------------------------------------------------------------------
# Inputs out of range
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [("kp", -241.7e-6), ("vth", -0.4821), ("kp", 0.0), ("vth", 0.0)])
def test_card_refuses_nonsense(field, value):
    with pytest.raises(ValueError, match="out of range"):
        dataclasses.replace(CARD, **{field: value})


@pytest.mark.parametrize("w, l, current", [(-W, L, 6e-6), (W, -L, 6e-6), (W, L, -6e-6), (0.0, L, 6e-6)])
def test_sizes_and_current_must_be_positive(w, l, current):
    with pytest.raises(ValueError, match="must be positive"):
        models.gm_from_current(CARD, w, l, current)
    with pytest.raises(ValueError, match="must be positive"):
        models.overdrive(CARD, w, l, current)


@pytest.mark.parametrize("w, l", [(-W, L), (W, -L)])
def test_drain_current_sizes_must_be_positive(w, l):
    with pytest.raises(ValueError, match="must be positive"):
        models.drain_current(CARD, w, l, 0.9, 0.5)


def test_negative_vds_refused():
    with pytest.raises(ValueError, match="vds=-0.1"):
        models.drain_current(CARD, W, L, 0.9, -0.1)


def test_resistor_corner_must_be_known():
    with pytest.raises(ValueError, match="'mid'"):
        models.xhigh_po_at(9.8, 1.41, "mid")
