* ----------------------------------------------------------------------------
* top_sources.spice   bench clock, enable and digital supply of the macro
* ----------------------------------------------------------------------------
* EN rises at 2.35 us, 100 ns after a CLK falling edge, through 1 kohm with a
* 1 ns edge.
* A second EN pulse (low at tdrop for tlow, then high again) is placed at 1 s,
* after the end of every run, unless a perturbation run sets tdrop.

.param fclk  = 2e6
.param ten   = 2.35u
.param tdrop = 1
.param tlow  = 0.5u

vddd  vddd  0 {vdd}
vclk  clk_s 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclk  clk_s clk 1k
ven   en_s  0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {tdrop} {vdd} {tdrop+1n} 0 {tdrop+tlow} 0 {tdrop+tlow+1n} {vdd})
ren   en_s  en 1k
cready ready 0 5f
