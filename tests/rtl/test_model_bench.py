# ============================================================================
# test_model_bench.py   model, stimulus and logic bench tests
# ============================================================================
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
MODEL = os.path.join(ROOT, "model", "almsar_model.sv")
STIMULUS = os.path.join(ROOT, "model", "almsar_stimulus.sv")
BENCH = os.path.join(ROOT, "tests", "rtl", "almsar_model_tb.sv")
IDEAL = os.path.join(ROOT, "tests", "cases", "model_ideal.params")
FAULT = os.path.join(ROOT, "tests", "faults", "ofs_midframe.patch")
RTL = [os.path.join(ROOT, "rtl", "almsar_seq.sv"), os.path.join(ROOT, "rtl", "sg13g2_cells.sv")]

# One LSB at the top plates with ideal weights
LSB_TOP = 1.0 / 1024 / 1.05


def compile_image(tmp_path, top, sources, name):
    image = tmp_path / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + sources,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    return image


@pytest.fixture(scope="module")
def stimulus(tmp_path_factory):
    return compile_image(tmp_path_factory.mktemp("stimulus"), "almsar_stimulus", [STIMULUS, MODEL] + RTL,
                         "stimulus")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_image(tmp_path_factory.mktemp("bench"), "almsar_model_tb", [BENCH, MODEL] + RTL, "bench")


def run_image(image, *plusargs):
    return subprocess.run(["vvp", "-N", str(image)] + list(plusargs), cwd=ROOT, capture_output=True, text=True)


def failures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert match, result.stdout
    return int(match.group(1))


def write_params(path, **changes):
    """The ideal file with some keys replaced; a value of None drops the key."""
    lines = []
    for line in open(IDEAL):
        fields = line.split()
        if fields and fields[0] in changes:
            if changes[fields[0]] is not None:
                lines.append(f"{fields[0]} {changes[fields[0]]}\n")
        else:
            lines.append(line)
    path.write_text("".join(lines))
    return path


def level_rows(stimulus, tmp_path, params, fractions):
    out = tmp_path / "levels.txt"
    result = run_image(stimulus, f"+almsar_params={params}", "+mode=levels", f"+out={out}",
                       "+levels=" + ",".join(repr(fraction) for fraction in fractions))
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == len(fractions)
    return rows


def convert_levels(stimulus, tmp_path, params, fractions):
    return [int(row[1]) for row in level_rows(stimulus, tmp_path, params, fractions)]


# ----------------------------------------------------------------------------
# Logic bench
# ----------------------------------------------------------------------------
def test_bench_passes_on_the_sequencer(bench):
    result = run_image(bench)
    assert failures(result) == 0, result.stdout
    assert result.stdout.splitlines()[-1] == "failures = 0"


