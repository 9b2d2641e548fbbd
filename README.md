# birch-lowpass

birch-lowpass is a hard-macro second-order switched-capacitor Butterworth
low-pass filter on IHP SG13G2. It has a 100 kHz corner, runs from a 2 MHz
clock, is specified from 1.08 to 1.32 V and -20 to 85 C and at under 80 uW
at the typical corner, and sits in the low-IF receive chain of a
battery-powered radio. In power-down it draws almost nothing, and
after EN rises a counted wake-up raises READY once the output is valid.

## 1. Design

A Fleischer-Laker biquad of two identical PMOS-input Miller OTAs samples the
input with bottom-plate timing. Transmission gates switch the signal side and
NMOS switches the virtual-ground side, from a two-phase non-overlapping clock
generator. A constant-gm bias feeds both OTAs, and a synthesised sequencer
turns the analog blocks on, holds the integrators reset, and raises READY.

```
            VSG   VVG                                   VDDA  VDDD  VSS
             |     |
 IN ──TG──┬──||────NMOS──┐                   ┌──────────────────────────┐
          │  sampling    ├─[OTA1]─ V1 ──TG── │ switched coupling caps   │
          │  caps        │   CA             └─> [OTA2]─┬─ OUT (1 pF load)
          └── feedback caps from OUT <─────────────────┘  damping caps
                                 ^  P1 P1D P2 P2D (+ complements)
 CLK ──> [clock generator] ──────┘
 EN  ──> [sequencer] ── ON, RST ──> bias, OTAs (ON, HOLD), clock generator, reset switches
                    └── READY
         [constant-gm bias] ── IB1, IB2 ──> OTA1, OTA2
```

Signal ground VSG sits at mid-rail and carries the signal side. The OTAs'
virtual ground VVG sits at 0.35 V, which keeps the PMOS input pair and its
tail in saturation at 1.08 V and -20 C and gives every virtual-ground switch
at least 0.7 V of gate drive. The filter realises an all-pole H(z) with unity
DC gain, its poles the Butterworth poles mapped by the bilinear transform and
prewarped at 97.5 kHz. The capacitor arrays hold 56 unit cap_cmim capacitors
(about 50 fF each).

| Array | Units | Coefficient |
|-------|-------|-------------|
| integrating, OTA1 | 23 | |
| integrating, OTA2 | 11 | |
| input (delay-free) | 5 | 0.217 |
| feedback from OUT (delayed) | 5 | 0.217 |
| coupling from V1 (delay-free) | 6 | 0.545 |
| damping (delay-free) | 6 | 0.545 |

The reset holds each integrating capacitor at the zero-signal charge while RST
and ON are both high. The same reset line drives each OTA's HOLD input, which
turns off the second stage alone. The reset driver is a latch that holds the
reset after RST falls until the late phase 1 (P1D) rises, when each
virtual-ground node sees only its integrating capacitor, so the restarting
second stage leaves no charge behind. In power-down the reset switches are
open, so no reference has a conducting path to VSS, and what the references
still supply is the leakage of the open switches (17 nA from VSG, mostly
through the open reset gates, at ff_1v32_85c in the powerdown bench of the
CI run named in section 4). The row pd_references measures that current,
drawn from VSG and VVG together with EN low.

The sequencer synchronises EN in two flip-flops, counts 8 clocks of reset
and 28 of settling, and raises READY 19.0 to 19.5 us after EN. All nine of
its flip-flops run behind the kit's latch-based clock gate (sg13g2_lgcp_1),
which is open only while EN is high and READY is low, so no flip-flop
toggles in power-down or while the filter runs. EN is asynchronous, so its
rise can reach the gate's latch as CLK rises. At that instant every
flip-flop but the synchroniser's first holds a D equal to its Q, so a runt
clock or a clear released inside its recovery window changes nothing, and
the first synchroniser stage has a whole period to resolve. A slow runt
edge could at worst let both stages take EN at once, which starts the same
sequence one clock early from OFF to HOLD. Where EN rises
less than 1 ns before a CLK edge, that edge may be missed, and READY then
comes up to 1 ns after 19.5 us. Two `signoff sim` runs of the
sequencer_gates bench at ss_1v08_m20c, outside CI, missed the edge with EN
0.5 ns ahead of it (`--at en_offset=-0.5n`) and took it with EN 0.8 ns
ahead.

