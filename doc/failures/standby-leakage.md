# Sequencer standby current above its budget

## 1. Symptom

The kit-cell netlist draws 4.86 uA from VDDD at ff_hot with PD high and CLK running (benches/standby_seq.sp). The power-down budget (Almsar architecture, section 5) gives the sequencer 2.8 uA, its leakage and clock pins together, and the specification allows the whole macro 5 uA.

## 2. Cause

Leakage of the cells themselves. The same netlist draws 4.62 uA with CLK stopped, so the clock gate adds only about 0.24 uA. The 35 flip-flops carry about half of the leakage by the Liberty figures. The budget took the fast-corner leakage as 20 times the slow 125 C Liberty figure, which is 0.14 uA for this netlist, while the transistor simulation gives 32 times.

## 3. Fix

Not fixed in the sequencer, because removing cells cannot close a factor of nearly two. The fallback of the same section applies. The sequencer, its CLK buffer and its decap fill sit on a switched rail behind a PMOS header in the analog top level, and a hand-written always-on cell on VDDD takes PD, drives EN and AMP_EN, turns the header on softly and holds the sequencer in reset until its rail is ready (sequencer document, section 5). The macro's standby current is now 1.738 uA at ff_hot, 0.337 uA of it from VDDD, and at most 0.080 uA at the other corners (`signoff sim signoff/almsar.toml standby --corner C`).
