"""Liberty of the laid CMOS cells at the kit's three corners (views/lib/romux_<corner>.lib).

Written with liberty-parser's Group/Attribute model (never by string concatenation); every
measured number printed at `digits` significant digits (tech/characterize.yaml), so a
regeneration from the same characterization is byte-identical.

- library header, units, thresholds, operating conditions, wire loads and table templates:
  copied from the kit's Liberty of the same corner (tables compare point for point);
- per cell: area from the LEF SIZE, function from the cell record (cells/<fam>/<fam>.yaml) as
  a minimal sum of products, `when` leakage_power per input state and cell_leakage_power (their
  mean) from romux/leak.py, pin capacitance rise/fall, NLDM delay/transition tables and
  internal_power from romux/characterize.py; tri-state outputs `three_state` with
  three_state_enable/disable arcs from TE_B; the keeper's pin inout with driver_type bus_hold.

STSCL cells have LEF only (no Liberty) for now.

    python -m romux.liberty [--corner typ ...] [--out-dir views/lib]
"""
from __future__ import annotations

import copy
import itertools
import re
from pathlib import Path

import numpy as np
import sympy
from liberty.boolean_functions import format_boolean_function, parse_boolean_function
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from . import cells as C
from . import characterize as K
from . import leak
from .ngspice import corner
from .paths import ROOT

LIB_DIR = ROOT / "views" / "lib"
DIGITS = K.SET["digits"]
SKIP_HEADER = {"comment", "date", "revision", "default_wire_load", "default_wire_load_selection"}
SKIP_GROUPS = {"cell", "wire_load", "wire_load_selection"}   # wire-load models are not the cells' data


class LibertyError(RuntimeError):
    pass


def lib_name(cn: str) -> str:
    return f"romux_{K.SET['corners'][cn]}"


def lib_path(cn: str, out_dir: Path = LIB_DIR) -> Path:
    return Path(out_dir) / f"{lib_name(cn)}.lib"


def num(v: float) -> str:
    """A number at the library's fixed significant digits (no exponent for ordinary sizes)."""
    if v is None or not np.isfinite(v):
        raise LibertyError(f"non-finite value {v!r} to be written")
    s = f"{float(v):.{DIGITS}g}"
    return "0" if s in ("-0", "0") else s


def _array(a) -> list:
    a = np.atleast_2d(np.asarray(a, dtype=float))
    return [EscapedString(", ".join(num(v) for v in row)) for row in a]


def _index(vals) -> list:
    return [EscapedString(", ".join(num(v) for v in vals))]


# ---------------------------------------------------------------- function from the record
def function_expr(cell, out: str):
    """The record's function of `out` as a sympy minimal sum of products."""
    ins = [p for p in cell.inputs if not (cell.kind == "tristate" and p == "TE_B")]
    syms = sympy.symbols(ins)
    ones = []
    for bits in itertools.product((0, 1), repeat=len(ins)):
        st = dict(zip(ins, bits))
        if cell.kind == "tristate":
            st["TE_B"] = 0
        if cell.evaluate(st)[out]:
            ones.append(list(bits))
    return sympy.logic.SOPform(list(syms), ones)


def function_string(cell, out: str) -> str:
    return format_boolean_function(function_expr(cell, out))


def function_faults(lib_file: Path, cells=None) -> list[str]:
    """Cells whose Liberty `function` differs from the cell record on some input state."""
    lib = parse_liberty(Path(lib_file).read_text())
    bad = []
    for cg in lib.get_groups("cell"):
        name = str(cg.args[0]).strip('"')
        if cells and name not in cells:
            continue
        cell = C.get(name)
        for pg in cg.get_groups("pin"):
            pin = str(pg.args[0]).strip('"')
            f = pg.get("function")
            if f is None:
                continue
            expr = parse_boolean_function(f.value if isinstance(f, EscapedString) else str(f))
            ins = [p for p in cell.inputs if not (cell.kind == "tristate" and p == "TE_B")]
            for bits in itertools.product((0, 1), repeat=len(ins)):
                st = dict(zip(ins, bits))
                got = bool(expr.subs({sympy.Symbol(k): bool(v) for k, v in st.items()}))
                if cell.kind == "tristate":
                    st["TE_B"] = 0
                want = bool(cell.evaluate(st)[pin])
                if got != want:
                    bad.append(f"{name}: pin {pin} function {f} gives {int(got)} at "
                               f"{' '.join(f'{k}={v}' for k, v in st.items())}, the record {int(want)}")
                    break
    return bad


