"""Truth-table benches: every input combination of every cell, one ngspice session per
corner and bench kind (static CMOS + tri-state DC, STSCL DC with the bias cell, keeper
transient). Results are cached per corner in build/truth/<corner>.json.
"""
from __future__ import annotations

import fcntl
import itertools
import json
from functools import lru_cache

from . import cells as C
from .composites import COMPOSITES
from .ngspice import header, run_many, corner, stscl_op, SimError
from .paths import BUILD

R_WEAK = "1meg"     # weak external source used to prove the high-impedance state


def _node(i, pin):
    return f"n{i}_{pin.lower()}"


def cmos_cells():
    lib = C.library()
    out = [c for c in lib.values() if c.kind in ("logic", "tristate")]
    return out + list(COMPOSITES.values())


def stscl_cells():
    return [c for c in C.library().values() if c.kind in ("stscl", "c2scl", "scl2c")] + [CHAIN]


# CMOS -> STSCL -> CMOS chain: romux_c2scl feeding romux_scl2c.
CHAIN = C.Cell("bench_c2scl_scl2c", "bench_c2scl_scl2c", "chain", None,
               ("A", "X", "VBN1", "VBN2", "VBP", "SLEEP", "VDD", "VSS"),
               {"A": "input", "X": "output", "VBN1": "bias", "VBN2": "bias", "VBP": "bias",
                "SLEEP": "input", "VDD": "power", "VSS": "ground"},
               {"X": "A"}, None, (), bench_text=(
                   ".SUBCKT bench_c2scl_scl2c A X VBN1 VBN2 VBP SLEEP VDD VSS\n"
                   "XC A xp xn VBN1 VBN2 VBP VDD VSS romux_c2scl\n"
                   "XS xp xn SLEEP X VBN1 VBN2 VDD VSS romux_scl2c\n.ENDS\n"))


