model_slew: OTA slew rate in its charge-transfer load, large steps
* ----------------------------------------------------------------------------
* benches/model/slew.sp   OTA large-step response for the model
* ----------------------------------------------------------------------------
* Each OTA sees its phase-2 network as plain capacitors of the unit value:
* the integrating array (with the damping array for OTA2) as feedback, and
* the arrays it integrates as input, driven by 0.5 V steps that kick the
* virtual ground by about 0.15 V. OTA1 also drives the coupling array and
* OTA2 the 1 pF output load. A 10 Mohm path sets each output at VSG.

.param vsg  = {vdd/2}
.param vvg  = 0.35
.param unit = 53.4f
.param n_ca = 23
.param n_cb = 11
.param n_in = 5
.param n_fb = 5
.param n_cc = 6
.param n_cd = 6
.param kick = 0.5

* ============================================================================
* Supply, references and bias
* ============================================================================

vdda  vdda  0 {vdd}
vvg_s vvg_s 0 {vvg}
rvg   vvg_s vvg 1k
cvg   vvg   0 10p
von   on_s  0 {vdd}
ron   on_s  on 1k
vhold hold  0 0
xbias ib1 ib2 on vdda 0 bias

* up, back, down and back, 0.5 us apart with 1 ns edges
vstep drive_s 0 pwl(0 {vsg} 1u {vsg} 1.001u {vsg+kick} 1.5u {vsg+kick} 1.501u {vsg}
+                   2u {vsg} 2.001u {vsg-kick} 2.5u {vsg-kick} 2.501u {vsg})
rstep drive_s drive 1k

* ============================================================================
* OTA1: integrating array, input and feedback arrays, coupling load
* ============================================================================

x1    vvg vg1 v1 ib1 on hold vdda 0 ota
cf1   v1    vg1   {n_ca * unit}
cs1   vg1   drive {(n_in + n_fb) * unit}
cl1   v1    0     {n_cc * unit}
rdc1  v1    dc1   10meg
vdc1  dc1   vg1   {vsg - vvg}

* ============================================================================
* OTA2: integrating and damping arrays, coupling input, output load
* ============================================================================

x2    vvg vg2 out ib2 on hold vdda 0 ota
cf2   out   vg2   {(n_cb + n_cd) * unit}
cs2   vg2   drive {n_cc * unit}
cl2   out   0     1p
rdc2  out   dc2   10meg
vdc2  dc2   vg2   {vsg - vvg}

.tran 1n 3u

.control
set wr_singlescale
set wr_vecnames
run
meas tran supply find v(vdda) at=0.5u
meas tran v1_start find v(v1) at=0.9u
meas tran out_start find v(out) at=0.9u
let v1_mv = 1000 * (v1_start - supply / 2)
let out_mv = 1000 * (out_start - supply / 2)
let op_ok = (abs(v1_mv) lt 5) * (abs(out_mv) lt 5)
print v1_mv out_mv op_ok
linearize v(v1) v(out) v(drive)
wrdata slew.dat v(v1) v(out) v(drive)
.endc

.end
