# ============================================================================
# test_size.py   sizing step, sizes check and sizing report pieces
# ============================================================================

import dataclasses
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from akitune import bench, fit, models, netlist, report, size, spice, trim
from akitune import spec as specification
from akitune.size import SizeError

ROOT  = Path(__file__).resolve().parents[1]
CARDS = fit.read_cards(ROOT / "design" / "cards" / "sky130_level1.spice")
SPEC  = specification.load(ROOT / "specs" / "gmc_lpf.toml", ROOT)


def sized():
    return size.size(SPEC, CARDS)


# ----------------------------------------------------------------------------
# Committed sizes
# ----------------------------------------------------------------------------

def test_committed_sizes_are_rebuilt(tmp_path):
    committed = json.loads((ROOT / "design" / "gmc_lpf" / "sizes.json").read_text())
    committed = trim.unplanned(committed)
    rebuilt = size.size(SPEC, CARDS, lambda sizes: runner_in(tmp_path, sizes))[0]
    assert size.differences(committed, rebuilt) == []


def runner_in(folder, sizes):
    cell = "\n".join(netlist.lines(sizes, "gmc_bias"))
    body = cell + "\n" + bench.deck_body(ROOT / "benches" / "bias.sp", [])
    runner_in.count = getattr(runner_in, "count", 0) + 1
    corner = next(one for one in SPEC.corners if one.name == "tt_27")
    return 1e-6 * spice.run(body, Path(folder) / str(runner_in.count), corner, want=("core_ua",)).values["core_ua"]


def test_core_refinement_meets_its_target(tmp_path):
    sizes, hand = size.size(SPEC, CARDS, lambda table: runner_in(tmp_path, table))
    ohms, current = hand["gmc_bias"]["refined"][-1]
    target = size.BRANCH_CURRENT * size.CORE_UNITS / size.TAIL_UNITS
    assert current == pytest.approx(target, rel=0.01)
    assert hand["gmc_bias"]["resistor_hand_ohm"] != pytest.approx(ohms, rel=0.05)
    assert len(hand["gmc_bias"]["refined"]) <= 6


def test_core_refinement_stops_at_its_run_count():
    table = {"gmc_bias": {"core_resistor": {"model": size.RES_WIDE, "w": 1.41, "l": 7.0, "segments": 2}}}
    calls = []

    def stubborn(sizes):
        calls.append(1)
        return 1e-6
    with pytest.raises(size.SizeError, match="in 3 runs"):
        size.refine_core(table, {"gmc_bias": {}}, stubborn, 2.7e-6, runs=3)
    assert len(calls) == 3


def test_committed_netlists_follow_the_sizes(tmp_path):
    sizes = netlist.load(ROOT / "design" / "gmc_lpf" / "sizes.json")
    for cell in netlist.TOPOLOGY:
        if cell in sizes:
            written = netlist.write(ROOT / "design" / "gmc_lpf" / "sizes.json", cell, tmp_path / f"{cell}.spice")
            assert written == (ROOT / "netlist" / f"{cell}.spice").read_text(), cell


# ----------------------------------------------------------------------------
# Hand figures against the textbook forms
# ----------------------------------------------------------------------------

def test_filter_gm_from_cutoff_and_capacitors():
    c1, c2, target = size.capacitors(SPEC)
    assert c2 == pytest.approx(2e-12) and c1 == pytest.approx(c2 / 0.7071 ** 2)
    assert target == pytest.approx(2 * math.pi * 1e6 * math.sqrt(c1 * c2), rel=1e-9)
    assert 17.5e-6 < target < 18.0e-6


def test_transconductor_meets_its_gm_by_hand():
    sizes, hand = sized()
    cell = hand["gmc_transconductor"]
    gm, gmb, rs = cell["gm_input_s"], cell["gmb_input_s"], cell["rs_ohm"]
    n = 1 + (gm + gmb) * rs / 2
    assert cell["gm_s"] == pytest.approx(gm / (2 * n), rel=1e-9)
    assert cell["gm_s"] == pytest.approx(cell["gm_target_s"], rel=0.01)
    assert abs(gm / n - cell["gm_target_s"]) > 0.5 * cell["gm_target_s"]


