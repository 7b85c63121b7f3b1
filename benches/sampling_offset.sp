Almsar sampling-offset testbench: TOPM - TOPR left by the sampling instant
* ============================================================================
* sampling_offset.sp   top-plate offset from the sampling instant
* ============================================================================

.include $ROOT/spice/bias.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/cdac_drive.spice
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/latch.spice
.include $ROOT/spice/almsar_core.spice

* ----------------------------------------------------------------------------
* Supplies, references and input
* ----------------------------------------------------------------------------
* VIN at VREFL with every element at VREFL makes the model's TOPM - TOPR zero
* whatever the weights, so the plates carry the sampling offset alone.
VDDA   vdda  0 {vdd}
VREFH  vrefh_src 0 {vrefh}
RREFH  vrefh_src vrefh 1
VREFL  vrefl 0 0
VINS   vin_src 0 0
RSRC   vin_src vin 1k
CPIN   vin 0 10p

* ----------------------------------------------------------------------------
* Sequencer outputs
* ----------------------------------------------------------------------------
* The plates hold for 50 ns, so the boost capacitor of the top-plate sampler
* is charged as after a conversion, and then track for five CLK cycles as in
* the macro. TOP falls at 362.5 ns and TRACK one cycle later. Without the
* hold, the plate switches turn on with half their gate drive and inject too
* little charge.
VEN    en     0 {vdd}
VPRE   pre    0 PWL(0 {vdd} 100n {vdd} 100.1n 0)
VAMP   amp_en 0 {vdd}
VCLKC  clkc   0 0
VOFS   ofs    0 0
VTOP   top    0 PWL(0 0 50n 0 50.1n {vdd} 362.5n {vdd} 362.6n 0)
VTRK   track  0 PWL(0 0 50n 0 50.1n {vdd} 425n {vdd} 425.1n 0)

* Top plates and bridge nodes float in the first hold
.ic v(xcore.topm)=0 v(xcore.topr)=0 v(xcore.brgm)=0 v(xcore.brgr)=0
VUP0   up0    0 0
VUP1   up1    0 0
VUP2   up2    0 0
VUP3   up3    0 0
VUP4   up4    0 0
VUP5   up5    0 0
VUP6   up6    0 0
VUP7   up7    0 0
VUP8   up8    0 0
VUP9   up9    0 0
VUP10  up10   0 0
VUP11  up11   0 0
VUP12  up12   0 0
VUP13  up13   0 0
VUP14  up14   0 0
VUP15  up15   0 0
VUP16  up16   0 0
VUP17  up17   0 0
VUP18  up18   0 0
VUP19  up19   0 0
VUP20  up20   0 0
VUP21  up21   0 0
VUP22  up22   0 0
VUP23  up23   0 0
VUP24  up24   0 0
VUP25  up25   0 0
VUP26  up26   0 0
VUP27  up27   0 0
VUP28  up28   0 0
VUP29  up29   0 0
VUP30  up30   0 0
VUP31  up31   0 0
VUP32  up32   0 0
VUP33  up33   0 0
VUP34  up34   0 0
VUP35  up35   0 0

* ----------------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------------
XCORE  vdda 0 vrefh vrefl vin en pre amp_en track top clkc
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 up16 up17
+ up18 up19 up20 up21 up22 up23 up24 up25 up26 up27 up28 up29 up30 up31 up32 up33 up34 up35
+ ofs cmp almsar_core

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* The reader takes TOPM - TOPR half a CLK cycle after TRACK falls, where the
* first latch edge of a frame comes.
.option method=gear reltol=1e-4 klu
.tran 0.5n 0.46u 0 5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xcore.topm xcore.topr track
run
wrdata sampling_offset.dat v(xcore.topm) v(xcore.topr) v(track)
.endc
.end
