# ============================================================================
# test_netlist.py   netlist writer against sizes.json and ngspice
# ============================================================================

import copy
import json
import re
from pathlib import Path

import pytest

from akitune import spice
from akitune.netlist import KIT_MOS, KIT_RES, SizesError, lines, load, main, write
from akitune.spice import Corner

REPO      = Path(__file__).resolve().parents[1]
SIZES     = REPO / "design" / "gmc_lpf" / "sizes.json"
COMMITTED = REPO / "netlist" / "gmc_transconductor.spice"
BENCH     = REPO / "benches" / "transconductor.sp"
CELL      = "gmc_transconductor"
TT_27     = Corner("tt_27", "tt", 1.8, 27)

KIT_PREFIX = "sky130_fd_pr__"
MISSING    = object()


def sizes():
    return json.loads(SIZES.read_text())


def instances(text):
    """Subcircuit calls as (name, nodes, model, parameters)."""
    statements = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip().lower()
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            statements.append(line)

    found = []
    for statement in statements:
        if not statement.startswith("x"):
            continue
        statement = re.sub(r"\s*=\s*", "=", statement)
        words = [word for word in statement.split() if "=" not in word]
        parameters = dict(word.split("=", 1) for word in statement.split() if "=" in word)
        found.append((words[0], words[1:-1], words[-1], parameters))
    return found


def retarget(line, nodes, name=None):
    """A written instance line moved onto test nodes."""
    words = line.split()
    model = next(index for index, word in enumerate(words) if word.startswith(KIT_PREFIX))
    assert len(nodes) == model - 1, line
    return " ".join([name or words[0], *nodes, *words[model:]])


# ----------------------------------------------------------------------------
# Bad sizes
# ----------------------------------------------------------------------------

def write_sizes(folder, table):
    path = folder / "sizes.json"
    path.write_text(json.dumps(table))
    return path


def test_missing_sizes_fails(tmp_path):
    with pytest.raises(SizesError, match="no such file"):
        load(tmp_path / "sizes.json")


@pytest.mark.parametrize("content", [b'{"gmc_transconductor": {', b"", b"\xff\xfe{}"],
                         ids=["truncated", "empty", "not utf-8"])
def test_garbled_sizes_fails(tmp_path, content):
    path = tmp_path / "sizes.json"
    path.write_bytes(content)
    with pytest.raises(SizesError, match="not readable as JSON"):
        load(path)


