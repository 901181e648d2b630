# ============================================================================
# test_card.py   bench runs with res_xhigh_po scaled by the card
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from akitune import bench, card, spice

ROOT  = Path(__file__).resolve().parents[1]
FF    = spice.Corner("ff_125", "ff", 1.8, 125.0, "low", "low")
DECK  = ROOT / "benches" / "bias.sp"


def header(folder, corner=FF):
    lines = ["* header as signoff writes it", *spice.model_lines(corner), f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def environment(folder, scale="0.8"):
    return {**os.environ, "SIGNOFF_HEADER": str(header(folder)),
            "SIGNOFF_NETLIST": str(ROOT / "netlist" / "gmc_bias.spice"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_RES_SCALE": scale}


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def test_one_resistor_file_is_swapped(tmp_path):
    lines = card.scaled_header(header(tmp_path).read_text(), 0.8, tmp_path)
    swapped = [line for line in lines if "parameters_res_" in line]
    assert len(swapped) == 1 and "scaled_parameters_res_low.spice" in swapped[0]
    text = (tmp_path / "scaled_parameters_res_low.spice").read_text()
    assert "{(2000.0+corner_factor*-300.0)*0.8}" in text


@pytest.mark.parametrize("copies", [0, 2])
def test_header_needs_exactly_one_resistor_file(tmp_path, copies):
    lines = [line for line in header(tmp_path).read_text().splitlines() if "parameters_res_" not in line]
    resistor = next(line for line in header(tmp_path).read_text().splitlines() if "parameters_res_" in line)
    with pytest.raises(spice.SpiceError, match=f"{copies} resistor parameter files"):
        card.scaled_header("\n".join(lines + [resistor] * copies), 0.8, tmp_path)


@pytest.mark.parametrize("scale", [0, -0.8, 12])
def test_scale_out_of_range_fails(tmp_path, scale):
    with pytest.raises(spice.SpiceError, match="out of range"):
        card.scaled_header(header(tmp_path).read_text(), scale, tmp_path)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_card_run_equals_a_second_simulation(tmp_path):
    printed = card.run(DECK, environment(tmp_path / "card"))
    values = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in printed}
    second = spice.run(bench.deck_body(DECK, [ROOT / "netlist" / "gmc_bias.spice"]), tmp_path / "second", FF,
                       res_scale=0.8, want=("core_ua",)).values["core_ua"]
    nominal = spice.run(bench.deck_body(DECK, [ROOT / "netlist" / "gmc_bias.spice"]), tmp_path / "nominal", FF,
                        want=("core_ua",)).values["core_ua"]
    assert values["core_ua"] == pytest.approx(second, rel=1e-3)
    assert values["core_ua"] > 1.3 * nominal


@pytest.mark.parametrize("missing", card.NEEDED)
def test_missing_environment_fails(tmp_path, missing):
    env = environment(tmp_path)
    del env[missing]
    with pytest.raises(spice.SpiceError, match=missing):
        card.run(DECK, env)


def test_garbled_scale_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not a number"):
        card.run(DECK, environment(tmp_path, "eighty"))


def test_failing_deck_exits_nonzero(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(DECK.read_text().replace("xdut     vbn   vbp  vdd   0     gmc_bias",
                                               "xdut     vbn   vbp  vdd   gmc_bias"))
    done = subprocess.run([sys.executable, "-m", "akitune.card", str(broken)], cwd=ROOT,
                          env=environment(tmp_path), capture_output=True, text=True)
    assert done.returncode == 1 and done.stderr.startswith("card:")
