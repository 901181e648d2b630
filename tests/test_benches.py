# ============================================================================
# test_benches.py   testbench references and the drawn bias in operation
# ============================================================================

import re
from pathlib import Path

import pytest

from akitune import bench, margin, netlist, spice

ROOT    = Path(__file__).resolve().parents[1]
SIZES   = netlist.load(ROOT / "design" / "gmc_lpf" / "sizes.json")
CORNERS = {corner.name: corner for corner in spice.corners(ROOT / "signoff" / "gmc_lpf.limits.toml")}


def instance(deck, name):
    line = re.search(rf"(?m)^{name}\s+.*$", (ROOT / deck).read_text())[0]
    return {key: value for key, value in re.findall(r"\b([wlm])=(\S+)", line)}


def sized(cell, role, copies=None):
    device = netlist.device(SIZES, cell, role)
    return {"w": f"{device['w']:g}", "l": f"{device['l']:g}", "m": copies or str(device["m"])}


# ----------------------------------------------------------------------------
# References sized like what they copy
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("deck", ["benches/bias.sp", "benches/startup.sp", "benches/compare/core_current.sp",
                                  "benches/powerup.sp"])
def test_core_probe_copies_the_core_diode(deck):
    assert instance(deck, "xprobe") == sized("gmc_bias", "core_diode")


@pytest.mark.parametrize("deck", ["benches/transconductor.sp", "benches/compare/pair_range.sp",
                                  "benches/compare/cell_gm.sp"])
def test_reference_diodes_copy_their_devices(deck):
    assert instance(deck, "xrn") == sized("gmc_transconductor", "tail")
    assert instance(deck, "xrp") == sized("gmc_transconductor", "load")
    assert instance(deck, "xrc") == sized("gmc_bias", "cascode_diode")


def test_report_replica_copies_one_load_side():
    assert instance("benches/size/cell.sp", "xsink") == sized("gmc_transconductor", "tail", "{tail_units}")
    assert instance("benches/size/cell.sp", "xrepl") == sized("gmc_transconductor", "load")
    assert instance("benches/size/cell.sp", "xrepc") == sized("gmc_transconductor", "cascode")


def test_deck_common_modes_follow_the_sizes():
    for deck in ("benches/transconductor.sp", "benches/size/cell.sp"):
        assert float(re.search(r"\bvcm=(\S+)", (ROOT / deck).read_text())[1]) == SIZES["common_mode_v"]


# ----------------------------------------------------------------------------
# Bias in operation
# ----------------------------------------------------------------------------

# A start-up that stays on holds the core at its own current, which then no
# longer follows the resistor. This was seen with a one-unit sense device.
@pytest.mark.parametrize("corner", ["ss_m40", "tt_27", "ff_125"])
def test_core_current_follows_the_resistor(tmp_path, corner):
    body = bench.deck_body(ROOT / "benches" / "bias.sp", [ROOT / "netlist" / "gmc_bias.spice"])
    nominal = spice.run(body, tmp_path / "nominal", CORNERS[corner], want=("core_ua",)).values["core_ua"]
    higher = spice.run(body, tmp_path / "higher", CORNERS[corner], res_scale=1.5,
                       want=("core_ua",)).values["core_ua"]
    assert higher / nominal < 0.8


def test_startup_device_is_off_in_operation(tmp_path):
    body = bench.deck_body(ROOT / "benches" / "bias.sp", [ROOT / "netlist" / "gmc_bias.spice"])
    body = body.replace("print core_ua idd_ua vbn_v vbp_v", "print core_ua idd_ua vbn_v vbp_v\nshow m : id vds vdsat")
    for name in ("ss_m40", "ff_125"):
        log = spice.run(body, tmp_path / name, CORNERS[name]).log
        currents = {device: row["id"] for device, row in margin.columns(log)}
        startup = next(value for device, value in currents.items() if device.startswith("m.xdut.xm5."))
        core = next(value for device, value in currents.items() if device.startswith("m.xdut.xm1."))
        assert abs(startup) < 1e-3 * abs(core)


