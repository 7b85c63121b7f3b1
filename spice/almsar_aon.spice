* ==========================================================================
* almsar_aon.spice   always-on power-down control on VDDD
* ==========================================================================

.subckt almsar_aon VDDD VSSD PD CLK VDDS HG EN AMP_EN PDI TRACK TOP CLKC PRE OFS
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17
+ UP18 UP19 UP20 UP21 UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31 UP32
+ UP33 UP34 UP35 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9
+ DVALID DOFS

* --------------------------------------------------------------------------
* Enables
* --------------------------------------------------------------------------
* PMOS of 0.3 um length, because they are off in power-down
XMEP   EN     PD    VDDD  VDDD  sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; bias enable gates
XMEN   EN     PD    VSSD  VSSD  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMAP   AMP_EN PD    VDDD  VDDD  sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; preamplifier enable gates
XMAN   AMP_EN PD    VSSD  VSSD  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMIP   ENI    PD    VDDD  VDDD  sg13_lv_pmos w=0.5u l=0.3u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  ; local enable
XMIN   ENI    PD    VSSD  VSSD  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --------------------------------------------------------------------------
* Header gate
* --------------------------------------------------------------------------
* HG falls through a resistor, so the rail slews at about (HG / R) over the
* header's Miller capacitor. A resistor holds the slew over temperature far
* better than a long NMOS, which was twice as slow at ss_hot.
XMGP   HG     ENI   VDDD  VDDD  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; header off within a few ns
XMGN   HGR    ENI   VSSD  VSSD  sg13_lv_nmos w=0.5u l=0.3u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XRG    HG     HGR   VSSD  rppd  w=0.5u l=58u                                                    ; 30 kOhm, rail up in 22 to 41 ns

* --------------------------------------------------------------------------
* Rail-ready detector
* --------------------------------------------------------------------------
* RB stays high while VDDS is more than about one PMOS threshold below VDDD.
* RDY0 then turns XMP2 off, so a droop of the running rail cannot clear it.
XMP3   RB     ENI   VDDD  VDDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  ; clears in power-down
XMP2   RP     RDY0  VDDD  VDDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMP1   RB     VDDS  RP    VDDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  ; senses the rail
XMN1   RB     ENI   VSSD  VSSD  sg13_lv_nmos w=0.15u l=4u  as=0.05p  ad=0.05p  ps=0.98u pd=0.98u  ; about 1 uA, only while waking
XMDR   VSSD   RB    VSSD  VSSD  sg13_lv_nmos w=2.4u l=2u  as=0.82p  ad=0.82p  ps=5.48u pd=5.48u  ; 60 fF against glitches
XMRP   RDY0   RB    VDDD  VDDD  sg13_lv_pmos w=0.5u l=0.3u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMRN   RDY0   RB    VSSD  VSSD  sg13_lv_nmos w=0.3u l=0.3u  as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --------------------------------------------------------------------------
* Ready delay
* --------------------------------------------------------------------------
* The detector fires below 95 % of VDDD. About 10 ns of RC delay lets the
* rail settle before the hold ends.
XRD    RDY0   RD    VSSD  rppd  w=0.5u l=156u                                                   ; 80 kOhm
XCD    RD     VSSD  cap_cmim w=11.5u l=11.5u                                                     ; 0.2 pF
XMSP   RDB    RD    VDDD  VDDD  sg13_lv_pmos w=0.5u l=0.3u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMSN   RDB    RD    VSSD  VSSD  sg13_lv_nmos w=0.3u l=0.3u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTP   READY  RDB   VDDD  VDDD  sg13_lv_pmos w=0.5u l=0.3u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMTN   READY  RDB   VSSD  VSSD  sg13_lv_nmos w=0.3u l=0.3u  as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --------------------------------------------------------------------------
* Ready taken at a rising CLK edge
* --------------------------------------------------------------------------
* The hold ends just after a rising edge, so the release edge and the frame
* timing do not depend on how fast the rail comes up. CLK reaches the
* flip-flop through a transmission gate that is open only while PD is low and
* the ready latch is clear, G = NOR(PD, L). Otherwise CKG is held low, so no
* node of the flip-flop moves in power-down or while the converter runs, and
* no node on the CLK side floats.
XMGP1  GP     PD    VDDD  VDDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMGP2  G      L     GP    VDDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMGN1  G      PD    VSSD  VSSD  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGN2  G      L     VSSD  VSSD  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGBP  GB     G     VDDD  VDDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMGBN  GB     G     VSSD  VSSD  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMKN   CKG    G     CLK   VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; passes CLK into about 5 fF of flip-flop gates
XMKP   CKG    GB    CLK   VDDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMKL   CKG    GB    VSSD  VSSD  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  ; holds CKG low while the gate is shut

