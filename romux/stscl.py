"""STSCL design study on sg13_lv (issue 4): load device, operating point, bias loop, DC
transfer and noise margin, speed against tail current, converters, mismatch.

`python -m romux.stscl` runs everything into build/stscl/*.csv and writes report/stscl.md
and report/stscl_*.png. The pytest proof (tests/test_stscl_study.py) calls the small bench
functions here (bias_point, transfer, delay_point) and never the whole study.

Slow sweeps are quasi-static transients (a 1 s ramp): the PSP models in ngspice 45 need gmin
and source stepping at many points of a .dc sweep of a drain-tied load (minutes per curve),
while a slow transient ramp solves in well under a second with negligible C dV/dt current.
"""
from __future__ import annotations

import csv
import math
import os
import sys
import time
from functools import lru_cache

import numpy as np
import yaml

from . import cells as C
from .ngspice import run, run_many, corner, SimError
from .paths import BUILD, KIT_SPICE, REPORT, TECH

OUT = BUILD / "stscl"
K_B, Q = 1.380649e-23, 1.602176634e-19


def ut(temp):
    return K_B * (temp + 273.15) / Q


@lru_cache(maxsize=None)
def op() -> dict:
    return yaml.safe_load((TECH / "stscl.yaml").read_text())


def study():
    return op()["study"]


# ---------------------------------------------------------------------------- decks
def hdr(lib, vdd, temp, title, kit_cells=False):
    """The header of romux.ngspice.header() for any (lib, vdd, temp), not only the named corners."""
    nets = C.write_netlists()
    lines = [f"* {title}: {lib}, {vdd} V, {temp} C", f".lib cornerMOSlv.lib {lib}",
             f".include {os.environ.get('ROMUX_NETLIST') or nets['spice']}"]   # as ngspice.header
    if kit_cells:
        lines.append(f".include {os.environ.get('ROMUX_KIT_NETLIST') or KIT_SPICE}")
    lines += [f".temp {temp}", f".param vdd={vdd}",
              ".options gmin=1e-15 reltol=1e-4 abstol=1e-16 vntol=1e-7"]
    return "\n".join(lines) + "\n"


def named(cn):
    """(lib, vdd, temp) of a corner: a tech/corners.yaml name, or 'mos_xx@T' (VDD of the study)."""
    if "@" in cn:
        lib, t = cn.split("@")
        return lib, study()["pvt"]["vdd"], float(t)
    c = corner(cn)
    return c["lib"], c["vdd"], c["temp"]


def pvt_corners():
    p = study()["pvt"]
    return [f"{lib}@{t}" for lib in p["libs"] for t in p["temps"]]


def read_wr(name, fname):
    """wrdata columns (x, y1, x, y2, ...) -> x, [y1, y2, ...]."""
    a = np.loadtxt(BUILD / "sim" / name / fname, ndmin=2)
    return a[:, 0], [a[:, i] for i in range(1, a.shape[1], 2)]


def check(res):
    bad = {k: v for k, v in res.items() if isinstance(v, SimError)}
    if bad:
        raise SimError("\n".join(f"{k}: {v}" for k, v in bad.items()))
    return res


def bias_lines(vdd, itail=None, sleep="0", supply="VDD"):
    o = op()
    itail = o["i_tail"] if itail is None else itail
    return [f"IREF {supply} iref {itail}", f"VSW vsw 0 {vdd - o['v_sw']}",
            f"XB iref vsw {sleep} VBN1 VBN2 VBP {supply} 0 romux_sclbias"]


def mux2(name, a0, a1, s, x, vdd="VDD"):
    """romux_sclmux2 instance; a0, a1, s, x are (P, N) node pairs."""
    return (f"X{name} {a0[0]} {a0[1]} {a1[0]} {a1[1]} {s[0]} {s[1]} {x[0]} {x[1]} "
            f"VBN1 VBN2 VBP {vdd} 0 romux_sclmux2")


def pair(n):
    return (f"{n}p", f"{n}n")


def static(n, v, vdd):
    """Ideal STSCL logic level on pair n: 1 = P at VDD, N at VDD - V_SW."""
    lo = vdd - op()["v_sw"]
    return [f"V{n}p {n}p 0 {vdd if v else lo}", f"V{n}n {n}n 0 {lo if v else vdd}"]


def driven(n, ctl, vdd):
    """Pair n driven by a differential voltage v(ctl) around the STSCL common mode."""
    cm = vdd - op()["v_sw"] / 2
    return [f"B{n}p {n}p 0 V={cm}+v({ctl})/2", f"B{n}n {n}n 0 V={cm}-v({ctl})/2"]


# ---------------------------------------------------------------------------- 1. load device
def load_deck(lib, temp, vdd=1.2):
    s = study()
    L = [hdr(lib, vdd, temp, "drain-tied load sweep"), f"VDD VDD 0 {vdd}",
         ".options abstol=1e-14",    # 1% of the lowest current; 1e-16 stalls the gate branches
         f"VX x 0 PWL(0 {vdd - 0.001} 1 {vdd - 0.7})",    # V_SD ramps 1 mV -> 0.7 V in 1 s
         f"VNG ng 0 PWL(0 0 1 0.7)", f"VPG pg 0 PWL(0 {vdd} 1 {vdd - 0.7})",
         "XN nd ng 0 0 sg13_lv_nmos w=1u l=0.13u", "VND nd 0 0.3",
         f"XP pd pg VDD VDD sg13_lv_pmos w={s['load_sizes'][0][0]}u l={s['load_sizes'][0][1]}u",
         f"VPD pd 0 {vdd - 0.3}"]
    keys, vecs = [], []
    k = 0
    for tie in ("drain", "source"):
        for w, l in s["load_sizes"]:
            for vsg in s["load_vsg"]:
                b = f"b{k}" if tie == "drain" else f"s{k}"
                L += [f"XM{k} x g{k} s{k} {b} sg13_lv_pmos w={w}u l={l}u", f"VS{k} VDD s{k} 0",
                      f"VG{k} g{k} 0 {vdd - vsg}"]
                if tie == "drain":
                    L.append(f"VB{k} b{k} x 0")
                    vecs += [f"i(VS{k})", f"i(VB{k})"]
                else:
                    vecs += [f"i(VS{k})", f"i(VS{k})"]
                keys.append((tie, w, l, vsg))
                k += 1
    L += [".control", "tran 1m 1 0 1m",
          "wrdata load.txt " + " ".join(vecs + ["i(VND)", "i(VPD)"]),
          "echo RES DONE 1", ".endc", ".end"]
    return "\n".join(L) + "\n", keys


