network_ratio: charge transfer of each switched array against its integrating array
* ----------------------------------------------------------------------------
* benches/network_ratio.sp   capacitor ratios through the network's switches
* ----------------------------------------------------------------------------
* Each copy of the network holds its clock in one phase. An AC source on one
* signal port drives an array through its own switches, and the current into
* a virtual-ground port, held at VVG through 1 kohm, is read as the voltage
* across that resistor. At 10 kHz the largest array is over 10 Mohm, and on
* the schematic every ratio comes out within 0.0001% of its unit count.

* ============================================================================
* One network with its clock held
* ============================================================================
.subckt held_network sin sout sv1 ssg vg1 vg2 vdda phase1=0 phase2=0
rin    sin   in    1k
rout   sout  out   1k
rv1    sv1   v1    1k
rsg    ssg   vsg   1k
vvgs   vvgs  0     0.35
rvg    vvgs  vvg   1k

vp1    sp1   0     {phase1 * vdd}
vp2    sp2   0     {phase2 * vdd}
vp1b   sp1b  0     {(1 - phase1) * vdd}
vp2b   sp2b  0     {(1 - phase2) * vdd}
rp1    sp1   p1    1k
rp2    sp2   p2    1k
rp1d   sp1   p1d   1k
rp2d   sp2   p2d   1k
rp1db  sp1b  p1db  1k
rp2db  sp2b  p2db  1k

* reset open: ON low holds RSTH low
ron    0     on    1k
rrst   0     rst   1k

xnet in out v1 vg1 vg2 vsg vvg p1 p2 p1d p2d p1db p2db rst on rsth vdda 0 network
.ends held_network

* ============================================================================
* Supplies and references
* ============================================================================
vdd    vdda  0  {vdd}
vmid   mid   0  {vdd / 2}
vdrive drive 0  dc {vdd / 2} ac 1
vhold  hold  0  0.35

* ============================================================================
* Phase 2: the switched arrays into the virtual grounds
* ============================================================================
* Input from IN, feedback from VSG (its bottom plate returns there in
* phase 2), CA and coupling from V1, damping from OUT together with CB.
xin    drive mid   mid   mid   in_vg1 in_vg2 vdda held_network phase1=0 phase2=1
xfb    mid   mid   mid   drive fb_vg1 fb_vg2 vdda held_network phase1=0 phase2=1
xv1    mid   mid   drive mid   v1_vg1 v1_vg2 vdda held_network phase1=0 phase2=1
xcd    mid   drive mid   mid   cd_vg1 cd_vg2 vdda held_network phase1=0 phase2=1

* ============================================================================
* Phase 1: VG2 sees CB alone
* ============================================================================
xcb    mid   drive mid   mid   cb_vg1 cb_vg2 vdda held_network phase1=1 phase2=0

* virtual-ground holds
rin1   hold  in_vg1 1k
rin2   hold  in_vg2 1k
rfb1   hold  fb_vg1 1k
rfb2   hold  fb_vg2 1k
rv11   hold  v1_vg1 1k
rv12   hold  v1_vg2 1k
rcd1   hold  cd_vg1 1k
rcd2   hold  cd_vg2 1k
rcb1   hold  cb_vg1 1k
rcb2   hold  cb_vg2 1k

.save v(in_vg1) v(fb_vg1) v(v1_vg1) v(v1_vg2) v(cd_vg2) v(cb_vg2)

.control
ac lin 1 10k 10k

* charge per volt as fF: current through 1 kohm over omega
let scale = 1e15 / (2 * pi * 10e3 * 1e3)
let input_ff    = mag(v(in_vg1)) * scale
let feedback_ff = mag(v(fb_vg1)) * scale
let coupling_ff = mag(v(v1_vg2)) * scale
let damping_ff  = mag(v(cd_vg2) - v(cb_vg2)) * scale
let ca_ff       = mag(v(v1_vg1)) * scale
let cb_ff       = mag(v(cb_vg2)) * scale

let input_error_pct    = 100 * (input_ff / ca_ff / (5 / 23) - 1)
let feedback_error_pct = 100 * (feedback_ff / ca_ff / (5 / 23) - 1)
let coupling_error_pct = 100 * (coupling_ff / cb_ff / (6 / 11) - 1)
let damping_error_pct  = 100 * (damping_ff / cb_ff / (6 / 11) - 1)

print ca_ff
print cb_ff
print input_ff
print feedback_ff
print coupling_ff
print damping_ff
print input_error_pct
print feedback_error_pct
print coupling_error_pct
print damping_error_pct
.endc

.end
