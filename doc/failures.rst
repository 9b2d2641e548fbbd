=============================
birch-lowpass design failures
=============================

Each design failure met while building the macro is kept here with its cause
and its fix. Figures name the bench and corner that showed them.

1. Bias loop rang at the slow corner
====================================

What failed
   The response bench at ss_1v08_m20c gave a DC gain of -1.72 dB against the
   limit of 0.5 dB, with the output moving by 20 mV within each phase.

Cause
   The constant-gm bias oscillated at about 6 MHz with both OTAs as its load
   (PG of the bias swung 0.55 to 0.72 V, the OTA bias pins 0.1 to 0.5 V). The
   bias bench alone, with plain PMOS diodes as load, had not shown it.

Fix
   A 0.2 pF cap_cmim from PG to the bias core supply gives the loop a
   dominant pole. PG ripple fell to 0.7 mV in a rerun of the same deck. The
   bias bench now loads each output with a real OTA and prints
   ``ripple_mv``, an own row of at most 5 mV. Without the capacitor that
   bench gives 563 mV of ripple at ss_1v08_m20c, and with it 1.2 mV, with
   start-up within 0.43 us at every corner.

2. Loop bench read a false operating point through 10 Gohm
==========================================================

What failed
   With the plan's 10 Gohm DC path from each OTA output to its
   virtual-ground node, the output sat about 0.3 V away from VSG.

Cause
   The gate current of the PMOS input pair, about 34 pA at tt, flows through
   the DC path.

Fix
   The DC path is 10 Mohm. Its pole with the integrating capacitor stays
   below 20 kHz, far under the loop's unity-gain frequency of 4 to 15 MHz,
   and the loop bench refuses any run whose output is more than 5 mV from
   VSG or whose virtual-ground node is more than 5 mV from VVG.

3. Simulator convergence with the switch network floating
=========================================================

What failed
   The power-down bench found no operating point, and the wake bench stopped
   with a time step too small at the first CLK edge after EN (node VSG).

Cause
   In power-down every switch is open, so the capacitor arrays leave many
   nodes with no DC path. With the standard-cell sequencer in the same
   circuit, Newton iteration failed from every start that ngspice tries.

Fix
   Every node gets 1 Tohm and 0.1 fF to ground through the simulator options
   (rshunt, cshunt), at most about 1 pA a node. The power-down bench runs its
   transient from all nodes at 0 V (uic), as at power-up with EN low, and
   prints ``off_state_ok`` to show that ON is low and RST high. The wake
   bench later stopped again at a CLK edge, which entry 10 describes.

4. Response bench found two steps on the input pin
==================================================

What failed
   The response measure stopped with "the input crosses half its step 2
   times".

Cause
   The input pin carries the kick of the sampling capacitor through the
   1 kohm source, and VSG carries the reference kicks, so the pin voltage
   crosses the half-step level more than once.

Fix
   The step is found on the bench source node ahead of the 1 kohm.

5. Sequencer gate bench stopped at a clock edge
===============================================

What failed
   The sequencer's gate-level bench stopped with a time step too small at a
   CLK edge at 3.1 us (tt).

Cause
   CLK and EN had no capacitance but the gates they drive.

Fix
   Wire-load estimates of 10 fF on CLK and 5 fF on EN.

6. OTA DC gain below its design target
======================================

What failed
   The first OTA's DC gain with its output at VSG was 64.2 dB at tt and
   60.5 dB at ff_1v32_85c (``ota_open``), against a design target of 66 dB.
   In the loop bench the specification's row of 60 dB was met with only
   0.9 dB to spare at ff_1v32_85c.

Cause
   The kit's NMOS has a low intrinsic gain (gm/gds about 30 at 0.6 um and
   44 at 4 um), and both stages were NMOS-limited. The series HOLD switch
   under the output acted as a weak cascode at ss_1v08_m20c and hardly at all
   at ff_1v32_85c, hence the spread from 76.8 dB to 60.9 dB.

Attempts
   Longer NMOS alone (8 um mirror, 1.5 um second stage) gave 2.4 dB more but
   cut the phase margin to 49 degrees at ff_1v32_85c, so it was dropped. A
   cascode alone, other sizes unchanged, gave 77.5 to 84.9 dB but only 63.7
   degrees at ff_1v32_85c and left the ss crossing at 3.8 MHz.

Fix
   The series NMOS became a real cascode biased from its own 0.5 uA branch
   (its gate pulled to VSS in HOLD and power-down), the mirror was shortened
   to 2 um and M6 took the sizing's 6.05/0.60 um. The loop bench gives at
   least 75.4 dB and 65.6 degrees at every corner (``loop``, run at tt,
   ss_1v08_m20c and ff_1v32_85c).

