# ============================================================================
# cli.py   akitune command line
# ============================================================================

import argparse
import sys
from pathlib import Path

from . import bench, netlist, spice


def _bench(args):
    root = Path(args.root)
    corner = next((one for one in spice.corners(root / "signoff" / "gmc_lpf.limits.toml") if one.name == args.corner), None)
    if corner is None:
        print(f"akitune bench: no corner {args.corner}", file=sys.stderr)
        return 1
    sizes = netlist.load(root / "design" / "gmc_lpf" / "sizes.json")
    folder = root / "build" / "bench" / args.name / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    table = bench.compare(args.name, sizes, bench.run(root, args.name, corner, folder))
    print(f"{args.name} at {corner.name}, schematic netlist, run in {folder.relative_to(root)}")
    print(bench.report(table))
    return 0 if all(line.met for line in table) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="akitune")
    commands = parser.add_subparsers(dest="command", required=True)
    written = commands.add_parser("netlist", help="type out a cell's netlist from sizes.json")
    written.add_argument("sizes")
    written.add_argument("cell")
    written.add_argument("out")
    run = commands.add_parser("bench", help="run a bench at one corner beside the hand figures")
    run.add_argument("name")
    run.add_argument("--corner", default="tt_27")
    run.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            return netlist.main([args.sizes, args.cell, args.out])
        return _bench(args)
    except (spice.SpiceError, netlist.SizesError, bench.margin.MarginError, OSError) as error:
        print(f"akitune {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
