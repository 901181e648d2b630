# ============================================================================
# compare.py   hand predictions beside ngspice on small circuits
# ============================================================================

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import bench, fit, models, netlist, report, size, spice, trim
from . import spec as specification
from . import distortion, thd

DECKS      = Path("benches") / "compare"
TOLERANCES = Path("tests") / "cases" / "compare" / "tolerances.toml"
PENDING    = Path("signoff") / "pending"
SIZES      = Path("design") / "gmc_lpf" / "sizes.json"
AC         = Path("benches") / "ac.sp"
TRAN       = Path("benches") / "tran.sp"
NOISE      = Path("benches") / "noise.sp"
SPEC       = Path("specs") / "gmc_lpf.toml"
PREFIX     = "akitune:compare:"
CELL       = "gmc_transconductor"

# Devices under this current are off, so their margin means nothing
CONDUCTING_A = 100e-9


class CompareError(Exception):
    pass


# ----------------------------------------------------------------------------
# Rows and tolerances
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Tolerance:
    kind:  str      # "relative" or "absolute"
    bound: float


@dataclass(frozen=True)
class Row:
    quantity:  str
    corner:    str
    unit:      str
    predicted: float
    simulated: float
    tolerance: Tolerance

    @property
    def error(self):
        if self.tolerance.kind == "relative":
            return (self.simulated - self.predicted) / self.predicted
        return self.simulated - self.predicted

    @property
    def met(self):
        return abs(self.error) <= self.tolerance.bound

    @property
    def key(self):
        return f"{PREFIX}{self.quantity}:{self.corner}"

    def describe(self):
        return (f"hand {self.predicted:.4g} {self.unit}, ngspice {self.simulated:.4g} {self.unit}, "
                f"error {_error_text(self)} against {_bound_text(self)}")


# Absolute bounds print in milli-units, but a count such as a trim code as it is
COUNTS = ("code",)


def _error_text(row):
    if row.tolerance.kind == "relative":
        return f"{100 * row.error:+.1f} %"
    if row.unit in COUNTS:
        return f"{row.error:+g} {row.unit}"
    return f"{1000 * row.error:+.0f} m{row.unit}"


def _bound_text(row):
    if row.tolerance.kind == "relative":
        return f"{100 * row.tolerance.bound:g} %"
    if row.unit in COUNTS:
        return f"{row.tolerance.bound:g} {row.unit}"
    return f"{1000 * row.tolerance.bound:g} m{row.unit}"


def read_tolerances(path, quantities):
    """{quantity: Tolerance}, exactly one bound for each quantity and no others."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CompareError(f"tolerance file {path} is missing") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"cannot read tolerance file {path}: {error}") from None
    unknown = sorted(set(table) - set(quantities))
    missing = sorted(set(quantities) - set(table))
    if unknown or missing:
        raise CompareError(f"{path}: no circuit for {', '.join(unknown) or '-'}; "
                           f"no tolerance for {', '.join(missing) or '-'}")
    found = {}
    for quantity, entry in table.items():
        if not isinstance(entry, dict) or len(entry) != 1 or next(iter(entry)) not in ("relative", "absolute"):
            raise CompareError(f"{path}: [{quantity}] needs exactly one of relative or absolute")
        kind, bound = next(iter(entry.items()))
        if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound) or bound <= 0:
            raise CompareError(f"{path}: [{quantity}] {kind} must be a positive number, not {bound!r}")
        found[quantity] = Tolerance(kind, float(bound))
    return found


def worst(rows):
    """The row furthest outside, or least inside, its tolerance."""
    if not rows:
        raise CompareError("no rows to pick a worst from")
    return max(rows, key=lambda row: abs(row.error) / row.tolerance.bound)


# ----------------------------------------------------------------------------
# Deck input
# ----------------------------------------------------------------------------

def deck_params(path):
    """Numeric .param values of a deck, by name."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"circuit {path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        if re.match(r"\s*\.param\b", line, re.I):
            for name, text in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line.split(None, 1)[1]):
                try:
                    found[name.lower()] = spice.number(text)
                except spice.SpiceError as error:
                    raise CompareError(f"{path}: {error}") from None
    return found


