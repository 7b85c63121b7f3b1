# Almsar

Almsar is a 10-bit, 1 MS/s single-ended SAR ADC hard macro for an automotive microcontroller on IHP SG13G2. It samples the input on the bottom plates of a bridge-split charge-redistribution CDAC whose upper segment is unary, and compares the main top plate with a reference-side replica array. The reference-side array carries a 16-unit test-offset capacitor that OFS_EN switches to VREFH after sampling, which shifts every code by a nominal 16 LSB, so code pairs feed USER-SMILE segmented INL estimation without a linear stimulus. The macro is power-gated between bursts and returns a correct code within 2 us of leaving power-down.

The analog blocks are hand-written SPICE on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors. The sequencer is synthesisable SystemVerilog, which runs in every transistor testbench through ngspice's d_cosim with Icarus.

## 1. Block diagram

The blocks and their main signals are shown below.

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

The files are listed below. Each analog block is one subcircuit in its own file.

| File | Contents |
|---|---|
| spice/bias.spice | constant-gm bias with start-up, power-down and VCM precharge, 20 uA VCM divider |
| spice/sampler.spice | bootstrapped gate driver with cascoded pull-down (two instances) |
| spice/cdac_drive.spice | element drivers, input switches, VCM and VREFL switches, sampler delay |
| spice/cdac_array.spice | main and replica arrays of 64 units each, bridges sized from the extracted layout, dummies |
| layout/cdac_array.py | KLayout script that draws the array from the kit's cmim cells (make layout) |
| spice/preamp.spice | resistively loaded NMOS pair with PMOS bleed sources, currents set by VCM over rppd load units |
| spice/latch.spice | StrongARM latch with SR output latch |
| spice/almsar_aon.spice | always-on control on VDDD: enables, header gate, rail-ready detector, hold and output clamps |
| spice/header.spice | PMOS header of the sequencer's switched rail, with soft-start capacitor and decoupling |
| spice/almsar_core.spice, spice/almsar.spice | analog core, and the macro with the sequencer |
| rtl/almsar_seq.sv | sequencer |
| spice/sequencer_cosim.spice | sequencer RTL in d_cosim with logic bridges |
| benches/ | ngspice testbenches |
| scripts/ | measurement scripts of the testbenches |
| signoff/almsar.toml, signoff/cdac_array.toml | sign-off configurations of the converter and of the drawn array |
| corners/ | crossed corners outside CI (make crossed, doc/corners.md) |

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

The capacitor array is drawn, and every macro testbench (convert, wake, offset, standby, powerup) simulates its extracted netlist (capacitance only). The other blocks are schematics with estimated wire loads. The table below gives each row at each corner, from the `signoff run` in `bash .ci/run` on a clean clone of commit f08bd72, with shared/ beside it and an empty HOME, which exited 0 with SIGNOFF OPEN for the converter (every failure on the pending list) and SIGNOFF PASS for the drawn array. The CI run of the commit before it (d8ed51c), whose standby and array testbenches still took the 0.5 ns step, printed the same figures for every other row. Rows of the specification come first, then the project's own rows.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| conversion, conversion_tt | convert.residual_lsb (LSB) | at most 2 | 0.475 | 0.436 | 0.475 | 0.475 |
| wake | wake.first_code_us (us) | at most 2 | 1.5624 | 1.5624 | 1.5625 | 1.5625 |
| standby_current | standby.supply_ua (uA) | at most 5 | 0.0187 | 0.0010 | 0.0958 | 1.840 |
| active_current | convert.active_ua (uA) | at most 200 at tt | 132.0 | 104.0 | 126.4 | 174.2 |
| offset_step_spread | offset.step_spread_lsb (LSB) | at most 0.25 at tt | 0.0199 | | | |
| bias_startup | bias.powerup_us (us) | at most 1 | 0.040 | 0.043 | 0.069 | 0.041 |
| bias_loop | bias.loop_gain | at most 0.8 | 0.528 | 0.537 | 0.545 | 0.538 |
| logic_reset | logic.unknown_outputs | 0 | 0 | | | |
| dnl, sndr, inl_corrected, model_agreement, logic_bench, flow rows | | | not built | | | |
| bridge_min | convert.bridge_min_v (V) | at least -0.05 | -0.034 | -0.033 | -0.032 | -0.037 |
| wake_vcm | wake.vcm_error_mv (mV) | at most 10 | 0.148 | 0.265 | 0.279 | 0.075 |
| bias_vcm | bias.vcm_error_mv (mV) | at most 10 | 0.001 | 0.001 | 0.001 | 0.001 |
| sampler_stress | sampler.stress_v (V) | at most 1.65 | 1.423 | 1.445 | 1.376 | 1.500 |
| sampler_drive | sampler.boost_vdda | at least 0.85 | 0.906 | 0.910 | 0.910 | 0.891 |
| sampler_turn_on | sampler.ton_ns (ns) | at most 5 | 0.63 | 1.02 | 1.02 | 0.44 |
| comparator_pole | comparator.pole_mhz (MHz) | 45 to 110 | 73.5 | 64.3 | 66.0 | 83.0 |
| comparator_noise | comparator.noise_lsb (LSB, estimate from .noise) | at most 0.17 | 0.101 | 0.077 | 0.139 | 0.142 |
| comparator_gain | comparator.gain | at least 8 | 11.67 | 13.31 | 8.72 | 9.68 |
| comparator_decision | comparator.decision_ns (ns) | at most 5 | 0.72 | 1.45 | 1.27 | 0.49 |
| comparator_loop_margin | comparator.loop_margin_deg (deg) | at least 45 | 58.6 | 58.2 | 66.8 | 60.6 |
| comparator_offset | comparator_offset.abs_offset_lsb (LSB), worst of 20 seeds | at most 25 at tt | 4.11 | | | |
| aon_hold | aon.ready_to_hold_ns (ns) | at least 0 | 35.1 | 25.3 | 27.6 | 42.0 |
| aon_clock_stopped | aon.ckg_after_hold_v (V) | at most 0.12 | 0.0022 | 0.0026 | 0.0030 | 0.0024 |
| powerup_early | powerup.early_outputs | 0 | 0 | 0 | 0 | 0 |
| powerup_ready | powerup.ready_to_release_ns (ns) | at least 0 | 35.0 | 24.6 | 26.8 | 41.8 |
| powerup_droop | powerup.vddd_droop_mv (mV) | at most 12 | 6.87 | 4.88 | 4.50 | 7.57 |
| powerup_rail_drop | powerup.rail_drop_mv (mV) | at most 60 | 34.9 | 24.4 | 29.2 | 51.2 |
| offset_step_low, offset_step_high | offset.step_min_lsb, step_max_lsb (LSB) | 15 to 17 at tt | 16.37, 16.39 | | | |
| offset_shift_low, offset_shift_high | offset.shift_min_lsb, shift_max_lsb (LSB) | 14 to 18 at tt | 16, 16 | | | |
| offset_flag | offset.dofs_errors | 0 at tt | 0 | | | |

