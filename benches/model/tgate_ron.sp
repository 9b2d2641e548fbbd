model_tgate_ron: on-resistance of the transmission gate over the input swing
* ----------------------------------------------------------------------------
* benches/model/tgate_ron.sp   transmission-gate on-resistance for the model
* ----------------------------------------------------------------------------
* 1 mV across the gate, as the switch_ron bench, with the gate at its on
* levels from the supply. The signal is swept over VSG +/- 0.3 V.

.param vsg = {vdd/2}

* ============================================================================
* Supply and gate drive
* ============================================================================

vdd      vdda 0 {vdd}

* ============================================================================
* Resistance, 1 mV across the gate
* ============================================================================

vsignal  s    0 {vsg}
vtgdrop  tgb  s 1m
xtg      s tgb vdda 0 vdda 0 tgate

.save v(vdda) v(s) i(vtgdrop)

.control
set wr_singlescale
set wr_vecnames
op
let vsg_op = v(vdda) / 2
let low = vsg_op - 0.3
let high = vsg_op + 0.3
set low = $&low
set high = $&high

dc vsignal $low $high 5m
let ron_ohm = 1m / abs(i(vtgdrop))
wrdata tgate_ron.dat v(s) ron_ohm
.endc

.end
