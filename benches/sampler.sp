Almsar sampler testbench
* ============================================================================
* sampler.sp  bootstrapped sampler stress, boost and turn-on
* ============================================================================

.model logic_in  adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                            input_load=1f t_rise=100p t_fall=100p)

* ----------------------------------------------------------------------------
* Supply and timing
* ----------------------------------------------------------------------------
* Two conversions at 16 MHz: track 281 ns, hold 719 ns. The bottom-plate reset
* stands in for the CDAC drivers and keeps 5 ns clear of TRACK.
VDDA   vdda   0     {vdd}
VTRK   track_ctl 0  pwl(0 0 0.1u 0 0.1001u 1 0.381u 1 0.3811u 0 1.1u 0 1.1001u 1 1.381u 1 1.3811u 0)
VRST   reset_ctl 0  pwl(0 1 0.095u 1 0.0951u 0 0.386u 0 0.3861u 1 1.095u 1 1.0951u 0 1.386u 0 1.3861u 1)
ABRIN  [track_ctl reset_ctl] [track_dig reset_dig] logic_in
ABROUT [track_dig reset_dig] [track_out reset] logic_out
RTSM   track_out track_sm 500
RTST   track_out track_st 500

* ----------------------------------------------------------------------------
* Input sampler (xsm)
* ----------------------------------------------------------------------------
VVIN   vin_src 0    {vrefh}
RVIN   vin_src vin_sm 1k
CVIN   vin_sm 0     10p
xsm    vdda 0 vin_sm track_sm vboost_sm sampler
CWSM   vboost_sm 0  40f
VTOPM  topm   0     0.6

* input switches
XS1   bp1   vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS2   bp2   vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS3   bp3   vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS4   bp4   vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS5   bp5   vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS6   bp6   vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS7   bp7   vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS8   bp8   vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS9   bp9   vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS10  bp10  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS11  bp11  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS12  bp12  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS13  bp13  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS14  bp14  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS15  bp15  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS16  bp16  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS17  bp17  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS18  bp18  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS19  bp19  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS20  bp20  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS21  bp21  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS22  bp22  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS23  bp23  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS24  bp24  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS25  bp25  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS26  bp26  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS27  bp27  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS28  bp28  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS29  bp29  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS30  bp30  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS31  bp31  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XS32  bp32  vboost_sm vin_sm 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* unit capacitors, top plates held at VCM
XCU1   topm bp1   cap_cmim w=4.08u l=4.08u
XCU2   topm bp2   cap_cmim w=4.08u l=4.08u
XCU3   topm bp3   cap_cmim w=4.08u l=4.08u
XCU4   topm bp4   cap_cmim w=4.08u l=4.08u
XCU5   topm bp5   cap_cmim w=4.08u l=4.08u
XCU6   topm bp6   cap_cmim w=4.08u l=4.08u
XCU7   topm bp7   cap_cmim w=4.08u l=4.08u
XCU8   topm bp8   cap_cmim w=4.08u l=4.08u
XCU9   topm bp9   cap_cmim w=4.08u l=4.08u
XCU10  topm bp10  cap_cmim w=4.08u l=4.08u
XCU11  topm bp11  cap_cmim w=4.08u l=4.08u
XCU12  topm bp12  cap_cmim w=4.08u l=4.08u
XCU13  topm bp13  cap_cmim w=4.08u l=4.08u
XCU14  topm bp14  cap_cmim w=4.08u l=4.08u
XCU15  topm bp15  cap_cmim w=4.08u l=4.08u
XCU16  topm bp16  cap_cmim w=4.08u l=4.08u
XCU17  topm bp17  cap_cmim w=4.08u l=4.08u
XCU18  topm bp18  cap_cmim w=4.08u l=4.08u
XCU19  topm bp19  cap_cmim w=4.08u l=4.08u
XCU20  topm bp20  cap_cmim w=4.08u l=4.08u
XCU21  topm bp21  cap_cmim w=4.08u l=4.08u
XCU22  topm bp22  cap_cmim w=4.08u l=4.08u
XCU23  topm bp23  cap_cmim w=4.08u l=4.08u
XCU24  topm bp24  cap_cmim w=4.08u l=4.08u
XCU25  topm bp25  cap_cmim w=4.08u l=4.08u
XCU26  topm bp26  cap_cmim w=4.08u l=4.08u
XCU27  topm bp27  cap_cmim w=4.08u l=4.08u
XCU28  topm bp28  cap_cmim w=4.08u l=4.08u
XCU29  topm bp29  cap_cmim w=4.08u l=4.08u
XCU30  topm bp30  cap_cmim w=4.08u l=4.08u
XCU31  topm bp31  cap_cmim w=4.08u l=4.08u
XCU32  topm bp32  cap_cmim w=4.08u l=4.08u

