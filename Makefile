# ----------------------------------------------------------------------------
# Makefile   build, simulation and test targets of birch-lowpass
# ----------------------------------------------------------------------------

CORNER  ?= tt
CONFIG  := signoff/birch_lowpass.toml
PYTHON  ?= python3
JOBS    ?= 3

# short corner names, so that CORNER=ss and CORNER=ff work too
corner_ss := ss_1v08_m20c
corner_ff := ff_1v32_85c
CORNER_NAME := $(or $(corner_$(CORNER)),$(CORNER))

.PHONY: all setup build size sequencer sequencer-update cosim bench layout sim test signoff crossings perturb clean datasheet flow sequencer-bench model thd-check

all: build

build: setup sequencer cosim bench layout

# ============================================================================
# Python packages
# ============================================================================

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build
	touch $@

# ============================================================================
# OTA sizing
# ============================================================================

size: setup
	$(PYTHON) -m birch.sizing --corner $(CORNER_NAME) --out build/sizing

# ============================================================================
# Sequencer netlist
# ============================================================================

# The build writes build/sequencer/sequencer.spice; signoff's rebuilt check
# compares it with the committed cells/sequencer.spice, which the decks
# include. After a change to the RTL, run make sequencer-update and commit.

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.v: rtl/sequencer.sv tools/synth_sequencer.tcl
	mkdir -p build/sequencer
	TMPDIR=/tmp yosys -q -l build/sequencer/synth.log -c tools/synth_sequencer.tcl

build/sequencer/sequencer.spice: build/sequencer/sequencer.v tools/spice_from_netlist.py
	$(PYTHON) tools/spice_from_netlist.py $< $@

sequencer-update: build/sequencer/sequencer.spice
	cp $< cells/sequencer.spice

# ============================================================================
# Sequencer logic for d_cosim
# ============================================================================

# The whole-macro decks run the synthesised netlist in Icarus inside ngspice
# (benches/sequencer_cosim.spice). The wrapper comes first, so its timescale
# holds for the netlist too. iverilog's notes on the cells' specify blocks go
# to the log.

CELL_VERILOG  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
COSIM_IMAGE   ?= build/cosim/sequencer
COSIM_NETLIST ?= build/sequencer/sequencer.v
COSIM_SOURCES := benches/sequencer_cosim.v $(COSIM_NETLIST) \
                 $(CELL_VERILOG)/sg13g2_udp.v $(CELL_VERILOG)/sg13g2_stdcell.v

cosim: $(COSIM_IMAGE)

$(COSIM_IMAGE): $(COSIM_SOURCES)
	mkdir -p $(dir $@)
	rm -f $@
	iverilog -g2012 -s sequencer_cosim -o $@ $(COSIM_SOURCES) > $@.log 2>&1 \
	  || { tail -20 $@.log; rm -f $@; exit 1; }

# ============================================================================
# Bench netlists
# ============================================================================

bench: build/bench/biquad_probed.spice

build/bench/biquad_probed.spice: cells/biquad.spice tools/probe_biquad.py
	$(PYTHON) tools/probe_biquad.py $< $@

# ============================================================================
# Layout
# ============================================================================

# Magic draws each leaf from the kit's generators; extblock.py adds the
# EXTBlock that Magic leaves out over every rppd (the count each leaf must
# have), and plot_layout.py renders doc/LEAF_layout.png.

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES   := ota clockgen bias network
LAYOUTS   = $(LEAVES:%=build/layout/%.gds)

# EXTBlock shapes of each leaf, one for each rppd cell that Magic generates;
# the bias draws its four segments from one cell
rppd_ota      := 1
rppd_clockgen := 0
rppd_bias     := 1
rppd_network  := 0

# the clock generator's script reads its sizes from the schematic
build/layout/clockgen.gds: cells/clockgen.spice

layout: setup $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py layout/plot_layout.py
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl > build/layout/$*.magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.magic.log; echo "make layout: Magic wrote no $@"; exit 1; }
	$(PYTHON) layout/extblock.py $@ $(rppd_$*)
	$(PYTHON) layout/plot_layout.py $@ doc/$*_layout.png

# ============================================================================
# Datasheet
# ============================================================================

# Reads the last whole sign-off run in build/signoff and stops if it is
# missing, partial or made from other files than the checkout.
datasheet: setup
	$(PYTHON) tools/datasheet.py

# ============================================================================
# Sequencer logic
# ============================================================================

# Icarus benches of the RTL and its netlist, and the stock OpenROAD flow;
# each prints the figures that signoff judges.
sequencer-bench:
	$(PYTHON) -m birch.sequencer_bench

flow:
	bash flow/run_flow.sh

# ============================================================================
# Behavioural model
# ============================================================================

# Block simulations, a transistor response run and the model at one corner
model: setup layout
	signoff sim $(CONFIG) model --corner $(CORNER_NAME) --out build/model/$(CORNER_NAME)

# Transistor tone runs of the core at tt and ss_1v08_m20c, side by side,
# against the harmonics of the model; outside CI, about 15 minutes. Run
# make model at both corners first.
THD_CONFIG := benches/model/thd_check.toml

thd-check: setup layout
	signoff sim $(THD_CONFIG) thd_check --corner tt --out build/thd_check/tt & typical=$$!; \
	signoff sim $(THD_CONFIG) thd_check --corner ss_1v08_m20c --out build/thd_check/ss_1v08_m20c & slow=$$!; \
	wait $$typical && wait $$slow
	$(PYTHON) -m birch.thd_check --compare build/thd_check build/model tt ss_1v08_m20c

# ============================================================================
# Simulation and tests
# ============================================================================

sim: build
	signoff sim $(CONFIG) response function --corner $(CORNER_NAME)

# The project's own LU.b and wide-metal spacing measurement of every leaf
rules: layout
	for gds in $(LAYOUTS); do $(PYTHON) tools/layout_rules.py --strict $$gds || exit 1; done

test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rules

signoff: build
	signoff run $(CONFIG)

# Block benches at the corner crossings, outside CI; writes doc/crossings.rst
crossings: build
	$(PYTHON) tools/crossings.py --jobs $(JOBS)

# Whole-macro benches with EN moved and toggled, outside CI; writes doc/perturbation.rst
perturb: setup
	$(PYTHON) tools/perturb.py --jobs $(JOBS)

clean:
	rm -rf build
