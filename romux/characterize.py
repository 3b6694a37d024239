"""NLDM characterization in ngspice: delay, transition, internal energy and pin capacitance of
every arc of a CMOS cell on the kit's own table indices (read from the kit's Liberty).

One ngspice session per cell per corner. It loads one small circuit per arc (the cell, its
side inputs, a load capacitor, one PWL source) and runs every table point of that arc as its
own transient in a row (`alter` of the load and of the PWL, then `tran`), writing each run's
waveforms with `wrdata`; Python reads them and measures. Each transient holds one cell, so its
time steps follow that cell's own edges only: a tight truncation-error tolerance (trtol,
tech/characterize.yaml `steps`) makes them fine on the edges, and the maximum step, a sizeable
fraction of the run, lets the long settle tails go in few steps.

Arcs:
- combinational: for every input, the side-input states where the output follows it (positive)
  or its inverse (negative); a pin with both is non_unate and its tables take the worse of the
  two. One pulse (rise, then fall) gives both output edges.
- tri-state: TE_B falling with the output held at the other level before (.ic):
  three_state_enable; TE_B rising with a pull resistor to the other rail: three_state_disable,
  its delay taken when the output has moved `disable_move` of VDD.

    python -m romux.characterize [cell ...] [--corner typ]
"""
from __future__ import annotations

import fcntl
import itertools
import json
import math
import re
import shutil
from functools import lru_cache
from pathlib import Path

import numpy as np
import yaml

from . import cells as C
from .ngspice import corner, run_many, SimError
from .paths import BUILD, KIT, KIT_SPICE, TECH

SET = yaml.safe_load((TECH / "characterize.yaml").read_text())
CMOS_KINDS = ("logic", "tristate", "keeper")
KIT_LIB_DIR = KIT / "libs.ref/sg13g2_stdcell/lib"
CHAR = BUILD / "char"


class CharError(RuntimeError):
    pass


# ---------------------------------------------------------------- what to characterize
def cmos_cells() -> list[str]:
    """Laid CMOS cells (romux.layout.lvs_cells), so a cell laid later is picked up."""
    from .layout import lvs_cells
    return [c for c in lvs_cells() if C.get(c).kind in CMOS_KINDS]


def _subckt_of(text: str, cell: str, where: str) -> str:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n?", text, re.I | re.M | re.S)
    if not m:
        raise CharError(f"no .subckt {cell} in {where}")
    return m.group(0)


def netlist_for(cell: str) -> tuple[str, str]:
    """(text to .include, where it came from) of the netlist to characterize for one cell.

    The extracted netlist (romux.extract.extract -> build/pex/<cell>.spice, .subckt ports in
    CDL order) is used whenever romux.extract is importable; kit cells through
    romux.extract.extract_kit. Until then the schematic subckt from build/cdl/romux.spice (kit
    cells: the kit's stdcell spice) is characterized, and the source says so."""
    c = C.get(cell)
    try:
        from . import extract as X      # the extractor (romux/extract.py); without it the schematic is characterized
    except ImportError:
        X = None
    if X is not None:
        p = Path(X.extract_kit(cell) if c.kit else X.extract(cell))
        if not p.exists():
            raise CharError(f"extraction of {cell} wrote no netlist ({p})")
        text = _subckt_of(p.read_text(), cell, str(p))
        # PSP devices are subcircuits in ngspice: an extracted M line becomes an X line
        text = re.sub(r"^M(\S+)(.*?\bsg13_(lv|hv)_[np]mos\b)", r"XM\1\2", text, flags=re.M | re.I)
        return text, f"extracted ({p.name})"
    if c.kit:
        return _subckt_of(KIT_SPICE.read_text(), cell, str(KIT_SPICE)), "schematic (kit spice)"
    nets = C.write_netlists()
    return _subckt_of(nets["spice"].read_text(), cell, str(nets["spice"])), "schematic (build/cdl/romux.spice)"


# ---------------------------------------------------------------- kit indices
@lru_cache(maxsize=None)
def kit_library(cn: str):
    from liberty.parser import parse_liberty
    if cn not in SET["corners"]:
        raise CharError(f"corner {cn!r} has no Liberty name in tech/characterize.yaml")
    p = KIT_LIB_DIR / f"sg13g2_stdcell_{SET['corners'][cn]}.lib"
    if not p.exists():
        raise CharError(f"the kit's Liberty {p} is missing (set PDK_ROOT to the kit root)")
    return parse_liberty(p.read_text())


