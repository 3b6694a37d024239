# STSCL design study (the `study STSCL ...` rows of tech/spec.yaml): build/stscl/*.csv, report/stscl.md, report/stscl_*.png
.PHONY: stscl
stscl: $(VENV) check
	$(PY) -m romux.stscl
