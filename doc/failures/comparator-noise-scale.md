# Comparator noise in converter LSB

## Symptom

The linearity bench gives comparator noise of 0.129 LSB at tt and 0.181 to 0.183 LSB at ff_hot (two mismatch samples), in LSB of the converter input. The comparator testbench gives 0.101 and 0.142 for the same preamplifier and latch, and its row comparator_noise (at most 0.17) is met at every corner.

## Cause

comparator.sp divides the input-referred noise by 0.93 mV, the top-plate LSB of the plan. With the extracted array, the 32 sampling units weigh 0.7465 of the top-plate capacitance at tt (array bench, 0.02333 a unit), so one input LSB is 0.729 mV at the top plates. The preamplifier's input capacitance and the array's wiring are part of that capacitance and were not in the plan's figure. In volts both testbenches agree: 93.8 uV at tt from benches/comparator_noise.sp against 0.101 x 0.93 mV = 93.9 uV from comparator.sp.

## Fix

None yet. The figure noise_lsb of the comparator testbench understates the noise by 0.93/0.729, so the row comparator_noise would read about 0.18 at ff_hot on the converter's own LSB, above its limit of 0.17. The specification's row sndr, which takes the comparator noise in volts together with kT/C and the mismatch of each sample, is met at ff_hot with 58.4 dB against 56 dB (signoff sim, linearity at ff_hot, two samples). The row stays in signoff/pending as comparator_noise_scale until the comparator testbench takes its LSB from the extracted array.
