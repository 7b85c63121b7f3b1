# Cosimulation finds no ports

## 1. Symptom

The first seq_cosim run never raised DVALID. The ngspice log showed "mismatched XSPICE/co-simulator input counts: 5/0" and the same for the outputs, and every measure failed.

## 2. Cause

The deck had .meas lines and a control block with run. Batch ngspice then runs the transient twice, once for the .meas lines and once for run. The first run was correct. The second one loaded Icarus again in the same process, and that instance found no top-level ports, so d_cosim was left with no inputs or outputs. The same deck without .meas lines ran once and worked.

## 3. Fix

The measures are control commands after run (meas, let, echo), and thresholds come from the corner through .csparam. A deck that uses .meas lines should leave run out of its control block, or it pays for the transient twice even without cosimulation.
