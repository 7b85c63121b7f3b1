# Almsar real-number model

## 1. Design

The real-number model almsar_model (model/almsar_model.sv) has the pins of the macro and converts like it, so a chip simulation in Icarus can carry the converter without transistors. It instantiates the sequencer RTL (module almsar_seq, rtl/almsar_seq.sv, with rtl/sg13g2_cells.sv for its clock gates) unchanged, and replaces every analog block by the equations of section 3. The sequencer's TOP, CLKC, UP[35:0] and OFS drive the equations, and the comparator decision returns to the sequencer as CMP, so the frame timing, the wake-up and the offset handling are those of the RTL.

The analog side consists of the charge sampled on the 32 upper units, the unary and binary element weights of the main array, the reference-side array with its offset capacitor, and a comparator with offset and seeded Gaussian noise. Every value is a real number in volts, and no fixed-point scaling is used. The weights, the sampling offset, the comparator offset and both noise terms are read from a parameter file (section 4). For a corner and seed, its values come from block simulations (Almsar architecture, section 7).

## 2. Pins

The model has the following pins.

| Pin | Type | Description |
|---|---|---|
| VDDA, VSSA, VDDD, VSSD | inout wire | supplies, not modelled (section 8) |
| VREFH, VREFL | input real | references in volts |
| VIN | input real | input in volts |
| CLK | input logic | 16 MHz, 16 cycles a code |
| RST_N | input logic | asynchronous reset, active low |
| PD | input logic | power-down, active high, straight to the sequencer's pd |
| OFS_EN | input logic | test offset enable, taken at cycle 0 of each frame |
| DOUT[9:0] | output logic | code, straight binary |
| DVALID | output logic | high for one CLK cycle when DOUT is new |
| DOFS | output logic | DOUT was converted with the test offset |

The parameter file is named by the plusarg `+almsar_params=FILE`, or else by the module parameter PARAMS (a string). A missing file or any bad line stops the simulation with $fatal, which makes vvp exit with a non-zero status.

## 3. Equations

All voltages are taken at the comparator input, as differences from VCM at the top plates. The falling edge of the sequencer's TOP output is the sampling instant. The model takes VIN there as vin_sampled and makes one kT/C draw for the conversion.

During conversion, with Vb(k) = VREFH where UP[k] is high and VREFL otherwise, and Vofs = VREFH where OFS is high and VREFL otherwise, the top plates are

    topm = sum_{k=0..30} weight_k (Vb(k) - vin_sampled) + sample_weight (VREFL - vin_sampled)
         + sum_{j=31..35} weight_j (Vb(j) - VREFL)
    topr = offset_weight (Vofs - VREFL)

The residue at the comparator input and the decision are

    residue = topm - topr + sampling_offset_v + ktc_draw
    CMP     = (residue + noise_draw) > comparator_offset_v

CMP is evaluated at each rising edge of CLKC, the latch clock, with a fresh comparator noise draw, and held until the next one. The residue of the last decision of a frame is what the levels mode of the stimulus prints beside the code (section 6). The sequencer takes it at the following falling edge of CLK. The noise draws come from $dist_normal with the seed of the parameter file, one for every decision and one for every conversion. A noise term with an rms of zero makes no draw.

The element sums are read from tables built once from the weights, eight UP bits a lookup, because a loop over the 36 elements at every decision added about 20 s of CPU time to a ramp of 16 hits in Icarus. The tables hold the same sums for every UP pattern, thermometer or not.

The term sampling_offset_v is the charge that the sampling instant leaves on the top plates, as a voltage on TOPM - TOPR (section 10). A positive offset lowers the codes.

With the ideal parameter file tests/cases/model_ideal.params (weights 32/1024/1.05 for the upper units and 16 to 1 units over 1024 and 1.05 for the lower elements, no offset, no noise), VREFH = 1 V and VREFL = 0 V, the code is floor(1024 VIN) away from code edges, and 16 higher with the test offset, saturating at 1023. One LSB at the top plates is then VREFH/1024/1.05 (0.930 mV).

