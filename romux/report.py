"""The comparison report: `make report` writes report/README.md, report/leakage_states.md
and report/leakage.png from the leakage, delay/wake-up and truth-table benches."""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor

from . import area, leak, dynamic, truth, checks
from . import layout as L
from .ngspice import corners, stscl_op, cores
from .paths import REPORT
from .provenance import run_line

ALL_LEAK = leak.LEAK_CORNERS + leak.HOT_CORNERS
RANK_CORNER = "ff125"      # the worst case a standby budget must hold
SHARE = 16                 # [spec: study STSCL standby] STSCL gates per bias cell in the ranking row

# topology rows: (label, cell, leakage key) - composites and STSCL-with-bias included
ROWS = [
    ("TG mux2", "romux_tgmux2_1"), ("AOI mux2", "romux_aoimux2_1"),
    ("forced-stack mux2", "romux_fsmux2_1"), ("tri-state buffer pair + keeper", "bench_tbufmux2"),
    ("tri-state inverter pair + keeper", "bench_tinvmux2"), ("STSCL mux2 (+1/16 bias cell)", "romux_sclmux2"),
    ("kit mux2", "sg13g2_mux2_1"), ("TG mux4", "romux_tgmux4_1"),
    ("STSCL mux4 (+1/16 bias cell)", "romux_sclmux4"), ("kit mux4", "sg13g2_mux4_1"),
    ("tri-state buffer", "romux_tbufn_1"), ("tri-state inverter", "romux_tinvn_1"),
    ("kit tri-state buffer", "sg13g2_ebufn_2"),
    ("power-gated tri-state buffer", "romux_pgtbufn_1"), ("power-gated tri-state buffer, drive 2", "romux_pgtbufn_2"),
]
WAKE_OF = {"bench_tbufmux2": "romux_tbufn_1", "bench_tinvmux2": "romux_tinvn_1"}


def _pa(x):
    return "n/a" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x * 1e12:.1f}"


DEVICE_OVERHEAD_UM2 = 1.0  # per device: contacts, diffusion ends, spacing (the pre-layout estimate)


def area_um2(name):
    """Pre-layout estimate: device areas plus DEVICE_OVERHEAD_UM2 per device; STSCL adds 1/SHARE
    of the bias cell (the post-layout table shows the laid area beside it)."""
    c = checks.lookup(name)
    if c.kit or (c.parts and all(checks.lookup(p).kit for p in c.parts)):
        return None           # kit cells: their LEF area only
    a = c.area_um2() + DEVICE_OVERHEAD_UM2 * c.device_count()
    if c.kind == "stscl":
        a += area_um2("romux_sclbias") / SHARE
    return a


def laid_areas():
    """{cell: prBoundary area um2} of the laid cells (library rebuilt from the generators) and
    {kit cell: LEF area um2}."""
    L.build()
    return area.laid_areas(), area.kit_areas()


def area_text(name, laid, kit):
    """The laid area of a cell, 'not laid' until its generator exists; kit cells from the kit
    LEF; an STSCL row adds 1/SHARE of the bias cell; a composite's select inverter is never laid."""
    c = checks.lookup(name)
    if c.kit:
        return f"{kit[name]:.1f} (kit LEF)"
    if c.parts and all(checks.lookup(p).kit for p in c.parts):
        return f"{sum(kit[p] for p in c.parts):.1f} (kit LEF, sum)"
    if name not in laid or c.parts:
        return "not laid"
    a = laid[name]
    if c.kind == "stscl":
        b = "romux_sclbias"
        return f"{a + laid[b] / SHARE:.1f}" if b in laid else f"{a:.1f} + bias not laid"
    return f"{a:.1f}"


def wake(dyn, name):
    """(time, charge) to leave standby; static CMOS has no standby state: zero."""
    c = checks.lookup(name)
    if c.kind == "logic" and (not c.parts or all(checks.lookup(p).kit for p in c.parts)):
        return 0.0, 0.0
    w = WAKE_OF.get(name, name)
    if w not in dyn["wake_t"]:
        return None, None
    return dyn["wake_t"][w], dyn["wake_q"][w]


def leak_of(res, name):
    s = res["cells"][name]
    if "with_bias" in s:
        bias = res["cells"]["romux_sclbias"]
        return s["avg"] + bias["avg"] / SHARE, s["worst"] + bias["worst"] / SHARE
    return s["avg"], s["worst"]


def gather():
    """Leakage, delay/wake-up and truth results: what `make test` already computed for the same
    inputs is read from build/ (romux/simcache.py keys), the rest simulated here."""
    with ThreadPoolExecutor(max(2, cores())) as ex:
        lk = dict(zip(ALL_LEAK, ex.map(leak.results, ALL_LEAK)))
        dyn = ex.submit(dynamic.results, "typ")
        tr = dict(zip(("typ", "slow"), ex.map(truth.results, ("typ", "slow"))))
        dyn = dyn.result()
    return lk, dyn, tr


