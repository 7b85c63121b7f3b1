* ==========================================================================
* almsar.spice   converter macro with its sequencer
* ==========================================================================
* The sequencer is the RTL through d_cosim. The standby and power-up
* testbenches build their own top level around the synthesised kit-cell
* netlist instead. A testbench includes almsar_core.spice and
* sequencer_cosim.spice ahead of this file.

.subckt almsar VDDA VSSA VDDD VSSD VREFH VREFL VIN CLK RST_N PD OFS_EN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9
+ DVALID DOFS

* --------------------------------------------------------------------------
* Always-on control and header
* --------------------------------------------------------------------------
XAON  VDDD VSSD PD CLK VDDS HG EN AMP_EN PDI TRACK TOP CLKC PRE OFS UP0 UP1 UP2 UP3 UP4
+ UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17 UP18 UP19 UP20 UP21
+ UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31 UP32 UP33 UP34 UP35 DOUT0 DOUT1
+ DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DVALID DOFS almsar_aon
XHDR  VDDD VSSD HG VDDS header

* --------------------------------------------------------------------------
* Switched sequencer
* --------------------------------------------------------------------------
* EN and AMP_EN of the sequencer are left open, the always-on cell drives
* the core's enables. The rail load stands for the routed sequencer with its
* decap fill (9.1 pF, charge drawn by a supply ramp of build/flow/
* almsar_seq.spice at tt), which the RTL view does not carry.
XSEQ  VDDS VSSD CLK RST_N PDI OFS_EN CMP SEQ_EN PRE SEQ_AMP_EN TRACK TOP CLKC UP0
+ UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17 UP18
+ UP19 UP20 UP21 UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31 UP32 UP33 UP34
+ UP35 OFS DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DVALID DOFS
+ almsar_seq_rtl
XWVDDS VDDS VSSD cparasitic c=9.1p

XCORE VDDA VSSA VREFH VREFL VIN EN PRE AMP_EN TRACK TOP CLKC
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17
+ UP18 UP19 UP20 UP21 UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31 UP32 UP33 UP34 UP35
+ OFS CMP almsar_core

.ends almsar
