# ============================================================================
# test_model_params.py   tests of the model parameter and agreement scripts
# ============================================================================
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_agreement  # noqa: E402
import model_params  # noqa: E402
import model_run  # noqa: E402
from convert_codes import BenchDataError  # noqa: E402


# ----------------------------------------------------------------------------
# Deck composition
# ----------------------------------------------------------------------------
def test_compose_drops_only_the_netlist_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include $ROOT/spice/bias.spice\n.include $ROOT/spice/almsar_core.spice\n"
                    "XB a b bias\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias A B\n.ends\n")
    text = model_params.compose(str(deck), "/h/header.spice", str(netlist), root="/project")
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == ".include /h/header.spice"
    assert lines[2] == f".include {netlist}"
    assert ".include /project/spice/almsar_core.spice" in lines
    assert not any("bias.spice" in line for line in lines)


def test_compose_of_a_missing_deck_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(BenchDataError):
        model_params.compose(str(tmp_path / "none.sp"), "h", str(netlist))


# ----------------------------------------------------------------------------
# kT/C
# ----------------------------------------------------------------------------
def test_ktc_of_one_picofarad():
    # 32 units of 25 fF weighing 0.025 each: C_T = 0.8 pF / 0.8 = 1 pF
    noise, total = model_params.ktc_noise([0.025] * 32, 25e-15, 300.0)
    assert total == pytest.approx(1e-12, rel=1e-9)
    assert noise == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / 1e-12), rel=1e-9)
    assert noise == pytest.approx(91.0e-6, rel=0.01)


def test_ktc_falls_with_a_larger_unit():
    small, _ = model_params.ktc_noise([0.025] * 32, 25e-15, 300.0)
    large, _ = model_params.ktc_noise([0.025] * 32, 100e-15, 300.0)
    assert large == pytest.approx(small / 2, rel=1e-9)


@pytest.mark.parametrize("weights, unit", [([0.025] * 31, 25e-15), ([0.025] * 31 + [0.0], 25e-15),
                                           ([0.025] * 32, 0.0)])
def test_ktc_of_bad_input_fails(weights, unit):
    with pytest.raises(BenchDataError):
        model_params.ktc_noise(weights, unit, 300.0)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def test_noiseless_copy_zeroes_both_noise_terms(tmp_path):
    params = tmp_path / "a.params"
    model_params.write(str(params), {"corner": "tt", "seed": 3, "weight_0": 0.02,
                                     "comparator_noise_v": 1e-4, "ktc_noise_v": 9e-5}, "test")
    quiet = model_run.noiseless(str(params), str(tmp_path / "b.params"))
    values = dict(line.split() for line in open(quiet) if line.strip() and not line.startswith("#"))
    assert float(values["comparator_noise_v"]) == 0
    assert float(values["ktc_noise_v"]) == 0
    assert float(values["weight_0"]) == pytest.approx(0.02)


def test_noiseless_copy_of_a_file_without_noise_fails(tmp_path):
    params = tmp_path / "a.params"
    params.write_text("corner tt\nktc_noise_v 1e-5\n")
    with pytest.raises(BenchDataError):
        model_run.noiseless(str(params), str(tmp_path / "b.params"))


def test_seed_is_fixed_without_a_sample():
    assert model_params.seed_of("", "tt") == model_params.seed_of(None, "tt")
    assert model_params.seed_of("", "tt") != model_params.seed_of("", "ff_hot")
    assert model_params.seed_of("7", "tt") == 7


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("model, transistor, worst, index", [
    ([10, 20, 30], [10, 22, 29], 2, 1),
    ([10, 20, 30], [11, 20, 27], 3, 2),
    ([10, 20, 30], [7, 19, 30], 3, 0),
])
def test_worst_difference_in_any_position(model, transistor, worst, index):
    assert model_agreement.worst_difference(model, transistor) == (worst, index)


def test_worst_difference_of_unequal_lists_fails():
    with pytest.raises(BenchDataError):
        model_agreement.worst_difference([1, 2], [1, 2, 3])


def test_model_codes_must_answer_the_levels():
    rows = [["0.5", "512"], ["0.25", "256"]]
    assert model_agreement.model_codes(rows, [0.5, 0.25]) == [512, 256]
    with pytest.raises(BenchDataError):
        model_agreement.model_codes(rows, [0.25, 0.5])
    with pytest.raises(BenchDataError):
        model_agreement.model_codes([["0.5", "x"]], [0.5])
    with pytest.raises(BenchDataError):
        model_agreement.model_codes([["0.5", "1024"]], [0.5])
    with pytest.raises(BenchDataError):
        model_agreement.model_codes(rows, [0.5])


# ----------------------------------------------------------------------------
# Header of a testbench run
# ----------------------------------------------------------------------------
def test_run_header_is_everything_ahead_of_the_cells(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.lib /kit/models.lib mos_tt\n.option seed=1\n.temp 27\n"
                                     ".include cells.spice\nXDUT a b c\n")
    path = model_agreement.run_header(str(tmp_path), str(tmp_path / "header.spice"))
    assert open(path).read() == ".lib /kit/models.lib mos_tt\n.option seed=1\n.temp 27\n"


def test_run_header_without_cells_or_models_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.lib /kit/models.lib mos_tt\nXDUT a b c\n")
    with pytest.raises(BenchDataError):
        model_agreement.run_header(str(tmp_path), str(tmp_path / "h.spice"))
    (tmp_path / "run.sp").write_text("* run at tt\n.temp 27\n.include cells.spice\n")
    with pytest.raises(BenchDataError):
        model_agreement.run_header(str(tmp_path), str(tmp_path / "h.spice"))
