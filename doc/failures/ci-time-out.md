# CI time-out on a slower machine

## Symptom

A clean clone ran .ci/run on another machine of this kind in 43 minutes and failed. The offset testbench passed its 30-minute time-out after more than 30 CPU-minutes, where 11.6 had been measured, and each convert corner took 27 to 28 CPU-minutes against the 10 measured. A machine with two cores would have needed about 100 minutes for the whole sign-off.

## Cause

The time-outs were about 2.5 times the runs measured on one machine, while machines of this kind differ two to three times in speed. The macro testbenches also ran with the default maximum step of ngspice, which is the 0.5 ns print step, and with the Sparse 1.3 solver, so quiet stretches of every frame were taken in short steps.

## Fix

Every bench now has a time-out of at least three times its measured run, and .ci/run prints the CPU time of each `signoff run` and their sum, read with /usr/bin/time. The convert, offset and wake testbenches use the KLU solver and a maximum step of 5 ns, with method=gear and reltol=1e-4 unchanged.

The settings were tried on the wake testbench at tt, four runs side by side (CPU-seconds, one ngspice thread each):

| Settings | CPU s | Codes |
|---|---|---|
| reltol=1e-4, Sparse 1.3, 0.5 ns maximum step (before) | 222 | 428, 428, 428, 428 |
| reltol=1e-4, Sparse 1.3, 5 ns | 180 | same |
| reltol=1e-4, KLU, 0.5 ns | 204 | same |
| reltol=1e-4, KLU, 5 ns (adopted) | 166 | same |

The adopted settings were then run on convert at all four corners and offset at tt, and compared with a `signoff run` of the first cut (commit aef6440) on the same machine. Every one of the 56 convert codes and 16 offset codes is unchanged, residual_lsb is unchanged at every corner (0.475, 0.436, 0.475 and 0.651 LSB), active_ua moves by at most 0.02 uA, bridge_min_v by less than 1 uV, and the offset steps by at most 0.0024 LSB (step_spread_lsb 0.0354 before, 0.0349 after), each far inside a tenth of its margin.

## Settings that were not adopted

- reltol=1e-3 with the 5 ns step ran convert at tt with the same codes, but moved the offset code of level 0.0442 with the test offset from 61 to 60, so offset.shift_min_lsb fell from 16 to 15.
- The XSPICE option xtrtol=7 restores the usual truncation-error tolerance, which ngspice otherwise lowers to 1 when a circuit holds 'A' devices. Together with KLU and the 5 ns step it cut convert to about 260 CPU-seconds at tt, but changed six codes at ff_hot (residual 0.665 against 0.651 LSB), moved the same offset code, and stopped at ss_cold with 'timestep too small'.

## Cost after the header, the always-on cell and the drawn array

The first CI run with the power-gated sequencer, the new preamplifier bias and the extracted array took 205.1 CPU-minutes for both sign-off runs (197.5 in a second run of the same design), against 125.6 for the first cut on the same machine (`signoff run signoff/almsar.toml` of commit aef6440, timed with /usr/bin/time while other simulations shared the machine). A wake run at tt took 358 CPU-seconds with 16965 time points, against 211 seconds and 13584 points before the merge, and the same run with the array schematic in place of its extraction took 381 seconds, so the extraction is not the cause. Replacing the new preamplifier by the old one gave 343 seconds. The extra time points and the larger matrix come with the header, the always-on cell and its 53 clamps. This is not fixed yet.

## Where the added cost came from

The wake testbench at tt was run directly with ngspice on one thread, with `rusage everything`, in variants made for this measurement only. CPU-seconds grew by about a third when a dozen other runs shared the machine (286 s alone, 390 s beside them for the same deck), so the Newton iterations compare the variants best.

| Wake at tt | Newton iterations | Points accepted / rejected |
|---|---|---|
| as in the CI run above (ready flip-flop clocked at every CLK edge) | 72565 | 16965 / 5418 |
| the same without the 53 clamps | 72528 | 16976 / 5374 |
| the same with the header shorted | 72619 | 16928 / 5424 |
| the same with the always-on cell's clock stopped after 1 us by a separate source | 61179 | 14888 / 4508 |
| without the header and the always-on cell, the sequencer on VDDD as in the first cut | 55520 | 13848 / 4025 |

