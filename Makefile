# anaprint-sizer build

PYTHON ?= python3
VENV := .venv
INSTALLED := $(VENV)/installed

# Name the environment's interpreter outright. A choice made when make reads this file would
# fall back to the machine's python3 on a fresh clone, before setup has made the environment.
PY := $(VENV)/bin/python

.PHONY: all setup size netlist bench vdsat layout guardring signoff idscan-second test clean

# Run the steps of one call in order, since the sizing run rewrites what the views are built from
.NOTPARALLEL:

all: signoff

# Python environment
setup: $(INSTALLED)

$(INSTALLED): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# Sizing run on the design file, which rewrites designs/idtile/sizes.yaml
size: $(INSTALLED)
	$(PY) -m anaprint.cli size

# Generated views
netlist: $(INSTALLED)
	$(PY) -m anaprint.cli netlist

bench: $(INSTALLED)
	$(PY) -m anaprint.cli bench

layout: netlist
	$(PY) -m anaprint.cli layout

# Guard-ring check of the comparator's built GDS
guardring: $(INSTALLED)
	$(PY) -m anaprint.guardring build/gds/idcomp.gds --cell idcomp

# VDSAT of the preamplifier at every corner and crossing, which the headroom bench reads
vdsat: netlist
	$(PY) -m anaprint.cli vdsat

# Sizing and sign-off of the shipped design
signoff: size bench vdsat layout
	signoff run signoff/idtile.toml

# Second simulation of the ID scan: the scan deck alone through signoff sim at tt, against the
# IDs that the last sign-off run's ID scan recorded there. signoff sim takes no single sample,
# so this runs seeds 1 and 2.
idscan-second: $(INSTALLED)
	signoff sim signoff/idtile.toml scan --corner tt --samples 2
	for seed in 1 2; do \
	    $(PY) -m anaprint.idscan --second build/signoff/idtile.sim.scan/spec/scan/tt_sample_$$seed/run.log \
	        --record build/signoff/idtile/spec/idscan/tt/ids.csv --seed $$seed || exit 1; \
	done

# Unit tests
test: netlist
	$(PY) -m pytest -q

clean:
	rm -rf build
