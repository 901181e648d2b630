# ============================================================================
# test_capm.py   MIM straddle check on generated GDS cells
# ============================================================================

import random
import subprocess
import sys

import klayout.db as db
import pytest

from akitune.capm import LAYERS, CapmError, check, main, report

CELL  = "gmc_plate"
CHILD = "gmc_plate_unit"
CAPM  = (89, 44)
POLY  = (66, 20)
MET1  = (68, 20)

# geometry in um
STEP  = 0.005
MIM   = (0.0, 0.0, 10.0, 10.0)
OTHER = (20.0, 0.0, 30.0, 10.0)
PLACE = (100.0, 50.0)


# ----------------------------------------------------------------------------
# Layout builders
# ----------------------------------------------------------------------------

def write_gds(path, shapes, child=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    if child:
        unit = layout.create_cell(CHILD)
        for (layer, datatype), box in child:
            unit.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(unit.cell_index(),
                                     db.DTrans(db.DVector(*PLACE))))
    layout.write(str(path))
    return path


@pytest.fixture
def gds(tmp_path):
    return lambda shapes, child=(): write_gds(tmp_path / "cell.gds", shapes,
                                              child)


def run_cli(path, cell=CELL):
    result = subprocess.run(
        [sys.executable, "-m", "akitune.capm", str(path), cell],
        capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout.splitlines()


def shifted(box, offset):
    return (box[0] + offset[0], box[1] + offset[1],
            box[2] + offset[0], box[3] + offset[1])


# ----------------------------------------------------------------------------
# Edge position against the MIM outline
# ----------------------------------------------------------------------------

# top edge of a covering shape, and right edge of a shape coming from the left
POSITIONS = [("inside", 10.0 - STEP, STEP, 1),
             ("on_edge", 10.0, 0.0, 0),
             ("outside", 10.0 + STEP, -STEP, 0)]


@pytest.mark.parametrize("name,layer", LAYERS)
@pytest.mark.parametrize("position,top,right,code", POSITIONS)
def test_edge_one_step_from_mim(gds, name, layer, position, top, right, code):
    cover = gds([(CAPM, MIM), (layer, (-1.0, -1.0, 11.0, top))])
    lines, found = report(check(cover, CELL))
    assert found == code, lines
    if code:
        assert lines[1] == f"{name}: 1 edge inside 1 of 1 MIM"
        assert lines[2] == (f"  {name} edge (0.000, 9.995)-(10.000, 9.995) "
                            "inside MIM (0.000, 0.000)-(10.000, 10.000)")

    side = gds([(CAPM, MIM), (layer, (-5.0, 2.0, right, 8.0))])
    lines, found = report(check(side, CELL))
    assert found == code, lines
    if code:
        assert lines[1] == f"{name}: 3 edges inside 1 of 1 MIM"


@pytest.mark.parametrize("name,layer", LAYERS)
def test_shape_under_mim_fails(gds, name, layer):
    path = gds([(CAPM, MIM), (layer, (2.0, 2.0, 4.0, 5.0))])
    code, lines = run_cli(path)
    assert code == 1
    assert lines[:3] == [
        f"capm.10 failed: 1 layer straddles a MIM in {CELL}",
        f"{name}: 4 edges inside 1 of 1 MIM",
        f"  {name} edge (2.000, 2.000)-(4.000, 2.000) inside MIM "
        "(0.000, 0.000)-(10.000, 10.000)"]
    assert lines[-1] == (f"area under MIM (not a capm.10 error): "
                         f"{name} 6.000 um2")


@pytest.mark.parametrize("name,layer", LAYERS)
def test_shape_covering_mim_passes(gds, name, layer):
    path = gds([(CAPM, MIM), (layer, (-2.0, -2.0, 12.0, 12.0))])
    assert run_cli(path) == (0, [
        f"capm.10 clean: 1 MIM in {CELL} checked against "
        "nwell, diff, tap, poly, li1, met1",
        f"area under MIM (not a capm.10 error): {name} 100.000 um2"])


def test_every_straddling_layer_is_listed(gds):
    path = gds([(CAPM, MIM), (MET1, (1.0, 1.0, 2.0, 2.0)),
                (MET1, (5.0, 5.0, 6.0, 6.0)), (POLY, (3.0, 3.0, 4.0, 4.0))])
    code, lines = run_cli(path)
    assert code == 1
    assert len(lines) == 10
    assert lines[0] == f"capm.10 failed: 2 layers straddle a MIM in {CELL}"
    assert lines[1] == "poly: 4 edges inside 1 of 1 MIM"
    assert lines[5] == "met1: 8 edges inside 1 of 1 MIM"
    assert lines[9] == ("area under MIM (not a capm.10 error): "
                        "poly 1.000 um2, met1 2.000 um2")


def test_abutting_shapes_are_merged(gds):
    path = gds([(CAPM, MIM), (MET1, (-1.0, -1.0, 5.0, 11.0)),
                (MET1, (5.0, -1.0, 11.0, 11.0))])
    assert report(check(path, CELL))[1] == 0


def test_clean_cell_passes(gds):
    path = gds([(CAPM, MIM), (MET1, (-5.0, 2.0, -1.0, 8.0))])
    assert run_cli(path) == (0, [
        f"capm.10 clean: 1 MIM in {CELL} checked against "
        "nwell, diff, tap, poly, li1, met1"])


def test_cell_without_mim_passes(gds):
    path = gds([(MET1, (2.0, 2.0, 4.0, 5.0))])
    assert run_cli(path) == (0, [
        f"capm.10 clean: cell {CELL} has no MIM 89/44, nothing to check"])


# ----------------------------------------------------------------------------
# Several MIMs and hierarchy
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first", ["mim", "other"])
@pytest.mark.parametrize("target", [MIM, OTHER])
def test_offending_mim_is_named(gds, first, target):
    mims = [(CAPM, MIM), (CAPM, OTHER)]
    if first == "other":
        mims.reverse()
    path = gds(mims + [(MET1, shifted((2.0, 2.0, 4.0, 5.0),
                                      (target[0], 0.0)))])
    lines, code = report(check(path, CELL))
    assert code == 1
    assert lines[1] == "met1: 4 edges inside 1 of 2 MIMs"
    box = f"({target[0]:.3f}, 0.000)-({target[2]:.3f}, 10.000)"
    assert all(line.endswith(f"inside MIM {box}") for line in lines[2:5])


@pytest.mark.parametrize("mim_in_child", [True, False])
def test_straddle_across_hierarchy_fails(gds, mim_in_child):
    mim = (CAPM, shifted(MIM, (-PLACE[0], -PLACE[1])) if mim_in_child
           else MIM)
    under = (2.0, 2.0, 4.0, 5.0)
    track = (MET1, under if mim_in_child
             else shifted(under, (-PLACE[0], -PLACE[1])))
    top, child = ([track], [mim]) if mim_in_child else ([mim], [track])
    lines, code = report(check(gds(top, child), CELL))
    assert code == 1
    assert lines[2] == ("  met1 edge (2.000, 2.000)-(4.000, 2.000) inside MIM "
                        "(0.000, 0.000)-(10.000, 10.000)")


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    path = tmp_path / "absent.gds"
    with pytest.raises(CapmError, match="not found"):
        check(path, CELL)
    code, lines = run_cli(path)
    assert code == 2
    assert lines[0].startswith("capm.10 check failed: GDS file not found")


def test_missing_cell_fails(gds):
    path = gds([(CAPM, MIM)])
    assert run_cli(path, "no_such_cell") == (2, [
        f"capm.10 check failed: cell no_such_cell not found in {path}"])


@pytest.mark.parametrize("garble", ["random", "truncated"])
def test_garbled_gds_fails(gds, tmp_path, garble):
    path = tmp_path / "garbled.gds"
    if garble == "random":
        path.write_bytes(random.Random(7).randbytes(4096))
    else:
        whole = gds([(CAPM, MIM), (MET1, (2.0, 2.0, 4.0, 5.0))]).read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(CapmError, match="cannot read"):
        check(path, CELL)
    code, lines = run_cli(path)
    assert code == 2
    assert lines[0].startswith("capm.10 check failed: cannot read")
    assert main([str(path), CELL]) == 2
