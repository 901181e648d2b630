# ============================================================================
# trim.py   trim planner and the benches' code search
# ============================================================================

import math
import re
from pathlib import Path
from typing import NamedTuple

from . import bench, models, netlist, report, size, spice

MIM      = "sky130_fd_pr__cap_mim_m3_1"
MIM_AREA = 2e-15        # F/um2 of cap_mim_m3_1, whose w and l grow by 0.15 um
MIM_GROW = 0.15         # um
SWITCH   = (1.0, 0.15)  # W, L of each transmission gate device, one per half-unit (um)
INVERTER = (1.0, 0.15)  # W, L of the bit inverters' devices (um)
PLANNED_SPREAD = 1.76   # first cut of the cutoff spread, before any run
C2_FLOAT_LEAST = 2 * MIM_AREA * 3.15 ** 2     # F differential, two MIM of 3 um
FIRST_CODE, LAST_CODE = 0, 15
BITS = 4
HARMONICS = 5
SEARCH_SWEEP = "ac dec 50 10k 10meg"
MEASURE_SWEEP = "ac dec 50 1k 10meg"
DECK_CELLS = ("gmc_transconductor", "gmc_cmfb", "gmc_bias", "gmc_vcm", "gmc_trim_array", "gmc_lpf")
TOP = "gmc_lpf"
SIZES = Path("design") / "gmc_lpf" / "sizes.json"


class TrimError(Exception):
    pass


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

def mim(capacitance):
    """A square cap_mim_m3_1 of the given capacitance, to 0.01 um."""
    side = math.sqrt(capacitance / MIM_AREA) - MIM_GROW
    if side < 1.0:
        raise TrimError(f"{1e15 * capacitance:.1f} fF is below the smallest MIM drawn here")
    side = round(side, 2)
    return {"model": MIM, "w": side, "l": side, "m": 1}


def mim_capacitance(table):
    return MIM_AREA * (table["w"] + MIM_GROW) * (table["l"] + MIM_GROW) * table["m"]


def c1_float_for(c2_float, grounded_side, load_mid, p_x, p_y):
    """C1's floating part that puts node X's total at twice node Y's, all differential.

    The grounded part G per side counts G / 2 differentially on each node,
    and the load and the parasitics P_X, P_Y are differential.
    """
    return 2 * (c2_float + grounded_side / 2 + p_y + load_mid) - grounded_side / 2 - p_x


def array_sizes(c2_float, unit, c1_float, grounded_side):
    """sizes.json table of gmc_trim_array; unit is C2's differential step.

    A step is two half-unit MIMs of opposite orientation, each in series
    with a transmission gate between the sides.
    """
    for name, value in (("C2's floating part", c2_float), ("C1's floating part", c1_float), ("the unit", unit)):
        if value <= 0:
            raise TrimError(f"{name} comes out at {1e15 * value:.1f} fF")
    return {"ports":      ["xp", "xn", "yp", "yn", "trim0", "trim1", "trim2", "trim3", "vdd", "vss"],
            "c1_float":   mim(c1_float / 2),
            "c2_float":   mim(c2_float / 2),
            "ground":     mim(grounded_side),
            "unit":       mim(unit / 2),
            "switch_n":   {"model": size.NFET, "w": SWITCH[0], "l": SWITCH[1], "m": 1},
            "switch_p":   {"model": size.PFET, "w": SWITCH[0], "l": SWITCH[1], "m": 1},
            "inverter_n": {"model": size.NFET, "w": INVERTER[0], "l": INVERTER[1], "m": 1},
            "inverter_p": {"model": size.PFET, "w": INVERTER[0], "l": INVERTER[1], "m": 1}}


def drawn(sizes):
    """C2's floating part, its differential unit, C1's floating part and the grounded part as drawn."""
    table = sizes["gmc_trim_array"]
    return (2 * mim_capacitance(table["c2_float"]), 2 * mim_capacitance(table["unit"]),
            2 * mim_capacitance(table["c1_float"]), mim_capacitance(table["ground"]))


def first_cut(spec, parasitics):
    """The array before any run: PLANNED_SPREAD over the codes, C2 at mid code."""
    step = (PLANNED_SPREAD - 1) / LAST_CODE
    start = spec.filter.c2 / (1 + step * (LAST_CODE + 1) / 2)
    load = sum(spec.filter.load) / 4
    p_x, p_y = parasitics
    c2_float = start - size.GROUNDED_PART / 2 - p_y - load
    return array_sizes(c2_float, step * start,
                       c1_float_for(c2_float, size.GROUNDED_PART, load, p_x, p_y), size.GROUNDED_PART)


def node_parasitics(root, spec, sizes, folder):
    """(P_X, P_Y) differential from the cells' capacitances per side at tt_27.

    Node X holds two cell outputs, one cell input and one CMFB input; node Y
    two outputs, two inputs and one CMFB input.
    """
    corner = next(one for one in spec.corners if one.name == size.TYPICAL)
    case = report.Case(corner, 1.0, "simulated", corner.name)
    values = report._run(root, report.CELL_DECK, case, folder, ("cin_ff", "cout_ff", "csense_ff"),
                         {"vcm": f"{spec.common_mode.output:g}",
                          "tail_units": sizes["gmc_transconductor"]["tail"]["m"]}).values
    cin, cout, sense = (1e-15 * values[key] for key in ("cin_ff", "cout_ff", "csense_ff"))
    return (2 * cout + cin + sense) / 2, (2 * cout + 2 * cin + sense) / 2


# ----------------------------------------------------------------------------
# Control code shared by the benches
# ----------------------------------------------------------------------------

def code_lines(name):
    """Set the trim bits b0..b3 from the control vector name, and reload."""
    lines = [f"let bit3 = floor({name}/8)", f"let bit2 = floor({name}/4) - 2*floor({name}/8)",
             f"let bit1 = floor({name}/2) - 2*floor({name}/4)", f"let bit0 = {name} - 2*floor({name}/2)"]
    lines += [f"alterparam b{bit} = $&bit{bit}" for bit in range(4)]
    return lines + ["reset"]


def response_lines():
    return ["let h = v(outp) - v(outn)", "let hdb = db(h)", "let hdeg = 180/pi*cph(h)"]


def measure_lines(prefix=""):
    """Cutoff (-3 dB), Q (gain at -90 degrees) and 10 kHz gain of the differential output."""
    return [MEASURE_SWEEP, *response_lines(),
            f"meas ac {prefix}base_db find hdb at=1k",
            f"let hrel = hdb - {prefix}base_db",
            f"meas ac {prefix}cutoff_hz when hrel=-3.0103",
            f"meas ac {prefix}peak_db find hrel when hdeg=-90",
            f"let {prefix}q = exp(ln(10)*{prefix}peak_db/20)",
            f"meas ac {prefix}gain_db find hdb at=10k",
            f"print {prefix}q"]


def trial_lines(code):
    """One search run at the code in the vector 'code'; stores seen and freq by code.

    at_code keeps the code that the circuit stands at after the trial's reset.

    freq is set to -1 before the measure, so a trial whose cutoff was not
    measured, or is not a positive number, keeps it and marks the search failed.
    """
    return [*code_lines(code), f"let at_code = {code}", SEARCH_SWEEP, *response_lines(),
            "meas ac search_base find hdb at=10k",
            "let hrel = hdb - search_base",
            f"let freq[{code}] = -1",
            "meas ac search_hz when hrel=-3.0103",
            f"let seen[{code}] = 1", f"let freq[{code}] = search_hz", "let runs = runs + 1",
            f"if freq[{code}] > 0", "else", "  let failed = 1", "end"]


def search_lines(target):
    """Successive approximation over the 4-bit code, then the neighbour that lands nearer.

    The cutoff falls as the code rises, so a trial bit stays set while the
    cutoff is still above the target. Four trials leave exactly one of code
    and code + 1 unmeasured, so the search takes at most five runs.
    """
    lines = ["setplot const", f"let target = {target:g}", "let seen = vector(17)*0", "let freq = vector(17)*0",
             "let code = 0", "let bit = 8", "let runs = 0", "let failed = 0", "let at_code = -1",
             "while bit >= 1", "  let trial = code + bit"]
    lines += [f"  {line}" for line in trial_lines("trial")]
    lines += ["  if freq[trial] > target", "    let code = trial", "  end", "  let bit = floor(bit/2)", "end",
              "if seen[code] < 0.5"]
    lines += [f"  {line}" for line in trial_lines("code")]
    lines += ["end", "let upper = code + 1", "if upper < 16", "  if seen[upper] < 0.5"]
    lines += [f"    {line}" for line in trial_lines("upper")]
    lines += ["  end",
              "  if abs(freq[upper] - target) < abs(freq[code] - target)", "    let code = upper", "  end",
              "end"]
    return lines


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

RULE = "* " + "=" * 76

