"""Area of every laid STSCL cell within its bound (tech/area.yaml; issue 9: sclmux2 at most
60 um2). The CMOS cells' bars (issue 8) are met and checked in tests/test_area_table.py."""
import pytest

from romux import area as A
from romux import characterize as K
from romux import cells as C
from romux import layout as L


@pytest.fixture(scope="session")
def rows():
    L.build_once()
    return {r["cell"]: r for r in A.rows()}


BOUNDED = [c for c in L.lvs_cells() if A.bound(c)[2] is not None and C.get(c).kind not in K.CMOS_KINDS]


@pytest.mark.parametrize("cell", BOUNDED)
def test_area_within_bound(rows, cell):
    r = rows[cell]
    assert r["within"], (f"{cell}: {r['area']:.2f} um2 ({r['sites']} sites) is over its bound "
                         f"{r['bound']:.2f} um2 ({r['kit'] or 'fixed'})")
