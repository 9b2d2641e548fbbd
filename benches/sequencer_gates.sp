sequencer_gates: synthesised sequencer in sg13g2 standard cells, EN to READY, off and gated clock
* ----------------------------------------------------------------------------
* sequencer_gates.sp   sequencer standard-cell netlist, wake, off and clock gate
* ----------------------------------------------------------------------------

.include ../cells/sequencer.spice
.include edges.spice

* ============================================================================
* Supplies and stimulus
* ============================================================================
* CLK rises at 0.1 us + k * 0.5 us. EN rises en_offset after the CLK edge at
* 2.6 us, with en_offset from -250n to 250n. It drops for one clock 22.85 us
* later, once READY has risen, and the run ends as EN rises again.

.param tclk      = 500n
.param en_offset = 230n
.param tstop     = {2.6u + en_offset + 22.85u + tclk + 2n}

vddd vddd 0 {vdd}
vdda vdda 0 {vdd}

xclock  clk 0 bench_clock  level={vdd} period={tclk} delay=100n
xenable en  0 bench_enable level={vdd} rise={2.6u+en_offset} drop={2.6u+en_offset+22.85u}
+                           low={tclk}

* Wiring estimates of the CLK and EN routes across the macro
cw_clk clk 0 10f
cw_en  en  0 5f

* ============================================================================
* Device under test
* ============================================================================

xdut clk en on rst ready vddd 0 sequencer

* ============================================================================
* Output loads
* ============================================================================
* Each output sees its wire and one minimum receiver inverter on VDDA.

cl_on    on    0 5f
cl_rst   rst   0 5f
cl_ready ready 0 5f

xreceive_on_n    on_b    on    0    0    sg13_lv_nmos w=0.15u l=0.13u
xreceive_on_p    on_b    on    vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xreceive_rst_n   rst_b   rst   0    0    sg13_lv_nmos w=0.15u l=0.13u
xreceive_rst_p   rst_b   rst   vdda vdda sg13_lv_pmos w=0.3u  l=0.13u
xreceive_ready_n ready_b ready 0    0    sg13_lv_nmos w=0.15u l=0.13u
xreceive_ready_p ready_b ready vdda vdda sg13_lv_pmos w=0.3u  l=0.13u

* ============================================================================
* Analysis
* ============================================================================
* birch.sequencer_gates measures the waveforms.

.save v(vddd) v(clk) v(en) v(on) v(rst) v(ready) i(vddd) v(xdut.clk_gated)
.tran 0.2n {tstop} 0 5n

.control
set wr_singlescale
set wr_vecnames
run
let idd = i(vddd)
let gclk = v(xdut.clk_gated)
wrdata sequencer_gates.dat v(clk) v(en) v(on) v(rst) v(ready) v(vddd) idd gclk
.endc

.end
