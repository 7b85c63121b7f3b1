Almsar power-up testbench: sequencer rail behind the header
* ============================================================================
* powerup.sp   header turn-on, rail ready and reset release
* ============================================================================

.include $ROOT/spice/almsar_core.spice
.include $ROOT/benches/macro_cells.spice

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
* VDDD reaches the macro through 10 Ohm, a pessimistic estimate of the chip's
* supply grid, so that a hard header turn-on shows up as droop. PD follows
* the supply up and falls 0.1 ns after the first rising CLK edge, 10 ns after
* the ramp. The always-on cell settles in power-down well within that time,
* and an earlier PD edge moves no figure (CI time-out on a slower machine,
* section Macro testbench cost).
.param ramp = 10n
VDDD   vddd_src 0 PWL(0 0 {ramp} {vdd})
RSUP   vddd_src vddd 10
VCLK   clk   0 PULSE(0 {vdd} 20n 100p 100p 31.15n 62.5n)
VRST   rst_n 0 PWL(0 0 {ramp} {vdd})
VPD    pd    0 PWL(0 0 {ramp} {vdd} 20n {vdd} 20.1n 0)
VLOW   low   0 0
ROFS   low   ofs_en 1k
RCMP   low   cmp 1k

* ----------------------------------------------------------------------------
* Sequencer part and the core's input gates
* ----------------------------------------------------------------------------
XDUT vddd 0 clk rst_n pd ofs_en cmp en pre amp_en track top clkc up0 up1 up2 up3
+ up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 up16 up17 up18 up19 up20
+ up21 up22 up23 up24 up25 up26 up27 up28 up29 up30 up31 up32 up33 up34 up35 ofs
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid dofs
+ almsar_logic
CEN    en     0 15f
CPRE   pre    0 10f
Camp_en amp_en 0 5f
Ctrack  track  0 5f
Ctop    top    0 5f
Cclkc   clkc   0 5f
Cofs    ofs    0 5f
Cup0    up0    0 5f
Cup1    up1    0 5f
Cup2    up2    0 5f
Cup3    up3    0 5f
Cup4    up4    0 5f
Cup5    up5    0 5f
Cup6    up6    0 5f
Cup7    up7    0 5f
Cup8    up8    0 5f
Cup9    up9    0 5f
Cup10   up10   0 5f
Cup11   up11   0 5f
Cup12   up12   0 5f
Cup13   up13   0 5f
Cup14   up14   0 5f
Cup15   up15   0 5f
Cup16   up16   0 5f
Cup17   up17   0 5f
Cup18   up18   0 5f
Cup19   up19   0 5f
Cup20   up20   0 5f
Cup21   up21   0 5f
Cup22   up22   0 5f
Cup23   up23   0 5f
Cup24   up24   0 5f
Cup25   up25   0 5f
Cup26   up26   0 5f
Cup27   up27   0 5f
Cup28   up28   0 5f
Cup29   up29   0 5f
Cup30   up30   0 5f
Cup31   up31   0 5f
Cup32   up32   0 5f
Cup33   up33   0 5f
Cup34   up34   0 5f
Cup35   up35   0 5f
Cdout0  dout0  0 5f
Cdout1  dout1  0 5f
Cdout2  dout2  0 5f
Cdout3  dout3  0 5f
Cdout4  dout4  0 5f
Cdout5  dout5  0 5f
Cdout6  dout6  0 5f
Cdout7  dout7  0 5f
Cdout8  dout8  0 5f
Cdout9  dout9  0 5f
Cdvalid dvalid 0 5f
Cdofs   dofs   0 5f

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------
* The transient starts from zero (uic), because the operating point of the
* kit-cell netlist does not converge at ss_cold, and the rail starts at 0 V as
* after a long power-down. An output counts as early when it passes a quarter
* of VDDD before the sequencer's reset is released. The rail counts as ready
* at 95 % of VDDD. The droop of VDDD is taken while the header turns on, and
* the running current over the seven cycles from the first edge after
* release to the first frame at 707.5 ns.
* The drop of the switched rail is taken from release to the end of the run,
* the second cycle of the first frame. Its worst moment lies at the first
* edge of that frame, so the run stops one cycle later (same note).
* The KLU solver suits the large sparse matrix of the kit-cell sequencer. A
* 5 ns step ceiling stopped the run at ss_cold with 'timestep too small', and
* so did 2 ns, so the step stays at the 0.5 ns print step. Trapezoidal
* integration moves no figure by more than 0.04 mV or 0.02 ns against gear.
.option method=trap reltol=1e-4 klu
.csparam half = {vdd/2}
.csparam settled = {0.95*vdd}
.csparam early = {0.25*vdd}
.csparam supply = {vdd}
.tran 0.5n 0.8025u uic

.control
set num_threads=1
save vddd vddd#branch xdut.vdds xdut.pdi xdut.xaon.ready xdut.xseq.release_sync_1 pd track
+ top clkc
+ pre ofs up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+ up16 up17 up18 up19 up20 up21 up22 up23 up24 up25 up26 up27 up28 up29 up30
+ up31 up32 up33 up34 up35 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 dvalid dofs
run

meas tran t_pd when v(pd)=$&half fall=1
meas tran t_rail when v(xdut.vdds)=$&settled rise=1
meas tran t_ready when v(xdut.xaon.ready)=$&half rise=1
meas tran t_hold when v(xdut.pdi)=$&half fall=1
meas tran t_release when v(xdut.xseq.release_sync_1)=$&half rise=1

* PRE rises by design when the hold is released, the others stay low
* until the sequencer's own synchroniser releases its reset.
meas tran worst_early max v(pre) from=0 to=$&t_hold
let early_outputs = worst_early gt early
foreach node track top clkc ofs up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10
+ up11 up12 up13 up14 up15 up16 up17 up18 up19 up20 up21 up22 up23 up24 up25
+ up26 up27 up28 up29 up30 up31 up32 up33 up34 up35 dout0 dout1 dout2 dout3
+ dout4 dout5 dout6 dout7 dout8 dout9 dvalid dofs
  meas tran level max v($node) from=0 to=$&t_release
  if level gt worst_early
    let worst_early = level
  end
  if level gt early
    let early_outputs = early_outputs + 1
    echo "early: $node"
  end
end

let rail_drop = v(vddd) - v(xdut.vdds)
meas tran vddd_min min v(vddd) from=$&t_pd to=$&t_release
meas tran drop_max max rail_drop from=$&t_release to=0.8025u
meas tran i_running avg vddd#branch from=0.27u to=0.7075u

let ready_to_release_ns = (t_hold - t_rail) * 1e9
let rail_ready_ns = (t_rail - t_pd) * 1e9
let ready_ns = (t_ready - t_pd) * 1e9
let hold_ns = (t_hold - t_pd) * 1e9
let release_ns = (t_release - t_pd) * 1e9
let vddd_droop_mv = (supply - vddd_min) * 1000
let rail_drop_mv = drop_max * 1000
let worst_early_v = worst_early
let running_ua = -i_running * 1e6
echo "early_outputs = $&early_outputs"
echo "worst_early_v = $&worst_early_v"
echo "ready_to_release_ns = $&ready_to_release_ns"
echo "rail_ready_ns = $&rail_ready_ns"
echo "ready_ns = $&ready_ns"
echo "hold_ns = $&hold_ns"
echo "release_ns = $&release_ns"
echo "vddd_droop_mv = $&vddd_droop_mv"
echo "rail_drop_mv = $&rail_drop_mv"
echo "running_ua = $&running_ua"
.endc
.end
