# Latch noise at ff_hot

## Symptom

With the first latch (2 um tail, no added drain capacitance) and the first preamplifier, noise_lsb was 0.170 at ff_hot, at the limit of 0.17. The latch part alone was 0.136 LSB behind the preamplifier gain.

## Cause

At ff_hot the clocked tail carries a large current, so the drains of the input pair fell 0.3 V in 28 ps. The input-referred noise of the latch grows as the integration time shrinks, and the low preamplifier gain at the hot corners passes more of it to the input.

## Fix

A 24 fF MIM capacitor was placed on each drain of the input pair and the tail was narrowed to 1 um. The integration now takes 89 ps at ff_hot, the latch part is 0.096 LSB and noise_lsb is 0.144. The decision at ss_hot slowed from 1.1 ns to 2.8 ns, against 5 ns, and the latch current rose to 1.7 uA at ff_hot, against about 3 uA.
