# ============================================================================
# distortion.py   hand third harmonic of the gm-C biquad
# ============================================================================

import math
from pathlib import Path

from . import fit, models, netlist, size, trim
from . import spec as specification

SPEC  = Path("specs") / "gmc_lpf.toml"
SIZES = Path("design") / "gmc_lpf" / "sizes.json"
CARDS = Path("design") / "cards" / "sky130_level1.spice"

BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K
KELVIN           = 273.15

# ngspice dc sweep of one nfet_01v8 W=8 L=4 at tt_27, VDS 0.9 V, VSB 0.377 V: peak gm/ID 28.21 /V
SLOPE_FACTOR     = 1.370
SLOPE_VSB        = 0.377            # V, the pair's source at the sizing's bias

PROBE_SCALE      = 0.1              # of n_deg / (gm/ID), the smallest differential input
PROBE_STEPS      = (1, 2, 3)
NEWTON_STEPS     = 60
SETTLED_V        = 1e-13
BISECTIONS       = 200


class DistortionError(Exception):
    pass


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and not isinstance(value, bool)
                and math.isfinite(value) and value > 0):
            raise DistortionError(f"{name}={value!r} must be a positive number")


# ----------------------------------------------------------------------------
# Biquad
# ----------------------------------------------------------------------------

def biquad_hd3_factor(frequency, f0, q):
    """|1 - H(j 3 w)| of the low-pass, which scales one cell's HD3 to the output's.

    The input and feedback cells see the same amplitude at low frequency, so
    their third harmonics cancel and only the phase lag of the loop is left.
    """
    _positive(frequency=frequency, f0=f0, q=q)
    x = frequency / f0
    lag = 3j * x / q - 9 * x * x
    return abs(lag) / abs(1 + lag)


def filter_hd3_percent(amplitude, frequency, f0, q, c):
    """Output HD3 in percent for a differential input peak amplitude and cell cubic c (1/V2)."""
    _positive(amplitude=amplitude)
    if isinstance(c, bool) or not isinstance(c, (int, float)) or not math.isfinite(c):
        raise DistortionError(f"c={c!r} must be a finite number")
    return 100 * biquad_hd3_factor(frequency, f0, q) * abs(c) * amplitude ** 2 / 4


# ----------------------------------------------------------------------------
# Degenerated pair
# ----------------------------------------------------------------------------

def thermal_voltage(temperature):
    """kT/q in V at a temperature in degrees C."""
    if (isinstance(temperature, bool) or not isinstance(temperature, (int, float))
            or not math.isfinite(temperature) or temperature <= -KELVIN):
        raise DistortionError(f"temperature {temperature!r} C is not a temperature")
    return BOLTZMANN_OVER_Q * (temperature + KELVIN)


def degeneration(current, resistance, gm_over_id, body):
    """n_deg = 1 + (gm + gmb) Rs / 2 with gm = (gm/ID) I0 and gm + gmb = body gm."""
    return models.degeneration_factor(gm_over_id * current, resistance, (body - 1) * gm_over_id * current)


def square_law_cubic(gm_over_id, n):
    """c = (gm/ID)^2 / 32 / n^3 of the pair in strong inversion."""
    _positive(gm_over_id=gm_over_id, n=n)
    return gm_over_id ** 2 / 32 / n ** 3


def weak_inversion_cubic(gm_over_id, n):
    """c = (gm/ID)^2 / 12 / n^3 of the tanh pair."""
    _positive(gm_over_id=gm_over_id, n=n)
    return gm_over_id ** 2 / 12 / n ** 3


def _softplus(q):
    """ln(1 + e^q) and its slope e^q / (1 + e^q), without overflow."""
    if q > 0:
        tail = math.exp(-q)
        return q + math.log1p(tail), 1 / (1 + tail)
    head = math.exp(q)
    return math.log1p(head), head / (1 + head)


