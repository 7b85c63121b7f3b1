# VCM low at the sampling instants

## 1. Symptom

In the first convert run at tt, VCM read 0.597 V at the first sampling instant after release and 0.569 V at every later one. The codes were right, because both top plates sample the same VCM, but the wake figure compares the first sampling instant with the steady one and would have read about 28 mV against its 10 mV limit.

## 2. Cause

The top-plate sampler takes its input from VCM. At each track start the bottom plate of its 1.5 pF boost capacitor moves from VSSA to VCM, which draws about 0.9 pC from VCM. With the 5 uA divider of the plan (48 kOhm seen from VCM, 4.2 pF) VCM recovers with a 200 ns time constant, and the track phase lasts 280 ns.

## 3. Fix

The VCM divider was made 20 uA (4.9 kOhm units, 12 kOhm seen from VCM), so VCM recovers with a 50 ns time constant inside the track phase. The active current rises by 15 uA, well within the 200 uA limit.
