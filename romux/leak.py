"""Standby leakage bench: every input state of every cell, a few ngspice decks per corner.

Each cell is one instance with its own VDD source, swept over all its input states (one DC
sweep per group of cells with the same number of state bits, romux/sweep.py); a sample of
states is solved again from scratch, one instance per state, by rerun() as the check that
the sweep finds the states' own solutions.

Conventions (stated in the report):
- I_VDD: current delivered by the cell's VDD source.
- I_in: current delivered by its input sources at a non-zero level (gate and junction
  leakage drawn from the drivers); sources at 0 V deliver no power and are not added.
- total = I_VDD + I_in.
- Tri-state cells: the output is held by an ideal source at the bus level: the driven value
  when enabled, each bus level (an extra state bit Z) when disabled; its current counts in I_in.
  The keeper alone: its node held the same way at each level it keeps.
- STSCL cells: in standby (SLEEP high, reference current off), bias lines from a sleeping
  romux_sclbias; the bias cell itself is measured on its own and shared over N gates.
"""
from __future__ import annotations

import json
from functools import lru_cache

from . import cells as C
from . import simcache, sweep
from .composites import COMPOSITES
from .ngspice import header, run_many, corner, stscl_op, SimError
from .paths import BUILD

LEAK_CORNERS = ("typ", "slow")
HOT_CORNERS = ("tt125", "ss125", "ff125")
BIAS_SHARES = (1, 16, 256)
STSCL_KINDS = ("stscl", "c2scl", "scl2c")


def leak_cells():
    lib = C.library()
    order = ("logic", "tristate", "keeper") + STSCL_KINDS + ("bias",)
    cells = [c for k in order for c in lib.values() if c.kind == k]
    return cells + list(COMPOSITES.values())


HELD = ("tristate", "keeper")   # kinds whose output the bench holds at the bus level (state bit Z)


def bits(cell) -> list[str]:
    """The state bits of a cell: its logical inputs but SLEEP, and Z (the bus level) for a
    tri-state output or a keeper's node (a keeper alone has two stable points: an operating
    point picks one by chance, so each is held by the bus source)."""
    names = [n for n in cell.logical(cell.inputs) if n != "SLEEP"]
    return names + ["Z"] if cell.kind in HELD else names


def states(cell):
    out = []
    for st in sweep.names_states(bits(cell)):
        # the bench holds SLEEP high (standby), so a power-gated driver is disabled in every state
        en = dict(st, SLEEP=1) if "SLEEP" in cell.inputs else st
        if cell.kind == "tristate" and cell.enabled(en) and st["Z"] != cell.evaluate(st)[cell.outputs[0]]:
            continue            # enabled: the bus level is the driven value, one state only
        out.append(st)
    return out


def _levels(cell, st, vdd, lo):
    """Pin -> voltage for one state."""
    v = {}
    for p in cell.inputs:
        if p == "SLEEP":
            v[p] = vdd
            continue
        if cell.kind == "bias":
            continue
        v[p] = C.levels(p, vdd, lo)[st[C.base(p)]]
    if cell.kind in HELD:
        v[cell.outputs[0]] = vdd * st["Z"]
    return v


def _bit_of(cell, pin):
    """The state bit a source pin follows (None: held at one level)."""
    if cell.kind == "bias" or pin == "SLEEP":
        return None
    if cell.kind in HELD and pin == cell.outputs[0]:
        return "Z"
    return C.base(pin)


def _conn(c, k):
    conn = []
    for p in c.pins:
        d = c.dirs[p]
        if d == "power":
            conn.append(f"d{k}")
        elif d == "ground":
            conn.append("0")
        elif d == "bias" and c.kind != "bias":
            conn.append({"VBN1": "bn1", "VBN2": "bn2", "VBP": "bp"}[p])
        elif p == "IREF":
            conn.append(f"n{k}_iref")       # reference current switched off: pin left open
        else:
            conn.append(f"n{k}_{p.lower()}")
    return f"X{k} {' '.join(conn)} {c.name}"


