# daecal build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all netlists convert test pytest signoff pending crossings datasheet noise-study mismatch-study clean

all: convert

include rtl.mk
include flow.mk
include layout.mk
include model.mk

# generated netlists
netlists:
	$(PYTHON) scripts/gen_cap_array.py
	$(PYTHON) scripts/gen_core.py

# whole converter at typical
# signoff sim also exits non-zero for rows not measured yet (the model's agreement), so the
# target succeeds when the run printed its eight codes, and fails otherwise.
convert: rtl layout model
	@mkdir -p build
	$(SIGNOFF) sim signoff/daecal.toml convert --corner tt --samples 0 | tee build/convert_tt.log
	@grep -q '^convert tt: .*code8=' build/convert_tt.log

# tests
pytest:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q --no-cache-dir pytest
	$(PYTHON) -m pytest -q tests

# The configurations run side by side and share the cores. Each run's output is kept in build/
# and printed when all have ended, and the items that failed outside signoff/pending are printed
# again last, so that the end of a long CI log names them.
RUN_CONFIGS := $(filter-out $(LIMITS),$(CONFIGS))
LIST_PENDING := echo "== open items (signoff/pending)"; grep -v '^[[:space:]]*\(\#\|$$\)' signoff/pending || echo "none"
SIGNOFF_LOGS := $(patsubst signoff/%.toml,build/signoff_%.log,$(RUN_CONFIGS))

signoff: SHELL := /bin/bash
signoff: rtl layout model
	@mkdir -p build; for config in $(RUN_CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/signoff_$$name.status; \
	  echo "== signoff run $$config started"; \
	  ( $(SIGNOFF) run $$config > build/signoff_$$name.log 2>&1; echo $$? > build/signoff_$$name.status ) & \
	done; wait; status=0; for config in $(RUN_CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/signoff_$$name.log; \
	  [ "$$(cat build/signoff_$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; $(LIST_PENDING); \
	if [ $$status != 0 ]; then \
	  echo "== failed outside signoff/pending"; \
	  grep -h -E '^(FAIL|ERROR) |^ +fail |^SIGNOFF ' $(SIGNOFF_LOGS) | grep -v '\[open: '; \
	fi; exit $$status

pending:
	@$(LIST_PENDING)

# Block benches at the corner crossings that the specification's ranges allow, and one convert
# run at slow and cold with typical passives. They run once, outside CI, before
# the corners count as closed, so `make test` leaves them out. The configuration stands outside
# signoff/, which CI runs whole. Logs, the row tables (spec/table.md, spec/values.csv) and each
# run's deck land in build/crossings/. The target fails where a row failed, where the convert run
# printed no codes, or where it failed any row but model_agreement, which has no model to measure
# yet (signoff/pending).
CROSSINGS_CONFIG := crossings/daecal_crossings.toml
ARRAY_CROSSINGS_CONFIG := crossings/cap_array_crossings.toml
CROSSING_CORNERS := ss_cold_rc_typ,ff_hot_1v62,ss_cold_rc_low,ff_hot_rc_high
CROSSING_BENCHES := comparator_delay comparator_hold comparator_overdrive comparator_noise sampler main_driver
CROSSING_CONVERT := ss_cold_rc_typ

crossings: SHELL := /bin/bash
crossings: .SHELLFLAGS := -o pipefail -c
crossings: rtl layout model
	@mkdir -p build/crossings; status=0; \
	echo "== block benches at $(CROSSING_CORNERS)"; \
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 3 \
	  --out build/crossings/blocks | tee build/crossings/blocks.log || status=1; \
	echo "== extracted capacitor array at $(CROSSING_CORNERS)"; \
	$(SIGNOFF) sim $(ARRAY_CROSSINGS_CONFIG) cap_array --corner $(CROSSING_CORNERS) -j 3 \
	  --out build/crossings/array | tee build/crossings/array.log || status=1; \
	echo "== convert at $(CROSSING_CONVERT)"; \
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) convert --corner $(CROSSING_CONVERT) --samples 0 -j 1 \
	  --out build/crossings/convert | tee build/crossings/convert.log; \
	grep -q '^convert $(CROSSING_CONVERT): .*code8=' build/crossings/convert.log || status=1; \
	if grep '^row ' build/crossings/convert.log | grep -v '^row model_agreement' | grep -v ', met on '; then \
	  status=1; fi; \
	date -u '+run on %Y-%m-%d' | tee build/crossings/date.log; exit $$status

# Datasheet and its plots from the runs of the last `make signoff` (build/signoff/)
DATASHEET_RUNS := build/signoff/daecal/spec/model
DATASHEET_RUN ?= make datasheet after make signoff, $(shell date -u +%Y-%m-%d)

datasheet:
	@test -f $(DATASHEET_RUNS)/tt/sndr.txt || { echo "no model runs in $(DATASHEET_RUNS): run make signoff first"; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUNS) --out doc
	$(PYTHON) scripts/datasheet.py --run-name "$(DATASHEET_RUN)"

# Model SNDR at 0.3 and 0.5 mV of comparator noise, with and without the majorities of three,
# at the parameters of the typical corner's model run; outside CI
noise-study: model model-single
	@test -f $(DATASHEET_RUNS)/tt/model_params.txt || { echo "no model run at tt in $(DATASHEET_RUNS): run make signoff first"; exit 1; }
	$(PYTHON) scripts/noise_study.py $(DATASHEET_RUNS)/tt/model_params.txt > build/noise_study.md
	( echo "<!-- Generated by scripts/noise_study.py (make noise-study); the datasheet includes it. -->"; \
	  cat build/noise_study.md ) > doc/noise_study.md; cat doc/noise_study.md

# Model SNDR with the unit's mismatch scaled 1, 2, 4 and 8 times, with four and with five
# capacitors calibrated, at the parameters of the typical corner's model run; outside CI
mismatch-study: model
	@test -f $(DATASHEET_RUNS)/tt/model_params.txt || { echo "no model run at tt in $(DATASHEET_RUNS): run make signoff first"; exit 1; }
	$(PYTHON) scripts/mismatch_study.py $(DATASHEET_RUNS)/tt/model_params.txt > build/mismatch_study.md
	( echo "<!-- Generated by scripts/mismatch_study.py (make mismatch-study), with doc/mismatch_study.png; the datasheet includes it. -->"; \
	  cat build/mismatch_study.md ) > doc/mismatch_study.md; cat doc/mismatch_study.md

test: netlists rtl pytest rtl-test signoff datasheet

clean:
	rm -rf build