The clamps and the header cost almost nothing. Most of the extra work came from the ready flip-flop and its clock gate, which switched at every CLK edge while the converter ran and made ngspice take short steps across each edge.

## Second attempt: the ready clock stops once READY is taken

The always-on cell now passes CLK to the ready flip-flop through a transmission gate that a static ready latch shuts (doc/sequencer.md, section 5.1). The wake testbench at tt then took 62626 iterations (15456 / 4584 points). A first version that gated the clock in a NAND stack, and the shorter steps at the edges themselves, brought back the cosimulation time reversals; the cosimulation delay is now 50 ps (doc/failures/aon-clock-gate.md). The power-up, standby and array testbenches moved to KLU: at tt the power-up run (with the cell before this change) took 219 against 242 CPU-seconds with every figure within 0.1 % (ready_to_release_ns 34.930 against 34.931), and the array run 46.5 against 51.4 CPU-seconds with the same weights and dnl_lsb = 0.1057. The planted fault aon_hold_ignores_ready now fails the row aon_hold of the always-on testbench, about 20 CPU-seconds a corner, in place of rerunning the power-up testbench at four corners.

## Third attempt: xtrtol = 3

With the ready clock stopped, the wake testbench at tt took 53297 iterations with xtrtol = 2 and 47779 (11254 / 3196 points) with xtrtol = 3, with the same four codes. xtrtol = 3 and the 50 ps cosimulation delay together were then run on convert at the four corners, offset at tt and wake at the four corners (`signoff sim signoff/almsar.toml convert offset wake -j 8`), against a run of convert and offset with xtrtol = 1 and 10 ps. Every one of the 56 convert codes and the 8 offset shifts is unchanged, residual_lsb is 0.475, 0.436, 0.475 and 0.475 LSB in both, active_ua moves by at most 0.011 uA, bridge_min_v by at most 0.1 mV, and the offset steps by at most 0.0023 LSB (step_spread_lsb 0.0198 against 0.0199). The wake codes are 428 at every corner and first_code_us is 1.5624 to 1.5625 us. The ff_hot convert run with xtrtol = 1 printed ten time reversals with 10 ps, and none of the runs with 50 ps did.

## Step ceiling of the kit-cell testbenches

The standby, power-up and array testbenches ran with ngspice's default maximum step, the 0.5 ns print step. With a 5 ns ceiling (`signoff sim` of each at the four corners, the array also with its 20 samples) standby_current moved by at most 0.0005 uA and array_dnl by at most 0.0075 LSB (0.1057 to 0.1097 at tt, the worst sample 0.3719 to 0.3761), far inside a tenth of their margins, and the array runs took 27 % less CPU time. Both testbenches keep the ceiling. The power-up testbench stopped at ss_cold with 'timestep too small' at 334.5 ns, when the sequencer leaves reset, so it keeps the 0.5 ns step.

## Cost of the model, the linearity testbench and the routed sequencer

The CI run of commit 65cecd2 took 237.1 CPU-minutes for both sign-off runs (225.8 and 11.3) and 61.4 minutes of wall time. A `signoff run --release` of the same commit ran beside its planted faults and the array's configuration, so part of that time is inflated by the shared machine. The additions are the following.

| Part | CPU time |
|---|---|
| linearity, 35 runs (20 samples at tt, 5 at each other corner) | about 53 s a run alone at tt: array transient 25 s, comparator offset 11 s, comparator and kT/C noise 5 s, model ramp 10 to 15 s, sine 2 s |
| planted fault drive_swap, the row dnl again at 20 samples, one run at a time | about 20 minutes |
| model agreement in convert, the same three block decks at each corner | about 35 s a corner |
| power-up testbench on the routed netlist with its clock tree, decap cells and wire capacitance | 610 to 690 s a corner, about twice the synthesised netlist's |

The following was tried in this step.

