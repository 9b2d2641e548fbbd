.. template: hand-written text of doc/datasheet.rst, where tools/datasheet.py fills in each {{...}} line

=========================
birch-lowpass datasheet
=========================

1. Function
===========

birch-lowpass is a second-order switched-capacitor Butterworth low-pass
filter, delivered as a hard macro on IHP SG13G2. Its -3 dB frequency is
100 kHz at a 2 MHz clock, and its DC gain is unity. A Fleischer-Laker biquad
of two identical PMOS-input Miller OTAs samples the input with bottom-plate
timing, on transmission gates at the signal side and NMOS switches at the
virtual-ground side. A two-phase non-overlapping clock generator drives the
switches, and a constant-gm bias feeds both OTAs. A sequencer synthesised to
the PDK's standard cells turns the analog blocks on when EN rises, holds the
integrators reset for a counted number of clocks, and raises READY once the
output is valid.

The blocks are connected as shown below.

::

               VSG   VVG                                 VDDA  VDDD  VSS
                |     |
    IN --TG--+--||----NMOS--+                 +--------------------------+
             |  sampling    +-[OTA1]- V1 --TG-| switched coupling caps    |
             |  caps        |   CA            +-> [OTA2]--+-- OUT (1 pF)
             +-- feedback caps from OUT <-----------------+   damping caps
                                   ^  P1 P1D P2 P2D (and complements)
    CLK --> [clock generator] -----+
    EN  --> [sequencer] -- ON, RST --> bias, OTAs (ON, HOLD), clock generator, reset switches
                       +-- READY
            [constant-gm bias] -- IB1, IB2 --> OTA1, OTA2

OUT is a sampled-data output. It holds the filtered sample at the end of
phase 2 (CLK low) and moves within each phase as section 7 describes.

2. Pins
=======

The macro has the pins below.

====== ========= =====================================================================
Pin    Direction Function
====== ========= =====================================================================
VDDA   supply    analog blocks and clock generator, 1.08 to 1.32 V
VDDD   supply    sequencer, same voltage as VDDA
VSS    ground    common ground
IN     input     signal referred to VSG, 0.4 Vpp nominal
OUT    output    filter output, valid at the end of phase 2, 1 pF load
VSG    reference signal ground, VDDA/2
VVG    reference OTA virtual ground, 0.35 V
CLK    input     2 MHz clock, 50% duty, high is phase 1
EN     input     enable, asynchronous, high is on, must be low while VDDD ramps up
READY  output    high once OUT is within 1% of its final value (VDDD level)
====== ========= =====================================================================

3. Operating conditions
=======================

The macro is specified over the conditions below.

================== ====== ====== ====== ====
Parameter          Min    Typ    Max    Unit
================== ====== ====== ====== ====
VDDA, VDDD         1.08   1.2    1.32   V
Temperature        -20    27     85     C
CLK frequency             2             MHz
CLK duty cycle            50            %
VSG                       VDDA/2        V
VVG                       0.35          V
IN swing about VSG        0.4           Vpp
OUT load                  1             pF
================== ====== ====== ====== ====

VSG and VVG are references that the system supplies. The macro does not
buffer them, and its testbenches feed each through 1 kohm with 10 pF to VSS.
Sign-off covers the ranges with three corners: tt (1.2 V, 27 C),
ss_1v08_m20c (slow devices, 1.08 V, -20 C, worst-case resistors and
capacitors) and ff_1v32_85c (fast devices, 1.32 V, 85 C, best-case resistors
and capacitors).

4. Specification
================

{{run}}

The table below gives every row of the specification at each corner where
it runs. Value is the worst of the row's conditions at that corner, named
under Worst at (integrator, clock phase, clock level or mismatch sample).
Margin is the distance inside the nearer limit in the row's unit, and it is
negative for an unmet row. Rows marked stretch are reported but gate
nothing. Rows with mismatch samples run at tt, offset_sigma as the standard
deviation of its samples and the others as the worst sample. A row that is
not measured belongs to a part that is not built or not met yet, as section
11 gives.

The Source column names the circuit behind each figure. The transistor
benches of the macro simulate the OTA (in both integrators), the bias, the
clock generator and the switched-capacitor network from their layouts,
extracted with wiring capacitance, and the wiring between them, the
sequencer's cells and the levels above the leaves from their schematics. The
sign-off values call these figures schematic, so the table gives them as
"schematic, OTA, BIAS, CLOCKGEN, NETWORK extracted". The rows
of each drawn leaf alone simulate its extracted layout, and the model rows
the behavioural model, with parameters from block simulations of the same
extracted leaves.

{{spec_table}}

{{response_plot}}

The thd row comes from the behavioural model, which includes the lag of the
signal-side transmission gates, whose on-resistance changes with the
signal. A transistor run of the core with the same 0.4 Vpp 20 kHz tone
(benches/model/tone.sp, the OTA extracted and the other blocks from their
schematics) checks it outside the sign-off run. The table below gives both
at tt and ss_1v08_m20c, each from its own run on commit 531d6ce, before the
bias, the clock generator and the network were drawn. The
transistors show 4.0 dB more distortion than the model at tt and 2.5 dB
more at ss_1v08_m20c, and both stay far below the limit.

