# ============================================================================
# test_guard_ring.py   guard-ring check on generated and drawn cells
# ============================================================================

import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from akitune.guard_ring import HEADER, GuardRingError, check, main

CELL = "gmc_pair"
TOP  = "gmc_top"
ROOT = Path(__file__).resolve().parents[1]

# SKY130 GDS layers
DIFF     = (65, 20)
TAP      = (65, 44)
POLY     = (66, 20)
POLY_RES = (66, 13)
LICON    = (66, 44)
NWELL    = (64, 20)
URPM     = (79, 20)
NSDM     = (93, 44)
PSDM     = (94, 20)

# test cell geometry in um
WIDTH   = 0.6
GRID    = 0.005
P_RING  = (0.0, 0.0, 12.0, 12.0)
P_STRIP = 5.7
N_RING  = (0.0, 14.4, 12.0, 26.4)
N_STRIP = 20.1
WELL    = (-0.4, 14.0, 12.4, 26.8)

P_TEXT = "p-tap ring (0, 0; 12, 12) um"
N_TEXT = "n-tap ring (0, 14.4; 12, 26.4) um"
CLOSED = "guard rings closed around 2 NMOS gates, 3 PMOS gates " \
         "and 1 resistor body"


# ----------------------------------------------------------------------------
# Layout builders
# ----------------------------------------------------------------------------

def nmos(x, y):
    return [(DIFF, (x, y, x + 2.0, y + 1.0)),
            (POLY, (x + 0.85, y - 0.3, x + 1.15, y + 1.3)),
            (NSDM, (x - 0.2, y - 0.2, x + 2.2, y + 1.2))]


def pmos(x, y):
    return [(DIFF, (x, y, x + 2.0, y + 1.0)),
            (POLY, (x + 0.85, y - 0.3, x + 1.15, y + 1.3)),
            (PSDM, (x - 0.2, y - 0.2, x + 2.2, y + 1.2))]


def resistor(x, y):
    return [(POLY, (x, y, x + 1.41, y + 4.0)),
            (POLY_RES, (x, y + 0.8, x + 1.41, y + 3.2)),
            (URPM, (x - 0.2, y - 0.2, x + 1.61, y + 4.2)),
            (PSDM, (x - 0.125, y - 0.125, x + 1.535, y + 4.125))]


def ring(tap, box, strip=None, contacts=True):
    x1, y1, x2, y2 = box
    implant = PSDM if tap == "p" else NSDM
    walls = [(x1, y1, x2, y1 + WIDTH), (x1, y2 - WIDTH, x2, y2),
             (x1, y1, x1 + WIDTH, y2), (x2 - WIDTH, y1, x2, y2)]
    spots = [(x1 + 2.0, y1 + 0.2), (x1 + 6.0, y1 + 0.2)]
    if strip is not None:
        walls.append((x1, strip, x2, strip + WIDTH))
        spots.append((x1 + 4.0, strip + 0.2))

    shapes = []
    for wall in walls:
        shapes += [(TAP, wall), (implant, wall)]
    for x, y in spots if contacts else []:
        shapes.append((LICON, (x, y, x + 0.17, y + 0.17)))
    return shapes


def pair(p_ring=True, n_ring=True, well=True):
    shapes = nmos(2.0, 2.0) + nmos(6.0, 2.0) + resistor(3.0, 7.0)
    if well:
        shapes += [(NWELL, WELL)] + pmos(2.0, 16.0) + pmos(6.0, 16.0) \
            + pmos(2.0, 22.0)
    if p_ring:
        shapes += ring("p", P_RING, P_STRIP)
    if n_ring and well:
        shapes += ring("n", N_RING, N_STRIP)
    return shapes


def fill(layout, cell, shapes, cuts=()):
    regions = {}
    for layer, box in shapes:
        regions.setdefault(layer, db.Region()).insert(
            db.DBox(*box).to_itype(layout.dbu))

    # a cut takes out the tap, its implant and contacts, as a broken wall
    window = db.Region()
    for box in cuts:
        window.insert(db.DBox(*box).to_itype(layout.dbu))
    for layer, region in regions.items():
        if layer in (TAP, PSDM, NSDM, LICON):
            region -= window
        cell.shapes(layout.layer(*layer)).insert(region)


