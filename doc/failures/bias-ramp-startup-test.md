# Start-up test on a supply ramp

## 1. Cause

The first power-up test tied EN to the ramping VDDA and held PRE low. With the gate of the start-up device tied to VSSA the core still started during the ramp at tt and ff_hot, because the rising supply alone takes the core out of its zero-current state. The test could not tell a working start-up circuit from a missing one.

## 2. Fix

EN is now driven low during the ramp and rises at its end, which is the same event as a power-down release. The start-up device is then the only path out of the zero-current state at tt and ss_cold, and the planted fault raises powerup_us from 0.04 us to 3.6 us at tt and to the 5 us window at ss_cold. At ss_hot and ff_hot the subthreshold leakage of XM2 starts the core within 0.45 us without help.
