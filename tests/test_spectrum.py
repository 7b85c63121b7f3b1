# ============================================================================
# test_spectrum.py   tests of the SNDR, SFDR and ENOB figures
# ============================================================================
import math
import os
import subprocess
import sys

import numpy
import pytest
from printed import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "spectrum.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import spectrum  # noqa: E402

SAMPLES    = 4096
CYCLES     = 2039
IDEAL_SNDR = 6.02 * 10 + 1.76


def sine_codes(amplitude, harmonics=None, sigma=0.0, samples=SAMPLES, cycles=CYCLES, seed=11):
    """Codes of an ideal 10-bit quantiser, harmonics as {order: amplitude}."""
    phase = 2 * numpy.pi * cycles * numpy.arange(samples) / samples
    x = 511.5 + amplitude * numpy.sin(phase)
    for order, size in (harmonics or {}).items():
        x += size * numpy.sin(order * phase)
    if sigma:
        x += numpy.random.default_rng(seed).normal(0.0, sigma, samples)
    return numpy.clip(numpy.round(x), 0, 1023).astype(int)


def write_sine(path, codes):
    with open(path, "w") as handle:
        handle.write("# code\n")
        handle.writelines(f"{code}\n" for code in codes)


def run(path, cycles=CYCLES, extra=()):
    command = [sys.executable, SCRIPT, str(path), "--cycles", str(cycles)] + [str(arg) for arg in extra]
    return subprocess.run(command, capture_output=True, text=True)


def measure(tmp_path, codes, cycles=CYCLES):
    path = tmp_path / "sine.txt"
    write_sine(path, codes)
    result = run(path, cycles)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_ideal_full_scale(tmp_path):
    values = measure(tmp_path, sine_codes(512))
    assert values["sndr_db"] == pytest.approx(61.96, abs=0.1)
    assert values["enob_bits"] == pytest.approx(10.0, abs=0.02)
    assert values["sfdr_db"] > 70


def test_minus_one_dbfs(tmp_path):
    full = measure(tmp_path, sine_codes(512))
    lower = measure(tmp_path, sine_codes(512 * 10 ** (-1 / 20)))
    assert lower["sndr_db"] == pytest.approx(IDEAL_SNDR - 1, abs=0.1)
    assert full["sndr_db"] - lower["sndr_db"] == pytest.approx(1.0, abs=0.1)


def test_half_amplitude_is_six_db_down(tmp_path):
    values = measure(tmp_path, sine_codes(256))
    assert values["sndr_db"] == pytest.approx(IDEAL_SNDR - 6.02, abs=0.1)


@pytest.mark.parametrize("sigma", [0.5, 1.0, 2.0])
def test_gaussian_noise(tmp_path, sigma):
    amplitude = 500
    expected = 10 * math.log10(amplitude ** 2 / 2 / (1 / 12 + sigma ** 2))
    values = measure(tmp_path, sine_codes(amplitude, sigma=sigma))
    assert values["sndr_db"] == pytest.approx(expected, abs=0.3)


def test_third_harmonic_sets_sfdr(tmp_path):
    values = measure(tmp_path, sine_codes(500, {3: 2.0}))
    assert values["sfdr_db"] == pytest.approx(20 * math.log10(500 / 2.0), abs=0.5)


@pytest.mark.parametrize("second, third", [(2.0, 1.0), (1.0, 2.0)])
def test_largest_spur_in_both_orders(tmp_path, second, third):
    values = measure(tmp_path, sine_codes(500, {2: second, 3: third}))
    assert values["sfdr_db"] == pytest.approx(20 * math.log10(500 / 2.0), abs=0.5)


def test_other_record_length(tmp_path):
    values = measure(tmp_path, sine_codes(512, samples=8192, cycles=4093), cycles=4093)
    assert values["sndr_db"] == pytest.approx(61.96, abs=0.1)


def test_csv_in_dbfs(tmp_path):
    path, table = tmp_path / "sine.txt", tmp_path / "spectrum.csv"
    for amplitude, level in ((512, 0.0), (256, -6.02)):
        write_sine(path, sine_codes(amplitude))
        assert run(path, extra=["--csv", table]).returncode == 0
        lines = table.read_text().splitlines()
        assert lines[0] == "bin,frequency,dbfs"
        rows = [line.split(",") for line in lines[1:]]
        assert len(rows) == SAMPLES // 2 + 1
        assert int(rows[CYCLES][0]) == CYCLES
        assert float(rows[CYCLES][1]) == pytest.approx(CYCLES / SAMPLES, abs=1e-6)
        assert float(rows[CYCLES][2]) == pytest.approx(level, abs=0.05)
        assert max(float(row[2]) for index, row in enumerate(rows) if index not in (0, CYCLES)) < -70


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def failed(result):
    return result.returncode != 0 and "sndr_db" not in result.stdout and "spectrum:" in result.stderr


@pytest.mark.parametrize("text", ["51x", "512.5", "512 3", "1024", "-1"])
def test_garbled_line_fails(tmp_path, text):
    path = tmp_path / "sine.txt"
    lines = [str(code) for code in sine_codes(512)]
    lines[100] = text
    path.write_text("\n".join(lines) + "\n")
    assert failed(run(path))


@pytest.mark.parametrize("cycles", [2038, 2048, 0, 2049, -3])
def test_bad_cycle_count_fails(tmp_path, cycles):
    path = tmp_path / "sine.txt"
    write_sine(path, sine_codes(512))
    assert failed(run(path, cycles))


def test_short_record_fails(tmp_path):
    path = tmp_path / "sine.txt"
    write_sine(path, sine_codes(512, samples=2048, cycles=1019))
    assert failed(run(path, 1019))


def test_empty_and_missing_files_fail(tmp_path):
    path = tmp_path / "sine.txt"
    path.write_text("# code\n")
    assert failed(run(path))
    assert failed(run(tmp_path / "none.txt"))