The constant-gm bias runs its beta multiplier in weak inversion (K = 8), so
its current follows kT/q over R. A diode stacked on the unit NMOS gives every
cascode gate, so the K device and both output sinks see the diode's
drain-source voltage. Each OTA receives its bias current through an NMOS switch that ON
closes.

Every analog leaf is drawn in Magic from the kit's device generators, one
short script a leaf (layout/ota.tcl, bias.tcl, clockgen.tcl and
network.tcl, with the shared drawing procedures in layout/draw.tcl), and
every transistor row simulates their extracted netlists (capacitance only),
the OTA in both integrators. In the OTA the input pair is common-centroid in
its own NWell tied to the tail, the NMOS mirror is interdigitated, and the
bias mirrors sit side by side at one length with dummies at each end. The
bias places its K = 8 pair common-centroid about its unit, with the two
output sinks beside the unit and dummies at the ends, and its four rppd
segments side by side. The clock generator draws its two sides as mirror
images about the thick-oxide header, each PMOS above its NMOS. The
switched-capacitor network (cells/network.spice) holds the six arrays of
one 5.8 um unit cap_cmim, their switches and the reset latch, because the
parasitics that matter most sit on its virtual-ground and top-plate nets.
Its arrays lie in two groups, each integrating array in the middle columns
with its switched arrays in the outer columns about it, inside a ring of 40
dummy units. Every top plate reaches a TopMetal1 channel of its own net over
a grounded Metal5 strip, and no clock line crosses a top-plate net, so each
array's extracted ratio to its integrating array is within 0.06% of its
unit count (signoff/network.toml). The areas from the LVS checks of the CI
run named in section 4 are given below.

| Leaf | Area (um2) | Devices | Extracted wiring (fF) |
|------|------------|---------|-----------------------|
| OTA | 3645 | 32 | 192 |
| Bias | 2424 | 25 | 167 |
| Clock generator | 1028 | 53 | 124 |
| Switched-capacitor network | 14343 | 132 | 593 |

![OTA layout](doc/ota_layout.png)

![Bias layout](doc/bias_layout.png)

![Clock generator layout](doc/clockgen_layout.png)

![Switched-capacitor network layout](doc/network_layout.png)

## 2. Ports

The macro has the ports below.

| Port  | Direction | Function |
|-------|-----------|----------|
| VDDA  | supply    | analog blocks and clock generator, 1.08 to 1.32 V |
| VDDD  | supply    | sequencer, same voltage as VDDA |
| VSS   | ground    | common ground |
| IN    | input     | signal referred to VSG, 0.4 Vpp nominal |
| OUT   | output    | filter output, valid at the end of phase 2, 1 pF load |
| VSG   | reference | signal ground, VDDA/2 |
| VVG   | reference | OTA virtual ground, 0.35 V |
| CLK   | input     | 2 MHz clock, 50% duty |
| EN    | input     | enable, asynchronous, high is on; must be low while VDDD ramps up |
| READY | output    | high once the output is within 1% of its final value |

## 3. Blocks

Each block is one hand-written SPICE subcircuit, except the sequencer's
netlist, which Yosys synthesises from SystemVerilog and
`tools/spice_from_netlist.py` writes as SPICE.

