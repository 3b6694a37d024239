# romux's own deck (checks/romux.lvs, driver romux/deck.py): net-aware rules NW.b1, RX.LW1,
# RX.BT1, RX.TS1 (tech/template.yaml, romux_deck). One KLayout run per library GDS.
#   make deck          rule test layouts, then every laid cell and the abutment array
#   make deck-cases    the rule test layouts only (tests/cases/deck_cases.rb)
#   make deck-<cell>   one laid cell, e.g. make deck-romux_sclmux2
DECK_LIB   := build/gds/romux.gds
DECK_ARRAY := build/gds/romux_deck.gds
DECK_CELLS := $(if $(wildcard mk/layout.mk),cells)

.PHONY: deck deck-cases
deck: deck-cases $(DECK_CELLS)
	$(PY) -m romux.deck $(DECK_LIB) --out build/deck/lib
	$(PY) -m romux.deck $(DECK_ARRAY) --out build/deck/array

deck-cases: $(VENV) netlists
	$(PY) -m romux.deck --cases --out build/deck/cases

deck-%: $(VENV) netlists $(DECK_CELLS)
	$(PY) -m romux.deck $(DECK_LIB) --cells $* --out build/deck/lib
