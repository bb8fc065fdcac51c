PDK := ihp-sg13g2
export PDK
PYTHON ?= python3
CONFIG := signoff/rocca_tally.toml
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/spice/%.spice,$(CELLS))

.PHONY: all netlists rtl main check test signoff clean
.DELETE_ON_ERROR:

all: netlists rtl main

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< >$(@D)/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

rtl: build/rtl/seq.vvp

build/rtl/seq.vvp: rtl/seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

main: netlists rtl
	signoff sim $(CONFIG) modulator --corner tt

test:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: netlists rtl test signoff

clean:
	rm -rf build
