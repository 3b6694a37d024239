"""The whole study (`make stscl`, `python -m romux.stscl`): every deck of every step is
submitted to one pool (one ngspice per core, the longest decks first, so no core idles at a
step's end), then each step reads its results back."""
from __future__ import annotations

import time

from .. import ngspice
from ..paths import REPORT
from . import bias as B, conv as V, dc as X, delay as D, load as Ld, mc as M
from .common import OUT, pvt_corners, sims, write_csv
from .report import report

# rough relative cost of a deck of each step: the order decks are started in
COST = {"converters": 50, "Monte Carlo": 25, "speed": 8, "CMOS rivals": 10, "DC transfer": 2,
        "bias loop": 1.5, "load sweep": 1}


def main():
    t0 = time.time()
    REPORT.mkdir(exist_ok=True)
    OUT.mkdir(parents=True, exist_ok=True)
    corners = pvt_corners() + ["typ", "slow", "fast"]
    steps = {"load sweep": Ld.load_jobs(), "bias loop": B.bias_jobs(corners),
             "DC transfer": X.transfer_jobs(corners), "speed": D.delay_jobs(),
             "CMOS rivals": D.cmos_jobs(), "converters": V.conv_jobs(), "Monte Carlo": M.mc_jobs()}
    order = sorted(((COST[s], n, s) for s, jobs in steps.items() for n in jobs), reverse=True)
    step_of = {n: s for _, n, s in order}
    jobs = {n: steps[s][n] for _, n, s in order}
    res = sims(jobs)
    timing = {s: 0.0 for s in steps}
    for n, s in step_of.items():
        timing[s] += ngspice.DURATIONS.get(n, 0.0)
    for s, t in timing.items():
        print(f"stscl: {s} {t:.1f} s simulated", flush=True)
    rows, fits, ranges, diode, slopes = Ld.load_collect(res)
    bias = B.bias_collect(corners, res)
    xfer = X.transfer_collect(corners, res)
    dly = D.delay_collect(res=res)
    cmos = D.cmos_collect(res=res)
    conv, ccurves = V.conv_collect(res=res)
    mc = M.mc_collect(res)
    write_csv("load_sweep", rows)
    write_csv("load_fit", fits)
    write_csv("load_range", ranges)
    write_csv("diode", diode)
    write_csv("slopes", slopes)
    write_csv("bias", bias)
    xrows = [{"corner": c, "path": p, "gain": v["gain"], "swing": v["swing"], "snm": v["snm"]}
             for c, d in xfer.items() for p, v in d.items()]
    write_csv("transfer", xrows)
    write_csv("delay", dly)
    write_csv("cmos", cmos)
    write_csv("converters", conv)
    write_csv("mc", mc)
    report(rows, fits, ranges, diode, slopes, bias, xfer, xrows, dly, cmos, conv, ccurves, mc,
           timing, time.time() - t0)
    print(f"stscl: done in {time.time() - t0:.0f} s -> report/stscl.md, build/stscl/*.csv")
