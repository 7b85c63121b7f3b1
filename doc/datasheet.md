# Almsar 10-bit 1 MS/s SAR ADC, IHP SG13G2

## 1. Description

Almsar is a 10-bit, 1 MS/s single-ended successive-approximation ADC hard macro for an automotive microcontroller on IHP SG13G2. It works from 1.08 to 1.32 V and from -40 to 125 C with untrimmed offset and gain. The input is sampled on the bottom plates of the upper segment of a bridge-split charge-redistribution CDAC, while both top plates rest at VCM, and a StrongARM latch behind a resistively loaded preamplifier compares the main top plate with a reference-side replica array.

The macro is power-gated between conversion bursts. The sequencer sits on a switched rail behind a PMOS header, and the bias cell starts with a precharge pulse, so the first correct code arrives within 2 us of leaving power-down.

The reference-side array carries a 16-unit test-offset capacitor. With OFS_EN high, its bottom plate is switched from VREFL to VREFH after sampling and held there for the whole conversion, which shifts the code by a nominal 16 LSB. Pairs of codes of the same input with and without the offset feed USER-SMILE segmented INL estimation without a linear stimulus (section 7).

The main features are listed below.

| Feature | Value |
|---|---|
| Resolution | 10 bits, straight binary |
| Sample rate | 1 MS/s at a 16 MHz clock, 16 cycles a conversion |
| Input range | VREFL to VREFH (0 to 1.0 V) |
| Supplies | VDDA and VDDD, 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| Test offset | 16 LSB nominal, through the reference-side CDAC |
| Power-down | asynchronous PD, clock running, sequencer rail switched off |
| Devices | sg13_lv MOS, rppd resistors, cap_cmim capacitors, sg13g2_stdcell sequencer |

## 2. Block diagram

The blocks and their main signals are shown below. Each analog block is one SPICE subcircuit, and the sequencer is synthesisable SystemVerilog.

```
              VREFH VREFL                          VDDA
                 |    |                              |
 VIN --+---[32 input switches, gate VBOOST]---+   bias: constant-gm core, start-up,
       |                                      |   PRE, VCM divider
   sampler (VIN) -> VBOOST   sampler (VCM) -> VBTOP      | NBIAS        | VCM
                                              v          v              v
   almsar_seq --UP[35:0], TRACK, TOP--> cdac_drive --> cdac_array --TOPM--> preamp --> latch
   (on VDDS,    --OFS------------------> offset drive -> replica  --TOPR-->             |
    16 CLK a code) <--------------------------------------------------------- CMP ------+
       |--> DOUT[9:0], DVALID, DOFS (clamped low until READY)
   almsar_aon (on VDDD): PD -> EN, AMP_EN, header gate HG, READY at a CLK edge -> pd of almsar_seq
   header: VDDD -> VDDS, gate HG
```

The upper CDAC segment holds 31 unary units of 32 LSB, driven as a thermometer code, and a 32nd unit that samples VIN and rests at VREFL during conversion. The lower segment holds binary capacitors of 16 to 1 units behind a bridge capacitor of one unit plus a 31st of the extracted bridge-node parasitic. 1 LSB is VREFH/1024 (0.977 mV).

## 3. Pins

The pins are listed below. Logic pins swing between VSSD and VDDD.

| Pin | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VDDD, VSSD | supply | sequencer supply, same voltage as VDDA |
| VREFH, VREFL | input | references, 1.0 V and 0 V |
| VIN | input | input, VREFL to VREFH |
| CLK | input | 16 MHz, 16 cycles a code, running in power-down too |
| RST_N | input | asynchronous reset, active low |
| PD | input | power-down, active high, asynchronous |
| OFS_EN | input | test offset enable, taken at cycle 0 of each frame |
| DOUT[9:0] | output | code, straight binary |
| DVALID | output | high for one CLK cycle when DOUT is new |
| DOFS | output | DOUT was converted with the test offset |

## 4. Timing

### 4.1 Conversion frame

A conversion takes 16 CLK cycles. The latch evaluates while CLK is high, and the sequencer takes each decision and sets the next trial on the falling edge, so the DAC and the preamplifier settle in the low half-cycle (31 ns). The frame is shown below.

