"""Standby leakage bench: every input state of every cell, one ngspice session per corner.

Each (cell, state) pair is its own instance with its own VDD source and input sources, and
the whole library is solved in one operating point: one session, no per-state processes,
and no state depends on the solution of the one before it.

Conventions (stated in the report):
- I_VDD: current delivered by the cell's VDD source.
- I_in: current delivered by its input sources at a non-zero level (gate and junction
  leakage drawn from the drivers); sources at 0 V deliver no power and are not added.
- total = I_VDD + I_in.
- Tri-state cells: the output is held by an ideal source at the bus level: the driven value
  when enabled, each bus level (an extra state bit Z) when disabled; its current counts in I_in.
- STSCL cells: in standby (SLEEP high, reference current off), bias lines from a sleeping
  romux_sclbias; the bias cell itself is measured on its own and shared over N gates.
"""
from __future__ import annotations

import itertools
import json
import math
from functools import lru_cache

from . import cells as C
from . import simcache
from .composites import COMPOSITES
from .ngspice import header, run_many, corner, stscl_op, SimError, cores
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


def states(cell):
    names = [n for n in cell.logical(cell.inputs) if n != "SLEEP"]
    if cell.kind == "tristate":
        names.append("Z")
    out = []
    for bits in itertools.product((0, 1), repeat=len(names)):
        st = dict(zip(names, bits))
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
        base = p[:-2] if p.endswith(("_P", "_N")) else p
        if cell.kind == "bias":
            continue
        b = st[base]
        if p.endswith("_P"):
            v[p] = vdd if b else lo
        elif p.endswith("_N"):
            v[p] = lo if b else vdd
        else:
            v[p] = vdd if b else 0.0
    if cell.kind == "tristate":
        v[cell.outputs[0]] = vdd * st["Z"]
    if cell.kind == "keeper":
        pass
    return v


OPS = 8   # circuits per corner at least: a cell with N states gets ceil(N/ops) instances in each
CAP = 16  # instances of one cell per circuit at most: a mux8's 2048 states make 128 circuits of 16
          # (an operating point from scratch grows faster than its circuit: 256 mux8 instances in
          # one circuit took 106 s, 8 circuits of them overran a session's 600 s on one core)
PER_SESSION = 16   # circuits per ngspice session at most (sessions queue on the cores)


def circuits(sts_max: int, ops: int = OPS) -> int:
    """Circuits per corner: ops, or more so that no cell has more than CAP instances in one."""
    return max(ops, math.ceil(sts_max / CAP))


def deck(cn: str, reverse: bool = False, pick=None, ops: int = OPS, cells=None):
    """The circuits of one corner, for `cells` (leak_cells() by default; a cell with bench_text
    brings its own subcircuit, as the composites do): `ops` of them (more when a cell would otherwise have more
    than CAP instances in one, circuits()), each loaded in turn by a session (source, op,
    remcirc): in circuit j every cell has ceil(N/ops) instances holding states j, ops+j, ...
    Each circuit is solved from scratch: an op continued from another state's solution after
    `alter` was seen to settle at a point off by nA in this model set, so states never share
    a solution. `pick(states)` selects the states of a cell (all by default). Returns
    (keys, {file: circuit}, {file: control lines}); master() groups circuits into sessions."""
    c0, op = corner(cn), stscl_op()
    vdd = c0["vdd"]
    lo = vdd - op["v_sw"]
    insts = []       # (k, cell, [states])
    k = 0
    picked = []
    cells = leak_cells() if cells is None else list(cells)
    for c in cells:
        sts = states(c)
        if pick is not None:
            sts = pick(sts)
        if reverse:
            sts = sts[::-1]
        picked.append((c, sts))
    ops = circuits(max(len(sts) for _, sts in picked), ops)
    for c, sts in picked:
        for r in range(math.ceil(len(sts) / ops)):
            insts.append((k, c, sts[r * ops:(r + 1) * ops]))
            k += 1
    files, keys, ctrls = {}, [], {}
    for j in range(ops):
        lines = [header(cn, f"standby leakage, circuit {j}")]
        lines += [c.bench_text for c in cells if c.bench_text]
        # the sleeping bias cell whose lines every standby STSCL gate sees
        lines += [f"VDDB vddb 0 {vdd}", f"VSWB vswb 0 {lo}", f"VSLB slb 0 {vdd}",
                  "XBS 0 vswb slb bn1 bn2 bp vddb 0 romux_sclbias"]
        meas = []
        if j == 0:
            lines += _active_part(vdd, lo, op, cells)
            for c in cells:
                if c.kind in STSCL_KINDS:
                    meas += [f"let a = -i(VA_{c.name})", f"echo RES active:{c.name} $&a"]
            meas += ["let a = -i(VDDA)-i(VSWA)", "echo RES active:romux_sclbias $&a"]
        for k, c, sts in insts:
            if j >= len(sts):
                continue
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
            lines.append(f"X{k} {' '.join(conn)} {c.name}")
            lines.append(f"V{k} d{k} 0 {vdd}")
            src = _sources(c, sts[j], vdd, lo)
            for p, val in src.items():
                lines.append(f"V{k}_{p} n{k}_{p.lower()} 0 {val}")
            hi = [p for p, val in src.items() if val > 0]
            key = f"{k}.{j}"
            meas += [f"let a = -i(V{k})", f"echo RES {key}:vdd $&a",
                     "let a = " + (" + ".join(f"-i(V{k}_{p})" for p in hi) if hi else "0"),
                     f"echo RES {key}:in $&a"]
            keys.append((key, c.name, sts[j]))
        lines.append(".end\n")
        files[f"circuit{j}.cir"] = "\n".join(lines)
        ctrls[f"circuit{j}.cir"] = [f"source circuit{j}.cir", "op"] + meas + ["remcirc"]
    return keys, files, ctrls