============ ============== ==================== ==================== ==============
Corner       Model THD, dBc Model run            Transistor THD, dBc  Transistor run
============ ============== ==================== ==================== ==============
tt           -86.8          make model CORNER=tt -82.9                make thd-check
ss_1v08_m20c -77.4          make model CORNER=ss -74.9                make thd-check
============ ============== ==================== ==================== ==============

5. Power and power-down
=======================

With EN high, the macro runs from the 2 MHz clock. With EN low, the
sequencer holds ON low, so the bias, the OTAs and the clock generator are
off and the reset switches are open. The references then supply only the
leakage of the open switches (pd_references, mostly from VSG through the
open reset gates). While VDDD is at 0 V, pull-downs on VDDA hold ON and RST
low, so the analog blocks stay off without the digital supply. CLK may run
or stop in power-down. The sequencer gates its own clock while EN is low and
after READY, so in power-down no flip-flop toggles. The power-down rows
pd_current and pd_current_no_vddd hold CLK at either level, and
pd_current_clocked runs CLK at 2 MHz and adds the VDDD current of the
sequencer's standard cells. The active
power comes from the function bench, in which the sequencer's logic runs in
Icarus and only the cells at its pins are transistors, so it leaves out the
VDDD power of the logic behind its gated clock, which the sequencer cell
bench gives below.

{{power_table}}

6. Wake-up and READY
====================

After EN rises, the sequencer synchronises it in two flip-flops, turns the
bias, OTAs and clock generator on with the integrators reset for 8 clocks,
releases the reset and counts 28 more clocks before it raises READY. The
baseband controller must follow the rules below.

* EN must be low while VDDD ramps up, so the sequencer starts from its reset
  state.
* EN is asynchronous to CLK and can rise at any time. CLK must run from then
  on.
* READY rises 19.0 to 19.5 us (38 to 39 clock periods) after EN, depending
  on where EN falls in the clock period. Where EN rises less than 1 ns
  before a CLK edge, the synchroniser may take the next edge, and READY then
  comes up to 1 ns after 19.5 us. OUT is within 1% of its final value
  before READY rises, and samples taken earlier must be discarded.
* The sequencer gates its own clock while EN is low and after READY, so its
  flip-flops draw only leakage then, with CLK running or held.
* EN low clears the sequencer at once, so READY and ON fall and the macro
  returns to power-down. A new wake-up starts from the next rise of EN.

{{wake_table}}

7. Output valid window
======================

Each clock edge disturbs OUT while the switches change over, and OUT then
settles within its phase. OUT holds the filtered sample at the end of phase
2, and in phase 1 it settles to a slightly different value. A sampler that
needs the output within 1 mV must sample it after the recovery time below
and before the next clock edge. The end-of-phase value is taken 2 ns before
that edge.

The disturbance grows with the distance of OUT from VSG. Above VSG it is
mostly a fall of OUT and below VSG mostly a rise, so the dip is deepest
near the positive peak of a signal and the overshoot near the negative one.
The figures below come from the window bench, which runs the awake core
from bench sources with the specified 0.4 Vpp 20 kHz tone at IN and the
1 pF load. After the start transient, it measures every phase from the
negative peak of OUT, through its steepest slope, to its positive peak. The
row output_recovery holds the recovery of both phases within the settling
time that a phase gets after non-overlap, at every corner.

{{valid_window}}

8. Output offset
================

The settled output falls short of a DC input step, and a single DC point
cannot split that shortfall into gain error and offset. The response bench
measures the DC gain from a 50 mV step, which removes any offset, so where
it finds unity gain the shortfall is an output offset. Mismatch adds a
random offset on top.

{{offset}}

9. OTA
======

Each integrator contains one Miller OTA with a mirror-loaded PMOS-input
first stage and a common-source second stage, compensated with Rc in rppd
and Cc in cap_cmim. Its open-loop bench loads it with the filter's charge
transfer, and the loop bench breaks each integrator loop with each clock
phase held.

{{ota_table}}

10. Layout
==========

The OTA is drawn in Magic from the PDK's device generators. The input pair
is common-centroid in its own NWell tied to the tail, the NMOS mirror is
interdigitated, and the bias mirrors sit side by side at one length with
dummies at each end. The bias places its K = 8 pair common-centroid about
its unit with the output sinks beside the unit, and its four rppd segments
side by side. The clock generator draws its two sides as mirror images
about the thick-oxide header. The switched-capacitor network places its six
arrays of one unit cap_cmim in two groups, each integrating array in the
middle columns with its switched arrays in the outer columns about it, inside
a ring of dummy units. Every top plate reaches a channel of its own net on
TopMetal1 over a grounded Metal5 strip, and no clock line crosses a top-plate
net.

{{layout}}

The pictures below show the drawn OTA, bias, clock generator and
switched-capacitor network, as ``make layout`` renders them.

.. image:: ota_layout.png
   :alt: OTA layout

.. image:: bias_layout.png
   :alt: bias layout

.. image:: clockgen_layout.png
   :alt: clock generator layout

.. image:: network_layout.png
   :alt: switched-capacitor network layout

11. Open items
==============

{{pending}}
