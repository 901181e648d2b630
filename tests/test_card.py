# ============================================================================
# test_card.py   bench runs with res_xhigh_po scaled by the card
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from akitune import bench, card, margin, spice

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


# ----------------------------------------------------------------------------
# Parameters, margins and the held code
# ----------------------------------------------------------------------------

AC    = ROOT / "benches" / "ac.sp"
OP    = ROOT / "benches" / "op.sp"
TT    = spice.Corner("tt_27", "tt", 1.8, 27.0, "typ", "typ")
LPF   = ["gmc_transconductor", "gmc_cmfb", "gmc_bias", "gmc_vcm", "gmc_trim_array", "gmc_lpf"]


def lpf_netlist(folder):
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join((ROOT / "netlist" / f"{cell}.spice").read_text() for cell in LPF))
    return path


def lpf_environment(folder, corner, scale=None, params=()):
    lines = ["* header as signoff writes it", *spice.model_lines(corner), f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}", *(f".param {name}={value}" for name, value in params)]
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    env = {**os.environ, "SIGNOFF_HEADER": str(path), "SIGNOFF_NETLIST": str(lpf_netlist(folder)),
           "SIGNOFF_DIR": str(folder)}
    return env | ({"SIGNOFF_RES_SCALE": scale} if scale else {})


def test_header_parameters_win_over_the_decks(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* parameter order\n.param width=1\nr1 a 0 {width}\nv1 a 0 1\n"
                    ".control\nop\nlet width_now = -i(v1)\nprint width_now\n.endc\n.end\n")
    env = lpf_environment(tmp_path, FF, scale="0.8", params=[("width", 4)])
    env["SIGNOFF_NETLIST"] = str(ROOT / "netlist" / "gmc_bias.spice")
    printed = card.run(deck, env)
    assert float(card.value_of(printed, "width_now")) == pytest.approx(0.25)


@pytest.mark.parametrize("count", [0, 2])
def test_header_needs_one_temperature(count):
    with pytest.raises(spice.SpiceError, match=f"{count} .temp lines"):
        card.with_temperature([".param vdd=1.8"] + [".temp 27"] * count, -40)


@pytest.mark.parametrize("text, corner", [("parameters_res_nom.spice", "typ"), ("parameters_res_low.spice", "low"),
                                          ("parameters_res_high.spice", "high")])
def test_resistor_corner_from_header(text, corner):
    assert card.resistor_corner(f'.include "/kit/{text}"') == corner


@pytest.mark.parametrize("text", ["", "parameters_res_nokit.spice", "parameters_res_low.spice parameters_res_high.spice"])
def test_unreadable_resistor_corner_fails(text):
    with pytest.raises(spice.SpiceError, match="resistor corner"):
        card.resistor_corner(text)


@pytest.mark.parametrize("printed, match", [([], "0 times"), (["trim_code = 3", "trim_code = 4"], "2 times"),
                                            (["trim_code = three"], "not a number")])
def test_missing_twice_or_garbled_value_fails(printed, match):
    with pytest.raises(spice.SpiceError, match=match):
        card.value_of(printed, "trim_code")


def test_margin_equals_the_margin_command(tmp_path):
    prefixes = ["m.xdut.xgin.", "m.xdut.xcmx."]
    printed = card.run(OP, lpf_environment(tmp_path, FF, scale="0.8"), margins=prefixes)
    log = (tmp_path / "card.log").read_text()
    worst = min(margin.smallest(log, prefix) for prefix in prefixes)[0]
    assert card.value_of(printed, "sat_margin_mv") == pytest.approx(1000 * worst, rel=1e-5)
    assert 20 < card.value_of(printed, "sat_margin_mv") < 400


def test_margin_under_no_device_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no device under m.xdut.xnone."):
        card.run(OP, lpf_environment(tmp_path, FF, scale="0.8"), margins=["m.xdut.xnone."])


