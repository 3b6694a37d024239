"""The study's report: report/stscl.md and report/stscl_*.png; table_delay reads it back."""
from __future__ import annotations

import numpy as np

from .common import *  # noqa: F401,F403
from .common import _crossings, _eng, _fig, _save  # noqa: F401
from ..provenance import run_line



def _mm_vt():
    """The kit's Pelgrom delvto coefficients (V um): sigma_Vt = coefficient / sqrt(W L / um2)."""
    import re
    from ..paths import KIT_MODELS
    txt = (KIT_MODELS / "sg13g2_moslv_mismatch.lib").read_text()
    return {k: float(re.search(rf"sg13g2_lv_{k}_delvto_mm\s*=\s*(\S+)", txt).group(1)) for k in ("nmos", "pmos")}


def _span(vals) -> str:
    """'a' or 'a..b' in mV of the values (V), for a figure over several corners."""
    lo, hi = min(vals) * 1e3, max(vals) * 1e3
    return f"{lo:.0f}" if round(lo) == round(hi) else f"{lo:.0f}..{hi:.0f}"


def _dev(cell: str, name: str):
    """The device `name` of `cell`'s record."""
    return [x for x in C.get(cell).devices if x.name == name][0]


def report(rows, fits, ranges, diode, slopes, bias, xfer, xrows, dly, cmos, conv, ccurves, mc,
           sb, timing, total):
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
    M += ["# STSCL design study on SG13G2 (sg13_lv, 1.2 V)", "", run_line("make stscl"), "",
          "Written by romux/stscl/ (`make stscl`); data in build/stscl/*.csv. "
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
          f"figures are {_span([d['v_on'] for d in diode if d['corner'].endswith('@25')])} mV, so the thesis's 400 mV (its own process, room temperature) does not carry over to 125 C. "
          f"V_SW = {vsw * 1e3:.0f} mV keeps the diode below that fraction everywhere.",
          f"- I_tail: {_eng(it, 'A')} is {1 / sb['sleep']['romux_sclmux2']['ratio']:.0f}x the standby (SLEEP high) current of an sclmux2 at slow (section 8), keeps the diode "
          "fraction below 1%, and gives "
          + (f"t_pd = {_eng(ref[0]['tpd_fo1'], 's')} (FO1) / {_eng(ref[0]['tpd_fo4'], 's')} (FO4) at typ, "
             f"{_eng(ref[0]['p_gate'], 'W')} per gate" if ref else "")
          + ". The speed table below scales it (section 5: delay against I_tail).", ""]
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
          "| Design of a standard cell library in STSCL technology (diploma thesis), sections 5.6 (gain, SNM) and 5.5 (safe V_SW) | the thesis's own process, 1.8 V | STSCL inverter gain 4.5; SNM 228 mV at V_SW = 400 mV (57%); safe V_SW 200..400 mV |",
          "| Design of a standard cell library in STSCL technology (diploma thesis), section 5.1 | the thesis's own process | clock rates of a few hundred Hz at the minimum (pA) tail current |",
          "| Low swing differential logic for mixed signal applications (slides), 'Signal Levels and Supply Voltage', 'Clocking Frequency', 'Design study: 16 bit counter' | the slides' own process, 1.2 V, CML with their own load | 16-bit counter 20 MHz at 6.5 uW, 80 MHz at 35 uW; 8-bit counter 8 MHz at 35 uW; swing ~200 mV |",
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
          "Swing here is half the differential range of one gate in the loop. Its spread is the tail current "
          "mismatch between each gate and the bias replica plus the load mismatch between the gate and "
          "the replica load (the loop copies the replica's swing, not the gate's): in weak inversion a "
          "threshold offset dVt moves the current by dVt/(n U_T), and the drain-tied load turns that into "
          "swing. The OTA offset adds directly. Hence the sizes below.", ""]
    M += ["### Sizing for matching and standby", "",
          "| device | role | W/L (um) | gate area (um2) | sigma_Vt, kit (mV) |", "|---|---|---|---|---|"]
    for cell, dev, role in (("romux_sclmux2", "MT1", "tail, VBN1: sets the current"),
                            ("romux_sclmux2", "MT2", "tail, VBN2: off-state switch, cascode when on"),
                            ("romux_sclbias", "MR1", "replica tail, VBN1"), ("romux_sclbias", "MA1", "reference diode, VBN1"),
                            ("romux_sclbias", "MR2", "replica tail, VBN2 (cascode)"), ("romux_sclmux2", "MLP", "drain-tied load"),
                            ("romux_sclbias", "MRL", "replica load"), ("romux_sclbias", "MO1", "OTA input pair"),
                            ("romux_sclmux2", "MD0P", "data pair"), ("romux_sclmux2", "MSP", "select pair")):
        d = _dev(cell, dev)
        a = d.w * d.l
        M.append(f"| {cell} {dev} | {role} | {d.w:g}/{d.l:g} | {a:.3g} | {_mm_vt()[d.kind] / a ** 0.5 * 1e3:.1f} |")
    M += ["", "The tail stays a two-device stack. In it the VBN1 device is a mirror of the reference diode "
          "MA1 (the VBN2 device above it is a cascode): the VBN1 device sets the current, so it is the long, "
          "wide one, with the same W/L in the replica (MR1) and the reference (MA1), so that the replica copies the tail's "
          "current without relying on the kit's W/L scaling of long devices. The VBN2 device stays "
          "minimum-length: with SLEEP high both gates are at VSS, the leaky long device below pulls the "
          "middle node to VSS and the short VBN2 device alone sets the off current (sg13_lv's reverse short-channel "
          "effect: a long off device leaks more than a short one). The reverse short-channel effect also sets the tree: a "
          "minimum-length device has the highest Vgs at nA, so the select pairs are minimum-length and the "
          f"data pairs {_dev('romux_sclmux2', 'MD0P').l:g} um long, which leaves the lower pairs VDS > 4 U_T (section 4).", ""]
    # standby
    M += ["## 8. Standby (romux/leak.py bench)", "",
          f"Worst input state at {sb['corner']}: sclmux2 {_eng(sb['sclmux2'], 'A')} + 1/{sb['share']} of the sleeping "
          f"bias cell ({_eng(sb['bias'], 'A')}) = **{_eng(sb['with_bias'], 'A')}**, against sg13g2_mux2_1 "
          f"{_eng(sb['kit'], 'A')}: ratio **{sb['ratio']:.3f}** (limit {s['standby_max_ratio']:.2f}).", "",
          "| cell (slow) | SLEEP-high current, worst state | active current | ratio |", "|---|---|---|---|"]
    for c, v in sb["sleep"].items():
        M.append(f"| {c} | {_eng(v['standby'], 'A')} | {_eng(v['active'], 'A')} | {v['ratio']:.2e} |")
    M += ["", f"sclmux2 and sclmux4 draw their tail current alone: limit {s['sleep_max_frac']:.0%}. The converters' "
          "figures include their CMOS inverters (and scl2c its mirrors), not only the tail.", ""]
    # proof
    M += ["## Proof (tests/test_stscl_study.py)", "",
          f"At typ and slow: swing within {s['swing_tol'] * 100:.0f}% of V_SW; sclmux2 SNM (data and select) "
          f"at least {s['snm_min_frac']:.2f} V_SW = {s['snm_min_frac'] * vsw * 1e3:.0f} mV; the delay "
          f"at I_tail re-simulated within {s['delay_tol'] * 100:.0f}% of this table. Matching, every corner and standby, each re-simulated: "
          f"Monte Carlo swing mean - 3 sigma at least {s['mc_swing_min_frac']:.2f} V_SW ({(sm - 3 * ss_) / vsw:.2f} here) "
          f"and SNM mean - 3 sigma above 0 ({(nm - 3 * ns) * 1e3:.0f} mV); lowest SNM over every path and the "
          f"{len(pvt_corners())} PVT corners at least {s['snm_pvt_min_frac']:.2f} V_SW ({_pvt_min(xrows) / vsw:.2f} here); "
          f"bias loop swing within {s['swing_tol'] * 100:.0f}% in all of them; standby ratio at most "
          f"{s['standby_max_ratio']:.2f} ({sb['ratio']:.3f}); SLEEP-high tails below {s['sleep_max_frac']:.0%} at slow.", "",
          "| proof figure | corner | value |", "|---|---|---|"]
    for x in dly:
        if abs(x["i_tail"] - it) < 1e-3 * it:
            M.append(f"| tpd_fo1_at_itail | {x['corner']} | {x['tpd_fo1']:.4e} |")
    (REPORT / "stscl.md").write_text("\n".join(M) + "\n")


def _pvt_min(xrows):
    pv = set(pvt_corners())
    return min(x["snm"] for x in xrows if x["corner"] in pv)


def table_delay(cn):
    """The study table's FO1 delay at I_tail for corner cn (report/stscl.md)."""
    for line in (REPORT / "stscl.md").read_text().splitlines():
        p = [x.strip() for x in line.strip("|").split("|")]
        if len(p) == 3 and p[0] == "tpd_fo1_at_itail" and p[1] == cn:
            return float(p[2])
    raise KeyError(f"report/stscl.md has no tpd_fo1_at_itail row for {cn}")
