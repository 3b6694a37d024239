"""Forced-stack mux2 leakage-delay sweep ([spec: study forced-stack sweep]): `make fsweep`, part of `make report`.

The points are in the family's record (cells/fsmux2/fsmux2.yaml, `sweep:`): each is the `base`
drive's record with every device of an axis set to the point's widths (romux.cells.resized).
All points, the reference kit cell and the record's own drives run on the library's benches,
unchanged: romux/leak.py (every input state, worst state at leak_corner) and romux/dynamic.py's
CMOS delay bench (delay_corner). The leakage sessions and the delay decks are one batch of
ngspice runs (romux.ngspice.run_many); the result is stored in build/fsweep/results.json under
the content of the decks, everything they include and the bench code (romux/simcache.py), so
`make report` pays for it once.

Output: build/fsweep/points.csv, build/fsweep/reference.csv, report/fsmux2_sweep.md and
report/fsmux2_sweep.png. The bars are [spec: bar forced-stack leakage] and [spec: bar forced-stack delay]
(romux/postlayout.py FS_LEAK_RATIO, FS_DELAY_RATIO).
"""
from __future__ import annotations

import csv
import itertools
import math
import time

import yaml

from . import cells as C
from . import dynamic, leak, simcache
from .ngspice import DURATIONS, corner, run_many, SimError
from .paths import BUILD, CELLS, REPORT
from .provenance import run_line

FAMILY = "fsmux2"
RECORD = CELLS / FAMILY / f"{FAMILY}.yaml"
OUT = BUILD / "fsweep"
PREFIX = "fsweep_"
KEYS = ("base", "reference", "leak_corner", "delay_corner", "self_check", "cells_per_deck", "axes", "grids")


class SweepError(ValueError):
    pass


def spec(record=RECORD) -> dict:
    """The record's `sweep:` section, checked: every key present, every axis a pair of device
    lists (NMOS, PMOS), every grid naming only known axes with [W_n, W_p] values."""
    rec = yaml.safe_load(open(record).read())
    sp = rec.get("sweep")
    if not isinstance(sp, dict):
        raise SweepError(f"{record}: no `sweep:` section")
    missing = [k for k in KEYS if k not in sp]
    if missing:
        raise SweepError(f"{record}: sweep lacks {', '.join(missing)}")
    per = sp["cells_per_deck"]
    if not (isinstance(per, dict) and {"leak", "delay"} <= set(per)):
        raise SweepError(f"{record}: sweep cells_per_deck is not {{leak: n, delay: n}}")
    for ax, devs in sp["axes"].items():
        if not (isinstance(devs, list) and len(devs) == 2 and all(isinstance(d, list) and d for d in devs)):
            raise SweepError(f"{record}: sweep axis {ax!r} is not [[NMOS devices], [PMOS devices]]")
    for i, g in enumerate(sp["grids"]):
        unknown = [a for a in g if a not in sp["axes"]]
        if unknown:
            raise SweepError(f"{record}: sweep grid {i} names unknown axis {', '.join(map(repr, unknown))} "
                             f"(axes: {', '.join(sp['axes'])})")
        for a, vals in g.items():
            for v in vals:
                if not (isinstance(v, list) and len(v) == 2):
                    raise SweepError(f"{record}: sweep grid {i} axis {a}: {v!r} is not [W_n, W_p]")
    return sp


def points(sp) -> list[dict]:
    """Every point of every grid, in order, each once: {axis: (W_n, W_p)}; an axis a grid leaves
    out keeps the base drive's widths."""
    base = record_point(base_cell(sp), sp)
    out = []
    for g in sp["grids"]:
        axes = list(g)
        for combo in itertools.product(*(g[a] for a in axes)):
            p = dict(base, **{a: tuple(float(x) for x in v) for a, v in zip(axes, combo)})
            if p not in out:
                out.append(p)
    return out


def base_cell(sp) -> C.Cell:
    return C.get(f"romux_{FAMILY}_{sp['base']}")