| Cycle | Action |
|---|---|
| 14, 15, 0, 1, 2 | tracking: input switches and top-plate switches on |
| 0, rising edge | OFS_EN taken |
| 2, falling edge | top plates float, the sampling instant |
| 3, rising edge | offset capacitor to VREFH if OFS_EN was taken high |
| 3, falling edge | first trial |
| 4 to 13 | decisions on bits 9 to 0 |
| 14, rising edge | DOUT and DOFS updated, DVALID high for one cycle |

The code of the sample taken in cycle 2 appears 12 cycles later, and OFS_EN, DOUT and DOFS belong to the same frame.

### 4.2 Wake-up

PD high stops the frame at once, turns the bias, VCM divider and preamplifier off, and opens the sequencer's header. When PD falls, the bias cell starts with its precharge pulse without waiting for the clock, and an always-on cell releases the sequencer once its switched rail is within 5 % of VDDD. The sequencer's release synchroniser takes two CLK edges, and the first frame starts eight cycles later with the top plates already tracking. The timing is listed below.

| Step | CLK edges after PD falls | Time at 16 MHz |
|---|---|---|
| bias enable and precharge pulse | none, at once | 0 |
| switched rail ready, sequencer pd released at a CLK edge | 1 | up to 62.5 ns |
| release synchroniser, top plates start tracking | 2 more | 125 ns more |
| first frame starts, already tracking | 8 more | 0.5 us more |
| first DVALID | 14 more | 0.875 us more |

The wake testbench releases PD just after a rising edge, the worst phase, and measures the DVALID of the first correct code at 1.5624 to 1.5625 us at the four corners against the limit of 2 us (table of section 5). VCM is within 0.3 mV of its final value at the first sampling instant.

## 5. Electrical characteristics

The table below lists every row of the specification and the project's own rows over the four corners (tt at 1.20 V and 27 C, ss at 1.08 V and -40 C, ss at 1.08 V and 125 C, ff at 1.32 V and 125 C, with the kit's worst-case and best-case passive corners), as the `signoff run` of signoff/almsar.toml in .ci/run printed them on a clean clone of commit b94a439 (four cores), which ended with SIGNOFF PASS. Min and Max are over corners and samples, and Typ is the value at tt (the mean of the tt samples for a sampled row). Source says whether the figure comes from the transistors, the real-number model or the logic. Every macro testbench simulates the extracted capacitor array and the other analog blocks as schematics, although signoff's status reads "on the schematic". The tables between the generated markers are written by scripts/datasheet.py from that run's spec/table.md and spec/values.csv.