def _sleeping_bias(vdd, lo):
    """The sleeping bias cell whose lines every standby STSCL gate sees."""
    return [f"VDDB vddb 0 {vdd}", f"VSWB vswb 0 {lo}", f"VSLB slb 0 {vdd}",
            "XBS 0 vswb slb bn1 bn2 bp vddb 0 romux_sclbias"]


def deck(cn: str, cells=None, tag: str = "leak"):
    """The standby benches of one corner for `cells` (leak_cells() by default; a cell with
    bench_text brings its own subcircuit, as the composites do): one DC-sweep deck
    (romux/sweep.py) per group of cells with the same number of state bits (split by
    sweep.batches), each cell one
    instance with its own VDD source swept over every state; a tri-state cell's states where
    the bus source would fight its own enabled driver are swept through and not kept. With
    STSCL cells, one more deck solves an active bias cell and one active copy of each.
    Returns ({job: deck text}, plan) for run_many and collect()."""
    c0, op = corner(cn), stscl_op()
    vdd = c0["vdd"]
    lo = vdd - op["v_sw"]
    cells = leak_cells() if cells is None else list(cells)
    groups = {}
    for c in cells:
        groups.setdefault(2 ** len(bits(c)), []).append(c)
    jobs, plan = {}, []
    k = 0
    for n, j, group in sweep.batches(groups):
        lines = [header(cn, f"standby leakage, cells of {n} states"), sweep.index_source()]
        lines += [c.bench_text for c in group if c.bench_text]
        lines += _sleeping_bias(vdd, lo)
        reads = []
        for c in group:
            names = bits(c)
            zero, one = (_sources(c, {b: v for b in names}, vdd, lo) for v in (0, 1))
            lines += [_conn(c, k), f"V{k} d{k} 0 {vdd}"]
            for p in zero:
                b, node = _bit_of(c, p), f"n{k}_{p.lower()}"
                lines += ([f"V{k}_{p} {node} 0 {zero[p]}"] if b is None else
                          sweep.source(f"V{k}_{p}", node, names, b, zero[p], one[p]))
                reads.append((k, p, f"-i(V{k}_{p})"))
            reads.append((k, "vdd", f"-i(V{k})"))
            plan.append((k, c, [(sweep.index(names, st), st) for st in states(c)]))
            k += 1
        ctrl = sweep.control(n, reads)
        jobs[f"{tag}{n}_{j}"] = ("\n".join(lines) + "\n.control\n" + "\n".join(ctrl)
                             + "\necho RES DONE 1\n.endc\n.end\n")
    if any(c.kind in STSCL_KINDS for c in cells):
        lines = [header(cn, "active STSCL currents")] + _active_part(vdd, lo, op, cells)
        meas = []
        for c in cells:
            if c.kind in STSCL_KINDS:
                meas += [f"let a = -i(VA_{c.name})", f"echo RES active:{c.name} $&a"]
        meas += ["let a = -i(VDDA)-i(VSWA)", "echo RES active:romux_sclbias $&a"]
        jobs[f"{tag}active"] = ("\n".join(lines) + "\n.control\nop\n" + "\n".join(meas)
                                 + "\necho RES DONE 1\n.endc\n.end\n")
    return jobs, (cn, plan)


def _active_part(vdd, lo, op, cells):
    """An active bias cell and one active copy of each STSCL cell: the active currents."""
    lines = [f"VDDA vdda 0 {vdd}", f"IREFA vdda irefa {op['i_tail']}", f"VSWA vswa 0 {lo}",
             "VSLA sla 0 0", "XBA irefa vswa sla avbn1 avbn2 avbp vdda 0 romux_sclbias"]
    for c in cells:
        if c.kind not in STSCL_KINDS:
            continue
        st = states(c)[-1]
        conn = []
        for p in c.pins:
            d = c.dirs[p]
            conn.append(f"va_{c.name}" if d == "power" else "0" if d == "ground" else
                        "a" + p.lower() if d == "bias" else "sla" if p == "SLEEP" else f"na_{c.name}_{p}")
        lines.append(f"XA_{c.name} {' '.join(conn)} {c.name}")
        lines.append(f"VA_{c.name} va_{c.name} 0 {vdd}")
        for p, v in _levels(c, st, vdd, lo).items():
            if p != "SLEEP":
                lines.append(f"VA_{c.name}_{p} na_{c.name}_{p} 0 {v}")
    return lines


