# ============================================================================
# test_compare.py   hand predictions against ngspice
# ============================================================================

import json
import shutil
from pathlib import Path

import pytest

from akitune import compare, spice
from akitune.compare import CompareError, Row, Tolerance

ROOT  = Path(__file__).resolve().parents[1]
CARDS = ROOT / "design" / "cards" / "sky130_level1.spice"
TT_27 = spice.Corner("tt_27", "tt", 1.8, 27.0)

RELATIVE = Tolerance("relative", 0.10)
ABSOLUTE = Tolerance("absolute", 0.050)


def row(simulated, predicted=100.0, tolerance=RELATIVE, quantity="cell_gm", corner="tt_27"):
    return Row(quantity, corner, "uS", predicted, simulated, tolerance)


# ----------------------------------------------------------------------------
# Tolerance edges
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("simulated, met", [
    (109.9, True), (110.1, False),      # just inside and past +10 %
    (90.1, True), (89.9, False),        # just inside and past -10 %
    (200.0, False), (50.0, False),      # a factor of 2 either way
])
def test_relative_edges(simulated, met):
    assert row(simulated).met is met


@pytest.mark.parametrize("simulated, met", [
    (0.849, True), (0.851, False),      # just inside and past +50 mV
    (0.751, True), (0.749, False),      # just inside and past -50 mV
])
def test_absolute_edges(simulated, met):
    assert row(simulated, 0.8, ABSOLUTE).met is met


def test_error_has_the_sign_of_simulated_less_predicted():
    assert row(120.0).error == pytest.approx(0.2)
    assert row(0.75, 0.8, ABSOLUTE).error == pytest.approx(-0.05)


# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_share_of_tolerance(order):
    rows = [row(104.0, corner="tt_27"), row(91.0, corner="ss_m40"), row(107.0, corner="ff_125")]
    assert compare.worst(rows[::order]).corner == "ss_m40"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_compares_kinds_by_their_bounds(order):
    rows = [row(108.0, corner="tt_27"), row(0.845, 0.8, ABSOLUTE, corner="ff_125")]
    assert compare.worst(rows[::order]).corner == "ff_125"


def test_worst_of_nothing_fails():
    with pytest.raises(CompareError):
        compare.worst([])


# ----------------------------------------------------------------------------
# Tolerance file
# ----------------------------------------------------------------------------

def test_committed_tolerances_cover_every_quantity():
    found = compare.read_tolerances(ROOT / compare.TOLERANCES, compare.QUANTITIES)
    assert set(found) == set(compare.QUANTITIES)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("[cell_gm\nrelative = 0.1", "cannot read"),
    ("[cell_gm]\nrelative = 0.1\n", "no tolerance for cs_gain"),
    ("[cell_gm]\nrelative = 0.1\n[phase]\nrelative = 0.1\n", "no circuit for phase"),
])
def test_tolerance_file_faults(tmp_path, text, message):
    path = tmp_path / "tolerances.toml"
    if text is not None:
        path.write_text(text)
    quantities = ("cell_gm",) if "phase" in (text or "") else ("cell_gm", "cs_gain")
    with pytest.raises(CompareError, match=message):
        compare.read_tolerances(path, quantities)


@pytest.mark.parametrize("entry", ["relative = 0.1\nabsolute = 0.05", "relative = -0.1", "relative = 0",
                                   "relative = 'ten'", "relative = true", "tight = 0.1", "relative = nan"])
def test_tolerance_entry_faults(tmp_path, entry):
    path = tmp_path / "tolerances.toml"
    path.write_text(f"[cell_gm]\n{entry}\n")
    with pytest.raises(CompareError, match="cell_gm"):
        compare.read_tolerances(path, ("cell_gm",))


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_sweep_columns_reads_pairs(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" 0.1 1e-6 0.1 0.5\n 0.2 2e-6 0.2 0.6\n")
    sweep, columns = compare.sweep_columns(path, ["a.id", "a.vds"])
    assert sweep == [0.1, 0.2] and columns == {"a.id": [1e-6, 2e-6], "a.vds": [0.5, 0.6]}