7. Loop too slow at the slow corner
===================================

What failed
   The integrator loops crossed unity gain at only 3.8 MHz in charge
   transfer at ss_1v08_m20c (``loop``), against about 5 MHz that two OTAs
   settling in series within 225 ns need.

Cause
   The constant-gm bias sinks 0.54 uA at ss_1v08_m20c against 1.02 uA at tt,
   rppd and MIM are both high there, and Cc was the sizing's 0.50 pF.

Fix
   Cc of 0.35 pF with Rc of 29 kohm. The crossing is 5.4 MHz at
   ss_1v08_m20c with at least 65.6 degrees of margin at every corner. Cc of
   0.37 pF with 25 kohm had given 5.1 MHz and 63.7 degrees.

8. Reference current in power-down
==================================

What failed
   With the reset switches driven by RST alone, as first planned, they stay
   closed in power-down and tie V1 and OUT to VSG. The powerdown bench at
   ff_1v32_85c then gave 78 nA in all, 43 nA of it drawn from VSG and VVG.

Cause
   The closed reset switches connect VSG to each OTA's output devices, which
   leak to VSS.

Fix
   The reset switches close only while ON is high as well. The same bench
   gives 46 nA, 12 nA of it from the references.

9. Pull-downs fought the sequencer in power-down
================================================

What failed
   The powerdown bench at ff_1v32_85c showed 660 nA drawn from VDDD with EN
   low, against about 270 nA of standard-cell leakage.

Cause
   The weak pull-downs on ON and RST had their gates at VVG, so they were
   always on. In OFF the sequencer holds RST high against its pull-down.

Fix
   The pull-downs are turned on by an inverter on VDDA whose input is VDDD,
   so they act only while VDDD is absent. VDDD then draws 258 to 269 nA at
   ff_1v32_85c, the standard cells' own leakage, and the VDDD-at-0-V row
   still holds ON low.

10. Whole-macro transients stopped at a CLK edge
================================================

What failed
   The wake and function benches, which run the whole macro with its
   sequencer, stopped now and then at a CLK edge with a time step too small
   (node VSG). Each change of the circuit or of the simulator options moved
   the failure to another edge, another corner or the other bench. The last
   failures were CI's function bench at tt (8.25 us), with 1 fF of shunt
   capacitance on every node, then CI's wake bench at ss_1v08_m20c (6.5 us)
   with the trapezoidal method in both decks, and then CI's wake bench at
   ff_1v32_85c (11.25 us) with wire loads on CLK and EN.

Cause
   Not found. With ngspice's debug output on, the ff_1v32_85c wake run
   reports VSG as NaN at every retry of the failing step, down to a step of
   1e-20 s, so a device returns NaN there and the solution never recovers.
   The device was not identified. The benches that run the core from bench
   sources, without the sequencer (response at three corners, and offset
   with 24 mismatch samples), never stopped.

Attempts
   Copies of the failing decks were run with one or two changes each.
   Before the wire loads on CLK and EN, a maximum step of 5 ns, gmin of
   1e-12 S with a 5 ns maximum step, abstol of 1e-10 A with vntol of 1e-5
   V, 100 iterations a time point, reltol of 1e-3, pivrel of 0.5, a clock
   with smooth edges from a behavioural source, trtol of 1 and rppd
   self-heating switched on each still stopped at least one deck, some at a
   later edge. The trapezoidal method, the KLU solver, the rppd
   thermal node tied to ground, and the wire loads on CLK and EN each let
   some decks finish and stopped others. Plain resistors in place of every
   rppd resistor (a diagnosis only) finished both the wake and the function
   deck at tt, but either group of them alone did not.

