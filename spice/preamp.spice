* ----------------------------------------------------------------------------
* preamp.spice  comparator preamplifier, resistor-loaded NMOS pair
* ----------------------------------------------------------------------------

.subckt preamp VDDA VSSA INP INN VCM NBIAS EN OUTP OUTN

* ----------------------------------------------------------------------------
* Enable input gate
* ----------------------------------------------------------------------------
XMENBN  ENB   EN    VSSA  VSSA  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum logic
XMENBP  ENB   EN    VDDA  VDDA  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; balanced edges
XMENIN  ENI   ENB   VSSA  VSSA  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum logic
XMENIP  ENI   ENB   VDDA  VDDA  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; balanced edges

* ----------------------------------------------------------------------------
* Reference current, VCM over three load units
* ----------------------------------------------------------------------------
* The loop holds REF at VCM, so IREF = 0.6 VREFH / (3 RL). Every current of
* the stage is mirrored from IREF, so the load drops follow VREFH and the
* rppd ratio only, whatever the constant-gm current does.
XMOT    OTAT  NBIAS OTAS  VSSA  sg13_lv_nmos w=1u   l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 1/4 of the bias diode
XMOTS   OTAS  ENI   VSSA  VSSA  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; enable switch
XMOA    OTAM  REF   OTAT  VSSA  sg13_lv_nmos w=1u   l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; low gm/Id for slew at wake-up
XMOB    PG    VCM   OTAT  VSSA  sg13_lv_nmos w=1u   l=2u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOLA   OTAM  OTAM  VDDA  VDDA  sg13_lv_pmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOLB   PG    OTAM  VDDA  VDDA  sg13_lv_pmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCPG    PG    VDDA  cap_cmim w=26u l=26u                                                             ; dominant pole of the loop

XMREF   REF   PG    VDDA  VDDA  sg13_lv_pmos w=6u   l=1.5u  as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; PMOS unit, IREF
XRR1    REF   R1    VSSA  rppd  w=1u l=155u                                                         ; load unit
XRR2    R1    R2    VSSA  rppd  w=1u l=155u                                                         ; load unit
XRR3    R2    VSSA  VSSA  rppd  w=1u l=155u                                                         ; load unit

XMPGOFF PG    ENI   VDDA  VDDA  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; parks PG in power-down
XMOMOFF OTAM  ENI   VDDA  VDDA  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; parks OTAM in power-down

* ----------------------------------------------------------------------------
* Tail, twelve NMOS units
* ----------------------------------------------------------------------------
XMFEED  TAILG PG    VDDA  VDDA  sg13_lv_pmos w=6u   l=1.5u  as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; PMOS unit
XMTD    TAILG TAILG VSSA  VSSA  sg13_lv_nmos w=4u   l=1u    as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; NMOS unit
XMTAIL  TAIL  TAILG VSSA  VSSA  sg13_lv_nmos w=4u   l=1u    as=1.36p ad=1.36p ps=8.68u pd=8.68u   m=12  ; 12 IREF, 0.21 V of drain headroom at ss_cold
XMTOFF  TAILG ENB   VSSA  VSSA  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; holds tail off in power-down
XMTLOFF TAIL  ENB   VSSA  VSSA  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; holds the pair sources in power-down

* ----------------------------------------------------------------------------
* Bleed bias from a replica of one tail unit
* ----------------------------------------------------------------------------
* The tail mirror is off by several percent over temperature, because the
* tail drain sits up to 0.15 V away from the diode. The replica unit sees the
* tail's own drain voltage through a pair device at the same current density,
* and the bleed takes what it carries less one sixth of 1.5 IREF, so the load
* current stays 1.5 IREF whatever the mirror error.
XMRT    RT    TAILG VSSA  VSSA  sg13_lv_nmos w=4u   l=1u    as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; NMOS unit
XMRP    PB    VCM   RT    VSSA  sg13_lv_nmos w=4u   l=0.5u  as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; one sixth of XMINP
XMRS    PB    PG    VDDA  VDDA  sg13_lv_pmos w=1.5u l=1.5u  as=0.51p ad=0.51p ps=3.68u pd=3.68u    ; a quarter of a PMOS unit
XMBD    PB    PB    VDDA  VDDA  sg13_lv_pmos w=4.5u l=1.5u  as=1.53p ad=1.53p ps=9.68u pd=9.68u    ; bleed unit, 3/4 IREF
XMPBOFF PB    ENI   VDDA  VDDA  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; parks PB in power-down

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
XMINP   OUTN  INP   TAIL  VSSA  sg13_lv_nmos w=24u  l=0.5u  ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u  ; 6 IREF, width limited by the charge it takes from the plates
XMINN   OUTP  INN   TAIL  VSSA  sg13_lv_nmos w=24u  l=0.5u  ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u  ; matched to XMINP

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Each bleed source carries 4.5 IREF of the 6 IREF branch current, so a load
* unit drops 1.5 IREF RL = 0.3 VREFH and its resistance can be four times
* that of a plain load at the same drop.
XMHEAD  LOADS ENB   VDDA  VDDA  sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; small drop, low leakage in power-down
XRLP    LOADS OUTP  VSSA  rppd  w=1u l=155u                                                         ; load unit RL, 40 kOhm
XRLN    LOADS OUTN  VSSA  rppd  w=1u l=155u                                                         ; matched to XRLP
XMBLP   OUTP  PB    VDDA  VDDA  sg13_lv_pmos w=4.5u l=1.5u  as=1.53p ad=1.53p ps=9.68u pd=9.68u m=6  ; six bleed units
XMBLN   OUTN  PB    VDDA  VDDA  sg13_lv_pmos w=4.5u l=1.5u  as=1.53p ad=1.53p ps=9.68u pd=9.68u m=6  ; matched to XMBLP
XCLP    OUTP  VSSA  cap_cmim w=6u l=6u                                                              ; sets the output pole
XCLN    OUTN  VSSA  cap_cmim w=6u l=6u                                                              ; matched to XCLP

* ----------------------------------------------------------------------------
* Output clamps for power-down
* ----------------------------------------------------------------------------
XMOFFP  OUTP  ENB   VSSA  VSSA  sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; minimum, off in operation
XMOFFN  OUTN  ENB   VSSA  VSSA  sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; minimum, off in operation

* ----------------------------------------------------------------------------
* Wiring estimates
* ----------------------------------------------------------------------------
XCwOUTP OUTP  VSSA  cparasitic c=3f    ; route to latch inputs
XCwOUTN OUTN  VSSA  cparasitic c=3f    ; route to latch inputs
XCwTAIL TAIL  VSSA  cparasitic c=2f    ; pair sources and tail drain
XCwTAILG TAILG VSSA  cparasitic c=2f    ; tail mirror gates
XCwPG   PG    VSSA  cparasitic c=5f    ; PMOS mirror gates
XCwREF  REF   VSSA  cparasitic c=2f    ; reference resistor and OTA input
XCwPB   PB    VSSA  cparasitic c=3f    ; bleed gates

.ends preamp
