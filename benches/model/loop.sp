model_loop: integrator loop gain for the behavioural model, clock held
* ----------------------------------------------------------------------------
* benches/model/loop.sp   loop unity-gain frequency of one integrator
* ----------------------------------------------------------------------------
* The command bench writes the probed biquad into its run folder and runs this
* deck once for each integrator and phase. As in the loop bench, the run
* prints no loop figure unless the held-clock operating point sits within
* 5 mV of VSG and VVG with the reset latch released.

.include biquad_probed.spice
.include ../references.spice

.param integrator = 1
.param phase      = 2
.param vinj       = 0
.param iinj       = 0
.param vinj1      = {(integrator == 1) * vinj}
.param iinj1      = {(integrator == 1) * iinj}
.param vinj2      = {(integrator == 2) * vinj}
.param iinj2      = {(integrator == 2) * iinj}
.param clk_level  = {(phase == 1) * vdd}

* ============================================================================
* Stimulus
* ============================================================================

vclk  clk_s 0 {clk_level}
rclk  clk_s clk 1k
von   on_s  0 {vdd}
ron   on_s  on 1k
vrst  rst   0 0
vin   in_s  0 {vdd/2}
rin   in_s  in 1k
vint  int_flag 0 {integrator}
vph   ph_flag  0 {phase}

* ============================================================================
* Core
* ============================================================================

xbias ib1 ib2 on vdda 0 bias
xclk  clk on p1 p2 p1d p2d p1db p2db vdda 0 clockgen
xbq   in out vsg vvg p1 p2 p1d p2d p1db p2db rst on ib1 ib2 vdda 0 biquad_probed
vrelease xbq.rsth 0 0

.control
op
let one = v(int_flag)
if one = 1
  let out_mv = 1000 * (v(xbq.v1) - v(vsg))
  let vg_mv = 1000 * (v(xbq.vg1) - v(vvg))
else
  let out_mv = 1000 * (v(out) - v(vsg))
  let vg_mv = 1000 * (v(xbq.vg2) - v(vvg))
end
let phase_seen = 1 + (v(p2) gt v(p1))
let release_na = 1e9 * abs(i(vrelease))
let op_ok = (abs(out_mv) lt 5) * (abs(vg_mv) lt 5) * (phase_seen eq v(ph_flag)) * (release_na lt 50)
print op_ok

if op_ok = 1
  alterparam vinj = 1
  alterparam iinj = 0
  reset
  ac dec 20 0.01 1g
  if op1.one = 1
    let tv = -v(xbq.v1_ota) / v(xbq.v1)
  else
    let tv = -v(xbq.out_ota) / v(out)
  end
  alterparam vinj = 0
  alterparam iinj = 1
  reset
  ac dec 20 0.01 1g
  if op1.one = 1
    let current = -i(v.xbq.vprobe1)
  else
    let current = -i(v.xbq.vprobe2)
  end
  let ti = -current / (current + 1)
  let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let unity_hz = 0
  meas ac unity_hz when loop_db=0 fall=1
  meas ac unity_deg find loop_deg at=unity_hz
  let gain_db = loop_db[0]
  let pm_deg = 180 + unity_deg
  let unity_mhz = unity_hz / 1e6
  print gain_db pm_deg unity_mhz
end
.endc

.end
