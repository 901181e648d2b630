# ============================================================================
# test_hdl21.py   Hdl21 back end against the plain writer
# ============================================================================

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from akitune import bench, hdl21_backend, netlist, spice
from akitune.hdl21_backend import Hdl21Error
from akitune.spice import Corner

REPO     = Path(__file__).resolve().parents[1]
SIZES    = REPO / "design" / "gmc_lpf" / "sizes.json"
BENCH    = REPO / "benches" / "transconductor.sp"
AC_BENCH = REPO / "benches" / "ac.sp"
PYTHON   = REPO / hdl21_backend.PYTHON
WRITER   = REPO / "akitune" / "hdl21_writer.py"
CELL     = "gmc_transconductor"
TRIM     = "gmc_trim_array"
FILTER   = "gmc_lpf"
TT_27    = Corner("tt_27", "tt", 1.8, 27.0)

# Child cells ahead of the filter, as the deck needs them
FILTER_CELLS = ("gmc_transconductor", "gmc_cmfb", "gmc_bias", "gmc_vcm", TRIM, FILTER)
BACKENDS     = ("plain", "hdl21")

KIT_PREFIX = "sky130_fd_pr__"
GM_REL     = 1e-3
CUTOFF_REL = 1e-3
MIM_REL    = 1e-2
MIM_HZ     = 1e6
LOAD       = "0.75p"


def cells():
    sizes = netlist.load(SIZES)
    found = [cell for cell in netlist.TOPOLOGY if cell in sizes]
    assert found, "sizes.json holds no cell of netlist.TOPOLOGY"
    return found


