# Cosimulation time reversals after the ready clock was stopped

## Symptom

The ready flip-flop of the always-on cell was first clocked at every CLK edge while the converter ran, and each edge moved about twenty nodes of the cell. To stop it once READY is taken, its clock NAND got a third input, LB from a new static ready latch, with the CLK NMOS at the bottom of the stack. The wake testbench at tt then printed "XSPICE time is behind vtime" and "time reversal ... in Icarus Shim VPI" ten times, each inside a falling CLK edge during conversion (1.551324 us, 1.67632 us and so on), and signoff took no figure from the run. The power-up testbench was unaffected.

## Cause

With LB low, the node between the LB and CLK transistors of the NAND had no driven path while CLK was low. Each falling CLK edge pulled it below VSSD through the CLK transistor's overlap capacitance. ngspice took its step into the edge, Icarus ran up to the end of that step for the clock event, and ngspice then rejected the step for this node's error, which Icarus cannot undo (see the note "Cosimulation stops with a time reversal after the header"). A run with the cell's clock input fed from a separate source that stops after the wake-up had no reversals.

## Fix

CLK now reaches the flip-flop through a transmission gate, open while G = NOR(PD, L) is high, and an NMOS holds CKG low while the gate is shut. No node on the CLK side floats. The wake testbench at tt then ran without a reversal, with four codes of 428, first_code_us = 1.5624 and vcm_error_mv = 0.1465 (`signoff sim signoff/almsar.toml wake --corner tt`), and the always-on testbench (benches/aon.sp) shows CKG within 2.3 mV of VSSD from 1 ns after the hold until PD rises.

## Second symptom

With the transmission gate, the convert testbench at ff_hot still printed ten time reversals, the first at 0.645 us during the wake-up and the next at 3.7388 us, while tt, ss_cold, ss_hot and the offset testbench ran clean. The codes of that run, read from its data file, were those of the other corners, but signoff takes no figure from a run that prints an error.

## Second cause

d_cosim advances Icarus when ngspice has solved a step. If the sequencer's outputs change more than the cosimulation delay (10 ps) before the end of that step, d_cosim cuts the step back to just after the output, behind the time that Icarus has already reached. The ready flip-flop used to switch at every CLK edge and kept ngspice's steps across the edges short, so this did not arise before.

## Second fix

The cosimulation delay is 50 ps (spice/sequencer_cosim.spice), still shorter than the clock-to-output time of a kit flip-flop. The first 4 us of the same ff_hot deck then ran without a reversal with 30 ps and with 50 ps, and gave the same three codes (940, 45, 812) as with 10 ps.
