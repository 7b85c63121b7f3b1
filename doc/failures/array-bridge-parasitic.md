# Bridge node parasitic far above its estimate

## Symptom

With the bridges at the schematic's estimate (25.81 fF, 4.095 um), the array bench on the first extraction gave weights of 15.33, 7.65, 3.83, 1.91 and 0.95 LSB for the lower elements and 1.40 LSB of DNL at tt, all of it at the 31 carries (`signoff sim signoff/cdac_array.toml array --corner tt`).

## Cause

The extracted BRGM parasitic is 34.2 fF, not 6 fF. The row straps of the adjacent BRGR rows add 8.0 fF, the Metal4 shields and the dummy ring 11.6 fF, and the exit route beside two VREFL tracks 10.4 fF. The 8.0 fF to BRGR also moves TOPR with every lower step, which takes a further 0.9 % off the lower weights at the comparator.

## Fix

Each bridge is sized from its own extracted node parasitic, Cb = (Cu + Cp/31)/(1 - 8.0/872) with 0.4 fF of reset-switch drain added to Cp. The main bridge is 27.0 fF (4.19 um) and the replica 26.7 fF (4.165 um). The DNL fell to 0.10 LSB at tt.

The grounded lines later drawn between the TOPR and BRGR rows changed both nodes, and the bridges are now 4.19 um and 4.06 um (doc/cdac.md, section 5).