STIMULUS = """.param {bits} cload={cload} vin_cm=0 held=0 code_in=-1
.param ain=1 asup=0 amp={amp:g} fin={fin:g}

* supply, trim code and ADC load
vdd      vdd   0     dc {{vdd}} ac {{asup}}
vt0      t0    0     {{b0*vdd}}
vt1      t1    0     {{b1*vdd}}
vt2      t2    0     {{b2*vdd}}
vt3      t3    0     {{b3*vdd}}
clp      outp  0     {{cload}}
cln      outn  0     {{cload}}

* inputs at vin_cm when it is set, at the block's own vcm otherwise
evin     vin   vfix  vcm   0     {{ternary_fcn(vin_cm > 0, 0, 1)}}
vvin     vfix  0     {{vin_cm}}
vinp     inp   vin   dc 0  ac {{ain/2}}   sin(0 {{amp/4}} {{fin}})
vinn     inn   vin   dc 0  ac {{-ain/2}}  sin(0 {{-amp/4}} {{fin}})

* filter under test
xdut     inp   inn   outp  outn  vcm   t0    t1    t2    t3    vdd   0     gmc_lpf
vheld    held  0     {{held}}
vcodein  codein 0    {{code_in}}

* Starting point on every net of the block, and 1 TOhm from every node to
* ground. The first operating point starts from the formulas below; the
* control block then copies its solution into the start parameters, so every
* later reset starts on it. The trim units' plates and the bits' inverter
* outputs follow the code instead: an on plate starts at the side that its
* gate joins it to, an off plate at ground. From a start that is far off,
* gmin stepping can settle where the degeneration resistors, whose card
* lowers R at large voltages across them, hold hundreds of volts, or with
* node X below ground or at vdd, and a trial can then read a wrong cutoff or
* none. The shunts draw picoamperes.
{nodesets}
.options rshunt=1e12
"""


def _segments(sizes, cell, role):
    count = netlist.device(sizes, cell, role).get("segments", 1)
    if not (isinstance(count, int) and count >= 1):
        raise TrimError(f"{cell} {role} has {count!r} segments")
    return count


def start_values(sizes):
    """{net: starting voltage} for every net of the block, the inner ones as instance.net.

    The output common mode is the divider's share of vdd; each cell's inner
    nets sit a device's VGS or VDSAT from it or from a rail.
    """
    upper = _segments(sizes, "gmc_vcm", "divider_top")
    lower = _segments(sizes, "gmc_vcm", "divider_bottom")
    total = upper + lower
    common = f"{lower}/{total}*vdd"
    values = {"outp": common, "outn": common, "vcm": common}
    cells = {"gmc_transconductor": {"s1": f"{common}-0.72", "s2": f"{common}-0.72", "d1": "vdd-0.16", "d2": "vdd-0.16",
                                    **{f"xr_{index}": f"{common}-0.72" for index in
                                       range(1, _segments(sizes, "gmc_transconductor", "degeneration"))}},
             "gmc_cmfb": {"sa1": f"{common}-0.7", "sa2": f"{common}-0.7", "sb1": f"{common}-0.7",
                          "sb2": f"{common}-0.7", "da": "vdd-1.12", "fa": "vdd-0.2", "fb": "vdd-0.2"},
             "gmc_bias": {"pd": "vdd-1.2", "rs": "0.05", "su": "0.01", "pu": "vdd-0.2"},
             "gmc_vcm": {**{f"xrt_{index}": f"{total - index}/{total}*vdd" for index in range(1, upper)},
                         **{f"xrb_{index}": f"{lower - index}/{total}*vdd" for index in range(1, lower)}},
             "gmc_trim_array": {}}
    resistor = _segments(sizes, "gmc_bias", "core_resistor")
    cells["gmc_bias"].update({f"xr_{index}": f"{0.05 * (1 - index / resistor):.4g}" for index in range(1, resistor)})
    inner = {"xp": common, "xn": common, "vcmfbx": "vdd-1.12", "vcmfby": "vdd-1.12", "vbn": "0.62", "vbp": "vdd-1.35"}
    values.update({f"xdut.{net}": value for net, value in inner.items()})
    for instance, kind, _ in netlist.TOPOLOGY[TOP]:
        for net, value in cells[kind.split(":", 1)[1]].items():
            values[f"xdut.{instance}.{net}"] = value
    # Gm_in's sources follow its inputs, which sit at vin_cm when it is set
    for net in ("s1", "s2", *(f"xr_{index}" for index in range(1, _segments(sizes, "gmc_transconductor", "degeneration")))):
        values[f"xdut.xgin.{net}"] = f"ternary_fcn(vin_cm > 0, vin_cm, {common})-0.72"
    return values


def start_name(net):
    """The parameter that carries a net's starting point once the first operating point is found."""
    return "start_" + net.removeprefix("xdut.").replace(".", "_")


def capture_lines(sizes):
    """Control lines that set every net's starting point to the operating point just found."""
    lines = []
    for net in start_values(sizes):
        lines += [f"let start_now = v({net})", f"alterparam {start_name(net)} = $&start_now"]
    return lines


def extracted_nets(text):
    """(ports, inner nets) of the one subcircuit of a flat extraction."""
    ports, nets, inside = None, set(), False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise TrimError("the extraction holds more than one subcircuit")
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xcr":
            terminals = [word for word in words[1:] if "=" not in word][:-1] if keyword[0] == "x" else words[1:3]
            nets.update(terminals)
    if ports is None:
        raise TrimError("the extraction holds no subcircuit")
    return ports, nets - set(ports)


def unstarted(extracted_text, sizes):
    """Inner nets of the flat extraction that no nodeset reaches."""
    _, nets = extracted_nets(extracted_text)
    started = {net.removeprefix("xdut.").replace(".", "_") for net in (*start_values(sizes), *switched_starts(sizes))}
    return sorted(nets - started)


# A start parameter below this is unset, and the nodeset takes its formula
UNSET = -10


def _started(net, value):
    """A net's start: the captured operating point once there is one, its formula before."""
    name = start_name(net)
    return f"ternary_fcn({name} > {UNSET + 1}, {name}, {value})"


def switched_starts(sizes):
    """{net: start} of the trim array's nets that follow the code, none of them captured.

    An on unit's plate sits at the side that its gate joins it to. An off
    plate floats where femtoampere leakage and the 1 TOhm shunt set it, and
    starts at ground. Without these starts a new code leaves Newton's
    iteration to gmin stepping, which can settle with node X at vdd (a
    sample at ff_m40).
    """
    values = start_values(sizes)
    ports = next(nets for instance, kind, nets in netlist.TOPOLOGY[TOP] if kind == "cell:gmc_trim_array")
    names = dict(zip(sizes["gmc_trim_array"]["ports"], ports))
    top_ports = set(LOAD_PORTS)
    starts = {}
    for instance, role, nets, *_ in netlist.TOPOLOGY["gmc_trim_array"]:
        if role == "inverter_n":
            bit = nets[1].removeprefix("trim")
            starts[f"xdut.xtrim.{nets[0]}"] = f"ternary_fcn(b{bit} > 0.5, 0, vdd)"
        elif role == "switch_n":
            plate, bit, joined = nets[0], nets[1].removeprefix("trim"), names[nets[2]]
            side = joined if joined in top_ports else f"xdut.{joined}"
            starts[f"xdut.xtrim.{plate}"] = f"ternary_fcn(b{bit} > 0.5, {_started(side, values[side])}, 0)"
    return starts


def nodeset_lines(sizes, per_line=3):
    values = start_values(sizes)
    names = [start_name(net) for net in values]
    lines = [".param " + " ".join(f"{name}={UNSET}" for name in names[index:index + 6])
             for index in range(0, len(names), 6)]
    entries = [f"v({net})={{{_started(net, value)}}}" for net, value in values.items()]
    entries += [f"v({net})={{{value}}}" for net, value in switched_starts(sizes).items()]
    lines += [".nodeset " + " ".join(entries[index:index + per_line]) for index in range(0, len(entries), per_line)]
    return "\n".join(lines)


def stimulus(load, sizes, code=0):
    """The stimulus with the trim bits at code, where the first operating point stands."""
    _checked(code)
    bits = " ".join(f"b{bit}={code >> bit & 1}" for bit in range(BITS))
    return STIMULUS.format(bits=bits, cload=f"{1e12 * load:g}p", nodesets=nodeset_lines(sizes), amp=TONE_VPP,
                           fin=TONE_HZ)


def _checked(reset_code):
    if not (isinstance(reset_code, int) and 0 <= reset_code <= LAST_CODE):
        raise TrimError(f"reset code {reset_code!r} is not a code from 0 to {LAST_CODE}")


def _indented(lines, depth=1):
    """Lines indented inside a control block; blank lines and comments stay at the margin."""
    return [line if not line or line.startswith("*") else f"{'  ' * depth}{line}" for line in lines]


def choice_lines(target):
    """The code search, or the code that code_in gives."""
    return ["* code search, or the code that code_in gives",
            "if code_in_run < 0",
            *_indented(search_lines(target)),
            "else",
            "  setplot const",
            "  let code = code_in_run",
            "  let runs = 0",
            "  let failed = 0",
            "  let at_code = -1",
            "end"]


def _head(title, about, spec, sizes, code=0):
    """A generated deck's title, notes, includes and stimulus at the middle load, the bits at code."""
    return [title, RULE, *about, "",
            ".include ../netlist/gmc_lpf.spice",
            *(f".include ../netlist/{cell}.spice" for cell in DECK_CELLS[:-1]),
            "",
            stimulus(sum(spec.filter.load) / 2, sizes, code)]