Fix
   A set that finishes every whole-macro run of the sign-off, chosen from
   copies of CI's decks: the Gear method and 1 fF of shunt capacitance on
   every node for all benches, wire-load estimates of 20 fF on CLK and 5 fF
   on EN in the top level (CLK runs to the clock generator and the
   sequencer's nine flip-flops), and the trapezoidal method in the wake
   deck. Gear with a maximum step of 5 ns in the wake deck also finished at
   the three corners. In copies of the decks made before the bias change of
   entry 11, the function deck at tt with this set gave -0.0027 dB at 20 kHz
   and 33.3 uW, and the wake deck gave a wake-up of 16.37 to 16.38 us at the
   three corners, as before. CI's run of commit ee892cc, after that change,
   also finished every whole-macro run. The cause stays open, so a later
   change to the macro can bring the failure back. The wake bench with
   mismatch samples, still to be run, is the first place it can appear.

11. Bias start-up check lowered
===============================

What failed
   In CI's run of commit 897a46b each bias output gave 0.46 uA at
   ss_1v08_m20c, below the 0.5 uA under which the bias bench reports that
   the bias did not start. The check had been lowered to 0.1 uA when the
   bench took real OTAs as its load, so the run passed.

Cause
   At ss_1v08_m20c the core branch carries 0.29 uA against 0.44 uA at tt,
   and the cascode holds each sink's drain at about 0.1 V against 0.33 V on
   the NMOS diode, so a 2-unit sink gave 1.6 times the branch current, not
   2. A wider, shorter cascode (4 um by 0.5 um) raised the output by less
   than 0.1%.

Fix
   The check is back at 0.5 uA. The sinks are 3 units and each OTA's bias
   diode is 1.5 units, so each OTA mirror unit still carries about 1 uA at
   tt. In CI's run of commit ee892cc the bias bench gave 0.61 uA at
   ss_1v08_m20c, 1.58 uA at tt and 2.54 uA at ff_1v32_85c, and active power
   at tt rose from 33.3 to 36.5 uW. At ss_1v08_m20c an OTA unit now carries
   0.41 uA, against 0.46 uA before.

12. V1 stepped at reset release
===============================

What failed
   In CI's run of commit ee892cc the first integrator moved from VSG to 23,
   14 and 17 mV above it at tt, ss_1v08_m20c and ff_1v32_85c in the phase 1
   right after RST fell, before any charge transfer. The wake bench printed
   state errors at release of 21.8 mV (V1) and -12.1 mV (OUT) at tt.

Cause
   The sequencer drops RST at a CLK rising edge, and the reset driver
   followed it at once, about 6 ns before P2 opened. The second stage,
   leaving HOLD, kicked V1 by about 80 mV and the floating vg1 followed it
   through CA. P2 still tied the input and feedback top plates (ta, 10
   units) to vg1, so ta rose 40 to 76 mV with it, and when P2 opened those
   plates carried about 25 fC away. Phase 1 then reset ta to VVG and the
   charge was lost. A wake deck at tt with every node of the release
   written at 2 ns steps showed this sequence.

Fix
   The biquad's reset driver is a latch, rsth = ON and (RST or rsth and not
   P1D). It holds the reset until P1D rises, when vg1 and vg2 see only their
   integrating capacitors, so the restart kick leaves no charge behind. ON
   stays in series, so in power-down the reset switches are still open. In
   the same deck V1 then sat at +1.4 mV in that phase 1 (the OTA's own
   offset is 1.0 mV), and the wake bench, run by ``signoff sim`` at tt and
   ss_1v08_m20c, gave state errors of 1.6 and 0.35 mV at tt and 2.0 and
   0.73 mV at ss_1v08_m20c, with the wake-up 0.5 us shorter (15.87 us).

13. Loop bench read a dead loop at a crossing
=============================================

What failed
   ``make crossings`` at ff_1v32_85c with res and cap wcs gave no ota_gain or
   ota_pm in phase 2 of both integrators: the loop gain was -138 dB at every
   frequency, so the unity-gain measure found nothing. The operating-point
   check had passed, with the output within 0.1 mV of VSG.

Cause
   The reset latch of entry 12 is bistable while P2 is held, because its
   holding branch conducts whenever P1D is low. The operating point settled
   with the reset closed, so the reset switches held each output at VSG and
   the OTAs sat in HOLD. A nodeset on the latch did not hold it, because
   ngspice reached this operating point only by gmin stepping.

Fix
   A bench source in the loop deck keeps rsth at its released level, and the
   run prints ``release_na``, the current in that source, and refuses to give
   a loop figure unless it is under 50 nA, that is, unless the latch itself
   agrees with the released state. At the same crossing and at tt the source
   carried 0.71 and 0.05 nA and every loop figure was measured (ota_gain at
   least 75.3 dB, ota_pm at least 71.6 deg). The check runs in every loop
   run of the sign-off.

14. Bias current capped in the OTA's bias branch
================================================

What failed
   The bias outputs gave 0.61, 1.58 and 2.54 uA at ss_1v08_m20c, tt and
   ff_1v32_85c, a spread of 4.2 against about 1.9 for the 1/R law of a
   constant-gm reference (CI of commit ee892cc).

Cause
   Two faults added up. In each OTA the PMOS series switch between the bias
   diode and the ib pin had its source at PBIAS, about 0.55 V below its
   well, and passed at most 0.59 uA at ss_1v08_m20c with 0.1 V on the pin.
   In the bias cell the sink cascodes took their gate from PG and left each
   sink drain at about 0.1 V against 0.33 V on the NMOS diode. The OTA's
   half-unit cascode-bias branch also ran 8 to 16% over its ratio.

