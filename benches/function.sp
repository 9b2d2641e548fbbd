function: whole macro from EN, then one period of a 0.4 Vpp 20 kHz tone
* ----------------------------------------------------------------------------
* function.sp   tone through the whole macro after wake-up, and its power
* ----------------------------------------------------------------------------
* The tone runs from the start, so the filter is in steady state once READY
* rises. Power is averaged over 25 to 75 us, one whole tone period.

.include ../cells/birch_lowpass.spice
.include ../cells/biquad.spice
.include sequencer_cosim.spice
.include references.spice
.include top_sources.spice

.param tone = 20e3

vin   in_s 0 sin({vdd/2} 0.2 {tone} 0 0)
rin   in_s in 1k

xdut  in out vsg vvg clk en ready vdda vddd 0 birch_lowpass

* vectors of the measures and function.dat
.save v(out) v(vsg) v(in_s) v(xdut.p2) v(ready) v(vddd) v(vdda) i(vdda) i(vddd)

.tran 10n 76u

.control
set wr_singlescale
set wr_vecnames
run
let p2 = v(xdut.p2)
wrdata function.dat v(out) v(vsg) v(in_s) p2 v(ready) v(vddd)
let supply_power = -v(vdda) * i(vdda) - v(vddd) * i(vddd)
let analog_power = -v(vdda) * i(vdda)
meas tran power_w avg supply_power from=25u to=75u
meas tran analog_w avg analog_power from=25u to=75u
let power_uw = power_w * 1e6
let analog_uw = analog_w * 1e6
print power_uw analog_uw
rusage time tranpoints
.endc

.end
