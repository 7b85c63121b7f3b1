# Sampler cascode stress at hold entry

## 1. Cause

With a 1 um cascode XMCS over a 1 um pull-down XMPD, the pull-down emptied node X at the start of hold before VBOOST had fallen, and XMCS saw 1.76 V from drain to source at tt. X also floated in track, where VBOOST coupled it above VDDA through the drain junction of the cascode.

## 2. Fix

XMCS became four times as wide as XMPD, so X stays near VDDA - Vth while XMCS discharges VBOOST, and XMXH parks X at VDDA during track. XMBG now pulls BOT down together with the VBOOST pull-down, so TOP and VBOOST come down together through XMTG. The largest terminal voltage is now 1.50 V at ff_hot.