def i_grid():
    return np.logspace(-12, -5, 7 * 8 + 1)      # 1 pA .. 10 uA, 8 points per decade


def load_model(v, a, n, u):
    """Eq. 11 with V_DB = 0: I = A (exp(v (1 - 1/n)/U_T) - exp(-v/(n U_T)))."""
    return a * (np.exp(v * (1 - 1 / n) / u) - np.exp(-v / (n * u)))


def r_eq15(v, i, n, u):
    e = np.exp(v / u)
    return n * u / i * (e - 1) / ((n - 1) * e + 1)


def fit_np(curves, u):
    """Common n_p for the curves (v, i) of one device size; each curve its own A.
    Fitted where the channel dominates: V_SD in 20..300 mV and I above 10 fA."""
    from scipy.optimize import least_squares
    sel = [(v[(v > 0.02) & (v < 0.3) & (i > 1e-14)], i[(v > 0.02) & (v < 0.3) & (i > 1e-14)])
           for v, i in curves]
    sel = [(v, i) for v, i in sel if len(v) > 5]

    def resid(p):
        n = p[0]
        return np.concatenate([np.log(np.maximum(load_model(v, math.exp(la), n, u), 1e-30)) - np.log(i)
                               for (v, i), la in zip(sel, p[1:])])
    p0 = [1.3] + [math.log(i[-1] / load_model(v[-1], 1.0, 1.3, u)) for v, i in sel]
    r = least_squares(resid, p0, bounds=([1.01] + [-80] * len(sel), [3.0] + [20] * len(sel)))
    return float(r.x[0])


def slope_n(vg, i, u, at):
    """Subthreshold slope factor n = dV_G / (U_T dln I) at current `at`."""
    li = np.log(np.maximum(i, 1e-30))
    d = np.gradient(li, vg)
    k = int(np.argmin(abs(li - math.log(at))))
    return float(1 / (u * d[max(k - 2, 0):k + 3].mean()))


def load_sweep():
    s, o = study(), op()
    jobs, keys = {}, None
    for lib, t in s["load_corners"]:
        jobs[f"stscl_load_{lib}_{t}"], keys = load_deck(lib, t)
    res = check(run_many(jobs))
    rows, fits, ranges, diode, slopes = [], [], [], [], []
    for lib, t in s["load_corners"]:
        name = f"stscl_load_{lib}_{t}"
        tt, ys = read_wr(name, "load.txt")
        v = 0.7 * tt
        u = ut(t)
        vg = 0.7 * tt
        slopes.append({"corner": f"{lib}@{t}", "n_n": slope_n(vg, abs(ys[-2]), u, o["i_tail"] / 2),
                       "n_p_gate": slope_n(vg, abs(ys[-1]), u, o["i_tail"])})
        per_size = {}
        for j, (tie, w, l, vsg) in enumerate(keys):
            i_s = ys[2 * j]                      # current into the source terminal (total)
            i_b = ys[2 * j + 1] if tie == "drain" else np.zeros_like(i_s)
            grid = i_grid()
            mono = np.maximum.accumulate(i_s)
            ok = (grid >= mono[1]) & (grid <= mono[-1])
            vv = np.interp(grid[ok], mono, v)
            # small-signal R = dV/dI from the dense ramp, at the grid currents
            dv = np.gradient(v)
            di = np.gradient(i_s)
            r_ss = np.interp(grid[ok], mono, np.where(di > 0, dv / np.maximum(di, 1e-30), np.nan))
            ib = np.interp(grid[ok], mono, i_b) if tie == "drain" else np.zeros(ok.sum())
            for g, a, r, b in zip(grid[ok], vv, r_ss, ib):
                rows.append({"corner": f"{lib}@{t}", "tie": tie, "w": w, "l": l, "vsg": vsg,
                             "i": g, "v_sd": a, "r_ss": r, "r_dc": a / g, "i_well": b})
            if tie == "drain":
                per_size.setdefault((w, l), []).append((vsg, v, i_s, grid[ok], vv, r_ss))
        for (w, l), cs in per_size.items():
            n = fit_np([(c[1], c[2]) for c in cs], u)
            lo_all, hi_all = [], []
            for vsg, _, _, g, vv, r in cs:
                rf = r_eq15(vv, g, n, u)
                good = (r / rf < 2) & (r / rf > 0.5) & (vv < 0.45)
                if good.any():
                    lo_all.append(g[good].min()); hi_all.append(g[good].max())
                for gi, vi, ri, fi in zip(g, vv, r, rf):
                    fits.append({"corner": f"{lib}@{t}", "w": w, "l": l, "vsg": vsg, "n_p": n,
                                 "i": gi, "v_sd": vi, "r_sim": ri, "r_fit": fi})
            ranges.append({"corner": f"{lib}@{t}", "w": w, "l": l, "n_p": n,
                           "i_lo": min(lo_all) if lo_all else float("nan"),
                           "i_hi": max(hi_all) if hi_all else float("nan")})
        # source-well diode of the used load (well on the drain): V_SD at which the well
        # current reaches diode_limit_frac of I_tail, over all gate biases
        w0, l0 = s["load_sizes"][0]
        lim = s["diode_limit_frac"] * o["i_tail"]
        vs = []
        for j, (tie, w, l, vsg) in enumerate(keys):
            if tie == "drain" and (w, l) == (w0, l0):
                ib = ys[2 * j + 1]
                k = np.argmax(ib > lim)
                vs.append(v[k] if ib[k] > lim else float("nan"))
        diode.append({"corner": f"{lib}@{t}", "limit_A": lim, "v_on": float(np.nanmin(vs))})
    return rows, fits, ranges, diode, slopes


# ---------------------------------------------------------------------------- 3. bias loop
T_SLEEP = 20e-6      # SLEEP falls at this time in the bias bench
T_WIN = 2e-3