def _bias_point(gm_over_id, slope, thermal):
    """Normalized forward drive q at which the EKV device has the wanted gm/ID.

    gm/ID = sigma(q) / (n UT ln(1 + e^q)), which falls from 1 / (n UT) in weak
    inversion towards zero in strong inversion.
    """
    wanted = gm_over_id * slope * thermal
    if not wanted < 1:
        raise DistortionError(f"gm/ID {gm_over_id:g} /V is at or above the weak-inversion "
                              f"limit 1/(n UT) = {1 / (slope * thermal):.4g} /V")
    low, high = -60.0, 1e6
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        log_term, sigma = _softplus(middle)
        if sigma / log_term > wanted:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _pair_current(v, current, resistance, specific, gate, slope, body, thermal):
    """Current through Rs from the positive side's source for a differential gate input v."""
    scale = 2 * slope * thermal
    gates = (gate + v / 2, gate - v / 2)
    conductance = 1 / resistance
    sources = [0.0, 0.0]
    for _ in range(NEWTON_STEPS):
        drains, slopes = [], []
        for gate_v, source_v in zip(gates, sources):
            log_term, sigma = _softplus((gate_v - body * source_v) / scale)
            drains.append(specific * log_term ** 2)
            slopes.append(body / scale * 2 * specific * log_term * sigma)

        through = (sources[0] - sources[1]) * conductance
        residual = (drains[0] - current - through, drains[1] - current + through)
        a, b = -slopes[0] - conductance, conductance
        d = -slopes[1] - conductance
        determinant = a * d - b * b
        steps = ((d * residual[0] - b * residual[1]) / determinant,
                 (a * residual[1] - b * residual[0]) / determinant)
        sources = [sources[0] - steps[0], sources[1] - steps[1]]
        if max(abs(step) for step in steps) < SETTLED_V:
            return (sources[0] - sources[1]) * conductance
    raise DistortionError(f"the pair did not settle in {NEWTON_STEPS} Newton steps at v = {v:g} V")


def pair_cubic(current, resistance, gm_over_id, slope=SLOPE_FACTOR, body=1.0, temperature=27.0):
    """Cubic coefficient c of i(v) = G (v - c v^3) for one split-tail degenerated pair.

    Each device follows the EKV interpolation ID = IS ln^2(1 + e^q) with
    q = (VG - VT0 - body VS) / (2 n UT), where body = (gm + gmb) / gm, and IS is
    chosen so that gm/ID at the bias is gm_over_id. Both sources are solved,
    so their common-mode shift, which carries the square law's third order,
    is kept. current is one tail (A), resistance the resistor between the
    sources (ohm).
    """
    _positive(current=current, resistance=resistance, gm_over_id=gm_over_id, slope=slope, body=body)
    if body < 1:
        raise DistortionError(f"body={body:g} is below 1, so gmb would be negative")
    thermal = thermal_voltage(temperature)

    drive = _bias_point(gm_over_id, slope, thermal)
    specific = current / _softplus(drive)[0] ** 2
    gate = 2 * slope * thermal * drive
    n = degeneration(current, resistance, gm_over_id, body)

    # odd part of i(v) / v over three inputs, as G - G c v^2 + e v^4
    unit = PROBE_SCALE * n / gm_over_id
    points = []
    for step in PROBE_STEPS:
        v = step * unit
        forward = _pair_current(v, current, resistance, specific, gate, slope, body, thermal)
        backward = _pair_current(-v, current, resistance, specific, gate, slope, body, thermal)
        points.append((v * v, (forward - backward) / (2 * v)))
    (z0, y0), (z1, y1), (z2, y2) = points
    first = (y1 - y0) / (z1 - z0)
    second = ((y2 - y1) / (z2 - z1) - first) / (z2 - z0)
    linear = first - second * (z0 + z1)
    gain = y0 - z0 * linear - z0 * z0 * second
    if not gain > 0:
        raise DistortionError(f"the pair's Gm came out {gain:g} S")
    return -linear / gain


# ----------------------------------------------------------------------------
# Slope factor
# ----------------------------------------------------------------------------

