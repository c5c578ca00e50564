PYTHON ?= python3
CONFIG := signoff/rail_monitor.toml

.PHONY: all check test ramp blocks tables layout clean

all: test

# README's test command: pytest, then signoff run whole on each configuration
check:
	mkdir -p build
	scripts/check.sh

test:
	$(PYTHON) -m pytest -q tests

# main job: the typical ramp, printing its trigger
ramp:
	signoff sim $(CONFIG) ramp --corner tt --samples 0

# block benches at tt and 27 C, by hand, each in a run folder of its own
BLOCKS := stack_detector n_detector restoring_detector
blocks:
	mkdir -p build/blocks
	for block in $(BLOCKS); do \
		$(PYTHON) scripts/block_sim.py benches/blocks/$$block.sp --dir build/blocks/$$block > build/blocks/$$block.out || exit 1; \
		grep -E '^[a-z_0-9]+ += ' build/blocks/$$block.out; \
	done

# subthreshold tables of the kit devices (generated, committed under doc/tables)
tables:
	mkdir -p doc/tables
	$(PYTHON) scripts/device_tables.py --process tt --temp 27 --out doc/tables/tt_27.txt
	$(PYTHON) scripts/device_tables.py --process ss --temp 0 --out doc/tables/ss_0.txt
	$(PYTHON) scripts/device_tables.py --process ff --temp 70 --out doc/tables/ff_70.txt

# drawn detector core; CELLS names the folder whose netlists give the device sizes
CELLS ?= cells
layout:
	$(PYTHON) layout/draw_core.py --cells $(CELLS) --out build/gds/detector_core.gds

clean:
	rm -rf build
