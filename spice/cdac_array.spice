* ==========================================================================
* cdac_array.spice   main and reference-side unit capacitor arrays
* ==========================================================================

.subckt cdac_array TOPM BRGM TOPR BRGR
+ BM0 BM1 BM2 BM3 BM4 BM5 BM6 BM7 BM8 BM9 BM10 BM11 BM12 BM13 BM14 BM15 BM16 BM17
+ BM18 BM19 BM20 BM21 BM22 BM23 BM24 BM25 BM26 BM27 BM28 BM29 BM30 BM31 BM32 BM33 BM34 BM35
+ BS BOFS VREFL VSSA

* Unit 4.08 um square: 24.97 fF area plus 0.65 fF perimeter, 25.6 fF in all.
* Every unit is its own instance so that each one draws its own mismatch.
* Each bridge is one unit plus a 31st of its node's parasitic Cp, taken from
* the extracted layout (layout/cdac_array.py) and 0.4 fF of reset-switch
* drain, and divided by 1 - 8.0/875 because BRGM and BRGR couple by 8.0 fF,
* so a step on one node moves the other plate the same way.

* --------------------------------------------------------------------------
* Main array, upper segment
* --------------------------------------------------------------------------
XCM0   TOPM BM0   cap_cmim w=4.08u l=4.08u
XCM1   TOPM BM1   cap_cmim w=4.08u l=4.08u
XCM2   TOPM BM2   cap_cmim w=4.08u l=4.08u
XCM3   TOPM BM3   cap_cmim w=4.08u l=4.08u
XCM4   TOPM BM4   cap_cmim w=4.08u l=4.08u
XCM5   TOPM BM5   cap_cmim w=4.08u l=4.08u
XCM6   TOPM BM6   cap_cmim w=4.08u l=4.08u
XCM7   TOPM BM7   cap_cmim w=4.08u l=4.08u
XCM8   TOPM BM8   cap_cmim w=4.08u l=4.08u
XCM9   TOPM BM9   cap_cmim w=4.08u l=4.08u
XCM10  TOPM BM10  cap_cmim w=4.08u l=4.08u
XCM11  TOPM BM11  cap_cmim w=4.08u l=4.08u
XCM12  TOPM BM12  cap_cmim w=4.08u l=4.08u
XCM13  TOPM BM13  cap_cmim w=4.08u l=4.08u
XCM14  TOPM BM14  cap_cmim w=4.08u l=4.08u
XCM15  TOPM BM15  cap_cmim w=4.08u l=4.08u
XCM16  TOPM BM16  cap_cmim w=4.08u l=4.08u
XCM17  TOPM BM17  cap_cmim w=4.08u l=4.08u
XCM18  TOPM BM18  cap_cmim w=4.08u l=4.08u
XCM19  TOPM BM19  cap_cmim w=4.08u l=4.08u
XCM20  TOPM BM20  cap_cmim w=4.08u l=4.08u
XCM21  TOPM BM21  cap_cmim w=4.08u l=4.08u
XCM22  TOPM BM22  cap_cmim w=4.08u l=4.08u
XCM23  TOPM BM23  cap_cmim w=4.08u l=4.08u
XCM24  TOPM BM24  cap_cmim w=4.08u l=4.08u
XCM25  TOPM BM25  cap_cmim w=4.08u l=4.08u
XCM26  TOPM BM26  cap_cmim w=4.08u l=4.08u
XCM27  TOPM BM27  cap_cmim w=4.08u l=4.08u
XCM28  TOPM BM28  cap_cmim w=4.08u l=4.08u
XCM29  TOPM BM29  cap_cmim w=4.08u l=4.08u
XCM30  TOPM BM30  cap_cmim w=4.08u l=4.08u
XCMS   TOPM BS    cap_cmim w=4.08u l=4.08u

* --------------------------------------------------------------------------
* Main array, lower segment and bridge
* --------------------------------------------------------------------------
* 16-unit element on BM31
XCL31_0  BRGM BM31 cap_cmim w=4.08u l=4.08u
XCL31_1  BRGM BM31 cap_cmim w=4.08u l=4.08u
XCL31_2  BRGM BM31 cap_cmim w=4.08u l=4.08u
XCL31_3  BRGM BM31 cap_cmim w=4.08u l=4.08u
XCL31_4  BRGM BM31 cap_cmim w=4.08u l=4.08u
XCL31_5  BRGM BM31 cap_cmim w=4.08u l=4.08u
XCL31_6  BRGM BM31 cap_cmim w=4.08u l=4.08u
XCL31_7  BRGM BM31 cap_cmim w=4.08u l=4.08u
XCL31_8  BRGM BM31 cap_cmim w=4.08u l=4.08u
XCL31_9  BRGM BM31 cap_cmim w=4.08u l=4.08u
XCL31_10 BRGM BM31 cap_cmim w=4.08u l=4.08u
XCL31_11 BRGM BM31 cap_cmim w=4.08u l=4.08u
XCL31_12 BRGM BM31 cap_cmim w=4.08u l=4.08u
XCL31_13 BRGM BM31 cap_cmim w=4.08u l=4.08u
XCL31_14 BRGM BM31 cap_cmim w=4.08u l=4.08u
XCL31_15 BRGM BM31 cap_cmim w=4.08u l=4.08u
* 8-unit element on BM32
XCL32_0  BRGM BM32 cap_cmim w=4.08u l=4.08u
XCL32_1  BRGM BM32 cap_cmim w=4.08u l=4.08u
XCL32_2  BRGM BM32 cap_cmim w=4.08u l=4.08u
XCL32_3  BRGM BM32 cap_cmim w=4.08u l=4.08u
XCL32_4  BRGM BM32 cap_cmim w=4.08u l=4.08u
XCL32_5  BRGM BM32 cap_cmim w=4.08u l=4.08u
XCL32_6  BRGM BM32 cap_cmim w=4.08u l=4.08u
XCL32_7  BRGM BM32 cap_cmim w=4.08u l=4.08u
* 4-unit element on BM33
XCL33_0  BRGM BM33 cap_cmim w=4.08u l=4.08u
XCL33_1  BRGM BM33 cap_cmim w=4.08u l=4.08u
XCL33_2  BRGM BM33 cap_cmim w=4.08u l=4.08u
XCL33_3  BRGM BM33 cap_cmim w=4.08u l=4.08u
* 2-unit element on BM34
XCL34_0  BRGM BM34 cap_cmim w=4.08u l=4.08u
XCL34_1  BRGM BM34 cap_cmim w=4.08u l=4.08u
* 1-unit element on BM35
XCL35_0  BRGM BM35 cap_cmim w=4.08u l=4.08u
* bottom plate on TOPM, where its substrate parasitic only attenuates
XCBM   BRGM TOPM cap_cmim w=4.19u l=4.19u  $ Cp 34.9 fF gives 27.0 fF