def _param(params, name, path):
    if name not in params:
        raise CompareError(f"{path} has no .param {name}")
    return params[name]


def run_deck(root, name, corner, folder, want=()):
    deck = Path(root) / DECKS / f"{name}.sp"
    if not deck.is_file():
        raise CompareError(f"circuit {deck} is missing")
    included = re.findall(r"(?im)^\s*\.include\s+(\S+)", deck.read_text())
    body = bench.deck_body(deck, [deck.parent / path for path in included])
    return spice.run(body, folder, corner, want=want)


def sweep_columns(path, names):
    """{name: [values]} and the sweep from a wrdata file of len(names) vectors."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} was not written")
    sweep, columns = [], {name: [] for name in names}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise CompareError(f"{path} line {number} has {len(words)} columns, not {2 * len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CompareError(f"{path} line {number} is not numbers: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise CompareError(f"{path} line {number} holds a value that is not finite")
        sweep.append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    if len(sweep) < 2:
        raise CompareError(f"{path} holds no sweep")
    return sweep, columns


def saturation_window(sweep, margins, inside, ceiling):
    """(low, high) ends of the region around inside where every margin is >= 0.

    margins is a list of per-point smallest margins, None where no device
    conducts. Each end is found by linear interpolation between two points.
    A range that runs past the ceiling (the supply) ends there, provided the
    sweep reaches it.
    """
    if not sweep[0] <= inside <= sweep[-1]:
        raise CompareError(f"the sweep {sweep[0]:g} to {sweep[-1]:g} V does not hold {inside:g} V")
    start = min(range(len(sweep)), key=lambda index: abs(sweep[index] - inside))
    if margins[start] is None or margins[start] < 0:
        raise CompareError(f"a device is out of saturation at {sweep[start]:g} V, inside the range")

    def edge(step):
        index = start
        while 0 <= index + step < len(sweep):
            following = margins[index + step]
            if following is None or following < 0:
                if following is None:
                    return sweep[index]
                share = margins[index] / (margins[index] - following)
                return sweep[index] + share * (sweep[index + step] - sweep[index])
            index += step
        if step > 0 and sweep[index] >= ceiling:
            return ceiling
        raise CompareError(f"no device left saturation before the sweep ended at {sweep[index]:g} V")

    low, high = edge(-1), edge(+1)
    return low, min(high, ceiling)


# ----------------------------------------------------------------------------
# Circuits
# ----------------------------------------------------------------------------

def _card(cards, device, corner, length):
    return fit.lookup(cards, device, corner.name, length)


def device_gm(root, cards, corner, folder):
    path = Path(root) / DECKS / "device_gm.sp"
    params = deck_params(path)
    result = run_deck(root, "device_gm", corner, folder, want=("gm_nfet_us", "gm_pfet_us"))
    found = []
    for kind in ("nfet", "pfet"):
        length = _param(params, f"l_{kind}", path)
        card = _card(cards, f"{kind}_01v8", corner, length)
        bias = _param(params, f"vds_{kind}" if kind == "nfet" else "vsd_pfet", path)
        gm = models.gm_from_current(card, _param(params, f"w_{kind}", path), length,
                                    _param(params, f"id_{kind}", path), bias)
        found.append((f"device_gm_{kind}", "uS", 1e6 * gm, result.values[f"gm_{kind}_us"]))
    return found


def cs_gain(root, cards, corner, folder):
    path = Path(root) / DECKS / "cs_gain.sp"
    params = deck_params(path)
    current = _param(params, "ibias", path)
    width, length = _param(params, "w_nfet", path), _param(params, "l_nfet", path)
    driver = _card(cards, "nfet_01v8", corner, length)
    load = _card(cards, "pfet_01v8", corner, _param(params, "l_pfet", path))
    vgs = models.gate_source(driver, width, length, current)
    gm = models.gm_from_current(driver, width, length, current, vgs)
    predicted = models.cs_gain(gm, models.rds(driver, current), models.rds(load, current))
    result = run_deck(root, "cs_gain", corner, folder, want=("cs_gain",))
    return [("cs_gain", "V/V", predicted, result.values["cs_gain"])]


def cascode_rout(root, cards, corner, folder):
    path = Path(root) / DECKS / "cascode_rout.sp"
    params = deck_params(path)
    current = _param(params, "ibias", path)
    width, length = _param(params, "w", path), _param(params, "l", path)
    card = _card(cards, "nfet_01v8", corner, length)
    source = models.gate_source(card, width, length, current)
    gm = models.gm_from_current(card, width, length, current)
    predicted = models.cascode_rout(models.rds(card, current), gm, models.gmb(card, gm, source),
                                    models.rds(card, current))
    result = run_deck(root, "cascode_rout", corner, folder, want=("rout_mohm",))
    return [("cascode_rout", "MOhm", 1e-6 * predicted, result.values["rout_mohm"])]


def _settle(function, start, where):
    value = start
    for _ in range(100):
        following = function(value)
        if abs(following - value) < 1e-7:
            return following
        value = following
    raise CompareError(f"{where} did not settle in 100 steps")


pair_source = size.pair_source


def pair_range_hand(sizes, cards, corner, bias, vcm, vdd, reference=None, reference_current=None):
    """(input low, input high, output low, output high) of the transconductor by hand.

    The cascode gate comes from a PMOS diode, by default the testbench's
    cascode reference at the branch current.
    """
    def sized(role):
        device = netlist.device(sizes, CELL, role)
        kind = "nfet_01v8" if device["model"].endswith("nfet_01v8") else "pfet_01v8"
        return _card(cards, kind, corner, device["l"]), device["w"] * device["m"], device["l"]

    (pair, pair_w, pair_l), (tail, tail_w, tail_l) = sized("input"), sized("tail")
    (cascode, cascode_w, cascode_l) = sized("cascode")
    reference = reference or sizes["testbench"]["cascode_reference"]
    reference_current = reference_current or bias * sizes["testbench"]["cascode_reference_share"]
    reference_card = _card(cards, "pfet_01v8", corner, reference["l"])

    def vgs_at(vin):
        return pair_source(pair, pair_w, pair_l, bias, vin)

    tail_vdsat = models.overdrive(tail, tail_w, tail_l, bias)
    source_low = tail_vdsat
    input_low = models.gate_source(pair, pair_w, pair_l, bias, vsb=source_low) + tail_vdsat

    def raise_input(vin):
        return vcm + models.threshold(pair, vgs_at(vin))
    input_high = _settle(raise_input, vcm + pair.vth, "upper input limit")

    output_low = vcm - models.threshold(pair, vgs_at(vcm))

    gate = vdd - models.gate_source(reference_card, reference["w"] * reference["m"], reference["l"],
                                    reference_current)
    cascode_source = _settle(
        lambda node: gate + models.gate_source(cascode, cascode_w, cascode_l, bias, vsb=max(vdd - node, 0.0)),
        gate + cascode.vth, "cascode source")
    output_high = models.cascode_ceiling(gate, models.threshold(cascode, vdd - cascode_source))
    return input_low, input_high, output_low, output_high


def _smallest_margins(columns, devices):
    margins = []
    for index in range(len(next(iter(columns.values())))):
        values = [abs(columns[f"{name}.vds"][index]) - abs(columns[f"{name}.vdsat"][index])
                  for name in devices if abs(columns[f"{name}.id"][index]) >= CONDUCTING_A]
        margins.append(min(values) if values else None)
    return margins


def pair_range(root, cards, corner, folder):
    path = Path(root) / DECKS / "pair_range.sp"
    params = deck_params(path)
    vcm, bias = _param(params, "vcm", path), _param(params, "ibias", path)
    sizes = netlist.load(Path(root) / SIZES)
    devices = [name for name, _, nodes in netlist.TOPOLOGY[CELL] if len(nodes) == 4]
    names = [f"{device}.{quantity}" for device in devices for quantity in ("id", "vds", "vdsat")]
    run_deck(root, "pair_range", corner, folder)

    found = []
    hand = pair_range_hand(sizes, cards, corner, bias, vcm, corner.vdd)
    for index, sweep_name in enumerate(("input", "output")):
        sweep, columns = sweep_columns(Path(folder) / f"{sweep_name}_sweep.dat", names)
        low, high = saturation_window(sweep, _smallest_margins(columns, devices), vcm, corner.vdd)
        found.append((f"pair_{sweep_name}_low", "V", hand[2 * index], low))
        found.append((f"pair_{sweep_name}_high", "V", min(hand[2 * index + 1], corner.vdd), high))
    return found


def cell_gm(root, cards, corner, folder):
    path = Path(root) / DECKS / "cell_gm.sp"
    params = deck_params(path)
    vcm, bias = _param(params, "vcm", path), _param(params, "ibias", path)
    sizes = netlist.load(Path(root) / SIZES)
    predicted = size.cell_gm_at(sizes, cards, corner.name, corner.res, bias, vcm)
    result = run_deck(root, "cell_gm", corner, folder, want=("cell_gm_us",))
    return [("cell_gm", "uS", 1e6 * predicted, result.values["cell_gm_us"])]


def core_current(root, cards, corner, folder):
    sizes = netlist.load(Path(root) / SIZES)
    predicted = size.core_current_at(sizes, cards, corner)
    result = run_deck(root, "core_current", corner, folder, want=("core_ua",))
    return [("core_current", "uA", 1e6 * predicted, result.values["core_ua"])]


def trim_search(root, cards, corner, folder):
    """The planner's code and cutoff beside the ac bench's search at the middle load."""
    root = Path(root)
    plan = netlist.load(root / SIZES).get("trim_plan")
    if not plan or corner.name not in plan.get("code", {}) or corner.name not in plan.get("cutoff_hz", {}):
        raise CompareError(f"{SIZES} holds no planned code and cutoff for {corner.name}; run akitune plan")
    body = trim.deck_body(root, (root / AC).read_text())
    values = spice.run(body, folder, corner, want=("trim_code", "cutoff_hz")).values
    return [("trim_code", "code", plan["code"][corner.name], values["trim_code"]),
            ("trim_cutoff", "Hz", plan["cutoff_hz"][corner.name], values["cutoff_hz"])]


def filter_noise(root, cards, corner, folder):
    """The sizing report's thermal noise by hand beside the noise bench, at the typical corner.

    The hand figure leaves out flicker noise, which the bench counts from 1 kHz.
    """
    if corner.name != size.TYPICAL:
        return []
    root = Path(root)
    spec = specification.load(root / SPEC, root)
    sizes = netlist.load(root / SIZES)
    _, hand = size.size(spec, cards)
    predicted = report.noise_estimate(spec, sizes, cards, hand)["vn_uvrms"]
    body = trim.deck_body(root, (root / NOISE).read_text())
    values = spice.run(body, folder, corner, want=("vn_out_uvrms",)).values
    return [("noise", "uVrms", predicted, values["vn_out_uvrms"])]


def filter_distortion(root, cards, corner, folder):
    """The tran bench's THD by the project's DFT beside ngspice's fourier and the hand HD3, at the typical corner."""
    if corner.name != size.TYPICAL:
        return []
    root = Path(root)
    body = trim.deck_body(root, (root / TRAN).read_text())
    result = spice.run(body, folder, corner, want=("trim_code",))
    try:
        found = dict(thd.readings(Path(folder) / "tran.txt", result.log, frequency=trim.TONE_HZ,
                                  count=trim.HARMONICS))
    except thd.ThdError as error:
        raise CompareError(f"tran at {corner.name}: {error}") from None
    try:
        hand = distortion.hand_thd(root)["thd_pct"]
    except distortion.DistortionError as error:
        raise CompareError(f"hand THD: {error}") from None
    return [("thd_fourier", "%", found["thd_fourier_pct"], found["thd_pct"]),
            ("thd_hand", "%", hand, found["thd_pct"])]