def test_bench_catches_offset_taken_mid_frame(tmp_path):
    copy = tmp_path / "tree"
    (copy / "rtl").mkdir(parents=True)
    for source in RTL:
        shutil.copy(source, copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", FAULT], check=True)
    patched = [str(copy / "rtl" / os.path.basename(source)) for source in RTL]
    image = compile_image(tmp_path, "almsar_model_tb", [BENCH, MODEL] + patched, "fault")
    result = run_image(image)
    assert failures(result) > 0
    assert "offset change" in result.stdout


def test_bench_expects_ideal_weights(bench, tmp_path):
    params = write_params(tmp_path / "wide.params", weight_31=repr(2 * 16 / 1024 / 1.05))
    assert failures(run_image(bench, f"+almsar_params={params}")) > 0


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def test_missing_file_stops_the_model(stimulus, tmp_path):
    result = run_image(stimulus, f"+almsar_params={tmp_path / 'none.params'}", "+mode=levels",
                       f"+out={tmp_path / 'out.txt'}")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


@pytest.mark.parametrize("line, key, drop", [
    ("weight_7 0.03x", "weight_7", True),
    ("weight_7 0.03 0.04", "weight_7", True),
    ("weight_7 abc", "weight_7", True),
    ("weight_36 0.03", "weight_36", False),
    ("seed 1.5", "seed", True),
    ("corner t-t", "corner", True),
    ("sample_weight 0.03", "sample_weight", False),
    ("comparator_noise_v -1e-4", "comparator_noise_v", True),
])
def test_bad_line_stops_the_model(stimulus, tmp_path, line, key, drop):
    params = write_params(tmp_path / "bad.params", **({key: None} if drop else {}))
    params.write_text(params.read_text() + line + "\n")
    result = run_image(stimulus, f"+almsar_params={params}", "+mode=levels", f"+out={tmp_path / 'out.txt'}")
    assert result.returncode != 0
    assert f"'{key}'" in result.stdout + result.stderr


@pytest.mark.parametrize("key", ["weight_0", "weight_35", "offset_weight", "ktc_noise_v", "sampling_offset_v",
                                 "seed", "corner"])
def test_missing_key_stops_the_model(stimulus, tmp_path, key):
    params = write_params(tmp_path / "short.params", **{key: None})
    result = run_image(stimulus, f"+almsar_params={params}", "+mode=levels", f"+out={tmp_path / 'out.txt'}")
    assert result.returncode != 0
    assert f"'{key}' missing" in result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
def test_ideal_codes(stimulus, tmp_path):
    fractions = [0.0442, 0.1696, 0.2941, 0.4186, 0.5440, 0.6684, 0.7938, 0.9186, 0.0003, 0.9996]
    codes = convert_levels(stimulus, tmp_path, IDEAL, fractions)
    assert codes == [math.floor(1024 * fraction) for fraction in fractions]


def test_ideal_ramp_with_offset(stimulus, tmp_path):
    out = tmp_path / "ramp.txt"
    result = run_image(stimulus, f"+almsar_params={IDEAL}", "+mode=ramp", "+hits=2", "+overdrive=3",
                       f"+out={out}")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == 1030 * 2 + 1
    assert float(rows[0][0]) == pytest.approx(-3 / 1024)
    assert float(rows[-1][0]) == pytest.approx(1027 / 1024)
    checked = 0
    for vin, plain, offset in rows:
        position = 1024 * float(vin)
        if abs(position - round(position)) < 0.25:
            continue
        assert int(plain) == min(max(math.floor(position), 0), 1023), vin
        assert int(offset) == min(max(math.floor(position) + 16, 0), 1023), vin
        checked += 1
    assert checked == 1030


def test_ideal_ramp_without_pairs(stimulus, tmp_path):
    out = tmp_path / "ramp.txt"
    result = run_image(stimulus, f"+almsar_params={IDEAL}", "+mode=ramp", "+hits=2", "+overdrive=3",
                       "+pairs=0", f"+out={out}")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == 1030 * 2 + 1
    assert {len(row) for row in rows} == {2}
    checked = 0
    for vin, plain in rows:
        position = 1024 * float(vin)
        if abs(position - round(position)) < 0.25:
            continue
        assert int(plain) == min(max(math.floor(position), 0), 1023), vin
        checked += 1
    assert checked == 1030


@pytest.mark.parametrize("offset_lsb", [3, -3])
def test_comparator_offset_moves_codes(stimulus, tmp_path, offset_lsb):
    params = write_params(tmp_path / "offset.params", comparator_offset_v=repr(offset_lsb * LSB_TOP))
    fractions = [0.1001, 0.3337, 0.5719, 0.8123]
    codes = convert_levels(stimulus, tmp_path, params, fractions)
    assert codes == [math.floor(1024 * fraction) + offset_lsb for fraction in fractions]


@pytest.mark.parametrize("offset_lsb", [3, -3])
def test_sampling_offset_moves_codes_the_other_way(stimulus, tmp_path, offset_lsb):
    # A positive offset on the plates looks like a smaller input
    params = write_params(tmp_path / "sampling.params", sampling_offset_v=repr(offset_lsb * LSB_TOP))
    fractions = [0.1001, 0.3337, 0.5719, 0.8123]
    codes = convert_levels(stimulus, tmp_path, params, fractions)
    assert codes == [math.floor(1024 * fraction) - offset_lsb for fraction in fractions]


def level_residues(stimulus, tmp_path, params, fractions):
    rows = level_rows(stimulus, tmp_path, params, fractions)
    assert all(len(row) == 3 for row in rows)
    return [float(row[2]) for row in rows]


def test_residue_of_the_last_decision(stimulus, tmp_path):
    # Code 100 ends on trial 101 and code 101 on trial 101, each 0.25 LSB
    # above the code's lower edge
    fractions = [100.25 / 1024, 101.25 / 1024]
    residues = level_residues(stimulus, tmp_path, IDEAL, fractions)
    assert residues == pytest.approx([0.75 * LSB_TOP, -0.25 * LSB_TOP], abs=1e-4 * LSB_TOP)

    shifted = write_params(tmp_path / "sampling.params", sampling_offset_v=repr(0.1 * LSB_TOP))
    moved = level_residues(stimulus, tmp_path, shifted, fractions)
    assert moved == pytest.approx([0.85 * LSB_TOP, -0.15 * LSB_TOP], abs=1e-4 * LSB_TOP)


@pytest.mark.parametrize("key", ["comparator_noise_v", "ktc_noise_v"])
def test_noise_spread(stimulus, tmp_path, key):
    # 0.5 LSB rms at a mid-code input spreads the codes by about 0.55 LSB rms
    # (0.21 at 0.25 LSB, 0.87 to 1.04 at 1 LSB)
    params = write_params(tmp_path / "noise.params", **{key: repr(0.5 * LSB_TOP)})
    fractions = [500.5 / 1024] * 400
    codes = np.array(convert_levels(stimulus, tmp_path, params, fractions))
    assert 0.42 < codes.std() < 0.68
    assert abs(codes.mean() - 500) < 0.15

    assert list(codes) == convert_levels(stimulus, tmp_path, params, fractions)
    reseeded = write_params(tmp_path / "reseeded.params", seed="2", **{key: repr(0.5 * LSB_TOP)})
    assert list(codes) != convert_levels(stimulus, tmp_path, reseeded, fractions)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def test_sine_record(stimulus, tmp_path):
    out = tmp_path / "sine.txt"
    result = run_image(stimulus, f"+almsar_params={IDEAL}", "+mode=sine", "+samples=256", "+cycles=31",
                       "+amplitude_dbfs=-6", f"+out={out}")
    assert result.returncode == 0, result.stdout + result.stderr
    codes = np.array([int(line) for line in out.read_text().splitlines() if not line.startswith("#")])
    assert len(codes) == 256
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) * 2 / len(codes)
    assert int(np.argmax(spectrum)) == 31
    assert spectrum[31] == pytest.approx(512 * 10 ** (-6 / 20), abs=1.0)
    assert codes.mean() == pytest.approx(511.5, abs=0.5)


