# ============================================================================
# test_guard_ring.py   guard-ring check on generated GDS cells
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

# ring geometry in um
RING_SIZE  = 10.0
RING_WIDTH = 0.5
GAP        = 0.3
STRIP_Y    = 4.0


# ----------------------------------------------------------------------------
# Layout builders
# ----------------------------------------------------------------------------

def nmos(x, y):
    return [(DIFF, (x, y, x + 2.0, y + 1.0)),
            (POLY, (x + 0.85, y - 0.3, x + 1.15, y + 1.3)),
            (NSDM, (x - 0.2, y - 0.2, x + 2.2, y + 1.2))]


def pmos(x, y):
    return [(NWELL, (x - 1.0, y - 1.0, x + 3.0, y + 2.0)),
            (DIFF, (x, y, x + 2.0, y + 1.0)),
            (POLY, (x + 0.85, y - 0.3, x + 1.15, y + 1.3)),
            (PSDM, (x - 0.2, y - 0.2, x + 2.2, y + 1.2))]


def resistor(x, y):
    return [(POLY, (x, y, x + 1.41, y + 4.0)),
            (POLY_RES, (x, y + 0.8, x + 1.41, y + 3.2)),
            (URPM, (x - 0.2, y - 0.2, x + 1.61, y + 4.2)),
            (PSDM, (x - 0.125, y - 0.125, x + 1.535, y + 4.125))]


def ring(cut=False, contacts=True, strip=False):
    size, width = RING_SIZE, RING_WIDTH
    sides = [(0, 0, size, width), (0, size - width, size, size),
             (0, 0, width, size)]
    if strip:
        sides.append((0, STRIP_Y, size, STRIP_Y + width))
    if cut:
        sides += [(size - width, 0, size, size / 2),
                  (size - width, size / 2 + GAP, size, size)]
    else:
        sides.append((size - width, 0, size, size))

    shapes = []
    for box in sides:
        shapes += [(TAP, box), (PSDM, box)]
    if contacts:
        for x in (2.0, 5.0, 8.0):
            shapes.append((LICON, (x, 0.16, x + 0.17, 0.33)))
    return shapes


