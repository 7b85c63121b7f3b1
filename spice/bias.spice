* ============================================================================
* bias.spice  constant-gm bias current and VCM reference
* ============================================================================
.subckt bias VDDA VSSA VREFH VREFL EN PRE NBIAS VCM

* ----------------------------------------------------------------------------
* Input gates
* ----------------------------------------------------------------------------
XMENBP ENB   EN    VDDA  VDDA  sg13_lv_pmos w=1u   l=0.5u  ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; long L against leakage
XMENBN ENB   EN    VSSA  VSSA  sg13_lv_nmos w=0.15u l=1u   ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; narrow and long against leakage
XMENIP ENI   ENB   VDDA  VDDA  sg13_lv_pmos w=1u   l=0.5u  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMENIN ENI   ENB   VSSA  VSSA  sg13_lv_nmos w=0.5u l=0.5u  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPRBP PREB  PRE   VDDA  VDDA  sg13_lv_pmos w=1u   l=0.5u  ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; long L against leakage
XMPRBN PREB  PRE   VSSA  VSSA  sg13_lv_nmos w=0.15u l=1u   ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; narrow and long against leakage
XMPRIP PREI  PREB  VDDA  VDDA  sg13_lv_pmos w=1u   l=0.5u  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPRIN PREI  PREB  VSSA  VSSA  sg13_lv_nmos w=0.5u l=0.5u  ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ----------------------------------------------------------------------------
* Constant-gm core
* ----------------------------------------------------------------------------
XMP1   P     P     VDDA  VDDA  sg13_lv_pmos w=4u   l=1u    ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; long L for mirror accuracy
XMP2   N     P     VDDA  VDDA  sg13_lv_pmos w=4u   l=1u    ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; matches XMP1
XMP3   NBIAS P     VDDA  VDDA  sg13_lv_pmos w=4u   l=1u    ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; matches XMP1
XM1    N     N     VSSA  VSSA  sg13_lv_nmos w=2u   l=1u    ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; unit device, same as NBIAS diode
XM2A   P     N     S     VSSA  sg13_lv_nmos w=2u   l=1u    ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; four units, K = 4
XM2B   P     N     S     VSSA  sg13_lv_nmos w=2u   l=1u    ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; four units, K = 4
XM2C   P     N     S     VSSA  sg13_lv_nmos w=2u   l=1u    ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; four units, K = 4
XM2D   P     N     S     VSSA  sg13_lv_nmos w=2u   l=1u    ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; four units, K = 4
XRS    S     SR    VSSA  rppd  w=0.5u  l=18.5u                                                  ; 9.5 kOhm sets 10 uA at tt
XMRS   SR    ENI   VSSA  VSSA  sg13_lv_nmos w=4u   l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 0.16 kOhm, opens in power-down against XM2 leakage
XMB    NBIAS NBIAS VSSA  VSSA  sg13_lv_nmos w=2u   l=1u    ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; NBIAS reference diode, 10 uA at tt

XCwP   P     VSSA  cparasitic c=5f
XCwN   N     VSSA  cparasitic c=5f
XCwS   S     VSSA  cparasitic c=2f

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
XMSL   SU    ENB   VDDA  VDDA  sg13_lv_pmos w=0.5u l=20u   ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; weak pull-up, under 1 uA
XMSS   SU    N     VSSA  VSSA  sg13_lv_nmos w=2u   l=1u    ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; copy of XM1, wins once N is up
XMSU   P     SU    VSSA  VSSA  sg13_lv_nmos w=0.15u l=2u   ad=0.05p as=0.05p pd=0.98u ps=0.98u  ; start-up device, narrow against leakage
XMSD   SU    ENB   VSSA  VSSA  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; holds start-up off in power-down

XCwSU  SU    VSSA  cparasitic c=2f

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
XMPP   P     ENI   VDDA  VDDA  sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; parks P at VDDA
XMPN   N     ENB   VSSA  VSSA  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; parks N at VSSA
XMPB   NBIAS ENB   VSSA  VSSA  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; pulls NBIAS to VSSA

XCwNB  NBIAS VSSA  cparasitic c=5f

* ----------------------------------------------------------------------------
* VCM divider
* ----------------------------------------------------------------------------
* 20 uA, because the top-plate sampler takes its boost charge from VCM at
* every track start and VCM must recover within the 280 ns track phase.
XMVS   VT    ENB   VREFH VREFH sg13_lv_pmos w=4u   l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; small against 49 kOhm
XRV1   VT    V1    VSSA  rppd  w=0.5u  l=9.5u                                                   ; 4.9 kOhm unit, 4 above VCM
XRV2   V1    V2    VSSA  rppd  w=0.5u  l=9.5u
XRV3   V2    V3    VSSA  rppd  w=0.5u  l=9.5u
XRV4   V3    VCM   VSSA  rppd  w=0.5u  l=9.5u
XRV5   VCM   V5    VSSA  rppd  w=0.5u  l=9.5u                                                   ; 6 units below VCM
XRV6   V5    V6    VSSA  rppd  w=0.5u  l=9.5u
XRV7   V6    V7    VSSA  rppd  w=0.5u  l=9.5u
XRV8   V7    V8    VSSA  rppd  w=0.5u  l=9.5u
XRV9   V8    V9    VSSA  rppd  w=0.5u  l=9.5u
XRV10  V9    VREFL VSSA  rppd  w=0.5u  l=9.5u

* ----------------------------------------------------------------------------
* Precharge divider
* ----------------------------------------------------------------------------
* PRE acts on VCM only. The core settles within 0.07 us of EN by itself, well
* before the top plates load VCM.
XMFP   FT    PREB  VREFH VREFH sg13_lv_pmos w=10u  l=0.13u ad=3.4p  as=3.4p  pd=20.68u ps=20.68u ; small against 19.6 kOhm
XRF1   FT    F1    VSSA  rppd  w=1u    l=15u                                                    ; 3.9 kOhm unit, 2 above VCM
XRF2   F1    VCM   VSSA  rppd  w=1u    l=15u
XRF3   VCM   F3    VSSA  rppd  w=1u    l=15u                                                    ; 3 units below VCM
XRF4   F3    F4    VSSA  rppd  w=1u    l=15u
XRF5   F4    FB    VSSA  rppd  w=1u    l=15u
XMFN   FB    PREI  VREFL VSSA  sg13_lv_nmos w=4u   l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; small against 19.6 kOhm

* ----------------------------------------------------------------------------
* VCM decoupling
* ----------------------------------------------------------------------------
XCV1   VCM   VSSA  cap_cmim w=39u l=39u                                                         ; 2 x 2.08 pF at the low cap corner
XCV2   VCM   VSSA  cap_cmim w=39u l=39u

XCwVCM VCM   VSSA  cparasitic c=20f

.ends bias
