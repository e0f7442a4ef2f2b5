# daecal build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all netlists convert test pytest signoff pending clean

all: convert

include rtl.mk
include layout.mk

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

# Each run's output is kept in build/, and the items that failed outside signoff/pending are
# printed again last, so that the end of a long CI log names them.
SIGNOFF_LOGS := $(patsubst signoff/%.toml,build/signoff_%.log,$(filter-out $(LIMITS),$(CONFIGS)))

signoff: SHELL := /bin/bash
signoff: .SHELLFLAGS := -o pipefail -c
signoff: rtl layout
	@mkdir -p build; status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config | tee build/signoff_$$(basename $$config .toml).log || status=1; \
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
