model_tone: awake core, 0.4 Vpp 20 kHz tone, sampled at the end of phase 2
* ----------------------------------------------------------------------------
* benches/model/tone.sp   transistor tone run for the model's THD check
* ----------------------------------------------------------------------------
* Three periods after 50 us of start-up and filter transient; birch.thd_check
* takes the harmonics of the last 300 phase-2 samples.

.include ../../cells/biquad.spice
.include ../references.spice
.include ../edges.spice

.param fclk      = 2e6
.param ftone     = 20e3
.param amplitude = 0.2

* ============================================================================
* Stimulus
* ============================================================================

xclock clk   0 bench_clock level={vdd} period={1/fclk} delay=0
von   on_s  0 pwl(0 0 0.2u 0 0.201u {vdd})
ron   on_s  on 1k
vrst  rst_s 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0)
rrst  rst_s rst 1k
vin   in_s  0 sin({vdd/2} {amplitude} {ftone})
rin   in_s  in 1k

* ============================================================================
* Core
* ============================================================================

xbias ib1 ib2 on vdda 0 bias
xclk  clk on p1 p2 p1d p2d p1db p2db vdda 0 clockgen
xbq   in out vsg vvg p1 p2 p1d p2d p1db p2db rst on ib1 ib2 vdda 0 biquad

.tran 10n 201u uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata tone.dat v(out) v(vsg) v(p2) v(in_s)
.endc

.end
