# wacbiasguard build and verification
PYTHON ?= python3
CORNER ?= tt
TEMP ?=
VDD ?=
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: bench tables layout rules extract substrate counter model datasheet pytest signoff test crossings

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

# The model and the datasheet are not built yet, so these stop with a plain message.
model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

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
