"""Layout chain: build the cell library (KLayout Ruby generators), the kit's DRC on one library
GDS with every abutment, the kit's LVS per cell against build/cdl/romux.cdl, the XOR against
the kit's cells, and PNGs.

    python -m romux.layout cells | drc [cell] | lvs [cell] | xor | template | nets | png | all

The kit's run_drc.py / run_lvs.py run under /opt/eda/bin/python (ROMUX_KIT_PYTHON). run_lvs.py
exits 0 on a mismatch, so the verdict is read from its log.
"""
from __future__ import annotations

import fcntl
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from .paths import BUILD, KIT, ROOT

KIT_PY = os.environ.get("ROMUX_KIT_PYTHON", "/opt/eda/bin/python")
RUN_DRC = KIT / "libs.tech/klayout/tech/drc/run_drc.py"
RUN_LVS = KIT / "libs.tech/klayout/tech/lvs/run_lvs.py"
KIT_GDS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
LYP = KIT / "libs.tech/klayout/tech/sg13g2.lyp"
GDS = BUILD / "gds"
LIB = GDS / "romux.gds"
CDL = BUILD / "cdl" / "romux.cdl"
LAYOUT = ROOT / "layout"


class ChainError(RuntimeError):
    pass


def laid_cells() -> list[str]:
    """Every cell a generator registers (the literal names in cells/*/*.rb)."""
    out = []
    for f in sorted((ROOT / "cells").glob("*/*.rb")):
        out += re.findall(r"'(romux_[a-z0-9_]+)'", f.read_text())
    return sorted(set(out))


def lvs_cells() -> list[str]:
    """Laid cells with a schematic (fillers have none)."""
    return [c for c in laid_cells() if not c.startswith("romux_fill")]


