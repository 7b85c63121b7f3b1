# Flip-flops unknown after a reset held from time zero

## 1. Symptom

The first run of the RTL testbench reported every output unknown after reset, with RST_N low and PD high.

## 2. Cause

The testbench set RST_N and PD by declaration initialisers. Icarus applies those without an event, so no asynchronous clear edge reached the flip-flops, and the clock gate stayed closed, so no clock edge reached them either.

## 3. Fix

The testbench drives RST_N high and PD low at time zero and asserts the reset 5 ns later. A reset test must likewise assert the reset by an edge after time zero.