Fix
   The series switch is an NMOS gated by ON (1.17 uA at ss_1v08_m20c with
   0.47 V on the pin), the bias core runs in weak inversion with K = 8, a
   diode stacked on the unit NMOS gives every cascode gate, so the K device
   and both sinks see the diode's drain-source voltage, and the OTA's
   cascode-bias branch is two unit fingers in series. ``signoff sim`` of the
   bias bench gave 1.17, 1.61 and 2.23 uA (spread 1.90) and mirror errors
   from -1.0 to +5.1%. The first version of the new bench read start_us
   6.0 us at tt, because its 2% band covered the HOLD fall, which dips the
   ib pin current for under 0.55 us. The band now covers the HOLD-high
   window alone.

15. Layout script faults on the way to a clean match
====================================================

What failed
   ``signoff extract signoff/ota.toml ota`` saw the NMOS mirror and M7 with
   1 um fingers instead of 1.5 um, then reported "rppd: 0 in the layout",
   and the first KLayout DRC run found 19 M1.d, 23 M1.b, 2 V1.a and 1 M3.d
   violations.

Cause
   Tcl divided whole numbers (3/2 gave 1). Magic writes rppd without the
   EXTBlock layer. Metal1 pads on the contacts came within 0.16 um of the
   gate-contact metal and were 0.086 um2 in area, the script's Via1 at Rc
   overlapped the one that the rppd generator draws, and a one-terminal
   Metal3 track was 0.09 um2.

Fix
   Widths are divided as doubles, ``layout/extblock.py`` covers the pSD
   shapes over SalBlock with EXTBlock and fails unless it writes exactly one
   shape, the contact pads grow away from the gate contact (0.26 um by
   0.38 um), the stacks at Rc start at Metal2, and every track is at least
   0.6 um long. ``signoff run signoff/ota.toml`` then found no DRC
   violation and an LVS match of 32 devices and 8 ports.

16. Whole-macro NaN traced to the simulator
===========================================

What failed
   After the bias and reset changes the whole-macro decks stopped more often
   on the NaN of entry 10. With EN at 2.13 us, ``signoff sim`` of the wake
   deck stopped at ff_1v32_85c with the trapezoidal method (20.5 us) and at
   tt with Gear (17.75 us), and two of eight mismatch samples at tt stopped
   with the trapezoidal method. ``make perturb`` stopped the wake deck at tt
   with EN at 2.1 us and the function deck at tt with EN at 2.0, 2.1 and
   2.45 us (doc/perturbation.rst).

Cause
   A frozen copy of the wake deck of commit 803e905 at ss_1v08_m20c
   (tests/cases/nan_clock_edge) stops at 6.50054 us on every run. Every node
   of the last accepted time point is finite (1.44 V at most). The step that
   fails is the one that ngspice cuts to end on the breakpoint at the end of
   a 1 ns CLK ramp, so a single Newton solve of about half the ramp must
   switch the clock inverters and latches of all nine sequencer flip-flops
   at once. Its iterates reach thousands of volts in a flip-flop's latch
   nodes, since the kit's PSP model has no voltage limiting, and then spread
   to the whole circuit. At such voltages PSP returns NaN (a single
   transistor gave 1e15 A at -1e9 V and no operating point at -1e10 V).
   ngspice then retries the rejected step without restoring the last
   accepted solution, and the OSDI devices, which have no predictor, are
   evaluated at the leftover iterate, so every retry fails down to a step of
   1e-20 s. The built-in models predict from their own history and do not
   see it. Iterates above 3 V appeared at six clock edges in the first
   6.5 us of the frozen case, so whether an edge ends in NaN is chance,
   which is why every change of options only moved the failure. The node
   that ngspice names in its message is stale, because its convergence test
   returns on a NaN without setting it, so VSG and CLK were never the
   cause. A rebuilt r3_cmc model with checks on its outputs saw NaN only in
   its inputs, so rppd is cleared, and turning off PSP's induced gate noise
   changed nothing.

Attempts
   A PSP compiled by the project cannot stand in, because ngspice keeps the
   first OSDI library registered under a model name and signoff loads the
   kit's first. The repair belongs in ngspice (restore the accepted solution
   before a retry). Gear in the wake deck stopped tt at 17.75 us with EN at
   2.13 us, and the trapezoidal method stopped ff_1v32_85c. Extra
   capacitance on the flip-flop nets made the excursions more frequent. CLK
   and EN fed as PWL with the same 1 ns edges and a point every 0.1 ns
   finished the frozen case and wake samples 2 and 3 at tt, but in a run of
   all eight samples sample 6 then stopped at 19.0 us, where the
   divergence began in a flip-flop's nodes at the step after a ramp's end
   (1.7e5 V) and reached 1.4e7 V on CLK. The edges lower the odds and do
   not end them.

