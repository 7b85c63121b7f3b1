* ============================================================================
* sampler.spice  bootstrapped gate driver for the sampling switches
* ============================================================================
.subckt sampler VDDA VSSA VIN TRACK VBOOST

* ----------------------------------------------------------------------------
* Input gate
* ----------------------------------------------------------------------------
XMIBP  TRKB   TRACK  VDDA   VDDA   sg13_lv_pmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; drives the pull-down gates
XMIBN  TRKB   TRACK  VSSA   VSSA   sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIIP  TRK    TRKB   VDDA   VDDA   sg13_lv_pmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMIIN  TRK    TRKB   VSSA   VSSA   sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* Boost capacitor and its charge path
* ----------------------------------------------------------------------------
XCB    TOP    BOT    cap_cmim w=31.5u l=31.5u                                                          ; 1.5 pF, bottom plate on the driven node
XMCH   TOP    VBOOST VDDA   TOP    sg13_lv_pmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; well on TOP, gate off once VBOOST = TOP
XMBG   BOT    TRKB   VSSA   VSSA   sg13_lv_nmos w=4u   l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; drags TOP and VBOOST down with BOT at hold entry

* ----------------------------------------------------------------------------
* Boosted path in track
* ----------------------------------------------------------------------------
XMTG   VBOOST PG     TOP    TOP    sg13_lv_pmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; charges 0.1 pF of gates in under 1 ns
XMPH   PG     TRK    VDDA   VDDA   sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; holds XMTG off
XMPL   PG     TRK    BOT    VSSA   sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; pulls PG to BOT at turn-on
XMIA   VIN    TRK    BOT    VSSA   sg13_lv_nmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; holds BOT up at turn-on until XMIN conducts
XMIN   VIN    VBOOST BOT    BOT    sg13_lv_nmos w=2u   l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; isolated p-well on BOT keeps gate-bulk at VDDA

XCwTOP TOP    VSSA   cparasitic c=20f
XCwBOT BOT    VSSA   cparasitic c=10f
XCwPG  PG     VSSA   cparasitic c=2f

* ----------------------------------------------------------------------------
* Cascoded pull-down
* ----------------------------------------------------------------------------
* The cascode sits in an isolated p-well tied to its source, so its drain
* junction sees VBOOST - VDDA + Vth, not the whole VBOOST.
XMCS   VBOOST VDDA   X      X      sg13_lv_nmos w=4u   l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 4 x XMPD, so X stays up while VBOOST falls
XMPD   X      TRKB   VSSA   VSSA   sg13_lv_nmos w=1u   l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; discharges VBOOST through XMCS

XMXH   X      TRKB   VDDA   VDDA   sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; parks X at VDDA in track

XCwX   X      VSSA   cparasitic c=3f

.ends sampler
