Almsar offset testbench: test-offset step at eight levels
* ============================================================================
* offset.sp   test-offset step and code shift at eight levels
* ============================================================================

.include $ROOT/spice/sequencer_cosim.spice
.include $ROOT/spice/almsar_core.spice
.include $ROOT/spice/almsar.spice

.param pd_fall = 195n
.include $ROOT/benches/macro_fixture.spice

* ----------------------------------------------------------------------------
* Offset enable
* ----------------------------------------------------------------------------
* Frame k starts at 0.895 us + k us. Each level takes two frames, first with the offset off and then on, so OFS_EN
* is high around cycle 0 of frames 1, 3 to 15.
VOFS   ofs_en 0 PWL(0 0
+ 1.3950u 0 1.3951u {vdd} 2.3950u {vdd} 2.3951u 0
+ 3.3950u 0 3.3951u {vdd} 4.3950u {vdd} 4.3951u 0
+ 5.3950u 0 5.3951u {vdd} 6.3950u {vdd} 6.3951u 0
+ 7.3950u 0 7.3951u {vdd} 8.3950u {vdd} 8.3951u 0
+ 9.3950u 0 9.3951u {vdd} 10.3950u {vdd} 10.3951u 0
+ 11.3950u 0 11.3951u {vdd} 12.3950u {vdd} 12.3951u 0
+ 13.3950u 0 13.3951u {vdd} 14.3950u {vdd} 14.3951u 0
+ 15.3950u 0 15.3951u {vdd} 16.3950u {vdd} 16.3951u 0)

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* Each level holds for its two frames, and steps 10 ns after the sampling
* instant of the second.
.include $ROOT/benches/convert_levels.spice
VINS   vin_src 0 PWL(0 {l1*vrefh}
+ 2.06125u {l1*vrefh} 2.06225u {l2*vrefh}
+ 4.06125u {l2*vrefh} 4.06225u {l3*vrefh}
+ 6.06125u {l3*vrefh} 6.06225u {l4*vrefh}
+ 8.06125u {l4*vrefh} 8.06225u {l5*vrefh}
+ 10.06125u {l5*vrefh} 10.06225u {l6*vrefh}
+ 12.06125u {l6*vrefh} 12.06225u {l7*vrefh}
+ 14.06125u {l7*vrefh} 14.06225u {l8*vrefh})
RSRC   vin_src vin 1k
CPIN   vin 0 10p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* No .meas lines: one would make batch ngspice run the transient once more,
* and Icarus cannot be started twice in one process.
.tran 0.5n 16.85u 0 5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save dvalid dofs dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 xdut.xcore.topm xdut.xcore.topr
run
wrdata offset.dat v(dvalid) v(dofs) v(xdut.xcore.topm) v(xdut.xcore.topr) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
rusage totcputime
.endc
.end
