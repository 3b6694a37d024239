"""Step 7: mismatch Monte Carlo (mos_tt_mismatch, tt 25 C)."""
from __future__ import annotations

import numpy as np

from .common import *  # noqa: F401,F403
from .common import _crossings, _eng, _fig, _save  # noqa: F401
from .transfer import snm


# ---------------------------------------------------------------------------- 7. mismatch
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


MC_PARTS = 4     # sessions (seeds 11, 12, ...), fixed so the sample does not depend on the core count


def mc_study(tag="stscl_mc"):
    """study()["mc_runs"] runs in MC_PARTS ngspice sessions. Mismatch is the kit's own: each
    sg13_lv device instance draws agauss() offsets of delvto (sigma 3.9 mV/sqrt(W L um2) for
    NMOS, 2.2 for PMOS), factuo, W and L from sg13g2_moslv_mismatch.lib, anew at every
    mc_source; both gates and the bias cell (replica, reference, OTA) draw their own."""
    n = study()["mc_runs"]
    parts = MC_PARTS
    assert n % parts == 0, f"mc_runs {n} is not a multiple of {parts} sessions"
    jobs = {}
    for p in range(parts):
        name = f"{tag}_{p}"
        drv, ckt = mc_files(11 + p, n // parts)
        jobs[name] = (drv, 600, {"mc.cir": ckt})      # a run starts in an emptied folder: mc.txt is new
    check(run_many(jobs))
    rows = []
    for p in range(parts):
        a = np.loadtxt(BUILD / "sim" / f"{tag}_{p}" / "mc.txt", ndmin=2)
        cut = np.where(np.diff(a[:, 0]) < 0)[0] + 1
        for k, blk in enumerate(np.split(a, cut)):
            vin, d1, d2 = blk[:, 1], blk[:, 3], blk[:, 5]
            rows.append({"run": len(rows), "swing1": float((d1.max() - d1.min()) / 2),
                         "swing_lo1": float(-d1.min()), "swing_hi1": float(d1.max()),
                         "gain1": float(np.gradient(d1, vin).max()),
                         "snm": float(snm(vin, d1, vin, d2))})
    assert len(rows) == n, f"Monte Carlo: {len(rows)} runs read back, {n} asked"
    return rows


