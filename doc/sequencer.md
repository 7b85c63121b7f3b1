# Almsar sequencer

## 1. Design

The sequencer (module almsar_seq, rtl/almsar_seq.sv) runs one conversion every 16 CLK cycles. A 4-bit counter, clocked on the rising edge, numbers the cycles of a frame from 0 to 15. The latch evaluates while CLK is high, and the sequencer takes each decision on the following falling edge, so the SAR register, TRACK, TOP and the comparator clock window all change on falling edges. This leaves the low half-cycle for the DAC and the preamplifier to settle. OFS, DOUT, DOFS and DVALID change on rising edges.

The SAR register is set to 10'b10_0000_0000 at the falling edge of cycle 3. At the falling edge of cycle k (4 to 13) bit 13 - k takes the inverse of CMP, because CMP high means that TOPM is above TOPR and the trial was too large, and the next bit down is set for the next trial. UP[30:0] is the thermometer decode of SAR[9:5] and UP[35:31] are SAR[4:0], with UP31 on the 16-unit capacitor and UP35 on the 1-unit capacitor. The decode is combinational and takes SAR through a gate that holds all UP bits low while TRACK is high, so UP can glitch briefly after a falling edge while the drivers are switching anyway.

CLKC is the gated clock ANDed with a window flip-flop that is set at the falling edge of cycle 3 and cleared at the falling edge of cycle 13. The window only changes while CLK is low, so CLKC carries exactly the ten high phases of cycles 4 to 13 without glitches.

## 2. Ports

The ports are listed below. All logic levels swing between VSSD and VDDD.

| Port | Direction | Function |
|---|---|---|
| clk | input | conversion clock, 16 MHz, running in power-down too |
| rst_n | input | asynchronous reset, active low |
| pd | input | power-down, asynchronous, active high |
| ofs_en | input | test offset request, taken at the rising edge of cycle 0 |
| cmp | input | latch decision, high when TOPM is above TOPR |
| en, amp_en | output | bias and preamplifier enable, the inverse of pd without the clock, left open in the macro (section 5) |
| pre | output | bias precharge pulse |
| track | output | sampling switches on |
| top | output | top-plate VCM switches on, falling edge is the sampling instant |
| clkc | output | latch clock |
| up[35:0] | output | element drives, UP[30:0] unary, UP[35:31] binary 16 to 1 |
| ofs | output | offset capacitor drive |
| dout[9:0] | output | code, straight binary |
| dvalid | output | high for one cycle when dout is new |
| dofs | output | dout was converted with the offset |

## 3. Frame timing

Cycle k starts at rising edge k of the frame. The outputs change as follows.

| Edge | Action |
|---|---|
| rising 0 | ofs_en taken |
| falling 2 | TOP low (sampling instant) |
| rising 3 | OFS high if ofs_en was taken high |
| falling 3 | TRACK low, first trial (SAR = 512), CLKC window opens |
| falling 4 to 13 | decision on bit 13 - k, next trial |
| falling 13 | TRACK and TOP high, CLKC window closes |
| rising 14 | DOUT and DOFS loaded, DVALID high, OFS low |
| rising 15 | DVALID low |

DOUT and DOFS sit behind a second clock gate whose enable is high in cycle 13 of a running frame, so they are clocked only at the rising edge of cycle 14 and need no enable multiplexers.

## 4. Reset, power-down and release

PD and RST_N are combined into one enable (awake = rst_n & ~pd) that drives the main clock gate, sg13g2_lgcp_1. The same signal clears the two-stage release synchroniser asynchronously. Every other flip-flop, DOUT and DOFS included, is cleared by the synchroniser output, so pd high stops the frame at once and holds TRACK, TOP, UP, CLKC, OFS, PRE and DVALID low. PRE is awake with the precharge flag cleared, so it follows pd without the clock. In the macro the pd input is the hold PDI of the always-on cell (section 5), and the sequencer's own en and amp_en outputs are left open.

The synchroniser is clocked by the gated clock. When pd falls, the gate's latch passes the enable during the next low phase of CLK, and the synchroniser then releases on the second rising edge. An edge of pd close to a rising edge of CLK can leave the gate latch undecided and give a runt pulse on the gated clock. The runt can only reach the synchroniser, because every other flip-flop is still held in reset, and the second stage then resolves it in the usual way. The clock gate that loads DOUT is fed from the gated clock.

The wake-up steps are counted in rising edges of CLK after pd falls, as listed below.

| Edge after pd falls | Event |
|---|---|
| 0 (pd falls) | PRE high |
| 2 | synchronised release, TRACK and TOP high at the following falling edge |
| 6 | PRE low, four cycles after release |
| 10 | cycle 0 of the first frame, eight cycles after release |
| 24 | first DVALID |