def test_degeneration_resistor_from_its_length():
    table = sized()[0]["gmc_transconductor"]["degeneration"]
    one = 2000 * (table["l"] - 0.0592) / (1.41 - 0.056) + 2 * 188.2 / (1.41 - 0.056 + 1.41)
    assert size.resistance(table) == pytest.approx(2 * one, rel=1e-9)


@pytest.mark.parametrize("ohms, width", [(14.8e3, 1.41), (50e3, 0.69), (137.5e3, 0.69)])
def test_resistor_length_inverts_the_card(ohms, width):
    length = size._resistor_length(ohms, width)
    assert models.xhigh_po_ohms(length, width) == pytest.approx(ohms, abs=2000 * 0.005 / (width - 0.056))


def test_too_short_a_resistor_fails():
    with pytest.raises(SizeError, match="heads"):
        size._resistor_length(100.0, 1.41)


def test_core_current_is_the_beta_multiplier_equation():
    kp, ratio, ohms = 216e-6, 1.5, 22.7e3
    assert size.core_current(kp, ratio, ohms) == pytest.approx(0.5 / (kp * ratio * ohms ** 2), rel=1e-12)
    assert size.core_current(kp, ratio, ohms, k=9) == pytest.approx(2 * (2 / 3) ** 2 / (kp * ratio * ohms ** 2))


def test_core_resistor_sets_the_core_gm():
    sizes, hand = sized()
    assert hand["gmc_bias"]["gm_core_s"] * hand["gmc_bias"]["resistor_ohm"] == pytest.approx(1.0, abs=0.01)
    assert hand["gmc_bias"]["core_a"] == pytest.approx(size.BRANCH_CURRENT / 2, rel=0.02)


def test_divider_ratio_and_source_resistance():
    sizes, hand = sized()
    top, bottom = sizes["gmc_vcm"]["divider_top"], sizes["gmc_vcm"]["divider_bottom"]
    assert (top["segments"], bottom["segments"]) == (5, 8)
    upper, lower = size.resistance(top), size.resistance(bottom)
    assert hand["gmc_vcm"]["vcm_v"] == pytest.approx(1.8 * lower / (upper + lower), rel=1e-6)
    assert hand["gmc_vcm"]["source_ohm"] == pytest.approx(upper * lower / (upper + lower), rel=1e-6)


def test_cmfb_loop_by_hand():
    unity, pole, phase = size.cmfb_loop(36e-6, 500e3, 43e-6, 1e-12, 1.2e-12, mirror=2.0)
    pair = 1 / (2 / 36e-6 + 500e3)
    assert unity == pytest.approx(8 * pair / (2 * math.pi * 1e-12))
    assert pole == pytest.approx(43e-6 / (2 * math.pi * 1.2e-12))
    assert phase == pytest.approx(90 - math.degrees(math.atan(unity / pole)))
    assert size.cmfb_loop(36e-6, 1e6, 43e-6, 1e-12, 1.2e-12, mirror=2.0)[2] > phase
    assert size.cmfb_loop(36e-6, 500e3, 43e-6, 2e-12, 1.2e-12, mirror=2.0)[2] > phase


def test_cmfb_degeneration_meets_the_margin_by_hand():
    hand = sized()[1]["gmc_cmfb"]
    assert SPEC.margins.phase + size.PHASE_EXTRA - 0.5 <= hand["phase_deg"] <= SPEC.margins.phase + size.PHASE_EXTRA + 2