@pytest.mark.parametrize("text, message", [
    (None, "was not written"),
    ("", "no sweep"),
    (" 0.1 1e-6 0.1\n 0.2 2e-6 0.2 0.6\n", "columns"),
    (" 0.1 1e-6 0.1 abc\n 0.2 2e-6 0.2 0.6\n", "not numbers"),
    (" 0.1 1e-6 0.1 nan\n 0.2 2e-6 0.2 0.6\n", "not finite"),
])
def test_sweep_columns_faults(tmp_path, text, message):
    path = tmp_path / "sweep.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CompareError, match=message):
        compare.sweep_columns(path, ["a.id", "a.vds"])


def test_window_ends_are_interpolated():
    sweep = [0.0, 0.5, 1.0, 1.5, 2.0]
    margins = [-0.2, 0.1, 0.3, 0.1, -0.3]
    low, high = compare.saturation_window(sweep, margins, 1.0, 1.8)
    assert low == pytest.approx(0.5 - 0.5 * 0.1 / 0.3)
    assert high == pytest.approx(1.5 + 0.5 * 0.1 / 0.4)


def test_window_reaching_the_supply_ends_there():
    sweep = [0.5, 1.0, 1.5, 2.0]
    assert compare.saturation_window(sweep, [-0.1, 0.1, 0.2, 0.3], 1.0, 1.8) == pytest.approx((0.75, 1.8))


@pytest.mark.parametrize("sweep, margins, message", [
    ([0.5, 1.0, 1.5], [-0.1, 0.2, 0.3], "no device left saturation"),       # ends short of the supply
    ([0.5, 1.0, 1.5], [0.1, -0.2, 0.3], "out of saturation"),                # the middle is out
    ([1.2, 1.5, 1.8], [0.1, 0.2, 0.3], "does not hold"),                     # the middle is not swept
])
def test_window_faults(sweep, margins, message):
    with pytest.raises(CompareError, match=message):
        compare.saturation_window(sweep, margins, 1.0, 1.8)


