"""Step 6: the converters c2scl and scl2c at the operating point."""
from __future__ import annotations

from .common import *  # noqa: F401,F403
from .common import _crossings, _eng, _fig, _save  # noqa: F401
from .speed import _inst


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
        # maximum step T/2000 (10 ns against edges of 160-230 ns): the truncation-error control
        # refines the edges; the default (the 1 ns print step) took 80,000 points for the same
        # delays within 2 % (measured at typ) and 30x the time
        L += [".options reltol=1e-3", ".control", f"tran {e} {4 * T} 0 {T / 2000:.4g}", "let dc = v(xp)-v(xn)",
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


