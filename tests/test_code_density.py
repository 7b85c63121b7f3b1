# ============================================================================
# test_code_density.py   tests of the histogram DNL and INL
# ============================================================================
import os
import subprocess
import sys

import numpy
import pytest
from printed import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "code_density.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import code_density  # noqa: E402

PER_LSB = 16
HIT     = 1 / PER_LSB
VREFH   = 1.0


def transitions(widths=None, moves=None):
    """Transitions into codes 1 to 1023 (LSB) of a quantiser whose codes
    1 to 1022 have the given widths, with single transitions moved."""
    width = numpy.ones(1023)
    for code, value in (widths or {}).items():
        width[code] = value
    level = numpy.concatenate([[0.5], 0.5 + numpy.cumsum(width[1:])])
    for code, shift in (moves or {}).items():
        level[code - 1] += shift
    return level


def convert(level, x):
    return numpy.searchsorted(level, x, side="right")


def write_ramp(path, level, per_lsb=PER_LSB, offset=16.0, second=None, start=-2, stop=1026):
    x = numpy.arange(start * per_lsb, stop * per_lsb + 1) / per_lsb
    without = convert(level, x)
    with_offset = convert(level if second is None else second, x + offset)
    with open(path, "w") as handle:
        handle.write("# vin_v code_without_offset code_with_offset\n")
        for value, first, other in zip(x, without, with_offset):
            handle.write(f"{value * VREFH / 1024:.9f} {first} {other}\n")
    return without


def run(args):
    return subprocess.run([sys.executable, SCRIPT] + [str(arg) for arg in args], capture_output=True, text=True)


def expected_inl(level):
    """Transition deviations from their least-squares line, codes 1 to 1022."""
    return code_density.remove_line(numpy.concatenate([[0.0], level[:1022], [0.0]]))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_ideal_ramp_gives_zero(tmp_path):
    ramp = tmp_path / "ramp.txt"
    write_ramp(ramp, transitions())
    result = run([ramp])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["hits_per_code"] == pytest.approx(PER_LSB, abs=0.01)
    assert values["dnl_lsb"] <= HIT
    assert values["inl_lsb"] <= HIT


def test_overrange_stays_out_of_the_normalisation(tmp_path):
    ramp = tmp_path / "ramp.txt"
    write_ramp(ramp, transitions({300: 1.5}), start=-60, stop=1090)
    values = figures(run([ramp]).stdout)
    assert values["hits_per_code"] == pytest.approx(PER_LSB, abs=0.05)
    assert values["dnl_lsb"] == pytest.approx(0.5, abs=HIT)


def test_planted_widths_are_found(tmp_path):
    widths = {300: 0.5, 600: 1.4, 800: 0.0}
    level = transitions(widths)
    ramp = tmp_path / "ramp.txt"
    codes = write_ramp(ramp, level)
    hits, dnl, inl = code_density.linearity(codes)
    assert dnl[300] == pytest.approx(-0.5, abs=HIT)
    assert dnl[600] == pytest.approx(0.4, abs=HIT)
    assert dnl[800] == -1.0
    others = numpy.delete(dnl[1:1023], [299, 599, 799])
    assert numpy.abs(others).max() <= HIT
    assert numpy.abs(inl - expected_inl(level)).max() <= HIT
    assert dnl[0] == dnl[1023] == inl[0] == inl[1023] == 0

    # A wide code moves the transitions above it, not its own
    assert inl[600] - inl[599] == pytest.approx(0.0, abs=HIT)
    assert inl[601] - inl[600] == pytest.approx(0.4, abs=HIT)
    assert inl[801] - inl[800] == pytest.approx(-1.0, abs=HIT)


def test_csv_holds_every_code(tmp_path):
    level = transitions({512: 1.5})
    ramp, table = tmp_path / "ramp.txt", tmp_path / "dnl.csv"
    codes = write_ramp(ramp, level)
    assert run([ramp, "--csv", table]).returncode == 0
    lines = table.read_text().splitlines()
    assert lines[0] == "code,dnl,inl"
    rows = numpy.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    _, dnl, inl = code_density.linearity(codes)
    assert rows.shape == (1024, 3)
    assert list(rows[:, 0]) == list(range(1024))
    assert rows[:, 1] == pytest.approx(dnl, abs=1e-5)
    assert rows[:, 2] == pytest.approx(inl, abs=1e-5)
    assert rows[512, 1] == pytest.approx(0.5, abs=HIT)


