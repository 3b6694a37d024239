# STSCL row ([spec: composite STSCL chain]): the row layout, its kit DRC/LVS, romux's deck, and the chain in ngspice.
#   make scl-row       tests/test_scl_row.py
#   make scl-faults    tests/test_scl_faults.py (planted faults on the STSCL cells)
.PHONY: scl-row scl-faults
scl-row: $(VENV) netlists
	$(PY) -m pytest -q tests/test_scl_row.py
scl-faults: $(VENV) netlists
	$(PY) -m pytest -q tests/test_scl_faults.py
