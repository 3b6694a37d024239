# Parasitic extraction (romux/extract.py): Magic R+C netlists in build/pex/, never committed.
.PHONY: extract extract-kit
extract: $(VENV)
	$(PY) -m romux.extract
extract-kit: $(VENV)
	$(PY) -m romux.extract --kit
extract-%: $(VENV)
	$(PY) -m romux.extract $*
