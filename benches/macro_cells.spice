* ============================================================================
* macro_cells.spice   macro with the kit-cell sequencer behind its header
* ============================================================================
* almsar_logic is the sequencer's part of the macro: the always-on cell, the
* header and the routed sequencer on the switched rail. The routed netlist
* holds the clock tree, the decap cells that the flow placed and the wire
* capacitance of every net, so no stand-in is added here. almsar_cells adds
* the analog core, and a deck that uses it includes almsar_core.spice ahead
* of this file.

* ----------------------------------------------------------------------------
* Sequencer part
* ----------------------------------------------------------------------------
.subckt almsar_logic VDDD VSSD CLK RST_N PD OFS_EN CMP EN PRE AMP_EN TRACK TOP
+ CLKC UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15
+ UP16 UP17 UP18 UP19 UP20 UP21 UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30
+ UP31 UP32 UP33 UP34 UP35 OFS DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DVALID DOFS
XHDR  VDDD VSSD HG VDDS header
XAON  VDDD VSSD PD CLK VDDS HG EN AMP_EN PDI TRACK TOP CLKC PRE OFS UP0 UP1 UP2 UP3
+ UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17 UP18 UP19 UP20
+ UP21 UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31 UP32 UP33 UP34 UP35
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DVALID DOFS
+ almsar_aon
XSEQ  VDDS VSSD CLK RST_N PDI OFS_EN CMP SEQ_EN PRE SEQ_AMP_EN TRACK TOP CLKC
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16
+ UP17 UP18 UP19 UP20 UP21 UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31
+ UP32 UP33 UP34 UP35 OFS DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8
+ DOUT9 DVALID DOFS almsar_seq
.ends almsar_logic

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
.subckt almsar_cells VDDA VSSA VDDD VSSD VREFH VREFL VIN CLK RST_N PD OFS_EN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DVALID DOFS
XLOGIC VDDD VSSD CLK RST_N PD OFS_EN CMP EN PRE AMP_EN TRACK TOP CLKC UP0 UP1
+ UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17 UP18
+ UP19 UP20 UP21 UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31 UP32 UP33
+ UP34 UP35 OFS DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9
+ DVALID DOFS almsar_logic
XCORE VDDA VSSA VREFH VREFL VIN EN PRE AMP_EN TRACK TOP CLKC UP0 UP1 UP2 UP3 UP4
+ UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17 UP18 UP19 UP20
+ UP21 UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31 UP32 UP33 UP34 UP35 OFS
+ CMP almsar_core
.ends almsar_cells
