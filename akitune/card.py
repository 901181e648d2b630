# ============================================================================
# card.py   bench run with res_xhigh_po scaled as its card says
# ============================================================================
#
# ngspice leaves out the temperature coefficient of the res_xhigh_po body,
# and a .param after the kit's includes does not reach the resistor. This
# command bench takes the header that signoff writes, swaps the resistor
# parameter file for a scaled copy, and runs an ordinary deck behind it. The
# header's parameters are set again after the deck, whose own defaults would
# otherwise win.
#
# --margin PREFIX adds the least VDS - VDSAT of the devices under PREFIX,
# less those that touch a net named by --skip-net.
# --held searches the trim code at the corner's temperature with the
# resistors as the card gives them there, then holds that code at -40 and
# 125 C with the resistors scaled by the card's coefficient at each.
# --passives runs the deck unscaled with both passive corners at one end, the
# crossing that the kit's corners do not pair with ss or ff transistors.
# --thd reads the tone that a tran deck wrote to tran.txt.

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import bench, margin, models, spice
from . import thd as tone

HEADER_NEEDED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
NEEDED = HEADER_NEEDED + ("SIGNOFF_RES_SCALE",)
PRINTED = re.compile(r"^\s*[a-z_][\w]*\s*=\s*\S+\s*$", re.I)
HELD_ENDS = (("cold", -40.0), ("hot", 125.0))
# the kit's resistor parameter files by corner, as models.card_factor names them
RES_CORNERS = {"nom": "typ", "typ": "typ", "low": "low", "high": "high"}


def scaled_header(header_text, scale, folder):
    """The header's lines with its res_xhigh_po parameter file scaled."""
    lines, swapped = [], 0
    for line in header_text.splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]*parameters_res_\w+\.spice)\"?\s*$", line, re.I)
        if match:
            line = f'.include "{spice.scaled_resistor_parameters(match[1], scale, folder)}"'
            swapped += 1
        lines.append(line)
    if swapped != 1:
        raise spice.SpiceError(f"the header holds {swapped} resistor parameter files, not one")
    return lines


# the passive corners' names in the kit's parameter and rescap files
PASSIVE_FILES = (re.compile(r"(parameters_(?:res|cap)_)(nom|low|high)(\.spice)"),
                 re.compile(r"(res_)(typical|low|high)(__cap_)(typical|low|high)((?:__lin)?\.spice)"))


def crossed_header(header_text, passives):
    """The header with both passive corners set to passives (low or high).

    Exactly the two parameter files and the two rescap files are swapped, and
    each swapped file must exist.
    """
    if passives not in ("low", "high"):
        raise spice.SpiceError(f"passive corner {passives!r} is neither low nor high")
    lines, swapped = [], 0
    for line in header_text.splitlines():
        if re.match(r"\s*\.include\b", line, re.I):
            changed = PASSIVE_FILES[0].sub(rf"\g<1>{passives}\g<3>", line)
            changed = PASSIVE_FILES[1].sub(rf"\g<1>{passives}\g<3>{passives}\g<5>", changed)
            if any(pattern.search(line) for pattern in PASSIVE_FILES):
                swapped += 1
                path = changed.split(None, 1)[1].strip().strip('"')
                if not Path(path).is_file():
                    raise spice.SpiceError(f"the crossed header names {path}, which does not exist")
            line = changed
        lines.append(line)
    if swapped != 4:
        raise spice.SpiceError(f"the header holds {swapped} passive corner files, not four")
    return "\n".join(lines) + "\n"


def header_parameters(lines):
    """The header's .param lines, to be set again after the deck's own."""
    return [line for line in lines if re.match(r"\s*\.param\b", line, re.I)]


def temperature_line(lines):
    """Index of the header's one .temp line."""
    found = [index for index, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.I)]
    if len(found) != 1:
        raise spice.SpiceError(f"the header holds {len(found)} .temp lines, not one")
    return found[0]


def with_temperature(lines, temp):
    """The header's lines with its one .temp line set to temp."""
    index = temperature_line(lines)
    return [f".temp {temp:g}" if number == index else line for number, line in enumerate(lines)]


def resistor_corner(header_text):
    """typ, low or high, from the resistor parameter file the header includes."""
    found = re.findall(r"parameters_res_(\w+)\.spice", header_text)
    if len(found) != 1 or found[0] not in RES_CORNERS:
        raise spice.SpiceError(f"cannot tell the resistor corner from the header's files {found}")
    return RES_CORNERS[found[0]]


def deck(header_path, netlist_path, bench_path, scale, folder, temp=None, extra=(), passives=None):
    """A card deck: the scaled header, the deck, then the header's and the extra parameters."""
    text = Path(header_path).read_text()
    if passives:
        text = crossed_header(text, passives)
    header = scaled_header(text, scale, folder)
    if temp is not None:
        header = with_temperature(header, temp)
    body = bench.deck_body(bench_path, [netlist_path])
    if bench.is_flat(Path(netlist_path).read_text()):
        body = bench.flat_probes(body)
    title = f"card run of {Path(bench_path).name} with res_xhigh_po x {scale:g}"
    if passives:
        title += f", passives {passives}"
    return "\n".join([title,
                      *header, body, *header_parameters(header), *extra, ".end", ""])


