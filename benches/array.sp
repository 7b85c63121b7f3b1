Almsar array testbench: element weights of the main CDAC
* ============================================================================
* array.sp   element weights of the main CDAC, one step each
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
VDDA   vdda  0 {vdd}
VREFH  vrefh_src 0 {vrefh}
RREFH  vrefh_src vrefh 1
VREFL  vrefl 0 0
VINS   vin_src 0 {0.5*vrefh}
RSRC   vin_src vin 1k
CPIN   vin 0 10p

* ----------------------------------------------------------------------------
* Sequencer outputs
* ----------------------------------------------------------------------------
* The top plates float at 150 ns and TRACK falls at 180 ns with units 0 to 15
* up, which balances the sampled mid-scale input. From 200 ns one element
* steps every 20 ns in the order 0, 16, 1, 17, ... 14, 30, 15, 31 to 35, the
* lower units up and units 0 to 15 down, so TOPM stays within 32 LSB of TOPR.
* The offset element of the reference-side array follows at 920 ns.
VEN    en     0 {vdd}
VPRE   pre    0 PWL(0 {vdd} 100n {vdd} 100.1n 0)
VAMP   amp_en 0 {vdd}
VCLKC  clkc   0 0
VOFS   ofs    0 PWL(0 0 920n 0 920.1n {vdd})
VTOP   top    0 PWL(0 {vdd} 150n {vdd} 150.1n 0)
VTRK   track  0 PWL(0 {vdd} 180n {vdd} 180.1n 0)

VUP0   up0   0 PWL(0 0 180n 0 180.1n {vdd} 200n {vdd} 200.1n 0)
VUP1   up1   0 PWL(0 0 180n 0 180.1n {vdd} 240n {vdd} 240.1n 0)
VUP2   up2   0 PWL(0 0 180n 0 180.1n {vdd} 280n {vdd} 280.1n 0)
VUP3   up3   0 PWL(0 0 180n 0 180.1n {vdd} 320n {vdd} 320.1n 0)
VUP4   up4   0 PWL(0 0 180n 0 180.1n {vdd} 360n {vdd} 360.1n 0)
VUP5   up5   0 PWL(0 0 180n 0 180.1n {vdd} 400n {vdd} 400.1n 0)
VUP6   up6   0 PWL(0 0 180n 0 180.1n {vdd} 440n {vdd} 440.1n 0)
VUP7   up7   0 PWL(0 0 180n 0 180.1n {vdd} 480n {vdd} 480.1n 0)
VUP8   up8   0 PWL(0 0 180n 0 180.1n {vdd} 520n {vdd} 520.1n 0)
VUP9   up9   0 PWL(0 0 180n 0 180.1n {vdd} 560n {vdd} 560.1n 0)
VUP10  up10  0 PWL(0 0 180n 0 180.1n {vdd} 600n {vdd} 600.1n 0)
VUP11  up11  0 PWL(0 0 180n 0 180.1n {vdd} 640n {vdd} 640.1n 0)
VUP12  up12  0 PWL(0 0 180n 0 180.1n {vdd} 680n {vdd} 680.1n 0)
VUP13  up13  0 PWL(0 0 180n 0 180.1n {vdd} 720n {vdd} 720.1n 0)
VUP14  up14  0 PWL(0 0 180n 0 180.1n {vdd} 760n {vdd} 760.1n 0)
VUP15  up15  0 PWL(0 0 180n 0 180.1n {vdd} 800n {vdd} 800.1n 0)
VUP16  up16  0 PWL(0 0 220n 0 220.1n {vdd})
VUP17  up17  0 PWL(0 0 260n 0 260.1n {vdd})
VUP18  up18  0 PWL(0 0 300n 0 300.1n {vdd})
VUP19  up19  0 PWL(0 0 340n 0 340.1n {vdd})
VUP20  up20  0 PWL(0 0 380n 0 380.1n {vdd})
VUP21  up21  0 PWL(0 0 420n 0 420.1n {vdd})
VUP22  up22  0 PWL(0 0 460n 0 460.1n {vdd})
VUP23  up23  0 PWL(0 0 500n 0 500.1n {vdd})
VUP24  up24  0 PWL(0 0 540n 0 540.1n {vdd})
VUP25  up25  0 PWL(0 0 580n 0 580.1n {vdd})
VUP26  up26  0 PWL(0 0 620n 0 620.1n {vdd})
VUP27  up27  0 PWL(0 0 660n 0 660.1n {vdd})
VUP28  up28  0 PWL(0 0 700n 0 700.1n {vdd})
VUP29  up29  0 PWL(0 0 740n 0 740.1n {vdd})
VUP30  up30  0 PWL(0 0 780n 0 780.1n {vdd})
VUP31  up31  0 PWL(0 0 820n 0 820.1n {vdd})
VUP32  up32  0 PWL(0 0 840n 0 840.1n {vdd})
VUP33  up33  0 PWL(0 0 860n 0 860.1n {vdd})
VUP34  up34  0 PWL(0 0 880n 0 880.1n {vdd})
VUP35  up35  0 PWL(0 0 900n 0 900.1n {vdd})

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
* KLU gave the same weights to the last digit as the Sparse 1.3 solver at tt,
* with 9 % less CPU time. A 5 ns step ceiling in place of the 0.5 ns print
* step moved dnl_lsb by at most 0.0075 LSB over the corners and 20 samples.
.option method=gear reltol=1e-4 klu
.tran 0.5n 0.94u 0 5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xcore.topm xcore.topr xcore.brgm
run
wrdata array.dat v(xcore.topm) v(xcore.topr) v(xcore.brgm)
.endc
.end
