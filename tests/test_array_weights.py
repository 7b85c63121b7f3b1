# ============================================================================
# test_array_weights.py   tests of the element-weight and coupling figures
# ============================================================================
import os
import subprocess
import sys

import pytest
from printed import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "array_weights.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import array_weights  # noqa: E402

LSB = 0.8e-3
IDEAL = [32.0] * 31 + [16.0, 8.0, 4.0, 2.0, 1.0]


def write_bench(path, weights_lsb, flip=None, offset_lsb=16.0, end=0.94e-6):
    """TOPM - TOPR of the bench for the given weights, one step per edge,
    then the offset element's step on TOPR."""
    level = 0.6
    times, values = [0.0], [level]
    for k, element in enumerate(array_weights.ORDER):
        edge = array_weights.FIRST + k * array_weights.PERIOD
        sign = -1 if element < 16 else 1
        if element == flip:
            sign = -sign
        times += [edge, edge + 0.2e-9]
        values += [level, level + sign * weights_lsb[element] * LSB]
        level = values[-1]
    times.append(array_weights.OFFSET_EDGE)
    values.append(level)
    reference = [0.0] * len(times)
    times.append(array_weights.OFFSET_EDGE + 0.2e-9)
    values.append(level)
    reference.append(offset_lsb * LSB)
    times.append(end)
    values.append(level)
    reference.append(offset_lsb * LSB)
    with open(path, "w") as handle:
        handle.write("time v(xcore.topm) v(xcore.topr)\n")
        for time, value, ref in zip(times, values, reference):
            handle.write(f"{time:.9e} {value:.9e} {ref:.9e}\n")


def run(*args):
    result = subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)
    return result.returncode, figures(result.stdout)


def with_error(changes):
    weights = list(IDEAL)
    for element, error in changes.items():
        weights[element] += error
    return weights


# ----------------------------------------------------------------------------
# Weights and DNL
# ----------------------------------------------------------------------------
def test_ideal_weights_give_no_dnl(tmp_path):
    write_bench(tmp_path / "array.dat", IDEAL)
    code, values = run(tmp_path / "array.dat")
    assert code == 0
    assert values["dnl_lsb"] < 1e-3
    assert values["lsb_uv"] == pytest.approx(800, rel=1e-3)
    assert values["weight_0_lsb"] == pytest.approx(32, abs=1e-3)
    assert values["weight_31_lsb"] == pytest.approx(16, abs=1e-3)
    assert values["weight_35_lsb"] == pytest.approx(1, abs=1e-3)
    assert values["offset_weight_lsb"] == pytest.approx(16, abs=1e-3)


@pytest.mark.parametrize("offset_lsb", [8.0, 17.5])
def test_offset_weight_is_read_from_its_own_step(tmp_path, offset_lsb):
    write_bench(tmp_path / "array.dat", IDEAL, offset_lsb=offset_lsb)
    code, values = run(tmp_path / "array.dat")
    assert code == 0
    assert values["offset_weight_lsb"] == pytest.approx(offset_lsb, abs=1e-3)


def test_offset_step_the_wrong_way_fails(tmp_path):
    write_bench(tmp_path / "array.dat", IDEAL, offset_lsb=-16.0)
    code, _ = run(tmp_path / "array.dat")
    assert code != 0


def test_record_ending_before_the_offset_step_fails(tmp_path):
    write_bench(tmp_path / "array.dat", IDEAL, end=array_weights.OFFSET_EDGE + 2e-9)
    code, _ = run(tmp_path / "array.dat")
    assert code != 0


def test_short_lower_segment_is_one_lsb_at_the_carries(tmp_path):
    write_bench(tmp_path / "array.dat", with_error({31: -1.0}))
    code, values = run(tmp_path / "array.dat")
    assert code == 0
    assert values["dnl_lsb"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_worst_unit_in_either_order(tmp_path, first, second):
    write_bench(tmp_path / "array.dat", with_error({3: first, 20: second}))
    code, values = run(tmp_path / "array.dat")
    assert code == 0
    assert values["dnl_lsb"] == pytest.approx(0.5, abs=0.01)


def test_step_the_wrong_way_fails(tmp_path):
    write_bench(tmp_path / "array.dat", IDEAL, flip=0)
    code, values = run(tmp_path / "array.dat")
    assert code != 0
    assert "dnl_lsb" not in values


def test_missing_file_fails(tmp_path):
    code, values = run(tmp_path / "absent.dat")
    assert code != 0
    assert not values


def test_garbled_line_fails(tmp_path):
    write_bench(tmp_path / "array.dat", IDEAL)
    with open(tmp_path / "array.dat", "a") as handle:
        handle.write("0.93e-6 garbled 0.0\n")
    code, values = run(tmp_path / "array.dat")
    assert code != 0
    assert not values


def test_short_run_fails(tmp_path):
    write_bench(tmp_path / "array.dat", IDEAL)
    lines = open(tmp_path / "array.dat").read().splitlines()
    with open(tmp_path / "array.dat", "w") as handle:
        handle.write("\n".join(lines[:40]) + "\n")
    code, values = run(tmp_path / "array.dat")
    assert code != 0


# ----------------------------------------------------------------------------
# Couplings
# ----------------------------------------------------------------------------
NETLIST = """* extracted
.subckt cdac_array TOPM BRGM TOPR BRGR BM31 BM35 VREFL VSSA
X0 BRGM TOPM cap_cmim w=4.19u l=4.19u
C0 BM31 TOPM {first}
C1 TOPR BM35 {second}
C2 BRGM TOPM 0.6f
C3 BRGM VSSA 30f
C4 BRGM BM31 9e-15
C5 BM31
+ TOPM 1e-18
.ends
"""


@pytest.mark.parametrize("first, second, net", [("2e-17", "0.04f", "BM35"), ("4e-17", "0.02f", "BM31")])
def test_worst_coupling_in_either_order(tmp_path, first, second, net):
    (tmp_path / "cells.spice").write_text(NETLIST.format(first=first, second=second))
    write_bench(tmp_path / "array.dat", IDEAL)
    result = subprocess.run([sys.executable, SCRIPT, tmp_path / "array.dat", "--netlist", tmp_path / "cells.spice"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["coupling_ff"] == pytest.approx(0.041 if net == "BM31" else 0.04, abs=1e-4)
    assert f"coupling: {net} to" in result.stdout
    assert values["bridge_stray_ff"] == pytest.approx(0.6)
    assert values["brgm_cp_ff"] == pytest.approx(30.0)


def test_netlist_without_the_array_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.format(first="1f", second="1f").replace("cdac_array", "other"))
    write_bench(tmp_path / "array.dat", IDEAL)
    code, values = run(tmp_path / "array.dat", "--netlist", tmp_path / "cells.spice")
    assert code != 0
    assert "coupling_ff" not in values


def test_unparsed_capacitance_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.format(first="big", second="1f"))
    write_bench(tmp_path / "array.dat", IDEAL)
    code, values = run(tmp_path / "array.dat", "--netlist", tmp_path / "cells.spice")
    assert code != 0
    assert "coupling_ff" not in values
