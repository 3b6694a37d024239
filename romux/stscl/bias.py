"""Step 3: the bias loop (romux_sclbias + one romux_sclmux2) at any corner."""
from __future__ import annotations

import numpy as np

from .common import *  # noqa: F401,F403
from .common import _crossings, _eng, _fig, _save  # noqa: F401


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
    # settled [spec: study STSCL bias loop]: within 2 % of the final swing before 0.8 of the window
    out = np.where(after & (abs(sw - fin) > 0.02 * abs(fin)))[0]
    settle = (t[out[-1]] - T_SLEEP) if len(out) else 0.0
    return {"corner": cn, "lib": lib, "vdd": vdd, "temp": temp, "vbp": r["vbp"],
            "vbn1": r["vbn1"], "vbn2": r["vbn2"], "swing": vdd - min(r["xp"], r["xn"]),
            "swing_rep": vdd - r["rep"], "diff": r["xn"] - r["xp"], "i_tail": r["igate"],
            "i_bias": r["ibias"], "i_bias_own": r["ibias"] - op()["i_tail"], "settle_s": settle, "settled": settle < 0.8 * T_WIN,
            "sleep_vbn1": r["sl_vbn1"], "sleep_vbn2": r["sl_vbn2"], "sleep_ibias": r["sl_ibias"],
            "sleep_igate": r["sl_igate"]}


def bias_study(corners, tag="stscl_bias"):
    names = {c: f"{tag}_{c.replace('@', '_')}" for c in corners}
    res = check(run_many({names[c]: bias_deck(c) for c in corners}))
    return [_bias_result(c, names[c], res[names[c]]) for c in corners]
