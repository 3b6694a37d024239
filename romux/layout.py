"""Layout chain: build the cell library (KLayout Ruby generators), the kit's DRC on one library
GDS with every abutment, the kit's LVS per cell against build/cdl/romux.cdl, the XOR against
the kit's cells, and PNGs.

    python -m romux.layout cells | drc [cell] | lvs [cell] | lvs-ports [cell] | xor | template
                           | nets | png | all

The kit's run_drc.py / run_lvs.py run under /opt/eda/bin/python (ROMUX_KIT_PYTHON). run_lvs.py
exits 0 on a mismatch, so the verdict is read from its log. lvs-ports is the positional LVS
(lvs_ports): every cell's CDL .SUBCKT line judged by position against the Verilog module's
port order, in one kit LVS run.
"""
from __future__ import annotations

import fcntl
import json
import os
import re
import subprocess
import sys
import time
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


def _once_per_build(name: str, compute) -> dict:
    """compute() once per library build (xdist-safe): the first process holds the lock and runs
    it, the others read its result, stored with the build's stamp in build/<name>/library.json."""
    build_once()
    res = BUILD / name / "library.json"
    res.parent.mkdir(parents=True, exist_ok=True)
    with open(BUILD / f"{name}.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        stamp = (GDS / "built.stamp").read_text()
        if res.exists():
            d = json.loads(res.read_text())
            if d.get("stamp") == stamp:
                return d
        d = {"stamp": stamp, **compute()}
        res.write_text(json.dumps(d, indent=1))
        return d


def drc_library() -> dict:
    """One kit DRC run on the library top (every cell alone, every abutment, the filled double
    row, the STSCL row); violations mapped to the cells of the group they fall in ("per_cell").
    Run once per build."""
    return _once_per_build("drc", _drc_library)


def _drc_library() -> dict:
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
    return {"violations": viol, "per_cell": per}


# ---------------------------------------------------------------- LVS
def _kit_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, what: str) -> dict:
    """One kit LVS run (deep mode, the kit's strict port mode: --ignore_top_ports_mismatch is
    never passed) of top in gds against cdl; the verdict read from its log. A run that gives no
    verdict (a crash, a missing cell or file) raises ChainError naming `what`, never passes."""
    gds, cdl = Path(gds), Path(cdl)
    if not gds.exists():
        raise ChainError(f"LVS of {what}: no layout {gds}")
    if not cdl.exists():
        raise ChainError(f"LVS of {what}: no CDL {cdl}")
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in [*run_dir.glob("*.log"), *run_dir.glob("*.lvsdb")]:   # an old verdict is never this run's
        old.unlink()
    t0 = time.monotonic()
    p = subprocess.run([KIT_PY, str(RUN_LVS), f"--layout={gds}", f"--netlist={cdl}",
                        f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"],
                       capture_output=True, text=True)
    seconds = time.monotonic() - t0
    log = p.stdout + p.stderr
    for f in sorted(run_dir.glob("*.log")):
        log += f.read_text(errors="replace")
    (run_dir / "run.log").write_text(log)
    yes = "Congratulations! Netlists match" in log
    no = "Netlists don't match" in log
    if yes == no:
        raise ChainError(f"kit LVS of {what} on {gds} gave no verdict (exit {p.returncode}); "
                         f"see {run_dir / 'run.log'}")
    return {"match": yes, "log": str(run_dir / "run.log"), "seconds": round(seconds, 1)}


def _lvsdb_diff(run_dir: Path, what: str) -> dict:
    """layout/lvsdb.rb on the run's .lvsdb: what the comparison found unequal."""
    dbs = list(Path(run_dir).glob("*.lvsdb"))
    if not dbs:
        raise ChainError(f"kit LVS of {what} wrote no .lvsdb; see {Path(run_dir) / 'run.log'}")
    return klayout_json("lvsdb.rb", Path(run_dir) / "diff.json", db=dbs[0])


def lvs(cell: str, gds: Path = LIB, run_dir: Path | None = None, diff: bool = True,
        cdl: Path = CDL) -> dict:
    """Kit LVS (deep) of one cell against cdl (default the generated build/cdl/romux.cdl,
    regenerated first; tests pass a damaged copy); verdict from the log. A run that gives no
    verdict (a crash, a missing cell or file) raises ChainError, never passes; on a mismatch,
    "diff" holds what the comparison found unequal (layout/lvsdb.rb: unpaired nets, devices and
    pins, relabelled nets, and device pairs whose W or L differ, with both sizes), unless the
    caller needs only the verdict (diff=False: one KLayout run less)."""
    cdl = Path(cdl)
    if cdl == CDL:
        netlists()
    run_dir = run_dir or BUILD / "lvs" / cell
    r = {"cell": cell, **_kit_lvs(gds, cdl, cell, run_dir, cell)}
    if not r["match"] and diff:
        r["diff"] = _lvsdb_diff(run_dir, cell)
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


# an .lvsdb (KLayout's short form) as a tree: each "K(" opens a node [K, [args]], a bare "("
# (a coordinate pair, or "()" for the missing side of a pair) a node with head ""
_LVSDB_TOKEN = re.compile(r"([A-Za-z]*)\(|\)|'(?:[^'\\]|\\.)*'|[^\s()']+")


def _lvsdb_tree(text: str) -> list:
    root = ["", []]
    stack = [root]
    for m in _LVSDB_TOKEN.finditer(text):
        if m.group(1) is not None:
            node = [m.group(1), []]
            stack[-1][1].append(node)
            stack.append(node)
        elif m.group() == ")":
            if len(stack) == 1:
                raise ChainError("lvsdb: unbalanced ')'")
            stack.pop()
        else:
            stack[-1][1].append(m.group())
    return root[1]


def _kids(node, head):
    return [a for a in node[1] if isinstance(a, list) and a[0] == head]


def _lvsdb_circuits(section) -> dict:
    """{circuit name: {"N": {idx: name}, "D": {idx: {"name", "params"}}}} of a J( or H( section."""
    out = {}
    for x in _kids(section, "X"):
        nets, devs = {}, {}
        for n in _kids(x, "N"):
            i = _kids(n, "I")
            nets[n[1][0]] = i[0][1][0] if i and i[0][1] else None
        for d in _kids(x, "D"):
            i = _kids(d, "I")
            params = {e[1][0]: float(e[1][1]) for e in _kids(d, "E") if len(e[1]) >= 2}
            devs[d[1][0]] = {"name": i[0][1][0] if i and i[0][1] else None, "params": params}
        out[x[1][0]] = {"N": nets, "D": devs}
    return out


def lvs_mismatch(run_dir: Path) -> dict:
    """What the kit LVS could not pair, read from its .lvsdb cross-reference: the schematic's
    device names (without the leading M) and net names whose entries carry a mismatch status,
    and "parameters": the device pairs the comparer paired although their sizes differ (status
    W), each {"device": schematic name, "layout": {"W", "L"}, "schematic": {"W", "L"}} (um);
    those devices are under "devices" too."""
    dbs = sorted(Path(run_dir).glob("*.lvsdb"))
    if not dbs:
        raise ChainError(f"no .lvsdb in {run_dir}: did the kit LVS run?")
    tree = _lvsdb_tree(dbs[0].read_text())
    sec = {n[0]: n for n in tree if isinstance(n, list)}
    missing = [f"{what} ({k}()" for k, what in (("J", "layout netlist"), ("H", "schematic netlist"),
                                                ("Z", "cross-reference")) if k not in sec]
    if missing:
        raise ChainError(f"{dbs[0]}: no {', '.join(missing)} section")
    lay, ref = _lvsdb_circuits(sec["J"]), _lvsdb_circuits(sec["H"])
    out = {"devices": [], "nets": [], "parameters": []}
    for pair in _kids(sec["Z"], "X"):
        la, sa = pair[1][0], pair[1][1]
        lc = lay.get(la, {"N": {}, "D": {}}) if isinstance(la, str) else {"N": {}, "D": {}}
        sc = ref.get(sa, {"N": {}, "D": {}}) if isinstance(sa, str) else {"N": {}, "D": {}}
        for z in _kids(pair, "Z"):
            for e in z[1]:
                if not isinstance(e, list) or e[0] not in ("N", "D") or len(e[1]) < 3:
                    continue
                a, b, st = e[1][0], e[1][1], e[1][2]
                if st in ("1", "S") or not isinstance(b, str):   # a match, a skip, no schematic side
                    continue
                if e[0] == "N":        # a net paired with a warning (W) is an ambiguity resolved
                    if st != "W" and sc["N"].get(b):
                        out["nets"].append(sc["N"][b])
                    continue
                sd = sc["D"].get(b)
                if not sd or not sd["name"]:
                    continue
                out["devices"].append(sd["name"])
                ld = lc["D"].get(a) if isinstance(a, str) else None
                if st == "W" and ld:
                    keys = [k for k in ("W", "L") if k in ld["params"] and k in sd["params"]]
                    out["parameters"].append({
                        "device": sd["name"],
                        "layout": {k: round(ld["params"][k], 9) for k in keys},
                        "schematic": {k: round(sd["params"][k], 9) for k in keys}})
    return out


# ---------------------------------------------------------------- positional LVS
VERILOG = ROOT / "views" / "verilog" / "romux.v"
PORTS_TOP = "romux_lvs_ports"
# The kit deck's deep-mode pwell is each cell's extent less its wells, the wrapper's own extent
# included, so in a wrapper holding several cells the pwell joins every instance's ptaps: VSS of
# all instances is one net of the layout. That net is labelled with this one name at every
# instance's VSS pin, and the reference connects this one net at VSS's position of every X line.
SUBSTRATE = "VSS"
SUPPLIES = ("VDD", "VSS")


def verilog_ports(path: Path = VERILOG) -> dict[str, list[str]]:
    """{module: [port, ...]}, each module's port list in its order (views/verilog/romux.v,
    written by romux/verilog.py)."""
    path = Path(path)
    if not path.exists():
        raise ChainError(f"positional LVS: no Verilog models {path} (make verilog)")
    return {m: [p.strip() for p in ports.split(",") if p.strip()]
            for m, ports in re.findall(r"(?m)^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;", path.read_text())}


def cdl_pins(text: str) -> dict[str, list[str]]:
    """{subcircuit: [pin, ...]} of a CDL's .SUBCKT lines (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    return {m.group(1): m.group(2).split()
            for m in re.finditer(r"(?im)^\.SUBCKT[ \t]+(\S+)[ \t]*([^\n]*)$", text)}


def port_order(cell: str, ports: list[str], line_pins) -> list[str]:
    """The positions the positional LVS judges a cell's CDL line by: the Verilog module's ports
    in the module's order; after them the pins of the cell's CDL .SUBCKT line that the module
    lacks, VDD and VSS first (in that order), then the others in alphabetical order. Only the
    set of the line's pins is read, never their order, so the order under test never decides
    a position. (romux/verilog.py writes every pin, VDD and VSS too, as a port, so today the
    module's list is the whole order.)"""
    extra = [p for p in line_pins if p not in ports]
    return list(ports) + [p for p in SUPPLIES if p in extra] + sorted(p for p in extra if p not in SUPPLIES)


def _ports_label(k: int, j: int, pin: str) -> str:
    return SUBSTRATE if pin == SUBSTRATE else f"I{k}_P{j}"


def _swap_message(cell: str, order: list[str], moves: list[tuple[str, str]]) -> str:
    """moves: (pin, position's pin): the CDL line holds `pin` where the module has the other."""
    src = VERILOG.relative_to(ROOT)
    moves = sorted(set(moves), key=lambda m: (order.index(m[1]) if m[1] in order else 1e9, m[0]))
    pins = sorted({p for m in moves for p in m}, key=lambda p: order.index(p) if p in order else 1e9)
    if len(moves) == 2 and len(pins) == 2 and {moves[0], moves[1]} == {(pins[0], pins[1]), (pins[1], pins[0])}:
        return f"{cell}: pins {pins[0]} and {pins[1]} swapped on the CDL .SUBCKT line (against the port order of {src})"
    return (f"{cell}: the CDL .SUBCKT line is not in the port order of {src}: "
            + ", ".join(f"{p} at {q}'s position" for p, q in moves))


def _ports_verdict(diff: dict, spec: list[dict], top: str) -> dict:
    """Map a failed positional run's diff back to its cells: {cell: message} of every cell a
    difference names (its labels I<k>_P<j>, its own circuit), "" for the others."""
    lab = {}
    order = {s["cell"]: s["pins"] for s in spec}
    for s in spec:
        for pin, text in zip(s["pins"], s["labels"]):
            if text != SUBSTRATE:
                lab[text.upper()] = (s["cell"], pin)

    def who(name):
        if not name:
            return None
        n = str(name).upper()
        return (None, SUBSTRATE) if n == SUBSTRATE else lab.get(n)

    moves = {s["cell"]: [] for s in spec}
    nets = {s["cell"]: [] for s in spec}
    own = {s["cell"]: [] for s in spec}
    substrate = False
    for r in diff["renamed"]:
        if r["circuit"] != top:
            continue
        a, b = who(r["layout"]), who(r["schematic"])
        cells = {x[0] for x in (a, b) if x and x[0]}
        for c in cells:
            if a and b:
                moves[c].append((a[1], b[1]))
            else:
                nets[c].append(f"{r['layout'] or r['schematic']} unlabelled")
    for kind in ("nets", "pins"):
        for r in diff[kind]:
            if r["circuit"] != top:
                own.setdefault(r["circuit"], []).append(f"{kind[:-1]} {r['schematic'] or r['layout']}")
                continue
            for side in (r["layout"], r["schematic"]):
                w = who(side)
                if w and w[0]:
                    nets[w[0]].append(f"{side} ({w[1]})")
                elif w:
                    substrate = True
    for r in diff["devices"]:
        if r["circuit"] != top:
            own.setdefault(r["circuit"], []).append(
                f"device {r['schematic'] or r['layout']}" + (f" ({r['message']})" if r.get("message") else ""))
    out = {}
    for c in order:
        parts = []
        status = diff["circuits"].get(c, "Match")
        if status != "Match" or own.get(c):
            parts.append(f"{c}: its own circuit does not match the CDL (status {status}"
                         + (": " + ", ".join(own.get(c, [])) if own.get(c) else "") + ")")
        if moves[c]:
            parts.append(_swap_message(c, order[c], moves[c]))
        if nets[c]:
            sub = f", and {SUBSTRATE} (the substrate net every instance shares)" if substrate else ""
            parts.append(f"{c}: nets that do not match: {', '.join(sorted(set(nets[c])))}{sub}")
        out[c] = "; ".join(parts)
    if not any(out.values()):
        out = {c: f"{c}: positional LVS of {top} failed and no difference names this cell or any "
                  f"other (circuit status {diff['circuits'].get(top)})" for c in order}
    elif diff["circuits"].get(top) not in ("Match", "NoMatch"):
        bad = sorted(c for c, m in out.items() if m)
        for c in order:
            out[c] = out[c] or (f"{c}: not judged: {top} was not compared "
                                f"({diff['circuits'].get(top)}) because {', '.join(bad)} failed")
    return out


def ports_reference(text: str, spec: list[dict], top: str, out: Path) -> Path:
    """The positional wrapper's reference: the CDL text with `.SUBCKT <top> <labels> SUBSTRATE`,
    one `X<k> <labels of entry k> <cell>` line per spec entry and `.ENDS` appended, written to out."""
    ports = [t for s in spec for t in s["labels"] if t != SUBSTRATE] + [SUBSTRATE]
    ref = [f".SUBCKT {top} {' '.join(ports)}"]
    ref += [f"X{k} {' '.join(s['labels'])} {s['cell']}" for k, s in enumerate(spec)]
    out.write_text(text.rstrip("\n") + "\n\n" + "\n".join(ref) + "\n.ENDS\n")
    return out


def lvs_ports(cells=None, cdl: Path = CDL, gds: Path = LIB, run_dir: Path | None = None) -> dict:
    """Positional LVS: every cell's CDL .SUBCKT line judged by position, which the kit's own
    top-level comparison (pins paired by name) never does. One wrapper top (layout/lvs_ports.rb)
    holds one instance of each cell, with top-level labels I<k>_P<j> on the pin shapes of the
    k-th cell's j-th port in port_order() (the Verilog module's order) and SUBSTRATE on each VSS
    pin; the reference is a copy of cdl with `.SUBCKT <top> ...` / `X<k> I<k>_P1 .. <cell>` /
    `.ENDS` appended, so the X line joins I<k>_P<j> to the j-th pin of the cell's CDL line. One
    kit LVS run (strict port mode) judges every cell: a swap on a CDL line makes the wrapper's
    nets pair with other names, and the diff names the cell and the pins (_ports_verdict).
    Returns {"match", "top", "log", "seconds", "cells": {cell: {"ok", "order", "message"}}};
    a cell that cannot be wrapped (no module, a port not on its CDL line, a pin without a
    label) fails with a message, and a run that gives no verdict raises ChainError."""
    cells = list(cells) if cells else lvs_cells()
    cdl = Path(cdl)
    if cdl == CDL:
        netlists()
    if not cdl.exists():
        raise ChainError(f"positional LVS: no CDL {cdl}")
    top = f"{cells[0]}_wrap" if len(cells) == 1 else PORTS_TOP
    run_dir = Path(run_dir or BUILD / "lvs_ports" / top)
    run_dir.mkdir(parents=True, exist_ok=True)
    modules = verilog_ports()
    text = cdl.read_text()
    lines = cdl_pins(text)
    if top in lines:
        raise ChainError(f"positional LVS: {cdl} has a subcircuit {top} already")
    res, spec = {}, []
    for k, c in enumerate(cells):
        if c not in lines:
            res[c] = {"ok": False, "order": [], "message": f"{c}: no .SUBCKT {c} in {cdl}"}
            continue
        if c not in modules:
            res[c] = {"ok": False, "order": [], "message": f"{c}: no module {c} in {VERILOG.relative_to(ROOT)}"}
            continue
        order = port_order(c, modules[c], lines[c])
        lacks = [p for p in order if p not in lines[c]]
        if lacks:
            res[c] = {"ok": False, "order": order,
                      "message": f"{c}: port(s) {', '.join(lacks)} of the Verilog module not on the CDL .SUBCKT line"}
            continue
        spec.append({"cell": c, "pins": order, "labels": [_ports_label(k, j, p) for j, p in enumerate(order, 1)]})
        res[c] = {"ok": None, "order": order, "message": ""}
    out = {"match": False, "top": top, "log": None, "seconds": None, "cells": res}
    if not spec:
        return out
    (run_dir / "spec.json").write_text(json.dumps(spec, indent=1))
    wrap = run_dir / f"{top}.gds"
    left = klayout_json("lvs_ports.rb", run_dir / "left_out.json", lib=gds, gds=wrap, top=top,
                        spec=run_dir / "spec.json")
    for c, why in left.items():
        res[c].update(ok=False, message=f"{c}: {why}")
    spec = [s for s in spec if s["cell"] not in left]
    if not spec:
        return out
    ref = ports_reference(text, spec, top, run_dir / "reference.cdl")
    run = _kit_lvs(wrap, ref, top, run_dir, f"the positional wrapper {top}")
    out.update(log=run["log"], seconds=run["seconds"])
    msgs = {s["cell"]: "" for s in spec} if run["match"] else _ports_verdict(_lvsdb_diff(run_dir, top), spec, top)
    for c, m in msgs.items():
        res[c].update(ok=not m, message=m)
    out["match"] = all(r["ok"] for r in res.values())
    return out


def lvs_ports_library() -> dict:
    """lvs_ports() of every laid cell against the generated CDL, run once per build."""
    return _once_per_build("lvs_ports", lvs_ports)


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
    {cell: {boundary|rails|edges|bias_band|bands|ties: [message], pins: {net: {x, y, on_grid, access}}}}."""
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
    if verb in ("lvs-ports", "all"):
        if verb == "lvs-ports":
            build()
        r = lvs_ports([arg] if arg else None)
        for c, x in r["cells"].items():
            print(f"lvs-ports {c}: {'match' if x['ok'] else 'MISMATCH ' + x['message']}")
        print(f"lvs-ports {r['top']}: {'match' if r['match'] else 'MISMATCH'} in {r['seconds']} s ({r['log']})")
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
            msgs = [m for k in ("boundary", "rails", "edges", "bias_band", "bands", "ties") for m in r[k]]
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
