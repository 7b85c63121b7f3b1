# ============================================================================
# test_user_smile.py   tests of the segmented INL estimate
# ============================================================================
import os
import subprocess
import sys

import numpy
import pytest
from printed import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "user_smile.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import code_density  # noqa: E402
import user_smile  # noqa: E402
from convert_codes import BenchDataError  # noqa: E402

PER_LSB    = 16
OFFSET     = 16.37                                # LSB
NOISE      = 0.1                                  # LSB rms, each conversion
VREFH      = 1.0
LOWER_BITS = [0.04, -0.06, 0.08, -0.05, 0.1]     # bit 0 to 4, LSB


def upper_pattern(sign=1.0):
    """e_M of each upper segment, peak 1.5 LSB and less than 0.9 LSB from
    one segment to the next, so that no code goes missing."""
    segment = numpy.arange(32)
    wobble = numpy.random.default_rng(21).uniform(-0.08, 0.08, 32)
    pattern = numpy.sin(2 * numpy.pi * 2.5 * segment / 32 + 0.3) + wobble
    return sign * 1.5 * pattern / numpy.abs(pattern).max()


def levels(upper, lower_bits):
    """Comparison level (LSB) of every trial code of a SAR converter."""
    code = numpy.arange(1024)
    lower = sum(numpy.where((code >> bit) & 1, error, 0.0) for bit, error in enumerate(lower_bits))
    return code + numpy.asarray(upper)[code >> 5] + lower


def sar(level, x):
    code = numpy.zeros(len(x), dtype=int)
    for bit in range(9, -1, -1):
        trial = code | (1 << bit)
        code = numpy.where(x >= level[trial], trial, code)
    return code


def write_ramp(path, level, offset=OFFSET, swap=False, start=-2, stop=1026, seed=3):
    rng = numpy.random.default_rng(seed)
    x = numpy.arange(start * PER_LSB, stop * PER_LSB + 1) / PER_LSB
    without = sar(level, x + rng.normal(0.0, NOISE, len(x)))
    with_offset = sar(level, x + offset + rng.normal(0.0, NOISE, len(x)))
    if swap:
        without, with_offset = with_offset, without
    with open(path, "w") as handle:
        handle.write("# vin_v code_without_offset code_with_offset\n")
        for value, first, second in zip(x, without, with_offset):
            handle.write(f"{value * VREFH / 1024:.9f} {first} {second}\n")
    return numpy.stack([without, with_offset], axis=1)


def run(args):
    return subprocess.run([sys.executable, SCRIPT] + [str(arg) for arg in args], capture_output=True, text=True)


