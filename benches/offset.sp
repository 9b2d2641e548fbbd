offset: output offset of the awake core, IN at VSG, 15 us after reset
* ----------------------------------------------------------------------------
* offset.sp   output offset from mismatch, one sample a run
* ----------------------------------------------------------------------------

.include ../cells/biquad.spice
.include references.spice
.include edges.spice

.param fclk = 2e6

xclock clk   0 bench_clock level={vdd} period={1/fclk} delay=0
von   on_s  0 pwl(0 0 0.2u 0 0.201u {vdd})
ron   on_s  on 1k
vrst  rst_s 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
rrst  rst_s rst 1k
vin   in_s  0 {vdd/2}
rin   in_s  in 1k

xbias ib1 ib2 on vdda 0 bias
xclk  clk on p1 p2 p1d p2d p1db p2db vdda 0 clockgen
xbq   in out vsg vvg p1 p2 p1d p2d p1db p2db rst on ib1 ib2 vdda 0 biquad

* Every node starts at 0 V, as at power-up with ON low, so the clock
* generator's latch starts from its power-down state and not from a
* transient fallback of the operating point.
.tran 10n 20u uic

.control
run
let offset = 1000 * (v(out) - v(vsg))
meas tran offset_mv avg offset from=19u to=20u
print offset_mv

* defined start, CLK high is phase 1 and CLK low phase 2
meas tran supply find v(vdda) at=1u
meas tran p1_before max v(p1) from=50n to=190n
meas tran p2_before max v(p2) from=50n to=190n
meas tran p1_high find v(p1) at=1.12u
meas tran p2_low  find v(p2) at=1.12u
meas tran p2_high find v(p2) at=1.37u
meas tran p1_low  find v(p1) at=1.37u
let start_ok = (p1_before lt 0.1 * supply) * (p2_before lt 0.1 * supply) * (p1_high gt 0.9 * supply) * (p2_low lt 0.1 * supply) * (p2_high gt 0.9 * supply) * (p1_low lt 0.1 * supply)
print start_ok
.endc

.end
