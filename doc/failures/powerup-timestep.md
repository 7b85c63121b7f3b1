# Power-up testbench stops at ss_cold

## Symptom

The power-up testbench (benches/powerup.sp) stops with 'timestep too small' on VDDD while the header turns on in two cases: at ss, -40 C and 1.32 V (`make crossed`, 170 ns), and at ss_cold with the planted fault aon_hold_ignores_ready applied (180 ns), where the switched logic leaves reset while its rail is still rising. A rerun of the first case with the KLU solver stopped at the same point. The power-up rows are met at the four locked corners and at the seven other crossed corners.

## Cause

Not found yet. Both stops come when VDDS rises fastest into the kit-cell sequencer at the cold, slow corner, with VDDD behind its 10 Ohm source.

## Fix

None yet. Both cases stand in signoff/pending (crossed_powerup and almsar:faults:aon_hold_ignores_ready).
