"""The routed-block proof: `make block` takes blocks/<name>/ from RTL to a signed-off GDS in
build/block/<name>/.

    python -m romux.block [name] [--report]

Steps (each logs to <out>/<step>.log; a failed step raises BlockError naming it and its log):
synth (yosys, kit + romux typ Liberty), pnr (OpenROAD: floorplan on CoreSite with romux_dh as an
additional site, Metal1 follow-pin PDN with TopMetal1 stripes, placement, routing, fill, CDL),
merge (KLayout: DEF + romux and kit GDS), drc (kit run_drc.py --no_density), lvs (kit
run_lvs.py against OpenROAD's CDL, verdict from the log), rails (every romux cell's VSS rails on
VSS follow-pins), sta (OpenSTA on the routed netlist). report/block.md is written from the
result. The ORFS platform files are read in place from $FLOW_HOME/platforms/ihp-sg13g2.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import yaml

from . import layout as L
from .paths import BUILD, KIT, REPORT, ROOT
from .provenance import run_line

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
BLOCKS = ROOT / "blocks"
FLOW = BLOCKS / "flow"
VIEWS = ROOT / "views"
KIT_SC = KIT / "libs.ref" / "sg13g2_stdcell"
KIT_LIB = KIT_SC / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF = KIT_SC / "lef" / "sg13g2_stdcell.lef"
TECH_LEF = KIT_SC / "lef" / "sg13g2_tech.lef"
KIT_CDL = KIT_SC / "cdl" / "sg13g2_stdcell.cdl"
ROMUX_LEF = VIEWS / "lef" / "romux.lef"     # read at each call: pnr, merge and the checks use it
ROMUX_LIB = VIEWS / "lib" / "romux_typ_1p20V_25C.lib"


class BlockError(RuntimeError):
    pass


def _need(*paths: Path) -> None:
    for p in paths:
        if not Path(p).exists():
            raise BlockError(f"block: missing input {p}")


def _run(step: str, cmd: list[str], out: Path, env: dict | None = None, cwd: Path | None = None) -> str:
    tool = cmd[0]
    if shutil.which(tool) is None and not Path(tool).exists():
        raise BlockError(f"block {step}: tool '{tool}' is not on PATH")
    e = dict(os.environ, **(env or {}))
    log = out / f"{step}.log"
    with open(log, "w") as f:        # written as the tool runs: a long step can be followed
        p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, text=True, env=e, cwd=cwd)
    text = log.read_text()
    if p.returncode:
        tail = "\n".join(text.splitlines()[-15:])
        raise BlockError(f"block {step} failed (exit {p.returncode}), see {log}:\n{tail}")
    return text


def config(name: str) -> dict:
    f = BLOCKS / name / "block.yaml"
    _need(f)
    c = yaml.safe_load(f.read_text())
    c["dir"] = BLOCKS / name
    return c


def romux_cells_in(netlist: Path) -> dict[str, int]:
    cnt: dict[str, int] = {}
    for m in re.finditer(r"^\s*(\w+)\s+\\?[\w\[\]\.$]+\s*\(", netlist.read_text(), re.M):
        cnt[m.group(1)] = cnt.get(m.group(1), 0) + 1
    return cnt


ROW_KINDS = ("logic", "tristate", "keeper")


def row_cells() -> list[str]:
    """The laid romux CMOS row cells (every drive), in name order."""
    from . import cells as C
    laid = set(L.laid_cells())
    return sorted(c.name for c in C.romux_cells() if c.kind in ROW_KINDS and c.name in laid)


SCL_PORTS = {"SLEEP": "sleep", "IREF": "iref", "VSW": "vsw"}   # chain net -> wrapper port
TIES = {True: ("sg13g2_tiehi", "L_HI"), False: ("sg13g2_tielo", "L_LO")}   # held level -> kit tie


def scl_cells(c: dict) -> list[str]:
    """The block's STSCL row (block.yaml scl_row: cells in row order); every one must be laid."""
    row = c.get("scl_row")
    if not row:
        return []
    cells = row.get("cells")
    if not cells:
        raise BlockError(f"block.yaml of {c['dir'].name}: scl_row names no cells")
    laid = set(L.laid_cells())
    missing = [n for n in cells if n not in laid]
    if missing:
        raise BlockError(f"block.yaml of {c['dir'].name}: scl_row cells not laid: {', '.join(missing)}")
    return cells


