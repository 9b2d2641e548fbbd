* ----------------------------------------------------------------------------
* birch_lowpass.spice   top level of the low-pass macro
* ----------------------------------------------------------------------------
* The analog blocks and clock generator sit on VDDA, the sequencer's standard
* cells on VDDD. ON and RST cross into VDDA with pull-downs that act while
* VDDD is absent, so every analog block is then off.

.subckt birch_lowpass in out vsg vvg clk en ready vdda vddd vss

* ============================================================================
* Sequencer
* ============================================================================

xseq  clk en on rst ready vddd vss sequencer

* ON and RST pull-downs, on only while VDDD is absent, so they never fight
* the sequencer. The inverter runs on VDDA and senses VDDD.
xvsp  nod vddd vdda vdda sg13_lv_pmos w=0.3u l=1u   $ long L, a sense inverter only
xvsn  nod vddd vss  vss  sg13_lv_nmos w=0.3u l=1u   $ as xvsp
xmpd1 on  nod  vss  vss  sg13_lv_nmos w=0.3u l=0.5u $ holds ON low against leakage alone
xmpd2 rst nod  vss  vss  sg13_lv_nmos w=0.3u l=0.5u $ as xmpd1

* ============================================================================
* Analog blocks
* ============================================================================

xbias ib1 ib2 on vdda vss bias
xclk  clk on p1 p2 p1d p2d p1db p2db vdda vss clockgen
xbq   in out vsg vvg p1 p2 p1d p2d p1db p2db rst on ib1 ib2 vdda vss biquad

* ============================================================================
* Wire-load estimates
* ============================================================================
* Phase lines run the length of the capacitor arrays, about 150 um. CLK runs
* from its pin to the clock generator and the sequencer's clock gate.

cw_clk  clk  vss 20f
cw_en   en   vss 5f
cw_on   on   vss 10f
cw_rst  rst  vss 10f
cw_nod  nod  vss 2f
cw_ib1  ib1  vss 10f
cw_ib2  ib2  vss 10f
cw_p1   p1   vss 20f
cw_p2   p2   vss 20f
cw_p1d  p1d  vss 20f
cw_p2d  p2d  vss 20f
cw_p1db p1db vss 20f
cw_p2db p2db vss 20f

.ends birch_lowpass
