# Input steps short at the preamplifier pins

## Symptom

The +0.25 LSB step arrived at the preamplifier pins as 0.238 to 0.242 LSB.

## Cause

The drive was scaled by the coupling from the drive to INP alone, read at 1 kHz. At 1 kHz the 1 GOhm plate hold still shunts about 0.16 pF of the coupling. INN also follows INP by a few percent through the gate of its input device and the common source node, so the pin difference is smaller than the INP step.

## Fix

The coupling is taken from the drive to INP minus INN at 1 MHz. The pins now see 0.253 LSB, and the coupling (0.87 to 0.89) is printed with the other figures.
