# Test offset 43 % too large on the extracted array

## Symptom

The offset testbench on the first drawn array (`signoff sim signoff/almsar.toml offset --corner tt`) gave a test-offset step of 22.88 to 22.91 LSB and code shifts of 21 and 22 LSB, against 15 to 17 LSB and 14 to 18 LSB. The schematic had given 16.07 to 16.10 LSB.

## Cause

The TopMetal1 plates of the TOPR rows faced those of the BRGR rows across the 2.22 um gap, 10.2 fF in all. That capacitance lies in parallel with the replica bridge, so the offset element reached TOPR through 36.9 fF instead of 26.7 fF. A charge solve of the extracted network gave the same 19.6 mV step at TOPR for a 14.4 mV step of the 16-unit element at TOPM.

## Fix

The gaps between the TOPR and BRGR rows grow by 1.3 um and carry a grounded TopMetal1 line, which leaves 2.3 fF between BRGR and TOPR, most of it at the replica bridge in column 15. The replica bridge is sized with that remainder in parallel. BOFS to TOPR fell from 0.25 fF to 0.03 fF.
