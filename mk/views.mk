# Library views (the `view ...` rows of tech/spec.yaml): views/lef/romux.lef (romux/lef.py from the library GDS) and
# views/lib/romux_<corner>.lib (romux/liberty.py, characterized by romux/characterize.py).
#   make views         LEF and the three Liberty corners (committed; never typed)
#   make lef           the LEF only
#   make liberty       the Liberty corners only
#   make char-<cell>   characterize one cell at every corner into build/char/
.PHONY: views lef liberty
views: lef liberty
lef: $(VENV) cells
	$(PY) -m romux.lef
liberty: $(VENV) check netlists
	$(PY) -m romux.liberty
char-%: $(VENV) check netlists
	$(PY) -m romux.characterize $*
# datasheets: docs/cells/<cell>.md + small PNG + index (committed), PDFs into build/datasheets/
.PHONY: datasheets
datasheets: $(VENV) views
	$(PY) -m romux.datasheet
# the kit's mux2_1/mux4_1/ebufn_2 through the same characterizer (build/char/ only), beside our
# cells and against the kit's Liberty: report/liberty_kit.md (also written by make report)
.PHONY: kit-compare
kit-compare: $(VENV) check netlists
	$(PY) -m romux.kitchar
