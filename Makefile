# ------------------------------------------------------------------------------------------------
# Makefile: tests, sign-off, simulation and generated files
# ------------------------------------------------------------------------------------------------
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt

# The sign-off run starts the command benches as python3, so the environment's own comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test pytest layout rules signoff sim blocks crossings samples slowramp extracted stimulus ratios plots clean

# ---- the Python environment, made once from requirements.txt ----
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# ---- the test command: pytest, the drawn core's rules, then every sign-off configuration ----
test: pytest rules signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# ---- drawn core: ota and cmfb in Magic, and the LU.b and wide-metal measure ----
LAYOUTS := build/layout/ota.gds build/layout/cmfb.gds

layout: $(VENV)/ready
	$(PYTHON) layout/draw.py ota cmfb

rules: layout
	$(PYTHON) -m waitra.rules $(LAYOUTS)

signoff: $(VENV)/ready layout
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	    echo "---- signoff run $$config ----"; \
	    signoff run $$config || exit 1; \
	done

# ---- the filter at one corner, with its results table ----
sim: $(VENV)/ready
	signoff sim signoff/waitra.toml trim --corner $(CORNER) --samples 0
	signoff sim signoff/waitra.toml bracket --corner $(CORNER)
	@cat build/signoff/waitra.sim.bracket/spec/table.md build/signoff/waitra.sim.trim/spec/table.md

# ---- block characterisation decks (benches/blocks), one run folder each ----
BLOCKS := $(wildcard benches/blocks/*.sp)
blocks: $(VENV)/ready
	@for deck in $(BLOCKS); do \
	    name=$$(basename $$deck .sp); dir=build/blocks/$(CORNER)/$$name; mkdir -p $$dir; \
	    $(PYTHON) -m waitra.corner $(CORNER) --spiceinit $$dir > $$dir/corner.spice; \
	    cp $$deck $$dir/deck.sp; \
	    (cd $$dir && ngspice -b deck.sp > run.log 2>&1) || { echo "$$name failed"; exit 1; }; \
	    echo "---- $$name $(CORNER)"; grep -E '^[a-z_0-9]+ += ' $$dir/run.log || true; \
	done

# ---- each block's shortest deck and the filter's trim and bracket at the crossings ----
crossings: $(VENV)/ready
	$(PYTHON) -m waitra.crossings

# ---- one command bench over fixed mismatch seeds (BENCH=thd CORNER=ff_cold SAMPLES=20) ----
BENCH   ?= thd
SAMPLES ?= 20
samples: $(VENV)/ready
	$(PYTHON) -m waitra.samples $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# ---- the 10 ms supply ramp at the corners that the sign-off run leaves to this target ----
slowramp: $(VENV)/ready
	signoff sim signoff/waitra.toml slowramp --corner tt,ss_hot,ff_cold,ff_hot -j 4 --out build/slowramp

# ---- filter benches with the drawn ota and cmfb extracted (EXTRACTED=trim bracket) ----
EXTRACTED ?= trim bracket
extracted: $(VENV)/ready layout
	$(PYTHON) -m waitra.extracted $(EXTRACTED)

# ---- generated files ----
stimulus: $(VENV)/ready
	$(PYTHON) -m waitra.stimulus --frequency 100e3 --stop 115e-6 --amplitude 0.1 --out benches/stimulus/stair_100k.sp

# the ratio table is swept on the filter as signed off: ota and cmfb extracted, the rest schematic
ratios: $(VENV)/ready layout
	signoff extract signoff/waitra.toml ota cmfb
	mkdir -p build/ratios
	printf '.include %s\n' $(abspath build/extracted/ota.spice build/extracted/cmfb.spice cells/dac.sp cells/vbbuf.sp cells/bias.sp) > build/ratios/cells.spice
	$(PYTHON) -m waitra.ratios --netlist build/ratios/cells.spice --dir build/ratios

plots: $(VENV)/ready layout
	$(PYTHON) -m waitra.plots --corner tt --output doc/response_tt.png
	$(PYTHON) layout/picture.py ota cmfb

clean:
	rm -rf build