* bottom-plate reset
XR1   bp1   reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR2   bp2   reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR3   bp3   reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR4   bp4   reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR5   bp5   reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR6   bp6   reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR7   bp7   reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR8   bp8   reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR9   bp9   reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR10  bp10  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR11  bp11  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR12  bp12  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR13  bp13  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR14  bp14  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR15  bp15  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR16  bp16  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR17  bp17  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR18  bp18  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR19  bp19  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR20  bp20  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR21  bp21  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR22  bp22  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR23  bp23  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR24  bp24  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR25  bp25  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR26  bp26  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR27  bp27  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR28  bp28  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR29  bp29  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR30  bp30  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR31  bp31  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XR32  bp32  reset 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ----------------------------------------------------------------------------
* Top-plate sampler on VCM (xst)
* ----------------------------------------------------------------------------
VVCM   vcm_src 0    0.6
RVCM   vcm_src vin_st 48k
XCVCM1 vin_st 0     cap_cmim w=39u l=39u
XCVCM2 vin_st 0     cap_cmim w=39u l=39u
xst    vdda 0 vin_st track_st vboost_st sampler
CWST   vboost_st 0  20f
XT1    tp1 vboost_st vin_st 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XT2    tp2 vboost_st vin_st 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCT1   tp1    0     cap_cmim w=24.5u l=24.5u
XCT2   tp2    0     cap_cmim w=24.5u l=24.5u
.ic v(tp1)=0 v(tp2)=0

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdda) i(vdda) v(track_sm) v(vin_sm) v(vboost_sm) v(xsm.trkb) v(xsm.trk)
save v(xsm.top) v(xsm.bot) v(xsm.pg) v(xsm.x) v(track_st) v(vin_st)
save v(vboost_st) v(xst.trkb) v(xst.trk) v(xst.top) v(xst.bot) v(xst.pg)
save v(xst.x) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5) v(bp6) v(bp7) v(bp8) v(bp9)
save v(bp10) v(bp11) v(bp12) v(bp13) v(bp14) v(bp15) v(bp16) v(bp17) v(bp18)
save v(bp19) v(bp20) v(bp21) v(bp22) v(bp23) v(bp24) v(bp25) v(bp26) v(bp27)
save v(bp28) v(bp29) v(bp30) v(bp31) v(bp32) v(tp1) v(tp2)
tran 10p 2u 0 0.2n

define larger(a, b) (a gt b) * a + (a le b) * b
define smaller(a, b) (a lt b) * a + (a ge b) * b

* ----------------------------------------------------------------------------
* Turn-on and gate drive
* ----------------------------------------------------------------------------
* Both instances, both cycles. Turn-on runs from TRACK at mid-supply to VBOOST
* at 90 % of its settled value; the drive is VBOOST - VIN from 5 ns after
* TRACK rises to the end of the track phase.
let half = v(vdda)[0] / 2
let boost_v = 10
let ton_ns = 0
foreach s sm st
  let drive = v(vboost_$s) - v(vin_$s)
  meas tran settled_1 avg v(vboost_$s) from=0.25u to=0.375u
  meas tran settled_2 avg v(vboost_$s) from=1.25u to=1.375u
  let level_1 = 0.9 * settled_1
  let level_2 = 0.9 * settled_2
  meas tran ton_1 trig v(track_$s) val=$&half rise=1 targ v(vboost_$s) val=$&level_1 rise=1
  meas tran ton_2 trig v(track_$s) val=$&half rise=2 targ v(vboost_$s) val=$&level_2 rise=2
  meas tran drive_1 min drive from=0.105u to=0.379u
  meas tran drive_2 min drive from=1.105u to=1.379u
  let ton_ns = larger(ton_ns, larger(ton_1, ton_2) * 1e9)
  let boost_v = smaller(boost_v, smaller(drive_1, drive_2))
end
let boost_vdda = boost_v / v(vdda)[0]
print boost_v boost_vdda ton_ns

* Boost capacitor 1.50 pF (1.36 pF at the low cap corner) against 32 x 1.0 fF
* of switch gates in inversion and 40 fF of wire, a ratio of 19 to 21.
let boost_ratio = 1.50e-12 / (32 * 1.0e-15 + 40e-15)
print boost_ratio

