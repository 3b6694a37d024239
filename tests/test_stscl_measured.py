"""The STSCL measured table ([spec: study STSCL measured table]) on the extracted netlists with the extracted bias
cell: every STSCL cell has rows at typ and slow for every I_tail multiple, the swing at the
operating point holds the truth-table bar, and the FO1 maximum toggle rate is a measured
frequency. One computation (romux/postlayout.py stscl_results(), cached by content under a lock)
serves this test and `make report`."""
import pytest

from romux import checks
from romux import postlayout as P
from romux.ngspice import stscl_op
from romux.stscl import measured as M


@pytest.fixture(scope="module")
def rows():
    return P.stscl_results()


def test_every_stscl_cell_has_measured_rows(rows):
    mults = stscl_op()["measured"]["itail_mult"]
    want = {(c, cn, m) for c in M.CELLS for cn in P.STSCL_CORNERS for m in mults}
    got = {(r["cell"], r["corner"], r["mult"]) for r in rows}
    assert want <= got, f"no measured row for {sorted(want - got)}"
    bad = [f"{r['cell']} {r['corner']} x{r['mult']}: {k} {r[k]!r}" for r in rows
           for k in ("tpd_fo1", "tpd_fo4", "i_gate", "swing") if not r[k] > 0]
    assert not bad, "; ".join(bad)
    text = "\n".join(P.stscl_section())
    assert "no extracted bench" not in text and "not laid" not in text


def test_swing_at_the_operating_point(rows):
    """STSCL outputs at x1 swing at least checks.SWING_MIN of V_SW (the truth-table bar)."""
    vsw = stscl_op()["v_sw"]
    low = [f"{r['cell']} {r['corner']}: {r['swing'] * 1e3:.1f} mV" for r in rows
           if r["mult"] == 1 and r["cell"] not in M.CMOS_OUT and r["swing"] < checks.SWING_MIN * vsw]
    assert not low, f"swing below {checks.SWING_MIN:.0%} of V_SW ({vsw * 1e3:.0f} mV): " + ", ".join(low)


def test_max_toggle_fo1_is_measured(rows):
    """Bracketed by a burst that reaches the bar and the next, which does not: never a bound."""
    bad = []
    for r in rows:
        f, lo, hi, b = (r[f"fmax_fo1{s}"] for s in ("", "_lo", "_hi", "_bound"))
        if b or not (lo and hi and lo <= f < hi):
            bad.append(f"{r['cell']} {r['corner']} x{r['mult']}: {f!r} in [{lo!r}, {hi!r}] {b}")
    assert not bad, "; ".join(bad)


def test_fmax_brackets_and_bounds():
    curve = [(1.0, 0.95), (2.0, 0.9), (4.0, 0.7), (8.0, 0.3)]
    r = M.fmax(curve, 0.8, cmos=False)
    assert r["bound"] == "" and (r["lo"], r["hi"]) == (2.0, 4.0) and r["f"] == pytest.approx(2.0 * 2 ** 0.5)
    assert M.fmax(curve, 0.8, cmos=True)["f"] == 2.0
    assert M.fmax(curve, 0.99, cmos=False)["bound"] == "below"
    assert M.fmax(curve, 0.2, cmos=False) == {"f": 8.0, "lo": 8.0, "hi": None, "bound": "above"}
    with pytest.raises(M.MeasureError, match="romux_nosuch"):
        M.delay_deck("romux_nosuch", "typ", 1e-8)
