# ==============================================================================
# Makefile                  netlists, logic build, tests and runs
# ==============================================================================

SHELL     := /bin/bash
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEMTCL := set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem
XSCHEM    := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEMTCL)'
XSCHEMLVS := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEMTCL); set lvs_ignore 1'

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

# ------------------------------------------------------------------------------
# Kit fragments
# ------------------------------------------------------------------------------

# Decks include these rather than naming the kit's files, so that a deck also
# runs by hand where the kit lives elsewhere. The sign-off drops both and
# supplies the models of its corner.
KIT := build/kit/models.spice build/kit/cells.spice

.PHONY: kit
kit: $(KIT)

build/kit/models.spice: FORCE
	@mkdir -p build/kit
	@echo '* models.spice  written by make from PDK_ROOT' > $@.new
	@echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' >> $@.new
	@cmp -s $@.new $@ && rm $@.new || mv $@.new $@

build/kit/cells.spice: FORCE
	@mkdir -p build/kit
	@echo '* cells.spice  written by make from PDK_ROOT' > $@.new
	@echo '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice' >> $@.new
	@cmp -s $@.new $@ && rm $@.new || mv $@.new $@

.PHONY: FORCE
FORCE:

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

.PHONY: all netlists
all: kit netlists

netlists: kit $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@test -s $@

build/xschem/amp.spice: xschem/ota.sch xschem/cmfb.sch

# ------------------------------------------------------------------------------
# LVS netlists
# ------------------------------------------------------------------------------

# The wire-load estimates carry lvs_ignore, so these leave them out, while the
# plain netlists above keep them for the schematic simulations.
LVS_NETLISTS := build/xschem/lvs/amp.spice

.PHONY: lvs-netlists
lvs-netlists: $(LVS_NETLISTS)

build/xschem/lvs/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem/lvs $(HOME)/.xschem
	$(XSCHEMLVS) -o build/xschem/lvs -N $*.spice $<
	@test -s $@

build/xschem/lvs/amp.spice: xschem/ota.sch xschem/cmfb.sch

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/amp.gds

# Magic writes the generated device cells beside the top cell, so it runs in
# a fresh output folder; stdin is closed so that a script error ends the run.
build/layout/amp.gds: layout/amp.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/amp.tcl \
	    < /dev/null > amp.log 2>&1
	@grep '^amp: DRC errors' build/layout/amp.log || (tail -20 build/layout/amp.log; false)
	@test -s $@

# picture for the docs, remade by hand after a layout change
doc/amp_layout.png: build/layout/amp.gds doc/amp_layout.py
	$(PYTHON_EXE) doc/amp_layout.py build/layout/amp.gds $@

# datasheet curves from the run folders of the last sign-off run, remade by
# hand; matplotlib comes from PyPI into a virtual environment under build/
PLOT_PYTHON := build/venv/bin/python

$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib numpy

.PHONY: plots
plots: $(PLOT_PYTHON)
	$(PLOT_PYTHON) doc/plots.py build/signoff/cyclic_adc/spec doc

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: rtl
all: rtl
rtl: build/rtl/sequencer.vvp build/rtl/sequencer_gates.spice

build/rtl/sequencer.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -s sequencer_cosim -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Sequencer as kit cells
# ------------------------------------------------------------------------------

KIT_CELLS     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_LIB       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
SYNTH_WORK    := build/rtl/orfs
SYNTH_NETLIST := $(SYNTH_WORK)/results/sky130hd/sequencer/base/1_2_yosys.v

# the module's ports bit by bit, in the order of the subcircuit's pins
SEQUENCER_PORTS := clk pd dec_high dec_low \
    run track_a sample_a amplify_a dac_pos_a dac_zero_a dac_neg_a \
    sample_b amplify_b dac_pos_b dac_zero_b dac_neg_b select_input select_input_b \
    dout[9] dout[8] dout[7] dout[6] dout[5] dout[4] dout[3] dout[2] dout[1] dout[0] \
    valid raw_high raw_low raw_valid

# synthesis step of the stock flow, with the flow bench's settings
$(SYNTH_NETLIST): rtl/sequencer.sv flow/config.mk flow/sequencer.sdc flow/orfs.sh
	bash flow/orfs.sh synth $(CURDIR)/$(SYNTH_WORK) $(CURDIR)/$(SYNTH_WORK)/synth.log
	@test -s $@

# the ports that drive MDAC switches, each of which must come from a flip-flop
CONTROL_PORTS := run track_a sample_a amplify_a dac_pos_a dac_zero_a dac_neg_a \
    sample_b amplify_b dac_pos_b dac_zero_b dac_neg_b select_input select_input_b

