# ============================================================================
# spice.py   ngspice runner with count limits
# ============================================================================

import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES  = ("typ", "low", "high")
SCALES    = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6, "a": 1e-18}

# The time-out is only a guard against a hung process. Runs are bounded by
# the counts in Limits, which are checked before ngspice starts.
GUARD_SECONDS = 30 * 60

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgta])?[a-z]*")
VALUE  = re.compile(r"^\s*([a-z_][\w.#:()\[\],+-]*)\s*=\s*(\S.*?)\s*$", re.I)
AFTER  = re.compile(r"(\w+=\s*\S+\s*)*")
ERROR  = re.compile(r"^\s*(Error|ERROR|Fatal|error:|simulation\(s\) aborted|doAnalyses:"
                    r"|Undefined parameter|Unable to open|no such vector"
                    r"|Too (few|many) parameters for subcircuit)"
                    r"|Timestep too small|could not find a valid modelname"
                    r"|is not available or has zero length")
FAILED = re.compile(r"^\s*Error: measure|\bmeas\b.*\bfailed!|^\s*\S+\s*=\s*failed\s*$", re.I)


class SpiceError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corners and limits
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"

    def __post_init__(self):
        for kind, words in (("process", PROCESSES), ("res", PASSIVES), ("cap", PASSIVES)):
            if getattr(self, kind) not in words:
                raise SpiceError(f"corner {self.name}: unknown {kind} {getattr(self, kind)!r}")


@dataclass(frozen=True)
class Limits:
    points:          int = 200_000
    dc_iterations:   int = 200
    step_iterations: int = 50


@dataclass
class Result:
    values: dict[str, float]
    log:    str


def number(text):
    match = NUMBER.fullmatch(str(text).strip().lower())
    if not match:
        raise SpiceError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def corners(limits_path):
    path = Path(limits_path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read corners from {path}: {error}") from error

    rows = table.get("corner")
    if not rows:
        raise SpiceError(f"{path} has no [[corner]] tables")
    found = []
    for row in rows:
        try:
            found.append(Corner(str(row["name"]), row["process"], float(row["vdd"]),
                                float(row["temp"]), row.get("res", "typ"), row.get("cap", "typ")))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: corner {row.get('name', '?')} has a missing "
                             f"or wrong value ({error})") from error
    return found