# ---------------------------------------------------------------- header from the kit
def header(cn: str) -> Group:
    kit = K.kit_library(cn)
    name = lib_name(cn)
    attrs = [Attribute("comment", EscapedString(
        "romux cells; characterized in ngspice by romux/characterize.py; generated, do not edit"))]
    for a in kit.attributes:
        if a.name in SKIP_HEADER:
            continue
        v = a.value
        if a.name == "default_operating_conditions":
            v = name
        attrs.append(Attribute(a.name, copy.deepcopy(v)))
    groups = []
    for g in kit.groups:
        if g.group_name in SKIP_GROUPS:
            continue
        g = copy.deepcopy(g)
        if g.group_name == "operating_conditions":
            g.args = [name]
        groups.append(g)
    return Group("library", [name], attrs, groups, copy.deepcopy(kit.defines))


# ---------------------------------------------------------------- one cell
def _tables(arcs_of, key, n_i, n_j):
    """Worst (largest) table over arcs for one edge key -> (delay, transition, energy) arrays."""
    tabs = [[K.table(a, key, q, n_i, n_j) for a in arcs_of if key in a["tables"]] for q in range(3)]
    if not tabs[0]:
        return None
    out = []
    for q in range(3):
        if any(t is None or np.any([v is None for v in t.ravel()]) for t in tabs[q]):
            out.append(None)
        else:
            out.append(np.max(np.array(tabs[q], dtype=float), axis=0))
    return out


def _table_group(kind, template, sl, ld, values):
    g = Group(kind, [template])
    g.attributes += [Attribute("index_1", _index(sl)), Attribute("index_2", _index(ld)),
                     Attribute("values", _array(values))]
    return g


def _leakage(cell, cn) -> tuple[list, float]:
    r = leak.results(cn)["cells"].get(cell.name)
    if r is None:
        raise LibertyError(f"the leakage bench has no {cell.name} at {cn}")
    vdd = corner(cn)["vdd"]
    ins = cell.inputs
    per = {}
    names = [p for p in ins if p in r["rows"][0]["state"]] if r["rows"] else []
    for row in r["rows"]:
        key = tuple(row["state"][p] for p in names)
        per.setdefault(key, []).append(row["total"] * vdd * 1e12)      # pW
    # the bench holds a power-gated driver's SLEEP high: its states are the standby ones
    held = ["SLEEP"] if "SLEEP" in ins and "SLEEP" not in names else []
    states = []
    for key in sorted(per):
        when = "&".join([p if b else f"!{p}" for p, b in zip(names, key)] + held)
        states.append((when, float(np.mean(per[key]))))
    return states, float(np.mean([v for _, v in states]))


def cell_group(name: str, res: dict, cn: str, area: float) -> Group:
    cell = C.get(name)
    sl, ld = K.indices(cn)
    n_i, n_j = len(sl), len(ld)
    vdd = corner(cn)["vdd"]
    dt, pt = K.SET["delay_template"], K.SET["power_template"]
    g = Group("cell", [name])
    states, total = _leakage(cell, cn)
    g.attributes += [Attribute("area", num(area)), Attribute("cell_leakage_power", num(total))]
    for when, v in states:
        lg = Group("leakage_power", [])
        lg.attributes += [Attribute("value", num(v))] + ([Attribute("when", EscapedString(when))] if when else [])
        g.groups.append(lg)
    arcs = res["arcs"]
    # pin capacitance: the charge each input edge draws, over VDD (pF); worst over its arcs
    caps = {}
    ci = K.SET["cap_slew_index"]
    for a in arcs:
        for edge, q in a["qin"].items():
            v = q[f"{ci},0"] / vdd
            caps.setdefault(a["pin"], {}).setdefault(edge, []).append(v)
    for p in cell.pins:
        d = cell.dirs[p]
        if d in ("power", "ground"):      # as the kit's Liberty: no pg_pin groups
            continue
        pin = Group("pin", [p])
        if d == "input":
            c = caps.get(p)
            if not c:
                raise LibertyError(f"{name} at {cn}: no capacitance measured for input {p}")
            if "rise" not in c or "fall" not in c:
                raise LibertyError(f"{name} at {cn}: input {p} lacks a rise or a fall capacitance")
            cr, cf = max(c["rise"]), max(c["fall"])
            pin.attributes += [Attribute("direction", "input"), Attribute("capacitance", num((cr + cf) / 2)),
                               Attribute("rise_capacitance", num(cr)), Attribute("fall_capacitance", num(cf)),
                               Attribute("max_transition", num(sl[-1] * K.SET["max_transition_margin"]))]
        elif d == "inout" and cell.kind == "keeper":
            c = caps[p]
            cr, cf = max(c["rise"]), max(c["fall"])
            pin.attributes += [Attribute("direction", "inout"), Attribute("driver_type", "bus_hold"),
                               Attribute("capacitance", num((cr + cf) / 2)),
                               Attribute("rise_capacitance", num(cr)), Attribute("fall_capacitance", num(cf))]
        elif d == "output":
            pin.attributes += [Attribute("direction", "output"),
                               Attribute("function", EscapedString(function_string(cell, p)))]
            if cell.kind == "tristate":
                # a power-gated driver is also high impedance while SLEEP is high
                ts = "TE_B | SLEEP" if "SLEEP" in cell.inputs else "TE_B"
                pin.attributes.append(Attribute("three_state", EscapedString(ts)))
            pin.attributes += [Attribute("max_capacitance", num(ld[-1])),
                               Attribute("max_transition", num(sl[-1] * K.SET["max_transition_margin"]))]
            _timing(pin, cell, p, arcs, sl, ld, dt, pt)
        else:
            raise LibertyError(f"{name}: pin {p} of direction {d} has no Liberty form")
        g.groups.append(pin)
    return g


