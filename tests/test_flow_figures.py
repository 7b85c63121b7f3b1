# =============================================================================
# test_flow_figures.py    Tests of the flow figures and the routed netlist
# =============================================================================

import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from printed import figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow_figures.py"
RUN = Path("ihp-sg13g2") / "almsar_seq" / "base"

spec = importlib.util.spec_from_file_location("spice_netlist", ROOT / "synth" / "spice_netlist.py")
spice_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spice_netlist)


# -----------------------------------------------------------------------------
# Flow work folders
# -----------------------------------------------------------------------------
def work(tmp_path, slack="flow_slack_slow_worse.rpt", route="flow_route.json"):
    """An ORFS work folder with the two files that the script reads."""
    reports = tmp_path / "reports" / RUN
    logs = tmp_path / "logs" / RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if slack:
        shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.json")
    return tmp_path


def slack_report(folder):
    return folder / "reports" / RUN / "6_corner_slack.rpt"


def route_metrics(folder):
    return folder / "logs" / RUN / "5_2_route.json"


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_slow_corner_worse(tmp_path):
    result = run(work(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 3.924",
        "hold_slack_ns = -0.087",
        "route_violations = 3",
    ]


def test_fast_corner_worse(tmp_path):
    result = run(work(tmp_path, slack="flow_slack_fast_worse.rpt"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["setup_slack_ns"] == pytest.approx(-1.250)
    assert values["hold_slack_ns"] == pytest.approx(0.320)


def test_clean_route(tmp_path):
    folder = work(tmp_path)
    metrics = json.loads(route_metrics(folder).read_text())
    metrics["detailedroute__route__drc_errors"] = 0
    route_metrics(folder).write_text(json.dumps(metrics))
    result = run(folder)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["route_violations"] == 0


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("missing", ["slack", "route"])
def test_missing_report_fails(tmp_path, missing):
    result = run(work(tmp_path, **{missing: None}))
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_section_fails(tmp_path):
    folder = work(tmp_path)
    text = slack_report(folder).read_text()
    cut = text.index("\n==========================================================================\n"
                     "finish report_checks -path_delay min -scenes fast")
    slack_report(folder).write_text(text[:cut])
    assert run(folder).returncode != 0


@pytest.mark.parametrize("old, new", [
    ("3.924", "3.9.24"),
    ("0.130", "n/a"),
    ("29.513", ""),
    ("-0.087", "-0.O87"),
])
def test_garbled_slack_fails(tmp_path, old, new):
    folder = work(tmp_path)
    slack_report(folder).write_text(slack_report(folder).read_text().replace(old, new, 1))
    assert run(folder).returncode != 0


def test_section_without_paths_fails(tmp_path):
    folder = work(tmp_path)
    text = slack_report(folder).read_text()
    head, tail = text.split("finish report_checks -path_delay max -scenes fast\n", 1)
    rule, rest = tail.split("\n", 1)
    rest = rest[rest.index("\n\n"):]
    slack_report(folder).write_text(f"{head}finish report_checks -path_delay max -scenes fast\n"
                                    f"{rule}\nNo paths found.\n{rest}")
    assert run(folder).returncode != 0


@pytest.mark.parametrize("value", ['"3x"', "-1", "2.5", "true", "null"])
def test_garbled_route_count_fails(tmp_path, value):
    folder = work(tmp_path)
    text = route_metrics(folder).read_text()
    route_metrics(folder).write_text(text.replace('"detailedroute__route__drc_errors": 3',
                                                  f'"detailedroute__route__drc_errors": {value}'))
    assert run(folder).returncode != 0


def test_route_count_absent_fails(tmp_path):
    folder = work(tmp_path)
    metrics = json.loads(route_metrics(folder).read_text())
    del metrics["detailedroute__route__drc_errors"]
    route_metrics(folder).write_text(json.dumps(metrics))
    assert run(folder).returncode != 0


# -----------------------------------------------------------------------------
# Routed netlist: decap cells from the DEF, wire capacitance from the SPEF
# -----------------------------------------------------------------------------
KIT = """.subckt inv_cell Y A VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt decap_cell VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=0.84u l=1u
.ends
.subckt fill_cell VDD VSS
.ends
"""
LIBERTY = "library (test) { cell (inv_cell) { pin (A) { direction : input; } pin (Y) { direction : output; } } }"


def routed_design():
    """Every output is an inverter of net _000_, which an inverter of clk drives."""
    ports = {}
    cells = {"output1": {"type": "inv_cell", "connections": {"A": [2], "Y": [100]}}}
    net = 3
    for name in ["clk", "rst_n", "pd", "ofs_en", "cmp"]:
        ports[name] = {"direction": "input", "bits": [2 if name == "clk" else net]}
        net += 1
    outputs = [(name, 1) for name in ["en", "pre", "amp_en", "track", "top", "clkc", "ofs", "dvalid", "dofs"]]
    for name, width in outputs + [("up", 36), ("dout", 10)]:
        bits = []
        for index in range(width):
            cells[f"_{net}_"] = {"type": "inv_cell", "connections": {"A": [100], "Y": [net]}}
            bits.append(net)
            net += 1
        ports[name] = {"direction": "output", "bits": bits}
    netnames = {"_000_": {"hide_name": 0, "bits": [100]}}
    return {"modules": {"almsar_seq": {"ports": ports, "cells": cells, "netnames": netnames}}}


def write_netlist(tmp_path, layout=None, spef=None):
    (tmp_path / "design.json").write_text(json.dumps(routed_design()))
    (tmp_path / "cells.spice").write_text(KIT)
    (tmp_path / "cells.lib").write_text(LIBERTY)
    args = [str(tmp_path / "design.json"), "--cells", str(tmp_path / "cells.spice"),
            "--liberty", str(tmp_path / "cells.lib"), "--stats", str(tmp_path / "stats.txt"),
            "-o", str(tmp_path / "out.spice")]
    for option, text in (("--def", layout), ("--spef", spef)):
        if text is not None:
            (tmp_path / f"in{option[2:]}").write_text(text)
            args += [option, str(tmp_path / f"in{option[2:]}")]
    return spice_netlist.main(args)


def elements(tmp_path):
    lines = (tmp_path / "out.spice").read_text().split(".ends almsar_seq")[0].splitlines()
    return [line.split() for line in lines if line.startswith("X")]


def test_decaps_placed_and_fill_left_out(tmp_path):
    assert write_netlist(tmp_path, layout=(CASES / "flow_routed.def").read_text()) == 0
    decaps = [words for words in elements(tmp_path) if words[-1] == "decap_cell"]
    assert [words[1:] for words in decaps] == [["VDDD", "VSSD", "decap_cell"]] * 2
    assert not any(words[-1] == "fill_cell" for words in elements(tmp_path))
    stats = dict(line.split(" = ") for line in (tmp_path / "stats.txt").read_text().splitlines())
    assert stats["decap_cells"] == "2"
    assert ".subckt decap_cell VDD VSS" in (tmp_path / "out.spice").read_text()


def test_wire_capacitance_per_net(tmp_path):
    assert write_netlist(tmp_path, spef=(CASES / "flow_routed.spef").read_text()) == 0
    wires = {words[1]: words[4] for words in elements(tmp_path) if words[-2] == "cparasitic"}
    assert wires == {"w000": "c=12.5f", "up3": "c=4f", "clk": "c=2.1f"}
    assert all(words[2] == "VSSD" for words in elements(tmp_path) if words[-2] == "cparasitic")


def test_wire_capacitance_in_femtofarads(tmp_path):
    text = (CASES / "flow_routed.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    text = text.replace("*D_NET *2 0.004", "*D_NET *2 4")
    assert write_netlist(tmp_path, spef=text) == 0
    wires = {words[1]: words[4] for words in elements(tmp_path) if words[-2] == "cparasitic"}
    assert wires["up3"] == "c=4f"


@pytest.mark.parametrize("old, new", [
    ("*2 up[3]", "*2 up[36]"),
    ("*D_NET *1 0.0125", "*D_NET *1 0.01.25"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 XF"),
    ("*C_UNIT 1 PF", "*C_UNIT 1.0.0 PF"),
    ("*D_NET *3 0.0021", "*D_NET *3 -0.0021"),
])
def test_bad_spef_fails(tmp_path, old, new):
    text = (CASES / "flow_routed.spef").read_text().replace(old, new)
    assert write_netlist(tmp_path, spef=text) == 1


@pytest.mark.parametrize("old, new", [
    ("COMPONENTS 4 ;", "COMPONENTS 5 ;"),
    ("- FILLER_0_8 fill_cell", "- FILLER_0_8 nokit_fill"),
    ("- output1 inv_cell", "- output9 inv_cell"),
    ("END COMPONENTS", "END OF FILE"),
])
def test_bad_def_fails(tmp_path, old, new):
    text = (CASES / "flow_routed.def").read_text().replace(old, new)
    assert write_netlist(tmp_path, layout=text) == 1
