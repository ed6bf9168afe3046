PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
ALDER := $(PY) -m alder
CONFIG ?= signoff/alder.toml

.PHONY: all venv netlists fidelity corners leakage capacitance lib check report commit-lib signoff test clean

all: lib check report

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
