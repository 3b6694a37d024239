"""Bar ([spec: bar area sclmux2]): every laid STSCL cell within its area bound (tech/area.yaml; romux_sclmux2 at
most 60 um2). The CMOS cells' bounds ([spec: bar area CMOS]) are met and checked in tests/test_area_table.py.
Not met: sclmux2 at its mismatch sizes ([spec: study STSCL mismatch]) (28 sites, 101.6 um2: the two 0.5/4 loads in
their own wells leave no room; docs/stscl_sizing.md)."""
from romux import area as A
from romux import characterize as K
from romux import cells as C
from romux import layout as L


def test_stscl_cells_within_their_area_bound():
    L.build_once()
    rows = {r["cell"]: r for r in A.rows()}
    bounded = [c for c in L.lvs_cells() if A.bound(c)[2] is not None and C.get(c).kind not in K.CMOS_KINDS]
    assert bounded, "no laid STSCL cell has an area bound"
    over = [rows[c] for c in bounded if not rows[c]["within"]]
    assert not over, "; ".join(f"{r['cell']}: {r['area']:.2f} um2 ({r['sites']} sites) is over its bound "
                               f"{r['bound']:.2f} um2 ({r['kit'] or 'fixed'})" for r in over)