def _deck(title, about, spec, sizes, start, trimmed, code=0):
    """A bench deck: the stimulus, the start, the search and the figures at the found code.

    The first operating point stands at code. No figure follows a failed
    search, so its rows read as not measured. A reset costs about half a
    second of the flat block's run, so the circuit is set to the found code
    only where the search's last trial left it at another.
    """
    return "\n".join([*_head(title, about, spec, sizes, code),
                      ".control",
                      *start,
                      "",
                      *choice_lines(spec.filter.cutoff),
                      "",
                      "* figures at the found code, none after a failed search",
                      "if failed > 0.5",
                      "  echo code search failed: a trial's cutoff was not measured",
                      "else",
                      "  if abs(at_code - code) > 0.5",
                      *_indented(code_lines("code"), 2),
                      "  end",
                      "  let trim_code = code",
                      "  let search_runs = runs",
                      "  print trim_code",
                      "  print search_runs",
                      *_indented(start_lines()),
                      *_indented(trimmed),
                      "end",
                      ".endc",
                      "",
                      ".end",
                      ""])


def start_lines():
    """The operating point at the found code: the largest distance of an output or node X from vcm."""
    nodes = ("v(outp)", "v(outn)", "v(xdut.xp)", "v(xdut.xn)")
    return ["op", f"let start_distance = vector({len(nodes)})",
            *(f"let start_distance[{index}] = abs({node} - v(vcm))" for index, node in enumerate(nodes)),
            "let start_mv = 1000*vecmax(start_distance)", "print start_mv"]


def first_lines(sizes, flags=("code_in",)):
    """The first operating point, whose solution every later reset starts from, and the run's flags.

    Each flag's parameter stands on a source of its own (held, codein), read
    here into FLAG_run in the const plot.
    """
    nodes = {"held": "held", "code_in": "codein"}
    return ["op", *capture_lines(sizes),
            *(f"let {flag}_now = v({nodes[flag]})" for flag in flags),
            "setplot const",
            *(f"let {flag}_run = op1.{flag}_now" for flag in flags)]


def ac_deck(spec, sizes, reset_code):
    """The ac bench: untrimmed cutoff, code search, trimmed figures and the held code.

    reset_code is the code that the trim register holds before a search.
    """
    _checked(reset_code)
    start = ["* cutoff at the reset code, where the first operating point stands",
             *first_lines(sizes, ("held", "code_in")),
             SEARCH_SWEEP, *response_lines(),
             "meas ac reset_base find hdb at=10k",
             "let hrel = hdb - reset_base",
             "meas ac reset_hz when hrel=-3.0103",
             f"let untrimmed_error_pct = 100*(reset_hz/{spec.filter.cutoff:g} - 1)",
             "print untrimmed_error_pct"]
    trimmed = [*measure_lines(),
               "",
               "* the 27 C code held at both temperature ends",
               "if held_run > 0.5",
               "  option temp=-40",
               f"  {SEARCH_SWEEP}",
               *_indented(response_lines()),
               "  meas ac cold_base find hdb at=10k",
               "  let hrel = hdb - cold_base",
               "  meas ac held_cold_hz when hrel=-3.0103",
               "  option temp=125",
               f"  {SEARCH_SWEEP}",
               *_indented(response_lines()),
               "  meas ac hot_base find hdb at=10k",
               "  let hrel = hdb - hot_base",
               "  meas ac held_hot_hz when hrel=-3.0103",
               "end"]
    about = ["* Generated by akitune.trim (akitune plan); do not edit. The cutoff at the reset",
             f"* code ({reset_code}, the planner's reset code) comes first, then the search and",
             "* the trimmed figures. With held=1 the found code is then held at -40 and 125 C",
             "* in the same run. With code_in set (0 to 15) the search is skipped and that code",
             "* is measured. The trial measure search_hz belongs to the search alone."]
    return _deck("* ac.sp   trim search, cutoff, Q and gain of the filter", about, spec, sizes, start, trimmed,
                 reset_code)


# The THD run starts from the operating point: the filter's envelope settles
# in 2Q/w0, about 0.23 us, so the last of three periods is read.
TONE_HZ       = 100e3
TONE_VPP      = 0.2
TONE_PERIODS  = 3
TRAN_STEP     = 20e-9
NOISE_SWEEP   = "dec 20 1k 10meg"
RIPPLE_HZ     = 100e3


def tran_deck(spec, sizes):
    """The tran bench: the search, then a differential tone read by akitune.thd."""
    stop = TONE_PERIODS / TONE_HZ
    trimmed = [f"tran {TRAN_STEP:g} {stop:g} 0 {TRAN_STEP:g}",
               "let vd = v(outp) - v(outn)",
               f"set nfreqs = {HARMONICS + 1}",
               f"fourier {TONE_HZ:g} vd",
               "linearize vd",
               "wrdata tran.txt vd"]
    about = ["* Generated by akitune.trim (akitune plan); do not edit. After the code search",
             f"* the inputs carry {1000 * TONE_VPP:g} mVpp differential at {TONE_HZ / 1e3:g} kHz, from the operating",
             f"* point, for {TONE_PERIODS} periods. akitune.thd reads the last period from tran.txt;",
             "* ngspice's fourier table in the log is its second reading."]
    return _deck("* tran.sp   distortion of the trimmed filter", about, spec, sizes, first_lines(sizes), trimmed)


def noise_deck(spec, sizes):
    """The noise bench: the search, then the differential output noise."""
    trimmed = [f"noise v(outp,outn) vinp {NOISE_SWEEP}",
               "let vn_out_uvrms = 1e6*onoise_total",
               "print vn_out_uvrms"]
    about = ["* Generated by akitune.trim (akitune plan); do not edit. After the code search",
             "* the differential output noise, flicker noise included, is integrated from",
             "* 1 kHz to 10 MHz."]
    return _deck("* noise.sp   output noise of the trimmed filter", about, spec, sizes, first_lines(sizes), trimmed)


def psrr_deck(spec, sizes):
    """The psrr bench: the search, then a supply ripple to the outputs."""
    trimmed = ["alterparam ain = 0",
               "alterparam asup = 1",
               "reset",
               f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}",
               "let psrr_db = -db(v(outp) - v(outn))",
               "let psrr_cm_db = -db((v(outp) + v(outn))/2)",
               "print psrr_db",
               "print psrr_cm_db"]
    about = ["* Generated by akitune.trim (akitune plan); do not edit. After the code search",
             f"* the inputs rest and the supply carries a ripple at {RIPPLE_HZ / 1e3:g} kHz. psrr_db is its",
             "* gain to the differential output, inverted, and psrr_cm_db to the outputs'",
             "* common mode, which the ADC sees."]
    return _deck("* psrr.sp   supply rejection of the trimmed filter", about, spec, sizes, first_lines(sizes), trimmed)


def op_deck(spec, sizes, reset_code):
    """The op bench: supply current and the devices' table at the reset code."""
    _checked(reset_code)
    about = ["* Generated by akitune.trim (akitune plan); do not edit. The inputs sit at vin_cm",
             "* when it is set and at the block's own vcm otherwise, at the reset code",
             f"* ({reset_code}). The post script reads the least VDS - VDSAT of every conducting",
             "* device but the bias cell's start-up and the trim bits' inverters, which work",
             "* in triode by design. The trim switches carry no DC current."]
    return "\n".join([*_head("* op.sp   supply current and headroom of the whole filter", about, spec, sizes),
                      ".control",
                      "op",
                      *capture_lines(sizes),
                      f"let code = {reset_code}",
                      *code_lines("code"),
                      "op",
                      "let idd_ua = -1e6*i(vdd)",
                      "print idd_ua",
                      "show m : id vds vdsat",
                      ".endc",
                      "",
                      ".end",
                      ""])


def decks(spec, sizes):
    """Every generated bench by its path under the project's root, at the plan's reset code."""
    reset_code = sizes["trim_plan"]["reset"]
    return {Path("benches") / "ac.sp": ac_deck(spec, sizes, reset_code),
            Path("benches") / "tran.sp": tran_deck(spec, sizes),
            Path("benches") / "noise.sp": noise_deck(spec, sizes),
            Path("benches") / "psrr.sp": psrr_deck(spec, sizes),
            Path("benches") / "op.sp": op_deck(spec, sizes, reset_code)}


def fixed_deck(spec, load, sizes):
    """Planner run: the filter at codes 0 and 15 with the array as sized."""
    lines = ["* planner run at codes 0 and 15",
             stimulus(load, sizes),
             ".control",
             "op", *capture_lines(sizes),
             "let code = 0", *code_lines("code"), *measure_lines("first_"),
             f"let code = {LAST_CODE}", *code_lines("code"), *measure_lines("last_"),
             ".endc"]
    return "\n".join(lines)


def deck_body(root, text, netlists=None):
    """A deck's text with every cell's netlist put in front of it."""
    folder = Path(netlists) if netlists else Path(root) / "netlist"
    return bench.text_body(text, [folder / f"{cell}.spice" for cell in DECK_CELLS])


# ----------------------------------------------------------------------------
# Planner runs
# ----------------------------------------------------------------------------

SWITCH_DECK = """* transmission gate of one unit MIM, on, its channel at the output common mode
vdd      vdd   0     {{vdd}}
von      gate  0     {{vdd}}
vcha     a     0     {channel:g}
vchb     b     0     {channel:g}
xn       a     gate  b     0     {nfet} w={wn:g} l={ln:g}
xp       a     0     b     vdd   {pfet} w={wp:g} l={lp:g}
.control
op
let r_on = 1/(abs(@m.xn.m{nfet}[gds]) + abs(@m.xp.m{pfet}[gds]))
print r_on
.endc
"""

