"""Bar ([spec: bar area relaid mux2]): the CMOS cells relaid within the rail bands within their area bound
(tech/area.yaml; 1.3x the kit counterpart). Not met: the cells tech/area.yaml over_bound names, each
with its reason (romux_tgmux2_1 and romux_aoimux2_1: 7 sites against a 6.5-site bound); every other
CMOS cell is held to its bound by tests/test_area_table.py (the same test name, so a cell's row of
tech/spec.yaml names whichever holds it). With over_bound empty the bar is met and this file goes
(pytest then collects an empty parameter set, which romux.unmet --gate refuses)."""
import pytest

from romux import area as A
from romux import layout as L

OVER = A.spec().get("over_bound") or {}


@pytest.fixture(scope="module")
def rows():
    L.build_once()
    return {r["cell"]: r for r in A.rows()}


@pytest.mark.parametrize("cell", sorted(OVER))
def test_area_within_bound(rows, cell):
    r = rows[cell]
    assert r["within"], (f"{cell}: {r['area']:.2f} um2 ({r['sites']} sites) is over its bound "
                         f"{r['bound']:.2f} um2 ({r['kit'] or 'fixed'}): {OVER[cell]}")