def test_column_with_offset_reads_the_third_column(tmp_path):
    ramp = tmp_path / "ramp.txt"
    write_ramp(ramp, transitions(), offset=0.0, second=transitions({400: 1.7}))
    values = figures(run([ramp, "--column", "with"]).stdout)
    assert values["dnl_code"] == 400
    assert values["dnl_lsb"] == pytest.approx(0.7, abs=HIT)


def write_plain(path, level, per_lsb=PER_LSB, start=-2, stop=1026):
    x = numpy.arange(start * per_lsb, stop * per_lsb + 1) / per_lsb
    codes = convert(level, x)
    with open(path, "w") as handle:
        handle.write("# vin_v code_without_offset\n")
        for value, code in zip(x, codes):
            handle.write(f"{value * VREFH / 1024:.9f} {code}\n")


def test_ramp_without_pairs_reads_the_second_column(tmp_path):
    ramp = tmp_path / "ramp.txt"
    level = transitions({300: 0.4})
    write_plain(ramp, level)
    values = figures(run([ramp]).stdout)
    assert values["dnl_code"] == 300
    assert values["dnl_lsb"] == pytest.approx(0.6, abs=HIT)
    assert values["inl_lsb"] == pytest.approx(numpy.abs(expected_inl(level)).max(), abs=HIT)


def test_ramp_without_pairs_has_no_offset_column(tmp_path):
    ramp = tmp_path / "ramp.txt"
    write_plain(ramp, transitions())
    assert failed(run([ramp, "--column", "with"]))


# ----------------------------------------------------------------------------
# Worst code
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, second, code, size", [
    (0.2, 1.6, 200, 0.8),
    (1.8, 0.4, 200, 0.8),
    (0.4, 1.8, 700, 0.8),
    (1.6, 0.2, 700, 0.8),
])
def test_worst_dnl_in_both_orders(tmp_path, first, second, code, size):
    ramp = tmp_path / "ramp.txt"
    write_ramp(ramp, transitions({200: first, 700: second}))
    values = figures(run([ramp]).stdout)
    assert values["dnl_code"] == code
    assert values["dnl_lsb"] == pytest.approx(size, abs=HIT)


@pytest.mark.parametrize("first, second, code", [
    (0.7, -0.9, 800),
    (-0.7, 0.9, 800),
    (0.9, -0.7, 300),
    (-0.9, 0.7, 300),
])
def test_worst_inl_in_both_orders(tmp_path, first, second, code):
    ramp = tmp_path / "ramp.txt"
    write_ramp(ramp, transitions(moves={300: first, 800: second}))
    values = figures(run([ramp]).stdout)
    assert values["inl_code"] == code
    assert values["inl_lsb"] == pytest.approx(0.9, abs=HIT)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def failed(result):
    return result.returncode != 0 and "dnl_lsb" not in result.stdout and "code_density:" in result.stderr


def edit_line(path, index, text):
    lines = path.read_text().splitlines()
    lines[index] = text
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("text", [
    "0.5 512.5 528",
    "0.5 512 x528",
    "0.5 512",
    "0.5 512 528 0",
    "0.5 1024 528",
    "0.5 -1 528",
    "0.5v 512 528",
    "nan 512 528",
])
def test_garbled_line_fails(tmp_path, text):
    ramp = tmp_path / "ramp.txt"
    write_ramp(ramp, transitions())
    edit_line(ramp, 5000, text)
    assert failed(run([ramp]))


@pytest.mark.parametrize("text", ["0.5 512 528", "0.5 51x2", "0.5"])
def test_garbled_line_of_a_plain_ramp_fails(tmp_path, text):
    ramp = tmp_path / "ramp.txt"
    write_plain(ramp, transitions())
    edit_line(ramp, 5000, text)
    assert failed(run([ramp]))


def test_empty_file_fails(tmp_path):
    ramp = tmp_path / "ramp.txt"
    ramp.write_text("# vin_v code_without_offset code_with_offset\n\n")
    assert failed(run([ramp]))


def test_missing_file_fails(tmp_path):
    assert failed(run([tmp_path / "none.txt"]))


@pytest.mark.parametrize("per_lsb", [8, 15])
def test_short_ramp_fails(tmp_path, per_lsb):
    ramp = tmp_path / "ramp.txt"
    write_ramp(ramp, transitions(), per_lsb=per_lsb)
    assert failed(run([ramp]))


def test_out_of_range_code_fails():
    with pytest.raises(code_density.BenchDataError):
        code_density.linearity(numpy.full(20000, 1024))
