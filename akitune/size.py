# ============================================================================
# size.py   device sizes of gmc_lpf from the spec and fitted cards
# ============================================================================

import json
import math
from pathlib import Path

from . import fit, models, netlist

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RES_WIDE   = "sky130_fd_pr__res_xhigh_po_1p41"
RES_NARROW = "sky130_fd_pr__res_xhigh_po_0p69"
TYPICAL = "tt_27"

# ----------------------------------------------------------------------------
# Design choices
# ----------------------------------------------------------------------------

# Every NMOS current source is a whole number of one unit, so that the
# mirrors match in width as well as in length.
UNIT_N           = (3.0, 2.0)     # W, L (um)
BRANCH_CURRENT   = 5.4e-6         # A, one side of a transconductor at tt_27
TAIL_UNITS       = 4              # per side of a transconductor
CORE_UNITS       = 2              # core diode
CMFB_TAIL_UNITS  = 3              # each of the four CMFB tails
CORE_RATIO       = 4              # K of the beta multiplier
GM_OVER_ID       = 18.0           # 1/V, input device at tt_27
INPUT_L          = 4.0
INPUT_COPIES     = 2
WIDTH_STEP       = 0.5            # um
LOAD             = (6.0, 2.0, 4)  # W, L, copies of one load side
CASCODE          = (8.0, 1.0, 4)
CASCODE_DIODE    = (10.0, 8.0, 1)
# The core mirror's mismatch moves the core current, and with it every
# transconductor's Gm and the cutoff, all together, so the mirror has the
# loads' W/L at four times their area (design/gmc_lpf/mismatch.md).
CORE_MIRROR      = (12.0, 4.0)    # W, L of each copy
CASCODE_SINK     = 2              # units
PULLUP           = (0.42, 10.0)   # two in series; a single 0.42/20 has a negative Pclm at ss
CMFB_SENSE       = (2.0, 2.0, 4)
DEGENERATION_SEGMENTS = 2
CORE_SEGMENTS    = 2
CMFB_SEGMENTS    = 1
DIVIDER_CURRENT  = 3e-6           # A at the nominal supply
DIVIDER_SEGMENTS = range(6, 17)
GROUNDED_PART    = 1.2e-12        # F per side, least common-mode load of a node
PHASE_EXTRA      = 10.0           # deg above the row, for wiring at vcmfb
COX              = 8.3e-3         # F/m2, 1.8 V gate oxide of 4.15 nm
RESISTOR_STEP    = 0.01           # um


class SizeError(Exception):
    pass


def _card(cards, kind, length, corner=TYPICAL):
    return fit.lookup(cards, f"{kind}_01v8", corner, length)


def _mos(model, w, l, m):
    return {"model": model, "w": w, "l": l, "m": m}


def _resistor_length(ohms, width):
    """Segment length whose xhigh_po_ohms() at the typical corner is ohms."""
    body = ohms - 2 * 188.2 / (width - 0.056 + 1.41)
    if body <= 0:
        raise SizeError(f"{ohms:.0f} ohm is less than the heads of one segment")
    length = body * (width - 0.056) / 2000.0 + 0.0592
    return round(round(length / RESISTOR_STEP) * RESISTOR_STEP, 6)


def _resistor(model, width, ohms, segments):
    return {"model": model, "w": width, "l": _resistor_length(ohms / segments, width), "segments": segments}


def resistance(table, corner_res="typ"):
    return table["segments"] * models.xhigh_po_at(table["l"], table["w"], corner_res)


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def capacitors(spec):
    """C1, C2 (differential) and the Gm that gives the cutoff with all cells equal."""
    c2 = spec.filter.c2
    c1 = c2 / spec.filter.q ** 2
    return c1, c2, 2 * math.pi * spec.filter.cutoff * math.sqrt(c1 * c2)


# ----------------------------------------------------------------------------
# Transconductor
# ----------------------------------------------------------------------------

