model_ota_dc: OTA gain against output voltage and input noise, real bias
* ----------------------------------------------------------------------------
* benches/model/ota_dc.sp   OTA DC transfer and noise for the model
* ----------------------------------------------------------------------------
* Each OTA is held in unity feedback through a DC source, so its output sits
* at VVG plus that source. Sweeping the source sweeps the output, and the
* input error gives the gain at each output voltage.

.param vsg = {vdd/2}
.param vvg = 0.35

* The input error is a few tens of microvolts, far below the header's reltol.
.option reltol=1e-6 vntol=1e-9

* ============================================================================
* Supply, enable and bias
* ============================================================================

vdda  vdda  0 {vdd}
von   on_s  0 {vdd}
ron   on_s  on 1k
vhold hold  0 0
xbias ib1 ib2 on vdda 0 bias

* ============================================================================
* OTAs in unity feedback
* ============================================================================
* inp comes straight from a source so that .noise refers to it.

vin1  inp1  0 dc {vvg} ac 1
x1    inp1 inn1 out1 ib1 on hold vdda 0 ota
vsh1  out1  inn1 {vsg - vvg}

vin2  inp2  0 dc {vvg} ac 1
x2    inp2 inn2 out2 ib2 on hold vdda 0 ota
vsh2  out2  inn2 {vsg - vvg}

* ============================================================================
* Unit capacitor of the arrays
* ============================================================================

vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=5.8u l=5.8u

.control
set wr_singlescale
set wr_vecnames
op
let vsg_op = v(vdda) / 2
let out1_mv = 1000 * (v(out1) - vsg_op)
let out2_mv = 1000 * (v(out2) - vsg_op)
let op_ok = (abs(out1_mv) lt 5) * (abs(out2_mv) lt 5)
print out1_mv out2_mv op_ok

* input-referred noise, each spectrum in the plot before its integral
noise v(out1) vin1 dec 20 1k 1g
setplot noise1
wrdata ota1_noise.dat inoise_spectrum
noise v(out2) vin2 dec 20 1k 1g
setplot noise3
wrdata ota2_noise.dat inoise_spectrum
setplot op1

* output from VSG - 0.4 V to VSG + 0.4 V in 5 mV steps
let low = vsg_op - v(inp1) - 0.4
let high = vsg_op - v(inp1) + 0.4
set low = $&low
set high = $&high

ac lin 1 1meg 1meg
let unit_ff = abs(imag(i(vunit))) / (2 * pi * 1e6) / 1e-15
print unit_ff

dc vsh1 $low $high 5m
let error1_uv = 1e6 * (v(inp1) - v(inn1))
wrdata ota1_dc.dat v(out1) error1_uv
dc vsh2 $low $high 5m
let error2_uv = 1e6 * (v(inp2) - v(inn2))
wrdata ota2_dc.dat v(out2) error2_uv

.endc

.end