def _sources(cell, st, vdd, lo):
    if cell.kind == "bias":
        return {"VSW": lo, "SLEEP": vdd}
    return _levels(cell, st, vdd, lo)


def _row(res, key, c, st, vdd, lo):
    """One state's currents from the results of key (instance.state): I_VDD, and I_in from the
    sources at a non-zero level."""
    src = _sources(c, st, vdd, lo)
    iv = res[f"{key}:vdd"]
    ii = sum(res[f"{key}:{p}"] for p, val in src.items() if val > 0)
    return {"state": st, "i_vdd": iv, "i_in": ii, "total": iv + ii}


def _collect(res, plan):
    cn, entries = plan
    vdd = corner(cn)["vdd"]
    lo = vdd - stscl_op()["v_sw"]
    out = {}
    gates = set()
    for k, c, sts in entries:
        out.setdefault(c.name, []).extend(_row(res, f"{k}.{i}", c, st, vdd, lo) for i, st in sts)
        if c.kind == "stscl":
            gates.add(c.name)
    for rows in out.values():
        rows.sort(key=lambda r: json.dumps(r["state"], sort_keys=True))
    summary = {}
    for name, rows in out.items():
        tot = [r["total"] for r in rows]
        worst = max(rows, key=lambda r: r["total"])
        summary[name] = {"rows": rows, "avg": sum(tot) / len(tot), "worst": worst["total"],
                         "worst_state": worst["state"], "min": min(tot)}
    active = {k.split(":", 1)[1]: v for k, v in res.items() if k.startswith("active:")}
    bias = summary.get("romux_sclbias", {}).get("avg", float("nan"))
    for g in sorted(gates):
        summary[g]["with_bias"] = {n: summary[g]["avg"] + bias / n for n in BIAS_SHARES}
    return {"cells": summary, "active": active}


def collect(runs, plan) -> dict:
    """{"cells": {cell: rows, avg, worst, worst_state, min}, "active": ...} from the run_many
    results of a deck()'s jobs, for a caller that batches them with other decks (a failed deck
    raises its SimError)."""
    res = {}
    for r in runs:
        if isinstance(r, SimError):
            raise r
        res.update(r)
    return _collect(res, plan)


def _key(cn, texts, extra=None):
    return simcache.key(texts=texts, code=("leak.py", "sweep.py", "cells.py"),
                        extra={"corner": corner(cn), "op": stscl_op(), "extra": extra,
                               "states": [(c.name, states(c)) for c in leak_cells()]})


@lru_cache(maxsize=None)
def results(cn: str) -> dict:
    """Leakage of one corner, simulated once for its inputs and shared through
    build/leak/<corner>.json (keyed by decks, netlists and code: tests and `make report` share
    one computation). The decks run in parallel, one per core."""
    jobs, plan = deck(cn, tag=f"leak_{cn}_")

    def compute():
        return dict(collect(run_many(jobs).values(), plan), corner=cn, **corner(cn))
    out = simcache.cached(BUILD / "leak" / f"{cn}.json", _key(cn, list(jobs.values())), compute)
    for s in out["cells"].values():          # JSON keys are strings: the shares are ints
        if "with_bias" in s:
            s["with_bias"] = {int(n): v for n, v in s["with_bias"].items()}
    return out


TABLE_MAX, TABLE_TOP = 64, 8   # [spec: view datasheets] a printed per-state table: every state up to TABLE_MAX, else the TABLE_TOP highest


def shown(rows):
    """The rows a printed per-state table lists and a note on the rest: every state of a cell
    with at most TABLE_MAX of them; else its TABLE_TOP highest, the note giving the count and
    the min, mean and max (every state stays in build/leak/<corner>.json)."""
    if len(rows) <= TABLE_MAX:
        return rows, ""
    tot = [r["total"] for r in rows]
    top = sorted(rows, key=lambda r: r["total"], reverse=True)[:TABLE_TOP]
    return top, (f"{len(rows)} states, the {TABLE_TOP} highest shown; min {min(tot) * 1e12:.4g}, "
                 f"mean {sum(tot) / len(tot) * 1e12:.4g}, max {max(tot) * 1e12:.4g} pA")