The first DVALID therefore comes 23 to 24 cycles (1.44 to 1.50 us) after pd falls. The counter restarts at 8 on release, so the top plates track from release until the first frame without a separate wake-up counter. A running flag, set at the first cycle 0, keeps DVALID low until a real conversion has been made. A reset through RST_N goes through the same steps when RST_N rises with pd low.

## 5. Power domains

The sequencer runs on a switched rail (VDDS) behind a PMOS header in the analog top level, because its kit cells leak more in power-down than the budget allows (doc/failures/standby-leakage.md). A small hand-written cell on unswitched VDDD, almsar_aon (spice/almsar_aon.spice), takes PD, drives the enables and the header, and holds the switched logic in reset until its rail is up. The domains are listed below.

| Domain | Supply | Contents |
|---|---|---|
| always-on | VDDD | almsar_aon: PD input, EN, AMP_EN, header gate, rail-ready detector, ready delay, flip-flop taking READY at a CLK edge, static ready latch, hold PDI, 53 output clamps |
| header | VDDD to VDDS | header (spice/header.spice): PMOS 100/0.3 um, 0.3 pF Miller capacitor, 1 pF MOS decoupling |
| switched | VDDS | almsar_seq in kit cells, the CLK buffer and clock tree, the decap fill |
| analog | VDDA | almsar_core |

The only flip-flop on VDDD is the one that takes READY (section 5.1). Its clock is gated off in power-down and again once it has taken READY, so it is clocked only during a wake-up. The switched sequencer is unchanged. Its pd input is driven by PDI, its own en and amp_en outputs are left open, and almsar_aon drives EN and AMP_EN directly from PD.

### 5.1 Always-on cell

The signals of almsar_aon are listed below.

| Signal | Function |
|---|---|
| EN, AMP_EN | inverse of PD, to the bias cell and the preamplifier, without the clock |
| HG | header gate, VDDD in power-down, pulled down through 30 kOhm when PD falls |
| RB, RDY0 | rail-ready latch, set when VDDS is within about one PMOS threshold of VDDD, cleared by PD |
| READY | RDY0 behind an RC delay of 80 kOhm and 0.2 pF |
| G, GB | G = NOR(PD, L), high only during a wake-up until READY is taken |
| CKG | CLK through a transmission gate open while G is high, held low by an NMOS otherwise |
| QB, RQ | READY taken at the rising edge of CKG by a true single-phase flip-flop, QB set in power-down |
| L, LB | static latch L = NOR(PD, LB), LB = NOR(RQ, L): set by RQ, cleared by PD |
| PDI | NAND of PD low and L, the pd input of almsar_seq and the gate of every clamp |
| clamps | NMOS 1/0.13 um from each of TRACK, TOP, CLKC, PRE, OFS, UP[35:0], DOUT[9:0], DVALID and DOFS to VSSD, on while PDI is high |

The header gate falls through a resistor onto the header's gate and Miller capacitance, so VDDS rises at about HG/R over 0.3 pF, some 50 mV/ns, whatever decoupling the flow adds. The detector's latch node RB is pulled high in power-down and pulled down by a 1 uA NMOS when PD falls, against a PMOS gated by VDDS. Once RDY0 rises it turns the sensing path off, so a droop of the running rail cannot clear READY. The RC delay covers the last part of the rail's rise, because the detector fires below 95 % of VDDD.

READY is taken at the next rising CLK edge, so the hold ends just after a rising edge at every corner and the release edge does not depend on how fast the rail comes up. The flip-flop is the only clocked element on VDDD. RQ sets the static latch L, which ends the hold and shuts the transmission gate, so CKG is pulled low a few gate delays after the edge that took READY and stays low until the next wake-up. The flip-flop's output is then held only by its capacitance, which no longer matters, because L holds the state statically. No node of the always-on cell moves while the converter runs, and no node on the CLK side of the gate floats. The always-on bench (benches/aon.sp, rows aon_hold and aon_clock_stopped) runs two wake-ups of the cell and the header with 9.1 pF on the rail and checks both.

While PDI is high the sequencer's flip-flops are cleared through pd as its rail comes up, and the clamps hold every output that leaves the switched domain low, so the analog receivers and the output pins see a defined low while the rail is off or rising. When PDI falls, the release synchroniser inside almsar_seq lets go at the second rising CLK edge, exactly as it did after PD before. PRE follows pd and rises with the end of the hold.

### 5.2 Power-down

