bias: start-up, output currents, mirror ratios and power-down of the bias
* ----------------------------------------------------------------------------
* bias.sp   bias start-up and current testbench
* ----------------------------------------------------------------------------

.param ton=2u
.param thold=8u

* ============================================================================
* Supply and enable
* ============================================================================
vdd   vdda 0    {vdd}
vcell vdda cell 0
vonsrc onsrc 0 pwl(0 0 {ton} 0 {ton+1n} {vdd})
ron    onsrc on 1k

* ============================================================================
* Device under test
* ============================================================================
xdut ib1 ib2 on cell 0 bias

* ============================================================================
* OTAs as load, with ammeters
* ============================================================================
* Each output feeds a real OTA's ib pin. The OTAs' loops are open, which does
* not change the bias diode that each ib pin sees. HOLD is high from the
* start, as RST holds it in the macro's wake-up, and falls at thold, so the
* mirror rows come from the window before it and the ripple from the end.
* The measure windows in the control block are written out for thold = 8u.
vvg    vvg 0 0.35
vholdsrc holdsrc 0 pwl(0 {vdd} {thold} {vdd} {thold+1n} 0)
rhold  holdsrc hold 1k
vam1   d1 ib1 0
vsup1  vdda sup1 0
xld1   vvg vvg out1 d1 on hold sup1 0 ota
cl1    out1 0 1p
vam2   d2 ib2 0
vsup2  vdda sup2 0
xld2   vvg vvg out2 d2 on hold sup2 0 ota
cl2    out2 0 1p

.control
set width=200
tran 1n 12u 0 5n

* operating point must be the off state
let start_off = (abs(i(vam1)[0]) lt 10n) * (abs(i(vam2)[0]) lt 10n) * (v(xdut.ng)[0] lt 0.05)
print start_off

* power-down current before ON rises
meas tran pd_a avg i(vdd) from=1u to=1.9u
let pd_na = -pd_a / 1n

* final values over the last microsecond
meas tran ib1_final avg i(vam1) from=11u to=12u
meas tran ib2_final avg i(vam2) from=11u to=12u
meas tran idd_final avg i(vdd) from=11u to=12u
meas tran cell_final avg i(vcell) from=11u to=12u
let ib1_ua = ib1_final / 1u
let ib2_ua = ib2_final / 1u
let idd_ua = -idd_final / 1u
let cell_ua = cell_final / 1u

* mirror ratios from pin currents, HOLD high
* The bias outputs are 3 units against 2 core branches. Each OTA's tail
* (3 units) and cascode-bias branch (0.5 unit) draw against its 1.5-unit
* diode, whose current is the ib pin's.
meas tran ib1_held avg i(vam1) from=7u to=8u
meas tran ib2_held avg i(vam2) from=7u to=8u
meas tran cell_held avg i(vcell) from=7u to=8u
meas tran sup1_held avg i(vsup1) from=7u to=8u
meas tran sup2_held avg i(vsup2) from=7u to=8u
let bias_ratio1_pct = 100 * (ib1_held / cell_held / 1.5 - 1)
let bias_ratio2_pct = 100 * (ib2_held / cell_held / 1.5 - 1)
let ota_ratio1_pct = 100 * ((sup1_held - ib1_held) / ib1_held / (3.5 / 1.5) - 1)
let ota_ratio2_pct = 100 * ((sup2_held - ib2_held) / ib2_held / (3.5 / 1.5) - 1)

* Pins cannot split the tail from the cascode-bias branch, so the tail
* current is the tail's 3 of the 3.5 units that the pins give.
let tail1_ua = (sup1_held - ib1_held) * 3 / 3.5 / 1u
let tail2_ua = (sup2_held - ib2_held) * 3 / 3.5 / 1u

* ripple at the OTA bias pins, which shows a ringing bias loop
meas tran ripple1 pp v(d1) from=10u to=12u
meas tran ripple2 pp v(d2) from=10u to=12u
let ripple_mv = 1000 * max(ripple1, ripple2)

* last time outside the 2% band, counted from ON at half supply
* The band is taken against the HOLD-high values and ends at thold, because
* the OTAs' second stages kick the ib pins when HOLD falls.
let half = v(vdda)[0] / 2
meas tran ton_half when v(on)=$&half rise=1
let out1 = abs(i(vam1) - ib1_held) gt 0.02 * abs(ib1_held)
let out2 = abs(i(vam2) - ib2_held) gt 0.02 * abs(ib2_held)
let outside = time * ((out1 + out2) gt 0) * (time lt 8u)
let start_us = (vecmax(outside) - ton_half) / 1u

* a bias that never starts must not pass
if ib1_ua lt 0.5 or ib2_ua lt 0.5
  echo "bias did not start"
  let start_us = 1000
end

print pd_na
print ib1_ua
print ib2_ua
print idd_ua
print cell_ua
print start_us
print ripple_mv
print bias_ratio1_pct
print bias_ratio2_pct
print ota_ratio1_pct
print ota_ratio2_pct
print tail1_ua
print tail2_ua
.endc

.end
