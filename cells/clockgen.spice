* ----------------------------------------------------------------------------
* clockgen.spice   two-phase non-overlapping clock generator
* ----------------------------------------------------------------------------

.subckt clockgen clk on p1 p2 p1d p2d p1db p2db vdda vss

* ============================================================================
* Enable and header
* ============================================================================
xonp  onb on vdda vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
xonn  onb on vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum width for leakage at ff_1v32_85c
xhead vl onb vdda vdda sg13_hv_pmos w=8u l=0.45u ng=4  ; thick oxide, about 3 pA/um off

* ============================================================================
* Clock input
* ============================================================================
xcip clkb clk vl  vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xcin clkb clk vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1

* ============================================================================
* Phase 1 side
* ============================================================================
* cross-coupled NOR, released by the other side's late phase
xa1p1 a1x  clkb vl  vdda sg13_lv_pmos w=0.8u l=0.13u ng=1
xa1p2 a1   fb2  a1x vdda sg13_lv_pmos w=0.8u l=0.13u ng=1
xa1n1 a1   clkb vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xa1n2 a1   fb2  vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1

* delay line, long L for about 2 ns a stage at tt
xb1p  b1 a1 vl  vdda sg13_lv_pmos w=0.3u l=3u   ng=1
xb1n  b1 a1 vss vss  sg13_lv_nmos w=0.15u l=3u   ng=1
xc1p  c1 b1 vl  vdda sg13_lv_pmos w=0.3u l=3u   ng=1
xc1n  c1 b1 vss vss  sg13_lv_nmos w=0.15u l=3u   ng=1

* early phase
xe1p  e1 c1 vl  vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xe1n  e1 c1 vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xp1p  p1 e1 vl  vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xp1n  p1 e1 vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1

* late-phase delay
xf1p  f1 p1 vl  vdda sg13_lv_pmos w=0.3u l=3u   ng=1
xf1n  f1 p1 vss vss  sg13_lv_nmos w=0.15u l=3u   ng=1
xd1p  p1d f1 vl  vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
xd1n  p1d f1 vss vss  sg13_lv_nmos w=0.6u l=0.13u ng=1

* The complement's pull-up passes a series device that ONB opens in power-down,
* so the keeper on P1DB cannot feed the switched supply.
xdb1p  p1dbx p1d vl    vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
xdb1s  p1db  onb p1dbx vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
xdb1n  p1db  p1d vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ; narrow, it leaks under the keeper

* feedback once the complement is high
xg1p  fb1 p1db vl  vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xg1n  fb1 p1db vss vss  sg13_lv_nmos w=0.15u l=0.13u ng=1

* ============================================================================
* Phase 2 side
* ============================================================================
xa2p1 a2x  clk vl  vdda sg13_lv_pmos w=0.8u l=0.13u ng=1
xa2p2 a2   fb1 a2x vdda sg13_lv_pmos w=0.8u l=0.13u ng=1
xa2n1 a2   clk vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xa2n2 a2   fb1 vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1

xb2p  b2 a2 vl  vdda sg13_lv_pmos w=0.3u l=3u   ng=1
xb2n  b2 a2 vss vss  sg13_lv_nmos w=0.15u l=3u   ng=1
xc2p  c2 b2 vl  vdda sg13_lv_pmos w=0.3u l=3u   ng=1
xc2n  c2 b2 vss vss  sg13_lv_nmos w=0.15u l=3u   ng=1

xe2p  e2 c2 vl  vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xe2n  e2 c2 vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xp2p  p2 e2 vl  vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xp2n  p2 e2 vss vss  sg13_lv_nmos w=0.3u l=0.13u ng=1

xf2p  f2 p2 vl  vdda sg13_lv_pmos w=0.3u l=3u   ng=1
xf2n  f2 p2 vss vss  sg13_lv_nmos w=0.15u l=3u   ng=1
xd2p  p2d f2 vl  vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
xd2n  p2d f2 vss vss  sg13_lv_nmos w=0.6u l=0.13u ng=1

xdb2p  p2dbx p2d vl    vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
xdb2s  p2db  onb p2dbx vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
xdb2n  p2db  p2d vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ; narrow, it leaks under the keeper

xg2p  fb2 p2db vl  vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
xg2n  fb2 p2db vss vss  sg13_lv_nmos w=0.15u l=0.13u ng=1

* ============================================================================
* Keepers, active while ON is low
* ============================================================================
xk1   p1   onb vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
xk2   p2   onb vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
xk1d  p1d  onb vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
xk2d  p2d  onb vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
xk1db p1db on  vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
xk2db p2db on  vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1

.ends clockgen
