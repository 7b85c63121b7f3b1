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

The table below lists every row of the specification and the project's own rows over the four corners (tt at 1.20 V and 27 C, ss at 1.08 V and -40 C, ss at 1.08 V and 125 C, ff at 1.32 V and 125 C, with the kit's worst-case and best-case passive corners), as the last `signoff run` of signoff/almsar.toml printed them. Min and Max are over corners and samples, and Typ is the value at tt (the mean of the tt samples for a sampled row). Source says whether the figure comes from the transistors, the real-number model or the logic.

<!-- generated: almsar characteristics -->
<!-- end: almsar characteristics -->

The drawn capacitor array has its own configuration, signoff/cdac_array.toml, with DRC, LVS and rows on the extracted array.

<!-- generated: cdac_array characteristics -->
<!-- end: cdac_array characteristics -->

Each figure at each corner is listed below, with the worst sample and the number of samples in brackets for a sampled row.

<!-- generated: almsar corners -->
<!-- end: almsar corners -->

## 6. Linearity

DNL, INL and SNDR come from the real-number model (doc/model.md), whose parameters are simulated at the same corner and mismatch seed by the linearity bench: element weights from a transient of the extracted array through cdac_drive with the kit's capacitor mismatch, comparator offset from the comparator offset testbench, comparator noise from .noise with the real bias cell, and kT/C from the sampled capacitance. Transient devices are noiseless in ngspice, so the noise is an estimate from .noise. DNL and INL come from a code-density test of a slow ramp with 16 hits a code, and SNDR from 4096 samples of a coherent sine of 2039 cycles at -1 dBFS, noise included.

The plots below are from one linearity run.

![DNL and INL](plots/dnl_inl.png)

![Spectrum](plots/spectrum.png)

## 7. Test offset and USER-SMILE estimation

The offset capacitor is the 16-unit capacitor of the reference-side array, behind a replica of the main bridge, so its step at the comparator matches the main array's 16-unit capacitor with both parasitic networks matched by construction. It switches after sampling while both top plates rest at VCM, so the step does not depend on the input level. The offset testbench measures the top-plate step at eight levels and the code shift of each level.

A code pair is one input converted twice, once with OFS_EN low and once with it high. The pairs feed the segmented INL estimate of the paper on a complete on-chip ADC BIST solution based on the USER-SMILE segmented stimulus error identification algorithm (sections II and III.B). For this converter the MSB segment is the upper five bits, the unary CDAC, and the LSB segment the lower five bits, the binary CDAC. The offset is estimated as the mean code difference, the errors of both segments follow from the decoupled least-squares solution, and the MSB-segment errors are then removed from the code-density INL. The INL left after that correction is the row inl_corrected, a stretch row that gates nothing. The plot below shows one run.

![USER-SMILE estimate](plots/user_smile.png)

## 8. Power-down

In power-down the bias cell, the VCM divider and the preamplifier are off, VBOOST and VBTOP are pulled to VSSA, and the sequencer's rail VDDS is cut by its header. The always-on cell on VDDD keeps PD, the enables and clamps that hold DOUT, DVALID and DOFS low. The clock keeps running, and no flip-flop clock pin of the sequencer toggles. The standby testbench takes the routed sequencer as kit-cell transistors, with its clock tree and buffers, and reads the supply current from a transient once the state is set.

## 9. Layout

The capacitor array is drawn by layout/cdac_array.py from the kit's cmim cells as one common-centroid array of 128 units with a ring of grounded dummies. The lower segments and bridges sit in their own centroid block away from the top-plate straps. The array is simulated from its extracted netlist in every testbench. The plot below is generated by the same script.

![Capacitor array](cdac_array.png)

## 10. Not met

<!-- generated: pending -->
<!-- end: pending -->
