PYTHON ?= python3
CORNER ?= tt
SIM = build/signoff/saklo.sim.sweep/spec/sweep/$(CORNER)
RUN_FOLDER ?= build/signoff/saklo
BLOCK_BENCHES = $(wildcard benches/blocks/*.sp)
LAYOUTS = vco_core vco_bank vco_varactor

.PHONY: all deps sweep startup power powerup divider quadrature blocks recorded crossings layout pictures datasheet model pn-records isf pushing startup-margin pytest signoff test work clean

all: sweep

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# MAIN JOB
# The typical sweep with its table of frequency and swing per code.
sweep: deps layout
	signoff sim signoff/saklo.toml sweep --corner $(CORNER)
	$(PYTHON) -m saklo.table $(SIM)/sweep_table.csv

startup: deps layout
	signoff sim signoff/saklo.toml startup --corner $(CORNER)

power: deps layout
	signoff sim signoff/saklo.toml power --corner $(CORNER)

powerup: deps layout
	signoff sim signoff/saklo.toml powerup --corner $(CORNER)

divider: deps
	signoff sim signoff/saklo.toml divider --corner $(CORNER)

quadrature: deps
	signoff sim signoff/saklo.toml quadrature --corner tt --samples 8

# RECORDED RUNS
blocks: deps
	for bench in $(BLOCK_BENCHES); do \
	  echo "== $$bench"; bash benches/run_deck.sh $$bench || exit 1; \
	  grep -E "RESULT|pass|fF|mW|V " build/decks/$$(basename $$bench .sp)/$$(basename $$bench .sp).log; done

recorded: deps
	for run in en_open iref_at_en hop hop_3_4; do \
	  bash benches/run_deck.sh benches/recorded/$$run.sp || exit 1; \
	  grep -E "^(v\(|supply_ua|vpp_|pgate_)" build/decks/$$run/$$run.log || true; done
	$(PYTHON) -m saklo.hop build/decks/hop/hop.txt build/decks/hop_3_4/hop_3_4.txt
	bash benches/recorded/powerup_slow_filter.sh
	bash benches/run_deck.sh benches/recorded/pd_orders.sp
	grep "^RESULT" build/decks/pd_orders/pd_orders.log

# CROSSINGS
# Sweep, start-up and the divider's sensitivity at all 24 crossings of the ranges, outside CI
crossings: deps layout
	rm -rf build/crossings && mkdir -p build/crossings/logs
	SAKLO_JOBS=1 signoff sim signoff/crossings.toml sweep startup divider -j 8 --out build/crossings/sim \
	  > build/crossings/logs/sim.log 2>&1 || { tail -n 20 build/crossings/logs/sim.log; exit 1; }
	$(PYTHON) -m saklo.crossings build/crossings/logs | tee build/crossings/table.md

# LAYOUT
layout: deps $(LAYOUTS:%=build/merged/%.spice)

build/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

# Magic's extraction with each device's fingers merged, which the sweep and start-up simulate
build/merged/%.spice: build/gds/%.gds cells/%.spice signoff/%.toml saklo/fingers.py
	signoff extract signoff/$*.toml $* > build/extract_$*.log 2>&1 || { cat build/extract_$*.log; exit 1; }
	$(PYTHON) -m saklo.fingers build/extracted/$*.spice $@

# Pictures of the drawn blocks for the notes
pictures: deps $(LAYOUTS:%=build/gds/%.gds)
	for block in $(LAYOUTS); do $(PYTHON) layout/png.py build/gds/$$block.gds doc/$$block.png || exit 1; done

# PHASE-NOISE MODEL
# One corner of the model bench while designing, and the longer records at the four corners:
# phase noise against offset at 2.1 and 2.8 GHz, at 1 MHz against code, and doc/pn_codes.csv, the band
# centres' phase noise that the datasheet's supply-noise table reads (about 6 min on 8 cores).
model: deps layout
	signoff sim signoff/saklo.toml model --corner $(CORNER)

pn-records: deps layout
	rm -rf build/model_records
	# signoff sim exits 1 on a missed row as well as on a failed run; pnplot refuses a corner
	# whose model table is missing, so a failed run still stops the target.
	SAKLO_JOBS=2 SAKLO_MODEL_FULL=1 signoff sim signoff/saklo.toml model --corner tt,ss_cold,ff_hot,ff_cold -j 4 \
	  --out build/model_records > build/model_records.log 2>&1 || grep "^row" build/model_records.log
	$(PYTHON) -m saklo.pnplot build/model_records doc

# Impulse sensitivity at 32 phases at codes 0 and 15, its long follow and the AM-to-PM parts
# at tt, against the model's own four kicks (about 5 min on 8 cores)
ISF = build/signoff/saklo.sim.isf/spec/isf/tt
isf: deps layout
	signoff sim signoff/saklo.toml isf --corner tt
	cp $(ISF)/isf.png doc/isf.png

# Start-up margin of each code's core setting against its own band's loss, on the corners of
# the model records (make pn-records first)
MODEL_RUNS ?= build/model_records/spec/model
startup-margin: deps layout
	for corner in ff_hot ff_cold tt ss_cold; do \
	  echo "== $$corner"; $(PYTHON) -m saklo.startmargin $(MODEL_RUNS)/$$corner build/startup_margin/$$corner || exit 1; done

# SUPPLY PUSHING
# Frequency against vdd at codes 0 and 15, both tuning ends, at the four corners, into doc/pushing.csv
# for the datasheet (about 25 min on 2 cores)
pushing: deps layout
	rm -rf build/pushing
	SAKLO_JOBS=2 signoff sim signoff/saklo.toml pushing --corner tt,ss_cold,ff_hot,ff_cold -j 1 \
	  --out build/pushing
	$(PYTHON) -m saklo.pushing build/pushing doc/pushing.csv

# DATASHEET
# Tables and plots of doc/datasheet.rst, the divided outputs' among them, from the folder that
# signoff run signoff/saklo.toml writes
datasheet: deps
	$(PYTHON) -m saklo.datasheet $(RUN_FOLDER) doc
	$(PYTHON) -m saklo.divplot $(RUN_FOLDER) doc/divided_tt.png

# TESTS
pytest: deps
	$(PYTHON) -m pytest -q tests

# The drawn blocks first, each against its own configuration, then the whole VCO
signoff: deps layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	for block in $(LAYOUTS); do signoff run signoff/$$block.toml || exit 1; done
	signoff run signoff/saklo.toml

# CI also runs the main job as a new user would. It shares the machine with the drawn blocks'
# sign-off, which leaves most cores idle, and must finish before the whole VCO's.
test: pytest layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(MAKE) --no-print-directory sweep > build/main_job.log 2>&1 & main=$$!; \
	for block in $(LAYOUTS); do signoff run signoff/$$block.toml || { wait $$main; exit 1; }; done; \
	if wait $$main; then tail -n 20 build/main_job.log; \
	else echo "main job (make sweep) failed:"; tail -n 40 build/main_job.log; exit 1; fi
	signoff run signoff/saklo.toml; status=$$?; $(MAKE) --no-print-directory work || exit 1; exit $$status

# CI'S WORK
# ngspice runs and accepted time points per bench and corner of the last runs, and the wall time
# of one sweep run simulated again alone, which compares this machine with others
WORK_FOLDERS = $(RUN_FOLDER) $(LAYOUTS:%=build/signoff/%) build/signoff/saklo.sim.sweep
work:
	$(PYTHON) -m saklo.work $(WORK_FOLDERS)
	$(PYTHON) -m saklo.work --lone $(RUN_FOLDER)/spec/sweep/tt/run_c00_v0.2

clean:
	rm -rf build
