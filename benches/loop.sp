loop: integrator loop gain with the clock held, Tian probe at the OTA output
* ----------------------------------------------------------------------------
* loop.sp   loop gain and phase margin of one integrator, one phase
* ----------------------------------------------------------------------------
* The held clock leaves each virtual-ground node with capacitors and a gate
* only, so the operating point comes through a bench-only DC path (10 Mohm
* and a VSG - VVG source from output to virtual-ground node). The output and
* virtual-ground offsets at that point are printed as figures (out_mv, vg_mv),
* so an OTA slip that moves them fails its rows rather than voiding the run.

.include ../build/bench/biquad_probed.spice
.include references.spice

.param integrator = 1
.param phase      = 1
.param vinj       = 0
.param iinj       = 0
.param vinj1      = {(integrator == 1) * vinj}
.param iinj1      = {(integrator == 1) * iinj}
.param vinj2      = {(integrator == 2) * vinj}
.param iinj2      = {(integrator == 2) * iinj}

* CLK high holds phase 1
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

* The reset driver is a latch that P1D releases, so with P2 held the
* operating point settled with the reset closed and the OTAs in HOLD at
* ff_1v32_85c with res and cap wcs, and a nodeset did not hold it. This
* bench source keeps rsth at its released level, and the run is refused
* unless the source carries leakage only, that is, unless the latch agrees.
vrelease xbq.rsth 0 0

.control
op
let one = v(int_flag)
let held_p1 = v(p1)
let held_p2 = v(p2)
if one = 1
  let out_mv = 1000 * (v(xbq.v1) - v(vsg))
  let vg_mv = 1000 * (v(xbq.vg1) - v(vvg))
else
  let out_mv = 1000 * (v(out) - v(vsg))
  let vg_mv = 1000 * (v(xbq.vg2) - v(vvg))
end
let phase_seen = 1 + (held_p2 gt held_p1)
let phase_ok = phase_seen eq v(ph_flag)
let release_na = 1e9 * abs(i(vrelease))
let reset_open = release_na lt 50
let state_ok = phase_ok * reset_open
print out_mv vg_mv phase_seen release_na state_ok

* a wrong phase or a closed reset latch is the bench's own fault, not the OTA's
if state_ok = 1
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
  meas ac unity_hz when loop_db=0 fall=1
  meas ac unity_deg find loop_deg at=unity_hz
  let gain_db = loop_db[0]
  let pm_deg = 180 + unity_deg
  let unity_mhz = unity_hz / 1e6
  print gain_db pm_deg unity_mhz
end
.endc

.end
