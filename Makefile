PYTHON ?= python3
CONFIG := signoff/frontend.toml
CONFIGS := signoff/oscillator_pair.toml signoff/frontend.toml

.PHONY: test pytest signoff pending loop loop-corners lock tables study headroom crossings layout

# the README's test command: every step runs, and any failure fails it
test:
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, the drawn core's first; both run even when the first fails
signoff: layout
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# full-length loop and lock runs, outside CI (records/records.toml lifts the bench limits)
RECORDS := records/records.toml
JOBS ?= 3

# the whole loop at typical, at the DC inputs of loop_typical
loop:
	signoff sim $(RECORDS) loop --corner tt --at vin=-0.015,0.0,0.015 -j $(JOBS)

# loop_density's two inputs at every corner
loop-corners:
	signoff sim $(RECORDS) loop --corner tt,ss_cold,ff_hot --at vin=-0.01,0.01 -j $(JOBS)

# pull-in and step response of the phase lock at every corner
lock:
	signoff sim $(RECORDS) phaselock --corner tt,ss_cold,ff_hot -j $(JOBS)

tables:
	$(PYTHON) -m tools.gmid
	$(PYTHON) -m tools.delay_table

study:
	$(PYTHON) -m model.study

# the quantizer study with the phase lock, three processes (doc/quantizer.rst gives its run time)
.PHONY: study-lock
study-lock:
	$(PYTHON) -m model.lock_study

# operating point and margins of bias and gm_stage (no row; figures go to doc/headroom.rst)
headroom:
	for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) headroom --corner $$corner; done

# each block's shortest bench at the crossings of the ranges, two benches at a time (not run by CI; doc/crossings.csv)
crossings:
	$(PYTHON) -m tools.crossings

# the drawn oscillator core (build/layout/oscillator_pair.gds), read by both configurations
layout:
	$(PYTHON) layout/oscillator_pair.py
