# Cosimulation stops with a time reversal after the header

## 1. Symptom

The first wake runs with the header and the always-on cell stopped at tt with "Error: time reversal (3.32899e-07->3.328972088e-07) in Icarus Shim VPI!" and "XSPICE time is behind vtime", and the run was void. Later runs stopped the same way whenever the sequencer's pd input changed: with the PD bridge delayed by 1 ns (tt), by 5 ns (ff_hot, with KLU and a 5 ns step ceiling), and with the hold taken at a rising CLK edge in the circuit but passed on 10 ps later (ff_hot).

## 2. Cause

Icarus runs up to the end of each analog step in which d_cosim is called, and cannot step back when ngspice then rejects that step. pd now comes from the hold PDI of the always-on cell, a transistor node that crosses VDDD/2 at no breakpoint, and PRE follows pd without the clock, so the PRE edge and the bias precharge that it starts fell inside steps that ngspice rejected. Before the header, PD came from a PWL source, whose breakpoint keeps the steps short at that moment. A deck with PRE left open ran through, which points at the PRE edge.

## 3. Fix

The cosimulation view takes pd at the next falling CLK edge through an XSPICE flip-flop that PD sets at once (spice/sequencer_cosim.spice), so pd changes 20 ps after a clock breakpoint, as every clocked output does. The flip-flop's output delays had first been left at the XSPICE default of 1 ns, which put the edge back between breakpoints and gave one more stop at tt. The always-on cell ends the hold just after a rising CLK edge, so the falling-edge sampling gives the same release edge as the circuit, and only the start of PRE comes half a cycle late in this view.
