PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON ?= python3
CORES ?= $(shell nproc)
BENCHES = thd loop offset isolation supply disabled function select
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build tables sizing typical check test signoff corners-once clean

all: build typical

build: sizing

tables: build/gmid/done

build/gmid/done: scripts/gmid.py runab/rawfile.py
	$(PYTHON) scripts/gmid.py
	touch $@

sizing: tables
	$(PYTHON) scripts/sizing.py

# whole port at the typical corner, with the results table
typical:
	signoff sim signoff/runab.toml $(BENCHES) --corner tt -j $(CORES) --out build/typical
	cat build/typical/spec/table.md

check: build test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# budget check at the extremes, recorded in doc/design_notes.rst
corners-once:
	signoff sim signoff/runab.toml thd loop --corner ss_hot,ff_cold -j $(CORES) --out build/corners-once
	cat build/corners-once/spec/table.md

clean:
	rm -rf build
