# Standby deck fails at ss_cold

## 1. Symptom

The standby deck of the kit-cell netlist ran at tt, ss_hot and ff_hot but stopped at ss_cold with "Transient op failed, timestep too small" after 827 s of CPU time. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the last node voltages were NaN.

## 2. Cause

The operating point of 35 flip-flops and two clock gates at -40 C does not converge. Switching from gear to trapezoidal integration did not help, so the failure lies in the operating point and not in the transient.

## 3. Fix

The transient starts with uic from zero node voltages. PD is high and RST_N is pulsed low at the start, so every flip-flop is cleared long before the measure window from 0.5 us to 1 us. The ss_cold run now takes 94 s of CPU time, and the ff_hot figure is the same as without uic.