def widths(sp, point) -> dict:
    """{device: W} of a point: each axis's NMOS devices get W_n, its PMOS devices W_p."""
    w = {}
    for ax, (wn, wp) in point.items():
        if ax not in sp["axes"]:
            raise SweepError(f"sweep point names unknown axis {ax!r} (axes: {', '.join(sp['axes'])})")
        n, p = sp["axes"][ax]
        w.update({d: wn for d in n})
        w.update({d: wp for d in p})
    return w


def record_point(cell, sp) -> dict:
    """The point a record cell sits at: each axis's width, which all its NMOS (PMOS) devices share."""
    devs = {d.name: d for d in cell.devices}
    pt = {}
    for ax, (n, p) in sp["axes"].items():
        ws = []
        for group in (n, p):
            missing = [d for d in group if d not in devs]
            if missing:
                raise SweepError(f"sweep axis {ax!r}: {cell.name} has no device {', '.join(missing)}")
            vals = {devs[d].w for d in group}
            if len(vals) != 1:
                raise SweepError(f"sweep axis {ax!r}: {cell.name}'s devices {' '.join(group)} differ in W "
                                 f"({sorted(vals)}); an axis sets one width")
            ws.append(vals.pop())
        pt[ax] = tuple(ws)
    return pt


def variant(sp, point, name) -> C.Cell:
    """The base drive with the point's widths: a bench-level subcircuit `name`."""
    return C.resized(base_cell(sp), widths(sp, point), name)


def drives(sp) -> dict:
    """{record cell name: index of its point in points(sp)}: every drive of the family must be a point."""
    pts = points(sp)
    out = {}
    for c in C.romux_cells():
        if c.family != FAMILY:
            continue
        p = record_point(c, sp)
        if variant(sp, p, "check").devices != c.devices:
            raise SweepError(f"{c.name} differs from the base drive in more than the sweep's axes")
        if p not in pts:
            raise SweepError(f"the sweep has no point at {c.name}'s sizes {p}: add them to a grid")
        out[c.name] = pts.index(p)
    return out


# ------------------------------------------------------------------ simulation
def bench_cells(sp) -> list:
    """The reference, then every point as a variant of the base drive."""
    return [C.get(sp["reference"])] + [variant(sp, p, f"{PREFIX}{i:02d}") for i, p in enumerate(points(sp))]


def groups(cells, n, what) -> list[list]:
    """`cells` in groups of at most n (the record's sweep `cells_per_deck` of bench `what`)."""
    if isinstance(n, bool) or not (isinstance(n, int) and n > 0):
        raise SweepError(f"{RECORD}: sweep cells_per_deck {what}: {n!r} is not a positive integer")
    return [cells[k:k + n] for k in range(0, len(cells), n)]


def decks(sp):
    """({leak deck names: their plan}, run_many jobs, the texts that key the stored result): the
    leakage decks of each leakage group (romux.leak.deck; instance numbers, and so result keys,
    restart in each group), one delay deck per delay group."""
    cells, per = bench_cells(sp), sp["cells_per_deck"]
    keys, jobs, texts = {}, {}, []
    for g, cs in enumerate(groups(cells, per["delay"], "delay")):
        jobs[f"fsweep_delay{g:02d}"] = d = dynamic.cmos_delay_deck(sp["delay_corner"], cells=cs)
        texts.append(d)
    for g, cs in enumerate(groups(cells, per["leak"], "leak")):
        ss, plan = leak.deck(sp["leak_corner"], cells=cs, tag=f"fsweep_leak{g:02d}_")
        keys[tuple(ss)] = plan
        jobs.update(ss)
        texts += list(ss.values())
    return keys, jobs, texts


