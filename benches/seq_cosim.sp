Almsar sequencer cosimulation, wake-up and three frames

* =============================================================================
* seq_cosim.sp    Sequencer RTL through d_cosim, wake-up and frames
* =============================================================================

.include $ROOT/spice/sequencer_cosim.spice

.param period = 62.5n

* -----------------------------------------------------------------------------
* Supplies and inputs
* -----------------------------------------------------------------------------
Vvddd   vddd     0  {vdd}
Vclk    clk_src  0  pulse(0 {vdd} 20n 100p 100p {period/2 - 100p} {period})
Rclk    clk_src  clk  50
Vrst    rst_src  0  pwl(0 0 40n 0 40.1n {vdd})
Rrst    rst_src  rst_n  1k
Vpd     pd_src   0  pwl(0 {vdd} 100n {vdd} 100.1n 0)
Rpd     pd_src   pd  1k
Vofs    ofs_src  0  {vdd}
Rofs    ofs_src  ofs_en  1k

* CMP changes 5 ns after every second rising edge of CLK and holds, as the
* latch output does, so alternate decisions are high.
Vcmp    cmp_src  0  pulse(0 {vdd} 25n 100p 100p {period - 100p} {2*period})
Rcmp    cmp_src  cmp  1k

* -----------------------------------------------------------------------------
* Sequencer and loads
* -----------------------------------------------------------------------------
Xdut vddd 0 clk rst_n pd ofs_en cmp en pre amp_en track top clkc
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+ up16 up17 up18 up19 up20 up21 up22 up23 up24 up25 up26 up27 up28 up29 up30
+ up31 up32 up33 up34 up35 ofs
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid dofs
+ almsar_seq_rtl

Cen     en      0  5f
Cpre    pre     0  5f
Camp    amp_en  0  5f
Ctrack  track   0  5f
Ctop    top     0  5f
Cclkc   clkc    0  5f
Cofs    ofs     0  5f
Cdvalid dvalid  0  5f
Cdofs   dofs    0  5f
Cup0  up0  0 5f
Cup1  up1  0 5f
Cup2  up2  0 5f
Cup3  up3  0 5f
Cup4  up4  0 5f
Cup5  up5  0 5f
Cup6  up6  0 5f
Cup7  up7  0 5f
Cup8  up8  0 5f
Cup9  up9  0 5f
Cup10 up10 0 5f
Cup11 up11 0 5f
Cup12 up12 0 5f
Cup13 up13 0 5f
Cup14 up14 0 5f
Cup15 up15 0 5f
Cup16 up16 0 5f
Cup17 up17 0 5f
Cup18 up18 0 5f
Cup19 up19 0 5f
Cup20 up20 0 5f
Cup21 up21 0 5f
Cup22 up22 0 5f
Cup23 up23 0 5f
Cup24 up24 0 5f
Cup25 up25 0 5f
Cup26 up26 0 5f
Cup27 up27 0 5f
Cup28 up28 0 5f
Cup29 up29 0 5f
Cup30 up30 0 5f
Cup31 up31 0 5f
Cup32 up32 0 5f
Cup33 up33 0 5f
Cup34 up34 0 5f
Cup35 up35 0 5f
Cdout0 dout0 0 5f
Cdout1 dout1 0 5f
Cdout2 dout2 0 5f
Cdout3 dout3 0 5f
Cdout4 dout4 0 5f
Cdout5 dout5 0 5f
Cdout6 dout6 0 5f
Cdout7 dout7 0 5f
Cdout8 dout8 0 5f
Cdout9 dout9 0 5f

* -----------------------------------------------------------------------------
* Measures
* -----------------------------------------------------------------------------

* Measures are control commands because a .meas line makes batch ngspice run
* the transient before the control block as well, and a second d_cosim
* instance of Icarus in one process finds no ports.
.csparam half = {vdd/2}
.csparam cycle_time = {period}
.options method=gear reltol=1e-4
.tran 0.1n 3.7u

.control
set num_threads=1
save v(pd) v(dvalid) v(dofs) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
+ v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
run

meas tran first_dvalid trig v(pd) val=$&half fall=1 targ v(dvalid) val=$&half rise=1
meas tran dvalid_area integ v(dvalid) from=0 to=3.7u
meas tran dofs_level find v(dofs) when v(dvalid)=$&half fall=last
meas tran bit0 find v(dout0) when v(dvalid)=$&half fall=last
meas tran bit1 find v(dout1) when v(dvalid)=$&half fall=last
meas tran bit2 find v(dout2) when v(dvalid)=$&half fall=last
meas tran bit3 find v(dout3) when v(dvalid)=$&half fall=last
meas tran bit4 find v(dout4) when v(dvalid)=$&half fall=last
meas tran bit5 find v(dout5) when v(dvalid)=$&half fall=last
meas tran bit6 find v(dout6) when v(dvalid)=$&half fall=last
meas tran bit7 find v(dout7) when v(dvalid)=$&half fall=last
meas tran bit8 find v(dout8) when v(dvalid)=$&half fall=last
meas tran bit9 find v(dout9) when v(dvalid)=$&half fall=last

let first_dvalid_us = first_dvalid * 1e6
let dvalid_pulses   = dvalid_area / (2 * half * cycle_time)
let last_code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half)
+ + 8 * (bit3 gt half) + 16 * (bit4 gt half) + 32 * (bit5 gt half)
+ + 64 * (bit6 gt half) + 128 * (bit7 gt half) + 256 * (bit8 gt half)
+ + 512 * (bit9 gt half)
let last_ofs = dofs_level gt half

echo "first_dvalid_us = $&first_dvalid_us"
echo "dvalid_pulses = $&dvalid_pulses"
echo "last_code = $&last_code"
echo "last_dofs = $&last_ofs"
rusage time
.endc

.end
