# romux: two commands set everything up on a fresh machine: `make report` and `make test`.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PY := .venv/bin/python
VENV := .venv/.done
JOBS ?= $(shell nproc)

.PHONY: all test report check netlists truth leak leak125 clean help
all: test

help:
	@echo "make test      - all tests (truth tables, checks, layout chain) on every cell"
	@echo "make report    - the comparison study into report/"
	@echo "make netlists  - build/cdl/romux.cdl and romux.spice from cells/*/*.yaml"
	@echo "make truth     - truth tables at typ and slow only"
	@echo "make leak      - standby leakage at typ and slow; make leak125: tt/ss/ff at 1.20 V 125 C"
	@echo "make check     - is every tool and the kit where romux expects it"
	@echo "make fsweep    - the forced-stack mux2 leakage-delay sweep (report/fsmux2_sweep.md)"

check:
	@bash scripts/check_env.sh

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

test: $(VENV) check
	$(PY) -m pytest -q -n $(JOBS) --durations=10 --ignore=tests/open tests

clean:
	rm -rf build

-include mk/*.mk

.PHONY: ci-summary damage open-bars
ci-summary:
	@cat build/ci-summary.md 2>/dev/null || { echo "romux: no build/ci-summary.md yet: run make test" >&2; exit 1; }

damage: $(VENV) check
	$(PY) -m pytest -q -n $(JOBS) -m damage tests

# bars of open issues not met yet (tests/open/README.md): expected to fail until they are
open-bars: $(VENV) check
	$(PY) -m pytest -q -n $(JOBS) tests/open