def test_supply_current_by_hand(monkeypatch):
    branch, core, divider = 5.4e-6, 2.7e-6, 3e-6
    unit = core / size.CORE_UNITS
    amplifiers = 2 * 4 * size.CMFB_TAIL_UNITS * unit
    assert size.supply_current(branch, core, divider, 0.5e-6) == pytest.approx(
        8 * branch + amplifiers + 2 * core + size.CASCODE_SINK * unit + 0.5e-6 + divider)
    assert amplifiers == pytest.approx(2 * 4 * size.CMFB_TAIL_UNITS * branch / size.TAIL_UNITS)
    assert amplifiers == pytest.approx(2 * sized()[1]["gmc_cmfb"]["current_a"])

    # one more unit in each CMFB tail adds eight units to the block
    drawn = size.supply_current(branch, core, divider, 0.5e-6)
    monkeypatch.setattr(size, "CMFB_TAIL_UNITS", size.CMFB_TAIL_UNITS + 1)
    assert size.supply_current(branch, core, divider, 0.5e-6) - drawn == pytest.approx(8 * unit)


def test_gm_out_of_reach_fails():
    bigger = dataclasses.replace(SPEC, filter=dataclasses.replace(SPEC.filter, c2=20e-12))
    with pytest.raises(SizeError, match="cannot give"):
        size.transconductor(bigger, CARDS)


def test_missing_cards_fail():
    partial = {key: card for key, card in CARDS.items() if key[1] != "tt_27"}
    with pytest.raises(fit.FitError, match="no cards"):
        size.size(SPEC, partial)


# ----------------------------------------------------------------------------
# Sizes check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("committed, rebuilt, found", [
    (1.000, 1.0009, False), (1.000, 1.0011, True),      # just inside and past 0.1 %
    (1.0011, 1.000, True), (1.0009, 1.000, False),      # both orders
    (2, 2, False), (2, 3, True),                        # whole numbers must agree
    ("a", "b", True), (1.0, "1.0", True),
])
def test_differences_edges(committed, rebuilt, found):
    assert bool(size.differences({"x": {"v": committed}}, {"x": {"v": rebuilt}})) is found


def test_differences_name_the_key():
    found = size.differences({"cell": {"w": 1.0, "gone": 2}}, {"cell": {"w": 1.5, "new": 3}})
    assert found == ["cell.gone is only in the committed sizes", "cell.new is only in the rebuilt sizes",
                     "cell.w: committed 1, rebuilt 1.5"]


# ----------------------------------------------------------------------------
# Report pieces
# ----------------------------------------------------------------------------

def test_cases_hold_corners_and_crossings_both_ways():
    found = report.cases(SPEC)
    names = {case.corner.name for case in found}
    assert len(found) == 2 * (9 + 2)
    assert {"ss_m40_1p62v", "ff_125_1p62v"} <= names
    crossing = next(case for case in found if case.corner.name == "ff_125_1p62v" and case.label == "card")
    assert crossing.corner.vdd == 1.62 and crossing.base == "ff_125"
    assert crossing.scale == pytest.approx(models.card_factor(125, "low"))


def test_card_factor_against_the_card():
    tc1 = -1.47e-3 - 5e-7 * 1700
    ratio = (1 + tc1 * 100 + 2.7e-6 * 100 ** 2) / (1 + tc1 * 2 + 2.7e-6 * 4)
    assert models.card_factor(125, "low") == pytest.approx(ratio, rel=1e-12)
    assert 0.79 < models.card_factor(125, "low") < 0.81 and 1.18 < models.card_factor(-40, "high") < 1.20


def test_noise_estimate_by_hand():
    sizes, hand = sized()
    noise = report.noise_estimate(SPEC, sizes, CARDS, hand)
    volts = math.sqrt(3 * noise["nef"] * 1.380649e-23 * 300.15 / 2e-12)
    assert noise["vn_uvrms"] == pytest.approx(1e6 * volts, rel=1e-9)
    assert 1.5 < noise["nef"] < 6


# ----------------------------------------------------------------------------
# Bounds the report sets
# ----------------------------------------------------------------------------

