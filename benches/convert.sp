Almsar convert testbench: eight levels and six upper-segment edges
* ============================================================================
* convert.sp   conversion of eight fixed levels, offset off
* ============================================================================

.include $ROOT/spice/sequencer_cosim.spice
.include $ROOT/spice/almsar_core.spice
.include $ROOT/spice/almsar.spice

.param pd_fall = 195n
.include $ROOT/benches/macro_fixture.spice

* ----------------------------------------------------------------------------
* Control and input
* ----------------------------------------------------------------------------
VOFS   ofs_en 0 0

* Frames 0 to 7 take the eight levels and frames 8 to 13 take inputs at the
* middle of codes 3 LSB either side of codes 256, 512 and 768, where every
* upper-segment decision has little margin. Each step comes 10 ns after the
* sampling instant of the frame before, so a large step lands on a held
* sample.
.include $ROOT/benches/convert_levels.spice
VINS   vin_src 0 PWL(0 {l1*vrefh}
+ 1.06125u {l1*vrefh} 1.06225u {l2*vrefh}
+ 2.06125u {l2*vrefh} 2.06225u {l3*vrefh}
+ 3.06125u {l3*vrefh} 3.06225u {l4*vrefh}
+ 4.06125u {l4*vrefh} 4.06225u {l5*vrefh}
+ 5.06125u {l5*vrefh} 5.06225u {l6*vrefh}
+ 6.06125u {l6*vrefh} 6.06225u {l7*vrefh}
+ 7.06125u {l7*vrefh} 7.06225u {l8*vrefh}
+ 8.06125u {l8*vrefh} 8.06225u {e1*vrefh}
+ 9.06125u {e1*vrefh} 9.06225u {e2*vrefh}
+ 10.06125u {e2*vrefh} 10.06225u {e3*vrefh}
+ 11.06125u {e3*vrefh} 11.06225u {e4*vrefh}
+ 12.06125u {e4*vrefh} 12.06225u {e5*vrefh}
+ 13.06125u {e5*vrefh} 13.06225u {e6*vrefh})
RSRC   vin_src vin 1k
CPIN   vin 0 10p

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------
* Measures are control commands: a .meas line would make batch ngspice run
* the transient once more, and Icarus cannot be started twice in one process.
.tran 0.5n 14.85u 0 5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vdda#branch vrefh#branch xdut.xcore.brgm xdut.xcore.topm xdut.xcore.topr xdut.clkc
run
* current over frames 1 to 12, whole frames at 1 MS/s
meas tran ia_vdda avg vdda#branch from=1.895u to=13.895u
meas tran ia_vrefh avg vrefh#branch from=1.895u to=13.895u
meas tran bridge_min_v min v(xdut.xcore.brgm) from=1.0u to=14.8u
let active_ua = -(ia_vdda + ia_vrefh) * 1e6
let vrefh_ua = -ia_vrefh * 1e6
echo "active_ua = $&active_ua"
echo "vrefh_ua = $&vrefh_ua"
echo "bridge_min_v = $&bridge_min_v"
wrdata convert.dat v(dvalid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(xdut.xcore.topm) v(xdut.xcore.topr) v(xdut.clkc)
rusage totcputime
.endc
.end
