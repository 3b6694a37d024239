"""Bar ([spec: bar STSCL swing every corner]): every STSCL cell's truth table holds at every corner the benches run,
tech/corners.yaml's and the STSCL study's 15 PVT corners (tech/stscl.yaml study: pvt), not at typ
and slow alone: |X_P - X_N| at least 0.8 V_SW with the right sign in every input state, CMOS
outputs within 10 % of the rails (romux.checks, the judgement of tests/test_truth.py), on the
truth-table bench of romux/truth.py biased by romux_sclbias. Not met: romux_sclmux4 at ff 125 C
(report/sclmux8_headroom.md: 0.78 V_SW on its worst path, the A3 path with every select high)."""
from romux import checks, truth
from romux.ngspice import SimError, corner, corners, run_many, stscl_op
from romux.stscl import pvt_corners


def bench_corners() -> list[str]:
    """Every corner a bench runs, one name per distinct (lib, vdd, temp)."""
    seen = {}
    for cn in [*corners(), *pvt_corners()]:
        c = corner(cn)
        seen.setdefault((c["lib"], c["vdd"], c["temp"]), cn)
    return list(seen.values())


def _worst(cell, rows, v_sw):
    """The smallest |X_P - X_N| / V_SW over the states, with its state (None: no differential output)."""
    out = [(abs(r["meas"][f"{o}_P"] - r["meas"][f"{o}_N"]) / v_sw, r["state"])
           for r in rows for o in cell.evaluate(r["state"]) if f"{o}_P" in r["meas"]]
    return min(out, key=lambda x: x[0]) if out else None


def test_stscl_truth_every_corner():
    cells, v_sw = truth.stscl_cells(), stscl_op()["v_sw"]
    jobs, plans = {}, {}
    for cn in bench_corners():
        tag = cn.replace("@", "_")
        for name, (deck, plan) in truth.stscl_decks(cn, cells, f"openswing_{tag}_").items():
            jobs[name], plans[name] = deck, (cn, plan)
    runs = run_many(jobs, cache=True)
    crashed = {n: r for n, r in runs.items() if isinstance(r, SimError)}
    if crashed:
        raise RuntimeError("STSCL truth decks failed: " + "; ".join(f"{n}: {e}" for n, e in crashed.items()))
    misses, worst = [], {}
    for name, (cn, plan) in plans.items():
        vdd = corner(cn)["vdd"]
        for cname, r in truth._collect(runs[name], plan, "stscl", vdd).items():
            c = checks.lookup(cname)
            w = _worst(c, r["rows"], v_sw)
            if w and (cname not in worst or w[0] < worst[cname][0]):
                worst[cname] = (w[0], cn)
            bad = checks.stscl_failures(c, r["rows"], vdd, v_sw)
            if bad:                                  # swing misses first, then CMOS outputs
                what = f"{w[0]:.2f} V_SW in {w[1]}" if w else bad[0].removeprefix(cname + " ")
                misses.append((w is None, f"{cname} at {cn}: {what} ({len(bad)} states miss)"))
    assert len({cn for cn, _ in plans.values()}) >= 17 and worst, "not every corner was run"
    assert not misses, "; ".join(m for _, m in sorted(misses)) + " | lowest swing of each cell: " + ", ".join(
        f"{c} {v:.2f} V_SW at {cn}" for c, (v, cn) in sorted(worst.items()))
