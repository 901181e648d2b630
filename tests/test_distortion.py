# ============================================================================
# test_distortion.py   hand third harmonic of the biquad and its pair
# ============================================================================

import math
import os
import shutil
from pathlib import Path

import pytest

from akitune import card, distortion, fit, netlist, size, spice, thd
from akitune.distortion import DistortionError

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gmc_lpf.limits.toml"
Q      = 0.7071
GARBLED = (None, "100k", float("nan"), float("inf"), True)


# ----------------------------------------------------------------------------
# Biquad factor
# ----------------------------------------------------------------------------

def test_factor_at_a_tenth_of_the_cutoff_by_hand():
    # 3j x / Q = 0.3j / 0.7071 = 0.424268j, 9 x^2 = 0.09
    # |-0.09 + 0.424268j| = sqrt(0.0081 + 0.180003) = 0.433708
    # |0.91 + 0.424268j|  = sqrt(0.8281 + 0.180003) = 1.004043
    assert distortion.biquad_hd3_factor(100e3, 1e6, Q) == pytest.approx(0.433708 / 1.004043, rel=1e-5)


def test_factor_rises_with_frequency():
    factors = [distortion.biquad_hd3_factor(x * 1e6, 1e6, Q) for x in (0.01, 0.03, 0.1, 0.2, 0.3)]
    assert all(low < high for low, high in zip(factors, factors[1:]))


@pytest.mark.parametrize("frequency, f0, q", [(0, 1e6, Q), (-1e-9, 1e6, Q), (100e3, 0, Q), (100e3, -1e6, Q),
                                              (100e3, 1e6, 0), (100e3, 1e6, -Q)])
def test_factor_refuses_non_positive_inputs(frequency, f0, q):
    with pytest.raises(DistortionError):
        distortion.biquad_hd3_factor(frequency, f0, q)


@pytest.mark.parametrize("value", GARBLED)
def test_factor_refuses_garbled_inputs(value):
    with pytest.raises(DistortionError):
        distortion.biquad_hd3_factor(value, 1e6, Q)


def test_factor_just_above_zero_is_accepted():
    assert 0 < distortion.biquad_hd3_factor(1e-9, 1e6, Q) < 1e-12


def test_filter_hd3_is_the_cell_hd3_times_the_factor():
    factor = distortion.biquad_hd3_factor(100e3, 1e6, Q)
    assert distortion.filter_hd3_percent(0.1, 100e3, 1e6, Q, 4.0) == pytest.approx(100 * factor * 4.0 * 0.01 / 4)


@pytest.mark.parametrize("amplitude, c", [(0, 4.0), (-0.1, 4.0), (None, 4.0), (0.1, float("nan")),
                                          (0.1, None), (0.1, "4")])
def test_filter_hd3_refuses_bad_inputs(amplitude, c):
    with pytest.raises(DistortionError):
        distortion.filter_hd3_percent(amplitude, 100e3, 1e6, Q, c)


# ----------------------------------------------------------------------------
# Ideal cubic biquad in ngspice
# ----------------------------------------------------------------------------

# Every cell is i = G (v - c v^3), with powers as products because ngspice-45
# takes v^3 as |v|^3. C1 = C2 / Q^2 at node x, C2 at outp.
#
# The cells' HD3 is held at 0.1 %. At 1 % the fifth-order terms, which the
# low-frequency cancellation does not remove, lift the output's HD3 13 % above
# the first-order figure, and at 0.1 % by 3 %, of which 2.4 % is F's own
# low-frequency form.
CUBIC = """* ideal cubic biquad
.param gm={gm} cube={cube} c1={c1} c2={c2}
vinp     inp   0     dc 0  sin(0 {half} {tone})
vinn     inn   0     dc 0  sin(0 {minus} {tone})
bin      0     x     i = gm*(v(inp,inn) - cube*v(inp,inn)*v(inp,inn)*v(inp,inn))
bfb      x     0     i = gm*(v(outp) - cube*v(outp)*v(outp)*v(outp))
bf       0     outp  i = gm*(v(x) - cube*v(x)*v(x)*v(x))
bd       outp  0     i = gm*(v(outp) - cube*v(outp)*v(outp)*v(outp))
c1       x     0     {{c1}}
c2       outp  0     {{c2}}
.control
tran 20n 30u 0 20n
wrdata out.txt v(outp)
.endc
.end
"""


