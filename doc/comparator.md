# Comparator

## 1. Design

The comparator is a resistively loaded NMOS preamplifier (spice/preamp.spice) followed by a StrongARM latch with a NAND set-reset output latch (spice/latch.spice). The preamplifier compares the main CDAC top plate (TOPM on INP) with the reference-side top plate (TOPR on INN). Both plates float near VCM (0.6 V) during conversion, so the preamplifier isolates them from the latch kickback and adds gain ahead of the latch noise and offset.

The preamplifier input pair (w = 20 um, l = 0.5 um) runs in weak inversion on a 60 uA tail mirrored 6:1 from NBIAS. Its rppd loads (18 kOhm) drop about 0.5 V, which leaves the pair in saturation at ss_hot. A MIM capacitor of 173 fF on each output sets the output pole near 65 MHz, which limits the noise bandwidth that the latch samples. The pole spread over the corners follows the rppd and cmim corners.

The latch evaluates while CLKC is high. Its tail and the four reset PMOS devices are driven from CLKC through two inverters inside the block. A 24 fF MIM capacitor on each drain of the input pair sets the integration time, and with it the latch noise. The regeneration nodes drive the SR latch through two inverters each, so the SR latch does not load the core unevenly. Q and QB hold the decision through the low half cycle until the next evaluation. Q is high when INP was above INN.

## 2. Ports

The preamplifier has the following ports.

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply |
| INP, INN | input | TOPM and TOPR top plates |
| NBIAS | input | gate and drain of the bias cell's 10 uA diode (w = 2 um, l = 1 um) |
| EN | input | logic, high enables, through the block's own inverters |
| OUTP, OUTN | output | to the latch inputs, OUTP high when INP is above INN |

The latch has the following ports.

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply |
| INP, INN | input | preamplifier outputs |
| CLKC | input | logic, evaluation while high, through the block's own inverters |
| Q, QB | output | decision, Q high when INP was above INN |

## 3. Power-down

EN low turns off the PMOS header above the loads, pulls the local tail gate to VSSA and clamps OUTP and OUTN to VSSA. No DC path is left, and the latch input pair is off with its gates at VSSA. The remaining current is leakage, 166 nA for both blocks at ff_hot.

## 4. Performance

The figures below come from the comparator bench (benches/comparator.sp) in one `signoff run signoff/almsar.toml`, on the schematic with estimated wire loads. The limits are those of the Almsar architecture (section 4, Blocks), and pole_mhz and noise_lsb are rows of the project.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| pole_mhz (row) | 45 to 110 | 65.9 | 58.1 | 62.0 | 74.9 |
| noise_lsb (row) | at most 0.17 | 0.095 | 0.065 | 0.123 | 0.148 |
| preamp_noise_lsb | | 0.077 | 0.058 | 0.100 | 0.107 |
| latch_noise_lsb | | 0.057 | 0.028 | 0.072 | 0.101 |
| gain | at least 8 | 6.65 | 7.96 | 4.95 | 5.23 |
| decision_ns | 5 at ss_hot | 0.93 | 4.28 | 2.82 | 0.55 |
| wrong_decisions | 0 | 0 | 0 | 0 | 0 |
| recovery_ns | 20 | 13.3 | 14.8 | 14.2 | 11.9 |
| tail_ua | 40 to 80 | 56.5 | 52.3 | 56.4 | 60.5 |
| tail_vds_v | 0.1 at ss_cold | 0.280 | 0.202 | 0.283 | 0.374 |
| latch_ua | about 3 | 1.41 | 1.27 | 1.30 | 1.67 |
| powerdown_na | | 0.99 | 0.23 | 4.9 | 166 |
| coupling | | 0.879 | 0.866 | 0.890 | 0.891 |
| kickback_lsb | | 0.044 | 0.020 | 0.024 | 0.057 |

The gain is below 8 at every corner, from 4.95 at ss_hot to 7.96 at ss_cold. The cause and the options are given in the failure note on the preamplifier gain. The noise and decision limits are met with this gain.

## 5. Testbench

Each top plate is driven through its 0.9 pF array from a 200 Ohm source and held near VCM only by a noiseless 1 GOhm, so the plates float as in conversion. The drive is divided by the measured coupling from the drive to the pin difference (INP minus INN), so the pins see the listed fractions of an LSB (input_lsb reads 0.253 for 0.25). NBIAS comes from a 10 uA bench source into the diode of the bias cell. EN and CLKC come from dac_bridges with 100 ps edges, and Q drives an adc_bridge and 10 fF of wire.

The transient steps the input from -30 mV to +1 LSB at the falling CLKC edge and then alternates -0.25 and +0.25 LSB, so Q falls and rises once each at 0.25 LSB. One LSB is taken as 0.93 mV at the pins. The figures are defined as follows.

- decision_ns is the worse of the two delays from CLKC rising to Q crossing VDDA/2, and wrong_decisions counts the five decisions of the wrong sign.
- recovery_ns is the time from the step at the start of the low half cycle until the differential output stays above 90 % of its final value, read 93 ns later.
- gain is the differential gain at 1 kHz, pin to pin, and pole_mhz its -3 dB frequency with the latch as load.
- tail_ua and tail_vds_v are read in the low half cycle before the +0.25 LSB decision, with the inputs at the common mode.
- latch_ua is the charge of two decisions scaled to ten decisions a microsecond.
- kickback_lsb is the largest change of the pin difference during an evaluation.
- rppd_noise_ratio compares the .noise density of a lone load resistor with 4kTR and reads 1.00 at every corner.

The transient devices of ngspice are noiseless, so noise_lsb is an estimate from .noise at the corner temperature. The preamplifier part is its differential output noise integrated from 1 kHz to 10 GHz and divided by the gain, because the latch samples the whole output noise. The latch part uses a replica of its tail and input pair at the start of evaluation (tail on, gates at the preamplifier output level, drains at VDDA). The replica's input-referred noise is integrated up to 1/(2 Tint), the noise bandwidth of an integration over Tint, and divided by the gain. Tint is read in the transient as the time from the internal clock edge to a 0.3 V fall of the pair drains. Noise below 100 kHz adds about 2 % at tt and ss_cold.

## 6. Limitations

The input pair and its common source load the floating plates, so a CDAC step reaches the pin difference with a coupling of 0.87 to 0.89. With 0.977 mV per converter LSB at VREFH = 1 V, one LSB at the pins is 0.85 to 0.87 mV rather than 0.93 mV, and the noise in converter LSB is 7 to 10 % higher than noise_lsb (0.154 at ff_hot). The coupling is a gain error common to every code.

Kickback reaches the plates through the preamplifier, at most 0.057 LSB during an evaluation, and returns when the latch resets. Offset is not simulated in this bench. The replica in the bench copies the sizes of the latch's XMTAIL, XMINP and XMINN and must follow any change to them.