Fix
   None at the cause, which belongs in ngspice. The frozen case stays in
   tests/cases as a strict expected failure of ``make test``. No sign-off
   run rests on transistor-level flip-flops switching for tens of
   microseconds any more: the sequencer gates its own clock whenever it has
   nothing to count, and the whole-macro decks run its logic in d_cosim
   (entry 19). The transistor-level sequencer runs only in short benches of
   its own.

17. No planted fault can move the model's THD past its row
==========================================================

What failed
   A planted fault was to lift the model's THD above -50 dBc, so that the
   thd row catches it. No slip that a designer could make does so, and the
   model's faults are aimed at its agreement and settling rows instead.

Cause
   The model has two sources of distortion, and the filter holds both far
   below the row.

   The first is the OTA's static gain over the +/- 0.2 V swing. The filter
   loops suppress it until the gain at the edge of the swing falls to about
   40 dB, against 73 to 75 dB in the design (make model at the three
   corners). The 20 kHz tone moves each output by only 13 mV a clock, so
   slips that starve the current or the bandwidth do not slew in the model
   either.

   The second is the input transmission gate, whose side of the input array
   trails IN by R_on CIN dIN/dt when phase 2 ends. An on-resistance that
   rises by dR from VSG to one edge of the swing gives a second harmonic of
   dR CIN A w / 2 for a tone of amplitude A and angular frequency w. With
   CIN of five units (0.27 pF at tt) and the 0.4 Vpp 20 kHz tone, -50 dBc
   (0.63 mV against a 0.2 V fundamental) needs dR of about 190 kohm. The
   gate's worst on-resistance is 13.6 kohm at ss_1v08_m20c (switch_ron
   bench, ``signoff sim``), so a slip would have to add about 14 times that
   at one side of the swing alone. This is a hand estimate from the model's
   equation, and no such slip was run.

Attempts
   Each was run with the model bench at ss_1v08_m20c, in a copy with the
   schematic and layout patched and the layout drawn again.

   1. xcas_diode at L 50 um for 5 um (cascode gate too high): -69.2 dBc.
   2. xm7 drawn as one unit finger for eight: -93.9 dBc at ss_1v08_m20c and
      -94.9 dBc at tt.
   3. Seven more slips screened on the schematic OTA (the DC sweep redone,
      the other parameters kept): -74.1 to -94.9 dBc (behavioural model,
      section 6).

Fix
   None for the thd row, which no fault targets. Two OTA slips are planted
   instead, each aimed at a row that holds a figure of the model.

   output_source_one_unit draws xm7 as one unit finger for eight, and is
   aimed at model_agreement. The starved output stage leaves OTA2's loop
   18 deg of phase margin in phase 1, which the model's single-pole OTA
   cannot reproduce, and its -3 dB frequency falls away from the transistor
   run. At ff_1v32_85c the slip also moves the held-clock output offset
   just past the loop bench's 5 mV window (out_mv -5.73 and -5.77 mV in
   phase 2, ``signoff sim`` of the loop bench on a patched copy). That
   offset once made the model bench stop there. The loop bench now prints
   it for the rows loop_op_out and loop_op_vg, and the model bench goes on,
   giving model_agreement 2.37% at that corner.

   quadrupled_cc draws Cc 30.4 um square in place of 15.2 um, in the
   schematic and the layout, which makes it 1.39 pF for 0.35 pF at the
   kit's typical 1.5 fF/um2. It is aimed at the own row model_settling,
   which holds the model's settling error on OUT at the end of phase 2
   (settle_p2_out_ppm) to at most 10000 ppm, the 1% settling budget of a
   phase, at every corner. The larger capacitor still sits right of the
   NMOS row and overlaps nothing. ``signoff run signoff/ota.toml --only
   lvs,pex,drc`` on a patched copy found no DRC violation, matched all 32
   devices and extracted Cc as a 30.4 um cap_cmim from n1 to nc. In the
   fault run the slip left every held-clock output and virtual-ground
   offset of the loop decks as in the unpatched run (to 1 uV), and lowered
   the loop crossings 2.6 to 3.8 times. The transistor -3 dB frequency
   moved by at most 0.66%, so model_agreement stays below 0.35% and only
   the settling row catches the slip.

   Both faults were run by ``signoff run --only spec,faults -j 3`` of a
   scratch configuration that holds the model bench, the specification's
   three model rows, model_settling and the two faults, on commit efe6109
   with the new row and patch added. Both were caught. The figures of the
   rows that each fault is aimed at are listed below, with those of the
   unpatched run.

   ======================= =============== ====== ====== ============ ===========
   Fault                   Row             Unit   tt     ss_1v08_m20c ff_1v32_85c
   ======================= =============== ====== ====== ============ ===========
   none                    model_agreement %      0.095  0.115        0.084
   output_source_one_unit  model_agreement %      0.95   11.1         2.37
   none                    model_settling  ppm    6.5    68.4         0.43
   quadrupled_cc           model_settling  ppm    61972  123164       25867
   ======================= =============== ====== ====== ============ ===========

   output_source_one_unit also leaves 11101 ppm on OUT at ss_1v08_m20c, so
   the settling row fails there with it as well. xm7 drawn as two unit
   fingers moved model_agreement only to 1.16% at ss_1v08_m20c.

