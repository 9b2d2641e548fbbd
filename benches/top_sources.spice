* ----------------------------------------------------------------------------
* top_sources.spice   bench clock, enable and digital supply of the macro
* ----------------------------------------------------------------------------
* EN rises at 2.375 us, midway between the CLK falling edge at 2.25 us and
* the next rising edge at 2.5 us, 125 ns from each.
* A second EN pulse (low at tdrop for tlow, then high again) is placed at 1 s,
* after the end of every run, unless a perturbation run sets tdrop.

.include edges.spice

.param fclk  = 2e6
.param ten   = 2.375u
.param tdrop = 1
.param tlow  = 0.5u

vddd    vddd 0 {vdd}
xclock  clk  0 bench_clock level={vdd} period={1/fclk} delay=0
xenable en   0 bench_enable level={vdd} rise={ten} drop={tdrop} low={tlow}
cready  ready 0 5f