def without_line(values):
    index = numpy.arange(len(values))
    slope, offset = numpy.polyfit(index, values, 1)
    return values - (offset + slope * index)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("solver", ["decoupled", "full"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_planted_upper_errors_are_found(tmp_path, solver, sign):
    planted = upper_pattern(sign)
    pairs = write_ramp(tmp_path / "ramp.txt", levels(planted, LOWER_BITS))
    offset, msb, lsb, inl, corrected = user_smile.estimate(pairs, solver)
    assert offset == pytest.approx(OFFSET, abs=0.1)
    assert numpy.abs(without_line(msb) - without_line(planted)).max() < 0.15
    assert abs(msb.mean()) < 1e-9 and abs(lsb.mean()) < 1e-9


def test_planted_errors_are_corrected(tmp_path):
    ramp = tmp_path / "ramp.txt"
    write_ramp(ramp, levels(upper_pattern(), LOWER_BITS))
    result = run([ramp])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["inl_lsb"] > 1.0
    assert values["inl_corrected_lsb"] < 0.5
    assert values["offset_lsb"] == pytest.approx(OFFSET, abs=0.1)


def test_full_solver_agrees(tmp_path):
    pairs = write_ramp(tmp_path / "ramp.txt", levels(upper_pattern(), LOWER_BITS))
    decoupled = user_smile.estimate(pairs, "decoupled")[1]
    full = user_smile.estimate(pairs, "full")[1]
    assert numpy.abs(without_line(decoupled) - without_line(full)).max() < 0.1


def test_ideal_converter_stays_small(tmp_path):
    ramp = tmp_path / "ramp.txt"
    write_ramp(ramp, levels(numpy.zeros(32), [0.0] * 5))
    values = figures(run([ramp]).stdout)
    assert values["inl_lsb"] < 0.4
    assert values["inl_corrected_lsb"] < 0.4


def test_csv_columns(tmp_path):
    ramp, table = tmp_path / "ramp.txt", tmp_path / "inl.csv"
    pairs = write_ramp(ramp, levels(upper_pattern(), LOWER_BITS))
    assert run([ramp, "--csv", table]).returncode == 0
    lines = table.read_text().splitlines()
    assert lines[0] == "code,inl,msb_error,inl_corrected"
    rows = numpy.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    assert rows.shape == (1024, 4)
    _, msb, _, inl, corrected = user_smile.estimate(pairs)
    assert rows[:, 1] == pytest.approx(inl, abs=1e-5)
    assert rows[:, 2] == pytest.approx(msb[numpy.arange(1024) >> 5], abs=1e-5)
    assert rows[:, 3] == pytest.approx(corrected, abs=1e-5)


def write_plain(path, level, start=-2, stop=1026):
    x = numpy.arange(start * PER_LSB, stop * PER_LSB + 1) / PER_LSB
    with open(path, "w") as handle:
        handle.write("# vin_v code_without_offset\n")
        for value, code in zip(x, sar(level, x)):
            handle.write(f"{value * VREFH / 1024:.9f} {code}\n")


def test_inl_from_a_noiseless_ramp(tmp_path):
    # e_M comes from the noisy pairs, the INL and its correction from the
    # noiseless ramp
    level = levels(upper_pattern(), LOWER_BITS)
    noisy, quiet = tmp_path / "ramp.txt", tmp_path / "quiet.txt"
    pairs = write_ramp(noisy, level)
    write_plain(quiet, level)
    values = figures(run([noisy, "--inl", quiet]).stdout)
    codes = user_smile.read_ramp(str(quiet))[1][:, 0]
    _, msb, _, inl, corrected = user_smile.estimate(pairs, codes=codes)
    _, _, expected = code_density.linearity(codes)
    assert inl == pytest.approx(expected)
    assert values["inl_lsb"] == pytest.approx(numpy.abs(expected).max(), abs=1e-4)
    assert values["inl_lsb"] > 1.0
    assert values["inl_corrected_lsb"] == pytest.approx(numpy.abs(corrected).max(), abs=1e-4)
    assert values["inl_corrected_lsb"] < 0.5
    assert values["inl_lsb"] != pytest.approx(figures(run([noisy]).stdout)["inl_lsb"], abs=1e-3)


def test_missing_inl_ramp_fails(tmp_path):
    ramp = tmp_path / "ramp.txt"
    write_ramp(ramp, levels(numpy.zeros(32), [0.0] * 5))
    assert failed(run([ramp, "--inl", tmp_path / "none.txt"]))


def test_ramp_without_pairs_fails(tmp_path):
    ramp = tmp_path / "ramp.txt"
    write_plain(ramp, levels(numpy.zeros(32), [0.0] * 5))
    assert failed(run([ramp]))


# ----------------------------------------------------------------------------
# Pair order and sign
# ----------------------------------------------------------------------------
def test_swapped_columns_fail(tmp_path):
    ramp = tmp_path / "ramp.txt"
    write_ramp(ramp, levels(upper_pattern(), LOWER_BITS), swap=True)
    result = run([ramp])
    assert result.returncode != 0
    assert "inl_corrected_lsb" not in result.stdout
    assert "pair order" in result.stderr


def test_correction_removes_the_pattern_not_doubles_it(tmp_path):
    # A sign slip in equation 6 gives -e_M, and the correction then adds it
    pairs = write_ramp(tmp_path / "ramp.txt", levels(upper_pattern(), LOWER_BITS))
    offset, msb, _, inl, corrected = user_smile.estimate(pairs)
    inner = slice(1, 1023)
    flipped = user_smile.corrected_inl(inl, -msb)
    assert numpy.abs(corrected[inner]).max() < 0.5
    assert numpy.abs(flipped[inner]).max() > 1.5 * numpy.abs(inl[inner]).max()


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def failed(result):
    return result.returncode != 0 and "inl_corrected_lsb" not in result.stdout and "user_smile:" in result.stderr


@pytest.mark.parametrize("text", ["0.5 512 5x28", "0.5 512", "0.5 512 528.5", "0.5 512 1024"])
def test_garbled_line_fails(tmp_path, text):
    ramp = tmp_path / "ramp.txt"
    write_ramp(ramp, levels(numpy.zeros(32), [0.0] * 5))
    lines = ramp.read_text().splitlines()
    lines[7000] = text
    ramp.write_text("\n".join(lines) + "\n")
    assert failed(run([ramp]))


def test_all_pairs_saturated_fails(tmp_path):
    ramp = tmp_path / "ramp.txt"
    lines = [f"{1.0 + step / 16384:.9f} {1023 if step % 2 else 1010} 1023" for step in range(20000)]
    ramp.write_text("\n".join(lines) + "\n")
    assert failed(run([ramp]))
    with pytest.raises(BenchDataError):
        user_smile.estimate_offset([0, 0, 1023], [16, 1023, 1023])


def test_partial_ramp_fails(tmp_path):
    # The upper segments above the ramp are not linked to the rest
    ramp = tmp_path / "ramp.txt"
    write_ramp(ramp, levels(numpy.zeros(32), [0.0] * 5), stop=600)
    assert failed(run([ramp]))


def test_missing_file_fails(tmp_path):
    assert failed(run([tmp_path / "none.txt"]))
