"""The area table: every cell has an entry in tech/area.yaml, bounds follow the kit LEF, errors
name the cell, docs/area.md is what `make area` writes, and every laid CMOS cell ([spec: bar area CMOS]) is
within its bound, but those tech/area.yaml over_bound names ([spec: bar area relaid mux2]). The STSCL cells' bounds
([spec: bar area sclmux2]) and the over_bound cells' are in tests/open until they are met."""
import pytest

from romux import area as A
from romux import characterize as K
from romux import cells as C
from romux import layout as L
from romux.provenance import without_run_line


@pytest.fixture(scope="session")
def rows():
    L.build_once()
    return {r["cell"]: r for r in A.rows()}


OVER = A.spec().get("over_bound") or {}      # held by tests/open/test_area_cmos.py
CMOS_BOUNDED = [c for c in L.lvs_cells() if A.bound(c)[2] is not None and C.get(c).kind in K.CMOS_KINDS
                and c not in OVER]


@pytest.mark.parametrize("cell", CMOS_BOUNDED)
def test_area_within_bound(rows, cell):
    r = rows[cell]
    assert r["within"], (f"{cell}: {r['area']:.2f} um2 ({r['sites']} sites) is over its bound "
                         f"{r['bound']:.2f} um2 ({r['kit'] or 'fixed'})")




def test_over_bound_names_exactly_the_cmos_cells_over_their_bound(rows):
    """tech/area.yaml over_bound lists laid CMOS cells that are over their bound today, each with
    its reason: a listed cell within its bound leaves the list (and comes under
    test_area_within_bound)."""
    for c, why in OVER.items():
        assert c in rows and C.get(c).kind in K.CMOS_KINDS, f"over_bound names {c}, no laid CMOS cell"
        assert why, f"over_bound gives no reason for {c}"
        assert not rows[c]["within"], f"{c} is within its bound: take it off over_bound"


def test_every_romux_cell_has_an_area_entry():
    missing = [c.name for c in C.romux_cells() if c.name not in A.spec()["cells"]]
    assert missing == []


def test_bound_follows_the_kit_lef():
    """The bound is ratio x scale x the counterpart's LEF area (SIZE w BY h)."""
    kit = A.kit_areas()
    k, ka, b = A.bound("romux_tgmux2_1")
    assert (k, ka) == ("sg13g2_mux2_1", pytest.approx(4.8 * 3.78))
    assert b == pytest.approx(A.spec()["default_ratio"] * kit["sg13g2_mux2_1"])
    k4, _, b4 = A.bound("romux_tgmux2_4")
    assert b4 == pytest.approx(1.5 * A.spec()["default_ratio"] * kit[k4])


def test_unknown_cell_and_kit_cell_are_named():
    with pytest.raises(A.AreaError, match="romux_nomux_1"):
        A.bound("romux_nomux_1")
    sp = {"default_ratio": 1.3, "cells": {"romux_x": {"kit": "sg13g2_nosuch_1"}}}
    with pytest.raises(A.AreaError, match="sg13g2_nosuch_1"):
        A.bound("romux_x", sp)


def test_docs_area_is_current(rows):
    """docs/area.md is what `make area` writes from the laid cells (regenerate it after a change),
    all but its run line (a regeneration names the commit of this tree; tests/test_run_headers.py
    checks the committed one)."""
    assert without_run_line(A.DOC.read_text()) == without_run_line(A.markdown(list(rows.values())))

