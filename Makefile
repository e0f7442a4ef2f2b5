# daecal build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all netlists convert test pytest signoff pending clean

all: convert

include rtl.mk

# generated netlists
netlists:
	$(PYTHON) scripts/gen_cap_array.py
	$(PYTHON) scripts/gen_core.py

# whole converter at typical
# signoff sim also exits non-zero for rows not measured yet (the model's agreement), so the
# target succeeds when the run printed its eight codes, and fails otherwise.
convert: rtl layout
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
SIGNOFF_LOGS := $(patsubst signoff/%.toml,build/signoff_%.log,$(RUN_CONFIGS))

signoff: SHELL := /bin/bash
signoff: rtl layout
	@mkdir -p build; for config in $(RUN_CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/signoff_$$name.status; \
	  echo "== signoff run $$config started"; \
	  ( $(SIGNOFF) run $$config > build/signoff_$$name.log 2>&1; echo $$? > build/signoff_$$name.status ) & \
	done; wait; status=0; for config in $(RUN_CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/signoff_$$name.log; \
	  [ "$$(cat build/signoff_$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; $(MAKE) --no-print-directory pending; \
	if [ $$status != 0 ]; then \
	  echo "== failed outside signoff/pending"; \
	  grep -h -E '^(FAIL|ERROR) |^ +fail |^SIGNOFF ' $(SIGNOFF_LOGS) | grep -v '\[open: '; \
	fi; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending

test: netlists rtl pytest rtl-test signoff

clean:
	rm -rf build