def test_deck_params_read_and_missing(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param w=6 l=4 ibias=6u vout={vdd/2}\n")
    assert compare.deck_params(deck) == {"w": 6.0, "l": 4.0, "ibias": pytest.approx(6e-6)}
    with pytest.raises(CompareError, match="missing"):
        compare.deck_params(tmp_path / "none.sp")


def test_missing_circuit_fails(tmp_path):
    with pytest.raises(CompareError, match="missing"):
        compare.run_deck(tmp_path, "cell_gm", TT_27, tmp_path / "run")


# ----------------------------------------------------------------------------
# Pending list
# ----------------------------------------------------------------------------

def test_reconcile_adds_misses_and_drops_passes():
    rows = [row(200.0, quantity="cell_gm", corner="tt_27"), row(101.0, quantity="cs_gain", corner="tt_27")]
    listed = {"akitune:compare:cs_gain:tt_27", "akitune:compare:cs_gain:ss_m40", "akitune:compare:phase:tt_27"}
    add, remove = compare.reconcile(rows, listed)
    assert [line.split()[0] for line in add] == ["akitune:compare:cell_gm:tt_27"]
    assert remove == ["akitune:compare:cs_gain:tt_27", "akitune:compare:phase:tt_27"]


def test_pending_keys_need_reasons(tmp_path):
    path = tmp_path / "pending"
    path.write_text("gmc_lpf:spec:area  no layout\nakitune:compare:cell_gm:tt_27  hand 1, ngspice 2\n")
    assert compare.pending_keys(path) == {"akitune:compare:cell_gm:tt_27"}
    path.write_text("akitune:compare:cell_gm:tt_27\n")
    with pytest.raises(CompareError, match="no reason"):
        compare.pending_keys(path)
    with pytest.raises(CompareError, match="missing"):
        compare.pending_keys(tmp_path / "none")


def test_committed_pending_matches_the_comparison(tmp_path):
    rows, runs = compare.compare(ROOT, spice.corners(ROOT / "signoff" / "gmc_lpf.limits.toml"),
                                 CARDS, tmp_path)
    assert runs == len(compare.CIRCUITS) * 9
    assert compare.reconcile(rows, compare.pending_keys(ROOT / compare.PENDING)) == ([], [])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_one_corner_gives_every_quantity(tmp_path):
    rows, runs = compare.compare(ROOT, [TT_27], CARDS, tmp_path)
    assert runs == len(compare.CIRCUITS)
    assert [one.quantity for one in rows] == list(compare.QUANTITIES)
    gm = next(one for one in rows if one.quantity == "cell_gm")
    assert 14.0 < gm.simulated < 23.0 and gm.met


def _copy(tmp_path):
    for folder in ("benches", "netlist", "design", "specs", "tests/cases/compare", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def test_garbled_ngspice_output_fails(tmp_path):
    root = _copy(tmp_path)
    deck = root / "benches" / "compare" / "cell_gm.sp"
    deck.write_text(deck.read_text().replace("print cell_gm_us", "echo cell_gm_us = garbage"))
    with pytest.raises(spice.SpiceError, match="cell_gm_us"):
        compare.compare(root, [TT_27], CARDS, tmp_path / "build")


def test_missing_sweep_file_fails(tmp_path):
    root = _copy(tmp_path)
    deck = root / "benches" / "compare" / "pair_range.sp"
    deck.write_text(deck.read_text().replace("wrdata output_sweep.dat", "wrdata elsewhere.dat"))
    with pytest.raises(CompareError, match="output_sweep.dat was not written"):
        compare.compare(root, [TT_27], CARDS, tmp_path / "build")


def test_swapped_sense_gives_negative_gm(tmp_path):
    root = _copy(tmp_path)
    deck = root / "benches" / "compare" / "cell_gm.sp"
    deck.write_text(deck.read_text().replace("cf       outp  outn", "cf       outn  outp")
                    .replace("ac 0.5\nvinn     inn   0    dc {vcm}  ac -0.5", "ac -0.5\nvinn     inn   0    dc {vcm}  ac 0.5"))
    rows, _ = compare.compare(root, [TT_27], CARDS, tmp_path / "build")
    gm = next(one for one in rows if one.quantity == "cell_gm")
    assert gm.simulated < 0 and not gm.met


# ----------------------------------------------------------------------------
# Planner beside the search
# ----------------------------------------------------------------------------

CODE = compare.Tolerance("absolute", 1)


@pytest.mark.parametrize("found, met", [(7, True), (5, True), (8, False), (4, False)])
def test_code_one_off_is_met_and_two_off_missed(found, met):
    one = compare.Row("trim_code", "tt_27", "code", 6, found, CODE)
    assert one.met is met
    assert compare._error_text(one) == f"{found - 6:+g} code"
    assert compare._bound_text(one) == "1 code"


def test_planner_without_codes_fails(tmp_path):
    root = _copy(tmp_path)
    path = root / "design" / "gmc_lpf" / "sizes.json"
    table = json.loads(path.read_text())
    del table["trim_plan"]["cutoff_hz"]["ff_125"]
    path.write_text(json.dumps(table))
    ff = spice.Corner("ff_125", "ff", 1.8, 125.0, "low", "low")
    with pytest.raises(CompareError, match="no planned code and cutoff for ff_125"):
        compare.trim_search(root, None, ff, tmp_path / "build")


def test_planner_cutoff_beside_the_search_at_tt_27(tmp_path):
    rows = compare.trim_search(ROOT, None, TT_27, tmp_path)
    (code, _, planned_code, found_code), (cutoff, unit, planned, found) = rows
    assert (code, cutoff, unit) == ("trim_code", "trim_cutoff", "Hz")
    assert found_code == planned_code
    # both are ngspice figures of the same netlist at the same code, so they agree closely
    assert found == pytest.approx(planned, rel=0.01)
