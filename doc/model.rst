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

    vg1:  CA (e1 - V1) + CIN (e1 - VB) + CFB e1          = QA - CFB OUT(P1)
    vg2:  CB (e2 - OUT) + CC (e2 - VC) + CD (e2 - VD)    = QB

where QA and QB are the charges that CA and CB kept from the end of the
previous phase 2. V1 is still settling while OTA2 integrates it, so the two
OTAs settle in series through the delay-free coupling path.

VB, VC and VD are the bottom plates of the input, coupling and damping
arrays at the instant the top plates open. IN keeps moving through phase 2,
and each bottom plate follows its source through a transmission gate, so it
trails the source by the drop across the gate::

    VB = IN  - R_on(IN)  CIN dIN/dt
    VC = V1  - R_on(V1)  CC  dV1/dt,    dV1/dt  = -(CIN / CA) dIN/dt
    VD = OUT - R_on(OUT) CD  dOUT/dt,   dOUT/dt = -(CC / (CB + CD)) dV1/dt

R_on(V) is the on-resistance of the tgate cell at signal voltage V (the
tgate_ron deck of section 2), and the capacitances are in farads. V1 and OUT follow a moving IN through phase 2 at
the slopes that the settled charge equations give. The model holds IN at its
value at the end of phase 2 and carries dIN/dt with each sample. The tone's
slope is known analytically, and a step of IN between samples has none, so
the step response is unchanged. R_on changes with the signal, so the lag
adds distortion, mostly second harmonic. The 1 kohm source resistance of the
transistor benches adds a lag that does not depend on the signal. It moves
only the phase of the tone and is left out. Section 3 gives the size of
each term.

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

======================= ============================================ =====================================
Deck                    Circuit                                      Parameters
======================= ============================================ =====================================
benches/model/ota_dc    both OTAs in unity feedback through a DC     G(Vout) from a sweep of VSG +/- 0.4 V
                        source, fed from the bias cell               in 5 mV steps, input noise density
                                                                     from .noise, unit capacitance
benches/loop            the loop bench's own deck, the core with     loop unity-gain frequency and phase
                        the clock held in each phase, Tian probe at  margin per OTA and phase
                        each OTA output
benches/model/slew      each OTA in its phase-2 capacitor network,   steepest rise and fall of each
                        0.5 V steps that kick the virtual ground     output, the first 5 ns after each
                        by about 0.15 V                              edge left out
benches/model/tgate_ron the tgate cell with 1 mV across it and its   R_on(V) of the input, coupling and
                        gates at their on levels from the supply     damping gates, from a sweep of the
                                                                     signal over VSG +/- 0.3 V in 5 mV
                                                                     steps
benches/response        the core's 50 mV step response, as the       transistor -3 dB frequency and
                        response bench                               magnitude
======================= ============================================ =====================================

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

The tgate deck gives the on-resistance of the signal-side transmission gate
against the signal. It rises from the negative end of the sweep to a peak
above VSG, where the NMOS has lost most of its drive and the PMOS has not
yet taken over. The peak lies at VSG + 0.21 V at tt, at VSG + 0.10 V and
three times higher at ss_1v08_m20c, and beyond the sweep at ff_1v32_85c.
Over the +/- 0.2 V swing the gate ranges from 2.1 to 5.5 kohm at tt and
from 2.4 to 13.6 kohm at ss_1v08_m20c. The bench refuses a table that is
missing, holds fewer than 20 points, garbled or not finite values or a
resistance that is not positive, or does not cover VSG +/- 0.25 V.

The parameters that the runs gave are listed below (make model, extracted OTA).

============================== ======= ============== ============ ===========
Parameter                      Unit    tt             ss_1v08_m20c ff_1v32_85c
============================== ======= ============== ============ ===========
OTA gain at VSG                dB      77.6           82.6         75.4
OTA gain, worst at VSG +/- 0.2 dB      74.3           75.4         73.1
OTA1 loop unity, phase 1       MHz     20.9           16.8         25.1
OTA1 loop unity, phase 2       MHz     10.6           8.65         12.9
OTA2 loop unity, phase 1       MHz     12.7           10.7         14.9
OTA2 loop unity, phase 2       MHz     10.2           8.57         12.1
OTA1 time constant, phase 2    ns      15.0           18.4         12.3
OTA2 time constant, phase 2    ns      15.6           18.6         13.2
OTA1 steepest rise             V/us    9.6            7.4          15.0
OTA2 steepest rise             V/us    6.0            4.7          7.4
OTA2 input noise, phase 2      uV      223            200          254
Unit capacitor                 fF      53.4           58.4         48.4
Gate R_on, largest             kohm    5.52           13.6         3.63
Gate R_on, smallest            kohm    1.67           1.72         1.81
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
thd_dbc, 0.4 Vpp 20 kHz              dBc    -86.8   -77.4        -93.1
thd_input_gate_dbc, input gate alone dBc    -86.1   -76.8        -92.5
thd_static_dbc, no gate lag          dBc    -92.0   -91.7        -95.1
v1_end_slope_v_per_s, IN held        V/s    0.25    3.4          0.012
f3db_error_pct                       %      0.10    0.11         0.08
model -3 dB frequency                kHz    99.32   99.33        99.31
model, no mismatch draw              kHz    99.40   99.42        99.39
transistor -3 dB frequency           kHz    99.42   99.45        99.40
noise_uvrms, 1 kHz to 1 MHz          uVrms  391     348          448
kT/C part alone                      uVrms  136     119          156
OTA part alone                       uVrms  380     338          435
CPU time of make model               s      247     243          233
==================================== ====== ======= ============ ===========