def results(sp=None) -> dict:
    """{"leak": {cell: {worst, worst_state, avg}}, "delay": {cell: s}, "seconds"} of every cell.
    ngspice's results ({deck: {key: value}}) are stored once for their inputs (build/fsweep/runs.json,
    keyed by the decks, what they include and the bench code: romux/simcache.py) and read here."""
    sp = sp or spec()
    keys, jobs, texts = decks(sp)

    def compute():
        t0 = time.time()
        runs = run_many(jobs)
        bad = [r for r in runs.values() if isinstance(r, SimError)]
        if bad:
            raise bad[0]
        return {"runs": runs, "seconds": time.time() - t0,
                "deck_seconds": {n: DURATIONS.get(n) for n in jobs}}
    k = simcache.key(texts=texts, code=("leak.py", "sweep.py", "dynamic.py", "cells.py"),
                     extra={"leak": corner(sp["leak_corner"]), "delay": corner(sp["delay_corner"])})
    stored = simcache.cached(OUT / "runs.json", k, compute)
    runs = stored["runs"]
    lk = {c: s for names, kk in keys.items() for c, s in leak.collect([runs[n] for n in names], kk)["cells"].items()}
    delay = {k.split(":", 1)[1]: v for n, r in runs.items() if n.startswith("fsweep_delay")
             for k, v in r.items() if k.startswith("delay:")}
    return {"leak": {c: {"worst": s["worst"], "worst_state": s["worst_state"], "avg": s["avg"]}
                     for c, s in lk.items()}, "delay": delay, "seconds": stored["seconds"],
            "deck_seconds": stored.get("deck_seconds")}


def library_check(sp, st):
    """The reference and the record's drives in the sweep against the library benches' own figures
    (romux.leak.results, romux.dynamic.results: what `make report` computes anyway): a sweep deck
    whose operating point or transient went astray, or a generator that no longer reproduces the
    record, is an error naming the cell."""
    lib_l = leak.results(sp["leak_corner"])["cells"]
    lib_d = dynamic.results(sp["delay_corner"])["delay"]
    pairs = [(sp["reference"], st["ref"]["leak"], st["ref"]["delay"])]
    pairs += [(r["drive"], r["leak"], r["delay"]) for r in st["rows"] if r["drive"]]
    for cell, lw, d in pairs:
        for what, a, b in (("leakage", lib_l[cell]["worst"], lw), ("delay", lib_d[cell], d)):
            if abs(a - b) > sp["self_check"] * abs(a):
                raise SweepError(f"{cell}: the library bench gives {what} {a:.4g}, the sweep {b:.4g} "
                                 f"(more than {sp['self_check']:g} apart; decks build/sim/fsweep_*)")
    return [c for c, _, _ in pairs]


# ------------------------------------------------------------------ study
def pareto(rows):
    """Indices of the rows no other row beats in both leakage and delay."""
    front = []
    for i, r in enumerate(rows):
        if not any((o["leak"] <= r["leak"] and o["delay"] <= r["delay"]) and
                   (o["leak"] < r["leak"] or o["delay"] < r["delay"]) for o in rows):
            front.append(i)
    return front


