"""Area of every laid cell within its bound (tech/area.yaml: kit counterpart from the kit LEF,
1.3x unless stated), and docs/area.md generated from the same numbers."""
import pytest

from romux import area as A
from romux import cells as C
from romux import layout as L


@pytest.fixture(scope="session")
def rows():
    L.build_once()
    return {r["cell"]: r for r in A.rows()}


BOUNDED = [c for c in L.lvs_cells() if A.bound(c)[2] is not None]


@pytest.mark.parametrize("cell", BOUNDED)
def test_area_within_bound(rows, cell):
    r = rows[cell]
    assert r["within"], (f"{cell}: {r['area']:.2f} um2 ({r['sites']} sites) is over its bound "
                         f"{r['bound']:.2f} um2 ({r['kit'] or 'fixed'})")


