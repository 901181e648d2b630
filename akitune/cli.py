# ============================================================================
# cli.py   akitune command line
# ============================================================================

import argparse
import sys
from pathlib import Path

from . import bench, compare, fit, netlist, report, size, spice, trim
from . import spec as specification

LIMITS = Path("signoff") / "gmc_lpf.limits.toml"
CARDS  = Path("design") / "cards" / "sky130_level1.spice"
SPEC   = Path("specs") / "gmc_lpf.toml"
SIZES  = Path("design") / "gmc_lpf" / "sizes.json"
REPORT = Path("design") / "gmc_lpf" / "sizing.md"
PLAN   = Path("design") / "gmc_lpf" / "trim.md"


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
    table = bench.compare(args.name, sizes, bench.run(root, args.name, corner, folder), fit.read_cards(root / CARDS))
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


def _core_runner(root, spec):
    """Core current of a sizes table's bias cell at tt_27, one run folder a call."""
    corner = next(one for one in spec.corners if one.name == size.TYPICAL)
    count = iter(range(1, 1000))

    def run(sizes):
        folder = root / "build" / "size" / "core" / str(next(count))
        cell = "\n".join(netlist.lines(sizes, "gmc_bias"))
        body = cell + "\n" + bench.deck_body(root / "benches" / "bias.sp", [])
        return 1e-6 * spice.run(body, folder, corner, want=("core_ua",)).values["core_ua"]
    return run


def _size(args):
    root = Path(args.root)
    spec = specification.load(root / args.spec, root)
    cards = fit.read_cards(root / CARDS)
    sizes, hand = size.size(spec, cards, _core_runner(root, spec))
    size.check_netlistable(sizes)
    committed = netlist.load(root / SIZES) if (root / SIZES).is_file() or args.check else {}
    if args.check:
        rebuilt = root / "build" / "size" / SIZES.name
        size.write(sizes, rebuilt)
        found = size.differences(trim.unplanned(committed), sizes)
        for line in found:
            print(f"akitune size: {line}")
        if found:
            print(f"akitune size: {SIZES} differs from the rebuilt sizes beyond 0.1 %; run akitune size and commit it")
            return 1
        print(f"akitune size: {SIZES} agrees with the sizes rebuilt from {args.spec} within 0.1 %")
        return 0
    size.write({**sizes, **trim.planned(committed)}, root / SIZES)
    print(f"akitune size: wrote {SIZES}")
    written = netlist.load(root / SIZES)
    for cell in netlist.TOPOLOGY:
        if cell in written:
            netlist.write(root / SIZES, cell, root / "netlist" / f"{cell}.spice")
    runs = report.simulate_all(root, spec, sizes, root / "build" / "size", jobs=args.jobs)
    noise = report.noise_estimate(spec, sizes, cards, hand)
    (root / REPORT).write_text(report.render(spec, sizes, hand, runs, noise, cards))
    print(f"akitune size: wrote {REPORT} from {len(runs) * 3} ngspice runs")
    return 0


def _plan(args):
    root = Path(args.root)
    spec = specification.load(root / args.spec, root)
    sizes = netlist.load(root / SIZES)
    build = root / "build" / "plan"
    committed, committed_samples = trim.committed_wiring(sizes), trim.committed_mismatch(sizes)
    measured, drawn_samples, runs, pairs = {}, {}, 0, {}
    if args.extracted:
        measured, drawn_samples, runs, pairs = trim.wiring(root, spec, sizes, root / args.extracted, build / "wiring",
                                                           jobs=args.jobs)
    wired = committed if args.check or not measured else measured
    samples = (committed_samples if args.check or not drawn_samples else drawn_samples) or None
    planned, figures = trim.plan(root, spec, sizes, build, jobs=args.jobs, wired=wired, samples=samples)
    figures["runs"] += runs
    figures["pairs"] = pairs
    decks = trim.decks(spec, planned)
    if args.check:
        found = size.differences(trim.planned(sizes), trim.planned(planned))
        for path, text in decks.items():
            if not (root / path).is_file() or (root / path).read_text() != text:
                found.append(f"{path} differs from the deck that akitune.trim writes")
        if measured:
            found += trim.wiring_differences(committed, measured)
            found += trim.mismatch_differences(committed_samples, drawn_samples)
            lost = trim.unstarted((root / args.extracted / f"{trim.TOP}.spice").read_text(), sizes)
            found += [f"net {net} of the extraction has no starting point in the benches" for net in lost]
        for line in found:
            print(f"akitune plan: {line}")
        if found:
            print(f"akitune plan: the committed plan differs from the rebuilt one; run akitune plan and commit it")
            return 1
        print(f"akitune plan: the trim array, predicted codes and {', '.join(map(str, decks))} agree with a new plan "
              f"({figures['runs']} ngspice runs)")
        return 0
    size.write(planned, root / SIZES)
    for cell in ("gmc_trim_array", "gmc_lpf"):
        netlist.write(root / SIZES, cell, root / "netlist" / f"{cell}.spice")
    (root / PLAN).write_text(trim.render(spec, planned, figures))
    for path, text in decks.items():
        (root / path).write_text(text)
    print(f"akitune plan: wrote {SIZES}, {PLAN}, {', '.join(map(str, decks))} from {figures['runs']} ngspice runs")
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
    sized = commands.add_parser("size", help="size every cell from the spec and write the sizing report")
    sized.add_argument("--spec", default=str(SPEC))
    sized.add_argument("--check", action="store_true", help="rebuild sizes.json and compare with the committed one")
    planned = commands.add_parser("plan", help="size the trim array, predict the codes and write the ac bench")
    planned.add_argument("--spec", default=str(SPEC))
    planned.add_argument("--check", action="store_true", help="plan again and compare with the committed plan")
    planned.add_argument("--extracted", default=None,
                         help="folder of the block's extraction (gmc_lpf.spice), whose wiring the codes then cover")
    compared = commands.add_parser("compare", help="hand predictions beside ngspice, with tolerances")
    compared.add_argument("--corners", default=None, help="comma-separated corner names (default: all)")
    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            return netlist.main([args.sizes, args.cell, args.out])
        return {"bench": _bench, "fit": _fit, "size": _size, "plan": _plan, "compare": _compare}[args.command](args)
    except (spice.SpiceError, netlist.SizesError, bench.margin.MarginError, fit.FitError,
            compare.CompareError, specification.SpecError, size.SizeError, report.ReportError, trim.TrimError,
            OSError) as error:
        print(f"akitune {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
