# ============================================================================
# test_trim.py   trim planner, code search and the ac bench's measurements
# ============================================================================
#
# The search and the measurements are first run on a second-order response
# built from ideal transconductors and capacitors, whose cutoff and Q are
# known by hand, then on the whole filter at two corners against a sweep of
# all 16 codes. The ideal elements live in these test decks alone.

import json
import math
import os
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from akitune import netlist, spice, trim
from akitune.spice import Corner

ROOT   = Path(__file__).resolve().parents[1]
AC     = ROOT / "benches" / "ac.sp"
SIZES  = ROOT / "design" / "gmc_lpf" / "sizes.json"
TARGET = 1e6
TT_27  = Corner("tt_27", "tt", 1.8, 27.0)
FF_125 = Corner("ff_125", "ff", 1.8, 125.0, "low", "low")
SS_M40 = Corner("ss_m40", "ss", 1.8, -40.0, "high", "high")


# ----------------------------------------------------------------------------
# Ideal second-order response
# ----------------------------------------------------------------------------

# Node x carries C1, node outp C2; the four ideal transconductors give
# H = gm^2 / (s^2 C1 C2 + s gm C1 + gm^2), so f0 = gm / (2 pi sqrt(C1 C2))
# and Q = sqrt(C2 / C1). The code adds cu to C2 and twice that to C1.
IDEAL = """* ideal biquad
.param b0=0 b1=0 b2=0 b3=0 gm={gm} c2={c2} cu={cu} ratio={ratio}
vinp     inp   0     dc 0  ac 0.5
vinn     inn   0     dc 0  ac -0.5
vout     outn  0     0
gin      0     x     inp   inn   {{gm}}
gfb      x     0     outp  0     {{gm}}
gf       0     outp  x     0     {{gm}}
gd       outp  0     outp  0     {{gm}}
c1       x     0     {{(c2 + (b0 + 2*b1 + 4*b2 + 8*b3)*cu)/ratio}}
c2       outp  0     {{c2 + (b0 + 2*b1 + 4*b2 + 8*b3)*cu}}
"""


def ideal_cutoff(gm, c2, q):
    """-3 dB frequency of the ideal biquad by hand."""
    f0 = gm / (2 * math.pi * math.sqrt(c2 / q ** 2 * c2))
    a = 1 - 1 / (2 * q ** 2)
    return f0 * math.sqrt(a + math.sqrt(a * a + 1))


