# ============================================================================
# test_wake_codes.py   tests of the first-code time after release
# ============================================================================
import os
import subprocess
import sys

import pytest
from printed import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "wake_codes.py")
VDD = 1.2


def write_wake(path, release, codes, first_valid=1.77e-6, period=1e-6, pd_column=True):
    """PD falls at release; code k's DVALID rises at first_valid + k period."""
    header = ["time"] + (["v(pd)"] if pd_column else []) + ["v(dvalid)"] + [f"v(dout{bit})" for bit in range(10)]
    rows = []

    def row(time, pd, valid, code):
        bits = [VDD if (code >> bit) & 1 else 0.0 for bit in range(10)]
        rows.append([time] + ([pd] if pd_column else []) + [valid] + bits)

    row(0, VDD, 0, 0)
    row(release, VDD, 0, 0)
    row(release + 1e-10, 0, 0, 0)
    previous = 0
    for index, code in enumerate(codes):
        start = first_valid + index * period
        row(start - 1e-10, 0, 0, previous)
        row(start, 0, VDD, code)
        row(start + 62.4e-9, 0, VDD, code)
        row(start + 62.5e-9, 0, 0, code)
        previous = code
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for values in rows:
            handle.write(" ".join(f"{value:.12g}" for value in values) + "\n")


def run(path, *extra, level=0.4186):
    return subprocess.run([sys.executable, SCRIPT, str(path), "--vdd", str(VDD), "--level", str(level), *extra],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_first_code_correct(tmp_path):
    data = tmp_path / "wake.dat"
    write_wake(data, 0.3e-6, [428, 429, 429, 428])
    result = run(data)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["first_code_us"] == pytest.approx(1.47, abs=0.002)


def test_measured_from_release(tmp_path):
    data = tmp_path / "wake.dat"
    write_wake(data, 0.1e-6, [429, 429, 429, 429])
    assert figures(run(data).stdout)["first_code_us"] == pytest.approx(1.67, abs=0.002)


def test_first_code_wrong_takes_the_second(tmp_path):
    data = tmp_path / "wake.dat"
    write_wake(data, 0.3e-6, [440, 429, 429, 429, 429])
    assert figures(run(data).stdout)["first_code_us"] == pytest.approx(2.47, abs=0.002)


def first_code_us(tmp_path, name, codes):
    data = tmp_path / f"{name}.dat"
    write_wake(data, 0.3e-6, codes)
    return figures(run(data).stdout)["first_code_us"]


def test_tolerance_is_two_codes_either_side(tmp_path):
    assert first_code_us(tmp_path, "low", [427, 429, 429, 429, 429]) == pytest.approx(1.47, abs=0.002)
    assert first_code_us(tmp_path, "high", [432, 429, 429, 429, 429]) == pytest.approx(2.47, abs=0.002)
    assert first_code_us(tmp_path, "high_first", [431, 429, 429, 429, 429]) == pytest.approx(1.47, abs=0.002)
    assert first_code_us(tmp_path, "low_first", [426, 429, 429, 429, 429]) == pytest.approx(2.47, abs=0.002)


def test_a_later_excursion_moves_the_first_code(tmp_path):
    data = tmp_path / "wake.dat"
    write_wake(data, 0.3e-6, [429, 400, 429, 429, 429, 429])
    assert figures(run(data).stdout)["first_code_us"] == pytest.approx(3.47, abs=0.002)


# ----------------------------------------------------------------------------
# Wrong or stuck converters must fail
# ----------------------------------------------------------------------------
def test_stuck_at_zero_fails(tmp_path):
    data = tmp_path / "wake.dat"
    write_wake(data, 0.3e-6, [0, 0, 0, 0])
    result = run(data)
    assert result.returncode != 0
    assert "first_code_us" not in result.stdout


def test_stuck_at_full_scale_fails(tmp_path):
    data = tmp_path / "wake.dat"
    write_wake(data, 0.3e-6, [1023, 1023, 1023, 1023])
    assert run(data).returncode != 0


def test_wrong_steady_code_fails_either_side(tmp_path):
    above = tmp_path / "above.dat"
    write_wake(above, 0.3e-6, [460, 460, 460, 460])
    below = tmp_path / "below.dat"
    write_wake(below, 0.3e-6, [397, 397, 397, 397])
    assert run(above).returncode != 0
    assert run(below).returncode != 0
    inside = tmp_path / "inside.dat"
    write_wake(inside, 0.3e-6, [457, 457, 457, 457])
    assert run(inside).returncode == 0


def test_steady_code_follows_the_level(tmp_path):
    data = tmp_path / "wake.dat"
    write_wake(data, 0.3e-6, [428, 428, 428, 428])
    assert run(data, level=0.9186).returncode != 0
    assert run(data, level=0.4186).returncode == 0


def test_steady_code_must_come_three_frames_later(tmp_path):
    data = tmp_path / "wake.dat"
    write_wake(data, 0.3e-6, [429, 429, 429])
    result = run(data)
    assert result.returncode != 0
    assert "first_code_us" not in result.stdout
    late = tmp_path / "late.dat"
    write_wake(late, 0.3e-6, [300, 429, 429, 429])
    assert run(late).returncode != 0


# ----------------------------------------------------------------------------
# Missing or garbled input must fail
# ----------------------------------------------------------------------------
def test_missing_pd_fails(tmp_path):
    data = tmp_path / "wake.dat"
    write_wake(data, 0.3e-6, [429, 429, 429, 429], pd_column=False)
    assert run(data).returncode != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.dat").returncode != 0


def test_garbled_line_fails(tmp_path):
    data = tmp_path / "wake.dat"
    write_wake(data, 0.3e-6, [429, 429, 429, 429])
    lines = data.read_text().splitlines()
    lines[5] = lines[5].replace(" ", " x", 1)
    data.write_text("\n".join(lines) + "\n")
    assert run(data).returncode != 0


def test_level_outside_the_range_fails(tmp_path):
    data = tmp_path / "wake.dat"
    write_wake(data, 0.3e-6, [429, 429, 429, 429])
    assert run(data, level=1.4186).returncode != 0
