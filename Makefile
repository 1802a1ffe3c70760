PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON := build/venv/bin/python
CELLS := track_hold ladder bias comparator clock_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER ?= typ
SEEDS ?= 10

.PHONY: all netlists venv plots sim mc trim dac-sweep wake-lead wake-plot crossings test layout layout-gds layout-png extract encoder-flow model datasheet results clean

all: netlists build/encoder.vvp build/model.vvp build/extracted/comparator.merged.spice

# leaf netlists
# xschem exits 0 even when it writes nothing, so the file is checked afterwards.
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) $<
	@test -s $@

# encoder
# d_cosim loads the design's single root module, so the wrapper is named as the top.
build/encoder.vvp: rtl/encoder.sv rtl/encoder_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s encoder_cosim -o $@ $^

# real-number model and its bench
build/model.vvp: model/flash_adc_model.sv model/model_bench.sv rtl/encoder.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s model_bench -o $@ $^

# python environment
venv: build/venv/.done

build/venv/.done: pyproject.toml
	python3 -m venv build/venv
	$(PYTHON) -m pip install -q -e '.[test]'
	@touch $@

# converter and slice runs
sim: all venv
	signoff sim signoff/virta.toml converter --corner $(CORNER)

mc: all venv
	signoff sim signoff/virta.toml trim --corner $(CORNER) --samples $(SEEDS)
	$(PYTHON) benches/mismatch_summary.py build/signoff/virta.sim.trim/spec/values.csv $(CORNER)

dac-sweep: all venv
	signoff sim benches/sweeps/dac_sweep.toml dac_sweep --corner $(CORNER) --samples 2

# wake lead of slice 1
# each signoff sim empties its folder, so the table and the transient's data are kept per corner.
WAKE_LEAD_RUN := build/signoff/wake_lead.sim.wake_lead/spec/wake_lead/$(CORNER)

wake-lead: all venv
	signoff sim benches/sweeps/wake_lead.toml wake_lead --corner $(CORNER)
	@mkdir -p build/wake_lead/$(CORNER)
	cp $(WAKE_LEAD_RUN)/command.log build/wake_lead/$(CORNER)/table.txt
	cp $(WAKE_LEAD_RUN)/transient/wake_transient.csv build/wake_lead/$(CORNER)/wake_transient.csv
	@cat build/wake_lead/$(CORNER)/table.txt

wake-plot: plots
	$(PYTHON) datasheet/wake_transient.py

crossings: all venv
	sh benches/crossings/run.sh

trim: mc
	$(PYTHON) benches/collect_codes.py build/signoff/virta.sim.trim/spec/trim build/trim/$(CORNER).csv

test: all venv
	$(PYTHON) -m pytest -q tests

# comparator slice layout
# Magic writes the generators' cells beside its output and exits 0 after a script error,
# so it runs in build/layout, and the log and the GDS are checked afterwards.
layout-gds: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/comparator.tcl </dev/null >magic.log 2>&1
	@if grep -q "^Error" $(@D)/magic.log; then grep "^Error" $(@D)/magic.log >&2; exit 1; fi
	@test -s $@

# extracted slice for the benches
# Magic lists every finger as a device of its own, which nearly doubled the converter's CPU time,
# so the parallel fingers are joined into devices of m copies, each copy with its own junctions.
extract: build/extracted/comparator.merged.spice

build/extracted/comparator.merged.spice: build/layout/comparator.gds build/netlist/comparator.spice build/netlist/bias.spice
	signoff extract signoff/comparator.toml comparator
	python3 layout/merge_fingers.py build/extracted/comparator.spice $@

layout: netlists layout-gds
	signoff run signoff/comparator.toml

layout-png: layout-gds
	klayout -zz -r layout/comparator_png.py -rd gds=build/layout/comparator.gds -rd png=doc/comparator_layout.png

# encoder's stock flow, into build/encoder_flow
encoder-flow: venv
	$(PYTHON) benches/encoder_flow.py

# model records at one corner
model: all venv
	signoff sim signoff/virta.toml model --corner $(CORNER)

# datasheet
# the rows come from the sign-off run collected under doc/results, and the plots from make sim and
# make model at typ, or from a whole sign-off run; make model runs first if neither has the model
MODEL_RESULTS := build/signoff/virta.sim.model/spec/model/typ/model_results.npz
SIM_RECORD := build/signoff/virta.sim.converter/spec/converter/typ/record.txt
SIGNOFF_MODEL := build/signoff/virta/spec/model/typ/model_results.npz
SIGNOFF_RECORD := build/signoff/virta/spec/converter/typ/record.txt

plots: build/venv/.plots

build/venv/.plots: build/venv/.done
	$(PYTHON) -m pip install -q -e '.[plots]'
	@touch $@

datasheet: all plots
	@test -f $(SIM_RECORD) -o -f $(SIGNOFF_RECORD) || { echo "make datasheet: run make sim CORNER=typ first" >&2; exit 1; }
	test -f $(MODEL_RESULTS) -o -f $(SIGNOFF_MODEL) || $(MAKE) model CORNER=typ
	$(PYTHON) datasheet/make_datasheet.py

results: venv
	$(PYTHON) datasheet/collect.py --run "$(RUN)"

clean:
	rm -rf build

.PHONY: regeneration latch-sweep

# StrongARM regeneration of slice 16 at one corner
regeneration: all venv
	signoff sim signoff/virta.toml regeneration --corner $(CORNER)

# LATCH sweep
# slice_step at every corner and the short converter run at typ, each with LATCH from 13.5 ns to 16 ns;
# each signoff sim empties its folder, so every log is copied out before the next
LATCH_SWEEP_RUN := build/signoff/latch_sweep.sim

latch-sweep: all venv
	@mkdir -p build/latch_sweep
	for corner in typ slow fast; do \
		signoff sim benches/sweeps/latch_sweep.toml latch_gain --corner $$corner || exit 1; \
		cp $(LATCH_SWEEP_RUN).latch_gain/spec/latch_gain/$$corner/command.log build/latch_sweep/gain_$$corner.txt; \
	done
	signoff sim benches/sweeps/latch_sweep.toml latch_power --corner typ
	cp $(LATCH_SWEEP_RUN).latch_power/spec/latch_power/typ/command.log build/latch_sweep/power_typ.txt
	$(PYTHON) benches/sweeps/latch_sweep.py table --folder build/latch_sweep > build/latch_sweep/table.md
	@cat build/latch_sweep/table.md
