wake: enable to settled output with a 0.1 V DC input, whole macro
* ----------------------------------------------------------------------------
* wake.sp   wake-up of the whole macro from EN
* ----------------------------------------------------------------------------

.include ../cells/birch_lowpass.spice
.include ../cells/biquad.spice
.include sequencer_cosim.spice
.include references.spice
.include top_sources.spice

vin   in_s 0 {vdd/2+0.1}
rin   in_s in 1k

xdut  in out vsg vvg clk en ready vdda vddd 0 birch_lowpass

* tstop is longer in perturbation runs that raise EN a second time.
.param tstop = 34u

* vectors of wake.dat
.save v(out) v(vsg) v(in_s) v(xdut.p2) v(en) v(ready) v(vddd) v(xdut.rst) v(xdut.xbq.v1)
+ v(xdut.xbq.vg1) v(xdut.xbq.vg2) v(vvg)

.tran 10n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
let p2 = v(xdut.p2)
let rst = v(xdut.rst)
let v1 = v(xdut.xbq.v1)
let vg1 = v(xdut.xbq.vg1)
let vg2 = v(xdut.xbq.vg2)
wrdata wake.dat v(out) v(vsg) v(in_s) p2 v(en) v(ready) v(vddd) rst v1 vg1 vg2 v(vvg)
rusage time tranpoints
.endc

.end
