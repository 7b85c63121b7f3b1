# Crossed corners

## 1. Corners

The locked corners move process, supply, temperature and the passives together (tt at 1.2 V and 27 C, ss at 1.08 V with wcs passives at -40 C and 125 C, ff at 1.32 V and 125 C with bcs passives). The corners below cross them within the specification's ranges of 1.08 to 1.32 V and -40 to 125 C. They are defined once in corners/corners.toml, which corners/crossed.toml adds to the converter's configuration and corners/crossed_array.toml to the array's, so every row of those configurations is judged by signoff at these corners too.

| Label | Corner | MOS | Supply | Temperature | rppd and cmim |
|---|---|---|---|---|---|
| A | ss_cold_hv | ss | 1.32 V | -40 C | wcs |
| B | ff_hot_lv | ff | 1.08 V | 125 C | bcs |
| C | ff_cold | ff | 1.32 V | -40 C | bcs |
| D | ff_cold_lv | ff | 1.08 V | -40 C | bcs |
| E | tt_passive_wcs | tt | 1.2 V | 27 C | wcs |
| F | tt_passive_bcs | tt | 1.2 V | 27 C | bcs |
| G | ss_hot_passive_bcs | ss | 1.08 V | 125 C | bcs |
| H | ff_hot_passive_wcs | ff | 1.32 V | 125 C | wcs |

## 2. Runs

`make crossed` runs the shortest testbench of each block once at each crossed corner, one ngspice thread a run and no mismatch samples, outside CI:

| Block | Testbench |
|---|---|
| bias | bias |
| sampler | sampler |
| preamp, latch | comparator |
| almsar_aon, header | aon |
| header, almsar_aon, almsar_seq in kit cells | powerup |
| cdac_drive, cdac_array (extracted) | array |

Each run writes build/crossed/BENCH.CORNER.log, and build/crossed/summary.txt collects signoff's verdict for every row.

## 3. Results

The table below gives each row's figure at each crossed corner, from one `make crossed` on the commit that merged the comparator bias, the power-gated sequencer and the drawn array (the comparator columns on that merge, bias and sampler on the commit before it, with the same bias and sampler cells, the aon columns on the commit that stops the ready clock, and the powerup columns on commit 82a354b, with the routed sequencer and the power-up testbench that starts at the first CLK edge and integrates with the trapezoidal rule). Units are those of the limit.

| Row | Limit | A | B | C | D | E | F | G | H |
|---|---|---|---|---|---|---|---|---|---|
| bias_startup | at most 1 us | 0.0276 | 0.05 | 0.0219 | 0.0318 | 0.04 | 0.0408 | 0.0669 | 0.0407 |
| bias_loop | at most 0.8 | 0.52 | 0.544 | 0.513 | 0.526 | 0.521 | 0.535 | 0.556 | 0.522 |
| bias_vcm | at most 10 mV | 0.0025 | 0.0018 | 0.0005 | 0.0007 | 0.0001 | 0.0003 | 0.0005 | 0.006 |
| sampler_stress | at most 1.65 V | 1.52 | 1.3 | 1.51 | 1.38 | 1.43 | 1.41 | 1.36 | 1.49 |
| sampler_drive | at least 0.85 | 0.917 | 0.882 | 0.899 | 0.892 | 0.913 | 0.897 | 0.894 | 0.908 |
| sampler_turn_on | at most 5 ns | 0.588 | 0.641 | 0.41 | 0.642 | 0.638 | 0.633 | 1.02 | 0.452 |
| comparator_pole | 45 to 110 MHz | 57.4 | 92.6 | 83.2 | 93.5 | 64.6 | 84.4 | 85.3 | 64 |
| comparator_noise | at most 0.17 LSB | 0.0713 | 0.149 | 0.0775 | 0.0836 | 0.0976 | 0.105 | 0.149 | 0.132 |
| comparator_gain | at least 8 | 15.3 | 8.59 | 14.9 | 12.9 | 11.9 | 11.5 | 8.48 | 10 |
| comparator_decision | at most 5 ns | 0.679 | 0.733 | 0.45 | 0.775 | 0.739 | 0.694 | 1.19 | 0.524 |
| comparator_loop_margin | at least 45 deg | 55.5 | 62.5 | 50.2 | 52.7 | 59.6 | 57.6 | 65.1 | 62.6 |
| aon_hold | at least 0 ns | 31.6 | 39.3 | 41.7 | 38.2 | 31.5 | 38.6 | 35.1 | 36.2 |
| aon_clock_stopped | at most 0.12 V | 0.002 | 0.0025 | 0.0018 | 0.0021 | 0.0022 | 0.0023 | 0.003 | 0.0024 |
| powerup_early | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| powerup_ready | at least 0 ns | 30.9 | 36.5 | 40.3 | 36.6 | 30.1 | 37.1 | 33.2 | 33.3 |
| powerup_droop | at most 12 mV | 8.48 | 6.9 | 11.5 | 8.29 | 6.78 | 8.73 | 6.33 | 8.2 |
| powerup_rail_drop | at most 60 mV | 37.2 | 39.3 | 43.2 | 31.8 | 38.1 | 38 | 32.8 | 51.9 |
| array_dnl | at most 0.9 LSB | 0.229 | 0.175 | 0.17 | 0.17 | 0.232 | 0.17 | 0.172 | 0.23 |
| array_coupling | at most 0.03 fF | 0.0152 | 0.0152 | 0.0152 | 0.0152 | 0.0152 | 0.0152 | 0.0152 | 0.0152 |

Every row is met at every crossed corner. The power-up testbench with gear integration stopped at A with 'timestep too small' on VDDD while the rail came up (doc/failures/powerup-timestep.md); with the trapezoidal rule it runs through at all eight crossed corners. The smallest margin is the VDDD droop at C (ff, -40 C, 1.32 V), 11.5 mV against 12 mV.

The figures that come closest to their limits are the comparator gain at G (8.48) and B (8.59), where the pair has the least drain-source voltage at 125 C, the comparator noise at B and G (0.149 LSB), and the sampler stress at A (1.52 V), where the boosted gate swings furthest. The macro testbenches (convert, offset, wake, standby) were not run at the crossed corners, because one convert run costs about 20 CPU-minutes.
