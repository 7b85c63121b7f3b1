* ==========================================================================
* header.spice   PMOS header of the switched sequencer rail
* ==========================================================================

.subckt header VDDD VSSD HG VDDS

* --------------------------------------------------------------------------
* Header
* --------------------------------------------------------------------------
* L of 0.3 um trades on-resistance for leakage best: 2.4 nA/um off at ff_hot
* against 15 nA/um at 0.13 um, for 2.2 times the resistance.
XMH    VDDS  HG    VDDD  VDDD  sg13_lv_pmos w=100u l=0.3u ng=20 as=18.7p ad=17p ps=17.5u pd=6.8u  ; 63 Ohm at ss_hot, 0.24 uA off at ff_hot

* --------------------------------------------------------------------------
* Soft start
* --------------------------------------------------------------------------
* The rail slews at the gate pull-down current over this capacitor, so the
* inrush does not depend on how much decoupling the flow adds.
XCM    VDDS  HG    cap_cmim w=14u l=14u                                          ; 0.3 pF

* --------------------------------------------------------------------------
* Rail decoupling
* --------------------------------------------------------------------------
* NMOS gate capacitors, off with the rail in power-down, so they add no
* standby leakage.
XMD    VSSD  VDDS  VSSD  VSSD  sg13_lv_nmos w=40u l=2u ng=10 as=6.8p ad=5.4p ps=8.2u pd=6.8u  ; 1 pF against the clock-edge charge

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
XWHG   HG    VSSD  cparasitic c=10f

.ends header
