# ============================================================================
# fit.py   Level 1 cards fitted to the kit's transistors
# ============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import models, spice

# ----------------------------------------------------------------------------
# Fit settings
# ----------------------------------------------------------------------------

WIDTH_UM       = 5.0
LENGTHS_UM     = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)
VDS_TRANSFER   = 0.4     # V, transfer curve for VTH and KP
VDS_SECOND     = 0.6     # V, second saturation point for lambda
VSB_BODY       = 0.5     # V, second source-bulk voltage for gamma
PHI            = 0.8     # V, 2 phi_F, held fixed
STEP           = 0.005   # V, gate sweep step
WINDOW         = (0.10, 0.30)   # V of overdrive for the sqrt(ID) line
LAMBDA_AT      = 0.20    # V of overdrive where lambda is taken
MIN_POINTS     = 8
MAX_ITERATIONS = 50
SETTLED_V      = 1e-5

CARD_NAME = re.compile(r"^(?P<device>[a-z0-9_]+?)__(?P<corner>[a-z0-9_]+)__l(?P<length>\d+p\d+)$")
CARD_LINE = re.compile(r"^\.model\s+(\S+)\s+(nmos|pmos)\s+level=1((?:\s+\w+=\S+)+)\s*$", re.I)
KEYS      = ("vto", "kp", "lambda", "gamma", "phi")


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    """A transistor as the fit deck instances it; {index}, {w} and {l} are filled in."""
    name:     str
    polarity: int            # +1 NMOS, -1 PMOS
    instance: str
    models:   str = ""


KIT = {
    "nfet_01v8": Device("nfet_01v8", +1, "x{index} d{index} g 0 b sky130_fd_pr__nfet_01v8 w={w:g} l={l:g}"),
    "pfet_01v8": Device("pfet_01v8", -1, "x{index} d{index} g 0 b sky130_fd_pr__pfet_01v8 w={w:g} l={l:g}"),
}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(device, lengths=LENGTHS_UM, width=WIDTH_UM):
    sign = device.polarity
    stop = sign * 1.8
    lines = [device.models,
             f"vg g 0 0",
             f"vd d 0 {sign * VDS_TRANSFER:g}",
             f"vb b 0 0"]
    for index, length in enumerate(lengths, 1):
        lines.append(f"vd{index} d d{index} 0")
        lines.append(device.instance.format(index=index, w=width, l=length))
    currents = " ".join(f"i(vd{index})" for index in range(1, len(lengths) + 1))
    lines += [".control",
              f"dc vg 0 {stop:g} {sign * STEP:g} vd {sign * VDS_TRANSFER:g} {sign * VDS_SECOND:g} "
              f"{sign * (VDS_SECOND - VDS_TRANSFER):g}",
              f"wrdata saturation.dat {currents}",
              f"alter vb dc = {-sign * VSB_BODY:g}",
              f"alter vd dc = {sign * VDS_TRANSFER:g}",
              f"dc vg 0 {stop:g} {sign * STEP:g}",
              f"wrdata body.dat {currents}",
              ".endc"]
    return "\n".join(line for line in lines if line)


