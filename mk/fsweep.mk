# Forced-stack mux2 leakage-delay sweep ([spec: study forced-stack sweep]): build/fsweep/*.csv,
# report/fsmux2_sweep.md and .png (points in cells/fsmux2/fsmux2.yaml sweep:)
.PHONY: fsweep
fsweep: $(VENV) check
	$(PY) -m romux.fsweep
