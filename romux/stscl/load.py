"""Step 1: the drain-tied load device -- R_SD sweep, n_p fit, source-well diode, slope factors."""
from __future__ import annotations

import math

import numpy as np

from .common import *  # noqa: F401,F403
from .common import _crossings, _eng, _fig, _save  # noqa: F401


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


