# Cosimulation stops with a time reversal after the header

## 1. Symptom

The first wake runs with the header and the always-on cell stopped at tt with "Error: time reversal (3.32899e-07->3.328972088e-07) in Icarus Shim VPI!" and "XSPICE time is behind vtime", and no code was written. Runs with other ready delays stopped the same way 41 and 53 ns after PD fell, away from any CLK edge.

## 2. Cause

Each stop came when the sequencer's pd input changed. pd now comes from the hold PDI of the always-on cell, a transistor node that crosses VDDD/2 at no breakpoint, and PRE follows pd without the clock. The PRE edge then fell inside an analog step that ngspice rejected and repeated with a shorter step, and Icarus cannot step back. Before the header, PD came from a PWL source, whose breakpoint keeps the steps short at that moment. With PRE left open the same deck ran through, and with the PD bridge delayed by 1 ns it still stopped, 1 ns later.

## 3. Fix

The PD input of the cosimulation view has its own bridge model with 5 ns delays (spice/sequencer_cosim.spice), so PRE changes after the edges of the hold have settled. The failing deck then ran through. The 5 ns are added to the modelled hold in every cosimulation bench, and PD in convert and offset falls at 249 ns so that the hold ends between the same two rising CLK edges at every corner.
