=====================
Almsar design review
=====================

1. Findings on the plan
=======================

The table below lists the faults found in the plan before design work began, each shown by a concrete failing case, with the fix and the bench or run that covers it. Items marked pending stand in signoff/pending until their part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The lower segment sampled VIN with BRGM at VCM. At level 0.9186 BRGM then fell to about -0.3 V in conversion, where its reset switch conducts and its junction is forward biased, losing several LSB at ff_hot.
     - fatal
     - Only the 32 upper units sample VIN. The lower bottom plates rest at VREFL in tracking and BRGM and BRGR are reset to VREFL, so BRGM stays between VREFL and VREFH.
     - convert at every corner, rows conversion and bridge_min (bridge_min_v at least -0.05 V)
   * - 2
     - A plain pull-down on VBOOST sees about 2.2 V at ff_hot with VIN at VREFH, above the 1.65 V gate rating.
     - serious
     - Cascoded pull-downs with their gate at VDDA, and the rule that no thin-oxide terminal pair exceeds 1.65 V (gate to bulk of a sampling switch in inversion excepted).
     - sampler bench at every corner, row sampler_stress
   * - 3
     - Clock activity of the synchroniser and clock gate plus the leakage of a large sequencer give about 7 uA in power-down at ff_hot.
     - fatal
     - At most 36 flip-flops and 150 other cells, thermometer decoded from the SAR register, PD clearing a reset synchroniser, the sequencer clock gated by the kit's clock-gate cell, and a PMOS header as fallback above 4.5 uA.
     - standby bench at every corner on the kit-cell netlist behind the header, row standby_current; power-up bench, rows powerup_early, powerup_ready, powerup_droop and powerup_rail_drop; cell counts in the README
   * - 4
     - Two planted faults could not move their figures: a unit slip in the array schematic is lost once the array is extracted, and a start-up gate tied to VDDA still lets the cell start.
     - serious
     - The model-moving fault swaps the drives of the 16-unit and 8-unit capacitors in cdac_drive, and the start-up fault ties the start-up gate to VSSA.
     - fault bias_startup_gate_vssa (fails bias_startup); the drive swap comes with the linearity model (pending)
   * - 5
     - Normalising the offset step by the second trial lets its gate and Miller charge change the divisor by 2 to 3.5 percent with level.
     - serious
     - The step is normalised by the TOPM step of the bit-4 trial of the same conversion, divided by 16.
     - offset bench, row offset_step_spread; tests of scripts/offset_steps.py on a waveform with a known answer
   * - 6
     - After power-down the first track pulls VCM down to about 0.27 V, which recovers too slowly for the first sampling instant.
     - serious
     - TOP and TRACK go high at the synchronised release, VCM has at least 4 pF, and VCM must be within 10 mV at the first sampling instant.
     - wake bench at every corner, rows wake and wake_vcm; bias bench, row bias_vcm
   * - 7
     - The bridge-node parasitic of 6 to 8 fF gives up to 0.38 LSB of systematic DNL if the bridge is one unit.
     - serious
     - The bridge capacitor is Cu + Cp/31, sized from the Cp extracted from the drawn array (34.5 fF on BRGM, 38.5 fF on BRGR), see doc/cdac.md.
     - array bench on the extracted array, row array_dnl at every corner and array_dnl_mismatch with 20 seeds; row dnl (pending, with the model)
   * - 8
     - With only the latch as its load the preamplifier pole sits at 200 to 400 MHz and its noise at 0.23 LSB.
     - serious
     - An explicit load capacitor sets the pole between 45 and 110 MHz, and the unit capacitor is 25 fF.
     - comparator bench at every corner, rows comparator_pole and comparator_noise; row sndr (pending)
   * - 9
     - The run budgets added to about 300 CPU-minutes, far beyond the CI aim.
     - serious
     - Per-run ceilings: convert 12 minutes, offset 12, wake 8, standby 6.
     - CI prints its wall time and the README records the convert CPU time
   * - 10
     - Direct coupling of 0.08 fF from a lower bottom-plate route to TOPM moves its bit by 0.1 LSB, and straps crossing those routes reach about 1 LSB.
     - serious
     - Lower segments and bridges sit in their own centroid block, lower routes pass under TopMetal1 only below a grounded Metal4 shield, and each lower net couples less than 0.03 fF to TOPM or TOPR.
     - array bench on the extracted array, row array_coupling (at most 0.03 fF)

2. Cases from a second reading
==============================