def transconductor(spec, cards):
    _, _, target = capacitors(spec)
    card = _card(cards, "nfet", INPUT_L)
    vcm = spec.common_mode.output
    gm_wanted = GM_OVER_ID * BRANCH_CURRENT

    # input width for the gm, at the pair's own source potential
    width = gm_wanted ** 2 * INPUT_L / (2 * card.kp * BRANCH_CURRENT)
    for _ in range(20):
        source = vcm - models.gate_source(card, width, INPUT_L, BRANCH_CURRENT, vsb=0.3)
        width = gm_wanted ** 2 * INPUT_L / (2 * card.kp * BRANCH_CURRENT * (1 + card.lam * (vcm - source)))
    per_copy = max(WIDTH_STEP, round(round(width / INPUT_COPIES / WIDTH_STEP) * WIDTH_STEP, 6))
    width = per_copy * INPUT_COPIES
    source = vcm - models.gate_source(card, width, INPUT_L, BRANCH_CURRENT, vsb=0.3)
    source = vcm - models.gate_source(card, width, INPUT_L, BRANCH_CURRENT, vsb=source)
    gm = models.gm_from_current(card, width, INPUT_L, BRANCH_CURRENT, vcm - source)
    gmb = models.gmb(card, gm, source)

    # degeneration for the target Gm
    n = gm / (2 * target)
    if n <= 1:
        raise SizeError(f"the input gm of {1e6 * gm:.1f} uS cannot give {1e6 * target:.2f} uS with degeneration")
    degeneration = _resistor(RES_WIDE, 1.41, 2 * (n - 1) / (gm + gmb), DEGENERATION_SEGMENTS)
    rs = resistance(degeneration)

    sizes = {
        "ports":        ["inp", "inn", "outp", "outn", "vcmfb", "vbp", "vbn", "vdd", "vss"],
        "input":        _mos(NFET, per_copy, INPUT_L, INPUT_COPIES),
        "tail":         _mos(NFET, *UNIT_N, TAIL_UNITS),
        "load":         _mos(PFET, *LOAD),
        "cascode":      _mos(PFET, *CASCODE),
        "degeneration": degeneration,
    }
    hand = {"gm_target_s": target, "gm_input_s": gm, "gmb_input_s": gmb, "n": models.degeneration_factor(gm, rs, gmb),
            "rs_ohm": rs, "gm_s": models.pair_gm(gm, rs, gmb), "source_v": source}
    return sizes, hand


# ----------------------------------------------------------------------------
# Bias core
# ----------------------------------------------------------------------------

def core_current(kp, ratio, resistor_ohms, k=CORE_RATIO):
    """Beta-multiplier current 2 (1 - 1/sqrt(K))^2 / (KP (W/L) R^2) in strong inversion."""
    return 2 * (1 - 1 / math.sqrt(k)) ** 2 / (kp * ratio * resistor_ohms ** 2)


