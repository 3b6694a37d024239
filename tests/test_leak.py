"""The standby leakage bench ([spec: study leakage bench]) and the leakage bars it judges."""
import json
import math

import pytest

from romux import dynamic, leak
from romux.postlayout import FS_LEAK_RATIO   # [spec: bar forced-stack leakage] worst state at ss125 at most 1/5 of mux2_1's

CELLS = [c.name for c in leak.leak_cells()]


@pytest.fixture(scope="session")
def typ():
    return leak.results("typ")


@pytest.mark.parametrize("cell", CELLS)
def test_leakage_positive_finite_reproducible(cell, typ):
    for r in typ["cells"][cell]["rows"]:
        assert math.isfinite(r["total"]) and r["total"] > 0, f"{cell} {r['state']}: {r['total']}"
    # reproducible: a sample of each cell's states (first, middle, last) solved again, in the
    # opposite order, in another circuit and session; each state within 1% of the full run
    again = leak.rerun("typ")[cell]
    assert len(again) == len(leak.sample(typ["cells"][cell]["rows"]))
    rows = {json.dumps(r["state"], sort_keys=True): r["total"] for r in typ["cells"][cell]["rows"]}
    for r in again:
        a, b = rows[json.dumps(r["state"], sort_keys=True)], r["total"]
        assert abs(a - b) <= 0.01 * a, (   # [spec: study leakage bench] reproducible within 1 %
            f"{cell} {r['state']}: {a:.4g} A then {b:.4g} A")


@pytest.mark.parametrize("corner", leak.LEAK_CORNERS)
@pytest.mark.parametrize("drive", (1, 2))
def test_forced_stack_beats_aoi(drive, corner):
    c = leak.results(corner)["cells"]
    fs, aoi = c[f"romux_fsmux2_{drive}"]["worst"], c[f"romux_aoimux2_{drive}"]["worst"]
    assert fs < aoi, f"{corner}: fsmux2_{drive} worst {fs * 1e12:.1f} pA, aoimux2_{drive} worst {aoi * 1e12:.1f} pA"


@pytest.mark.parametrize("corner", leak.LEAK_CORNERS)
@pytest.mark.parametrize("cell", [c.name for c in leak.leak_cells() if c.kind == "stscl"])
def test_stscl_standby_below_one_percent_of_active(cell, corner):
    r = leak.results(corner)
    standby, active = r["cells"][cell]["worst"], r["active"][cell]
    assert active > 0 and standby < 0.01 * active, (   # [spec: study STSCL standby] standby under 1 % of active
        f"{cell} {corner}: standby {standby * 1e12:.1f} pA, active {active * 1e9:.2f} nA")


PG_RATIO = 0.10     # [spec: bar power-gated driver] a power-gated driver at most 1/10 of tbufn_1 and of ebufn_2


@pytest.mark.parametrize("cell", ("romux_pgtbufn_1", "romux_pgtbufn_2"))
def test_power_gated_driver_tenth_of_rivals(cell):
    c = leak.results("ff125")["cells"]
    pg = c[cell]["worst"]
    for rival in ("romux_tbufn_1", "sg13g2_ebufn_2"):
        assert pg <= PG_RATIO * c[rival]["worst"], (
            f"ff125: {cell} worst {pg * 1e12:.0f} pA, {rival} worst {c[rival]['worst'] * 1e12:.0f} pA")




@pytest.mark.parametrize("cell", ("romux_fsmux2_1", "romux_fsmux2_2"))
def test_forced_stack_fifth_of_kit_mux2_at_ss125(cell):
    c = leak.results("ss125")["cells"]
    fs, kit = c[cell]["worst"], c["sg13g2_mux2_1"]["worst"]
    assert fs <= FS_LEAK_RATIO * kit, (
        f"ss125: {cell} worst {fs * 1e12:.0f} pA, sg13g2_mux2_1 worst {kit * 1e12:.0f} pA")


def test_forced_stack_fifth_of_kit_mux2_extracted():
    """[spec: bar forced-stack leakage] on the extracted netlists (the report's post-layout leakage bench, ss125):
    one test for both drives, so one process computes the post-layout results, which
    `make report` then reads back (romux/postlayout.py caches them by the netlists' content)."""
    from romux import postlayout as P
    c = P.results()["leak"]["ss125"]["cells"]
    kit = c["sg13g2_mux2_1"]["worst"]
    for cell in ("romux_fsmux2_1", "romux_fsmux2_2"):
        fs = c[cell]["worst"]
        assert fs <= FS_LEAK_RATIO * kit, (
            f"ss125 extracted: {cell} worst {fs * 1e12:.0f} pA, sg13g2_mux2_1 worst {kit * 1e12:.0f} pA")
