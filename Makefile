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

$(CONVERT_RUN)/sim.log: stimulus benches/convert.sp benches/bench.spice spice/*.spice scripts/convert.tcl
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

signoff: stimulus build/layout/dac_array.gds
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# run the corner crossings outside the locked corners, which CI leaves out
crossings: stimulus build/layout/dac_array.gds
	$(SIGNOFF) run crossings/tubsteerdac_crossings.toml $(CROSSINGS_FLAGS)

# run the mismatch samples beyond CI
mismatch: stimulus build/layout/dac_array.gds
	$(SIGNOFF) run crossings/tubsteerdac_mismatch.toml $(MISMATCH_FLAGS)

check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
