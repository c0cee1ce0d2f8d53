# wacbiasguard build and verification
PYTHON ?= python3
CORNER ?= tt
TEMP ?=
VDD ?=
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: bench tables layout rules extract substrate counter model datasheet counter-bench counter-flow pytest signoff test crossings

# Python packages, installed once per requirements.txt
build/.requirements: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

bench: build/.requirements
	$(PYTHON) -m wacbiasguard.trim --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD))

tables: build/.requirements
	$(PYTHON) -m wacbiasguard.tables --out build/tables

layout: build/.requirements
	$(PYTHON) layout/core.py build/core.gds

# LU.b and the wide-metal spacing, measured by our own script
rules: layout
	$(PYTHON) -m wacbiasguard.rules build/core.gds --cell core --require NWell,Metal2 --gate

extract: layout
	$(PYTHON) -m wacbiasguard.extracted -o build/core_extracted.spice

# the model fitted to block runs at tt, against the whole reference over temperature
model: build/.requirements extract
	$(PYTHON) -m wacbiasguard.model_bench --corner $(CORNER) --out build/model

# doc/datasheet.md and its plots, from the model and the last signoff runs of this tree
datasheet: build/.requirements
	$(PYTHON) -m wacbiasguard.datasheet --build build --doc doc

# the counter's self-checking bench and reset test in Icarus, RTL and gates
counter-bench: counter
	$(PYTHON) -m wacbiasguard.counter_bench

# the counter through the stock OpenROAD flow, slow and fast timing
counter-flow: build/.requirements
	$(PYTHON) -m wacbiasguard.counter_flow

substrate: build/core.gds
	$(PYTHON) -m wacbiasguard.substrate build/core.gds --aggressor-um 200 -o build/substrate_ring.spice
	$(PYTHON) -m wacbiasguard.substrate build/core.gds --aggressor-um 200 --no-ring -o build/substrate_no_ring.spice

counter: build/counter.spice

build/counter.spice: rtl/counter.sv wacbiasguard/counter.py
	$(PYTHON) -m wacbiasguard.counter -o $@

build/core.gds:
	@echo "build/core.gds is missing: run make layout first" >&2
	@exit 1

# each block's shortest bench at the crossings, outside CI; writes doc/crossings.md
crossings:
	$(PYTHON) -m wacbiasguard.crossings --out build/crossings --doc doc/crossings.md

pytest: build/.requirements
	$(PYTHON) -m pytest -q tests

signoff: extract counter
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: tables rules extract counter pytest signoff
