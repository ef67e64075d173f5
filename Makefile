# piecewise_band_sizer build

PYTHON ?= python3
VENV = .venv
SPEC = specs/embedded_amp.yaml
# Run the package from src/, so a patched copy of the project runs its own code
TOOL = PYTHONPATH=src $(VENV)/bin/python -m piecewise_band_sizer.cli
STAMP = $(VENV)/.installed

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

# Targets run one after another in the order they are listed
.NOTPARALLEL:

.PHONY: all views size netlist rebuilt layout lef guard-ring wide-space stubs signoff datasheet crosscheck qcheck derivation worked-example unit test parasitics parasitics-check clean

all: views rebuilt guard-ring wide-space stubs parasitics-check signoff datasheet

# Python environment
$(STAMP): pyproject.toml
	@echo "== installing piecewise_band_sizer into $(VENV)"
	test -x $(VENV)/bin/python || $(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

# Views
views: size netlist layout

size: $(STAMP)
	@echo "== sizing from $(SPEC)"
	$(TOOL) size $(SPEC)

netlist: $(STAMP)
	@echo "== writing cells and testbenches"
	$(TOOL) netlist $(SPEC)

layout: $(STAMP)
	@echo "== laying out build/gds/embedded_amp.gds"
	$(TOOL) layout $(SPEC)

# Copy the abstract that `layout` wrote into the committed view
lef: layout
	@echo "== committing the LEF view lef/embedded_amp.lef"
	mkdir -p lef
	cp build/lef/embedded_amp.lef lef/embedded_amp.lef

guard-ring: $(STAMP)
	@echo "== checking the guard ring around the input pair"
	PYTHONPATH=src $(VENV)/bin/python -m piecewise_band_sizer.layout.guard_ring build/gds/embedded_amp.gds build/layout/embedded_amp_devices.json

# The kit's KLayout deck, which signoff's drc check runs, does not report two wide lines closer than
# Mn.e allows, so this check of M1.e, M1.f, Mn.e and Mn.f on the flattened layout stands in for those rules
KIT_RULES = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
wide-space:
	@echo "== checking the space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f)"
	klayout -zz -rd gds=build/gds/embedded_amp.gds -rd rules=$(KIT_RULES) -r src/piecewise_band_sizer/layout/wide_space.py

# Magic gives the wires to an npn13G2 no resistance, so this check bounds them from the geometry
stubs: $(STAMP)
	@echo "== checking the route resistance from each npn13G2 terminal to its net's label"
	PYTHONPATH=src $(VENV)/bin/python -m piecewise_band_sizer.layout.stubs build/gds/embedded_amp.gds build/layout/embedded_amp_devices.json sizing/embedded_amp.yaml

# Views rebuilt from source beside the committed ones, which signoff compares
rebuilt: $(STAMP)
	@echo "== rebuilding the sizing view under build/rebuilt, and the cell and benches from it"
	$(TOOL) size $(SPEC) --out build/rebuilt/sizing/embedded_amp.yaml
	$(TOOL) netlist $(SPEC) --sizing build/rebuilt/sizing/embedded_amp.yaml --root build/rebuilt

parasitics: $(STAMP)
	@echo "== refreshing parasitics from a fresh extraction"
	$(TOOL) parasitics $(SPEC)

parasitics-check: $(STAMP)
	@echo "== comparing the committed parasitics with a fresh extraction"
	$(TOOL) parasitics $(SPEC) --check

# Corner table: every corner, temperature and supply, and a spot check of it against fresh runs
.PHONY: corners corners-check
corners: $(STAMP)
	@echo "== writing specs/embedded_amp_corners.csv from the committed sizing"
	$(TOOL) corners $(SPEC)

corners-check: $(STAMP)
	@echo "== comparing specs/embedded_amp_corners.csv with fresh runs at typ 27 C and slow and fast at -40 and 125 C"
	$(TOOL) corners $(SPEC) --check

# Sign-off
signoff:
	@echo "== signoff run signoff/embedded_amp.toml"
	mkdir -p build
	signoff run signoff/embedded_amp.toml 2>&1 | tee build/signoff.txt

# Datasheet from the last sign-off run
# A SIGNOFF FAIL exits 1, so make stops before this target and no datasheet is written from it
datasheet: $(STAMP)
	@echo "== writing doc/embedded_amp_datasheet.md from build/signoff/embedded_amp"
	$(TOOL) report $(SPEC)

# Second method for each bench figure on the last sign-off run's netlist
crosscheck: $(STAMP)
	@echo "== checking the bench figures with a second method, doc/crosscheck.md"
	$(TOOL) crosscheck $(SPEC)

# Cost of the last sign-off run from its folders; signoff records no core count, so give the run's as SIGNOFF_CORES
.PHONY: signoff-time
signoff-time: $(STAMP)
	@echo "== writing doc/signoff_time.md from build/signoff/embedded_amp and build/signoff.txt"
	$(TOOL) signoff-time $(SPEC) $(if $(SIGNOFF_CORES),--cores $(SIGNOFF_CORES))

# Operating points at 125 C on reorderings of the last sign-off run's extracted netlist
.PHONY: op-study
op-study: $(STAMP)
	@echo "== counting the operating points at 125 C that each method finds, doc/op_study.md"
	$(TOOL) op-study $(SPEC)

# One sizing beside a brute-force grid over the same corners, doc/sizing_benchmark.md; not part of test
.PHONY: benchmark
benchmark: $(STAMP)
	@echo "== sizing once and searching a brute-force grid, doc/sizing_benchmark.md"
	$(TOOL) benchmark $(SPEC)

# Study
qcheck: $(STAMP)
	@echo "== comparing the poles and Q predicted from the specification with the fit of the sized circuit"
	$(TOOL) qcheck $(SPEC)

derivation: $(STAMP)
	@echo "== writing doc/derivation.md from the gain-cell testbench and the thermal comparison"
	$(TOOL) derivation $(SPEC)

worked-example: $(STAMP)
	@echo "== writing doc/worked_example.md"
	$(TOOL) worked-example

# Tests
unit: $(STAMP)
	@echo "== unit tests"
	$(VENV)/bin/python -m pytest -q tests

test: unit rebuilt layout guard-ring wide-space stubs parasitics-check corners-check qcheck signoff

clean:
	@echo "== removing build output"
	rm -rf build spec .pytest_cache src/*.egg-info
	find . -path ./$(VENV) -prune -o -name __pycache__ -type d -exec rm -rf {} +
