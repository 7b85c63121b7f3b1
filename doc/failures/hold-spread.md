# Hold of the switched sequencer too slow at ss_hot

## 1. Symptom

With the header gate pulled down by a long NMOS (0.15/1 um) and the ready delay set by 0.24 pF on the detector node, the power-up bench gave a hold of 51, 57 and 57 ns after PD at tt, ss_cold and ff_hot, but 91 ns at ss_hot. The macro testbenches need the end of the hold between two fixed rising CLK edges at every corner. Otherwise the first frame moves by one cycle at one corner, and the input steps of convert and offset no longer land on held samples.

## 2. Cause

Both delays were set by the current of a long NMOS at full gate drive, which halves from tt to ss_hot. The rail took 64 ns to reach 95 % of VDDD at ss_hot against 34 ns at tt, and the ready delay 27 ns against 17 ns.

## 3. Fix

The header gate now falls through a 30 kOhm rppd resistor, and the ready delay is an RC of 80 kOhm and 0.2 pF behind the detector. In a testbench of the always-on cell and the header alone (rail load 6.3 pF, VDDD behind 10 Ohm) the time from PD to the end of the hold fell from 51 to 95 ns to 37 to 57 ns over the four corners, with the rail at 95 % of VDDD 8 to 19 ns before that. The hold is now also taken at the next rising CLK edge, so the release edge no longer depends on the remaining spread as long as READY comes within one cycle of PD. The power-up bench figures are in the sequencer document, section 5.3.