The drawn array has its own configuration, signoff/cdac_array.toml, which the same CI run judged as follows (DRC, LVS and rows on the extracted array).

| Row or check | Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| array_dnl | array.dnl_lsb (LSB), no mismatch | at most 0.9 | 0.110 | 0.240 | 0.241 | 0.172 |
| array_dnl_mismatch | array.dnl_lsb (LSB), worst of 20 seeds | at most 0.9 at tt | 0.376 | | | |
| array_coupling | array.coupling_ff (fF) | at most 0.03 | 0.015 | | | |
| drc, lvs | kit DRC deck, Magic and netgen | no error, match | pass | | | |

The array measures 11898 um2. Its extracted figures and floorplan are in doc/cdac.md.

The active current is judged at tt only, and the other corners are those that the same run printed. The same run caught all five planted faults: the start-up gate tied to VSSA (bias_startup), a third of the preamplifier pair width on one side (comparator_offset), the preamplifier loop without its compensation capacitor (comparator_loop_margin), the hold released without waiting for the ready latch (aon_hold), and the BRGM top-plate strap left out of the layout (lvs of cdac_array). The block testbenches were also run at eight crossed corners outside CI (doc/corners.md).

The sign-off runs of that CI took 153.1 CPU-minutes in all (137.6 for signoff/almsar.toml, 15.4 for signoff/cdac_array.toml), and the whole CI 26.5 minutes of wall time on 8 cores. A further CI run on a clean clone of d87eab5, which adds only this README, signoff/pending and doc/ to f08bd72, printed the same figures for every row with 136.5 CPU-minutes (126.8 and 9.7) and 23.2 minutes of wall time, and the CI run of d8ed51c, with the same macro testbenches, took 143.6 CPU-minutes and 24.8 minutes. CPU times of the same simulations thus vary by about 10 % from run to run here. The sign-off of the first cut (commit aef6440) took 122.7 CPU-minutes on the same machine on the same day (125.6 in an earlier measurement), and the merged design took 197.5 CPU-minutes in CI before the ready clock was stopped and the step settings changed. The sum has come down by about a quarter but is still above the first cut's, so ci_cost stays in signoff/pending with its three recorded attempts (doc/failures/ci-time-out.md): KLU with a 5 ns step ceiling, the ready clock of the always-on cell stopped once READY is taken, and xtrtol = 3 in the macro testbenches. A machine with two cores would need 70 to 77 minutes for the sign-off at this machine's speed.

The rows that are not met, and every part not built yet, are listed with their reasons in signoff/pending, which CI prints.

The sequencer maps to 35 flip-flops (sg13g2_dfrbpq_1) and 143 other cells, two sg13g2_lgcp_1 clock gates among them, with no other latch (`make synth`, typical Liberty). In conversion it draws 14.5 uA from its switched rail at tt (seq_convert, one `signoff sim` at tt, which CI does not run because no row holds it).

![Drawn capacitor array](doc/cdac_array.png)

## 4. Tools and set-up

The project needs the sign-off command `signoff`, which runs the testbenches at the corners of signoff/almsar.limits.toml and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys with read_slang, Python 3 with pytest, and the IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk).

On a fresh machine, one conversion run at the typical corner (eight levels and six upper-segment edges) is

    make convert-tt

It exits 0 when signoff judges the row conversion_tt met, and non-zero otherwise. On the development machine it took 11.5 CPU-minutes (696 s of wall time, one ngspice thread, nothing else running, commit f08bd72), and machines of this kind differ two to three times in speed. The whole CI (build, tests, sign-off, pending list) is

    bash .ci/run

The project's own tests (measurement scripts, RTL testbenches on the RTL and on the mapped netlist) run with

    make test

The drawn array (build/layout/cdac_array.gds and doc/cdac_array.png) is written by `make layout`, which `make all` includes. The block testbenches at crossed corners run with `make crossed` outside CI (about one CPU-hour), and their results are in doc/corners.md.

## 5. Status

The whole converter converts at every corner on transistors, with the capacitor array drawn and simulated from its extraction, and the sequencer behind its header. The real-number model, the linearity testbench, the logic bench around the model, the sequencer flow and the datasheet are not built yet. The design review and its coverage are in doc/design_review.rst, and each design failure met so far has a short note in doc/failures/.