def test_missing_role_fails(tmp_path):
    table = sizes()
    del table[CELL]["tail"]
    with pytest.raises(SizesError, match=f"no {CELL}.tail"):
        write(write_sizes(tmp_path, table), CELL, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("role, key, value", [
    ("input",        "w",        -8),
    ("input",        "w",        0),
    ("input",        "l",        0.0),
    ("input",        "w",        float("nan")),
    ("input",        "w",        True),
    ("input",        "w",        "8"),
    ("input",        "l",        None),
    ("input",        "l",        MISSING),
    ("input",        "m",        2.5),
    ("input",        "m",        True),
    ("input",        "m",        "2"),
    ("input",        "m",        0),
    ("load",         "w",        -12),
    ("degeneration", "l",        -9.8),
    ("degeneration", "segments", 1.5),
    ("degeneration", "segments", 0),
    ("degeneration", "segments", False),
])
def test_bad_value_fails(tmp_path, role, key, value):
    table = sizes()
    if value is MISSING:
        del table[CELL][role][key]
    else:
        table[CELL][role][key] = value
    with pytest.raises(SizesError, match=f"{CELL}.{role}: {key} must be"):
        write(write_sizes(tmp_path, table), CELL, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_unknown_model_fails(tmp_path):
    table = sizes()
    table[CELL]["input"]["model"] = "nokit_fd_pr__nfet_01v8"
    with pytest.raises(SizesError, match="nokit_fd_pr__nfet_01v8"):
        write(write_sizes(tmp_path, table), CELL, tmp_path / "out.spice")


def test_cell_without_topology_fails():
    with pytest.raises(SizesError, match="no topology for cell 'testbench'"):
        lines(sizes(), "testbench")


def test_main_missing_sizes(tmp_path, capsys):
    out = tmp_path / "out.spice"
    assert main([str(tmp_path / "sizes.json"), CELL, str(out)]) == 1
    assert "sizes.json: no such file" in capsys.readouterr().err
    assert not out.exists()


def test_main_sizes_not_an_object(tmp_path, capsys):
    path = tmp_path / "sizes.json"
    path.write_text("[]")
    assert main([str(path), CELL, str(tmp_path / "out.spice")]) == 1
    assert capsys.readouterr().err


@pytest.mark.parametrize("role, model", [
    ("input",        {"model": "sky130_fd_pr__res_xhigh_po_1p41", "w": 1.41, "l": 4, "segments": 1}),
    ("degeneration", {"model": "sky130_fd_pr__nfet_01v8", "w": 8, "l": 4, "m": 1}),
])
def test_model_of_wrong_kind_fails(role, model):
    table = sizes()
    table[CELL][role] = model
    with pytest.raises(SizesError):
        lines(table, CELL)


# ----------------------------------------------------------------------------
# Committed netlist
# ----------------------------------------------------------------------------

def test_committed_netlist_current(tmp_path):
    written = write(SIZES, CELL, tmp_path / COMMITTED.name)
    assert (tmp_path / COMMITTED.name).read_text() == written
    assert COMMITTED.read_text() == written


def test_no_mult_or_mf():
    for path in (COMMITTED, BENCH):
        assert not re.search(r"\b(mult|mf)\s*=", path.read_text(), re.I), path


def test_kit_lines_carry_w_l_m():
    found = instances(COMMITTED.read_text())
    transistors = [one for one in found if one[2] in KIT_MOS]
    resistors   = [one for one in found if one[2] in KIT_RES]
    assert transistors and resistors
    assert len(transistors) + len(resistors) == len(found)
    for name, nodes, model, parameters in transistors:
        assert set(parameters) == {"w", "l", "m"}, name
        assert re.fullmatch(r"[1-9]\d*", parameters["m"]), name
        assert len(nodes) == 4, name
    for name, nodes, model, parameters in resistors:
        assert set(parameters) == {"l"}, name
        assert len(nodes) == 3, name


def test_own_subcircuits_carry_no_m():
    # The bench is read too, as the netlist itself calls only kit devices
    own = []
    for path in (COMMITTED, BENCH):
        own += [one for one in instances(path.read_text()) if not one[2].startswith(KIT_PREFIX)]
    assert own
    for name, nodes, model, parameters in own:
        assert "m" not in parameters, name


def test_resistor_segments():
    degeneration = sizes()[CELL]["degeneration"]
    resistors = [one for one in instances(COMMITTED.read_text()) if one[2] in KIT_RES]
    assert len(resistors) == degeneration["segments"]
    for name, nodes, model, parameters in resistors:
        assert float(parameters["l"]) == degeneration["l"], name


# ----------------------------------------------------------------------------
# Kit devices in ngspice
# ----------------------------------------------------------------------------

COPIES = 4
VGS    = 0.8
VDS    = 1.1
VR     = 0.1


def xhigh_po_1p41_ohms(length):
    """Body plus two heads of the kit's 1.41 um xhigh_po at tt."""
    width = 1.41 - 0.056
    return 2000 * (length - 0.0592) / width + 2 * 188.2 / (width + 1.41)


@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    table = sizes()
    device = table[CELL]["input"]
    size = f"w={device['w']:g} l={device['l']:g}"

    # Writer lines with a known copy count
    table[CELL]["input"]["m"] = COPIES
    written = lines(table, CELL)
    transistor = next(line for line in written if line.startswith("xm1 "))
    resistors = [line for line in written if line.split()[-2] in KIT_RES]
    chain = []
    for line in resistors:
        nodes = ["rc" if node == "s1" else "0" if node in ("s2", "vss") else node
                 for node in line.split()[1:4]]
        chain.append(retarget(line, nodes))

    body = "\n".join([
        f"vg     g   0  {VGS}",
        f"vone   d1  0  {VDS}",
        f"vfour  d4  0  {VDS}",
        f"vmult  dm  0  {VDS}",
        f"vwrite dw  0  {VDS}",
        f"xone   d1  g  0  0  sky130_fd_pr__nfet_01v8 {size} m=1",
        f"xfour  d4  g  0  0  sky130_fd_pr__nfet_01v8 {size} m={COPIES}",
        f"xmult  dm  g  0  0  sky130_fd_pr__nfet_01v8 {size} mult={COPIES}",
        retarget(transistor, ["dw", "g", "0", "0"]),
        "",
        # The substrate sits on r1, where the kit's substrate term is one
        f"vseg   rs  0  {VR}",
        retarget(resistors[0], ["rs", "0", "0"], name="xsegment"),
        f"vchain rc  0  {VR}",
        *chain,
        "",
        ".control",
        "op",
        "let id_one = -i(vone)",
        "let id_four = -i(vfour)",
        "let id_mult = -i(vmult)",
        "let id_write = -i(vwrite)",
        f"let r_segment = {VR} / -i(vseg)",
        f"let r_chain = {VR} / -i(vchain)",
        "print id_one id_four id_mult id_write r_segment r_chain",
        ".endc",
    ])
    result = spice.run(body, tmp_path_factory.mktemp("kit_run"), TT_27,
                       want=("id_one", "id_four", "id_mult", "id_write", "r_segment", "r_chain"))
    return result.values


def test_copies_scale_current(kit_run):
    assert kit_run["id_one"] > 1e-6
    assert kit_run["id_four"] == pytest.approx(COPIES * kit_run["id_one"], rel=0.01)


def test_written_line_copies_scale_current(kit_run):
    assert kit_run["id_write"] == pytest.approx(COPIES * kit_run["id_one"], rel=0.01)


def test_mult_not_honoured(kit_run):
    # mult only feeds the kit's mismatch terms, so a mult= line is one device
    assert kit_run["id_mult"] == pytest.approx(kit_run["id_one"], rel=0.01)


def test_resistor_equation(kit_run):
    degeneration = sizes()[CELL]["degeneration"]
    ohms = xhigh_po_1p41_ohms(degeneration["l"])
    assert kit_run["r_segment"] == pytest.approx(ohms, rel=0.01)
    assert kit_run["r_chain"] == pytest.approx(degeneration["segments"] * ohms, rel=0.01)