## 4. Parameter file

The file holds one `key value` pair a line. A line whose first field starts with `#` is a comment, blank lines are allowed and the keys may come in any order. Every key below must be present exactly once. An unknown key, a missing key, a key given twice, a second value on a line or a value that does not parse stops the model with the key named. Values are reals in SI units unless noted.

The keys are listed below.

| Key | Meaning |
|---|---|
| corner | corner name, a word of letters, digits and underscores, for the record only |
| seed | integer, seed of the Gaussian noise draws |
| weight_0 to weight_30 | unary upper elements 0 to 30, volts on TOPM per volt of bottom-plate step (about 1/36) |
| weight_31 to weight_35 | binary lower elements of 16, 8, 4, 2 and 1 units through the bridge, same unit, with the bridge and its parasitic included |
| sample_weight | 32nd upper unit, which samples VIN and rests at VREFL in conversion, same unit |
| offset_weight | reference-side 16-unit offset element, volts on TOPR per volt of its bottom-plate step |
| comparator_offset_v | comparator threshold on topm - topr in volts, CMP high above it |
| comparator_noise_v | rms noise of one decision in volts at the top plates, not negative |
| ktc_noise_v | rms sampled noise of both top plates together in volts of topm - topr, not negative |
| sampling_offset_v | offset of topm - topr that the sampling instant leaves, in volts (section 10) |

## 5. Use in a chip simulation

The model is compiled with the sequencer RTL and the clock-gate model, and the parameter file is given at run time. For a testbench chip_tb.sv that instantiates almsar_model, the commands from the project's root are

    iverilog -g2012 -Wall -s chip_tb -o chip_tb.vvp chip_tb.sv \
        model/almsar_model.sv rtl/almsar_seq.sv rtl/sg13g2_cells.sv
    vvp -N chip_tb.vvp +almsar_params=tests/cases/model_ideal.params

An instance looks as follows, with VREFH, VREFL and VIN driven from real variables and the supplies tied to supply nets.

    supply1 vdd;
    supply0 vss;
    real    vrefh = 1.0, vrefl = 0.0, vin = 0.5;

    almsar_model #(.PARAMS("tests/cases/model_ideal.params")) adc (
        .VDDA (vdd), .VSSA (vss), .VDDD (vdd), .VSSD (vss),
        .VREFH (vrefh), .VREFL (vrefl), .VIN (vin),
        .CLK (clk), .RST_N (rst_n), .PD (pd), .OFS_EN (ofs_en),
        .DOUT (dout), .DVALID (dvalid), .DOFS (dofs));

RST_N or PD must be asserted by an edge after time zero. Icarus applies declaration initialisers without an event, so a reset held from time zero leaves the sequencer's flip-flops unknown. After RST_N rises with PD low, or PD falls with RST_N high, the first DVALID comes at the 24th rising CLK edge, and VIN is sampled at the falling edge that follows the 12th.

## 6. Stimulus

The top module almsar_stimulus (model/almsar_stimulus.sv) runs the model in Icarus for the linearity bench. It drives VREFH = 1.0 V and VREFL = 0.0 V and a 16 MHz clock, resets the model and releases it at once. The next frame's VIN and OFS_EN are set in the low phase after each DVALID, ahead of that frame's take point and sampling instant, and VIN is held until the frame's code is out. Codes are written from the first DVALID on. A DOFS that differs from the OFS_EN of its frame, 48 cycles without a DVALID, an unknown mode or a plusarg that does not parse stops the run with $fatal. `make model` builds build/model/almsar_stimulus.vvp.

The plusargs are listed below.