18. Output noise above the stretch row
======================================

What failed
   The model bench's output noise estimate is 391, 348 and 448 uVrms at tt,
   ss_1v08_m20c and ff_1v32_85c (CI run of commit 65cb60c) against the
   200 uVrms stretch row.

Cause
   kT/C alone is 119 to 156 uVrms. The rest is the sampled thermal noise
   of the OTAs, and OTA2's noise reaches OUT directly. The figure is not an
   artefact of the model: a held-clock .noise of the loaded circuit agreed
   with the 391 uVrms estimate within about 10% (review case R4.8), and a
   .noise of OTA2 in its own phase-2 network (a one-off deck at tt, not kept
   in the project) gave 216 uV at its input against the model's 220 uV.

   A Miller OTA sampled by its own loop leaves a noise of about
   xi beta kT/Cc at its input, where beta is the phase's feedback factor and
   xi the excess factor of the whole OTA, near 4.8 here (review case R4.8).
   The input pair gives about 41% of OTA2's part, and the NMOS mirror, Rc, the output
   source M7, the output device M6 and the bias follow. The bandwidth that
   samples the noise is gm/Cc, so a larger gm raises the density's
   bandwidth as much as it lowers the density, and current alone cannot
   lower this noise. Only Cc sets it.

Attempts
   Each was screened on the schematic OTA with the model bench at tt and
   the loop bench at ss_1v08_m20c and ff_1v32_85c (``signoff sim
   --schematic``). On that basis the unchanged OTA gives 386 uVrms.

   1. Cc 0.50 pF with Rc 22 kohm: 363 uVrms, worst ota_pm 72.4 deg.
   2. Mirror at L 4 um for 2 um, same gate area: 405 uVrms, worst ota_pm
      61.7 deg.
   3. Tail of 6 units with Cc 0.70 pF and Rc 17.6 kohm: 330 uVrms, worst
      ota_pm 73.5 deg, 6.6 uA more supply current.

   Only the attempts that raised Cc lowered the noise, as the cause above
   predicts.

Fix
   None. At ff_1v32_85c the OTA part is 435 uVrms and kT/C 156 uVrms. To
   reach 200 uVrms the unit capacitor must grow about three times, which
   brings kT/C to about 90 uVrms, and the OTA part must fall to about
   180 uVrms, about six times less power. That needs about six times Cc
   and, to keep the settling, six times the tail and output currents,
   about 73 uW for the macro against the 40 uW design budget and the 80 uW
   limit, with three times the capacitor area. The stretch row therefore
   needs a change of architecture. A stretch row gates nothing and
   signoff counts its miss as no failure, so it is not in signoff/pending.
   signoff prints it as missed in every run, and the datasheet lists it
   under its open items.

19. Whole-macro runs still stopped with the option set of entry 16
==================================================================

What failed
   In the CI run of commit 7f1ac10, 2 of the 8 wake mismatch samples at tt
   stopped on the NaN of entry 16. With CLK and EN fed as PWL sources with
   a point every 0.1 ns inside each 1 ns edge, those two finished, but
   sample 6 stopped at 19.0 us instead.

Cause
   Entry 16. Every divergence seen began in the sequencer's flip-flop
   nodes, at the step after a clock ramp's end, while the flip-flops were
   still switching. The core benches, which run the clock generator from
   bench sources without the sequencer, never stopped.