* True single-phase flip-flop, QB = not READY after each rising edge of CKG
XMT1   TA     READY VDDD  VDDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMT2   TX     CKG   TA    VDDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMT3   TX     READY VSSD  VSSD  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMT4   TY     CKG   VDDD  VDDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMT5   TY     TX    TB    VSSD  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMT6   TB     CKG   VSSD  VSSD  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMT7   QB     TY    VDDD  VDDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMT8   QB     CKG   TC    VSSD  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMT9   TC     TY    VSSD  VSSD  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMTR   QB     ENI   VDDD  VDDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; sets QB in power-down
XMQP   RQ     QB    VDDD  VDDD  sg13_lv_pmos w=0.5u l=0.3u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMQN   RQ     QB    VSSD  VSSD  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --------------------------------------------------------------------------
* Static ready latch
* --------------------------------------------------------------------------
* L = NOR(PD, LB) and LB = NOR(RQ, L). PD clears it, the flip-flop's RQ sets
* it, and it holds statically from then on, while the flip-flop's clock is
* stopped and its output node would only be held by its capacitance.
XMLP1  LP     PD    VDDD  VDDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  ; drives four minimum gates and the PDI NAND
XMLP2  L      LB    LP    VDDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMLN1  L      PD    VSSD  VSSD  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLN2  L      LB    VSSD  VSSD  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBP1  BP     RQ    VDDD  VDDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMBP2  LB     L     BP    VDDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMBN1  LB     RQ    VSSD  VSSD  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBN2  LB     L     VSSD  VSSD  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --------------------------------------------------------------------------
* Hold of the switched logic
* --------------------------------------------------------------------------
* PDI = NAND(ENI, L) is the switched sequencer's power-down input and the
* gate of every clamp.
XMHP1  PDI    ENI   VDDD  VDDD  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; drives 53 clamp gates, 0.15 pF
XMHP2  PDI    L     VDDD  VDDD  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMHN1  PDI    ENI   HN    VSSD  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMHN2  HN     L     VSSD  VSSD  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* --------------------------------------------------------------------------
* Clamps of the analog controls
* --------------------------------------------------------------------------
XMCTRACK  TRACK  PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; holds a kit-cell pull-up under 0.1 VDDD at ss_cold
XMCTOP    TOP    PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCCLKC   CLKC   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCPRE    PRE    PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCOFS    OFS    PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP0    UP0    PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP1    UP1    PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP2    UP2    PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP3    UP3    PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP4    UP4    PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP5    UP5    PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP6    UP6    PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP7    UP7    PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP8    UP8    PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP9    UP9    PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP10   UP10   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP11   UP11   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP12   UP12   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP13   UP13   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP14   UP14   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP15   UP15   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP16   UP16   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP17   UP17   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP18   UP18   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP19   UP19   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP20   UP20   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP21   UP21   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP22   UP22   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP23   UP23   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP24   UP24   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP25   UP25   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP26   UP26   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP27   UP27   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP28   UP28   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP29   UP29   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP30   UP30   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP31   UP31   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP32   UP32   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP33   UP33   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP34   UP34   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCUP35   UP35   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* --------------------------------------------------------------------------
* Clamps of the output pins
* --------------------------------------------------------------------------
XMCDOUT0  DOUT0  PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCDOUT1  DOUT1  PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCDOUT2  DOUT2  PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCDOUT3  DOUT3  PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCDOUT4  DOUT4  PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCDOUT5  DOUT5  PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCDOUT6  DOUT6  PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCDOUT7  DOUT7  PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCDOUT8  DOUT8  PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCDOUT9  DOUT9  PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCDVALID DVALID PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMCDOFS   DOFS   PDI   VSSD  VSSD  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
XWPDI  PDI    VSSD  cparasitic c=40f
XWCK   CLK    VSSD  cparasitic c=10f
XWEN   EN     VSSD  cparasitic c=20f
XWAMP  AMP_EN VSSD  cparasitic c=20f
XWVS   VDDS   VSSD  cparasitic c=5f

.ends almsar_aon
