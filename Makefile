PYTHON ?= python3
VENV := .venv
RIFT := $(VENV)/bin/rift
TIMED := $(PYTHON) -m rift.timed
CORNERS := --corner tt --corner ss
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export OMP_NUM_THREADS := 1

.PHONY: all setup build study views unit signoff suite edff test clean

all: build study views

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(TIMED) setup -- sh -c '$(PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install --disable-pip-version-check --no-cache-dir -q -e ".[test]"'
	touch $@

build: setup
	$(TIMED) build -- $(RIFT) build $(CORNERS)

study: setup
	$(TIMED) study -- $(RIFT) xor-study --topologies cmos12,tg8,dpl10

views:
	$(RIFT) views

unit: setup
	$(TIMED) unit -- $(VENV)/bin/python -m pytest -q tests

signoff:
	$(TIMED) signoff -- signoff run signoff/rift.toml

suite: setup
	$(TIMED) suite -- $(RIFT) suite

# the runs of rs_edff_1 that signoff does not make, on the cell just extracted and characterised
edff: setup
	$(TIMED) edff-tt -- $(VENV)/bin/python benches/edff_runs.py build/extracted/rs_edff_1.spice build/char/tt/rs_edff_1/result.json --corner tt
	$(TIMED) edff-ss -- $(VENV)/bin/python benches/edff_runs.py build/extracted/rs_edff_1.spice build/char/ss/rs_edff_1/result.json --corner ss

test: unit build edff study signoff suite

clean:
	rm -rf build