build/rtl/sequencer_gates.spice: $(SYNTH_NETLIST) scripts/verilog_spice.tcl scripts/registered_outputs.tcl
	tclsh scripts/verilog_spice.tcl $< $(KIT_CELLS) '$(SEQUENCER_PORTS)' $@
	tclsh scripts/registered_outputs.tcl $@ $(KIT_CELLS) '$(CONTROL_PORTS)' || { rm -f $@; false; }

# Liberty power of the same cells at the fast corners, scaled to 125 C for
# all cells and for the always-on ones, beside the header's off current
# from SPICE at ff_hot
LEAKAGE_WORK := build/leakage

.PHONY: leakage
leakage: $(SYNTH_NETLIST) kit
	@mkdir -p $(LEAKAGE_WORK)
	@for corner in ff_100C_1v95 ff_n40C_1v95; do \
	    LEAKAGE_LIB=$(KIT_LIB)/sky130_fd_sc_hd__$$corner.lib LEAKAGE_NETLIST=$(SYNTH_NETLIST) \
	        sta -no_init -exit scripts/leakage.tcl > $(LEAKAGE_WORK)/$$corner.log || exit 1; \
	    grep -v '^leakage:' $(LEAKAGE_WORK)/$$corner.log; \
	done
	set -o pipefail; signoff sim signoff/cyclic_adc.toml header_off --corner ff_hot \
	    --out $(LEAKAGE_WORK)/spice 2>&1 | tee $(LEAKAGE_WORK)/header_off.log
	tclsh scripts/leakage_fit.tcl $(LEAKAGE_WORK)/ff_n40C_1v95.log $(LEAKAGE_WORK)/ff_100C_1v95.log \
	    $(LEAKAGE_WORK)/header_off.log


# ------------------------------------------------------------------------------
# Power-up review run, outside CI
# ------------------------------------------------------------------------------

# A supply ramp with PD held high, then the first conversion against a
# settled one. POWER_UP_JOBS simulations run at once.
POWER_UP_CORNERS ?= ss_cold,ff_hot
POWER_UP_JOBS    ?= 2

.PHONY: power-up
power-up: build
	signoff sim signoff/cyclic_adc.toml power_up --corner $(POWER_UP_CORNERS) \
	    -j $(POWER_UP_JOBS) --out build/power_up

# ------------------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------------------

# Each block's shortest bench at the corners that cross the specification's
# ranges. CROSSING_JOBS simulations run at once.
CROSSING_CORNERS := ss_cold_rc_typ,ff_hot_1v62,ss_hot_1v62,ff_cold_1v98,sf_typ,fs_typ,ss_cold_rc_low,ff_hot_rc_high
CROSSING_BENCHES := settle loop gain comparator switch startup pd
CROSSING_JOBS    ?= 2

# The headroom at the top of the swing reads devices by their schematic
# names; the whole conversion runs at the two hot crossings at 1.62 V.
HEADROOM_CORNERS := ss_cold,ff_hot,ff_hot_1v62
CONVERT_CROSSINGS := ff_hot_1v62,ss_hot_1v62

.PHONY: crossings
crossings: build
	@mkdir -p build
	rm -rf build/crossings build/crossings_headroom build/crossings_convert
	set -o pipefail; signoff sim crossings/cyclic_adc.toml $(CROSSING_BENCHES) \
	    --corner $(CROSSING_CORNERS) -j $(CROSSING_JOBS) --out build/crossings \
	    2>&1 | tee build/crossings.log
	set -o pipefail; signoff sim crossings/cyclic_adc.toml headroom --schematic \
	    --corner $(HEADROOM_CORNERS) -j $(CROSSING_JOBS) --out build/crossings_headroom \
	    2>&1 | tee -a build/crossings.log
	set -o pipefail; signoff sim crossings/cyclic_adc.toml convert --samples 0 \
	    --corner $(CONVERT_CROSSINGS) -j $(CROSSING_JOBS) --out build/crossings_convert \
	    2>&1 | tee -a build/crossings.log
	tclsh scripts/crossings_tables.tcl build/crossings.log build/crossings/tables.rst

# ------------------------------------------------------------------------------
# Set-up, main job and tests
# ------------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup build convert unit test
setup:
	bash scripts/setup.sh

build: setup
	$(MAKE) netlists lvs-netlists layout rtl

# one whole conversion run at the typical corner, codes printed
convert: build
	signoff sim signoff/cyclic_adc.toml convert --corner tt

unit:
	tclsh tests/all.tcl

test: build
	tclsh tests/all.tcl
	@echo "== signoff/pending: rows, cells and faults not met or not built yet"
	@test -f signoff/pending && { grep -v -e '^#' -e '^$$' signoff/pending || echo '(none)'; }
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status
