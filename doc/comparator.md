# Comparator

## 1. Design

The comparator is a resistively loaded NMOS preamplifier (spice/preamp.spice) followed by a StrongARM latch with a NAND set-reset output latch (spice/latch.spice). The preamplifier compares the main CDAC top plate (TOPM on INP) with the reference-side top plate (TOPR on INN). Both plates float near VCM (0.6 V) during conversion, so the preamplifier isolates them from the latch kickback and adds gain ahead of the latch noise and offset.

### 1.1 Preamplifier bias

Every current of the preamplifier is a multiple of one reference current IREF. A small OTA holds the node REF at VCM by driving the gate PG of the PMOS unit XMREF, whose drain current flows through three rppd load units in series. IREF is therefore 0.6 VREFH / (3 RL), 5 uA at tt, and each load drop is a fixed multiple of 0.6 VREFH set by rppd ratios and device counts. The constant-gm current of the bias cell only biases the OTA, so its spread of 6.2 to 17.5 uA no longer reaches the load drop. A second PMOS unit on PG feeds the NMOS diode of the tail mirror, which sets a tail of 12 IREF.

Each output carries a PMOS bleed source of 4.5 IREF, so only 1.5 IREF of the 6 IREF branch current flows through the load unit. The load can then be four times the resistance of a plain load at the same drop, which raises the gain at 125 C, where the pair's gm/Id falls to about 15 per volt and its gm/gds to 15 to 18. The bleed gate PB is set from a replica of one tail unit, whose drain sits at the tail's own voltage behind a pair device of the same current density (XMRP). The PMOS diode XMBD carries the replica current less a quarter of IREF from XMRS, and the bleed sources mirror it six times over. The load current is therefore 1.5 IREF even where the tail mirror is off by several percent. A plain NMOS mirror gave load drops from 0.27 V at ss_cold to 0.35 V at ss_hot (see the failure note on the preamplifier bias).

The load drop is 0.35 to 0.36 V at every corner and crossing in section 4, a ratio error of 17 % against the nominal 0.30 V that stays the same at every corner. The pair then keeps at least 0.35 V of drain-source voltage at ff, 1.08 V and 125 C, and the tail at least 0.21 V at ss_cold.

### 1.2 Signal path

The input pair (w = 24 um, l = 0.5 um, two fingers) runs in weak inversion at 6 IREF. A MIM capacitor of about 55 fF on each output sets the output pole, which limits the noise bandwidth that the latch samples. The pole follows the rppd and cmim corners and the pair's output conductance.

The pair width is set by the charge that the pair takes from the floating plates, not by gain. The gate charge and the Miller charge of the pair depend on how far the pair is from balance, so a wide pair makes the coupling from a CDAC step to the pins depend on the state of the comparator. The test-offset step, which is taken with the plates 20 to 55 mV apart and divided by a trial step taken 19 mV from balance, needs this coupling to stay within about 1 % over that range (see the failure note on the plate load). A 72 um pair with neutralisation capacitors met every comparator row but moved the test-offset step to 13.2 to 14.5 LSB.

The latch evaluates while CLKC is high. Its tail and the four reset PMOS devices are driven from CLKC through two inverters inside the block. A 24 fF MIM capacitor on each drain of the input pair sets the integration time, and with it the latch noise. The regeneration nodes drive the SR latch through two inverters each, so the SR latch does not load the core unevenly. Q and QB hold the decision through the low half cycle until the next evaluation. Q is high when INP was above INN.

### 1.3 Sizes

The preamplifier devices are listed below, with currents in units of IREF.

| Device | Size | Current | Role |
|---|---|---|---|
| XMINP, XMINN | 24 um / 0.5 um, 2 fingers | 6 | input pair |
| XRLP, XRLN | rppd 1 um / 155 um (RL, 40 kOhm at tt) | 1.5 | loads |
| XMBLP, XMBLN | 6 x 4.5 um / 1.5 um PMOS | 4.5 | bleed sources |
| XCLP, XCLN | cap_cmim 6 um x 6 um | | output pole |
| XMTAIL | 12 x 4 um / 1 um NMOS | 12 | tail |
| XMTD, XMFEED | 4 um / 1 um NMOS, 6 um / 1.5 um PMOS | 1 | tail mirror input |
| XMREF, XRR1 to XRR3 | 6 um / 1.5 um PMOS, three RL units | 1 | reference current |
| XMRT, XMRP | 4 um / 1 um NMOS, 4 um / 0.5 um NMOS | 1 | replica of one tail unit |
| XMRS, XMBD | 1.5 um / 1.5 um, 4.5 um / 1.5 um PMOS | 1/4, 3/4 | bleed gate PB |
| XMOA, XMOB, XMOLA, XMOLB | 1 um / 2 um NMOS, 2 um / 2 um PMOS | | OTA |
| XMOT | 1 um / 2 um NMOS from NBIAS | 2.5 uA at tt | OTA tail |
| XCPG | cap_cmim 26 um x 26 um to VDDA | | dominant pole of the loop |

