# inswing: benches, tests and sign-off

PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/inswing.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include rtl/rtl.mk
include layout/layout.mk
include tb/tb.mk
include flow/flow.mk
include model/model.mk

.PHONY: all setup build pa test pytest signoff sizing records timer-held-high crossings datasheet-table ci-cpu clean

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

# The configurations run side by side (the core's own is short and mostly one thread), each into
# its own log, printed whole once both have ended; one that fails makes the target fail.
# Ten jobs on eight cores: with eight, each of a configuration's two faults reran its bench four
# corners at a time, and the fifth corner ran alone at the end of CI.
SIGNOFF_JOBS ?= 10

signoff: setup build
	@mkdir -p build/ci; status=0; pids=""; \
	for config in $(CONFIGS); do \
		signoff run -j $(SIGNOFF_JOBS) $$config > build/ci/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/ci/$$(basename $$config .toml).log; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# recorded runs that no row uses, for doc/recorded_runs.rst and the README: the carrier lost and
# restored in a packet (tt), a stuck carrier (every corner, at 2.0 V), the driver supply split
# by stage (tt), pa at 10 dB back-off (tt), and the core's currents for its current-density
# budget (ff_cold); device currents need the schematic netlist
records: setup build
	signoff sim $(CONFIG) carrier_gap --corner tt --out build/records/carrier_gap
	signoff sim $(CONFIG) limit_time --at vdrain=2.0 --out build/records/limit_time
	signoff sim $(CONFIG) driver_split --corner tt --schematic --out build/records/driver_split
	signoff sim $(CONFIG) pa --corner tt --at vdrain=0.54 --out build/records/backoff
	signoff sim signoff/inswing_core.toml core_currents --corner ff_cold --schematic --out build/records/core_currents

# the timer's output held high in a copy of the tree, so only the on-time limit ends the stuck pulse
TIMER_HELD_HIGH := build/records/timer_held_high

timer-held-high: setup build
	rm -rf $(TIMER_HELD_HIGH) && mkdir -p $(TIMER_HELD_HIGH)/tree/build
	git ls-files -z | xargs -0 cp --parents -t $(TIMER_HELD_HIGH)/tree
	cp -r build/layout build/extracted $(TIMER_HELD_HIGH)/tree/build/
	cd $(TIMER_HELD_HIGH)/tree && patch -p1 < $(CURDIR)/tests/cases/timer_held_high.patch
	cd $(TIMER_HELD_HIGH)/tree && signoff sim $(CONFIG) limit_time --at vdrain=2.0 -j 2 --out ../limit_time

# each block's shortest bench once at the crossings of the ranges, for doc/recorded_runs.rst
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ff_hot_high_passives,ff_cold_high_passives,ss_hot_low_passives,ss_cold_low_passives
CROSSING_BENCHES := receiver_loop receiver_duty level_shifter on_time_loop core vdd_absent sequencer_timing

crossings: setup build
	signoff sim records/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/records/crossings

# the datasheet's results table, from the figures of the last make signoff
datasheet-table:
	$(PYTHON) doc/results_table.py $(foreach config,$(CONFIGS),--config $(config)) \
		$(foreach config,$(CONFIGS),--values build/signoff/$(basename $(notdir $(config)))/spec/values.csv) \
		> doc/datasheet_results.rst.tmp
	mv doc/datasheet_results.rst.tmp doc/datasheet_results.rst

# CPU minutes of CI by bench: .ci/run with pidstat (sysstat) sampling every process once a
# second. pidstat sees the whole machine, so run it in a fresh clone on an otherwise idle machine.
ci-cpu:
	@command -v pidstat >/dev/null || { echo "ci-cpu: pidstat (sysstat) is not installed" >&2; exit 1; }
	@mkdir -p build/ci_cpu; \
	pidstat -u -h -l 1 > build/ci_cpu/pidstat.log & sampler=$$!; \
	status=0; .ci/run > build/ci_cpu/run.log 2>&1 || status=$$?; \
	kill $$sampler; tail -n 4 build/ci_cpu/run.log; \
	$(PYTHON) doc/cpu_table.py build/ci_cpu/pidstat.log || status=1; \
	exit $$status

# generated tables of the kit's devices, committed with their generator
sizing: setup
	$(VENV)/bin/python sizing/sweeps.py --corner tt --corner ss_hot --corner ss_cold --corner ff_hot --corner ff_cold

clean:
	rm -rf build
