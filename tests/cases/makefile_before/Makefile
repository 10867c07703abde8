# Makefile before the repair of the set-up commands, kept as a test case

PYTHON ?= python3
VENV := .venv
PY := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,$(PYTHON))

.PHONY: all setup size netlist bench layout signoff test clean

all: signoff

# Python environment
setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Sizing run on the design file, which rewrites designs/idtile/sizes.yaml
size: setup
	$(PY) -m anaprint.cli size

# Generated views
netlist:
	$(PY) -m anaprint.cli netlist

bench:
	$(PY) -m anaprint.cli bench

layout: netlist
	$(PY) -m anaprint.cli layout

# Sizing and sign-off of the shipped design
signoff: setup size bench layout
	signoff run signoff/idtile.toml

# Unit tests
test: setup netlist
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build
