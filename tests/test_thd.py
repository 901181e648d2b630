# ============================================================================
# test_thd.py   harmonic distortion of transient waveforms
# ============================================================================

import functools
import math
import os
import random
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from akitune import card
from akitune.thd import ThdError, fourier_table, harmonics, main, read_waveform, thd_percent

CASES   = Path(__file__).resolve().parent / "cases" / "thd"
ROOT    = Path(__file__).resolve().parent.parent


@functools.cache
def cubic():
    """Waveform and log of one ngspice run of cubic.sp, a 100 kHz sine through a cubic source and an RC."""
    folder = Path(tempfile.mkdtemp(prefix="akitune_cubic_"))
    _, log = card.simulate((CASES / "cubic.sp").read_text(), folder, "cubic", os.environ)
    return folder / "tran.txt", folder / "cubic.log"

FREQUENCY = 100e3
PERIOD    = 1 / FREQUENCY


def tone(amplitudes, periods=3.0, per_period=500, offset=0.0):
    """Uniform samples of offset plus sum of amplitude * sin(order * w * t + order)."""
    count = round(periods * per_period)
    step = PERIOD / per_period
    return [(k * step, offset + sum(amplitude * math.sin(2 * math.pi * order * FREQUENCY * k * step + order)
                                    for order, amplitude in amplitudes.items()))
            for k in range(count + 1)]


def write(path, points):
    path.write_text("".join(f" {time:.8e} {value:.8e} \n" for time, value in points))
    return path


def fixture_log():
    return cubic()[1].read_text()


# ----------------------------------------------------------------------------
# Harmonics of synthetic tones
# ----------------------------------------------------------------------------

def test_pure_tone():
    amplitudes = harmonics(tone({1: 0.1}), FREQUENCY)
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-9)
    assert thd_percent(amplitudes) < 1e-4


@pytest.mark.parametrize("third", [0.01, 0.003])
def test_third_harmonic(third):
    amplitudes = harmonics(tone({1: 1.0, 3: third}), FREQUENCY)
    assert amplitudes[2] / amplitudes[0] == pytest.approx(third, rel=1e-3)
    assert thd_percent(amplitudes) == pytest.approx(100 * third, rel=1e-3)


def test_second_third_and_fifth():
    ratios = {2: 0.002, 3: 0.01, 5: 0.0005}
    amplitudes = harmonics(tone({1: 0.2, **{order: 0.2 * ratio for order, ratio in ratios.items()}},
                                offset=0.6), FREQUENCY)
    for order, ratio in ratios.items():
        assert amplitudes[order - 1] / amplitudes[0] == pytest.approx(ratio, rel=1e-3)
    assert amplitudes[3] / amplitudes[0] < 1e-9
    assert thd_percent(amplitudes) == pytest.approx(100 * math.hypot(*ratios.values()), rel=1e-3)


def test_uneven_steps_are_interpolated():
    generator = random.Random(7)
    times = [0.0]
    while times[-1] < 2 * PERIOD:
        times.append(times[-1] + PERIOD / 1000 * generator.uniform(0.5, 1.5))
    points = [(time, math.sin(2 * math.pi * FREQUENCY * time) + 0.01 * math.sin(6 * math.pi * FREQUENCY * time))
              for time in times]
    amplitudes = harmonics(points, FREQUENCY)
    assert amplitudes[2] / amplitudes[0] == pytest.approx(0.01, rel=1e-2)


def test_only_the_last_period_counts():
    early = [(time, 5 * value) for time, value in tone({1: 1.0, 2: 0.5}, periods=1)][:-1]
    late = [(time + PERIOD, value) for time, value in tone({1: 1.0}, periods=1)]
    assert thd_percent(harmonics(early + late, FREQUENCY)) < 1e-4


# ----------------------------------------------------------------------------
# Window limits
# ----------------------------------------------------------------------------

def test_exactly_one_period_is_enough():
    assert harmonics(tone({1: 1.0}, periods=1, per_period=200), FREQUENCY)[0] == pytest.approx(1.0)


def test_shorter_than_one_period_fails():
    with pytest.raises(ThdError, match="under one period"):
        harmonics(tone({1: 1.0}, periods=0.999, per_period=1000), FREQUENCY)


def test_hundred_points_in_the_last_period_are_enough():
    assert harmonics(tone({1: 1.0}, periods=1, per_period=99), FREQUENCY)[0] == pytest.approx(1.0, rel=1e-9)


def test_too_few_points_in_the_last_period_fails():
    with pytest.raises(ThdError, match="99 samples"):
        harmonics(tone({1: 1.0}, periods=2, per_period=98), FREQUENCY)


def test_flat_waveform_fails():
    with pytest.raises(ThdError, match="fundamental"):
        harmonics(tone({}, offset=0.6), FREQUENCY)


@pytest.mark.parametrize("amplitude, fails", [(2e-9, False), (0.5e-9, True)])
def test_fundamental_against_offset(amplitude, fails):
    points = tone({1: amplitude}, offset=1.0)
    if fails:
        with pytest.raises(ThdError, match="fundamental"):
            harmonics(points, FREQUENCY)
    else:
        assert harmonics(points, FREQUENCY)[0] == pytest.approx(amplitude, rel=1e-3)


def test_thd_needs_two_harmonics():
    assert thd_percent([1.0, 0.03, 0.04]) == pytest.approx(5.0)
    with pytest.raises(ThdError):
        thd_percent([1.0])


