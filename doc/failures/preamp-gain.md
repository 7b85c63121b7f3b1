# Preamplifier gain below 8

## Symptom

The differential gain of the preamplifier is 6.65 at tt, 7.96 at ss_cold, 4.95 at ss_hot and 5.23 at ff_hot, against at least 8 at every corner.

## Cause

At ss_hot the supply is 1.08 V and the inputs sit at 0.6 V, so the source of the pair is near 0.3 V and a load drop of 0.55 V leaves the pair about 0.2 V of drain-source voltage. At 125 C and that voltage the lv NMOS in weak inversion has a gm/Id near 18 per volt but a gm/gds of only about 10 (a w = 40 um, l = 0.5 um device at 30 uA gave gm = 0.53 mS and gds = 50 uS). The bench bias is a fixed 10 uA, so the load drop also follows the rppd corner by plus or minus 10 %, and ff_hot has the smallest drop with the same low gm/Id.

A scan with ideal tail sources and ideal load resistors covered pair widths of 10 to 120 um, lengths of 0.5 to 2 um and load drops of 0.45 to 0.65 V. It reached at most 6.0 at ss_hot and 7.4 at ff_hot. A longer channel does not help because the lower gm/Id cancels the higher output resistance.

## Fix

None was found within one resistor-loaded stage, and the first cut keeps the plain pair at the width and load drop that give the best gain at ss_hot. The same scan with PMOS bleed sources carrying half of each branch current (ideal sources) reached 8.0 at ss_hot, before the noise and output resistance of real PMOS devices. Cross-coupled positive feedback on the outputs was not tried. It multiplies the gain by 1/(1 - k), where k follows gm/Id over the corners, so it would widen the spread of both the gain and the output pole.

The noise limit is met at this gain because the latch noise was lowered directly (see the note on latch noise). The row stays open.
