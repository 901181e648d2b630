# ============================================================================
# thd.py   harmonic distortion of a transient waveform
# ============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

GRID_MIN       = 200
PERIOD_POINTS  = 100
SPAN_SLACK     = 1e-9
SILENT_RATIO   = 1e-9
UNIFORM_SLACK  = 1e-6
TABLE_AGREES   = 0.01
SUFFIXES       = {"k": 1e3, "meg": 1e6}

HEADER = re.compile(r"No\. Harmonics:\s*(\d+),\s*THD:\s*(\S+)\s*%")


class ThdError(Exception):
    pass


class _Parser(argparse.ArgumentParser):
    # A post that cannot measure exits 1, so usage errors are raised rather than exiting 2
    def error(self, message):
        raise ThdError(message)


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

def read_waveform(path):
    """(time, value) pairs of an ngspice wrdata file of one vector."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ThdError(f"cannot read {path}: {error.strerror or error}") from None

    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        # A name line comes first when wr_vecnames is set in the deck
        if number == 1 and words[0].lower() == "time":
            continue
        if len(words) != 2:
            raise ThdError(f"{path} line {number} has {len(words)} columns, not 2: {line.strip()}")
        try:
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise ThdError(f"{path} line {number} is not two numbers: {line.strip()}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise ThdError(f"{path} line {number} is not finite: {line.strip()}")
        if points and time <= points[-1][0]:
            raise ThdError(f"{path} line {number} does not advance in time: {line.strip()}")
        points.append((time, value))

    if not points:
        raise ThdError(f"{path} holds no samples")
    return points


def _resample(points, start, intervals):
    """Values at start + k*step for k in 0..intervals, by linear interpolation."""
    step = (points[-1][0] - start) / intervals
    values, index = [], 0
    for k in range(intervals + 1):
        time = start + k * step
        while index < len(points) - 2 and points[index + 1][0] < time:
            index += 1
        (t0, y0), (t1, y1) = points[index], points[index + 1]
        fraction = min(max((time - t0) / (t1 - t0), 0.0), 1.0)
        values.append(y0 + fraction * (y1 - y0))
    return values


# ----------------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------------

def harmonics(points, frequency, count=5):
    """Peak amplitudes of harmonics 1..count over the last whole period."""
    if frequency <= 0:
        raise ThdError(f"frequency {frequency} Hz is not positive")
    if count < 1:
        raise ThdError(f"harmonic count {count} is below 1")
    if len(points) < 2:
        raise ThdError(f"the waveform has {len(points)} sample")

    period = 1.0 / frequency
    first, end = points[0][0], points[-1][0]
    if end - first < period * (1 - SPAN_SLACK):
        raise ThdError(f"the waveform spans {end - first:.6g} s, under one period of {period:.6g} s")
    start = max(end - period, first)
    inside = [point for point in points if point[0] >= start - period * SPAN_SLACK]
    if len(inside) < PERIOD_POINTS:
        raise ThdError(f"the last period holds {len(inside)} samples, under {PERIOD_POINTS}")

    # Uneven steps are interpolated onto a uniform grid
    intervals = len(inside) - 1
    step = (end - start) / intervals
    uniform = all(abs(time - (start + k * step)) <= UNIFORM_SLACK * step for k, (time, _) in enumerate(inside))
    if uniform:
        values = [value for _, value in inside]
    else:
        intervals = max(GRID_MIN, intervals)
        values = _resample(points, start, intervals)

    # Trapezoid rule over exactly one period
    amplitudes = []
    for order in range(1, count + 1):
        cosine = sine = 0.0
        for k, value in enumerate(values):
            weight = 0.5 if k in (0, intervals) else 1.0
            angle = 2 * math.pi * order * k / intervals
            cosine += weight * value * math.cos(angle)
            sine += weight * value * math.sin(angle)
        amplitudes.append(2 / intervals * math.hypot(cosine, sine))

    peak = max(abs(value) for value in values)
    if peak == 0 or amplitudes[0] <= SILENT_RATIO * peak:
        raise ThdError(f"the fundamental is {amplitudes[0]:.3g} against a peak of {peak:.3g}, so it is zero")
    return amplitudes


def thd_percent(amplitudes):
    """Total harmonic distortion in percent of harmonics 2..count."""
    if len(amplitudes) < 2:
        raise ThdError(f"{len(amplitudes)} harmonic given, THD needs at least 2")
    if amplitudes[0] <= 0:
        raise ThdError(f"the fundamental is {amplitudes[0]:.3g}")
    return 100 * math.sqrt(sum(value * value for value in amplitudes[1:])) / amplitudes[0]


# ----------------------------------------------------------------------------
# ngspice Fourier table
# ----------------------------------------------------------------------------

def fourier_table(log_text, name, frequency=None):
    """({harmonic: magnitude}, THD in percent) of the 'fourier' table for name.

    When frequency is given, the table's fundamental must match it.
    """
    lines = log_text.splitlines()
    title = f"fourier analysis for {name}:".lower()
    found = [index for index, line in enumerate(lines) if line.strip().lower() == title]
    if not found:
        raise ThdError(f"no Fourier table for {name} in the log")
    if len(found) > 1:
        raise ThdError(f"{len(found)} Fourier tables for {name} in the log")

    rest = [line for line in lines[found[0] + 1:] if line.strip()]
    header = HEADER.search(rest[0]) if rest else None
    if not header:
        raise ThdError(f"Fourier table for {name} has no harmonic count and THD line")
    rows = int(header.group(1))
    try:
        thd = float(header.group(2))
    except ValueError:
        raise ThdError(f"Fourier table for {name} has THD {header.group(2)!r}") from None
    if not math.isfinite(thd):
        raise ThdError(f"Fourier table for {name} has THD {header.group(2)}")
    if len(rest) < 3 + rows or not rest[1].split()[0] == "Harmonic" or not rest[2].startswith("--------"):
        raise ThdError(f"Fourier table for {name} is not laid out as ngspice prints it")

    magnitudes, fundamental = {}, None
    for harmonic, line in enumerate(rest[3:3 + rows]):
        words = line.split()
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            numbers = []
        if len(numbers) != 6 or not all(math.isfinite(number) for number in numbers):
            raise ThdError(f"Fourier table for {name} has an unreadable row: {line.strip()}")
        if numbers[0] != harmonic:
            raise ThdError(f"Fourier table for {name} has harmonic {words[0]} where {harmonic} belongs")
        if harmonic == 1:
            fundamental = numbers[1]
        if harmonic > 1 and not math.isclose(numbers[1], harmonic * fundamental, rel_tol=1e-5):
            raise ThdError(f"Fourier table for {name} has {words[1]} Hz at harmonic {harmonic}")
        magnitudes[harmonic] = numbers[2]

    if frequency is not None and (fundamental is None or not math.isclose(fundamental, frequency, rel_tol=1e-5)):
        raise ThdError(f"Fourier table for {name} is at {fundamental} Hz, not {frequency:.6g} Hz")
    return magnitudes, thd


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def si_number(text):
    """A float from a SPICE-style number such as 100k or 1.5meg."""
    match = re.fullmatch(r"([-+0-9.eE]+?)(k|meg)?", text.strip().lower())
    try:
        return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    except (AttributeError, ValueError):
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None


def readings(waveform, log_text=None, frequency=100e3, count=5, vector="vd"):
    """(name, value) of the tone's THD and harmonics, and of ngspice's own table when a log is given."""
    if count < 2:
        raise ThdError(f"--harmonics {count} leaves nothing to measure")
    amplitudes = harmonics(read_waveform(waveform), frequency, count)
    found = [("thd_pct", thd_percent(amplitudes))]
    found += [(f"hd{order}_pct", 100 * amplitudes[order - 1] / amplitudes[0]) for order in range(2, count + 1)]
    found.append(("fundamental_mv", 1000 * amplitudes[0]))

    if log_text is not None:
        magnitudes, printed = fourier_table(log_text, vector, frequency)
        if count not in magnitudes:
            raise ThdError(f"the Fourier table stops at harmonic {max(magnitudes)}, under {count}")
        recomputed = thd_percent([magnitudes[order] for order in range(1, count + 1)])
        if abs(recomputed - printed) > TABLE_AGREES * max(abs(recomputed), abs(printed)):
            raise ThdError(f"the Fourier table prints THD {printed:.6g} % but its harmonics give {recomputed:.6g} %")
        found.append(("thd_fourier_pct", printed))
    return found


def figures(waveform, log_text=None, **options):
    """The readings as printed figure lines."""
    return [f"{name} = {value:.6g}" for name, value in readings(waveform, log_text, **options)]


def main(argv=None):
    parser = _Parser(prog="akitune thd")
    parser.add_argument("waveform", help="ngspice wrdata file of the vector, time and value")
    parser.add_argument("log", nargs="?", help="ngspice log holding the 'fourier' table of the vector")
    parser.add_argument("--frequency", type=si_number, default=100e3,
                        help="fundamental frequency, k and meg suffixes allowed (default 100k)")
    parser.add_argument("--harmonics", type=int, default=5, help="highest harmonic counted (default 5)")
    parser.add_argument("--vector", default="vd", help="vector name in the Fourier table (default vd)")
    try:
        args = parser.parse_args(argv)
        log_text = Path(args.log).read_text() if args.log else None
        lines = figures(args.waveform, log_text, frequency=args.frequency, count=args.harmonics, vector=args.vector)
    except (OSError, ThdError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