def read_columns(path, count):
    """Sweep voltage and |current| of each of count vectors from a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} was not written")
    sweep, currents = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise FitError(f"{path} line {number} has {len(words)} columns, not {2 * count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FitError(f"{path} line {number} is not numbers: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path} line {number} holds a value that is not finite")
        sweep.append(abs(values[0]))
        for index in range(count):
            currents[index].append(abs(values[2 * index + 1]))
    if not sweep:
        raise FitError(f"{path} holds no data")
    return sweep, currents


# ----------------------------------------------------------------------------
# Fitting
# ----------------------------------------------------------------------------

def _line(xs, ys):
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def threshold_fit(vgs, ids, where="", window=WINDOW):
    """VTH and the slope of sqrt(ID) from a line through the overdrive window.

    The start is the extrapolation at the steepest point; the window then
    moves with VTH until VTH settles.
    """
    roots = [math.sqrt(current) for current in ids]
    slopes = [(roots[k + 1] - roots[k]) / (vgs[k + 1] - vgs[k]) for k in range(len(vgs) - 1)]
    if not slopes or max(slopes) <= 0:
        raise FitError(f"{where}: sqrt(ID) never rises with VGS")
    steep = slopes.index(max(slopes))
    vth = vgs[steep] - roots[steep] / slopes[steep]
    for _ in range(MAX_ITERATIONS):
        chosen = [(x, y) for x, y in zip(vgs, roots) if vth + window[0] - 1e-9 <= x <= vth + window[1] + 1e-9]
        if len(chosen) < MIN_POINTS:
            raise FitError(f"{where}: {len(chosen)} points in the overdrive window "
                           f"{window[0]:g} to {window[1]:g} V above VTH = {vth:.4f} V, "
                           f"at least {MIN_POINTS} are needed")
        slope, intercept = _line(*zip(*chosen))
        if slope <= 0:
            raise FitError(f"{where}: sqrt(ID) falls in the overdrive window")
        settled = -intercept / slope
        if abs(settled - vth) < SETTLED_V:
            return settled, slope
        vth = settled
    raise FitError(f"{where}: VTH did not settle within {MAX_ITERATIONS} iterations (last {vth:.4f} V)")


def _at(xs, ys, x):
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])
    raise FitError(f"VGS = {x:.4f} V lies outside the sweep")


def fit_length(sweep, transfer, second, body, length, width=WIDTH_UM, where=""):
    """One Card from the three curves of one length."""
    vth, slope = threshold_fit(sweep, transfer, where)
    try:
        gate = vth + LAMBDA_AT
        first, upper = _at(sweep, transfer, gate), _at(sweep, second, gate)
    except FitError as error:
        raise FitError(f"{where}: {error}") from None
    lam = (upper - first) / (first * VDS_SECOND - upper * VDS_TRANSFER)
    if not lam >= 0:
        raise FitError(f"{where}: output conductance is negative (lambda = {lam:.4g} /V)")
    kp = 2 * slope ** 2 * length / width / (1 + lam * VDS_TRANSFER)
    raised, _ = threshold_fit(sweep, body, f"{where} at VSB = {VSB_BODY:g} V")
    gamma = (raised - vth) / (math.sqrt(PHI + VSB_BODY) - math.sqrt(PHI))
    if gamma < 0:
        raise FitError(f"{where}: VTH falls with VSB (gamma = {gamma:.4g})")
    try:
        return models.Card(vth=vth, kp=kp, lam=lam, gamma=gamma, phi=PHI)
    except ValueError as error:
        raise FitError(f"{where}: {error}") from None


def fit_corner(device, corner, folder, lengths=LENGTHS_UM, width=WIDTH_UM, models_on=True, kit="sky130"):
    """Cards of every length of one device at one corner, from one ngspice run."""
    spice.run(deck(device, lengths, width), folder, corner, models=models_on, kit=kit)
    count = len(lengths)
    sweep, saturation = read_columns(Path(folder) / "saturation.dat", count)
    body_sweep, body = read_columns(Path(folder) / "body.dat", count)
    half = len(sweep) // 2
    if len(sweep) % 2 or sweep[:half] != body_sweep:
        raise FitError(f"{folder}: the two sweeps do not share their gate voltages")
    cards = {}
    for index, length in enumerate(lengths):
        where = f"{device.name} l={length:g} um at {corner.name}"
        cards[length] = fit_length(sweep[:half], saturation[index][:half], saturation[index][half:],
                                   body[index], length, width, where)
    return cards


def fit_all(corners, build, devices=tuple(KIT.values()), jobs=None, kit="sky130"):
    """{(device, corner, length): Card} over every device and corner, one run folder each."""
    spice.model_lines(corners[0], kit=kit)
    tasks = [(device, corner) for device in devices for corner in corners]

    def one(task):
        device, corner = task
        return task, fit_corner(device, corner, Path(build) / device.name / corner.name, kit=kit)

    done = spice.run_all(one, tasks, jobs)
    return {(device.name, corner.name, length): card
            for (device, corner), cards in done for length, card in cards.items()}


# ----------------------------------------------------------------------------
# Card file
# ----------------------------------------------------------------------------

def card_name(device, corner, length):
    return f"{device}__{corner}__l{length:.2f}".replace(".", "p")


def write_cards(cards, path, polarity=None):
    polarity = polarity or {name: device.polarity for name, device in KIT.items()}
    rule = "* " + "=" * 76
    lines = [rule, f"* {Path(path).name}   Level 1 cards of the kit's transistors", rule, "*",
             "* Generated by akitune.fit (akitune fit); rebuilt and compared in CI.",
             f"* W = {WIDTH_UM:g} um. VTH0 and KP from sqrt(ID) against VGS at VDS = {VDS_TRANSFER:g} V",
             f"* in an overdrive window of {WINDOW[0]:g} to {WINDOW[1]:g} V, lambda from VDS = {VDS_TRANSFER:g} "
             f"and {VDS_SECOND:g} V at",
             f"* {LAMBDA_AT:g} V of overdrive, gamma from VSB = 0 and {VSB_BODY:g} V with phi held at {PHI:g} V.",
             "* At the shortest lengths the output conductance comes mostly from DIBL, which",
             "* Level 1 can only carry in lambda, so those cards are not fit for hand work.",
             ""]
    for (device, corner, length), card in sorted(cards.items()):
        sign = polarity[device]
        kind = "nmos" if sign > 0 else "pmos"
        lines.append(f".model {card_name(device, corner, length):<30} {kind} level=1 "
                     f"vto={sign * card.vth:<+8.4f} kp={card.kp:.4e} lambda={card.lam:.4e} "
                     f"gamma={card.gamma:.4f} phi={card.phi:g}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_cards(path):
    """{(device, corner, length): Card} from a card file; any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"card file {path} is missing")
    cards = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = CARD_LINE.match(line)
        name = CARD_NAME.match(match[1]) if match else None
        if not name:
            raise FitError(f"{path} line {number} is not a Level 1 card: {line.strip()}")
        values = dict(re.findall(r"(\w+)=(\S+)", match[3]))
        if sorted(values) != sorted(KEYS):
            raise FitError(f"{path} line {number} needs exactly {', '.join(KEYS)}")
        try:
            numbers = {key: float(values[key]) for key in KEYS}
            card = models.Card(vth=abs(numbers["vto"]), kp=numbers["kp"], lam=numbers["lambda"],
                               gamma=numbers["gamma"], phi=numbers["phi"])
        except ValueError as error:
            raise FitError(f"{path} line {number}: {error}") from None
        length = float(name["length"].replace("p", "."))
        cards[(name["device"], name["corner"], length)] = card
    if not cards:
        raise FitError(f"card file {path} holds no cards")
    return cards


