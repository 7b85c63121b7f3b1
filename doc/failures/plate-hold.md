# Floating top plates pulled down in the testbench

## Symptom

In the first comparator bench the preamplifier inputs sat at 0.37 V in the operating point instead of 0.6 V. The tail left saturation and the gain read 4.2.

## Cause

The floating top plates were held at VCM by 1 TOhm only. Through 1 TOhm, a gate leakage of 0.2 pA in the input pair moves the plate by 0.23 V.

## Fix

The plates are held by a noiseless 1 GOhm, which leaves them 2 mV below VCM. Its time constant with the 0.9 pF array is 0.9 ms, so the plates still float through the transient, and its noise is excluded from the comparator noise.