| Plusarg | Default | Meaning |
|---|---|---|
| +almsar_params=FILE | none | parameter file of the model |
| +mode=ramp, sine or levels | none | what to run |
| +out=FILE | none | output file, plain text |
| +vrefh=V | 1.0 | VREFH in volts |
| +hits=N | 16 | ramp steps per LSB |
| +overdrive=N | 32 | LSB that the ramp runs past each end, more than the largest comparator offset that the specification allows (25 LSB) |
| +pairs=0 or 1 | 1 | ramp converts each value with and without the test offset (1) or only without it (0) |
| +samples=N | 4096 | sine conversions |
| +cycles=N | 2039 | sine periods over the record |
| +amplitude_dbfs=A | -1 | sine amplitude relative to VREFH/2 |
| +levels=F1,F2,... | the eight levels of the Almsar architecture, section 6 | level fractions of VREFH |

The output formats are listed below. Lines that start with `#` carry the mode and its settings.

| Mode | Conversions | Line |
|---|---|---|
| ramp | VIN from -overdrive to 1024 + overdrive LSB of VREFH in steps of 1/hits LSB, each value converted in two consecutive frames, first with OFS_EN low and then high | `vin_v code_without_offset code_with_offset` |
| ramp, +pairs=0 | the same values, each converted once with OFS_EN low | `vin_v code_without_offset` |
| sine | VIN = VREFH/2 + A sin(2 pi cycles n / samples) at the sampling instant of frame n | `code` |
| levels | one conversion for each fraction, offset off | `fraction code residue_v`, the residue of the frame's last decision in volts |

The CPU times below were measured with `/usr/bin/time` around vvp on the development machine, which other jobs shared. The sequencer decodes its thermometer code with a shift, which cut the ramp from 22.4 to 25.4 s (four runs with a loop over the 31 units) to the figure below.

| Run | Frames | CPU time |
|---|---|---|
| ramp, 16 hits, ideal parameters | 34818 | 10.5 s |
| ramp, 16 hits, +pairs=0, ideal parameters | 17409 | 4.4 s |
| sine, 4096 samples | 4096 | 2.4 to 3.3 s |

The rest of the ramp's time is mostly the sequencer's SAR update, a loop over the ten bits. Written as masks it mapped to 157 cells against the 150 of the sequencer's cell budget, so it stays a loop.

## 7. Linearity testbench

The linearity testbench (scripts/linearity.py) writes the parameter file of its corner and mismatch seed from block simulations on the same models and extracted array, and then runs the stimulus. The origin of each parameter is listed below.

| Parameter | Origin |
|---|---|
| weight_0 to weight_35, offset_weight | transient of the extracted array through cdac_drive, fed by the bias cell and both samplers (benches/array.sp). Each element steps once, and its weight is the settled step of TOPM - TOPR over VREFH |
| sample_weight | mean of the 31 unary weights |
| comparator_offset_v | threshold of preamplifier and latch with mismatch (benches/comparator_offset.sp). A DC sweep finds the preamplifier's balance, and eight latch decisions bisect 4 LSB either side of it to 1/32 LSB at the pins |
| comparator_noise_v | .noise of preamplifier and latch (benches/comparator_noise.sp) |
| ktc_noise_v | 2 k T / C_T of both top plates, with C_T from the unit capacitance and the 32 sampling weights |

The figures come from three records of the model, listed below. DNL and INL are taken from a ramp with both noise terms at zero, because at 16 hits a code the noise would dominate them. The noise stays in the sine and in the code pairs that feed the USER-SMILE estimate.

| Figure | Record |
|---|---|
| dnl_lsb, inl_lsb | ramp of 16 hits a code, offset off, comparator and kT/C noise at zero |
| inl_corrected_lsb | INL of the noiseless ramp less the MSB-segment errors estimated from the code pairs of a ramp of 16 hits a code with noise |
| offset_estimate_lsb | mean code step of the test offset over the same noisy code pairs |
| sndr_db, sfdr_db, enob_bits | sine of 4096 samples and 2039 cycles at -1 dBFS, with noise |

