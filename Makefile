PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# each report names the command that made it
ALDER := ALDER_RUN="$(strip make $(MAKECMDGOALS))" $(PY) -m alder
CONFIG ?= signoff/alder.toml

.PHONY: all venv netlists fidelity corners leakage capacitance second lib check report commit-lib signoff test clean \
	fine-step signoff-full downstream compare netlist-choice hold-benchmark arcs arc-fine-step dcalc pin-power \
	energy-closure dynamic-power

all: lib compare check dcalc arc-fine-step energy-closure netlist-choice second downstream dynamic-power report

# ENVIRONMENT
# The project runs from its root and is not installed, so a patched copy runs its own code
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PYTHON) -c "import tomllib; print('\n'.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))" > $(VENV)/requirements.txt
	$(PY) -m pip install --quiet --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@

venv: $(VENV)/installed

# CHARACTERISATION
netlists: venv
	$(ALDER) --config $(CONFIG) netlists

fidelity: netlists
	$(ALDER) --config $(CONFIG) fidelity

corners: venv
	$(ALDER) --config $(CONFIG) corners

leakage: netlists corners
	$(ALDER) --config $(CONFIG) leakage

capacitance: netlists
	$(ALDER) --config $(CONFIG) capacitance

# AC and constant-current drive against the charge method at one pin
second: capacitance
	$(ALDER) --config $(CONFIG) second

# One state of every kind at the scheme in use and at a 5 ps step throughout
fine-step: netlists
	$(ALDER) --config $(CONFIG) fine-step

# The first version of the hold beside the scheme in use, every state of
# DFFHQNx2_R and DHLx1_R at tt_0p70v_25c
hold-benchmark: netlists
	$(ALDER) --config $(CONFIG) hold-benchmark

# TIMING ARCS
# The cells of signoff/<configuration>.arcs.toml, on the grid of their shipped
# tables, with the unseen points that the file names
arcs: netlists
	$(ALDER) --config $(CONFIG) arcs

# Every input edge that moves no output, from each holding state, at the
# transitions of the shipped table
pin-power: netlists
	$(ALDER) --config $(CONFIG) pin-power

# The fastest grid point of every arc of one cell a kind at a 0.2 ps step
arc-fine-step: netlists
	$(ALDER) --config $(CONFIG) arc-fine-step

# LIBERTY
lib: fidelity leakage capacitance arcs pin-power
	$(ALDER) --config $(CONFIG) lib

check: venv
	$(ALDER) --config $(CONFIG) check

# OpenSTA's report_dcalc at one point a cell against our interpolation
dcalc: lib
	$(ALDER) --config $(CONFIG) dcalc

# Each edge of INVx1_R at 320 ps and its lightest load in a deck of its
# own, against the written internal_power (10%) and its VSS side (1%)
energy-closure: venv
	$(ALDER) --config $(CONFIG) energy-closure

# ICGx3 with CLK low, .op on the .cdl and the .sp copy, within 1%
netlist-choice: netlists
	$(ALDER) --config $(CONFIG) netlist-choice

# KIT COMPARISON
# Each state against the kit's when group of the same minterm at the shipped
# corners. lib already leaves out a flavour whose median misses at tt_0p70v_25c.
compare: venv
	$(ALDER) --config $(CONFIG) compare

# DOWNSTREAM
# Yosys maps shift16, a latch bank and a register bank onto each merged
# library and OpenSTA's report_power is compared with our states. The CI
# sample holds combinational cells in R only, and abc needs three classes.
DOWNSTREAM_FLAVOURS ?= R

downstream: venv
	$(ALDER) --config $(CONFIG) downstream --flavours $(DOWNSTREAM_FLAVOURS)
	$(ALDER) --config $(CONFIG) downstream-spice --flavours $(DOWNSTREAM_FLAVOURS)

# shift16 toggling every cycle on each library with arcs, OpenSTA's
# report_power against the whole netlist in ngspice (10%)
dynamic-power: venv
	$(ALDER) --config $(CONFIG) dynamic-power

report: venv
	$(ALDER) --config $(CONFIG) report
	$(ALDER) --config $(CONFIG) slow-states
	$(ALDER) --config $(CONFIG) off-current

# The committed Liberty that sign-off compares with a fresh build
commit-lib: lib check
	$(ALDER) --config $(CONFIG) commit-lib

# SIGN-OFF
signoff: all
	signoff run $(CONFIG)

# FULL LIBRARY
# Every cell of signoff/alder_full.toml at every corner of its limits, from
# nothing, in a build folder of its own so that the CI sample's merged files
# keep only the sample's cells
FULL_BUILD := build/full
FULL := --config signoff/alder_full.toml --netlists $(FULL_BUILD)/netlists --runs $(FULL_BUILD)/runs \
	--results $(FULL_BUILD)/results --lib $(FULL_BUILD)/lib --reports $(FULL_BUILD)/reports

signoff-full: venv
	rm -rf $(FULL_BUILD)
	mkdir -p $(FULL_BUILD)
	date +%s > $(FULL_BUILD)/started
	$(ALDER) $(FULL) netlists
	$(ALDER) $(FULL) fidelity
	$(ALDER) $(FULL) corners
	$(ALDER) $(FULL) leakage
	$(ALDER) $(FULL) capacitance
	$(ALDER) $(FULL) arcs
	$(ALDER) $(FULL) pin-power
	$(ALDER) $(FULL) lib
	$(ALDER) $(FULL) check
	$(ALDER) $(FULL) dcalc
	$(ALDER) $(FULL) arc-fine-step
	$(ALDER) $(FULL) netlist-choice
	$(ALDER) $(FULL) compare
	$(ALDER) $(FULL) slow-states
	$(ALDER) $(FULL) capacitance-report
	$(ALDER) $(FULL) capacitance-sweep
	$(ALDER) $(FULL) downstream; echo $$? > $(FULL_BUILD)/downstream.status
	$(ALDER) $(FULL) downstream-spice; echo $$? >> $(FULL_BUILD)/downstream.status
	signoff run signoff/alder_full.toml; echo $$? > $(FULL_BUILD)/signoff.status
	$(ALDER) $(FULL) full-report
	$(ALDER) $(FULL) timing-report
	! grep -qv '^0$$' $(FULL_BUILD)/downstream.status
	exit $$(cat $(FULL_BUILD)/signoff.status)

test: venv
	$(PY) -m pytest -q

clean:
	rm -rf build
