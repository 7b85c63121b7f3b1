# =============================================================================
# test_spice_netlist.py    Tests of the kit-cell SPICE netlist writer
# =============================================================================

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("spice_netlist", ROOT / "synth" / "spice_netlist.py")
spice_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spice_netlist)

INPUTS = ["clk", "rst_n", "pd", "ofs_en", "cmp"]
SCALARS = ["en", "pre", "amp_en", "track", "top", "clkc", "ofs", "dvalid", "dofs"]

LIBERTY = """
library (test) {
  cell (inv_cell) { pin (A) { direction : input; } pin (Y) { direction : output; } }
  cell (flop_cell) { ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; } }
  cell (latch_cell) { latch (IQ, IQN) { enable : "G"; data_in : "D"; } }
  cell (gate_cell) { clock_gating_integrated_cell : "latch_posedge"; }
}
"""


# -----------------------------------------------------------------------------
# Fixtures
# -----------------------------------------------------------------------------
def kit_text(inv_pins="Y A"):
    return (
        f".subckt inv_cell {inv_pins} VDD VSS\n"
        "XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
        ".ends\n"
        ".subckt flop_cell Q CLK D VDD VSS\n"
        "+ extra=1\n"
        ".ends\n"
        ".subckt latch_cell Q D G VDD VSS\n"
        ".ends\n"
    )


def design(flop_count=0, latch=False):
    """Every output is an inverter of clk, each on a net of its own."""
    ports = {}
    cells = {}
    net = 2
    for name in INPUTS:
        ports[name] = {"direction": "input", "bits": [net]}
        net += 1
    outputs = [(n, 1) for n in SCALARS] + [("up", 36), ("dout", 10)]
    for name, width in outputs:
        bits = []
        for index in range(width):
            cells[f"$abc${name}{index}"] = {
                "type": "inv_cell",
                "port_directions": {"A": "input", "Y": "output"},
                "connections": {"A": [2], "Y": [net]},
            }
            bits.append(net)
            net += 1
        ports[name] = {"direction": "output", "bits": bits}
    for index in range(flop_count):
        cells[f"register_{index}"] = {
            "type": "flop_cell",
            "port_directions": {"CLK": "input", "D": "input", "Q": "output"},
            "connections": {"CLK": [2], "D": [3], "Q": [net]},
        }
        net += 1
    if latch:
        cells["hold"] = {
            "type": "latch_cell",
            "port_directions": {"D": "input", "G": "input", "Q": "output"},
            "connections": {"D": [3], "G": [2], "Q": [net]},
        }
    return {"modules": {"almsar_seq": {"ports": ports, "cells": cells, "netnames": {}}}}


def run(tmp_path, module, kit=None, extra=()):
    (tmp_path / "design.json").write_text(module if isinstance(module, str) else json.dumps(module))
    (tmp_path / "cells.spice").write_text(kit or kit_text())
    (tmp_path / "cells.lib").write_text(LIBERTY)
    args = [
        str(tmp_path / "design.json"),
        "--cells", str(tmp_path / "cells.spice"),
        "--liberty", str(tmp_path / "cells.lib"),
        "--stats", str(tmp_path / "stats.txt"),
        "-o", str(tmp_path / "out.spice"),
        *extra,
    ]
    return spice_netlist.main(args)


def instance(tmp_path, port):
    for line in (tmp_path / "out.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and port in words:
            return words
    raise AssertionError(f"no instance drives {port}")


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_pins_follow_kit_order(tmp_path):
    assert run(tmp_path, design()) == 0
    assert instance(tmp_path, "up35")[1:] == ["up35", "clk", "VDDD", "VSSD", "inv_cell"]

    assert run(tmp_path, design(), kit=kit_text("A Y")) == 0
    assert instance(tmp_path, "up35")[1:] == ["clk", "up35", "VDDD", "VSSD", "inv_cell"]


def test_header_and_kit_cells(tmp_path):
    assert run(tmp_path, design(flop_count=2)) == 0
    text = (tmp_path / "out.spice").read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt almsar_seq"))
    assert header.split()[2:] == spice_netlist.PORTS
    assert ".subckt inv_cell Y A VDD VSS" in text
    assert ".subckt flop_cell Q CLK D VDD VSS extra=1" in text
    assert "latch_cell" not in text


def test_counts(tmp_path):
    assert run(tmp_path, design(flop_count=3)) == 0
    stats = dict(line.split(" = ") for line in (tmp_path / "stats.txt").read_text().splitlines())
    assert stats["flip_flops"] == "3"
    assert stats["other_cells"] == str(len(SCALARS) + 46)
    assert stats["inv_cell"] == str(len(SCALARS) + 46)


def test_budgets(tmp_path):
    assert run(tmp_path, design(flop_count=3), extra=["--max-flops", "3"]) == 0
    assert run(tmp_path, design(flop_count=3), extra=["--max-flops", "2"]) == 1
    assert run(tmp_path, design(), extra=["--max-other", str(len(SCALARS) + 45)]) == 1


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------
def test_latch_fails(tmp_path):
    assert run(tmp_path, design(latch=True)) == 1


def test_constant_port_fails(tmp_path):
    module = design()
    module["modules"]["almsar_seq"]["ports"]["ofs"]["bits"] = ["0"]
    assert run(tmp_path, module) == 1


def test_shared_port_net_fails(tmp_path):
    module = design()
    ports = module["modules"]["almsar_seq"]["ports"]
    ports["amp_en"]["bits"] = ports["en"]["bits"]
    assert run(tmp_path, module) == 1


def test_unknown_cell_fails(tmp_path):
    module = design()
    module["modules"]["almsar_seq"]["cells"]["$abc$en0"]["type"] = "nokit_inv"
    assert run(tmp_path, module) == 1


def test_missing_port_fails(tmp_path):
    module = design()
    del module["modules"]["almsar_seq"]["ports"]["dofs"]
    assert run(tmp_path, module) == 1


def test_unconnected_input_fails(tmp_path):
    module = design()
    del module["modules"]["almsar_seq"]["cells"]["$abc$en0"]["connections"]["A"]
    assert run(tmp_path, module) == 1


@pytest.mark.parametrize("text", ["", "{", '{"modules": {}}'])
def test_garbled_design_fails(tmp_path, text):
    assert run(tmp_path, text) == 1


def test_missing_kit_file_fails(tmp_path):
    (tmp_path / "design.json").write_text(json.dumps(design()))
    (tmp_path / "cells.lib").write_text(LIBERTY)
    args = [str(tmp_path / "design.json"), "--cells", str(tmp_path / "absent.spice"),
            "--liberty", str(tmp_path / "cells.lib"), "-o", str(tmp_path / "out.spice")]
    assert spice_netlist.main(args) == 1
    assert not (tmp_path / "out.spice").exists()
