PDK := ihp-sg13g2
export PDK
PYTHON ?= python3
CONFIG := signoff/rocca_tally.toml
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/spice/%.spice,$(CELLS))

.PHONY: all netlists rtl main check test signoff clean meas-sweep crossings layout layout-plot swap-stress steps trap
.DELETE_ON_ERROR:

all: netlists rtl main

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< >$(@D)/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

# Magic exits 0 after an error in its script, so a missing GDS is the failure
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout: build/layout/dac_array.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/$*.log 2>&1
	@test -s $@ || { echo "no GDS from $<, see $(@D)/$*.log"; exit 1; }

layout-plot: doc/dac_array_layout.png

doc/dac_array_layout.png: build/layout/dac_array.gds layout/plot_layout.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< $@

rtl: build/rtl/seq.vvp

build/rtl/seq.vvp: rtl/seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# every bench simulates the extracted array, so the main run needs its layout
main: netlists rtl layout
	signoff sim $(CONFIG) modulator --corner tt

test:
	$(PYTHON) -m pytest -q tests

# the crossings run outside the sign-off corners and are no part of make signoff
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))

signoff: netlists rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: netlists rtl test signoff

# Every unit counted at each corner and mismatch sample, then unit p0 of tt sample 1
# counted again with the clock free through its whole ramp. The free run takes about
# an hour, longer than signoff allows a bench, so it runs from that sample's files.
MEAS_CORNERS ?= ss_cold ss_hot ff_hot tt
MEAS_SWEEP := build/meas_sweep
MEAS_RUNS := build/signoff/rocca_tally.sim.meas/spec/meas
# one ngspice run at a time unless asked for more
MEAS_JOBS ?= 1

meas-sweep: netlists
	@rm -rf $(MEAS_SWEEP) && mkdir -p $(MEAS_SWEEP)/free
	@status=0; \
	for corner in $(MEAS_CORNERS); do \
		MEAS_UNITS=all signoff sim $(CONFIG) meas --corner $$corner --samples 3 -j $(MEAS_JOBS) \
			>$(MEAS_SWEEP)/$$corner.txt 2>&1 || status=1; \
	done; \
	cp $(MEAS_RUNS)/tt_sample_1/header.spice $(MEAS_RUNS)/tt_sample_1/cells.spice $(MEAS_SWEEP)/free/ || status=1; \
	SIGNOFF_HEADER=$(CURDIR)/$(MEAS_SWEEP)/free/header.spice SIGNOFF_NETLIST=$(CURDIR)/$(MEAS_SWEEP)/free/cells.spice \
		SIGNOFF_DIR=$(CURDIR)/$(MEAS_SWEEP)/free SIGNOFF_CORNER=tt MEAS_FREE=p0 \
		$(PYTHON) benches/meas.py >$(MEAS_SWEEP)/free_tt_sample_1.txt 2>&1 || status=1; \
	for name in $(MEAS_CORNERS) free_tt_sample_1; do \
		echo "== $$name"; cat $(MEAS_SWEEP)/$$name.txt; \
	done >build/meas_sweep.txt; \
	cat build/meas_sweep.txt; exit $$status

# Block decks once at each crossing of the specification's ranges outside the sign-off
# corners, two ngspice runs at a time, judged against the rows of $(CONFIG).
CROSSINGS := signoff/crossings.toml
CROSSING_CORNERS := ff_hot_low,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := ota_psrr settle ota_loop boost comparator clkgen leak isrc
CROSSING_JOBS ?= 2

crossings: netlists
	@mkdir -p build
	@status=0; \
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(CROSSING_JOBS) --out build/crossings \
		>build/crossings.log 2>&1 || status=1; \
	$(PYTHON) benches/crossings.py --config $(CROSSINGS) --rows $(CONFIG) --stdout build/crossings.log \
		--runs build/crossings --out build/crossings.txt || status=1; \
	exit $$status

# The whole circuit with the spare swapped in and out (two unit returns, an abort and RST_N in
# phase 2) against the same run with frozen selects, at three corners side by side.
SWAP_CORNERS ?= tt,ss_cold,ff_hot

swap-stress: netlists rtl layout
	@mkdir -p build
	signoff sim $(CONFIG) swap_stress --corner $(SWAP_CORNERS) -j 3 >build/swap_stress.txt 2>&1; \
		status=$$?; cat build/swap_stress.txt; exit $$status

# Every corner's whole circuit once more for 100 clocks under another step sequence (reltol
# 1.5e-3, clock 0.3 ns later), beside the default one of sign-off.
STEP_CORNERS ?= tt,ss_cold,ss_hot,ff_hot
STEP_JOBS ?= 4

steps: netlists rtl layout
	@mkdir -p build
	MODULATOR_CLOCKS=100 MODULATOR_STEPS=perturbed signoff sim $(CONFIG) modulator --corner $(STEP_CORNERS) \
		-j $(STEP_JOBS) --out build/steps >build/steps.txt 2>&1; status=$$?; cat build/steps.txt; exit $$status

# A deck under a floating-point trap on invalid operations, which names the device whose model
# first returns NaN and its terminal voltages: make trap DECK=build/.../normal.sp
build/fptrap.so: benches/fptrap.c
	@mkdir -p $(@D)
	$(CC) -O2 -Wall -fPIC -shared -o $@ $< -ldl -lm

trap: build/fptrap.so
	@test -n "$(DECK)" -a -f "$(DECK)" || { echo "make trap DECK=path/to/deck.sp"; exit 1; }
	cd $(dir $(DECK)) && LD_PRELOAD=$(CURDIR)/build/fptrap.so ngspice -b $(notdir $(DECK)) \
		>$(basename $(notdir $(DECK))).trap.log 2>&1; \
		grep '^fptrap' $(basename $(notdir $(DECK))).trap.log; echo "log: $(dir $(DECK))$(basename $(notdir $(DECK))).trap.log"

clean:
	rm -rf build