Fix
   The function and wake decks include benches/sequencer_cosim.spice in
   place of cells/sequencer.spice. It runs the synthesised netlist in
   Icarus through d_cosim, receives CLK and EN with the kit's
   sg13g2_buf_1 and drives ON, RST and READY through sg13g2_buf_1, so the
   analog blocks still see transistor drivers. The benches that clock the
   core take CLK and EN from benches/edges.spice, EN rises at 2.375 us,
   midway between CLK edges, and the wake deck uses Gear like every other
   deck. In a ``signoff sim`` run at tt the
   function deck gave -0.00264 dB at 20 kHz and 36.85 uW in 499 s of CPU
   time (37.26 uW before, the difference being the VDDD power of the
   flip-flops, which then still toggled after READY),
   against about 1050 s with the transistor-level sequencer. The wake deck
   gave 15.63 us and a READY margin of 3.49 to 3.50 us at tt, ss_1v08_m20c
   and ff_1v32_85c (EN lies 25 ns later in its clock period than at
   2.35 us, so the wake-up counted from it is 25 ns shorter). All 8
   mismatch samples at tt finished, with wake-ups of 15.63 to 16.13 us and
   READY margins of 3.00 to 3.50 us, and the CI run of commit d747614 gave
   the same figures. These are other draws than in earlier runs (VOS1 from
   -2.17 to 4.16 mV). The netlist no longer holds the sequencer's 428
   transistors ahead of the analog blocks, which may reorder the draws, but
   that was not checked. The two samples with the largest VOS1 (3.50 and
   4.16 mV) settle one output sample later. The transistor-level sequencer keeps its own bench,
   sequencer_gates.

20. Sequencer clocked in power-down
===================================

What failed
   With EN low and a 2 MHz CLK, the macro drew 0.382 uA at tt and
   1.044 uA at ff_1v32_85c from VDDA, VDDD, VSG and VVG (``signoff sim``
   runs of the powerdown_clocked bench with the ungated sequencer), against
   the power-down limit of 0.5 uA. VDDD drew 379 and 996 nA of it.

Cause
   All nine flip-flops ran on the free CLK, and their clock pins switched
   while every other flip-flop input was held by the clear.

Fix
   Every flip-flop, the EN synchroniser too, runs behind the kit's clock
   gate sg13g2_lgcp_1, open only while EN is high and READY is low. The same
   bench then gave 0.042, 0.026 and 0.417 uA at tt, ss_1v08_m20c and
   ff_1v32_85c in the CI run of commit d747614. Of the 0.417 uA, VDDD draws
   368 nA, and 303 nA of that is the cells' leakage with CLK held low
   (powerdown bench of the same run), so little is left to gain by
   gating. The row pd_current_clocked holds the figure at every
   corner.

21. Power-down bench stopped at its first time point
====================================================

What failed
   With the clock gate in the sequencer, the powerdown bench at
   ff_1v32_85c with CLK held high stopped at its first time point with a
   time step too small.

Cause
   The bench starts every node at 0 V (uic) with VDDD and CLK already at
   their full level, so its first Newton solve has to switch every standard
   cell from an unpowered state at once. Leaving out the macro with VDDD up
   ended the stop, and leaving out either of the other two circuits did not.

Fix
   VDDD and the held CLK level ramp up from 0 V over 100 ns, as at power-up,
   in the powerdown and powerdown_clocked benches. Every run of both then
   finished at the three corners in ``signoff sim`` and in the CI run of
   commit d747614, with the same power-down figure at ff_1v32_85c
   (0.04792 uA, CLK held high) as the run with CLK held low.


22. Model THD short of the transistors at tt
============================================

What failed
   `make thd-check` holds the model's THD within 3 dB of a transistor run
   of the core with the same 0.4 Vpp 20 kHz tone. At tt the model gives
   -86.8 dBc against the transistors' -82.9 dBc, 4.0 dB less distortion,
   so the check fails there. At ss_1v08_m20c it gives -77.4 against
   -74.9 dBc, within 3 dB. Both sides are more than 24 dB below the
   -50 dBc limit of the thd row, which the model meets at every corner.

Cause
   Most of the transistors' distortion is the lag of the input
   transmission gate, whose on-resistance moves with IN while the input
   array's bottom plate tracks it through phase 2. The model now carries
   that lag. What is left is static. With IN held through each phase 2 the
   transistors still give -87.9 dBc at tt and -83.6 dBc at ss_1v08_m20c,
   against -92.0 and -91.7 dBc from the model without any gate lag, and a
   held run with the input gate four times wider moves that excess (HD2
   1.9 dB lower, HD3 6.7 dB higher at tt). The likely source is charge that
   the input gate makes signal-dependent as the plates open, its own
   injection or the share of the top-plate switch's channel charge that
   reaches vg1, which the model leaves out. The two were not separated
   (behavioural model, section 5).