# ----------------------------------------------------------------------------
# Reading waveforms
# ----------------------------------------------------------------------------

def test_reads_wrdata_file():
    points = read_waveform(cubic()[0])
    assert len(points) == 1501
    assert points[0][0] == 0.0
    assert points[-1][0] == pytest.approx(30e-6)


def test_name_line_is_skipped(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("time vd\n 0 0.1\n 1e-6 0.2\n")
    assert read_waveform(path) == [(0.0, 0.1), (1e-6, 0.2)]


@pytest.mark.parametrize("text, reason", [
    ("",                                    "no samples"),
    (" 0 0.1\n 1e-6 0.2x\n",               "not two numbers"),
    (" 0 0.1\n 1e-6\n",                    "1 columns"),
    (" 0 0.1\n 1e-6 0.2 0.3\n",            "3 columns"),
    (" 0 0.1\n 1e-6 nan\n",                "not finite"),
    (" 0 0.1\n 1e-6 0.2\n 1e-6 0.3\n",     "does not advance"),
    (" 0 0.1\n 2e-6 0.2\n 1e-6 0.3\n",     "does not advance"),
])
def test_bad_waveform_fails(tmp_path, text, reason):
    path = tmp_path / "tran.txt"
    path.write_text(text)
    with pytest.raises(ThdError, match=reason):
        read_waveform(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ThdError, match="cannot read"):
        read_waveform(tmp_path / "tran.txt")


# ----------------------------------------------------------------------------
# ngspice Fourier table
# ----------------------------------------------------------------------------

def test_fixture_table_matches_own_dft():
    magnitudes, printed = fourier_table(fixture_log(), "vd", FREQUENCY)
    assert sorted(magnitudes) == [0, 1, 2, 3, 4, 5]
    assert magnitudes[3] == pytest.approx(0.000983026)
    assert printed == pytest.approx(0.999181)

    own = thd_percent(harmonics(read_waveform(cubic()[0]), FREQUENCY))
    assert own == pytest.approx(printed, rel=0.02)
    assert thd_percent([magnitudes[order] for order in range(1, 6)]) == pytest.approx(printed, rel=0.01)


def test_missing_table_fails():
    with pytest.raises(ThdError, match="no Fourier table for vout"):
        fourier_table(fixture_log(), "vout")


def test_repeated_table_fails():
    text = fixture_log()
    table = text[text.index("Fourier analysis"):text.index("Note: Simulation")]
    with pytest.raises(ThdError, match="2 Fourier tables"):
        fourier_table(text + table, "vd")


def test_swapped_rows_fail():
    lines = fixture_log().splitlines()
    second = next(index for index, line in enumerate(lines) if line.startswith(" 2 "))
    lines[second], lines[second + 1] = lines[second + 1], lines[second]
    with pytest.raises(ThdError, match="harmonic 3 where 2 belongs"):
        fourier_table("\n".join(lines), "vd")


@pytest.mark.parametrize("old, new, reason", [
    ("0.000983026 169.323",  "0.000983026 nan",      "unreadable row"),
    ("0.000983026 169.323",  "0.000983026",          "unreadable row"),
    ("THD: 0.999181 %",      "THD: -nan %",          "THD"),
    ("No. Harmonics: 6",     "No. Harmonics: 7",     "unreadable row"),
    ("-------- ---------",   "Harmonic ---------",   "not laid out"),
    ("300000",               "310000",               "310000 Hz"),
])
def test_garbled_table_fails(old, new, reason):
    with pytest.raises(ThdError, match=reason):
        fourier_table(fixture_log().replace(old, new), "vd")


def test_table_at_another_frequency_fails():
    with pytest.raises(ThdError, match="not 50000 Hz"):
        fourier_table(fixture_log(), "vd", 50e3)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_cli_fixture(capsys):
    assert main(["--frequency", "100k", str(cubic()[0]), str(cubic()[1])]) == 0
    found = figures(capsys.readouterr().out)
    assert list(found) == ["thd_pct", "hd2_pct", "hd3_pct", "hd4_pct", "hd5_pct", "fundamental_mv",
                           "thd_fourier_pct"]
    assert found["thd_pct"] == pytest.approx(found["thd_fourier_pct"], rel=0.02)
    assert found["hd3_pct"] == pytest.approx(0.956294, rel=1e-3)
    assert found["fundamental_mv"] == pytest.approx(102.795, rel=1e-4)


def test_cli_without_log(capsys):
    assert main(["--frequency", "0.1meg", "--harmonics", "3", str(cubic()[0])]) == 0
    assert list(figures(capsys.readouterr().out)) == ["thd_pct", "hd2_pct", "hd3_pct", "fundamental_mv"]


def test_cli_missing_file():
    done = subprocess.run([sys.executable, "-m", "akitune.thd", "missing/tran.txt"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("thd: cannot read missing/tran.txt")


@pytest.mark.parametrize("arguments, reason", [
    (["--frequency", "100q"],   "not a number"),
    (["--harmonics", "1"],      "nothing to measure"),
    (["--harmonics", "6"],      "stops at harmonic 5"),
])
def test_cli_bad_arguments(capsys, arguments, reason):
    assert main(arguments + [str(cubic()[0]), str(cubic()[1])]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("thd: ") and reason in captured.err


def test_cli_table_disagreeing_with_itself(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(fixture_log().replace("THD: 0.999181 %", "THD: 1.02 %"))
    assert main([str(cubic()[0]), str(log)]) == 1
    assert "its harmonics give 0.99918" in capsys.readouterr().err
