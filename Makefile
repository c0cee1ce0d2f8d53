# wacbiasguard build and verification
PYTHON ?= python3
CORNER ?= tt
TEMP ?=
# Many systems keep a temporary folder in TEMP, so the bench's temperature comes from the command line only.
ifeq ($(origin TEMP),environment)
TEMP :=
endif
VDD ?=
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: bench tables layout rules extract substrate substrate-compare counter model datasheet counter-bench counter-flow pytest signoff test crossings

# Python packages, installed once per requirements.txt
build/.requirements: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# one point of the whole reference
# OUTSIDE=1 runs a point outside the specification's ranges, and NETLIST=build/core_extracted.spice the drawn core
bench: build/.requirements
	$(PYTHON) -m wacbiasguard.trim --corner='$(CORNER)' $(if $(TEMP),--temp='$(TEMP)') $(if $(VDD),--vdd='$(VDD)') $(if $(filter 1,$(OUTSIDE)),--outside) $(if $(NETLIST),--netlist='$(NETLIST)')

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

# the substrate networks of the drawn core, built once ahead of signoff (about 2 minutes each, in parallel)
NETWORKS := ring no_ring no_ring_2000 no_ring_plane ring_plane no_ring_plane_deep
NETWORK_ring := --aggressor-um 200
NETWORK_no_ring := --aggressor-um 200 --no-ring
NETWORK_no_ring_2000 := --aggressor-um 2000 --no-ring
NETWORK_no_ring_plane := --aggressor-um 200 --no-ring --back-plane
NETWORK_ring_plane := --aggressor-um 200 --back-plane
NETWORK_no_ring_plane_deep := --aggressor-um 200 --no-ring --back-plane --plane-depth-um 7500

substrate: build/core.gds
	@mkdir -p build/substrate
	$(MAKE) -j $(words $(NETWORKS)) $(NETWORKS:%=build/substrate/%.spice)

build/substrate/%.spice: build/core.gds $(wildcard wacbiasguard/substrate/*.py)
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m wacbiasguard.substrate build/core.gds $(NETWORK_$*) -o $@

# the six configurations of the back-plane comparison at tt, transients included, outside CI
substrate-compare: build/.requirements extract counter substrate
	$(PYTHON) -m wacbiasguard.substrate_compare --corner tt --netlist build/core_extracted.spice \
		--folder build/substrate_compare --doc doc/substrate_comparison.md --plot doc/plots/substrate_comparison.png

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

signoff: extract counter substrate
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: tables rules extract counter substrate pytest signoff
