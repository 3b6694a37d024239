# Layout chain (romux/layout.py): GDS in build/gds/, never committed.
.PHONY: cells drc lvs xor nets png
cells: $(VENV)
	$(PY) -m romux.layout cells
drc: $(VENV)
	$(PY) -m romux.layout drc
lvs: $(VENV)
	$(PY) -m romux.layout lvs
xor: $(VENV)
	$(PY) -m romux.layout xor
nets: $(VENV)
	$(PY) -m romux.layout nets
png: $(VENV)
	$(PY) -m romux.layout png
drc-%: $(VENV)
	$(PY) -m romux.layout drc $*
lvs-%: $(VENV)
	$(PY) -m romux.layout lvs $*
png-%: $(VENV)
	$(PY) -m romux.layout png $*
