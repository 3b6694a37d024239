"""Usage: python scripts/sclmux8_headroom.py [> report/sclmux8_headroom.md]

Headroom of the one-tail STSCL 8:1 (romux_sclmux8: sclmux4's tree twice over one S2 pair, on
sclmux4's stacked tail) at the 15 PVT corners of tech/stscl.yaml, beside romux_sclmux4. Both
cells are the subcircuits romux.cells writes from their records (sclmux8's record is parked,
cells/sclmux8/sclmux8.yaml.wip: its subcircuit is written into the deck), so the sizes are the
records'. All select and data inputs at the
worst path (every select high: every on device of the tree has its gate at VDD), bias from
romux_sclbias with I_tail and V_SW of tech/stscl.yaml. Measures the tail's drain node t, the
mid node tm, the on path's inner nodes, the tail current and the output swing.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from romux.paths import require_kit               # noqa: E402
require_kit()
from romux import cells as C                      # noqa: E402
from romux import stscl as S                      # noqa: E402
from romux.ngspice import run_many, SimError      # noqa: E402
from romux.provenance import run_line            # noqa: E402

M8, M4 = "romux_sclmux8", "romux_sclmux4"
PARKED = Path(__file__).resolve().parent.parent / "cells" / "sclmux8" / "sclmux8.yaml.wip"


def record(name):
    """A library cell, or sclmux8 from its parked record."""
    if name == M8 and name not in C.library():
        (c,) = C._family_cells(PARKED)
        return c
    return C.get(name)
CRIT = {"vds_ut": 4, "itail_frac": 0.9, "swing_frac": 0.8}


def nodes(cell, data, sel, hi):
    """Pin nodes of one instance in the record's pin order: data[i] and sel[j] are logic values;
    hi(v) gives the (P, N) voltages of a level; the other pins are the bench's own nets."""
    c = record(cell)
    val = {}
    for i, a in enumerate(data):
        val[f"A{i}_P"], val[f"A{i}_N"] = hi(a)
    for j, s in enumerate(sel):
        val[f"S{j}_P"], val[f"S{j}_N"] = hi(s)
    return c.pins, val


def instance(tag, cell, data, sel, hi, gnd):
    """Sources for the pins with a level, the instance on them (VSS through a 0 V source gnd)."""
    pins, val = nodes(cell, data, sel, hi)
    lines, conn = [], []
    for p in pins:
        if p in val:
            n = f"{tag}_{p}"
            lines.append(f"V{n} {n} 0 {val[p]}")
            conn.append(n)
        elif p in ("X_P", "X_N"):
            conn.append(f"{tag}_{p}")
        elif p == "VSS":
            conn.append(gnd)
        else:
            conn.append(p)
    lines += [f"X{tag} {' '.join(conn)} {cell}", f"V{gnd} {gnd} 0 0"]
    return lines


def deck(lib, temp):
    o = S.op()
    vdd = S.study()["pvt"]["vdd"]
    lo = vdd - o["v_sw"]
    hi = lambda b: (vdd, lo) if b else (lo, vdd)
    d = [S.hdr(lib, vdd, temp, "sclmux8 headroom"), f"VDD VDD 0 {vdd}"] + S.bias_lines(vdd)
    if M8 not in C.library():
        d.append(C.subckt(record(M8), "spice"))
    meas = []
    # path A7 (S2 = S1 = S0 = 1) with A7 at 1 (k = 0) and at 0 (k = 1), every other data input
    # opposite; sclmux4 on the same bias beside it, path A3 (S1 = S0 = 1) alike
    for k, a in enumerate((1, 0)):
        d += instance(f"e{k}", M8, [a if i == 7 else 1 - a for i in range(8)], [1, 1, 1], hi, f"g8{k}")
        d += instance(f"q{k}", M4, [a if i == 3 else 1 - a for i in range(4)], [1, 1], hi, f"g4{k}")
        x8, x4 = f"xe{k}", f"xq{k}"
        for key, expr in ((f"sw8_{k}", f"v(e{k}_X_P)-v(e{k}_X_N)"), (f"it8_{k}", f"-i(Vg8{k})"),
                          (f"c8_{k}", f"v({x8}.c7)"), (f"e8_{k}", f"v({x8}.e3)"), (f"f8_{k}", f"v({x8}.f1)"),
                          (f"t8_{k}", f"v({x8}.t)"), (f"tm8_{k}", f"v({x8}.tm)"),
                          (f"sw4_{k}", f"v(q{k}_X_P)-v(q{k}_X_N)"), (f"it4_{k}", f"-i(Vg4{k})"),
                          (f"t4_{k}", f"v({x4}.t)"), (f"tm4_{k}", f"v({x4}.tm)"),
                          (f"hi8_{k}", f"max(v(e{k}_X_P),v(e{k}_X_N))"), (f"lo8_{k}", f"min(v(e{k}_X_P),v(e{k}_X_N))"),
                          (f"hi4_{k}", f"max(v(q{k}_X_P),v(q{k}_X_N))")):
            meas += [f"let a={expr}", f"echo RES {key} $&a"]
    d.append(".control\nop\n" + "\n".join(meas) + "\necho RES DONE 1\n.endc\n.end\n")
    return "\n".join(d)