CMFB_DECK = Path("benches") / "cmfb.sp"
PAIRS = (("xp", "xn"), ("outp", "outn"), ("inp", "inn"))

# The previous plan, with grounded units and end codes that covered the cells
# with and without their wiring
PREVIOUS = {"commit": "6945e82", "step_pct": 4.6, "worst_pct": 1.97}


def switch_resistance(root, spec, sizes, corner, folder):
    """On-resistance in ohm of one finger pair of the transmission gate."""
    table = sizes["gmc_trim_array"]
    nfet, pfet = table["switch_n"], table["switch_p"]
    body = SWITCH_DECK.format(channel=spec.common_mode.output, nfet=nfet["model"], pfet=pfet["model"],
                              wn=nfet["w"], ln=nfet["l"], wp=pfet["w"], lp=pfet["l"])
    return spice.run(body, folder, corner, want=("r_on",)).values["r_on"]


def q_shift_hand(r_on, unit, strength_hz_f, pole_hz, codes, ratio=0.5):
    """dQ/Q at the last code from the gates' resistance, by hand.

    A MIM C behind R takes s C / (1 + s R C), about s C - s^2 R C^2, whose
    loss at w is G = w^2 R C^2. With one finger for each MIM the sum over the
    units that are on is w^2 tau C_on with tau = R C. Node Y holds C_on and
    node X twice that, and Gm = 2 pi sqrt(2) A. The s^3 terms add damping
    G_Y + (C2 / C1) G_X, and node X's s^2 term lowers Q by G_X / 2 more, so
    dQ/Q = -(G_Y + (C2 / C1 + 1/2) G_X) / Gm, with ratio = C2 / C1.
    """
    omega = 2 * math.pi * pole_hz
    gm = 2 * math.pi * math.sqrt(2) * strength_hz_f
    tau = r_on * unit / 2
    c_y = (codes - 1) * unit
    g_y = omega ** 2 * tau * c_y
    g_x = 2 * g_y
    return -(g_y + (ratio + 0.5) * g_x) / gm


def shorted_gates(text):
    """A trim array netlist with every transmission gate a 1 mOhm short, for a what-if run.

    The short stands where the gate's PMOS stands, and the NMOS goes; the
    product's netlists never hold it.
    """
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xsn"):
            continue
        if words and words[0].lower().startswith("xsp"):
            lines.append(f"r{words[0]} {words[1]} {words[3]} 1m")
            count += 1
            continue
        lines.append(line)
    if not count:
        raise TrimError("the trim array netlist holds no transmission gate to short")
    return "\n".join(lines) + "\n"


def cmfb_margin(root, corner, netlists, node, code, load, folder):
    """Phase margin of one node's common-mode loop at a code, on the schematic netlists."""
    deck = (Path(root) / CMFB_DECK).read_text()
    body = deck_body(root, deck, netlists)
    params = {"node": node, "code": code, "cload": f"{1e12 * load:g}p"}
    return spice.run(body, folder, corner, params=params, want=("phase_margin_deg",)).values["phase_margin_deg"]


def pair_wiring(text, pairs):
    """Total extracted capacitance of each net of the pairs, in farads, from a flat netlist."""
    totals = {net: 0.0 for pair in pairs for net in pair}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 4 or not words[0].lower().startswith("c"):
            continue
        value = spice.number(words[3])
        for net in words[1:3]:
            if net.lower() in totals and words[1] != words[2]:
                totals[net.lower()] += value
    return totals



def run_fixed(root, spec, corner, load, folder, netlists, seed=None, scale=1.0, flat=False, sizes=None):
    """Cutoff and Q at codes 0 and 15 of the filter as sized, or of its flat extraction."""
    want = [f"{end}_{name}" for end in ("first", "last") for name in ("cutoff_hz", "q", "gain_db")]
    deck = fixed_deck(spec, load, sizes or netlist.load(Path(root) / SIZES))
    values = spice.run(deck_body(root, bench.flat_probes(deck) if flat else deck, netlists), folder, corner, want=want,
                       seed=seed, res_scale=scale).values
    return {key: values[key] for key in want}


def strength(found, unit):
    """(A, C0) of f(n) = A / (C0 + n Cu) from the cutoffs at codes 0 and 15.

    A is in Hz F with Cu the nominal differential unit; C0 is the node's
    differential total at code 0, its fixed MIM, load and parasitics.
    """
    first, last = found["first_cutoff_hz"], found["last_cutoff_hz"]
    if not 0 < last < first:
        raise TrimError(f"the cutoff does not fall from code 0 ({first:g} Hz) to code 15 ({last:g} Hz)")
    strength_hz_f = LAST_CODE * unit / (1 / last - 1 / first)
    return strength_hz_f, strength_hz_f / first


class Span(NamedTuple):
    """Strengths from low to high on one wiring, such as a corner's reach under mismatch."""
    low:    float
    high:   float
    offset: float = 0.0
    scale:  float = 1.0


def _spans(strengths):
    """Every strength as a Span; a bare strength has no wiring, and (A, offset, scale) is one point."""
    found = []
    for item in strengths:
        if isinstance(item, Span):
            found.append(item)
        elif isinstance(item, (int, float)):
            found.append(Span(item, item))
        else:
            value, offset, scale = item
            found.append(Span(value, value, offset, scale))
    return found


def nearest_code(value, begin, unit, target, codes):
    """(code, cutoff) of f(n) = A / (C0 + n Cu) nearest the target."""
    code = min(range(codes), key=lambda n: abs(value / (begin + n * unit) - target))
    return code, value / (begin + code * unit)


def residual(strengths, start, unit, target, codes):
    """Worst |f / target - 1| after the best code, over every strength.

    A strength may come as (A, offset, scale): the wired node then carries
    the offset on top of the planned C0 and scale times the planned unit,
    as the extracted array does with its bottom-plate wiring. A Span counts
    every strength from its low to its high end.
    """
    worst = 0.0
    for low, high, offset, scale in _spans(strengths):
        worst = max(worst, _span_worst(low, high, start + offset, unit * scale, target, codes))
    return worst


def span_points(low, high, begin, unit, target, codes):
    """The strengths from low to high where the least error over the codes peaks.

    The least error peaks where two neighbouring codes miss the target by as
    much on either side, so over a span it is worst at an end or at such a
    crossing inside it, and the cutoff after the best code is least or
    greatest there too.
    """
    values = [low, high]
    first = max(math.floor((low / target - begin) / unit), 0)
    last = min(math.floor((high / target - begin) / unit), codes - 2)
    for code in range(first, last + 1):
        crossing = 2 * target / (1 / (begin + code * unit) + 1 / (begin + (code + 1) * unit))
        if low < crossing < high:
            values.append(crossing)
    return values


def _span_worst(low, high, begin, unit, target, codes):
    return max(_best(value, begin, unit, target, codes) for value in span_points(low, high, begin, unit, target, codes))


def _best(value, begin, unit, target, codes):
    """Least |f / target - 1| of f(n) = A / (begin + n unit) over the codes.

    The error falls until the total reaches A / target and rises after it, so
    the best code is one of the two codes around that total.
    """
    ideal = (value / target - begin) / unit
    low = min(max(math.floor(ideal), 0), codes - 1)
    return min(abs(value / (begin + code * unit) / target - 1) for code in (low, min(low + 1, codes - 1)))


def place(strengths, target, codes, steps=400):
    """(C0, Cu, worst residual) that put the weakest near code 0 and the strongest near the last code.

    Each strength asks for C0 + offset + n Cu = A / target at some code n. For
    each relative step Cu / C0 the start C0 is swept around the least of these
    totals, keeping the best.
    """
    needs = [value / target - span.offset for span in _spans(strengths) for value in (span.low, span.high)]
    if min(needs) <= 0:
        raise TrimError("a wiring offset exceeds the capacitance that its strength asks for")
    weak, strong = min(needs), max(needs)
    spread = strong / weak
    best = None
    for index in range(1, steps + 1):
        ratio = (spread - 1) / (codes - 1) * (0.5 + index / steps)
        for share in range(0, steps + 1, 4):
            start = weak * (0.9 + 0.2 * share / steps)
            found = residual(strengths, start, ratio * start, target, codes)
            if best is None or found < best[2]:
                best = (start, ratio * start, found)
    return best


def near_ends(strengths, spread):
    """Names of the corners whose strength lies within the samples' spread of the weakest or the strongest.

    Such a corner can hold the mismatch sample that sets an end of the array.
    """
    if not strengths or spread < 1:
        raise TrimError(f"no corners, or a sample spread of {spread!r}, to find the array's ends from")
    weakest, strongest = min(strengths.values()), max(strengths.values())
    return {name for name, value in strengths.items() if value <= weakest * spread or value >= strongest / spread}


def reset_code(fits, unit, target, codes):
    """(code, worst |f / target - 1|) of the code that holds every corner's untrimmed cutoff nearest the target.

    fits holds one (A, C0) pair for each corner, or (A, C0, scale) where the
    drawn unit is scale times the planned one.
    """
    if not fits:
        raise TrimError("no corner to choose the reset code from")
    fits = [(*fit, 1.0) if len(fit) == 2 else tuple(fit) for fit in fits]
    worst = [max(abs(value / (begin + code * unit * scale) / target - 1) for value, begin, scale in fits)
             for code in range(codes)]
    code = min(range(codes), key=lambda n: worst[n])
    return code, worst[code]