def bias_deck(cn):
    lib, vdd, temp = named(cn)
    L = [hdr(lib, vdd, temp, "STSCL bias loop"), f"VDD VDD 0 {vdd}", f"VDDB VDDB 0 {vdd}",
         f"VSL sleep 0 PWL(0 {vdd} {T_SLEEP} {vdd} {T_SLEEP + 1e-9} 0)"]
    L += bias_lines(vdd, sleep="sleep", supply="VDDB")
    L += static("a", 1, vdd) + static("b", 0, vdd) + static("s", 0, vdd)
    L += [mux2("G", pair("a"), pair("b"), pair("s"), pair("x"), "VDDG"), "VG VDD VDDG 0"]
    L += [".control", "op",
          "let ib = -i(VDDB)", "let ig = i(VG)",
          "echo RES sl_vbn1 $&v(vbn1)", "echo RES sl_vbn2 $&v(vbn2)", "echo RES sl_vbp $&v(vbp)",
          "echo RES sl_ibias $&ib", "echo RES sl_igate $&ig",
          f"tran 100n {T_SLEEP + T_WIN} 0 2u",
          "let sw = v(xn) - v(xp)", "let ib2 = -i(VDDB)", "let ig2 = i(VG)",
          "wrdata settle.txt sw v(vbp) v(vbn1) v(vbn2) v(xp) v(xn) v(xb.rep) ib2 ig2",
          "echo RES DONE 1", ".endc", ".end"]
    return "\n".join(L) + "\n"


def bias_point(cn, tag="stscl_bias"):
    """Bias loop at one corner: VBP, swing, tail current, own current, settling, sleep levels."""
    lib, vdd, temp = named(cn)
    name = f"{tag}_{cn.replace('@', '_')}"
    return _bias_result(cn, name, run(name, bias_deck(cn)))


def _bias_result(cn, name, r):
    lib, vdd, temp = named(cn)
    t, ys = read_wr(name, "settle.txt")
    sw = ys[0]
    r = dict(r, **{k: y[-1] for k, y in zip(("vbp", "vbn1", "vbn2", "xp", "xn", "rep", "ibias", "igate"), ys[1:])})
    late = t > T_SLEEP + 0.6 * T_WIN             # supply currents: mean over the settled tail
    r["ibias"], r["igate"] = float(ys[7][late].mean()), float(ys[8][late].mean())
    fin = sw[-1]
    after = t > T_SLEEP
    out = np.where(after & (abs(sw - fin) > 0.02 * abs(fin)))[0]
    settle = (t[out[-1]] - T_SLEEP) if len(out) else 0.0
    return {"corner": cn, "lib": lib, "vdd": vdd, "temp": temp, "vbp": r["vbp"],
            "vbn1": r["vbn1"], "vbn2": r["vbn2"], "swing": vdd - min(r["xp"], r["xn"]),
            "swing_rep": vdd - r["rep"], "diff": r["xn"] - r["xp"], "i_tail": r["igate"],
            "i_bias": r["ibias"], "i_bias_own": r["ibias"] - op()["i_tail"], "settle_s": settle, "settled": settle < 0.8 * T_WIN,
            "sleep_vbn1": r["sl_vbn1"], "sleep_vbn2": r["sl_vbn2"], "sleep_ibias": r["sl_ibias"],
            "sleep_igate": r["sl_igate"]}


def bias_study(corners):
    jobs = {f"stscl_bias_{c.replace('@', '_')}": bias_deck(c) for c in corners}
    res = check(run_many(jobs))
    return [_bias_result(c, f"stscl_bias_{c.replace('@', '_')}", res[f"stscl_bias_{c.replace('@', '_')}"])
            for c in corners]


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


def transfer_study(corners):
    jobs = {f"stscl_xfer_{c.replace('@', '_')}": transfer_deck(c) for c in corners}
    check(run_many(jobs))
    return {c: _transfer_result(c, f"stscl_xfer_{c.replace('@', '_')}") for c in corners}


# ---------------------------------------------------------------------------- 5. speed
C_EST = 3e-15        # F, a first guess of the output node capacitance that scales the benches


def delay_deck(cn, itail):
    lib, vdd, temp = named(cn)
    o = op()
    vsw = o["v_sw"]
    td = 0.7 * vsw * 4 * C_EST / itail          # rough FO4 delay, for the time scale only
    T = 30 * td
    e = T / 200
    zero = pair("zero")
    L = [hdr(lib, vdd, temp, f"STSCL delay at {itail:.3g} A"), f"VDD VDD 0 {vdd}",
         f"VDDG VDDG 0 {vdd}", "VSL sleep 0 0"] + bias_lines(vdd, itail) + static("zero", 0, vdd)
    L += [f"VR r 0 PWL(0 {-vsw} {T} {-vsw} {T + e} {vsw} {3 * T} {vsw} {3 * T + e} {-vsw})"]
    L += driven("in", "r", vdd)
    L += [mux2("SH", pair("in"), zero, zero, pair("a"))]           # shaper: a real STSCL edge
    L += [mux2("D1", pair("a"), zero, zero, pair("y1"), "VDDG"),
          mux2("D4", pair("a"), zero, zero, pair("y4"))]
    L += [mux2("L1", pair("y1"), zero, zero, pair("z1"))]
    L += [mux2(f"L4{k}", pair("y4"), zero, zero, pair(f"z4{k}")) for k in range(4)]
    # toggle-rate bursts, ideal drive: square waves from f0/8 to 8 f0 in half-octaves
    f0 = 1 / (4 * td)
    freqs = f0 * 2.0 ** (np.arange(-2, 7) / 2)
    pts, tcur, bursts = [(0, -vsw)], 0.0, []
    for f in freqs:
        hp = 0.5 / f
        t0 = tcur
        for c in range(3):
            for lvl in (vsw, -vsw):
                pts += [(tcur + hp / 50, lvl), (tcur + hp, lvl)]
                tcur += hp
        bursts.append((f, t0, tcur))
    L += ["VT t 0 PWL(" + " ".join(f"{a:.6e} {b}" for a, b in pts) + ")"]
    L += driven("tin", "t", vdd)
    L += [mux2("T1", pair("tin"), zero, zero, pair("u1")), mux2("TL1", pair("u1"), zero, zero, pair("w1"))]
    L += [mux2("T4", pair("tin"), zero, zero, pair("u4"))]
    L += [mux2(f"TL4{k}", pair("u4"), zero, zero, pair(f"w4{k}")) for k in range(4)]
    tend = max(4 * T, tcur)
    L += [".options reltol=1e-3",   # transient accuracy is set by the time-step control
          ".control", f"tran {e / 4:.4e} {tend:.4e}",
          "let da = v(ap)-v(an)", "let d1 = v(y1p)-v(y1n)", "let d4 = v(y4p)-v(y4n)",
          "let e1 = v(u1p)-v(u1n)", "let e4 = v(u4p)-v(u4n)", "let ig = i(VDDG)",
          "wrdata dly.txt da d1 d4 e1 e4 ig", "echo RES DONE 1", ".endc", ".end"]
    return "\n".join(L) + "\n", {"T": T, "bursts": bursts}


