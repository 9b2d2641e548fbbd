clockgen: non-overlap, late-phase delay, edge delay, power and power-down of the clock generator
* ----------------------------------------------------------------------------
* clockgen.sp   clock generator testbench
* ----------------------------------------------------------------------------

.include edges.spice

* ============================================================================
* Switch gates of one biquad
* ============================================================================
.subckt phase_load p1 p2 p1d p2d p1db p2db vdda vsg vvg vss
* top plates, NMOS to the virtual ground
xn1a vvg t1a p1 vss nswitch
xn1b vvg t1b p1 vss nswitch
xn2a vvg t2a p2 vss nswitch
xn2b vvg t2b p2 vss nswitch
ct1a t1a vss 250f
ct1b t1b vss 250f
ct2a t2a vss 250f
ct2b t2b vss 250f

* bottom plates, transmission gates
xt1a vsg b1a p1d p1db vdda vss tgate
xt1b vsg b1b p1d p1db vdda vss tgate
xt1c vsg b1c p1d p1db vdda vss tgate
xt1d vsg b1d p1d p1db vdda vss tgate
xt2a vsg b2a p2d p2db vdda vss tgate
xt2b vsg b2b p2d p2db vdda vss tgate
xt2c vsg b2c p2d p2db vdda vss tgate
xt2d vsg b2d p2d p2db vdda vss tgate
cb1a b1a vss 250f
cb1b b1b vss 250f
cb1c b1c vss 250f
cb1d b1d vss 250f
cb2a b2a vss 250f
cb2b b2b vss 250f
cb2c b2c vss 250f
cb2d b2d vss 250f

* phase lines run across the capacitor array
cw_p1   p1   vss 15f ; wire-load estimate
cw_p2   p2   vss 15f ; wire-load estimate
cw_p1d  p1d  vss 15f ; wire-load estimate
cw_p2d  p2d  vss 15f ; wire-load estimate
cw_p1db p1db vss 15f ; wire-load estimate
cw_p2db p2db vss 15f ; wire-load estimate
.ends phase_load

* ============================================================================
* Supplies and references
* ============================================================================
vdd    vdda  0 {vdd}
vsgsrc vsgs  0 {vdd/2}
rsg    vsgs  vsg 1k
csg    vsg   0 10p
vvgsrc vvgs  0 0.35
rvg    vvgs  vvg 1k
cvg    vvg   0 10p

* ============================================================================
* Clocked run
* ============================================================================
vddrun vdda  run 0
xclock clk   0 bench_clock level={vdd} period=500n delay=50n
von    ons   0 pwl(0 0 100n 0 101n {vdd})
ron    ons   on 1k
xdut   clk on p1 p2 p1d p2d p1db p2db run 0 clockgen
xload  p1 p2 p1d p2d p1db p2db vdda vsg vvg 0 phase_load

* ============================================================================
* Power-down, clock held low and high
* ============================================================================
vddlow  vdda low 0
rcl     0 clkl 1k
rol     0 onl  1k
xpdlow  clkl onl l1 l2 l1d l2d l1db l2db low 0 clockgen
xldlow  l1 l2 l1d l2d l1db l2db vdda vsg vvg 0 phase_load

vddhigh vdda high 0
vclkh   clkhs 0 {vdd}
rch     clkhs clkh 1k
roh     0 onh 1k
xpdhigh clkh onh h1 h2 h1d h2d h1db h2db high 0 clockgen
xldhigh h1 h2 h1d h2d h1db h2db vdda vsg vvg 0 phase_load

.save v(clk) v(vdda) v(p1) v(p2) v(p1d) v(p2d) v(p1db) v(p2db) i(vddrun) i(vddlow) i(vddhigh)
.save v(l1) v(l2) v(l1d) v(l2d) v(l1db) v(l2db) v(h1) v(h2) v(h1d) v(h2d) v(h1db) v(h2db)

.control
set width=200
tran 0.2n 3.1u 0 0.5n

let half = v(vdda)[0] / 2
let nonoverlap_ns = 1e3
let late_ns = 1e3
let edge_delay_ns = -1e3
let count = 0

