# ============================================================================
# report.py   sizing report: hand figures beside ngspice at every corner
# ============================================================================

import dataclasses
import math
import re
import textwrap
from pathlib import Path

from . import bench, compare, fit, margin, models, netlist, size, spice

CELL_DECK  = Path("benches") / "size" / "cell.sp"
BIAS_DECK  = Path("benches") / "bias.sp"
VCM_DECK   = Path("benches") / "vcm.sp"
DEVICES    = [name for name, _, nodes in netlist.TOPOLOGY["gmc_transconductor"] if len(nodes) == 4]
BOLTZMANN  = 1.380649e-23
GAMMA      = 2 / 3            # channel noise factor of a long device in strong inversion


class ReportError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    corner: spice.Corner
    scale:  float             # res_xhigh_po against the kit's value
    label:  str
    base:   str               # corner whose cards apply


def cases(spec):
    """The nine corners at the nominal supply and the two crossings at the low supply, both ways."""
    found = []
    crossings = [dataclasses.replace(corner, name=f"{corner.name}_{spec.supply.vdd_low:g}v".replace(".", "p"),
                                     vdd=spec.supply.vdd_low)
                 for corner in spec.corners if corner.name in ("ss_m40", "ff_125")]
    for corner in [*spec.corners, *crossings]:
        base = corner.name.split("_1p")[0] if corner in crossings else corner.name
        found.append(Case(corner, 1.0, "simulated", base))
        found.append(Case(corner, models.card_factor(corner.temp, corner.res), "card", base))
    return found


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _run(root, deck, case, folder, want, params=None):
    deck = Path(root) / deck
    included = re.findall(r"(?im)^\s*\.include\s+(\S+)", deck.read_text())
    body = bench.deck_body(deck, [deck.parent / path for path in included])
    return spice.run(body, folder, case.corner, want=want, res_scale=case.scale, params=params)


def _window(folder, vcm, vdd):
    names = [f"{device}.{quantity}" for device in DEVICES for quantity in ("id", "vds", "vdsat")]
    edges = []
    for sweep_name in ("input", "output"):
        sweep, columns = compare.sweep_columns(Path(folder) / f"{sweep_name}_sweep.dat", names)
        edges.append(compare.saturation_window(sweep, compare._smallest_margins(columns, DEVICES), vcm, vdd))
    return edges


def simulate(root, spec, case, folder, sizes):
    """Every simulated figure of one case."""
    folder = Path(folder)
    vcm = spec.common_mode.output
    biased = _run(root, BIAS_DECK, case, folder / "bias", ("core_ua", "idd_ua", "vbp_v"))
    reference = _run(root, VCM_DECK, case, folder / "vcm", ("vcm_v", "idd_ua", "source_kohm"))
    cell = _run(root, CELL_DECK, case, folder / "cell",
                ("cell_ua", "cmfb_ua", "gm_us", "cin_ff", "cout_ff", "csense_ff"),
                {"vcm": f"{vcm:g}", "tail_units": sizes["gmc_transconductor"]["tail"]["m"]})
    (input_range, output_range) = _window(folder / "cell", vcm, case.corner.vdd)
    low, high = max(input_range[0], output_range[0]), min(input_range[1], output_range[1])
    reference_v = reference.values["vcm_v"]
    margins = {}
    for name, row in margin.columns(cell.log):
        if name.startswith("m.xdut.") and abs(row["id"]) >= margin.CONDUCTING_A:
            device = name.split(".")[2]
            margins[device] = min(margins.get(device, math.inf), abs(row["vds"]) - abs(row["vdsat"]))
    if sorted(margins) != sorted(DEVICES):
        raise ReportError(f"{folder}: device table lacks {sorted(set(DEVICES) - set(margins))}")
    values = {**{f"bias_{key}": value for key, value in biased.values.items()},
              **{f"vcm_{key}": value for key, value in reference.values.items()},
              **cell.values,
              "input_low": input_range[0], "input_high": input_range[1],
              "output_low": output_range[0], "output_high": output_range[1],
              "window_low": low, "window_high": high,
              "vcm_margin": min(reference_v - low, high - reference_v),
              "least_margin": min(margins.values()), "margins": margins}
    values["block_ua"] = (values["bias_idd_ua"] + values["vcm_idd_ua"] + 4 * values["cell_ua"]
                          + 2 * values["cmfb_ua"])
    return values