# ----------------------------------------------------------------------------
# Margin reader over several instances
# ----------------------------------------------------------------------------

def test_margin_takes_the_least_over_prefixes(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("""     device m.xa.xm1.msky130_fd m.xb.xm1.msky130_fd m.xc.xm1.msky130_fd
      model             nshort             nshort             nshort
         id              1e-06              1e-06              1e-06
        vds                0.5                0.3                0.1
      vdsat                0.1                0.1                0.1
""")
    assert margin.main(["--prefix", "m.xa.", "--prefix", "m.xb.", str(log)]) == 0
    assert "sat_margin_mv = 200" in capsys.readouterr().out
    assert margin.main(["--prefix", "m.xb.", "--prefix", "m.xa.", str(log)]) == 0
    assert "sat_margin_mv = 200" in capsys.readouterr().out
    assert margin.main(["--prefix", "m.xd.", str(log)]) == 1


# ----------------------------------------------------------------------------
# Kit geometries inside their model bins
# ----------------------------------------------------------------------------

def geometries():
    found = set()
    for cell, table in SIZES.items():
        if cell in netlist.TOPOLOGY:
            for role in table:
                if role != "ports":
                    device = netlist.device(SIZES, cell, role)
                    if device["model"] in netlist.KIT_MOS:
                        found.add((device["model"], device["w"], device["l"]))
    return sorted(found)


# The kit's own init file skips BSIM4's parameter check. A 0.42/20 pfet passed
# that way, but its bin gives a negative Pclm at ss, which the check refuses.
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_every_sized_transistor_passes_the_model_check(tmp_path, corner):
    lines = ["vg g 0 0.9", "vd d 0 0.9"]
    for index, (model, width, length) in enumerate(geometries()):
        lines.append(f"x{index} d g 0 0 {model} w={width:g} l={length:g}")
    body = "\n".join(lines + [".control", "op", ".endc"])
    spice.run(body, tmp_path, CORNERS[corner], check_models=True)


def test_model_check_refuses_the_long_pullup(tmp_path):
    body = "vg g 0 0\nx1 d g 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=20\nvd d 0 0\n.control\nop\n.endc"
    with pytest.raises(spice.SpiceError, match="Pclm"):
        spice.run(body, tmp_path, CORNERS["ss_m40"], check_models=True)


# ----------------------------------------------------------------------------
# Power-up of the whole filter
# ----------------------------------------------------------------------------

FILTER_CELLS = ("gmc_transconductor", "gmc_cmfb", "gmc_bias", "gmc_vcm", "gmc_trim_array", "gmc_lpf")


def test_powerup_reads_the_settled_filter_and_the_bias_core(tmp_path):
    body = bench.deck_body(ROOT / "benches" / "powerup.sp", [ROOT / "netlist" / f"{cell}.spice" for cell in FILTER_CELLS])
    values = spice.run(body, tmp_path / "powerup", CORNERS["tt_27"],
                       want=("outp_v", "outn_v", "xp_v", "xn_v", "vcm_v", "life_mv", "core_ua")).values
    # the life figure is the largest of the four distances
    distances = [abs(values[name] - values["vcm_v"]) for name in ("outp_v", "outn_v", "xp_v", "xn_v")]
    assert values["life_mv"] == pytest.approx(1000 * max(distances), abs=1e-3)
    assert values["life_mv"] < 20
    # the replica reads what the bias bench's probe reads from the same core in DC
    bias = bench.deck_body(ROOT / "benches" / "bias.sp", [ROOT / "netlist" / "gmc_bias.spice"])
    core = spice.run(bias, tmp_path / "bias", CORNERS["tt_27"], want=("core_ua",)).values["core_ua"]
    assert values["core_ua"] == pytest.approx(core, rel=0.01)
