Almsar wake testbench: first codes after power-down release
* ============================================================================
* wake.sp   first correct code and VCM after power-down release
* ============================================================================

.include $ROOT/spice/sequencer_cosim.spice
.include $ROOT/spice/almsar_core.spice
.include $ROOT/spice/almsar.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
VDDA   vdda  0 {vdd}
VDDD   vddd  0 {vdd}
VREFH  vrefh_src 0 {vrefh}
RREFH  vrefh_src vrefh 1
VREFL  vrefl 0 0

* ----------------------------------------------------------------------------
* Clock, control and input
* ----------------------------------------------------------------------------
* PD falls at 300 ns. Frame k samples at 1.05125 us + k us and its DVALID
* rises at 1.770 us + k us.
VCLK   clk   0 PULSE(0 {vdd} 20n 100p 100p 31.15n 62.5n)
VRST   rst_n 0 PWL(0 0 50n 0 50.1n {vdd})
VPD    pd    0 PWL(0 {vdd} 300n {vdd} 300.1n 0)
VOFS   ofs_en 0 0
VINS   vin_src 0 {0.4186*vrefh}
RSRC   vin_src vin 1k
CPIN   vin 0 10p

* ----------------------------------------------------------------------------
* Macro and output loads
* ----------------------------------------------------------------------------
XDUT   vdda 0 vddd 0 vrefh vrefl vin clk rst_n pd ofs_en
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid dofs almsar
CL0 dout0 0 5f
CL1 dout1 0 5f
CL2 dout2 0 5f
CL3 dout3 0 5f
CL4 dout4 0 5f
CL5 dout5 0 5f
CL6 dout6 0 5f
CL7 dout7 0 5f
CL8 dout8 0 5f
CL9 dout9 0 5f
CLV dvalid 0 5f
CLO dofs 0 5f

* After a long power-down the floating plates and the ungated VCM node have
* leaked to VSSA.
.ic v(xdut.xcore.topm)=0 v(xdut.xcore.topr)=0 v(xdut.xcore.brgm)=0 v(xdut.xcore.brgr)=0
.ic v(xdut.xcore.vcm)=0

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------
* Measures are control commands: a .meas line would make batch ngspice run
* the transient once more, and Icarus cannot be started twice in one process.
.option method=gear reltol=1e-4
.tran 0.5n 3.85u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 pd xdut.xcore.vcm
run
* VCM at the first and third sampling instants
meas tran vcm_first find v(xdut.xcore.vcm) at=1.05125u
meas tran vcm_final find v(xdut.xcore.vcm) at=3.05125u
let vcm_error_mv = abs(vcm_first - vcm_final) * 1000
echo "vcm_error_mv = $&vcm_error_mv"
wrdata wake.dat v(pd) v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
rusage totcputime
.endc
.end
