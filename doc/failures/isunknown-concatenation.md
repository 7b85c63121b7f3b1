# Known outputs reported unknown by the testbench

## 1. Symptom

The RTL testbench reported "outputs known" as failed right after a power-down in mid-frame and after a reset in mid-frame, while a $display of the same outputs at the same time step showed only 0 and 1.

## 2. Cause

In Icarus 13.0, $isunknown applied to the 55-bit concatenation of all outputs returned 1 although every bit was known. A check of each output on its own returned 0 at the same time. A plain 55-bit variable with the same value did not show the fault, so it depends on how the concatenated nets were driven.

## 3. Fix

The testbench applies $isunknown to each output separately. A reset test that looks for unknown outputs must do the same, or it can fail on a correct design.