def indices(cn: str) -> tuple[list, list]:
    """(input transitions ns, loads pF) of the kit's delay template at this corner."""
    lib = kit_library(cn)
    t = lib.get_group("lu_table_template", SET["delay_template"])
    return [float(v) for v in t.get_array("index_1")[0]], [float(v) for v in t.get_array("index_2")[0]]


# ---------------------------------------------------------------- arcs
def arcs(cell_name: str) -> list[dict]:
    """Every timing arc of a cell: {pin, out, type, sense, side} with side the other inputs."""
    c = C.get(cell_name)
    if c.kind not in CMOS_KINDS:
        raise CharError(f"{cell_name} is a {c.kind} cell; only CMOS cells ({', '.join(CMOS_KINDS)}) get Liberty")
    if c.kind == "keeper":       # no arc: the inout pin's capacitance only (it fights the keeper)
        return [{"pin": p, "out": None, "type": "capacitance", "sense": None, "side": {}}
                for p in c.outputs]
    out = c.outputs[0]
    ins = c.inputs
    en = "TE_B" if c.kind == "tristate" else None
    # a power-gated cell's SLEEP is held low (awake) for every arc; it gets its pin capacitance
    # from an arc of its own with the output disabled
    hold = {"SLEEP": 0} if "SLEEP" in ins else {}
    data = [p for p in ins if p != en and p not in hold]
    res = []
    for p in data:
        others = [q for q in data if q != p]
        seen = {}
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = {**dict(zip(others, bits)), **hold}
            if en:
                side[en] = 0
            y0 = c.evaluate({**side, p: 0})[out]
            y1 = c.evaluate({**side, p: 1})[out]
            if y0 != y1:
                sense = "positive_unate" if y1 else "negative_unate"
                seen.setdefault(sense, side)
        if not seen:
            raise CharError(f"{cell_name}: input {p} never changes {out}")
        for sense, side in sorted(seen.items()):
            res.append({"pin": p, "out": out, "type": "combinational", "sense": sense, "side": side})
    if en:
        for v in (1, 0):
            side = None
            for bits in itertools.product((0, 1), repeat=len(data)):
                s = {**dict(zip(data, bits)), **hold}
                if c.evaluate({**s, en: 0})[out] == v:
                    side = s
                    break
            res.append({"pin": en, "out": out, "type": "three_state_enable", "sense": "negative_unate",
                        "side": side, "level": v})
            res.append({"pin": en, "out": out, "type": "three_state_disable", "sense": "positive_unate",
                        "side": side, "level": v})
    for p in hold:
        side = {q: 0 for q in data}
        if en:
            side[en] = 1
        res.append({"pin": p, "out": None, "type": "capacitance", "sense": None, "side": side})
    return res


# ---------------------------------------------------------------- decks
def _ramp(slew):
    """Full 0-100 % ramp of a linear input whose 20-80 % time (the kit's thresholds) is slew."""
    return slew / 0.6


def _half(slew, load, arc_type="combinational"):
    return _ramp(slew) + SET["settle"] + SET["settle_per_pf"] * load


def _circuit(cell, arc, vdd, netlist, k):
    """One arc's circuit: DUT, side sources, load CL, stimulus VP (altered per point)."""
    c = C.get(cell)
    conn = []
    for p in c.pins:
        d = c.dirs[p]
        conn.append("vdd" if d == "power" else "vss" if d == "ground" else "out" if p == arc["out"]
                    else "inp" if p == arc["pin"] else f"n_{p.lower()}")
    L = [f"* {cell} arc {k}: {arc['pin']} -> {arc['out']} {arc['type']} {arc['sense']}", netlist,
         f"VDD vdd 0 {vdd}", "VSS vss 0 0", f"XDUT {' '.join(conn)} {cell}"]
    if arc["type"] != "capacitance":
        L.append("CL out 0 1f")
    for p, b in (arc["side"] or {}).items():
        L.append(f"V_{p} n_{p.lower()} 0 {vdd * b}")
    L.append(f"VP inp 0 PWL(0 0 1n {vdd})")
    if arc["type"] == "three_state_enable":
        L.append(f".ic v(out)={vdd * (1 - arc['level'])}")
    elif arc["type"] == "three_state_disable":
        L.append(f"RPULL out pull {SET['pull_kohm']}k")
        L.append(f"VPULL pull 0 {vdd * (1 - arc['level'])}")
    return "\n".join(L) + "\n.end\n"


