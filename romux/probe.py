"""The stack probe: each laid cell under the platform's follow-pin via stack, as a user's flow
places it ([spec: stack probe]).

The installed ORFS platform (ihp-sg13g2 pdn.tcl) drops a via stack from Metal1 to TopMetal1 on
every Metal1 follow-pin under each TopMetal1 stripe before placement, so a cell may land under
one anywhere along its rails. The probe lays one positional LVS wrapper (layout/lvs_ports.rb)
holding, for each cell, one copy per stack position, each copy with the stack
(tech/template.yaml pdn_stack, Romux.draw_stack) on all its rail lines at that position: the
stack's centre steps by a quarter site from one stack half-width left of the cell to one
right of it, so every site phase of the stack meets every site of the cell, in R0 and in a
mirrored (MY) placement alike (the four phases a quarter site apart). One kit DRC run and one
kit LVS run judge every copy; a violation is charged to the copy it falls on, an LVS
difference to the cell its labels name.

    python -m romux.probe [cell ...]     # every laid cell that keeps the rail bands by default
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from . import layout as L
from .paths import BUILD

TOP = "romux_stack_probe"


def positions(width: float, t: dict | None = None) -> list[float]:
    """Stack centres (um from the cell's left edge): a quarter site apart, from the stack's
    widest pad's half-width left of the cell to as far right of it."""
    t = t or L._template()
    st = t["pdn_stack"]
    half = max(max(w for w, _ in boxes) for boxes in st["pads"].values()) / 2
    half = max(half, st["stripe_width"] / 2)
    step = t["site"]["width"] / 4
    n0 = -int(half / step)
    n1 = int((width + half) / step)
    return [round(i * step, 4) for i in range(n0, n1 + 1)]


def default_cells() -> list[str]:
    """Every laid cell with a schematic (fillers have none and no metal above Metal1) that the
    rail-band check does not list as pending."""
    pending = set(L._template()["rail_bands"]["pending"])
    return [c for c in L.lvs_cells() if c not in pending]


def probe(cells=None, gds: Path = L.LIB, cdl: Path = L.CDL, run_dir: Path | None = None) -> dict:
    """{"match", "drc", "positions", "cells": {cell: {"ok", "copies", "drc": [..], "lvs": msg}}}.
    A cell the wrapper cannot hold (no module, no label) fails with the reason; a run that
    gives no verdict raises ChainError."""
    cells = list(cells) if cells else default_cells()
    gds, cdl = Path(gds), Path(cdl)
    if cdl == L.CDL:
        L.netlists()
    for f, what in ((gds, "layout"), (cdl, "CDL")):
        if not f.exists():
            raise L.ChainError(f"stack probe: no {what} {f}")
    run_dir = Path(run_dir or BUILD / "probe")
    run_dir.mkdir(parents=True, exist_ok=True)
    t = L._template()
    widths = cell_widths(gds, cells, run_dir)
    modules = L.verilog_ports()
    text = cdl.read_text()
    lines = L.cdl_pins(text)
    res = {c: {"ok": None, "copies": 0, "drc": [], "lvs": ""} for c in cells}
    spec = []
    for c in cells:
        why = (f"no .SUBCKT {c} in {cdl}" if c not in lines else
               f"no module {c} in the Verilog" if c not in modules else
               f"not in {gds}" if c not in widths else "")
        if why:
            res[c].update(ok=False, lvs=f"{c}: {why}")
            continue
        order = L.port_order(c, modules[c], lines[c])
        for x in positions(widths[c], t):
            k = len(spec)
            spec.append({"cell": c, "pins": order, "stack": x,
                         "labels": [L._ports_label(k, j, p) for j, p in enumerate(order, 1)]})
            res[c]["copies"] += 1
    out = {"match": False, "top": TOP, "cells": res, "copies": len(spec)}
    if not spec:
        return out
    (run_dir / "spec.json").write_text(json.dumps(spec))
    wrap = run_dir / f"{TOP}.gds"
    left = L.klayout_json("lvs_ports.rb", run_dir / "left_out.json", lib=gds, gds=wrap, top=TOP,
                          spec=run_dir / "spec.json", placed=run_dir / "placed.json")
    for c, why in left.items():
        res[c].update(ok=False, lvs=f"{c}: {why}")
    spec = [s for s in spec if s["cell"] not in left]
    placed = json.loads((run_dir / "placed.json").read_text())
    # kit DRC on the whole probe; each violation charged to the copy it falls on
    viol = L.drc(wrap, TOP, run_dir / "drc")
    gap = t["lvs_ports"]["gap"] / 2
    for v in viol:
        pts = L._xy(v["where"])
        xs = [x for x, _ in pts] or [None]
        hit = [p for p in placed if xs[0] is not None and p[1] - gap <= xs[0] <= p[2] + gap]
        if len(hit) != 1:
            raise L.ChainError(f"stack probe: a DRC violation ({v['rule']} at {v['where']}) lies on no single copy")
        res[hit[0][0]]["drc"].append(v["rule"])
    out["drc"] = len(viol)
    # kit LVS: the wrapper's reference joins each copy's labels to its cell's CDL line by position
    ref = L.ports_reference(text, spec, TOP, run_dir / "reference.cdl")
    run = L._kit_lvs(wrap, ref, TOP, run_dir / "lvs", "the stack probe")
    msgs = {s["cell"]: "" for s in spec} if run["match"] else \
        L._ports_verdict(L._lvsdb_diff(run_dir / "lvs", TOP), spec, TOP)
    for c, m in msgs.items():
        res[c]["lvs"] = m
    for c, r in res.items():
        if r["ok"] is None:
            r["ok"] = not r["drc"] and not r["lvs"]
    out.update(match=run["match"], lvs_log=run["log"], lvs_seconds=run["seconds"])
    return out


def cell_widths(gds: Path, cells, run_dir: Path) -> dict:
    """{cell: prBoundary width um} of the cells present in gds with a prBoundary."""
    outl = L.klayout_json("outline.rb", run_dir / "outline.json", lib=gds)
    return {c: outl[c][0] for c in cells if outl.get(c)}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    r = probe(argv or None)
    bad = False
    for c, x in r["cells"].items():
        why = "; ".join(filter(None, [f"kit DRC: {', '.join(sorted(set(x['drc'])))}" if x["drc"] else "", x["lvs"]]))
        print(f"probe {c}: {x['copies']} stack positions: " + ("clean in kit DRC and LVS" if x["ok"] else why))
        bad |= not x["ok"]
    return int(bad)


if __name__ == "__main__":
    sys.exit(main())
