PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON ?= python3
CORES ?= $(shell nproc)
BENCHES = thd loop offset isolation supply disabled function select logic model
IQ_BENCHES = iq_thd iq_loop iq_isolation iq_supply iq_disabled iq_function iq_select
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build tables sizing model typical layout pictures wiring logic flow datasheet check test signoff corners-once crossings load-sweep offset-300 clean

all: build layout typical

build: sizing model

tables: build/gmid/done

build/gmid/done: scripts/gmid.py runab/rawfile.py
	$(PYTHON) scripts/gmid.py
	touch $@

sizing: tables
	$(PYTHON) scripts/sizing.py

# follower model for the model bench
model: build/model/runab_follower.osdi

build/model/runab_follower.osdi: model/runab_follower.va
	mkdir -p $(@D)
	openvaf $< -o $@

# whole port and the pair at the typical corner, with their results tables; the mismatch sweeps
# are left to check
typical:
	signoff sim signoff/runab.toml $(BENCHES) --corner tt --samples 0 -j $(CORES) --out build/typical
	signoff sim signoff/runab.toml offset --corner tt -j $(CORES) --out build/typical/offset
	signoff sim signoff/runab_iq.toml $(IQ_BENCHES) --corner tt --samples 0 -j $(CORES) --out build/typical-iq
	signoff sim signoff/runab_iq.toml iq_offset --corner tt -j $(CORES) --out build/typical-iq/offset
	cat build/typical/spec/table.md build/typical/offset/spec/table.md
	cat build/typical-iq/spec/table.md build/typical-iq/offset/spec/table.md

# drawn leaves, one script each, then the port's macro that places and wires its five, with its LEF
LEAVES = $(basename $(notdir $(wildcard layout/runab_*.py)))
PORT_LEAVES = runab_ctrl runab_mux runab_bias runab_opamp runab_pad

layout: $(LEAVES:%=build/gds/%.gds) build/gds/runab.gds

pictures: $(LEAVES:%=doc/figures/%_layout.png) doc/figures/runab_layout.png

build/gds/%.gds: layout/%.py layout/draw.py layout/pcell.py
	$(PYTHON) $<

build/gds/runab.gds: layout/runab.py layout/draw.py layout/pcell.py $(PORT_LEAVES:%=build/gds/%.gds)
	$(PYTHON) $<

# wiring capacitance of the nets between the leaves, from the macro extracted flat
wiring: layout
	signoff extract signoff/runab.toml runab $(PORT_LEAVES)
	$(PYTHON) scripts/wiring.py

doc/figures/%_layout.png: build/gds/%.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

# decoder rtl against its truth table, with the reset test
LOGIC_DIR ?= build/logic

logic:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/runab_ctrl_tb.vvp rtl/runab_ctrl.sv benches/logic/runab_ctrl_tb.sv
	vvp -n $(LOGIC_DIR)/runab_ctrl_tb.vvp +truth=tests/cases/runab_ctrl_truth.mem

# stock OpenROAD flow on the decoder rtl, slow and fast corners
flow:
	$(PYTHON) flow/run.py

check: build layout test signoff

test:
	$(PYTHON) -m pytest -q tests

# every configuration side by side, each one's output kept together; the leaves take few cores
signoff:
	$(MAKE) -j $(words $(CONFIGS)) --output-sync=target $(CONFIGS:signoff/%.toml=signoff-%)

# the runs start clear of this make's job server, so the builds of the planted faults run in order
signoff-%:
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/$*.toml

# datasheet runs and plots, recorded in doc/datasheet.rst
DATASHEET = build/datasheet
ALL_CORNERS = tt,ss_cold,ss_hot,ff_cold

datasheet: build layout
	signoff sim signoff/runab.toml thd loop function --corner $(ALL_CORNERS) --samples 0 -j $(CORES) --out $(DATASHEET)/corners
	signoff sim datasheet/runab_datasheet.toml noise --corner $(ALL_CORNERS) -j $(CORES) --out $(DATASHEET)/noise
	signoff sim datasheet/runab_datasheet.toml thd_mux thd_buffer --corner ss_hot -j $(CORES) --out $(DATASHEET)/split
	signoff sim datasheet/runab_datasheet.toml thd_buffer_5meg --corner $(ALL_CORNERS) --at frequency=5meg -j $(CORES) --out $(DATASHEET)/buffer-5meg
	signoff sim signoff/runab.toml model --corner tt,ss_hot -j $(CORES) --out $(DATASHEET)/model
	signoff sim signoff/runab_iq.toml iq_loop iq_function --corner $(ALL_CORNERS) --samples 0 -j $(CORES) --out $(DATASHEET)/iq
	signoff sim datasheet/runab_iq_datasheet.toml iq_thd_split --corner $(ALL_CORNERS) -j $(CORES) --out $(DATASHEET)/iq-split
	PYTHONPATH=. $(PYTHON) datasheet/plots.py --corners $(DATASHEET)/corners/spec --model $(DATASHEET)/model/spec/model/ss_hot --iq $(DATASHEET)/iq/spec

# budget check at the extremes, recorded in doc/design_notes.rst
corners-once:
	signoff sim signoff/runab.toml thd loop --corner ss_hot,ff_cold -j $(CORES) --out build/corners-once
	cat build/corners-once/spec/table.md

# loop and enable over the load a user may hang on the pad, recorded in doc/datasheet.rst
LOADS = 0.1p,0.3p,1p,3p,7.5p,15p,30p,50p,100p

ENABLE_LOADS = 1p,7.5p,30p,100p

load-sweep: build layout
	signoff sim signoff/runab.toml loop --corner $(ALL_CORNERS) --at cload=$(LOADS) -j $(CORES) --out build/load-sweep
	signoff sim signoff/runab.toml function --corner $(ALL_CORNERS) --at cload=$(ENABLE_LOADS) --samples 0 -j $(CORES) --out build/load-sweep/function
	cat build/load-sweep/spec/table.md build/load-sweep/function/spec/table.md

# offset over 300 mismatch draws of the extracted port, recorded in doc/datasheet.rst
offset-300: build layout
	signoff sim signoff/runab.toml offset --corner tt --samples 300 -j $(CORES) --out build/offset-300
	cat build/offset-300/spec/table.md

# each block's shortest bench at the crossings of the ranges, recorded in doc/design_notes.rst
CROSSINGS = ss_hivdd_cold,ff_lovdd_hot,ff_lovdd_hot_wcs,ss_hivdd_cold_bcs

crossings:
	signoff sim crossings/runab_crossings.toml isolation supply disabled select function --corner $(CROSSINGS) --samples 0 -j $(CORES) --out build/crossings/blocks
	signoff sim crossings/runab_crossings.toml loop --corner $(CROSSINGS) --at level=0.3,0.9,1.5 -j $(CORES) --out build/crossings/loop
	signoff sim crossings/runab_crossings.toml thd --corner $(CROSSINGS) --at centre=0.8,0.9,1.0 -j $(CORES) --out build/crossings/thd
	cat build/crossings/blocks/spec/table.md build/crossings/loop/spec/table.md build/crossings/thd/spec/table.md

clean:
	rm -rf build
