* ----------------------------------------------------------------------------
* preamp.spice  comparator preamplifier, resistor-loaded NMOS pair
* ----------------------------------------------------------------------------

.subckt preamp VDDA VSSA INP INN NBIAS EN OUTP OUTN

* ----------------------------------------------------------------------------
* Enable input gate
* ----------------------------------------------------------------------------
XMENBN  ENB   EN    VSSA  VSSA  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum logic
XMENBP  ENB   EN    VDDA  VDDA  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; balanced edges
XMENIN  ENI   ENB   VSSA  VSSA  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum logic
XMENIP  ENI   ENB   VDDA  VDDA  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; balanced edges

* ----------------------------------------------------------------------------
* Tail mirror with gate switch
* ----------------------------------------------------------------------------
* The tail gate is reached through a transmission gate because an NMOS pass
* alone is near threshold when passing 0.6 V from a 1.08 V supply.
XMTGN   NBIAS ENI   TAILG VSSA  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; carries no DC current
XMTGP   NBIAS ENB   TAILG VDDA  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; carries no DC current
XMTOFF  TAILG ENB   VSSA  VSSA  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds tail off in power-down
XMTAIL  TAIL  TAILG VSSA  VSSA  sg13_lv_nmos w=2u   l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u m=6  ; 6 x bias diode for 60 uA

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
XMINP   OUTN  INP   TAIL  VSSA  sg13_lv_nmos w=20u  l=0.5u  ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; weak inversion, width limited by plate loading
XMINN   OUTP  INN   TAIL  VSSA  sg13_lv_nmos w=20u  l=0.5u  ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; matched to XMINP

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
XMHEAD  LOADS ENB   VDDA  VDDA  sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 30 mV drop, low leakage in power-down
XRLP    LOADS OUTP  VSSA  rppd  w=1u l=70u  ; 18 kOhm, best gain within ss_hot headroom
XRLN    LOADS OUTN  VSSA  rppd  w=1u l=70u  ; matched to XRLP
XCLP    OUTP  VSSA  cap_cmim w=10.7u l=10.7u  ; sets the output pole near 65 MHz
XCLN    OUTN  VSSA  cap_cmim w=10.7u l=10.7u  ; matched to XCLP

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
XCwTAILG TAILG VSSA  cparasitic c=1f    ; local mirror gate

.ends preamp