def test_ramp_stops_on_a_wrong_offset_flag(tmp_path):
    copy = tmp_path / "tree"
    (copy / "rtl").mkdir(parents=True)
    for source in RTL:
        shutil.copy(source, copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", FAULT], check=True)
    patched = [str(copy / "rtl" / os.path.basename(source)) for source in RTL]
    image = compile_image(tmp_path, "almsar_stimulus", [STIMULUS, MODEL] + patched, "fault")
    result = run_image(image, f"+almsar_params={IDEAL}", "+mode=ramp", "+hits=1", f"+out={tmp_path / 'out.txt'}")
    assert result.returncode != 0
    assert "DOFS" in result.stdout + result.stderr


@pytest.mark.parametrize("plusargs, message", [
    (["+mode=staircase"], "unknown mode"),
    (["+mode=levels", "+levels=0.1,x"], "not a fraction"),
    (["+mode=ramp", "+hits=0"], "hits"),
    (["+mode=ramp", "+pairs=2"], "pairs"),
    (["+mode=ramp", "+pairs=no"], "pairs"),
    (["+mode=sine", "+samples=4k"], "samples"),
    (["+mode=sine", "+amplitude_dbfs=-1dB"], "amplitude_dbfs"),
    (["+mode=levels", "+vrefh=high"], "vrefh"),
])
def test_bad_stimulus_options_stop(stimulus, tmp_path, plusargs, message):
    result = run_image(stimulus, f"+almsar_params={IDEAL}", f"+out={tmp_path / 'out.txt'}", *plusargs)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_output_file_stops(stimulus):
    result = run_image(stimulus, f"+almsar_params={IDEAL}", "+mode=levels")
    assert result.returncode != 0
