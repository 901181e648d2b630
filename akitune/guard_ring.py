# ============================================================================
# guard_ring.py   substrate guard-ring check on a GDS cell
# ============================================================================

import argparse
import sys

import klayout.db as db

from . import gds

HEADER = "guard ring missing, open or cut"

# SKY130 GDS layers
DIFF     = (65, 20)
TAP      = (65, 44)
POLY     = (66, 20)
POLY_RES = (66, 13)
LICON    = (66, 44)
NWELL    = (64, 20)
NSDM     = (93, 44)
PSDM     = (94, 20)

# Widest tap run (um) still read as the remains of a cut wall
STUB_WIDTH = 2.0

# device kinds: singular, plural
NMOS     = ("NMOS gate", "NMOS gates")
PMOS     = ("PMOS gate", "PMOS gates")
RESISTOR = ("resistor body", "resistor bodies")
KINDS    = (NMOS, PMOS, RESISTOR)


class GuardRingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout input
# ----------------------------------------------------------------------------

def _load(gds_path, cell):
    try:
        return gds.load(gds_path, cell)
    except gds.GdsError as error:
        raise GuardRingError(str(error)) from None


_region = gds.region


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def _box(box, dbu):
    box = box.to_dtype(dbu)
    return (f"({_um(box.left)}, {_um(box.bottom)}; "
            f"{_um(box.right)}, {_um(box.top)}) um")


def _count(count, kind):
    return f"{count} {kind[0] if count == 1 else kind[1]}"


def _devices(counts, every=False):
    parts = [_count(count, kind) for kind, count in counts if count or every]
    if len(parts) < 2:
        return "".join(parts)
    return ", ".join(parts[:-1]) + " and " + parts[-1]


# ----------------------------------------------------------------------------
# Rings of one tap type
# ----------------------------------------------------------------------------

def _compartments(walls):
    holes = db.Region()
    for polygon in walls.each():
        if polygon.holes():
            hull = db.Polygon(list(polygon.each_point_hull()))
            holes += db.Region(hull) - db.Region(polygon)
    return sorted((holes.merged() - walls).each(), key=_place)


def _place(polygon):
    return polygon.bbox().bottom, polygon.bbox().left


def _smallest(polygons, box):
    found = [polygon for polygon in polygons if box.inside(polygon.bbox())]
    return min(found, key=lambda polygon: (polygon.bbox().area(),
                                           _place(polygon)), default=None)


def _bbox(devices):
    box = db.Box()
    for _, region in devices:
        box += region.bbox()
    return box


def _check_tap(tap, walls, devices, licon, dbu):
    """Problems of the tap rings of one type around their own devices."""
    problems = []
    rings = sorted(walls.each(), key=_place)
    compartments = _compartments(walls)

    for ring in rings:
        if (db.Region(ring) & licon).is_empty():
            problems.append(f"{tap} ring {_box(ring.bbox(), dbu)} "
                            "has no licon contact")

    # A cut wall leaves tap runs that end or float inside one compartment,
    # which then reaches round both sides of them. Closing a compartment by
    # STUB_WIDTH fills such runs and leaves a ring of whole walls as drawn.
    half = round(STUB_WIDTH / 2 / dbu)
    for compartment in compartments:
        area = db.Region(compartment)
        stubs = (area.sized(half).sized(-half) - area) & walls
        if stubs.is_empty():
            continue
        ring = _smallest(rings, compartment.bbox())
        held = [(kind, region.inside(area)) for kind, region in devices]
        counts = [(kind, region.count()) for kind, region in held]
        text = (f"{tap} ring {_box(ring.bbox(), dbu)} has a cut wall "
                f"{_box(stubs.bbox(), dbu)}")
        if any(count for _, count in counts):
            text += (f": {_devices(counts)} in {_box(_bbox(held), dbu)} "
                     "share one compartment")
        problems.append(text)

    # devices outside every compartment, by the smallest ring round them
    inner = db.Region()
    for compartment in compartments:
        inner.insert(compartment)
    loose = {}
    for kind, region in devices:
        for device in region.not_inside(inner).each():
            ring = _smallest(rings, device.bbox())
            number = -1 if ring is None else rings.index(ring)
            found = loose.setdefault(number, {})
            found.setdefault(kind, db.Region()).insert(device)

    for number in sorted(loose):
        ring = None if number < 0 else rings[number]
        found = loose[number]
        counts = [(kind, found[kind].count()) for kind in KINDS
                  if kind in found]
        where = _box(_bbox(found.items()), dbu)
        if ring is None:
            problems.append(f"no {tap} ring round {_devices(counts)} "
                            f"in {where}")
        else:
            problems.append(f"{tap} ring {_box(ring.bbox(), dbu)} does not "
                            f"hold {_devices(counts)} in {where}")
    return problems


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def _evaluate(gds_path, cell):
    layout, top = _load(gds_path, cell)
    layers = {name: _region(layout, top, layer) for name, layer in (
        ("diff", DIFF), ("tap", TAP), ("poly", POLY),
        ("poly_res", POLY_RES), ("licon", LICON), ("nwell", NWELL),
        ("nsdm", NSDM), ("psdm", PSDM))}

    # Whole gates are kept, so one that reaches into a wall is not clipped
    # by the wall's implant and still counts as outside its compartment.
    gates = (layers["diff"] & layers["poly"]).merged()
    nmos = gates.interacting(gates - layers["nwell"] - layers["psdm"])
    pmos = gates.interacting(gates & layers["nwell"] & layers["psdm"])
    # The poly resistor ID marks the body of every poly resistor type. Magic
    # extends it 0.08 um into each head, which stays in the same compartment.
    resistors = (layers["poly"] & layers["poly_res"]).merged()
    # Walls that meet only at a corner are kept apart, because diffusion
    # touching at a point does not close a ring.
    ptap = ((layers["tap"] & layers["psdm"]) - layers["nwell"]).merged(True, 0)
    ntap = (layers["tap"] & layers["nsdm"] & layers["nwell"]).merged(True, 0)

    counts = {NMOS: nmos.count(), PMOS: pmos.count(),
              RESISTOR: resistors.count()}
    if not any(counts.values()):
        return counts, [HEADER, "no NMOS gate, PMOS gate or resistor body "
                                f"found in cell {cell}"]

    problems = _check_tap("p-tap", ptap, [(NMOS, nmos), (RESISTOR, resistors)],
                          layers["licon"], layout.dbu)
    problems += _check_tap("n-tap", ntap, [(PMOS, pmos)],
                           layers["licon"], layout.dbu)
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
        description="Check the p-tap rings around NMOS gates and resistor "
                    "bodies and the n-tap rings around PMOS gates.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="top cell name")
    args = parser.parse_args(argv)

    try:
        counts, problems = _evaluate(args.gds, args.cell)
    except GuardRingError as error:
        print(f"guard ring check failed: {error}")
        return 2

    if problems:
        print("\n".join(problems))
        return 1
    print("guard rings closed around "
          + _devices([(kind, counts[kind]) for kind in KINDS], every=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())
