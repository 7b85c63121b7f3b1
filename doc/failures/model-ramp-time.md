# Model ramp time in Icarus

## Symptom

The linearity bench runs a ramp of 32898 frames through the real-number model in Icarus for every corner and sample. With the first model the ramp took 22.4 to 25.4 CPU-seconds, more than the block simulations that set its parameters, and the bench runs 35 times in a sign-off.

## Cause

Icarus interprets a for loop in an always block one iteration at a time, at about 1 us an iteration on this machine. The sequencer decoded its thermometer code with a loop over the 31 units, which ran at every trial, and the model summed its 36 element weights in a loop at every decision. The sequencer alone, with a trivial comparator, took 19.3 s for 32000 frames.

## Fix

The model sums its weights from tables built once, eight UP bits a lookup, and the sequencer decodes the thermometer code with a shift, ~(31'h7fff_ffff << unary). The ramp now takes 9.7 s (tt parameters of the linearity bench). The shift maps to 138 other cells against 143 with the loop, and the RTL testbench, the mapped-netlist testbench and the logic bench pass unchanged. The SAR update stays a loop over the ten bits, because written as masks it mapped to 157 cells, above the budget of 150.