def bias(spec, cards):
    card = _card(cards, "nfet", UNIT_N[1])
    core = BRANCH_CURRENT * CORE_UNITS / TAIL_UNITS
    ratio = CORE_UNITS * UNIT_N[0] / UNIT_N[1]
    gm_core = models.gm_from_current(card, CORE_UNITS * UNIT_N[0], UNIT_N[1], core)
    resistor = _resistor(RES_WIDE, 1.41, 2 * (1 - 1 / math.sqrt(CORE_RATIO)) / gm_core, CORE_SEGMENTS)
    sizes = {
        "ports":          ["vbn", "vbp", "vdd", "vss"],
        "core_diode":     _mos(NFET, *UNIT_N, CORE_UNITS),
        "core_source":    _mos(NFET, *UNIT_N, CORE_UNITS * CORE_RATIO),
        "core_mirror":    _mos(PFET, *CORE_MIRROR, LOAD[2] * CORE_UNITS // TAIL_UNITS),
        "core_resistor":  resistor,
        "startup":        _mos(NFET, 1.0, 1.0, 1),
        "startup_pullup": _mos(PFET, *PULLUP, 1),
        "startup_sense":  _mos(NFET, *UNIT_N, CORE_UNITS),
        "cascode_sink":   _mos(NFET, *UNIT_N, CASCODE_SINK),
        "cascode_diode":  _mos(PFET, *CASCODE_DIODE),
    }
    hand = {"core_a": core_current(card.kp, ratio, resistance(resistor)), "gm_core_s": gm_core,
            "resistor_ohm": resistance(resistor)}
    return sizes, hand


def refine_core(sizes, hand, run_bias, target, runs=6, within=0.01):
    """Scale the core resistor until ngspice gives the target core current at tt_27.

    The square-law equation assumes strong inversion, and the core runs in
    moderate inversion at the density of the tail units, where it carries
    more. run_bias(sizes) returns the simulated core current. The first step
    takes I as R^-2, later ones the slope of the last two runs in log-log,
    and the count of runs is the limit.
    """
    table = sizes["gmc_bias"]
    history = []
    for _ in range(runs):
        ohms = resistance(table["core_resistor"])
        current = run_bias(sizes)
        history.append((ohms, current))
        if abs(current / target - 1) <= within:
            hand["gmc_bias"]["refined"] = history
            return sizes
        slope = -2.0
        if len(history) > 1:
            (first, one), (second, two) = history[-2], history[-1]
            if first != second and one != two:
                slope = math.log(two / one) / math.log(second / first)
        table["core_resistor"] = _resistor(RES_WIDE, 1.41, ohms * (target / current) ** (1 / slope), CORE_SEGMENTS)
    raise SizeError(f"the core current did not come within {100 * within:g} % of "
                    f"{1e6 * target:.3f} uA in {runs} runs: {history}")


def pair_source(card, width, length, bias, vin, steps=100):
    """Source potential of a pair device at its bias, with its own body effect."""
    source = vin / 2
    for _ in range(steps):
        following = vin - models.gate_source(card, width, length, bias, vsb=max(source, 0.0))
        if abs(following - source) < 1e-7:
            return following
        source = following
    raise SizeError(f"the source of the pair did not settle in {steps} steps")


def cell_gm_at(sizes, cards, corner, res_corner, current, vcm, scale=1.0):
    """Hand Gm of the sized transconductor at one corner's cards, branch current and resistor."""
    cell = "gmc_transconductor"
    pair = netlist.device(sizes, cell, "input")
    card = fit.lookup(cards, "nfet_01v8", corner, pair["l"])
    width = pair["w"] * pair["m"]
    source = pair_source(card, width, pair["l"], current, vcm)
    gm = models.gm_from_current(card, width, pair["l"], current, vcm - source)
    rs = scale * resistance(netlist.device(sizes, cell, "degeneration"), res_corner)
    return models.pair_gm(gm, rs, models.gmb(card, gm, source))


def core_current_at(sizes, cards, corner):
    """Hand core current at a corner, from its card and its resistor corner."""
    table = sizes["gmc_bias"]
    diode = table["core_diode"]
    card = _card(cards, "nfet", diode["l"], corner.name)
    ratio = diode["w"] * diode["m"] / diode["l"]
    return core_current(card.kp, ratio, resistance(table["core_resistor"], corner.res))


# ----------------------------------------------------------------------------
# Common-mode reference
# ----------------------------------------------------------------------------

def vcm(spec, cards=None):
    ratio = spec.common_mode.output / spec.supply.vdd
    total, below = min(((count, round(ratio * count)) for count in DIVIDER_SEGMENTS),
                       key=lambda pair: (abs(pair[1] / pair[0] - ratio), pair[0]))
    segment = spec.supply.vdd / DIVIDER_CURRENT / total
    length = _resistor_length(segment, 0.69)
    sizes = {
        "ports":          ["vcm", "vdd", "vss"],
        "divider_top":    {"model": RES_NARROW, "w": 0.69, "l": length, "segments": total - below},
        "divider_bottom": {"model": RES_NARROW, "w": 0.69, "l": length, "segments": below},
    }
    actual = models.xhigh_po_at(length, 0.69, "typ")
    hand = {"vcm_v": spec.supply.vdd * below / total, "current_a": spec.supply.vdd / (total * actual),
            "source_ohm": actual * below * (total - below) / total}
    return sizes, hand


# ----------------------------------------------------------------------------
# Common-mode feedback
# ----------------------------------------------------------------------------

def cmfb_loop(sense_gm, degeneration_ohms, replica_gm, grounded, gate_capacitance, mirror=1.0, cells=2):
    """Unity-gain frequency, second pole and phase margin of one node's loop by hand.

    Each pair's vcm-side device moves by 1 / (2 / gm + R) of the output's
    common mode, both pairs sum into the replica, and every load side
    mirrors the replica by the ratio mirror.
    """
    pair = 1 / (2 / sense_gm + degeneration_ohms)
    unity = 2 * pair * mirror * cells / (2 * math.pi * grounded)
    pole = replica_gm / (2 * math.pi * gate_capacitance)
    return unity, pole, 90 - math.degrees(math.atan(unity / pole))


def cmfb(spec, cards):
    core = BRANCH_CURRENT * CORE_UNITS / TAIL_UNITS
    unit = core / CORE_UNITS
    replica_current = 2 * CMFB_TAIL_UNITS * unit
    sense_card = _card(cards, "nfet", CMFB_SENSE[1])
    sense_gm = models.gm_from_current(sense_card, CMFB_SENSE[0] * CMFB_SENSE[2], CMFB_SENSE[1],
                                      CMFB_TAIL_UNITS * unit)
    replica_copies = round(LOAD[2] * replica_current / BRANCH_CURRENT)
    mirror = LOAD[2] / replica_copies
    replica_card = _card(cards, "pfet", LOAD[1])
    replica_gm = models.gm_from_current(replica_card, LOAD[0] * replica_copies, LOAD[1], replica_current)
    gates = (4 * LOAD[2] + replica_copies) * LOAD[0] * LOAD[1] * 1e-12 * COX * 2 / 3

    # least degeneration that keeps the wanted margin at the least load
    wanted = spec.margins.phase + PHASE_EXTRA
    pole = replica_gm / (2 * math.pi * gates)
    pair = math.tan(math.radians(90 - wanted)) * pole * 2 * math.pi * GROUNDED_PART / (2 * mirror * 2)
    ohms = max(1 / pair - 2 / sense_gm, 0.0)
    resistor = _resistor(RES_NARROW, 0.69, ohms, CMFB_SEGMENTS)
    unity, pole, phase = cmfb_loop(sense_gm, resistance(resistor), replica_gm, GROUNDED_PART, gates, mirror)
    sizes = {
        "ports":           ["outp", "outn", "vcm", "vcmfb", "vbn", "vbp", "vdd", "vss"],
        "sense":           _mos(NFET, *CMFB_SENSE),
        "tail":            _mos(NFET, *UNIT_N, CMFB_TAIL_UNITS),
        "degeneration":    resistor,
        "replica_load":    _mos(PFET, LOAD[0], LOAD[1], replica_copies),
        "replica_cascode": _mos(PFET, CASCODE[0], CASCODE[1], round(CASCODE[2] * replica_copies / LOAD[2])),
    }
    hand = {"sense_gm_s": sense_gm, "replica_gm_s": replica_gm, "gate_f": gates, "unity_hz": unity,
            "pole_hz": pole, "phase_deg": phase, "degeneration_ohm": resistance(resistor),
            "current_a": 4 * CMFB_TAIL_UNITS * unit}
    return sizes, hand


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

def supply_current(branch, core, divider, pullup=0.55e-6):
    """Block current: four cells, two amplifiers, the core, the cascode branch and the reference."""
    unit = core / CORE_UNITS
    amplifiers = 2 * 4 * CMFB_TAIL_UNITS * unit
    return 4 * 2 * branch + amplifiers + 2 * core + CASCODE_SINK * unit + pullup + divider


def size(spec, cards, run_bias=None):
    """sizes.json content and the hand figures of every cell.

    With run_bias, the core resistor is refined in ngspice (refine_core).
    """
    cells, hand = {}, {}
    for name, function in (("gmc_transconductor", transconductor), ("gmc_bias", bias),
                           ("gmc_vcm", vcm), ("gmc_cmfb", cmfb)):
        cells[name], hand[name] = function(spec, cards)
    if run_bias:
        hand["gmc_bias"]["resistor_hand_ohm"] = hand["gmc_bias"]["resistor_ohm"]
        refine_core({"gmc_bias": cells["gmc_bias"]}, hand, lambda partial: run_bias(cells),
                    BRANCH_CURRENT * CORE_UNITS / TAIL_UNITS)
        resistor = resistance(cells["gmc_bias"]["core_resistor"])
        ratio = CORE_UNITS * UNIT_N[0] / UNIT_N[1]
        card = _card(cards, "nfet", UNIT_N[1])
        hand["gmc_bias"].update(resistor_ohm=resistor, core_a=core_current(card.kp, ratio, resistor))
    c1, c2, target = capacitors(spec)
    core = BRANCH_CURRENT * CORE_UNITS / TAIL_UNITS
    hand["block"] = {"c1_f": c1, "c2_f": c2, "gm_target_s": target, "branch_a": BRANCH_CURRENT,
                     "core_a": core, "supply_a": supply_current(BRANCH_CURRENT, core, hand["gmc_vcm"]["current_a"])}
    sizes = {"origin": "generated by akitune size from specs/gmc_lpf.toml and design/cards/sky130_level1.spice",
             "block": spec.block, "supply_v": spec.supply.vdd, "common_mode_v": spec.common_mode.output,
             **cells,
             "testbench": {"bias_current_a": BRANCH_CURRENT,
                           "cascode_reference": _mos(PFET, *CASCODE_DIODE),
                           "cascode_reference_share": CORE_UNITS / TAIL_UNITS}}
    return sizes, hand


def write(sizes, path):
    text = json.dumps(sizes, indent=2) + "\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text


def differences(committed, rebuilt, relative=1e-3, where=""):
    """Where two sizes tables differ: any key, text or whole number, or a value beyond relative."""
    found = []
    if isinstance(committed, dict) and isinstance(rebuilt, dict):
        for key in sorted(set(committed) | set(rebuilt)):
            here = f"{where}.{key}" if where else key
            if key not in committed or key not in rebuilt:
                found.append(f"{here} is only in the {'rebuilt' if key in rebuilt else 'committed'} sizes")
            else:
                found += differences(committed[key], rebuilt[key], relative, here)
    elif isinstance(committed, float) or isinstance(rebuilt, float):
        if isinstance(committed, bool) or isinstance(rebuilt, bool) or not all(
                isinstance(value, (int, float)) for value in (committed, rebuilt)):
            found.append(f"{where}: committed {committed!r}, rebuilt {rebuilt!r}")
        elif abs(committed - rebuilt) > relative * max(abs(committed), abs(rebuilt)):
            found.append(f"{where}: committed {committed:.6g}, rebuilt {rebuilt:.6g}")
    elif committed != rebuilt:
        found.append(f"{where}: committed {committed!r}, rebuilt {rebuilt!r}")
    return found


def check_netlistable(sizes):
    """Every sized cell types out through the plain writer."""
    for cell in netlist.TOPOLOGY:
        if cell in sizes:
            netlist.lines(sizes, cell)
