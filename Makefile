# inswing: benches, tests and sign-off

PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/inswing.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include rtl/rtl.mk
include layout/layout.mk

.PHONY: all setup build pa test pytest signoff sizing records crossings clean

all: build

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

build: sequencer layout

# main bench at typical
pa: setup build
	signoff sim $(CONFIG) pa --corner tt

# everything that CI runs
test: pytest signoff

pytest: setup
	$(VENV)/bin/python -m pytest -q tests

signoff: setup build
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# recorded runs at tt that no row uses, for doc/recorded_runs.rst and the README: the carrier lost
# and restored in a packet, and the driver supply split by stage (device currents need --schematic)
RECORDS := carrier_gap
RECORDS_SCHEMATIC := driver_split

records: setup build
	@for bench in $(RECORDS); do \
		signoff sim $(CONFIG) $$bench --corner tt --out build/records/$$bench || exit 1; \
	done
	@for bench in $(RECORDS_SCHEMATIC); do \
		signoff sim $(CONFIG) $$bench --corner tt --schematic --out build/records/$$bench || exit 1; \
	done

# each block's shortest bench once at the crossings of the ranges, for doc/recorded_runs.rst
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ff_hot_high_passives,ff_cold_high_passives,ss_hot_low_passives,ss_cold_low_passives
CROSSING_BENCHES := receiver_loop receiver_duty level_shifter on_time_loop core vdd_absent sequencer_timing

crossings: setup build
	signoff sim records/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/records/crossings

# generated tables of the kit's devices, committed with their generator
sizing: setup
	$(VENV)/bin/python sizing/sweeps.py --corner tt --corner ss_hot --corner ss_cold --corner ff_hot --corner ff_cold

clean:
	rm -rf build
