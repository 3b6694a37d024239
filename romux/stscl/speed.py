"""Step 5: speed against tail current (sclmux2 FO1/FO4, toggle rate) and the CMOS rivals."""
from __future__ import annotations

import numpy as np

from .common import *  # noqa: F401,F403
from .common import _crossings, _eng, _fig, _save  # noqa: F401


# ---------------------------------------------------------------------------- 5. speed
C_EST = 3e-15        # F, a first guess of the output node capacitance that scales the benches


def fo4_guess(itail):
    """A rough FO4 delay (C_EST on each output), for a bench's time scale only."""
    return 0.7 * op()["v_sw"] * 4 * C_EST / itail


def delay_deck(cn, itail):
    lib, vdd, temp = named(cn)
    vsw = op()["v_sw"]
    td = fo4_guess(itail)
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
    pts, bursts = bursts_pwl(freqs, -vsw, vsw, 3)
    tcur = bursts[-1][2]
    L += ["VT t 0 PWL(" + " ".join(f"{a:.6e} {b}" for a, b in pts) + ")"]
    L += driven("tin", "t", vdd)
    L += [mux2("T1", pair("tin"), zero, zero, pair("u1")), mux2("TL1", pair("u1"), zero, zero, pair("w1"))]
    L += [mux2("T4", pair("tin"), zero, zero, pair("u4"))]
    L += [mux2(f"TL4{k}", pair("u4"), zero, zero, pair(f"w4{k}")) for k in range(4)]
    tend = max(4 * T, tcur)
    L += [".options reltol=1e-3",   # transient accuracy is set by the time-step control
          # print step e/4, maximum step e: the truncation-error control refines the edges
          # (delays within 0.2 % of a run held to e/4 throughout, 2.5x faster; measured at typ)
          ".control", f"tran {e / 4:.4e} {tend:.4e} 0 {e:.4e}",
          "let da = v(ap)-v(an)", "let d1 = v(y1p)-v(y1n)", "let d4 = v(y4p)-v(y4n)",
          "let e1 = v(u1p)-v(u1n)", "let e4 = v(u4p)-v(u4n)", "let ig = i(VDDG)",
          "wrdata dly.txt da d1 d4 e1 e4 ig", "echo RES DONE 1", ".endc", ".end"]
    return "\n".join(L) + "\n", {"T": T, "bursts": bursts}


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
            if p2p >= 0.8 * 2 * vsw:       # [spec: study STSCL speed] toggling: 0.8 of the full swing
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


