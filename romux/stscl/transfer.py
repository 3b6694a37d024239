"""Step 4: DC transfer of every sclmux2/sclmux4 path and the butterfly noise margin."""
from __future__ import annotations

import numpy as np

from .common import *  # noqa: F401,F403
from .common import _crossings, _eng, _fig, _save  # noqa: F401


# ---------------------------------------------------------------------------- 4. DC transfer
PATHS = ("mux2_data", "mux2_sel", "mux4_data", "mux4_s0", "mux4_s1")


def transfer_deck(cn, paths=PATHS):
    lib, vdd, temp = named(cn)
    a = 1.1 * op()["v_sw"]
    L = [hdr(lib, vdd, temp, "STSCL DC transfer"), f"VDD VDD 0 {vdd}", "VSL sleep 0 0",
         f"VR r 0 PWL(0 {-a} 1 {a})"] + bias_lines(vdd)
    L += static("one", 1, vdd) + static("zero", 0, vdd) + driven("d", "r", vdd)
    one, zero, d = pair("one"), pair("zero"), pair("d")
    inst = {
        "mux2_data": mux2("m2d", d, zero, zero, pair("o_m2d")),
        "mux2_sel": mux2("m2s", zero, one, d, pair("o_m2s")),
        "mux4_data": (f"Xm4d {d[0]} {d[1]} {' '.join(zero * 3)} {' '.join(zero * 2)} o_m4dp o_m4dn "
                      "VBN1 VBN2 VBP VDD 0 romux_sclmux4"),
        "mux4_s0": (f"Xm4a {' '.join(zero)} {' '.join(one)} {' '.join(zero * 2)} {' '.join(d)} "
                    f"{' '.join(zero)} o_m4ap o_m4an VBN1 VBN2 VBP VDD 0 romux_sclmux4"),
        "mux4_s1": (f"Xm4b {' '.join(zero)} {' '.join(zero)} {' '.join(one * 2)} {' '.join(zero)} "
                    f"{' '.join(d)} o_m4bp o_m4bn VBN1 VBN2 VBP VDD 0 romux_sclmux4"),
    }
    outs = {"mux2_data": "m2d", "mux2_sel": "m2s", "mux4_data": "m4d", "mux4_s0": "m4a", "mux4_s1": "m4b"}
    L += [inst[p] for p in paths]
    vec = " ".join(f"v(o_{outs[p]}p)-v(o_{outs[p]}n)" for p in paths)
    L += [".control", "tran 2m 1 0 2m", f"wrdata xfer.txt v(r) {vec}", "echo RES DONE 1",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def snm(x1, f1, x2=None, f2=None):
    """Static noise margin of two gates in a loop (one wire pair crossed): curve A y = -f1(x),
    curve B x = -f2(y); the side of the largest square that fits in each eye, the smaller
    of the two eyes (geometric, thesis 5.6)."""
    x2 = x1 if x2 is None else x2
    f2 = f1 if f2 is None else f2
    lim = max(abs(f1).max(), abs(f2).max()) * 1.05
    xs = np.linspace(-lim, lim, 1201)
    ya = -np.interp(xs, x1, f1)                     # A as y(x)
    o = np.argsort(-f2)                              # B: x = -f2(y) -> y(x), f2 monotone
    yb = np.interp(xs, -f2[o], x2[o])
    up, lo = np.maximum(ya, yb), np.minimum(ya, yb)
    gap = up - lo
    m = len(xs) // 4
    xc = xs[m + int(np.argmin(gap[m:3 * m]))]
    ds = xs[1] - xs[0]
    best = {True: 0.0, False: 0.0}
    for k, x0 in enumerate(xs):
        ss = np.arange(0, len(xs) - k) * ds
        ok = up[k:] - lo[k] - ss >= 0
        left = x0 < xc
        if left:
            ok &= xs[k:] <= xc
        if ok.any():
            best[left] = max(best[left], ss[np.where(ok)[0].max()])
    return min(best.values())


def _curve_stats(vin, vout, vsw):
    g = np.gradient(vout, vin)
    return {"gain": float(g.max()), "swing": float((vout.max() - vout.min()) / 2),
            "snm": float(snm(vin, vout)), "vsw": vsw}


def transfer(cn, paths=PATHS, tag="stscl_xfer"):
    name = f"{tag}_{cn.replace('@', '_')}"
    run(name, transfer_deck(cn, paths))
    return _transfer_result(cn, name, paths)


def _transfer_result(cn, name, paths=PATHS):
    t, ys = read_wr(name, "xfer.txt")
    vin = ys[0]
    out = {}
    for p, y in zip(paths, ys[1:]):
        out[p] = dict(_curve_stats(vin, y, op()["v_sw"]), vin=vin, vout=y)
    return out


def transfer_study(corners, tag="stscl_xfer"):
    names = {c: f"{tag}_{c.replace('@', '_')}" for c in corners}
    check(run_many({names[c]: transfer_deck(c) for c in corners}))
    return {c: _transfer_result(c, names[c]) for c in corners}