* --------------------------------------------------------------------------
* Reference-side array, upper segment at VREFL
* --------------------------------------------------------------------------
XCR0   TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR1   TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR2   TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR3   TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR4   TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR5   TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR6   TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR7   TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR8   TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR9   TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR10  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR11  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR12  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR13  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR14  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR15  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR16  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR17  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR18  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR19  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR20  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR21  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR22  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR23  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR24  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR25  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR26  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR27  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR28  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR29  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCR30  TOPR VREFL cap_cmim w=4.08u l=4.08u
XCRS   TOPR VREFL cap_cmim w=4.08u l=4.08u

* --------------------------------------------------------------------------
* Reference-side lower segment, offset element and bridge
* --------------------------------------------------------------------------
* 16-unit offset element on BOFS
XCO_0   BRGR BOFS cap_cmim w=4.08u l=4.08u
XCO_1   BRGR BOFS cap_cmim w=4.08u l=4.08u
XCO_2   BRGR BOFS cap_cmim w=4.08u l=4.08u
XCO_3   BRGR BOFS cap_cmim w=4.08u l=4.08u
XCO_4   BRGR BOFS cap_cmim w=4.08u l=4.08u
XCO_5   BRGR BOFS cap_cmim w=4.08u l=4.08u
XCO_6   BRGR BOFS cap_cmim w=4.08u l=4.08u
XCO_7   BRGR BOFS cap_cmim w=4.08u l=4.08u
XCO_8   BRGR BOFS cap_cmim w=4.08u l=4.08u
XCO_9   BRGR BOFS cap_cmim w=4.08u l=4.08u
XCO_10  BRGR BOFS cap_cmim w=4.08u l=4.08u
XCO_11  BRGR BOFS cap_cmim w=4.08u l=4.08u
XCO_12  BRGR BOFS cap_cmim w=4.08u l=4.08u
XCO_13  BRGR BOFS cap_cmim w=4.08u l=4.08u
XCO_14  BRGR BOFS cap_cmim w=4.08u l=4.08u
XCO_15  BRGR BOFS cap_cmim w=4.08u l=4.08u
* 8-unit element at VREFL
XCQ8_0  BRGR VREFL cap_cmim w=4.08u l=4.08u
XCQ8_1  BRGR VREFL cap_cmim w=4.08u l=4.08u
XCQ8_2  BRGR VREFL cap_cmim w=4.08u l=4.08u
XCQ8_3  BRGR VREFL cap_cmim w=4.08u l=4.08u
XCQ8_4  BRGR VREFL cap_cmim w=4.08u l=4.08u
XCQ8_5  BRGR VREFL cap_cmim w=4.08u l=4.08u
XCQ8_6  BRGR VREFL cap_cmim w=4.08u l=4.08u
XCQ8_7  BRGR VREFL cap_cmim w=4.08u l=4.08u
* 4-unit element at VREFL
XCQ4_0  BRGR VREFL cap_cmim w=4.08u l=4.08u
XCQ4_1  BRGR VREFL cap_cmim w=4.08u l=4.08u
XCQ4_2  BRGR VREFL cap_cmim w=4.08u l=4.08u
XCQ4_3  BRGR VREFL cap_cmim w=4.08u l=4.08u
* 2-unit element at VREFL
XCQ2_0  BRGR VREFL cap_cmim w=4.08u l=4.08u
XCQ2_1  BRGR VREFL cap_cmim w=4.08u l=4.08u
* 1-unit element at VREFL
XCQ1_0  BRGR VREFL cap_cmim w=4.08u l=4.08u
XCBR   BRGR TOPR cap_cmim w=4.06u l=4.06u  $ Cp 38.8 fF gives 27.1 fF, less 1.7 fF of BRGR-TOPR wiring beyond the main bridge's own

* --------------------------------------------------------------------------
* Dummy ring
* --------------------------------------------------------------------------
* 52 grounded units around the 16 x 8 active grid
XCD0   VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD1   VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD2   VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD3   VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD4   VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD5   VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD6   VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD7   VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD8   VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD9   VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD10  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD11  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD12  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD13  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD14  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD15  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD16  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD17  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD18  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD19  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD20  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD21  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD22  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD23  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD24  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD25  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD26  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD27  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD28  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD29  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD30  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD31  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD32  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD33  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD34  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD35  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD36  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD37  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD38  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD39  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD40  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD41  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD42  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD43  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD44  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD45  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD46  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD47  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD48  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD49  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD50  VSSA VSSA cap_cmim w=4.08u l=4.08u
XCD51  VSSA VSSA cap_cmim w=4.08u l=4.08u

.ends cdac_array