def klayout(script: str, **rd) -> None:
    cmd = ["klayout", "-zz", "-r", str(LAYOUT / script)]
    for k, v in rd.items():
        if v is not None:
            cmd += ["-rd", f"{k}={v}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode or "ERROR" in p.stderr:
        raise ChainError(f"klayout {script} failed:\n{p.stdout}\n{p.stderr}")


def klayout_json(script, out: Path, **rd):
    """Run a KLayout script that writes JSON to -rd out, and read it. The script writes a file
    of this process's own (xdist workers run the same check at once), renamed into place."""
    out = Path(out)
    tmp = out.with_name(f"{out.stem}.{os.getpid()}.tmp.json")
    klayout(script, out=tmp, **rd)
    os.replace(tmp, out)
    return json.loads(out.read_text())


def build(out: Path = LIB, cells=None) -> Path:
    """Write the library (or the named cells) to out."""
    out.parent.mkdir(parents=True, exist_ok=True)
    klayout("build.rb", out=out, cells=",".join(cells) if cells else None)
    return out


def netlists() -> Path:
    """The CDL, regenerated whenever a family's yaml changed (write_netlists rewrites only then)."""
    subprocess.run([sys.executable, "-m", "romux.cells"], check=True, cwd=ROOT, capture_output=True)
    return CDL


def build_once() -> Path:
    """Library + DRC array + CDL, built once per test run (xdist-safe): the first process holds
    the lock and builds, the others find the stamp of the same run."""
    run = os.environ.get("PYTEST_XDIST_TESTRUNUID") or str(os.getppid())
    GDS.mkdir(parents=True, exist_ok=True)
    stamp = GDS / "built.stamp"
    with open(GDS / "build.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if not (stamp.exists() and stamp.read_text() == run and LIB.exists()):
            netlists()
            build()
            arrays()
            deck_array()
            stamp.write_text(run)
    return LIB


def arrays(lib: Path = LIB) -> Path:
    out = GDS / "romux_drc.gds"
    from . import scl_row
    laid = set(laid_cells())
    row = [c for c in scl_row.ROW] if set(scl_row.ROW + [scl_row.FILL]) <= laid else []
    klayout("arrays.rb", lib=lib, out=out, row=",".join(row) or None,
            rowfill=scl_row.FILL)
    return out


DECK_ARRAY = GDS / "romux_deck.gds"


def deck_array(lib: Path = LIB) -> Path:
    """romux's deck array: every cell alone, the pairs in which a cell with bias pins (an STSCL
    cell: load wells, bias tracks, tail stacks) takes part, the filled double row and the STSCL
    row. CMOS-only pairs carry nothing the deck's rules look at, so they stay in the kit DRC's
    array only."""
    from . import scl_row
    laid = set(laid_cells())
    row = [c for c in scl_row.ROW] if set(scl_row.ROW + [scl_row.FILL]) <= laid else []
    klayout("arrays.rb", lib=lib, out=DECK_ARRAY, pairs_with=",".join(bias_cells()) or "none",
            row=",".join(row) or None, rowfill=scl_row.FILL)
    return DECK_ARRAY


# ---------------------------------------------------------------- DRC
def drc(gds: Path, top: str, run_dir: Path) -> list[dict]:
    """Kit DRC (no density) on one top cell; returns the violations [{rule, cell, where}] (where
    in the coordinates of the cell the kit reports it in)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for f in run_dir.glob("*.lyrdb"):
        f.unlink()
    p = subprocess.run([KIT_PY, str(RUN_DRC), f"--path={gds}", "--no_density",
                        f"--run_dir={run_dir}", f"--topcell={top}"],
                       capture_output=True, text=True)
    (run_dir / "run.log").write_text(p.stdout + p.stderr)
    dbs = list(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise ChainError(f"kit DRC wrote no report for {top}; see {run_dir}/run.log")
    return [v for db in dbs for v in read_lyrdb(db, top)]


def read_lyrdb(db: Path, top: str) -> list[dict]:
    """The violations [{rule, cell, where}] of one KLayout report database. A report that cannot
    be read (missing, empty, not XML, without its items section, an item without its rule) is an
    error naming the file, never zero violations."""
    db = Path(db)
    if not db.exists():
        raise ChainError(f"DRC report {db} is missing")
    if not db.read_bytes().strip():
        raise ChainError(f"DRC report {db} is empty")
    try:
        root = ET.parse(db).getroot()
    except ET.ParseError as e:
        raise ChainError(f"DRC report {db} is not readable XML: {e}") from e
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ChainError(f"DRC report {db} has no items section: the run did not finish")
    out = []
    for it in items:
        cat = it.find("category")
        if cat is None or not (cat.text or "").strip("'"):
            raise ChainError(f"DRC report {db}: an item without its rule")
        vals = it.find("values")
        cell = it.find("cell")
        out.append({"rule": cat.text.strip("'"),
                    "cell": cell.text if cell is not None and cell.text else top,
                    "where": vals[0].text if vals is not None and len(vals) else ""})
    return out


def _xy(where: str):
    nums = [float(v) for v in re.findall(r"-?\d+\.?\d*", where)]
    return list(zip(nums[0::2], nums[1::2]))


def drc_library() -> dict:
    """One kit DRC run on the library top (every cell alone, every abutment, the filled double
    row, the STSCL row); violations mapped to the cells of the group they fall in ("per_cell").
    Cached per build."""
    build_once()
    res = BUILD / "drc" / "library.json"
    with open(BUILD / "drc.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        stamp = (GDS / "built.stamp").read_text()
        if res.exists():
            d = json.loads(res.read_text())
            if d.get("stamp") == stamp:
                return d
        viol = drc(GDS / "romux_drc.gds", "romux_drc_top", BUILD / "drc" / "library")
        groups = json.loads((GDS / "romux_drc.json").read_text())
        per = {c: [] for c in laid_cells() + ["romux_scl_row"]}
        for v in viol:
            c = v.get("cell")
            if c and ":" in c:          # the kit names a cell variant <cell>:<orientation>
                c = c.split(":")[0]
                v = {**v, "cell": c}
            if c in per:                # found inside a cell: "where" is in its own coordinates
                per[c].append(v)
                continue
            pts = _xy(v["where"])
            for g in groups:
                x0, y0, x1, y1 = g["box"]
                if any(x0 - 1 <= x <= x1 + 1 and y0 - 1 <= y <= y1 + 1 for x, y in pts):
                    for c in g["cells"]:
                        per.setdefault(c, []).append(v)
        d = {"stamp": stamp, "violations": viol, "per_cell": per}
        res.parent.mkdir(parents=True, exist_ok=True)
        res.write_text(json.dumps(d, indent=1))
        return d


# ---------------------------------------------------------------- LVS
def lvs(cell: str, gds: Path = LIB, run_dir: Path | None = None, diff: bool = True) -> dict:
    """Kit LVS (deep) of one cell against the generated CDL; verdict from the log. A run that
    gives no verdict (a crash, a missing cell or file) raises ChainError, never passes; on a
    mismatch, "diff" holds what the comparison found unequal (layout/lvsdb.rb), unless the
    caller needs only the verdict (diff=False: one KLayout run less)."""
    gds = Path(gds)
    if not gds.exists():
        raise ChainError(f"LVS of {cell}: no layout {gds}")
    netlists()
    run_dir = run_dir or BUILD / "lvs" / cell
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in [*run_dir.glob("*.log"), *run_dir.glob("*.lvsdb")]:   # an old verdict is never this run's
        old.unlink()
    p = subprocess.run([KIT_PY, str(RUN_LVS), f"--layout={gds}", f"--netlist={CDL}",
                        f"--topcell={cell}", "--run_mode=deep", f"--run_dir={run_dir}"],
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    for f in sorted(run_dir.glob("*.log")):
        log += f.read_text(errors="replace")
    (run_dir / "run.log").write_text(log)
    yes = "Congratulations! Netlists match" in log
    no = "Netlists don't match" in log
    if yes == no:
        raise ChainError(f"kit LVS of {cell} on {gds} gave no verdict (exit {p.returncode}); "
                         f"see {run_dir / 'run.log'}")
    r = {"cell": cell, "match": yes and not no, "log": str(run_dir / "run.log")}
    if not r["match"] and diff:
        dbs = list(run_dir.glob("*.lvsdb"))
        if not dbs:
            raise ChainError(f"kit LVS of {cell} wrote no .lvsdb; see {run_dir / 'run.log'}")
        r["diff"] = klayout_json("lvsdb.rb", run_dir / "diff.json", db=dbs[0])
    return r


def lvs_names(diff: dict) -> set[str]:
    """Every schematic and layout name (upper case) of the nets, devices and pins an LVS diff
    lists, the relabelled nets included; devices also under their CDL name (M prefix)."""
    out = set()
    for k in ("nets", "devices", "pins", "renamed"):
        for x in diff[k]:
            names = {str(v).upper() for v in (x["layout"], x["schematic"]) if v}
            if k == "devices":      # the CDL reader drops a MOS card's leading M (MNO -> NO)
                names |= {"M" + n for n in names}
            out |= names
    return out


def lvs_mismatch(run_dir: Path) -> dict:
    """What the kit LVS could not pair, read from its .lvsdb cross-reference: the schematic's
    device names (without the leading M) and net names whose entries carry a mismatch status."""
    dbs = sorted(Path(run_dir).glob("*.lvsdb"))
    if not dbs:
        raise ChainError(f"no .lvsdb in {run_dir}: did the kit LVS run?")
    text = dbs[0].read_text()
    z = text.rfind("\nZ(")
    if z < 0:
        raise ChainError(f"{dbs[0]}: no cross-reference section")
    # the schematic circuit is the last X( before the cross-reference
    ref = text[text.rfind("\n X(", 0, z):z]
    names = {"N": {}, "D": {}}
    for kind, idx, name in re.findall(r"\n  ([ND])\((\d+)(?: [a-z0-9_]+)?\s*\n?\s*I\(([^)]+)\)", ref):
        names[kind][idx] = name
    out = {"devices": [], "nets": []}
    for kind, a, b, st in re.findall(r"\n   ([ND])\((\S+) (\S+) (\d)\)", text[z:]):
        if st != "1" and b in names[kind]:
            out["devices" if kind == "D" else "nets"].append(names[kind][b])
    return out


# ---------------------------------------------------------------- XOR, PNG
def xor(gds: Path = LIB, cells=None, out: Path | None = None) -> dict:
    """Window XOR against every kit cell (layout/xor.rb): {cell: {flagged, closest, lower_bound}}."""
    out = out or gds.with_suffix(".xor.json")
    return klayout_json("xor.rb", out, lib=gds, kit=KIT_GDS, cells=",".join(cells) if cells else None)["cells"]


def _template() -> dict:
    import yaml
    return yaml.safe_load((ROOT / "tech" / "template.yaml").read_text())


def bias_cells() -> list[str]:
    """Laid cells whose schematic has a bias pin (they may draw the bias tracks on Metal2)."""
    from . import cells as C
    bias = set(_template()["bias_tracks"]) - {"width"}
    lib = C.library()
    return [c for c in laid_cells() if c in lib and bias & set(lib[c].pins)]


def bias_track_cells() -> list[str]:
    """Laid cells that draw the bias tracks: the bias cells and the STSCL fillers (no schematic)."""
    return bias_cells() + [c for c in laid_cells() if c.startswith("romux_fill_scl")]


def template_check(gds: Path = LIB, out: Path | None = None) -> dict:
    """Every cell of gds against tech/template.yaml (layout/template_check.rb):
    {cell: {boundary|rails|edges|bias_band: [message], pins: {net: {x, y, on_grid, access}}}}."""
    out = out or gds.with_suffix(".template.json")
    return klayout_json("template_check.rb", out, lib=gds, bias=",".join(bias_track_cells()) or None)


def label_nets(gds: Path = LIB, out: Path | None = None) -> dict:
    """{cell: {Metal2 label: separate nets}} following metal only (layout/nets.rb)."""
    out = out or gds.with_suffix(".nets.json")
    klayout("nets.rb", lib=gds, out=out)
    return json.loads(out.read_text())


def png(gds: Path = LIB, out: Path = BUILD / "png", cells=None) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    klayout("png.rb", lib=gds, dir=out, lyp=LYP, cells=",".join(cells) if cells else None)
    return out


def main(argv=None) -> int:
    argv = argv if argv is not None else sys.argv[1:]
    verb = argv[0] if argv else "all"
    arg = argv[1] if len(argv) > 1 else None
    bad = 0
    if verb in ("cells", "all"):
        netlists(); build(); arrays(); deck_array()
        print(f"cells: {LIB}")
    if verb in ("drc", "all"):
        if arg:
            build()
            v = drc(LIB, arg, BUILD / "drc" / arg)
        else:
            build(); arrays()
            v = drc(GDS / "romux_drc.gds", "romux_drc_top", BUILD / "drc" / "library")
        for x in v:
            print(f"DRC {x['rule']}: {x['where']}")
        print(f"drc {arg or 'library+abutment'}: {len(v)} violations")
        bad |= bool(v)
    if verb in ("lvs", "all"):
        if verb == "lvs":
            build()
        for c in [arg] if arg else lvs_cells():
            r = lvs(c)
            print(f"lvs {c}: {'match' if r['match'] else 'MISMATCH'} ({r['log']})")
            bad |= not r["match"]
    if verb in ("xor", "all"):
        for c, r in xor().items():
            if r["flagged"]:
                w = min(r["flagged"], key=lambda x: x["fraction"])
                print(f"xor {c}: COPIES {w['kit']} ({w['half']} half, mirror {w['mirror']}, x {w['x']}, "
                      f"XOR {w['fraction']:.2%} of its area; {len(r['flagged'])} windows flagged)")
            else:
                m = r["closest"]["fraction"] if r["closest"] else r["lower_bound"]
                print(f"xor {c}: no kit cell copied (closest window XOR >= {m:.1%} of the kit cell's area)")
            bad |= bool(r["flagged"])
    if verb in ("template", "all"):
        if verb == "template":
            netlists(); build()
        need = _template()["pins"]["min_access"]
        for c, r in template_check().items():
            msgs = [m for k in ("boundary", "rails", "edges", "bias_band") for m in r[k]]
            for n, p in r["pins"].items():
                if "error" in p:
                    msgs.append(p["error"])
                    continue
                if not p["on_grid"]:
                    msgs.append(f"pin {n} at x={p['x']} is off the Metal1 x grid")
                if len(p["access"]) < need:
                    msgs.append(f"pin {n}: Via1 room on {len(p['access'])} Metal2 tracks {p['access']}, need {need}")
            print(f"template {c}: " + ("ok" if not msgs else "\n  " + "\n  ".join(msgs)))
            bad |= bool(msgs)
    if verb in ("nets", "all"):
        if verb == "nets":
            build()
        for c, names in label_nets().items():
            split = {n: k for n, k in names.items() if k != 1}
            if split:
                print(f"nets {c}: labels on separate metal: {split}")
            bad |= bool(split)
    if verb == "png":
        build()
        print(f"png: {png(cells=[arg] if arg else None)}")
    return int(bad)


if __name__ == "__main__":
    sys.exit(main())