def _points(cn):
    sl, ld = indices(cn)
    return [(i, j, s, l) for i, s in enumerate(sl) for j, l in enumerate(ld)]


def _schedule(arc, slew, load, vdd):
    """One table point's transient: the input's PWL corners (ns, V) and the stop time.
    Combinational (and capacitance): a rise at t0 then a fall at t0 + h; tri-state: one edge."""
    t0, typ = SET["t0"], arc["type"]
    lo, hi = (vdd, 0.0) if typ == "three_state_enable" else (0.0, vdd)
    r, h = _ramp(slew), _half(slew, load, typ)
    pts = [(0.0, lo), (t0, lo), (t0 + r, hi)]
    if typ in ("combinational", "capacitance"):
        return pts + [(t0 + h, hi), (t0 + h + r, lo)], t0 + 2 * h
    return pts, t0 + h


def _pwl(pts):
    return "[ " + " ".join(f"{t * 1e-9:.9g} {v:.6g}" for t, v in pts) + " ]"


def deck(cell: str, cn: str, points=None):
    """(master deck, {file: circuit}, [(arc k, i, j, file of its waveforms)], arcs).

    Every table point is its own transient from its own operating point (a cell may hold a node
    that takes far longer than `settle` to forget an earlier edge, so points do not share a run).
    Its time steps: ngspice's truncation-error control with a tight trtol puts them where the
    waveforms bend (the edges); max_step (a fraction of the run) only bounds the settle tails,
    except at the pin-capacitance point, whose input charge is integrated over the whole run."""
    c0 = corner(cn)
    vdd = c0["vdd"]
    netlist, _ = netlist_for(cell)
    files, runs, ctrl = {}, [], []
    pts = points or _points(cn)
    cells_arcs = arcs(cell)
    for k, arc in enumerate(cells_arcs):
        st = SET["steps"]["tristate" if arc["type"].startswith("three_state") else "combinational"]
        files[f"arc{k}.cir"] = f".options trtol={st['trtol']}\n" + _circuit(cell, arc, vdd, netlist, k)
        ctrl.append(f"source arc{k}.cir")
        apts = pts
        if arc["type"] == "capacitance":
            ci = SET["cap_slew_index"]
            apts = [p for p in pts if p[0] == ci and p[1] == 0]
        for i, j, s, load in apts:
            sched, stop = _schedule(arc, s, load, vdd)
            # the pin capacitance point: its input charge wants fine steps all along the run
            step = stop * (SET["steps"]["cap_point_max_step"] if (i, j) == (SET["cap_slew_index"], 0)
                           else st["max_step"])
            f = f"w{k}_{i}_{j}.txt"
            ctrl += ([f"alter CL = {load * 1e-12:.6g}"] if arc["type"] != "capacitance" else []) + [
                     f"alter @VP[pwl] = {_pwl(sched)}",
                     f"tran {step:.4g}n {stop:.6g}n 0 {step:.4g}n",
                     f"wrdata {f} v({'inp' if arc['type'] == 'capacitance' else 'out'}) i(VDD) i(VP) i(VSS)",
                     "destroy all"]
            runs.append((k, i, j, f))
        ctrl.append("remcirc")
    lines = [f"* characterization of {cell} at corner {cn}: {c0['lib']}, {vdd} V, {c0['temp']} C",
             f".lib cornerMOSlv.lib {c0['lib']}", f".temp {c0['temp']}",
             ".options reltol=1e-4 gmin=1e-15", ".control", "set wr_singlescale", "set wr_vecnames"]
    master = "\n".join(lines + ctrl + ["echo RES DONE 1", ".endc", ".end"]) + "\n"
    # the .lib/.temp/.options lines must be in every sourced circuit too
    head = "\n".join(lines[:4]) + "\n"
    files = {n: head + t for n, t in files.items()}
    return master, files, runs, cells_arcs