* edges of four periods after start
repeat 4
  let fall_at = 0.78u + count * 0.5u
  let rise_at = 1.03u + count * 0.5u

  * clock falling: phase 1 kind off, phase 2 kind on
  meas tran clk_fall  when v(clk)=$&half  fall=1 td=$&fall_at
  meas tran p1_fall   when v(p1)=$&half   fall=1 td=$&fall_at
  meas tran p1d_fall  when v(p1d)=$&half  fall=1 td=$&fall_at
  meas tran p1db_rise when v(p1db)=$&half rise=1 td=$&fall_at
  meas tran p2_rise   when v(p2)=$&half   rise=1 td=$&fall_at
  meas tran p2d_rise  when v(p2d)=$&half  rise=1 td=$&fall_at
  meas tran p2db_fall when v(p2db)=$&half fall=1 td=$&fall_at
  let off_last = max(max(p1_fall, p1d_fall), p1db_rise)
  let on_first = min(min(p2_rise, p2d_rise), p2db_fall)
  let nonoverlap_ns = min(nonoverlap_ns, (on_first - off_last) / 1n)
  let late_ns = min(late_ns, (min(p1d_fall, p1db_rise) - p1_fall) / 1n)
  let on_last = max(max(p2_rise, p2d_rise), p2db_fall)
  let edge_delay_ns = max(edge_delay_ns, (max(off_last, on_last) - clk_fall) / 1n)

  * clock rising: phase 2 kind off, phase 1 kind on
  meas tran clk_rise  when v(clk)=$&half  rise=1 td=$&rise_at
  meas tran p2_fall   when v(p2)=$&half   fall=1 td=$&rise_at
  meas tran p2d_fall  when v(p2d)=$&half  fall=1 td=$&rise_at
  meas tran p2db_rise when v(p2db)=$&half rise=1 td=$&rise_at
  meas tran p1_rise   when v(p1)=$&half   rise=1 td=$&rise_at
  meas tran p1d_rise  when v(p1d)=$&half  rise=1 td=$&rise_at
  meas tran p1db_fall when v(p1db)=$&half fall=1 td=$&rise_at
  let off_last = max(max(p2_fall, p2d_fall), p2db_rise)
  let on_first = min(min(p1_rise, p1d_rise), p1db_fall)
  let nonoverlap_ns = min(nonoverlap_ns, (on_first - off_last) / 1n)
  let late_ns = min(late_ns, (min(p2d_fall, p2db_rise) - p2_fall) / 1n)
  let on_last = max(max(p1_rise, p1d_rise), p1db_fall)
  let edge_delay_ns = max(edge_delay_ns, (max(off_last, on_last) - clk_rise) / 1n)

  let count = count + 1
end

* supply over four whole periods
meas tran run_avg avg i(vddrun) from=1.05u to=3.05u
let power_uw = run_avg * v(vdda)[0] / 1u

* power-down, off levels held at the end
meas tran low_avg  avg i(vddlow)  from=1u to=3u
meas tran high_avg avg i(vddhigh) from=1u to=3u
let pd_clk_low_na = low_avg / 1n
let pd_clk_high_na = high_avg / 1n
let low_end = length(time) - 1
let pd_levels_ok = (v(l1)[low_end] lt 0.05) * (v(l2)[low_end] lt 0.05) * (v(l1d)[low_end] lt 0.05) * (v(l2d)[low_end] lt 0.05) * (v(l1db)[low_end] gt v(vdda)[0] - 0.05) * (v(l2db)[low_end] gt v(vdda)[0] - 0.05) * (v(h1)[low_end] lt 0.05) * (v(h2)[low_end] lt 0.05) * (v(h1d)[low_end] lt 0.05) * (v(h2d)[low_end] lt 0.05) * (v(h1db)[low_end] gt v(vdda)[0] - 0.05) * (v(h2db)[low_end] gt v(vdda)[0] - 0.05)

print nonoverlap_ns
print late_ns
print edge_delay_ns
print power_uw
print pd_clk_low_na
print pd_clk_high_na
print pd_levels_ok
.endc

.end