DNL is each code width over the mean width of codes 1 to 1022, less one. INL is the deviation of the transition into each code from the least-squares (best-fit) straight line through the transitions of codes 1 to 1022, not from the end-point line. The corrected INL takes its line out again in the same way. The end codes 0 and 1023 collect the overrange and are reported as zero.

The figures of `signoff sim signoff/almsar.toml linearity --corner tt --samples 2` on this branch are listed below. From the simulated weights alone, samples 1 and 2 have a worst DNL of 0.185 and 0.211 LSB and a best-fit INL of 0.233 and 0.215 LSB, which the noiseless ramp reads to within its resolution of 1/16 LSB a code.

| Run | dnl_lsb | inl_lsb | inl_corrected_lsb | sndr_db |
|---|---|---|---|---|
| tt, no mismatch | 0.1251 | 0.0696 | 0.1059 | 59.579 |
| tt, sample 1 | 0.1875 | 0.2129 | 0.1094 | 59.463 |
| tt, sample 2 | 0.2500 | 0.2224 | 0.1183 | 59.365 |

tests/test_linearity.py runs both ramps on the ideal parameter file with 0.3 LSB rms of comparator and of kT/C noise. The printed DNL and INL stay below 0.07 LSB, and with six upper units made 0.25 to 0.45 LSB larger or smaller they agree with the DNL and INL computed from the weights to within 0.07 LSB.

## 8. Limits of the model

The model leaves out the following parts of the macro.

- The supplies are pins only. Supply voltage, supply current and power-down current are not modelled.
- In the macro the always-on cell holds the sequencer in power-down until its switched rail is ready and releases it at a CLK edge. In the model PD goes straight to the sequencer's pd, so the first DVALID comes one cycle earlier than in the macro when PD falls just after a rising edge (Almsar sequencer, section 5.3). The header, the always-on cell and the output clamps are not modelled.
- The element drivers, the preamplifier and the bias settle at once. The model has no settling error, no input bandwidth and no VCM error after wake-up.
- The comparator has no hysteresis, kickback or metastability, and its noise is one Gaussian draw a decision.
- The noise terms come from .noise analyses, because ngspice has no periodic noise analysis and its devices are silent in transient. They are estimates.
- The sampling offset is one value a corner, taken with VIN at VREFL. On transistors the offset grows with the input level, by about 0.05 LSB over the range at tt and 0.18 LSB at ff_hot, which the model does not follow (section 10).

## 9. Logic bench

The logic bench (tests/rtl/almsar_model_tb.sv) runs the model with the ideal parameter file and checks DVALID, DOUT and DOFS twice in every CLK cycle against a reference in the bench. The reference counts the wake-up in CLK edges (release at the second rising edge, counter restarting at 8, first frame at the tenth edge and first DVALID at the 24th), takes OFS_EN at the rising edge that starts cycle 0, takes VIN at the falling edge of cycle 2, and computes each code by successive approximation on the equations of section 3 with the ideal weights typed into the bench. An output that differs from the reference counts as one failure until its expected value changes, and each failure is printed on its own line.

The cases are listed below.

| Case | Frames |
|---|---|
| ramp from -2.85 LSB in steps of 3.3 LSB to 1026.75 LSB, each value without and with the offset | 626 |
| the eight levels of the Almsar architecture, section 6, without and with the offset | 16 |
| OFS_EN changed in each of the 16 cycles of a frame, 1 ns after the rising edge and 1 ns before the next, in both directions | 64 changes, two frames each |
| PD asserted in cycles 5, 14, 0 and 10 of a frame, released 0.5 ns and 15 ns after a rising edge and 0.5 ns and 15 ns after a falling edge | four wake-ups |
| RST_N asserted in cycles 10, 0, 14 and 5, released at the same four phases | four wake-ups |