| Block | File |
|-------|------|
| OTA | cells/ota.spice, layout/ota.tcl (layout) |
| Constant-gm bias | cells/bias.spice, layout/bias.tcl (layout) |
| Clock generator | cells/clockgen.spice, layout/clockgen.tcl (layout) |
| Transmission gate, NMOS switch | cells/tgate.spice, cells/nswitch.spice |
| Switched-capacitor network | cells/network.spice (arrays, switches, reset latch), layout/network.tcl (layout) |
| Biquad | cells/biquad.spice (the two OTAs, the network and wire-load estimates) |
| Top level | cells/birch_lowpass.spice |
| Sequencer | rtl/sequencer.sv, cells/sequencer.spice (generated), benches/sequencer_cosim.spice (logic in Icarus, for the whole-macro benches) |
| Behavioural model | birch/model.py (Python), birch/model_bench.py (its sign-off bench) |

## 4. Results

Every row of the specification that is built is met at every corner, except
the stretch row on output noise, as the table below shows. Where a row runs
at several conditions of one corner (clock phase, integrator, clock level),
the table gives the worst of them. All figures come from the CI run of
commit 77a02dd on a clean clone with 8 cores and an empty HOME, and
`tools/results_table.py --configuration signoff/birch_lowpass.toml` wrote
the table from that run's `spec/values.csv`. The Source column says what
each figure comes from. The transistor benches simulate every analog leaf
(the OTA in both integrators, the bias, the clock generator and the
switched-capacitor network) from its drawn layout, extracted with its
wiring capacitance, and the switch cells inside the network, the wiring
estimates between the leaves and the sequencer's cells from schematics. The
model rows come from the Python model with parameters from block
simulations of the extracted leaves at the same corner, the sequencer rows from Icarus runs of the RTL and its
netlist, and the flow rows from the sequencer routed by the stock OpenROAD
flow. The row offset_sigma is the standard deviation of 24 mismatch samples
at tt, and function_typ and active_power are specified at tt alone. The row
ready_margin and those below it are the project's own. sequencer_gates runs
the sequencer's standard cells alone as transistors, and the function and
wake rows run its logic in Icarus, as described below. The datasheet
(`doc/datasheet.rst`) gives every row with its margin and source.

| Row | Limit | tt | ss_1v08_m20c | ff_1v32_85c | Unit | Source |
|---|---|---|---|---|---|---|
| f3db | 92 to 108 | 99.4 | 99.41 | 99.39 | kHz | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| gain_dc | -0.5 to 0.5 | 0.001015 | 0.002514 | 0.001071 | dB | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| function_typ | -0.5 to 0.5 | -0.003373 |  |  | dB | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| ota_gain | at least 60 | 77.61 | 82.62 | 75.33 | dB | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| ota_pm | at least 55 | 66.32 | 70.69 | 61.64 | deg | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| active_power | at most 80 | 37.23 |  |  | uW | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| pd_current | at most 0.5 | 0.002516 | 0.0007407 | 0.0474 | uA | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| bias_startup | at most 4 | 0.2998 | 0.4888 | 0.2709 | us | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| wake_up | at most 20 | 15.63 | 15.63 | 15.63 | us | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| thd | at most -50 | -86.82 | -77.37 | -93.08 | dBc | model |
| model_agreement | at most 3 | 0.08248 | 0.07739 | 0.07925 | % | model |
| noise | at most 200 | 374.1 | 333.3 | 426.4 | uVrms | model |
| offset_sigma | at most 5 | 4.151 |  |  | mV | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| sequencer_failures | at most 0 | 0 |  |  |  | RTL and netlist |
| sequencer_unknown | at most 0 | 0 |  |  |  | RTL and netlist |
| flow_setup_slow | at least 0 | 397.5 |  |  | ns | routed layout |
| flow_hold_slow | at least 0 | 0.295 |  |  | ns | routed layout |
| flow_setup_fast | at least 0 | 398.4 |  |  | ns | routed layout |
| flow_hold_fast | at least 0 | 0.125 |  |  | ns | routed layout |
| flow_route_violations | at most 0 | 0 |  |  |  | routed layout |
| ready_margin | at least 0 | 3.495 | 3.494 | 3.496 | us | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| loop_op_out | -5 to 5 | 1.122 | 1.354 | 0.7209 | mV | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| loop_op_vg | -5 to 5 | 1.046 | 1.229 | 0.703 | mV | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| pd_current_no_vddd | at most 0.5 | 0.00277 | 0.0007335 | 0.05276 | uA | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| bias_ripple | at most 5 | 0.009387 | 0.001661 | 0.01005 | mV | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| pd_references | at most 0.025 | 0.00122 | 0.0001351 | 0.01934 | uA | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| pd_current_clocked | at most 0.5 | 0.04208 | 0.02629 | 0.416 | uA | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| wake_up_mismatch | at most 20 | 15.63 |  |  | us | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| ready_margin_mismatch | at least 0 | 3.495 |  |  | us | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| response_start | at least 1 | 1 | 1 | 1 |  | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| window_start | at least 1 | 1 | 1 | 1 |  | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| offset_start | at least 1 | 1 |  |  |  | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| bias_ratio1 | -15 to 15 | 1.48 | -1.017 | 4.084 | % | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| bias_ratio2 | -15 to 15 | 1.48 | -1.017 | 4.084 | % | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| ota_ratio1 | -15 to 15 | 3.3 | 0.9962 | 5.12 | % | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| ota_ratio2 | -15 to 15 | 3.3 | 0.9962 | 5.12 | % | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| output_recovery | at most 225 | 105.4 | 137.1 | 108.8 | ns | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| sequencer_gates | at least 1 | 1 | 1 | 1 |  | schematic, BIAS, CLOCKGEN, NETWORK, OTA extracted |
| model_settling | at most 10000 | 17.72 | 148 | 1.577 | ppm | model |