def master(cn: str, names, ctrls) -> str:
    """A session deck that loads the circuits `names` in turn."""
    ctrl = [l for n in names for l in ctrls[n]]
    return (f"* standby leakage at corner {cn}: loads {', '.join(names)} in turn\n"
            ".control\n" + "\n".join(ctrl) + "\necho RES DONE 1\n.endc\n.end\n")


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


def _collect(res, keys):
    out = {}
    for k, name, st in sorted(keys, key=lambda t: (t[1], json.dumps(t[2], sort_keys=True))):
        iv, ii = res[f"{k}:vdd"], res[f"{k}:in"]
        out.setdefault(name, []).append({"state": st, "i_vdd": iv, "i_in": ii, "total": iv + ii})
    summary = {}
    for name, rows in out.items():
        tot = [r["total"] for r in rows]
        worst = max(rows, key=lambda r: r["total"])
        summary[name] = {"rows": rows, "avg": sum(tot) / len(tot), "worst": worst["total"],
                         "worst_state": worst["state"], "min": min(tot)}
    active = {k.split(":", 1)[1]: v for k, v in res.items() if k.startswith("active:")}
    bias = summary.get("romux_sclbias", {}).get("avg", float("nan"))
    for g in ("romux_sclmux2", "romux_sclmux4"):
        if g in summary:
            summary[g]["with_bias"] = {n: summary[g]["avg"] + bias / n for n in BIAS_SHARES}
    return {"cells": summary, "active": active}


def sessions(cn, tag, files, ctrls, parts):
    """Split the circuits of one corner over `parts` ngspice sessions (one per core): every
    circuit is solved from scratch in any session, so the split changes no figure."""
    names = list(files)
    parts = max(1, min(max(parts, math.ceil(len(names) / PER_SESSION)), len(names)))
    jobs = {}
    for p in range(parts):
        mine = names[p::parts]
        jobs[f"{tag}_{p}" if parts > 1 else tag] = (
            master(cn, mine, ctrls), 600, {n: files[n] for n in mine})
    return jobs


def _simulate(cn, tag, keys, files, ctrls, parts):
    runs = run_many(sessions(cn, tag, files, ctrls, parts))
    res = {}
    for r in runs.values():
        if isinstance(r, SimError):
            raise r
        res.update(r)
    return res


def collect(runs, keys) -> dict:
    """{"cells": {cell: rows, avg, worst, worst_state, min}, "active": ...} from the run_many
    results of the sessions() of a deck(), for a caller that batches them with other decks (a
    failed session raises its SimError)."""
    res = {}
    for r in runs:
        if isinstance(r, SimError):
            raise r
        res.update(r)
    return _collect(res, keys)


def _key(cn, files, ctrls, extra=None):
    return simcache.key(texts=[files[n] + "\n".join(ctrls[n]) for n in files], code=("leak.py", "cells.py"),
                        extra={"corner": corner(cn), "op": stscl_op(), "extra": extra,
                               "states": [(c.name, states(c)) for c in leak_cells()]})


@lru_cache(maxsize=None)
def results(cn: str, reverse: bool = False) -> dict:
    """Leakage of one corner, simulated once for its inputs and shared through
    build/leak/<corner>.json (keyed by decks, netlists and code: tests and `make report` share
    one computation). The circuits run in one session per core."""
    keys, files, ctrls = deck(cn, reverse)
    tag = f"leak_{cn}" + ("_rev" if reverse else "")

    def compute():
        res = _simulate(cn, tag, keys, files, ctrls, cores())
        return dict(_collect(res, keys), corner=cn, **corner(cn))
    out = simcache.cached(BUILD / "leak" / f"{tag[5:]}.json", _key(cn, files, ctrls), compute)
    for s in out["cells"].values():          # JSON keys are strings: the shares are ints
        if "with_bias" in s:
            s["with_bias"] = {int(n): v for n, v in s["with_bias"].items()}
    return out


def sample(sts):
    """The states a re-run re-solves: first, middle and last."""
    idx = sorted({0, len(sts) // 2, len(sts) - 1})
    return [sts[i] for i in idx]


@lru_cache(maxsize=None)
def rerun(cn: str = "typ") -> dict:
    """Reproducibility re-run of a sample: every cell's sample() states, in the opposite order,
    in three circuits of one state per cell (other neighbours than in results(), another
    session; one circuit of all the samples had no operating point once the STSCL bias cell
    was resized: gmin and source stepping failed).
    Returns {cell: [{"state", "total", ...}]} like results()["cells"][cell]["rows"]."""
    keys, files, ctrls = deck(cn, reverse=True, pick=sample, ops=3)

    def compute():
        res = _simulate(cn, f"leak_{cn}_rerun", keys, files, ctrls, 1)
        out = {}
        for k, name, st in keys:
            iv, ii = res[f"{k}:vdd"], res[f"{k}:in"]
            out.setdefault(name, []).append({"state": st, "i_vdd": iv, "i_in": ii, "total": iv + ii})
        return out
    return simcache.cached(BUILD / "leak" / f"{cn}_rerun.json", _key(cn, files, ctrls, "rerun"), compute)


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
