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


def run(path, *extra):
    return subprocess.run([sys.executable, SCRIPT, str(path), "--vdd", str(VDD), *extra],
                          capture_output=True, text=True)


def test_first_code_correct(tmp_path):
    data = tmp_path / "wake.dat"
    write_wake(data, 0.3e-6, [428, 429, 429])
    result = run(data)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["first_code_us"] == pytest.approx(1.47, abs=0.002)


def test_first_code_wrong_takes_the_second(tmp_path):
    data = tmp_path / "wake.dat"
    write_wake(data, 0.3e-6, [440, 429, 429])
    assert figures(run(data).stdout)["first_code_us"] == pytest.approx(2.47, abs=0.002)


def test_tolerance_is_two_codes_either_side(tmp_path):
    low = tmp_path / "low.dat"
    write_wake(low, 0.3e-6, [427, 429, 429])
    high = tmp_path / "high.dat"
    write_wake(high, 0.3e-6, [432, 429, 429])
    assert figures(run(low).stdout)["first_code_us"] == pytest.approx(1.47, abs=0.002)
    assert figures(run(high).stdout)["first_code_us"] == pytest.approx(2.47, abs=0.002)


def test_measured_from_release(tmp_path):
    data = tmp_path / "wake.dat"
    write_wake(data, 0.1e-6, [429, 429, 429])
    assert figures(run(data).stdout)["first_code_us"] == pytest.approx(1.67, abs=0.002)


def test_too_few_codes_fail(tmp_path):
    data = tmp_path / "wake.dat"
    write_wake(data, 0.3e-6, [429, 429])
    result = run(data)
    assert result.returncode != 0
    assert "first_code_us" not in result.stdout


def test_missing_pd_fails(tmp_path):
    data = tmp_path / "wake.dat"
    write_wake(data, 0.3e-6, [429, 429, 429], pd_column=False)
    assert run(data).returncode != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.dat").returncode != 0
