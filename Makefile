PYTHON ?= python3
CORNER ?= tt
SIM = build/signoff/saklo.sim.sweep/spec/sweep/$(CORNER)
RECORDED = build/recorded
BLOCK_BENCHES = $(wildcard benches/blocks/*.sp)

.PHONY: all deps sweep startup power powerup blocks recorded pytest signoff test clean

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
blocks:
	cd benches/blocks && for bench in $(notdir $(BLOCK_BENCHES)); do \
	  echo "== $$bench"; ngspice -b $$bench 2>&1 | grep -E "RESULT|pass|fF|mW|V " || exit 1; done

recorded: deps
	mkdir -p $(RECORDED)/en_open $(RECORDED)/iref_at_en $(RECORDED)/hop
	for run in en_open iref_at_en hop; do \
	  cp benches/recorded/.spiceinit $(RECORDED)/$$run/ && \
	  (cd $(RECORDED)/$$run && ngspice -b $(CURDIR)/benches/recorded/$$run.sp > $$run.log 2>&1) || exit 1; \
	  grep -E "^(v\(|supply_ua|vpp_|pgate_)" $(RECORDED)/$$run/$$run.log || true; done
	$(PYTHON) -m saklo.hop $(RECORDED)/hop/hop.txt
	bash benches/recorded/powerup_slow_filter.sh

# TESTS
pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/saklo.toml

test: pytest signoff

clean:
	rm -rf build