def study(sp=None, res=None) -> dict:
    """Every point as a ratio to the reference, against the forced-stack bars; the Pareto front, the
    fastest point under the leakage bar, the fastest point of all, the points meeting both bars."""
    from .postlayout import FS_LEAK_RATIO, FS_DELAY_RATIO
    sp = sp or spec()
    res = res or results(sp)
    ref = sp["reference"]
    rl, rd = res["leak"][ref]["worst"], res["delay"][ref]
    pts = points(sp)
    drv = {i: n for n, i in drives(sp).items()}
    rows = []
    for i, p in enumerate(pts):
        n = f"{PREFIX}{i:02d}"
        lw, d = res["leak"][n]["worst"], res["delay"][n]
        for what, v in (("leakage", lw), ("delay", d)):
            if not (isinstance(v, float) and math.isfinite(v) and v > 0):
                raise SweepError(f"sweep point {n} {p}: {what} {v!r} is not a measurement (decks in build/sim/fsweep_*)")
        rows.append({"point": n, **{f"{a}_{s}": p[a][j] for a in sp["axes"] for j, s in enumerate("np")},
                     "leak": lw, "worst_state": res["leak"][n]["worst_state"], "delay": d,
                     "leak_ratio": lw / rl, "delay_ratio": d / rd, "drive": drv.get(i, "")})
    for i in pareto(rows):
        rows[i]["pareto"] = True
    for r in rows:
        r.setdefault("pareto", False)
        r["meets_leak"] = r["leak_ratio"] <= FS_LEAK_RATIO
        r["meets_delay"] = r["delay_ratio"] <= FS_DELAY_RATIO
    ok = [r for r in rows if r["meets_leak"]]
    best = min(ok, key=lambda r: r["delay"]) if ok else None
    fastest = min(rows, key=lambda r: r["delay"])
    st = {"rows": rows, "ref": {"cell": ref, "leak": rl, "delay": rd}, "best": best, "fastest": fastest,
          "both": [r for r in ok if r["meets_delay"]],
          "bars": {"leak": FS_LEAK_RATIO, "delay": FS_DELAY_RATIO}, "seconds": res.get("seconds")}
    st["checked"] = library_check(sp, st)
    return st


