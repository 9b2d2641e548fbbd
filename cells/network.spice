* ----------------------------------------------------------------------------
* network.spice   capacitor arrays and switches of the biquad
* ----------------------------------------------------------------------------
* Unit capacitor: cap_cmim 5.8 um x 5.8 um, about 50 fF. Top plate (PLUS)
* faces the virtual-ground side, bottom plate (MINUS) the driven side.
* Every capacitor is an array of repeated unit instances, never m=.

* Port order: signal nets, virtual grounds, references, phases, RST and ON,
* the reset driver's output to the OTAs' HOLD (rsth), supplies.
.subckt network in out v1 vg1 vg2 vsg vvg p1 p2 p1d p2d p1db p2db rst on rsth vdda vss

* ============================================================================
* Capacitor arrays
* ============================================================================

* integrating CA, 23 units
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

* integrating CB, 11 units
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

* input, 5 units
xcin1 ta bin cap_cmim w=5.8u l=5.8u
xcin2 ta bin cap_cmim w=5.8u l=5.8u
xcin3 ta bin cap_cmim w=5.8u l=5.8u
xcin4 ta bin cap_cmim w=5.8u l=5.8u
xcin5 ta bin cap_cmim w=5.8u l=5.8u

* feedback from OUT, 5 units
xcfb1 ta bfb cap_cmim w=5.8u l=5.8u
xcfb2 ta bfb cap_cmim w=5.8u l=5.8u
xcfb3 ta bfb cap_cmim w=5.8u l=5.8u
xcfb4 ta bfb cap_cmim w=5.8u l=5.8u
xcfb5 ta bfb cap_cmim w=5.8u l=5.8u

* coupling from V1, 6 units
xcc1 tb bc cap_cmim w=5.8u l=5.8u
xcc2 tb bc cap_cmim w=5.8u l=5.8u
xcc3 tb bc cap_cmim w=5.8u l=5.8u
xcc4 tb bc cap_cmim w=5.8u l=5.8u
xcc5 tb bc cap_cmim w=5.8u l=5.8u
xcc6 tb bc cap_cmim w=5.8u l=5.8u

* damping from OUT, 6 units
xcd1 tb bd cap_cmim w=5.8u l=5.8u
xcd2 tb bd cap_cmim w=5.8u l=5.8u
xcd3 tb bd cap_cmim w=5.8u l=5.8u
xcd4 tb bd cap_cmim w=5.8u l=5.8u
xcd5 tb bd cap_cmim w=5.8u l=5.8u
xcd6 tb bd cap_cmim w=5.8u l=5.8u

* dummies, 40 units with both plates on VSS: the ring of 36 around the
* arrays and four inside the groups. They are drawn, so LVS needs them here.
xdum01 vss vss cap_cmim w=5.8u l=5.8u
xdum02 vss vss cap_cmim w=5.8u l=5.8u
xdum03 vss vss cap_cmim w=5.8u l=5.8u
xdum04 vss vss cap_cmim w=5.8u l=5.8u
xdum05 vss vss cap_cmim w=5.8u l=5.8u
xdum06 vss vss cap_cmim w=5.8u l=5.8u
xdum07 vss vss cap_cmim w=5.8u l=5.8u
xdum08 vss vss cap_cmim w=5.8u l=5.8u
xdum09 vss vss cap_cmim w=5.8u l=5.8u
xdum10 vss vss cap_cmim w=5.8u l=5.8u
xdum11 vss vss cap_cmim w=5.8u l=5.8u
xdum12 vss vss cap_cmim w=5.8u l=5.8u
xdum13 vss vss cap_cmim w=5.8u l=5.8u
xdum14 vss vss cap_cmim w=5.8u l=5.8u
xdum15 vss vss cap_cmim w=5.8u l=5.8u
xdum16 vss vss cap_cmim w=5.8u l=5.8u
xdum17 vss vss cap_cmim w=5.8u l=5.8u
xdum18 vss vss cap_cmim w=5.8u l=5.8u
xdum19 vss vss cap_cmim w=5.8u l=5.8u
xdum20 vss vss cap_cmim w=5.8u l=5.8u
xdum21 vss vss cap_cmim w=5.8u l=5.8u
xdum22 vss vss cap_cmim w=5.8u l=5.8u
xdum23 vss vss cap_cmim w=5.8u l=5.8u
xdum24 vss vss cap_cmim w=5.8u l=5.8u
xdum25 vss vss cap_cmim w=5.8u l=5.8u
xdum26 vss vss cap_cmim w=5.8u l=5.8u
xdum27 vss vss cap_cmim w=5.8u l=5.8u
xdum28 vss vss cap_cmim w=5.8u l=5.8u
xdum29 vss vss cap_cmim w=5.8u l=5.8u
xdum30 vss vss cap_cmim w=5.8u l=5.8u
xdum31 vss vss cap_cmim w=5.8u l=5.8u
xdum32 vss vss cap_cmim w=5.8u l=5.8u
xdum33 vss vss cap_cmim w=5.8u l=5.8u
xdum34 vss vss cap_cmim w=5.8u l=5.8u
xdum35 vss vss cap_cmim w=5.8u l=5.8u
xdum36 vss vss cap_cmim w=5.8u l=5.8u
xdum37 vss vss cap_cmim w=5.8u l=5.8u
xdum38 vss vss cap_cmim w=5.8u l=5.8u
xdum39 vss vss cap_cmim w=5.8u l=5.8u
xdum40 vss vss cap_cmim w=5.8u l=5.8u