def differences(committed, rebuilt, relative=1e-3):
    """Lines that tell where two card sets differ beyond the rounding of the file."""
    found = []
    for key in sorted(set(committed) | set(rebuilt)):
        if key not in committed or key not in rebuilt:
            found.append(f"{card_name(*key)} is only in the {'rebuilt' if key in rebuilt else 'committed'} cards")
            continue
        for field in ("vth", "kp", "lam", "gamma", "phi"):
            old, new = getattr(committed[key], field), getattr(rebuilt[key], field)
            if abs(new - old) > relative * max(abs(old), abs(new)) + 1e-12:
                found.append(f"{card_name(*key)} {field}: committed {old:.5g}, rebuilt {new:.5g}")
    return found


def lookup(cards, device, corner, length):
    """The card at a length, interpolated in log L between the two fitted neighbours."""
    fitted = sorted(l for (name, where, l) in cards if name == device and where == corner)
    if not fitted:
        raise FitError(f"no cards for {device} at {corner}")
    if length in fitted:
        return cards[(device, corner, length)]
    if not fitted[0] < length < fitted[-1]:
        raise FitError(f"l={length:g} um lies outside the fitted {fitted[0]:g} to {fitted[-1]:g} um "
                       f"of {device} at {corner}")
    upper = next(l for l in fitted if l > length)
    lower = fitted[fitted.index(upper) - 1]
    share = math.log(length / lower) / math.log(upper / lower)
    low, high = cards[(device, corner, lower)], cards[(device, corner, upper)]
    mixed = {field: getattr(low, field) + share * (getattr(high, field) - getattr(low, field))
             for field in ("vth", "kp", "lam", "gamma", "phi")}
    return models.Card(**mixed)
