# Sampling-offset testbench stopped at its first step

## Symptom

The first version of the sampling-offset testbench ran at tt, ss_hot and ff_hot, but stopped at ss_cold at the first time point with 'timestep too small', so the model agreement of the convert testbench failed there.

## Cause

The testbench starts in a hold, with TOP and TRACK low and the top plates and bridge nodes floating. With no initial condition on those nodes, the first time step at ss_cold did not converge.

## Fix

The testbench sets the top plates and bridge nodes to 0 V at the start, as the macro fixture does after a long power-down. The figure sampling_offset_v is taken after the plates have tracked and floated again, so the start value does not reach it. It runs at all four corners (doc/model.md, section 10).
