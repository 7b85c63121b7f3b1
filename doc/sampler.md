# Sampler

## 1. Design

The sampler drives the gates of the sampling switches with a bootstrapped voltage VBOOST. In hold (TRACK low) the boost capacitor XCB (1.50 pF at tt, 1.36 pF at the low cap corner) is charged to VDDA through XMCH, its bottom plate BOT is held at VSSA by XMBG and VBOOST is held at VSSA by the cascoded pull-down XMCS and XMPD. In track, XMPL pulls the gate PG of XMTG to BOT, XMTG connects the top plate TOP to VBOOST, and XMIN connects BOT to VIN, so VBOOST settles near VIN + 0.9 VDDA. XMIA lifts BOT from VIN during the first nanosecond, before VBOOST is high enough to open XMIN.

One subcircuit serves both instances. One drives the 32 input switches (32 x 1.0 fF of gate in inversion and 40 fF of wire), the other the two top-plate switches on VCM (2 x 8 fF and 20 fF). The boost capacitor is 19 to 21 times the larger gate load, depending on the cap corner.

## 2. Ports

The cell has the following ports.

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V |
| VIN | input | signal to be passed, VREFL to VREFH |
| TRACK | input | track phase, active high, own inverter pair; low in power-down |
| VBOOST | output | gate drive of the switches, VSSA in hold |

## 3. Device stress

VBOOST and TOP reach VIN + VDDA, about 2.2 V at ff_hot with VIN at VREFH. Every device that touches them is arranged so that no pair of its terminals exceeds 1.65 V. The PMOS devices XMCH and XMTG have their wells on TOP. The cascode XMCS and the input device XMIN are isolated NMOS (the kit's p-well in an nBuLay isolation box) with the bulk on their own sources, X and BOT. The isolation junctions are reverse-biased by at most VDDA and are not in the netlist. X is parked at VDDA by XMXH during track, so the cascode sees VBOOST - VDDA, and the wide cascode keeps X up while VBOOST falls at the start of hold. XMBG pulls BOT down together with VBOOST at hold entry, so that TOP follows BOT and does not stay high while VBOOST falls.

Only the gate-to-bulk voltage of the sampling switches themselves exceeds the rating. It is high only while the switch is in inversion, where the channel shields the oxide.

## 4. Verification

The sampler testbench runs both instances for two conversions at 16 MHz timing (track 281 ns, hold 719 ns). The input instance takes VIN = VREFH through 1 kOhm with 10 pF at the pin, and its 32 switches charge 25 fF bottom plates that are reset to VSSA in hold. The top-plate instance takes VIN from a 0.6 V node with 48 kOhm and 4 pF, and its two 4 um switches charge 0.9 pF top plates from 0 V. stress_v is the largest voltage over time between any two terminals of every device in both instances and of the 34 switches, the gate-to-bulk pair of the switches excepted. boost_v is the smallest VBOOST - VIN from 5 ns after TRACK rises to the end of track, and ton_ns runs from TRACK at mid-supply to VBOOST at 90 % of its settled value.

The results below come from the sampler bench in one `signoff run signoff/almsar.toml`, on the schematic with estimated wire loads.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| stress_v | 1.423 | 1.445 | 1.376 | 1.500 | 1.65 max |
| boost_v | 1.087 | 0.983 | 0.983 | 1.176 | |
| boost_vdda | 0.906 | 0.910 | 0.910 | 0.891 | 0.85 min |
| ton_ns | 0.63 | 1.02 | 1.02 | 0.44 | 5 max |
| idle_ua | 0.001 | 0.0001 | 0.004 | 0.164 | |

idle_ua is the VDDA current of both instances in hold. The largest stress is on XMCS (drain to source, at hold entry) at tt and both ss corners, and on XMCH (gate to source) at ff_hot. A run with a 20 ps step limit gave the same stress to four digits.