def test_held_card_equals_a_second_simulation(tmp_path):
    printed = card.run_held(AC, lpf_environment(tmp_path / "held", TT))
    code = int(card.value_of(printed, "trim_code"))
    # the card's coefficient by hand: tc1 = -1.47e-3 - 5e-7 * 2000, tc2 = 2.7e-6 about 25 C
    hand = {temp: (1 - 2.47e-3 * (temp - 25) + 2.7e-6 * (temp - 25) ** 2) / (1 - 2.47e-3 * 2 + 2.7e-6 * 4)
            for temp in (-40, 125)}
    assert card.value_of(printed, "held_cold_scale") == pytest.approx(hand[-40], rel=1e-4)
    assert card.value_of(printed, "held_hot_scale") == pytest.approx(hand[125], rel=1e-4)
    body = bench.deck_body(AC, [lpf_netlist(tmp_path)]) + f"\n.param code_in={code}\n"
    cold = spice.Corner("tt_m40", "tt", 1.8, -40.0, "typ", "typ")
    second = spice.run(body, tmp_path / "second", cold, res_scale=hand[-40], want=("cutoff_hz", "trim_code")).values
    assert second["trim_code"] == code
    assert card.value_of(printed, "held_cold_card_hz") == pytest.approx(second["cutoff_hz"], rel=1e-3)
    # a higher resistance lowers the bias current and the cutoff, so cold reads low and hot high
    assert card.value_of(printed, "held_cold_card_hz") < 0.95e6 < 1.05e6 < card.value_of(printed, "held_hot_card_hz")


def test_held_without_header_fails(tmp_path):
    env = lpf_environment(tmp_path, TT)
    del env["SIGNOFF_HEADER"]
    with pytest.raises(spice.SpiceError, match="SIGNOFF_HEADER"):
        card.run_held(AC, env)


# ----------------------------------------------------------------------------
# Crossings and distortion
# ----------------------------------------------------------------------------

SS = spice.Corner("ss_m40", "ss", 1.8, -40.0, "high", "high")
TONE = ROOT / "tests" / "cases" / "thd" / "cubic.sp"


@pytest.mark.parametrize("passives", ["low", "high"])
def test_crossing_swaps_the_four_passive_files(tmp_path, passives):
    text = card.crossed_header(header(tmp_path, SS).read_text(), passives)
    named = [line for line in text.splitlines() if "parameters_res_" in line or "parameters_cap_" in line
             or "/rescap/res_" in line]
    assert len(named) == 4
    assert all(f"_{passives}" in line and f"_{'high' if passives == 'low' else 'low'}" not in line
               for line in named)
    assert text.count(".include") == header(tmp_path, SS).read_text().count(".include")


def test_crossing_needs_every_passive_file(tmp_path):
    lines = [line for line in header(tmp_path, SS).read_text().splitlines() if "parameters_cap_" not in line]
    with pytest.raises(spice.SpiceError, match="3 passive corner files"):
        card.crossed_header("\n".join(lines), "low")


@pytest.mark.parametrize("passives", ["typical", "", "nokit"])
def test_crossing_to_an_unknown_corner_fails(tmp_path, passives):
    with pytest.raises(spice.SpiceError, match="neither low nor high"):
        card.crossed_header(header(tmp_path, SS).read_text(), passives)


def test_crossing_run_equals_a_second_simulation(tmp_path):
    environ = {**environment(tmp_path / "cross"), "SIGNOFF_HEADER": str(header(tmp_path / "cross", SS))}
    del environ["SIGNOFF_RES_SCALE"]
    printed = card.run(DECK, environ, passives="low")
    crossed = card.value_of(printed, "core_ua")
    crossing = spice.Corner("ss_m40_low", "ss", 1.8, -40.0, "low", "low")
    second = spice.run(bench.deck_body(DECK, [ROOT / "netlist" / "gmc_bias.spice"]), tmp_path / "second",
                       crossing, want=("core_ua",)).values["core_ua"]
    plain = spice.run(bench.deck_body(DECK, [ROOT / "netlist" / "gmc_bias.spice"]), tmp_path / "plain",
                      SS, want=("core_ua",)).values["core_ua"]
    assert crossed == pytest.approx(second, rel=1e-4)
    # low resistance raises the constant-gm current
    assert crossed > 1.2 * plain


def test_card_reads_the_tone_it_ran(tmp_path):
    environ = {**environment(tmp_path / "tone"), "SIGNOFF_NETLIST": str(ROOT / "netlist" / "gmc_vcm.spice")}
    printed = card.run(TONE, environ, thd=True)
    assert card.value_of(printed, "thd_pct") == pytest.approx(card.value_of(printed, "thd_fourier_pct"), rel=0.01)
    assert card.value_of(printed, "thd_pct") > 0.1


def test_card_without_its_tone_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="thd: cannot read"):
        card.run(DECK, environment(tmp_path / "silent"), thd=True)