def scl_sequence(c: dict) -> list[str]:
    """The STSCL row's masters left to right: its cells, each followed by its filler
    (block.yaml scl_row fill_after: cell -> romux_fill_scl_<n>)."""
    scl = scl_cells(c)
    after = (c.get("scl_row") or {}).get("fill_after") or {}
    laid = set(L.laid_cells())
    bad = [f"{k} -> {v}" for k, v in after.items()
           if k not in scl or not str(v).startswith("romux_fill_scl") or v not in laid]
    if bad:
        raise BlockError(f"block.yaml of {c['dir'].name}: scl_row fill_after: {', '.join(bad)} "
                         "(a row cell -> a laid romux_fill_scl cell)")
    return [m for n in scl for m in ([n, after[n]] if n in after else [n])]


def scl_row_placement(def_file: Path, seq: list[str], lef: Path | None = None) -> list[str]:
    """What is wrong with the STSCL row in the routed DEF: each master of seq (left to right)
    once, FIXED, R0 (N), on one y, each abutting the one before (x = previous x + its width).
    Widths from lef (default ROMUX_LEF)."""
    lef = lef or ROMUX_LEF
    d = def_file.read_text()
    dbu = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", d).group(1))
    from .lef import sizes
    size = sizes(lef)
    comps = {}
    for m in re.finditer(r"^\s*- (\S+) (romux_\w+) \+ (\w+) \( (-?\d+) (-?\d+) \) (\w+)", d, re.M):
        comps.setdefault(m.group(2), []).append((m.group(1), m.group(3), int(m.group(4)), int(m.group(5)), m.group(6)))
    bad, prev = [], None
    for k, master in enumerate(seq):
        got = comps.get(master, [])
        if master.startswith("romux_fill"):        # one filler per occurrence: the one at x
            got = [g for g in got if prev is None or g[2] == prev[0]] or got
        if len(got) < 1 or (not master.startswith("romux_fill") and len(got) != 1):
            bad.append(f"{master}: {len(got)} instances in the DEF (one expected)")
            prev = None
            continue
        inst, status, x, y, orient = got[0]
        if status != "FIXED" or orient != "N":
            bad.append(f"{inst} ({master}): {status} {orient}, expected FIXED N (R0)")
        if prev is not None and (x, y) != prev:
            bad.append(f"{inst} ({master}) at ({x / dbu}, {y / dbu}): does not abut the cell before "
                       f"(expected ({prev[0] / dbu}, {prev[1] / dbu}))")
        prev = (x + round(size[master][0] * dbu), y)
    return bad


