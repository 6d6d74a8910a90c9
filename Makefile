PYTHON ?= python3
CORNER ?= tt
SIM = build/signoff/saklo.sim.sweep/spec/sweep/$(CORNER)
BLOCK_BENCHES = $(wildcard benches/blocks/*.sp)
LAYOUTS = vco_core vco_bank vco_varactor

.PHONY: all deps sweep startup power powerup blocks recorded layout pytest signoff test clean

all: sweep

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# MAIN JOB
# The typical sweep with its table of frequency and swing per code.
sweep: deps
	signoff sim signoff/saklo.toml sweep --corner $(CORNER)
	$(PYTHON) -m saklo.table $(SIM)/sweep_table.csv

startup: deps
	signoff sim signoff/saklo.toml startup --corner $(CORNER)

power: deps
	signoff sim signoff/saklo.toml power --corner $(CORNER)

powerup: deps
	signoff sim signoff/saklo.toml powerup --corner $(CORNER)

# RECORDED RUNS
blocks: deps
	for bench in $(BLOCK_BENCHES); do \
	  echo "== $$bench"; bash benches/run_deck.sh $$bench || exit 1; \
	  grep -E "RESULT|pass|fF|mW|V " build/decks/$$(basename $$bench .sp)/$$(basename $$bench .sp).log; done

recorded: deps
	for run in en_open iref_at_en hop; do \
	  bash benches/run_deck.sh benches/recorded/$$run.sp || exit 1; \
	  grep -E "^(v\(|supply_ua|vpp_|pgate_)" build/decks/$$run/$$run.log || true; done
	$(PYTHON) -m saklo.hop build/decks/hop/hop.txt
	bash benches/recorded/powerup_slow_filter.sh

# LAYOUT
layout: deps $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

# TESTS
pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/saklo.toml

test: pytest layout signoff

clean:
	rm -rf build
