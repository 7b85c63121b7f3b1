* =============================================================================
* sequencer_cosim.spice    Sequencer RTL in d_cosim with logic bridges
* =============================================================================

.subckt almsar_seq_rtl VDDD VSSD CLK RST_N PD OFS_EN CMP EN PRE AMP_EN TRACK
+ TOP CLKC UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14
+ UP15 UP16 UP17 UP18 UP19 UP20 UP21 UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29
+ UP30 UP31 UP32 UP33 UP34 UP35 OFS DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5
+ DOUT6 DOUT7 DOUT8 DOUT9 DVALID DOFS

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
Ain_clk     [CLK]     [clk_d]     to_logic
Ain_rst_n   [RST_N]   [rst_n_d]   to_logic
Ain_pd      [PD]      [pd_a]      to_logic

* pd reaches the RTL at the next falling CLK edge and sets it at once. PRE
* follows pd without the clock, and at a PD edge between breakpoints ngspice
* could reject the analog step that Icarus had already run, which Icarus
* cannot undo. The release edge is the same as in the circuit, because the
* hold of the always-on cell ends just after a rising edge.
Aclk_n      clk_d     clk_n_d     invert
Apd_take    pd_a clk_n_d pd_a NULL pd_d NULL  take_falling
Ain_ofs_en  [OFS_EN]  [ofs_en_d]  to_logic
Ain_cmp     [CMP]     [cmp_d]     to_logic

* -----------------------------------------------------------------------------
* Sequencer
* -----------------------------------------------------------------------------
Asequencer [clk_d rst_n_d pd_d ofs_en_d cmp_d] [en_d pre_d amp_en_d track_d
+ top_d clkc_d up0_d up1_d up2_d up3_d up4_d up5_d up6_d up7_d up8_d up9_d
+ up10_d up11_d up12_d up13_d up14_d up15_d up16_d up17_d up18_d up19_d
+ up20_d up21_d up22_d up23_d up24_d up25_d up26_d up27_d up28_d up29_d
+ up30_d up31_d up32_d up33_d up34_d up35_d ofs_d dout0_d dout1_d dout2_d
+ dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d dvalid_d dofs_d]
+ sequencer_rtl

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
Aout_en     [en_d]      [EN]      to_analog
Aout_pre    [pre_d]     [PRE]     to_analog
Aout_amp_en [amp_en_d]  [AMP_EN]  to_analog
Aout_track  [track_d]   [TRACK]   to_analog
Aout_top    [top_d]     [TOP]     to_analog
Aout_clkc   [clkc_d]    [CLKC]    to_analog
Aout_up0    [up0_d]     [UP0]     to_analog
Aout_up1    [up1_d]     [UP1]     to_analog
Aout_up2    [up2_d]     [UP2]     to_analog
Aout_up3    [up3_d]     [UP3]     to_analog
Aout_up4    [up4_d]     [UP4]     to_analog
Aout_up5    [up5_d]     [UP5]     to_analog
Aout_up6    [up6_d]     [UP6]     to_analog
Aout_up7    [up7_d]     [UP7]     to_analog
Aout_up8    [up8_d]     [UP8]     to_analog
Aout_up9    [up9_d]     [UP9]     to_analog
Aout_up10   [up10_d]    [UP10]    to_analog
Aout_up11   [up11_d]    [UP11]    to_analog
Aout_up12   [up12_d]    [UP12]    to_analog
Aout_up13   [up13_d]    [UP13]    to_analog
Aout_up14   [up14_d]    [UP14]    to_analog
Aout_up15   [up15_d]    [UP15]    to_analog
Aout_up16   [up16_d]    [UP16]    to_analog
Aout_up17   [up17_d]    [UP17]    to_analog
Aout_up18   [up18_d]    [UP18]    to_analog
Aout_up19   [up19_d]    [UP19]    to_analog
Aout_up20   [up20_d]    [UP20]    to_analog
Aout_up21   [up21_d]    [UP21]    to_analog
Aout_up22   [up22_d]    [UP22]    to_analog
Aout_up23   [up23_d]    [UP23]    to_analog
Aout_up24   [up24_d]    [UP24]    to_analog
Aout_up25   [up25_d]    [UP25]    to_analog
Aout_up26   [up26_d]    [UP26]    to_analog
Aout_up27   [up27_d]    [UP27]    to_analog
Aout_up28   [up28_d]    [UP28]    to_analog
Aout_up29   [up29_d]    [UP29]    to_analog
Aout_up30   [up30_d]    [UP30]    to_analog
Aout_up31   [up31_d]    [UP31]    to_analog
Aout_up32   [up32_d]    [UP32]    to_analog
Aout_up33   [up33_d]    [UP33]    to_analog
Aout_up34   [up34_d]    [UP34]    to_analog
Aout_up35   [up35_d]    [UP35]    to_analog
Aout_ofs    [ofs_d]     [OFS]     to_analog
Aout_dout0  [dout0_d]   [DOUT0]   to_analog
Aout_dout1  [dout1_d]   [DOUT1]   to_analog
Aout_dout2  [dout2_d]   [DOUT2]   to_analog
Aout_dout3  [dout3_d]   [DOUT3]   to_analog
Aout_dout4  [dout4_d]   [DOUT4]   to_analog
Aout_dout5  [dout5_d]   [DOUT5]   to_analog
Aout_dout6  [dout6_d]   [DOUT6]   to_analog
Aout_dout7  [dout7_d]   [DOUT7]   to_analog
Aout_dout8  [dout8_d]   [DOUT8]   to_analog
Aout_dout9  [dout9_d]   [DOUT9]   to_analog
Aout_dvalid [dvalid_d]  [DVALID]  to_analog
Aout_dofs   [dofs_d]    [DOFS]    to_analog

* -----------------------------------------------------------------------------
* Models
* -----------------------------------------------------------------------------
* XSPICE defaults every bridge and cosimulation delay to 1 ns, so each one is
* set here. The sequencer's outputs leave the cosimulation 50 ps after the
* clock edge, still faster than a kit flip-flop. Icarus cannot step back, and
* when the analog step that takes a clock edge ends more than this delay after
* the output, the step is cut back behind the time that Icarus has reached;
* with 10 ps that stopped runs with a time reversal.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model invert d_inverter rise_delay=10p fall_delay=10p
.model take_falling d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=1
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p
.model sequencer_rtl d_cosim simulation="ivlng" delay=50p
+ sim_args=["$ROOT/build/rtl/almsar_seq.vvp"]

.ends almsar_seq_rtl
