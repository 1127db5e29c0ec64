# -----------------------------------------------------------------------------
# Makefile   Fouvo flow from the kit's files to sign-off
# -----------------------------------------------------------------------------

PYTHON      ?= .venv/bin/python
SHAPE       ?= octagon
GENERATIONS ?= 2000
SEED        ?= 1
STUDY_GENERATIONS ?= 100000
BUILD       ?= build
GMID_WORKERS ?= 2
VCO_WORKERS ?= 2

STACK  = $(BUILD)/kit/stack.json
BEST   = $(BUILD)/spiral/best.json
TANK   = $(BUILD)/spiral/tank.json
SIZES  = $(BUILD)/vco/sizes.json
PLOT   = $(BUILD)/spiral/tank.png
GMID   = $(BUILD)/gmid/index.json
VCO    = $(SIZES) $(BUILD)/vco/verdict.json
GDS    = $(BUILD)/gds/spiral.gds
GDS_GM = $(BUILD)/gds/vco_gm.gds
TECH   = $(wildcard tech/sg13g2/*)
NETS   = $(BUILD)/netlists/spiral.spice $(BUILD)/extracted/spiral.spice $(BUILD)/netlists/vco_core.spice
SOURCE = $(wildcard fouvo/*.py fouvo/*/*.py)

.PHONY: all venv stack search tank gmid size-vco netlists layout check test test-benches test-tool signoff study benchmark figures crossings clean

# A recipe that fails leaves no target behind with a new time stamp.
.DELETE_ON_ERROR:

all: stack search tank gmid size-vco netlists layout check

# -----------------------------------------------------------------------------
# Environment
# -----------------------------------------------------------------------------

venv: .venv/.installed

.venv/.installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/python -m pip install --quiet --upgrade pip
	.venv/bin/python -m pip install --quiet -e ".[test,plot]"
	touch $@

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

stack: $(STACK)
$(STACK): .venv/.installed $(SOURCE)
	$(PYTHON) -m fouvo stack --out $@

search: $(BEST)
$(BEST): $(STACK) targets/spiral.toml
	$(PYTHON) -m fouvo search --shape $(SHAPE) --generations $(GENERATIONS) --seed $(SEED) \
	    --stack $(STACK) --out $(dir $@)

tank: $(TANK) $(PLOT)
$(TANK) $(PLOT) &: $(BEST)
	$(PYTHON) -m fouvo tank --best $< --stack $(STACK) --out $(dir $(TANK))

gmid: $(GMID)
$(GMID): .venv/.installed fouvo/gmid.py fouvo/ngspice.py signoff/vco.limits.toml targets/vco.toml
	$(PYTHON) -m fouvo gmid --limits signoff/vco.limits.toml --targets targets/vco.toml \
	    --workers $(GMID_WORKERS) --out $(dir $@)

# one run writes sizes.json and verdict.json, so they are one grouped target
size-vco: $(VCO)
$(VCO) &: $(TANK) $(GMID) targets/vco.toml signoff/vco.limits.toml $(wildcard fouvo/vco/*.py)
	$(PYTHON) -m fouvo size-vco --tank $(TANK) --gmid $(dir $(GMID)) --targets targets/vco.toml \
	    --limits signoff/vco.limits.toml --workers $(VCO_WORKERS) --out $(dir $(firstword $(VCO)))

# One run writes every netlist, so they are one grouped target. It reads
# verdict.json beside sizes.json, so a damaged verdict.json is caught here.
netlists: $(NETS)
$(NETS) &: $(TANK) $(VCO) $(wildcard templates/*.j2)
	$(PYTHON) -m fouvo netlists --tank $(TANK) --sizes $(SIZES) --out $(BUILD)

layout: $(GDS) $(GDS_GM)
$(GDS): $(TANK)
	$(PYTHON) -m fouvo layout --tank $< --stack $(STACK) --out $@

$(GDS_GM): $(SIZES) $(TECH) $(wildcard fouvo/layout/*.py)
	$(PYTHON) -m fouvo layout --cell vco_gm --sizes $(SIZES) --out $@

check: $(GDS) $(GDS_GM)
	$(PYTHON) -m fouvo check-geometry $(GDS) --tank $(TANK) --stack $(STACK)
	$(PYTHON) -m fouvo check-ring $(GDS_GM)

# -----------------------------------------------------------------------------
# Study and benchmark, outside CI (make -j2 study runs one shape a core)
# -----------------------------------------------------------------------------

study: $(BUILD)/study/square/study.json $(BUILD)/study/octagon/study.json

$(BUILD)/study/%/study.json: $(STACK) targets/spiral.toml
	$(PYTHON) -m fouvo study --shape $* --generations $(STUDY_GENERATIONS) --seed $(SEED) \
	    --stack $(STACK) --out $(BUILD)/study --figures doc/figures

# pictures of the layouts for the documents
figures: $(GDS_GM)
	$(PYTHON) -m fouvo picture $(GDS_GM) --out doc/figures/vco_gm.png

# crossing runs of the benches, one ngspice thread a run
crossings: $(NETS)
	$(PYTHON) -m fouvo crossings --workers $(GMID_WORKERS) --out $(BUILD)/crossings

benchmark: $(STACK)
	$(PYTHON) -m fouvo benchmark --stack $(STACK)

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

# The start-up check and the bench comparisons read the sized core that make
# builds. The tests run as two pytest processes at once, the long transient
# benches in one and the rest in the other, so that they share two cores.
BENCH_TESTS = tests/test_vco_transient_benches.py tests/test_fault_narrow_turns.py \
              tests/test_startup_check.py tests/test_vco.py
TOOL_TESTS  = $(filter-out $(BENCH_TESTS),$(wildcard tests/test_*.py))

test: .venv/.installed $(NETS)
	$(MAKE) --no-print-directory -j2 --output-sync=target test-benches test-tool

test-benches:
	$(PYTHON) -m pytest -q $(BENCH_TESTS)

test-tool:
	$(PYTHON) -m pytest -q $(TOOL_TESTS)

signoff: all
	signoff run signoff/vco.toml

clean:
	rm -rf $(BUILD)