def _timing(pin, cell, out, arcs, sl, ld, dt, pt):
    n_i, n_j = len(sl), len(ld)
    rel = [p for p in cell.inputs]
    for p in rel:
        comb = [a for a in arcs if a["pin"] == p and a["out"] == out and a["type"] == "combinational"]
        if comb:
            senses = {a["sense"] for a in comb}
            tg = Group("timing", [])
            tg.attributes += [Attribute("related_pin", EscapedString(p)),
                              Attribute("timing_sense", senses.pop() if len(senses) == 1 else "non_unate"),
                              Attribute("timing_type", "combinational")]
            rise, fall = _tables(comb, "rise", n_i, n_j), _tables(comb, "fall", n_i, n_j)
            tg.groups += [_table_group("cell_rise", dt, sl, ld, rise[0]),
                          _table_group("rise_transition", dt, sl, ld, rise[1]),
                          _table_group("cell_fall", dt, sl, ld, fall[0]),
                          _table_group("fall_transition", dt, sl, ld, fall[1])]
            pin.groups.append(tg)
            ip = Group("internal_power", [])
            ip.attributes.append(Attribute("related_pin", EscapedString(p)))
            ip.groups += [_table_group("rise_power", pt, sl, ld, rise[2]),
                          _table_group("fall_power", pt, sl, ld, fall[2])]
            pin.groups.append(ip)
        for typ, sense in (("three_state_disable", "positive_unate"), ("three_state_enable", "negative_unate")):
            ts = [a for a in arcs if a["pin"] == p and a["out"] == out and a["type"] == typ]
            if not ts:
                continue
            tg = Group("timing", [])
            tg.attributes += [Attribute("related_pin", EscapedString(p)), Attribute("timing_sense", sense),
                              Attribute("timing_type", typ)]
            rise, fall = _tables(ts, "rise", n_i, n_j), _tables(ts, "fall", n_i, n_j)
            if rise is None or fall is None:
                raise LibertyError(f"{cell.name}: {typ} arc from {p} lacks a rise or a fall")
            tg.groups.append(_table_group("cell_rise", dt, sl, ld, rise[0]))
            if rise[1] is not None:
                tg.groups.append(_table_group("rise_transition", dt, sl, ld, rise[1]))
            tg.groups.append(_table_group("cell_fall", dt, sl, ld, fall[0]))
            if fall[1] is not None:
                tg.groups.append(_table_group("fall_transition", dt, sl, ld, fall[1]))
            pin.groups.append(tg)


def areas(lef_file: Path | None = None) -> dict:
    from .lef import LEF, read_lef
    lef_file = Path(lef_file or LEF)
    if not lef_file.exists():
        raise LibertyError(f"{lef_file} is missing (make lef): cell areas come from its SIZE")
    out = {}
    for c, m in read_lef(lef_file)["macros"].items():
        w, h = (float(v) for v in m["size"].split(" BY "))
        out[c] = w * h
    return out


def library(cn: str, char: dict, cells=None, lef_file: Path | None = None) -> Group:
    lib = header(cn)
    ar = areas(lef_file)
    for name in cells or sorted(char):
        if name not in ar:
            raise LibertyError(f"{name} has no MACRO in the LEF (make lef)")
        lib.groups.append(cell_group(name, char[name], cn, ar[name]))
    return lib


def write(corners=None, out_dir: Path = LIB_DIR, cells=None, lef_file: Path | None = None) -> list[Path]:
    corners = list(corners or K.SET["corners"])
    char = K.results_all(corners, cells)
    out = []
    for cn in corners:
        lib = library(cn, char[cn], cells, lef_file)
        p = lib_path(cn, out_dir)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(str(lib) + "\n")
        out.append(p)
    return out


