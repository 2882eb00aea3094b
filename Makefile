PYTHON_BASE ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

CONFIG := signoff/integrator1.toml
PRIMITIVES := prim_nmos prim_pmos prim_taps prim_rppd prim_cmim

.PHONY: all venv model coefficients model-report model-benchmark schematic netlist layout build signoff \
        sizing sizing-figure cmfb-noise clocked-steps budget ktc-check budget-trnoise amplifier-line clocked-noise \
        budget-report test clean

all: build signoff

# ENVIRONMENT
venv: $(VENV)/.stamp

$(VENV)/.stamp: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

# LOOP MODEL
model: venv
	$(PYTHON) -m dufringsizer.cli model

coefficients: venv
	$(PYTHON) -m dufringsizer.cli coefficients --write

model-report: venv
	$(PYTHON) -m dufringsizer.model.report

model-benchmark: venv
	$(PYTHON) -m dufringsizer.model.benchmark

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

sizing-figure: venv
	$(PYTHON) -m dufringsizer.ringamp_figure

cmfb-noise: netlist
	$(PYTHON) -m dufringsizer.ringamp --cmfb-noise

clocked-steps: venv
	$(PYTHON) -m dufringsizer.clocked --write-steps

# NOISE BUDGET
# A budget that misses the noise row exits 1 with its sizes written, and one that cannot run exits 2.
budget: netlist
	$(PYTHON) -m dufringsizer.cli budget || test $$? -eq 1
	$(PYTHON) -m dufringsizer.schematic

ktc-check: venv
	$(PYTHON) -m dufringsizer.budget.ktc

# A check outside its tolerance exits 1 with its figure recorded, and one that cannot run exits 2,
# so only the second stops the target.
budget-trnoise: netlist
	rm -f build/budget/trnoise_*.json
	$(PYTHON) -m dufringsizer.budget.trnoise --points tt_27 ss_m40 --seeds 256 || test $$? -eq 1
	$(PYTHON) -m dufringsizer.budget.trnoise --points tt_27 --seeds 256 --first-seed 257 || test $$? -eq 1
	for source in cs cu cp core; do \
	  $(PYTHON) -m dufringsizer.budget.trnoise --points tt_27 --seeds 128 --only $$source || test $$? -eq 1 || exit 1; \
	done

# The one-cycle transient of the core source alone against the tool's amplifier line at the eleven sizing
# points, and the clocked runs at tt, 27 C and the worst noise point; a miss exits 1 with its figures recorded.
amplifier-line: netlist
	$(PYTHON) -m dufringsizer.budget.trnoise --line-check --seeds 128 --points tt_m40 tt_27 tt_125 ss_m40 ss_27 \
	  ss_125 ff_m40 ff_27 ff_125 ss_resbcs_m40 ff_reswcs_125 || test $$? -eq 1

clocked-noise: netlist
	rm -f build/budget/clocked_*.json
	$(PYTHON) -m dufringsizer.budget.trnoise --clocked --seeds 16 --points tt_27 ss_m40

budget-report: venv
	$(PYTHON) -m dufringsizer.budget.figures

test: netlist
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
