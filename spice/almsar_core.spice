* ==========================================================================
* almsar_core.spice   analog core of the converter
* ==========================================================================

.subckt almsar_core VDDA VSSA VREFH VREFL VIN EN PRE AMP_EN TRACK TOP CLKC
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17
+ UP18 UP19 UP20 UP21 UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31 UP32 UP33 UP34 UP35
+ OFS CMP

* --------------------------------------------------------------------------
* Bias and common mode
* --------------------------------------------------------------------------
XBIAS  VDDA VSSA VREFH VREFL EN PRE NBIAS VCM bias

* --------------------------------------------------------------------------
* Bootstrapped gate drivers
* --------------------------------------------------------------------------
* SAMP is TOP delayed inside cdac_drive, so the input switches open after
* the top plates have floated.
XSIN   VDDA VSSA VIN SAMP VBOOST sampler
XSTOP  VDDA VSSA VCM TOP VBTOP sampler

* --------------------------------------------------------------------------
* CDAC
* --------------------------------------------------------------------------
XDRIVE VDDA VSSA VREFH VREFL VIN VBOOST VBTOP VCM TRACK TOP
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17
+ UP18 UP19 UP20 UP21 UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31 UP32 UP33 UP34 UP35
+ OFS
+ BM0 BM1 BM2 BM3 BM4 BM5 BM6 BM7 BM8 BM9 BM10 BM11 BM12 BM13 BM14 BM15 BM16 BM17
+ BM18 BM19 BM20 BM21 BM22 BM23 BM24 BM25 BM26 BM27 BM28 BM29 BM30 BM31 BM32 BM33 BM34 BM35
+ BS BOFS TOPM BRGM TOPR BRGR SAMP cdac_drive
XARRAY TOPM BRGM TOPR BRGR
+ BM0 BM1 BM2 BM3 BM4 BM5 BM6 BM7 BM8 BM9 BM10 BM11 BM12 BM13 BM14 BM15 BM16 BM17
+ BM18 BM19 BM20 BM21 BM22 BM23 BM24 BM25 BM26 BM27 BM28 BM29 BM30 BM31 BM32 BM33 BM34 BM35
+ BS BOFS VREFL VSSA cdac_array

* --------------------------------------------------------------------------
* Comparator
* --------------------------------------------------------------------------
* CMP is high when TOPM is above TOPR, so the trial is too large.
XPRE   VDDA VSSA TOPM TOPR VCM NBIAS AMP_EN OUTP OUTN preamp
XLATCH VDDA VSSA OUTP OUTN CLKC CMP CMPB latch

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
* VCM runs from the bias cell to both top-plate switches and the sampler
XWVCM  VCM   VSSA cparasitic c=30f
XWNB   NBIAS VSSA cparasitic c=40f
XWVIN  VIN   VSSA cparasitic c=60f
XWSMP  SAMP  VSSA cparasitic c=5f
XWCMP  CMP   VSSA cparasitic c=10f
XWCMB  CMPB  VSSA cparasitic c=10f

.ends almsar_core