A second reading of the plan found the cases below. Cases 11 to 13 are covered by the convert and offset testbenches, and cases 14 and 15 are written into the parts that will carry them, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - TOP falls one cycle before TRACK, so for 62.5 ns the floating top plate follows VIN. An input step from 0.95 V to 0.05 V after the sampling instant drives TOPM below VSSA, where the VCM switch and its junction conduct.
     - serious
     - The input switches open about 3 ns after TOP falls (SAMP, a delayed copy of TOP inside cdac_drive, drives the input sampler), and the bottom plates float until the first trial.
     - convert, where every level steps 10 ns after the sampling instant of the frame before, including 0.9186 to 0.0442
   * - 12
     - The eight levels share their low seven bits, so upper-segment settling errors change no code.
     - serious
     - Six more frames at the middle of codes 3 LSB either side of codes 256, 512 and 768, judged against the line fitted to the eight levels.
     - convert, row conversion (residual_lsb includes the six frames)
   * - 13
     - The step-spread row passes when the offset does not work at all, or steps the wrong way or by the wrong amount.
     - serious
     - Every TOPR step must be 16 LSB within 1 LSB, and each code with the offset 16 LSB within 2 LSB above the code of the same level without it.
     - offset, rows offset_step_low, offset_step_high, offset_shift_low, offset_shift_high and offset_flag
   * - 14
     - The fallback PMOS header would power the synchroniser up with the rest, so the flip-flops start in random states, and DOUT, DVALID and DOFS float in power-down.
     - serious
     - The header is used (standby was 7.48 uA at ff_hot without it). The always-on cell almsar_aon on unswitched VDDD takes PD, drives EN, AMP_EN and the header gate, senses the switched rail, and holds the sequencer through its pd input until READY is taken at a rising CLK edge by its one flip-flop, whose clock is gated off in power-down. 53 clamps hold every sequencer output, DOUT, DVALID and DOFS among them, low until then. See doc/sequencer.md, section 5.
     - standby at every corner behind the header (row standby_current); power-up bench on the kit-cell sequencer, rows powerup_early, powerup_ready, powerup_droop and powerup_rail_drop
   * - 15
     - Standby current is judged without the clock tree and port buffers that place and route adds, each of which toggles at 16 MHz in power-down.
     - serious
     - The standby bench takes its sequencer from the routed netlist with estimated clock-net loads. Until the flow exists it carries two kit inverters and 40 fF on CLK as an estimate.
     - standby (estimate now); routed netlist with the flow (pending)

3. Findings on the first cut
============================

The first converter on transistors was reviewed when it landed. The table below lists each finding with the change that answers it and the test or run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - CI failed on a slower machine of the same kind: the offset bench passed its 30-minute time-out after more than 30 CPU-minutes, where 11.6 had been measured, and each convert corner took 27 to 28 CPU-minutes. A machine with two cores would have needed about 100 minutes.
     - fatal
     - Every bench has a time-out of at least three times its measured run. .ci/run prints the CPU time of each sign-off run and their sum. The macro testbenches use the KLU solver, a 5 ns step ceiling and xtrtol = 3, with every code of convert (four corners), offset (tt) and wake (four corners) unchanged; reltol stays at 1e-4, because 1e-3 moved an offset code. The ready flip-flop of the always-on cell stops once READY is taken, which removed about a seventh of the Newton iterations of a wake run, the kit-cell testbenches use KLU, and the planted hold fault runs on the short always-on testbench. The sign-off runs took 136.5 to 153.1 CPU-minutes in the last three CI runs, against 197.5 before and 122.7 for the first cut on the same machine, so the sum is still above the first cut's and ci_cost stays in signoff/pending after three recorded attempts.
     - .ci/run (CPU sum and wall time); convert and offset codes against the first cut and against xtrtol = 1 (doc/failures/ci-time-out.md)
   * - 17
     - The comparator bench fed the preamplifier from an ideal 10 uA source. With the real bias cell the tail spans 37 to 105 uA, giving a pole of 165 MHz and noise of 0.205 LSB at ff_hot, a gain of 3.3 and a decision time of 5.58 ns at ss_hot, and a pair near triode at ff, 1.08 V and 125 C.
     - serious
     - Every preamplifier current is a multiple of one reference current set by VCM over matched rppd units through a small compensated loop, so the load drop is a fixed fraction of VREFH at every corner. PMOS bleed sources from the same reference carry three quarters of each branch current, which raises the gain above 8. The comparator bench takes NBIAS and VCM from the bias cell.
     - comparator bench at every corner and at the crossed corners, rows comparator_pole, comparator_noise, comparator_gain, comparator_decision and comparator_loop_margin; comparator_offset with 20 seeds
   * - 18
     - The wake check compared the first code with the last of three codes of the same run, so three codes of 0 passed with first_code_us = 1.47.
     - serious
     - The steady code is the last code, at least three frames after the first correct one, and must lie within 30 LSB of the ideal code. The first code is the one from which on every code lies within 2 LSB of the steady code. The wake testbench releases PD just after a rising CLK edge (1.562 us at tt). Behind the header the latest release comes when READY arrives just after an edge, which doc/sequencer.md counts as 1.616 us at ss_hot.
     - wake at every corner (row wake); tests/test_wake_codes.py with stuck, wrong and late codes that must fail