- The array testbench with one element step every 10 ns in place of 20 ns accepted nearly as many time points (1705 against 1765 printed rows), because the edges set the step, and moved weights by up to 0.05 LSB. It was not adopted.
- reltol = 1e-3 in the array testbench cut its analysis from 22.2 to 12.6 s, but moved element weights by up to 0.049 LSB from a reltol = 1e-5 reference, where reltol = 1e-4 moves them by 0.0065 LSB. It was not adopted, because the error is as large as the capacitor mismatch that the testbench measures.
- The sequencer's thermometer decode as a shift cut the model's ramp from 22.4 to 25.4 s to 9.7 s (doc/failures/model-ramp-time.md). It was adopted, with the RTL, mapped-netlist and logic testbenches unchanged.

A machine with two cores would need about two hours for the sign-off at this machine's speed, the whole of CI's limit. The largest parts that remain are convert (about 12 CPU-minutes a corner), offset (about 15), the power-up testbench on the routed netlist, the 35 linearity runs and the planted fault drive_swap.

## Element weights by a small-signal solve

The element weights were taken from AC analyses in place of the array transient, and the attempt was not adopted. The deck had the array testbench's neighbours (bias cell, both samplers, cdac_drive and the extracted array inside almsar_core, through the run's netlist) with the sequencer outputs held in the balance state of the transient: top plates floating, TRACK low, units 0 to 15 up. Resistors of 1 GOhm from TOPM and TOPR to VCM and from BRGM and BRGR to VREFL gave the floating nodes the operating point that sampling leaves. VREFH carried an AC source of 1 V at 1 MHz, and each element's weight was the change of TOPM - TOPR when it alone was toggled from its balance state, one AC point at balance and one for each of the 36 elements and the offset element.

The comparison was run at tt without mismatch (`signoff sim signoff/cdac_array.toml` at tt, the transient bench array against the AC deck, this branch). The differences are in LSB of the transient's end-point line.

| Elements | AC less transient (LSB) |
|---|---|
| units 1 to 30 except 16 | -0.018 to -0.021 |
| unit 0 and unit 16, the first two steps of the transient | -0.031 and -0.023 |
| element 31 (16 units) and 32 (8 units) | -0.018 and -0.0055 |
| elements 33 to 35 | at most 0.0002 |
| offset element | -0.0027 |

array.dnl_lsb was 0.1036 from the AC weights against 0.1097 from the transient. Most of the difference is a common gain of about 6e-4, which depends on the analysis frequency. A unit weighed 0.0233209, 0.0233214, 0.0233670 and 0.0252721 V/V at 0.1, 1, 10 and 100 MHz, so the settled steps of the transient, 19 ns after each edge, lie between the 1 MHz and 10 MHz values, and the preamplifier at the top plates does not look the same in both. No frequency was chosen to fit the transient.

The AC deck also cost more. Each AC point repeats the core's operating point, which ngspice reaches only by gmin stepping (1.3 to 2.4 s a point, in the balance state and in the sampling state alike), and the run took 56.2 CPU-seconds in `signoff sim` at tt against 35.2 for the transient, both including signoff's extraction of the array. The same two decks run alone in ngspice, one after the other, took 54.0 and 37.4 CPU-seconds. It misses the 0.01 LSB agreement at tt and is slower, so the other corners and the mismatch samples were not run. scripts/model_params.py and the array bench of signoff/cdac_array.toml keep the transient of benches/array.sp.

## Comparator offset from a DC estimate and a short bisection

The comparator offset testbench first sweeps the trial difference in DC over 32 LSB either side, in quarter-LSB steps with the latch in reset, and takes the preamplifier's balance as the estimate. Eight latch trials then bisect 4 LSB either side of it to a bracket of 1/32 LSB at the pins (0.038 LSB of code at a coupling of 0.82), the same final width as the eleven trials over 64 LSB before. Where the outputs never cross, or the short bracket keeps one of its edges, eleven trials search the full range as before. Over the 20 samples at tt the threshold lay 2.17 LSB below to 1.36 LSB above the estimate at the pins.

Both versions were run with `signoff sim signoff/almsar.toml comparator_offset` (tt, 20 samples), before on commit 8587718 and after on this branch.

| Run | Worst abs_offset_lsb | Largest change of offset_lsb | CPU for 20 samples |
|---|---|---|---|
| eleven trials over 64 LSB (before) | 4.11445 (sample 20) | | 279.8 s (-j 2) |
| DC estimate and eight trials (after) | 4.1145 (sample 20) | 0.00008 LSB | 169.1 s (-j 1) |