def cells_wrapper(module: str, cells: list[str], scl: list[str] | None = None) -> str:
    """Verilog of a module instancing every given romux row cell once, on slices of its inputs:
    each mux on its own data and select bits, the tri-state drivers on one shared bus (driver k
    enabled when oe_n[0] is low and s[3:0] == k) held by every keeper; y is the parity of the
    mux outputs. Pins from the records.
    scl (the STSCL row, romux/scl_row.py order): the chain c2scl -> ... -> scl2c of
    scl_row.chain_nets() with its bias cell, IN on the next data bit, OUT one more parity input,
    SLEEP/IREF/VSW on the ports sleep/iref/vsw, the bias nets joined by abutment in the layout
    (wires here), each held input on its own kit tie cell at its level (scl_row.held_level)."""
    from . import cells as C
    from . import scl_row as R
    recs = [C.get(c) for c in cells]
    drivers = [r for r in recs if r.kind == "tristate"]
    n_out = sum(1 for r in recs if r.kind == "logic") + (1 if scl else 0)
    ports = "input wire sleep, input wire iref, input wire vsw, " if scl else ""
    lines = [f"// generated by romux/block.py from the laid cells; do not edit",
             f"module {module} (input wire [63:0] a, input wire [15:0] s, input wire [3:0] oe_n,",
             f"    {ports}output wire bus, output wire y);",
             f"  wire [{max(n_out, 1) - 1}:0] m;"]
    ai = si = yi = 0
    for k, r in enumerate(drivers):
        lines.append(f"  wire te_b_{k} = oe_n[0] | (s[3:0] != 4'd{k});")
    dk = 0
    for r in recs:
        inst = "u_" + r.name.removeprefix("romux_")
        conn = []
        if r.kind == "logic":
            for p in r.inputs:
                if p.startswith("S"):
                    conn.append(f".{p}(s[{si % 16}])"); si += 1
                else:
                    conn.append(f".{p}(a[{ai % 64}])"); ai += 1
            conn.append(f".{r.outputs[0]}(m[{yi}])"); yi += 1
        elif r.kind == "tristate":
            conn += [f".A(a[{ai % 64}])", f".TE_B(te_b_{dk})", f".{r.outputs[0]}(bus)"]
            ai += 1; dk += 1
        else:
            conn.append(f".{r.outputs[0]}(bus)")
        lines.append(f"  {r.name} {inst} ({', '.join(conn)});")
    if scl:
        chain = [n for n in scl if n != "romux_sclbias"]
        if "romux_sclbias" not in scl:
            raise BlockError(f"STSCL row without romux_sclbias: {', '.join(scl)}")
        nets, held = R.chain_nets(chain)
        order = {name: k for k, name in enumerate(scl)}
        wires = sorted({n for _, conn in nets for n in conn.values()}
                       - {"IN", "OUT", "VDD", "VSS"} - set(SCL_PORTS))
        lines.append(f"  wire {', '.join('scl_' + w for w in wires)};")
        for h in held:
            cell, pin = TIES[R.held_level(h)]
            lines.append(f"  {cell} u_tie_{h} (.{pin}(scl_{h}));")
        named = {"IN": f"a[{ai % 64}]", "OUT": f"m[{yi}]", **SCL_PORTS}
        for r, conn in sorted(nets, key=lambda rc: order[rc[0].name]):
            pc = [f".{p}({named.get(n, 'scl_' + n)})" for p, n in conn.items() if n not in ("VDD", "VSS")]
            lines.append(f"  (* keep *) {r.name} u_{r.name.removeprefix('romux_')} ({', '.join(pc)});")
    lines.append("  assign y = ^m;   // every mux output observable at one register")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def scl_stubs(cells: list[str]) -> str:
    """Black-box Verilog modules of the STSCL cells (no Liberty view: synthesis keeps them as
    instances); pins from the records, power and ground left out like the Liberty cells', the
    bias cell's bias pins its outputs."""
    from . import cells as C
    out = ["// generated by romux/block.py: STSCL cells as black boxes; do not edit"]
    for n in cells:
        r = C.get(n)
        out_ = lambda p: r.dirs[p] == "output" or (r.kind == "bias" and r.dirs[p] == "bias")
        ps = [f"{'output' if out_(p) else 'input'} wire {p}" for p in r.pins
              if r.dirs[p] not in ("power", "ground")]
        out.append(f"(* blackbox *) module {n} ({', '.join(ps)}); endmodule")
    return "\n".join(out) + "\n"


def synth(c: dict, out: Path) -> Path:
    net = out / f"{c['top']}.synth.v"
    _need(ROMUX_LIB, KIT_LIB, *[c["dir"] / f for f in c["rtl"]])
    rtl = [str(c["dir"] / f) for f in c["rtl"]]
    if c.get("cells_wrapper"):
        scl = scl_cells(c)
        w = out / f"{c['cells_wrapper']}.v"
        w.write_text(cells_wrapper(c["cells_wrapper"], row_cells(), scl))
        rtl.append(str(w))
        if scl:
            st = out / "scl_stubs.v"
            st.write_text(scl_stubs(scl))
            rtl.append(str(st))
    _run("synth", ["yosys", "-q", "-l", str(out / "yosys.log"), "-c", str(FLOW / "synth.tcl")], out, env={
        "TOP": c["top"], "RTL": " ".join(rtl),
        "KIT_LIB": str(KIT_LIB), "ROMUX_LIB": str(ROMUX_LIB),
        "DONT_USE": " ".join(c["kit_dont_use"]), "OUT": str(net), "TMPDIR": "/tmp",
        "MUX_MAP": str(FLOW / c["mux_map"]) if c.get("mux_map") else ""})
    return net


