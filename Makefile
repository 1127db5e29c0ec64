# -----------------------------------------------------------------------------
# Makefile   Fouvo flow from the kit's files to sign-off
# -----------------------------------------------------------------------------

PYTHON      ?= .venv/bin/python
SHAPE       ?= octagon
GENERATIONS ?= 2000
SEED        ?= 1
BUILD       ?= build

STACK  = $(BUILD)/kit/stack.json
BEST   = $(BUILD)/spiral/best.json
TANK   = $(BUILD)/spiral/tank.json
GDS    = $(BUILD)/gds/spiral.gds
NETS   = $(BUILD)/netlists/spiral.spice $(BUILD)/extracted/spiral.spice
SOURCE = $(wildcard fouvo/*.py fouvo/*/*.py)

.PHONY: all venv stack search tank netlists layout check test signoff clean

all: stack search tank netlists layout check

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

tank: $(TANK)
$(TANK): $(BEST)
	$(PYTHON) -m fouvo tank --best $< --stack $(STACK) --out $(dir $@)

netlists: $(NETS)
$(NETS): $(TANK) $(wildcard templates/*.j2)
	$(PYTHON) -m fouvo netlists --tank $(TANK) --out $(BUILD)

layout: $(GDS)
$(GDS): $(TANK)
	$(PYTHON) -m fouvo layout --tank $< --stack $(STACK) --out $@

check: $(GDS)
	$(PYTHON) -m fouvo check-geometry $(GDS) --tank $(TANK) --stack $(STACK)

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: .venv/.installed
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/vco.toml

clean:
	rm -rf $(BUILD)
