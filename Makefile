# ==============================================================================
# Makefile                  netlists, logic build, tests and runs
# ==============================================================================

SHELL     := /bin/bash
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM    := xschem -n -s -q -x --rcfile $(XSCHEMRC) \
             --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

.PHONY: all netlists
all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@test -s $@

build/xschem/amp.spice: xschem/ota.sch xschem/cmfb.sch

xschem/capset.sch: xschem/capset.tcl
	tclsh $<

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: rtl
all: rtl
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -s sequencer_cosim -o $@ $(RTL)

xschem/ota.sch xschem/cmfb.sch xschem/amp.sch xschem/ota.sym xschem/cmfb.sym &: xschem/amp_gen.py xschem/schlib.py
	python3 xschem/amp_gen.py

# ------------------------------------------------------------------------------
# Set-up, main job and tests
# ------------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup build convert unit test
setup:
	bash scripts/setup.sh

build: setup
	$(MAKE) netlists rtl

# one whole conversion run at the typical corner, codes printed
convert: build
	signoff sim signoff/cyclic_adc.toml convert --corner tt

unit:
	tclsh tests/all.tcl

test: build
	tclsh tests/all.tcl
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status
