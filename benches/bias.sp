Almsar bias cell testbench
* ============================================================================
* bias.sp  bias start-up, loop gain, VCM settling and power-down
* ============================================================================

.model logic_in  adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                            input_load=1f t_rise=100p t_fall=100p)
.model gate_out  dac_bridge (out_low=0 out_high={vdd+0.6} out_undef={vdd/2}
+                            input_load=1f t_rise=100p t_fall=100p)

* ----------------------------------------------------------------------------
* Power-up after a supply ramp (xa)
* ----------------------------------------------------------------------------
* EN rises at the end of the ramp and PRE stays low, so only the start-up
* device can take the core out of its zero-current state. With EN tied to the
* ramping VDDA the ramp itself couples the core out of that state, and the
* test would pass without a start-up device.
VDDAA  vdda_a 0     pwl(0 0 1u {vdd})
VREFHA vrefh_a 0    {vrefh}
VENA   en_ctl_a 0   pwl(0 0 1u 0 1.0001u 1)
AENA   [en_ctl_a] [en_dig_a] logic_in
AENAO  [en_dig_a] [en_out_a] logic_out
RENA   en_out_a en_a 500
RPREA  pre_a  0     10k
xa     vdda_a 0 vrefh_a 0 en_a pre_a nbias_a vcm_a bias
XLA    tail_a nbias_a 0 0 sg13_lv_nmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
VTA    tail_a 0     0.15
CLA    nbias_a 0    50f

* Core current is read as the voltage across XRS over this replica, so
* XRREP must keep the size of XRS.
XRREP  rrep   0 0   rppd w=0.5u l=18.5u
VREP   rrep   0     0.1

* ----------------------------------------------------------------------------
* Power-down and wake-up with precharge (xb)
* ----------------------------------------------------------------------------
VDDAB  vdda_b 0     {vdd}
VREFHB vrefh_b 0    {vrefh}
VENC   en_c   0     pwl(0 0 2u 0 2.0001u 1)
VPREC  pre_c  0     pwl(0 0 2u 0 2.0001u 1 2.3u 1 2.3001u 0)
VSWC   sw_c   0     pwl(0 0 2.15u 0 2.1501u 1)
AENI   [en_c pre_c sw_c] [en_d pre_d sw_d] logic_in
AEN    [en_d pre_d] [en_o pre_o] logic_out
ASW    [sw_d] [sw_o] gate_out
RENB   en_o   en_b  500
RPREB  pre_o  pre_b 500
xb     vdda_b 0 vrefh_b 0 en_b pre_b nbias_b vcm_b bias
XLB    tail_b nbias_b 0 0 sg13_lv_nmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
VTB    tail_b 0     0.15
CLB    nbias_b 0    50f

* CDAC top plates, switched onto VCM 0.15 us after EN rises. The switch gates
* swing to VDD + 0.6 V like VBTOP, which gives about 2 kOhm each.
RSWB   sw_o   sw_b  500
XST1   vcm_b sw_b top1 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XST2   vcm_b sw_b top2 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCT1   top1  0 cap_cmim w=24.5u l=24.5u
XCT2   top2  0 cap_cmim w=24.5u l=24.5u
.ic v(top1)=0 v(top2)=0

* ----------------------------------------------------------------------------
* Loop gain at the operating point (xc)
* ----------------------------------------------------------------------------
* Loop gain from two AC current injections, T = Znp Zpn / (Znn Zpp), which
* equals the gain around the loop cut at N or P with both nodes loaded.
VDDAC  vdda_c 0     {vdd}
VREFHC vrefh_c 0    {vrefh}
xc     vdda_c 0 vrefh_c 0 vdda_c 0 nbias_c vcm_c bias
XLC    tail_c nbias_c 0 0 sg13_lv_nmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
VTC    tail_c 0     0.15
CLC    nbias_c 0    50f
IINJN  0 xc.n       dc 0 ac 1
IINJP  0 xc.p       dc 0 ac 0

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(xa.s) v(xa.sr) v(xb.s) v(xb.sr) v(vcm_b) i(vddab) i(vrefhb) i(vrep) v(xc.n) v(xc.p)
tran 1n 6u 0 2n

* core current and power-up time
let rrep = 0.1 / (-i(vrep)[0])
let core_v = v(xa.s) - v(xa.sr)
meas tran source_final avg core_v from=5.5u to=6u
let core_ua = source_final / rrep * 1e6
if core_ua < 2
  * core never started, so report the whole observed window
  let powerup_us = 5
else
  let outside = abs(core_v / source_final - 1) gt 0.05
  let powerup_us = vecmax(outside * time) * 1e6 - 1
  if powerup_us < 0
    let powerup_us = 0
  end
end

* core settling after EN rises, with precharge
let wake_v = v(xb.s) - v(xb.sr)
meas tran wake_final avg wake_v from=5.5u to=6u
let outside = abs(wake_v / wake_final - 1) gt 0.05
let wake_us = vecmax(outside * time) * 1e6 - 2

* VCM at the first sampling instant
meas tran vcm_sample find v(vcm_b) at=2.75u
meas tran vcm_final  avg  v(vcm_b) from=5.5u to=6u
let vcm_error_mv = abs(vcm_sample - vcm_final) * 1000

* power-down current, VDDA and VREFH
meas tran idle_vdda  avg i(vddab)  from=1u to=2u
meas tran idle_vrefh avg i(vrefhb) from=1u to=2u
let idle_ua = -(idle_vdda + idle_vrefh) * 1e6
print core_ua powerup_us wake_us vcm_error_mv idle_ua

* loop gain
ac dec 20 1k 10g
let z_nn = v(xc.n)
let z_pn = v(xc.p)
alter @iinjn[acmag] = 0
alter @iinjp[acmag] = 1
ac dec 20 1k 10g
let loop = ac1.z_pn * v(xc.n) / (ac1.z_nn * v(xc.p))
let loop_gain = vecmax(mag(loop))

print loop_gain
.endc
.end
