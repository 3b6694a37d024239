# romux: two commands set everything up on a fresh machine: `make report` and `make test`.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# A wrong kit stops every verb here before anything runs, with one line naming it
# (romux.paths.kit_error, the check every `python -m romux.<module>` makes too).
KIT_ERROR := $(shell cd $(CURDIR) && PDK='$(PDK)' python3 -c 'import romux.paths as p; print(p.kit_error() or "")' 2>&1)
ifneq ($(KIT_ERROR),)
$(error romux: $(KIT_ERROR))
endif
export PDK := ihp-sg13g2
# The command each page written by this run names on its run line (romux/provenance.py).
ROMUX_RUN ?= make $(or $(MAKECMDGOALS),all)
export ROMUX_RUN
PY := .venv/bin/python
VENV := .venv/.done
JOBS ?= $(shell nproc)

.PHONY: all test report check kit-check netlists truth leak leak125 clean help unmet release
all: test

help:
	@echo "make test      - all tests (truth tables, checks, layout chain) on every cell"
	@echo "make report    - the comparison study into report/"
	@echo "make netlists  - build/cdl/romux.cdl and romux.spice from cells/*/*.yaml"
	@echo "make truth     - truth tables at typ and slow only"
	@echo "make leak      - standby leakage at typ and slow; make leak125: tt/ss/ff at 1.20 V 125 C"
	@echo "make check     - is every tool and the kit where romux expects it"
	@echo "make fsweep    - the forced-stack mux2 leakage-delay sweep (report/fsmux2_sweep.md)"
	@echo "make unmet     - the one list of unmet figures (tech/spec.yaml against the last make test)"
	@echo "make release   - tag a release; refused, naming the rows, while that list holds any"

check:
	@bash scripts/check_env.sh

kit-check:
	@:

$(VENV): requirements.txt
	@bash scripts/check_env.sh
	python3.11 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	@touch $@

netlists: $(VENV)
	$(PY) -m romux.cells

truth: $(VENV) check
	$(PY) -m pytest -q -n $(JOBS) tests/test_truth.py

leak: $(VENV) check
	$(PY) -m romux.leak typ slow

leak125: $(VENV) check
	$(PY) -m romux.leak tt125 ss125 ff125

report: $(VENV) check stscl fsweep
	$(PY) -m romux.report
	$(PY) -m romux.block muxblock --report

# Every test, the open bars of tests/open too, in one run whose results (build/junit/test.xml)
# `make unmet` reads. The open bars may fail (their rows stay on the list); romux.unmet --gate
# fails the run on any other failure, on an open bar that passes and on a stale tech/spec.yaml.
test: $(VENV) check
	@mkdir -p build/junit && rm -f build/junit/*.xml
	$(PY) -m pytest -q -n $(JOBS) --durations=10 --junitxml=build/junit/test.xml tests; \
	  $(PY) -m romux.unmet --gate $$?

# the one list of unmet figures, from the results of the last run (never re-run); build/unmet.md
unmet: $(VENV)
	@$(PY) -m romux.unmet

# a release tag (tech/spec.yaml release:), refused while the list holds a row
release: $(VENV)
	$(PY) -m romux.unmet --release

clean:
	rm -rf build

-include mk/*.mk

.PHONY: ci-summary damage open-bars
ci-summary:
	@cat build/ci-summary.md 2>/dev/null || { echo "romux: no build/ci-summary.md yet: run make test" >&2; exit 1; }

damage: $(VENV) check
	$(PY) -m pytest -q -n $(JOBS) -m damage tests

# the open bars, not met yet (tests/open/README.md), alone: they fail until they are met
# (make test runs them too, and keeps their rows on the list)
open-bars: $(VENV) check
	$(PY) -m pytest -q -n $(JOBS) tests/open
