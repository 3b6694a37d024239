# Layout checks beyond the kit decks (romux/layout.py, romux/area.py).
.PHONY: area template probe
area: $(VENV)
	$(PY) -m romux.area
template: $(VENV)
	$(PY) -m romux.layout template
probe: $(VENV) cells
	$(PY) -m romux.probe