The table below compares the figures that drawing the bias, the clock
generator and the network moved. The earlier column is the CI run of commit
531d6ce, with the OTA alone extracted; the later one is the CI run named
above, with all four leaves extracted. Each cell gives tt, ss_1v08_m20c and
ff_1v32_85c.

| Figure | OTA extracted | All four leaves extracted |
|--------|---------------|---------------------------|
| f3db (kHz) | 99.42, 99.45, 99.40 | 99.40, 99.41, 99.39 |
| gain_dc (dB) | 0.0022, 0.0028, 0.0035 | 0.0010, 0.0025, 0.0011 |
| Integrator 1 crossing, phase 1 (MHz) | 20.9, 16.8, 25.1 | 19.6, 15.9, 23.5 |
| Integrator 2 crossing, phase 2 (MHz) | 10.2, 8.57, 12.1 | 9.50, 8.01, 11.2 |
| ota_pm, worst (deg) | 67.67, 72.10, 62.82 | 66.32, 70.69, 61.64 |
| active_power (uW) | 36.85 | 37.23 |
| bias_startup (us) | 0.212, 1.103, 0.241 | 0.300, 0.489, 0.271 |
| wake_up (us) | 15.63 at each | 15.63 at each |
| output_recovery (ns) | 91.1, 117.7, 86.3 | 105.4, 137.1, 108.8 |
| model_settling (ppm) | 6.5, 68.4, 0.43 | 17.7, 148, 1.58 |
| noise (uVrms) | 391, 348, 448 | 374, 333, 426 |
| offset_sigma (mV) | 4.01 | 4.15 |

