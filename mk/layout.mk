# Layout chain (romux/layout.py): GDS in build/gds/, never committed.
.PHONY: cells drc lvs lvs-ports xor nets png
cells: $(VENV)
	$(PY) -m romux.layout cells
drc: $(VENV)
	$(PY) -m romux.layout drc
lvs: $(VENV)
	$(PY) -m romux.layout lvs
# positional LVS: every cell's CDL .SUBCKT line against the Verilog port order, one kit LVS run
# (an explicit rule, so lvs-% never takes it for a cell named "ports")
lvs-ports: $(VENV)
	$(PY) -m romux.layout lvs-ports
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
