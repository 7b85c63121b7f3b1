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