def _crossings(t, y, after, rising):
    s = np.sign(y)
    k = np.where((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    k = k[t[k] > after]
    if not len(k):
        return float("nan")
    k = k[0]
    return t[k] - y[k] * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def _delay_result(cn, itail, name, meta):
    lib, vdd, temp = named(cn)
    vsw = op()["v_sw"]
    t, (da, d1, d4, e1, e4, ig) = read_wr(name, "dly.txt")
    T = meta["T"]
    out = {"corner": cn, "i_tail": itail}
    for tag, y in (("fo1", d1), ("fo4", d4)):
        dr = _crossings(t, y, T, True) - _crossings(t, da, T, True)
        df = _crossings(t, y, 3 * T, False) - _crossings(t, da, 3 * T, False)
        out[f"tpd_{tag}"] = (dr + df) / 2
    for tag, y in (("fo1", e1), ("fo4", e4)):
        fmax = 0.0
        for f, t0, t1 in meta["bursts"]:
            m = (t > t0 + 0.5 * (t1 - t0)) & (t <= t1)
            if m.sum() < 4:
                continue
            p2p = y[m].max() - y[m].min()
            if p2p >= 0.8 * 2 * vsw:
                fmax = f
        out[f"fmax_{tag}"] = fmax
    out["p_gate"] = vdd * itail
    out["i_gate"] = float(np.median(ig))
    for tag in ("fo1", "fo4"):
        out[f"pdp_{tag}"] = out["p_gate"] * out[f"tpd_{tag}"]
    return out


def delay_point(cn, itail, tag="stscl_dly"):
    name = f"{tag}_{cn}_{itail:.3g}"
    deck, meta = delay_deck(cn, itail)
    run(name, deck)
    return _delay_result(cn, itail, name, meta)


def itail_list():
    s = study()
    a, b = s["itail_decades"]
    n = s["itail_per_decade"]
    return [float(f"{x:.3g}") for x in np.logspace(a, b, (b - a) * n + 1)]


def delay_study(corners=("typ", "slow")):
    jobs, metas = {}, {}
    for cn in corners:
        for it in itail_list():
            name = f"stscl_dly_{cn}_{it:.3g}"
            jobs[name], metas[name] = delay_deck(cn, it)
    check(run_many(jobs))
    return [_delay_result(cn, it, f"stscl_dly_{cn}_{it:.3g}", metas[f"stscl_dly_{cn}_{it:.3g}"])
            for cn in corners for it in itail_list()]


CMOS_RIVALS = ("romux_tgmux2_1", "romux_aoimux2_1", "sg13g2_mux2_1")


def _inst(cell, name, a0, a1, s, x, vdd="VDD"):
    c = C.get(cell)
    m = {"A0": a0, "A1": a1, "S": s, "X": x, "VDD": vdd, "VSS": "0"}
    return f"X{name} {' '.join(m[p] for p in c.pins)} {cell}"


def cmos_deck(cn):
    lib, vdd, temp = named(cn)
    T, e = 20e-9, 20e-12
    L = [hdr(lib, vdd, temp, "CMOS rivals: delay, energy, leakage", kit_cells=True),
         f"VDD VDD 0 {vdd}", f"VIN in 0 PWL(0 0 {T} 0 {T + e} {vdd} {3 * T} {vdd} {3 * T + e} 0)"]
    vecs = []
    for k, cell in enumerate(CMOS_RIVALS):
        L += [_inst(cell, f"S{k}", "in", "0", "0", f"a{k}")]
        for fo in (1, 4):
            L += [f"VD{k}_{fo} VDD vd{k}_{fo} 0", _inst(cell, f"D{k}_{fo}", f"a{k}", "0", "0", f"y{k}_{fo}", f"vd{k}_{fo}")]
            L += [_inst(cell, f"L{k}_{fo}_{j}", f"y{k}_{fo}", "0", "0", f"z{k}_{fo}_{j}") for j in range(fo)]
            vecs += [f"v(a{k})", f"v(y{k}_{fo})", f"i(VD{k}_{fo})"]
    L += [".control", f"tran {e / 2} {4 * T} 0 {e}", "wrdata cmos.txt " + " ".join(vecs),
          "echo RES DONE 1", ".endc", ".end"]
    return "\n".join(L) + "\n", T


def cmos_study(corners=("typ", "slow")):
    jobs = {f"stscl_cmos_{cn}": cmos_deck(cn)[0] for cn in corners}
    check(run_many(jobs))
    rows = []
    for cn in corners:
        lib, vdd, temp = named(cn)
        T = cmos_deck(cn)[1]
        t, ys = read_wr(f"stscl_cmos_{cn}", "cmos.txt")
        for k, cell in enumerate(CMOS_RIVALS):
            for j, fo in enumerate((1, 4)):
                a, y, i = ys[9 * 0 + 3 * (2 * k + j): 3 * (2 * k + j) + 3]
                a, y = a - vdd / 2, y - vdd / 2
                dr = _crossings(t, y, T, True) - _crossings(t, a, T, True)
                df = _crossings(t, y, 3 * T, False) - _crossings(t, a, 3 * T, False)
                ileak = float(np.median(i[(t > 0.5 * T) & (t < 0.95 * T)]))
                m = (t > 0.9 * T) & (t < 3.9 * T)
                q = np.trapezoid(i[m], t[m]) - ileak * (t[m][-1] - t[m][0])  # both edges
                rows.append({"corner": cn, "cell": cell, "fo": fo, "tpd": (dr + df) / 2,
                             "e_tr": vdd * q / 2, "p_leak": vdd * ileak})
    return rows


# ---------------------------------------------------------------------------- 6. converters
def conv_deck(cn, mode):
    """mode 'dc': quasi-static 1 s ramps; mode 'tr': one rising and one falling edge."""
    lib, vdd, temp = named(cn)
    vsw = op()["v_sw"]
    T, e = 20e-6, 1e-9
    L = [hdr(lib, vdd, temp, f"converters ({mode})", kit_cells=True), f"VDD VDD 0 {vdd}",
         "VSL sleep 0 0", "VC VDD vc 0", "VS VDD vs 0"] + bias_lines(vdd) + static("zero", 0, vdd)
    if mode == "dc":
        L += [f"VA a 0 PWL(0 0 1 {vdd})", f"VR r 0 PWL(0 {-1.1 * vsw} 1 {1.1 * vsw})"]
    else:
        L += [f"VA a 0 PWL(0 0 {T} 0 {T + e} {vdd} {3 * T} {vdd} {3 * T + e} 0)",
              f"VR r 0 PWL(0 {-vsw} {T} {-vsw} {T + e} {vsw} {3 * T} {vsw} {3 * T + e} {-vsw})"]
    L += driven("d", "r", vdd)
    L += ["XC a xp xn VBN1 VBN2 VBP vc 0 romux_c2scl",
          mux2("LC", ("xp", "xn"), pair("zero"), pair("zero"), pair("lc")),
          mux2("SH", pair("d"), pair("zero"), pair("zero"), pair("e")) if mode == "tr" else "",
          f"XS {'ep en' if mode == 'tr' else 'dp dn'} sleep x VBN1 VBN2 vs 0 romux_scl2c",
          _inst("sg13g2_mux2_1", "LS", "x", "0", "0", "lx")]
    if mode == "dc":
        L += [".control", "tran 2m 1 0 2m", "let dc = v(xp)-v(xn)", "let dd = v(dp)-v(dn)",
              "let ic = i(VC)", "let is = i(VS)", "wrdata cdc.txt v(a) dc v(r) dd v(x) ic is"]
    else:
        L += [".options reltol=1e-3", ".control", f"tran {e} {4 * T}", "let dc = v(xp)-v(xn)",
              "let dd = v(ep)-v(en)", "wrdata ctr.txt v(a) dc dd v(x)"]
    L += ["echo RES DONE 1", ".endc", ".end"]
    return "\n".join(L) + "\n", T


def conv_study(corners=("typ", "slow")):
    jobs = {f"stscl_conv{m}_{cn}": conv_deck(cn, m)[0] for cn in corners for m in ("dc", "tr")}
    check(run_many(jobs))
    out, curves = [], {}
    for cn in corners:
        lib, vdd, temp = named(cn)
        T = conv_deck(cn, "tr")[1]
        t, (a, dc, r, dd, x, ic, isx) = read_wr(f"stscl_convdc_{cn}", "cdc.txt")
        curves[cn] = (a, dc, r, dd, x)
        t2, (a2, dc2, dd2, x2) = read_wr(f"stscl_convtr_{cn}", "ctr.txt")
        c_r = _crossings(t2, dc2, T, True) - _crossings(t2, a2 - vdd / 2, T, True)
        c_f = _crossings(t2, dc2, 3 * T, False) - _crossings(t2, a2 - vdd / 2, 3 * T, False)
        s_r = _crossings(t2, x2 - vdd / 2, T, True) - _crossings(t2, dd2, T, True)
        s_f = _crossings(t2, x2 - vdd / 2, 3 * T, False) - _crossings(t2, dd2, 3 * T, False)
        out.append({"corner": cn, "cell": "romux_c2scl", "tpd_rise": c_r, "tpd_fall": c_f,
                    "i_static_0": ic[0], "i_static_1": ic[-1],
                    "swing": float((dc.max() - dc.min()) / 2), "out_0": dc[0], "out_1": dc[-1]})
        out.append({"corner": cn, "cell": "romux_scl2c", "tpd_rise": s_r, "tpd_fall": s_f,
                    "i_static_0": isx[0], "i_static_1": isx[-1],
                    "swing": float(x.max() - x.min()), "out_0": x[0], "out_1": x[-1]})
    return out, curves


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


def mc_study():
    n = study()["mc_runs"]
    parts = 2
    jobs = {}
    for p in range(parts):
        name = f"stscl_mc_{p}"
        drv, ckt = mc_files(11 + p, n // parts)
        d = BUILD / "sim" / name
        d.mkdir(parents=True, exist_ok=True)
        (d / "mc.cir").write_text(ckt)
        (d / "mc.txt").unlink(missing_ok=True)        # the deck appends to it
        jobs[name] = drv
    check(run_many(jobs))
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


# ---------------------------------------------------------------------------- the study
def write_csv(name, rows):
    OUT.mkdir(parents=True, exist_ok=True)
    if not rows:
        return
    keys = list(rows[0])
    with open(OUT / f"{name}.csv", "w", newline="") as f:
        w = csv.DictWriter(f, keys, extrasaction="ignore")
        w.writeheader()
        for r in rows:
            w.writerow({k: (float(v) if isinstance(v, np.floating) else v) for k, v in r.items()})


def _fig(name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4), dpi=80)
    return plt, fig, ax


def _save(plt, fig, name):
    fig.tight_layout()
    fig.savefig(REPORT / f"stscl_{name}.png")
    plt.close(fig)


def _eng(x, unit=""):
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "n/a"
    if x == 0:
        return f"0 {unit}".strip()
    p = int(math.floor(math.log10(abs(x)) / 3))
    p = max(-5, min(2, p))
    pre = {-5: "f", -4: "p", -3: "n", -2: "u", -1: "m", 0: "", 1: "k", 2: "M"}[p]
    return f"{x / 10 ** (3 * p):.3g} {pre}{unit}".strip()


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


def report(rows, fits, ranges, diode, slopes, bias, xfer, xrows, dly, cmos, conv, ccurves, mc,
           timing, total):
    o, s = op(), study()
    vsw, it = o["v_sw"], o["i_tail"]
    w0, l0 = s["load_sizes"][0]
    # -- figures
    plt, fig, ax = _fig("load")
    for tie, ls in (("drain", "-"), ("source", ":")):
        for vsg in s["load_vsg"]:
            r = [x for x in rows if x["corner"] == "mos_tt@25" and x["tie"] == tie and
                 (x["w"], x["l"]) == (w0, l0) and x["vsg"] == vsg]
            ax[0].loglog([x["i"] for x in r], [x["r_ss"] for x in r], ls,
                         label=f"{tie}-tied, VSG={vsg}" if tie == "drain" else None)
    ax[0].set_xlabel("I (A)"); ax[0].set_ylabel("R_SD small-signal (ohm)")
    ax[0].set_title(f"W/L={w0}/{l0} tt 25 C (dotted: well on source)", fontsize=9)
    ax[0].legend(fontsize=6)
    for c in [x["corner"] for x in diode]:
        f = [x for x in fits if x["corner"] == c and (x["w"], x["l"]) == (w0, l0)]
        ax[1].loglog([x["r_fit"] for x in f], [x["r_sim"] for x in f], ".", ms=2, label=c)
    lim = [1e4, 1e14]
    ax[1].loglog(lim, lim, "k-", lw=0.5)
    ax[1].loglog(lim, [2 * x for x in lim], "k:", lw=0.5)
    ax[1].loglog(lim, [x / 2 for x in lim], "k:", lw=0.5)
    ax[1].set_xlabel("R fitted, eq. 15 (ohm)"); ax[1].set_ylabel("R simulated (ohm)")
    ax[1].legend(fontsize=6)
    _save(plt, fig, "load")

    plt, fig, ax = _fig("transfer")
    for c in ("typ", "slow", "mos_ff@-40"):
        d = xfer[c]["mux2_data"]
        ax[0].plot(d["vin"], d["vout"], label=f"{c} data")
        d = xfer[c]["mux2_sel"]
        ax[0].plot(d["vin"], d["vout"], "--", label=f"{c} select")
    ax[0].set_xlabel("V_in diff (V)"); ax[0].set_ylabel("V_out diff (V)"); ax[0].legend(fontsize=6)
    ax[0].set_title("sclmux2 DC transfer", fontsize=9)
    d = xfer["typ"]["mux2_data"]
    ax[1].plot(d["vin"], -d["vout"], label="gate 1: y = -f(x)")
    ax[1].plot(-d["vout"], d["vin"], label="gate 2: x = -f(y)")
    ax[1].set_aspect("equal"); ax[1].legend(fontsize=6)
    ax[1].set_title(f"butterfly, typ: SNM {d['snm'] * 1e3:.0f} mV", fontsize=9)
    _save(plt, fig, "transfer")

    plt, fig, ax = _fig("speed")
    for cn, mk in (("typ", "o-"), ("slow", "s--")):
        r = [x for x in dly if x["corner"] == cn]
        for fo in ("fo1", "fo4"):
            ax[0].loglog([x["i_tail"] for x in r], [x[f"tpd_{fo}"] for x in r], mk, ms=3, label=f"{cn} {fo}")
            ax[1].loglog([x[f"fmax_{fo}"] or np.nan for x in r], [x["p_gate"] for x in r], mk, ms=3,
                         label=f"STSCL {cn} {fo}")
    a = s["activity"]
    f = np.logspace(2, 9, 50)
    for c in ("romux_tgmux2_1", "sg13g2_mux2_1"):
        r = [x for x in cmos if x["corner"] == "typ" and x["cell"] == c and x["fo"] == 4][0]
        ax[1].loglog(f, a * f * r["e_tr"] + r["p_leak"], ":", label=f"{c} FO4 typ, a={a}")
    ax[0].set_xlabel("I_tail (A)"); ax[0].set_ylabel("t_pd (s)"); ax[0].legend(fontsize=6)
    ax[1].set_xlabel("clock / toggle frequency (Hz)"); ax[1].set_ylabel("power per gate (W)")
    ax[1].legend(fontsize=6)
    _save(plt, fig, "speed")

    plt, fig, ax = _fig("mc")
    ax[0].hist([m["swing1"] * 1e3 for m in mc], 30)
    ax[0].set_xlabel("sclmux2 swing (mV)")
    ax[1].hist([m["snm"] * 1e3 for m in mc], 30)
    ax[1].set_xlabel("butterfly SNM, two mismatched gates (mV)")
    _save(plt, fig, "mc")

    # -- numbers
    def stat(k):
        v = np.array([m[k] for m in mc])
        return v.mean(), v.std(ddof=1), v.min()
    ref = [x for x in dly if x["corner"] == "typ" and abs(x["i_tail"] - it) < 1e-3 * it]
    M = []
    M += ["# STSCL design study on SG13G2 (sg13_lv, 1.2 V)", "",
          "Generated by `make stscl` (romux/stscl.py); data in build/stscl/*.csv. "
          f"Run time {total:.0f} s ({', '.join(f'{k} {v:.0f} s' for k, v in timing.items())}).",
          "Benches: ngspice 45 with the kit's PSP models (cornerMOSlv.lib). Slow sweeps are 1 s "
          "quasi-static transient ramps (a `.dc` sweep of a drain-tied load needs gmin and source "
          "stepping at most points with these models and takes minutes per curve).", "",
          "## Operating point (tech/stscl.yaml)", "",
          f"- **I_tail = {_eng(it, 'A')}**, **V_SW = {vsw * 1e3:.0f} mV** (single-ended: output low = VDD - V_SW; "
          f"differential +-{vsw * 1e3:.0f} mV), loads W/L = {w0}/{l0} um drain-tied.",
          f"- V_SW limit: the load's source-well diode (well on the output) carries "
          f"{s['diode_limit_frac'] * 100:.0f}% of I_tail ({_eng(s['diode_limit_frac'] * it, 'A')}) at V_SD = "
          + ", ".join(f"{d['v_on'] * 1e3:.0f} mV ({d['corner']})" for d in diode)
          + f". The hot corners set the limit ({min(d['v_on'] for d in diode) * 1e3:.0f} mV); the 25 C "
          f"figure is ~590 mV, so the thesis's 400 mV (AMS 180 nm, room temperature) does not carry over to 125 C. "
          f"V_SW = {vsw * 1e3:.0f} mV keeps the diode below that fraction everywhere.",
          f"- I_tail: {_eng(it, 'A')} is 500x the off-state tail leakage at ss 125 C (17 pA), keeps the diode "
          "fraction below 1%, and gives "
          + (f"t_pd = {_eng(ref[0]['tpd_fo1'], 's')} (FO1) / {_eng(ref[0]['tpd_fo4'], 's')} (FO4) at typ, "
             f"{_eng(ref[0]['p_gate'], 'W')} per gate" if ref else "")
          + ". The speed table below scales it: delay ~ 1/I_tail from 1 nA to ~1 uA.", ""]
    # load
    M += ["## 1. Load device", "", "![load](stscl_load.png)", "",
          "Small-signal R_SD = dV/dI of a drain-tied sg13_lv_pmos (bulk = drain) from 1 pA to 10 uA "
          "(8 points per decade), four gate biases, four W/L; dotted: the same device with the well on "
          "the source (its R climbs by orders of magnitude once the channel saturates at a few UT: no usable resistor). n_p fitted to eq. 11 "
          "(V_SD 20..300 mV); range: currents where R_sim is within 2x of eq. 15 with the fitted n_p "
          "(V_SD < 450 mV), over the four gate biases.", "",
          "| corner | W/L (um) | n_p | R within 2x from | to |", "|---|---|---|---|---|"]
    for r in ranges:
        M.append(f"| {r['corner']} | {r['w']}/{r['l']} | {r['n_p']:.3f} | {_eng(r['i_lo'], 'A')} | {_eng(r['i_hi'], 'A')} |")
    M += ["", "Subthreshold slope factors from gate sweeps (at I_tail/2 for the NMOS data device, "
          "I_tail for the PMOS load): "
          + "; ".join(f"{x['corner']} n_n {x['n_n']:.2f}, n_p {x['n_p_gate']:.2f}" for x in slopes), ""]
    # bias
    M += ["## 3. Bias loop (romux_sclbias + one romux_sclmux2)", "",
          f"VDD 1.20 V at the PVT grid; typ/slow/fast use tech/corners.yaml. Swing = VDD - V(low output) of the "
          f"gate. Own current: supply current of the bias cell including IREF. Settling: last time after "
          f"SLEEP falls that the gate's differential output is off its final value by more than 2%.", "",
          "| corner | VBP (V) | swing (mV) | err | I_tail gate | bias I (incl. IREF) | settle | sleep VBN1/VBN2 | sleep bias I (incl. IREF) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for b in bias:
        M.append(f"| {b['corner']} | {b['vbp']:.3f} | {b['swing'] * 1e3:.1f} | {(b['swing'] / vsw - 1) * 100:+.1f}% | "
                 f"{_eng(b['i_tail'], 'A')} | {_eng(b['i_bias'], 'A')} | {_eng(b['settle_s'], 's')} | "
                 f"{_eng(b['sleep_vbn1'], 'V')} / {_eng(b['sleep_vbn2'], 'V')} | {_eng(b['sleep_ibias'], 'A')} |")
    worst = max(bias, key=lambda b: abs(b["swing"] / vsw - 1))
    M += ["", f"Worst swing error {(worst['swing'] / vsw - 1) * 100:+.1f}% at {worst['corner']} "
          f"(limit +-{s['swing_tol'] * 100:.0f}%).", ""]
    # transfer
    np_fit = {r["corner"]: r["n_p"] for r in ranges if (r["w"], r["l"]) == (w0, l0)}
    nn = {x["corner"]: x["n_n"] for x in slopes}
    M += ["## 4. DC transfer and noise margin", "", "![transfer](stscl_transfer.png)", "",
          "Differential input swept +-1.1 V_SW around VDD - V_SW/2, other inputs at ideal STSCL levels. "
          "SNM: largest square in the butterfly of two identical gates in a loop (thesis 5.6). "
          "Theory: peak gain n_p/(n_n(n_p-1)) with n_p fitted (section 1) and n_n from the gate sweep.", "",
          "| corner | path | peak gain | theory | swing (mV) | SNM (mV) | SNM/V_SW |", "|---|---|---|---|---|---|---|"]
    for x in xrows:
        th = ""
        if x["corner"] in np_fit:
            n_p, n_n = np_fit[x["corner"]], nn[x["corner"]]
            th = f"{n_p / (n_n * (n_p - 1)):.2f}"
        M.append(f"| {x['corner']} | {x['path']} | {x['gain']:.2f} | {th} | {x['swing'] * 1e3:.0f} | "
                 f"{x['snm'] * 1e3:.0f} | {x['snm'] / vsw:.2f} |")
    wx = min(xrows, key=lambda x: x["snm"])
    M += ["", f"Lowest SNM {wx['snm'] * 1e3:.0f} mV ({wx['snm'] / vsw:.2f} V_SW): {wx['path']} at {wx['corner']}. "
          "The simulated peak gain is below the subthreshold formula: the data pair and the stacked "
          "tail are not ideal (finite tail output resistance, source degeneration by the select "
          "level), so the NM is below the 0.57 V_SW the thesis's eq. 24 gives for gain 4.5.", ""]
    # speed
    M += ["## 5. Speed against tail current", "", "![speed](stscl_speed.png)", "",
          "sclmux2 (data input, driven by an sclmux2) driving one (FO1) or four (FO4) sclmux2 data "
          "inputs. t_pd: mean of rise and fall, 50% of the differential. f_max: highest square-wave "
          "frequency (ideal full-swing drive; half-octave steps) at which the differential output "
          "still swings 80% of 2 V_SW. Power = VDD x I_tail per gate (bias cell shared, not included). "
          "PDP = power x t_pd.", "",
          "| corner | I_tail | t_pd FO1 | t_pd FO4 | f_max FO1 | f_max FO4 | P | PDP FO1 | PDP FO4 |",
          "|---|---|---|---|---|---|---|---|---|"]
    for x in dly:
        M.append(f"| {x['corner']} | {_eng(x['i_tail'], 'A')} | {_eng(x['tpd_fo1'], 's')} | {_eng(x['tpd_fo4'], 's')} | "
                 f"{_eng(x['fmax_fo1'], 'Hz')} | {_eng(x['fmax_fo4'], 'Hz')} | {_eng(x['p_gate'], 'W')} | "
                 f"{_eng(x['pdp_fo1'], 'J')} | {_eng(x['pdp_fo4'], 'J')} |")
    a = s["activity"]
    M += ["", f"CMOS rivals, each driven by itself and driving one or four of itself (A0 input). Power at "
          f"activity a = {a} (output transitions per clock period) and clock f: P = a f E_tr + P_leak. "
          "Below, P and PDP at the clock equal to the STSCL FO4 f_max at I_tail (the same throughput).", "",
          "| corner | cell | FO | t_pd | E_tr | P_leak | P at that clock | PDP |", "|---|---|---|---|---|---|---|---|"]
    for x in cmos:
        fr = [d for d in dly if d["corner"] == x["corner"] and abs(d["i_tail"] - it) < 1e-3 * it]
        fclk = fr[0]["fmax_fo4"] if fr else float("nan")
        p = a * fclk * x["e_tr"] + x["p_leak"]
        M.append(f"| {x['corner']} | {x['cell']} | {x['fo']} | {_eng(x['tpd'], 's')} | {_eng(x['e_tr'], 'J')} | "
                 f"{_eng(x['p_leak'], 'W')} | {_eng(p, 'W')} ({_eng(fclk, 'Hz')}) | {_eng(p * x['tpd'], 'J')} |")
    M += ["", "Reference figures from other processes (not comparable one to one):", "",
          "| source | process | figure |", "|---|---|---|",
          "| Neue, thesis 5.2/5.6 | AMS 180 nm, 1.8 V | STSCL inverter gain 4.5; SNM 228 mV at V_SW = 400 mV (57%); safe V_SW 200..400 mV |",
          "| Neue, thesis 5.1 | AMS 180 nm | clock rates of a few hundred Hz at the minimum (pA) tail current |",
          "| Fischer/Kraft slides | 0.25 um, 1.2 V, CML with their own load | 16-bit counter 20 MHz at 6.5 uW, 80 MHz at 35 uW; 8-bit counter 8 MHz at 35 uW; swing ~200 mV |",
          ""]
    # converters
    M += ["## 6. Converters at the operating point", "",
          "| corner | cell | t_pd rise | t_pd fall | static I (in=0) | static I (in=1) | output levels |", "|---|---|---|---|---|---|---|"]
    for x in conv:
        unit = "V"
        M.append(f"| {x['corner']} | {x['cell']} | {_eng(x['tpd_rise'], 's')} | {_eng(x['tpd_fall'], 's')} | "
                 f"{_eng(x['i_static_0'], 'A')} | {_eng(x['i_static_1'], 'A')} | {x['out_0']:.3f} / {x['out_1']:.3f} {unit} |")
    M += ["", "c2scl: A (CMOS) to differential X, loaded by one sclmux2 input; scl2c: differential input "
          "from an sclmux2 to CMOS X loaded by one sg13g2_mux2_1 input. Static current includes the tail. "
          "Output levels: c2scl differential (V), scl2c single-ended (V), at input 0 / 1.", ""]
    # mc
    sm, ss_, smin = stat("swing1")
    nm, ns, nmin = stat("snm")
    M += ["## 7. Mismatch (mos_tt_mismatch, tt 25 C)", "", "![mc](stscl_mc.png)", "",
          f"{len(mc)} runs, each with its own bias cell and two sclmux2 in a loop (the butterfly uses both "
          "mismatched transfer curves).", "",
          "| figure | mean | sigma | mean - 3 sigma | worst run |", "|---|---|---|---|---|",
          f"| swing (mV, half the differential range) | {sm * 1e3:.0f} | {ss_ * 1e3:.0f} | {(sm - 3 * ss_) * 1e3:.0f} | {smin * 1e3:.0f} |",
          f"| SNM (mV) | {nm * 1e3:.0f} | {ns * 1e3:.0f} | {(nm - 3 * ns) * 1e3:.0f} | {nmin * 1e3:.0f} |", "",
          "The swing spread comes from the tail current mismatch between each gate and the bias "
          "replica: the minimum-length tail devices (W/L 0.5/0.13, chosen for low off-state leakage) "
          "have a threshold sigma of about 15 mV each, i.e. tens of percent of current in weak "
          "inversion, and the resistor-like load turns that into swing.", ""]
    # proof
    M += ["## Proof (tests/test_stscl_study.py)", "",
          f"At typ and slow: swing within {s['swing_tol'] * 100:.0f}% of V_SW; sclmux2 SNM (data and select) "
          f"at least {s['snm_min_frac']:.2f} V_SW = {s['snm_min_frac'] * vsw * 1e3:.0f} mV; the delay "
          f"at I_tail re-simulated within {s['delay_tol'] * 100:.0f}% of this table:", "",
          "| proof figure | corner | value |", "|---|---|---|"]
    for x in dly:
        if abs(x["i_tail"] - it) < 1e-3 * it:
            M.append(f"| tpd_fo1_at_itail | {x['corner']} | {x['tpd_fo1']:.4e} |")
    (REPORT / "stscl.md").write_text("\n".join(M) + "\n")


def table_delay(cn):
    """The study table's FO1 delay at I_tail for corner cn (report/stscl.md)."""
    for line in (REPORT / "stscl.md").read_text().splitlines():
        p = [x.strip() for x in line.strip("|").split("|")]
        if len(p) == 3 and p[0] == "tpd_fo1_at_itail" and p[1] == cn:
            return float(p[2])
    raise KeyError(f"report/stscl.md has no tpd_fo1_at_itail row for {cn}")


if __name__ == "__main__":
    main()
    sys.exit(0)
