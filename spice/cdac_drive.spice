* ==========================================================================
* cdac_drive.spice   CDAC bottom-plate drivers and top-plate switches
* ==========================================================================

.subckt cdac_drive VDDA VSSA VREFH VREFL VIN VBOOST VBTOP VCM TRACK TOP
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17
+ UP18 UP19 UP20 UP21 UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31 UP32 UP33 UP34 UP35
+ OFS
+ BM0 BM1 BM2 BM3 BM4 BM5 BM6 BM7 BM8 BM9 BM10 BM11 BM12 BM13 BM14 BM15 BM16 BM17
+ BM18 BM19 BM20 BM21 BM22 BM23 BM24 BM25 BM26 BM27 BM28 BM29 BM30 BM31 BM32 BM33 BM34 BM35
+ BS BOFS TOPM BRGM TOPR BRGR SAMP

* --------------------------------------------------------------------------
* TRACK and TOP input gates
* --------------------------------------------------------------------------
XPTB     TRACKB TRACK   VDDA   VDDA sg13_lv_pmos w=1.0u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ drives 32 NAND inputs and the TRACKI stage
XNTB     TRACKB TRACK   VSSA   VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPTI     TRACKI TRACKB  VDDA   VDDA sg13_lv_pmos w=2.0u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u  $ drives 31 NOR inputs
XNTI     TRACKI TRACKB  VSSA   VSSA sg13_lv_nmos w=1.0u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XPOB     TOPB   TOP     VDDA   VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNOB     TOPB   TOP     VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPOI     TOPI   TOPB    VDDA   VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNOI     TOPI   TOPB    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --------------------------------------------------------------------------
* Input sampler delay
* --------------------------------------------------------------------------
* The input switches open about 3 ns after TOP falls, once the top plates
* have floated, and the bottom plates then float until the first trial.
* A later opening lets an input step after the sampling instant drag TOPM
* below VSSA through the floating top plate.
XPY1     SD1    TOPI    VDDA   VDDA sg13_lv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long L sets about 1 ns a stage
XNY1     SD1    TOPI    VSSA   VSSA sg13_lv_nmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPY2     SD2    SD1     VDDA   VDDA sg13_lv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNY2     SD2    SD1     VSSA   VSSA sg13_lv_nmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPY3     SD3    SD2     VDDA   VDDA sg13_lv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNY3     SD3    SD2     VSSA   VSSA sg13_lv_nmos w=0.15u l=1.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPY4     SAMP   SD3     VDDA   VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives the input sampler's own gate
XNY4     SAMP   SD3     VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --------------------------------------------------------------------------
* Top-plate and bridge-node switches
* --------------------------------------------------------------------------
XNTM     TOPM   VBTOP   VCM    VSSA sg13_lv_nmos w=4.0u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u  $ charges 0.9 pF to VCM in tens of ns
XNTR     TOPR   VBTOP   VCM    VSSA sg13_lv_nmos w=4.0u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u  $ matches XNTM, so charge injection cancels
XNBM     BRGM   TOPI    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ small, its junction is part of the BRGM parasitic
XNBR     BRGR   TOPI    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --------------------------------------------------------------------------
* Upper elements
* --------------------------------------------------------------------------
* PG = NAND(UP, TRACKB) and NG = NOR(UP, TRACKI). Each gate turns its switch
* off through a strong device and on through a weak series pair, which gives
* about 1 ns of break-before-make. In tracking both switches are off and the
* input switch on VBOOST holds the bottom plate at VIN.
* element 0
XPH0     BM0    PG0     VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2.5 kOhm into 26 fF
XNL0     BM0    NG0     VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS0     BM0    VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u  $ input switch, 1 kOhm at 1 V drive
XPA0     PG0    UP0     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u  $ fast turn-off of XPH
XPB0     PG0    TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA0     PG0    UP0     NA0    VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ slow turn-on of XPH
XNB0     NA0    TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC0     NG0    UP0     VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ fast turn-off of XNL
XND0     NG0    TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC0     NO0    UP0     VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ slow turn-on of XNL
XPD0     NG0    TRACKI  NO0    VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 1
XPH1     BM1    PG1     VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL1     BM1    NG1     VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS1     BM1    VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA1     PG1    UP1     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB1     PG1    TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA1     PG1    UP1     NA1    VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB1     NA1    TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC1     NG1    UP1     VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND1     NG1    TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC1     NO1    UP1     VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD1     NG1    TRACKI  NO1    VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 2
XPH2     BM2    PG2     VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL2     BM2    NG2     VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS2     BM2    VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA2     PG2    UP2     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB2     PG2    TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA2     PG2    UP2     NA2    VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB2     NA2    TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC2     NG2    UP2     VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND2     NG2    TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC2     NO2    UP2     VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD2     NG2    TRACKI  NO2    VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 3
XPH3     BM3    PG3     VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL3     BM3    NG3     VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS3     BM3    VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA3     PG3    UP3     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB3     PG3    TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA3     PG3    UP3     NA3    VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB3     NA3    TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC3     NG3    UP3     VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND3     NG3    TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC3     NO3    UP3     VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD3     NG3    TRACKI  NO3    VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 4
XPH4     BM4    PG4     VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL4     BM4    NG4     VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS4     BM4    VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA4     PG4    UP4     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB4     PG4    TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA4     PG4    UP4     NA4    VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB4     NA4    TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC4     NG4    UP4     VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND4     NG4    TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC4     NO4    UP4     VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD4     NG4    TRACKI  NO4    VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 5
XPH5     BM5    PG5     VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL5     BM5    NG5     VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS5     BM5    VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA5     PG5    UP5     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB5     PG5    TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA5     PG5    UP5     NA5    VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB5     NA5    TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC5     NG5    UP5     VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND5     NG5    TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC5     NO5    UP5     VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD5     NG5    TRACKI  NO5    VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 6
XPH6     BM6    PG6     VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL6     BM6    NG6     VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS6     BM6    VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA6     PG6    UP6     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB6     PG6    TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA6     PG6    UP6     NA6    VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB6     NA6    TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC6     NG6    UP6     VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND6     NG6    TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC6     NO6    UP6     VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD6     NG6    TRACKI  NO6    VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 7
XPH7     BM7    PG7     VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL7     BM7    NG7     VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS7     BM7    VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA7     PG7    UP7     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB7     PG7    TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA7     PG7    UP7     NA7    VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB7     NA7    TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC7     NG7    UP7     VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND7     NG7    TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC7     NO7    UP7     VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD7     NG7    TRACKI  NO7    VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 8
XPH8     BM8    PG8     VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL8     BM8    NG8     VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS8     BM8    VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA8     PG8    UP8     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB8     PG8    TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA8     PG8    UP8     NA8    VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB8     NA8    TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC8     NG8    UP8     VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND8     NG8    TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC8     NO8    UP8     VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD8     NG8    TRACKI  NO8    VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 9
XPH9     BM9    PG9     VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL9     BM9    NG9     VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS9     BM9    VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA9     PG9    UP9     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB9     PG9    TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA9     PG9    UP9     NA9    VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB9     NA9    TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC9     NG9    UP9     VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND9     NG9    TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC9     NO9    UP9     VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD9     NG9    TRACKI  NO9    VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 10
XPH10    BM10   PG10    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL10    BM10   NG10    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS10    BM10   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA10    PG10   UP10    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB10    PG10   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA10    PG10   UP10    NA10   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB10    NA10   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC10    NG10   UP10    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND10    NG10   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC10    NO10   UP10    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD10    NG10   TRACKI  NO10   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 11
XPH11    BM11   PG11    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL11    BM11   NG11    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS11    BM11   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA11    PG11   UP11    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB11    PG11   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA11    PG11   UP11    NA11   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB11    NA11   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC11    NG11   UP11    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND11    NG11   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC11    NO11   UP11    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD11    NG11   TRACKI  NO11   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 12
XPH12    BM12   PG12    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL12    BM12   NG12    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS12    BM12   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA12    PG12   UP12    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB12    PG12   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA12    PG12   UP12    NA12   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB12    NA12   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC12    NG12   UP12    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND12    NG12   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC12    NO12   UP12    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD12    NG12   TRACKI  NO12   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 13
XPH13    BM13   PG13    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL13    BM13   NG13    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS13    BM13   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA13    PG13   UP13    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB13    PG13   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA13    PG13   UP13    NA13   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB13    NA13   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC13    NG13   UP13    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND13    NG13   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC13    NO13   UP13    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD13    NG13   TRACKI  NO13   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 14
XPH14    BM14   PG14    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL14    BM14   NG14    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS14    BM14   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA14    PG14   UP14    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB14    PG14   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA14    PG14   UP14    NA14   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB14    NA14   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC14    NG14   UP14    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND14    NG14   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC14    NO14   UP14    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD14    NG14   TRACKI  NO14   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 15
XPH15    BM15   PG15    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL15    BM15   NG15    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS15    BM15   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA15    PG15   UP15    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB15    PG15   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA15    PG15   UP15    NA15   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB15    NA15   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC15    NG15   UP15    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND15    NG15   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC15    NO15   UP15    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD15    NG15   TRACKI  NO15   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 16
XPH16    BM16   PG16    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL16    BM16   NG16    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS16    BM16   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA16    PG16   UP16    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB16    PG16   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA16    PG16   UP16    NA16   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB16    NA16   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC16    NG16   UP16    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND16    NG16   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC16    NO16   UP16    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD16    NG16   TRACKI  NO16   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 17
XPH17    BM17   PG17    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL17    BM17   NG17    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS17    BM17   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA17    PG17   UP17    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB17    PG17   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA17    PG17   UP17    NA17   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB17    NA17   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC17    NG17   UP17    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND17    NG17   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC17    NO17   UP17    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD17    NG17   TRACKI  NO17   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 18
XPH18    BM18   PG18    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL18    BM18   NG18    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS18    BM18   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA18    PG18   UP18    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB18    PG18   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA18    PG18   UP18    NA18   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB18    NA18   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC18    NG18   UP18    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND18    NG18   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC18    NO18   UP18    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD18    NG18   TRACKI  NO18   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 19
XPH19    BM19   PG19    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL19    BM19   NG19    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS19    BM19   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA19    PG19   UP19    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB19    PG19   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA19    PG19   UP19    NA19   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB19    NA19   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC19    NG19   UP19    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND19    NG19   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC19    NO19   UP19    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD19    NG19   TRACKI  NO19   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 20
XPH20    BM20   PG20    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL20    BM20   NG20    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS20    BM20   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA20    PG20   UP20    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB20    PG20   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA20    PG20   UP20    NA20   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB20    NA20   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC20    NG20   UP20    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND20    NG20   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC20    NO20   UP20    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD20    NG20   TRACKI  NO20   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 21
XPH21    BM21   PG21    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL21    BM21   NG21    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS21    BM21   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA21    PG21   UP21    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB21    PG21   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA21    PG21   UP21    NA21   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB21    NA21   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC21    NG21   UP21    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND21    NG21   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC21    NO21   UP21    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD21    NG21   TRACKI  NO21   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 22
XPH22    BM22   PG22    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL22    BM22   NG22    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS22    BM22   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA22    PG22   UP22    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB22    PG22   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA22    PG22   UP22    NA22   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB22    NA22   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC22    NG22   UP22    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND22    NG22   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC22    NO22   UP22    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD22    NG22   TRACKI  NO22   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 23
XPH23    BM23   PG23    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL23    BM23   NG23    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS23    BM23   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA23    PG23   UP23    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB23    PG23   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA23    PG23   UP23    NA23   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB23    NA23   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC23    NG23   UP23    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND23    NG23   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC23    NO23   UP23    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD23    NG23   TRACKI  NO23   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 24
XPH24    BM24   PG24    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL24    BM24   NG24    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS24    BM24   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA24    PG24   UP24    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB24    PG24   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA24    PG24   UP24    NA24   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB24    NA24   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC24    NG24   UP24    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND24    NG24   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC24    NO24   UP24    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD24    NG24   TRACKI  NO24   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 25
XPH25    BM25   PG25    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL25    BM25   NG25    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS25    BM25   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA25    PG25   UP25    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB25    PG25   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA25    PG25   UP25    NA25   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB25    NA25   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC25    NG25   UP25    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND25    NG25   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC25    NO25   UP25    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD25    NG25   TRACKI  NO25   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 26
XPH26    BM26   PG26    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL26    BM26   NG26    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS26    BM26   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA26    PG26   UP26    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB26    PG26   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA26    PG26   UP26    NA26   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB26    NA26   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC26    NG26   UP26    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND26    NG26   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC26    NO26   UP26    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD26    NG26   TRACKI  NO26   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 27
XPH27    BM27   PG27    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL27    BM27   NG27    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS27    BM27   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA27    PG27   UP27    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB27    PG27   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA27    PG27   UP27    NA27   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB27    NA27   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC27    NG27   UP27    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND27    NG27   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC27    NO27   UP27    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD27    NG27   TRACKI  NO27   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 28
XPH28    BM28   PG28    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL28    BM28   NG28    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS28    BM28   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA28    PG28   UP28    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB28    PG28   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA28    PG28   UP28    NA28   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB28    NA28   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC28    NG28   UP28    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND28    NG28   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC28    NO28   UP28    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD28    NG28   TRACKI  NO28   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 29
XPH29    BM29   PG29    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL29    BM29   NG29    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS29    BM29   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA29    PG29   UP29    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB29    PG29   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA29    PG29   UP29    NA29   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB29    NA29   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC29    NG29   UP29    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND29    NG29   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC29    NO29   UP29    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD29    NG29   TRACKI  NO29   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 30
XPH30    BM30   PG30    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL30    BM30   NG30    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNS30    BM30   VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA30    PG30   UP30    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPB30    PG30   TRACKB  VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA30    PG30   UP30    NA30   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB30    NA30   TRACKB  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC30    NG30   UP30    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XND30    NG30   TRACKI  VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC30    NO30   UP30    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD30    NG30   TRACKI  NO30   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --------------------------------------------------------------------------
* Sampling-only unit
* --------------------------------------------------------------------------
XNLS     BS     TRACKB  VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ at VREFL through the conversion
XNSS     BS     VBOOST  VIN    VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* --------------------------------------------------------------------------
* Lower elements and offset element
* --------------------------------------------------------------------------
* Skewed inverter pairs give the same break-before-make. These bottom plates
* rest at VREFL in tracking, so TRACK does not enter.
* element 31
XPH31    BM31   PG31    VREFH  VDDA sg13_lv_pmos w=2.0u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u  $ 16 units, 410 fF
XNL31    BM31   NG31    VREFL  VSSA sg13_lv_nmos w=1.0u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XPA31    PG31   UP31    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA31    PG31   UP31    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC31    NG31   UP31    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC31    NG31   UP31    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 32
XPH32    BM32   PG32    VREFH  VDDA sg13_lv_pmos w=1.0u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ 8 units
XNL32    BM32   NG32    VREFL  VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XPA32    PG32   UP32    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA32    PG32   UP32    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC32    NG32   UP32    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC32    NG32   UP32    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 33
XPH33    BM33   PG33    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL33    BM33   NG33    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA33    PG33   UP33    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA33    PG33   UP33    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC33    NG33   UP33    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC33    NG33   UP33    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 34
XPH34    BM34   PG34    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL34    BM34   NG34    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA34    PG34   UP34    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA34    PG34   UP34    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC34    NG34   UP34    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC34    NG34   UP34    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* element 35
XPH35    BM35   PG35    VREFH  VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNL35    BM35   NG35    VREFL  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPA35    PG35   UP35    VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNA35    PG35   UP35    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNC35    NG35   UP35    VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPC35    NG35   UP35    VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* offset element, 16 units on the reference side
XPHO     BOFS   PGO     VREFH  VDDA sg13_lv_pmos w=2.0u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u  $ same drive as element 31
XNLO     BOFS   NGO     VREFL  VSSA sg13_lv_nmos w=1.0u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XPAO     PGO    OFS     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XNAO     PGO    OFS     VSSA   VSSA sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNCO     NGO    OFS     VSSA   VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPCO     NGO    OFS     VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
XWTB  TRACKB VSSA cparasitic c=25f
XWTI  TRACKI VSSA cparasitic c=25f
XWTO  TOPI   VSSA cparasitic c=5f
XWVB  VBOOST VSSA cparasitic c=40f
XWVT  VBTOP  VSSA cparasitic c=10f

.ends cdac_drive
