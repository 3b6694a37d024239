"""The routed-block proof: `make block` takes blocks/<name>/ from RTL to a signed-off GDS in
build/block/<name>/.

    python -m romux.block [name] [--damage pin_off]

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
ROMUX_LEF = VIEWS / "lef" / "romux.lef"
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
    p = subprocess.run(cmd, capture_output=True, text=True, env=e, cwd=cwd)
    log = out / f"{step}.log"
    log.write_text(p.stdout + p.stderr)
    if p.returncode:
        tail = "\n".join((p.stdout + p.stderr).splitlines()[-15:])
        raise BlockError(f"block {step} failed (exit {p.returncode}), see {log}:\n{tail}")
    return p.stdout + p.stderr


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


def synth(c: dict, out: Path) -> Path:
    net = out / f"{c['top']}.synth.v"
    _need(ROMUX_LIB, KIT_LIB, *[c["dir"] / f for f in c["rtl"]])
    _run("synth", ["yosys", "-q", "-l", str(out / "yosys.log"), "-c", str(FLOW / "synth.tcl")], out, env={
        "TOP": c["top"], "RTL": " ".join(str(c["dir"] / f) for f in c["rtl"]),
        "KIT_LIB": str(KIT_LIB), "ROMUX_LIB": str(ROMUX_LIB),
        "DONT_USE": " ".join(c["kit_dont_use"]), "OUT": str(net), "TMPDIR": "/tmp",
        "MUX_MAP": str(FLOW / c["mux_map"]) if c.get("mux_map") else ""})
    return net


def pnr(c: dict, out: Path, netlist: Path, damage: str | None = None) -> dict:
    _need(ROMUX_LEF, TECH_LEF, KIT_LEF, PLATFORM / "make_tracks.tcl")
    (out / "def").mkdir(exist_ok=True)
    lef = ROMUX_LEF
    place = ""
    if damage == "pin_off":
        lef = out / "romux_damaged.lef"
        lef.write_text(move_lef_pin(ROMUX_LEF.read_text()))
    fill = " ".join(c["kit_fill"])
    log = _run("pnr", ["openroad", "-exit", "-no_init", str(FLOW / "pnr.tcl")], out, env={
        "TOP": c["top"], "NETLIST": str(netlist), "TECH_LEF": str(TECH_LEF),
        "LEFS": f"{KIT_LEF} {lef}", "LIBS": f"{KIT_LIB} {ROMUX_LIB}",
        "SDC": str(c["dir"] / c["sdc"]), "PLATFORM": str(PLATFORM), "UTIL": str(c["utilization"]),
        "FILL_CELLS": fill, "MASTERS_CDL": f"{KIT_CDL} {L.CDL}", "OUT": str(out),
        "PLACE_TCL": place, "ROUTE_LAYERS": c["route_layers"],
        "THREADS": str(os.cpu_count() or 2)})
    if "romux-check-placement: clean" not in log:
        raise BlockError(f"block pnr: check_placement is not clean, see {out}/pnr.log")
    m = re.findall(r"romux-route-violations: (\d+)", log)
    if not m:
        raise BlockError(f"block pnr: the router reported no violation count, see {out}/pnr.log")
    return {"route_violations": int(m[-1]), "lef": str(lef)}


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


def move_lef_pin(text: str, cell: str = "romux_tgmux2_1", pin: str = "S", dx: float = 0.48) -> str:
    """Planted damage: one signal pin's RECTs of one macro moved off its GDS shape by dx."""
    m = re.search(rf"MACRO {cell}\b.*?END {cell}\b", text, re.S)
    if not m:
        raise BlockError(f"block damage: no MACRO {cell} in the LEF")
    body = m.group(0)
    p = re.search(rf"PIN {pin}\b.*?END {pin}\b", body, re.S)
    if not p:
        raise BlockError(f"block damage: no PIN {pin} in MACRO {cell}")

    def shift(r):
        v = [float(x) for x in r.group(1).split()]
        return "RECT " + " ".join(f"{x + (dx if i % 2 == 0 else 0):.3f}" for i, x in enumerate(v)) + " ;"
    moved = re.sub(r"RECT\s+([-\d.\s]+?)\s*;", shift, p.group(0))
    return text.replace(body, body.replace(p.group(0), moved))


