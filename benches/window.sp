window: awake core, 0.4 Vpp 20 kHz tone, OUT after each clock edge
* ----------------------------------------------------------------------------
* window.sp   output dip and recovery with the specified tone
* ----------------------------------------------------------------------------

.include ../cells/biquad.spice
.include references.spice
.include edges.spice

* The tone's phase puts the negative peak of OUT near 11 us and its positive
* peak near 36.2 us, and every phase from 10.5 us, after the start
* transient, to the end is measured. After each edge OUT mostly rises below
* VSG and falls above it, so the run needs both peaks.

.param fclk      = 2e6
.param ftone     = 20e3
.param amplitude = 0.2
.param phase     = 200
.param tstop     = 36.51u

* ============================================================================
* Stimulus
* ============================================================================

xclock clk   0 bench_clock level={vdd} period={1/fclk} delay=0
von   on_s  0 pwl(0 0 0.2u 0 0.201u {vdd})
ron   on_s  on 1k
vrst  rst_s 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0)
rrst  rst_s rst 1k
vin   in_s  0 sin({vdd/2} {amplitude} {ftone} 0 0 {phase})
rin   in_s  in 1k

* ============================================================================
* Core
* ============================================================================

xbias ib1 ib2 on vdda 0 bias
xclk  clk on p1 p2 p1d p2d p1db p2db vdda 0 clockgen
xbq   in out vsg vvg p1 p2 p1d p2d p1db p2db rst on ib1 ib2 vdda 0 biquad

.save v(out) v(vsg) v(p1) v(p2) v(vdda)

* Every node starts at 0 V, as at power-up with ON low, so the clock
* generator's latch starts from its power-down state and not from a
* transient fallback of the operating point.
.tran 10n {tstop} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata window.dat v(out) v(vsg) v(p2)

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
rusage time
.endc

.end
