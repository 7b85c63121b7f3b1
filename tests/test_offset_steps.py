# ============================================================================
# test_offset_steps.py   tests of the offset step and code shift figures
# ============================================================================
import os
import subprocess
import sys

import pytest
from printed import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "offset_steps.py")
VDD = 1.2
PERIOD = 62.5e-9
FIRST = 0.895e-6


def write_offset(path, pairs, skip=1, drop=None):
    """pairs: (code_off, code_on, lsb_volts, topr_step_lsb) a level."""
    frames = [(0, 0, 0.9e-3, 0.0, False)] * skip
    for code_off, code_on, lsb, step_lsb in pairs:
        frames.append((code_off, code_off, lsb, 0.0, False))
        frames.append((code_on, code_on, lsb, step_lsb, True))
    names = ["time", "v(dvalid)", "v(dofs)", "v(topm)", "v(topr)"] + [f"v(dout{bit})" for bit in range(10)]
    rows = []
    code_shown, flag_shown = 0, 0

    def row(time, valid, topm, topr):
        bits = [VDD if (code_shown >> bit) & 1 else 0.0 for bit in range(10)]
        rows.append([time, valid, VDD * flag_shown, topm, topr] + bits)

    for index, (code, _, lsb, step_lsb, with_offset) in enumerate(frames):
        start = FIRST + 16 * index * PERIOD
        kept = (code >> 5) & 1
        trial = 16 * lsb if kept else -16 * lsb
        topr_after = 0.6 + step_lsb * lsb
        row(start, 0, 0.6, 0.6)
        row(start + 3 * PERIOD, 0, 0.6, 0.6)
        row(start + 3 * PERIOD + 1e-9, 0, 0.5, topr_after)
        row(start + 8.5 * PERIOD, 0, 0.5, topr_after)
        row(start + 8.5 * PERIOD + 1e-9, 0, 0.5 + trial, topr_after)
        row(start + 9.5 * PERIOD, 0, 0.5 + trial, topr_after)
        row(start + 14 * PERIOD - 1e-10, 0, 0.6, topr_after)
        code_shown, flag_shown = code, int(with_offset)
        row(start + 14 * PERIOD, VDD, 0.6, topr_after)
        row(start + 15 * PERIOD - 1e-10, VDD, 0.6, topr_after)
        row(start + 15 * PERIOD, 0, 0.6, 0.6)
    with open(path, "w") as handle:
        kept_names = [name for name in names if name != drop]
        handle.write(" ".join(kept_names) + "\n")
        for values in rows:
            kept_values = [value for name, value in zip(names, values) if name != drop]
            handle.write(" ".join(f"{value:.12g}" for value in kept_values) + "\n")


def run(path, levels):
    return subprocess.run([sys.executable, SCRIPT, str(path), "--vdd", str(VDD),
                           "--first-frame", str(FIRST), "--levels", str(levels)],
                          capture_output=True, text=True)



def test_known_steps_in_lsb_of_each_frame(tmp_path):
    data = tmp_path / "offset.dat"
    # bit 5 kept in the first level, cleared in the second; the LSB differs
    write_offset(data, [(0b0100100000, 0b0100110000, 0.90e-3, 16.2),
                        (0b1000000000, 0b1000010000, 0.80e-3, 15.9)])
    result = run(data, 2)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["step_0_lsb"] == pytest.approx(16.2, abs=0.01)
    assert values["step_1_lsb"] == pytest.approx(15.9, abs=0.01)
    assert values["step_spread_lsb"] == pytest.approx(0.3, abs=0.01)
    assert values["shift_0_lsb"] == 16
    assert values["dofs_errors"] == 0


@pytest.mark.parametrize("order", [(14.0, 16.5), (16.5, 14.0)])
def test_extremes_in_either_order(tmp_path, order):
    data = tmp_path / "offset.dat"
    write_offset(data, [(0b0100100000, 0b0100110000, 0.9e-3, order[0]),
                        (0b0110100000, 0b0110110010, 0.9e-3, order[1])])
    values = figures(run(data, 2).stdout)
    assert values["step_min_lsb"] == pytest.approx(14.0, abs=0.01)
    assert values["step_max_lsb"] == pytest.approx(16.5, abs=0.01)
    assert values["step_spread_lsb"] == pytest.approx(2.5, abs=0.01)
    assert values["shift_min_lsb"] == 16
    assert values["shift_max_lsb"] == 18


def test_missing_offset_shows_as_zero_step(tmp_path):
    data = tmp_path / "offset.dat"
    write_offset(data, [(0b0100100000, 0b0100100000, 0.9e-3, 0.0),
                        (0b0110100000, 0b0110100000, 0.9e-3, 0.0)])
    values = figures(run(data, 2).stdout)
    assert values["step_max_lsb"] == pytest.approx(0.0, abs=0.01)
    assert values["shift_max_lsb"] == 0


def test_wrong_trial_sign_fails(tmp_path):
    data = tmp_path / "offset.dat"
    # the code says bit 5 was kept, but the waveform steps down
    write_offset(data, [(0b0100000000, 0b0100100000, 0.9e-3, 16.0)])
    text = data.read_text().replace("0.5144", "0.4856")
    data.write_text(text)
    assert run(data, 1).returncode != 0


def test_missing_column_fails(tmp_path):
    data = tmp_path / "offset.dat"
    write_offset(data, [(0b0100100000, 0b0100110000, 0.9e-3, 16.0)], drop="v(topr)")
    result = run(data, 1)
    assert result.returncode != 0
    assert "step_spread_lsb" not in result.stdout


def test_too_few_frames_fail(tmp_path):
    data = tmp_path / "offset.dat"
    write_offset(data, [(0b0100100000, 0b0100110000, 0.9e-3, 16.0)])
    assert run(data, 2).returncode != 0
