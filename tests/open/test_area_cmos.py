"""Bar ([spec: bar area relaid mux2]): the CMOS cells relaid within the rail bands within their area bound
(tech/area.yaml; 1.3x the kit counterpart). Not met: the cells tech/area.yaml over_bound names, each
with its reason (romux_tgmux2_1 and romux_aoimux2_1: 7 sites against a 6.5-site bound); every other CMOS cell is held
to its bound by tests/test_area_table.py."""
from romux import area as A
from romux import layout as L


def test_relaid_cmos_cells_within_their_area_bound():
    L.build_once()
    rows = {r["cell"]: r for r in A.rows()}
    over = A.spec().get("over_bound") or {}
    assert over, "tech/area.yaml over_bound is empty: this bar is met, move it into tests/"
    miss = [rows[c] for c in over if not rows[c]["within"]]
    assert not miss, "; ".join(f"{r['cell']}: {r['area']:.2f} um2 ({r['sites']} sites) is over its bound "
                               f"{r['bound']:.2f} um2 ({r['kit'] or 'fixed'})" for r in miss)
