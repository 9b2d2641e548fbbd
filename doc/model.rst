=====================================
birch-lowpass behavioural model
=====================================

1. Model
========

birch/model.py is a charge-conservation model of the Fleischer-Laker biquad,
stepped once a clock phase at 2 MHz. Its capacitor arrays are the unit counts
of cells/biquad.spice (integrating CA 23 and CB 11, input 5, feedback 5,
coupling 6, damping 6), read by birch/filter.py. Voltages are taken against
their references: every output and bottom plate against VSG, and each
virtual-ground node against VVG (the error e1 or e2).

In phase 1, vg1 carries CA alone and vg2 carries CB alone, so both
integrators hold. The feedback array's bottom plate moves from VSG to OUT and
first shares its charge with the 1 pF output load, and OTA2 then restores
OUT before the array is sampled. In phase 2, both integrators take their
charge packets at once::

    vg1:  CA (e1 - V1) + CIN (e1 - IN) + CFB e1          = QA - CFB OUT(P1)
    vg2:  CB (e2 - OUT) + CC (e2 - V1) + CD (e2 - OUT)   = QB

where QA and QB are the charges that CA and CB kept from the end of the
previous phase 2. V1 is still settling while OTA2 integrates it, so the two
OTAs settle in series through the delay-free coupling path.

Each OTA drives its output as::

    dVout/dt = clip(wu (vd - G(Vout)), -SR_fall, SR_rise),   vd = -e + n

G is the input error that holds the output at Vout (from the DC sweep, with
the offset removed), wu is the loop unity-gain frequency of that phase
divided by the phase's feedback factor (CA / (CA + CIN + CFB) for OTA1 and
(CB + CD) / (CB + CC + CD) for OTA2 in phase 2, 1 in phase 1), and n is the
OTA's sampled input noise, held for the phase. The equations are integrated
with RK4 over the 225 ns settling window of each phase. With infinite gain
and bandwidth the model solves the settled charge equations directly and
reproduces the ideal H(z) of birch/filter.py to numerical precision.

kT/C noise is a charge of variance 2 kT C a clock period on each integrator's
switched arrays (CIN + CFB and CC + CD), one sampling a phase.

Capacitor mismatch is one fixed-seed draw (seed 1) for the six arrays. The
kit's cap_cmim model gives every instance a factor cap_carea_mm drawn as
agauss(1, 0.01, 1) and scales its capacitance by 1 + (cap_carea_mm - 1) /
sqrt(W L), W and L in um. One 5.8 um unit therefore has a relative sigma of
0.172%, and an array of N independent units 0.172% / sqrt(N). The kit's
global cap_carea spread moves every array alike and leaves the ratios alone.
The bench also prints the -3 dB frequency without the draw
(model_f3db_matched_khz), so the effect of the draw can be read directly.

2. Parameters
=============

The command bench birch/model_bench.py takes every parameter from block
simulations that it runs itself at the corner, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (the OTA is its extracted layout, fed from the real bias
cell). Nothing is read from another bench or an earlier run. The decks are
listed below.

===================== ============================================ =====================================
Deck                  Circuit                                      Parameters
===================== ============================================ =====================================
benches/model/ota_dc  both OTAs in unity feedback through a DC     G(Vout) from a sweep of VSG +/- 0.4 V
                      source, fed from the bias cell               in 5 mV steps, input noise density
                                                                   from .noise, unit capacitance
benches/loop          the loop bench's own deck, the core with     loop unity-gain frequency and phase
                      the clock held in each phase, Tian probe at  margin per OTA and phase
                      each OTA output
benches/model/slew    each OTA in its phase-2 capacitor network,   steepest rise and fall of each
                      0.5 V steps that kick the virtual ground     output, the first 5 ns after each
                      by about 0.15 V                              edge left out
benches/response      the core's 50 mV step response, as the       transistor -3 dB frequency and
                      response bench                               magnitude
===================== ============================================ =====================================

The OTA noise of each phase is the input-referred density from .noise,
weighted by a single pole at that phase's loop unity-gain frequency and
integrated from 1 kHz to 1 GHz. The falling slope of each OTA is not
slew-limited (the NMOS output device sinks far more than its bias current), so
its figure is the steepest slope seen and seldom limits the model. The rising
figure is also the steepest slope of the step, taken near the end of slewing,
and not the slope of a slewing plateau: in slew.dat the early slewing slope
(6 to 15 ns after the edge) is 4.7 V/us for OTA2 at tt and 3.25 V/us at
ss_1v08_m20c, up to about 30% below the figures in the table. No figure of
the bench depends on it, because the tone never slews.

The parameters that the runs gave are listed below (make model, extracted OTA).

