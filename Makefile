PYTHON ?= python3
CONFIG := signoff/rail_monitor.toml

.PHONY: all check test ramp blocks va_load crossings tables datasheet sweeps layout netlist model clean

all: test

# README's test command: pytest, then signoff run whole on each configuration
check: netlist model
	mkdir -p build
	scripts/check.sh

test:
	$(PYTHON) -m pytest -q tests

# main job: the typical ramp, printing its trigger
# A missed row still exits 0 here, because make check judges the rows; a run that printed no trigger fails.
ramp: netlist
	mkdir -p build
	signoff sim $(CONFIG) ramp --corner tt --samples 0 > build/ramp.out 2>&1; cat build/ramp.out
	grep -E '^ramp tt: trigger_v=[0-9.]+' build/ramp.out | sed -E 's/^ramp tt: (trigger_v=[0-9.]+).*/\1/'

# block benches at tt and 27 C, by hand, each in a run folder of its own
BLOCKS := stack_detector n_detector n_detector_release restoring_detector output_buffer
blocks:
	mkdir -p build/blocks
	for block in $(BLOCKS); do \
		$(PYTHON) scripts/block_sim.py benches/blocks/$$block.sp --dir build/blocks/$$block > build/blocks/$$block.out || exit 1; \
		grep -E '^[a-z_0-9]+ += ' build/blocks/$$block.out; \
	done

# capacitance of va just below the trip, by contributor, on the netlist that signs off
VA_LOAD_DIR ?= build/va_load
va_load: netlist
	mkdir -p $(VA_LOAD_DIR)
	for corner in "tt 27" "ss 0" "sf 27"; do \
		set -- $$corner; \
		$(PYTHON) scripts/node_capacitance.py $(NETLIST) --node va --process $$1 --temp $$2 --code 100 \
			--dir $(VA_LOAD_DIR)/$$1_$$2 > $(VA_LOAD_DIR)/$$1_$$2.out || exit 1; \
		cat $(VA_LOAD_DIR)/$$1_$$2.out; echo; \
	done

# the grid of 45 pairings and the fast power-downs at low passives outside CI, recorded in doc/crossings.rst with its misses
JOBS ?= 6
crossings: netlist
	$(PYTHON) scripts/crossings.py -j $(JOBS) --core $(NETLIST)

# subthreshold tables of the kit devices (generated, committed under doc/tables)
tables:
	mkdir -p doc/tables
	$(PYTHON) scripts/device_tables.py --process tt --temp 27 --out doc/tables/tt_27.txt
	$(PYTHON) scripts/device_tables.py --process ss --temp 0 --out doc/tables/ss_0.txt
	$(PYTHON) scripts/device_tables.py --process ff --temp 70 --out doc/tables/ff_70.txt

# datasheet tables and plots (doc/generated) from a finished sign-off run, outside make check
# DATASHEET_FLAGS=--no-model leaves out the model bench and doc/model_sweeps.csv for a run without them.
SIGNOFF_RUN ?= build/signoff/rail_monitor
datasheet:
	$(PYTHON) scripts/datasheet_plots.py $(SIGNOFF_RUN) $(DATASHEET_FLAGS)

# Verilog-A model, compiled by OpenVAF for ngspice
model: build/model/rail_monitor.osdi

build/model/rail_monitor.osdi: model/rail_monitor.va
	mkdir -p build/model
	openvaf $< -o $@

# model sweeps outside CI: the model bench fits at each corner, then the model alone is swept (doc/model_sweeps.*)
sweeps: netlist model
	mkdir -p build/sweeps
	# a missed model row still leaves its fit, since make check judges the rows; a corner without a fit fails below
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot,sf,fs --samples 0 -j 5 --out build/sweeps/fit > build/sweeps/fit.out 2>&1 \
		|| grep -E '^model ' build/sweeps/fit.out
	$(PYTHON) scripts/model_sweeps.py --fits build/sweeps/fit --corners tt ss_cold ff_hot sf fs --out doc/model_sweeps.csv

# drawn detector core; CELLS names the folder whose netlists give the device sizes
CELLS ?= cells
layout:
	$(PYTHON) layout/draw_core.py --cells $(CELLS) --out build/gds/detector_core.gds

# netlist that signs off: Magic's own, from the build-only configuration in layout/, less the
# substrate taps' diffusion that Magic lumps onto a PMOS terminal in another well
NETLIST := build/silicon/detector_core.spice
netlist: layout
	signoff extract layout/detector_core.toml
	$(PYTHON) scripts/substrate_taps.py --gds build/gds/detector_core.gds --netlist build/extracted/detector_core.spice --out $(NETLIST)

clean:
	rm -rf build
