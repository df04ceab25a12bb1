# tubsteerdac build and checks

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
SIGNOFF ?= signoff
TCLSH ?= tclsh
GNUPLOT ?= gnuplot
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STIMULUS := $(addprefix benches/stimulus/,superposition.spice linearity.spice settling.spice \
	convert.spice power.spice fullscale.spice sine_short.spice servo_loop.spice startup.spice)
LEAVES := $(filter-out dac_array,$(patsubst layout/%.tcl,%,$(wildcard layout/dac_*.tcl)))
LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,dac_array $(LEAVES)))
MERGED := $(addprefix build/extracted/,$(addsuffix .merged.spice,dac_array dac_bias dac_ota dac_clkbuf))
DRAWN := $(LAYOUTS) $(MERGED)
SINE_RUN := build/signoff/sine_short
SINE_LOG := build/sine_short.log
CONFIG_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

.PHONY: all stimulus sine check test signoff inputs crossings mismatch clean $(CONFIG_RUNS) signoff-tubsteerdac

all: stimulus doc/sine.png

stimulus: $(STIMULUS)

$(STIMULUS) &: scripts/stimulus.tcl scripts/sequences.tcl
	$(TCLSH) scripts/stimulus.tcl benches/stimulus

# run the main job, a short full-scale sine at tt on the core
sine: $(SINE_LOG)

$(SINE_LOG): $(STIMULUS) benches/sine_short.sp benches/bench.spice spice/*.spice $(DRAWN)
	$(SIGNOFF) sim signoff/tubsteerdac.toml sine_short --corner tt --out $(SINE_RUN) > $@.part
	mv $@.part $@
	cat $@

doc/sine.png: $(SINE_LOG) scripts/plot_sine.tcl
	$(TCLSH) scripts/plot_sine.tcl $(SINE_RUN)/spec $@ | $(GNUPLOT)

# draw every block and its picture, each leaf's picture whole
.PHONY: layout
layout: $(LAYOUTS) doc/layout_array.png $(addprefix doc/layout_,$(addsuffix .png,$(LEAVES)))

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/$*.tcl > build/layout/$*.log 2>&1 || { tail -5 build/layout/$*.log; exit 1; }
	grep '^$*:' build/layout/$*.log

doc/layout_array.png: build/layout/dac_array.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py build/layout/dac_array.gds $@

doc/layout_%.png: build/layout/%.gds layout/plot_block.py
	$(PYTHON_EXE) layout/plot_block.py $< $@

# extract a drawn block and merge its parallel fingers, which the whole DAC's benches simulate
# The ladder, latch and driver have no parallel fingers, so the whole DAC's benches take
# sign-off's own extraction of them.
build/extracted/%.merged.spice: build/layout/%.gds signoff/%.toml scripts/merge_fingers.tcl
	$(SIGNOFF) extract signoff/$*.toml $*
	$(TCLSH) scripts/merge_fingers.tcl build/extracted/$*.spice $@

test:
	$(TCLSH) tests/all.tcl

# build what every configuration reads, the front end's flow beside the rest
inputs:
	$(MAKE) -j 4 --no-print-directory stimulus $(DRAWN) frontend

# run the drawn blocks' own configurations beside the front end's flow, two cores each, and the
# whole DAC on every core once the flow is done, each line marked with its configuration
BLOCK_RUNS := $(filter-out signoff-tubsteerdac,$(CONFIG_RUNS))
signoff:
	$(MAKE) -j 4 --no-print-directory stimulus $(DRAWN)
	$(MAKE) -j $(words signoff-tubsteerdac $(BLOCK_RUNS)) --output-sync=line --no-print-directory \
		signoff-tubsteerdac $(BLOCK_RUNS)

$(BLOCK_RUNS): signoff-%:
	$(SIGNOFF) run signoff/$*.toml -j 2 2>&1 | sed -u 's/^/[$*] /'

signoff-tubsteerdac: frontend
	$(SIGNOFF) run signoff/tubsteerdac.toml 2>&1 | sed -u 's/^/[tubsteerdac] /'

# run the corner crossings outside the locked corners, which CI leaves out
crossings: inputs
	$(SIGNOFF) run crossings/tubsteerdac_crossings.toml $(CROSSINGS_FLAGS)

# run the mismatch samples beyond CI
mismatch: inputs
	$(SIGNOFF) run crossings/tubsteerdac_mismatch.toml $(MISMATCH_FLAGS)

check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# run the front end through the OpenROAD flow and write its netlist for SPICE
OPENROAD ?= openroad
export FLOW_HOME ?= /opt/orfs/flow
FRONTEND_RESULTS := build/frontend/results/sky130hd/dac_frontend/base
.PHONY: frontend
frontend: $(FRONTEND_RESULTS)/6_final.odb build/frontend/dac_frontend.spice

$(FRONTEND_RESULTS)/6_final.odb: rtl/dac_frontend.sv flow/config.mk flow/dac_frontend.sdc flow/post_cts.tcl flow/run.sh
	flow/run.sh

build/frontend/dac_frontend.spice: $(FRONTEND_RESULTS)/6_final.odb scripts/frontend_spice.tcl
	$(OPENROAD) -exit -no_init scripts/frontend_spice.tcl

# plot the datasheet's curves from the last make check
SIGNOFF_RUN ?= build/signoff/tubsteerdac
DATASHEET_PLOTS := doc/datasheet_linearity.png doc/datasheet_steps.png doc/datasheet_spectrum.png
.PHONY: datasheet $(DATASHEET_PLOTS)
datasheet: $(DATASHEET_PLOTS) doc/layout_array.png

doc/datasheet_linearity.png: scripts/plot_datasheet.tcl
	$(TCLSH) scripts/plot_datasheet.tcl linearity $(SIGNOFF_RUN) $@ | $(GNUPLOT)

doc/datasheet_steps.png: scripts/plot_datasheet.tcl
	$(TCLSH) scripts/plot_datasheet.tcl steps $(SIGNOFF_RUN) $@ ss_hot | $(GNUPLOT)

doc/datasheet_spectrum.png: scripts/plot_datasheet.tcl
	$(TCLSH) scripts/plot_datasheet.tcl spectrum $(SIGNOFF_RUN) $@ | $(GNUPLOT)
