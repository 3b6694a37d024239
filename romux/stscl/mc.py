"""7. Mismatch: Monte Carlo of the bias cell and two sclmux2 in a loop (mos_tt_mismatch)."""
from __future__ import annotations

import math

import numpy as np

from .. import cells as C
from ..ngspice import run, run_many
from ..paths import BUILD
from .common import *  # noqa: F401,F403
from .common import _crossings, _eng  # noqa: F401
from .dc import snm  # noqa: F401

MC_PARTS = 2


def mc_files(seed, runs):
    vdd, temp = 1.2, 25
    o = op()
    a = 1.1 * o["v_sw"]
    ckt = [hdr("mos_tt_mismatch", vdd, temp, "sclmux2 mismatch"), f"VDD VDD 0 {vdd}", "VSL sleep 0 0",
           f"VR r 0 PWL(0 {-a} 1 {a})"] + bias_lines(vdd) + static("zero", 0, vdd) + driven("d", "r", vdd)
    ckt += [mux2("G1", pair("d"), pair("zero"), pair("zero"), pair("o1")),
            mux2("G2", pair("d"), pair("zero"), pair("zero"), pair("o2")), ".end"]
    ctrl = [".control", "set appendwrite", f"setseed {seed}", "source mc.cir", "let k = 0", f"while k < {runs}",
            "  if k > 0", "    mc_source", "  end",
            "  tran 4m 1 0 4m", "  let d1 = v(o1p)-v(o1n)", "  let d2 = v(o2p)-v(o2n)",
            "  wrdata mc.txt v(r) d1 d2", "  let k = k + 1", "end", "echo RES DONE 1", ".endc",
            ".end"]
    return "* mc driver\nVdum dum 0 0\nRdum dum 0 1\n" + "\n".join(ctrl) + "\n", "\n".join(ckt) + "\n"

def mc_jobs():
    n = study()["mc_runs"]
    jobs = {}
    for p in range(MC_PARTS):
        name = f"stscl_mc_{p}"
        drv, ckt = mc_files(11 + p, n // MC_PARTS)
        d = BUILD / "sim" / name
        d.mkdir(parents=True, exist_ok=True)
        (d / "mc.txt").unlink(missing_ok=True)        # the deck appends to it
        jobs[name] = (drv, 600, {"mc.cir": ckt})
    return jobs


def mc_collect(res=None):
    parts = MC_PARTS
    rows = []
    for p in range(parts):
        a = np.loadtxt(BUILD / "sim" / f"stscl_mc_{p}" / "mc.txt", ndmin=2)
        cut = np.where(np.diff(a[:, 0]) < 0)[0] + 1
        for k, blk in enumerate(np.split(a, cut)):
            vin, d1, d2 = blk[:, 1], blk[:, 3], blk[:, 5]
            rows.append({"run": len(rows), "swing1": float((d1.max() - d1.min()) / 2),
                         "swing_lo1": float(-d1.min()), "swing_hi1": float(d1.max()),
                         "gain1": float(np.gradient(d1, vin).max()),
                         "snm": float(snm(vin, d1, vin, d2))})
    return rows


def mc_study():
    return mc_collect(sims(mc_jobs()))