PD high turns EN and AMP_EN off and raises PDI within a few nanoseconds, which clears the sequencer while its rail is still up. HG then turns the header off, the rail leaks towards the point where the header's leakage meets that of the cells, and the clamps hold the sequencer's outputs low. The entry into power-down while the sequencer runs is checked in the RTL testbench only, and no transistor bench covers it yet.

In power-down the CLK, RST_N and OFS_EN pins still reach input gates of the switched domain, and CMP from the latch reaches one input. With the rail near 0 V these gates cannot switch their outputs, so they draw no current from VDDD. CLK also reaches the transmission gate of the always-on flip-flop, which is shut, while the NMOS behind it holds CKG low. The charge of these gate loads comes from the clock driver outside the macro, and no node on VDDD switches.

The standby bench gives the currents below, from the `signoff run` in CI of commit f08bd72. It starts the rail at 0 V, where the header leaks most, and the rail stays below 0.13 V over the run.

| Current (uA) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| VDDA and VDDD (standby_current, at most 5) | 0.0187 | 0.0010 | 0.0958 | 1.840 |
| VDDD alone | 0.0068 | 0.0004 | 0.033 | 0.334 |
| VDDA alone | 0.012 | 0.0007 | 0.062 | 1.506 |

At ff_hot about 0.24 uA of the VDDD current is the header's own off-current (2.4 nA/um over 100 um, from a DC operating point of one 1/0.3 um device at 1.32 V drain voltage, outside the project's benches). The rest, about 0.1 uA, is the always-on cell, whose off devices are 0.3 um or more long where speed allows it. Its clamps are on with no voltage across them. The first cut, with the sequencer and its CLK buffer on VDDD, drew 6.1 uA from VDDD at ff_hot.

### 5.3 Wake-up

The wake-up steps after PD falls are listed below, with the times of the power-up bench (`signoff sim signoff/almsar.toml powerup --corner C`, PD 0.1 ns after a rising CLK edge).

| Step | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| EN, AMP_EN high | at once | at once | at once | at once |
| VDDS at 95 % of VDDD (ns after PD) | 28.1 | 38.9 | 36.7 | 21.2 |
| READY high (ns after PD) | 38.2 | 45.3 | 53.8 | 35.7 |
| PDI low, hold released (ns after PD) | 63.1 | 63.3 | 63.4 | 63.0 |
| synchroniser released (ns after PD) | 188.5 | 189.1 | 189.1 | 188.3 |

From the release the steps are those of the RTL. TRACK and TOP rise at the next falling edge, PRE falls four cycles after release, the first frame starts eight cycles after release, and the first DVALID rises 22 cycles after release.

The wake time is recounted as follows. READY rises a time r after PD (35.7 to 53.8 ns). The hold ends at the first rising edge after READY, the synchroniser's first edge is the next one and it releases at the one after, and the first DVALID follows 22 cycles after release. With PD just after a rising edge, r is shorter than one cycle at every corner, so the hold ends one cycle after PD and the first DVALID comes 25 cycles (1.5625 us) after PD, one cycle later than without the header. The worst phase puts READY just after a rising edge, which gives r + 25 cycles, at most 53.8 ns + 1.5625 us = 1.616 us, and leaves 0.384 us of the 2 us limit. A hold counted in more clock cycles would have added a whole cycle for each.

In convert and offset PD falls at 195 ns, so READY rises between the rising edges at 207.5 ns and 270 ns with more than 15 ns to spare on either side, the hold ends at 270 ns at every corner and the frame timing written in benches/macro_fixture.spice holds. The wake bench lets PD fall 0.2 ns after a rising edge (332.7 ns) and gives first_code_us = 1.5624 us with four codes of 428 and vcm_error_mv = 0.148 mV at tt, and 1.5625 us, 428 and 0.075 mV at ff_hot (CI of commit f08bd72).

### 5.4 Notes for the flow

The following points must hold when the sequencer goes through the OpenROAD flow.

- The kit cells, the clock tree and the fill cells of almsar_seq sit on VDDS, which is a separate power net from VDDD. The header and almsar_aon are placed in the analog top level.
- The standby and power-up testbenches take the routed netlist (build/flow/almsar_seq.spice, doc/flow.md) with its clock tree, its 274 decap cells and one wire capacitor a net. A supply ramp of that netlist alone at tt draws the charge of 9.1 pF, which the cosimulation view of the macro and the always-on testbench carry as one capacitor on VDDS. The first assumption, 4.8 pF of fill and 1.5 pF of cells, was replaced by this figure.
- Nets that cross between the domains (PDI, CMP, CLK, RST_N, OFS_EN into the switched domain, and the 53 clamped outputs out of it) must carry no antenna diode. A diode to VDDS on a net that the powered side holds high would forward-bias while the rail is off and feed the rail. Antenna violations on these nets are fixed by layer changes.
- The clamps assume that each output of the switched domain is driven by a kit cell of drive strength 1 or 2. A stronger driver needs a stronger clamp.

