comparator offset bench: preamp and latch with mismatch
* ----------------------------------------------------------------------------
* comparator_offset.sp  input-referred comparator offset by bisection
* ----------------------------------------------------------------------------

.param vtrial  = 0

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
* The trial difference sits in series with the hold of the main plate, so the
* operating point puts it on the pins exactly. The plates then float through
* the evaluation, as in conversion.
VINSRC   insrc     0  dc 0 ac 1
VREFSRC  refsrc    0  dc 0
VTRIAL   holdp     vcm       {vtrial}

RDRVP    insrc     botp      200  noisy=0
CARRP    botp      inp       0.9p
RHOLDP   inp       holdp     1G   noisy=0
RDRVN    refsrc    botn      200  noisy=0
CARRN    botn      inn       0.9p
RHOLDN   inn       vcm       1G   noisy=0

* ----------------------------------------------------------------------------
* Logic inputs through bridges
* ----------------------------------------------------------------------------
VENGEN   engen     0  dc 1
VPREGEN  pregen    0  dc 0
VCLKGEN  clkgen    0  pulse(0 1 20n 10p 10p 31.25n 62.5n 1)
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

* Starting guesses for the reference loop, without which the operating point
* at ss_cold falls back to a transient ramp
.nodeset v(xpre.pg)=0.5 v(xpre.ref)=0.6 v(xpre.tailg)=0.35 v(xpre.pb)=0.5 v(xpre.otam)=0.5
XLAT     vdda      0  outp outn clkc   q   qb          latch
CWIREQ   q         0  10f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Supply, LSB and coupling from a CDAC step to the pins
* ----------------------------------------------------------------------------
save v(inp) v(inn) v(insrc) v(vdda) v(vrefh)
op
let half = v(vdda) / 2
let lsb  = v(vrefh) / 1024
set half = "$&half"
set lsb  = "$&lsb"
ac lin 1 1meg 1meg
let ratio = mag(v(inp) - v(inn)) / mag(v(insrc))
let coupling = ratio
echo "coupling = $&coupling"
set coupling = "$&coupling"
destroy all

* ----------------------------------------------------------------------------
* First estimate from the preamplifier's DC balance
* ----------------------------------------------------------------------------
* A DC sweep of the trial over 32 LSB either side, with the latch in reset,
* finds where the preamplifier outputs cross, to a quarter LSB. The crossing
* is counted from the points on the low side, so a pair that never crosses
* puts the estimate at an edge rather than stopping the run.
let edge = 32 * $lsb
set top = "$&edge"
let edge = -32 * $lsb
set bottom = "$&edge"
let edge = $lsb / 4
set step = "$&edge"
save v(outp) v(outn)
dc vtrial $bottom $top $step
let split = v(outp) - v(outn)
let last = length(split) - 1
let rising = split[last] gt split[0]
let side = (split lt 0) * rising + (split gt 0) * (1 - rising)
let points = mean(side) * length(side)
let estimate = $bottom + points * $step
let estimate_lsb = estimate / $lsb
let crossed = (points gt 0) & (points lt length(side))
echo "estimate_lsb = $&estimate_lsb"
let edge = estimate + 4 * $lsb
set high = "$&edge"
set first_high = "$&edge"
let edge = estimate - 4 * $lsb
set low = "$&edge"
set first_low = "$&edge"
set trials = 8
if crossed eq 0
  set high = "$top"
  set low = "$bottom"
  set trials = 11
end
destroy all

* ----------------------------------------------------------------------------
* Bisection on the pin difference
* ----------------------------------------------------------------------------
* Each trial starts from its own operating point, with the latch in reset,
* and runs one evaluation. Q at its end says whether the threshold lies below
* the trial. The latch adds its own offset over the preamplifier gain, up to
* 2.2 LSB at tt over 20 samples, so eight trials start 4 LSB either side of
* the estimate and end in a bracket of 1/32 LSB. Where the preamplifier
* outputs never crossed, or the bracket kept an edge of its start and may
* have missed the threshold, eleven trials search 32 LSB either side, to the
* same width. A threshold outside that range ends at its edge and fails the
* row.
save v(q)
repeat $trials
  let trial = ($low + $high) / 2
  set trial = "$&trial"
  alterparam vtrial = $trial
  reset
  tran 50p 51n 0 500p
  meas tran qend find v(q) at=50n
  if qend gt $half
    set high = "$trial"
  else
    set low = "$trial"
  end
  destroy all
end
if ($trials eq 8) & (($high eq $first_high) | ($low eq $first_low))
  set high = "$top"
  set low = "$bottom"
  set trials = 19
  repeat 11
    let trial = ($low + $high) / 2
    set trial = "$&trial"
    alterparam vtrial = $trial
    reset
    tran 50p 51n 0 500p
    meas tran qend find v(q) at=50n
    if qend gt $half
      set high = "$trial"
    else
      set low = "$trial"
    end
    destroy all
  end
end
echo "trials = $trials"

let offset_mv       = 1e3 * ($low + $high) / 2
let offset_pins_lsb = ($low + $high) / 2 / $lsb
let offset_lsb      = offset_pins_lsb / $coupling
let abs_offset_lsb  = abs(offset_lsb)
echo "offset_mv = $&offset_mv"
echo "offset_pins_lsb = $&offset_pins_lsb"
echo "offset_lsb = $&offset_lsb"
echo "abs_offset_lsb = $&abs_offset_lsb"

.endc

.end