def pnr(c: dict, out: Path, netlist: Path) -> dict:
    """OpenROAD on the synthesized netlist with the kit's LEF and ROMUX_LEF (the one romux LEF
    this run reads; returned as "lef" for the merge and the checks)."""
    lef = ROMUX_LEF
    _need(lef, TECH_LEF, KIT_LEF, PLATFORM / "make_tracks.tcl")
    (out / "def").mkdir(exist_ok=True)
    place = ""
    fill = " ".join(c["kit_fill"])
    row = c.get("scl_row") or {}
    scl_seq = scl_sequence(c)
    masters_cdl = f"{KIT_CDL} {L.CDL}"
    fills = sorted({m for m in scl_seq if m.startswith("romux_fill")})
    if fills:      # write_cdl -include_fillers names them: empty subckts on their LEF pins
        (out / "fillers.cdl").write_text(filler_cdl(fills, lef))
        masters_cdl += f" {out / 'fillers.cdl'}"
    log = _run("pnr", ["openroad", "-exit", "-no_init", str(FLOW / "pnr.tcl")], out, env={
        "TOP": c["top"], "NETLIST": str(netlist), "TECH_LEF": str(TECH_LEF),
        "LEFS": f"{KIT_LEF} {lef}", "LIBS": f"{KIT_LIB} {ROMUX_LIB}",
        "SDC": str(c["dir"] / c["sdc"]), "PLATFORM": str(PLATFORM), "UTIL": str(c["utilization"]),
        "FILL_CELLS": fill, "MASTERS_CDL": masters_cdl, "OUT": str(out),
        "PLACE_TCL": place, "ROUTE_LAYERS": c["route_layers"],
        "SCL_ROW": " ".join(scl_seq), "SCL_AT": f"{row.get('row', 0)} {row.get('site', 0)}",
        "STACK_CUT": " ".join(L._template()["rail_bands"]["pending"]),
        "THREADS": str(len(os.sched_getaffinity(0)))})
    if "romux-check-placement: clean" not in log:
        raise BlockError(f"block pnr: check_placement is not clean, see {out}/pnr.log")
    m = re.findall(r"romux-route-violations: (\d+)", log)
    if not m:
        raise BlockError(f"block pnr: the router reported no violation count, see {out}/pnr.log")
    return {"route_violations": int(m[-1]), "lef": str(lef)}


def filler_cdl(masters: list[str], lef: Path | None = None) -> str:
    """Empty subckts of romux fillers (no schematic), on their LEF pins (lef: default ROMUX_LEF)."""
    lef = lef or ROMUX_LEF
    t = lef.read_text()
    out = []
    for m in masters:
        body = re.search(rf"^MACRO {m}\s.*?^END {m}\b", t, re.M | re.S)
        if not body:
            raise BlockError(f"block: no MACRO {m} in {lef}")
        pins = re.findall(r"^  PIN (\S+)", body.group(0), re.M)
        out.append(f".SUBCKT {m} {' '.join(pins)}\n.ENDS\n")
    return "".join(out)


def merge(c: dict, out: Path, lef: Path) -> Path:
    gds = out / f"{c['top']}.gds"
    L.build_once()
    try:
        _merge_rb(c, out, lef, gds)
    except L.ChainError as e:
        raise BlockError(f"block merge: {e}") from e
    return gds


def _merge_rb(c: dict, out: Path, lef: Path, gds: Path) -> None:
    L.klayout("merge.rb", **{"def": out / "def" / f"{c['top']}.def", "top": c["top"],
                             "lefs": f"{TECH_LEF},{KIT_LEF},{lef}", "map": PLATFORM / "sg13g2.map",
                             "gds": f"{KIT_SC / 'gds' / 'sg13g2_stdcell.gds'},{L.LIB}", "out": gds})


def rails(def_file: Path) -> list[str]:
    """Every romux instance: its VSS rails (y=0, 7.56 of the cell) on the block's VSS net
    follow-pins. Read from the routed DEF rows: a romux cell must sit on a row whose bottom is
    VSS (an even CoreSite row counted from the core's bottom, orientation R0 or MX)."""
    d = def_file.read_text()
    dbu = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", d).group(1))
    rows = sorted({int(m.group(1)) for m in re.finditer(r"^ROW \S+ \S+ -?\d+ (-?\d+) ", d, re.M)})
    y0 = rows[0]
    h = 3.78 * dbu
    bad = []
    for m in re.finditer(r"^\s*- (\S+) (romux_\w+) .*?\( (-?\d+) (-?\d+) \) (\w+)", d, re.M):
        inst, master, x, y, orient = m.groups()
        k = round((int(y) - y0) / h)
        if k % 2:
            bad.append(f"{inst} ({master}) on CoreSite row {k}: its VSS rails sit on VDD follow-pins")
    return bad


