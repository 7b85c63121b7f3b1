# Bias power-down leakage

## 1. Cause

The first cut drew 0.38 uA from VDDA at ff_hot with EN low. With P parked at VDDA and N at VSSA, the four XM2 units still conducted 77 nA each in subthreshold from P through XRS, and each input inverter lost about 30 nA through its minimum-size NMOS, whose drain sat at VDDA with its gate low.

## 2. Fix

XMRS was placed between XRS and VSSA and opens in power-down, so the source of XM2 floats up and its gate-source voltage turns negative. The NMOS of the first inverter on EN and PRE became 0.15 um / 1 um, the rest of the input gates 0.5 um channels, and XMSU 0.15 um / 2 um. The power-down current at ff_hot fell to 0.077 uA. XMRS adds 0.16 kOhm to the 9.5 kOhm of XRS, and XRS was lengthened to keep 10 uA at tt.