============================== ======= ============== ============ ===========
Parameter                      Unit    tt             ss_1v08_m20c ff_1v32_85c
============================== ======= ============== ============ ===========
OTA gain at VSG                dB      77.6           82.6         75.4
OTA gain, worst at VSG +/- 0.2 dB      74.3           75.4         73.1
OTA1 loop unity, phase 1       MHz     20.9           16.8         25.1
OTA1 loop unity, phase 2       MHz     10.6           8.65         13.0
OTA2 loop unity, phase 1       MHz     12.7           10.7         14.9
OTA2 loop unity, phase 2       MHz     10.2           8.57         12.1
OTA1 time constant, phase 2    ns      15.0           18.4         12.3
OTA2 time constant, phase 2    ns      15.6           18.6         13.2
OTA1 steepest rise             V/us    9.6            7.4          15.0
OTA2 steepest rise             V/us    6.0            4.7          7.4
OTA2 input noise, phase 2      uV      223            200          254
Unit capacitor                 fF      53.4           58.4         48.4
============================== ======= ============== ============ ===========

3. Figures
==========

The bench writes response.csv (model and transistor magnitude from 0 to
1 MHz) and thd.csv (harmonics 1 to 5) in its run folder. The figures of
`make model CORNER=tt`, `make model CORNER=ss` and `make model CORNER=ff` are
listed below.

==================================== ====== ======= ============ ===========
Figure                               Unit   tt      ss_1v08_m20c ff_1v32_85c
==================================== ====== ======= ============ ===========
thd_dbc, 0.4 Vpp 20 kHz              dBc    -92.0   -91.7        -95.1
f3db_error_pct                       %      0.10    0.11         0.13
model -3 dB frequency                kHz    99.32   99.33        99.31
model, no mismatch draw              kHz    99.40   99.42        99.39
transistor -3 dB frequency           kHz    99.42   99.44        99.44
noise_uvrms, 1 kHz to 1 MHz          uVrms  391     348          448
kT/C part alone                      uVrms  136     119          156
OTA part alone                       uVrms  380     338          435
CPU time of the bench                s      204     203          194
==================================== ====== ======= ============ ===========