def main(argv=None) -> int:
    import argparse
    import time
    ap = argparse.ArgumentParser(description="Liberty of the laid CMOS cells")
    ap.add_argument("--corner", action="append")
    ap.add_argument("--out-dir", default=str(LIB_DIR))
    a = ap.parse_args(argv)
    t = time.time()
    for p in write(a.corner, Path(a.out_dir)):
        print(f"liberty: {p}")
    print(f"liberty: {time.time() - t:.1f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())


# ---------------------------------------------------------------- reading back
def read(lib_file: Path) -> Group:
    return parse_liberty(Path(lib_file).read_text())


def table_values(lib: Group, cell: str, out: str, related: str, kind: str,
                 timing_type: str = "combinational") -> np.ndarray:
    """A whole timing table (kind: cell_rise, rise_transition, ...) of a parsed library."""
    for cg in lib.get_groups("cell"):
        if str(cg.args[0]).strip('"') != cell:
            continue
        for pg in cg.get_groups("pin"):
            if str(pg.args[0]).strip('"') != out:
                continue
            for tg in pg.get_groups("timing"):
                rp = tg.get("related_pin")
                if str(rp).strip('"') == related and str(tg.get("timing_type")) == timing_type:
                    return np.array(tg.get_group(kind).get_array("values"), dtype=float)
    raise LibertyError(f"no {timing_type} {kind} table {related} -> {out} in cell {cell}")


def table_value(lib: Group, cell: str, out: str, related: str, kind: str, i: int, j: int,
                timing_type: str = "combinational") -> float:
    """One entry of a timing table of a parsed library (table_values)."""
    return float(table_values(lib, cell, out, related, kind, timing_type)[i][j])


def resim_faults(lib_file: Path, cn: str, cells=None, point=(3, 3)) -> list[str]:
    """Re-simulate one arc per cell from scratch (a fresh session, its own deck) at one table
    point and compare with the Liberty's cell_rise/cell_fall/transitions there."""
    lib = read(lib_file)
    sl, ld = K.indices(cn)
    i, j = point
    tol = K.SET["resim_tolerance"]
    todo = []
    for name in cells or K.cmos_cells():
        comb = [a for a in K.arcs(name) if a["type"] == "combinational"]
        if comb:
            a = comb[0]
            if len([b for b in comb if b["pin"] == a["pin"]]) == 1:     # a unate arc: table = this arc
                todo.append((name, a))
    sims = K.simulate([(n, cn) for n, _ in todo], points=[(i, j, sl[i], ld[j])], tag=f"_resim{i}{j}")
    bad = []
    for name, a in todo:
        got = next(b for b in sims[(name, cn)]["arcs"] if b["pin"] == a["pin"] and b["sense"] == a["sense"])
        for edge in ("rise", "fall"):
            d, tr, _ = got["tables"][edge][f"{i},{j}"]
            for kind, v in ((f"cell_{edge}", d), (f"{edge}_transition", tr)):
                t = table_value(lib, name, a["out"], a["pin"], kind, i, j)
                if abs(t - v) > tol * abs(v):
                    bad.append(f"{name}: {kind} {a['pin']}->{a['out']} at slew {sl[i]} load {ld[j]}: "
                               f"Liberty {t}, re-simulated {v:.5g} (off by more than {tol:.0%})")
    return bad


def first_difference(new: Path, old: Path) -> str | None:
    """Where two Liberty files first differ, named as a reader of the library would: the cell,
    pin, timing arc (related_pin, timing_type) and table or attribute, with the two lines; None
    when they are equal byte for byte."""
    raw_a, raw_b = Path(new).read_bytes(), Path(old).read_bytes()
    if raw_a == raw_b:
        return None
    a, b = raw_a.decode().splitlines(), raw_b.decode().splitlines()
    k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    stack = []                                       # [header, {attribute: value}] of open groups
    for line in a[:k + 1]:
        s = line.strip()
        if s.endswith("{"):
            stack.append([s[:-1].strip(), {}])
        elif s == "}":
            stack and stack.pop()
        elif stack and ":" in s and s.endswith(";"):
            key, val = (p.strip() for p in s[:-1].split(":", 1))
            stack[-1][1][key] = val.strip('"')
    where = []
    for head, attrs in stack[1:]:                    # below the library group
        m = re.match(r"(\w+)\s*\((.*)\)", head)
        kind, arg = (m.group(1), m.group(2).strip()) if m else (head, "")
        if kind == "cell":
            where.append(arg)
        elif kind == "timing":
            where.append("timing (" + ", ".join(f"{x} {attrs[x]}" for x in ("related_pin", "timing_type")
                                                if x in attrs) + ")")
        else:
            where.append(f"{kind} {arg}".strip())
    line_a = a[k].strip() if k < len(a) else "(end of file)"
    line_b = b[k].strip() if k < len(b) else "(end of file)"
    return (f"{' / '.join(where) or 'library header'}: line {k + 1} differs "
            f"({line_a!r} against the committed {line_b!r})")
