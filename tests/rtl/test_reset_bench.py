# ============================================================================
# test_reset_bench.py   the reset test counts unknown outputs
# ============================================================================
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "tests", "rtl", "almsar_seq_reset_tb.sv")
CELLS = os.path.join(ROOT, "rtl", "sg13g2_cells.sv")
RTL = os.path.join(ROOT, "rtl", "almsar_seq.sv")


def unknown_outputs(tmp_path, rtl_text):
    rtl = tmp_path / "almsar_seq.sv"
    rtl.write_text(rtl_text)
    image = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "almsar_seq_reset_tb", "-o", str(image),
                    BENCH, str(rtl), CELLS], check=True)
    result = subprocess.run(["vvp", "-N", str(image)], capture_output=True, text=True, check=True)
    match = re.search(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert match, result.stdout
    return int(match.group(1))


def test_sequencer_has_no_unknown_output(tmp_path):
    with open(RTL) as handle:
        assert unknown_outputs(tmp_path, handle.read()) == 0


def test_missing_dout_reset_is_counted(tmp_path):
    with open(RTL) as handle:
        text = handle.read()
    broken = text.replace("dout <= 10'd0;", "dout <= dout;")
    assert broken != text
    # ten DOUT bits stay unknown in every sample until the first code
    assert unknown_outputs(tmp_path, broken) >= 10