## 2. Ports

The preamplifier has the following ports.

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply |
| INP, INN | input | TOPM and TOPR top plates |
| VCM | input | 0.6 VREFH from the bias cell, reference of IREF (gate load only) |
| NBIAS | input | gate and drain of the bias cell's 2 um / 1 um diode, OTA tail only |
| EN | input | logic, high enables, through the block's own inverters |
| OUTP, OUTN | output | to the latch inputs, OUTP high when INP is above INN |

The latch has the following ports.

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply |
| INP, INN | input | preamplifier outputs |
| CLKC | input | logic, evaluation while high, through the block's own inverters |
| Q, QB | output | decision, Q high when INP was above INN |

## 3. Power-down and wake-up

EN low opens the OTA tail, parks PG and PB at VDDA, pulls the tail gate to VSSA, turns off the PMOS header above the loads and clamps OUTP and OUTN to VSSA. No DC path is left, and the latch input pair is off with its gates at VSSA. The remaining current is leakage, at most 0.30 uA for both blocks at ff_hot.

In the macro EN and the bias cell's EN rise together. The OTA slews PG down once NBIAS and VCM are up, and the tail mirror follows. The preamplifier supply is within 2 % of its final value 0.19 to 0.49 us after EN rises (wake_ns in section 4), against about 0.8 us from PD falling to the first decision in the macro.

## 4. Performance

The figures below come from `signoff sim signoff/almsar.toml comparator --corner CORNER`, one run for each column, on the schematic with estimated wire loads. The crossings add `--at vdd=1.32` to ss_cold, `--at vdd=1.08` to ff_hot, and `--at temp=-40` (with and without `--at vdd=1.08`) to ff_hot. The limits are those of the Almsar architecture (section 4, Blocks) and of the project's rows.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ss, -40 C, 1.32 V | ff, 125 C, 1.08 V | ff, -40 C, 1.32 V | ff, -40 C, 1.08 V |
|---|---|---|---|---|---|---|---|---|---|
| pole_mhz (row) | 45 to 110 | 73.5 | 64.3 | 66.0 | 83.0 | 57.4 | 92.6 | 83.2 | 93.5 |
| noise_lsb (row) | at most 0.17 | 0.101 | 0.077 | 0.139 | 0.142 | 0.071 | 0.149 | 0.078 | 0.084 |
| preamp_noise_lsb |  | 0.096 | 0.074 | 0.130 | 0.131 | 0.068 | 0.139 | 0.074 | 0.080 |
| latch_noise_lsb |  | 0.032 | 0.021 | 0.048 | 0.053 | 0.020 | 0.055 | 0.023 | 0.025 |
| gain (row) | at least 8 | 11.67 | 13.31 | 8.72 | 9.68 | 15.35 | 8.59 | 14.86 | 12.90 |
| decision_ns (row) | at most 5 | 0.72 | 1.45 | 1.27 | 0.49 | 0.68 | 0.73 | 0.45 | 0.78 |
| loop_margin_deg (row) | at least 45 | 58.6 | 58.2 | 66.8 | 60.6 | 55.5 | 62.5 | 50.2 | 52.7 |
| loop_dc |  | 183 | 211 | 122 | 142 | 270 | 114 | 249 | 195 |
| loop_fc_mhz |  | 12.6 | 12.1 | 7.9 | 12.1 | 13.5 | 11.2 | 18.4 | 16.9 |
| load_drop_v |  | 0.355 | 0.361 | 0.352 | 0.350 | 0.356 | 0.350 | 0.358 | 0.362 |
| pair_vds_v |  | 0.546 | 0.494 | 0.409 | 0.579 | 0.735 | 0.353 | 0.663 | 0.426 |
| tail_op_ua | 40 to 80 | 59.4 | 48.2 | 54.3 | 72.3 | 48.3 | 72.1 | 67.0 | 66.8 |
| tail_vds_v | at least 0.1 at ss_cold | 0.290 | 0.215 | 0.307 | 0.384 | 0.222 | 0.368 | 0.292 | 0.283 |
| preamp_ua |  | 77.0 | 63.0 | 70.4 | 93.7 | 63.4 | 93.0 | 86.6 | 86.1 |
| wrong_decisions | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| recovery_ns | 20 | 11.2 | 12.6 | 12.9 | 10.2 | 13.8 | 9.2 | 9.6 | 8.7 |
| wake_ns |  | 291 | 485 | 364 | 190 | 418 | 213 | 226 | 259 |
| latch_ua | about 3 | 1.43 | 1.30 | 1.34 | 1.69 | 1.62 | 1.35 | 1.54 | 1.23 |
| powerdown_na |  | 6 | 5 | 24 | 303 | 5 | 274 | 6 | 6 |
| coupling |  | 0.817 | 0.803 | 0.847 | 0.833 | 0.793 | 0.837 | 0.785 | 0.794 |
| kickback_lsb |  | 0.054 | 0.040 | 0.035 | 0.084 | 0.048 | 0.063 | 0.085 | 0.066 |
| rppd_noise_ratio |  | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| noise in converter LSB | | 0.118 | 0.091 | 0.156 | 0.162 | 0.086 | 0.170 | 0.094 | 0.100 |

