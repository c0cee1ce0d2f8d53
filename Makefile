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

.PHONY: venv bench tables layout rules extract substrate substrate-compare substrate-record substrate-package counter model datasheet counter-bench counter-flow pytest signoff test crossings

# our own Python environment, made from $(PYTHON) and filled once per requirements.txt
# A make started by another one (make substrate, a fault's build in signoff's copy of the
# project) is handed VENV in its environment and uses it as it is, without installing.
ifeq ($(filter environment command line,$(origin VENV)),)
VENV := $(CURDIR)/build/venv
VENV_READY := build/.requirements
else
override VENV := $(abspath $(VENV))
VENV_READY :=
endif
export VENV

# The bench commands of signoff/*.toml call python3, so the environment's bin comes first.
ifneq ($(firstword $(subst :, ,$(PATH))),$(VENV)/bin)
export PATH := $(VENV)/bin:$(PATH)
endif

venv: $(VENV_READY)

build/.requirements: requirements.txt
	@command -v '$(PYTHON)' >/dev/null || { echo "error: $(PYTHON) is not installed" >&2; exit 1; }
	@'$(PYTHON)' -c 'import venv, ensurepip' 2>/dev/null || { \
		echo "error: $(PYTHON) has no venv module with ensurepip, so it can't make $(VENV) (on Debian, install python3-venv)" >&2; exit 1; }
	@mkdir -p build
	@if [ ! -x '$(VENV)/bin/python' ]; then \
		echo "making $(VENV) from $(PYTHON)"; \
		'$(PYTHON)' -m venv '$(VENV)' >build/venv.log 2>&1 || { \
			cat build/venv.log >&2; echo "error: $(PYTHON) -m venv could not make $(VENV)" >&2; exit 1; }; \
	fi
	@echo "installing requirements.txt into $(VENV)"
	@'$(VENV)/bin/python' -m pip install --disable-pip-version-check -r requirements.txt >build/pip.log 2>&1 || { \
		grep -i '^error' build/pip.log >&2; echo "error: pip could not install requirements.txt into $(VENV), see build/pip.log" >&2; exit 1; }
	@touch $@

# one point of the whole reference
# OUTSIDE=1 runs a point outside the specification's ranges, and NETLIST=build/core_extracted.spice the drawn core
bench: $(VENV_READY)
	$(VENV)/bin/python -m wacbiasguard.trim --corner='$(CORNER)' $(if $(TEMP),--temp='$(TEMP)') $(if $(VDD),--vdd='$(VDD)') $(if $(filter 1,$(OUTSIDE)),--outside) $(if $(NETLIST),--netlist='$(NETLIST)')

tables: $(VENV_READY)
	$(VENV)/bin/python -m wacbiasguard.tables --out build/tables

layout: $(VENV_READY)
	$(VENV)/bin/python layout/core.py build/core.gds

# LU.b and the wide-metal spacing, measured by our own script
rules: layout
	$(VENV)/bin/python -m wacbiasguard.rules build/core.gds --cell core --require NWell,Metal2 --gate

extract: layout
	$(VENV)/bin/python -m wacbiasguard.extracted -o build/core_extracted.spice

# the model fitted to block runs at tt, against the whole reference over temperature
model: $(VENV_READY) extract
	$(VENV)/bin/python -m wacbiasguard.model_bench --corner $(CORNER) --out build/model

# doc/datasheet.md and its plots, from the model and the last signoff runs of this tree
datasheet: $(VENV_READY)
	$(VENV)/bin/python -m wacbiasguard.datasheet --build build --doc doc

# the counter's self-checking bench and reset test in Icarus, RTL and gates
counter-bench: counter
	$(VENV)/bin/python -m wacbiasguard.counter_bench

# the counter through the stock OpenROAD flow, slow and fast timing
counter-flow: $(VENV_READY)
	$(VENV)/bin/python -m wacbiasguard.counter_flow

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

build/substrate/%.spice: build/core.gds $(wildcard wacbiasguard/substrate/*.py) | $(VENV_READY)
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(VENV)/bin/python -m wacbiasguard.substrate build/core.gds $(NETWORK_$*) -o $@

# one full counter cycle (2.56 us) at tt with and without the ring, and without network, outside CI:
# three transients of about 1.5 hours each, in parallel
substrate-record: $(VENV_READY) extract counter substrate
	$(VENV)/bin/python -m wacbiasguard.substrate_record --corner tt --netlist build/core_extracted.spice \
		--folder build/substrate_record --doc doc/substrate_record.md --figures doc/substrate_record.json

# the substrate bench's package one change at a time, the ring's transient at tt, outside CI
substrate-package: $(VENV_READY) extract counter substrate
	$(VENV)/bin/python -m wacbiasguard.substrate_package --corner tt --netlist build/core_extracted.spice \
		--folder build/substrate_package

# the six configurations of the back-plane comparison at tt, transients included, outside CI
substrate-compare: $(VENV_READY) extract counter substrate
	$(VENV)/bin/python -m wacbiasguard.substrate_compare --corner tt --netlist build/core_extracted.spice \
		--folder build/substrate_compare --doc doc/substrate_comparison.md --plot doc/plots/substrate_comparison.png \
		--record doc/substrate_record.json

counter: build/counter.spice

build/counter.spice: rtl/counter.sv wacbiasguard/counter.py | $(VENV_READY)
	$(VENV)/bin/python -m wacbiasguard.counter -o $@

build/core.gds:
	@echo "build/core.gds is missing: run make layout first" >&2
	@exit 1

# each block's shortest bench at the crossings, outside CI; writes doc/crossings.md
crossings: $(VENV_READY)
	$(VENV)/bin/python -m wacbiasguard.crossings --out build/crossings --doc doc/crossings.md

pytest: $(VENV_READY)
	$(VENV)/bin/python -m pytest -q tests

signoff: extract counter substrate
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: tables rules extract counter substrate pytest signoff