def write_gds(path, shapes, cell=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for (layer, datatype), box in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


@pytest.fixture
def gds(tmp_path):
    return lambda shapes: write_gds(tmp_path / "cell.gds", shapes)


def run_cli(path, cell=CELL):
    result = subprocess.run(
        [sys.executable, "-m", "akitune.guard_ring", str(path), cell],
        capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout.splitlines()


# ----------------------------------------------------------------------------
# Ring present and intact
# ----------------------------------------------------------------------------

def test_closed_ring_passes(gds):
    path = gds(ring() + nmos(3.0, 3.0) + nmos(3.0, 6.0))
    assert check(path, CELL) == []
    assert run_cli(path) == (
        0, ["guard ring closed around 2 NMOS gates and 0 resistor bodies"])


def test_pmos_outside_ring_is_ignored(gds):
    path = gds(ring() + nmos(3.0, 3.0) + pmos(15.0, 3.0))
    assert check(path, CELL) == []
    assert main([str(path), CELL]) == 0


def test_resistor_inside_ring_passes(gds):
    path = gds(ring() + nmos(3.0, 1.5) + resistor(6.0, 3.0))
    assert check(path, CELL) == []
    assert run_cli(path) == (
        0, ["guard ring closed around 1 NMOS gates and 1 resistor bodies"])


def test_resistor_only_cell_passes(gds):
    path = gds(ring() + resistor(3.0, 3.0) + resistor(6.0, 3.0))
    assert check(path, CELL) == []
    assert run_cli(path) == (
        0, ["guard ring closed around 0 NMOS gates and 2 resistor bodies"])


def test_split_ring_passes(gds):
    path = gds(ring(strip=True) + nmos(3.0, 1.5) + resistor(3.0, 5.0))
    assert check(path, CELL) == []


# ----------------------------------------------------------------------------
# Ring faults
# ----------------------------------------------------------------------------

def test_missing_ring_fails(gds):
    path = gds(nmos(3.0, 3.0))
    code, lines = run_cli(path)
    assert code == 1
    assert lines[0] == HEADER
    assert any("no p-tap ring" in line for line in lines[1:])


def test_cut_ring_fails(gds):
    path = gds(ring(cut=True) + nmos(3.0, 3.0))
    problems = check(path, CELL)
    assert problems[0] == HEADER
    assert any("open" in line for line in problems[1:])
    assert run_cli(path)[0] == 1


def test_cut_resistor_compartment_fails(gds):
    # the gate compartment below the strip stays closed
    path = gds(ring(cut=True, strip=True) + nmos(3.0, 1.5)
               + resistor(3.0, 5.0))
    problems = check(path, CELL)
    assert problems == [HEADER,
                        "1 of 1 resistor bodies lie outside the p-tap ring"]
    assert run_cli(path)[0] == 1


def test_resistor_outside_ring_fails(gds):
    path = gds(ring() + nmos(3.0, 1.5) + resistor(15.0, 3.0))
    problems = check(path, CELL)
    assert problems == [HEADER,
                        "1 of 1 resistor bodies lie outside the p-tap ring"]
    assert run_cli(path)[0] == 1


@pytest.mark.parametrize("order", ["outside_first", "outside_last"])
def test_device_outside_ring_fails(gds, order):
    inner, outer = nmos(3.0, 3.0), nmos(15.0, 3.0)
    shapes = outer + ring() + inner if order == "outside_first" \
        else ring() + inner + outer
    problems = check(gds(shapes), CELL)
    assert problems == [HEADER, "1 of 2 NMOS gates lie outside the p-tap ring"]


def test_ring_without_licon_fails(gds):
    problems = check(gds(ring(contacts=False) + nmos(3.0, 3.0)), CELL)
    assert problems == [HEADER, "p-tap ring has no licon contact"]


def test_cell_without_devices_fails(gds):
    path = gds(ring() + pmos(15.0, 3.0))
    problems = check(path, CELL)
    assert problems == [HEADER,
                        f"no NMOS gate or resistor body found in cell {CELL}"]
    assert run_cli(path)[0] == 1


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


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(GuardRingError, match="cannot read"):
        check(path, CELL)
    code, lines = run_cli(path)
    assert code == 2
    assert lines[0].startswith("guard ring check failed: ")


def test_wrong_cell_fails(gds):
    path = gds(ring() + nmos(3.0, 3.0))
    with pytest.raises(GuardRingError, match="cell no_such_cell not found"):
        check(path, "no_such_cell")
    assert run_cli(path, "no_such_cell")[0] == 2


# ----------------------------------------------------------------------------
# Probe on the transconductor layout
# ----------------------------------------------------------------------------

TRANSCONDUCTOR = "gmc_transconductor"
# probe geometry in um
TAP_RING_WIDTH = 0.6
CUT            = 0.6
CUT_REACH      = 0.5
CUT_SIDES      = ("bottom", "left", "right") * 3


@pytest.fixture(scope="module")
def transconductor_gds():
    result = subprocess.run(["make", "build/gds/gmc_transconductor.gds"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build" / "gds" / f"{TRANSCONDUCTOR}.gds"


def merged(layout, top, layer):
    index = layout.find_layer(*layer)
    assert index is not None, f"layer {layer} missing"
    return db.Region(top.begin_shapes_rec(index)).merged()


def resistor_cuts(layout, top, seed):
    ptap = merged(layout, top, TAP) & merged(layout, top, PSDM)
    ring = ptap.bbox().to_dtype(layout.dbu)
    bodies = (merged(layout, top, POLY) & merged(layout, top, POLY_RES))
    bodies = bodies.bbox().to_dtype(layout.dbu)
    inner, reach = TAP_RING_WIDTH, CUT_REACH

    # outer sides only, as a cut in the shared tap strip opens nothing
    chooser = random.Random(seed)
    cuts = []
    for side in CUT_SIDES:
        if side == "bottom":
            x = round(chooser.uniform(ring.left + inner,
                                      ring.right - inner - CUT), 2)
            cuts.append(db.DBox(x, ring.bottom - reach, x + CUT,
                                ring.bottom + inner))
            continue
        y = round(chooser.uniform(ring.bottom + inner, bodies.top - CUT), 2)
        if side == "left":
            cuts.append(db.DBox(ring.left - reach, y, ring.left + inner,
                                y + CUT))
        else:
            cuts.append(db.DBox(ring.right - inner, y, ring.right + reach,
                                y + CUT))
    return cuts


def write_cut(source, target, window):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(TRANSCONDUCTOR)
    top.flatten(True)
    cut = db.Region(window.to_itype(layout.dbu))
    for layer in (TAP, PSDM):
        index = layout.find_layer(*layer)
        kept = db.Region(top.shapes(index)) - cut
        top.shapes(index).clear()
        top.shapes(index).insert(kept)
    layout.write(str(target))
    return target


def test_transconductor_ring_passes(transconductor_gds):
    code, lines = run_cli(transconductor_gds, TRANSCONDUCTOR)
    assert code == 0, lines
    found = re.fullmatch(r"guard ring closed around (\d+) NMOS gates "
                         r"and (\d+) resistor bodies", lines[0])
    assert found and int(found[1]) > 0 and int(found[2]) > 0, lines


def test_transconductor_cut_resistor_ring_fails(transconductor_gds, tmp_path):
    layout = db.Layout()
    layout.read(str(transconductor_gds))
    top = layout.cell(TRANSCONDUCTOR)
    bodies = (merged(layout, top, POLY) & merged(layout, top, POLY_RES))
    count = bodies.count()
    assert count > 0

    expected = [HEADER, f"{count} of {count} resistor bodies lie outside "
                "the p-tap ring"]
    missed = []
    for number, window in enumerate(resistor_cuts(layout, top, seed=7)):
        path = write_cut(transconductor_gds,
                         tmp_path / f"cut_{number}.gds", window)
        if check(path, TRANSCONDUCTOR) != expected:
            missed.append(str(window))
    assert missed == []
