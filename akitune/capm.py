# ============================================================================
# capm.py   MIM straddle check (capm.10) on a GDS cell
# ============================================================================

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as db

from . import gds

RULE  = "capm.10"
SHOWN = 3

# SKY130 GDS layers
CAPM = (89, 44)
LAYERS = (
    ("nwell", (64, 20)),
    ("diff",  (65, 20)),
    ("tap",   (65, 44)),
    ("poly",  (66, 20)),
    ("li1",   (67, 20)),
    ("met1",  (68, 20)),
)


class CapmError(Exception):
    pass


@dataclass
class Straddle:
    edges: list = field(default_factory=list)
    mims: int = 0


@dataclass
class Result:
    cell: str
    mims: int
    straddles: dict
    under: dict


# ----------------------------------------------------------------------------
# Layout input
# ----------------------------------------------------------------------------

def _load(gds_path, cell):
    try:
        return gds.load(gds_path, cell)
    except gds.GdsError as error:
        raise CapmError(str(error)) from None


_region = gds.region


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

# A layer edge fails when it lies strictly inside a MIM. An edge on the MIM
# outline does not, so a shape that wholly covers a MIM passes, while a
# shape wholly under a MIM fails on all of its edges. Either way the overlap
# is reported apart as the area under the MIMs.
def _evaluate(gds_path, cell):
    layout, top = _load(gds_path, cell)
    dbu = layout.dbu
    capm = _region(layout, top, CAPM)
    mims = sorted(capm.each(), key=lambda mim: (mim.bbox().bottom,
                                                mim.bbox().left))

    straddles, under = {}, {}
    for name, layer in LAYERS:
        shapes = _region(layout, top, layer)
        area = (shapes & capm).area() * dbu * dbu
        if area > 0:
            under[name] = area

        inside = shapes.edges().inside_part(capm)
        if inside.is_empty():
            continue
        straddle = Straddle()
        for mim in mims:
            found = inside.inside_part(db.Region(mim))
            if found.is_empty():
                continue
            straddle.mims += 1
            box = mim.bbox().to_dtype(dbu)
            edges = sorted((_ordered(edge.to_dtype(dbu)) for edge in found.each()),
                           key=lambda edge: (edge.p1.y, edge.p1.x,
                                             edge.p2.y, edge.p2.x))
            straddle.edges += [(edge, box) for edge in edges]
        straddles[name] = straddle

    return Result(cell, len(mims), straddles, under)


def _ordered(edge):
    if (edge.p2.x, edge.p2.y) < (edge.p1.x, edge.p1.y):
        return db.DEdge(edge.p2, edge.p1)
    return edge


def check(gds_path, cell):
    """Return the capm.10 result of a cell.

    Unreadable input raises CapmError.
    """
    return _evaluate(gds_path, cell)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _point(point):
    return f"({point.x:.3f}, {point.y:.3f})"


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def report(result):
    """Return the report lines of a result and the exit code."""
    names = ", ".join(name for name, _ in LAYERS)
    # Most drawn cells hold no MIM, so such a cell passes and says so.
    if result.mims == 0:
        return [f"{RULE} clean: cell {result.cell} has no MIM "
                f"{CAPM[0]}/{CAPM[1]}, nothing to check"], 0

    lines = []
    if result.straddles:
        layers = len(result.straddles)
        verb = "straddles" if layers == 1 else "straddle"
        lines.append(f"{RULE} failed: {_count(layers, 'layer')} {verb} "
                     f"a MIM in {result.cell}")
        for name, straddle in result.straddles.items():
            lines.append(f"{name}: {_count(len(straddle.edges), 'edge')} "
                         f"inside {straddle.mims} of "
                         f"{_count(result.mims, 'MIM')}")
            for edge, box in straddle.edges[:SHOWN]:
                lines.append(f"  {name} edge {_point(edge.p1)}-"
                             f"{_point(edge.p2)} inside MIM "
                             f"{_point(box.p1)}-{_point(box.p2)}")
    else:
        lines.append(f"{RULE} clean: {_count(result.mims, 'MIM')} in "
                     f"{result.cell} checked against {names}")

    # covering shapes pass capm.10 but still sit under a plate
    if result.under:
        areas = ", ".join(f"{name} {area:.3f} um2"
                          for name, area in result.under.items())
        lines.append(f"area under MIM (not a {RULE} error): {areas}")
    return lines, 1 if result.straddles else 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m akitune.capm",
        description="Check that no MIM (capm) straddles nwell, diff, tap, "
                    "poly, li1 or met1 (capm.10).")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="top cell name")
    args = parser.parse_args(argv)

    # Any crash exits 2 as well, so it never reads as a rule violation.
    try:
        lines, code = report(check(args.gds, args.cell))
    except CapmError as error:
        print(f"{RULE} check failed: {error}")
        return 2
    except Exception as error:
        print(f"{RULE} check failed: {type(error).__name__}: {error}")
        return 2

    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main())