CIRCUITS = {"device_gm": device_gm, "cs_gain": cs_gain, "cascode_rout": cascode_rout,
            "pair_range": pair_range, "cell_gm": cell_gm, "core_current": core_current,
            "trim_search": trim_search, "filter_noise": filter_noise, "filter_distortion": filter_distortion}
QUANTITIES = ("device_gm_nfet", "device_gm_pfet", "cs_gain", "cascode_rout", "pair_input_low",
              "pair_input_high", "pair_output_low", "pair_output_high", "cell_gm", "core_current",
              "trim_code", "trim_cutoff", "noise", "thd_fourier", "thd_hand")


# ----------------------------------------------------------------------------
# Table and pending list
# ----------------------------------------------------------------------------

def compare(root, corners, cards_path, build, jobs=None):
    root = Path(root)
    tolerances = read_tolerances(root / TOLERANCES, QUANTITIES)
    cards = fit.read_cards(cards_path)
    tasks = [(name, corner) for name in CIRCUITS for corner in corners]

    def one(task):
        name, corner = task
        return corner, CIRCUITS[name](root, cards, corner, Path(build) / name / corner.name)

    rows = []
    for corner, found in spice.run_all(one, tasks, jobs):
        for quantity, unit, predicted, simulated in found:
            rows.append(Row(quantity, corner.name, unit, predicted, simulated, tolerances[quantity]))
    order = {name: index for index, name in enumerate(QUANTITIES)}
    corner_order = {corner.name: index for index, corner in enumerate(corners)}
    return sorted(rows, key=lambda row: (order[row.quantity], corner_order[row.corner])), len(tasks)