def shift_to_single_row(def_text: str) -> tuple[str, str]:
    """Planted damage: the first romux component moved up by one CoreSite row (3.78 um), so its
    VSS rails sit on VDD follow-pins. Returns (damaged DEF, instance name)."""
    dbu = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text).group(1))
    m = re.search(r"^(\s*- (\S+) romux_\w+ .*?\( (-?\d+) )(-?\d+)( \))", def_text, re.M)
    if not m:
        raise BlockError("block damage: no romux component in the DEF")
    y = int(m.group(4)) + round(3.78 * dbu)
    return def_text[:m.start()] + m.group(1) + str(y) + m.group(5) + def_text[m.end():], m.group(2)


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
    cdl.write_text("".join(Path(f).read_text() + "\n" for f in (KIT_CDL, L.CDL, out / f"{top}.cdl")))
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


def sta_figures(out: Path) -> dict:
    wns = (out / "wns.rpt").read_text()
    m = re.search(r"(-?[\d.]+)", wns)
    pw = (out / "power.rpt").read_text()
    tot = re.search(r"^Total\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)\s+([-\d.eE+]+)", pw, re.M)
    return {"worst_slack_ns": float(m.group(1)) if m else None,
            "leakage_w": float(tot.group(3)) if tot else None}


def run(name: str = "muxblock", damage: str | None = None, out: Path | None = None) -> dict:
    c = config(name)
    out = out or BUILD / "block" / (name + (f"-{damage}" if damage else ""))
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    t = {}
    t0 = time.time()
    net = synth(c, out)
    t["synth"] = time.time() - t0
    t0 = time.time()
    r = pnr(c, out, net, damage)
    t["pnr"] = time.time() - t0
    t0 = time.time()
    gds = merge(c, out, Path(r["lef"]))
    t["merge"] = time.time() - t0
    res = {"block": name, "damage": damage, "route_violations": r["route_violations"],
           "cells": romux_cells_in(out / f"{c['top']}.routed.v"), "rails": rails(out / "def" / f"{c['top']}.def")}
    t0 = time.time()
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as ex:
        fd = ex.submit(L.drc, gds, c["top"], out / "drc")
        fl = ex.submit(lvs, gds, c["top"], out)
        res["drc"] = fd.result()
        res["lvs"] = fl.result()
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
    for f in files:
        _need(f)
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
        res.write_text(json.dumps(r, indent=1))
        return r


def write_report(name: str = "muxblock") -> Path:
    """report/block.md and a small report/block.png from the block's result."""
    r = ensure(name)
    c = config(name)
    out = BUILD / "block" / name
    L.klayout("png.rb", lib=out / f"{c['top']}.gds", dir=out, lyp=L.LYP, size="480x480")
    REPORT.mkdir(exist_ok=True)
    shutil.copy(out / f"{c['top']}.png", REPORT / "block.png")
    romux = {k: v for k, v in sorted(r["cells"].items()) if k.startswith("romux_")}
    kit = {k: v for k, v in sorted(r["cells"].items()) if not k.startswith("romux_")}
    lines = [f"# Routed block: {name}", "",
             f"`make block` (romux/block.py, blocks/{name}/): yosys on the kit and romux typ "
             "Liberty, OpenROAD on CoreSite rows with romux_dh as an additional site, Metal1 "
             "follow-pins and TopMetal1 stripes, KLayout merge, kit DRC and LVS on the merged GDS.", "",
             "| figure | value |", "|---|---|",
             f"| core area | {r['core']['core_um2']:.0f} um2 |",
             f"| utilization | {r['core']['utilization_pct']} % |",
             f"| routing violations | {r['route_violations']} |",
             f"| kit DRC (--no_density) | {len(r['drc'])} violations |",
             f"| kit LVS | {'match' if r['lvs']['match'] else 'MISMATCH'} |",
             f"| romux cells on a VDD follow-pin | {len(r['rails'])} |",
             f"| worst slack (5 ns clock, typ, OpenRCX parasitics) | {r['worst_slack_ns']} ns |",
             f"| total leakage (kit + romux typ Liberty) | {r['leakage_w'] * 1e9:.2f} nW |"
             if r.get("leakage_w") is not None else "| total leakage | n/a |",
             f"| run time, synthesis to signed-off GDS | {r.get('total_seconds', 0):.0f} s on {os.cpu_count()} cores |",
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
    ap.add_argument("--damage", choices=["pin_off"])
    ap.add_argument("--report", action="store_true", help="write report/block.md")
    a = ap.parse_args(argv)
    try:
        if a.report:
            print(write_report(a.name))
            return 0
        r = run(a.name, a.damage) if a.damage else ensure(a.name)
    except BlockError as e:
        print(e, file=sys.stderr)
        return 1
    print(json.dumps({k: v for k, v in r.items() if k != "drc"}, indent=1))
    print(f"drc violations: {len(r['drc'])}")
    ok = (not r["drc"] and r["lvs"]["match"] and r["route_violations"] == 0 and not r["rails"])
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
