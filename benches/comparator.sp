comparator bench: preamp and StrongARM latch
* ----------------------------------------------------------------------------
* comparator.sp  preamplifier and latch figures at one corner
* ----------------------------------------------------------------------------

.param lsb     = 0.93m
.param scale   = 1
.param tedge   = 100p
.param tstep   = 10n
.param trecov  = 93.75n
.param tneg    = 218.75n
.param tpos    = 281.25n
.param tneg2   = 343.75n
.param tpd     = 420n
.param twake   = 600n
.param tpre    = 300n

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDA     vdda      0         {vdd}
VREFH    vrefh     0         {vrefh}
VPREAMP  vdda      vdda_pre  0
VLATCH   vdda      vdda_lat  0

* NBIAS and VCM come from the bias cell, with the macro's wire estimates
XBIAS    vdda      0  vrefh  0  en  pre  nbias  vcm  bias
CWIRENB  nbias     0  40f
CWIREVCM vcm       0  30f

* ----------------------------------------------------------------------------
* CDAC top plates
* ----------------------------------------------------------------------------
* Each top plate is driven through its 0.9 pF array and held near VCM only by
* a noiseless 1 GOhm, so it floats as in conversion and keeps kickback charge.
* The drive is divided by the measured coupling so that the preamp pins see
* the listed fractions of an LSB.
VINSRC   insrc     0  dc 0 ac 1 pwl(0 0
+          {tstep}          0
+          {tstep+tedge}    {-30m*scale}
+          {trecov}         {-30m*scale}
+          {trecov+tedge}   {lsb*scale}
+          {tneg}           {lsb*scale}
+          {tneg+tedge}     {-0.25*lsb*scale}
+          {tpos}           {-0.25*lsb*scale}
+          {tpos+tedge}     {0.25*lsb*scale}
+          {tneg2}          {0.25*lsb*scale}
+          {tneg2+tedge}    {-0.25*lsb*scale})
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
* EN drives the bias cell and the preamp, as in the macro. After the
* power-down check EN rises again with a PRE pulse, as at wake-up.
VENGEN   engen     0  pwl(0 1 {tpd} 1 {tpd+10p} 0 {twake} 0 {twake+10p} 1)
VPREGEN  pregen    0  pwl(0 0 {twake} 0 {twake+10p} 1 {twake+tpre} 1 {twake+tpre+10p} 0)
VCLKGEN  clkgen    0  pulse(0 1 62.5n 10p 10p 31.25n 62.5n 6)
AENBIT   [engen]   [endig]   tobits
APREBIT  [pregen]  [predig]  tobits
ACLKBIT  [clkgen]  [clkdig]  tobits
AENDRV   [endig]   [en]      tolevels
APREDRV  [predig]  [pre]     tolevels
ACLKDRV  [clkdig]  [clkc]    tolevels
AQBIT    [q]       [qdig]    tobits

.model tobits   adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model tolevels dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
.include $ROOT/spice/bias.spice
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/latch.spice

XPRE     vdda_pre  0  inp  inn  vcm  nbias  en  outp  outn  preamp

* Starting guesses for the reference loop, without which the operating point
* at ss_cold falls back to a transient ramp
.nodeset v(xpre.pg)=0.5 v(xpre.ref)=0.6 v(xpre.tailg)=0.35 v(xpre.pb)=0.5 v(xpre.otam)=0.5
XLAT     vdda_lat  0  outp outn clkc   q   qb          latch
CWIREQ   q         0  10f

* ----------------------------------------------------------------------------
* Latch input pair replica for noise
* ----------------------------------------------------------------------------
* Same sizes as XMTAIL, XMINP and XMINN in the latch, held at the start of
* evaluation: tail on, gates at the preamp output level, drains at VDDA.
* Noiseless current sensors give the differential drain current.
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
* Reference loop injections, resistor noise check and temperature
* ----------------------------------------------------------------------------
IINJPG   0         xpre.pg   dc 0 ac 0
IINJREF  0         xpre.ref  dc 0 ac 0
ICHECK   0         rcheck    dc 0 ac 1
XRCHECK  rcheck    0         0  rppd w=1u l=70u
BTEMP    tempc     0         v=temper

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point and small signal
* ----------------------------------------------------------------------------
save v(tempc) v(vdda) v(outp) v(outn) v(inp) v(inn) v(insrc) v(rcheck)
+    v(xpre.loads) v(xpre.pg) v(xpre.ref) v(xpre.tail) @n.xpre.xmtail.nsg13_lv_nmos[ids]
op
let kelvin = v(tempc) + 273.15
let outcm  = (v(outp) + v(outn)) / 2
set kelvin = "$&kelvin"
set outcm  = "$&outcm"
let load_drop_v = v(xpre.loads) - outcm
let pair_vds_v  = outcm - v(xpre.tail)
let tail_op_ua  = 1e6 * @n.xpre.xmtail.nsg13_lv_nmos[ids]
echo "load_drop_v = $&load_drop_v"
echo "pair_vds_v = $&pair_vds_v"
echo "tail_op_ua = $&tail_op_ua"

