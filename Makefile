# wacbiasguard build and verification
PYTHON ?= python3
CORNER ?= tt
TEMP ?=
VDD ?=
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: bench tables layout substrate model datasheet pytest signoff test

bench:
	$(PYTHON) -m wacbiasguard.trim --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD))

tables:
	$(PYTHON) -m wacbiasguard.tables --out build/tables

# The core is not drawn yet, so these stop with a plain message.
layout model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

substrate: build/core.gds
	$(PYTHON) -m wacbiasguard.substrate build/core.gds --aggressor-um 200 -o build/substrate_ring.spice
	$(PYTHON) -m wacbiasguard.substrate build/core.gds --aggressor-um 200 --no-ring -o build/substrate_no_ring.spice

build/core.gds:
	@echo "build/core.gds is missing: run make layout first" >&2
	@exit 1

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: tables pytest signoff
