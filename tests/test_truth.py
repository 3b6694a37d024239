"""Full truth tables of every cell at typ and slow (each cell's row; [spec: bar CMOS levels])."""
import pytest

from romux import cells as C
from romux import checks
from romux.composites import COMPOSITES
from romux.truth import cmos_cells, stscl_cells
from romux.ngspice import stscl_op

CORNERS = ("typ", "slow")
CMOS = [c.name for c in cmos_cells()]
STSCL = [c.name for c in stscl_cells()]


def _res(truth_results, corner, part):
    r = truth_results[corner]
    assert part not in r["errors"], r["errors"].get(part)
    return r


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CMOS + STSCL)
def test_truth_table(cell, corner, truth_results):
    c = checks.lookup(cell)
    part = "stscl" if cell in STSCL else "cmos"
    r = _res(truth_results, corner, part)
    rows = r[part][cell]["rows"]
    n_in = len([p for p in c.logical(c.inputs) if p != "SLEEP" or part == "cmos"]) + (1 if c.kind == "tristate" else 0)
    assert len(rows) == 2 ** n_in, "not every input combination was simulated"
    if part == "cmos":
        bad = checks.cmos_failures(c, rows, r["vdd"])
    else:
        bad = checks.stscl_failures(c, rows, r["vdd"], r["v_sw"])
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", ["romux_sclmux2", "romux_sclmux4"])
def test_stscl_sleep_cuts_tail(cell, corner, truth_results):
    r = _res(truth_results, corner, "stscl")["stscl"][cell]
    active = min(abs(row["meas"]["ITAIL"]) for row in r["rows"])
    # [spec: study STSCL standby] the active tail at least half of I_tail; SLEEP cuts it below SLEEP_MAX
    assert active > 0.5 * stscl_op()["i_tail"], f"{cell}: active tail current {active:.3g} A"
    assert abs(r["sleep_itail"]) < checks.SLEEP_MAX * active, (
        f"{cell}: standby {abs(r['sleep_itail']):.3g} A vs active {active:.3g} A")


@pytest.mark.parametrize("corner", CORNERS)
def test_bias_sleep_pulls_tail_refs_low(corner, truth_results):
    b = _res(truth_results, corner, "stscl")["bias"]
    assert b["sleep:VBN1"] < 0.01 and b["sleep:VBN2"] < 0.01, b    # V [spec: cell romux_sclbias]


@pytest.mark.parametrize("corner", CORNERS)
def test_keeper_holds(corner, truth_results):
    k = truth_results[corner]["keeper"]
    assert isinstance(k, dict), k
    vdd = truth_results[corner]["vdd"]
    # [spec: bar CMOS levels] the held bus within 10 % of its rail
    assert k["zmin"] > 0.9 * vdd, f"keeper lost the 1 while both drivers were off: min {k['zmin']:.3f} V"
    assert k["zmax"] < 0.1 * vdd, f"keeper lost the 0 while both drivers were off: max {k['zmax']:.3f} V"
