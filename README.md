# Almsar

Almsar is a 10-bit, 1 MS/s single-ended SAR ADC hard macro for an automotive microcontroller on IHP SG13G2. It samples the input on the bottom plates of a bridge-split charge-redistribution CDAC whose upper segment is unary, and compares the main top plate with a reference-side replica array. The reference-side array carries a 16-unit test-offset capacitor that OFS_EN switches to VREFH after sampling, which shifts every code by a nominal 16 LSB, so code pairs feed USER-SMILE segmented INL estimation without a linear stimulus. The macro is power-gated between bursts and returns a correct code within 2 us of leaving power-down.

The analog blocks are hand-written SPICE on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors. The sequencer is synthesisable SystemVerilog, which runs in every transistor testbench through ngspice's d_cosim with Icarus.

## 1. Block diagram

The blocks and their main signals are shown below.

```
              VREFH VREFL                          VDDA
                 |    |                              |
 VIN --+---[32 input switches, gate VBOOST]---+   bias: constant-gm core, start-up,
       |                                      |   EN, PRE, VCM divider
   sampler (VIN) -> VBOOST   sampler (VCM) -> VBTOP      | NBIAS        | VCM
                                              v          v              v
   almsar_seq --UP[35:0], TRACK, TOP--> cdac_drive --> cdac_array --TOPM--> preamp --> latch
   (16 CLK      --OFS------------------> offset drive -> replica  --TOPR-->             |
    a code)  <------------------------------------------------------------- CMP --------+
       |--> DOUT[9:0], DVALID, DOFS
```

The files are listed below. Each analog block is one subcircuit in its own file.

| File | Contents |
|---|---|
| spice/bias.spice | constant-gm bias with start-up, power-down and VCM precharge, 20 uA VCM divider |
| spice/sampler.spice | bootstrapped gate driver with cascoded pull-down (two instances) |
| spice/cdac_drive.spice | element drivers, input switches, VCM and VREFL switches, sampler delay |
| spice/cdac_array.spice | main and replica arrays of 64 units of 25.6 fF, bridge 25.81 fF, dummies |
| spice/preamp.spice | resistively loaded NMOS pair with PMOS bleed sources, currents set by VCM over rppd load units |
| spice/latch.spice | StrongARM latch with SR output latch |
| spice/almsar_aon.spice | always-on control on VDDD: enables, header gate, rail-ready detector, hold and output clamps |
| spice/header.spice | PMOS header of the sequencer's switched rail, with soft-start capacitor and decoupling |
| spice/almsar_core.spice, spice/almsar.spice | analog core, and the macro with the sequencer |
| rtl/almsar_seq.sv | sequencer |
| spice/sequencer_cosim.spice | sequencer RTL in d_cosim with logic bridges |
| benches/ | ngspice testbenches |
| scripts/ | measurement scripts of the testbenches |

## 2. Pins

The macro has the following pins. Logic pins swing between VSSD and VDDD.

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

## 3. Results

