* ----------------------------------------------------------------------------
* cells.spice   cells of the frozen wake deck, as signoff wrote them
* ----------------------------------------------------------------------------
* The cells of bench wake
* bias
.subckt bias ib1 ib2 on vdda vss
xinvp onb on vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xinvn onb on vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xhead vcore onb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xmp1 ng pg vcore vdda sg13_lv_pmos w=1u l=1u ng=1
xmp2 pg pg vcore vdda sg13_lv_pmos w=1u l=1u ng=1
xmn1 ng ng vss vss sg13_lv_nmos w=1u l=1u ng=1
xmn2 pg ng rs vss sg13_lv_nmos w=4u l=1u ng=4
xr1 rs ra vss rppd w=0.5u l=70u
xr2 ra rb vss rppd w=0.5u l=70u
xr3 rb rc vss rppd w=0.5u l=70u
xr4 rc vss vss rppd w=0.5u l=70u
xccomp pg vcore cap_cmim w=11.5u l=11.5u
xinj ng start vcore vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xsens start pg vcore vdda sg13_lv_pmos w=0.5u l=1u ng=1
xsclr start onb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xclmp ng onb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xclmpp pg onb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xo1 s1 ng vss vss sg13_lv_nmos w=2u l=1u ng=2
xc1 k1 pg s1 vss sg13_lv_nmos w=2u l=1u ng=1
xsw1 ib1 on k1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xo2 s2 ng vss vss sg13_lv_nmos w=2u l=1u ng=2
xc2 k2 pg s2 vss sg13_lv_nmos w=2u l=1u ng=1
xsw2 ib2 on k2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
cw_onb   onb   vss 2f
cw_vcore vcore vss 3f
cw_ng    ng    vss 5f
cw_pg    pg    vss 2f
cw_rs    rs    vss 2f
cw_start start vss 1f
cw_s1    s1    vss 1f
cw_s2    s2    vss 1f
cw_k1    k1    vss 1f
cw_k2    k2    vss 1f
.ends bias

* clockgen
.subckt clockgen clk on p1 p2 p1d p2d p1db p2db vdda vss
xonp onb on vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xonn onb on vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xhead vl onb vdda vdda sg13_hv_pmos w=8u l=0.45u ng=4
xcip clkb clk vl vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xcin clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa1p1 a1x clkb vl vdda sg13_lv_pmos w=0.8u l=0.13u ng=1
xa1p2 a1 fb2 a1x vdda sg13_lv_pmos w=0.8u l=0.13u ng=1
xa1n1 a1 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa1n2 a1 fb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xb1p b1 a1 vl vdda sg13_lv_pmos w=0.3u l=3u ng=1
xb1n b1 a1 vss vss sg13_lv_nmos w=0.15u l=3u ng=1
xc1p c1 b1 vl vdda sg13_lv_pmos w=0.3u l=3u ng=1
xc1n c1 b1 vss vss sg13_lv_nmos w=0.15u l=3u ng=1
xe1p e1 c1 vl vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xe1n e1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp1p p1 e1 vl vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xp1n p1 e1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xf1p f1 p1 vl vdda sg13_lv_pmos w=0.3u l=3u ng=1
xf1n f1 p1 vss vss sg13_lv_nmos w=0.15u l=3u ng=1
xd1p p1d f1 vl vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
xd1n p1d f1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdb1p p1dbx p1d vl vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
xdb1s p1db onb p1dbx vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
xdb1n p1db p1d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg1p fb1 p1db vl vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xg1n fb1 p1db vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xa2p1 a2x clk vl vdda sg13_lv_pmos w=0.8u l=0.13u ng=1
xa2p2 a2 fb1 a2x vdda sg13_lv_pmos w=0.8u l=0.13u ng=1
xa2n1 a2 clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa2n2 a2 fb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xb2p b2 a2 vl vdda sg13_lv_pmos w=0.3u l=3u ng=1
xb2n b2 a2 vss vss sg13_lv_nmos w=0.15u l=3u ng=1
xc2p c2 b2 vl vdda sg13_lv_pmos w=0.3u l=3u ng=1
xc2n c2 b2 vss vss sg13_lv_nmos w=0.15u l=3u ng=1
xe2p e2 c2 vl vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xe2n e2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp2p p2 e2 vl vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xp2n p2 e2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xf2p f2 p2 vl vdda sg13_lv_pmos w=0.3u l=3u ng=1
xf2n f2 p2 vss vss sg13_lv_nmos w=0.15u l=3u ng=1
xd2p p2d f2 vl vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
xd2n p2d f2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xdb2p p2dbx p2d vl vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
xdb2s p2db onb p2dbx vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
xdb2n p2db p2d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xg2p fb2 p2db vl vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xg2n fb2 p2db vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xk1 p1 onb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xk2 p2 onb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xk1d p1d onb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xk2d p2d onb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xk1db p1db on vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
xk2db p2db on vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
cw_onb   onb   vss 3f
cw_vl    vl    vss 10f
cw_clkb  clkb  vss 2f
cw_a1    a1    vss 1f
cw_a2    a2    vss 1f
cw_b1    b1    vss 1f
cw_b2    b2    vss 1f
cw_c1    c1    vss 1f
cw_c2    c2    vss 1f
cw_e1    e1    vss 1f
cw_e2    e2    vss 1f
cw_f1    f1    vss 1f
cw_f2    f2    vss 1f
cw_fb1   fb1   vss 2f
cw_fb2   fb2   vss 2f
cw_p1dbx p1dbx vss 1f
cw_p2dbx p2dbx vss 1f
.ends clockgen

* sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_inv_1

* sg13g2_and2_1
.subckt sg13g2_and2_1 X A B VDD VSS
XN0 net4 A net2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN2 X net4 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 net2 B VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XP0 net4 B VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP2 X net4 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 net4 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
.ends sg13g2_and2_1

* sg13g2_o21ai_1
.subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS
XP0 net14 A1 VDD VDD sg13_lv_pmos w=1.12u l=150.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 Y A2 net14 VDD sg13_lv_pmos w=1.12u l=150.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP2 Y B1 VDD VDD sg13_lv_pmos w=1.12u l=150.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN0 net1 A2 VSS VSS sg13_lv_nmos w=740.00n l=150.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 net1 A1 VSS VSS sg13_lv_nmos w=740.00n l=150.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 Y B1 net1 VSS sg13_lv_nmos w=740.00n l=150.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends sg13g2_o21ai_1

* sg13g2_nor2_1
.subckt sg13g2_nor2_1 Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 Y B net1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_nor2_1

* sg13g2_nor2b_1
.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
XN0 B B_N VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN1 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 Y B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 B B_N VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP1 net1 B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP2 Y A net1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_nor2b_1

* sg13g2_or2_1
.subckt sg13g2_or2_1 X A B VDD VSS
XP1 net2 B net3 VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP0 net3 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP2 X net2 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN1 net2 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN0 net2 B VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN2 X net2 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends sg13g2_or2_1

* sg13g2_nand4_1
.subckt sg13g2_nand4_1 Y A B C D VDD VSS
XP3 Y D VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN1 net2 B net3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 net3 C net5 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN0 Y A net2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN3 net5 D VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends sg13g2_nand4_1

* sg13g2_nand3_1
.subckt sg13g2_nand3_1 Y A B C VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN1 net2 B net3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 net3 C VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN0 Y A net2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends sg13g2_nand3_1

* sg13g2_nor3_1
.subckt sg13g2_nor3_1 Y A B C VDD VSS
XP2 Y C net2 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 net2 B net3 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP0 net3 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=770.00n l=130.00n ng=1 ad=2.618e-13 as=2.618e-13 pd=2.22e-06 ps=2.22e-06 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=770.00n l=130.00n ng=1 ad=2.618e-13 as=2.618e-13 pd=2.22e-06 ps=2.22e-06 m=1
XN2 Y C VSS VSS sg13_lv_nmos w=770.00n l=130.00n ng=1 ad=2.618e-13 as=2.618e-13 pd=2.22e-06 ps=2.22e-06 m=1
.ends sg13g2_nor3_1

* sg13g2_xor2_1
.subckt sg13g2_xor2_1 X A B VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN3 X B net3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN4 net3 A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 net1 B VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XP0 net6 A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP1 net1 B net6 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP2 net5 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP4 net5 B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP3 X net1 net5 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_xor2_1

* sg13g2_xnor2_1
.subckt sg13g2_xnor2_1 Y A B VDD VSS
XP4 Y net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP3 Y B net4 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP2 net4 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 net1 B VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XN3 Y net1 net3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 net2 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN0 net1 B net2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN4 net3 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 net3 A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends sg13g2_xnor2_1

* sg13g2_a21o_1
.subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS
XN0 net1 A1 net2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN1 net2 A2 VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN2 net1 B1 VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN3 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP2 net1 B1 net3 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP0 net3 A1 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP1 net3 A2 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP3 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_a21o_1

* sg13g2_dfrbpq_1
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN11 net12 net2 VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN10 net5 clkneg net12 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN12 net2 net5 net11 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN13 net11 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN0 Db D net10 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN1 net10 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN4 Db clkneg net6 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN5 net6 clkpos net9 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN6 net9 net4 net8 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN7 net8 RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN8 net4 net6 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 clkneg CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN9 net4 clkpos net5 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN3 clkpos clkneg VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN15 Q net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN14 net1 net5 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP11 net5 clkpos net3 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP12 net2 net5 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP13 net2 RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP4 Db clkpos net6 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP0 Db RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP1 Db D VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP5 net7 net4 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP6 net6 clkneg net7 VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP7 net6 RESET_B VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP2 clkneg CLK VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP3 clkpos clkneg VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP8 net4 net6 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP9 net4 clkneg net5 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP15 Q net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP10 net3 net2 VDD VDD sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP14 net1 net5 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_dfrbpq_1