The row's margin is 20.9 LSB, so every figure stays far inside a tenth of it. The linearity testbench also runs the deck at the other corners, where two samples each (`--corner ss_cold,ss_hot,ff_hot --samples 2`) moved offset_lsb by at most 0.00006 LSB, from 66.6 to 48.4 CPU-seconds for the six runs. In the linearity testbench at tt sample 1 the deck took 7.1 CPU-seconds against 9.7. With the planted fault preamp_pair_third_width the DC sweep finds no crossing, the full-range search ends at its edge, and all 20 samples read 36.57 to 36.96 LSB against the limit of 25 (252.2 CPU-seconds).

## DNL and INL from the noiseless model, and the row dnl_nominal

The linearity testbench took DNL and INL from the code-density ramp with comparator and kT/C noise, which at 16 hits a code measured mostly the noise. They now come from a second ramp without the test offset and with both noise terms at zero, while the noisy code pairs still feed the USER-SMILE estimate and the sine keeps its noise. The figures of `signoff sim signoff/almsar.toml linearity --corner tt --samples 2` before (commit 8587718) and after (this branch) are listed below.

| Figure | Sample 1 before | Sample 1 after | Sample 2 before | Sample 2 after |
|---|---|---|---|---|
| dnl_lsb | 0.5003 | 0.1875 | 0.3750 | 0.2500 |
| inl_lsb | 0.4589 | 0.2129 | 0.4079 | 0.2224 |
| inl_corrected_lsb | 0.2901 | 0.1094 | 0.3106 | 0.1183 |
| sndr_db | 59.463 | 59.463 | 59.365 | 59.365 |

From the simulated weights alone, the worst DNL is 0.185 and 0.211 LSB and the best-fit INL 0.233 and 0.215 LSB in samples 1 and 2. The noiseless ramp reads them to within its resolution of 1/16 LSB a code.

The noiseless ramp adds about 5 CPU-seconds, which the shorter offset search nearly makes up. One linearity run at tt, sample 1, run by hand with the header and netlist that signoff wrote, took 78.7 CPU-seconds before and 83.4 after, while other simulations shared the machine (array transient 33.9 and 26.8 s in the two runs of the same deck, so the spread between runs is larger than the change).

The planted fault drive_swap reran the row dnl at its 20 samples one after another. With the patch applied to a copy of commit 8587718, `signoff sim signoff/almsar.toml linearity --corner tt` took 1155 CPU-seconds for those 20 runs and read dnl_lsb = 8.12 to 8.37 LSB. It now fails the row dnl_nominal (linearity.dnl_lsb at tt without mismatch, at most 0.9 LSB), one run of the linearity testbench. A run without samples uses the kit's libraries without mismatch (mos_tt, cap_typ) and writes "mismatch seed none" in the parameter file, and it read dnl_lsb = 0.1251. With tests/faults/drive_swap.patch applied to a copy of this branch, `signoff sim signoff/almsar.toml linearity --corner tt --samples 0` read dnl_lsb = 8.0619 LSB, missed, in 57.9 CPU-seconds.

## Macro testbench cost

The power-up and standby testbenches were shortened to the events that their rows judge. Every run below was made on this machine with one ngspice thread. The runs before are the `signoff run signoff/almsar.toml` of commit 8587718 (with `-j 4`, beside other simulations), and the runs after are `signoff sim signoff/almsar.toml BENCH --corner C` of this branch, two at a time. CPU-seconds come from /usr/bin/time around `signoff sim`, on a machine loaded to 7 to 10 of its 8 cores, so they compare only roughly.

### Power-up testbench

PD now falls 0.1 ns after the first rising CLK edge (20.1 ns, 10 ns after the supply ramp) in place of the third (145.1 ns), so every event comes 125 ns sooner and the first frame starts at 707.5 ns. In the waveforms of the runs before at tt and ss_cold, the largest rail drop lay at the first edge of the first frame (833.6 ns before, 38.02 mV at tt against 27.0 to 34.1 mV at the idle edges and 29.4 to 29.7 mV at the next two edges), so the run now stops at 802.5 ns, just after the falling edge of the frame's second cycle. rail_drop_mv is unchanged at ss_hot and ff_hot too, so the worst moment lies inside the shorter run at every corner. It stopped 32.5 ns into the third cycle before. The running current, which no row judges, is averaged over the seven cycles between release and the first frame. The step ceiling stays at 0.5 ns and the solver settings are unchanged.

