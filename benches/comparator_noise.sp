Almsar comparator noise for the model: preamp and latch from .noise
* ----------------------------------------------------------------------------
* comparator_noise.sp  comparator and kT/C noise for the model
* ----------------------------------------------------------------------------
* The noise part of comparator.sp on one 0.1 us evaluation in place of the
* full 1.6 us record, with the same sources, loads and replica.

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDA     vdda      0         {vdd}
VREFH    vrefh     0         {vrefh}

XBIAS    vdda      0  vrefh  0  en  pre  nbias  vcm  bias
CWIRENB  nbias     0  40f
CWIREVCM vcm       0  30f

* ----------------------------------------------------------------------------
* CDAC top plates
* ----------------------------------------------------------------------------
VINSRC   insrc     0  dc 0 ac 1
VREFSRC  refsrc    0  dc 0

RDRVP    insrc     botp      200  noisy=0
CARRP    botp      inp       0.9p
RHOLDP   inp       vcm       1G   noisy=0
RDRVN    refsrc    botn      200  noisy=0
CARRN    botn      inn       0.9p
RHOLDN   inn       vcm       1G   noisy=0

* ----------------------------------------------------------------------------
* Logic inputs through bridges
* ----------------------------------------------------------------------------
VENGEN   engen     0  dc 1
VPREGEN  pregen    0  dc 0
VCLKGEN  clkgen    0  pulse(0 1 62.5n 10p 10p 31.25n 62.5n 1)
AENBIT   [engen]   [endig]   tobits
APREBIT  [pregen]  [predig]  tobits
ACLKBIT  [clkgen]  [clkdig]  tobits
AENDRV   [endig]   [en]      tolevels
APREDRV  [predig]  [pre]     tolevels
ACLKDRV  [clkdig]  [clkc]    tolevels

.model tobits   adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model tolevels dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
.include $ROOT/spice/bias.spice
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/latch.spice

XPRE     vdda      0  inp  inn  vcm  nbias  en  outp  outn  preamp
.nodeset v(xpre.pg)=0.5 v(xpre.ref)=0.6 v(xpre.tailg)=0.35 v(xpre.pb)=0.5 v(xpre.otam)=0.5
XLAT     vdda      0  outp outn clkc   q   qb          latch
CWIREQ   q         0  10f

* ----------------------------------------------------------------------------
* Latch input pair replica
* ----------------------------------------------------------------------------
VREPG1   repg1     0  dc 0.7 ac 1
VREPG2   repg2     0  dc 0.7
VREPD1   vdda      repd1     0
VREPD2   vdda      repd2     0
XREPIN1  repd1     repg1     reptail 0  sg13_lv_nmos w=4u l=0.15u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XREPIN2  repd2     repg2     reptail 0  sg13_lv_nmos w=4u l=0.15u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XREPTAIL reptail   vdda      0       0  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
HREP1    repout    repmid    VREPD1  1
HREP2    repmid    0         VREPD2  -1

* ----------------------------------------------------------------------------
* Unit capacitor and temperature
* ----------------------------------------------------------------------------
* One array unit at the corner's capacitance, for the kT/C of the top plates
VUNIT    unit      0  dc 0 ac 1
XUNIT    unit      0  cap_cmim l=4.08u w=4.08u
BTEMP    tempc     0  v=temper

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point, gain and unit capacitance
* ----------------------------------------------------------------------------
save v(tempc) v(vdda) v(outp) v(outn) v(inp) v(inn) i(vunit)
op
let kelvin = v(tempc) + 273.15
let outcm  = (v(outp) + v(outn)) / 2
set outcm  = "$&outcm"
echo "kelvin = $&kelvin"

ac lin 1 1meg 1meg
let gain = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
let unit_ff = 1e15 * mag(i(vunit)) / (2 * pi * 1meg)
set gain = "$&gain"
echo "gain = $&gain"
echo "unit_ff = $&unit_ff"
delete all

* ----------------------------------------------------------------------------
* Preamp noise
* ----------------------------------------------------------------------------
* The latch samples the preamp output, so its whole output noise is
* integrated and referred to the input by the gain.
noise v(outp,outn) vinsrc dec 20 1k 10g
let preamp_noise = onoise_total / $gain
set preamp_noise = "$&preamp_noise"
delete all

* ----------------------------------------------------------------------------
* Latch integration time
* ----------------------------------------------------------------------------
save v(xlat.clk) v(xlat.drainp) v(vdda)
tran 20p 100n 0 50p
meas tran supply find v(vdda) at=1n
let half = supply / 2
let drained = supply - 0.3
meas tran integration trig v(xlat.clk) val=$&half rise=1 targ v(xlat.drainp) val=$&drained fall=1
let fmax = 1 / (2 * integration)
set fmax = "$&fmax"
let integration_ps = 1e12 * integration
echo "integration_ps = $&integration_ps"
delete all

* ----------------------------------------------------------------------------
* Latch noise and total
* ----------------------------------------------------------------------------
alter vrepg1 dc = $outcm
alter vrepg2 dc = $outcm
noise v(repout) vrepg1 dec 20 1k $fmax
let latch_noise = inoise_total / $gain
let noise_v     = sqrt($preamp_noise^2 + latch_noise^2)
let noise_lsb   = noise_v / 0.93m
echo "noise_v = $&noise_v"
echo "noise_lsb = $&noise_lsb"

.endc

.end
