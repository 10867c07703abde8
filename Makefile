# anaprint-sizer build

PYTHON ?= python3
VENV := .venv
PY := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,$(PYTHON))

.PHONY: all setup netlist bench layout signoff test clean

all: signoff

# Python environment
setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Generated views
netlist:
	$(PY) -m anaprint.cli netlist

bench:
	$(PY) -m anaprint.cli bench

layout: netlist
	$(PY) -m anaprint.cli layout

# Sign-off of the shipped design
signoff: setup bench layout
	signoff run signoff/idtile.toml

# Unit tests
test: setup netlist
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build
