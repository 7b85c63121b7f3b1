# Bias cell

## 1. Design

The bias cell is a constant-gm (beta-multiplier) core built from sg13_lv devices and one rppd resistor. XM1 is a 2 um / 1 um NMOS diode. XM2 is four copies of it in parallel (K = 4) with XRS (9.5 kOhm) in its source, and the PMOS mirror XMP1 to XMP3 (4 um / 1 um) closes the loop. The third mirror output feeds XMB, a 2 um / 1 um NMOS diode whose gate and drain form NBIAS. The core carries 10.2 uA per branch at the typical corner. The current follows 1/(mu R^2), so it rises with temperature and with the low-resistance corner.

The start-up device XMSU pulls the mirror gate P down while the core is in its zero-current state. Its gate SU is held up by the weak PMOS XMSL and pulled down by XMSS, a copy of XM1, as soon as N rises. In operation SU rests below 10 mV, and XMSU then leaks at most 14 nA (ff_hot), under 0.1 % of the core current.

VCM is taken from a divider of ten equal rppd units (4.9 kOhm each) between VREFH and VREFL, four above VCM and six below, so VCM = 0.6 VREFH and the divider draws about 20 uA. The divider is four times stiffer than the 5 uA of the plan, because the top-plate sampler draws its boost charge from VCM at every track start (doc/failures/vcm-boost-charge.md). The PMOS XMVS disconnects it from VREFH. A second divider of five 3.9 kOhm units with the same ratio is switched in at both ends while PRE is high and speeds the first charge of VCM after release. Two cap_cmim capacitors hold at least 4.1 pF on VCM at every cap corner.

## 2. Ports

The cell has the following ports.

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V |
| VREFH, VREFL | input | divider ends, 1.0 V and 0 V |
| EN | input | enable, active high, own inverter pair |
| PRE | input | precharge of VCM, active high, own inverter pair |
| NBIAS | output | gate of the 2 um / 1 um NMOS reference diode |
| VCM | output | 0.6 VREFH, 12 kOhm source resistance, 4.1 pF or more to VSSA |

## 3. Operation

With EN high the core runs and VCM is held by the main divider. PRE is expected high for about 0.3 us after EN rises. The core itself needs no precharge, because it settles within 0.07 us of EN at every corner. The precharge divider (Thevenin resistance 4.7 kOhm) brings VCM from VREFL to its final value within 0.15 us and restores it after the top plates of both CDACs (0.9 pF each, starting near 0 V) are connected to it.

With EN low, XMPP parks P at VDDA, XMPN and XMPB pull N and NBIAS to VSSA, XMSD holds SU low and XMRS opens the source resistor so that the source of XM2 floats up and cuts its subthreshold leakage. Both VCM dividers are disconnected from VREFH and VCM decays toward VREFL through the lower units. No DC path remains.

## 4. Verification

The bias testbench runs three copies of the cell, each loading NBIAS with a 12 um / 1 um NMOS whose drain is held at 0.15 V and 50 fF of wire.

- Power-up. VDDA ramps from 0 V to VDD in 1 us, EN rises at the end of the ramp and PRE stays low. The core current is read from the voltage across XRS and a bench replica of it. powerup_us runs from the end of the ramp to the last instant outside 5 % of the final current. A core that never reaches 2 uA is reported with the whole 5 us window.
- Wake-up. EN rises after 2 us of power-down, PRE is high for 0.3 us, and the two top plates are connected through 2 kOhm NMOS switches 0.15 us after EN. vcm_error_mv compares VCM 0.75 us after EN with its value 3.5 us later. idle_ua is the VDDA and VREFH current in power-down.
- Loop gain. Two AC current injections at N and P give the loop gain T = Znp Zpn / (Znn Zpp), which equals the gain around the loop cut at either node with its loading kept. loop_gain is the peak of |T| from 1 kHz to 10 GHz. Cutting the gates of XM2 in a scratch copy of the cell gave the same figure to four digits.

The results below come from the bias bench in one `signoff run signoff/almsar.toml`, on the schematic with estimated wire loads.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| powerup_us | 0.040 | 0.043 | 0.068 | 0.042 | 1.0 max |
| loop_gain | 0.528 | 0.537 | 0.545 | 0.538 | 0.8 max |
| vcm_error_mv | 0.001 | 0.001 | 0.001 | 0.001 | 10 max |
| core_ua | 10.2 | 6.2 | 11.4 | 17.5 | |
| idle_ua | 0.0007 | 0.00004 | 0.005 | 0.077 | |
| wake_us | 0.041 | 0.042 | 0.068 | 0.042 | |

## 5. Notes

The core current spreads from 6.2 uA (ss_cold) to 17.5 uA (ff_hot), which keeps gm times an rppd resistance constant but scales every mirrored current by the same factor.

The planted fault (the gate of XMSU tied to VSSA) raises powerup_us to 3.6 us at tt and 5 us at ss_cold. At ss_hot and ff_hot the subthreshold leakage of XM2 alone takes the core out of its zero-current state, within 0.45 us and 0.07 us, so the fault is not visible at those corners.
