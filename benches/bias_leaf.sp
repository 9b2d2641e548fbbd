bias_leaf: start-up of the bias alone into two OTA bias inputs
* ----------------------------------------------------------------------------
* bias_leaf.sp   bias start-up into its next-stage load
* ----------------------------------------------------------------------------

.include edges.spice

.param ton = 0.5u

* ============================================================================
* OTA bias input
* ============================================================================
* The series switch and the PMOS diode of cells/ota.spice, with the pull-up
* that holds PBIAS at VDDA while ON is low. The mirrors that PBIAS drives
* are drawn with drain on source, as the gate load that the bias charges.

.subckt ota_bias_input ib on vdda vss
xbias_diode  pbias pbias vdda vdda sg13_lv_pmos w=2.25u l=2u
xbias_series pbias on    ib   vss  sg13_lv_nmos w=1u    l=0.13u
xbias_pullup pbias on    vdda vdda sg13_lv_pmos w=0.3u  l=0.13u

* gate load
xtail        vdda  pbias vdda vdda sg13_lv_pmos w=4.5u  l=2u ng=3
xm7          vdda  pbias vdda vdda sg13_lv_pmos w=12u   l=2u ng=8
xcas_stack   vdda  pbias vdda vdda sg13_lv_pmos w=1.5u  l=2u
xcas_src     vdda  pbias vdda vdda sg13_lv_pmos w=1.5u  l=2u
.ends ota_bias_input

* ============================================================================
* Supply and enable
* ============================================================================

vdd  vdda 0 {vdd}
xon  on   0 bench_enable level={vdd} rise={ton}

* ============================================================================
* Bias and loads, with ammeters
* ============================================================================

xdut ib1 ib2 on vdda 0 bias
vam1 d1 ib1 0
xld1 d1 on vdda 0 ota_bias_input
vam2 d2 ib2 0
xld2 d2 on vdda 0 ota_bias_input

.save v(vdda) v(on) v(xdut.ng) i(vam1) i(vam2)

.control
tran 1n 5.5u 0 5n

* The operating point is the off state.
let start_off = (abs(i(vam1)[0]) lt 10n) * (abs(i(vam2)[0]) lt 10n) * (v(xdut.ng)[0] lt 0.05)

* final currents
meas tran ib1_final avg i(vam1) from=5u to=5.5u
meas tran ib2_final avg i(vam2) from=5u to=5.5u
let ib1_ua = ib1_final / 1u
let ib2_ua = ib2_final / 1u

* last time outside the 2% band, from ON at half supply
let half = v(vdda)[0] / 2
meas tran ton_half when v(on)=$&half rise=1
let out1 = abs(i(vam1) - ib1_final) gt 0.02 * abs(ib1_final)
let out2 = abs(i(vam2) - ib2_final) gt 0.02 * abs(ib2_final)
let outside = time * ((out1 + out2) gt 0)
let start_us = (vecmax(outside) - ton_half) / 1u

* A bias that starts from a wrong state or never starts fails the row.
if start_off lt 1
  echo "bias did not start from the off state"
  let start_us = 1000
end
if ib1_ua lt 0.5 or ib2_ua lt 0.5
  echo "bias did not start"
  let start_us = 1000
end

print start_off
print ib1_ua
print ib2_ua
print start_us
.endc

.end