def test_ideal_cubic_biquad_matches_the_hand_hd3(tmp_path):
    amplitude, tone, f0, c2 = 0.1, 100e3, 1e6, 2e-12
    c1 = c2 / Q ** 2
    gm = 2 * math.pi * f0 * math.sqrt(c1 * c2)
    cube = 0.4
    card.simulate(CUBIC.format(gm=gm, cube=cube, c1=c1, c2=c2, half=amplitude / 2, minus=-amplitude / 2, tone=tone),
                  tmp_path, "deck", os.environ)

    amplitudes = thd.harmonics(thd.read_waveform(tmp_path / "out.txt"), tone, 5)
    simulated = 100 * amplitudes[2] / amplitudes[0]
    assert amplitudes[0] == pytest.approx(amplitude, rel=0.02)
    assert simulated == pytest.approx(distortion.filter_hd3_percent(amplitude, tone, f0, Q, cube), rel=0.05)


# ----------------------------------------------------------------------------
# Degenerated pair
# ----------------------------------------------------------------------------

CURRENT, RS, SLOPE, BODY = 5.4e-6, 29.9e3, 1.37, 1.2


def test_pair_tends_to_the_square_law_in_strong_inversion():
    gm_over_id = 2.0
    n = distortion.degeneration(CURRENT, RS, gm_over_id, BODY)
    c = distortion.pair_cubic(CURRENT, RS, gm_over_id, SLOPE, BODY)
    assert c == pytest.approx(distortion.square_law_cubic(gm_over_id, n), rel=0.03)


def test_pair_tends_to_the_tanh_pair_in_weak_inversion():
    gm_over_id = 0.999 / (SLOPE * distortion.thermal_voltage(27.0))
    n = distortion.degeneration(CURRENT, RS, gm_over_id, BODY)
    c = distortion.pair_cubic(CURRENT, RS, gm_over_id, SLOPE, BODY)
    assert c == pytest.approx(distortion.weak_inversion_cubic(gm_over_id, n), rel=0.03)


def test_pair_in_moderate_inversion_lies_between_the_limits():
    n = distortion.degeneration(CURRENT, RS, 18.0, BODY)
    c = distortion.pair_cubic(CURRENT, RS, 18.0, SLOPE, BODY)
    assert distortion.square_law_cubic(18.0, n) < c < distortion.weak_inversion_cubic(18.0, n)


def test_pair_just_past_the_weak_inversion_limit_fails():
    with pytest.raises(DistortionError, match="weak-inversion"):
        distortion.pair_cubic(CURRENT, RS, 1.001 / (SLOPE * distortion.thermal_voltage(27.0)), SLOPE, BODY)


def test_pair_body_just_below_one_fails():
    distortion.pair_cubic(CURRENT, RS, 18.0, SLOPE, 1.0)
    with pytest.raises(DistortionError, match="body"):
        distortion.pair_cubic(CURRENT, RS, 18.0, SLOPE, 0.999)


BAD_PAIR = [(field, value) for field in ("current", "resistance", "gm_over_id", "slope", "body")
            for value in GARBLED + (0.0, -1.0)]
BAD_PAIR += [("temperature", value) for value in GARBLED + (-273.15, -300.0)]


@pytest.mark.parametrize("field, value", BAD_PAIR)
def test_pair_refuses_garbled_or_missing_inputs(field, value):
    arguments = {"current": CURRENT, "resistance": RS, "gm_over_id": 18.0, "slope": SLOPE, "body": BODY,
                 "temperature": 27.0, field: value}
    with pytest.raises(DistortionError):
        distortion.pair_cubic(**arguments)