## 6. Views

The RTL is simulated in Icarus with rtl/sg13g2_cells.sv, which models the kit's clock gate and is left out of synthesis. Synthesis reads the cell from the kit's Liberty file.

The cosimulation view, almsar_seq_rtl in spice/sequencer_cosim.spice, runs the compiled RTL in ngspice through d_cosim with Icarus. The shim takes the top-level ports in declaration order, inputs first, and carries at most 32 bits in one port, so it runs the wrapper almsar_seq_cosim, which has one scalar port for every pin of the subcircuit in the same order. Inputs pass through adc_bridges with the threshold at vdd/2, and outputs through dac_bridges with 100 ps edges. Every bridge and cosimulation delay is set explicitly, because XSPICE defaults them to 1 ns. The outputs leave the cosimulation 50 ps after a clock edge (doc/failures/aon-clock-gate.md). The pd input is taken at the next falling CLK edge by an XSPICE flip-flop that PD sets at once. PRE follows pd without the clock, and a pd edge between breakpoints stopped the run (doc/failures/cosim-time-reversal.md). Because the hold ends just after a rising edge, the release edge is the same as in the circuit, and only the start of PRE comes half a cycle late in this view. The model gives the compiled file as $ROOT/build/rtl/almsar_seq.vvp, which the sign-off tool links into the run folder from an included file as well as from the deck.

A deck that contains this view must not use .meas lines together with a run command in its control block. Batch ngspice then runs the transient twice, and the second Icarus instance in the same process finds no ports (the log shows "mismatched XSPICE/co-simulator input counts: 5/0"). Measures go in the control block after run.

In the macro (spice/almsar.spice) the cosimulation view sits on the switched rail behind the transistor header and always-on cell, and a capacitor of 9.1 pF on VDDS stands for the routed sequencer and its decap fill, so the wake, convert and offset benches see the rail ramp, the ready delay and the release of the hold as transistors. The bridges themselves still swing to the corner's VDDD.

The kit-cell view is written by `make synth` to build/synth/almsar_seq.spice. Yosys maps the RTL with the typical Liberty file, and synth/spice_netlist.py writes each instance with the pin order of the kit's own subcircuit and appends the kit subcircuits that are used. benches/macro_cells.spice places it behind the header and the always-on cell (almsar_logic) and adds the analog core (almsar_cells), for the standby and power-up benches.

## 7. Synthesis results

`make synth` (Yosys with the typical Liberty file) gives the counts below.

| Cell | Count |
|---|---|
| flip-flops (sg13g2_dfrbpq_1) | 35 |
| clock gates (sg13g2_lgcp_1) | 2 |
| latches other than the clock gates | 0 |
| other cells, clock gates included | 143 |

The other cells by type are listed below.

| Cell | Count | Cell | Count |
|---|---|---|---|
| sg13g2_nand2_1 | 19 | sg13g2_or2_1 | 5 |
| sg13g2_nor2_1 | 19 | sg13g2_a21o_1 | 3 |
| sg13g2_o21ai_1 | 15 | sg13g2_a22oi_1 | 3 |
| sg13g2_inv_1 | 14 | sg13g2_nand2b_1 | 3 |
| sg13g2_a21oi_1 | 13 | sg13g2_a221oi_1 | 2 |
| sg13g2_nor2b_1 | 11 | sg13g2_lgcp_1 | 2 |
| sg13g2_nor3_1 | 10 | sg13g2_nor4_1 | 2 |
| sg13g2_mux2_1 | 9 | sg13g2_xnor2_1 | 2 |
| sg13g2_and2_1 | 5 | sg13g2_buf_1 | 1 |
| sg13g2_nand3_1 | 5 | | |

The build fails when the flip-flops exceed 36, the other cells exceed 150, or any latch other than a clock gate appears.

## 8. Verification

The results below were obtained on this design.

