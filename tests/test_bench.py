# ============================================================================
# test_bench.py   bench command, hand figures and testbench sizes
# ============================================================================

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from akitune import bench, fit, models, netlist

ROOT  = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "gmc_lpf" / "sizes.json"
DECK  = ROOT / "benches" / "transconductor.sp"
CARDS = fit.read_cards(ROOT / "design" / "cards" / "sky130_level1.spice")


def sizes():
    return json.loads(SIZES.read_text())


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

def test_hand_gm_written_out():
    table = sizes()
    cell, current, vcm = table["gmc_transconductor"], table["testbench"]["bias_current_a"], table["common_mode_v"]
    card = fit.lookup(CARDS, "nfet_01v8", "tt_27", cell["input"]["l"])
    beta = card.kp * cell["input"]["w"] * cell["input"]["m"] / cell["input"]["l"]

    # source potential with its own body effect, then the square law
    source = 0.3
    for _ in range(200):
        vth = card.vth + card.gamma * (math.sqrt(card.phi + source) - math.sqrt(card.phi))
        source = vcm - vth - math.sqrt(2 * current / (beta * (1 + card.lam * (vcm - source))))
    gm = math.sqrt(2 * beta * current * (1 + card.lam * (vcm - source)))
    gmb = gm * card.gamma / (2 * math.sqrt(card.phi + source))
    bar = cell["degeneration"]
    segment = 2000 * (bar["l"] - 0.0592) / (bar["w"] - 0.056) + 2 * 188.2 / (bar["w"] - 0.056 + 1.41)
    n = 1 + (gm + gmb) * bar["segments"] * segment / 2
    expected = gm / (2 * n)
    assert bench.transconductor_hand(table, CARDS)["gm_us"] == pytest.approx(1e6 * expected, rel=1e-3)
    assert 15.0 < 1e6 * expected < 21.0


def test_pair_gm_is_half_of_degenerated_gm():
    assert models.pair_gm(100e-6, 0.0) == pytest.approx(50e-6)
    assert models.degeneration_factor(100e-6, 20e3) == pytest.approx(2.0)
    assert models.input_gm(17.8e-6, 2.5) == pytest.approx(89e-6)


@pytest.mark.parametrize("args", [(0, 1e3), (1e-4, -1.0), (1e-4, 1e3, -1e-6)])
def test_models_refuse_nonsense(args):
    with pytest.raises(ValueError):
        models.degeneration_factor(*args)


def test_resistor_equation_bounds():
    with pytest.raises(ValueError):
        models.xhigh_po_ohms(5.0, 0.35)
    with pytest.raises(ValueError):
        models.xhigh_po_ohms(0.05, 1.41)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("simulated, met", [
    (12.49, True), (12.51, False),      # just inside and past +25 %
    (7.51, True), (7.49, False),        # just inside and past -25 %
    (20.0, False), (5.0, False),        # a factor of 2 either way
])
def test_tolerance_edges(simulated, met):
    assert bench.Line("Gm", "uS", 10.0, simulated).met is met


def test_report_marks_the_miss():
    table = [bench.Line("Gm", "uS", 10.0, 10.1), bench.Line("Gm", "uS", 10.0, 20.0),
             bench.Line("margin", "mV", 0.0, 90.0)]
    lines = bench.report(table).splitlines()
    assert lines[1].endswith("met") and lines[2].endswith("MISS") and lines[3].rstrip().endswith("-")


def test_compare_needs_every_figure():
    with pytest.raises(KeyError):
        bench.compare("transconductor", sizes(), {"gm_us": 17.0, "idd_ua": 12.0}, CARDS)


# ----------------------------------------------------------------------------
# Testbench against sizes.json
# ----------------------------------------------------------------------------

def _reference(name):
    line = re.search(rf"(?m)^{name}\s+.*$", DECK.read_text())[0]
    return {key: float(value) for key, value in re.findall(r"\b([wlm])=(\S+)", line)}


@pytest.mark.parametrize("instance, role", [("xrn", "tail"), ("xrp", "load")])
def test_bias_diodes_match_the_cell(instance, role):
    sized = netlist.device(sizes(), "gmc_transconductor", role)
    assert _reference(instance) == {"w": sized["w"], "l": sized["l"], "m": sized["m"]}


def test_cascode_reference_matches_sizes():
    table = sizes()["testbench"]["cascode_reference"]
    assert _reference("xrc") == {"w": table["w"], "l": table["l"], "m": table["m"]}


def test_deck_common_mode_matches_sizes():
    vcm = float(re.search(r"\bvcm=(\S+)", DECK.read_text())[1])
    assert vcm == sizes()["common_mode_v"]


def test_deck_body_drops_title_and_includes():
    body = bench.deck_body(DECK, [ROOT / "netlist" / "gmc_transconductor.spice"])
    assert ".subckt gmc_transconductor" in body
    assert not re.search(r"(?im)^\s*\.(include|end)\b", body)
    assert DECK.read_text().splitlines()[0] not in body


# ----------------------------------------------------------------------------
# Layout script inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [None, "{ not json", "{}"])
def test_layout_fails_without_sizes(tmp_path, text):
    for folder in ("layout", "design"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    target = tmp_path / "design" / "gmc_lpf" / "sizes.json"
    if text is None:
        target.unlink()
    else:
        target.write_text(text)
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "layout/gmc_transconductor.tcl"],
                          cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert not (tmp_path / "build" / "gds" / "gmc_transconductor.gds").exists()
    assert "sizes file" in done.stdout + done.stderr


# ----------------------------------------------------------------------------
# Flat extractions
# ----------------------------------------------------------------------------

def test_inner_probes_take_the_flat_names():
    from akitune.bench import flat_probes
    text = ".nodeset v(xdut.xcmx.sa1)=1 v(xdut.xp)=2 v(outp)=3"
    assert flat_probes(text) == ".nodeset v(xdut.xcmx_sa1)=1 v(xdut.xp)=2 v(outp)=3"


@pytest.mark.parametrize("text, flat", [
    (".subckt top a b\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", True),
    (".subckt top a b\nxcell a b cell\n.ends\n.subckt cell a b\nR1 a b 1k\n.ends\n", False),
    (".subckt cell a b\nR1 a b 1k\n.ends\n.subckt top a b\nXcell a b CELL\n.ends\n", False),
])
def test_flat_netlist_is_told_from_a_hierarchical_one(text, flat):
    from akitune.bench import is_flat
    assert is_flat(text) is flat
