# UP0 glitch during the rail ramp at ss_cold

## 1. Symptom

The power-up bench at ss_cold counted one early output (powerup_early 1 against 0). UP0 rose to 0.286 V, above a quarter of VDDD (0.27 V), for about 0.3 ns at 179.7 ns, 35 ns after PD fell and 11 ns before the hold ended, while VDDS passed 0.85 V.

## 2. Cause

At ss_cold the kit cells act on the asynchronous reset only when VDDS is near 0.85 V. Until then the synchroniser output had drifted up to 0.37 V with the rail, and when it fell the SAR flip-flops cleared and the thermometer decode driving UP0 switched once. Its pull-up then fought an NMOS clamp of 0.3/0.13 um.

## 3. Fix

The clamps are 1/0.13 um and the NAND that drives PDI is twice as wide, to keep the edge of PDI on 53 clamp gates. The clamps are on only while the rail is off or rising, so they add no standby leakage.
