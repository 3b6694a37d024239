"""Extracted truth tables: every laid cell's Magic R+C netlist (romux/extract.py) through every
input combination in ngspice, judged against the Verilog model (views/verilog/romux.v)
simulated by iverilog on the same vectors.

The decks are the schematic truth benches of romux/truth.py (same sources, same weak-source
proof of high impedance, same bias arrangement), with the schematic subcircuits of the laid
cells replaced by their extracted netlists; cells that are not laid (e.g. the bias cell
before its layout exists) stay schematic. One ngspice session per corner and group of cells
with the same number of input states.

Expected values: a Verilog testbench instantiates every cell, applies each state in turn and
prints the outputs. A tri-state output has a weak (weak0/weak1) source W beside it in the
testbench, as the 1 MOhm source in the SPICE bench: where the model says Z, the expected value
is W, so the measured output must follow the weak source (high impedance), and where the model
drives, the measured output must not.

Cells without logic get a stated DC test:
- keeper (kind keeper), for L = 0 and 1: Z is set to L by a strong driver (R_FORCE), released
  with R_HOLD (10 MOhm) to the opposite rail; after 1 us, when the node has long settled, Z is
  within 10% of L (it holds). Then R_OVERRIDE (10 kOhm) to the opposite rail is switched in;
  after another 1 us Z is within 10% of that rail (a driver of that strength overrides it).
- bias cell (kind bias): with I_tail into IREF and VSW = VDD - V_SW, VBN1, VBN2 and VBP are
  within BIAS_TOL of the schematic cell's values, and SLEEP high pulls VBN1 and VBN2 below
  10 mV.
"""
from __future__ import annotations

import fcntl
import hashlib
import itertools
import json
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

from . import cells as C
from . import extract as X
from . import layout
from . import truth
from .checks import CMOS_MARGIN, SWING_MIN
from .ngspice import corner, header, run_many, stscl_op, SimError
from .paths import BUILD
from .verilog import OUT as VERILOG

KINDS_CMOS = ("logic", "tristate")
KINDS_STSCL = ("stscl", "c2scl", "scl2c")
R_HOLD = "10meg"       # keeper test: leakage-like load to the opposite rail while it holds
R_OVERRIDE = "10k"     # keeper test: a driver about as strong as a minimum tri-state
R_FORCE = 100          # Ohm, the strong driver that sets the level first
T_FORCE, T_HOLD, T_END = 20e-9, 1e-6, 2e-6   # s, release, hold read-out, override read-out
BIAS_TOL = 0.02        # [spec: ci extracted] V, extracted bias voltages against the schematic cell's
SLEEP_BIAS_MAX = 0.01  # [spec: ci extracted] V, VBN1/VBN2 in standby


class ExtractedError(RuntimeError):
    pass


def cells() -> list[str]:
    """Laid cells with a schematic: the cells this bench covers."""
    return layout.lvs_cells()


def _cell(name):
    c = C.get(name)
    if c.kind not in KINDS_CMOS + KINDS_STSCL + ("keeper", "bias"):
        raise ExtractedError(f"{name}: kind {c.kind!r} has no extracted bench")
    return c


# ------------------------------------------------------------------ netlists
def includes(netlists: dict) -> str:
    """Include lines for a deck: the extracted netlists given, and the schematic subcircuit of
    every other romux cell (so the bench finds e.g. the bias cell while it is not laid)."""
    d = BUILD / "extracted" / "schematic_rest"
    d.mkdir(parents=True, exist_ok=True)
    rest = "".join(C.subckt(c, "spice") for c in C.romux_cells() if c.name not in netlists)
    key = hashlib.sha1(rest.encode()).hexdigest()[:12]
    p = d / f"rest_{key}.spice"
    if not p.exists():
        p.write_text("* romux schematic subcircuits of the cells not extracted\n" + rest)
    return "\n".join([f".include {p}"] + [f".include {n}" for n in netlists.values()])


def _swap_header(deck: str, cn: str, inc: str, kit_cells: bool) -> str:
    sch = header(cn, "", kit_cells=kit_cells).splitlines()[2]
    if not sch.startswith(".include"):
        raise ExtractedError(f"unexpected bench header line {sch!r}")
    if sch not in deck:
        raise ExtractedError("bench deck lacks the schematic include it should replace")
    return deck.replace(sch, inc, 1)


# ------------------------------------------------------------------ Verilog expectation
def _vstates(c):
    names, states = truth._states(c, ("W",) if c.kind == "tristate" else ())
    return states