def test_pair_without_an_argument_fails():
    with pytest.raises(TypeError):
        distortion.pair_cubic(CURRENT, RS)


# ----------------------------------------------------------------------------
# Slope factor
# ----------------------------------------------------------------------------

def exponential_sweep(slope, start=0.0, stop=0.3, step=0.002):
    ut = distortion.thermal_voltage(27.0)
    count = round((stop - start) / step)
    return [(start + k * step, 1e-12 * math.exp((start + k * step) / (slope * ut))) for k in range(count + 1)]


def test_slope_factor_of_an_exponential_sweep():
    assert distortion.slope_factor(exponential_sweep(1.37)) == pytest.approx(1.37, rel=1e-4)


def test_slope_factor_takes_the_steepest_part_in_either_order():
    steep, shallow = exponential_sweep(1.3, 0.0, 0.1), exponential_sweep(1.6, 0.102, 0.2)
    scale = steep[-1][1] / shallow[0][1]
    first = steep + [(v, i * scale) for v, i in shallow]
    shallow, steep = exponential_sweep(1.6, 0.0, 0.1), exponential_sweep(1.3, 0.102, 0.2)
    scale = shallow[-1][1] / steep[0][1]
    second = shallow + [(v, i * scale) for v, i in steep]
    assert distortion.slope_factor(first) == pytest.approx(1.3, rel=1e-3)
    assert distortion.slope_factor(second) == pytest.approx(1.3, rel=1e-3)


@pytest.mark.parametrize("sweep", [[], [(0.0, 1e-9), (0.1, 2e-9)], [(0.0, 0.0), (0.1, 0.0), (0.2, 0.0)],
                                   [(0.0, 1e-9), (0.1, 2e-9), (0.1, 3e-9)]])
def test_slope_factor_refuses_a_bad_sweep(sweep):
    with pytest.raises(DistortionError):
        distortion.slope_factor(sweep)


def test_slope_factor_constant_matches_its_run(tmp_path):
    corner = next(one for one in spice.corners(LIMITS) if one.name == size.TYPICAL)
    spice.run(distortion.slope_deck(), tmp_path, corner)
    voltages, (currents,) = fit.read_columns(tmp_path / "sweep.dat", 1)
    measured = distortion.slope_factor(list(zip(voltages, currents)), corner.temp)
    assert measured == pytest.approx(distortion.SLOPE_FACTOR, abs=0.0015)


# ----------------------------------------------------------------------------
# Filter at tt_27
# ----------------------------------------------------------------------------

def test_hand_thd_of_the_committed_design():
    parts = distortion.hand_thd(ROOT)
    assert parts["source_v"] == pytest.approx(distortion.SLOPE_VSB, abs=1e-3)
    assert parts["thd_pct"] == pytest.approx(parts["factor"] * parts["hd3_cell_pct"])
    assert parts["square_law_pct"] < parts["thd_pct"] < parts["weak_pct"]


def copy_root(folder):
    for part in ("specs/gmc_lpf.toml", "signoff/gmc_lpf.limits.toml", "design/cards/sky130_level1.spice",
                 "design/gmc_lpf/sizes.json"):
        (folder / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, folder / part)
    return folder


def test_hand_thd_of_a_copied_root_agrees(tmp_path):
    assert distortion.hand_thd(copy_root(tmp_path)) == distortion.hand_thd(ROOT)


def test_hand_thd_without_sizes_fails(tmp_path):
    (copy_root(tmp_path) / "design" / "gmc_lpf" / "sizes.json").unlink()
    with pytest.raises(netlist.SizesError, match="sizes.json"):
        distortion.hand_thd(tmp_path)


def test_hand_thd_with_garbled_sizes_fails(tmp_path):
    path = copy_root(tmp_path) / "design" / "gmc_lpf" / "sizes.json"
    path.write_text(path.read_text().replace('"bias_current_a": 5.4e-06', '"bias_current_a": "5.4u"'))
    with pytest.raises(DistortionError, match="bias_current_a"):
        distortion.hand_thd(tmp_path)
