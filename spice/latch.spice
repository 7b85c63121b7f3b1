* ----------------------------------------------------------------------------
* latch.spice  StrongARM comparator latch with NAND output latch
* ----------------------------------------------------------------------------

.subckt latch VDDA VSSA INP INN CLKC Q QB

* ----------------------------------------------------------------------------
* Clock input gate
* ----------------------------------------------------------------------------
XMCKBN  CLKB   CLKC   VSSA   VSSA  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum logic
XMCKBP  CLKB   CLKC   VDDA   VDDA  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; balanced edges
XMCKN   CLK    CLKB   VSSA   VSSA  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives tail and four resets
XMCKP   CLK    CLKB   VDDA   VDDA  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; balanced edges

* ----------------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------------
XMTAIL  TAIL   CLK    VSSA   VSSA  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; limits pair current at ff_hot
XMINP   DRAINP INP    TAIL   VSSA  sg13_lv_nmos w=4u   l=0.15u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; gm and offset against the preamp gain
XMINN   DRAINN INN    TAIL   VSSA  sg13_lv_nmos w=4u   l=0.15u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; matched to XMINP
XMXNP   REGENP REGENN DRAINP VSSA  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; regeneration time constant
XMXNN   REGENN REGENP DRAINN VSSA  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matched to XMXNP
XMXPP   REGENP REGENN VDDA   VDDA  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; regeneration time constant
XMXPN   REGENN REGENP VDDA   VDDA  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matched to XMXPP

XCDP    DRAINP VSSA   cap_cmim w=4u l=4u  ; lengthens integration, lowers noise
XCDN    DRAINN VSSA   cap_cmim w=4u l=4u  ; matched to XCDP

* ----------------------------------------------------------------------------
* Reset while CLKC is low
* ----------------------------------------------------------------------------
XMRDP   DRAINP CLK    VDDA   VDDA  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; resets in well under 31 ns
XMRDN   DRAINN CLK    VDDA   VDDA  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; resets in well under 31 ns
XMRRP   REGENP CLK    VDDA   VDDA  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; resets in well under 31 ns
XMRRN   REGENN CLK    VDDA   VDDA  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; resets in well under 31 ns

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
XMB1PN  SETP   REGENP VSSA   VSSA  sg13_lv_nmos w=0.3u l=0.13u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u  ; light load on the core
XMB1PP  SETP   REGENP VDDA   VDDA  sg13_lv_pmos w=0.6u l=0.13u as=0.2p  ad=0.2p  ps=1.88u pd=1.88u  ; light load on the core
XMB1NN  SETN   REGENN VSSA   VSSA  sg13_lv_nmos w=0.3u l=0.13u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u  ; light load on the core
XMB1NP  SETN   REGENN VDDA   VDDA  sg13_lv_pmos w=0.6u l=0.13u as=0.2p  ad=0.2p  ps=1.88u pd=1.88u  ; light load on the core
XMB2PN  SETPB  SETP   VSSA   VSSA  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives one NAND input
XMB2PP  SETPB  SETP   VDDA   VDDA  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives one NAND input
XMB2NN  SETNB  SETN   VSSA   VSSA  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; drives one NAND input
XMB2NP  SETNB  SETN   VDDA   VDDA  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives one NAND input

* ----------------------------------------------------------------------------
* NAND set-reset latch
* ----------------------------------------------------------------------------
XMQP1   Q      SETPB  VDDA   VDDA  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives 10 fF wire
XMQP2   Q      QB     VDDA   VDDA  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives 10 fF wire
XMQN1   Q      SETPB  QSTACK VSSA  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; series pair, twice the inverter width
XMQN2   QSTACK QB     VSSA   VSSA  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; series pair, twice the inverter width
XMQBP1  QB     SETNB  VDDA   VDDA  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matched to Q side
XMQBP2  QB     Q      VDDA   VDDA  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matched to Q side
XMQBN1  QB     SETNB  QBSTACK VSSA sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matched to Q side
XMQBN2  QBSTACK Q     VSSA   VSSA  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matched to Q side

* ----------------------------------------------------------------------------
* Wiring estimates
* ----------------------------------------------------------------------------
XCwCLK   CLK    VSSA  cparasitic c=2f    ; tail and reset gates
XCwTAIL  TAIL   VSSA  cparasitic c=0.5f  ; compact core
XCwDRAINP DRAINP VSSA  cparasitic c=0.5f  ; compact core
XCwDRAINN DRAINN VSSA  cparasitic c=0.5f  ; compact core
XCwREGENP REGENP VSSA  cparasitic c=1f    ; core to buffers
XCwREGENN REGENN VSSA  cparasitic c=1f    ; core to buffers
XCwQ     Q      VSSA  cparasitic c=1f    ; cross connection
XCwQB    QB     VSSA  cparasitic c=1f    ; cross connection

.ends latch
