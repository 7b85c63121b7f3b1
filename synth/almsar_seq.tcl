# =============================================================================
# almsar_seq.tcl    Yosys mapping of the sequencer to kit cells
# =============================================================================

yosys -import

set liberty $::env(LIBERTY)
set out     $::env(SYNTH_DIR)

# -----------------------------------------------------------------------------
# Read
# -----------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top almsar_seq rtl/almsar_seq.sv rtl/sg13g2_cells.sv
hierarchy -check -top almsar_seq

# -----------------------------------------------------------------------------
# Map
# -----------------------------------------------------------------------------
synth -top almsar_seq -flatten

# dfflibmap puts one clock inverter in front of every falling-edge flip-flop,
# so merge them before abc sees the logic.
dfflibmap -liberty $liberty
opt -purge
abc -liberty $liberty
opt_clean -purge

# Constants come from tie cells, and two ports never share one net
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert -noinit

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------
tee -q -o $out/cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/almsar_seq.v
write_json $out/almsar_seq.json