<!-- generated: almsar characteristics -->
| Row | Parameter | Limit | Min | Typ | Max | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| conversion_tt | eight fixed levels, worst code error after a straight-line fit, typical corner | at most 2 | 0.475 | 0.475 | 0.475 | LSB | transistors | met on the schematic |
| conversion | eight fixed levels, worst code error after a straight-line fit | at most 2 | 0.436 | 0.475 | 0.475 | LSB | transistors | met on the schematic |
| wake | power-down release to the first correct code | at most 2 | 1.56 | 1.56 | 1.56 | us | transistors | met on the schematic |
| standby_current | power-down current of VDDA and VDDD, sequencer cells as transistors | at most 5 | 0.00106 | 0.0257 | 1.84 | uA | transistors | met on the schematic |
| active_current | VDDA and VREFH current at 1 MS/s | at most 200.0 | 132.1 | 132.1 | 132.1 | uA | transistors | met on the schematic |
| offset_step_spread | spread of the test-offset top-plate step over the eight levels | at most 0.25 | 0.0187 | 0.0187 | 0.0187 | LSB | transistors | met on the schematic |
| dnl | worst DNL before any trim, fixed-seed capacitor mismatch | at most 0.9 | 0.188 | 0.228 | 0.375 | LSB | model, 20 samples | met on the schematic |
| sndr | SNDR near Nyquist with kT/C and comparator noise from .noise | at least 56 | 58 | 59.1 | 59.7 | dB | model, 20 samples | met on the schematic |
| inl_corrected | INL after MSB-segment correction from offset-pair estimates | at most 0.5 | 0.0897 | 0.133 | 0.187 | LSB | model, 20 samples | met on the schematic (stretch) |
| model_agreement | model code against transistor code at each of the eight levels | at most 1 | 0 | 0 | 1 | LSB | model | met on the schematic |
| bias_startup | supply ramp end to bias current within 5 % of its final value | at most 1 | 0.0404 | 0.0404 | 0.0688 | us | transistors | met on the schematic |
| bias_loop | peak magnitude of the constant-gm loop gain | at most 0.8 | 0.528 | 0.528 | 0.545 |  | transistors | met on the schematic |
| logic_bench | failed checks of the self-checking bench around the model | at most 0 | 0 | 0 | 0 |  | logic | met |
| logic_reset | outputs unknown after reset in Icarus | at most 0 | 0 | 0 | 0 |  | logic | met |
| flow_setup | worst setup slack, slow and fast corners, 5 % derate | at least 0 | 3.83 | 3.83 | 3.83 | ns | logic | met |
| flow_hold | worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.133 | 0.133 | 0.133 | ns | logic | met |
| flow_route | violations left after detailed routing | at most 0 | 0 | 0 | 0 |  | logic | met |
| bridge_min | lowest BRGM voltage over the conversions, so the reset switch never conducts | at least -0.05 | -0.037 | -0.0335 | -0.0321 | V | transistors | met on the schematic |
| model_residue | TOPM - TOPR at the last latch edge of a frame against the model's residue at its last decision, worst of the eight levels, in input LSB at the top plates | at most 0.25 | 0.0518 | 0.0518 | 0.165 | LSB | model | met on the schematic |
| wake_vcm | VCM at the first sampling instant after release against its final value | at most 10 | 0.0748 | 0.149 | 0.279 | mV | transistors | met on the schematic |
| bias_vcm | VCM against its final value 0.75 us after EN rises, top plates switched on | at most 10 | 0.0011 | 0.0011 | 0.0014 | mV | transistors | met on the schematic |
| sampler_stress | largest voltage between two terminals of a thin-oxide device, sampling-switch gate-bulk aside | at most 1.65 | 1.38 | 1.42 | 1.5 | V | transistors | met on the schematic |
| sampler_drive | smallest VBOOST - VIN while on, as a fraction of VDDA | at least 0.85 | 0.891 | 0.906 | 0.91 |  | transistors | met on the schematic |
| sampler_turn_on | TRACK rising to VBOOST at 90 % of its settled value | at most 5 | 0.444 | 0.635 | 1.02 | ns | transistors | met on the schematic |
| comparator_pole | preamplifier output pole, loaded by the latch | 45 to 110.0 | 64.3 | 73.5 | 83 | MHz | transistors | met on the schematic |
| comparator_noise | input-referred noise of preamplifier and latch, an estimate from .noise | at most 0.17 | 0.0771 | 0.101 | 0.142 | LSB | transistors | met on the schematic |
| comparator_gain | preamplifier differential gain, loaded by the latch | at least 8 | 8.72 | 11.7 | 13.3 |  | transistors | met on the schematic |
| comparator_decision | clock to decision for 0.25 LSB at the preamplifier input, worse sign | at most 5 | 0.495 | 0.717 | 1.45 | ns | transistors | met on the schematic |
| comparator_loop_margin | phase margin of the preamplifier's reference-current loop, from two AC current injections | at least 45 | 58.2 | 58.6 | 66.8 | deg | transistors | met on the schematic |
| comparator_offset | input-referred offset of preamplifier and latch as a code shift, worst of the samples. The lowest level (0.0442 VREFH, code 45.3) must stay 20 codes above 0 and the highest with the test offset (0.9186 VREFH plus 16, code 956.6) 20 codes below 1023, so the limit is min(45.3 - 20, 1003 - 956.6) = 25 LSB | at most 25 | 0.0576 | 1.54 | 4.11 | LSB | transistors, 20 samples | met on the schematic |
| comparator_offset_nominal | input-referred offset of preamplifier and latch without mismatch as a code shift, the limit of the row comparator_offset, one run | at most 25 | 0.0191 | 0.0191 | 0.0191 | LSB | transistors | met on the schematic |
| aon_hold | switched rail at 95 % of VDDD to the end of the hold, smaller of two wake-ups of the always-on cell and the header | at least 0 | 22.5 | 32.8 | 40.1 | ns | transistors | met on the schematic |
| aon_clock_stopped | highest level of the ready flip-flop's clock from 1 ns after the hold ends until PD rises, a tenth of the lowest VDDD | at most 0.12 | 0.00222 | 0.00222 | 0.00302 | V | transistors | met on the schematic |
| powerup_early | sequencer outputs above a quarter of VDDD before its reset is released, PRE before the hold ends | at most 0 | 0 | 0 | 0 |  | transistors | met on the schematic |
| powerup_ready | switched rail at 95 % of VDDD to the end of the hold | at least 0 | 24.4 | 33.7 | 39.6 | ns | transistors | met on the schematic |
| powerup_droop | VDDD droop behind 10 Ohm while the header turns on, 1 % of VDDD | at most 12 | 4.99 | 7.67 | 9.6 | mV | transistors | met on the schematic |
| powerup_rail_drop | switched rail below VDDD with the sequencer running, 5 % of VDDD | at most 60 | 26.7 | 38.1 | 51.5 | mV | transistors | met on the schematic |
| dnl_nominal | worst DNL of the model without mismatch, the specification's DNL limit, one linearity run | at most 0.9 | 0.125 | 0.125 | 0.125 | LSB | model | met on the schematic |
| offset_step_low | smallest TOPR step of the test offset over the eight levels, nominal 16 LSB | at least 15 | 16.4 | 16.4 | 16.4 | LSB | transistors | met on the schematic |
| offset_step_high | largest TOPR step of the test offset over the eight levels, nominal 16 LSB | at most 17 | 16.4 | 16.4 | 16.4 | LSB | transistors | met on the schematic |
| offset_shift_low | smallest code shift from the test offset, same level converted without it | at least 14 | 16 | 16 | 16 | LSB | transistors | met on the schematic |
| offset_shift_high | largest code shift from the test offset, same level converted without it | at most 18 | 16 | 16 | 16 | LSB | transistors | met on the schematic |
| offset_flag | frames whose DOFS disagrees with OFS_EN at cycle 0 | at most 0 | 0 | 0 | 0 |  | transistors | met on the schematic |
<!-- end: almsar characteristics -->