def sample(sts):
    """The states a re-run re-solves: first, middle and last."""
    idx = sorted({0, len(sts) // 2, len(sts) - 1})
    return [sts[i] for i in idx]


def fresh_deck(cn: str, cells=None):
    """Each cell's sample() states solved from scratch, in the opposite order: circuit j holds
    one instance of every cell in its j-th state from the end, and is solved by an operating
    point of its own (ngspice loads the circuits in turn: source, op, remcirc) -- no sweep, no
    state continued from another's solution, other neighbours than in deck(). Returns
    ({job: (session deck, timeout, circuit files)}, plan)."""
    c0, op = corner(cn), stscl_op()
    vdd = c0["vdd"]
    lo = vdd - op["v_sw"]
    cells = leak_cells() if cells is None else list(cells)
    picked = [(c, sample(states(c))[::-1]) for c in cells]
    files, plan, ctrl = {}, [], []
    for j in range(max(len(sts) for _, sts in picked)):
        lines = [header(cn, f"standby leakage from scratch, circuit {j}")]
        lines += [c.bench_text for c in cells if c.bench_text]
        lines += _sleeping_bias(vdd, lo)
        meas = []
        for k, (c, sts) in enumerate(picked):
            if j >= len(sts):
                continue
            lines += [_conn(c, k), f"V{k} d{k} 0 {vdd}"]
            src = _sources(c, sts[j], vdd, lo)
            for p, val in src.items():
                lines.append(f"V{k}_{p} n{k}_{p.lower()} 0 {val}")
            for p in list(src) + [None]:
                what, v = (p, f"V{k}_{p}") if p else ("vdd", f"V{k}")
                meas += [f"let a = -i({v})", f"echo RES {k}.{j}:{what} $&a"]
            plan.append((k, c, [(j, sts[j])]))
        files[f"circuit{j}.cir"] = "\n".join(lines) + "\n.end\n"
        ctrl += [f"source circuit{j}.cir", "op"] + meas + ["remcirc"]
    session = (f"* standby leakage from scratch at corner {cn}\n.control\n" + "\n".join(ctrl)
               + "\necho RES DONE 1\n.endc\n.end\n")
    return {f"leak_{cn}_fresh": (session, 600, files)}, (cn, plan)


@lru_cache(maxsize=None)
def rerun(cn: str = "typ") -> dict:
    """Reproducibility re-run of a sample: every cell's sample() states solved from scratch
    (fresh_deck: no sweep, another session, other neighbours).
    Returns {cell: [{"state", "total", ...}]} like results()["cells"][cell]["rows"]."""
    jobs, plan = fresh_deck(cn)
    (session, _t, files), = jobs.values()

    def compute():
        res = collect(run_many(jobs).values(), plan)["cells"]
        return {name: s["rows"] for name, s in res.items()}
    return simcache.cached(BUILD / "leak" / f"{cn}_rerun.json",
                           _key(cn, [session, *files.values()], "rerun"), compute)


def clear_cache():
    for p in (BUILD / "leak").glob("*.json"):
        p.unlink()


def main(argv=None):
    import argparse
    from concurrent.futures import ThreadPoolExecutor
    ap = argparse.ArgumentParser(description="standby leakage bench")
    ap.add_argument("corners", nargs="*", default=list(LEAK_CORNERS))
    a = ap.parse_args(argv)
    clear_cache()
    with ThreadPoolExecutor(len(a.corners)) as ex:
        res = dict(zip(a.corners, ex.map(results, a.corners)))
    for cn, r in res.items():
        print(f"== {cn}: {r['lib']} {r['vdd']} V {r['temp']} C")
        for name, s in r["cells"].items():
            print(f"{name:24s} avg {s['avg']*1e12:12.3f} pA  worst {s['worst']*1e12:12.3f} pA")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