The top-plate parasitics move the loops. The extracted network puts 53 fF
of wiring on vg1, 30 fF on vg2 and about 50 fF on each switched top plate
(ta, tb), which lowers each loop's feedback factor, so every loop crossing
falls by 6 to 9% and the phase margins by 1 to 7 deg, integrator 1's
phase-1 loop most. The same lower crossings leave more settling error in
the model (17.7 against 6.5 ppm at tt), lengthen the output's recovery after
a clock edge by 14 to 22 ns, and narrow the bandwidth over which the OTAs'
noise is sampled (374 against 391 uVrms at tt). f3db moves by at most
0.04 kHz, because the ratios of the drawn arrays are within 0.06% of their
unit counts. The active power rises by 0.38 uW. About 0.17 uW of it is the
clock generator, whose drawn wiring on the delay lines exceeds the old
estimates (its own bench: 1.15 against 0.98 uW at tt), and the rest was not
split among the leaves. The bias starts
0.09 us later at tt because the extracted capacitance around its start-up
nodes keeps the injector on longer (failure note 24); at ss_1v08_m20c it
settles within 2% in 0.49 us against 1.10 us on the schematic, a change in
the start-up transient's tail that was not traced. gain_dc moves by a few
thousandths of a dB, of the order that the simulator options alone move it
(signoff/birch_lowpass.toml, [spice]), and offset_sigma by 0.14 mV, because
the mismatch draws are per device instance and changed with the split of
the biquad. The wake-up and the power-down figures did not move beyond
their last digits.

The output noise (a stretch row, which gates nothing) is an estimate from
.noise and kT/C. kT/C alone gives 136, 119 and 156 uVrms at tt,
ss_1v08_m20c and ff_1v32_85c, and the OTAs' own sampled noise sets the rest.
The sampled noise of a Miller OTA is set by its
compensation capacitor and not by its current, so 200 uVrms would need about
six times Cc and the OTA currents, about 73 uW (`doc/failures.rst`, entry
18). The row needs a change of architecture. signoff prints it as missed
and counts it as no failure, so it is not in `signoff/pending`, and the
datasheet lists it under its open items.

