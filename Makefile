PYTHON_BASE ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

CONFIG := signoff/integrator1.toml
PRIMITIVES := prim_nmos prim_pmos prim_taps prim_rppd prim_cmim

.PHONY: all venv schematic netlist layout build signoff sizing test clean

all: build signoff

# ENVIRONMENT
venv: $(VENV)/.stamp

$(VENV)/.stamp: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

# VIEWS
schematic: venv
	$(PYTHON) -m dufringsizer.schematic

netlist: venv
	$(PYTHON) -m dufringsizer.schematic --check --netlist

layout: venv
	$(PYTHON) -m dufringsizer.layout.testcells build
	$(PYTHON) -m dufringsizer.layout.ringamp --design design/integrator1.toml --out build/gds/ringamp.gds

build: netlist layout

# CHECKS
signoff: build
	signoff run $(CONFIG)

# DESIGN
sizing: venv
	$(PYTHON) -m dufringsizer.ringamp

test: venv
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