The drawn capacitor array has its own configuration, signoff/cdac_array.toml, with DRC, LVS and rows on the extracted array. The same CI run found no DRC error and an LVS match, and gave the figures below.

<!-- generated: cdac_array characteristics -->
| Row | Parameter | Limit | Min | Typ | Max | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| array_dnl | worst DNL of the main CDAC from the extracted element weights, no mismatch | at most 0.9 | 0.11 | 0.11 | 0.241 | LSB | transistors, extracted array | met |
| array_coupling | largest extracted coupling of BM31 to BM35 to TOPM or TOPR, or of BRGM to TOPR | at most 0.03 | 0.0152 | 0.0152 | 0.0152 | fF | transistors, extracted array | met |
| array_dnl_mismatch | worst DNL of the main CDAC from the simulated element weights with the kit's capacitor mismatch | at most 0.9 | 0.151 | 0.222 | 0.376 | LSB | transistors, extracted array, 20 samples | met |
<!-- end: cdac_array characteristics -->

The array's figures at each corner are listed below.

<!-- generated: cdac_array corners -->
| Row | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| array_dnl | 0.11 | 0.24 | 0.241 | 0.172 | LSB |
| array_coupling | 0.0152 |  |  |  | fF |
| array_dnl_mismatch | 0.376 (20) |  |  |  | LSB |
<!-- end: cdac_array corners -->

Each figure at each corner is listed below, with the worst sample and the number of samples in brackets for a sampled row.

