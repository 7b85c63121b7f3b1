# Test-offset step moved by the preamplifier's plate load

## Symptom

With a 72 um input pair and two 19 fF neutralisation capacitors the comparator rows held at every corner, but the offset bench at tt (`signoff sim signoff/almsar.toml offset --corner tt`) read TOPR steps of 13.17 to 14.53 LSB, a spread of 1.36 LSB against 0.25 LSB and a low step against 15 LSB. The code shifts stayed at 16 and the conversion residual at 0.475 LSB.

## Cause

The step is taken at the OFS edge, where the plates are 22 to 54 mV apart, and divided by the bit-4 trial step, which starts 19 mV from balance at every level. Both plates float, so each step is the drive divided by the plate capacitance plus the charge that the preamplifier takes, and that charge depends on the state of the pair. Away from balance one device carries most of the tail, its branch drops far more than 0.3 V because the bleed source no longer carries its share, and the device leaves saturation, where its full channel charge loads the plate. Diode clamps across the outputs, which hold the device in saturation, raised the coupling at 54 mV from 0.724 to 0.833, which supports this reading. A scratch deck (not kept in the project) of two plates, the bias cell, the preamplifier and the latch, stepping one plate in each of the two states, reproduced the fault: the coupling from the drive to the plate was 0.724 at 54 mV and 0.830 at 19 mV from balance, a step of 13.9 LSB, and the previous preamplifier gave 0.923 and 0.926 (16.0 LSB, 16.07 to 16.10 in the offset bench).

The coupling over the OFS range (22 to 54 mV) in the same bench was the figure of merit for the attempts below.

| Attempt | Coupling, 54 to 22 mV from balance | At 19 mV (trial) |
|---|---|---|
| 72 um pair, neutralisation | 0.724 to 0.78 | 0.830 |
| 72 um pair, no neutralisation | 0.733 at 54 mV | 0.783 |
| 72 um pair, neutralisation, 2 um / 0.5 um diode clamps across the outputs | 0.833 to 0.80 | 0.830 |
| 20 um pair, no neutralisation, the same clamps | 0.940 to 0.919 | 0.92 |
| 24 um pair, no neutralisation, bleed of 4.5 of 6 IREF | 0.868 to 0.877 | 0.896 |

Diode clamps kept the pair in saturation but added their own state dependence of the opposite sign.

## Fix

The pair is 24 um wide without neutralisation, and the bleed sources carry 4.5 of the 6 IREF of each branch, so the load is 40 kOhm and the gain stays above 8 (8.59 at ff, 125 C, 1.08 V). The coupling then varies by about 1 % over the OFS range, and the offset bench at tt reads steps of 15.56 to 15.75 LSB (spread 0.186 LSB) with every code shift at 16.
