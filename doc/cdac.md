# CDAC drivers and arrays

## 1. Design

The main array holds 64 units of 25.6 fF (cap_cmim, 4.08 um square). Thirty-one unary units (BM0 to BM30) and one sampling-only unit (BS) sit on TOPM. The lower segment (16, 8, 4, 2 and 1 units on BM31 to BM35) sits on BRGM, which couples to TOPM through the bridge capacitor. The reference-side array is a replica on TOPR and BRGR. All its bottom plates are tied to VREFL except the 16-unit offset element on BOFS. Fifty-two grounded dummies complete the ring around the 16 x 8 grid. Every unit is its own instance, so a mismatch run draws each unit separately.

The bridge capacitor is Cu + Cp/31, which makes the full scale of the lower segment exactly 31/32 of one upper unit. The schematic uses an estimated BRGM parasitic Cp of 6.0 fF (5.6 fF of strap and exit wire, 0.4 fF of reset-switch drain), so the bridge is 25.81 fF, a 4.095 um square. The extracted value replaces the estimate once the array is drawn.

The MIM top plate of every unit faces TOPM, TOPR, BRGM or BRGR, so the Metal5 bottom-plate parasitic lands on driven nodes. The bridge has its bottom plate on TOPM, where its parasitic only attenuates the signal and leaves the lower weights alone.

## 2. Drivers

Each upper element has a PMOS to VREFH, an NMOS to VREFL and an input switch to VIN gated by VBOOST. The PMOS gate is NAND(UP, TRACKB) and the NMOS gate is NOR(UP, TRACKI). Each gate turns its switch off through a strong device and on through a weak series pair, which gives about 1 ns of break-before-make without a separate timing signal. While TRACK is high both switches are off and the input switch holds the bottom plate at VIN. The lower and offset elements use two skewed inverters, because their bottom plates rest at VREFL during tracking. The sampling-only unit goes to VREFL when TRACK falls.

The VCM switches on TOPM and TOPR (4 um NMOS) are gated by VBTOP from the top-plate sampler. They are matched, so their charge injection appears on both plates. BRGM and BRGR are reset to VREFL by small NMOS switches gated by TOP.

## 3. Sampling sequence

TOP falls at the falling edge of cycle 2 and opens the top plates. The input switches open about 3 ns later, because SAMP, which drives the input sampler, is TOP delayed by three long-channel inverters inside cdac_drive. The bottom plates then float until TRACK falls at the falling edge of cycle 3 and the first trial starts. An input step after the sampling instant therefore no longer reaches TOPM through the floating top plate. The plan opened the input switches with TRACK, one cycle later, and a step from 0.95 V to 0.05 V in that cycle would have driven TOPM below VSSA, where the VCM switch and its junction conduct.

## 4. Verification

The convert testbench steps the input 10 ns after every sampling instant, from 0.9186 to 0.0442 among others, and converts correctly at every corner (rows conversion and bridge_min in signoff/almsar.toml). The offset testbench measures the TOPR step of the offset element against the TOPM step of the 16-unit element in the same conversion.