* ============================================================================
* Top-plate switches
* ============================================================================
* Early phases, so the top plate opens before its bottom plate.

xsta2 ta  vg1 p2 vss nswitch
xsta1 ta  vvg p1 vss nswitch
xstb2 tb  vg2 p2 vss nswitch
xstb1 tb  vvg p1 vss nswitch

* ============================================================================
* Bottom-plate switches
* ============================================================================

xsin2 in  bin p2d p2db vdda vss tgate
xsin1 bin vsg p1d p1db vdda vss tgate
xsfb1 out bfb p1d p1db vdda vss tgate
xsfb2 bfb vsg p2d p2db vdda vss tgate
xscc2 v1  bc  p2d p2db vdda vss tgate
xscc1 bc  vsg p1d p1db vdda vss tgate
xscd2 out bd  p2d p2db vdda vss tgate
xscd1 bd  vsg p1d p1db vdda vss tgate

* ============================================================================
* Reset to the zero-signal charge
* ============================================================================
* Reset closes only while ON is high as well. In power-down the switches stay
* open, so no OTA output device leaks from VSG to VSS.

xrtg1 v1  vsg rsth rstl vdda vss tgate
xrtg2 out vsg rsth rstl vdda vss tgate
xrsw1 vg1 vvg rsth vss nswitch
xrsw2 vg2 vvg rsth vss nswitch

* Reset driver, rsth = ON and (RST or rsth and not P1D). The sequencer drops
* RST at a CLK rising edge, while P2 still ties the input and feedback top
* plates to vg1. Released there, the restarting second stage kicked vg1 and
* those plates carried about 25 fC away when P2 opened, a 23 mV step of V1.
* The latch holds the reset until P1D rises, when vg1 sees only CA.
xmrn2 nrst  on   vss   vss  sg13_lv_nmos w=0.3u l=0.3u  $ narrow, L above minimum for leakage; off in power-down
xmrn1 rstl  rst  nrst  vss  sg13_lv_nmos w=0.3u l=0.3u  $ as xmrn2
xmrn4 rstl  rsth nhold vss  sg13_lv_nmos w=0.3u l=0.3u  $ holding branch
xmrn5 nhold p1db nrst  vss  sg13_lv_nmos w=0.3u l=0.3u  $ opens when P1D rises
xmrp2 rstl  on   vdda  vdda sg13_lv_pmos w=0.3u l=0.3u  $ slow edge is fine, reset acts for 4 us
xmrp1 pu1   rst  vdda  vdda sg13_lv_pmos w=0.3u l=0.3u  $ as xmrp2
xmrp4 rstl  rsth pu1   vdda sg13_lv_pmos w=0.3u l=0.3u  $ as xmrp2
xmrp5 rstl  p1db pu1   vdda sg13_lv_pmos w=0.3u l=0.3u  $ as xmrp2
xmrn3 rsth rstl vss  vss  sg13_lv_nmos w=0.3u l=0.3u  $ drives 4 switch gates and 43 fF of drawn wiring
xmrp3 rsth rstl vdda vdda sg13_lv_pmos w=0.6u l=0.3u  $ twice xmrn3 for PMOS mobility

.ends network
