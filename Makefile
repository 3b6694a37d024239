# romux: two commands set everything up on a fresh machine: `make report` and `make test`.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PY := .venv/bin/python
VENV := .venv/.done
JOBS ?= $(shell nproc)

.PHONY: all test report check netlists truth clean help
all: test

help:
	@echo "make test      - all tests (truth tables, checks, layout chain) on every cell"
	@echo "make report    - the comparison study into report/"
	@echo "make netlists  - build/cdl/romux.cdl and romux.spice from cells/*/*.yaml"
	@echo "make truth     - truth tables at typ and slow only"
	@echo "make check     - is every tool and the kit where romux expects it"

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

test: $(VENV) check
	$(PY) -m pytest -q -n $(JOBS) --durations=10 tests

clean:
	rm -rf build

-include mk/*.mk
