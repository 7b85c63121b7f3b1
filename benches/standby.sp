Almsar standby testbench: power-down current with the clock running
* ============================================================================
* standby.sp   power-down supply current, sequencer as kit-cell transistors
* ============================================================================

.include $ROOT/spice/almsar_core.spice
.include $ROOT/benches/macro_cells.spice

* ----------------------------------------------------------------------------
* Supplies, references and inputs
* ----------------------------------------------------------------------------
* The supplies ramp up with PD high, so the header never conducts. The
* switched rail starts at 0 V, where the header leaks most.
.param ramp = 10n
VDDA   vdda  0 PWL(0 0 {ramp} {vdd})
VDDD   vddd  0 PWL(0 0 {ramp} {vdd})
VREFH  vrefh_src 0 PWL(0 0 {ramp} {vrefh})
RREFH  vrefh_src vrefh 1
VREFL  vrefl 0 0
VCLK   clk   0 PULSE(0 {vdd} 20n 100p 100p 31.15n 62.5n)
* RST_N is pulsed once so that DOUT and DOFS, which PD does not clear, are known
VRST   rst_n 0 PWL(0 0 50n 0 50.1n {vdd})
VPD    pd    0 PWL(0 0 {ramp} {vdd})
VOFS   ofs_en 0 0
VINS   vin_src 0 PWL(0 0 {ramp} {vrefh})
RSRC   vin_src vin 1k
CPIN   vin 0 10p

XDUT   vdda 0 vddd 0 vrefh vrefl vin clk rst_n pd ofs_en
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid dofs almsar_cells

* Floating plates in power-down
.ic v(xdut.xcore.topm)=0 v(xdut.xcore.topr)=0 v(xdut.xcore.brgm)=0 v(xdut.xcore.brgr)=0
.ic v(xdut.xlogic.vdds)=0

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------
* The transient starts from zero (uic), because the operating point of the
* kit-cell netlist does not converge at ss_cold. The currents are averaged
* over the last eight clock cycles, from 270 ns. Starting them at 520 ns
* moved supply_ua by at most 0.011 uA at the four corners (CI time-out on a
* slower machine, section Macro testbench cost). The rail leaks up so slowly
* from 0 V that the header's leakage at full drain voltage is measured,
* which bounds the current at the rail's balance from above. Measures are
* control commands, so that batch ngspice runs the transient once.
* The KLU solver suits the large sparse matrix of the kit-cell sequencer. A
* 5 ns step ceiling in place of the 0.5 ns print step moved supply_ua by at
* most 0.0005 uA at the four corners, and trapezoidal integration in place
* of gear by at most 0.0004 uA.
.option method=trap reltol=1e-4 klu
.tran 0.5n 0.77u 0 5n uic

.control
set num_threads=1
save vdda#branch vddd#branch vrefh#branch xdut.xlogic.vdds
run
meas tran i_vdda avg vdda#branch from=0.27u to=0.77u
meas tran i_vddd avg vddd#branch from=0.27u to=0.77u
meas tran i_vrefh avg vrefh#branch from=0.27u to=0.77u
meas tran rail_v max v(xdut.xlogic.vdds) from=0.27u to=0.77u
let supply_ua = -(i_vdda + i_vddd) * 1e6
let vdda_ua = -i_vdda * 1e6
let vddd_ua = -i_vddd * 1e6
let vrefh_ua = -i_vrefh * 1e6
echo "supply_ua = $&supply_ua"
echo "vdda_ua = $&vdda_ua"
echo "vddd_ua = $&vddd_ua"
echo "vrefh_ua = $&vrefh_ua"
echo "rail_v = $&rail_v"
rusage totcputime
.endc
.end
