# Routed block (romux/block.py): RTL to signed-off GDS in build/block/<name>/, report/block.md.
#   make block             the muxblock (built once for its inputs; tests and report share it)
#   make block-<name>      another block of blocks/, e.g. make block-pinblock
#   make block-report      report/block.md and report/block.png
.PHONY: block block-report
block: $(VENV) netlists
	$(PY) -m romux.block muxblock
block-report: $(VENV) netlists
	$(PY) -m romux.block muxblock --report
block-%: $(VENV) netlists
	$(PY) -m romux.block $*
