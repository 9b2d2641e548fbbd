* ----------------------------------------------------------------------------
* cells/ota.spice   PMOS-input Miller OTA with cascoded second stage
* ----------------------------------------------------------------------------
* Sizes from `python3 -m birch.sizing --corner ss_1v08_m20c`, the "scaled to
* ITOTAL" column (12 uA, stage ratio 2.5). Mirror ratios are against a unit
* of 1 uA. The ib pin sinks 1.5 uA at tt, so the bias diode is 1.5 units.

.subckt ota inp inn out ib on hold vdda vss

* ============================================================================
* Control
* ============================================================================
* onb   low while ON is high
* run   high while ON is high and HOLD is low

xinv_on_p    onb   on    vdda  vdda  sg13_lv_pmos w=0.30u l=0.13u   ; minimum logic, leakage
xinv_on_n    onb   on    vss   vss   sg13_lv_nmos w=0.15u l=0.13u
xinv_hold_p  holdb hold  vdda  vdda  sg13_lv_pmos w=0.30u l=0.13u
xinv_hold_n  holdb hold  vss   vss   sg13_lv_nmos w=0.15u l=0.13u
xnand_p1     runb  on    vdda  vdda  sg13_lv_pmos w=0.30u l=0.13u
xnand_p2     runb  holdb vdda  vdda  sg13_lv_pmos w=0.30u l=0.13u
xnand_n1     runb  on    nand  vss   sg13_lv_nmos w=0.30u l=0.13u
xnand_n2     nand  holdb vss   vss   sg13_lv_nmos w=0.30u l=0.13u
xinv_run_p   run   runb  vdda  vdda  sg13_lv_pmos w=0.30u l=0.13u
xinv_run_n   run   runb  vss   vss   sg13_lv_nmos w=0.15u l=0.13u

* ============================================================================
* Bias diode
* ============================================================================
* The series switch is NMOS. A PMOS there has its source at PBIAS, about
* 0.55 V below its well, and passed at most 0.6 uA at ss_1v08_m20c, which
* capped the bias current there.

xbias_diode  pbias pbias vdda  vdda  sg13_lv_pmos w=2.25u l=2u     ; 1.5 units, long L for ro
xbias_series pbias on    ib    vss   sg13_lv_nmos w=1u   l=0.13u   ; ON closes, opens the ib path when off
xbias_pullup pbias on    vdda  vdda  sg13_lv_pmos w=0.3u l=0.13u   ; pbias to VDDA when off, all sources off

* ============================================================================
* Cascode bias
* ============================================================================
* The diode is long and narrow, so it runs in strong inversion and sits about
* 0.15 to 0.25 V above the cascode's own VGS. That keeps d6 at 0.13 V
* (ss_1v08_m20c) to 0.22 V (ff_1v32_85c), enough for M6 and for the output
* at VSG - 0.2 V.
*
* The half unit is two unit fingers in series rather than one narrow device.
* A single 0.75 um finger ran 8 to 16% above its ratio, and the stack stays
* within 6% at every corner.

xcas_stack   vcy    pbias vdda  vdda  sg13_lv_pmos w=1.5u  l=2u    ; with xcas_src, two unit fingers in series
xcas_src     vcx    pbias vcy   vdda  sg13_lv_pmos w=1.5u  l=2u    ; half unit, 0.5 uA
xcas_switch  vcasn  onb   vcx   vdda  sg13_lv_pmos w=0.3u  l=0.13u ; second off device in the branch
xcas_diode   vcasn  vcasn vss   vss   sg13_lv_nmos w=0.15u l=5u    ; sets vcasn, see above
xcas_pass_n  gcas   run   vcasn vss   sg13_lv_nmos w=0.3u  l=0.13u ; vcasn to the cascode gate while run
xcas_pass_p  gcas   runb  vcasn vdda  sg13_lv_pmos w=0.3u  l=0.13u
xcas_pull    gcas   runb  vss   vss   sg13_lv_nmos w=0.15u l=0.13u ; cascode gate to VSS in HOLD and power-down

* ============================================================================
* First stage
* ============================================================================

xtail        tailx  pbias vdda  vdda  sg13_lv_pmos w=4.5u l=2u ng=3  ; 3 units, ITAIL 3.14 uA from sizing
xtail_switch tail   onb   tailx vdda  sg13_lv_pmos w=2u   l=0.13u    ; second off device in the tail path
xm1          n1     inp   tail  tail  sg13_lv_pmos w=12u  l=1u ng=4  ; Lp 1.02 um from sizing; W1 4.50 um times 2n (sheet W1 drops the EKV 2n), gm1 for GBW
xm2          n2     inn   tail  tail  sg13_lv_pmos w=12u  l=1u ng=4  ; as xm1, bulk at source for headroom at 0.35 V
xm3          n2     n2    vss   vss   sg13_lv_nmos w=3u   l=2u ng=2  ; sizing W4 1.21 um at 0.60 um; 2 um for gain, a quarter of the 4 um area to lift the mirror pole
xm4          n1     n2    vss   vss   sg13_lv_nmos w=3u   l=2u ng=2  ; as xm3

* ============================================================================
* Second stage
* ============================================================================
* Both output devices sit behind series devices that run closes, so HOLD
* leaves the output high-impedance while the first stage keeps running. The
* NMOS one is a cascode (gate at vcasn while run), because NMOS gm/gds is only
* about 17 at 0.6 um and the plain stage gave 61 dB at ff_1v32_85c.

xm7          d7     pbias vdda  vdda  sg13_lv_pmos w=12u  l=2u ng=8  ; 8 units, IDS6 7.86 uA from sizing
xm7_switch   out    runb  d7    vdda  sg13_lv_pmos w=3u   l=0.13u    ; HOLD and power-down switch
xm6_cascode  out    gcas  d6    vss   sg13_lv_nmos w=4u   l=0.5u ng=2  ; gm/gds about 20, multiplies the NMOS output resistance
xm6          d6     n1    vss   vss   sg13_lv_nmos w=6u   l=0.6u ng=2  ; W6 6.05 um, L6 0.60 um from sizing

* ============================================================================
* Compensation
* ============================================================================
* Cc is below the sizing's 0.50 pF. An earlier bias gave only 0.54 uA a unit
* at ss_1v08_m20c, and with 0.50 pF the loop crossed at 3.8 MHz in charge
* transfer. Each unit now carries about 0.78 uA there. Rc puts the zero near
* the second pole and holds the margin.

xcc          n1     nc    cap_cmim w=15.2u l=15.2u                   ; Cc 0.35 pF, top plate on n1
xrc          nc     out   vss   rppd w=0.5u l=56u                    ; Rc 29 kohm, sizing Rc 13.9 kohm

.ends ota