The model's magnitude agrees with the transistor run from DC to 1 MHz within
0.09 dB at tt, 0.11 dB at ss_1v08_m20c and 0.21 dB at ff_1v32_85c (worst
differences in the run folders' response.csv). The THD is set by the OTA gain falling towards VSG +
0.2 V. The second harmonic dominates at tt and ff_1v32_85c, and the second
and third are about equal at ss_1v08_m20c. The tone moves each output by at
most 13 mV a clock, so no OTA slews: the model gives the same THD at tt and
ss_1v08_m20c with the slew limits taken out.

The output noise is an estimate, because ngspice devices are silent in
transient. It is the RMS of the sampled output over 1 kHz to 1 MHz (the whole
Nyquist band of the 2 MHz clock) in a model run of 4096 clocks with kT/C and
OTA noise drawn with fixed seeds. It does not meet the 200 uVrms stretch
limit of the specification at any corner. kT/C alone (119 to 156 uVrms) is
within it, but the sampled thermal noise of OTA2, which reaches OUT
directly, gives about 320 uVrms at tt by itself (OTA1 alone about
200 uVrms). That noise is of the order of kT over the feedback factor and
the 0.35 pF compensation capacitor, times the OTA's excess noise factor.

4. Settling at ss_1v08_m20c
===========================

The design review (case DR7) asked for the OTA bandwidth to be checked
against the 225 ns settling budget of each phase, with the two OTAs settling
in series through the delay-free coupling path. The model reproduces that
case from the loop figures of `make model CORNER=ss`. The settling error is
the relative error left at the end of the phase for a 10 mV step, against
full settling with the same finite gain.

=========================================== ========= ========
Phase and output                            tau, ns   Error
=========================================== ========= ========
Phase 1, OUT after the feedback array loads 14.9      0.27 ppm
Phase 2, V1 (OTA1 alone)                    18.4      4.9 ppm
Phase 2, OUT (OTA2 in series behind OTA1)   18.6      68 ppm
=========================================== ========= ========

The OTA's gain-bandwidth in phase 2 is 12.4 MHz (OTA1) and 11.6 MHz (OTA2)
at ss_1v08_m20c, and the series settling leaves 68 ppm on OUT, far inside
the 1% that the design allows. The same error is 6.5 ppm at tt and 0.43 ppm
at ff_1v32_85c.

5. Transistor tone check
========================

`make thd-check` runs the core as transistors (benches/model/tone.sp, the
extracted OTA) for 201 us with the 0.4 Vpp 20 kHz tone at tt and
ss_1v08_m20c, and compares the harmonics of its last three periods (300
phase-2 samples, coherent) with the model's thd.csv of the same corner. The
two runs took 23 CPU-minutes together. Their harmonics are listed below.

============ ===== ================ ==========
Corner       Order Transistors, dBc Model, dBc
============ ===== ================ ==========
tt           2     -83.9            -92.1
tt           3     -100.2           -107.4
tt           4     -100.8           -121.4
tt           5     -110.4           -119.1
tt           THD   -83.7            -92.0
ss_1v08_m20c 2     -75.7            -94.2
ss_1v08_m20c 3     -88.5            -95.5
ss_1v08_m20c 4     -89.8            -124.8
ss_1v08_m20c 5     -102.8           -114.3
ss_1v08_m20c THD   -75.3            -91.7
============ ===== ================ ==========

The two disagree. The transistors show 8 dB more THD at tt and 16 dB more at
ss_1v08_m20c, nearly all of it second harmonic, so the model is optimistic
about distortion. Both stay more than 25 dB below the -50 dBc limit of the
specification. The model leaves out every mechanism that the transistor
run has beyond the OTA's static gain, most likely the signal-dependent
on-resistance of the input transmission gates (largest near mid-rail at
1.08 V) and their signal-dependent charge injection. The cause was not
traced further. Note also that a harmonic at -84 dBc is 13 uV on the
output, close to what a transient with reltol 1e-4 resolves.

6. OTA slips against the THD row
================================

A slip in the OTA that a designer could make was sought that lifts the
model's THD above -50 dBc, for a planted fault. None was found. Each
candidate below was first screened at ss_1v08_m20c on the
schematic OTA (the model's DC sweep redone, other parameters as in the
unchanged run), and the strongest plausible one was then run whole on its
patched schematic and layout (make layout and the model bench in a copy).

=============================================== ===================== ==========
Slip                                            Run                   THD, dBc
=============================================== ===================== ==========
none                                            model bench           -91.7
xcas_diode L 50 um for 5 um (cascode gate high) model bench, layout   -69.2
xm7 L 0.2 um for 2 um (output source 10 times)  schematic screen      -74.1
xm6_cascode W 1 um for 4 um                     schematic screen      -77.7
xcas_diode L 0.5 um for 5 um                    schematic screen      -77.2
xm6 L 6 um for 0.6 um                           schematic screen      -86.7
xtail one unit for three                        schematic screen      -92.1
xm7 one unit for eight                          schematic screen      -93.9
xm7 one unit for eight                          model bench, layout   -93.9
xm7_switch W 0.3 um for 3 um                    schematic screen      -94.9
=============================================== ===================== ==========

The THD of this filter comes from the OTA's static gain over the +/- 0.2 V
swing, and the loop suppresses it strongly: the gain at the edge of the
swing must fall to about 40 dB before the THD reaches -50 dBc. Slips that
starve the current or the bandwidth do not slew either, because the tone
moves each output by only 13 mV a clock. An xm6_cascode drawn at 0.4 um
stops the output stage altogether, and the model bench then stops with an
error, not with a THD figure.

The slip of xm7 drawn as one unit finger for eight was also run whole, with
its schematic and layout patched, at tt and ss_1v08_m20c (``signoff sim``
of the model bench in a copy). The model's THD stayed at -94.9 and
-93.9 dBc, but the transistor run's -3 dB frequency moved to 100.3 kHz at tt
and 89.4 kHz at ss_1v08_m20c, against 99.33 and 99.35 kHz from the model, so
model.f3db_error_pct rose to 0.97% and 11.1%. The loop phase margin of OTA1
fell to 42 to 51 deg in that run, and that of OTA2 to 18 deg in phase 1 and
29 to 31 deg in phase 2 (ota2_pm_p1_deg and ota2_pm_p2_deg at tt and
ss_1v08_m20c). The model reads the phase margins but does not use them: its
single-pole OTA with a slew limit cannot ring, while a loop with 18 deg of
margin does. That is the likely cause of the disagreement, which was not
traced further. This slip is
planted as the fault ``output_source_one_unit``
(tests/faults/output_source_one_unit.patch), aimed at the model_agreement
row. At ff_1v32_85c the model bench's held-clock loop of integrator 1 in
phase 2 refused its operating point with this slip (V1 5.7 mV below VSG
against the 5 mV window) and the bench stopped, so signoff counts the
row as an error there, and the fault is a listed miss in signoff/pending
(failure note 17). The fault that fails the THD row stays open there too.

7. Limits of the model
======================

The model leaves out the following, each small against the figures above:
the parasitic capacitance of the virtual-ground nodes (it adds about its
share of the node capacitance to the finite-gain error), the load step on V1
when the coupling array connects, the switch on-resistance (covered by the
switch bench), charge injection and clock feedthrough, and the folding of
flicker noise, which is drawn as white noise of the same variance.
