# ------------------------------------------------------------------------------------------------
# Makefile: tests, sign-off, simulation and generated files
# ------------------------------------------------------------------------------------------------
PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt

.PHONY: test pytest signoff sim blocks stimulus ratios plots clean

# ---- the test command: pytest, then every sign-off configuration ----
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	    echo "---- signoff run $$config ----"; \
	    signoff run $$config || exit 1; \
	done

# ---- the filter at one corner, with its results table ----
sim:
	signoff sim signoff/waitra.toml trim --corner $(CORNER)
	signoff sim signoff/waitra.toml bracket --corner $(CORNER)
	@cat build/signoff/waitra.sim.bracket/spec/table.md build/signoff/waitra.sim.trim/spec/table.md

# ---- block characterisation decks (benches/blocks), one run folder each ----
BLOCKS := $(wildcard benches/blocks/*.sp)
blocks:
	@for deck in $(BLOCKS); do \
	    name=$$(basename $$deck .sp); dir=build/blocks/$(CORNER)/$$name; mkdir -p $$dir; \
	    $(PYTHON) -m waitra.corner $(CORNER) --spiceinit $$dir > $$dir/corner.spice; \
	    cp $$deck $$dir/deck.sp; \
	    (cd $$dir && ngspice -b deck.sp > run.log 2>&1) || { echo "$$name failed"; exit 1; }; \
	    echo "---- $$name $(CORNER)"; grep -E '^[a-z_0-9]+ += ' $$dir/run.log || true; \
	done

# ---- generated files ----
stimulus:
	$(PYTHON) -m waitra.stimulus --frequency 100e3 --stop 130e-6 --amplitude 0.1 --out benches/stimulus/stair_100k.sp

ratios:
	$(PYTHON) -m waitra.ratios

plots:
	$(PYTHON) -m waitra.plots --corner tt --output doc/response_tt.png

clean:
	rm -rf build