def write_gds(path, shapes, cuts=(), cell=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    fill(layout, layout.create_cell(cell), shapes, cuts)
    layout.write(str(path))
    return path


def write_top(path, cells, placements, shapes=()):
    """cells: name to (shapes, cuts); placements: name, x, y, rotation."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    for name, (cell_shapes, cuts) in cells.items():
        fill(layout, layout.create_cell(name), cell_shapes, cuts)
    for name, x, y, rotation in placements:
        trans = db.DCplxTrans(1.0, rotation, False, x, y)
        top.insert(db.DCellInstArray(layout.cell(name).cell_index(), trans))
    fill(layout, top, shapes)
    layout.write(str(path))
    return path


@pytest.fixture
def gds(tmp_path):
    return lambda shapes, cuts=(): write_gds(tmp_path / "cell.gds", shapes,
                                             cuts)


def run_cli(path, cell=CELL):
    result = subprocess.run(
        [sys.executable, "-m", "akitune.guard_ring", str(path), cell],
        capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout.splitlines()


# ----------------------------------------------------------------------------
# Intact rings
# ----------------------------------------------------------------------------

def test_intact_cell_passes(gds):
    path = gds(pair())
    assert check(path, CELL) == []
    assert run_cli(path) == (0, [CLOSED])


def test_resistor_only_cell_passes(gds):
    path = gds(ring("p", P_RING) + resistor(3.0, 3.0) + resistor(6.0, 3.0))
    assert check(path, CELL) == []
    assert main([str(path), CELL]) == 0


def test_placed_cells_pass(tmp_path):
    path = write_top(tmp_path / "top.gds", {CELL: (pair(), ())},
                     [(CELL, 0.0, 0.0, 0), (CELL, 50.0, 0.0, 90),
                      (CELL, 80.0, 30.0, 180)])
    assert run_cli(path, TOP) == (
        0, ["guard rings closed around 6 NMOS gates, 9 PMOS gates "
            "and 3 resistor bodies"])


# ----------------------------------------------------------------------------
# Cut and missing rings
# ----------------------------------------------------------------------------

CUTS = {
    "p_ring_beside_nmos": (
        (-0.1, 2.0, 0.7, 2.6),
        f"{P_TEXT} does not hold 2 NMOS gates in (2.85, 2; 7.15, 3) um"),
    "p_ring_beside_resistor": (
        (11.3, 8.0, 12.1, 8.6),
        f"{P_TEXT} does not hold 1 resistor body in (3, 7.8; 4.41, 10.2) um"),
    "n_ring_beside_pmos": (
        (4.0, 25.7, 4.6, 26.5),
        f"{N_TEXT} does not hold 1 PMOS gate in (2.85, 22; 3.15, 23) um"),
    "p_strip": (
        (9.0, 5.6, 9.6, 6.4),
        f"{P_TEXT} has a cut wall (0.6, 5.7; 11.4, 6.3) um: 2 NMOS gates "
        "and 1 resistor body in (2.85, 2; 7.15, 10.2) um share one "
        "compartment"),
    "n_strip": (
        (9.0, 20.0, 9.6, 20.8),
        f"{N_TEXT} has a cut wall (0.6, 20.1; 11.4, 20.7) um: 3 PMOS gates "
        "in (2.85, 16; 7.15, 23) um share one compartment"),
    "p_ring_corner": (
        (0.0, 0.0, 0.6, 0.6),
        f"{P_TEXT} does not hold 2 NMOS gates in (2.85, 2; 7.15, 3) um"),
    "p_strip_both_ends": (
        (0.6, 5.7, 1.2, 6.3),
        f"{P_TEXT} has a cut wall (1.2, 5.7; 10.8, 6.3) um: 2 NMOS gates "
        "and 1 resistor body in (2.85, 2; 7.15, 10.2) um share one "
        "compartment"),
}


@pytest.mark.parametrize("name", CUTS)
def test_cut_fails(gds, name):
    window, text = CUTS[name]
    cuts = [window]
    if name == "p_strip_both_ends":
        cuts.append((10.8, 5.7, 11.4, 6.3))
    code, lines = run_cli(gds(pair(), cuts))
    assert (code, lines) == (1, [HEADER, text])


@pytest.mark.parametrize("tap, text", [
    ("p", "no p-tap ring round 2 NMOS gates and 1 resistor body "
          "in (2.85, 2; 7.15, 10.2) um"),
    ("n", "no n-tap ring round 3 PMOS gates in (2.85, 16; 7.15, 23) um"),
])
def test_removed_ring_fails(gds, tap, text):
    path = gds(pair(p_ring=tap != "p", n_ring=tap != "n"))
    assert run_cli(path) == (1, [HEADER, text])


def test_cut_ring_in_placed_cell_fails(tmp_path):
    cells = {CELL: (pair(), ()),
             "gmc_pair_cut": (pair(), [CUTS["p_ring_beside_nmos"][0]])}
    path = write_top(tmp_path / "top.gds", cells,
                     [(CELL, 0.0, 0.0, 0), ("gmc_pair_cut", 20.0, 0.0, 0)])
    assert run_cli(path, TOP) == (1, [
        HEADER, "p-tap ring (20, 0; 32, 12) um does not hold 2 NMOS gates "
                "in (22.85, 2; 27.15, 3) um"])


def test_cut_ring_inside_outer_ring_fails(tmp_path):
    cells = {"gmc_pair_cut": (pair(well=False),
                              [CUTS["p_ring_beside_nmos"][0]])}
    outer = ring("p", (-3.0, -3.0, 15.0, 15.0))
    path = write_top(tmp_path / "top.gds", cells,
                     [("gmc_pair_cut", 0.0, 0.0, 0)], outer)
    assert run_cli(path, TOP) == (1, [
        HEADER, "p-tap ring (-3, -3; 15, 15) um has a cut wall "
                "(0, 0; 12, 5.7) um: 2 NMOS gates in (2.85, 2; 7.15, 3) um "
                "share one compartment"])


def test_ring_without_licon_fails(gds):
    shapes = pair(p_ring=False, n_ring=False) \
        + ring("p", P_RING, P_STRIP, contacts=False) \
        + ring("n", N_RING, N_STRIP, contacts=False)
    assert check(gds(shapes), CELL) == [
        HEADER, f"{P_TEXT} has no licon contact",
        f"{N_TEXT} has no licon contact"]


def test_cell_without_devices_fails(gds):
    path = gds(ring("p", P_RING) + ring("n", N_RING))
    assert run_cli(path) == (1, [
        HEADER, f"no NMOS gate, PMOS gate or resistor body found in cell "
                f"{CELL}"])


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("window, text", [
    ((-0.1, 2.0, 0.7, 2.0 + GRID), CUTS["p_ring_beside_nmos"][1]),
    ((9.0, 5.6, 9.0 + GRID, 6.4),
     f"{P_TEXT} has a cut wall (0.6, 5.7; 11.4, 6.3) um: 2 NMOS gates "
     "and 1 resistor body in (2.85, 2; 7.15, 10.2) um share one "
     "compartment"),
])
def test_grid_step_cut_fails(gds, window, text):
    assert check(gds(pair(), [window]), CELL) == [HEADER, text]


@pytest.mark.parametrize("device, y, text", [
    (nmos, P_STRIP - 1.0 - GRID, None),
    (nmos, P_STRIP - 1.0 + GRID,
     f"{P_TEXT} does not hold 1 NMOS gate in (9.35, 4.705; 9.65, 5.705) um"),
    (pmos, N_STRIP + WIDTH + GRID, None),
    (pmos, N_STRIP + WIDTH - GRID,
     f"{N_TEXT} does not hold 1 PMOS gate in (9.35, 20.695; 9.65, 21.695) "
     "um"),
])
def test_gate_beside_strip(gds, device, y, text):
    problems = check(gds(pair() + device(8.5, y)), CELL)
    assert problems == ([] if text is None else [HEADER, text])


@pytest.mark.parametrize("width, fails", [(2.0 - GRID, True),
                                          (2.0 + GRID, False)])
def test_tap_run_inside_compartment(gds, width, fails):
    bar = (0.6, 3.3, 2.5, 3.3 + width)
    problems = check(gds(pair() + [(TAP, bar), (PSDM, bar)]), CELL)
    if not fails:
        assert problems == []
        return
    assert problems == [
        HEADER, f"{P_TEXT} has a cut wall (0.6, 3.3; 2.5, 5.295) um: "
                "2 NMOS gates in (2.85, 2; 7.15, 3) um share one compartment"]


# ----------------------------------------------------------------------------
# Order of rings and faults
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("outer_first", [True, False])
def test_smallest_open_ring_is_named(gds, outer_first):
    inner = ring("p", P_RING, P_STRIP)
    outer = ring("p", (-3.0, -3.0, 15.0, 15.0))
    devices = nmos(2.0, 2.0) + nmos(6.0, 2.0) + resistor(3.0, 7.0)
    shapes = outer + inner + devices if outer_first \
        else devices + inner + outer
    cuts = [CUTS["p_ring_beside_nmos"][0], (-3.1, 8.0, -2.3, 8.6)]
    assert check(gds(shapes, cuts), CELL) == [
        HEADER, CUTS["p_ring_beside_nmos"][1]]


@pytest.mark.parametrize("lower_first", [True, False])
def test_faults_listed_by_place(tmp_path, lower_first):
    cells = {"gmc_cut_lower": (pair(), [(4.0, 14.3, 4.6, 15.1)]),
             "gmc_cut_upper": (pair(), [CUTS["n_ring_beside_pmos"][0]])}
    names = list(cells) if lower_first else list(reversed(cells))
    path = write_top(tmp_path / "top.gds", cells,
                     [(names[0], 0.0, 0.0, 0), (names[1], 20.0, 0.0, 0)])
    lower = ("n-tap ring ({x}, 14.4; {x2}, 26.4) um does not hold 2 PMOS "
             "gates in ({x}.85, 16; {x7}.15, 17) um")
    upper = ("n-tap ring ({x}, 14.4; {x2}, 26.4) um does not hold 1 PMOS "
             "gate in ({x}.85, 22; {x3}.15, 23) um")
    first, second = (lower, upper) if lower_first else (upper, lower)
    assert check(path, TOP) == [
        HEADER, first.format(x=0, x2=12, x3=3, x7=7).replace("(0.85", "(2.85"),
        second.format(x=20, x2=32, x3=23, x7=27).replace("(20.85", "(22.85")]


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    path = tmp_path / "absent.gds"
    with pytest.raises(GuardRingError, match="not found"):
        check(path, CELL)
    code, lines = run_cli(path)
    assert code == 2
    assert lines[0].startswith("guard ring check failed: ")


@pytest.mark.parametrize("damage", ["random", "truncated"])
def test_garbled_gds_fails(gds, tmp_path, damage):
    path = tmp_path / "garbled.gds"
    if damage == "random":
        path.write_bytes(random.Random(7).randbytes(4096))
    else:
        data = gds(pair()).read_bytes()
        path.write_bytes(data[:len(data) // 2])
    with pytest.raises(GuardRingError, match="cannot read"):
        check(path, CELL)
    code, lines = run_cli(path)
    assert code == 2
    assert lines[0].startswith("guard ring check failed: ")


def test_wrong_cell_fails(gds):
    path = gds(pair())
    with pytest.raises(GuardRingError, match="cell no_such_cell not found"):
        check(path, "no_such_cell")
    assert run_cli(path, "no_such_cell")[0] == 2


# ----------------------------------------------------------------------------
# Drawn cells
# ----------------------------------------------------------------------------

DRAWN = ("gmc_transconductor", "gmc_bias", "gmc_vcm", "gmc_cmfb")
# probe in um
CUT        = 0.6
PER_KIND   = 4
PROBE_SEED = 16
KINDS      = ("p-tap ring", "p-tap strip", "n-tap ring", "n-tap strip")


@pytest.fixture(scope="module")
def drawn_gds():
    targets = [f"build/gds/{cell}.gds" for cell in DRAWN]
    result = subprocess.run(["make", *targets], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return {cell: ROOT / target for cell, target in zip(DRAWN, targets)}


def merged(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def walls(path, cell):
    """Every wall beside a compartment: tap, kind, box, compartments."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    tap, nwell = merged(layout, top, TAP), merged(layout, top, NWELL)
    found = []
    for name, implant, region in (
            ("p-tap", PSDM, (tap & merged(layout, top, PSDM)) - nwell),
            ("n-tap", NSDM, tap & merged(layout, top, NSDM) & nwell)):
        holes = []
        for polygon in region.merged().each():
            for number in range(polygon.holes()):
                hole = db.Polygon(list(polygon.each_point_hole(number)))
                holes.append(hole.bbox().to_dtype(layout.dbu))

        # each band runs past the hole's corners, over junctions too
        bands = set()
        for hole in holes:
            left, bottom = hole.left - WIDTH, hole.bottom - WIDTH
            right, top_y = hole.right + WIDTH, hole.top + WIDTH
            bands |= {(left, bottom, right, hole.bottom, "below"),
                      (left, hole.top, right, top_y, "above"),
                      (left, bottom, hole.left, top_y, "left"),
                      (hole.right, bottom, right, top_y, "right")}
        found += [(name, implant, band, holes) for band in sorted(bands)]
    return found


def draw_cut(chooser, band, holes):
    left, bottom, right, top, side = band
    if side in ("below", "above"):
        x = round(chooser.uniform(left, right - CUT), 3)
        window = db.DBox(x, bottom, x + CUT, top)
        beyond = db.DPoint(x + CUT / 2,
                           top + 0.01 if side == "above" else bottom - 0.01)
    else:
        y = round(chooser.uniform(bottom, top - CUT), 3)
        window = db.DBox(left, y, right, y + CUT)
        beyond = db.DPoint(right + 0.01 if side == "right" else left - 0.01,
                           y + CUT / 2)
    kind = "strip" if any(hole.contains(beyond) for hole in holes) else "ring"
    return kind, window


def write_cut(source, cell, implant, window, target):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    top.flatten(True)
    cut = db.Region(window.to_itype(layout.dbu))
    for layer in (TAP, implant, LICON):
        index = layout.find_layer(*layer)
        kept = db.Region(top.shapes(index)) - cut
        top.shapes(index).clear()
        top.shapes(index).insert(kept)
    layout.write(str(target))
    return target


@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_cell_passes(drawn_gds, cell):
    code, lines = run_cli(drawn_gds[cell], cell)
    assert code == 0, lines
    assert re.fullmatch(r"guard rings closed around \d+ NMOS gates?, "
                        r"\d+ PMOS gates? and \d+ resistor bod(y|ies)",
                        lines[0]), lines


def test_drawn_cells_placed_in_top_pass_and_fail(drawn_gds, tmp_path):
    layout = db.Layout()
    for cell in DRAWN:
        layout.read(str(drawn_gds[cell]))
    top = layout.create_cell(TOP)
    for number, cell in enumerate(DRAWN):
        top.insert(db.DCellInstArray(layout.cell(cell).cell_index(),
                                     db.DTrans(number * 80.0, 0.0)))
    path = tmp_path / "top.gds"
    layout.write(str(path))
    assert run_cli(path, TOP) == (
        0, ["guard rings closed around 72 NMOS gates, 57 PMOS gates "
            "and 27 resistor bodies"])

    # cut the n-tap ring of the bias cell below its PMOS rows
    bias = layout.cell("gmc_bias")
    index = layout.find_layer(*TAP)
    window = db.Region(db.DBox(10.0, 48.0, 10.6, 48.8).to_itype(layout.dbu))
    kept = db.Region(bias.shapes(index)) - window
    bias.shapes(index).clear()
    bias.shapes(index).insert(kept)
    layout.write(str(path))
    code, lines = run_cli(path, TOP)
    assert code == 1
    assert lines[0] == HEADER
    assert lines[1].startswith("n-tap ring (80, 48.13; 132.1, 73.95) um "
                               "does not hold ")


def test_drawn_cells_random_cuts_fail(drawn_gds, tmp_path):
    bands = [(cell, *wall) for cell in DRAWN
             for wall in walls(drawn_gds[cell], cell)]
    chooser = random.Random(PROBE_SEED)
    drawn = {kind: 0 for kind in KINDS}
    missed = []
    for number in range(1000):
        cell, tap, implant, band, holes = chooser.choice(bands)
        kind, window = draw_cut(chooser, band, holes)
        kind = f"{tap} {kind}"
        if drawn[kind] == PER_KIND:
            continue
        drawn[kind] += 1
        path = write_cut(drawn_gds[cell], cell, implant, window,
                         tmp_path / f"cut_{number}.gds")
        if check(path, cell)[:1] != [HEADER]:
            missed.append((cell, kind, str(window)))
        if min(drawn.values()) == PER_KIND:
            break
    assert drawn == {kind: PER_KIND for kind in KINDS}
    assert missed == []
