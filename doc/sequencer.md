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
| en, amp_en | output | bias and preamplifier enable, the inverse of pd without the clock |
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

## 4. Power-down and wake-up

PD and RST_N are combined into one enable (awake = rst_n & ~pd) that drives the main clock gate, sg13g2_lgcp_1. The same signal clears the two-stage release synchroniser asynchronously. Every other flip-flop, DOUT and DOFS included, is cleared by the synchroniser output, so PD high stops the frame at once and holds TRACK, TOP, UP, CLKC, OFS, PRE and DVALID low. EN and AMP_EN are the inverse of PD and PRE is awake with the precharge flag cleared, so all three follow PD without the clock.

The synchroniser is clocked by the gated clock. In power-down the only clock pin that toggles is the CLK pin of the clock gate itself, and no flip-flop clock pin moves. When PD falls, the gate's latch passes the enable during the next low phase of CLK, and the synchroniser then releases on the second rising edge. An edge of PD close to a rising edge of CLK can leave the gate latch undecided and give a runt pulse on the gated clock. The runt can only reach the synchroniser, because every other flip-flop is still held in reset, and the second stage then resolves it in the usual way. The clock gate that loads DOUT is fed from the gated clock, so it is quiet in power-down too.

The wake-up steps are counted in rising edges of CLK after PD falls, as listed below.

| Edge after PD falls | Event |
|---|---|
| 0 (PD falls) | EN, AMP_EN and PRE high |
| 2 | synchronised release, TRACK and TOP high at the following falling edge |
| 6 | PRE low, four cycles after release |
| 10 | cycle 0 of the first frame, eight cycles after release |
| 24 | first DVALID |

The first DVALID therefore comes 23 to 24 cycles (1.44 to 1.50 us) after PD falls. The counter restarts at 8 on release, so the top plates track from release until the first frame without a separate wake-up counter. A running flag, set at the first cycle 0, keeps DVALID low until a real conversion has been made. A reset through RST_N goes through the same steps when RST_N rises with PD low.

## 5. Views

The RTL is simulated in Icarus with rtl/sg13g2_cells.sv, which models the kit's clock gate and is left out of synthesis. Synthesis reads the cell from the kit's Liberty file.

The cosimulation view, almsar_seq_rtl in spice/sequencer_cosim.spice, runs the compiled RTL in ngspice through d_cosim with Icarus. The shim takes the top-level ports in declaration order, inputs first, and carries at most 32 bits in one port, so it runs the wrapper almsar_seq_cosim, which has one scalar port for every pin of the subcircuit in the same order. Inputs pass through adc_bridges with the threshold at vdd/2, and outputs through dac_bridges with 100 ps edges. Every bridge and cosimulation delay is set explicitly, because XSPICE defaults them to 1 ns. The model gives the compiled file as $ROOT/build/rtl/almsar_seq.vvp, which the sign-off tool links into the run folder from an included file as well as from the deck.

A deck that contains this view must not use .meas lines together with a run command in its control block. Batch ngspice then runs the transient twice, and the second Icarus instance in the same process finds no ports (the log shows "mismatched XSPICE/co-simulator input counts: 5/0"). Measures go in the control block after run.

The kit-cell view is written by `make synth` to build/synth/almsar_seq.spice. Yosys maps the RTL with the typical Liberty file, and synth/spice_netlist.py writes each instance with the pin order of the kit's own subcircuit and appends the kit subcircuits that are used.

## 6. Synthesis results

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

## 7. Verification

The results below were obtained on this design.

| Check | Command | Result |
|---|---|---|
| directed RTL testbench (frame timing, codes, offset, wake-up, power-down, reset) | `make rtl-test` | 1998 passed, 0 failed |
| same testbench on the mapped netlist with the kit's cell models | `make synth-test` | 1998 passed, 0 failed |
| cosimulation, PD release and three frames, every corner | `signoff sim signoff/almsar.toml seq_cosim --corner C` | first DVALID 1.48 us after PD falls, 3 DVALID pulses, last code 682 with DOFS high as CMP and OFS_EN drive them |
| standby current of the kit-cell netlist, PD high, CLK running | `signoff sim signoff/almsar.toml standby_seq --corner C` | 4.86 uA at ff_hot, 0.22 uA at tt, 0.17 uA at ss_cold, 0.31 uA at ss_hot |

The standby current of the sequencer alone is above its budget of 2.8 uA (2.5 uA of leakage and 0.3 uA for the clock pins, Almsar architecture, section 5), and above the 4.5 uA at which that section moves the sequencer behind a PMOS header. With the clock stopped the same netlist draws 4.62 uA at ff_hot, so leakage dominates and the clock gate adds about 0.24 uA. If the header is added, the sequencer must see PD high until its supply is up, because the flip-flops power up in an unknown state and are cleared only by PD or RST_N.

## 8. Simulation notes

Icarus applies declaration initialisers without an event, so a testbench that holds RST_N low or PD high from time zero leaves every flip-flop unknown. The reset must be asserted by an edge after time zero. In the cosimulation the shim drives every input to 0 before the first time step, which is seen as an edge.

The operating point of the kit-cell netlist fails at ss_cold, where gmin and source stepping end in NaN and the transient operating point does not finish in ten minutes. The standby deck therefore starts its transient with uic, and PD with a short RST_N pulse clears every flip-flop before the measure window. At ff_hot the result is the same with and without uic.

In Icarus 13.0, $isunknown on the concatenation of all outputs returned 1 after a power-down although every bit was 0 or 1. The testbench therefore tests each output on its own.
