* ----------------------------------------------------------------------------
* bias.spice   constant-gm bias with two 1.5 uA sinks
* ----------------------------------------------------------------------------

.subckt bias ib1 ib2 on vdda vss

* ============================================================================
* Enable
* ============================================================================
xinvp onb on vdda vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
xinvn onb on vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum width for leakage at ff_1v32_85c

* Every core branch hangs below this header, so it is the off device of each
* path in power-down.
xhead vcore onb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* ============================================================================
* Beta multiplier, about 0.5 uA a branch at tt
* ============================================================================
* The NMOS pair runs in weak inversion (K = 8), so the current follows
* n kT/q ln(K) over R rather than mobility and R squared. Each NMOS of the
* pair sits below a cascode of its own density, and the xdc diode stacked on
* the unit diode gives the cascode gate. xmn1, xmn2 and both output sinks
* then all see a drain-source voltage equal to the NG voltage (0.12 V at
* ff_1v32_85c, 0.27 V at ss_1v08_m20c), because the kit's long devices have
* a low output resistance.
xmp1 na   pg vcore vdda sg13_lv_pmos w=4u   l=2u   ng=1  ; mirror 1:1
xmp2 pg   pg vcore vdda sg13_lv_pmos w=4u   l=2u   ng=1
xdc  na   na ng    vss  sg13_lv_nmos w=2.5u l=0.5u ng=1  ; cascode gate, one unit of cascode
xmn1 ng   ng vss   vss  sg13_lv_nmos w=5u   l=1u   ng=1  ; unit
xcn2 pg   na kn    vss  sg13_lv_nmos w=20u  l=0.5u ng=8  ; K units of cascode, source at NG plus IR, so xmn2 sees the VDS of xmn1
xmn2 kn   ng rs    vss  sg13_lv_nmos w=40u  l=1u   ng=8  ; K = 8 units

* R sets the current, about 118 kohm in four segments
xr1 rs  ra  vss rppd w=0.5u l=58u
xr2 ra  rb  vss rppd w=0.5u l=58u
xr3 rb  rc  vss rppd w=0.5u l=58u
xr4 rc  vss vss rppd w=0.5u l=58u

* The loop rang at about 6 MHz at ss_1v08_m20c with the OTAs as load, so PG
* gets a dominant pole of its own.
xccomp pg vcore cap_cmim w=11.5u l=11.5u            ; about 0.2 pF

* ============================================================================
* Start-up
* ============================================================================
* The start node is held low in power-down and floats low when ON rises, so
* the injector feeds the NMOS diode. A copy of the core current then lifts
* the node to the core supply, which leaves no static current.
xinj  ng    start vcore vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
xsens start pg    vcore vdda sg13_lv_pmos w=2u    l=2u    ng=1 ; half a branch
xsclr start onb   vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1

* ============================================================================
* Power-down clamp
* ============================================================================
* PG is clamped low rather than high, so both core PMOS conduct fully as soon
* as the header closes. The injector alone also starts the core.
xclmp  ng onb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xclmpp pg onb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ============================================================================
* Outputs, 1.5 uA each
* ============================================================================
* Each sink is three units with three units of cascode on the core's cascode
* gate, so its drain matches the NMOS diode. The series switch is a second,
* short device that ON turns off beside the long sink.
xo1  s1  ng vss vss sg13_lv_nmos w=15u  l=1u    ng=3  ; 3 units
xc1  k1  na s1  vss sg13_lv_nmos w=7.5u l=0.5u  ng=3
xsw1 ib1 on k1  vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xo2  s2  ng vss vss sg13_lv_nmos w=15u  l=1u    ng=3  ; 3 units
xc2  k2  na s2  vss sg13_lv_nmos w=7.5u l=0.5u  ng=3
xsw2 ib2 on k2  vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends bias