The model's THD is the model's alone, because a transistor record long
enough for -50 dBc does not fit in CI. The model carries the lag of the
signal-side transmission gates, whose on-resistance moves with the signal,
from a table of the tgate cell that the model bench simulates at the same
corner. Outside CI, `make thd-check` ran the core's transistors with the
20 kHz tone at tt and ss_1v08_m20c and gave -82.9 and -74.9 dBc, against
-86.8 and -77.4 dBc from `make model`, both on commit 531d6ce with the OTA
alone extracted (the tone runs were not repeated with the other leaves
drawn; the model's THD in the CI run below is the same). The model is
within the 3 dB that the check allows at ss_1v08_m20c and 4.0 dB short at
tt. That miss stands in `signoff/pending` with its three attempts in
`doc/failures.rst`, entry 22, and a static part that the input gate sets
with IN held is open (`doc/model.rst`, section 5). The own row
model_settling holds the model's settling error on OUT at the end of phase 2
within the 1% budget of a phase, which reproduces the design review's case
DR7 (148 ppm at ss_1v08_m20c in the CI run).

Each clock edge disturbs OUT, which then settles within its phase. The
window bench runs the awake core with the 0.4 Vpp 20 kHz tone through both
peaks of OUT, because above VSG the disturbance is mostly a dip and below it
mostly an overshoot, each about 40 mV. OUT is back within 1 mV of its
end-of-phase value at most 105.4, 137.1 and 108.8 ns after a CLK edge at tt,
ss_1v08_m20c and ff_1v32_85c, and the own row output_recovery holds it
within the 225 ns that a phase gets. The datasheet gives this window per
phase and corner.

The sequencer's Icarus benches found no mismatch against their reference
model, no unknown output and no gated clock edge while EN was low or after
READY, from 16 random and 2 all-X flip-flop starts of the RTL and two all-X
starts of its netlist, with the kit's model of the clock gate compiled in.
The stock flow routed the sequencer with its clock gate with no violation,
with 397.5 and 398.4 ns of setup slack and 0.295 and 0.125 ns of hold slack
at the slow and fast corners with a 5% derate. The sequencer_gates bench
ran the sequencer's standard cells as transistors with EN at six instants
of the clock period (0.2 and 0.1 ns before a CLK rising edge, on it, 0.1 ns
after it, and 125 and 250 ns after it) at each corner. Every run counted 8
clocks of HOLD and 28 of SETTLE, turned the outputs off within one clock of
EN low, and showed no gated clock edge while EN was low or READY high. With
EN 0.2 or 0.1 ns ahead of an edge the synchroniser took the next edge, so
READY came 40 edges after EN, 39 periods and a fraction of a nanosecond
later, as section 1 describes.

The power of the sequencer's standard cells on VDDD, from the same bench and
run with CLK at 2 MHz (the highest over the six EN instants), is given
below. The active power of 36.85 uW comes from the function bench, which
runs the logic in Icarus, so it leaves out the cells' power after READY in
this table. pd_current_clocked includes the power-down column, with VDDA,
VSG and VVG (VDDD 39, 26 and 368 nA of the 42, 26 and 417 nA).

| Corner | Counting (uW) | After READY, clock gated (nW) | Power-down, clock gated (nW) |
|--------|---------------|-------------------------------|------------------------------|
| tt | 0.835 | 47.0 | 46.2 |
| ss_1v08_m20c | 0.636 | 27.8 | 27.4 |
| ff_1v32_85c | 1.66 | 512 | 476 |

At ff_1v32_85c most of this is the cells' leakage, since VDDD draws 303 nA
with CLK held low in the powerdown bench of the same run.

The drawn OTA alone (`signoff run signoff/ota.toml`, same CI run) has no DRC
violation, matches its schematic in LVS (32 devices, 8 ports), covers
3645 um2 and carries 192 fF of extracted wiring. Its open-loop DC gain in the
charge-transfer load is 76.8, 82.6 and 74.2 dB at tt, ss_1v08_m20c and
ff_1v32_85c (at least 60 dB). The project's own measurement (`make rules`)
finds no LU.b and no wide-metal spacing violation in it, nor in the other
three leaves. `make rules` runs in `make test`, so CI fails on any
violation. signoff does not judge these two rules, because it refuses a
command bench that reads no netlist. Note that the
open-loop bench's phase margin with a feedback of 1 into 1.3 pF is only
50.5 deg at ff_1v32_85c, which no row holds, because the filter's own loops,
with the loads of each phase, keep at least 62.8 deg (ota_pm).

The same run gave the bias and loop figures below. The tail current is the
tail's share of each OTA's VDDA current less its IB current, read with HOLD
high, and the crossings are the integrator loops' unity-gain frequencies
from the loop bench.

| Figure | tt | ss_1v08_m20c | ff_1v32_85c | Unit |
|--------|----|--------------|-------------|------|
| OTA tail current | 3.32 | 2.37 | 4.69 | uA |
| Loop crossing, integrator 1, phase 1 | 19.6 | 15.9 | 23.5 | MHz |
| Loop crossing, integrator 1, phase 2 | 9.79 | 8.02 | 11.8 | MHz |
| Loop crossing, integrator 2, phase 1 | 12.0 | 10.1 | 13.9 | MHz |
| Loop crossing, integrator 2, phase 2 | 9.50 | 8.01 | 11.2 | MHz |

The wake bench with 8 mismatch samples at tt finished every sample, and
every sample woke up in 15.63 us with a READY margin of 3.50 us. The
samples are drawn per device instance, so they changed when the biquad was
split into its network leaf. Each OTA's offset at its virtual-ground node
ran from -1.24 to 4.43 mV (OTA1) and from 0.72 to 5.41 mV (OTA2), around
the 1.06 and 1.04 mV that the nominal run gives with no mismatch, so the
mismatch part took both signs for each OTA (OTA2 from -0.32 to 4.37 mV). signoff noted that the wake bench found its operating
point only through ngspice's transient fallback. The macro starts there in
power-down with ON low, and every wake figure is taken after EN rises.

Of the planted faults, the quartered Cc fails ota_pm, the READY one clock
early fails sequencer_failures, and the layout slip of the OTA's input pair
fails LVS. No slip can move the model's THD past its row, because the
filter loops suppress the OTA's nonlinearity and an input-gate slip would
need about 190 kohm more on-resistance (`doc/failures.rst`, entry 17), so
the two model faults are aimed at other figures of the model. xm7 drawn as
one unit finger for eight (output_source_one_unit) moves model_agreement to
11.1% at ss_1v08_m20c. Cc drawn at four times its area (quadrupled_cc)
leaves 25867 to 123164 ppm of settling error on OUT and fails
model_settling at every corner. The held-clock offsets of the loop bench
are figures with their own rows (loop_op_out and loop_op_vg), so a slip
that moves them fails a row and no longer stops the model bench.

The CI run of commit 77a02dd exited 0. `signoff run` took 3323 s for the
macro, of which 523 s were the four faults, and 7 to 35 s for each leaf.
That run shared the eight cores with the six runs of `make perturb`
(below), so its wall time and the run times below overstate CI's by about
a factor of two: its offset samples took 3.2 to 3.7 minutes each, against
1.1 to 1.7 minutes in the uncontended CI run of commit d747614. The run
times of each bench in it are given below, each run on one thread, from the
times of its run folder's files.

| Bench | Runs | Minutes a run, shared cores |
|-------|------|-----------------------------|
| function | 1 | 24.7 |
| wake | 11 | 10.3 to 11.1 |
| sequencer_gates | 18 | 2.6 to 4.2 |
| offset | 24 | 3.2 to 3.7 |
| model | 3 | 8.6 to 8.8 |
| response | 3 | 7.8 |
| window | 3 | 5.7 to 6.5 |
| powerdown, powerdown_clocked | 9 | 0.5 to 0.8 |
| sequencer_flow | 1 | 1.4 |
| loop, bias, sequencer | 16 | 0.5 at most |

Before the configuration was switched to the four extracted leaves, the
function deck ran with them on one thread in 850 s of ngspice analysis
time (`signoff sim` at tt, with two to eight other runs on the machine),
inside the 22-minute budget for that deck. Nothing was shortened for CI
time. With every leaf extracted the spec check stays bound by the total CPU
time, which the extracted network raises most in the long whole-macro and
core transients.

The cases of the design review are named in `doc/design_review.rst` with
their runs, among them R4.1 and W6 (whole-macro runs that finish by design,
the wake mismatch samples and `make perturb`, and CI's run time), R4.2 and
W7 (the sequencer's clock gate, its hazards and pd_current_clocked).
`make perturb` ran the function and wake decks with EN moved across a whole
clock period and dropped during HOLD and SETTLE at every corner, with all
four leaves extracted, and all 36 runs finished (`doc/perturbation.rst`).
Its table names commit af7a451 with uncommitted changes, because it started
before the drawn network was committed. The changes were the network's
layout and its [[cell]] entry, which 77a02dd committed together with edits
of the layout scripts that draw the same GDS (an XOR of every layer found
no difference). The wake-up ranged from 15.51 to
15.91 us with EN moved and was 15.63 us after every EN drop.

The verdict of that run is SIGNOFF PASS for both configurations: every
row met, every planted fault caught. `signoff/pending` holds no row that
signoff judges. It lists the project's own THD agreement check, which
`make thd-check` misses at tt, as described above.

The whole-macro benches (function and wake) stopped now and then at a CLK
edge on a NaN that ngspice keeps across the retries of a rejected step. At
a clock edge the Newton iterates of the switching flip-flops' latch nodes
reach thousands of volts, where the kit's PSP model returns NaN, and
ngspice retries from that iterate, so every retry fails. The node that
ngspice names in its message is stale and is not the cause. Whether an edge
ends in NaN is chance. The project cannot mend this simulator fault, so
these benches run the sequencer's synthesised netlist in Icarus through
ngspice's d_cosim (`benches/sequencer_cosim.spice`), with the kit's
transistor-level buffers at its pins. The transistor-level sequencer keeps
its own bench (sequencer_gates). The benches that clock the core feed CLK
and EN with a point every 0.1 ns inside each 1 ns edge, and EN rises at
2.375 us, midway between a CLK falling edge and the next rising edge.
`doc/failures.rst` (entries 10, 16 and 19) gives the details.

## 5. Use

Two commands set up and run the macro on a machine with the tools below:

```
make sim CORNER=tt      # whole filter at one corner (tt, ss or ss_1v08_m20c, ff or ff_1v32_85c)
make test               # unit tests, then the LU.b and wide-metal measurement of every drawn leaf
```

Both first install the Python packages of `requirements.txt` (`make
setup`), synthesise the sequencer and compile it for d_cosim (`make
cosim`), write the bench netlists and draw the OTA (`make build`, which
runs `make layout`). The other targets are below.

| Target | What it does |
|--------|--------------|
| `make size CORNER=...` | sizes the OTA |
| `make layout` | draws every leaf (build/layout/LEAF.gds for ota, bias, clockgen and network) and its picture (doc/LEAF_layout.png) |
| `make rules` | the project's own LU.b and wide-metal spacing measurement of every leaf's GDS |
| `make signoff` | the whole sign-off of the macro |
| `make crossings` | each block's shortest bench at the corner crossings, writes doc/crossings.rst |
| `make perturb` | the whole-macro benches with EN moved and toggled, writes doc/perturbation.rst |
| `make model CORNER=...` | the model's block simulations, its own transistor response run and the model, at one corner (about 3.4 CPU-minutes) |
| `make thd-check` | transistor tone runs at tt and ss_1v08_m20c against the model's harmonics, outside CI (about 15 minutes, after `make model` at both corners); fails where the model's THD is more than 3 dB from the transistors' |
| `make sequencer-bench` | the sequencer's Icarus benches on the RTL and its netlist |
| `make flow` | places and routes the sequencer with the stock OpenROAD flow and prints its slack and route violations (about 40 s on two threads) |
| `make datasheet` | writes doc/datasheet.rst and its plots from the last whole sign-off run in build/signoff, and stops on a missing, partial or stale run |

CI (`.ci/run`) installs what it uses, builds, runs `make test`, runs `signoff
run` on each configuration in `signoff/` (the macro, then each drawn leaf),
builds the datasheet from those runs with `make datasheet`, and prints
`signoff/pending`.

The project needs these tools: the IHP SG13G2 PDK under `$PDK_ROOT`,
ngspice, Yosys with read_slang, Icarus Verilog, Magic, OpenROAD with the
stock OpenROAD flow under `$FLOW_HOME` (platform ihp-sg13g2), Python 3 with
NumPy, pytest, Matplotlib and the klayout module, and `signoff`, the
sign-off command. `signoff run` judges the macro against the locked limits in
`signoff/birch_lowpass.limits.toml`, and each drawn leaf against its own
rows in `signoff/ota.toml`, `signoff/bias.toml`, `signoff/clockgen.toml` and
`signoff/network.toml`. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`, which is the one list of unmet figures and of parts not
built yet. A missed stretch row gates nothing and is printed by every run
instead.

## 6. Documents

The datasheet is `doc/datasheet.rst`, which `make datasheet` generates from
`doc/datasheet.in.rst` and the last whole sign-off run. The behavioural model,
its parameters, its tone check against the transistors and the search for a
model fault are in `doc/model.rst`. The review of the plan is in
`doc/design_review.rst`, and each design failure
met on the way, with its cause and fix, in `doc/failures.rst`. The runs at
the corner crossings are in `doc/crossings.rst`, and the whole-macro runs
with EN moved and toggled in `doc/perturbation.rst`.
