# Router access of signal pins (romux/pinaccess.py, layout/pins.rb): on the Metal1 x grid,
# at least two free Metal2 track crossings with room for a Via1.
#   make pins            every laid cell
#   make pins-<cell>     one cell, e.g. make pins-romux_tinvn_1
.PHONY: pins
pins: $(VENV) cells
	$(PY) -m romux.pinaccess
pins-%: $(VENV) cells
	$(PY) -m romux.pinaccess $*