Every figure comes from the schematics with estimated wire loads, because no layout is extracted yet. The table below gives each row at each corner. Rows of the specification come first, then the project's own rows.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| conversion, conversion_tt | convert.residual_lsb (LSB) | at most 2 | 0.475 | 0.436 | 0.475 | 0.589 |
| wake | wake.first_code_us (us) | at most 2 | 1.470 | 1.470 | 1.470 | 1.470 |
| standby_current | standby.supply_ua (uA) | at most 5 | 1.26 | 1.09 | 1.27 | 7.59 (missed) |
| active_current | convert.active_ua (uA) | at most 200 at tt | 131.3 | 103.2 | 118.7 | 173.4 |
| offset_step_spread | offset.step_spread_lsb (LSB) | at most 0.25 at tt | 0.186 | | | |
| bias_startup | bias.powerup_us (us) | at most 1 | 0.040 | 0.043 | 0.069 | 0.041 |
| bias_loop | bias.loop_gain | at most 0.8 | 0.528 | 0.537 | 0.545 | 0.538 |
| logic_reset | logic.unknown_outputs | 0 | 0 | | | |
| dnl, sndr, inl_corrected, model_agreement, logic_bench, flow rows | | | not built | | | |
| bridge_min | convert.bridge_min_v (V) | at least -0.05 | -0.026 | -0.021 | -0.022 | -0.043 |
| wake_vcm | wake.vcm_error_mv (mV) | at most 10 | 0.15 | 0.27 | 0.31 | 0.07 |
| bias_vcm | bias.vcm_error_mv (mV) | at most 10 | 0.001 | 0.001 | 0.001 | 0.001 |
| sampler_stress | sampler.stress_v (V) | at most 1.65 | 1.423 | 1.445 | 1.376 | 1.500 |
| sampler_drive | sampler.boost_vdda | at least 0.85 | 0.906 | 0.910 | 0.910 | 0.891 |
| sampler_turn_on | sampler.ton_ns (ns) | at most 5 | 0.63 | 1.02 | 1.02 | 0.44 |
| comparator_pole | comparator.pole_mhz (MHz) | 45 to 110 | 73.5 | 64.3 | 66.0 | 83.0 |
| comparator_noise | comparator.noise_lsb (LSB, estimate from .noise) | at most 0.17 | 0.101 | 0.077 | 0.139 | 0.142 |
| comparator_gain | comparator.gain | at least 8 | 11.67 | 13.31 | 8.72 | 9.68 |
| comparator_decision | comparator.decision_ns (ns) | at most 5 | 0.72 | 1.45 | 1.27 | 0.49 |
| comparator_loop_margin | comparator.loop_margin_deg (deg) | at least 45 | 58.7 | 58.3 | 66.9 | 60.6 |
| comparator_offset | comparator_offset.abs_offset_lsb (LSB), worst of 20 seeds | at most 25 at tt | 4.11 | | | |
| offset_step_low, offset_step_high | offset.step_min_lsb, step_max_lsb (LSB) | 15 to 17 at tt | 15.56, 15.75 | | | |
| offset_shift_low, offset_shift_high | offset.shift_min_lsb, shift_max_lsb (LSB) | 14 to 18 at tt | 16, 16 | | | |
| offset_flag | offset.dofs_errors | 0 at tt | 0 | | | |

All figures come from one `signoff run signoff/almsar.toml` in `bash .ci/run` on a clean clone, which ended SIGNOFF OPEN, except those that the present preamplifier changes. These come from `signoff sim` runs on it: the comparator rows (doc/comparator.md, sections 4 and 6), the offset rows at tt, conversion, active_current and bridge_min at tt, ss_cold and ff_hot, standby_current at ss_cold and ff_hot, and wake and wake_vcm at every corner. The ss_hot column of conversion, active_current and bridge_min and the tt and ss_hot columns of standby_current were simulated with the previous preamplifier. The active current is judged at tt only, and the other corners are those that the same run printed. The planted start-up fault (tests/faults/bias_startup_gate_vssa.patch) raises powerup_us to 5 us at ss_cold in the same run and is caught.

One convert run at tt (14 frames, 14.85 us) took 10.0 CPU-minutes on one ngspice thread, the offset run 11.6, a wake run 2.8 and a standby run 2.5. The whole CI took 16.5 minutes of wall time on 8 cores.

The rows that are not met, and every part not built yet, are listed with their reasons in signoff/pending, which CI prints.

The sequencer maps to 35 flip-flops (sg13g2_dfrbpq_1) and 143 other cells, two sg13g2_lgcp_1 clock gates among them, with no other latch (`make synth`, typical Liberty).

## 4. Tools and set-up

The project needs the sign-off command `signoff`, which runs the testbenches at the corners of signoff/almsar.limits.toml and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys with read_slang, Python 3 with pytest, and the IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk).

On a fresh machine, one conversion run at the typical corner (eight levels and six upper-segment edges, about 10 CPU-minutes) is

    make convert-tt

and the whole CI (build, tests, sign-off, pending list) is

    bash .ci/run

The project's own tests (measurement scripts, RTL testbenches on the RTL and on the mapped netlist) run with

    make test

## 5. Status

The whole converter converts at every corner on transistors, and the model, the linearity testbench, the drawn array, the sequencer flow and the datasheet are not built yet. The design review and its coverage are in doc/design_review.rst, and each design failure met so far has a short note in doc/failures/.