The figures before and after are listed below, with a tenth of each margin.

| Corner | early_outputs | ready_to_release_ns | vddd_droop_mv | rail_drop_mv |
|---|---|---|---|---|
| tt | 0, 0 | 33.628, 33.708 (3.36) | 7.660, 7.666 (0.434) | 38.024, 38.028 (2.20) |
| ss_cold | 0, 0 | 24.423, 24.427 (2.44) | 5.990, 5.993 (0.601) | 26.667, 26.666 (3.33) |
| ss_hot | 0, 0 | 25.443, 25.816 (2.54) | 5.011, 4.992 (0.699) | 32.803, 32.801 (2.72) |
| ff_hot | 0, 0 | 38.798, 39.555 (3.88) | 9.595, 9.598 (0.240) | 51.517, 51.526 (0.848) |

The largest move is that of ready_to_release_ns at ff_hot, 0.76 ns, a fifth of a tenth of its margin, and in the direction of a larger margin. The rail reaches 95 % of VDDD that much sooner after PD (rail_ready_ns 24.20 before, 23.44 after), while the hold ends at the same CLK edge (hold_ns 63.00 in both). Two `signoff sim` runs of the old deck at tt and ss_cold gave exactly the figures of the sign-off run.

The cost of each run is listed below.

| Corner | Time points before, after | CPU s before, after |
|---|---|---|
| tt | 5326, 4631 | 748, 527 |
| ss_cold | 5517, 4806 | 693, 503 |
| ss_hot | 5182, 4477 | not measured, 527 |
| ff_hot | 5006, 4313 | 531, 418 |

The runs before at tt and ss_cold ran side by side under a load similar to that of the runs after at tt and ss_hot. The run before at ff_hot (the old deck in `signoff sim`, with the same figures as the sign-off run) ran later on a less loaded machine than the run after, so its saving is understated. The three corners measured both ways took 524 CPU-seconds less together, about 27 %. In the sign-off run of commit 8587718 each power-up corner took 12.3 to 13.3 minutes of wall time.

### Standby testbench

The eight averaged cycles now start at 270 ns in place of 520 ns, and the run stops at 770 ns. The figures before and after are listed below.

| Corner | supply_ua before | after | tenth of margin |
|---|---|---|---|
| tt | 0.02425 | 0.02587 | 0.498 |
| ss_cold | 0.00106 | 0.00113 | 0.500 |
| ss_hot | 0.1073 | 0.1140 | 0.489 |
| ff_hot | 1.8329 | 1.8438 | 0.317 |

At ff_hot the old deck took 126.7 CPU-seconds and the new one 91.1, in separate runs on the loaded machine.

### Tried and not adopted

- A 2 ns step ceiling in the shortened power-up deck stopped at ss_cold at 61.7 ns with 'timestep too small' on VDDD, as the switched rail comes up.
- A 1 ns ceiling ran at ss_cold with the same figures within 0.02 (ready_to_release_ns 24.411, vddd_droop_mv 5.993, rail_drop_mv 26.666) and 4066 time points against 4806, but took 628 CPU-seconds against 639 for the 0.5 ns step in a run of the same time. The median accepted step is 14 to 17 ps in all three runs, so the switching edges of the kit-cell sequencer, not the ceiling, set most steps. It was not run at the other corners.
- reltol = 1e-3 in the power-up deck alone stopped at ss_cold at 49.7 ns with 'timestep too small' on VDDD.
- The wake testbench holds 280 of its 11345 time points at tt before PD falls at 332.7 ns, so an earlier PD edge would save about 1 %. It was not changed. The wake and offset testbenches stop 12.5 and 17.5 ns after the last DVALID pulse that their scripts read, so neither can stop sooner.
- The shared fixture, the wake and the offset testbenches are unchanged. Their decks already save only the nodes that the measures and scripts read. No accuracy setting of the fixture was tried in this step, because its proof needs convert at the four corners, offset and wake, about 90 CPU-minutes.

