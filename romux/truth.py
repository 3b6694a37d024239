"""Truth-table benches: every input combination of every cell, one ngspice session per
corner, bench kind (static CMOS + tri-state DC, STSCL DC with the bias cell, keeper
transient) and number of input states; the DC benches sweep the states (romux/sweep.py).
Results are cached per corner in build/truth/<corner>.json.
"""
from __future__ import annotations

import fcntl
import json
from functools import lru_cache

from . import cells as C
from . import sweep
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
    return names, sweep.names_states(names)


def _groups(cells, extra=lambda c: ()):
    """Cells grouped by their number of input states: a deck runs one op per state of its
    largest cell, so small cells are not solved 64 times beside a mux4."""
    g = {}
    for c in cells:
        g.setdefault(len(_states(c, extra(c))[1]), []).append(c)
    return g


def cmos_deck(cn, cells):
    """One DC sweep (romux/sweep.py) over the states of `cells` (all with as many states)."""
    vdd = corner(cn)["vdd"]
    body = [header(cn, "CMOS truth tables"), sweep.index_source()]
    body += [c.bench_text for c in cells if c.bench_text]
    body.append(f"VDD VDD 0 {vdd}")
    plans, reads = [], []
    for i, c in enumerate(cells):
        tri = c.kind == "tristate"
        names, states = _states(c, ("W",) if tri else ())
        conn = []
        for p in c.pins:
            d = c.dirs[p]
            conn.append("VDD" if d == "power" else "0" if d == "ground" else _node(i, p))
        body.append(f"X{i} {' '.join(conn)} {c.name}")
        for p in c.inputs:
            body += sweep.source(f"V{i}_{p}", _node(i, p), names, p, 0, vdd)
        if tri:
            out = c.outputs[0]
            body.append(f"R{i}w {_node(i, out)} {_node(i, 'w')} {R_WEAK}")
            body += sweep.source(f"V{i}_W", _node(i, "w"), names, "W", 0, vdd)
        reads += [(i, o, f"v({_node(i, o)})") for o in c.outputs]
        plans.append((i, c, states))
    ctrl = sweep.control(max(len(s) for _, _, s in plans), reads)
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


BIAS = ("VBN1", "VBN2", "VBP")


def _hold_bias(tag=""):
    """Solve the circuit, then hold each gate bias line at the bias cell's output, echoed as
    RES <tag><line> (in the operating point's plot: a later sweep's plot does not see it)."""
    out = ["op"]
    for b in BIAS:
        out += [f"let h = v({b.lower()[1:]})", f"alter VH{b} = $&h", f"echo RES {tag}{b} $&h"]
    return out


def stscl_deck(cn, cells):
    c0 = corner(cn)
    vdd, op = c0["vdd"], stscl_op()
    lo = vdd - op["v_sw"]
    body = [header(cn, "STSCL truth tables", kit_cells=False)]
    body += [c.bench_text for c in cells if c.bench_text]
    # the bias cell's outputs (bn1 bn2 bp) reach the gates' bias pins through ideal sources set
    # to them by an operating point of the bias cell alone: the gates draw gate leakage only from
    # these lines, and the bias loop, solved once, no longer re-converges at every state (Newton
    # took about twice the iterations with the loop in every point)
    body += [f"VDD VDD 0 {vdd}", f"IREF VDD iref {op['i_tail']}", f"VSW vsw 0 {lo}",
             "VSL sleep 0 0", "XB iref vsw sleep bn1 bn2 bp VDD 0 romux_sclbias",
             *(f"VH{b} {b} 0 0" for b in BIAS), sweep.index_source()]
    plans, reads = [], []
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
            if p == "SLEEP":
                continue
            body += sweep.source(f"V{i}_{p}", _node(i, p), names, C.base(p), *C.levels(p, vdd, lo))
        reads += [(i, o, f"v({_node(i, o)})") for o in c.outputs]
        reads.append((i, "ITAIL", f"-i(VG{i})"))
        plans.append((i, c, states))
    ctrl = _hold_bias() + sweep.control(max(len(s) for _, _, s in plans), reads)
    ctrl += [f"alter VSL = {vdd}", "alter IREF = 0"] + _hold_bias("sleep:") + ["op"]
    for i, c, _ in plans:
        ctrl += [f"let s{i} = -i(VG{i})", f"echo RES sleep:{i}:ITAIL $&s{i}"]
    body.append(".control\n" + "\n".join(ctrl) + "\necho RES DONE 1\n.endc\n.end\n")
    return "\n".join(body), plans


def _collect(res, plans, kind, vdd, lo=None):
    out = {}
    for i, c, states in plans:
        rows = []
        for st in states:
            k = sweep.index(list(st), st)          # the state's sweep point
            meas = {o: res[f"{i}.{k}:{o}"] for o in c.outputs}
            if kind == "stscl":
                meas["ITAIL"] = res[f"{i}.{k}:ITAIL"]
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
    """{job name: (deck, plan)} of the CMOS truth tables of `cells`: the decks (sweep.batches)
    of each group of cells with the same number of states."""
    groups = _groups(cells, lambda c: ("W",) if c.kind == "tristate" else ())
    return {f"{pre}{n}_{j}_{cn}": cmos_deck(cn, group) for n, j, group in sweep.batches(groups)}


def stscl_decks(cn, cells, pre):
    """{job name: (deck, plan)} of the STSCL truth tables of `cells` (each deck with its own
    bias cell), split as cmos_decks."""
    return {f"{pre}{n}_{j}_{cn}": stscl_deck(cn, group) for n, j, group in sweep.batches(_groups(cells))}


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
        out[part].update(_collect(r, plan, part, vdd))
        if part == "stscl":
            out["bias"] = {k: r[k] for k in ("VBP", "VBN1", "VBN2", "sleep:VBN1", "sleep:VBN2")}
    r = runs[f"keeper_{cn}"]
    out["keeper"] = str(r) if isinstance(r, SimError) else r
    return out
