powerdown_clocked: supply current with EN low and CLK running at 2 MHz
* ----------------------------------------------------------------------------
* powerdown_clocked.sp   power-down current of the macro, clock running
* ----------------------------------------------------------------------------
* The run starts from every node at 0 V (uic), as at power-up with EN low,
* and the currents are averaged over the last four clock periods, whole
* periods so that the clock pins' charge and discharge cancel. VDDD ramps up
* over 100 ns, as at power-up, and CLK starts once it is up.

.include ../cells/birch_lowpass.spice
.include ../cells/biquad.spice
.include ../cells/sequencer.spice
.include references.spice
.include edges.spice

.param fclk = 2e6

vddd  vddd  0 pwl(0 0 100n {vdd})
xclk  clk   0 bench_clock level={vdd} period={1/fclk} delay=200n
ven   en    0 0
vin   in_s  0 {vdd/2}
rin   in_s  in 1k
cready ready 0 5f

xdut  in out vsg vvg clk en ready vdda vddd 0 birch_lowpass

.save v(clk) v(xdut.on) v(xdut.rst) v(ready) v(xdut.p1) v(xdut.p2) v(vddd)
+ i(vdda) i(vddd) i(vsg_src) i(vvg_src)

.tran 10n 4u uic

.control
run
meas tran i_vdda avg i(vdda)    from=2u to=4u
meas tran i_vddd avg i(vddd)    from=2u to=4u
meas tran i_vsg  avg i(vsg_src) from=2u to=4u
meas tran i_vvg  avg i(vvg_src) from=2u to=4u

* Off state held: ON and READY low, RST high, no phase of the clock generator
meas tran on_max    max v(xdut.on)  from=1u to=4u
meas tran ready_max max v(ready)    from=1u to=4u
meas tran rst_min   min v(xdut.rst) from=1u to=4u
meas tran p1_max    max v(xdut.p1)  from=1u to=4u
meas tran p2_max    max v(xdut.p2)  from=1u to=4u
meas tran clk_max   max v(clk)      from=1u to=4u
meas tran clk_min   min v(clk)      from=1u to=4u
meas tran supply    find v(vddd)    at=1u
let low = 0.1 * supply
let off_state_ok = (on_max lt low) * (ready_max lt low) * (rst_min gt 0.9 * supply)
let off_state_ok = off_state_ok * (p1_max lt low) * (p2_max lt low)
let clock_ok = (clk_max gt 0.9 * supply) * (clk_min lt low)

let idd_clocked_ua = 1e6 * (abs(i_vdda) + abs(i_vddd) + abs(i_vsg) + abs(i_vvg))
let vdda_na = 1e9 * abs(i_vdda)
let vddd_na = 1e9 * abs(i_vddd)
let references_na = 1e9 * (abs(i_vsg) + abs(i_vvg))
print idd_clocked_ua vdda_na vddd_na references_na off_state_ok clock_ok
.endc

.end
