# ============================================================================
# guard_ring.py   substrate guard-ring check on a GDS cell
# ============================================================================

import argparse
import os
import sys

import klayout.db as db

HEADER = "guard ring missing or open around the NMOS devices"

# SKY130 GDS layers
DIFF     = (65, 20)
TAP      = (65, 44)
POLY     = (66, 20)
POLY_RES = (66, 13)
LICON    = (66, 44)
NWELL    = (64, 20)
PSDM     = (94, 20)


class GuardRingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout input
# ----------------------------------------------------------------------------

def _load(gds_path, cell):
    if not os.path.isfile(gds_path):
        raise GuardRingError(f"GDS file not found: {gds_path}")

    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise GuardRingError(f"cannot read {gds_path}: {error}") from error

    top = layout.cell(cell)
    if top is None:
        raise GuardRingError(f"cell {cell} not found in {gds_path}")
    return layout, top


def _region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _holes(ring):
    holes = db.Region()
    for polygon in ring.each():
        if polygon.holes() == 0:
            continue
        hull = db.Polygon(list(polygon.each_point_hull()))
        holes += db.Region(hull) - db.Region(polygon)
    return holes.merged()


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def _evaluate(gds_path, cell):
    layout, top = _load(gds_path, cell)
    layers = {name: _region(layout, top, layer) for name, layer in (
        ("diff", DIFF), ("tap", TAP), ("poly", POLY),
        ("poly_res", POLY_RES), ("licon", LICON), ("nwell", NWELL),
        ("psdm", PSDM))}

    gates = ((layers["diff"] & layers["poly"])
             - layers["nwell"] - layers["psdm"]).merged()
    # The poly resistor ID marks the body of every poly resistor type. Magic
    # extends it 0.08 um into each head, which stays in the same compartment.
    resistors = (layers["poly"] & layers["poly_res"]).merged()
    ring = ((layers["tap"] & layers["psdm"]) - layers["nwell"]).merged()
    holes = _holes(ring)

    problems = []
    if gates.is_empty() and resistors.is_empty():
        problems.append(f"no NMOS gate or resistor body found in cell {cell}")
    if ring.is_empty():
        problems.append("no p-tap ring found (tap and psdm outside nwell)")
    else:
        if (layers["licon"] & ring).is_empty():
            problems.append("p-tap ring has no licon contact")
        if holes.is_empty():
            problems.append("p-tap ring is open, it encloses no area")

    # devices outside an open or missing ring are already covered above
    if not holes.is_empty():
        outside = gates.not_inside(holes).count()
        if outside:
            problems.append(f"{outside} of {gates.count()} NMOS gates lie "
                            "outside the p-tap ring")
        outside = resistors.not_inside(holes).count()
        if outside:
            problems.append(f"{outside} of {resistors.count()} resistor "
                            "bodies lie outside the p-tap ring")

    counts = (gates.count(), resistors.count())
    return counts, [HEADER] + problems if problems else []


def check(gds_path, cell):
    """Return the guard-ring problems of a cell, or an empty list.

    The first entry of a non-empty list is always HEADER. Unreadable
    input raises GuardRingError.
    """
    return _evaluate(gds_path, cell)[1]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m akitune.guard_ring",
        description="Check the substrate guard ring around NMOS gates "
                    "and resistor bodies.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="top cell name")
    args = parser.parse_args(argv)

    try:
        (gates, resistors), problems = _evaluate(args.gds, args.cell)
    except GuardRingError as error:
        print(f"guard ring check failed: {error}")
        return 2

    if problems:
        print("\n".join(problems))
        return 1
    print(f"guard ring closed around {gates} NMOS gates "
          f"and {resistors} resistor bodies")
    return 0


if __name__ == "__main__":
    sys.exit(main())