### Time-outs

The longest wall time of each macro testbench in the sign-off run of commit 8587718 is listed below against its time-out. The power-up runs after took at most 9.2 minutes of wall time, and the standby runs 1.7.

| Bench | Longest run (min) | Time-out (min) |
|---|---|---|
| wake | 4.0 | 30 |
| standby | 2.1 | 20 |
| aon | 0.3 | 3 |
| powerup | 13.3 | 40 |
| offset | 19.8 | 70 |

### Benches that serve no row

The sign-off run of commit 8587718 noted "not run, as no row uses them: seq_cosim, standby_seq, seq_convert", so these benches cost nothing in a sign-off. Run alone at tt with `signoff sim`, seq_cosim took 4.3 CPU-seconds and standby_seq 191 (3.2 minutes of wall time), both inside the default time-out of 30 minutes. seq_convert, which simulates 1.65 us of the routed sequencer with the Sparse 1.3 solver and a 1 ns ceiling, had not finished at tt when its 18-minute time-out stopped it after 1082 CPU-seconds. Its time-out is now 60 minutes, three times the run so far. Its full length was not measured.

## Trapezoidal integration

The macro testbenches (through benches/macro_fixture.spice), the power-up testbench and the standby testbench now integrate with the trapezoidal rule in place of gear, with KLU, reltol = 1e-4, xtrtol = 3 and the step ceilings unchanged. Each was run with `signoff sim` at every corner where a row reads it, on the decks of the sign-off run of commit 8587718 or, for the power-up and standby testbenches, on their shortened decks above, and compared with gear.

The wake testbench at tt was first run in four variants side by side, each with the same four codes (428) and first_code_us 1.5624 to 1.5625.

| Fixture setting | CPU s |
|---|---|
| gear, xtrtol = 3 (before) | 202.3 |
| gear, xtrtol = 5 | 177.1 |
| gear, abstol = 1e-10, vntol = 1e-5 | 203.2 |
| trap, xtrtol = 3 (adopted) | 142.2 |
| trap, xtrtol = 5 | 150.8 |

With the trapezoidal rule, every code of the macro testbenches is unchanged: the 56 codes of convert at the four corners, the 16 codes of offset at tt and the 16 codes of wake. The other figures moved as follows, against a tenth of each margin.

| Figure | Largest change | Tenth of margin |
|---|---|---|
| convert.residual_lsb (4 corners) | 0 | 0.15 |
| convert.active_ua (tt) | +0.03 uA | 6.8 uA |
| convert.bridge_min_v (4 corners) | +0.22 mV (ff_hot) | 1.3 mV |
| convert.model_residue_lsb (4 corners, against the gear runs of the same deck) | 0.003 LSB | 0.0084 LSB (ff_hot) |
| offset.step_min_lsb, step_max_lsb | 0.002 LSB | 0.137 LSB |
| offset.step_spread_lsb | 0.0012 LSB | 0.023 LSB |
| wake.vcm_error_mv (4 corners) | 0.0012 mV | 0.97 mV |
| powerup.ready_to_release_ns (4 corners) | 0.012 ns | 2.4 ns |
| powerup.vddd_droop_mv (4 corners) | 0.015 mV | 0.24 mV (ff_hot) |
| powerup.rail_drop_mv (4 corners) | 0.037 mV | 0.85 mV (ff_hot) |
| standby.supply_ua (4 corners) | 0.0004 uA | 0.317 uA (ff_hot) |

The CPU time of each run fell as listed below. The runs shared the machine with up to seven others, so the figures compare only roughly.

| Bench | gear, CPU s a run | trap, CPU s a run |
|---|---|---|
| convert, ngspice and post (about 830 s of gear estimated from the wall time of the sign-off run) | about 830 | 489 |
| offset at tt | 1012 | 535 |
| wake | 202 to 239 | 142 to 152 |
| power-up (shortened deck) | 418 to 527 | 358 (three corners), 396 (ss_cold) |
| standby (shortened deck), four corners side by side | 67 | 59 |

## Array testbench with trapezoidal integration (not adopted)

