# ============================================================================
# test_linearity.py   DNL and INL of the linearity bench on the model
# ============================================================================
import os
import subprocess
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IDEAL = os.path.join(ROOT, "tests", "cases", "model_ideal.params")
SOURCES = [os.path.join(ROOT, name) for name in
           ("model/almsar_stimulus.sv", "model/almsar_model.sv", "rtl/almsar_seq.sv", "rtl/sg13g2_cells.sv")]
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import linearity  # noqa: E402
from array_weights import levels  # noqa: E402
from code_density import remove_line  # noqa: E402
from convert_codes import BenchDataError  # noqa: E402

UNIT  = 32 / 1024 / 1.05                # ideal upper unit
LOWER = [16, 8, 4, 2, 1]
NOISE = 0.3 / 1024 / 1.05               # 0.3 LSB rms at the top plates

# Upper units off their ideal size (LSB), a bow with a step, as mismatch
# would leave them
PATTERN = {3: 0.45, 4: 0.3, 11: -0.35, 12: -0.4, 20: 0.25, 27: -0.3}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("stimulus") / "stimulus.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "almsar_stimulus", "-o", str(path)] + SOURCES,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return str(path)


def weights(pattern=None):
    upper = [UNIT * (1 + (pattern or {}).get(k, 0.0) / 32) for k in range(31)]
    return upper + [UNIT * bits / 32 for bits in LOWER]


def write_params(path, weight, noise=NOISE):
    lines = []
    for line in open(IDEAL):
        fields = line.split()
        key = fields[0] if fields else ""
        if key.startswith("weight_"):
            line = f"{key} {weight[int(key[7:])]!r}\n"
        elif key in ("comparator_noise_v", "ktc_noise_v"):
            line = f"{key} {noise!r}\n"
        lines.append(line)
    path.write_text("".join(lines))
    return str(path)


def expected(weight):
    """Worst DNL and best-fit INL of a noiseless SAR with these weights."""
    level = numpy.array(levels(weight))
    width = numpy.diff(level)[1:1022]
    mean = width.mean()
    dnl = numpy.abs(width / mean - 1).max()
    transition = numpy.zeros(1024)
    transition[2:1023] = numpy.cumsum(width / mean - 1)
    return dnl, numpy.abs(remove_line(transition)).max()


# ----------------------------------------------------------------------------
# Ideal converter plus noise
# ----------------------------------------------------------------------------
def test_noise_leaves_dnl_and_inl_near_zero(image, tmp_path):
    params = write_params(tmp_path / "ideal.params", weights())
    found = linearity.ramp_figures(params, str(tmp_path), 1.0, image=image)
    assert found["dnl_lsb"] < 0.07
    assert found["inl_lsb"] < 0.07
    assert found["offset_estimate_lsb"] == pytest.approx(16, abs=0.1)

    # The segment estimate from noisy pairs is itself noisy, so the
    # corrected INL keeps its estimation error
    assert found["inl_corrected_lsb"] < 0.3

    quiet = (tmp_path / "almsar_model_noiseless.params").read_text()
    assert "comparator_noise_v     0" in quiet and "ktc_noise_v            0" in quiet
    header = (tmp_path / "ramp_noiseless.txt").read_text().splitlines()[0]
    assert "pairs 0" in header and "hits 16" in header


def test_planted_pattern_is_found(image, tmp_path):
    weight = weights(PATTERN)
    dnl, inl = expected(weight)
    assert dnl > 0.4 and inl > 0.4
    params = write_params(tmp_path / "planted.params", weight)
    found = linearity.ramp_figures(params, str(tmp_path), 1.0, image=image)
    assert found["dnl_lsb"] == pytest.approx(dnl, abs=0.07)
    assert found["inl_lsb"] == pytest.approx(inl, abs=0.07)
    assert found["inl_corrected_lsb"] < inl / 2


def test_missing_model_fails(tmp_path):
    params = write_params(tmp_path / "ideal.params", weights())
    with pytest.raises(BenchDataError):
        linearity.ramp_figures(params, str(tmp_path), 1.0, image=str(tmp_path / "none.vvp"))


def test_missing_parameter_file_fails(image, tmp_path):
    with pytest.raises(BenchDataError):
        linearity.ramp_figures(str(tmp_path / "none.params"), str(tmp_path), 1.0, image=image)