def simulate_all(root, spec, sizes, build, jobs=None):
    found = spice.run_all(lambda case: (case, simulate(root, spec, case, Path(build) / case.corner.name / case.label,
                                                       sizes)), cases(spec), jobs)
    return {(case.corner.name, case.label): (case, values) for case, values in found}


# ----------------------------------------------------------------------------
# Hand figures at a corner
# ----------------------------------------------------------------------------

def hand_at(spec, sizes, cards, corner, scale=1.0):
    """Core current, block current, Gm and window by hand at one corner (named as its cards)."""
    table = sizes["gmc_bias"]
    diode = table["core_diode"]
    card = fit.lookup(cards, "nfet_01v8", corner.name, diode["l"])
    ratio = diode["w"] * diode["m"] / diode["l"]
    core = size.core_current(card.kp, ratio, scale * size.resistance(table["core_resistor"], corner.res))
    branch = core * size.TAIL_UNITS / size.CORE_UNITS
    divider = corner.vdd / (size.resistance(sizes["gmc_vcm"]["divider_top"])
                            + size.resistance(sizes["gmc_vcm"]["divider_bottom"]))

    vcm = spec.common_mode.output
    gm = size.cell_gm_at(sizes, cards, corner.name, corner.res, branch, vcm, scale)
    window = compare.pair_range_hand(sizes, cards, corner, branch, vcm, corner.vdd,
                                     table["cascode_diode"], core * table["cascode_sink"]["m"] / diode["m"])
    return {"core_a": core, "block_a": size.supply_current(branch, core, divider),
            "gm_s": gm,
            "input_low": window[0], "input_high": min(window[1], corner.vdd),
            "output_low": window[2], "output_high": window[3]}


def noise_estimate(spec, sizes, cards, hand):
    """Thermal output noise of the biquad, 3 NEF kT / C2, with NEF from the cell's devices."""
    corner = next(one for one in spec.corners if one.name == size.TYPICAL)
    branch = hand["gmc_transconductor"]["gm_input_s"] / size.GM_OVER_ID
    n = hand["gmc_transconductor"]["n"]
    tail = netlist.device(sizes, "gmc_transconductor", "tail")
    load = netlist.device(sizes, "gmc_transconductor", "load")
    g_tail = models.gm_from_current(fit.lookup(cards, "nfet_01v8", corner.name, tail["l"]),
                                    tail["w"] * tail["m"], tail["l"], branch)
    g_load = models.gm_from_current(fit.lookup(cards, "pfet_01v8", corner.name, load["l"]),
                                    load["w"] * load["m"], load["l"], branch)
    gm = hand["gmc_transconductor"]["gm_input_s"]
    rs = hand["gmc_transconductor"]["rs_ohm"]

    # each side's drain noise, input and tail shaped by the degeneration, halves
    # into i_diff; the resistor's noise acts as a differential input
    cell_gm = hand["gmc_transconductor"]["gm_s"]
    side = GAMMA * (gm / n ** 2 + g_tail * (1 - 1 / n) ** 2 + g_load)
    nef = (side / 2 + cell_gm ** 2 * rs) / cell_gm
    temperature = corner.temp + 273.15
    volts = math.sqrt(3 * nef * BOLTZMANN * temperature / spec.filter.c2)
    return {"nef": nef, "vn_uvrms": 1e6 * volts, "g_tail_s": g_tail, "g_load_s": g_load}


# ----------------------------------------------------------------------------
# Row bounds
# ----------------------------------------------------------------------------

CURRENT_SPAN = 0.25     # the core-current windows reach this far past the simulated extremes


