Almsar wake testbench: first codes after power-down release
* ============================================================================
* wake.sp   first correct code and VCM after power-down release
* ============================================================================

.include $ROOT/spice/sequencer_cosim.spice
.include $ROOT/spice/almsar_core.spice
.include $ROOT/spice/almsar.spice

* PD falls just after the rising CLK edge at 332.5 ns, the worst phase for
* the release synchroniser alone. The hold ends just after the rising edge
* at 395 ns, so the first frame starts at 1020 ns and frame k samples at
* 1.17625 us + k us. VCM is taken at the falling edges of TOP.
.param pd_fall = 332.7n
.include $ROOT/benches/macro_fixture.spice

* ----------------------------------------------------------------------------
* Control and input
* ----------------------------------------------------------------------------
VOFS   ofs_en 0 0
VINS   vin_src 0 {0.4186*vrefh}
RSRC   vin_src vin 1k
CPIN   vin 0 10p

* After a long power-down the ungated VCM node has leaked to VSSA too
.ic v(xdut.xcore.vcm)=0

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------
* Measures are control commands: a .meas line would make batch ngspice run
* the transient once more, and Icarus cannot be started twice in one process.
.csparam half = {vdd/2}
.tran 0.5n 4.97u 0 5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 pd xdut.xcore.vcm
+ xdut.top
run
* VCM at the first and fourth sampling instants, the falling edges of TOP
meas tran t_first when v(xdut.top)=$&half fall=1
meas tran t_final when v(xdut.top)=$&half fall=4
meas tran vcm_first find v(xdut.xcore.vcm) at=$&t_first
meas tran vcm_final find v(xdut.xcore.vcm) at=$&t_final
let vcm_error_mv = abs(vcm_first - vcm_final) * 1000
echo "vcm_error_mv = $&vcm_error_mv"
wrdata wake.dat v(pd) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
rusage totcputime
.endc
.end
