# ============================================================================
# card.py   bench run with res_xhigh_po scaled as its card says
# ============================================================================
#
# ngspice leaves out the temperature coefficient of the res_xhigh_po body,
# and a .param after the kit's includes does not reach the resistor. This
# command bench takes the header that signoff writes, swaps the resistor
# parameter file for a scaled copy, and runs an ordinary deck behind it.

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import bench, spice

NEEDED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_RES_SCALE")
PRINTED = re.compile(r"^\s*[a-z_][\w]*\s*=\s*\S+\s*$", re.I)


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


def deck(header_path, netlist_path, bench_path, scale, folder):
    header = scaled_header(Path(header_path).read_text(), scale, folder)
    body = bench.deck_body(bench_path, [netlist_path])
    return "\n".join([f"card run of {Path(bench_path).name} with res_xhigh_po x {scale:g}",
                      *header, body, ".end", ""])


def run(bench_path, environ=os.environ):
    missing = [name for name in NEEDED if not environ.get(name)]
    if missing:
        raise spice.SpiceError(f"{', '.join(missing)} not set; this runs as a signoff command bench")
    try:
        scale = float(environ["SIGNOFF_RES_SCALE"])
    except ValueError:
        raise spice.SpiceError(f"SIGNOFF_RES_SCALE is not a number: {environ['SIGNOFF_RES_SCALE']!r}") from None
    folder = Path(environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], bench_path, scale, folder)
    (folder / "card.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "card.sp"], cwd=folder, text=True, errors="replace",
                          env={**environ, "SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"},
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=spice.GUARD_SECONDS)
    log = folder / "card.log"
    log.write_text(done.stdout)
    spice._check(done.stdout, done.returncode, log)
    return [line.strip() for line in done.stdout.splitlines() if PRINTED.match(line)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m akitune.card")
    parser.add_argument("bench", help="deck to run behind the scaled header")
    args = parser.parse_args(argv)
    try:
        printed = run(args.bench)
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
