# Preamplifier gain below 8

## Symptom

With plain rppd loads the differential gain of the preamplifier was 6.65 at tt, 7.96 at ss_cold, 4.95 at ss_hot and 5.23 at ff_hot, against at least 8 at every corner.

## Cause

At 125 C the lv NMOS pair in weak inversion has a gm/Id near 18 to 20 per volt and a gm/gds of only 15 to 20 at 0.25 to 0.45 V of drain-source voltage (for example 17.9 and 19.5 for 40 um / 0.5 um at 30 uA and ss_hot). The gain of a resistor-loaded stage is gm/Id times the load drop before the output conductance, and the drop is bounded by the pair's headroom at 1.08 V. A scan with ideal tail sources and ideal load resistors over pair widths of 10 to 120 um, lengths of 0.5 to 2 um and load drops of 0.45 to 0.65 V reached at most 6.0 at ss_hot and 7.4 at ff_hot. A longer channel does not help because the lower gm/Id cancels the higher output resistance.

## Fix

PMOS bleed sources carry 4.5 of the 6 IREF of each branch, so the load resistance is four times that of a plain load at the same drop. The attempts are listed below. Each was run with `signoff sim signoff/almsar.toml comparator` at the named corners.

| Attempt | Pair | Bleed share | Load drop | Gain |
|---|---|---|---|---|
| plain loads, ideal 10 uA bias | 20 um / 0.5 um | none | 0.5 V | 4.95 (ss_hot) to 7.96 (ss_cold) |
| bleed from IREF, plain NMOS mirror | 64 um / 0.5 um | 3 of 5 | 0.31 to 0.35 V | 7.44 (ff, 125 C, 1.08 V), 7.76 and 7.78 (ss_hot, two mirror sizes) |
| bleed from a tail replica, neutralisation | 72 um / 0.5 um | 4 of 6 | 0.33 V | 8.45 (ff, 125 C, 1.08 V), 8.65 (ss_hot), 12.0 (tt) |
| bleed from a tail replica | 24 um / 0.5 um | 4.5 of 6 | 0.35 to 0.36 V | 8.59 (ff, 125 C, 1.08 V), 8.72 (ss_hot), 9.68 (ff_hot), 11.67 (tt), 13.31 (ss_cold) |

The third design met every comparator row but its plate load moved the test-offset step out of its rows (see the failure note on the plate load). The last design meets the gain row at the four corners and at the crossings of the comparator description (section 4), and keeps the test-offset rows. Cross-coupled positive feedback on the outputs was not used. It multiplies the gain by 1/(1 - k), where k follows gm/Id over the corners, so it would widen the spread of both the gain and the output pole.

The higher bleed share adds the noise of the bleed sources, and noise_lsb is 0.149 at ff, 125 C, 1.08 V against 0.17.
