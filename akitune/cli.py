# ============================================================================
# cli.py   akitune command line
# ============================================================================

import argparse
import sys
from pathlib import Path

from . import bench, compare, fit, netlist, spice

LIMITS = Path("signoff") / "gmc_lpf.limits.toml"
CARDS  = Path("design") / "cards" / "sky130_level1.spice"


def _corners(root, names=None):
    found = spice.corners(Path(root) / LIMITS)
    if names:
        wanted = names.split(",")
        unknown = [name for name in wanted if name not in {one.name for one in found}]
        if unknown:
            raise spice.SpiceError(f"no corner {', '.join(unknown)} in {LIMITS}")
        found = [one for one in found if one.name in wanted]
    return found


def _bench(args):
    root = Path(args.root)
    corner = _corners(root, args.corner)[0]
    sizes = netlist.load(root / "design" / "gmc_lpf" / "sizes.json")
    folder = root / "build" / "bench" / args.name / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    table = bench.compare(args.name, sizes, bench.run(root, args.name, corner, folder))
    print(f"{args.name} at {corner.name}, schematic netlist, run in {folder.relative_to(root)}")
    print(bench.report(table))
    return 0 if all(line.met for line in table) else 1


def _fit(args):
    root = Path(args.root)
    corners = _corners(root)
    build = root / "build" / "fit"
    cards = fit.fit_all(corners, build, jobs=args.jobs, kit=spice.kit(root / LIMITS))
    runs = len(fit.KIT) * len(corners)
    if not args.check:
        fit.write_cards(cards, root / CARDS)
        print(f"akitune fit: {len(cards)} cards from {runs} ngspice runs written to {CARDS}")
        return 0
    rebuilt = build / CARDS.name
    fit.write_cards(cards, rebuilt)
    found = fit.differences(fit.read_cards(root / CARDS), fit.read_cards(rebuilt))
    for line in found:
        print(f"akitune fit: {line}")
    if found:
        print(f"akitune fit: {CARDS} differs from the rebuilt cards beyond 0.1 %; run akitune fit and commit it")
        return 1
    print(f"akitune fit: {len(cards)} cards from {runs} ngspice runs agree with {CARDS} within 0.1 %")
    return 0


def _compare(args):
    root = Path(args.root)
    return compare.main(root, _corners(root, args.corners), root / CARDS, jobs=args.jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="akitune")
    parser.add_argument("--root", default=".")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: cores)")
    commands = parser.add_subparsers(dest="command", required=True)
    written = commands.add_parser("netlist", help="type out a cell's netlist from sizes.json")
    written.add_argument("sizes")
    written.add_argument("cell")
    written.add_argument("out")
    run = commands.add_parser("bench", help="run a bench at one corner beside the hand figures")
    run.add_argument("name")
    run.add_argument("--corner", default="tt_27")
    fitted = commands.add_parser("fit", help="fit Level 1 cards to the kit's transistors at every corner")
    fitted.add_argument("--check", action="store_true", help="rebuild and compare with the committed cards")
    compared = commands.add_parser("compare", help="hand predictions beside ngspice, with tolerances")
    compared.add_argument("--corners", default=None, help="comma-separated corner names (default: all)")
    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            return netlist.main([args.sizes, args.cell, args.out])
        return {"bench": _bench, "fit": _fit, "compare": _compare}[args.command](args)
    except (spice.SpiceError, netlist.SizesError, bench.margin.MarginError, fit.FitError,
            compare.CompareError, OSError) as error:
        print(f"akitune {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
