# ============================================================================
# test_guard_ring.py   guard-ring check on generated GDS cells
# ============================================================================

import random
import subprocess
import sys

import klayout.db as db
import pytest

from akitune.guard_ring import HEADER, GuardRingError, check, main

CELL = "gmc_pair"

# SKY130 GDS layers
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
NWELL = (64, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)

# ring geometry in um
RING_SIZE  = 10.0
RING_WIDTH = 0.5
GAP        = 0.3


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


def ring(cut=False, contacts=True):
    size, width = RING_SIZE, RING_WIDTH
    sides = [(0, 0, size, width), (0, size - width, size, size),
             (0, 0, width, size)]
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
    assert run_cli(path) == (0, ["guard ring closed around 2 NMOS gates"])


def test_pmos_outside_ring_is_ignored(gds):
    path = gds(ring() + nmos(3.0, 3.0) + pmos(15.0, 3.0))
    assert check(path, CELL) == []
    assert main([str(path), CELL]) == 0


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


def test_cell_without_nmos_fails(gds):
    problems = check(gds(ring() + pmos(15.0, 3.0)), CELL)
    assert problems == [HEADER, f"no NMOS gate found in cell {CELL}"]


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
