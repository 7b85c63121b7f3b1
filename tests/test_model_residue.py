# ============================================================================
# test_model_residue.py   tests of the residue comparison in model_agreement
# ============================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_agreement  # noqa: E402
from convert_codes import BenchDataError  # noqa: E402

VDD = 1.2
IDEAL = os.path.join(ROOT, "tests", "cases", "model_ideal.params")


def frames(residues, latch_edges=3, step=1e-9, period=100e-9):
    """Columns of frames of period, each with latch_edges pulses of the latch
    clock and then a DVALID pulse. TOPM - TOPR is 5 mV at the earlier edges
    and the frame's residue from 5 ns ahead of the last edge on."""
    time, topm, topr, clkc, dvalid = [], [], [], [], []
    for frame, residue in enumerate(residues):
        start = frame * period
        for index in range(int(period / step)):
            moment = start + index * step
            local = index * step
            edge = [10e-9 + 20e-9 * k for k in range(latch_edges)]
            pulse = any(e <= local < e + 8e-9 for e in edge)
            plates = residue if local >= edge[-1] - 5e-9 else 5e-3
            time.append(moment)
            topm.append(0.6 + plates)
            topr.append(0.6)
            clkc.append(VDD if pulse else 0.0)
            dvalid.append(VDD if 80e-9 <= local < 90e-9 else 0.0)
    return {"time": time, "v(xdut.xcore.topm)": topm, "v(xdut.xcore.topr)": topr,
            "v(xdut.clkc)": clkc, "v(dvalid)": dvalid}


def test_residue_is_read_at_the_last_latch_edge():
    residues = model_agreement.transistor_residues(frames([0.2e-3, -0.3e-3]), VDD, 2)
    assert residues == pytest.approx([0.2e-3, -0.3e-3], abs=1e-6)


def test_first_frames_only():
    residues = model_agreement.transistor_residues(frames([0.2e-3, -0.3e-3, 0.4e-3]), VDD, 2)
    assert len(residues) == 2


def test_too_few_frames_fail():
    with pytest.raises(BenchDataError):
        model_agreement.transistor_residues(frames([0.2e-3]), VDD, 2)


def test_frame_without_latch_edge_fails():
    columns = frames([0.2e-3, 0.1e-3])
    columns["v(xdut.clkc)"] = [0.0] * len(columns["time"])
    with pytest.raises(BenchDataError):
        model_agreement.transistor_residues(columns, VDD, 2)


def test_missing_probe_fails():
    columns = frames([0.2e-3])
    del columns["v(xdut.xcore.topr)"]
    with pytest.raises(BenchDataError):
        model_agreement.transistor_residues(columns, VDD, 1)


@pytest.mark.parametrize("differences, worst, index", [
    ([0.05, -0.2, 0.1], 0.2, 1),
    ([0.1, -0.2, 0.05][::-1], 0.2, 1),
    ([0.3, -0.2], 0.3, 0),
    ([-0.2, 0.3], 0.3, 1),
])
def test_worst_residue_in_either_order(differences, worst, index):
    assert model_agreement.worst_residue(differences) == (pytest.approx(worst), index)


def test_worst_residue_of_nothing_fails():
    with pytest.raises(BenchDataError):
        model_agreement.worst_residue([])


def test_top_plate_lsb_of_the_ideal_weights():
    # 32 units of 32/1024/1.05 take VIN
    assert model_agreement.top_plate_lsb(IDEAL, 1.0) == pytest.approx(1 / 1024 / 1.05, rel=1e-9)
    assert model_agreement.top_plate_lsb(IDEAL, 1.2) == pytest.approx(1.2 / 1024 / 1.05, rel=1e-9)


def test_top_plate_lsb_without_a_weight_fails(tmp_path):
    path = tmp_path / "short.params"
    path.write_text("".join(line for line in open(IDEAL) if not line.startswith("weight_30")))
    with pytest.raises(BenchDataError):
        model_agreement.top_plate_lsb(str(path), 1.0)
    with pytest.raises(BenchDataError):
        model_agreement.top_plate_lsb(str(tmp_path / "none.params"), 1.0)


def test_model_residues_need_a_third_field():
    assert model_agreement.model_residues([["0.5", "512", "1.5e-4"]]) == [1.5e-4]
    with pytest.raises(BenchDataError):
        model_agreement.model_residues([["0.5", "512"]])
    with pytest.raises(BenchDataError):
        model_agreement.model_residues([["0.5", "512", "x"]])