def row_bounds(runs, margin_v):
    """Bounds of the project rows that this report sets, from the simulated cases.

    core_current and startup: the nine corners' least and greatest core
    current, widened by CURRENT_SPAN. core_current_card: ff_125 with the
    card's resistance, widened alike. vcm_window: the window common to every
    case as simulated, narrowed by the margin.
    """
    nine = [values for (name, label), (case, values) in runs.items()
            if label == "simulated" and case.base == name]
    if len(nine) != 9:
        raise ReportError(f"{len(nine)} corners at the nominal supply, not nine")
    least = min(values["bias_core_ua"] for values in nine)
    most = max(values["bias_core_ua"] for values in nine)
    hot = runs[("ff_125", "card")][1]["bias_core_ua"]
    simulated = [values for (name, label), (case, values) in runs.items() if label == "simulated"]
    low = max(values["window_low"] for values in simulated) + margin_v
    high = min(values["window_high"] for values in simulated) - margin_v
    return {"core_current":      (round((1 - CURRENT_SPAN) * least, 2), round((1 + CURRENT_SPAN) * most, 2)),
            "core_current_card": (round((1 - CURRENT_SPAN) * hot, 2), round((1 + CURRENT_SPAN) * hot, 2)),
            "startup":           (round((1 - CURRENT_SPAN) * least, 2), round((1 + CURRENT_SPAN) * most, 2)),
            "vcm_window":        (round(low, 3), round(high, 3))}


# ----------------------------------------------------------------------------
# Markdown
# ----------------------------------------------------------------------------