def kit(limits_path):
    """The kit that a limits file names."""
    path = Path(limits_path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the kit from {path}: {error}") from error
    if not isinstance(table.get("kit"), str):
        raise SpiceError(f"{path} names no kit")
    return table["kit"]


# ----------------------------------------------------------------------------
# Model library
# ----------------------------------------------------------------------------

def model_lines(corner, pdk_root=None, kit="sky130", res_scale=1.0, folder=None, seed=None):
    """Include lines of the kit's models at a corner.

    res_scale multiplies the sheet resistance of res_xhigh_po, through a copy
    of the kit's parameter file written into folder, because a .param after
    the kit's includes does not reach the resistor.
    """
    if kit != "sky130":
        raise SpiceError(f"kit {kit!r} is not supported, only sky130")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SpiceError(f"model library {library} is missing")

    # Process section
    pattern = rf"^\.lib {corner.process}\s*$(.*?)^\.endl {corner.process}\b"
    section = re.search(pattern, library.read_text(), re.M | re.S)
    if not section:
        raise SpiceError(f"{library} has no .lib {corner.process} section")

    # The kit pairs passive corners only with typical transistors. The
    # passive includes of the process section are swapped to get ss or ff
    # transistors with high or low R and C.
    nominal = {"typ": "nom",     "low": "low", "high": "high"}
    legacy  = {"typ": "typical", "low": "low", "high": "high"}
    swaps   = {"parameters_res_nom":       f"parameters_res_{nominal[corner.res]}",
               "parameters_cap_nom":       f"parameters_cap_{nominal[corner.cap]}",
               "res_typical__cap_typical": f"res_{legacy[corner.res]}__cap_{legacy[corner.cap]}"}
    lines = [] if seed is None else [f".option seed={seed}"]
    switched = False
    for line in section[1].splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if seed is not None and line.lower().replace(" ", "") == ".parammc_mm_switch=0":
            line = ".param MC_MM_SWITCH=1"
            switched = True
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("\"'")
            for old, new in swaps.items():
                name = name.replace(old, new)
            target = library.parent / name
            if not target.is_file():
                raise SpiceError(f"corner {corner.name} needs {target}, which the kit lacks")
            if res_scale != 1.0 and "parameters_res_" in target.name:
                target = scaled_resistor_parameters(target, res_scale, folder)
            line = f'.include "{target}"'
        lines.append(line)
    if seed is not None and not switched:
        raise SpiceError(f"{library} section {corner.process} sets no MC_MM_SWITCH, so seed {seed} would draw no mismatch")
    return lines


XHIGH_PO_SHEET = re.compile(r"^(\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*)\{([^{}]+)\}", re.M)


def scaled_resistor_parameters(source, scale, folder):
    """A copy of the kit's resistor parameter file with res_xhigh_po's sheet scaled."""
    if folder is None:
        raise SpiceError("a scaled resistor needs a run folder for its parameter file")
    if not (isinstance(scale, (int, float)) and 0 < scale < 10):
        raise SpiceError(f"resistor scale {scale!r} is out of range")
    text = Path(source).read_text()
    found = XHIGH_PO_SHEET.findall(text)
    if len(found) != 1:
        raise SpiceError(f"{source} has {len(found)} res_xhigh_po sheet lines, not one")
    target = Path(folder) / f"scaled_{Path(source).name}"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(XHIGH_PO_SHEET.sub(lambda match: f"{match[1]}{{({match[2]})*{scale:.6g}}}", text))
    return target.resolve()


# ----------------------------------------------------------------------------
# Point count check
# ----------------------------------------------------------------------------

def _value(word, table, line):
    text = str(table.get(word[1:-1], word)) if word.startswith("{") else word
    if not NUMBER.fullmatch(text):
        raise SpiceError(f"cannot read {word} in '{line}'")
    return number(text)


def _points(words, table, line):
    kind = words[0].lstrip(".")
    if kind == "tran":
        values = [_value(word, table, line) for word in words[1:] if word != "uic"]
        if len(values) < 2 or values[0] <= 0:
            raise SpiceError(f"cannot read time span in '{line}'")
        step = min(values[0], values[3]) if len(values) > 3 and values[3] > 0 else values[0]
        return values[1] / step

    if kind == "ac":
        if len(words) < 5 or words[1] not in ("dec", "oct", "lin"):
            raise SpiceError(f"cannot read sweep in '{line}'")
        count, start, stop = (_value(word, table, line) for word in words[2:5])
        if words[1] == "lin":
            return count
        if not 0 < start <= stop:
            raise SpiceError(f"cannot read frequency range in '{line}'")
        return count * math.log(stop / start, 10 if words[1] == "dec" else 2) + 1

    if len(words) not in (5, 9):
        raise SpiceError(f"cannot read sweep in '{line}'")
    total = 1.0
    for first in range(1, len(words), 4):
        start, stop, step = (_value(word, table, line) for word in words[first + 1:first + 4])
        if step == 0:
            raise SpiceError(f"zero sweep step in '{line}'")
        total *= abs(stop - start) / abs(step) + 1
    return total


def check_points(body, table, limits):
    # Continuation lines joined
    statements = []
    for line in body.splitlines():
        line = line.split(";", 1)[0].strip().lower()
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            statements.append(line)

    # Analysis lines
    table = {name.lower(): value for name, value in table.items()}
    control = False
    for line in statements:
        words = line.split()
        if words[0] == ".param":
            for name, text in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                if NUMBER.fullmatch(text):
                    table[name] = text
        control = words[0] == ".control" or (control and words[0] != ".endc")
        analysis = words[0] in (("tran", "ac", "dc") if control else (".tran", ".ac", ".dc"))
        if analysis:
            count = math.ceil(_points(words, table, line) - 1e-6)
            if count > limits.points:
                raise SpiceError(f"'{line}' asks for {count} points, "
                                 f"over the limit of {limits.points}")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def _check(log, code, log_path):
    lines = log.splitlines()
    for index, line in enumerate(lines):
        if FAILED.search(line):
            raise SpiceError(f"measure failed: {line.strip()} (log {log_path})")

        # An error on a netlist line puts the reason on the two lines below it
        if ERROR.search(line):
            if line.rstrip().endswith(":"):
                line = " ".join(part.strip() for part in lines[index:index + 3])
            raise SpiceError(f"ngspice error: {line.strip()} (log {log_path})")
    if code != 0:
        raise SpiceError(f"ngspice exited with code {code} (log {log_path})")


def _values(log, want, log_path):
    # Printed values
    printed, values = {}, {}
    for match in filter(None, map(VALUE.match, log.splitlines())):
        printed[match[1].lower()] = match[2]
    for name, text in printed.items():
        first, _, rest = text.partition(" ")
        if NUMBER.fullmatch(first.lower()) and AFTER.fullmatch(rest.strip()):
            values[name] = number(first)
    values = {name: value for name, value in values.items() if math.isfinite(value)}

    # Wanted values
    for name in map(str.lower, want):
        if name not in printed:
            raise SpiceError(f"{name} was not printed (log {log_path})")
        if name not in values:
            raise SpiceError(f"{name} is not one finite number: '{printed[name]}' (log {log_path})")
    return values


def run(body, folder, corner, *, params=None, want=(), limits=Limits(), models=True, kit="sky130",
        res_scale=1.0, check_models=False, seed=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = dict(params or {})
    check_points(body, {"vdd": corner.vdd, **params}, limits)

    # Deck and init file
    # The last .param wins, so the corner's come after the deck's own defaults
    deck = [f"akitune bench at {corner.name}"]
    deck += model_lines(corner, kit=kit, res_scale=res_scale, folder=folder, seed=seed) if models else []
    deck += [f".temp {corner.temp:g}",
             f".options itl1={limits.dc_iterations} itl2={limits.dc_iterations} "
             f"itl4={limits.step_iterations}", body.strip()]
    deck += [f".param vdd={corner.vdd:g}"]
    deck += [f".param {name}={value}" for name, value in params.items()]
    deck += [".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    # The kit's init file skips the model parameter check for speed;
    # check_models keeps it, so a geometry outside a bin's valid range fails.
    init = ["set num_threads=1", "set ngbehavior=hsa"] + ([] if check_models else ["set ng_nomodcheck"])
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    # Simulation
    env = {**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    log_path = folder / "deck.log"
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, text=True,
                              errors="replace", stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, timeout=GUARD_SECONDS)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice still running after {GUARD_SECONDS} s") from error
    log_path.write_text(done.stdout)

    _check(done.stdout, done.returncode, log_path)
    return Result(_values(done.stdout, want, log_path), done.stdout)


def run_all(function, tasks, jobs=None):
    """function(task) for every task, on as many threads as usable cores; each must use its own folder."""
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0)) or 1) as pool:
        return list(pool.map(function, tasks))