The array testbench of the linearity testbench and of the array's configuration was run with the trapezoidal rule at the four corners and 20 samples at tt (`signoff sim signoff/cdac_array.toml array`). The element weights moved by up to 0.0096 LSB at the samples, 0.008 at tt and 0.015 LSB at ss_cold and ss_hot, and array.dnl_lsb by up to 0.007 LSB. The weights measure capacitor mismatch, and 0.015 LSB is more than the 0.01 LSB to which a cheaper weight solve was held above, so the array testbench keeps gear.

## Short row for the comparator offset fault

The planted fault preamp_pair_third_width reran the row comparator_offset at its 20 samples (3.5 CPU-minutes, one run after another). It now fails the project row comparator_offset_nominal, one run of the comparator offset testbench at tt without mismatch with the same 25 LSB limit. With the fault applied to a copy, that run read 36.8 LSB in 12 CPU-seconds, and without it 0.019 LSB.

## Configurations side by side

.ci/run now starts the sign-off of both configurations at once, each with as many simulations as the cores it may use (`nproc`, which follows taskset). On two cores the array's 24 runs then share the cores with the converter's runs instead of following its serial fault runs. The machine is oversubscribed while both run, which raises the CPU time of each simulation (below).

## Cost before and after

The table below lists the CPU time of each bench and planted fault in three sign-off runs on this machine. The runs of commit 8587718 (`signoff run -j 4` for each configuration, one after the other) shared the machine with three other jobs of two simulations each. CPU-minutes come from polling the CPU time of every simulation process in the run folders once a second. Where the poll started after a run had ended, the figure is the run's wall time from the times of its files (marked "about"), and the Icarus runs of the model were not polled in that run, which adds about 12 CPU-seconds to each linearity run. The run of commit b94a439 is the .ci/run on four cores below, with both configurations side by side.

| Bench or fault | Runs | 8587718 | b94a439 |
|---|---|---|---|
| convert | 4 | about 55 | 42.6 |
| powerup | 4 | 39.0 | 30.7 |
| linearity | 35, 36 after | about 37 | 33.3 |
| offset | 1 | 16.9 | 12.3 |
| wake | 4 | about 14.7 | 12.2 |
| standby | 4 | 7.8 | 4.7 |
| comparator | 4 | 3.0 | 3.4 |
| comparator_offset | 20, 21 after | 3.8 | 2.7 |
| aon, bias, sampler | 12 | 2.0 | 2.2 |
| fault drive_swap | 20 runs, 1 after | about 17.7 | 1.0 |
| fault preamp_pair_third_width | 20 runs, 1 after | 3.5 | 0.25 |
| fault preamp_loop_no_compensation | 4 | 2.8 | 3.6 |
| fault aon_hold_ignores_ready, bias_startup_gate_vssa | 8 | 1.1 | 1.7 |
| array (array configuration) | 24 | 10.8 | 14.2 |

The sums of the sign-off runs, read by /usr/bin/time around `signoff run` as .ci/run prints them, are listed below. They also hold signoff's own work (extraction, DRC, LVS, netlists) and the scripts.

| Commit | Cores | Configurations | signoff/almsar.toml | signoff/cdac_array.toml | Sum | Wall time of .ci/run |
|---|---|---|---|---|---|---|
| 8587718 | 8, -j 4, shared with three other jobs | one after the other | 211.8 | 11.4 | 223.2 | 77 min for the two sign-off runs alone |
| 152aa5e | 6 (taskset), shared with a two-core CI run | one after the other | 141.3 | 15.3 | 156.7 | 36 min 44 s |
| b94a439 | 4 (taskset), shared with a two-core CI run | side by side | 165.5 | 14.9 | 180.4 | 53 min 01 s |
| b94a439 | 2 (taskset -c 0,1) | side by side | 163.8 | 14.4 | 178.2 | 93 min 46 s |

The same simulations cost more CPU time when the machine is oversubscribed: a convert run took 489 CPU-seconds in the proof runs of the trapezoidal rule and 640 in the four-core run with both configurations side by side. The sum is still above 120 CPU-minutes in every run, and the two-core run took 93 min 46 s against the 90 minutes set for it, so ci_cost stays in signoff/pending.