Test inputs sit at least 0.05 LSB away from a code edge, so rounding cannot move a code. The bench ends with the line `failures = N`. `make logic` runs the reset test of the sequencer (tests/rtl/almsar_seq_reset_tb.sv) and this bench, prints `unknown_outputs = N` and `failures = N` with the failed checks between them, and exits 0 whatever the counts, so that signoff judges them. It exits non-zero when a bench does not compile, stops, or prints no figure.

The results below were obtained with the sequencer RTL of commit deaf371. The bench gives the same result with the shift decoder of the current RTL (`make -s logic`).

| Check | Command | Result |
|---|---|---|
| logic bench | `make -s logic` | unknown_outputs = 0, failures = 0, 788 codes checked, about 1 s of CPU |
| planted fault ofs_midframe, OFS_EN taken at the edge that starts cycle 9 | bench on a copy with tests/faults/ofs_midframe.patch applied | 2734 failures, in the ramp, level, offset-change, power-down and reset cases |
| model and bench tests | `python3 -m pytest -q tests/rtl/test_model_bench.py` | 37 passed (this branch) |

The tests in tests/rtl/test_model_bench.py cover the following: the bench on the RTL as it is and on the patched copy, the bench with weight_31 doubled in the parameter file (failures above zero), a missing file, bad lines and missing keys (non-zero exit with the key named), ideal codes at ten levels and over a ramp of two hits a code with and without the offset, a comparator offset of +3 and -3 LSB (codes 3 higher and 3 lower), a sampling offset of +3 and -3 LSB (codes 3 lower and 3 higher), the residue of the last decision at two inputs 0.25 LSB above a code edge (0.75 and -0.25 LSB, each 0.1 LSB higher with a sampling offset of 0.1 LSB), comparator and kT/C noise of 0.5 LSB rms (a code spread of 0.42 to 0.68 LSB rms at a mid-code input, the same codes on a rerun, other codes with another seed), a sine record (amplitude and bin), the ramp stopping on a DOFS mismatch with the planted fault, and bad or missing stimulus options.

## 10. Sampling offset and agreement with the transistors

### 10.1 Cause

The two top-plate switches (XNTM and XNTR in cdac_drive, matched) turn off when VBTOP falls from about VCM + VDDA at the sampling instant. Their channel charge and gate feedthrough, and the settling of VCM after the plates float, which reaches both plates through the preamplifier, move TOPM and TOPR together by about -6 mV at tt. The two plates do not carry the same capacitance, so the same charge moves TOPR further than TOPM and leaves TOPM - TOPR positive. The equations of section 3 hold the charges of the array only, so without the term the model sees 0.09 to 0.13 mV less at the comparator than the transistors do at tt. The offset is fixed once the plates float: on transistors the difference from the equations changes by less than 0.04 LSB from the fourth decision of a frame to the tenth, at every level at tt and ff_hot, and by less than 0.01 LSB over the last four.

The following runs of variants of the sampling-offset testbench (TOP at 362.5 ns, TRACK at 425 ns, read at 456.25 ns, tt, this branch, variants not committed) show the mechanism.

| Variant | Common-mode step of the plates | TOPM - TOPR |
|---|---|---|
| as the testbench, without its initial condition | -6.0 mV | 0.128 mV |
| 10 fF added from TOPR to ground | -6.0 mV | 0.076 mV |
| VCM held by 100 nF | -5.1 mV | 0.095 mV |
| plates tracking from time zero, so that the boost capacitor of the top-plate sampler never charges (VBTOP 1.20 V in place of 1.74 V), read after ten latch cycles | -3.2 mV | 0.003 mV |

The offset therefore scales with the charge that the switches give the plates, and 10 fF on TOPR takes away 0.052 mV of it, which puts the excess capacitance of TOPM over TOPR at about 25 fF.

### 10.2 Testbench