def slope_factor(sweep, temperature=27.0):
    """n = 1 / (UT max gm/ID) from (VGS, ID) rows of a gate sweep in weak inversion."""
    if len(sweep) < 3:
        raise DistortionError(f"the sweep has {len(sweep)} rows, under 3")
    for (v0, _), (v1, _) in zip(sweep, sweep[1:]):
        if not v1 > v0:
            raise DistortionError(f"the sweep does not rise in VGS at {v0:g} V")
    peak = 0.0
    for (v0, i0), _, (v2, i2) in zip(sweep, sweep[1:], sweep[2:]):
        if i0 > 0 and i2 > 0:
            peak = max(peak, (math.log(i2) - math.log(i0)) / (v2 - v0))
    if not peak > 0:
        raise DistortionError("the sweep holds no rising current")
    return 1 / (thermal_voltage(temperature) * peak)


def slope_deck(length=4.0, width=8.0, vsb=SLOPE_VSB):
    """Bench body of the slope factor's gate sweep; the sweep is written to sweep.dat."""
    return "\n".join(["vg g 0 0",
                      "vd d 0 0.9",
                      f"vs s 0 {vsb:g}",
                      f"xm d g s 0 sky130_fd_pr__nfet_01v8 w={width:g} l={length:g} m=1",
                      ".control",
                      "dc vg 0 1.2 0.002",
                      "wrdata sweep.dat i(vd)",
                      ".endc"])


# ----------------------------------------------------------------------------
# Filter at tt_27
# ----------------------------------------------------------------------------

def hand_thd(root):
    """Hand THD of gmc_lpf at tt_27 for the tran bench's tone, with its parts.

    All of it is taken as HD3. The input pair's source and body ratio come
    from the Level 1 card as in akitune size, gm/ID is the sizing's design
    value and the slope factor is SLOPE_FACTOR.
    """
    root = Path(root)
    spec = specification.load(root / SPEC, root)
    corner = next((one for one in spec.corners if one.name == size.TYPICAL), None)
    if corner is None:
        raise DistortionError(f"{spec.limits} has no corner {size.TYPICAL}")
    sizes = netlist.load(root / SIZES)
    cards = fit.read_cards(root / CARDS)

    cell = "gmc_transconductor"
    pair = netlist.device(sizes, cell, "input")
    card = fit.lookup(cards, "nfet_01v8", corner.name, pair["l"])
    bench = sizes.get("testbench")
    current = bench.get("bias_current_a") if isinstance(bench, dict) else None
    vcm = sizes.get("common_mode_v")
    _positive(bias_current_a=current, common_mode_v=vcm)
    source = size.pair_source(card, pair["w"] * pair["m"], pair["l"], current, vcm)
    body = 1 + models.gmb(card, 1.0, source)
    rs = size.resistance(netlist.device(sizes, cell, "degeneration"))

    c = pair_cubic(current, rs, size.GM_OVER_ID, SLOPE_FACTOR, body, corner.temp)
    amplitude = trim.TONE_VPP / 2
    factor = biquad_hd3_factor(trim.TONE_HZ, spec.filter.cutoff, spec.filter.q)
    n = degeneration(current, rs, size.GM_OVER_ID, body)
    return {"c_per_v2":         c,
            "factor":           factor,
            "hd3_cell_pct":     100 * c * amplitude ** 2 / 4,
            "thd_pct":          filter_hd3_percent(amplitude, trim.TONE_HZ, spec.filter.cutoff, spec.filter.q, c),
            "square_law_pct":   filter_hd3_percent(amplitude, trim.TONE_HZ, spec.filter.cutoff, spec.filter.q,
                                                   square_law_cubic(size.GM_OVER_ID, n)),
            "weak_pct":         filter_hd3_percent(amplitude, trim.TONE_HZ, spec.filter.cutoff, spec.filter.q,
                                                   weak_inversion_cubic(size.GM_OVER_ID, n)),
            "n_deg":            n,
            "body":             body,
            "rs_ohm":           rs,
            "source_v":         source,
            "amplitude_v":      amplitude}