def _reflow(text, width=98):
    """Prose paragraphs filled to width; tables and headings kept as they are."""
    blocks = []
    for block in text.split("\n\n"):
        if block.lstrip().startswith(("|", "#")):
            blocks.append(block.strip("\n"))
        else:
            blocks.append(textwrap.fill(" ".join(block.split()), width))
    return "\n\n".join(blocks) + "\n"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("-" * (len(name) + 2) for name in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def render(spec, sizes, hand, runs, noise, cards):
    block = hand["block"]
    cell = hand["gmc_transconductor"]
    names = [case.corner.name for case in cases(spec) if case.label == "simulated"]
    card_of = {name: runs[(name, "card")][0].scale for name in names}

    def value(name, label, key):
        return runs[(name, label)][1][key]

    def corner_of(name):
        case = runs[(name, "simulated")][0]
        return dataclasses.replace(case.corner, name=case.base)

    hands = {(name, label): hand_at(spec, sizes, cards, corner_of(name), card_of[name] if label == "card" else 1.0)
             for name in names for label in ("simulated", "card")}
    worst_block = max(value(name, label, "block_ua") for name in names for label in ("simulated", "card"))
    least_vcm = min((value(name, "simulated", "vcm_margin"), name) for name in names)
    least_vcm_card = min((value(name, "card", "vcm_margin"), name) for name in names)
    gms = [value(name, "simulated", "gm_us") for name in names if runs[(name, "simulated")][0].base == name]

    text = f"""# gmc_lpf sizing report

Generated by `akitune size` from `specs/gmc_lpf.toml` and `design/cards/sky130_level1.spice`; do
not edit. The hand figures come from the Level 1 cards, the simulated ones from
`benches/bias.sp`, `benches/vcm.sp` and `benches/size/cell.sp` on the schematic netlists, one
ngspice run each, {len(runs) * 3} runs in all. A "card" column scales every `res_xhigh_po` by the
model card's temperature coefficient against 27 C, which ngspice leaves out. The rows named
with a supply (ss_m40_1p62v, ff_125_1p62v) are the crossings at {spec.supply.vdd_low:g} V.

## 1. Design

The filter needs Gm = 2 pi f0 sqrt(C1 C2) = {1e6 * block["gm_target_s"]:.2f} uS with C2 =
{1e12 * block["c2_f"]:.2f} pF and C1 = C2 / Q^2 = {1e12 * block["c1_f"]:.2f} pF. Each side of a
transconductor carries {1e6 * block["branch_a"]:.2f} uA, its input device
{1e6 * cell["gm_input_s"]:.1f} uS (gmb {1e6 * cell["gmb_input_s"]:.1f} uS) by hand, and the degeneration
of {cell["rs_ohm"] / 1e3:.2f} kOhm gives n = {cell["n"]:.3f} and Gm = {1e6 * cell["gm_s"]:.2f} uS.
The bias core must carry {1e6 * block["core_a"]:.3f} uA. The square law asks
{hand["gmc_bias"].get("resistor_hand_ohm", hand["gmc_bias"]["resistor_ohm"]) / 1e3:.2f} kOhm for it, but the core
runs in moderate inversion at the tail units' density, where it carries more, so `akitune size`
refines the resistor with {len(hand["gmc_bias"].get("refined", []))} ngspice runs of `benches/bias.sp` at tt_27 to
{hand["gmc_bias"]["resistor_ohm"] / 1e3:.2f} kOhm, within 1 % of the target. The square law gives
{1e6 * hand["gmc_bias"]["core_a"]:.3f} uA through that resistor, and the tables below keep that hand
figure beside the simulated one. The CMFB degeneration of
{hand["gmc_cmfb"]["degeneration_ohm"] / 1e3:.0f} kOhm puts the loop's unity gain at
{hand["gmc_cmfb"]["unity_hz"] / 1e6:.2f} MHz against a second pole at {hand["gmc_cmfb"]["pole_hz"] / 1e6:.2f} MHz
for a grounded {1e12 * size.GROUNDED_PART:g} pF per side, {hand["gmc_cmfb"]["phase_deg"]:.1f} deg by hand.
The divider gives vcm = {hand["gmc_vcm"]["vcm_v"]:.3f} V from {1e6 * hand["gmc_vcm"]["current_a"]:.2f} uA,
with a source resistance of {hand["gmc_vcm"]["source_ohm"] / 1e3:.0f} kOhm.

## 2. Currents

The core current and the block's supply current are listed in the table below, by hand and
simulated, both as the kit's models give them and with the card's resistance.

"""
    rows = []
    for name in names:
        rows.append([name, f"{card_of[name]:.3f}",
                     f"{1e6 * hands[(name, 'simulated')]['core_a']:.2f}", f"{value(name, 'simulated', 'bias_core_ua'):.2f}",
                     f"{1e6 * hands[(name, 'card')]['core_a']:.2f}", f"{value(name, 'card', 'bias_core_ua'):.2f}",
                     f"{1e6 * hands[(name, 'simulated')]['block_a']:.1f}", f"{value(name, 'simulated', 'block_ua'):.1f}",
                     f"{1e6 * hands[(name, 'card')]['block_a']:.1f}", f"{value(name, 'card', 'block_ua'):.1f}"])
    text += _table(["case", "card scale", "core hand (uA)", "core sim (uA)", "core card hand (uA)",
                    "core card sim (uA)", "block hand (uA)", "block sim (uA)", "block card hand (uA)",
                    "block card sim (uA)"], rows)
    text += f"""

The block current is the bias, the reference, four cells and two CMFB amplifiers. Its largest
simulated value is {worst_block:.1f} uA against the {1e6 * spec.supply.current_max:g} uA row.
Every cell's current at each case is listed in the table below, simulated.

"""
    rows = [[name, label, f"{value(name, label, 'cell_ua'):.2f}", f"{value(name, label, 'cmfb_ua'):.2f}",
             f"{value(name, label, 'bias_idd_ua'):.2f}", f"{value(name, label, 'vcm_idd_ua'):.2f}"]
            for name in names for label in ("simulated", "card")]
    text += _table(["case", "resistor", "transconductor (uA)", "CMFB (uA)", "bias (uA)", "reference (uA)"], rows)
    text += """

## 3. Common-mode window

The window is the range of common mode at which every device of a transconductor stays in
saturation, with inputs and outputs at the same level. It is the overlap of the input range (the
outputs held at vcm) and the output range (the inputs held at vcm), each found in ngspice as the
level where the first conducting device reaches VDS = VDSAT, and by hand from the pair's range
equations (Elementary Structures of Analog IC Building Blocks, section 4.3.2). The stated input
range of the block is the window, and Vcm's margin is its distance from the nearer edge.

"""
    rows = []
    for name in names:
        for label in ("simulated", "card"):
            got, by_hand = runs[(name, label)][1], hands[(name, label)]
            rows.append([name, label,
                         f"{by_hand['input_low']:.3f} / {got['input_low']:.3f}",
                         f"{by_hand['input_high']:.3f} / {got['input_high']:.3f}",
                         f"{by_hand['output_low']:.3f} / {got['output_low']:.3f}",
                         f"{by_hand['output_high']:.3f} / {got['output_high']:.3f}",
                         f"{got['window_low']:.3f} to {got['window_high']:.3f}",
                         f"{got['vcm_vcm_v']:.3f}", f"{1000 * got['vcm_margin']:.0f}"])
    text += _table(["case", "resistor", "input low hand / sim (V)", "input high (V)", "output low (V)",
                    "output high (V)", "window sim (V)", "vcm (V)", "vcm margin (mV)"], rows)
    low = max(runs[(name, label)][1]["window_low"] for name in names for label in ("simulated", "card"))
    high = min(runs[(name, label)][1]["window_high"] for name in names for label in ("simulated", "card"))
    low_sim = max(runs[(name, "simulated")][1]["window_low"] for name in names)
    high_sim = min(runs[(name, "simulated")][1]["window_high"] for name in names)
    text += f"""

As simulated, the window common to every case runs from {low_sim:.3f} to {high_sim:.3f} V, and
with the card's resistance as well from {low:.3f} to {high:.3f} V. Vcm's least margin is
{1000 * least_vcm[0]:.0f} mV ({least_vcm[1]}) as simulated and {1000 * least_vcm_card[0]:.0f} mV
({least_vcm_card[1]}) with the card's resistance, against the {1000 * spec.margins.window:g} mV that
the specification asks.

## 4. Devices, Gm and capacitance

The least VDS - VDSAT of each transconductor device at the common mode is listed in the table
below in mV, simulated, with Gm by hand and simulated.

"""
    rows = []
    for name in names:
        for label in ("simulated", "card"):
            got = runs[(name, label)][1]
            rows.append([name, label, *(f"{1000 * got['margins'][device]:.0f}" for device in DEVICES),
                         f"{1e6 * hands[(name, label)]['gm_s']:.2f}", f"{got['gm_us']:.2f}"])
    text += _table(["case", "resistor", *DEVICES, "Gm hand (uS)", "Gm sim (uS)"], rows)
    typical = runs[(size.TYPICAL, "simulated")][1]
    text += f"""

The devices follow the netlist of `gmc_transconductor` (xm1 and xm2 input, xm3 and xm4 tail,
xm5 and xm6 load, xm7 and xm8 cascode). As simulated at the nine corners, Gm runs from
{min(gms):.2f} to {max(gms):.2f} uS, a spread of {max(gms) / min(gms):.3f}.

The capacitances per side at 1 MHz, with every other pin at AC ground, are listed in the table
below for tt_27. The trim planner adds them to the node totals.

"""
    text += _table(["capacitance per side", "fF"], [
        ["transconductor input (inp or inn)", f"{typical['cin_ff']:.1f}"],
        ["transconductor output (outp or outn)", f"{typical['cout_ff']:.1f}"],
        ["CMFB sense input", f"{typical['csense_ff']:.1f}"]])
    text += f"""

## 5. Noise

The thermal output noise of the biquad is about 3 NEF kT / C2, where NEF is one cell's noise
against 4 kT Gm. One side's drain noise by hand is gamma (gm / n^2 + g_tail (1 - 1/n)^2 + g_load)
with gamma = 2/3, half of which reaches i_diff, and the degeneration resistor adds Gm^2 Rs. With g_tail = {1e6 * noise["g_tail_s"]:.1f} uS
and g_load = {1e6 * noise["g_load_s"]:.1f} uS the hand NEF is {noise["nef"]:.2f}, and the thermal
output noise {noise["vn_uvrms"]:.0f} uVrms against the {150} uVrms stretch row. Flicker noise of the
input devices is not in this estimate and adds to it at low frequency.

## 6. Rows set from this report

The bounds of the project rows that follow from these figures are listed in the table below, in
uA for the currents and V for Vcm. The current windows reach {100 * CURRENT_SPAN:g} % past the
simulated extremes, and the Vcm window lies {1000 * spec.margins.window:g} mV inside the window
common to every simulated case.

"""
    bounds = row_bounds(runs, spec.margins.window)
    text += _table(["row", "min", "max"], [[name, f"{low:g}", f"{high:g}"] for name, (low, high) in bounds.items()])
    return _reflow(text)