def lvs(gds: Path, top: str, out: Path) -> dict:
    cdl = out / f"{top}.full.cdl"
    # OpenROAD's CDL names the masters without defining them: the kit and romux subckts go first
    parts = [KIT_CDL, L.CDL] + [f for f in [out / "fillers.cdl"] if f.exists()] + [out / f"{top}.cdl"]
    cdl.write_text("".join(Path(f).read_text() + "\n" for f in parts))
    run_dir = out / "lvs"
    run_dir.mkdir(exist_ok=True)
    for f in run_dir.glob("*"):
        if f.is_file():
            f.unlink()
    p = subprocess.run([L.KIT_PY, str(L.RUN_LVS), f"--layout={gds}", f"--netlist={cdl}",
                        f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"],
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    (out / "lvs.log").write_text(log)
    if "Netlists match" not in log and "Netlists don't match" not in log:
        raise BlockError(f"block lvs: run_lvs.py gave no verdict (crashed?), see {out}/lvs.log")
    return {"match": "Congratulations! Netlists match" in log and "Netlists don't match" not in log,
            "log": str(out / "lvs.log")}


def deck(gds: Path, top: str, out: Path) -> dict:
    """romux's own deck (checks/romux.lvs) on the block's top: rule ID -> violation messages
    (RX.BT1: the bias tracks continue across every abutment of the STSCL row)."""
    from . import deck as D
    try:
        units = D.run(gds, out / "deck" / "deck.json", [top])
    except D.DeckError as e:
        raise BlockError(f"block deck: {e}") from e
    return {rid: [v["message"] for v in vs] for u in units.values() for rid, vs in u["violations"].items()}


def sta_figures(out: Path) -> dict:
    wns = (out / "wns.rpt").read_text()
    m = re.search(r"(-?[\d.]+)", wns)
    pw = (out / "power.rpt").read_text()
    tot = re.search(r"^Total\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)", pw, re.M)
    return {"worst_slack_ns": float(m.group(1)) if m else None,
            "leakage_w": float(tot.group(3)) if tot else None}


def run(name: str = "muxblock", out: Path | None = None) -> dict:
    """The whole flow of blocks/<name>/ into out (default build/block/<name>/), from scratch."""
    c = config(name)
    out = out or BUILD / "block" / name
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    t = {}
    t0 = time.time()
    net = synth(c, out)
    t["synth"] = time.time() - t0
    t0 = time.time()
    r = pnr(c, out, net)
    t["pnr"] = time.time() - t0
    t0 = time.time()
    gds = merge(c, out, Path(r["lef"]))
    t["merge"] = time.time() - t0
    dfile = out / "def" / f"{c['top']}.def"
    res = {"block": name, "lef": r["lef"], "route_violations": r["route_violations"],
           "cells": romux_cells_in(out / f"{c['top']}.routed.v"), "rails": rails(dfile)}
    seq = scl_sequence(c)
    if seq:
        res["scl_row"] = {"masters": seq, "placement": scl_row_placement(dfile, seq, Path(r["lef"]))}
    t0 = time.time()
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as ex:
        fd = ex.submit(L.drc, gds, c["top"], out / "drc")
        fl = ex.submit(lvs, gds, c["top"], out)
        fk = ex.submit(deck, gds, c["top"], out) if seq else None
        res["drc"] = fd.result()
        res["lvs"] = fl.result()
        if fk:
            res["scl_row"]["deck"] = fk.result()
    t["signoff"] = time.time() - t0
    res.update(sta_figures(out))
    res["core"] = core_figures(out, c["top"])
    res["seconds"] = t
    (out / "result.json").write_text(json.dumps(res, indent=1))
    return res


def core_figures(out: Path, top: str) -> dict:
    d = (out / "def" / f"{top}.def").read_text()
    dbu = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", d).group(1))
    rr = re.findall(r"^ROW \S+ CoreSite (-?\d+) (-?\d+) \S+ DO (\d+) BY \d+ STEP (\d+)", d, re.M)
    area = sum(int(n) * int(s) / dbu * 3.78 for _, _, n, s in rr)
    log = (out / "pnr.log").read_text()
    u = re.findall(r"[Uu]tilization:?\s*([\d.]+)\s*%", log)
    return {"core_um2": area, "utilization_pct": float(u[-1]) if u else None}


def _digest(c: dict) -> str:
    import hashlib
    h = hashlib.sha256()
    L.build_once()
    files = [c["dir"] / f for f in c["rtl"]] + [c["dir"] / c["sdc"], c["dir"] / "block.yaml",
             FLOW / "synth.tcl", FLOW / "pnr.tcl", FLOW / "mux2_map.v", ROOT / "layout" / "merge.rb",
             ROOT / "tech" / "template.yaml", ROMUX_LEF, ROMUX_LIB, L.LIB, L.CDL, Path(__file__)]
    from .extract import _structures
    for f in files:
        _need(f)
        if Path(f).suffix == ".gds":          # content, not the dates KLayout writes on each build
            for name, (rec, _) in sorted(_structures(Path(f)).items()):
                h.update(name.encode() + rec)
        else:
            h.update(Path(f).read_bytes())
    return h.hexdigest()


def ensure(name: str = "muxblock") -> dict:
    """The block's result, built once for its inputs (tests and report share it; xdist-safe)."""
    import fcntl
    c = config(name)
    out = BUILD / "block" / name
    (BUILD / "block").mkdir(parents=True, exist_ok=True)
    with open(BUILD / "block" / f"{name}.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        dig = _digest(c)
        res = out / "result.json"
        if res.exists():
            r = json.loads(res.read_text())
            if r.get("digest") == dig:
                return r
        t0 = time.time()
        r = run(name)
        r["digest"] = dig
        r["total_seconds"] = time.time() - t0
        r["cores"] = len(os.sched_getaffinity(0))      # taskset and CI limits included
        res.write_text(json.dumps(r, indent=1))
        return r


def write_report(name: str = "muxblock") -> Path:
    """report/block.md and a small report/block.png from the block's result."""
    run = run_line("make block-report")
    r = ensure(name)
    c = config(name)
    out = BUILD / "block" / name
    L.klayout("png.rb", lib=out / f"{c['top']}.gds", dir=out, lyp=L.LYP, size="480x480")
    REPORT.mkdir(exist_ok=True)
    shutil.copy(out / f"{c['top']}.png", REPORT / "block.png")
    romux = {k: v for k, v in sorted(r["cells"].items()) if k.startswith("romux_")}
    kit = {k: v for k, v in sorted(r["cells"].items()) if not k.startswith("romux_")}
    lines = [f"# Routed block: {name}", "", run, "",
             f"Written by romux/block.py (`make block-report`, part of `make report`) from `make block` "
             f"(romux/block.py, blocks/{name}/): yosys on the kit and romux typ "
             "Liberty, OpenROAD on CoreSite rows with romux_dh as an additional site, Metal1 "
             "follow-pins and TopMetal1 stripes, KLayout merge, kit DRC and LVS on the merged GDS.", "",
             "| figure | value |", "|---|---|",
             f"| core area | {r['core']['core_um2']:.0f} um2 |",
             f"| utilization | {r['core']['utilization_pct']} % |",
             f"| routing violations | {r['route_violations']} |",
             f"| kit DRC (--no_density) | {len(r['drc'])} violations |",
             f"| kit LVS | {'match' if r['lvs']['match'] else 'MISMATCH'} |",
             f"| romux cells on a VDD follow-pin | {len(r['rails'])} |",
             *([f"| STSCL row ({len(r['scl_row']['masters'])} cells, abutted) | "
                f"{len(r['scl_row']['placement'])} placement faults, romux deck "
                f"{sum(len(v) for v in r['scl_row']['deck'].values())} violations (RX.BT1 bias continuous) |"]
               if r.get("scl_row") else []),
             f"| worst slack (5 ns clock, typ, OpenRCX parasitics) | {r['worst_slack_ns']} ns |",
             f"| total leakage (kit + romux typ Liberty) | {r['leakage_w'] * 1e9:.2f} nW |"
             if r.get("leakage_w") is not None else "| total leakage | n/a |",
             f"| run time, synthesis to signed-off GDS | {r.get('total_seconds', 0):.0f} s on {r.get('cores', '?')} cores |",
             "", "## Cells per master", "", "| master | count |", "|---|---|"]
    lines += [f"| {k} | {v} |" for k, v in romux.items()]
    lines += [f"| {k} | {v} |" for k, v in kit.items() if "fill" not in k]
    lines += ["", "![routed block](block.png)", ""]
    (REPORT / "block.md").write_text("\n".join(lines))
    return REPORT / "block.md"


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="romux.block")
    ap.add_argument("name", nargs="?", default="muxblock")
    ap.add_argument("--report", action="store_true", help="write report/block.md")
    a = ap.parse_args(argv)
    try:
        if a.report:
            print(write_report(a.name))
            return 0
        r = ensure(a.name)
    except BlockError as e:
        print(e, file=sys.stderr)
        return 1
    print(json.dumps({k: v for k, v in r.items() if k != "drc"}, indent=1))
    print(f"drc violations: {len(r['drc'])}")
    sr = r.get("scl_row") or {}
    ok = (not r["drc"] and r["lvs"]["match"] and r["route_violations"] == 0 and not r["rails"]
          and not sr.get("placement") and not any((sr.get("deck") or {}).values()))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