def verilog_expect(names: list[str], model: Path = VERILOG) -> dict:
    """{cell: [{output pin: '0'|'1'|'x'|'z'} per state in truth._states order]} from iverilog."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ExtractedError("iverilog is not on PATH (install Icarus Verilog)")
    if not model.exists():
        raise ExtractedError(f"the Verilog model {model} is missing (make verilog)")
    tb = ["`timescale 1ns/1ps", "module tb;"]
    body = []
    for i, n in enumerate(names):
        c = _cell(n)
        states = _vstates(c)
        conn = []
        for p in c.pins:
            d = c.dirs[p]
            if d in ("input",):
                tb.append(f"  reg i{i}_{p} = 0;")
            elif d in ("output", "inout"):
                tb.append(f"  wire o{i}_{p};")
            conn.append(f".{p}({'i' if d == 'input' else 'o' if d in ('output', 'inout') else 'n'}{i}_{p})")
            if d not in ("input", "output", "inout"):
                tb.append(f"  wire n{i}_{p};")
        tb.append(f"  {n} u{i} ({', '.join(conn)});")
        if c.kind == "tristate":
            tb.append(f"  reg w{i} = 0;")
            tb.append(f"  assign (weak0, weak1) o{i}_{c.outputs[0]} = w{i};")
        for k, st in enumerate(states):
            for name, v in st.items():
                if name == "W":
                    body.append(f"    w{i} = {v};")
                    continue
                for p in c.inputs:
                    if C.base(p) == name:
                        body.append(f"    i{i}_{p} = {1 - v if p.endswith('_N') else v};")
            body.append("    #1;")
            for o in c.outputs:
                body.append(f'    $display("RES {n} {k} {o} %b", o{i}_{o});')
    tb += ["  initial begin"] + body + ["    $finish;", "  end", "endmodule"]
    d = BUILD / "extracted" / "verilog"
    d.mkdir(parents=True, exist_ok=True)
    key = hashlib.sha1(("\n".join(tb) + model.read_text()).encode()).hexdigest()[:12]
    (d / f"tb_{key}.v").write_text("\n".join(tb) + "\n")
    p = subprocess.run(["iverilog", "-o", str(d / f"tb_{key}.vvp"), str(model), str(d / f"tb_{key}.v")],
                       capture_output=True, text=True)
    if p.returncode:
        raise ExtractedError(f"iverilog failed on {model}:\n{p.stdout}{p.stderr}")
    p = subprocess.run(["vvp", "-n", str(d / f"tb_{key}.vvp")], capture_output=True, text=True)
    out = {n: [dict() for _ in _vstates(_cell(n))] for n in names}
    for line in p.stdout.splitlines():
        if line.startswith("RES "):
            _, n, k, o, v = line.split()
            out[n][int(k)][o] = v
    for n in names:
        if not all(out[n]) :
            raise ExtractedError(f"the Verilog testbench printed no outputs for {n}:\n{p.stdout}{p.stderr}")
    return out


# ------------------------------------------------------------------ decks
def keeper_deck(cn, cell):
    """Per level L: Z forced to L through R_FORCE until T_FORCE, released with R_HOLD to the
    opposite rail (read at T_HOLD), then R_OVERRIDE to the opposite rail closed (read at T_END)."""
    vdd = corner(cn)["vdd"]
    ctrl = [f"tran 1n {T_END}"]
    lines = [f"VDD VDD 0 {vdd}", f".model swk sw vt={vdd / 2} vh=0 ron={R_FORCE} roff=1e15",
             f"VF f 0 PWL(0 {vdd} {T_FORCE} {vdd} {T_FORCE + 1e-9} 0)",
             f"VO ov 0 PWL(0 0 {T_HOLD} 0 {T_HOLD + 1e-9} {vdd})"]
    for lv in (0, 1):
        conn = " ".join("VDD" if cell.dirs[p] == "power" else "0" if cell.dirs[p] == "ground"
                        else f"z{lv}" for p in cell.pins)
        other = "0" if lv else "VDD"
        lines += [f"X{lv} {conn} {cell.name}",
                  f"SF{lv} z{lv} {'VDD' if lv else '0'} f 0 swk",
                  f"RH{lv} z{lv} {other} {R_HOLD}",
                  f"RO{lv} z{lv} o{lv} {R_OVERRIDE}", f"SO{lv} o{lv} {other} ov 0 swk"]
        ctrl += [f"meas tran h{lv} find v(z{lv}) at={T_HOLD}", f"meas tran v{lv} find v(z{lv}) at={T_END}",
                 f"echo RES {lv}:hold $&h{lv}", f"echo RES {lv}:override $&v{lv}"]
    return lines, ctrl, None


def bias_deck(cn, cell):
    vdd, op = corner(cn)["vdd"], stscl_op()
    lines = [f"VDD VDD 0 {vdd}", f"IREF VDD iref {op['i_tail']}", f"VSW vsw 0 {vdd - op['v_sw']}",
             "VSL sleep 0 0", f"XB iref vsw sleep vbn1 vbn2 vbp VDD 0 {cell.name}"]
    if list(cell.pins) != ["IREF", "VSW", "SLEEP", "VBN1", "VBN2", "VBP", "VDD", "VSS"]:
        raise ExtractedError(f"{cell.name}: the bias bench expects pins IREF VSW SLEEP VBN1 VBN2 VBP VDD VSS")
    ctrl = ["op", "echo RES VBN1 $&vbn1", "echo RES VBN2 $&vbn2", "echo RES VBP $&vbp",
            f"alter VSL = {vdd}", "alter IREF = 0", "op",
            "echo RES sleep:VBN1 $&vbn1", "echo RES sleep:VBN2 $&vbn2"]
    return lines, ctrl


def _wrap(cn, title, inc, lines, ctrl, kit_cells=False):
    h = header(cn, title, kit_cells=kit_cells)
    sch = h.splitlines()[2]
    return (h.replace(sch, inc, 1) + "\n".join(lines) + "\n.control\n" + "\n".join(ctrl)
            + "\necho RES DONE 1\n.endc\n.end\n")


def _key(cn, netlists, tag):
    h = hashlib.sha256(f"{cn}|{tag}".encode())
    for n, p in sorted(netlists.items()):
        h.update(n.encode())
        h.update(Path(p).read_bytes())
    h.update(Path(__file__).read_bytes())
    h.update(Path(truth.__file__).read_bytes())
    return h.hexdigest()[:16]


def simulate(cn: str, netlists: dict, names: list[str] | None = None, tag: str = "") -> dict:
    """Run the benches of `names` (default: every cell in netlists) at corner cn with the given
    extracted netlists ({cell: path}); returns the raw measurements per cell."""
    names = names or list(netlists)
    inc = includes(netlists)
    objs = [_cell(n) for n in names]
    cm = [c for c in objs if c.kind in KINDS_CMOS]
    sc = [c for c in objs if c.kind in KINDS_STSCL]
    jobs, plans = {}, {}
    pre = f"ext{tag}_{cn}"
    for name, (deck, plan) in (truth.cmos_decks(cn, cm, f"{pre}_cmos") if cm else {}).items():
        jobs[name], plans[name] = _swap_header(deck, cn, inc, True), ("cmos", plan)
    for name, (deck, plan) in (truth.stscl_decks(cn, sc, f"{pre}_stscl") if sc else {}).items():
        jobs[name], plans[name] = _swap_header(deck, cn, inc, False), ("stscl", plan)
    other = {}
    for c in objs:
        if c.kind == "keeper":
            lines, ctrl, cases = keeper_deck(cn, c)
            jobs[f"{pre}_{c.name}"] = _wrap(cn, "keeper hold", inc, lines, ctrl)
            other[f"{pre}_{c.name}"] = c
        elif c.kind == "bias":
            lines, ctrl = bias_deck(cn, c)
            jobs[f"{pre}_{c.name}"] = _wrap(cn, "bias DC", inc, lines, ctrl)
            other[f"{pre}_{c.name}"] = c
            # the schematic reference of the same bench
            jobs[f"{pre}_{c.name}_sch"] = _wrap(cn, "bias DC, schematic", includes({}), lines, ctrl)
    runs = run_many(jobs)
    out = {"corner": cn, "vdd": corner(cn)["vdd"], "v_sw": stscl_op()["v_sw"], "cells": {}}
    for job, (part, plan) in plans.items():
        r = runs[job]
        if isinstance(r, SimError):
            for _, c, _s in plan:
                out["cells"][c.name] = {"error": str(r)}
            continue
        out["cells"].update(truth._collect(r, plan, part, out["vdd"]))
    for job, c in other.items():
        r = runs[job]
        if isinstance(r, SimError):
            out["cells"][c.name] = {"error": str(r)}
        elif c.kind == "keeper":
            out["cells"][c.name] = {"kind": "keeper", "dc": {k: v for k, v in r.items() if ":" in k}}
        else:
            s = runs[job + "_sch"]
            if isinstance(s, SimError):
                out["cells"][c.name] = {"error": "schematic reference: " + str(s)}
            else:
                out["cells"][c.name] = {"kind": "bias", "dc": {k: v for k, v in r.items() if k != "DONE"},
                                        "schematic": {k: v for k, v in s.items() if k != "DONE"}}
    return out


@lru_cache(maxsize=None)
def results(cn: str) -> dict:
    """Extracted benches of every laid cell at corner cn, with the Verilog expectation; cached
    in build/extracted/<cn>.json by the content of the extracted netlists and the model."""
    layout.build_once()
    names = cells()
    nets = X.extract_all(names)
    key = _key(cn, nets, VERILOG.read_text() if VERILOG.exists() else "")
    p = BUILD / "extracted" / f"{cn}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    with open(p.with_suffix(".lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if p.exists():
            d = json.loads(p.read_text())
            if d.get("key") == key:
                return d
        d = simulate(cn, {n: str(v) for n, v in nets.items()}, names)
        logic = [n for n in names if C.get(n).kind in KINDS_CMOS + KINDS_STSCL]
        d["expect"] = verilog_expect(logic) if logic else {}
        d["key"] = key
        p.write_text(json.dumps(d, indent=1))
        return d


# ------------------------------------------------------------------ judgement
def failures(name: str, res: dict, expect: dict | None = None) -> list[str]:
    """Why cell `name` fails its extracted test at this corner ([] when it passes)."""
    c = _cell(name)
    r = res["cells"].get(name)
    if r is None:
        return [f"{name}: not simulated"]
    if "error" in r:
        return [f"{name}: simulation failed: {r['error']}"]
    vdd, v_sw = res["vdd"], res["v_sw"]
    bad = []
    if c.kind == "keeper":
        for lv in (0, 1):
            hold, over = r["dc"][f"{lv}:hold"], r["dc"][f"{lv}:override"]
            if abs(hold - lv * vdd) > CMOS_MARGIN * vdd:
                bad.append(f"{name}: started at {lv}, Z={hold:.3f} V with {R_HOLD} to the other rail (does not hold)")
            if abs(over - (1 - lv) * vdd) > CMOS_MARGIN * vdd:
                bad.append(f"{name}: started at {lv}, Z={over:.3f} V through {R_OVERRIDE} to the other rail (not overridden)")
        return bad
    if c.kind == "bias":
        for k in ("VBN1", "VBN2", "VBP"):
            e, s = r["dc"][k], r["schematic"][k]
            if abs(e - s) > BIAS_TOL:
                bad.append(f"{name}: {k}={e:.4f} V extracted vs {s:.4f} V schematic (tolerance {BIAS_TOL} V)")
        for k in ("VBN1", "VBN2"):
            if r["dc"][f"sleep:{k}"] > SLEEP_BIAS_MAX:
                bad.append(f"{name}: SLEEP high leaves {k} at {r['dc'][f'sleep:{k}']:.4f} V")
        return bad
    exp = (expect if expect is not None else res["expect"]).get(name)
    if exp is None:
        return [f"{name}: no Verilog expectation"]
    rows = r["rows"]
    if len(rows) != len(exp):
        return [f"{name}: {len(rows)} simulated states, {len(exp)} from the Verilog model"]
    for row, ev in zip(rows, exp):
        m = row["meas"]
        st = " ".join(f"{k}={v}" for k, v in row["state"].items())
        for o in c.logical(c.outputs):
            if f"{o}_P" in m:
                e = ev.get(f"{o}_P")
                if e not in ("0", "1") or ev.get(f"{o}_N") != ("1" if e == "0" else "0"):
                    bad.append(f"{name} {st}: model gives {o}_P={e} {o}_N={ev.get(f'{o}_N')}")
                    continue
                diff = m[f"{o}_P"] - m[f"{o}_N"]
                if (diff > 0) != (e == "1") or abs(diff) < SWING_MIN * v_sw:
                    bad.append(f"{name} {st}: {o}_P-{o}_N={diff * 1e3:.1f} mV, model {o}={e} "
                               f"needs {'+' if e == '1' else '-'}{SWING_MIN * v_sw * 1e3:.0f} mV or more")
            else:
                e = ev.get(o)
                if e not in ("0", "1"):
                    bad.append(f"{name} {st}: model gives {o}={e}")
                    continue
                if abs(m[o] - int(e) * vdd) > CMOS_MARGIN * vdd:
                    what = " (high impedance: must follow the weak source)" if \
                        c.kind == "tristate" and not c.enabled({k: v for k, v in row["state"].items()}) else ""
                    bad.append(f"{name} {st}: {o}={m[o]:.4f} V, model {o}={e}{what}")
    return bad


def main(argv=None) -> int:
    import sys
    argv = argv if argv is not None else sys.argv[1:]
    bad = 0
    for cn in argv or ["typ", "slow"]:
        r = results(cn)
        for n in cells():
            f = failures(n, r)
            print(f"extracted {n} {cn}: {'pass' if not f else 'FAIL'}")
            for line in f:
                print("  " + line)
            bad |= bool(f)
    return bad


if __name__ == "__main__":
    raise SystemExit(main())