The model's magnitude agrees with the transistor run from DC to 1 MHz within
0.07 dB at tt, 0.12 dB at ss_1v08_m20c and 0.17 dB at ff_1v32_85c (worst
differences in the run folders' response.csv). The step response carries no
input slope, so the gate lag leaves these figures alone.

The THD is set by the lag of the input gate. Without any gate lag the OTA
gain, which falls towards VSG + 0.2 V, leaves -92 to -95 dBc. The
on-resistance of the input gate changes with IN, and its lag raises the
THD, mostly as second harmonic, by 6 dB at tt, by 15 dB at ss_1v08_m20c,
where the gate's peak lies inside the swing, and by 3 dB at ff_1v32_85c.
The second harmonic dominates at every corner, and the fourth comes next at
ss_1v08_m20c. The tone moves each output by at most 13 mV a clock, so no
OTA slews: the model gives the same THD at tt and ss_1v08_m20c with the
slew limits taken out.

The coupling and damping gates carry the same kind of current, from V1 and
OUT into CC and CD. The model's own slope of V1 at the end of phase 2 is
tiny (v1_end_slope_v_per_s, at most 3.4 V/s at ss_1v08_m20c), because V1
has settled while IN is held, and it would give a lag below 0.1 uV. In the
circuit, however, IN keeps moving through phase 2, and V1 and OUT follow it
at the slopes of section 1: 5.46 kV/s on V1 and 1.93 kV/s on OUT at the
steepest point of the tone (0.2 V at 20 kHz gives 25.1 kV/s on IN). The
transistor tone runs of section 5 show OUT moving so. A least-squares fit
of OUT's slope over the last 60 ns of each of their 300 phase-2 windows
gives 0.94 (tt) and 0.92 (ss_1v08_m20c) times the predicted slope. With
the parameters of the runs above, these slopes give the coupling array a
lag of up to 7.5 uV at tt and 24 uV at ss_1v08_m20c, and the damping array
up to 2.8 and 8.9 uV. The two terms lower the THD by 0.7 dB at tt and
0.6 dB at ss_1v08_m20c and ff_1v32_85c (thd_dbc against
thd_input_gate_dbc). That is measurable, so the model applies them with
the slopes that IN sets.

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

The own row model_settling holds this error on OUT at the end of phase 2
(model.settle_p2_out_ppm) to at most 10000 ppm, the 1% budget of a phase,
at every corner.

5. Transistor tone check
========================

`make thd-check` runs the core as transistors (benches/model/tone.sp, the
extracted OTA) for 201 us with the 0.4 Vpp 20 kHz tone at tt and
ss_1v08_m20c, and compares the harmonics of its last three periods (300
phase-2 samples, coherent) with the model's thd.csv of the same corner. It
prints the model's THD less the transistors' at each corner and fails when
either differs by more than 3 dB. The two runs took 30 CPU-minutes together
(15 minutes side by side). The table below gives the harmonics of
`make thd-check` and of `make model` at tt and ss_1v08_m20c on commit
531d6ce, with the OTA alone extracted. The sign-off run of commit 77a02dd,
with every leaf extracted, gave the same model THD (-86.82 and -77.37 dBc);
the transistor tone runs were not repeated with the drawn leaves.

============ ===== ================ ==========
Corner       Order Transistors, dBc Model, dBc
============ ===== ================ ==========
tt           2     -83.0            -86.9
tt           3     -102.6           -104.8
tt           4     -104.4           -116.4
tt           5     -103.9           -118.1
tt           THD   -82.9            -86.8
ss_1v08_m20c 2     -75.4            -77.8
ss_1v08_m20c 3     -88.0            -93.1
ss_1v08_m20c 4     -86.2            -89.7
ss_1v08_m20c 5     -107.0           -98.4
ss_1v08_m20c THD   -74.9            -77.4
============ ===== ================ ==========

The model is within 3 dB at ss_1v08_m20c (2.5 dB less THD than the
transistors) and misses at tt by 1.0 dB (4.0 dB less), so `make thd-check`
fails at tt. The lag of the input gate accounts for most of the distortion
that the transistors show. Without any gate lag the model gives -92.0 and
-91.7 dBc (thd_static_dbc), 9.1 and 16.8 dB below the transistors. The
coupling and damping terms of section 1 move the model 0.7 and 0.6 dB
further from the transistors, and the model with the input gate alone
(thd_input_gate_dbc) is also outside 3 dB at tt, at -86.1 dBc (3.3 dB
less), and 1.9 dB less at ss_1v08_m20c. Both corners stay more than 24 dB
below the -50 dBc limit of the specification.

The rest is static. A copy of the tone deck with IN held through each
phase 2 (a PWL that steps in the middle of phase 1 to the tone's value at
the end of the next phase 2, with 1 ns edges through the same 1 kohm, one
period after 50 us) was run with `signoff sim` from a configuration outside
the project. Its harmonics are compared below with the model without any
gate lag (thd_static_dbc of `make model`), which is the same condition.

============ ======================== ============================ ==========
Corner       Transistors, IN held     Model, no gate lag           Excess
============ ======================== ============================ ==========
tt           -87.9 dBc (HD2 -88.2)    -92.0 dBc (HD2 -92.1)        4.1 dB
ss_1v08_m20c -83.6 dBc (HD2 -85.9,    -91.7 dBc (HD2 -94.2,        8.1 dB
             HD3 -88.5)               HD3 -95.5)
============ ======================== ============================ ==========

The cause of the static excess is open. What was checked:

* It is not the simulator's accuracy. The held run at tt with reltol 1e-5
  gave -88.1 dBc (HD2 -88.6), within 0.4 dB of the run with 1e-4.
* It is not the capacitors. The kit's cap_cmim is a linear capacitor with no
  voltage coefficient.
* It depends on the input gate. The held run at tt with the two devices of
  the input gate (xsin2) four times wider, in a copy of the biquad, gave
  HD2 -90.1 dBc (1.9 dB lower) and HD3 -95.5 dBc (6.7 dB higher). The
  on-resistance of that gate changes with IN and rises most at
  ss_1v08_m20c, where the excess is largest.

This points at charge that the input gate makes signal-dependent when the
plates open: its own charge injection, or the share of the top-plate
switch's channel charge that flows to vg1, which the input gate's
on-resistance sets during the edge of P2. Neither was separated. Not
checked: the timing of P2 against P2D at the plates' opening at each
corner, the charge at vg1 across that edge, the held run with a smaller
top-plate switch, and the held run at ss_1v08_m20c with the wider input
gate or a smaller reltol.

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
traced further. This slip is planted as the fault
``output_source_one_unit``, aimed at the model_agreement row. At
ff_1v32_85c it moves the held-clock output offset of both integrators in
phase 2 just past 5 mV (-5.73 and -5.77 mV, ``signoff sim`` of the loop
bench on a patched copy), which the loop bench's row loop_op_out judges,
and the model bench goes on. The fault run gave
model_agreement 0.95%, 11.1% and 2.37% at tt, ss_1v08_m20c and
ff_1v32_85c, so the row catches it at ss_1v08_m20c.

No fault targets the THD row. A second model fault, ``quadrupled_cc``,
draws Cc four times its area and is caught by the settling row of
section 4. Both fault runs and the reasons why the THD cannot be moved
past its row are given in the birch-lowpass design failures, section 17.

7. Limits of the model
======================

The model leaves out the following, each small against the figures above:
the parasitic capacitance of the virtual-ground nodes (it adds about its
share of the node capacitance to the finite-gain error), the load step on V1
when the coupling array connects, the parasitic capacitance of the bottom
plates (an estimated 10 to 15 fF of wiring and gate junctions and channel
against the input array's 267 fF at tt, after the 17.7 fF of one whole gate
that the switch_ron bench gives at tt, so it would lengthen the input lag
by about 5%), the tracking error of each OTA
while IN moves through phase 2 (a phase shift, as long as the OTA's
gain-bandwidth does not change with its output), and the folding of
flicker noise, which is drawn as white noise of the same variance. The
on-resistance of the switches enters only through the lag of the three
signal-side gates. Every other switch ties a plate to a reference or to a
held output, and settles within its phase. Charge injection and clock
feedthrough are left out as well, and section 5 gives the distortion that
the transistors show beyond the model, whose cause is still open.