The macro benches were run with `signoff sim` on the present preamplifier at the corners below. The convert runs took 10.9 (tt), 17.2 (ss_cold) and 14.8 (ff_hot) CPU-minutes, a wake run about 2.7 and the offset run 14.5.

| Bench | Corner | Figures |
|---|---|---|
| convert | tt | residual_lsb 0.475 (row at most 2), active_ua 131.3 (row at most 200), bridge_min_v -0.026 |
| convert | ss_cold | residual_lsb 0.436, active_ua 103.2, bridge_min_v -0.021 |
| convert | ff_hot | residual_lsb 0.589, active_ua 173.4, bridge_min_v -0.043 |
| wake | tt, ss_cold, ss_hot, ff_hot | first code 428 at 1.470 us at each, vcm_error_mv 0.15, 0.27, 0.31, 0.07 |
| offset | tt | steps 15.56 to 15.75 LSB (spread 0.186), code shift 16 at every level, no DOFS error |
| standby | ss_cold, ff_hot | supply_ua 1.09, and 7.59 at ff_hot (7.48 with the previous preamplifier, row pending) |

With the previous preamplifier the same convert runs gave residual_lsb 0.475, 0.436 and 0.651 and active_ua 112.3, 73.5 and 181.9.

Every comparator row holds at the four corners and at the four crossings. The lowest gain is 8.59 at ff, 125 C and 1.08 V, where the pair has the least drain-source voltage, and the highest noise 0.149 LSB at the same crossing. The lowest phase margin is 50.2 degrees at ff, -40 C and 1.32 V, where the OTA and XMREF have the most gm. One comparator run took 37 to 44 CPU-seconds (`/usr/bin/time -f %U` around `signoff sim`).

## 5. Testbench

The comparator bench (benches/comparator.sp) instantiates the bias cell, which feeds NBIAS and VCM through the wire loads of the analog core (40 fF and 30 fF). EN drives the bias cell and the preamplifier together, as in the macro. Each top plate is driven through its 0.9 pF array from a 200 Ohm source and held at VCM only by a noiseless 1 GOhm, so the plates float as in conversion. The drive is divided by the measured coupling from the drive to the pin difference (INP minus INN), so the pins see the listed fractions of an LSB (input_lsb reads 0.252 for 0.25). CLKC and the logic inputs come from dac_bridges with 100 ps edges, and Q drives 10 fF of wire. Starting guesses (.nodeset) for the nodes of the reference loop let the operating point converge at ss_cold, where ngspice otherwise falls back to its transient ramp.

The transient steps the input from -30 mV to +1 LSB at the falling CLKC edge and then alternates -0.25 and +0.25 LSB, so Q falls and rises once each at 0.25 LSB. One LSB is taken as 0.93 mV at the pins. EN falls at 420 ns for the power-down check and rises again at 600 ns with a 300 ns PRE pulse, as after power-down in the macro. The figures are defined as follows.

- decision_ns is the worse of the two delays from CLKC rising to Q crossing VDDA/2, and wrong_decisions counts the five decisions of the wrong sign.
- recovery_ns is the time from the step at the start of the low half cycle until the differential output stays above 90 % of its final value, read 93 ns later.
- gain is the differential gain at 1 kHz, pin to pin, and pole_mhz its -3 dB frequency with the latch as load.
- load_drop_v, pair_vds_v and tail_op_ua are read at the operating point, the last from the drain current of XMTAIL. preamp_ua and tail_vds_v are read in the low half cycle before the +0.25 LSB decision.
- loop_dc, loop_fc_mhz and loop_margin_deg describe the reference loop. Two AC current injections, at PG and at REF, give T = Zgr Zrg / (Zgg Zrr), and the loop gain is -T. The margin is 180 degrees plus the phase of -T where its magnitude falls through 1. At tt a scratch copy with the loop broken at the gate of XMREF (a 1 GH inductor for DC, an AC source through 1 F, a dummy XMREF keeping the load on PG) gave 182.8, 12.7 MHz and 57.8 degrees against 182.8, 12.6 MHz and 58.6 degrees from the injections.
- wake_ns runs from EN rising to the last instant at which the preamplifier supply is outside 2 % of its value 0.9 to 1 us later.
- latch_ua is the charge of two decisions scaled to ten decisions a microsecond.
- kickback_lsb is the largest change of the pin difference during an evaluation.
- rppd_noise_ratio compares the .noise density of a lone load resistor with 4kTR and reads 1.00 at every corner.

