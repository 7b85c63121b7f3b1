# Sampler bottom plate below ground at turn-on

## 1. Cause

At the start of track XMBG releases BOT before VBOOST is high enough to open XMIN. For a few hundred picoseconds BOT was held by nothing but its own parasitic capacitance, so the charge that XMTG moved from TOP to the gate load pulled TOP and BOT down together. BOT fell to -0.31 V at ff_hot, clamped by the drain junction of XMBG, and XMPL and XMPH saw 1.63 V between their terminals.

## 2. Fix

XMIA, an NMOS from VIN to BOT gated by TRK, holds BOT up from the moment TRACK rises until XMIN conducts. BOT now stays above -30 mV at every corner, well short of forward bias.