# ---------------------------------------------------------------- measurement
def _cross(t, v, level, after, rising):
    """First time after `after` where v crosses level in the given direction (interpolated)."""
    m = t >= after - 1e-6           # ns: the time point on the input's corner may read a hair early
    tt, vv = t[m], v[m]
    s = vv >= level if rising else vv <= level
    idx = np.nonzero(s[1:] & ~s[:-1])[0]
    if not len(idx):
        return None
    a = idx[0]
    return float(tt[a] + (level - vv[a]) * (tt[a + 1] - tt[a]) / (vv[a + 1] - vv[a]))


def _integ(t, y, a, b):
    m = (t >= a - 1e-6) & (t <= b + 1e-6)
    return float(np.trapezoid(y[m], t[m])) if m.sum() > 1 else 0.0


def measure(arc, wave, slew, load, vdd):
    """{edge: (delay, transition, energy)} in ns/pJ; edge 'rise'/'fall' of the output; and the
    input charge per input edge (pC) for pin capacitance."""
    t, vo, ivdd, ivp, ivss = wave
    t = t * 1e9
    r, h, t0 = _ramp(slew), _half(slew, load, arc["type"]), SET["t0"]
    lo, hi = 0.2 * vdd, 0.8 * vdd
    out = {}
    if arc["type"] == "capacitance":
        for n, start in enumerate((t0, t0 + h)):
            q = -_integ(t, ivp, start, start + h) * 1e-9 * 1e12
            out["qin_" + ("rise" if n == 0 else "fall")] = abs(q)
        return out
    if arc["type"] == "combinational":
        pos = arc["sense"] == "positive_unate"
        for n, start in enumerate((t0, t0 + h)):
            rising = pos == (n == 0)
            tin = start + r / 2
            t50 = _cross(t, vo, vdd / 2, start, rising)
            ta = _cross(t, vo, lo if rising else hi, start, rising)
            tb = _cross(t, vo, hi if rising else lo, start, rising)
            if None in (t50, ta, tb):
                return None
            e = -_integ(t, ivdd, start, start + h) * vdd * 1e-9 * 1e12     # pJ
            if rising:
                e -= load * vdd * vdd                       # load charge: switching, not internal
            q = -_integ(t, ivp, start, start + h) * 1e-9 * 1e12             # pC from the pin's source
            out["rise" if rising else "fall"] = (t50 - tin, tb - ta, e)
            out["qin_" + ("rise" if n == 0 else "fall")] = abs(q)
    elif arc["type"] == "three_state_enable":
        rising = arc["level"] == 1
        t50 = _cross(t, vo, vdd / 2, t0, rising)
        ta = _cross(t, vo, lo if rising else hi, t0, rising)
        tb = _cross(t, vo, hi if rising else lo, t0, rising)
        if None in (t50, ta, tb):
            return None
        out["rise" if rising else "fall"] = (t50 - (t0 + r / 2), tb - ta, None)
        out["qin_fall"] = abs(-_integ(t, ivp, t0, t0 + h) * 1e-9 * 1e12)     # TE_B falling
    else:
        # driven level before the edge; the output leaves it toward the pull (rise if it was low)
        v0 = float(np.interp(t0, t, vo))
        rising = arc["level"] == 0
        lvl = v0 + SET["disable_move"] * vdd * (1 if rising else -1)
        tm = _cross(t, vo, lvl, t0, rising)
        # transition: the driver's release, its current (from VDD when it drove high, into VSS
        # when low) falling from release[0] to release[1] of its value before the edge
        i_drv = np.abs(ivdd if arc["level"] == 1 else ivss)
        i0 = float(np.interp(t0, t, i_drv))
        ta = _cross(t, i_drv, SET["release"][0] * i0, t0, False)
        tb = _cross(t, i_drv, SET["release"][1] * i0, t0, False)
        if None in (tm, ta, tb):
            return None
        out["rise" if rising else "fall"] = (tm - (t0 + r / 2), tb - ta, None)
        out["qin_rise"] = abs(-_integ(t, ivp, t0, t0 + h) * 1e-9 * 1e12)     # TE_B rising
    return out


def _read(path: Path):
    a = np.loadtxt(path, skiprows=1)
    return a[:, 0], a[:, 1], a[:, 2], a[:, 3], a[:, 4]


