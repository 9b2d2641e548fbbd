powerdown: supply and reference currents with EN low and CLK held
* ----------------------------------------------------------------------------
* powerdown.sp   power-down current of the macro, VDDD up and at 0 V
* ----------------------------------------------------------------------------
* Three circuits share the deck. The macro with VDDD up gives the figure
* (VDDA plus the currents drawn from VSG and VVG), a second copy with VDDD at
* 0 V gives the own row, and the blocks placed one by one, with the levels the
* sequencer gives in OFF, show where the current goes. Currents are averaged
* over the last microsecond of a transient that starts from all nodes at 0 V
* (uic), as at power-up with EN low. The operating point of three macros with
* their switch networks floating did not converge. VDDD and the held CLK
* level ramp up over 100 ns, as at power-up, because a step of VDDD onto
* cells whose every node starts at 0 V stopped the run at its first time
* point (ff_1v32_85c, CLK high).

.include ../cells/birch_lowpass.spice
.include ../cells/biquad.spice
.include ../cells/sequencer.spice
.include references.spice

.param clock_level = 0

* ============================================================================
* Macro, VDDD up
* ============================================================================

vddd  vddd  0 pwl(0 0 100n {vdd})
vclk  clk_s 0 pwl(0 0 100n {clock_level * vdd})
rclk  clk_s clk 1k
ven   en    0 0
vin   in_s  0 {vdd/2}
rin   in_s  in 1k
cready ready 0 5f
xdut  in out vsg vvg clk en ready vdda vddd 0 birch_lowpass

* ============================================================================
* Macro, VDDD at 0 V
* ============================================================================

vdda2  vdda2  0 {vdd}
vddd2  vddd2  0 0
vsg2   vsg2_s 0 {vdd/2}
rsg2   vsg2_s vsg2 1k
csg2   vsg2   0 10p
vvg2   vvg2_s 0 0.35
rvg2   vvg2_s vvg2 1k
cvg2   vvg2   0 10p
rin2   in_s   in2 1k
cout2  out2   0 1p
cready2 ready2 0 5f
xoff   in2 out2 vsg2 vvg2 clk en ready2 vdda2 vddd2 0 birch_lowpass

* ============================================================================
* Blocks one by one
* ============================================================================

vdda_bias vdda_b 0 {vdd}
vdda_clk  vdda_c 0 {vdd}
vdda_bq   vdda_q 0 {vdd}
vsg3      vsg3_s 0 {vdd/2}
rsg3      vsg3_s vsg3 1k
vvg3      vvg3_s 0 0.35
rvg3      vvg3_s vvg3 1k
von3      on3    0 0
vrst3     rst3   0 {vdd}
rin3      in_s   in3 1k
cout3     out3   0 1p
xbias3 ib13 ib23 on3 vdda_b 0 bias
xclk3  clk on3 p13 p23 p1d3 p2d3 p1db3 p2db3 vdda_c 0 clockgen
xbq3   in3 out3 vsg3 vvg3 p13 p23 p1d3 p2d3 p1db3 p2db3 rst3 on3 ib13 ib23 vdda_q 0 biquad

.tran 10n 4u uic

.control
run
meas tran i_vdda  avg i(vdda)    from=3u to=4u
meas tran i_vsg   avg i(vsg_src) from=3u to=4u
meas tran i_vvg   avg i(vvg_src) from=3u to=4u
meas tran i_vdda2 avg i(vdda2)   from=3u to=4u
meas tran i_vsg2  avg i(vsg2)    from=3u to=4u
meas tran i_vvg2  avg i(vvg2)    from=3u to=4u
meas tran i_vddd  avg i(vddd)    from=3u to=4u
meas tran i_bias  avg i(vdda_bias) from=3u to=4u
meas tran i_clk   avg i(vdda_clk)  from=3u to=4u
meas tran i_bq    avg i(vdda_bq)   from=3u to=4u
meas tran on_level  avg v(xdut.on)  from=3u to=4u
meas tran rst_level avg v(xdut.rst) from=3u to=4u
meas tran on_level2 avg v(xoff.on)  from=3u to=4u
let idd_ua = 1e6 * (abs(i_vdda) + abs(i_vsg) + abs(i_vvg))
let idd_no_vddd_ua = 1e6 * (abs(i_vdda2) + abs(i_vsg2) + abs(i_vvg2))
let vdda_na = 1e9 * abs(i_vdda)
let references_ua = 1e6 * (abs(i_vsg) + abs(i_vvg))
let vsg_na = 1e9 * abs(i_vsg)
let vvg_na = 1e9 * abs(i_vvg)
let vddd_na = 1e9 * abs(i_vddd)
let bias_na = 1e9 * abs(i_bias)
let clockgen_na = 1e9 * abs(i_clk)
let biquad_na = 1e9 * abs(i_bq)
let off_state_ok = (on_level lt 0.05) * (rst_level gt 0.9 * v(vddd)[0]) * (on_level2 lt 0.05)
print idd_ua idd_no_vddd_ua references_ua vdda_na vsg_na vvg_na vddd_na bias_na clockgen_na biquad_na off_state_ok
.endc

.end