def truth_ok(tr, name):
    ok = True
    for cn, r in tr.items():
        part = "stscl" if name in r.get("stscl", {}) else "cmos"
        rows = r.get(part, {}).get(name)
        if rows is None:
            return "n/a"
        c = checks.lookup(name)
        bad = (checks.stscl_failures(c, rows["rows"], r["vdd"], r["v_sw"]) if part == "stscl"
               else checks.cmos_failures(c, rows["rows"], r["vdd"]))
        ok &= not bad
    return "pass" if ok else "FAIL"


def write(lk, dyn, tr, post=()):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = run_line("make report")
    REPORT.mkdir(exist_ok=True)
    cs = corners()
    op = stscl_op()
    vdd = dyn["vdd"]
    laid, kit = laid_areas()
    rows = []
    for label, name in ROWS:
        lks = {cn: leak_of(lk[cn], name) for cn in ALL_LEAK}
        wt, wq = wake(dyn, name)
        d = dyn["delay"].get(name)
        rows.append(dict(label=label, name=name, leak=lks, wt=wt, wq=wq, delay=d, area=area_text(name, laid, kit),
                         truth=truth_ok(tr, name)))
    ranked = sorted(rows, key=lambda r: r["leak"][RANK_CORNER][1])

    L = ["# romux: comparison after and before layout", "", run, "",
         "Written by romux/report.py (`make report`); every number names its bench. "
         "The first table is post-layout (extracted netlists, romux/postlayout.py) with the pre-layout "
         "figures beside it; the tables after it are schematic-level (pre-layout).", "",
         "Corners: " + "; ".join(f"**{cn}** {cs[cn]['lib']} {cs[cn]['vdd']} V {cs[cn]['temp']} C" for cn in ALL_LEAK), "",
         f"STSCL operating point (tech/stscl.yaml): I_tail = {op['i_tail'] * 1e9:g} nA, V_SW = {op['v_sw'] * 1e3:g} mV; "
         f"the STSCL rows add 1/{SHARE} of a romux_sclbias (its standby leakage and area).", "",
         *post, f"## Pre-layout ranking by worst-state standby leakage at {RANK_CORNER} (pA)", "",
         "| rank | topology | cell | leak typ avg / worst | leak slow avg / worst | leak tt125 worst | leak ss125 worst | "
         f"leak ff125 worst | wake-up time | wake-up energy | delay | area um2 | truth typ+slow |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for i, r in enumerate(ranked, 1):
        lv = r["leak"]
        wt = "n/a" if r["wt"] is None else ("0 (static)" if r["wt"] == 0 else f"{r['wt'] * 1e9:.2f} ns")
        we = "n/a" if r["wq"] is None else ("0" if r["wq"] == 0 else f"{r['wq'] * vdd * 1e15:.1f} fJ")
        dl = "n/a" if r["delay"] is None else (f"{r['delay'] * 1e12:.0f} ps" if r["delay"] < 1e-8 else f"{r['delay'] * 1e9:.0f} ns")
        L.append(f"| {i} | {r['label']} | {r['name']} | {_pa(lv['typ'][0])} / {_pa(lv['typ'][1])} | "
                 f"{_pa(lv['slow'][0])} / {_pa(lv['slow'][1])} | {_pa(lv['tt125'][1])} | {_pa(lv['ss125'][1])} | "
                 f"{_pa(lv['ff125'][1])} | {wt} | {we} | {dl} | {r['area']} | {r['truth']} |")
    L += ["", "Benches behind each column:",
          "- leakage: `romux.leak` (`make leak`, `make leak125`), decks build/sim/leak_<corner>/; one ngspice session "
          "per corner, every input state; total = I_VDD + current delivered by input sources at a non-zero level; "
          "tri-state outputs held by an ideal source at the bus level; STSCL in standby (SLEEP high, reference off).",
          f"- delay: `romux.dynamic` deck build/sim/delay_cmos_typ (CMOS: data input A0/A, {dynamic.LOAD_F * 1e15:g} fF load, "
          f"{dynamic.INPUT_SLEW * 1e12:g} ps ramp, mean of both edges at 50%) and build/sim/stscl_dyn_typ "
          "(STSCL: differential A0 step, same load per output, zero crossing), typ corner.",
          "- wake-up: `romux.dynamic` decks build/sim/stscl_dyn_typ (SLEEP falling with the reference switched on, "
          "bias cell and one STSCL mux on its own supply, to 80% V_SW) and build/sim/tri_wake_typ (TE_B falling, bus held opposite by "
          "romux_keeper_1, to 90% of the rail); energy = VDD x charge drawn from VDD. Static CMOS cells have no standby "
          "state: zero by construction. The composites use their driver's figure.",
          "- area: the laid cell's prBoundary in the library GDS (`make cells`; per cell with its kit counterpart "
          "in docs/area.md, `make area`), 'not laid' until the cell's generator exists; kit cells from the kit LEF's SIZE.",
          "- truth: `romux.truth` (`make truth`), full truth table at typ and slow.", "",
          "## STSCL with its bias cell shared over N gates (average standby, pA)", "",
          "| corner | sclmux2 alone | N=1 | N=16 | N=256 | bias cell alone | sclmux2 active current |", "|---|---|---|---|---|---|---|"]
    for cn in ALL_LEAK:
        s = lk[cn]["cells"]["romux_sclmux2"]
        L.append(f"| {cn} | {_pa(s['avg'])} | " + " | ".join(_pa(s["with_bias"][n]) for n in leak.BIAS_SHARES) +
                 f" | {_pa(lk[cn]['cells']['romux_sclbias']['avg'])} | {lk[cn]['active']['romux_sclmux2'] * 1e9:.2f} nA |")
    L += ["", "## Every cell (pA; average and worst state)", "",
          "| cell | " + " | ".join(f"{cn} avg | {cn} worst" for cn in ALL_LEAK) + " | worst state at typ |",
          "|---|" + "---|" * (2 * len(ALL_LEAK) + 1)]
    for name in lk["typ"]["cells"]:
        L.append(f"| {name} | " + " | ".join(f"{_pa(lk[cn]['cells'][name]['avg'])} | {_pa(lk[cn]['cells'][name]['worst'])}"
                                         for cn in ALL_LEAK) + f" | {lk['typ']['cells'][name]['worst_state']} |")
    L += ["", "Per-state currents (I_VDD, I_in, total) at typ and slow: [leakage_states.md](leakage_states.md).",
          "", "![leakage](leakage.png)", ""]
    stscl = REPORT / "stscl.md"
    if stscl.exists():
        L += ["STSCL design study: [stscl.md](stscl.md).", ""]
    if (REPORT / "liberty_kit.md").exists():
        L += ["Liberty tables of the kit's mux2_1, mux4_1 and ebufn_2 through our characterizer, beside ours "
              "and against the kit's own Liberty: [liberty_kit.md](liberty_kit.md).", ""]
    if (REPORT / "fsmux2_sweep.md").exists():
        L += ["Forced-stack mux2 sizing sweep (leakage against delay, `make fsweep`): "
              "[fsmux2_sweep.md](fsmux2_sweep.md).", ""]
    (REPORT / "README.md").write_text("\n".join(L))

    S = ["# Standby leakage per input state (pA)", "", run, "",
         "Written by romux/report.py (`make report`). Bench: `romux.leak`. I_in counts input sources at a "
         "non-zero level (and the bus-holding source of tri-state cells).", ""]
    for cn in leak.LEAK_CORNERS:
        S += [f"## {cn}", "", "| cell | state | I_VDD | I_in | total |", "|---|---|---|---|---|"]
        for name, s in lk[cn]["cells"].items():
            rows, note = leak.shown(s["rows"])
            for r in rows:
                st = " ".join(f"{k}={v}" for k, v in r["state"].items()) or "-"
                S.append(f"| {name} | {st} | {_pa(r['i_vdd'])} | {_pa(r['i_in'])} | {_pa(r['total'])} |")
            if note:
                S.append(f"| {name} | ({note}) | | | |")
        S.append("")
    (REPORT / "leakage_states.md").write_text("\n".join(S))

    fig, ax = plt.subplots(figsize=(9, 4.2))
    names = [r["name"] for r in ranked]
    x = range(len(names))
    for j, cn in enumerate(("typ", "slow", "ff125")):
        ax.bar([i + (j - 1) * 0.27 for i in x], [max(r["leak"][cn][1], 1e-15) for r in ranked], 0.27, label=cn)
    ax.set_yscale("log")
    ax.set_ylabel("worst-state standby current (A)")
    ax.set_xticks(list(x))
    ax.set_xticklabels(names, rotation=40, ha="right", fontsize=7)
    ax.legend(fontsize=8)
    ax.set_title("romux standby leakage (romux.leak)", fontsize=9)
    fig.tight_layout()
    fig.savefig(REPORT / "leakage.png", dpi=80)
    return REPORT / "README.md"


def main():
    from . import kitchar, postlayout
    kitchar.write()
    lk, dyn, tr = gather()
    pl = postlayout.results()
    post = (postlayout.section(lk, {"typ": dyn, "slow": dynamic.results("slow")}, pl) + postlayout.fs_section(pl)
            + postlayout.stscl_section())
    p = write(lk, dyn, tr, post)
    print(f"report written: {p}")


if __name__ == "__main__":
    main()
