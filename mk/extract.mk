# Parasitic extraction (romux/extract.py): Magic R+C netlists in build/pex/, never committed.
.PHONY: extract extract-kit
extract: $(VENV)
	$(PY) -m romux.extract
extract-kit: $(VENV)
	$(PY) -m romux.extract --kit
extract-%: $(VENV)
	$(PY) -m romux.extract $*

# Cross-check extractor: klayout-pex (kpex) needs Python 3.12, in a venv of its own.
KPEX_PY ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python) $(shell command -v python3.12))
KPEX_VENV := build/kpex-venv/.done
$(KPEX_VENV):
	@test -n "$(KPEX_PY)" || { echo "kpex needs Python 3.12: none found (set KPEX_PY)"; exit 1; }
	$(KPEX_PY) -m venv build/kpex-venv
	build/kpex-venv/bin/pip install -q klayout-pex
	@touch $@
kpex-venv: $(KPEX_VENV)
kpex: $(VENV) $(KPEX_VENV)
	$(PY) -m romux.kpex
.PHONY: kpex kpex-venv
# Extracted truth tables (romux/extracted.py) against the Verilog model, typ and slow.
extracted: $(VENV)
	$(PY) -m romux.extracted typ slow
.PHONY: extracted