Attempts
   Each was run with `make model` and `make thd-check` at tt and
   ss_1v08_m20c on the same revision, the transistor side unchanged
   (-82.9 and -74.9 dBc).

   1. Lag of the input gate alone, R_on(IN) CIN dIN/dt with R_on from the
      model bench's own tgate_ron deck: -86.1 and -76.8 dBc, 3.3 dB short
      at tt and 1.9 dB at ss_1v08_m20c.
   2. The same lag on the coupling and damping gates as well, with the
      slopes that IN sets on V1 and OUT (0.94 and 0.92 times those slopes
      were read from the transistor runs): -86.8 and -77.4 dBc, 4.0 and
      2.5 dB short. The two terms are real and kept, although they move
      the model away from the transistors.
   3. The static part traced with IN held through each phase 2 at tt and
      ss_1v08_m20c, with reltol 1e-5 at tt (within 0.4 dB, so not the
      simulator) and a four times wider input gate at tt (the excess moves,
      so it belongs to the gate). No term for the gate's charge was added,
      because its share at the plates' opening was not separated.

Fix
   None yet. The miss stands in signoff/pending as thd_check_agreement with
   its best figure, 3.3 dB at tt from the first attempt, and the model
   keeps the second, whose terms the transistor runs confirm.

23. Clock generator's phase edges late once drawn
=================================================

What failed
   The first layout of the clock generator gave 29.4 ns from a CLK edge to
   the latest phase edge at ss_1v08_m20c (clockgen bench, ``signoff sim``
   of signoff/clockgen.toml on the extracted netlist), against the 25 ns
   that its row allows. The schematic with its wire-load estimates gave
   about 17.4 ns at tt.

Cause
   The delay lines are inverters of long devices with 0.15 and 0.3 um
   widths, so every femtofarad of wiring on their nodes (b, c and f of
   each side) adds about 0.5 ns at ss_1v08_m20c (a trial on the extracted
   netlist). The first placement ran those nets across the cell on long
   channel tracks.

Fix
   Each PMOS sits above its NMOS in a column, each stage's drain faces the
   next stage, side 1 mirrors side 2 about the header, and only the nets
   that cross the whole cell (vl, on, onb, clk, clkb, fb1, fb2) run on
   Metal5 above the PMOS row, so the channel keeps three short tracks. The
   edge delay is then 18.89, 23.93 and 17.25 ns at tt, ss_1v08_m20c and
   ff_1v32_85c, with non-overlap of 5.95 to 7.46 ns and late-phase delay of
   2.62 to 3.81 ns (``signoff run signoff/clockgen.toml``). The margin at
   ss_1v08_m20c is 1.1 ns.

24. Bias start-up slower once drawn
===================================

What failed
   Nothing failed a row. The extracted bias starts in 0.30 us at tt against
   0.21 us on the schematic (bias bench of the macro, ``signoff sim`` at
   tt), well inside the 4 us of bias_startup, but the first layout gave
   0.32 us on the leaf's own bench.

Cause
   The extracted capacitance around START, ONB and the core nodes keeps
   the start-up injector on longer, so NG overshoots to 0.43 V against
   0.33 V on the schematic and the output current peaks at 14 uA against
   7 uA before it settles. The first layout also ran START beside ONB on
   neighbouring tracks for 36 um, 7.3 fF of coupling. On the leaf bench at
   tt the start-up is 0.143 us on the schematic without wire loads, 0.195 us
   with the extracted devices and no wiring, and 0.296 us with the whole
   extraction.

Fix
   The start-up and enable devices are placed left of both rows, away from
   ONB's run, which gave 0.296 us. The remaining slowdown is the wiring
   itself and has 3.5 us of margin at every corner (bias_startup of
   ``signoff run signoff/bias.toml``: 0.296, 0.487 and 0.272 us).

25. Damping array's extracted ratio off by 0.93%
================================================

What failed
   The first drawing of the switched-capacitor network gave the damping
   array 0.93% more charge transfer against CB than its 6/11 unit count in
   the extracted netlist (network_ratio bench, ``signoff sim`` of
   signoff/network.toml at tt), past the 0.5% that its row allows.

Cause
   The top plates of neighbouring columns ran in alternating channels, so
   the tb channel of the damping units lay beside the out bus of the CB
   units and took its fringe capacitance as part of the damping array.

Fix
   Each channel serves only its own column or column pair, so every unit
   borders exactly one channel of its own net, and a grounded Metal5 strip
   lies under every channel. The damping error fell to 0.049, 0.045 and
   0.054% at tt, ss_1v08_m20c and ff_1v32_85c, and the other three arrays
   to 0.023% or less (``signoff run signoff/network.toml``).