ac dec 50 1k 10g
let hdiff  = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
let gain   = hdiff[0]
let corner = gain / sqrt(2)
meas ac pole when hdiff = $&corner fall=1
let pole_mhz = pole / 1e6
let ratio    = mag(v(inp) - v(inn)) / mag(v(insrc))
let rmag     = mag(v(rcheck))
meas ac coupling  find ratio at=1meg
meas ac rcheckval find rmag  at=1meg
echo "gain = $&gain"
echo "pole_mhz = $&pole_mhz"
echo "coupling = $&coupling"
set gain      = "$&gain"
set coupling  = "$&coupling"
set rcheckval = "$&rcheckval"

* ----------------------------------------------------------------------------
* Reference loop gain
* ----------------------------------------------------------------------------
* Two AC current injections at PG and REF give T = Zgr Zrg / (Zgg Zrr), and
* the loop gain is -T. The phase margin is read where |T| falls through 1.
alter @vinsrc[acmag] = 0
alter @iinjpg[acmag] = 1
ac dec 50 1k 10g
let zgg = v(xpre.pg)
let zrg = v(xpre.ref)
set pgplot = $curplot
alter @iinjpg[acmag] = 0
alter @iinjref[acmag] = 1
ac dec 50 1k 10g
let zgr = v(xpre.pg)
let zrr = v(xpre.ref)
let loop = -1 * {$pgplot}.zrg * zgr / ({$pgplot}.zgg * zrr)
let loopmag = mag(loop)
let loop_dc = loopmag[0]
let loopphase = 180 / pi * cph(loop)
meas ac loop_fc when loopmag = 1 fall=1
meas ac loop_phase find loopphase at=loop_fc
let loop_margin_deg = 180 + loop_phase - loopphase[0]
let loop_fc_mhz = loop_fc / 1e6
echo "loop_dc = $&loop_dc"
echo "loop_fc_mhz = $&loop_fc_mhz"
echo "loop_margin_deg = $&loop_margin_deg"
alter @iinjref[acmag] = 0
alter @vinsrc[acmag] = 1
delete all

* ----------------------------------------------------------------------------
* Preamp noise and resistor check
* ----------------------------------------------------------------------------
* Transient devices are noiseless, so the comparator noise is an estimate
* from .noise. The latch samples the preamp output, so its whole output
* noise is integrated and referred to the input by the gain.
noise v(outp,outn) vinsrc dec 20 1k 10g
let preamp_noise = onoise_total / $gain
set preamp_noise = "$&preamp_noise"

noise v(rcheck) icheck dec 10 1meg 10meg
setplot previous
let measured = onoise_spectrum[0]^2
let expected = 4 * 1.380649e-23 * $kelvin * $rcheckval
let rppd_noise_ratio = measured / expected
echo "rppd_noise_ratio = $&rppd_noise_ratio"

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
let scale = 1 / $coupling
alterparam scale = $&scale
reset
save v(outp) v(outn) v(inp) v(inn) v(vdda) v(clkc) v(q) i(vpreamp) i(vlatch)
+    v(xpre.tail) v(xlat.clk) v(xlat.drainp)
tran 20p 1.6u 0 50p

meas tran supply find v(vdda) at=1n
let half = supply / 2
let diff = v(outp) - v(outn)
let pins = v(inp) - v(inn)

* input at the pins before the +0.25 LSB decision
meas tran pins_quarter find pins at=310n
let input_lsb = pins_quarter / 0.93m
echo "input_lsb = $&input_lsb"