The testbench benches/sampling_offset.sp feeds the analog core from its own bias cell, samplers and cdac_drive, with the extracted array as in the other block testbenches. VIN sits at VREFL and every element stays at VREFL, where the equations give zero for any weights, so the plates carry the sampling offset alone. The plates hold for 50 ns, so that the boost capacitor of the top-plate sampler charges as after a conversion, and then track for five CLK cycles as in the macro. scripts/sampling_offset.py reads TOPM - TOPR half a CLK cycle after TRACK falls, where the first latch edge of a frame comes, and scripts/model_params.py writes it as sampling_offset_v for every parameter file. The run took 8.5 CPU-seconds at tt.

### 10.3 Agreement

The convert testbench prints, at each of the eight levels, TOPM - TOPR at the last rising edge of the latch clock before DVALID (top_residue_N_lsb), the model's residue at its last decision (model_top_residue_N_lsb) and their difference (model_residue_N_lsb), in input LSB at the top plates, that is VREFH/1024 times the summed weights of the 31 upper units and the sampling unit. The worst difference is model_residue_lsb, which the row model_residue holds to 0.25 LSB at every corner.

The table below gives both agreement figures at the four corners, without the term (sampling_offset_v set to 0 in the same parameter file) and with it. The transistor runs are `signoff sim signoff/almsar.toml convert` on this branch (tt and ff_hot at commit 219b878, ss_cold and ss_hot with the same deck before it and the post command run again at 219b878).

| Corner | sampling_offset_v | model_error_lsb without | model_error_lsb with | model_residue_lsb without | model_residue_lsb with |
|---|---|---|---|---|---|
| tt | 0.123 mV (0.169 LSB) | 1 | 0 | 0.172 | 0.051 |
| ss_cold | 0.061 mV (0.083 LSB) | 0 | 1 | 0.110 | 0.057 |
| ss_hot | 0.075 mV (0.098 LSB) | 1 | 0 | 0.134 | 0.061 |
| ff_hot | 0.157 mV (0.216 LSB) | 1 | 0 | 0.382 | 0.166 |

At ss_cold the level 0.2941 ends 0.03 LSB from the decision threshold, so a residue difference of -0.027 LSB flips its code from 301 to 300. The residue difference at each level at tt is given below.

| Level | Transistor code | Model code without | Model code with | Difference without | Difference with |
|---|---|---|---|---|---|
| 0.9186 | 940 | 940 | 940 | 0.150 | -0.020 |
| 0.0442 | 45 | 45 | 45 | 0.119 | -0.051 |
| 0.7938 | 812 | 812 | 812 | 0.172 | 0.003 |
| 0.1696 | 173 | 173 | 173 | 0.133 | -0.036 |
| 0.6684 | 684 | 684 | 684 | 0.163 | -0.006 |
| 0.2941 | 300 | 301 | 300 | 0.145 | -0.025 |
| 0.5440 | 556 | 557 | 556 | 0.159 | -0.010 |
| 0.4186 | 428 | 428 | 428 | 0.154 | -0.015 |

The part that is left grows with the input level, from -0.05 to 0.00 LSB at tt and from -0.02 to 0.17 LSB at ff_hot. It too is fixed from the fourth decision on, so it is set at sampling as well, but the testbench at VREFL cannot see it.

### 10.4 Other levels

The levels of the convert testbench are listed once, in benches/convert_levels.spice, which the convert and offset testbenches include and both post scripts read. `make convert LEVELS="0.1 0.5" CORNER=tt` runs the convert testbench on other levels (2 to 14 fractions of VREFH, default the testbench's own list and tt). scripts/convert_levels.py writes a level file, a copy of the deck that includes it and a configuration that adds the bench convert_levels to signoff/almsar.toml into build/convert, so the sign-off configuration is not changed. The deck still runs its 14 frames, and the frames after the last level repeat it, so a run costs as much as the sign-off run. The target prints the codes, the line fit, the model codes and the residues. At tt (commit 219b878) the levels 0.1 and 0.5 gave codes 102 and 511 on transistors and in the model, with residue differences of -0.015 and -0.002 LSB, in 724 CPU-seconds.
