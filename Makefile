# tubsteerdac build and checks

SIGNOFF ?= signoff
TCLSH ?= tclsh
GNUPLOT ?= gnuplot
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STIMULUS := $(addprefix benches/stimulus/,superposition.spice linearity.spice settling.spice \
	convert.spice power.spice fullscale.spice servo_loop.spice startup.spice)
CONVERT_RUN := build/convert_tt

.PHONY: all stimulus convert check test signoff crossings mismatch clean

all: stimulus doc/convert.png

stimulus: $(STIMULUS)

$(STIMULUS) &: scripts/stimulus.tcl scripts/sequences.tcl
	$(TCLSH) scripts/stimulus.tcl benches/stimulus

# run the main job, the convert bench at tt
convert: $(CONVERT_RUN)/sim.log

$(CONVERT_RUN)/sim.log: stimulus benches/convert.sp benches/bench.spice spice/*.spice scripts/convert.tcl \
		build/frontend/dac_frontend.spice
	mkdir -p $(CONVERT_RUN)
	$(SIGNOFF) sim signoff/tubsteerdac.toml convert --corner tt > $@.part
	mv $@.part $@
	cat $@

doc/convert.png: $(CONVERT_RUN)/sim.log scripts/plot_convert.tcl
	$(TCLSH) scripts/plot_convert.tcl build/signoff/tubsteerdac.sim.convert/spec $@ | $(GNUPLOT)

# draw the unit cell array and its picture
.PHONY: layout
layout: build/layout/dac_array.gds doc/layout_array.png

build/layout/dac_array.gds: layout/dac_array.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/dac_array.tcl > build/layout/magic.log 2>&1 || { tail -5 build/layout/magic.log; exit 1; }
	grep '^dac_array:' build/layout/magic.log

doc/layout_array.png: build/layout/dac_array.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py build/layout/dac_array.gds $@

test:
	$(TCLSH) tests/all.tcl

signoff: stimulus build/layout/dac_array.gds frontend
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# run the corner crossings outside the locked corners, which CI leaves out
crossings: stimulus build/layout/dac_array.gds frontend
	$(SIGNOFF) run crossings/tubsteerdac_crossings.toml $(CROSSINGS_FLAGS)

# run the mismatch samples beyond CI
mismatch: stimulus build/layout/dac_array.gds frontend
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