def continuous(strengths, count=200):
    weak, strong = min(strengths), max(strengths)
    return [weak * (strong / weak) ** (index / (count - 1)) for index in range(count)]


def bit_table(strengths, target, bits=(3, 4, 5, 6)):
    """Worst residual against bit count, at the strengths and over a continuous spread alike."""
    rows = []
    for count in bits:
        codes = 2 ** count
        rows.append((count, place(strengths, target, codes, 120)[2],
                     place(continuous(strengths), target, codes, 120)[2]))
    return rows


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

MC_SAMPLES = 30
LOAD_PORTS = ["inp", "inn", "outp", "outn", "vcm", "trim0", "trim1", "trim2", "trim3", "vdd", "vss"]


def _netlists(sizes, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizes.json"
    size.write(sizes, path)
    for cell in DECK_CELLS:
        netlist.write(path, cell, folder / f"{cell}.spice")
    return folder


def _runs(root, spec, sizes, build, jobs, card=False):
    """Codes 0 and 15 at every corner and load end, and with the card's resistance at the middle load."""
    folder = _netlists(sizes, Path(build) / "netlist")
    least, most = (value / 2 for value in spec.filter.load)
    middle = (least + most) / 2
    tasks = [(corner, load, None, 1.0, "sim") for corner in spec.corners for load in (least, most)]
    if card:
        tasks += [(corner, middle, None, models.card_factor(corner.temp, corner.res), "card")
                  for corner in spec.corners]

    def one(task):
        corner, load, seed, scale, kind = task
        name = f"{kind}_{corner.name}_{1e15 * load:.0f}f" + (f"_{seed}" if seed else "")
        return task, run_fixed(root, spec, corner, 2 * load, Path(build) / "runs" / name, folder, seed, scale,
                               sizes=sizes)

    return spice.run_all(one, tasks, jobs), len(tasks)


def wiring(root, spec, sizes, extracted, build, jobs=None):
    """Per corner, (offset, scale) of the drawn block against its schematic.

    extracted is the folder that holds gmc_lpf.spice, the flat extraction of
    the whole top with the schematic's port order. The filter runs at codes
    0 and 15 with the committed sizes twice, once from the schematics and
    once from the extraction. On the schematic's strength A and code-0 total
    C0, the extracted cutoffs give A / (C0 + offset) at code 0 and
    A / (C0 + offset + 15 scale Cu) at code 15. The wiring of an off unit's
    plate node adds to the offset and takes from the step, so the scale
    comes out below 1.
    """
    path = Path(extracted) / f"{TOP}.spice"
    if "gmc_trim_array" not in sizes:
        raise TrimError("the committed sizes hold no gmc_trim_array to compare its extraction with")
    if not path.is_file():
        raise TrimError(f"no extracted netlist of {TOP} at {path}")
    text = path.read_text()
    if not re.search(rf"^\s*\.subckt\s+{TOP}\b", text, re.I | re.M):
        raise TrimError(f"{path} holds no subcircuit {TOP}")
    build = Path(build)
    views = {"schematic": _netlists(sizes, build / "schematic"), "extracted": _netlists(sizes, build / "extracted")}
    (views["extracted"] / f"{TOP}.spice").write_text(text)
    _, unit, _, _ = drawn(sizes)
    middle = sum(spec.filter.load) / 4
    tasks = [(corner, view) for corner in spec.corners for view in views]

    def one(task):
        corner, view = task
        return task, run_fixed(root, spec, corner, 2 * middle, build / "runs" / f"{view}_{corner.name}", views[view],
                               flat=view == "extracted", sizes=sizes)

    found = dict(spice.run_all(one, tasks, jobs))
    offsets, strengths = {}, {}
    for corner in spec.corners:
        value, begin = strength(found[(corner, "schematic")], unit)
        extracted_run = found[(corner, "extracted")]
        first = value / extracted_run["first_cutoff_hz"] - begin
        last = value / extracted_run["last_cutoff_hz"] - begin - LAST_CODE * unit
        offsets[corner.name] = (first, 1 + (last - first) / (LAST_CODE * unit))
        strengths[corner.name] = value
    nominal = {corner.name: found[(corner, "extracted")] for corner in spec.corners}
    samples, count = mismatch(root, spec, sizes, views["extracted"], strengths, build / "samples", jobs, flat=True,
                              nominal=nominal)
    return offsets, samples, len(tasks) + count, pair_wiring(text, PAIRS)


# The ends of the array cover as many sigmas of the samples' cutoff about the
# nominal at each sampled corner as the bits allow within a worst residual of
# RESIDUAL_AIM, at most REACH_SIGMAS; the rest of the 3 % row is left for
# the search's own reading. A redrawn layout orders its devices anew and so
# draws other samples under the same seeds; a fresh sigma within three
# standard errors of a 30-sample sigma of the committed one counts as the same.
REACH_SIGMAS   = 3.0
RESIDUAL_AIM   = 0.028
REACH_ROUNDS   = 6
MISMATCH_SIGMA = 3 / math.sqrt(2 * (MC_SAMPLES - 1))


def widest(items, reaches, target, codes):
    """(sigmas, (C0, Cu, worst)) of the widest reach that the codes cover within RESIDUAL_AIM.

    items are the corners' strengths, and reaches(count) gives the Spans of
    the samples at count sigmas. Where even the corners alone miss the aim,
    the reach is 0 and the plan takes their best placement.
    """
    placed = place(items + reaches(REACH_SIGMAS), target, codes)
    if placed[2] <= RESIDUAL_AIM:
        return REACH_SIGMAS, placed
    low, high = 0.0, REACH_SIGMAS
    best = (low, place(items + reaches(low), target, codes))
    for _ in range(REACH_ROUNDS):
        middle = (low + high) / 2
        placed = place(items + reaches(middle), target, codes)
        if placed[2] <= RESIDUAL_AIM:
            low, best = middle, (middle, placed)
        else:
            high = middle
    return best


def reach(sigmas, count):
    """{corner: (least, greatest)} cutoff against the nominal, count sigmas either side."""
    return {name: (1 - count * sigma, 1 + count * sigma) for name, sigma in sigmas.items()}


def deviation(ratios):
    """Root mean square of the ratios' distance from 1: the samples' sigma about the nominal."""
    if not ratios or not all(ratio > 0 for ratio in ratios):
        raise TrimError(f"no sample, or a cutoff ratio that is not positive, among {ratios!r}")
    return math.sqrt(sum((ratio - 1) ** 2 for ratio in ratios) / len(ratios))


def sample_sigma(samples, nominal):
    """The samples' sigma about the nominal run, each sample with the mean of its cutoffs at codes 0 and 15."""
    keys = ("first_cutoff_hz", "last_cutoff_hz")
    return deviation([sum(sample[key] / nominal[key] for key in keys) / 2 for sample in samples])


def mismatch(root, spec, sizes, netlists, strengths, build, jobs=None, flat=False, nominal=None):
    """{corner: sigma} of the samples' cutoff about the nominal run's.

    Each sample counts with the mean of its cutoffs at codes 0 and 15. The
    samples run at the typical corner first, and then at every corner whose
    strength lies within their reach of the weakest or the strongest,
    because such a corner can hold the sample that sets an end of the array.
    nominal gives the runs without mismatch that are already made.
    """
    nominal = dict(nominal or {})
    middle = sum(spec.filter.load) / 4

    def sampled(corners):
        tasks = [(corner, seed) for corner in corners for seed in range(1, MC_SAMPLES + 1)]
        tasks += [(corner, None) for corner in corners if corner.name not in nominal]

        def one(task):
            corner, seed = task
            return task, run_fixed(root, spec, corner, 2 * middle, Path(build) / f"{corner.name}_{seed or 'nominal'}",
                                   netlists, seed, flat=flat, sizes=sizes)

        found = dict(spice.run_all(one, tasks, jobs))
        nominal.update({corner.name: found[(corner, None)] for corner in corners if (corner, None) in found})
        table = {corner.name: sample_sigma([found[(corner, seed)] for seed in range(1, MC_SAMPLES + 1)],
                                           nominal[corner.name])
                 for corner in corners}
        return table, len(tasks)

    typical = next(corner for corner in spec.corners if corner.name == size.TYPICAL)
    table, count = sampled([typical])
    low, high = reach(table, REACH_SIGMAS)[typical.name]
    names = near_ends(strengths, high / low) - {typical.name}
    more, again = sampled([corner for corner in spec.corners if corner.name in names])
    return {**table, **more}, count + again


# A fresh extraction's wiring must agree with the committed one this closely,
# so that a plan drawn and planned again counts as settled.
WIRING_OFFSET = 0.05    # relative
WIRING_SCALE  = 0.01    # absolute


def committed_wiring(sizes):
    """(offset, scale) per corner from the committed plan, in farads."""
    table = sizes.get("trim_plan", {}).get("wiring")
    if not table:
        return {}
    try:
        return {name: (1e-15 * float(pair[0]), float(pair[1])) for name, pair in table.items()}
    except (TypeError, ValueError, IndexError, KeyError) as error:
        raise TrimError(f"trim_plan.wiring in sizes.json is garbled: {error}") from None


def wiring_differences(committed, measured):
    """Where a fresh extraction's wiring leaves the committed one."""
    found = []
    for name in sorted(set(committed) | set(measured)):
        if name not in committed or name not in measured:
            found.append(f"wiring at {name} is only in the {'committed' if name in committed else 'measured'} plan")
            continue
        (offset, scale), (offset_new, scale_new) = committed[name], measured[name]
        if abs(offset_new - offset) > WIRING_OFFSET * abs(offset):
            found.append(f"wiring offset at {name}: committed {1e15 * offset:.1f} fF, extracted {1e15 * offset_new:.1f} fF")
        if abs(scale_new - scale) > WIRING_SCALE:
            found.append(f"unit scale at {name}: committed {scale:.3f}, extracted {scale_new:.3f}")
    return found


def committed_mismatch(sizes):
    """Sigma per sampled corner from the committed plan."""
    table = sizes.get("trim_plan", {}).get("mismatch")
    if not table:
        return {}
    try:
        found = {name: float(sigma) for name, sigma in table.items()}
    except (TypeError, ValueError, AttributeError) as error:
        raise TrimError(f"trim_plan.mismatch in sizes.json is garbled: {error}") from None
    if any(not sigma > 0 for sigma in found.values()):
        raise TrimError("trim_plan.mismatch in sizes.json holds a sigma that is not positive")
    return found


def mismatch_differences(committed, measured):
    """Where a fresh draw of the samples leaves the committed sigmas."""
    found = []
    for name in sorted(set(committed) | set(measured)):
        if name not in committed or name not in measured:
            found.append(f"samples at {name} are only in the {'committed' if name in committed else 'measured'} plan")
        elif abs(measured[name] - committed[name]) > MISMATCH_SIGMA * committed[name]:
            found.append(f"samples' sigma at {name}: committed {100 * committed[name]:.2f} %, "
                         f"drawn {100 * measured[name]:.2f} %")
    return found


PLACEMENTS = 2


def load_fits(found, array):
    """{(corner, load): (strength, fixed)} from runs of the array at each load end.

    fixed is the code-0 total less the array's MIM parts and the load, on the
    nominal unit's scale. At code 0 a lighter load lowers Q and with it the
    -3 dB point, so each load end has a strength of its own.
    """
    c2_float, unit, _, grounded = array
    fits = {}
    for task, values in found:
        if task[4] != "sim":
            continue
        value, begin = strength(values, unit)
        fits[(task[0].name, task[1])] = (value, begin - c2_float - grounded / 2 - task[1])
    return fits


def load_wiring(fits, wired, parasitic, load_mid):
    """{(corner, load): (offset, scale)} of each load end against the planned array.

    The plan's code-0 total is the array's fixed MIM, the middle load and
    the mean fixed part; a load end's total differs by its load, by its own
    fixed part and by the wiring of its corner, whose unit scale it keeps.
    """
    found = {}
    for (name, load), (_, fixed) in fits.items():
        offset, scale = wired.get(name, (0.0, 1.0))
        found[(name, load)] = (offset + fixed - parasitic + load - load_mid, scale)
    return found


def corner_fits(found, array):
    """Each corner's strength, and its code-0 total less the array's MIM parts and the load, from runs of the array.

    Both are on the nominal unit's scale, and each is the mean over the
    load ends.
    """
    strengths, fixed = {}, {}
    for (name, _), (value, rest) in load_fits(found, array).items():
        strengths.setdefault(name, []).append(value)
        fixed.setdefault(name, []).append(rest)
    return ({name: sum(values) / len(values) for name, values in strengths.items()},
            {name: sum(values) / len(values) for name, values in fixed.items()})


def sized_array(base, start, step, parasitic, load_mid, widen, codes):
    """The array's sizes for code-0 total start and step, from the widened first cut, and the grounded part lowered.

    C1's floating part moves with C2's so the node totals keep their ratio.
    Where C2's floating part would fall under its least size, the grounded
    part gives way on both nodes and C1's floating part takes up node X's
    share, so both totals stay. The cells' own capacitance to ground then
    makes up the common-mode load that the CMFB amplifiers were sized for.
    """
    c2_float, unit, c1_float, grounded = base
    c2_new = start - grounded / 2 - load_mid - parasitic
    c1_new = c1_float + 2 * (c2_new - c2_float) + 2 * (codes - 1) / 2 * (step - unit) * (widen - 1)
    lowered = 0.0
    if c2_new < C2_FLOAT_LEAST:
        lowered = 2 * (C2_FLOAT_LEAST - c2_new)
        if lowered >= grounded:
            raise TrimError(f"the wiring asks {1e15 * lowered:.1f} fF per side off a grounded part of "
                            f"{1e15 * grounded:.1f} fF")
        grounded -= lowered
        c2_new = C2_FLOAT_LEAST
        c1_new += lowered / 2
    return array_sizes(c2_new, step, c1_new, grounded), lowered


def plan(root, spec, sizes, build, jobs=None, wired=None, samples=None):
    """Array sizes, predicted codes and the figures of the report.

    wired gives each corner's (offset, scale) of the drawn array, from
    wiring(); the end codes then cover the filter with the array's wiring
    as well as without. samples gives the sigma of the mismatch samples'
    cutoff about the nominal at each sampled corner, from mismatch() on the
    drawn block; without it the samples run on the widened schematic.
    """
    root, build = Path(root), Path(build)
    wired, count = dict(wired or {}), 0
    p_x, p_y = node_parasitics(root, spec, sizes, build / "parasitics")
    target = spec.filter.cutoff
    sizes = {**sizes, "gmc_trim_array": first_cut(spec, (p_x, p_y)), "gmc_lpf": {"ports": LOAD_PORTS}}
    c2_float, unit, c1_float, grounded = drawn(sizes)
    load_mid = sum(spec.filter.load) / 4
    codes = 2 ** spec.filter.bits

    # Q of the first cut over every corner, load end and end code, centred by
    # widening C1; the -3 dB cutoff moves with Q, so the strengths are taken
    # again from the widened array
    found, first = _runs(root, spec, sizes, build / "first", jobs)
    count += first
    measured = [values[f"{end}_q"] for task, values in found for end in ("first", "last")]
    centre = sum(measured) / len(measured)
    widen = (centre / spec.filter.q) ** 2
    middle = c2_float + grounded / 2 + load_mid + p_y + (codes - 1) / 2 * unit
    c1_float += 2 * middle * (widen - 1)
    sizes["gmc_trim_array"] = array_sizes(c2_float, unit, c1_float, grounded)
    c2_float, unit, c1_float, grounded = drawn(sizes)
    found, again = _runs(root, spec, sizes, build / "widened", jobs, card=True)
    count += again

    # the samples on the widened schematic, unless the drawn block's are given
    card = {task[0].name: strength(values, unit)[0] for task, values in found if task[4] == "card"}
    base = (c2_float, unit, c1_float, grounded)
    drawn_samples = samples is not None
    if samples is None:
        samples, again = mismatch(root, spec, sizes, _netlists(sizes, build / "samples" / "netlist"),
                                  corner_fits(found, base)[0], build / "samples" / "runs", jobs)
        count += again

    # The end codes for the specification's bits over the widest reach of the
    # samples that they cover, then the parts that give them. The placement
    # is made twice, the second time on the runs of the first array, because
    # the MIMs of different sizes and the parts that are no MIM follow the
    # corners apart, so each corner's code-0 total depends a little on the
    # array.
    #
    # Each corner counts at both ends of the ADC load, the samples' reach
    # too: a load end's code-0 total differs from the middle one's by the
    # load and by its own fixed part.
    for placement in range(1, PLACEMENTS + 1):
        array = drawn(sizes)
        corner_strength, fixed = corner_fits(found, array)
        fits = load_fits(found, array)
        parasitic = sum(fixed.values()) / len(fixed)
        wiring_of = load_wiring(fits, wired, parasitic, load_mid)

        def reaches(count):
            return [Span(low * fits[key][0], high * fits[key][0], *wiring_of[key])
                    for name, (low, high) in reach(samples, count).items()
                    for key in fits if key[0] == name]

        items = [(value, *wiring_of[key]) for key, (value, _) in fits.items()]
        sigmas, (start, step, worst) = widest(items, reaches, target, codes)
        sizes["gmc_trim_array"], lowered = sized_array(base, start, step, parasitic, load_mid, widen, codes)
        found, more = _runs(root, spec, sizes, build / f"placed_{placement}", jobs)
        count += more
    off = parasitic - p_y
    c2_new, unit_new, c1_new, grounded = drawn(sizes)

    # the codes and Q of the sized array
    predicted, quality, ends, fits, predicted_wired = {}, [], {}, [], {}
    for task, values in found:
        corner, load = task[0], task[1]
        quality.append((corner.name, load, values["first_q"], values["last_q"], values["first_cutoff_hz"],
                        values["last_cutoff_hz"]))
        ends.setdefault(corner.name, []).append(strength(values, unit_new))
    final = {name: sum(pair[0] for pair in pairs) / len(pairs) for name, pairs in ends.items()}
    begins = {name: sum(pair[1] for pair in pairs) / len(pairs) for name, pairs in ends.items()}
    for name in ends:
        value, begin = final[name], begins[name]
        predicted[name] = nearest_code(value, begin, unit_new, target, codes)
        fits.append((value, begin))
        if name in wired:
            offset, scale = wired[name]
            predicted_wired[name] = nearest_code(value, begin + offset, scale * unit_new, target, codes)
    if wired:
        fits = [(value, begin + wired[name][0], wired[name][1])
                for name, (value, begin) in zip(ends, fits)]
    reset, untrimmed = reset_code(fits, unit_new, target, codes)

    # the codes and cutoffs over each sampled corner's reach at both load
    # ends, by the fit at that load and wired where the plan has the wiring
    at_loads = {(task[0].name, task[1]): strength(values, unit_new) for task, values in found}
    predicted_samples = {}
    for name, span in reach(samples, sigmas).items():
        offset, scale = wired.get(name, (0.0, 1.0))
        step_wired = scale * unit_new
        for (corner_name, load), (value, begin) in sorted(at_loads.items(), key=lambda item: item[0][1]):
            if corner_name != name:
                continue
            landed = []
            for point in span_points(span[0] * value, span[1] * value, begin + offset, step_wired, target, codes):
                cutoffs = {code: point / (begin + offset + code * step_wired) for code in range(codes)}
                least = min(abs(cutoff / target - 1) for cutoff in cutoffs.values())
                # at a crossing both neighbouring codes are best
                landed += [(code, cutoff) for code, cutoff in cutoffs.items()
                           if abs(cutoff / target - 1) <= least + 1e-9]
            predicted_samples[(name, load)] = landed

    # the gates' resistance, the Q it costs at the last code, and the
    # common-mode loops at both end codes
    middle_load = sum(spec.filter.load) / 4
    sized_folder = build / f"placed_{PLACEMENTS}" / "netlist"      # the sized array, as its runs wrote it
    short_folder = _netlists(sizes, build / "switch" / "shorted")
    array = short_folder / "gmc_trim_array.spice"
    array.write_text(shorted_gates(array.read_text()))
    tasks = [(corner, kind) for corner in spec.corners for kind in ("r_on", "sized", "shorted")]
    tasks += [(corner, (node, code)) for corner in spec.corners for node in (0, 1) for code in (0, codes - 1)]

    def extra(task):
        corner, kind = task
        folder = build / "switch" / "runs" / f"{corner.name}_{kind if isinstance(kind, str) else '%d_%d' % kind}"
        if kind == "r_on":
            return task, switch_resistance(root, spec, sizes, corner, folder)
        if kind in ("sized", "shorted"):
            netlists = sized_folder if kind == "sized" else short_folder
            return task, run_fixed(root, spec, corner, 2 * middle_load, folder, netlists, sizes=sizes)
        node, code = kind
        return task, cmfb_margin(root, corner, sized_folder, node, code, 2 * middle_load, folder)

    done = dict(spice.run_all(extra, tasks, jobs))
    switch, loops = {}, {}
    for corner in spec.corners:
        r_on = done[(corner, "r_on")]
        sized, shorted = done[(corner, "sized")], done[(corner, "shorted")]
        switch[corner.name] = (r_on, q_shift_hand(r_on, unit_new, final[corner.name], sized["last_cutoff_hz"], codes),
                               sized["last_q"] / shorted["last_q"] - 1)
        for node in (0, 1):
            loops[(corner.name, node)] = (done[(corner, (node, 0))], done[(corner, (node, codes - 1))])
    more += len(tasks)

    sizes["trim_plan"] = {"origin": "predicted codes of akitune plan at the middle ADC load, and the cutoff "
                                    "each gives by the fitted strength; reset is the code held before a search; "
                                    "mismatch is the sigma of the mismatch samples' cutoff about the nominal run "
                                    "at each sampled corner",
                          "reset": reset,
                          "wiring": {name: [round(1e15 * offset, 2), round(scale, 5)]
                                     for name, (offset, scale) in wired.items()},
                          "mismatch": {name: round(sigma, 6) for name, sigma in samples.items()},
                          "code": {name: code for name, (code, _) in predicted.items()},
                          "cutoff_hz": {name: round(cutoff, 1) for name, (_, cutoff) in predicted.items()}}
    simulated = list(corner_strength.values())
    cards = list(card.values())
    return sizes, {
        "p_x": p_x, "p_y": p_y, "parasitic": parasitic, "off": off, "runs": count + more,
        "strengths": corner_strength, "mismatch": samples, "sigmas": sigmas, "card": card, "start": start, "step": step, "worst": worst,
        "spread": max(simulated) / min(simulated),
        "spread_card": max(cards) / min(cards),
        "bits": bit_table(simulated, target), "bits_card": bit_table(cards, target),
        "predicted": predicted, "quality": quality, "target": target, "reset": reset, "untrimmed": untrimmed,
        "wiring": wired, "predicted_wired": predicted_wired, "lowered": lowered,
        "c2_float": c2_new, "c1_float": c1_new, "unit": step, "grounded": grounded, "q_first": centre,
        "switch": switch, "loops": loops, "middle_load": middle_load, "unit_drawn": unit_new,
        "begins": begins, "samples": predicted_samples, "drawn_samples": drawn_samples}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def render(spec, sizes, figures):
    table = sizes["gmc_trim_array"]
    codes = 2 ** spec.filter.bits
    target = figures["target"]
    lines = ["# gmc_lpf trim plan", "",
             "Generated by `akitune plan` from `specs/gmc_lpf.toml` and `design/gmc_lpf/sizes.json`; do not",
             f"edit. The figures come from {figures['runs']} ngspice runs: the whole filter on the schematic netlists",
             "at codes 0 and 15 at every corner and both ends of the ADC load and with the model card's",
             "resistance, the transmission gate and the common-mode loops at every corner, the mismatch",
             "samples of section 3.1, and, where the plan has the block's wiring, every corner from the",
             "schematics and from the extraction of the whole top.", "",
             "## 1. Design", "",
             f"Node Y carries C2 and node X carries C1. Both are a floating part between the sides, split in",
             f"two halves of opposite plate orientation, a grounded part of {1e12 * figures['grounded']:.2f} pF on every",
             f"side, and a binary array of switched units. C2's bit k is 2^k units and C1's twice that, so the",
             f"node totals keep their ratio at every code. A unit is two MIMs of opposite orientation, each",
             f"between one side and a plate node that a transmission gate joins to the other side, so a unit",
             f"carries no common-mode current and its bottom plates load both sides alike. A differential",
             f"step of C2 is {1e15 * figures['unit']:.1f} fF, two MIMs of {1e15 * figures['unit'] / 2:.1f} fF.",
             f"The node parasitics of the sizing report's cells are P_X = {1e15 * figures['p_x']:.1f} fF and",
             f"P_Y = {1e15 * figures['p_y']:.1f} fF differential, and the runs put node Y's fixed parasitic, off switches",
             f"included, at {1e15 * figures['parasitic']:.1f} fF.", "",
             "The floating parts follow from the code-0 total that the end codes ask and from",
             "C1_fixed = 2 (C2_fixed + L_mid + P_Y) - P_X, with the middle of the ADC load. The first runs",
             f"gave Q = {figures['q_first']:.3f} at the middle load over every corner and both end codes, so C1's floating",
             f"part is raised to bring that to {spec.filter.q:g}. The sizes are listed in the table below.", "",
             "| part | drawn as | differential capacitance |", "|---|---|---|",
             f"| C2 floating | two MIM {table['c2_float']['w']:g} x {table['c2_float']['l']:g} um | {1e15 * 2 * mim_capacitance(table['c2_float']):.1f} fF |",
             f"| C1 floating | two MIM {table['c1_float']['w']:g} x {table['c1_float']['l']:g} um | {1e15 * 2 * mim_capacitance(table['c1_float']):.1f} fF |",
             f"| grounded part | MIM {table['ground']['w']:g} x {table['ground']['l']:g} um on each side | {1e15 * mim_capacitance(table['ground']) / 2:.1f} fF |",
             f"| unit | two MIM {table['unit']['w']:g} x {table['unit']['l']:g} um of opposite orientation | {1e15 * 2 * mim_capacitance(table['unit']):.1f} fF |",
             f"| switch | nfet_01v8 and pfet_01v8 {table['switch_n']['w']:g}/{table['switch_n']['l']:g} um for each MIM of a unit | |", "",
             "## 2. Spread", "",
             f"The filter's strength A (f = A / (C0 + n Cu), from the cutoffs at codes 0 and 15) spreads over",
             f"the nine corners by S = {figures['spread']:.3f} as the kit's models simulate, and by {figures['spread_card']:.3f} with every",
             "`res_xhigh_po` scaled by the model card's temperature coefficient, which ngspice leaves out.", "",
             "The worst residual after the best code against the bit count is listed in the table below, at",
             "the nine corners and for a continuous spread of the same width.", "",
             "| bits | corners, as simulated | continuous, as simulated | corners, card | continuous, card |",
             "|---|---|---|---|---|"]
    for (bits, at_corners, spread), (_, card_corners, card_spread) in zip(figures["bits"], figures["bits_card"]):
        lines.append(f"| {bits} | {100 * at_corners:.2f} % | {100 * spread:.2f} % | {100 * card_corners:.2f} % | "
                     f"{100 * card_spread:.2f} % |")
    lines += ["", f"The block keeps the specification's {spec.filter.bits} bits. As simulated they hold the cutoff within",
              f"{100 * dict((row[0], row[1]) for row in figures['bits'])[spec.filter.bits]:.2f} % at the nine corners and",
              f"{100 * dict((row[0], row[2]) for row in figures['bits'])[spec.filter.bits]:.2f} % over a continuous spread. With the card's",
              f"resistance the spread needs {next((row[0] for row in figures['bits_card'] if row[2] <= 0.03), '>6')} bits for +-3 % over",
              "a continuous spread, so +-3 % after trim holds at 4 bits only as the kit's models simulate.", "",
              "## 3. Codes", "",
              f"The end codes are placed for {'the block as drawn, from the extraction of the whole top, at ' if figures['wiring'] else ''}the nine",
              "corners at both ends of the ADC load, each load end by a fit of its own, and the mismatch",
              f"samples of section 3.1 together (worst residual {100 * figures['worst']:.2f} %). The code that",
              "the plan predicts at the middle load on the schematic, and the cutoff it gives by the fitted",
              "A and C0, are listed in the table below. The benches' search finds its own code, and",
              "`akitune compare` puts the two side by side.", "",
              "| corner | 2 pi A (uS) | predicted code | predicted cutoff (kHz) |", "|---|---|---|---|"]
    for name, (code, cutoff) in figures["predicted"].items():
        lines.append(f"| {name} | {1e6 * 2 * math.pi * figures['strengths'][name]:.2f} | {code} | {cutoff / 1e3:.1f} |")
    lines += ["", "2 pi A is the filter's Gm over sqrt(2), because C1 is twice C2.", ""]
    if figures["wiring"]:
        lines += ["With the extraction of the whole top in place of the schematics, the node's total at code 0",
                  "grows by the offset in the table below, and each code adds the scale times the planned unit,",
                  "because the wiring and the gates' junctions of an off unit's plate node hold part of it on",
                  "the node. The code and cutoff that the plan predicts for the block as drawn follow.", "",
                  "| corner | offset at code 0 (fF) | scale of the unit | predicted code | predicted cutoff (kHz) |",
                  "|---|---|---|---|---|"]
        for name, (code, cutoff) in figures["predicted_wired"].items():
            offset, scale = figures["wiring"][name]
            lines.append(f"| {name} | {1e15 * offset:.1f} | {scale:.3f} | {code} | {cutoff / 1e3:.1f} |")
        lines.append("")
        if figures["lowered"] > 0:
            lines += [f"The wiring would leave C2's floating part under its least size, two MIM of 3 um, so the",
                      f"grounded part is lowered by {1e15 * figures['lowered']:.1f} fF per side on both nodes and C1's floating",
                      "part takes up node X's share. The cells' own capacitance to ground then makes up the",
                      "common-mode load that the CMFB amplifiers were sized for.", ""]
    else:
        lines += ["The plan was made without an extraction of the block, so its wiring is not covered.", ""]
    lines += ["### 3.1 Mismatch samples", "",
              f"The {MC_SAMPLES} mismatch samples run at {size.TYPICAL} on {'the extraction of the whole top' if figures['drawn_samples'] else 'the schematics'}, and then at every",
              "corner whose strength lies within their reach of the weakest or the strongest corner, because",
              "such a corner can hold the sample that sets an end of the array. The same seeds draw other",
              "samples whenever a netlist orders its devices anew, so the ends cover a number of sigmas of",
              "each corner's samples about the nominal rather than the samples themselves: the most that",
              f"{spec.filter.bits} bits cover with a worst residual of {100 * RESIDUAL_AIM:g} %, up to {REACH_SIGMAS:g}, at both ends of the ADC",
              f"load. That is {figures['sigmas']:.2f} sigmas here. The sigma of the samples' cutoff at the middle load, and",
              "the codes and cutoffs that the plan predicts over that reach at each load end by the fit at",
              f"that load{' with the wiring' if figures['wiring'] else ''}, are listed in the table below.", "",
              "| corner | load per side (pF) | sigma | codes | least cutoff (kHz) | greatest cutoff (kHz) |",
              "|---|---|---|---|---|---|"]
    for (name, load), found in figures["samples"].items():
        codes_found = [code for code, _ in found]
        cutoffs = [cutoff for _, cutoff in found]
        lines.append(f"| {name} | {1e12 * 2 * load:g} | {100 * figures['mismatch'][name]:.2f} % | "
                     f"{min(codes_found)} to {max(codes_found)} | {min(cutoffs) / 1e3:.1f} | {max(cutoffs) / 1e3:.1f} |")
    lines.append("")
    step, residual = trim_quality(figures)
    lines += ["The trim step and the worst residual of this plan stand beside the previous plan's in the table",
              "below. The previous plan covered the cells both with and without their wiring, and its",
              "figures come from its own report (residual) and from the review of its landing (step, a",
              "30-sample run at tt_27).", "",
              "| plan | trim step at tt_27 | worst residual at the nine corners |", "|---|---|---|",
              f"| previous, grounded units ({PREVIOUS['commit']}) | about {PREVIOUS['step_pct']:.1f} % | {PREVIOUS['worst_pct']:.2f} % |",
              f"| this one | {100 * step:.2f} % | {100 * residual:.2f} % |", ""]
    if figures.get("pairs"):
        lines += ["The extracted capacitance of each side of the differential nets, to every other net, is",
                  "listed in the table below.", "",
                  "| pair | p side (fF) | n side (fF) | difference |", "|---|---|---|---|"]
        for positive, negative in PAIRS:
            first, second = figures["pairs"][positive], figures["pairs"][negative]
            lines.append(f"| {positive}, {negative} | {1e15 * first:.1f} | {1e15 * second:.1f} | "
                         f"{100 * (first - second) / max(first, second):+.1f} % |")
        lines.append("")
    lines += [
              f"The trim register resets to code {figures['reset']}, the code that holds the untrimmed cutoff",
              f"nearest {target / 1e6:g} MHz over the nine corners by the fitted A and C0 (worst {100 * figures['untrimmed']:.1f} %).",
              "The ac bench measures the untrimmed cutoff at that code before its search.", "",
              "## 4. Q at the end codes", "",
              "Q at codes 0 and 15 at both ends of the ADC load, with the array as sized, is listed in the",
              "table below.", "",
              "| corner | load per side (pF) | Q at code 0 | Q at code 15 | cutoff at code 0 (kHz) | cutoff at code 15 (kHz) |",
              "|---|---|---|---|---|---|"]
    for name, load, first, last, low, high in figures["quality"]:
        lines.append(f"| {name} | {1e12 * 2 * load:g} | {first:.3f} | {last:.3f} | {low / 1e3:.1f} | {high / 1e3:.1f} |")
    lines += ["", "## 5. Switches", "",
              "Each MIM of a unit has one finger of each device of its transmission gate. The gate's",
              "on-resistance, with its channel at the output common mode, and the shift of Q that it causes at",
              f"code {codes - 1} are listed in the table below. The hand figure is dQ/Q = -(G_X + G_Y) / Gm, with",
              "G = w0^2 tau C_on, tau the resistance times one MIM, C_on the units that are on, w0 the pole at",
              "that code and Gm from the fitted A. The simulated figure is Q at that code at the middle load",
              "against a run with every gate a 1 mOhm short.", "",
              "| corner | on-resistance (kOhm) | Q shift by hand | Q shift simulated |", "|---|---|---|---|"]
    for name, (r_on, hand, simulated) in figures["switch"].items():
        lines.append(f"| {name} | {r_on / 1e3:.1f} | {100 * hand:+.2f} % | {100 * simulated:+.2f} % |")
    lines += ["", "## 6. Common-mode loops", "",
              "The units carry no common-mode current, so each CMFB loop keeps its code-0 load at every code.",
              f"The phase margin of each node's loop at codes 0 and {codes - 1}, with {1e12 * 2 * figures['middle_load']:g} pF per side on node Y,",
              "on the schematic netlists (`benches/cmfb.sp`), is listed in the table below.", "",
              f"| corner | node X, code 0 | node X, code {codes - 1} | node Y, code 0 | node Y, code {codes - 1} |",
              "|---|---|---|---|---|"]
    for corner in spec.corners:
        x_first, x_last = figures["loops"][(corner.name, 0)]
        y_first, y_last = figures["loops"][(corner.name, 1)]
        lines.append(f"| {corner.name} | {x_first:.1f} deg | {x_last:.1f} deg | {y_first:.1f} deg | {y_last:.1f} deg |")
    return "\n".join(lines) + "\n"


def trim_quality(figures, typical="tt_27"):
    """(relative step at the typical corner's code, worst |f / target - 1| at the corners) of the plan.

    Both are taken with the block's wiring where the plan has it.
    """
    predicted = figures["predicted_wired"] or figures["predicted"]
    residual = max(abs(cutoff / figures["target"] - 1) for _, cutoff in predicted.values())
    code, _ = predicted[typical]
    offset, scale = figures["wiring"].get(typical, (0.0, 1.0))
    begin = figures["begins"][typical] + offset
    unit = figures["unit_drawn"] * scale
    return unit / (begin + code * unit), residual


PLAN_KEYS = ("gmc_trim_array", "gmc_lpf", "trim_plan")


def planned(sizes):
    return {key: sizes[key] for key in PLAN_KEYS if key in sizes}


def unplanned(sizes):
    """The sizing step's part of sizes.json, without the plan's."""
    return {key: value for key, value in sizes.items() if key not in PLAN_KEYS}