4. Findings on the complete converter
=====================================

The converter with its extracted array, routed sequencer, model and datasheet was reviewed when it landed. The table below lists the findings on its linearity figures, its model agreement, its conversion target and the cost of its sign-off, with the change that answers each and the run or test that shows it. The findings on mode changes and on the comparator testbenches are listed in signoff/pending until their parts are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The code-density ramp ran with comparator and kT/C noise, so at 16 hits a code the worst DNL and INL measured the noise: at tt, seed 1, DNL 0.500 LSB against 0.185 from the simulated weights, and inl_corrected 0.290 LSB. An ideal converter with the same noise met the stretch row with the same numbers.
     - serious
     - DNL and INL come from a second ramp of the model with both noise terms at zero, INL against the best-fit line. The noisy code pairs still feed the USER-SMILE estimate and the sine keeps its noise. The INL before correction is printed as linearity.inl_lsb. At tt, seed 1, DNL is now 0.1875 LSB and inl_corrected 0.109 LSB (doc/model.md, section 7).
     - linearity rows dnl, sndr and inl_corrected; tests/test_linearity.py, an ideal converter with 0.3 LSB rms of each noise (printed DNL and INL below 0.07 LSB) and a planted unit pattern found again
   * - 20
     - model_agreement compared codes, so a continuous difference of 0.12 to 0.17 LSB at tt flipped two codes and the row stood at its 1 LSB limit at three corners. The transistors carried 0.09 to 0.13 mV more TOPM - TOPR than the model's equations.
     - serious
     - The difference comes from the top-plate switches turning off at the sampling instant, whose charge moves TOPR further than TOPM. The model carries it as sampling_offset_v, simulated by benches/sampling_offset.sp at the run's corner (doc/model.md, section 10). The convert testbench prints TOPM - TOPR at the last latch edge against the model's residue, held by the project row model_residue (at most 0.25 LSB).
     - convert at every corner (rows model_agreement and model_residue); tests/test_model_residue.py and tests/test_sampling_offset.py
   * - 21
     - A user could not convert levels of their own: the eight levels stood in the deck and again in the post command, and make convert-tt ran at tt only.
     - serious
     - One list, benches/convert_levels.spice, is included by the convert and offset testbenches and read by both post scripts. make convert CORNER=... LEVELS="..." runs the convert testbench on other levels at any corner through a generated configuration in build/convert, which leaves the sign-off configuration unchanged.
     - tests/test_convert_levels.py; a run of make convert LEVELS="0.1 0.5" at tt (codes 102 and 511, equal to the model's)
   * - 22
     - One CI run cost 237.1 CPU-minutes (211.8 and 11.4 in a sign-off of the same design on this machine), so a machine with two cores could not finish within the 120 minutes of CI. The planted fault drive_swap alone reran 20 linearity runs one after another.
     - fatal
     - drive_swap fails the project row dnl_nominal (one linearity run at tt without mismatch, 8.06 LSB with the fault), and preamp_pair_third_width the project row comparator_offset_nominal (one run at tt without mismatch, 36.8 LSB with the fault). The macro, power-up and standby testbenches integrate with the trapezoidal rule, with every code unchanged. The power-up and standby testbenches start at the first CLK edge and stop after the last event that they judge. The comparator offset starts from a DC estimate and bisects 4 LSB around it. The cost before and after, and what was not adopted, are in doc/failures/ci-time-out.md.
     - .ci/run (CPU sum and wall time), a run of .ci/run pinned to two cores; the comparisons in doc/failures/ci-time-out.md
