PYTHON ?= python3
CORNER ?= tt
SIM = build/signoff/saklo.sim.sweep/spec/sweep/$(CORNER)

.PHONY: all deps sweep startup power pytest signoff test clean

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