| Check | Command | Result |
|---|---|---|
| directed RTL testbench (frame timing, codes, offset, wake-up, power-down, reset) | `make rtl-test` | 1998 passed, 0 failed |
| same testbench on the mapped netlist with the kit's cell models | `make synth-test` | 1998 passed, 0 failed |
| cosimulation, PD release and three frames, every corner | `signoff sim signoff/almsar.toml seq_cosim --corner C` | first DVALID 1.48 us after PD falls, 3 DVALID pulses, last code 682 with DOFS high as CMP and OFS_EN drive them (the same at tt after the pd input of the view changed, section 6) |
| standby current of the kit-cell netlist alone on VDDD, PD high, CLK running | `signoff sim signoff/almsar.toml standby_seq --corner C` | 4.86 uA at ff_hot, 0.22 uA at tt, 0.17 uA at ss_cold, 0.31 uA at ss_hot (synthesised netlist, before the flow; not rerun on the routed one) |
| current of the kit-cell netlist alone over its first frame | `signoff sim signoff/almsar.toml seq_convert --corner tt` | 14.5 uA at tt (convert_ua), CMP alternating, CLK straight onto the clock-gate pin (synthesised netlist, before the flow; not rerun on the routed one) |
| macro standby current, sequencer behind the header | `signoff sim signoff/almsar.toml standby --corner C` | 1.840 uA at ff_hot, 0.0187 uA at tt, 0.0010 uA at ss_cold, 0.0958 uA at ss_hot (section 5.2) |
| power-up behind the header, kit-cell sequencer | `signoff sim signoff/almsar.toml powerup --corner C` | section 5.3 and the table below |
| conversion with the header and always-on cell in the macro, PD at 195 ns | `signoff sim signoff/almsar.toml convert --corner tt` | residual_lsb 0.475 LSB, active_ua 113.05 uA, bridge_min_v -0.0335 V, the first frame at 895 ns as before |
| always-on cell and header, two wake-ups, 9.1 pF on the rail | `signoff sim signoff/almsar.toml aon` | ready_to_hold_ns from 22.5 (ss_cold) to 40.1 (ff_hot); CKG at most 3.0 mV after the hold |
| planted fault aon_hold_ignores_ready, hold without the ready latch | `signoff sim signoff/almsar.toml aon --corner ss_cold` on a copy with tests/faults/aon_hold_ignores_ready.patch applied | hold ends 1.1 ns after PD, ready_to_hold_ns -37.1, so aon_hold is missed; CI counts the fault caught. On the power-up bench at tt, with the cell before the ready latch, the same fault ended the hold 0.9 ns after PD, 27.2 ns before the rail was ready, with 18 outputs up to 0.84 V before release |

The power-up bench prints the figures below at each corner. Early outputs count the 53 outputs of the switched domain that pass a quarter of VDDD before the sequencer's reset is released (PRE before the hold ends). The VDDD droop is taken behind 10 Ohm while the header turns on, the rail drop with the sequencer running, and the running current over the last eight cycles of the run, after release and before the first conversion.

| Figure | Row limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| early outputs | at most 0 | 0 | 0 | 0 | 0 |
| highest early output (V) | | 0.043 | 0.054 | 0.038 | 0.025 |
| rail at 95 % to end of hold (ns) | at least 0 | 34.9 | 24.4 | 26.6 | 41.8 |
| VDDD droop (mV) | at most 12 | 7.0 | 4.9 | 4.5 | 7.5 |
| rail drop, sequencer running (mV) | at most 60 | 34.9 | 24.4 | 29.2 | 51.3 |
| running current from VDDD (uA) | | 11.8 | 10.1 | 10.5 | 21.0 |

The standby current of the sequencer alone on VDDD was above its budget of 2.8 uA (2.5 uA of leakage and 0.3 uA for the clock pins, Almsar architecture, section 5), and above the 4.5 uA at which that section moves the sequencer behind a PMOS header. With the clock stopped the same netlist draws 4.62 uA at ff_hot, so leakage dominates. Behind the header this current no longer reaches VDDD.

## 9. Simulation notes

Icarus applies declaration initialisers without an event, so a testbench that holds RST_N low or PD high from time zero leaves every flip-flop unknown. The reset must be asserted by an edge after time zero. In the cosimulation the shim drives every input to 0 before the first time step, which is seen as an edge.

The operating point of the kit-cell netlist fails at ss_cold, where gmin and source stepping end in NaN and the transient operating point does not finish in ten minutes. The kit-cell decks therefore start their transient with uic. The standby and power-up decks ramp the supplies over 10 ns with PD high, so that the header never conducts before PD falls, and the switched rail starts at 0 V as after a long power-down. In the standby deck the rail leaks up from there so slowly that the header's leakage at full drain voltage is measured, which bounds the current at the rail's balance from above.

The power-up deck failed at tt with "Timestep too small" at VDDD when its maximum step was 2 ns, and runs with the default of 0.5 ns.

In Icarus 13.0, $isunknown on the concatenation of all outputs returned 1 after a power-down although every bit was 0 or 1. The testbench therefore tests each output on its own.
