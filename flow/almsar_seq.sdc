# =============================================================================
# almsar_seq.sdc    Timing constraints of the switched sequencer
# =============================================================================

current_design almsar_seq

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
set period 62.5

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Port groups
# -----------------------------------------------------------------------------
set analog_outputs [get_ports {en amp_en pre track top clkc ofs up[*]}]
set pin_outputs    [get_ports {dout[*] dvalid dofs}]

# -----------------------------------------------------------------------------
# Drivers and loads
# -----------------------------------------------------------------------------
# The inputs come from the chip's logic (clk, rst_n, ofs_en), from the
# always-on cell (pd, 2/2 um output stage) and from the latch's SR stage
# (cmp). A drive-2 kit buffer stands in for each of them.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# An analog output reaches one input stage of cdac_drive or the bias,
# a clamp drain of the always-on cell and about 100 um of wire (25 fF). An
# output pin gets 50 fF of wire and chip logic.
set_load 0.025 $analog_outputs
set_load 0.050 $pin_outputs

# -----------------------------------------------------------------------------
# Input delays
# -----------------------------------------------------------------------------
# OFS_EN is launched by the chip's logic on the rising CLK edge and gets a
# fifth of the period. CMP moves only after CLKC rises and is taken at the
# next falling edge. Its 7 ns cover the latch decision (at most 5 ns) and
# the CLKC path out through the tree.
set_input_delay -clock clk -max 12.5 [get_ports ofs_en]
set_input_delay -clock clk -min 0.0  [get_ports ofs_en]
set_input_delay -clock clk -max 7.0  [get_ports cmp]
set_input_delay -clock clk -min 0.0  [get_ports cmp]

# The always-on cell lets pd fall just after a rising CLK edge, but pd rises
# at any time when PD is asserted, and rst_n is asynchronous. The clock
# gate's latch and the release synchroniser take both edges, so only the
# setup side of these inputs is timed.
set_input_delay -clock clk -max 5.0  [get_ports pd]
set_input_delay -clock clk -max 12.5 [get_ports rst_n]
set_input_delay -clock clk -min 0.0  [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]

# -----------------------------------------------------------------------------
# Output delays
# -----------------------------------------------------------------------------
# UP, TRACK, TOP and the CLKC window change on falling edges, and the DAC and
# preamplifier need the rest of the low phase before the next rising edge, so
# the analog outputs leave 25 ns of the period to the analog side. The chip
# takes DOUT, DVALID and DOFS on the rising edge with a fifth of the period.
set_output_delay -clock clk -max 25.0 $analog_outputs
set_output_delay -clock clk -min 0.0  $analog_outputs
set_output_delay -clock clk -max 12.5 $pin_outputs
set_output_delay -clock clk -min 0.0  $pin_outputs