<!-- generated: almsar corners -->
| Row | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| conversion_tt | 0.475 |  |  |  | LSB |
| conversion | 0.475 | 0.436 | 0.475 | 0.475 | LSB |
| wake | 1.56 | 1.56 | 1.56 | 1.56 | us |
| standby_current | 0.0257 | 0.00106 | 0.114 | 1.84 | uA |
| active_current | 132.1 |  |  |  | uA |
| offset_step_spread | 0.0187 |  |  |  | LSB |
| dnl | 0.375 (20) |  |  |  | LSB |
| sndr | 58.8 (5) | 59 (5) | 58.2 (5) | 58 (5) | dB |
| inl_corrected | 0.187 (20) |  |  |  | LSB |
| model_agreement | 0 | 1 | 0 | 0 | LSB |
| bias_startup | 0.0404 | 0.0426 | 0.0688 | 0.0412 | us |
| bias_loop | 0.528 | 0.537 | 0.545 | 0.538 |  |
| logic_bench | 0 |  |  |  |  |
| logic_reset | 0 |  |  |  |  |
| flow_setup | 3.83 |  |  |  | ns |
| flow_hold | 0.133 |  |  |  | ns |
| flow_route | 0 |  |  |  |  |
| bridge_min | -0.0335 | -0.0333 | -0.0321 | -0.037 | V |
| model_residue | 0.0518 | 0.0595 | 0.0628 | 0.165 | LSB |
| wake_vcm | 0.149 | 0.265 | 0.279 | 0.0748 | mV |
| bias_vcm | 0.0011 | 0.0014 | 0.0013 | 0.0011 | mV |
| sampler_stress | 1.42 | 1.44 | 1.38 | 1.5 | V |
| sampler_drive | 0.906 | 0.91 | 0.91 | 0.891 |  |
| sampler_turn_on | 0.635 | 1.02 | 1.02 | 0.444 | ns |
| comparator_pole | 73.5 | 64.3 | 66 | 83 | MHz |
| comparator_noise | 0.101 | 0.0771 | 0.139 | 0.142 | LSB |
| comparator_gain | 11.7 | 13.3 | 8.72 | 9.68 |  |
| comparator_decision | 0.717 | 1.45 | 1.27 | 0.495 | ns |
| comparator_loop_margin | 58.6 | 58.2 | 66.8 | 60.6 | deg |
| comparator_offset | 4.11 (20) |  |  |  | LSB |
| comparator_offset_nominal | 0.0191 |  |  |  | LSB |
| aon_hold | 32.8 | 22.5 | 24.2 | 40.1 | ns |
| aon_clock_stopped | 0.00222 | 0.00258 | 0.00302 | 0.00238 | V |
| powerup_early | 0 | 0 | 0 | 0 |  |
| powerup_ready | 33.7 | 24.4 | 25.8 | 39.6 | ns |
| powerup_droop | 7.67 | 6.01 | 4.99 | 9.6 | mV |
| powerup_rail_drop | 38.1 | 26.7 | 32.8 | 51.5 | mV |
| dnl_nominal | 0.125 |  |  |  | LSB |
| offset_step_low | 16.4 |  |  |  | LSB |
| offset_step_high | 16.4 |  |  |  | LSB |
| offset_shift_low | 16 |  |  |  | LSB |
| offset_shift_high | 16 |  |  |  | LSB |
| offset_flag | 0 |  |  |  |  |
<!-- end: almsar corners -->

## 6. Linearity

DNL, INL and SNDR come from the real-number model (doc/model.md), whose parameters are simulated at the same corner and mismatch seed by the linearity bench: element weights from a transient of the extracted array through cdac_drive with the kit's capacitor mismatch, comparator offset from the comparator offset testbench, comparator noise from .noise with the real bias cell, and kT/C from the sampled capacitance. Transient devices are noiseless in ngspice, so the noise is an estimate from .noise. DNL and INL come from a code-density test of a slow ramp with 16 hits a code, converted by the model with both noise terms at zero, so that they measure the converter and not its noise. INL is taken against the best-fit (least-squares) line over codes 1 to 1022. SNDR comes from 4096 samples of a coherent sine of 2039 cycles at -1 dBFS, with comparator and kT/C noise.

