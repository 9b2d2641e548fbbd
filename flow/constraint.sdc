# ----------------------------------------------------------------------------
# constraint.sdc   sequencer timing at 2 MHz
# ----------------------------------------------------------------------------

set clk_period 500.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Inputs and outputs
# ============================================================================

# EN is asynchronous. It reaches the flip-flops' reset pins and, through the
# enable gate, the GATE pin of the clock gate's latch. Its release is
# resynchronised by two flip-flops, and the state register and counter hold
# their reset values until the second one rises. A latch that catches EN
# rising at a CLK edge can give a runt or late gated edge, but it finds
# every flip-flop except the first synchroniser stage with D equal to Q, so
# no path from EN has a clock relation to meet.
set_false_path -from [get_ports en]

# ON, RST and READY are levels for the analog blocks, which sample none of
# them on CLK. A fifth of the period is kept for the wiring across the macro.
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {on rst ready}]
set_load 0.02 [get_ports {on rst ready}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk en}]
