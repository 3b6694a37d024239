# STSCL design study (issue 4): build/stscl/*.csv, report/stscl.md, report/stscl_*.png
.PHONY: stscl
stscl: $(VENV) check
	$(PY) -m romux.stscl
