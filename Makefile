CONFIG := signoff/frontend.toml
CONFIGS := signoff/oscillator_pair.toml signoff/frontend.toml
RECORDS := records/records.toml
JOBS ?= 3

# Every target runs in the project's own venv, built on first use from requirements.txt.
# The post scripts that signoff calls as python3 find it first on PATH.
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: venv test pytest signoff pending loop loop-typical loop-corners loop-overload lock model-blocks model-amplitude model-dc tables study study-lock headroom crossings layout

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# the README's test command: every step runs, and any failure fails it
test: venv
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest: venv
	$(PYTHON) -m pytest -q tests

# every configuration, the drawn core's first; both run even when the first fails
signoff: layout
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Full-length runs outside CI. records/records.toml lifts the bench limits. Each run takes
# one core; the times are for one run alone on this machine's cores.

# the whole loop at typical, one DC input (VIN in volts, default 0): about 45 minutes
VIN ?= 0.0
loop: layout
	signoff sim $(RECORDS) loop --corner tt --at vin=$(VIN)

# loop_typical's three inputs at typical, JOBS at a time: about 45 minutes with JOBS=3
loop-typical: layout
	signoff sim $(RECORDS) loop --corner tt --at vin=-0.015,0.0,0.015 -j $(JOBS)

# loop_density's two inputs at every corner, JOBS at a time: about 90 minutes with JOBS=3, 45 with JOBS=6
loop-corners: layout
	signoff sim $(RECORDS) loop --corner tt,ss_cold,ff_hot --at vin=-0.01,0.01 -j $(JOBS)

# the loop beyond full scale at typical, +-30 mV, JOBS at a time: about 60 minutes with JOBS=2
loop-overload: layout
	signoff sim $(RECORDS) loop --corner tt --at vin=-0.03,0.03 -j $(JOBS)

# the model bench's block runs at every corner, JOBS at a time: about 5 minutes with JOBS=3
MODEL_RUNS := build/model_records/blocks
model-blocks: layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j $(JOBS) --out $(MODEL_RUNS)

# SNDR and SFDR of the model against tone amplitude at every corner: about 10 minutes
model-amplitude: model-blocks
	$(PYTHON) -m model.records amplitude $(MODEL_RUNS)/spec/model/*/blocks/params.txt

# the model's density over +-20 mV in 0.1 mV steps at every corner, for stuck codes: about 10 minutes
model-dc: model-blocks
	$(PYTHON) -m model.records dc $(MODEL_RUNS)/spec/model/*/blocks/params.txt

# pull-in and step response of the phase lock at every corner: about 30 minutes with JOBS=3
lock: layout
	signoff sim $(RECORDS) phaselock --corner tt,ss_cold,ff_hot -j $(JOBS)

tables: venv
	$(PYTHON) -m tools.gmid
	$(PYTHON) -m tools.delay_table

# the free-running quantizer study: about 16 minutes
study: venv
	$(PYTHON) -m model.study

# the quantizer study with the phase lock, three processes (doc/quantizer.rst gives its run time)
study-lock: venv
	$(PYTHON) -m model.lock_study

# operating point and margins of bias and gm_stage (no row; figures go to doc/headroom.rst): a minute
headroom: layout
	for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) headroom --corner $$corner; done

# each block's shortest bench at the crossings of the ranges, two benches at a time
# (not run by CI; doc/crossings.csv): about two hours
crossings: layout
	$(PYTHON) -m tools.crossings

# the drawn oscillator core (build/layout/oscillator_pair.gds), read by both configurations
layout: venv
	$(PYTHON) layout/oscillator_pair.py
