# ----------------------------------------------------------------------------
# synth_sequencer.tcl   sequencer synthesis to sg13g2 standard cells
# ----------------------------------------------------------------------------
# Run from the project root as yosys -c, with PDK_ROOT set and TMPDIR=/tmp.

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist build/sequencer/sequencer.v

# ============================================================================
# Elaboration
# ============================================================================

# Cell views give check the pin directions and the instantiated clock gate its ports
read_liberty -lib $liberty
read_slang rtl/sequencer.sv
hierarchy -check -top sequencer

# The Gray state code is kept as written, because the output decode relies on it
synth -top sequencer -flatten -nofsm

# ============================================================================
# Mapping
# ============================================================================

dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# ============================================================================
# Checks and output
# ============================================================================

check -assert -mapped
stat -liberty $liberty

file mkdir [file dirname $netlist]
write_verilog -noattr -noexpr $netlist