The transient devices of ngspice are noiseless, so noise_lsb is an estimate from .noise at the corner temperature. The preamplifier part is its differential output noise integrated from 1 kHz to 10 GHz and divided by the gain, because the latch samples the whole output noise. The latch part uses a replica of its tail and input pair at the start of evaluation (tail on, gates at the preamplifier output level, drains at VDDA). The replica's input-referred noise is integrated up to 1/(2 Tint), the noise bandwidth of an integration over Tint, and divided by the gain. Tint is read in the transient as the time from the internal clock edge to a 0.3 V fall of the pair drains.

## 6. Offset

The offset bench (benches/comparator_offset.sp) has the same bias cell, plates and bridges as the comparator bench. A trial difference is placed in series with the 1 GOhm hold of the main plate, so each operating point puts it on the pins exactly. Every trial starts from its own operating point with the latch in reset and runs one evaluation, and Q at its end halves the search interval. Eleven trials over plus and minus 32 LSB give the threshold to 0.03 LSB. A threshold outside that span ends at an edge and fails the row. offset_lsb is the threshold divided by VREFH/1024 and by the coupling of the bench's plates (0.817 at tt), so it is the shift of every code. A 5 mV difference placed in series with the other plate's hold in a scratch copy read 4.99 mV.

The kit's mismatch models carry the variation. signoff selects the mos_tt_mismatch, res_typ_mismatch and cap_typ_mismatch libraries for a sampled run and sets the ngspice seed from the sample number. Every sg13_lv instance draws its own threshold, mobility, width and length deviation, scaled by the square root of m w l, and every rppd instance draws its own sheet resistance, width and length deviation. Devices written with m share one draw, which is why the pair devices are two instances.

The row comparator_offset holds the worst |offset_lsb| of 20 seeds at tt to 25 LSB. The lowest level (0.0442 VREFH, code 45.3) must stay 20 codes above 0, and the highest level with the test offset on (0.9186 VREFH plus 16, code 956.6) 20 codes below 1023, so the offset may be at most min(45.3 - 20, 1003 - 956.6) = 25 LSB.

The results below come from `signoff sim -j 1 signoff/almsar.toml comparator_offset`, which ran the 20 seeds of the row at tt in 220 CPU-seconds, about 11 s a seed.

| Figure | Value |
|---|---|
| offset_lsb, mean of 20 seeds | 0.22 LSB |
| offset_lsb, standard deviation | 2.00 LSB |
| offset_mv at the pins, range | -3.10 to 3.28 mV |
| abs_offset_lsb, worst of 20 (row, at most 25) | 4.11 LSB (seed 20) |
| coupling | 0.814 to 0.821 |

Two planted faults guard the new rows, each a patch under tests/faults/. With XMINN at a third of its width (preamp_pair_third_width) abs_offset_lsb reads 36.7 and 36.9 LSB on two seeds, and with XCPG left out (preamp_loop_no_compensation) loop_margin_deg reads 9.7 degrees at tt. Both runs were made with `signoff sim` on a patched copy of the project.

## 7. Limitations

The input pair and its common source load the floating plates, so a CDAC step reaches the pin difference with a coupling of 0.79 to 0.85 in this bench. A converter LSB at the pins is then 0.77 to 0.83 mV rather than the 0.93 mV that noise_lsb assumes, so the noise in converter LSB is noise_lsb times 0.93 / (0.977 coupling), at most 0.170 (ff, 125 C, 1.08 V). The coupling is a gain common to every code and does not move the codes.

Kickback reaches the plates through the preamplifier, at most 0.085 LSB during an evaluation, and returns when the latch resets. The replica in the bench copies the sizes of the latch's XMTAIL, XMINP and XMINN and must follow any change to them.

The power-down leakage of preamplifier and latch at ff_hot is 0.30 uA, against 0.17 uA before the reference loop and the bleed sources were added. It is part of the standby current, which is not met at ff_hot for other reasons (signoff/pending).