def main():
    C.write_netlists()
    p = S.study()["pvt"]
    o = S.op()
    corners = [(lib, t) for lib in p["libs"] for t in p["temps"]]
    res = run_many({f"sclmux8_headroom/{lib}_{t}": deck(lib, t) for lib, t in corners}, cache=True)
    bad = {k: v for k, v in res.items() if isinstance(v, SimError)}
    if bad:
        raise SystemExit("\n".join(f"{k}: {v}" for k, v in bad.items()))
    vsw = o["v_sw"]
    m8, m4 = record(M8), record(M4)
    size = {d.name: f"{d.w:g}/{d.l:g}" for d in m8.devices}
    out = ["# romux_sclmux8: does one tail carry an 8:1 tree at 1.2 V?", "",
           run_line("python scripts/sclmux8_headroom.py"), "",
           "Written by scripts/sclmux8_headroom.py (not part of `make report`). Both cells are the",
           "subcircuits of the generated netlist (`build/cdl/romux.spice`, `make netlists`), so every size is",
           f"the record's (`cells/sclmux8/sclmux8.yaml`): data pairs {size['MD0P']} um, S0 pairs {size['MS0AP']},",
           f"S1 pairs {size['MS1AP']}, the S2 pair {size['MS2P']} at the bottom, on sclmux4's stacked tail",
           f"(MT2 {size['MT2']} on VBN2 over MT1 {size['MT1']} on VBN1) and loads {size['MLP']}; `romux_sclbias`",
           f"at I_tail {o['i_tail']:g} A and V_SW {vsw} V of `tech/stscl.yaml`, VDD {p['vdd']:.2f} V, the 15 PVT",
           "corners of `study: pvt`. Inputs: the path to A7 (every select high, so every on device of the",
           "tree has its gate at VDD), A7 at 1 and at 0 with every other data input opposite; sclmux4",
           f"({len(m4.devices)} devices) on the same bias beside it (path A3).",
           "",
           f"Headroom criterion: the upper tail device keeps V_DS = V(t) - V(tm) >= {CRIT['vds_ut']} U_T (subthreshold",
           f"saturation) and the tail current stays within {100 - 100 * CRIT['itail_frac']:.0f}% of sclmux4's; swing criterion:",
           f"|X_P - X_N| >= {CRIT['swing_frac']} V_SW with the right sign (the truth-table bar). Columns V_DS S0/S1/S2",
           "are the on path's select devices (c7 - e3, e3 - f1, f1 - t), lower of A7 = 1 and A7 = 0; V(tm) is",
           "the lower tail device's V_DS.", "",
           "| corner | sclmux8 V(t) mV | V(t)-V(tm) mV | 4 U_T mV | V(tm) mV | V_DS S0 / S1 / S2 mV | sclmux8 tail nA | "
           "sclmux4 tail nA | sclmux8 swing (min of A7=1/0) / V_SW | sclmux4 swing / V_SW | tail saturated (headroom) | "
           "swing >= 0.8 V_SW |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    rows = []
    for lib, t in corners:
        r = res[f"sclmux8_headroom/{lib}_{t}"]
        ut = S.ut(t)
        sw8 = min(abs(r["sw8_0"]), abs(r["sw8_1"])) / vsw
        sw4 = min(abs(r["sw4_0"]), abs(r["sw4_1"])) / vsw
        sign = r["sw8_0"] > 0 and r["sw8_1"] < 0
        vt = min(r["t8_0"], r["t8_1"])
        vds2 = min(r["t8_0"] - r["tm8_0"], r["t8_1"] - r["tm8_1"])
        vtm = min(r["tm8_0"], r["tm8_1"])
        s0 = min(r[f"c8_{k}"] - r[f"e8_{k}"] for k in (0, 1))
        s1 = min(r[f"e8_{k}"] - r[f"f8_{k}"] for k in (0, 1))
        s2 = min(r[f"f8_{k}"] - r[f"t8_{k}"] for k in (0, 1))
        it8 = min(abs(r["it8_0"]), abs(r["it8_1"]))
        it4 = min(abs(r["it4_0"]), abs(r["it4_1"]))
        head = vds2 >= CRIT["vds_ut"] * ut and it8 >= CRIT["itail_frac"] * it4
        fits = sign and sw8 >= CRIT["swing_frac"]
        drop8 = max(p["vdd"] - r[f"hi8_{k}"] for k in (0, 1))
        drop4 = max(p["vdd"] - r[f"hi4_{k}"] for k in (0, 1))
        rise8 = max(r[f"lo8_{k}"] - (p["vdd"] - vsw) for k in (0, 1))
        dtm = max(abs(r[f"tm8_{k}"] - r[f"tm4_{k}"]) for k in (0, 1))
        rows.append(dict(rise8=rise8, drop8=drop8, drop4=drop4, dtm=dtm, c=f"{lib}@{t:g}", t=t, vt=vt, vds2=vds2, ut4=4 * ut, vtm=vtm, s=(s0, s1, s2),
                         it8=it8, it4=it4, sw8=sw8, sw4=sw4, head=head, fits=fits))
        out.append(f"| {lib}@{t:g} | {vt * 1e3:.0f} | {vds2 * 1e3:.0f} | {4 * ut * 1e3:.0f} | {vtm * 1e3:.0f} | "
                   f"{s0 * 1e3:.0f} / {s1 * 1e3:.0f} / {s2 * 1e3:.0f} | {it8 * 1e9:.2f} | {it4 * 1e9:.2f} | "
                   f"{sw8:.2f} | {sw4:.2f} | {'yes' if head else 'NO'} | {'yes' if fits else 'NO'} |")
    out += ["", verdict(rows), ""]
    print("\n".join(out))


def rng(v, f="{:.0f}", k=1e3):
    return f"{f.format(min(v) * k)}-{f.format(max(v) * k)}"


def verdict(rows):
    nh = sum(r["head"] for r in rows)
    fail = [r for r in rows if not r["fits"]]
    dev = max(abs(r["it8"] / r["it4"] - 1) for r in rows)
    s1 = [r["s"][1] for r in rows]
    s2 = [r["s"][2] for r in rows]
    txt = (f"Verdict: the tail is saturated in {nh} of {len(rows)} corners"
           + (" -- the one-tail sclmux8 goes ahead on headroom" if nh == len(rows) else " -- the one-tail design does NOT hold")
           + f": the tail's drain sits at {rng([r['vt'] for r in rows])} mV and its upper device has "
           f"{rng([r['vds2'] for r in rows])} mV across it, against {rng([r['ut4'] for r in rows])} mV (4 U_T) needed, its "
           f"lower device {rng([r['vtm'] for r in rows])} mV (MT1's V_DS is set by VBN2 on MT2, not by the tree: "
           f"within {max(r['dtm'] for r in rows) * 1e3:.1f} mV of sclmux4's, which runs at the same point), and the tail current equals sclmux4's within {dev * 100:.1f}%. "
           f"The select ladder does not step past S1: the S2 pair (same 0.15/0.13 as S1, the highest Vgs an sg13_lv "
           f"NMOS gives at nA) has {rng(s2)} mV across it and the S1 pair {rng(s1)} mV, so the lower selects run "
           "below 4 U_T, in their linear region (what that costs comes out of the tail's margin, which is large).")
    if fail:
        hot = [r for r in fail if r["t"] >= 100]
        cold = [r for r in fail if r["t"] < 100]
        txt += (f" The swing misses the {CRIT['swing_frac']} V_SW bar in {len(fail)} corners ("
                + ", ".join(r["c"] for r in fail) + f"): {rng([r['sw8'] for r in fail], '{:.2f}', 1)} V_SW, where "
                f"sclmux4 on this worst-path bench reaches {rng([r['sw4'] for r in fail], '{:.2f}', 1)}")
        weak4 = [r for r in fail if r["sw4"] < CRIT["swing_frac"]]
        txt += (f" (itself below the bar at {', '.join(r['c'] for r in weak4)})" if weak4 else "") + "."
        txt += (f" There the output that should sit at VDD sits {rng([r['drop8'] for r in fail])} mV below it "
                f"(sclmux4: {rng([r['drop4'] for r in fail])} mV) and the low one {rng([r['rise8'] for r in fail])} mV "
                "above VDD - V_SW: the tail current holds, so the loss is not headroom; what differs from sclmux4 is "
                "twice as many off data pairs and select devices hanging on each output, whose leakage at 125 C is "
                "a fair part of I_tail (this bench does not split it further).")
        if hot and not cold:
            txt += (" Every miss is at 125 C; there a one-tail sclmux8 needs more tail current or a smaller "
                    "V_SW/I_tail ratio, and an sclmux4 + sclmux2 build would not help the swing, since sclmux4 "
                    "itself is at or below the bar at ff 125 C on this bench.")
    else:
        txt += f" The swing meets the {CRIT['swing_frac']} V_SW bar in every corner."
    return txt


if __name__ == "__main__":
    main()