# ------------------------------------------------------------------ output
def write_csv(st, sp):
    OUT.mkdir(parents=True, exist_ok=True)
    cols = ["point", *(f"{a}_{s}" for a in sp["axes"] for s in "np"), "leak_pA", "worst_state",
            "leak_ratio", "delay_ps", "delay_ratio", "meets_leak", "meets_delay", "pareto", "drive"]
    with open(OUT / "points.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(cols)
        for r in st["rows"]:
            w.writerow([r["point"], *(r[f"{a}_{s}"] for a in sp["axes"] for s in "np"),
                        f"{r['leak'] * 1e12:.2f}", " ".join(f"{k}={v}" for k, v in r["worst_state"].items()),
                        f"{r['leak_ratio']:.4f}", f"{r['delay'] * 1e12:.2f}", f"{r['delay_ratio']:.4f}",
                        int(r["meets_leak"]), int(r["meets_delay"]), int(r["pareto"]), r["drive"]])
    ref = st["ref"]
    with open(OUT / "reference.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["cell", "leak_corner", "leak_pA", "delay_corner", "delay_ps"])
        w.writerow([ref["cell"], sp["leak_corner"], f"{ref['leak'] * 1e12:.2f}", sp["delay_corner"],
                    f"{ref['delay'] * 1e12:.2f}"])
    return OUT / "points.csv"


def _size(r, ax):
    return f"{r[f'{ax}_n']:.2f}/{r[f'{ax}_p']:.2f}"


def write_png(st, sp, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows, bars = st["rows"], st["bars"]
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.scatter([r["delay_ratio"] for r in rows], [r["leak_ratio"] for r in rows], s=12, c="0.55",
               label="sweep point")
    front = sorted((r for r in rows if r["pareto"]), key=lambda r: r["delay_ratio"])
    ax.step([r["delay_ratio"] for r in front], [r["leak_ratio"] for r in front], where="post", c="C0",
            lw=1, label="Pareto front")
    ax.axhline(bars["leak"], c="C3", ls="--", lw=1, label=f"leakage bar {bars['leak']:g}")
    ax.axvline(bars["delay"], c="C2", ls="--", lw=1, label=f"delay bar {bars['delay']:g}x")
    for r, m in zip((r for r in rows if r["drive"]), ("s", "D", "^", "v")):
        ax.scatter([r["delay_ratio"]], [r["leak_ratio"]], marker=m, s=50, facecolors="none",
                   edgecolors="k", label=r["drive"])
    if st["best"]:
        b = st["best"]
        ax.scatter([b["delay_ratio"]], [b["leak_ratio"]], marker="*", s=90, c="C1",
                   label=f"fastest under the leakage bar ({b['delay_ratio']:.2f}x)")
    ax.set_yscale("log")
    ax.set_xlabel(f"delay / {st['ref']['cell']} ({sp['delay_corner']}, 10 fF)")
    ax.set_ylabel(f"worst-state leakage / {st['ref']['cell']} ({sp['leak_corner']})")
    ax.set_xlim(left=min(1.0, min(r["delay_ratio"] for r in rows)) * 0.95)
    ax.legend(fontsize=6, loc="upper right")
    ax.set_title(f"romux_{FAMILY} sizing sweep (romux.fsweep)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def write_md(st, sp):
    REPORT.mkdir(exist_ok=True)
    rows, ref, bars = st["rows"], st["ref"], st["bars"]
    axes = list(sp["axes"])
    lc, dc = corner(sp["leak_corner"]), corner(sp["delay_corner"])
    b, fast = st["best"], st["fastest"]
    L = [f"# romux_{FAMILY}: leakage against delay over its sizes", "", run_line("make fsweep"), "",
         f"Written by romux/fsweep.py (`make fsweep`, part of `make report`); points in "
         f"cells/{FAMILY}/{FAMILY}.yaml `sweep:`, data in build/fsweep/points.csv. Each point is the "
         f"drive-{sp['base']} record with the devices of each axis set to its widths (um, each series half; "
         "select inverter as recorded), schematic, run beside "
         f"{ref['cell']} and the record's own cells on the library's benches unchanged: worst-state standby "
         f"leakage over every input state (romux.leak) at {sp['leak_corner']} ({lc['lib']} {lc['vdd']} V "
         f"{lc['temp']} C) and the delay bench (romux.dynamic: A0, {dynamic.LOAD_F * 1e15:g} fF, "
         f"{dynamic.INPUT_SLEW * 1e12:g} ps ramp, mean of both edges) at {sp['delay_corner']}.", "",
         f"{ref['cell']}: {ref['leak'] * 1e12:.0f} pA, {ref['delay'] * 1e12:.0f} ps. Bars ([spec: bar forced-stack leakage], [spec: bar forced-stack delay]): "
         f"leakage at most {bars['leak']:g}x ({bars['leak'] * ref['leak'] * 1e12:.0f} pA), romux_{FAMILY}_2's "
         f"delay within {bars['delay']:g}x ({bars['delay'] * ref['delay'] * 1e12:.0f} ps).", ""]
    if st["both"]:
        L += [f"**{len(st['both'])} point(s) meet both bars**: " +
              ", ".join(f"{r['point']} ({', '.join(f'{a} {_size(r, a)}' for a in axes)}: "
                        f"{r['leak_ratio']:.2f}x, {r['delay_ratio']:.2f}x)" for r in st["both"]) + ".", ""]
    elif b:
        sz = lambda r: ", ".join(f"{a} {_size(r, a)}" for a in axes)
        L += [f"**No point meets both bars.** The lowest delay at any point meeting the leakage bar is "
              f"{b['delay'] * 1e12:.0f} ps = **{b['delay_ratio']:.2f}x** {ref['cell']} ({sz(b)}; leakage "
              f"{b['leak_ratio']:.2f}x), against the {bars['delay']:g}x bar."]
        same = [r for r in rows if _size(r, axes[0]) == _size(b, axes[0]) and r is not b]
        if len(axes) == 2 and same:
            w = max(same, key=lambda r: r["delay"])
            L[-1] += (f" At its {axes[0]} widths every other {axes[1]} width is slower, up to "
                      f"{w['delay_ratio']:.2f}x at {axes[1]} {_size(w, axes[1])}.")
        fit = [r for r in rows if r["meets_delay"]]
        if fit:
            f = min(fit, key=lambda r: r["leak"])
            L[-1] += (f" The least-leaky point meeting the delay bar, {sz(f)} ({f['delay_ratio']:.2f}x), "
                      f"leaks {f['leak_ratio']:.2f}x {ref['cell']}'s ({f['leak_ratio'] / bars['leak']:.0f}x the "
                      "leakage bar).")
        L[-1] += (f" The fastest point, {sz(fast)}, reaches {fast['delay_ratio']:.2f}x at "
                  f"{fast['leak_ratio']:.2f}x the leakage.")
        L += ["", "The delay bench drives A0 from an ideal source: the input capacitance of the wide points "
              "costs them nothing here, and would in a real chain.", ""]
    else:
        L += ["**No point meets the leakage bar.**", ""]
    L += [f"Checked: {', '.join(st['checked'])} (the record's drives at their sweep points) give the "
          f"library benches' own figures within {sp['self_check']:g} (romux.leak.results, "
          "romux.dynamic.results).", "",
          "## Pareto front", "",
          "| point | " + " | ".join(f"{a} N/P" for a in axes) + f" | leak {sp['leak_corner']} worst pA | / ref | "
          f"delay {sp['delay_corner']} ps | / ref | leakage bar | record |",
          "|---|" + "---|" * (len(axes) + 6)]
    for r in sorted((r for r in rows if r["pareto"]), key=lambda r: r["leak"]):
        L.append(f"| {r['point']} | " + " | ".join(_size(r, a) for a in axes) +
                 f" | {r['leak'] * 1e12:.0f} | {r['leak_ratio']:.2f} | {r['delay'] * 1e12:.0f} | "
                 f"{r['delay_ratio']:.2f} | {'met' if r['meets_leak'] else 'over'} | {r['drive']} |")
    # every point: a matrix when the sweep is two axes, else a list
    if len(axes) == 2:
        a0, a1 = axes
        v0 = list(dict.fromkeys(_size(r, a0) for r in rows))
        v1 = list(dict.fromkeys(_size(r, a1) for r in rows))
        cell = {(_size(r, a0), _size(r, a1)): r for r in rows}
        L += ["", f"## Every point: leakage / delay, each as a ratio to {ref['cell']}", "",
              f"Rows: {a0} N/P; columns: {a1} N/P; **bold**: meets the leakage bar; blank: not swept.", "",
              f"| {a0} \\ {a1} | " + " | ".join(v1) + " |", "|---|" + "---|" * len(v1)]
        for x in v0:
            cells_ = []
            for y in v1:
                r = cell.get((x, y))
                t = "" if r is None else f"{r['leak_ratio']:.2f} / {r['delay_ratio']:.2f}"
                cells_.append(f"**{t}**" if r is not None and r["meets_leak"] else t)
            L.append(f"| {x} | " + " | ".join(cells_) + " |")
    else:
        L += ["", "## Every point", "", "| point | " + " | ".join(axes) + " | leak / ref | delay / ref |",
              "|---|" + "---|" * (len(axes) + 2)]
        for r in rows:
            L.append(f"| {r['point']} | " + " | ".join(_size(r, a) for a in axes) +
                     f" | {r['leak_ratio']:.2f} | {r['delay_ratio']:.2f} |")
    L += ["", f"Post-layout figures of the record's cells: report/README.md, \"Forced-stack mux2 against "
          f"{ref['cell']}\" (extracted netlists).", "", f"![sweep]({FAMILY}_sweep.png)", ""]
    p = REPORT / f"{FAMILY}_sweep.md"
    p.write_text("\n".join(L))
    write_png(st, sp, REPORT / f"{FAMILY}_sweep.png")
    return p


def main():
    t0 = time.time()
    sp = spec()
    st = study(sp)
    write_csv(st, sp)
    p = write_md(st, sp)
    b = st["best"]
    print(f"fsweep: {len(st['rows'])} points, " +
          (f"fastest under the leakage bar {b['point']} at {b['delay_ratio']:.2f}x the delay, "
           f"{b['leak_ratio']:.2f}x the leakage; " if b else "no point under the leakage bar; ") +
          f"{len(st['both'])} point(s) meet both bars; {p} in {time.time() - t0:.1f} s "
          f"(the simulation, when it ran: {st['seconds']:.1f} s)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
