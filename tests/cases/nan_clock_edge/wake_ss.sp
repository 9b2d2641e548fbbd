nan_clock_edge: whole macro stops on a NaN at a CLK edge, ss_1v08_m20c
* ----------------------------------------------------------------------------
* wake_ss.sp   frozen whole-macro deck that stops on a NaN at 6.5 us
* ----------------------------------------------------------------------------
* The wake deck of commit 803e905 at ss_1v08_m20c as signoff wrote it, with
* its cells in cells.spice. It stops at 6.50054 us with "Timestep too small"
* at node VSG after about 40 s on one thread, because every node is NaN from
* the first rejected step at that CLK edge on. Run it from this folder, where
* .spiceinit loads the kit's OSDI models from /opt/pdk:
*   ngspice -b wake_ss.sp
* run at ss, 1.08 V, -20 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-15
.temp -20
.param vdd=1.08
.include cells.spice
.subckt birch_lowpass in out vsg vvg clk en ready vdda vddd vss
xseq  clk en on rst ready vddd vss sequencer
xvsp  nod vddd vdda vdda sg13_lv_pmos w=0.3u l=1u
xvsn  nod vddd vss  vss  sg13_lv_nmos w=0.3u l=1u
xmpd1 on  nod  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xmpd2 rst nod  vss  vss  sg13_lv_nmos w=0.3u l=0.5u
xbias ib1 ib2 on vdda vss bias
xclk  clk on p1 p2 p1d p2d p1db p2db vdda vss clockgen
xbq   in out vsg vvg p1 p2 p1d p2d p1db p2db rst on ib1 ib2 vdda vss biquad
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
.subckt biquad in out vsg vvg p1 p2 p1d p2d p1db p2db rst on ib1 ib2 vdda vss
xota1 vvg vg1 v1  ib1 on rsth vdda vss ota
xota2 vvg vg2 out ib2 on rsth vdda vss ota
xca01 vg1 v1 cap_cmim w=5.8u l=5.8u
xca02 vg1 v1 cap_cmim w=5.8u l=5.8u
xca03 vg1 v1 cap_cmim w=5.8u l=5.8u
xca04 vg1 v1 cap_cmim w=5.8u l=5.8u
xca05 vg1 v1 cap_cmim w=5.8u l=5.8u
xca06 vg1 v1 cap_cmim w=5.8u l=5.8u
xca07 vg1 v1 cap_cmim w=5.8u l=5.8u
xca08 vg1 v1 cap_cmim w=5.8u l=5.8u
xca09 vg1 v1 cap_cmim w=5.8u l=5.8u
xca10 vg1 v1 cap_cmim w=5.8u l=5.8u
xca11 vg1 v1 cap_cmim w=5.8u l=5.8u
xca12 vg1 v1 cap_cmim w=5.8u l=5.8u
xca13 vg1 v1 cap_cmim w=5.8u l=5.8u
xca14 vg1 v1 cap_cmim w=5.8u l=5.8u
xca15 vg1 v1 cap_cmim w=5.8u l=5.8u
xca16 vg1 v1 cap_cmim w=5.8u l=5.8u
xca17 vg1 v1 cap_cmim w=5.8u l=5.8u
xca18 vg1 v1 cap_cmim w=5.8u l=5.8u
xca19 vg1 v1 cap_cmim w=5.8u l=5.8u
xca20 vg1 v1 cap_cmim w=5.8u l=5.8u
xca21 vg1 v1 cap_cmim w=5.8u l=5.8u
xca22 vg1 v1 cap_cmim w=5.8u l=5.8u
xca23 vg1 v1 cap_cmim w=5.8u l=5.8u
xcb01 vg2 out cap_cmim w=5.8u l=5.8u
xcb02 vg2 out cap_cmim w=5.8u l=5.8u
xcb03 vg2 out cap_cmim w=5.8u l=5.8u
xcb04 vg2 out cap_cmim w=5.8u l=5.8u
xcb05 vg2 out cap_cmim w=5.8u l=5.8u
xcb06 vg2 out cap_cmim w=5.8u l=5.8u
xcb07 vg2 out cap_cmim w=5.8u l=5.8u
xcb08 vg2 out cap_cmim w=5.8u l=5.8u
xcb09 vg2 out cap_cmim w=5.8u l=5.8u
xcb10 vg2 out cap_cmim w=5.8u l=5.8u
xcb11 vg2 out cap_cmim w=5.8u l=5.8u
xcin1 ta bin cap_cmim w=5.8u l=5.8u
xcin2 ta bin cap_cmim w=5.8u l=5.8u
xcin3 ta bin cap_cmim w=5.8u l=5.8u
xcin4 ta bin cap_cmim w=5.8u l=5.8u
xcin5 ta bin cap_cmim w=5.8u l=5.8u
xcfb1 ta bfb cap_cmim w=5.8u l=5.8u
xcfb2 ta bfb cap_cmim w=5.8u l=5.8u
xcfb3 ta bfb cap_cmim w=5.8u l=5.8u
xcfb4 ta bfb cap_cmim w=5.8u l=5.8u
xcfb5 ta bfb cap_cmim w=5.8u l=5.8u
xcc1 tb bc cap_cmim w=5.8u l=5.8u
xcc2 tb bc cap_cmim w=5.8u l=5.8u
xcc3 tb bc cap_cmim w=5.8u l=5.8u
xcc4 tb bc cap_cmim w=5.8u l=5.8u
xcc5 tb bc cap_cmim w=5.8u l=5.8u
xcc6 tb bc cap_cmim w=5.8u l=5.8u
xcd1 tb bd cap_cmim w=5.8u l=5.8u
xcd2 tb bd cap_cmim w=5.8u l=5.8u
xcd3 tb bd cap_cmim w=5.8u l=5.8u
xcd4 tb bd cap_cmim w=5.8u l=5.8u
xcd5 tb bd cap_cmim w=5.8u l=5.8u
xcd6 tb bd cap_cmim w=5.8u l=5.8u
xsta2 ta  vg1 p2 vss nswitch
xsta1 ta  vvg p1 vss nswitch
xstb2 tb  vg2 p2 vss nswitch
xstb1 tb  vvg p1 vss nswitch
xsin2 in  bin p2d p2db vdda vss tgate
xsin1 bin vsg p1d p1db vdda vss tgate
xsfb1 out bfb p1d p1db vdda vss tgate
xsfb2 bfb vsg p2d p2db vdda vss tgate
xscc2 v1  bc  p2d p2db vdda vss tgate
xscc1 bc  vsg p1d p1db vdda vss tgate
xscd2 out bd  p2d p2db vdda vss tgate
xscd1 bd  vsg p1d p1db vdda vss tgate
xrtg1 v1  vsg rsth rstl vdda vss tgate
xrtg2 out vsg rsth rstl vdda vss tgate
xrsw1 vg1 vvg rsth vss nswitch
xrsw2 vg2 vvg rsth vss nswitch
xmrn1 rstl rst  nrst vss  sg13_lv_nmos w=0.3u l=0.3u
xmrn2 nrst on   vss  vss  sg13_lv_nmos w=0.3u l=0.3u
xmrp1 rstl rst  vdda vdda sg13_lv_pmos w=0.3u l=0.3u
xmrp2 rstl on   vdda vdda sg13_lv_pmos w=0.3u l=0.3u
xmrn3 rsth rstl vss  vss  sg13_lv_nmos w=0.3u l=0.3u
xmrp3 rsth rstl vdda vdda sg13_lv_pmos w=0.6u l=0.3u
cw_vg1  vg1  vss 5f
cw_vg2  vg2  vss 5f
cw_v1   v1   vss 10f
cw_out  out  vss 10f
cw_ta   ta   vss 4f
cw_tb   tb   vss 4f
cw_bin  bin  vss 3f
cw_bfb  bfb  vss 3f
cw_bc   bc   vss 3f
cw_bd   bd   vss 3f
cw_rsth rsth vss 5f
cw_rstl rstl vss 5f
.ends biquad
.subckt sequencer clk en on rst ready vddd vss
x_15_ rst state_1 vddd vss sg13g2_inv_1
x_16_ _02_ count_0 count_1 vddd vss sg13g2_and2_1
x_17_ _03_ count_0 count_1 state_0 vddd vss sg13g2_o21ai_1
x_18_ count_next_1 _02_ _03_ vddd vss sg13g2_nor2_1
x_19_ count_next_0 count_0 state_0 vddd vss sg13g2_nor2b_1
x_20_ on state_1 state_0 vddd vss sg13g2_or2_1
x_21_ _04_ state_1 count_3 count_4 _02_ vddd vss sg13g2_nand4_1
x_22_ _05_ count_2 _04_ state_0 vddd vss sg13g2_o21ai_1
x_23_ _06_ count_0 count_1 count_2 vddd vss sg13g2_nand3_1
x_24_ _07_ count_3 count_4 _06_ vddd vss sg13g2_nor3_1
x_25_ _08_ rst _07_ vddd vss sg13g2_and2_1
x_26_ _09_ count_3 _06_ vddd vss sg13g2_xor2_1
x_27_ count_next_3 _05_ _08_ _09_ vddd vss sg13g2_nor3_1
x_28_ _10_ count_2 count_3 _02_ vddd vss sg13g2_nand3_1
x_29_ _11_ count_4 _10_ vddd vss sg13g2_xor2_1
x_30_ count_next_4 _05_ _11_ vddd vss sg13g2_nor2_1
x_31_ ready rst state_0 vddd vss sg13g2_nor2_1
x_32_ _12_ count_2 _02_ vddd vss sg13g2_xnor2_1
x_33_ count_next_2 _05_ _12_ vddd vss sg13g2_nor2_1
x_34_ _13_ state_0 enable_sync rst vddd vss sg13g2_o21ai_1
x_35_ _00_ _05_ _08_ _13_ vddd vss sg13g2_o21ai_1
x_36_ _01_ state_0 _07_ state_1 vddd vss sg13g2_a21o_1
x_37_ state_0 clk _00_ en vddd vss sg13g2_dfrbpq_1
x_38_ state_1 clk _01_ en vddd vss sg13g2_dfrbpq_1
x_39_ enable_meta clk _14_ en vddd vss sg13g2_dfrbpq_1
x_40_ enable_sync clk enable_meta en vddd vss sg13g2_dfrbpq_1
x_41_ count_0 clk count_next_0 en vddd vss sg13g2_dfrbpq_1
x_42_ count_1 clk count_next_1 en vddd vss sg13g2_dfrbpq_1
x_43_ count_2 clk count_next_2 en vddd vss sg13g2_dfrbpq_1
x_44_ count_3 clk count_next_3 en vddd vss sg13g2_dfrbpq_1
x_45_ count_4 clk count_next_4 en vddd vss sg13g2_dfrbpq_1
x_46_ _14_ vddd vss sg13g2_tiehi
cw_state_1 state_1 vss 2f
cw__02_ _02_ vss 2f
cw_count_0 count_0 vss 2f
cw_count_1 count_1 vss 2f
cw__03_ _03_ vss 2f
cw_state_0 state_0 vss 2f
cw_count_next_1 count_next_1 vss 2f
cw_count_next_0 count_next_0 vss 2f
cw__04_ _04_ vss 2f
cw_count_3 count_3 vss 2f
cw_count_4 count_4 vss 2f
cw__05_ _05_ vss 2f
cw_count_2 count_2 vss 2f
cw__06_ _06_ vss 2f
cw__07_ _07_ vss 2f
cw__08_ _08_ vss 2f
cw__09_ _09_ vss 2f
cw_count_next_3 count_next_3 vss 2f
cw__10_ _10_ vss 2f
cw__11_ _11_ vss 2f
cw_count_next_4 count_next_4 vss 2f
cw__12_ _12_ vss 2f
cw_count_next_2 count_next_2 vss 2f
cw__13_ _13_ vss 2f
cw_enable_sync enable_sync vss 2f
cw__00_ _00_ vss 2f
cw__01_ _01_ vss 2f
cw_enable_meta enable_meta vss 2f
cw__14_ _14_ vss 2f
.ends sequencer
vdda     vdda   0 {vdd}
vsg_src  vsg_s  0 {vdd/2}
rsg      vsg_s  vsg 1k
csg      vsg    0 10p
vvg_src  vvg_s  0 0.35
rvg      vvg_s  vvg 1k
cvg      vvg    0 10p
cload    out    0 1p
.param fclk = 2e6
.param ten  = 2.13u
vddd  vddd  0 {vdd}
vclk  clk_s 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclk  clk_s clk 1k
ven   en_s  0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren   en_s  en 1k
cready ready 0 5f
vin   in_s 0 {vdd/2+0.1}
rin   in_s in 1k
xdut  in out vsg vvg clk en ready vdda vddd 0 birch_lowpass
.option method=trap
.tran 10n 34u
.control
set wr_singlescale
set wr_vecnames
run
let p2 = v(xdut.p2)
let rst = v(xdut.rst)
let v1 = v(xdut.xbq.v1)
wrdata wake.dat v(out) v(vsg) v(in_s) p2 v(en) v(ready) v(vddd) rst v1
.endc
.end