def venv_python():
    if not PYTHON.is_file():
        pytest.fail(f"{PYTHON.relative_to(REPO)} is missing. Run `make venv-hdl21` first.")
    return PYTHON


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def statements(text):
    found = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip().lower()
        if line.startswith("+") and found:
            found[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            found.append(line)
    return found


def parameter(text):
    # Hdl21 quotes every value as an expression
    value = spice.number(text.strip("'\"{}"))
    return float(f"{value:.6g}")


def read(text):
    """The subcircuit header and its instances as sorted (name, model, nodes, parameters)."""
    header, devices, ends = None, [], 0
    for statement in statements(text):
        words = re.sub(r"\s*=\s*", "=", statement).split()
        if words[0] == ".subckt":
            assert header is None, "more than one .subckt"
            header = (words[1], tuple(words[2:]))
        elif words[0] == ".ends":
            ends += 1
        elif words[0].startswith("x"):
            plain = [word for word in words if "=" not in word]
            pairs = (word.split("=", 1) for word in words if "=" in word)
            parameters = tuple(sorted((key, parameter(value)) for key, value in pairs))
            devices.append((plain[0], plain[-1], tuple(plain[1:-1]), parameters))
        else:
            pytest.fail(f"unparsed netlist line: {statement}")
    assert header and ends == 1, "the netlist is not one subcircuit"
    return header, sorted(devices)


def statement_of(text, name):
    found = [statement for statement in statements(text) if statement.split()[0] == name]
    assert len(found) == 1, f"{len(found)} statements for {name}"
    return found[0]


def sized_m(sizes, cell):
    """The m that every sized instance of a cell must carry, copies included."""
    expected = {}
    for name, role, nodes, copies in netlist.entries(cell):
        if not role.startswith(netlist.CELL):
            sized = netlist.device(sizes, cell, role)
            if "m" in sized:
                expected[name] = sized["m"] * copies
    return expected


# ----------------------------------------------------------------------------
# Both back ends
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Plain and Hdl21 netlist paths of a cell, written once per module."""
    folder = tmp_path_factory.mktemp("backends")
    done = {}

    def write(cell):
        if cell not in done:
            plain = folder / "plain" / f"{cell}.spice"
            hdl21 = folder / "hdl21" / f"{cell}.spice"
            netlist.write(SIZES, cell, plain)
            hdl21_backend.write(SIZES, cell, hdl21)
            done[cell] = (plain, hdl21)
        return done[cell]

    return write


def test_same_devices(written):
    for cell in cells():
        plain, hdl21 = (read(path.read_text()) for path in written(cell))
        assert plain[1], f"{cell} has no devices"
        assert hdl21[0] == plain[0], cell
        assert hdl21[1] == plain[1], cell


def test_every_cell_written():
    assert {TRIM, FILTER} <= set(cells())


def test_copies_multiply_m(written):
    sizes = netlist.load(SIZES)
    expected = sized_m(sizes, TRIM)
    assert max(expected.values()) > 1, f"{TRIM} has no instance with copies"
    for path in written(TRIM):
        found = {name: dict(parameters)["m"] for name, model, nodes, parameters in read(path.read_text())[1]}
        assert found == expected, path


def test_filter_instances(written):
    expected = sorted((name, role[len(netlist.CELL):], tuple(nodes), ())
                      for name, role, nodes, copies in netlist.entries(FILTER))
    assert all(role.startswith(netlist.CELL) for name, role, nodes, copies in netlist.entries(FILTER))
    sizes = netlist.load(SIZES)
    for path in written(FILTER):
        header, devices = read(path.read_text())
        assert header == (FILTER, tuple(netlist.ports(sizes, FILTER))), path
        assert devices == expected, path
        for name, child, nodes, parameters in devices:
            assert len(nodes) == len(netlist.ports(sizes, child)), (path, name)


def test_no_mult_or_mf(written):
    for cell in cells():
        for path in written(cell):
            assert not re.search(r"\b(mult|mf)\s*=", path.read_text(), re.I), path


def test_kit_parameters_only(written):
    for cell in cells():
        for path in written(cell):
            for name, model, nodes, parameters in read(path.read_text())[1]:
                keys = {key for key, value in parameters}
                if model.startswith(KIT_PREFIX):
                    assert keys <= {"w", "l", "m"}, (path, name)
                else:
                    assert not keys, (path, name)


# ----------------------------------------------------------------------------
# Gm in ngspice
# ----------------------------------------------------------------------------

def gm_body(netlist_path):
    """The transconductor bench cut down to its Gm analysis."""
    body = bench.deck_body(BENCH, [netlist_path])
    parts = re.split(r"(?im)^\s*\.control\b.*$", body, maxsplit=1)
    assert len(parts) == 2, f"{BENCH.name} has no .control section"
    circuit, control = parts

    lines = [line.strip() for line in control.splitlines()]
    let = next((index for index, line in enumerate(lines) if re.match(r"let gm_us\s*=", line)), None)
    assert let is not None, f"{BENCH.name} computes no gm_us"
    ac = next((line for line in reversed(lines[:let]) if line.startswith("ac ")), None)
    assert ac, f"{BENCH.name} has no ac analysis before gm_us"
    return "\n".join([circuit.rstrip(), ".control", ac, lines[let], "print gm_us", ".endc"])


def test_gm_agrees(written, tmp_path):
    plain, hdl21 = written(CELL)
    gm = {}
    for label, path in (("plain", plain), ("hdl21", hdl21)):
        result = spice.run(gm_body(path), tmp_path / label, TT_27, params={"swing": 0}, want=("gm_us",))
        gm[label] = result.values["gm_us"]
    print(f"Gm at tt_27: plain {gm['plain']:.6g} uS, Hdl21 {gm['hdl21']:.6g} uS")
    assert gm["plain"] > 1
    assert gm["hdl21"] == pytest.approx(gm["plain"], rel=GM_REL)


def mim_pair():
    """Names of two trim array MIMs of one size, at m=1 and m=8."""
    sizes = netlist.load(SIZES)
    expected = sized_m(sizes, TRIM)
    by_size = {}
    for name, role, nodes, copies in netlist.entries(TRIM):
        sized = netlist.device(sizes, TRIM, role)
        if sized["model"] in netlist.KIT_CAP:
            by_size.setdefault((sized["w"], sized["l"], expected[name]), name)
    for (width, length, m), name in by_size.items():
        if m == 8 and (width, length, 1) in by_size:
            return by_size[(width, length, 1)], name
    pytest.fail(f"{TRIM} holds no MIM pair of one size at m=1 and m=8")


@pytest.mark.parametrize("label", BACKENDS)
def test_mim_multiplier(written, tmp_path, label):
    # Each MIM statement is kept as the back end wrote it, inside a
    # subcircuit whose ports are its two terminals.
    text = written(TRIM)[BACKENDS.index(label)].read_text()
    deck = []
    for node, name in zip(("one", "eight"), mim_pair()):
        statement = statement_of(text, name)
        terminals = statement.split()[1:3]
        deck += [f".subckt mim_{node} {' '.join(terminals)}", statement, ".ends",
                 f"x{node} {node} 0 mim_{node}", f"i{node} 0 {node} dc 0 ac 1"]

    # Capacitance from the AC voltage of a 1 A drive
    deck += [".options rshunt=1e12", ".control", f"ac lin 1 {MIM_HZ:g} {MIM_HZ:g}",
             f"let one_ff = 1e15/(2*pi*{MIM_HZ:g}*vm(one))",
             f"let eight_ff = 1e15/(2*pi*{MIM_HZ:g}*vm(eight))",
             "let mim_ratio = vm(one)/vm(eight)", "print one_ff eight_ff mim_ratio", ".endc"]
    result = spice.run("\n".join(deck), tmp_path / label, TT_27, want=("one_ff", "eight_ff", "mim_ratio"))
    values = result.values
    print(f"{label} MIM at m=1 {values['one_ff']:.5g} fF, at m=8 {values['eight_ff']:.5g} fF, "
          f"ratio {values['mim_ratio']:.5g}")
    assert values["one_ff"] > 1
    assert values["mim_ratio"] == pytest.approx(8, rel=MIM_REL)


def starting_point():
    """The start parameters, .nodeset and rshunt lines of the AC bench."""
    lines = [line.strip() for line in AC_BENCH.read_text().splitlines()
             if re.match(r"\s*\.(nodeset|options\s+rshunt|param\s+start_)", line, re.I)]
    assert any(line.lower().startswith(".nodeset") for line in lines), f"{AC_BENCH.name} has no .nodeset"
    assert any("rshunt" in line.lower() for line in lines), f"{AC_BENCH.name} sets no rshunt"
    return lines


def filter_body(paths):
    cells = [path.read_text() for path in paths]
    circuit = [
        # the trim pins at 0, which the trim nets' starts read as the code's bits
        ".param vin_cm=0 " + " ".join(f"b{bit}=0" for bit in range(netlist.BITS)),
        "vdd   vdd  0    {vdd}",
        *(f"vt{bit}   t{bit}   0    0" for bit in range(netlist.BITS)),
        "vinp  inp  vcm  dc 0 ac 0.5",
        "vinn  inn  vcm  dc 0 ac -0.5",
        f"clp   outp 0    {LOAD}",
        f"cln   outn 0    {LOAD}",
        "xdut  inp inn outp outn vcm t0 t1 t2 t3 vdd 0 gmc_lpf",
        *starting_point(),
    ]
    control = [
        ".control",
        "ac dec 20 10k 10meg",
        "let hdb = db(v(outp) - v(outn))",
        "meas ac base_db find hdb at=10k",
        "let hrel = hdb - base_db",
        "meas ac cutoff_hz when hrel=-3.0103",
        "print cutoff_hz",
        ".endc",
    ]
    return "\n".join(cells + circuit + control)


def test_filter_cutoff_agrees(written, tmp_path):
    cutoff = {}
    for index, label in enumerate(BACKENDS):
        paths = [written(cell)[index] for cell in FILTER_CELLS]
        result = spice.run(filter_body(paths), tmp_path / label, TT_27, want=("cutoff_hz",))
        cutoff[label] = result.values["cutoff_hz"]
    print(f"filter cutoff at tt_27, trim code 0: plain {cutoff['plain']:.6g} Hz, "
          f"Hdl21 {cutoff['hdl21']:.6g} Hz")
    assert 10e3 < cutoff["plain"] < 10e6
    assert cutoff["hdl21"] == pytest.approx(cutoff["plain"], rel=CUTOFF_REL)


# ----------------------------------------------------------------------------
# Venv and failures
# ----------------------------------------------------------------------------

def test_venv_packages():
    done = subprocess.run([str(venv_python()), "-c",
                           "from importlib.metadata import version; "
                           "print(version('hdl21'), version('sky130-hdl21'))"],
                          text=True, capture_output=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["7.0.0", "7.0.0"]


def test_missing_venv_wrapper(tmp_path):
    out = tmp_path / "out.spice"
    with pytest.raises(Hdl21Error, match=r"missing.*make venv-hdl21.*\.venv-hdl21"):
        hdl21_backend.write(SIZES, CELL, out, python=tmp_path / "venv" / "bin" / "python")
    assert not out.exists()


def test_missing_venv_make_target(tmp_path):
    done = subprocess.run(["make", "--no-print-directory", "netlist-hdl21",
                           f"HDL21_PYTHON={tmp_path / 'venv' / 'bin' / 'python'}",
                           f"HDL21_DIR={tmp_path / 'hdl21'}", f"PYTHON={sys.executable}"],
                          cwd=REPO, text=True, capture_output=True, timeout=120)
    assert done.returncode != 0
    assert "make venv-hdl21" in done.stderr and ".venv-hdl21" in done.stderr, done.stderr
    assert not (tmp_path / "hdl21").exists() or not any((tmp_path / "hdl21").iterdir())


@pytest.mark.parametrize("content, message", [
    (None,                         "no such file"),
    (b'{"gmc_transconductor": {', "not readable as JSON"),
    (b"",                          "not readable as JSON"),
    (b"[]",                        "not a table of cells"),
], ids=["missing", "truncated", "empty", "not a table"])
def test_bad_sizes_fail(tmp_path, content, message):
    sizes = tmp_path / "sizes.json"
    if content is not None:
        sizes.write_bytes(content)
    out = tmp_path / "out.spice"
    done = subprocess.run([str(venv_python()), str(WRITER), str(sizes), CELL, str(out)],
                          text=True, capture_output=True, timeout=120)
    assert done.returncode != 0
    assert message in done.stderr, done.stderr
    assert not out.exists()

    with pytest.raises(Hdl21Error, match=message):
        hdl21_backend.write(sizes, CELL, out)


def test_child_port_mismatch_fails(tmp_path):
    sizes = json.loads(SIZES.read_text())
    sizes[TRIM]["ports"] = sizes[TRIM]["ports"][:-1]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    out = tmp_path / "out.spice"
    with pytest.raises(Hdl21Error, match=rf"xtrim: 10 nodes for the 9 ports of {TRIM}"):
        hdl21_backend.write(path, FILTER, out)
    assert not out.exists()


def test_package_never_imports_hdl21():
    code = ("import sys, akitune, akitune.netlist, akitune.hdl21_backend, akitune.bench, akitune.spice; "
            "print(sorted(name for name in sys.modules if 'hdl21' in name and name != 'akitune.hdl21_backend'))")
    done = subprocess.run([sys.executable, "-c", code], cwd=REPO, text=True, capture_output=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "[]"