* sg13g2_tiehi
.subckt sg13g2_tiehi L_HI VDD VSS
XN1 net3 net2 VSS VSS sg13_lv_nmos w=795.00n l=130.00n ng=1 ad=2.703e-13 as=2.703e-13 pd=2.27e-06 ps=2.27e-06 m=1
XN0 net1 net1 VSS VSS sg13_lv_nmos w=300n l=130.00n ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 m=1
XP1 L_HI net3 VDD VDD sg13_lv_pmos w=1.155u l=130.00n ng=1 ad=3.927e-13 as=3.927e-13 pd=2.99e-06 ps=2.99e-06 m=1
XP0 net2 net1 VDD VDD sg13_lv_pmos w=660.0n l=130.00n ng=1 ad=2.244e-13 as=2.244e-13 pd=2e-06 ps=2e-06 m=1
.ends sg13g2_tiehi

* ota
.subckt ota inp inn out ib on hold vdda vss
xinv_on_p onb on vdda vdda sg13_lv_pmos w=0.30u l=0.13u
xinv_on_n onb on vss vss sg13_lv_nmos w=0.15u l=0.13u
xinv_hold_p holdb hold vdda vdda sg13_lv_pmos w=0.30u l=0.13u
xinv_hold_n holdb hold vss vss sg13_lv_nmos w=0.15u l=0.13u
xnand_p1 runb on vdda vdda sg13_lv_pmos w=0.30u l=0.13u
xnand_p2 runb holdb vdda vdda sg13_lv_pmos w=0.30u l=0.13u
xnand_n1 runb on nand vss sg13_lv_nmos w=0.30u l=0.13u
xnand_n2 nand holdb vss vss sg13_lv_nmos w=0.30u l=0.13u
xinv_run_p run runb vdda vdda sg13_lv_pmos w=0.30u l=0.13u
xinv_run_n run runb vss vss sg13_lv_nmos w=0.15u l=0.13u
xbias_diode pbias pbias vdda vdda sg13_lv_pmos w=1.5u l=2u
xbias_series pbias onb ib vdda sg13_lv_pmos w=1u l=0.13u
xbias_pullup pbias on vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xcas_src vcx pbias vdda vdda sg13_lv_pmos w=0.75u l=2u
xcas_switch vcasn onb vcx vdda sg13_lv_pmos w=0.3u l=0.13u
xcas_diode vcasn vcasn vss vss sg13_lv_nmos w=0.15u l=5u
xcas_pass_n gcas run vcasn vss sg13_lv_nmos w=0.3u l=0.13u
xcas_pass_p gcas runb vcasn vdda sg13_lv_pmos w=0.3u l=0.13u
xcas_pull gcas runb vss vss sg13_lv_nmos w=0.15u l=0.13u
xtail tailx pbias vdda vdda sg13_lv_pmos w=4.5u l=2u ng=3
xtail_switch tail onb tailx vdda sg13_lv_pmos w=2u l=0.13u
xm1 n1 inp tail tail sg13_lv_pmos w=12u l=1u ng=4
xm2 n2 inn tail tail sg13_lv_pmos w=12u l=1u ng=4
xm3 n2 n2 vss vss sg13_lv_nmos w=3u l=2u ng=2
xm4 n1 n2 vss vss sg13_lv_nmos w=3u l=2u ng=2
xm7 d7 pbias vdda vdda sg13_lv_pmos w=12u l=2u ng=8
xm7_switch out runb d7 vdda sg13_lv_pmos w=3u l=0.13u
xm6_cascode out gcas d6 vss sg13_lv_nmos w=4u l=0.5u ng=2
xm6 d6 n1 vss vss sg13_lv_nmos w=6u l=0.6u ng=2
xcc n1 nc cap_cmim w=15.2u l=15.2u
xrc nc out vss rppd w=0.5u l=56u
cw_n1        n1     vss   3f
cw_n2        n2     vss   3f
cw_tail      tail   vss   3f
cw_pbias     pbias  vss   5f
cw_nc        nc     vss   2f
cw_d7        d7     vss   2f
cw_d6        d6     vss   2f
cw_out       out    vss   5f
cw_run       run    vss   2f
cw_runb      runb   vss   2f
cw_onb       onb    vss   3f
cw_vcasn     vcasn  vss   2f
cw_gcas      gcas   vss   2f
.ends ota

* nswitch
.subckt nswitch a b en vss
xmn a en b vss sg13_lv_nmos w=0.6u l=0.25u ng=1
.ends nswitch

* tgate
.subckt tgate a b en enb vdda vss
xmn a en b vss sg13_lv_nmos w=1.5u l=0.5u ng=1
xmp a enb b vdda sg13_lv_pmos w=1.5u l=0.3u ng=1
.ends tgate