# ---------------------------------------------------------------- run and collect
def simulate(pairs, points=None, tag="") -> dict:
    """Run one session per (cell, corner), all in one pool; {(cell, corner): raw result}."""
    jobs, meta = {}, {}
    # longest sessions first (arcs x devices; kit cells by their arcs alone), so that no core
    # idles at the end of the pool while one long session runs
    def cost(pair):
        c = C.get(pair[0])
        return -(len(arcs(pair[0])) * max(1, c.device_count()))
    for cell, cn in sorted(pairs, key=cost):
        name = f"char_{cn}_{cell}{tag}"
        master, files, runs, ars = deck(cell, cn, points)
        jobs[name] = (master, 1800, files)
        meta[name] = (cell, cn, runs, ars)
    res = run_many(jobs)
    out = {}
    for name, r in res.items():
        cell, cn, runs, ars = meta[name]
        vdd = corner(cn)["vdd"]
        if isinstance(r, SimError):
            raise CharError(f"characterization of {cell} at {cn} failed: {r}")
        d = BUILD / "sim" / name
        pts = {(i, j): (s, l) for i, j, s, l in (points or _points(cn))}
        arcs_out = [{**a, "tables": {}, "qin": {}} for a in ars]
        for k, i, j, f in runs:
            s, l = pts[(i, j)]
            m = measure(ars[k], _read(d / f), s, l, vdd)
            if m is None:
                a = ars[k]
                raise CharError(f"{cell} at {cn}: arc {a['pin']}->{a['out']} ({a['type']}, "
                                f"{a['sense']}) did not switch at slew {s} ns, load {l} pF "
                                f"(waveform build/sim/{name}/{f})")
            for key, val in m.items():
                if key.startswith("qin_"):
                    arcs_out[k]["qin"].setdefault(key[4:], {})[f"{i},{j}"] = val
                else:
                    arcs_out[k]["tables"].setdefault(key, {})[f"{i},{j}"] = val
        for f in d.glob("w*.txt"):
            f.unlink()
        out[(cell, cn)] = {"arcs": arcs_out, "source": netlist_for(cell)[1]}
    return out


def _stamp(cell, cn):
    """What a cached result depends on: the netlist, the settings and this module's code."""
    import hashlib
    h = hashlib.sha256()
    h.update(netlist_for(cell)[0].encode())
    h.update(json.dumps(SET, sort_keys=True).encode())
    h.update(Path(__file__).read_bytes())
    h.update(json.dumps(indices(cn)).encode())
    h.update(json.dumps(corner(cn), sort_keys=True).encode())
    return h.hexdigest()[:16]


def results_all(corners=None, cells=None) -> dict:
    """{corner: {cell: result}}, cached in build/char/<corner>/<cell>.json and rebuilt when its
    netlist, settings or this code change: one characterization per CI run, shared by
    `make views` and the tests (xdist-safe lock)."""
    corners = list(corners or SET["corners"])
    cells = list(cells or cmos_cells())
    CHAR.mkdir(parents=True, exist_ok=True)
    with open(CHAR / ".lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        out, todo = {cn: {} for cn in corners}, []
        for cn in corners:
            for c in cells:
                p = CHAR / cn / f"{c}.json"
                st = _stamp(c, cn)
                if p.exists():
                    r = json.loads(p.read_text())
                    if r.get("stamp") == st:
                        out[cn][c] = r
                        continue
                todo.append((c, cn, st))
        if todo:
            new = simulate([(c, cn) for c, cn, _ in todo])
            for c, cn, st in todo:
                r = dict(new[(c, cn)], stamp=st, cell=c, corner=cn)
                (CHAR / cn).mkdir(parents=True, exist_ok=True)
                (CHAR / cn / f"{c}.json").write_text(json.dumps(r, indent=0))
                out[cn][c] = r
    return out


def results(cn: str, cells=None) -> dict:
    return results_all([cn], cells)[cn]


def table(arc_res, key, idx, n_i, n_j):
    """A measured table (rows: slew index, columns: load index) as a numpy array."""
    t = arc_res["tables"][key]
    return np.array([[t[f"{i},{j}"][idx] for j in range(n_j)] for i in range(n_i)])


def main(argv=None):
    import argparse
    import time
    ap = argparse.ArgumentParser(description="NLDM characterization in ngspice")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corner", action="append")
    a = ap.parse_args(argv)
    t = time.time()
    r = results_all(a.corner, a.cells or None)
    print(f"{sum(len(v) for v in r.values())} cell corners in {time.time() - t:.1f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
