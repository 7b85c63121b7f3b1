Almsar standby testbench: power-down current with the clock running
* ============================================================================
* standby.sp   power-down supply current, sequencer as kit-cell transistors
* ============================================================================

.include $ROOT/spice/almsar_core.spice

* ----------------------------------------------------------------------------
* Macro with the synthesised sequencer
* ----------------------------------------------------------------------------
* The sequencer drives the core's input gates directly, as in the macro.
* Two kit inverters and 40 fF stand for the CLK input buffer and the clock
* net, which place and route will add, until the routed netlist is used.
.subckt almsar_cells VDDA VSSA VDDD VSSD VREFH VREFL VIN CLK RST_N PD OFS_EN
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DVALID DOFS
XCKA  CLKB CLK  VDDD VSSD sg13g2_inv_1
XCKB  CLKI CLKB VDDD VSSD sg13g2_inv_1
CWCK  CLKI VSSD 40f
XSEQ  VDDD VSSD CLKI RST_N PD OFS_EN CMP EN PRE AMP_EN TRACK TOP CLKC
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 up16 up17 up18 up19 up20 up21 up22 up23 up24 up25 up26 up27 up28 up29 up30 up31 up32 up33 up34 up35
+ OFS DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DVALID DOFS almsar_seq
XCORE VDDA VSSA VREFH VREFL VIN EN PRE AMP_EN TRACK TOP CLKC
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 up16 up17 up18 up19 up20 up21 up22 up23 up24 up25 up26 up27 up28 up29 up30 up31 up32 up33 up34 up35
+ OFS CMP almsar_core
.ends almsar_cells

* ----------------------------------------------------------------------------
* Supplies, references and inputs
* ----------------------------------------------------------------------------
VDDA   vdda  0 {vdd}
VDDD   vddd  0 {vdd}
VREFH  vrefh_src 0 {vrefh}
RREFH  vrefh_src vrefh 1
VREFL  vrefl 0 0
VCLK   clk   0 PULSE(0 {vdd} 20n 100p 100p 31.15n 62.5n)
* RST_N is pulsed once so that DOUT and DOFS, which PD does not clear, are known
VRST   rst_n 0 PWL(0 0 50n 0 50.1n {vdd})
VPD    pd    0 {vdd}
VOFS   ofs_en 0 0
VINS   vin_src 0 {vrefh}
RSRC   vin_src vin 1k
CPIN   vin 0 10p

XDUT   vdda 0 vddd 0 vrefh vrefl vin clk rst_n pd ofs_en
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid dofs almsar_cells

* Floating plates in power-down
.ic v(xdut.xcore.topm)=0 v(xdut.xcore.topr)=0 v(xdut.xcore.brgm)=0 v(xdut.xcore.brgr)=0

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------
* The transient starts from zero (uic), because the operating point of the
* kit-cell netlist does not converge at ss_cold. PD and the RST_N pulse set
* every flip-flop before the last eight clock cycles, over which the currents
* are averaged. Measures are control commands, so that batch ngspice runs the
* transient once.
.option method=gear reltol=1e-4
.tran 0.5n 1.02u uic

.control
set num_threads=1
save vdda#branch vddd#branch vrefh#branch
run
meas tran i_vdda avg vdda#branch from=0.52u to=1.02u
meas tran i_vddd avg vddd#branch from=0.52u to=1.02u
meas tran i_vrefh avg vrefh#branch from=0.52u to=1.02u
let supply_ua = -(i_vdda + i_vddd) * 1e6
let vdda_ua = -i_vdda * 1e6
let vddd_ua = -i_vddd * 1e6
let vrefh_ua = -i_vrefh * 1e6
echo "supply_ua = $&supply_ua"
echo "vdda_ua = $&vdda_ua"
echo "vddd_ua = $&vddd_ua"
echo "vrefh_ua = $&vrefh_ua"
rusage totcputime
.endc
.end
