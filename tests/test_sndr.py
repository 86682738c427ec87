# ------------------------------------------------------------------
# test_sndr.py  tests of the SNDR measurement
# ------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

import script_runs

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sndr  # noqa: E402

SAMPLES = 1024
CYCLES = 127


def write(path, values):
    path.write_text("".join(f"{value:.12g}\n" for value in values))
    return str(path)


def sine(amplitude=0.5, cycles=CYCLES):
    n = np.arange(SAMPLES)
    return amplitude * np.sin(2 * np.pi * cycles * n / SAMPLES + 0.3)


def test_white_noise(tmp_path):
    noise = np.random.default_rng(7).normal(0.0, 1e-4, SAMPLES)
    figures = sndr.measure(write(tmp_path / "r.txt", sine() + noise), SAMPLES, CYCLES)
    expected = 20 * math.log10(0.5 / math.sqrt(2) / np.std(noise))
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.3)
    assert figures["signal_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_third_harmonic(tmp_path):
    n = np.arange(SAMPLES)
    record = sine() + 0.5e-3 * np.sin(2 * np.pi * 3 * CYCLES * n / SAMPLES)
    figures = sndr.measure(write(tmp_path / "r.txt", record), SAMPLES, CYCLES)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.05)


def test_offset_is_not_noise(tmp_path):
    figures = sndr.measure(write(tmp_path / "r.txt", sine() + 0.3 + 1e-3 * sine(cycles=5)), SAMPLES, CYCLES)
    assert figures["sndr_db"] == pytest.approx(20 * math.log10(0.5 / 0.5e-3), abs=0.05)


def test_half_amplitude_loses_six_db(tmp_path):
    noise = np.random.default_rng(3).normal(0.0, 1e-4, SAMPLES)
    full = sndr.measure(write(tmp_path / "a.txt", sine(0.5) + noise), SAMPLES, CYCLES)
    half = sndr.measure(write(tmp_path / "b.txt", sine(0.25) + noise), SAMPLES, CYCLES)
    assert full["sndr_db"] - half["sndr_db"] == pytest.approx(6.02, abs=0.05)


def test_signal_in_the_wrong_bin_fails(tmp_path):
    with pytest.raises(sndr.MeasureError):
        sndr.measure(write(tmp_path / "r.txt", sine(cycles=131)), SAMPLES, CYCLES)


def test_short_record_fails(tmp_path):
    with pytest.raises(sndr.MeasureError):
        sndr.measure(write(tmp_path / "r.txt", sine()[:-1]), SAMPLES, CYCLES)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("0.1\nabc\n" + "0.0\n" * (SAMPLES - 2))
    with pytest.raises(sndr.MeasureError):
        sndr.measure(str(path), SAMPLES, CYCLES)


def test_missing_record_fails(tmp_path):
    with pytest.raises(sndr.MeasureError):
        sndr.measure(str(tmp_path / "none.txt"), SAMPLES, CYCLES)


def test_cycles_sharing_a_factor_fail(tmp_path):
    with pytest.raises(sndr.MeasureError):
        sndr.measure(write(tmp_path / "r.txt", sine(cycles=128)), SAMPLES, 128)


def test_command_line(tmp_path):
    path = write(tmp_path / "r.txt", sine() + 0.5e-3 * sine(cycles=5))
    values = script_runs.figures(ROOT / "benches" / "sndr.py", path, "--samples", SAMPLES, "--cycles", CYCLES)
    assert values["sndr_db"] == pytest.approx(20 * math.log10(0.5 / 2.5e-4), abs=0.05)
    message = script_runs.refusal(ROOT / "benches" / "sndr.py", tmp_path / "none.txt",
                                  "--samples", SAMPLES, "--cycles", CYCLES)
    assert "cannot read" in message
