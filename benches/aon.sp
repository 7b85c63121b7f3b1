Almsar always-on cell testbench: two wake-ups behind the header
* ============================================================================
* aon.sp   hold of the switched logic and the clock of the ready flip-flop
* ============================================================================
* The always-on cell and the header with 9.1 pF on the switched rail, which
* stands for the routed sequencer and its decap fill as in the cosimulation
* view of the macro. The sequencer is held in reset while the
* rail comes up, so its charge is what the header has to deliver. The
* power-up testbench runs the same wake-up with the kit-cell sequencer itself.

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
* VDDD reaches the macro through 10 Ohm, as in the power-up testbench. PD
* follows the supply up, falls 0.1 ns after the rising CLK edge at 145 ns,
* rises again at 600 ns and falls 0.1 ns after the rising edge at 770 ns.
.param ramp = 10n
VDDD   vddd_src 0 PWL(0 0 {ramp} {vdd})
RSUP   vddd_src vddd 10
VCLK   clk   0 PULSE(0 {vdd} 20n 100p 100p 31.15n 62.5n)
VPD    pd    0 PWL(0 0 {ramp} {vdd} 145n {vdd} 145.1n 0 600n 0 600.1n {vdd}
+ 770n {vdd} 770.1n 0)

* ----------------------------------------------------------------------------
* Always-on cell, header and rail load
* ----------------------------------------------------------------------------
* The clamped outputs are tied to VSSD: their clamps only load PDI here.
XAON   vddd 0 pd clk vdds hg en amp_en pdi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 almsar_aon
XHDR   vddd 0 hg vdds header
CRAIL  vdds 0 9.1p
CEN    en     0 15f
CAMP   amp_en 0 5f

* ----------------------------------------------------------------------------
* Analysis and figures
* ----------------------------------------------------------------------------
* The rail counts as ready at 95 % of VDDD and the hold as ended when PDI
* falls through VDDD/2. ready_to_hold_ns is the smaller margin of the two
* wake-ups, the second of which starts with the latch cleared by PD. Once the
* hold has ended, the clock of the ready flip-flop must stay low until PD
* rises: ckg_after_hold_v is its highest level from 1 ns after each hold to
* the next PD edge.
.option method=gear reltol=1e-4
.csparam half = {vdd/2}
.csparam settled = {0.95*vdd}
.tran 0.1n 1.1u uic

.control
set num_threads=1
save pd vdds pdi xaon.ckg
run
meas tran t_pd1 when v(pd)=$&half fall=1
meas tran t_pd2 when v(pd)=$&half fall=2
meas tran t_up when v(pd)=$&half rise=2
meas tran t_rail1 when v(vdds)=$&settled rise=1
* Nothing but the header's own leakage discharges the rail load here, so at
* the second wake-up the rail may still be up and is then ready when PD falls.
meas tran rail_at_pd2 find v(vdds) at=$&t_pd2
let t_rail2 = t_pd2
if rail_at_pd2 lt settled
  meas tran t_rail2 when v(vdds)=$&settled rise=1 from=$&t_pd2
end
meas tran t_hold1 when v(pdi)=$&half fall=1
meas tran t_hold2 when v(pdi)=$&half fall=2
let from1 = t_hold1 + 1n
let from2 = t_hold2 + 1n
meas tran ckg1 max v(xaon.ckg) from=$&from1 to=$&t_up
meas tran ckg2 max v(xaon.ckg) from=$&from2 to=1.1u
meas tran pdi_off min v(pdi) from=610n to=760n
let margin1 = (t_hold1 - t_rail1) * 1e9
let margin2 = (t_hold2 - t_rail2) * 1e9
let ready_to_hold_ns = margin1
if margin2 lt margin1
  let ready_to_hold_ns = margin2
end
let ckg_after_hold_v = ckg1
if ckg2 gt ckg1
  let ckg_after_hold_v = ckg2
end
let hold1_ns = (t_hold1 - t_pd1) * 1e9
let hold2_ns = (t_hold2 - t_pd2) * 1e9
echo "ready_to_hold_ns = $&ready_to_hold_ns"
echo "ckg_after_hold_v = $&ckg_after_hold_v"
echo "hold1_ns = $&hold1_ns"
echo "hold2_ns = $&hold2_ns"
echo "pdi_in_powerdown_v = $&pdi_off"
.endc
.end
