"""`python -m romux.stscl` (make stscl): every step into build/stscl/*.csv, report/stscl.md."""
from __future__ import annotations

import sys
import time

from .common import *  # noqa: F401,F403
from .common import _crossings, _eng, _fig, _save  # noqa: F401
from .load import load_sweep
from .bias import bias_study
from .transfer import transfer_study
from .speed import delay_study, cmos_study
from .converters import conv_study
from .montecarlo import mc_study
from .standby import standby_study
from .report import report


def main():
    t0 = time.time()
    o, s = op(), study()
    REPORT.mkdir(exist_ok=True)
    OUT.mkdir(parents=True, exist_ok=True)
    timing = {}

    def step(name, fn, *a):
        t = time.time()
        r = fn(*a)
        timing[name] = time.time() - t
        print(f"stscl: {name} {timing[name]:.1f} s", flush=True)
        return r

    rows, fits, ranges, diode, slopes = step("load sweep", load_sweep)
    corners = pvt_corners() + ["typ", "slow", "fast"]
    bias = step("bias loop", bias_study, corners)
    xfer = step("DC transfer", transfer_study, corners)
    dly = step("speed", delay_study)
    cmos = step("CMOS rivals", cmos_study)
    conv, ccurves = step("converters", conv_study)
    mc = step("Monte Carlo", mc_study)
    sb = step("standby", standby_study)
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
           sb, timing, time.time() - t0)
    print(f"stscl: done in {time.time() - t0:.0f} s -> report/stscl.md, build/stscl/*.csv")



if __name__ == "__main__":
    main()
    sys.exit(0)