* decision delay, Q falling then rising
meas tran fall_delay trig v(clkc) val=$&half rise=1 td=240n targ v(q) val=$&half fall=1 td=240n
meas tran rise_delay trig v(clkc) val=$&half rise=1 td=300n targ v(q) val=$&half rise=1 td=300n
let decision_ns = 1e9 * fall_delay
if rise_delay gt fall_delay
  let decision_ns = 1e9 * rise_delay
end
echo "decision_ns = $&decision_ns"

* decision signs for -30 mV, +1, -0.25, +0.25 and -0.25 LSB
meas tran q1 find v(q) at=92n
meas tran q2 find v(q) at=155n
meas tran q3 find v(q) at=280n
meas tran q4 find v(q) at=343n
meas tran q5 find v(q) at=405n
let wrong_decisions = (q1 gt half) + (q2 lt half) + (q3 gt half) + (q4 lt half) + (q5 gt half)
echo "wrong_decisions = $&wrong_decisions"

* kickback on the pins during the +0.25 LSB evaluation
let window = (time gt 312.5n) & (time lt 343n)
let kick = abs(pins - pins_quarter) * window
let kickback_lsb = vecmax(kick) / 0.93m
echo "kickback_lsb = $&kickback_lsb"

* overload recovery within the low half cycle after the -30 mV decision
* A final value of the wrong sign counts as no recovery in the cycle.
meas tran final find diff at=187n
let late = (time gt 93.75n) & (time lt 124.9n) & (diff lt 0.9 * final)
let recovery_ns = 1e9 * (vecmax(time * late) - 93.75n)
if final le 0
  let recovery_ns = 62.5
end
echo "recovery_ns = $&recovery_ns"

* preamp supply and tail voltage near the input common mode
meas tran preamp_current avg i(vpreamp) from=295n to=310n
meas tran tail_vds avg v(xpre.tail) from=295n to=310n
let preamp_ua = 1e6 * preamp_current
let tail_vds_v = tail_vds
echo "preamp_ua = $&preamp_ua"
echo "tail_vds_v = $&tail_vds_v"

* latch charge of two decisions, ten decisions a microsecond
meas tran latch_charge integ i(vlatch) from=218.75n to=343.75n
let latch_ua = 1e6 * latch_charge / 2 * 10 / 1u
echo "latch_ua = $&latch_ua"

* power-down
meas tran pd_preamp find i(vpreamp) at=550n
meas tran pd_latch find i(vlatch) at=550n
meas tran pd_outp find v(outp) at=550n
meas tran pd_outn find v(outn) at=550n
let powerdown_na = 1e9 * (pd_preamp + pd_latch)
let powerdown_out_v = pd_outp
if pd_outn gt pd_outp
  let powerdown_out_v = pd_outn
end
echo "powerdown_na = $&powerdown_na"
echo "powerdown_out_v = $&powerdown_out_v"

* wake-up, EN rising to the preamp supply within 2 % of its final value
meas tran wake_final avg i(vpreamp) from=1.5u to=1.6u
let outside = abs(i(vpreamp) / wake_final - 1) gt 0.02
let wake_ns = 1e9 * (vecmax(outside * time) - 600n)
echo "wake_ns = $&wake_ns"

* latch integration time, clock edge to a 0.3 V drop of the pair drains
let drained = supply - 0.3
meas tran integration trig v(xlat.clk) val=$&half rise=1 td=300n targ v(xlat.drainp) val=$&drained fall=1 td=300n
let fmax = 1 / (2 * integration)
set fmax = "$&fmax"
let integration_ps = 1e12 * integration
echo "integration_ps = $&integration_ps"
delete all

* ----------------------------------------------------------------------------
* Latch noise and total
* ----------------------------------------------------------------------------
* The latch pair integrates its noise current on the drain nodes for Tint, a
* noise bandwidth of 1/(2 Tint), so the replica's input noise is integrated
* up to that frequency and divided by the preamp gain.
alter vrepg1 dc = $outcm
alter vrepg2 dc = $outcm
noise v(repout) vrepg1 dec 20 1k $fmax
let latch_noise      = inoise_total / $gain
let noise_lsb        = sqrt($preamp_noise^2 + latch_noise^2) / 0.93m
let preamp_noise_lsb = $preamp_noise / 0.93m
let latch_noise_lsb  = latch_noise / 0.93m
echo "preamp_noise_lsb = $&preamp_noise_lsb"
echo "latch_noise_lsb = $&latch_noise_lsb"
echo "noise_lsb = $&noise_lsb"

.endc

.end
