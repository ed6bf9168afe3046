PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
ALDER := $(PY) -m alder
CONFIG ?= signoff/alder.toml

.PHONY: all venv netlists fidelity corners leakage capacitance second lib check report commit-lib signoff test clean \
	capacitance-full

all: lib check second report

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

# Pin capacitance of the full library alone, every holding state at every corner
capacitance-full: venv
	$(ALDER) --config signoff/alder_full.toml netlists
	$(ALDER) --config signoff/alder_full.toml capacitance
	$(ALDER) --config signoff/alder_full.toml capacitance-report

# LIBERTY
lib: fidelity leakage capacitance
	$(ALDER) --config $(CONFIG) lib

check: venv
	$(ALDER) --config $(CONFIG) check

report: venv
	$(ALDER) --config $(CONFIG) report

# The committed Liberty that sign-off compares with a fresh build
commit-lib: lib check
	$(ALDER) --config $(CONFIG) commit-lib

# SIGN-OFF
signoff: all
	signoff run $(CONFIG)

test: venv
	$(PY) -m pytest -q

clean:
	rm -rf build