Over 20 mismatch samples at tt the worst DNL is 0.19 to 0.38 LSB against the limit of 0.9 LSB, and without mismatch it is 0.125 LSB (row dnl_nominal). The INL before any correction is 0.20 to 0.49 LSB over the same samples and 0.10 LSB without mismatch. SNDR is 58.0 to 59.7 dB over the four corners with five samples each, against at least 56 dB, and the lowest is at ff_hot, where the comparator noise is largest. At tt the model carries 0.129 LSB rms of comparator noise and 0.119 LSB of kT/C noise in input LSB, and 0.18 LSB and 0.14 LSB at ff_hot. The plots below are from the linearity run at tt, sample 1, of the same CI run.

![DNL and INL](plots/dnl_inl.png)

![Spectrum](plots/spectrum.png)

## 7. Test offset and USER-SMILE estimation

The offset capacitor is the 16-unit capacitor of the reference-side array, behind a replica of the main bridge, so its step at the comparator matches the main array's 16-unit capacitor with both parasitic networks matched by construction. It switches after sampling while both top plates rest at VCM, so the step does not depend on the input level. The offset testbench measures the top-plate step at eight levels and the code shift of each level.

A code pair is one input converted twice, once with OFS_EN low and once with it high. The pairs feed the segmented INL estimate of the paper on a complete on-chip ADC BIST solution based on the USER-SMILE segmented stimulus error identification algorithm (sections II and III.B). For this converter the MSB segment is the upper five bits, the unary CDAC, and the LSB segment the lower five bits, the binary CDAC. The offset is estimated as the mean code difference, the errors of both segments follow from the decoupled least-squares solution, and the MSB-segment errors are then removed from the code-density INL. The INL left after that correction is the row inl_corrected, a stretch row that gates nothing. The code pairs come from a ramp with comparator and kT/C noise, and the INL that is corrected is that of the noiseless ramp. The INL after correction is 0.09 to 0.19 LSB over the 20 samples at tt, against 0.5 LSB, and the offset estimated from the pairs is 15.93 to 16.05 LSB. The offset testbench gives a top-plate step of 16.37 to 16.39 LSB over the eight levels (spread 0.0187 LSB) and a code shift of 16 at every level. The plot below shows the run at tt, sample 1. A straight line in the MSB-segment estimate cannot be told from a small error of the estimated offset, so the estimate is drawn with its line, and the corrected INL has its own best line removed.

![USER-SMILE estimate](plots/user_smile.png)

## 8. Power-down

In power-down the bias cell, the VCM divider and the preamplifier are off, VBOOST and VBTOP are pulled to VSSA, and the sequencer's rail VDDS is cut by its header. The always-on cell on VDDD keeps PD, the enables and clamps that hold DOUT, DVALID and DOFS low. The clock keeps running, and no flip-flop clock pin of the sequencer toggles. The standby testbench takes the routed sequencer as kit-cell transistors, with its clock tree and buffers, and reads the supply current from a transient once the state is set.

## 9. Layout

The capacitor array is drawn by layout/cdac_array.py from the kit's cmim cells as one common-centroid array of 128 units with a ring of grounded dummies. The lower segments and bridges sit in their own centroid block away from the top-plate straps. The array is simulated from its extracted netlist in every testbench. The plot below is generated by the same script.

![Capacitor array](cdac_array.png)

The array cell measures 11,898 um2. The sequencer is placed and routed by the kit's stock OpenROAD flow in a block of 126.2 x 126.2 um (15,916 um2) with 274 decap cells on its switched rail and no antenna diode, and its routed netlist with wire capacitance is what the standby and power-up testbenches simulate (doc/flow.md). The flow's timing figures are rows of the table in section 5.

## 10. Not met

The items below are not met or not built. Each stands in signoff/pending with its reason, and CI prints that list.

| Item | State |
|---|---|
| ci_cost | The sign-off runs take more than 120 CPU-minutes, and a CI run on two cores does not end within 90 minutes (doc/failures/ci-time-out.md gives the figures and the attempts). |
| powerdown_entry | No transistor testbench yet asserts PD while the sequencer runs behind the header. The logic bench and the RTL testbench cover it in logic only. |
| comparator_noise_scale | The comparator testbench refers its noise to a 0.93 mV LSB at the top plates, where the extracted array gives 0.729 mV, so its row understates the noise. The linearity testbench takes the noise in volts, and the row sndr is met at every corner (doc/failures/comparator-noise-scale.md). |