def table(rows):
    lines = [f"{'quantity':<18} {'corner':<7} {'unit':<5} {'predicted':>10} {'simulated':>10} "
             f"{'error':>9} {'tolerance':>10}  status"]
    for row in rows:
        lines.append(f"{row.quantity:<18} {row.corner:<7} {row.unit:<5} {row.predicted:10.4g} "
                     f"{row.simulated:10.4g} {_error_text(row):>9} {_bound_text(row):>10}  "
                     f"{'pass' if row.met else 'MISS'}")
    return "\n".join(lines)


def pending_keys(path):
    """Keys of the comparison rows in the pending list."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"pending list {path} is missing")
    keys = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(PREFIX):
            if len(words) < 2:
                raise CompareError(f"{path}: row {words[0]} has no reason")
            keys.add(words[0])
    return keys


def reconcile(rows, listed):
    """Pending lines to add for unlisted misses, and listed keys that now pass."""
    missed = {row.key: row for row in rows if not row.met}
    add = [f"{key:<42} {missed[key].describe()}" for key in sorted(set(missed) - listed)]
    corners = {row.corner for row in rows}

    def judged(key):
        quantity, _, corner = key[len(PREFIX):].partition(":")
        return quantity not in QUANTITIES or corner in corners

    return add, sorted(key for key in listed if key not in missed and judged(key))


def main(root, corners, cards_path, jobs=None):
    root = Path(root)
    rows, runs = compare(root, corners, cards_path, root / "build" / "compare", jobs)
    print(f"hand predictions beside ngspice, {runs} runs, cards {Path(cards_path).relative_to(root)}")
    print(table(rows))
    print()
    for quantity in QUANTITIES:
        chosen = [row for row in rows if row.quantity == quantity]
        if chosen:
            picked = worst(chosen)
            print(f"worst {quantity:<18} {picked.corner:<7} {_error_text(picked):>9} against {_bound_text(picked)}")
    add, remove = reconcile(rows, pending_keys(root / PENDING))
    misses = sum(not row.met for row in rows)
    print(f"\n{misses} of {len(rows)} comparisons miss; each must stand in {PENDING}")
    for line in add:
        print(f"not in {PENDING}: {line}")
    for key in remove:
        print(f"in {PENDING} but not a miss: {key}")
    return 1 if add or remove else 0
