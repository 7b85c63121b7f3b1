# Cell budget exceeded at first mapping

## 1. Symptom

The first mapping gave 35 flip-flops and 164 other cells, above the limit of 150.

## 2. Cause

dfflibmap put its own clock inverter in front of each of the 13 falling-edge flip-flops, and abc kept all of them. DOUT and DOFS were enable flip-flops, which the kit library only has as a flip-flop with a mux2 in front, so they cost 11 multiplexers.

## 3. Fix

An opt pass after dfflibmap merges the clock inverters into one. DOUT and DOFS are clocked through a second sg13g2_lgcp_1, fed from the gated clock, whose enable is high in cycle 13 of a running frame. The mapping now gives 35 flip-flops and 143 other cells.