def _states(cell, extra=()):
    names = cell.logical(cell.inputs) if cell.kind != "chain" else ["A"]
    # SLEEP of the STSCL cells is driven by the bench; a CMOS cell's SLEEP (the power-gated
    # driver) is an input of its truth table like any other
    names = [n for n in names if n != "SLEEP" or cell.kind in ("logic", "tristate")] + list(extra)
    return names, [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def _groups(cells, extra=lambda c: ()):
    """Cells grouped by their number of input states: a deck runs one op per state of its
    largest cell, so small cells are not solved 64 times beside a mux4."""
    g = {}
    for c in cells:
        g.setdefault(len(_states(c, extra(c))[1]), []).append(c)
    return g


CHUNK = 256    # states per deck: a mux8's 2048 states run as 8 decks in parallel
STSCL_CHUNK = 64   # an STSCL state costs ~0.25 s (schematic) to ~1 s (extracted R+C): an
                   # sclmux8's 2048 states as 32 decks; 256 of them extracted overran 600 s on a busy machine


def cmos_deck(cn, cells, ks=None):
    vdd = corner(cn)["vdd"]
    body = [header(cn, "CMOS truth tables")]
    body += [c.bench_text for c in cells if c.bench_text]
    body.append(f"VDD VDD 0 {vdd}")
    ctrl, plans = [], []
    for i, c in enumerate(cells):
        tri = c.kind == "tristate"
        names, states = _states(c, ("W",) if tri else ())
        conn = []
        for p in c.pins:
            d = c.dirs[p]
            conn.append("VDD" if d == "power" else "0" if d == "ground" else _node(i, p))
        body.append(f"X{i} {' '.join(conn)} {c.name}")
        for p in c.inputs:
            body.append(f"V{i}_{p} {_node(i, p)} 0 0")
        if tri:
            out = c.outputs[0]
            body.append(f"R{i}w {_node(i, out)} {_node(i, 'w')} {R_WEAK}")
            body.append(f"V{i}_W {_node(i, 'w')} 0 0")
        plans.append((i, c, states))
    nmax = max(len(s) for _, _, s in plans)
    for k in (ks if ks is not None else range(nmax)):
        for i, c, states in plans:
            st = states[k % len(states)]
            for pin, v in st.items():
                ctrl.append(f"alter V{i}_{pin} = {vdd if v else 0}")
        ctrl.append("op")
        for i, c, states in plans:
            if k < len(states):
                for o in c.outputs:
                    ctrl.append(f"echo RES {k}:{i}:{o} $&{_node(i, o)}")
    body.append(".control\n" + "\n".join(ctrl) + "\necho RES DONE 1\n.endc\n.end\n")
    return "\n".join(body), plans


def keeper_deck(cn):
    """Keeper hold: drive Z high, release both drivers for 1 us, drive low, release again."""
    vdd = corner(cn)["vdd"]
    pw = lambda pts: "PWL(" + " ".join(f"{t} {v * vdd}" for t, v in pts) + ")"
    d = [header(cn, "keeper hold", kit_cells=False), f"VDD VDD 0 {vdd}",
         f"VA0 a0 0 {pw([(0, 1), (1.5e-6, 1), (1.501e-6, 0)])}",
         "VA1 a1 0 0",
         f"VE0 e0 0 {pw([(0, 0), (100e-9, 0), (101e-9, 1)])}",
         f"VE1 e1 0 {pw([(0, 1), (1.1e-6, 1), (1.101e-6, 0), (1.2e-6, 0), (1.201e-6, 1)])}",
         "XD0 a0 e0 z VDD 0 romux_tbufn_1", "XD1 a1 e1 z VDD 0 romux_tbufn_1",
         "XK z VDD 0 romux_keeper_1",
         ".control", "tran 1n 2.3u",
         "meas tran zh find v(z) at=1.05u", "meas tran zl find v(z) at=2.25u",
         "meas tran zmin min v(z) from=0.2u to=1.05u", "meas tran zmax max v(z) from=1.3u to=2.25u",
         "echo RES zh $&zh", "echo RES zl $&zl", "echo RES zmin $&zmin", "echo RES zmax $&zmax",
         "echo RES DONE 1", ".endc", ".end"]
    return "\n".join(d) + "\n"


def stscl_deck(cn, cells, ks=None):
    c0 = corner(cn)
    vdd, op = c0["vdd"], stscl_op()
    lo = vdd - op["v_sw"]
    body = [header(cn, "STSCL truth tables", kit_cells=False)]
    body += [c.bench_text for c in cells if c.bench_text]
    body += [f"VDD VDD 0 {vdd}", f"IREF VDD iref {op['i_tail']}", f"VSW vsw 0 {lo}",
             "VSL sleep 0 0", "XB iref vsw sleep VBN1 VBN2 VBP VDD 0 romux_sclbias"]
    plans, ctrl = [], []
    for i, c in enumerate(cells):
        names, states = _states(c)
        conn = []
        for p in c.pins:
            d = c.dirs[p]
            conn.append("VDD" if d == "power" else f"g{i}" if d == "ground" else
                        p if d == "bias" else "sleep" if p == "SLEEP" else _node(i, p))
        body.append(f"X{i} {' '.join(conn)} {c.name}")
        body.append(f"VG{i} g{i} 0 0")
        for p in c.inputs:
            if p != "SLEEP":
                body.append(f"V{i}_{p} {_node(i, p)} 0 {vdd}")
        plans.append((i, c, states))
    nmax = max(len(s) for _, _, s in plans)
    for k in (ks if ks is not None else range(nmax)):
        for i, c, states in plans:
            st = states[k % len(states)]
            for p in c.inputs:
                if p == "SLEEP":
                    continue
                base = p[:-2] if p.endswith(("_P", "_N")) else p
                v = st[base]
                if p.endswith("_P"):
                    val = vdd if v else lo
                elif p.endswith("_N"):
                    val = lo if v else vdd
                else:
                    val = vdd if v else 0
                ctrl.append(f"alter V{i}_{p} = {val}")
        ctrl.append("op")
        for i, c, states in plans:
            if k < len(states):
                for o in c.outputs:
                    ctrl.append(f"echo RES {k}:{i}:{o} $&{_node(i, o)}")
                ctrl.append(f"let t{i} = -i(VG{i})")
                ctrl.append(f"echo RES {k}:{i}:ITAIL $&t{i}")
    ctrl += ["echo RES VBP $&vbp", "echo RES VBN1 $&vbn1", "echo RES VBN2 $&vbn2",
             f"alter VSL = {vdd}", "alter IREF = 0", "op"]
    for i, c, _ in plans:
        ctrl += [f"let s{i} = -i(VG{i})", f"echo RES sleep:{i}:ITAIL $&s{i}"]
    ctrl += ["echo RES sleep:VBN1 $&vbn1", "echo RES sleep:VBN2 $&vbn2"]
    body.append(".control\n" + "\n".join(ctrl) + "\necho RES DONE 1\n.endc\n.end\n")
    return "\n".join(body), plans


def _collect(res, plans, kind, vdd, lo=None):
    out = {}
    for i, c, states in plans:
        rows = []
        for k, st in enumerate(states):
            if f"{k}:{i}:{c.outputs[0]}" not in res:     # solved by another chunk's deck
                rows.append({"state": st, "meas": None})
                continue
            meas = {o: res[f"{k}:{i}:{o}"] for o in c.outputs}
            if kind == "stscl":
                meas["ITAIL"] = res[f"{k}:{i}:ITAIL"]
            rows.append({"state": st, "meas": meas})
        out[c.name] = {"kind": c.kind, "rows": rows}
        if kind == "stscl":
            out[c.name]["sleep_itail"] = res[f"sleep:{i}:ITAIL"]
    return out


def clear_cache():
    for p in (BUILD / "truth").glob("*.json"):
        p.unlink()


@lru_cache(maxsize=None)
def results(cn: str) -> dict:
    """All truth-table results of one corner. Computed once per run: the first process to ask
    holds a lock and simulates, the others read its build/truth/<corner>.json."""
    p = BUILD / "truth" / f"{cn}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    with open(p.with_suffix(".lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if p.exists():
            return json.loads(p.read_text())
        out = _simulate(cn)
        p.write_text(json.dumps(out, indent=1, default=str))
        return out


def cmos_decks(cn, cells, pre):
    """{job name: (deck, plan)} of the CMOS truth tables of `cells`: one deck per group of cells
    with the same number of states, a group of more than CHUNK states split into decks of
    CHUNK states each (every state still solved; _merge joins the chunks' rows)."""
    out = {}
    for n, group in _groups(cells, lambda c: ("W",) if c.kind == "tristate" else ()).items():
        if n <= CHUNK:
            out[f"{pre}{n}_{cn}"] = cmos_deck(cn, group)
            continue
        for k0 in range(0, n, CHUNK):
            out[f"{pre}{n}_{k0}_{cn}"] = cmos_deck(cn, group, range(k0, k0 + CHUNK))
    return out


def stscl_decks(cn, cells, pre):
    """{job name: (deck, plan)} of the STSCL truth tables of `cells`, split as cmos_decks: a
    group of more than STSCL_CHUNK states in decks of STSCL_CHUNK states (an sclmux8's 2048
    sequential operating points in one deck overran the 600 s deck timeout)."""
    out = {}
    for n, group in _groups(cells).items():
        if n <= STSCL_CHUNK:
            out[f"{pre}{n}_{cn}"] = stscl_deck(cn, group)
            continue
        for k0 in range(0, n, STSCL_CHUNK):
            out[f"{pre}{n}_{k0}_{cn}"] = stscl_deck(cn, group, range(k0, k0 + STSCL_CHUNK))
    return out


def _merge(into: dict, got: dict):
    """Add one deck's collected cells to `into`; a chunk of a large group keeps the rows it solved."""
    for cell, v in got.items():
        if cell in into:
            if "rows" not in into[cell]:      # another chunk failed: its error stands
                continue
            for row, new in zip(into[cell]["rows"], v["rows"]):
                if new["meas"] is not None:
                    row["meas"] = new["meas"]
        else:
            into[cell] = v


def _simulate(cn: str) -> dict:
    vdd = corner(cn)["vdd"]
    jobs, plans = {f"keeper_{cn}": keeper_deck(cn)}, {}
    for name, (deck, plan) in cmos_decks(cn, cmos_cells(), "truth_cmos").items():
        jobs[name], plans[name] = deck, plan
    for name, (deck, plan) in stscl_decks(cn, stscl_cells(), "truth_stscl").items():
        jobs[name], plans[name] = deck, plan
    runs = run_many(jobs)
    out = {"corner": cn, "vdd": vdd, "v_sw": stscl_op()["v_sw"], "errors": {},
           "cmos": {}, "stscl": {}}
    for name, plan in plans.items():
        part = "stscl" if "stscl" in name else "cmos"
        r = runs[name]
        if isinstance(r, SimError):
            out["errors"][part] = out["errors"].get(part, "") + str(r) + "\n"
            continue
        _merge(out[part], _collect(r, plan, part, vdd))
        if part == "stscl":
            out["bias"] = {k: r[k] for k in ("VBP", "VBN1", "VBN2", "sleep:VBN1", "sleep:VBN2")}
    r = runs[f"keeper_{cn}"]
    out["keeper"] = str(r) if isinstance(r, SimError) else r
    return out