def fake_runs(currents, windows, hot=6.0):
    """A runs table of report.simulate_all with only the figures row_bounds reads."""
    runs = {}
    for index, (current, window) in enumerate(zip(currents, windows)):
        corner = spice.Corner(f"c{index}", "tt", 1.8, 27.0)
        runs[(corner.name, "simulated")] = (report.Case(corner, 1.0, "simulated", corner.name),
                                            {"bias_core_ua": current, "window_low": window[0],
                                             "window_high": window[1]})
    corner = spice.Corner("ff_125", "ff", 1.8, 125.0, "low", "low")
    runs[("ff_125", "card")] = (report.Case(corner, 0.8, "card", "ff_125"),
                                {"bias_core_ua": hot, "window_low": 0.0, "window_high": 9.0})
    return runs


@pytest.mark.parametrize("order", [1, -1])
def test_row_bounds_take_the_extremes(order):
    currents = [2.0, 3.0, 4.0, 2.5, 3.5, 1.8, 4.4, 2.2, 3.1][::order]
    windows = [(0.80, 1.30), (0.85, 1.25), (0.70, 1.40)] * 3
    bounds = report.row_bounds(fake_runs(currents, windows[::order]), 0.05)
    assert bounds["core_current"] == (round(0.75 * 1.8, 2), round(1.25 * 4.4, 2))
    assert bounds["core_current_card"] == (4.5, 7.5)
    assert bounds["vcm_window"] == (0.9, 1.2)


def test_row_bounds_need_nine_corners():
    with pytest.raises(report.ReportError, match="8 corners"):
        report.row_bounds(fake_runs([2.0] * 8, [(0.8, 1.3)] * 8), 0.05)


def test_signoff_rows_carry_the_report_bounds():
    text = (ROOT / "design" / "gmc_lpf" / "sizing.md").read_text().split("## 6.")[1]
    bounds = {name: (float(low), float(high))
              for name, low, high in re.findall(r"\| (\w+) \| ([\d.]+) \| ([\d.]+) \|", text)}
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "gmc_lpf.toml").read_text())["spec"]}
    assert sorted(bounds) == ["core_current", "core_current_card", "startup", "vcm_window"]
    for name, (low, high) in bounds.items():
        assert (rows[name]["min"], rows[name]["max"]) == (low, high), name


# ----------------------------------------------------------------------------
# Command inputs
# ----------------------------------------------------------------------------

def copy_project(folder):
    for name in ("specs", "signoff", "design", "benches", "netlist"):
        shutil.copytree(ROOT / name, folder / name)
    return folder


def size_command(folder, *extra):
    return subprocess.run([sys.executable, "-m", "akitune.cli", "--root", str(folder), "size", *extra],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("text", [None, "{ not json", "[1, 2]"])
def test_size_check_fails_on_a_bad_committed_sizes(tmp_path, text):
    root = copy_project(tmp_path)
    target = root / "design" / "gmc_lpf" / "sizes.json"
    if text is None:
        target.unlink()
    else:
        target.write_text(text)
    done = size_command(root, "--check")
    assert done.returncode == 1 and "sizes.json" in done.stderr + done.stdout


def test_size_check_reports_a_moved_value(tmp_path):
    root = copy_project(tmp_path)
    target = root / "design" / "gmc_lpf" / "sizes.json"
    table = json.loads(target.read_text())
    table["gmc_cmfb"]["degeneration"]["l"] *= 1.002
    target.write_text(json.dumps(table, indent=2))
    done = size_command(root, "--check")
    assert done.returncode == 1 and "gmc_cmfb.degeneration.l" in done.stdout


@pytest.mark.parametrize("garble", ["missing", "garbled"])
def test_size_fails_without_its_cards(tmp_path, garble):
    root = copy_project(tmp_path)
    cards = root / "design" / "cards" / "sky130_level1.spice"
    if garble == "missing":
        cards.unlink()
    else:
        cards.write_text(cards.read_text().replace("lambda=", "lambda=x"))
    done = size_command(root, "--check")
    assert done.returncode == 1 and "sky130_level1.spice" in done.stderr


def test_report_fails_on_a_missing_sweep(tmp_path):
    with pytest.raises(Exception, match="input_sweep.dat was not written"):
        report._window(tmp_path, 1.1, 1.8)