* ----------------------------------------------------------------------------
* Terminal stress
* ----------------------------------------------------------------------------
* Every terminal pair (d-g, d-s, d-b, g-s, g-b, s-b) of every device in both
* samplers, of the 32 input switches and of the two top-plate switches. Only
* the gate-to-bulk pair of those 34 switches is left out: it is high only in
* inversion, where the channel shields the oxide. Bulk pairs of a device that
* shares a node between two terminals are covered by the other pairs.
define swing(a, b) vecmax(abs(a - b))
let stress_v = 0
foreach s sm st
  * input gate
  let stress_v = larger(stress_v, swing(v(x{$s}.trkb), v(track_$s)))
  let stress_v = larger(stress_v, swing(v(x{$s}.trkb), v(vdda)))
  let stress_v = larger(stress_v, swing(v(x{$s}.trkb), 0))
  let stress_v = larger(stress_v, swing(v(track_$s), v(vdda)))
  let stress_v = larger(stress_v, swing(v(track_$s), 0))
  let stress_v = larger(stress_v, swing(v(x{$s}.trk), v(x{$s}.trkb)))
  let stress_v = larger(stress_v, swing(v(x{$s}.trk), v(vdda)))
  let stress_v = larger(stress_v, swing(v(x{$s}.trk), 0))
  * XMCH: d TOP, g VBOOST, s VDDA, b TOP
  let stress_v = larger(stress_v, swing(v(x{$s}.top), v(vboost_$s)))
  let stress_v = larger(stress_v, swing(v(x{$s}.top), v(vdda)))
  let stress_v = larger(stress_v, swing(v(vboost_$s), v(vdda)))
  * XMBG: d BOT, g TRKB, s VSSA, b VSSA
  let stress_v = larger(stress_v, swing(v(x{$s}.bot), v(x{$s}.trkb)))
  let stress_v = larger(stress_v, swing(v(x{$s}.bot), 0))
  * XMTG: d VBOOST, g PG, s TOP, b TOP
  let stress_v = larger(stress_v, swing(v(vboost_$s), v(x{$s}.pg)))
  let stress_v = larger(stress_v, swing(v(x{$s}.top), v(x{$s}.pg)))
  * XMPH: d PG, g TRK, s VDDA, b VDDA
  let stress_v = larger(stress_v, swing(v(x{$s}.pg), v(x{$s}.trk)))
  let stress_v = larger(stress_v, swing(v(x{$s}.pg), v(vdda)))
  * XMPL: d PG, g TRK, s BOT, b VSSA
  let stress_v = larger(stress_v, swing(v(x{$s}.pg), v(x{$s}.bot)))
  let stress_v = larger(stress_v, swing(v(x{$s}.pg), 0))
  let stress_v = larger(stress_v, swing(v(x{$s}.trk), v(x{$s}.bot)))
  * XMIN: d VIN, g VBOOST, s BOT, b BOT
  let stress_v = larger(stress_v, swing(v(vin_$s), v(vboost_$s)))
  let stress_v = larger(stress_v, swing(v(vin_$s), v(x{$s}.bot)))
  let stress_v = larger(stress_v, swing(v(vboost_$s), v(x{$s}.bot)))
  * XMCS: d VBOOST, g VDDA, s X, b X
  let stress_v = larger(stress_v, swing(v(vboost_$s), v(x{$s}.x)))
  let stress_v = larger(stress_v, swing(v(vdda), v(x{$s}.x)))
  * XMPD: d X, g TRKB, s VSSA, b VSSA
  let stress_v = larger(stress_v, swing(v(x{$s}.x), v(x{$s}.trkb)))
  let stress_v = larger(stress_v, swing(v(x{$s}.x), 0))
  * XMXH: d X, g TRKB, s VDDA, b VDDA (pairs above)
  * XMIA: d VIN, g TRK, s BOT, b VSSA (other pairs above)
  let stress_v = larger(stress_v, swing(v(vin_$s), v(x{$s}.trk)))
  * sampling switches: s VIN, g VBOOST, b VSSA
  let stress_v = larger(stress_v, swing(v(vin_$s), 0))
end
* input switches: d on their own bottom plate
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let stress_v = larger(stress_v, swing(v(bp$k), v(vboost_sm)))
  let stress_v = larger(stress_v, swing(v(bp$k), v(vin_sm)))
  let stress_v = larger(stress_v, swing(v(bp$k), 0))
end
* top-plate switches: d on the top plates
foreach k 1 2
  let stress_v = larger(stress_v, swing(v(tp$k), v(vboost_st)))
  let stress_v = larger(stress_v, swing(v(tp$k), v(vin_st)))
  let stress_v = larger(stress_v, swing(v(tp$k), 0))
end
print stress_v

* supply current in hold, both samplers
meas tran hold_vdda avg i(vdda) from=0.8u to=1.0u
let idle_ua = -hold_vdda * 1e6
print idle_ua
.endc
.end
