# ============================================================================
# test_convert_codes.py   tests of the convert bench's code extraction
# ============================================================================
import os
import subprocess
import sys

import pytest
from printed import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "convert_codes.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import convert_codes  # noqa: E402

VDD = 1.2
LEVELS = [0.0442, 0.1696, 0.2941, 0.4186, 0.5440, 0.6684, 0.7938, 0.9186]


def write_bench(path, codes, vdd=VDD, period=1000):
    """A wrdata table with one DVALID pulse per code, 62 time units wide."""
    header = ["time", "v(dvalid)"] + [f"v(dout{bit})" for bit in range(10)]
    rows = []
    time = 0
    previous = 0
    for code in codes:
        for phase, valid in ((0, 0), (400, 0), (401, 1), (463, 1), (464, 0)):
            shown = code if valid or phase == 464 else previous
            bits = [vdd if (shown >> bit) & 1 else 0.0 for bit in range(10)]
            rows.append([time + phase, vdd if valid else 0.0] + bits)
        previous = code
        time += period
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:g}" for value in row) + "\n")


def run(args):
    return subprocess.run([sys.executable, SCRIPT] + args, capture_output=True, text=True)



def levels_arg():
    return ",".join(str(level) for level in LEVELS)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_ideal_codes_give_zero_residual(tmp_path):
    codes = [round(1024 * level) for level in LEVELS]
    data = tmp_path / "convert.dat"
    write_bench(data, [999] + codes)
    result = run([str(data), "--vdd", str(VDD), "--levels", levels_arg(), "--skip", "1"])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert [values[f"code_{i}"] for i in range(8)] == codes
    assert values["residual_lsb"] < 0.6
    assert values["fit_gain"] == pytest.approx(1.0, abs=0.002)


def test_gain_and_offset_are_removed(tmp_path):
    codes = [round(2 * 1024 * level * 0.45 + 7) for level in LEVELS]
    data = tmp_path / "convert.dat"
    write_bench(data, codes)
    values = figures(run([str(data), "--vdd", str(VDD), "--levels", levels_arg()]).stdout)
    assert values["fit_gain"] == pytest.approx(0.9, abs=0.002)
    assert values["residual_lsb"] < 0.6


def leverage_error(index, size, ideal):
    mean = sum(ideal) / len(ideal)
    sxx = sum((x - mean) ** 2 for x in ideal)
    return size * (1 - 1 / len(ideal) - (ideal[index] - mean) ** 2 / sxx)


@pytest.mark.parametrize("index", [0, 7])
def test_one_bad_code_in_either_end(tmp_path, index):
    ideal = [1024 * level for level in LEVELS]
    codes = [int(x) for x in ideal]
    codes[index] += 6
    exact = [x - int(x) for x in ideal]
    data = tmp_path / "convert.dat"
    write_bench(data, codes)
    values = figures(run([str(data), "--vdd", str(VDD), "--levels", levels_arg()]).stdout)
    expected = leverage_error(index, 6, ideal)
    assert values[f"error_{index}_lsb"] == pytest.approx(expected, abs=1.0)
    assert values["residual_lsb"] == pytest.approx(abs(values[f"error_{index}_lsb"]), abs=1e-3)
    assert values["residual_lsb"] > 3.0
    assert max(abs(value) for value in exact) < 1


def test_bit_order_is_dout9_msb(tmp_path):
    data = tmp_path / "convert.dat"
    write_bench(data, [512, 1])
    codes, _ = convert_codes.extract_codes(convert_codes.read_table(data), VDD)
    assert codes == [512, 1]


def test_codes_are_read_inside_the_pulse(tmp_path):
    # DOUT changes with the rising edge of DVALID, so a read at the edge would
    # return the previous code.
    data = tmp_path / "convert.dat"
    write_bench(data, [100, 200, 300])
    codes, times = convert_codes.extract_codes(convert_codes.read_table(data), VDD)
    assert codes == [100, 200, 300]
    assert times[1] - times[0] == pytest.approx(1000)


def test_extra_levels_are_judged_against_the_fit(tmp_path):
    ideal = [round(1024 * level) for level in LEVELS]
    data = tmp_path / "convert.dat"
    write_bench(data, ideal + [509, 512 + 5])
    extra = f"{509 / 1024},{515 / 1024}"
    values = figures(run([str(data), "--vdd", str(VDD), "--levels", levels_arg(), "--extra", extra]).stdout)
    assert values["error_9_lsb"] == pytest.approx(2.0, abs=0.6)
    assert values["residual_lsb"] == pytest.approx(2.0, abs=0.6)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    result = run([str(tmp_path / "none.dat"), "--vdd", "1.2", "--levels", levels_arg()])
    assert result.returncode != 0
    assert "residual_lsb" not in result.stdout


def test_too_few_codes_fails(tmp_path):
    data = tmp_path / "convert.dat"
    write_bench(data, [10, 20, 30])
    result = run([str(data), "--vdd", "1.2", "--levels", levels_arg()])
    assert result.returncode != 0
    assert "residual_lsb" not in result.stdout


def test_garbled_line_fails(tmp_path):
    data = tmp_path / "convert.dat"
    write_bench(data, [round(1024 * level) for level in LEVELS])
    text = data.read_text().splitlines()
    text[5] = text[5].replace("1.2", "x1.2", 1)
    data.write_text("\n".join(text) + "\n")
    result = run([str(data), "--vdd", "1.2", "--levels", levels_arg()])
    assert result.returncode != 0


def test_missing_column_fails(tmp_path):
    data = tmp_path / "convert.dat"
    write_bench(data, [round(1024 * level) for level in LEVELS])
    text = data.read_text().replace("v(dout3)", "v(doutx)")
    data.write_text(text)
    result = run([str(data), "--vdd", "1.2", "--levels", levels_arg()])
    assert result.returncode != 0


def test_inner_probe_answers_to_its_last_part():
    columns = {"time": [0.0], "v(xdut.xcore.topm)": [0.6], "v(xdut.xcore.topr)": [0.5]}
    assert convert_codes.column(columns, "topm") == [0.6]
    assert convert_codes.column(columns, "topr") == [0.5]


def test_ambiguous_inner_probe_fails():
    columns = {"time": [0.0], "v(xa.topm)": [0.6], "v(xb.topm)": [0.5]}
    with pytest.raises(convert_codes.BenchDataError):
        convert_codes.column(columns, "topm")