def ngspice(text, folder):
    """Raw ngspice run, so the deck's own behaviour is seen and not a parser's."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"},
                          timeout=120)
    printed = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                printed[words[0]] = float(words[2])
            except ValueError:
                pass
    return printed, done.stdout


def search_deck(gm, c2, cu, q=1 / math.sqrt(2)):
    lines = ["* search on the ideal biquad", IDEAL.format(gm=gm, c2=c2, cu=cu, ratio=q * q), ".control",
             *trim.search_lines(TARGET),
             "if failed > 0.5", "  echo code search failed", "else",
             "  let trim_code = code", "  let search_runs = runs", "  print trim_code", "  print search_runs",
             "end", ".endc", ".end", ""]
    return "\n".join(lines)


def measure_deck(gm, c2, q, swapped=False):
    text = IDEAL.format(gm=gm, c2=c2, cu=0, ratio=q * q)
    if swapped:
        text = text.replace("vinp     inp   0     dc 0  ac 0.5", "vinp     inp   0     dc 0  ac -0.5")
        text = text.replace("vinn     inn   0     dc 0  ac -0.5", "vinn     inn   0     dc 0  ac 0.5")
    return "\n".join(["* measures on the ideal biquad", text, ".control", *trim.measure_lines(),
                      "print cutoff_hz", "print gain_db", ".endc", ".end", ""])


def best_code(gm, c2, cu):
    cutoffs = [ideal_cutoff(gm, c2 + code * cu, 1 / math.sqrt(2)) for code in range(16)]
    return min(range(16), key=lambda code: abs(cutoffs[code] - TARGET)), cutoffs


# The search reads the cutoff between points 4.7 % apart, which puts it about
# 0.02 % low; codes whose distances to the target lie closer than this are ties.
TIE = 0.001


def nearest_codes(cutoffs):
    distances = [abs(value / TARGET - 1) for value in cutoffs]
    return {code for code, distance in enumerate(distances) if distance <= min(distances) + TIE}


# ----------------------------------------------------------------------------
# Measurements against the hand calculation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("q", [0.6, 0.8])
def test_cutoff_and_q_equal_the_hand_values(tmp_path, q):
    gm, c2 = 20e-6, 2e-12
    printed, log = ngspice(measure_deck(gm, c2, q), tmp_path)
    assert printed["q"] == pytest.approx(q, rel=0.01), log
    assert printed["cutoff_hz"] == pytest.approx(ideal_cutoff(gm, c2, q), rel=0.01)
    # Q and the cutoff are told apart: the 0.6 and 0.8 cutoffs differ by far more than 1 %
    assert abs(ideal_cutoff(gm, c2, 0.8) / ideal_cutoff(gm, c2, 0.6) - 1) > 0.1
    assert printed["gain_db"] == pytest.approx(0, abs=0.01)


def test_a_swapped_output_sense_fails_the_q_measure(tmp_path):
    _, log = ngspice(measure_deck(20e-6, 2e-12, 0.7, swapped=True), tmp_path)
    assert "peak_db" in log and "failed" in log.lower()
    with pytest.raises(spice.SpiceError, match="measure failed"):
        spice.run(measure_deck(20e-6, 2e-12, 0.7, swapped=True).split("\n", 1)[1], tmp_path / "run", TT_27,
                  models=False, want=("q",))


# ----------------------------------------------------------------------------
# Search on the ideal biquad
# ----------------------------------------------------------------------------

# 1 MHz needs C2 = gm / (2 pi sqrt(2) 1 MHz) = 2.2508 pF at gm = 20 uS; C2 at
# code 0 is set so the target lies 0.2 or 0.7 of a step past code k, from
# below code 0 (k < 0) to beyond code 15
CASES = [(20e-6, 2.2508e-12 - (k + share) * 0.1e-12, 0.1e-12)
         for k, share in ((-3, 0.2), (-1, 0.7), (0, 0.2), (1, 0.7), (3, 0.2), (6, 0.7), (8, 0.2),
                          (10, 0.7), (13, 0.2), (14, 0.7), (15, 0.2), (18, 0.2))]


@pytest.mark.parametrize("gm, c2, cu", CASES)
def test_search_picks_the_nearest_code_within_five_runs(tmp_path, gm, c2, cu):
    printed, log = ngspice(search_deck(gm, c2, cu), tmp_path)
    code, cutoffs = best_code(gm, c2, cu)
    assert printed["trim_code"] in nearest_codes(cutoffs), log
    assert printed["search_runs"] <= 5


def test_cases_reach_both_ends_and_the_middle():
    codes = {best_code(*case)[0] for case in CASES}
    assert {0, 15} <= codes and len(codes) >= 8
    assert sum(len(nearest_codes(best_code(*case)[1])) == 1 for case in CASES) >= 8


def test_a_trial_without_a_cutoff_fails_the_search(tmp_path):
    # the cutoff lies above the search's 10 MHz at every code, so no trial is measured
    printed, log = ngspice(search_deck(20e-6, 0.02e-12, 0.001e-12), tmp_path)
    assert "code search failed" in log
    assert "trim_code" not in printed


@pytest.mark.parametrize("code, bits", [(0, "b0=0 b1=0 b2=0 b3=0"), (7, "b0=1 b1=1 b2=1 b3=0"),
                                         (8, "b0=0 b1=0 b2=0 b3=1"), (15, "b0=1 b1=1 b2=1 b3=1")])
def test_stimulus_starts_at_its_code(code, bits):
    sizes = netlist.load(SIZES)
    assert f".param {bits} cload=" in trim.stimulus(0.75e-12, sizes, code)


@pytest.mark.parametrize("code", [-1, 16, 7.0])
def test_stimulus_at_no_code_fails(code):
    with pytest.raises(trim.TrimError, match="reset code"):
        trim.stimulus(0.75e-12, netlist.load(SIZES), code)


def test_a_trial_records_the_code_it_leaves_the_circuit_at():
    lines = trim.trial_lines("upper")
    assert lines.index("let at_code = upper") == lines.index("reset") + 1


def test_a_garbled_code_fails_the_reader(tmp_path):
    log = tmp_path / "deck.log"
    with pytest.raises(spice.SpiceError, match="trim_code"):
        spice._values("trim_code = six\n", ("trim_code",), log)
    with pytest.raises(spice.SpiceError, match="trim_code"):
        spice._values("search_runs = 4\n", ("trim_code",), log)


# ----------------------------------------------------------------------------
# Search on the whole filter against a sweep of every code
# ----------------------------------------------------------------------------

def _filter_run(task, folder):
    corner, code = task
    params = {} if code is None else {"code_in": code}
    body = trim.deck_body(ROOT, AC.read_text())
    name = f"{corner.name}_{'search' if code is None else code}"
    return task, spice.run(body, Path(folder) / name, corner, params=params,
                           want=("trim_code", "cutoff_hz", "search_runs", "untrimmed_error_pct")).values


@pytest.mark.parametrize("corner", [TT_27, FF_125, SS_M40], ids=lambda corner: corner.name)
def test_filter_search_equals_the_sweep(tmp_path, corner):
    tasks = [(corner, None)] + [(corner, code) for code in range(16)]
    found = dict(spice.run_all(lambda task: _filter_run(task, tmp_path), tasks))
    search = found[(corner, None)]
    sweep = {code: found[(corner, code)]["cutoff_hz"] for code in range(16)}
    assert all(found[(corner, code)]["trim_code"] == code for code in range(16))
    assert all(found[(corner, code)]["search_runs"] == 0 for code in range(16))
    # the cutoff falls as the code rises
    assert all(sweep[code + 1] < sweep[code] for code in range(15))
    assert search["trim_code"] in nearest_codes([sweep[code] for code in range(16)])
    # the figures after the search stand at the code found, whether or not the
    # search's last trial left the circuit there
    assert search["cutoff_hz"] == pytest.approx(sweep[int(search["trim_code"])], rel=1e-6)
    assert search["cutoff_hz"] == pytest.approx(sweep[search["trim_code"]], rel=1e-6)
    assert 4 <= search["search_runs"] <= 5
    # the untrimmed cutoff is read at the planner's reset code
    reset = netlist.load(SIZES)["trim_plan"]["reset"]
    untrimmed = TARGET * (1 + search["untrimmed_error_pct"] / 100)
    assert untrimmed == pytest.approx(sweep[reset], rel=1e-3)


@pytest.mark.parametrize("code", [-1, 16, 6.0, None])
def test_a_reset_code_out_of_range_fails(code):
    with pytest.raises(trim.TrimError, match="reset code"):
        trim.ac_deck(None, None, code)


def test_predicted_codes_stand_in_sizes():
    plan = netlist.load(SIZES)["trim_plan"]
    assert set(plan["code"]) == set(plan["cutoff_hz"])
    assert len(plan["code"]) == 9
    assert all(0 <= code <= 15 for code in plan["code"].values())


# ----------------------------------------------------------------------------
# Planner arithmetic
# ----------------------------------------------------------------------------

def test_mim_side_from_capacitance():
    table = trim.mim(100e-15)
    # 2 fF/um2 on (w + 0.15) (l + 0.15): 100 fF is a 7.07 um square less 0.15 um
    assert table["w"] == table["l"] == pytest.approx(math.sqrt(50) - 0.15, abs=0.01)
    assert trim.mim_capacitance(table) == pytest.approx(100e-15, rel=0.005)


def test_mim_below_the_smallest_fails():
    with pytest.raises(trim.TrimError, match="below the smallest"):
        trim.mim(1e-15)


def test_c1_float_puts_node_x_at_twice_node_y():
    c2, ground, load, p_x, p_y = 200e-15, 1.2e-12, 0.75e-12, 100e-15, 170e-15
    c1 = trim.c1_float_for(c2, ground, load, p_x, p_y)
    node_y = c2 + ground / 2 + load + p_y
    node_x = c1 + ground / 2 + p_x
    assert node_x == pytest.approx(2 * node_y)
    # by hand: 2 (0.2 + 0.6 + 0.75 + 0.17) - 0.6 - 0.1 = 2.74 pF
    assert c1 == pytest.approx(2.74e-12)


@pytest.mark.parametrize("which", ["c2", "unit", "c1"])
def test_array_parts_must_be_positive(which):
    values = {"c2": 200e-15, "unit": 70e-15, "c1": 2e-12}
    values[which] = -1e-15
    with pytest.raises(trim.TrimError, match="comes out at"):
        trim.array_sizes(values["c2"], values["unit"], values["c1"], 1.2e-12)


def test_strength_recovers_a_and_c0():
    a, c0, cu = 2e-6, 2.4e-12, 0.07e-12
    found = {"first_cutoff_hz": a / c0, "last_cutoff_hz": a / (c0 + 15 * cu)}
    assert trim.strength(found, cu) == pytest.approx((a, c0))


def test_strength_of_a_rising_cutoff_fails():
    with pytest.raises(trim.TrimError, match="does not fall"):
        trim.strength({"first_cutoff_hz": 1e6, "last_cutoff_hz": 1.2e6}, 70e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_residual_takes_the_worst_in_either_order(order):
    start, unit = 2.0e-12, 0.1e-12
    exact = TARGET * (start + 3 * unit)           # lands on code 3
    between = TARGET * (start + 7.5 * unit)       # half a step from codes 7 and 8
    worst = trim.residual([exact, between][::order], start, unit, TARGET, 16)
    assert worst == pytest.approx(0.5 * unit / (start + 7.5 * unit), rel=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_place_covers_the_weakest_and_the_strongest(order):
    strengths = [1.6e-6, 2.0e-6, 2.8e-6][::order]
    start, unit, worst = trim.place(strengths, TARGET, 16, steps=80)
    assert min(strengths) / start == pytest.approx(TARGET, rel=0.05)
    assert max(strengths) / (start + 15 * unit) == pytest.approx(TARGET, rel=0.05)
    assert worst < 0.03


@pytest.mark.parametrize("order", [1, -1])
def test_place_covers_a_wiring_offset(order):
    # the strongest corner again with 20 % more capacitance at code 0 asks for
    # less C0 than the weakest corner alone, so the plan must start lower
    plain = [1.6e-6, 2.0e-6, 2.8e-6]
    wired = [(1.6e-6, 0.2 * 1.6e-6 / TARGET, 1.0), 2.0e-6, 2.8e-6][::order]
    start, unit, worst = trim.place(wired, TARGET, 16, steps=80)
    assert 1.6e-6 / (start + 0.2 * 1.6e-6 / TARGET) == pytest.approx(TARGET, rel=0.05)
    assert start < trim.place(plain, TARGET, 16, steps=80)[0] * 0.9
    assert worst < 0.03


@pytest.mark.parametrize("value", [0.7e-6, 1.0e-6, 1.234e-6, 1.5e-6, 1.9e-6, 2.6e-6, 3.0e-6])
def test_best_code_equals_every_code_tried(value):
    # below code 0, between codes, on a code and past the last code
    start, unit = 1.0e-12, 0.1e-12
    tried = min(abs(value / (start + code * unit) / TARGET - 1) for code in range(16))
    assert trim.residual([value], start, unit, TARGET, 16) == pytest.approx(tried, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_near_ends_takes_the_corners_within_the_spread(order):
    strengths = dict([("ss", 1.40e-6), ("ss_hot", 1.45e-6), ("tt", 1.89e-6), ("ff_cold", 2.42e-6), ("ff", 2.58e-6)][::order])
    # 1.45 lies 3.6 % over the weakest and 2.42 lies 6.6 % under the strongest
    assert trim.near_ends(strengths, 1.067) == {"ss", "ss_hot", "ff_cold", "ff"}
    assert trim.near_ends(strengths, 1.065) == {"ss", "ss_hot", "ff"}
    assert trim.near_ends(strengths, 1.0) == {"ss", "ff"}


@pytest.mark.parametrize("strengths, spread", [({}, 1.1), ({"tt": 1e-6}, 0.9)])
def test_near_ends_without_corners_or_with_a_garbled_spread_fails(strengths, spread):
    with pytest.raises(trim.TrimError, match="array's ends"):
        trim.near_ends(strengths, spread)


def test_residual_counts_the_offset():
    # by hand: 1e-6 / (0.8e-12 + 0.2e-12) = 1 MHz at code 0
    assert trim.residual([(1e-6, 0.2e-12, 1.0)], 0.8e-12, 0.1e-12, TARGET, 16) == pytest.approx(0, abs=1e-12)
    # an offset of 0.23 pF leaves code 0 at 1 / 1.03 of the target; taken
    # with the wrong sign it would leave 1 / 0.97 - 1 at code 4
    assert trim.residual([(1e-6, 0.23e-12, 1.0)], 0.8e-12, 0.1e-12, TARGET, 16) == pytest.approx(1 - 1 / 1.03, rel=1e-9)
    # a scale of 0.5 halves the step: code 4 then lands on 1.0 pF, where a
    # full step needs code 2
    assert trim.residual([(1e-6, 0.0, 0.5)], 0.8e-12, 0.1e-12, TARGET, 16) == pytest.approx(0, abs=1e-12)
    assert trim.nearest_code(1e-6, 0.8e-12, 0.5 * 0.1e-12, TARGET, 16) == (4, pytest.approx(TARGET))
    assert trim.nearest_code(1e-6, 0.8e-12, 0.1e-12, TARGET, 16) == (2, pytest.approx(TARGET))


def test_an_offset_past_the_strength_fails_the_plan():
    with pytest.raises(trim.TrimError, match="wiring offset"):
        trim.place([(1e-6, 2e-12, 1.0), 2e-6], TARGET, 16, steps=10)


@pytest.mark.parametrize("text", [None, "", "* no cell here\n.subckt other a b\n.ends\n"])
def test_a_missing_or_wrong_extraction_fails_the_wiring(tmp_path, text):
    folder = tmp_path / "extracted"
    folder.mkdir()
    if text is not None:
        (folder / "gmc_lpf.spice").write_text(text)
    with pytest.raises(trim.TrimError, match="gmc_lpf"):
        trim.wiring(ROOT, None, netlist.load(SIZES), folder, tmp_path / "build")


def test_pair_wiring_sums_each_side():
    text = "\n".join(["* flat", "Cw0 xp vss 2f", "Cw1 xp xn 1.5f", "Cw2 xn vss 3.0e-15", "Cw3 outp outn 1f",
                      "Cw4 xp xp 9f", "X1 xp a b c sky130_fd_pr__nfet_01v8 w=1 l=1"])
    found = trim.pair_wiring(text, trim.PAIRS)
    assert found["xp"] == pytest.approx(3.5e-15)
    assert found["xn"] == pytest.approx(4.5e-15)
    assert found["outp"] == pytest.approx(1e-15) and found["inn"] == 0


def test_wiring_just_inside_passes_and_just_past_fails():
    committed = {"tt_27": (200e-15, 0.85)}
    inside = {"tt_27": (200e-15 * (1 + 0.99 * trim.WIRING_OFFSET), 0.85 - 0.99 * trim.WIRING_SCALE)}
    assert trim.wiring_differences(committed, inside) == []
    for offset, scale in ((1 + 1.01 * trim.WIRING_OFFSET, 0.85), (1 - 1.01 * trim.WIRING_OFFSET, 0.85),
                          (1, 0.85 + 1.01 * trim.WIRING_SCALE), (1, 0.85 - 1.01 * trim.WIRING_SCALE)):
        assert len(trim.wiring_differences(committed, {"tt_27": (200e-15 * offset, scale)})) == 1


def test_wiring_of_a_missing_corner_fails():
    assert trim.wiring_differences({"tt_27": (2e-13, 0.85)}, {}) != []
    assert trim.wiring_differences({}, {"tt_27": (2e-13, 0.85)}) != []


@pytest.mark.parametrize("table", [{"tt_27": ["x", 0.85]}, {"tt_27": [186.8]}, {"tt_27": None}])
def test_garbled_committed_wiring_fails(table):
    with pytest.raises(trim.TrimError, match="garbled"):
        trim.committed_wiring({"trim_plan": {"wiring": table}})


def test_committed_wiring_reads_femtofarads():
    assert trim.committed_wiring({"trim_plan": {"wiring": {"tt_27": [186.8, 0.852]}}}) == \
        {"tt_27": (pytest.approx(186.8e-15), 0.852)}


# ----------------------------------------------------------------------------
# Mismatch reach
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(0.9e-6, 1.1e-6), (1.12e-6, 1.55e-6), (0.5e-6, 0.8e-6), (2.3e-6, 2.9e-6)])
def test_span_worst_equals_a_dense_sweep(low, high):
    # inside the codes, across several crossings, below code 0 and past code 15
    start, unit = 1.0e-12, 0.1e-12
    dense = max(trim.residual([low + (high - low) * index / 4000], start, unit, TARGET, 16) for index in range(4001))
    worst = trim.residual([trim.Span(low, high)], start, unit, TARGET, 16)
    # the sweep can only fall short of a sharp peak, by about its own step
    assert dense - 1e-12 <= worst <= dense + 2 * (high - low) / 4000 / low


@pytest.mark.parametrize("order", [1, -1])
def test_residual_takes_the_worse_span_in_either_order(order):
    # a span on codes 4 to 6 against one across codes 0 and 1 below code 0
    start, unit = 1.0e-12, 0.1e-12
    narrow, wide = trim.Span(1.41e-6, 1.59e-6), trim.Span(0.9e-6, 1.1e-6)
    worst = trim.residual([narrow, wide][::order], start, unit, TARGET, 16)
    assert worst == pytest.approx(max(trim.residual([narrow], start, unit, TARGET, 16),
                                      trim.residual([wide], start, unit, TARGET, 16)))
    assert worst == pytest.approx(0.1, rel=1e-9)      # 0.9 uS at code 0: 0.9 MHz


def test_a_span_peaks_where_two_codes_miss_alike():
    # by hand: codes 2 and 3 give 1.2 and 1.3 pF, so the error peaks at
    # A = 2 / (1/1.2 + 1/1.3) pF x 1 MHz = 1.248 uS, 4.0 % from either code
    start, unit = 1.0e-12, 0.1e-12
    peak = 2 / (1 / 1.2e-12 + 1 / 1.3e-12) * TARGET
    assert peak in trim.span_points(1.21e-6, 1.29e-6, start, unit, TARGET, 16)
    assert trim.residual([trim.Span(1.21e-6, 1.29e-6)], start, unit, TARGET, 16) == pytest.approx(0.04, abs=1e-9)


def _reach_plan(sigma):
    # three corners whose samples reach sigma either side
    strengths = {"ss": 1.40e-6, "tt": 1.89e-6, "ff": 2.58e-6}
    sigmas = {name: sigma for name in strengths}
    items = list(strengths.values())

    def reaches(count):
        return [trim.Span(low * strengths[name], high * strengths[name])
                for name, (low, high) in trim.reach(sigmas, count).items()]

    return trim.widest(items, reaches, TARGET, 16), reaches


def test_widest_takes_the_whole_reach_where_it_fits():
    (sigmas, (_, _, worst)), _ = _reach_plan(0.002)
    assert sigmas == trim.REACH_SIGMAS
    assert worst <= trim.RESIDUAL_AIM


def test_widest_stops_just_inside_the_aim():
    (sigmas, (_, _, worst)), reaches = _reach_plan(0.03)
    assert 0 < sigmas < trim.REACH_SIGMAS
    assert worst <= trim.RESIDUAL_AIM
    # a reach one bisection step wider no longer fits
    wider = sigmas + trim.REACH_SIGMAS / 2 ** trim.REACH_ROUNDS
    assert trim.place([1.40e-6, 1.89e-6, 2.58e-6] + reaches(wider), TARGET, 16)[2] > trim.RESIDUAL_AIM


def test_widest_without_room_keeps_the_corners_alone():
    # a spread of 2.4 leaves more than the aim at the corners themselves
    sigmas, (_, _, worst) = trim.widest([trim.Span(1.0e-6, 2.4e-6)], lambda count: [], TARGET, 16)
    assert sigmas == 0 and worst > trim.RESIDUAL_AIM


def test_reach_takes_the_sigmas_either_side():
    assert trim.reach({"ss_m40": 0.02}, 2.5) == {"ss_m40": (pytest.approx(0.95), pytest.approx(1.05))}


def test_deviation_by_hand():
    # by hand: deviations -3, +1, +2 and 0 % give sqrt(14 / 4) = 1.8708 %
    assert trim.deviation([0.97, 1.01, 1.02, 1.0]) == pytest.approx(0.018708, rel=1e-4)
    # about the nominal, not the mean: four samples 2 % high give 2 %
    assert trim.deviation([1.02] * 4) == pytest.approx(0.02)


def test_sample_sigma_by_hand():
    # by hand: samples 2 % high at code 0 and 2 % low at code 15 sit on the
    # nominal; 4 % and 0 % make 2 %, and 0 % and -2 % make -1 %:
    # sqrt((0 + 4 + 1) / 3) = 1.291 %
    nominal = {"first_cutoff_hz": 1.5e6, "last_cutoff_hz": 0.8e6}
    samples = [{"first_cutoff_hz": 1.5e6 * 1.02, "last_cutoff_hz": 0.8e6 * 0.98},
               {"first_cutoff_hz": 1.5e6 * 1.04, "last_cutoff_hz": 0.8e6},
               {"first_cutoff_hz": 1.5e6, "last_cutoff_hz": 0.8e6 * 0.98}]
    assert trim.sample_sigma(samples, nominal) == pytest.approx(math.sqrt(5 / 3) / 100, rel=1e-9)


def test_sample_sigma_of_a_missing_cutoff_fails():
    with pytest.raises(KeyError):
        trim.sample_sigma([{"first_cutoff_hz": 1e6}], {"first_cutoff_hz": 1e6, "last_cutoff_hz": 0.5e6})


@pytest.mark.parametrize("ratios", [[], [1.01, 0.0], [1.0, -0.99]])
def test_deviation_of_no_sample_or_a_garbled_ratio_fails(ratios):
    with pytest.raises(trim.TrimError, match="sample"):
        trim.deviation(ratios)


def test_mismatch_just_inside_passes_and_just_past_fails():
    committed = {"ss_m40": 0.024}
    for factor in (1 + 0.99 * trim.MISMATCH_SIGMA, 1 - 0.99 * trim.MISMATCH_SIGMA):
        assert trim.mismatch_differences(committed, {"ss_m40": 0.024 * factor}) == []
    for factor in (1 + 1.01 * trim.MISMATCH_SIGMA, 1 - 1.01 * trim.MISMATCH_SIGMA):
        assert len(trim.mismatch_differences(committed, {"ss_m40": 0.024 * factor})) == 1


def test_mismatch_of_a_missing_corner_fails():
    assert trim.mismatch_differences({"ss_m40": 0.024}, {}) != []
    assert trim.mismatch_differences({}, {"ff_m40": 0.022}) != []


@pytest.mark.parametrize("table", [{"ss_m40": "wide"}, {"ss_m40": [0.02]}, {"ss_m40": -0.02}, ["ss_m40"]])
def test_garbled_committed_mismatch_fails(table):
    with pytest.raises(trim.TrimError, match="mismatch"):
        trim.committed_mismatch({"trim_plan": {"mismatch": table}})


def test_committed_mismatch_stands_in_sizes():
    found = trim.committed_mismatch(netlist.load(SIZES))
    assert {"tt_27", "ss_m40", "ff_m40"} <= set(found)
    assert all(0.005 < sigma < 0.05 for sigma in found.values())


def test_corner_fits_average_the_load_ends():
    # by hand: f = A / (C0 + n Cu) at codes 0 and 15, two loads at one corner
    corner = SimpleNamespace(name="ss_m40")
    cu, array = 70e-15, (40e-15, 70e-15, 1.9e-12, 1.2e-12)
    runs = []
    for load, a, c0 in ((0.25e-12, 1.40e-6, 1.30e-12), (0.5e-12, 1.42e-6, 1.56e-12)):
        values = {"first_cutoff_hz": a / c0, "last_cutoff_hz": a / (c0 + 15 * cu)}
        runs.append(((corner, load, None, 1.0, "sim"), values))
    runs.append(((corner, 0.375e-12, None, 0.8, "card"), {"first_cutoff_hz": 2e6, "last_cutoff_hz": 1e6}))
    strengths, fixed = trim.corner_fits(runs, array)
    assert strengths == {"ss_m40": pytest.approx(1.41e-6)}
    # the code-0 total less C2's floating part, half the grounded part and the load
    assert fixed == {"ss_m40": pytest.approx(((1.30e-12 - 0.25e-12) + (1.56e-12 - 0.5e-12)) / 2 - 40e-15 - 0.6e-12)}


def test_load_fits_keep_each_load_end():
    # by hand: f = A / (C0 + n Cu) at codes 0 and 15, two loads at one corner
    corner = SimpleNamespace(name="ss_m40")
    cu, array = 70e-15, (40e-15, 70e-15, 1.9e-12, 1.2e-12)
    runs = [((corner, load, None, 1.0, "sim"), {"first_cutoff_hz": a / c0, "last_cutoff_hz": a / (c0 + 15 * cu)})
            for load, a, c0 in ((0.25e-12, 1.40e-6, 1.30e-12), (0.5e-12, 1.42e-6, 1.56e-12))]
    runs.append(((corner, 0.375e-12, None, 0.8, "card"), {"first_cutoff_hz": 2e6, "last_cutoff_hz": 1e6}))
    fits = trim.load_fits(runs, array)
    assert set(fits) == {("ss_m40", 0.25e-12), ("ss_m40", 0.5e-12)}
    assert fits[("ss_m40", 0.25e-12)] == (pytest.approx(1.40e-6), pytest.approx(1.30e-12 - 0.25e-12 - 40e-15 - 0.6e-12))
    assert fits[("ss_m40", 0.5e-12)] == (pytest.approx(1.42e-6), pytest.approx(1.56e-12 - 0.5e-12 - 40e-15 - 0.6e-12))


@pytest.mark.parametrize("values", [{"first_cutoff_hz": 1.1e6}, {"first_cutoff_hz": 0.9e6, "last_cutoff_hz": 1.0e6}])
def test_load_fits_of_a_missing_or_rising_cutoff_fail(values):
    runs = [((SimpleNamespace(name="ff_m40"), 0.25e-12, None, 1.0, "sim"), values)]
    with pytest.raises((KeyError, trim.TrimError)):
        trim.load_fits(runs, (40e-15, 70e-15, 1.9e-12, 1.2e-12))


def test_load_wiring_by_hand():
    # by hand: the light end of ss_m40 sits 0.125 pF under the middle load and
    # its fixed part 10 fF over the mean; the wiring adds 130 fF at scale 1.015
    fits = {("ss_m40", 0.25e-12): (1.40e-6, 0.28e-12), ("ss_m40", 0.5e-12): (1.42e-6, 0.26e-12),
            ("tt_27", 0.25e-12): (1.89e-6, 0.27e-12)}
    found = trim.load_wiring(fits, {"ss_m40": (130e-15, 1.015)}, 0.27e-12, 0.375e-12)
    assert found[("ss_m40", 0.25e-12)] == (pytest.approx(130e-15 + 10e-15 - 125e-15, abs=1e-20), 1.015)
    assert found[("ss_m40", 0.5e-12)] == (pytest.approx(130e-15 - 10e-15 + 125e-15, abs=1e-20), 1.015)
    # a corner without wiring keeps the planned unit
    assert found[("tt_27", 0.25e-12)] == (pytest.approx(-125e-15, abs=1e-20), 1.0)


def test_placement_over_both_load_ends_covers_the_lighter_one():
    # the lighter load's -3 dB point reads 1.1 % lower at code 0. Placed on
    # the middle load alone, two sigmas of the samples leave it 3.8 % off at
    # code 0, past the row's 3 %; placed on both load ends it holds
    strengths, sigma = {"ss": 1.40e-6, "ff": 2.58e-6}, 0.02
    middle = [trim.Span(value * (1 - 2 * sigma), value * (1 + 2 * sigma)) for value in strengths.values()]
    light = trim.Span(strengths["ss"] * (1 - 2 * sigma) * 0.989, strengths["ss"] * (1 + 2 * sigma) * 0.989)
    start, unit, _ = trim.place(middle, TARGET, 16)
    assert trim.residual([light], start, unit, TARGET, 16) == pytest.approx(0.038, abs=0.001)
    for order in (1, -1):
        start, unit, worst = trim.place((middle + [light])[::order], TARGET, 16)
        assert trim.residual([light], start, unit, TARGET, 16) <= worst < 0.03


def test_sized_array_lowers_the_grounded_part_to_keep_both_totals():
    base = (50e-15, 70e-15, 1.9e-12, 1.2e-12)
    # by hand: 1.2 pF / 2 + 0.375 + 0.27 pF leave 20 fF for C2's floating part
    table, lowered = trim.sized_array(base, 1.265e-12, 75e-15, 0.27e-12, 0.375e-12, 1.0, 16)
    assert lowered == pytest.approx(2 * (trim.C2_FLOAT_LEAST - 20e-15))
    c2_float, _, c1_float, grounded = trim.drawn({"gmc_trim_array": table})
    assert c2_float == pytest.approx(trim.C2_FLOAT_LEAST, rel=0.01)
    assert grounded == pytest.approx(1.2e-12 - lowered, rel=0.01)
    # node Y's total stays; node X keeps twice it
    assert c2_float + grounded / 2 == pytest.approx(20e-15 + 0.6e-12, rel=0.01)
    assert c1_float + grounded / 2 == pytest.approx(1.9e-12 + 2 * (20e-15 - 50e-15) + 0.6e-12, rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_reset_code_holds_both_ends_nearest(order):
    # by hand: 1 - 1 / (1 + 0.1 n) = 2.5 / (1 + 0.1 n) - 1 at n = 7.5, and
    # code 8 leaves 0.444 against 0.471 at code 7
    fits = [(1.0e-6, 1e-12), (2.5e-6, 1e-12)][::order]
    code, worst = trim.reset_code(fits, 0.1e-12, TARGET, 16)
    assert code == 8
    assert worst == pytest.approx(1 - 1 / 1.8, rel=1e-9)


def test_reset_code_without_corners_fails():
    with pytest.raises(trim.TrimError, match="no corner"):
        trim.reset_code([], 0.1e-12, TARGET, 16)


def test_more_bits_leave_less_residual():
    rows = trim.bit_table([1.6e-6, 2.0e-6, 2.8e-6], TARGET)
    corners = [row[1] for row in rows]
    spread = [row[2] for row in rows]
    assert spread == sorted(spread, reverse=True)
    assert all(at_corners <= continuous + 1e-9 for at_corners, continuous in zip(corners, spread))
    # by hand, a continuous spread of 1.75 over 2^n - 1 equal capacitance steps
    # leaves half a step: at least ln(1.75) / 2 (2^n - 1), were the steps equal
    # in log, and at most 0.75 / 2 (2^n - 1), the first and largest step
    for bits, _, residual in rows:
        steps = 2 ** bits - 1
        assert 0.98 * math.log(1.75) / (2 * steps) <= residual <= 0.75 / (2 * steps)


# ----------------------------------------------------------------------------
# Switches, reset code and plan quality
# ----------------------------------------------------------------------------

def test_q_shift_by_hand():
    # by hand: tau = 84.3 kOhm x 36.8 fF = 3.10 ns, C_Y = 1.104 pF and C_X
    # twice that at code 15, Gm = 17.8 uS, w0 = 2 pi 1 MHz: G_Y = 135 nS,
    # G_X = 270 nS, dQ/Q = -(G_X + G_Y) / Gm = -2.28 %
    strength_hz_f = 17.8e-6 / (2 * math.pi * math.sqrt(2))
    shift = trim.q_shift_hand(84.3e3, 73.6e-15, strength_hz_f, TARGET, 16)
    assert shift == pytest.approx(-0.02280, rel=3e-3)
    assert trim.q_shift_hand(2 * 84.3e3, 73.6e-15, strength_hz_f, TARGET, 16) == pytest.approx(2 * shift)
    assert trim.q_shift_hand(84.3e3, 73.6e-15, strength_hz_f, TARGET / 2, 16) == pytest.approx(shift / 4)
    # C2 / C1 = 1 counts node X's loss fully: (1 + 1.5 x 2) / 3 of the shift
    assert trim.q_shift_hand(84.3e3, 73.6e-15, strength_hz_f, TARGET, 16, ratio=1.0) == pytest.approx(4 / 3 * shift)


def test_shorted_gates_replace_every_gate():
    text = "\n".join([".subckt gmc_trim_array xp xn trim0 trimb0 vdd vss",
                      "xcx0p xp ux0p sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2",
                      "xsnx0p ux0p trim0 xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2",
                      "xspx0p ux0p trimb0 xn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2",
                      "xin0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1", ".ends"])
    found = trim.shorted_gates(text).splitlines()
    assert "rxspx0p ux0p xn 1m" in found
    assert not any(line.startswith(("xsn", "xsp")) for line in found)
    assert any(line.startswith("xin0") for line in found)
    with pytest.raises(trim.TrimError, match="no transmission gate"):
        trim.shorted_gates(".subckt x a b\n.ends\n")


@pytest.mark.parametrize("order", [1, -1])
def test_reset_code_with_a_drawn_scale(order):
    # a scale of 0.5 halves the step of the second corner: by hand code 8 of
    # the plain pair moves to the n that balances 1 - 1 / (1 + 0.1 n) and
    # 2.5 / (1 + 0.05 n) - 1, near 12.5; code 12 leaves 0.5625 and code 13
    # 0.5652
    fits = [(1.0e-6, 1e-12, 1.0), (2.5e-6, 1e-12, 0.5)][::order]
    code, worst = trim.reset_code(fits, 0.1e-12, TARGET, 16)
    assert code == 12
    assert worst == pytest.approx(2.5 / 1.6 - 1, rel=1e-9)


def test_trim_quality_of_a_plan():
    figures = {"target": TARGET, "predicted": {"tt_27": (4, 1.01e6), "ss_m40": (0, 0.975e6)},
               "predicted_wired": {}, "wiring": {}, "begins": {"tt_27": 1.0e-12}, "unit_drawn": 0.05e-12}
    step, residual = trim.trim_quality(figures)
    assert step == pytest.approx(0.05 / 1.2)
    assert residual == pytest.approx(0.025)
    figures["predicted_wired"] = {"tt_27": (2, 0.99e6), "ss_m40": (0, 1.02e6)}
    figures["wiring"] = {"tt_27": (0.2e-12, 0.5)}
    step, residual = trim.trim_quality(figures)
    assert step == pytest.approx(0.025 / 1.25)
    assert residual == pytest.approx(0.02)


def test_q_shift_by_hand_against_a_second_simulation(tmp_path):
    """At ss_m40, where the gates are slowest, Q at code 15 against gates that are shorts."""
    sizes = netlist.load(SIZES)
    spec = SimpleNamespace(filter=SimpleNamespace(cutoff=TARGET, load=(0.5e-12, 1e-12)),
                           common_mode=SimpleNamespace(output=1.1))
    r_on = trim.switch_resistance(ROOT, spec, sizes, SS_M40, tmp_path / "r_on")
    found = {}
    for name in ("sized", "shorted"):
        folder = trim._netlists(sizes, tmp_path / name / "netlist")
        if name == "shorted":
            array = folder / "gmc_trim_array.spice"
            array.write_text(trim.shorted_gates(array.read_text()))
        found[name] = trim.run_fixed(ROOT, spec, SS_M40, 0.75e-12, tmp_path / name / "run", folder)
    _, unit, _, _ = trim.drawn(sizes)
    value, _ = trim.strength(found["sized"], unit)
    hand = trim.q_shift_hand(r_on, unit, value, found["sized"]["last_cutoff_hz"], 16)
    simulated = found["sized"]["last_q"] / found["shorted"]["last_q"] - 1
    print(f"ss_m40: r_on {r_on / 1e3:.1f} kOhm, Q shift by hand {100 * hand:+.2f} %, simulated {100 * simulated:+.2f} %")
    assert hand < -0.003
    assert simulated == pytest.approx(hand, rel=0.3)


# ----------------------------------------------------------------------------
# Benches after trim
# ----------------------------------------------------------------------------

BENCHES = ("ac", "tran", "noise", "psrr")


def _spec():
    from akitune import spec as specification
    return specification.load(ROOT / "specs" / "gmc_lpf.toml", ROOT)


@pytest.mark.parametrize("name", BENCHES + ("op",))
def test_every_bench_is_the_generated_deck(name):
    decks = trim.decks(_spec(), netlist.load(SIZES))
    assert (ROOT / "benches" / f"{name}.sp").read_text() == decks[Path("benches") / f"{name}.sp"]


@pytest.mark.parametrize("name", BENCHES)
def test_every_bench_searches_before_its_figures(name):
    text = trim.decks(_spec(), netlist.load(SIZES))[Path("benches") / f"{name}.sp"]
    control = text[text.index(".control"):]
    search, failed = control.index("while bit >= 1"), control.index("if failed > 0.5")
    figures = {"ac": "meas ac cutoff_hz", "tran": "wrdata tran.txt", "noise": "print vn_out_uvrms",
               "psrr": "print psrr_db"}[name]
    # figures follow the search and sit in the branch of a search that did not fail
    assert search < failed < control.index("\nelse\n", failed) < control.index(figures)
    assert control.index("print start_mv") < control.index(figures)
    # the trial measure is the only one a search may lose
    assert "meas ac search_hz" in control


def test_every_bench_starts_from_the_same_nodesets():
    decks = trim.decks(_spec(), netlist.load(SIZES))
    starts = {repr([line for line in text.splitlines() if line.startswith(".nodeset")]) for text in decks.values()}
    assert len(starts) == 1
    op = [line for line in (ROOT / "benches" / "op.sp").read_text().splitlines() if line.startswith(".nodeset")]
    assert repr(op) in starts


def test_every_inner_net_of_the_schematic_has_a_start():
    sizes = netlist.load(SIZES)
    started = {**trim.start_values(sizes), **trim.switched_starts(sizes)}
    for instance, kind, nets in netlist.TOPOLOGY["gmc_lpf"]:
        cell = kind.split(":", 1)[1]
        _, inner = trim.extracted_nets((ROOT / "netlist" / f"{cell}.spice").read_text())
        missing = {net for net in inner if f"xdut.{instance}.{net}" not in started}
        assert not missing, f"{instance}: {sorted(missing)}"


def test_an_on_plate_starts_at_the_side_its_gate_joins():
    # the array's netlist: unit xcx0p runs from xp to plate ux0p, whose gate
    # joins it to xn; node Y's sides are the block's outputs
    starts = trim.switched_starts(netlist.load(SIZES))
    text = (ROOT / "netlist" / "gmc_trim_array.spice").read_text()
    assert re.search(r"(?m)^xsnx0p ux0p trim0 xn vss ", text)
    assert starts["xdut.xtrim.ux0p"].startswith("ternary_fcn(b0 > 0.5, ternary_fcn(start_xn > ")
    assert starts["xdut.xtrim.uy3n"].startswith("ternary_fcn(b3 > 0.5, ternary_fcn(start_outp > ")
    assert starts["xdut.xtrim.ux2n"].endswith(", 0)")
    assert starts["xdut.xtrim.trimb1"] == "ternary_fcn(b1 > 0.5, 0, vdd)"
    assert len(starts) == trim.BITS * (1 + 4)


EXTRACTION = """* gmc_lpf, extracted by Magic
.subckt gmc_lpf inp inn outp outn vcm trim0 trim1 trim2 trim3 vdd vss
X0 xgin_d1 vcmfbx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2
X1 xgin_s1 xgin_xr_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=10.09
X2 xp xtrim_trimb0 xtrim_ux0n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
C0 xvcm_xrt_1 vss 1e-15
.ends
"""


def test_a_fully_started_extraction_leaves_nothing():
    assert trim.unstarted(EXTRACTION, netlist.load(SIZES)) == []


@pytest.mark.parametrize("net", ["net_101_188_95", "xgin_d3"])
def test_an_unnamed_or_unknown_net_has_no_start(net):
    text = EXTRACTION.replace("X0 xgin_d1", f"X0 {net}")
    assert trim.unstarted(text, netlist.load(SIZES)) == [net]


@pytest.mark.parametrize("text, match", [("* nothing\n", "no subcircuit"),
                                         (EXTRACTION + EXTRACTION, "more than one")])
def test_a_garbled_extraction_fails_the_start_check(text, match):
    with pytest.raises(trim.TrimError, match=match):
        trim.unstarted(text, netlist.load(SIZES))


def _schematic_run(name, folder, want):
    body = trim.deck_body(ROOT, (ROOT / "benches" / f"{name}.sp").read_text())
    return spice.run(body, folder, TT_27, params={"code_in": 8}, want=want)


def test_tran_reads_the_tone_through_the_passband(tmp_path):
    from akitune import thd
    result = _schematic_run("tran", tmp_path, ("trim_code", "start_mv"))
    found = dict(thd.readings(tmp_path / "tran.txt", result.log, frequency=trim.TONE_HZ, count=trim.HARMONICS))
    # 200 mVpp differential, the passband gain a few hundredths of a dB under 1
    assert found["fundamental_mv"] == pytest.approx(1000 * trim.TONE_VPP / 2, rel=0.02)
    assert found["thd_pct"] == pytest.approx(found["thd_fourier_pct"], rel=0.02)
    assert 0.01 < found["thd_pct"] < 1.0
    assert result.values["start_mv"] < 20


def test_psrr_common_mode_follows_the_divider(tmp_path):
    values = _schematic_run("psrr", tmp_path, ("psrr_db", "psrr_cm_db")).values
    cells = netlist.load(SIZES)["gmc_vcm"]
    below = cells["divider_bottom"]["segments"]
    total = below + cells["divider_top"]["segments"]
    # the outputs' common mode follows vcm, which is the divider's share of vdd
    assert values["psrr_cm_db"] == pytest.approx(-20 * math.log10(below / total), abs=0.3)
    # without mismatch the differential output sees no ripple
    assert values["psrr_db"] > values["psrr_cm_db"] + 60


# The start distance on fixed levels: each of the four nets in turn stands
# furthest from vcm, so the figure must follow whichever it is.
START_DECK = """* start distance on fixed levels
vvcm     vcm   0     1.1
voutp    outp  0     {{1.1 + {outp}}}
voutn    outn  0     {{1.1 + {outn}}}
vxp      xp    0     {{1.1 + {xp}}}
vxn      xn    0     {{1.1 + {xn}}}
.control
{lines}
.endc
.end
"""


@pytest.mark.parametrize("offsets, largest", [((0.02, -0.01, 0.005, 0.0), 20), ((0.0, 0.005, -0.01, -0.12), 120),
                                              ((-0.03, 0.0, 0.05, 0.01), 50), ((0.0, -0.07, 0.02, 0.0), 70)])
def test_start_distance_takes_the_furthest_net(tmp_path, offsets, largest):
    outp, outn, xp, xn = offsets
    lines = "\n".join(trim.start_lines()).replace("v(xdut.xp)", "v(xp)").replace("v(xdut.xn)", "v(xn)")
    printed, log = ngspice(START_DECK.format(outp=outp, outn=outn, xp=xp, xn=xn, lines=lines), tmp_path)
    assert printed["start_mv"] == pytest.approx(largest, abs=1e-6), log
