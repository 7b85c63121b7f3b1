# Preamplifier bias over process, supply and temperature

## Symptom

The comparator bench fed the preamplifier from an ideal 10 uA source into the NBIAS diode. In the macro NBIAS comes from the bias cell, whose constant-gm current is 6.2 to 17.5 uA over the corners, so the 6:1 tail ran from 37 to 105 uA. With the real bias cell the output pole reached 165 MHz and the noise 0.205 LSB at ff_hot, and at ss_hot the gain fell to 3.3 and the decision took 5.58 ns. At ff, 1.08 V and 125 C a load drop of about 0.87 V left the pair and the tail near triode.

## Cause

A constant-gm current keeps gm times a resistance constant, not a current times a resistance. The load drop followed the core current and the rppd corner together.

## Fix

The tail is now set by VCM over four rppd load units, through an OTA loop that holds REF at VCM, and the comparator bench takes NBIAS and VCM from the bias cell. The loop's phase margin is printed at every corner and held by the row comparator_loop_margin.

The first cut of the loop mirrored the tail and the bleed sources straight from IREF. Its load drop ran from 0.27 V at ss_cold to 0.35 V at ss_hot, because the NMOS tail mirror read 6 % low at ss_cold (tail drain 0.25 V against 0.40 V on the diode) and 7 % high at ss_hot (0.36 V against 0.22 V). With bleed sources carrying 3 of the 5 units of each branch, a tail error reaches the load current 2.5 times over. Lengthening the mirror to l = 4 um left the ss_hot error near 5 % and slowed wake-up to 0.53 us. The bleed gate is now set from a replica of one tail unit whose drain sits at the tail's own voltage, so the tail error cancels in the load current, and the load drop is 0.349 to 0.362 V at every corner and crossing run.
