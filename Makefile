PYTHON ?= python3
CONFIG := signoff/rail_monitor.toml
RUNS := build/runs

.PHONY: all check test ramp tables clean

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

# subthreshold tables of the kit devices (generated, committed under doc/tables)
tables:
	mkdir -p doc/tables
	$(PYTHON) scripts/device_tables.py --process tt --temp 27 --out doc/tables/tt_27.txt
	$(PYTHON) scripts/device_tables.py --process ss --temp 0 --out doc/tables/ss_0.txt
	$(PYTHON) scripts/device_tables.py --process ff --temp 70 --out doc/tables/ff_70.txt

clean:
	rm -rf build