def simulate(text, folder, name, environ):
    """One ngspice run of text in folder; its printed 'name = value' lines."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True, errors="replace",
                          env={**environ, "SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"},
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=spice.GUARD_SECONDS)
    log = folder / f"{name}.log"
    log.write_text(done.stdout)
    spice._check(done.stdout, done.returncode, log)
    return [line.strip() for line in done.stdout.splitlines() if PRINTED.match(line)], done.stdout


def _environment(environ, needed):
    missing = [name for name in needed if not environ.get(name)]
    if missing:
        raise spice.SpiceError(f"{', '.join(missing)} not set; this runs as a signoff command bench")
    folder = Path(environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def value_of(printed, name):
    """The one value printed under name; none or several is an error."""
    found = [line.split("=", 1)[1].strip() for line in printed if line.split("=", 1)[0].strip() == name]
    if len(found) != 1:
        raise spice.SpiceError(f"the deck printed {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise spice.SpiceError(f"{name} is not a number: {found[0]!r}") from None


def run(bench_path, environ=os.environ, margins=(), skip_nets=(), passives=None, thd=False):
    """The deck behind the scaled header; with passives, at the crossing with those passives instead."""
    if passives:
        folder = _environment(environ, HEADER_NEEDED)
        scale = 1.0
    else:
        folder = _environment(environ, NEEDED)
        try:
            scale = float(environ["SIGNOFF_RES_SCALE"])
        except ValueError:
            raise spice.SpiceError(f"SIGNOFF_RES_SCALE is not a number: {environ['SIGNOFF_RES_SCALE']!r}") from None
    text = deck(environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], bench_path, scale, folder, passives=passives)
    printed, log = simulate(text, folder, "card", environ)
    if thd:
        try:
            printed += tone.figures(folder / "tran.txt", log)
        except tone.ThdError as error:
            raise spice.SpiceError(f"thd: {error}") from None
    if margins:
        try:
            skip = margin.touching(Path(environ["SIGNOFF_NETLIST"]).read_text(), skip_nets) if skip_nets else ()
            worst, device = min(margin.smallest(log, prefix, skip) for prefix in margins)
        except margin.MarginError as error:
            raise spice.SpiceError(f"margin: {error}") from None
        printed += [f"sat_margin_mv = {1000 * worst:.6g}"]
    return printed


def run_held(bench_path, environ=os.environ):
    """Search at the corner's temperature, then hold the code at -40 and 125 C, all on the card."""
    folder = _environment(environ, HEADER_NEEDED)
    header_text = Path(environ["SIGNOFF_HEADER"]).read_text()
    corner = resistor_corner(header_text)
    lines = header_text.splitlines()
    words = lines[temperature_line(lines)].split()
    try:
        temp = float(words[1])
    except (IndexError, ValueError):
        raise spice.SpiceError(f"the header's .temp line gives no temperature: {' '.join(words)!r}") from None
    scale = models.card_factor(temp, corner)
    text = deck(environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], bench_path, scale, folder / "search")
    printed, _ = simulate(text, folder / "search", "card", environ)
    code = value_of(printed, "trim_code")
    if not (0 <= code <= 15 and code == int(code)):
        raise spice.SpiceError(f"the search gave trim_code {code:g}, not a code of 0 to 15")
    result = [f"trim_code = {int(code)}", f"search_scale = {scale:.6g}"]
    for end, held_temp in HELD_ENDS:
        held_scale = models.card_factor(held_temp, corner)
        text = deck(environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], bench_path, held_scale,
                    folder / end, temp=held_temp, extra=[f".param code_in={int(code)} held=0"])
        held, _ = simulate(text, folder / end, "card", environ)
        if value_of(held, "trim_code") != code:
            raise spice.SpiceError(f"the {end} run measured code {value_of(held, 'trim_code'):g}, not {code:g}")
        result += [f"held_{end}_card_hz = {value_of(held, 'cutoff_hz'):.6g}", f"held_{end}_scale = {held_scale:.6g}"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m akitune.card")
    parser.add_argument("bench", help="deck to run behind the scaled header")
    parser.add_argument("--margin", action="append", default=[],
                        help="also print the least VDS - VDSAT under this instance path, repeatable")
    parser.add_argument("--skip-net", action="append", default=[],
                        help="leave the devices that touch this net out of the margin, repeatable")
    parser.add_argument("--held", action="store_true",
                        help="search at the corner, then hold the code at -40 and 125 C on the card")
    parser.add_argument("--passives", choices=("low", "high"), default=None,
                        help="run at the crossing with both passive corners at this end, unscaled")
    parser.add_argument("--thd", action="store_true",
                        help="also read the distortion of the tone the deck wrote to tran.txt")
    args = parser.parse_args(argv)
    try:
        printed = run_held(args.bench) if args.held else run(args.bench, margins=args.margin,
                                                               skip_nets=args.skip_net, passives=args.passives,
                                                               thd=args.thd)
    except (OSError, subprocess.TimeoutExpired, spice.SpiceError) as error:
        print(f"card: {error}", file=sys.stderr)
        return 1
    if not printed:
        print("card: the deck printed no figure", file=sys.stderr)
        return 1
    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
