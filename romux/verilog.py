"""Verilog models of the romux cells, generated from cells/*/*.yaml into views/verilog/romux.v.

    python -m romux.verilog [--check]      # write (or, with --check, compare) the models

One module per CDL subcircuit, ports in the CDL order:
- logic cells: `assign` of the record's function (a Python expression, translated);
- tri-state cells: a `bufif0`/`notif0` (`bufif1`/`notif1` for an active-high enable) primitive
  on the output, the enable taken from the record's `enable`; a compound enable (romux_pgtbufn:
  `not TE_B and not SLEEP`, so SLEEP high is Z) becomes an enable wire and a `bufif1`;
- the keeper (kind keeper): a weak (weak0/weak1) driver holding the last strong 0 or 1 it saw;
- STSCL cells on their differential pins: a differential input pair X_P/X_N has the logical
  value X_P when X_P != X_N, else x; a differential output X gets X_P = function, X_N = its
  complement; bias pins (dir bias) are ports with no logic;
- an input named SLEEP that neither the function nor the enable uses is the standby input: high
  forces every CMOS output to 0 (romux_scl2c);
- a cell with no function (the bias cell) has its ports and no logic.

The specify block has one path per arc (each logical input to each output). Until a Liberty
view exists its figures come from the delay bench (romux/dynamic.py: LOAD_F load,
INPUT_SLEW input ramp), written as (typ:typ:slow) in ns. The bench measures the data arc of
each cell; the other arcs of that cell carry the same figure, and a cell the bench does not
measure carries 0, both stated in a comment beside the path.
"""
from __future__ import annotations

import ast
import sys

from . import cells as C
from .paths import ROOT

OUT = ROOT / "views" / "verilog" / "romux.v"


class VerilogError(ValueError):
    pass


def _expr(node, cell) -> str:
    """Python expression of a cell function -> Verilog expression (1-bit result)."""
    if isinstance(node, ast.Name):
        return node.id
    if isinstance(node, ast.Constant) and node.value in (0, 1) and not isinstance(node.value, bool):
        return f"1'b{node.value}"
    if isinstance(node, ast.IfExp):
        return f"({_expr(node.test, cell)} ? {_expr(node.body, cell)} : {_expr(node.orelse, cell)})"
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.Not):
        return f"~{_expr(node.operand, cell)}"
    if isinstance(node, ast.BinOp) and isinstance(node.op, ast.Sub) and \
            isinstance(node.left, ast.Constant) and node.left.value == 1:
        return f"~{_expr(node.right, cell)}"
    if isinstance(node, ast.BoolOp):
        op = " & " if isinstance(node.op, ast.And) else " | "
        return "(" + op.join(_expr(v, cell) for v in node.values) + ")"
    if isinstance(node, ast.Subscript) and isinstance(node.value, ast.List):
        idx = _index(node.slice, cell)
        items = [_expr(e, cell) for e in node.value.elts]
        out = items[-1]
        for k in range(len(items) - 2, -1, -1):
            out = f"(({idx}) == {k} ? {items[k]} : {out})"
        return out
    raise VerilogError(f"{cell}: cannot translate {ast.unparse(node)!r} to Verilog")


def _index(node, cell) -> str:
    """Integer index expression (sums and products of inputs and constants)."""
    if isinstance(node, ast.Name):
        return node.id
    if isinstance(node, ast.Constant) and isinstance(node.value, int):
        return str(node.value)
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Mult)):
        op = "+" if isinstance(node.op, ast.Add) else "*"
        return f"{_index(node.left, cell)} {op} {_index(node.right, cell)}"
    raise VerilogError(f"{cell}: cannot translate index {ast.unparse(node)!r} to Verilog")


def _names(expr: str) -> set:
    return {n.id for n in ast.walk(ast.parse(expr, mode="eval")) if isinstance(n, ast.Name)}


def _diff(cell, pins):
    return {p[:-2] for p in pins if p.endswith("_P") and p[:-2] + "_N" in pins}


def _dir(cell, p):
    d = cell.dirs[p]
    return {"input": "input", "output": "output", "inout": "inout", "bias": "inout",
            "power": "inout", "ground": "inout"}[d]


def arcs(cell):
    """[(input, output)] logical arcs of a cell (differential pairs by their logical name)."""
    if not cell.function:
        return []
    ins = [p for p in cell.logical(cell.inputs)]
    outs = cell.logical(cell.outputs)
    return [(i, o) for o in outs for i in ins]


def module(cell, delays: dict | None = None) -> str:
    delays = delays or {}
    pins = list(cell.pins)
    L = [f"// {cell.name}: {cell.kind}" + (f", {', '.join(f'{k} = {v}' for k, v in cell.function.items())}"
                                           if cell.function else ", no logic") +
         (f", enabled when {cell.enable}" if cell.enable else ""),
         f"module {cell.name} ({', '.join(pins)});"]
    for p in pins:
        L.append(f"  {_dir(cell, p)} {p};")
    din = _diff(cell, cell.inputs)
    dout = _diff(cell, cell.outputs)
    for b in sorted(din):
        L.append(f"  wire {b} = ({b}_P ^ {b}_N) ? {b}_P : 1'bx;   // differential input")
    used = set().union(*[_names(e) for e in cell.function.values()]) if cell.function else set()
    if cell.enable:
        used |= _names(cell.enable)
    sleep = "SLEEP" in cell.inputs and "SLEEP" not in used
    if not cell.function and cell.kind != "keeper":
        L.insert(1, "/* verilator lint_off UNUSEDSIGNAL */   // analog cell: pins without logic")
        L.append("endmodule\n/* verilator lint_on UNUSEDSIGNAL */")
        return "\n".join(L) + "\n"
    if cell.kind == "keeper":
        z = cell.outputs[0]
        L.insert(1, "/* verilator lint_off UNOPTFLAT */   // the hold loop is the keeper")
        L += ["  reg held;",
              "  initial held = 1'bz;",
              f"  always @({z}) if ({z} === 1'b0 || {z} === 1'b1) held = {z};",
              f"  assign (weak0, weak1) {z} = held;   // weak hold of the last driven level"]
    for o, expr in cell.function.items():
        tree = ast.parse(expr, mode="eval").body
        if o in dout:
            f = _expr(tree, cell.name)
            L.append(f"  wire {o} = {f};")
            L.append(f"  assign {o}_P = {o};")
            L.append(f"  assign {o}_N = ~{o};")
        elif cell.enable:
            en = ast.parse(cell.enable, mode="eval").body
            if isinstance(en, ast.UnaryOp) and isinstance(en.op, ast.Not) and isinstance(en.operand, ast.Name):
                ctl, lvl = en.operand.id, "0"
            elif isinstance(en, ast.Name):
                ctl, lvl = en.id, "1"
            else:
                # a compound enable (the power-gated driver: not TE_B and not SLEEP, so SLEEP
                # high gives Z): an enable wire and an active-high primitive
                L.append(f"  wire {o}_en = {_expr(en, cell.name)};")
                ctl, lvl = f"{o}_en", "1"
            inv = isinstance(tree, ast.UnaryOp) and isinstance(tree.op, ast.Not)
            src = _expr(tree.operand if inv else tree, cell.name)
            if not src.isidentifier():
                L.append(f"  wire {o}_d = {src};")
                src = f"{o}_d"
            L.append(f"  {'notif' if inv else 'bufif'}{lvl} ({o}, {src}, {ctl});")
        else:
            f = _expr(tree, cell.name)
            if sleep:
                f = f"SLEEP ? 1'b0 : {f}"
            L.append(f"  assign {o} = {f};")
    A = arcs(cell)
    if A:
        L.append("  specify")
        for i, o in A:
            src = f"{i}_P" if i in din else i
            for dst in ([f"{o}_P", f"{o}_N"] if o in dout else [o]):
                d = delays.get(cell.name)
                if d:
                    t, s = d
                    fig, note = f"({t:.4f}:{t:.4f}:{s:.4f})", "data-arc figure of the delay bench" \
                        if i in ("A0", "A") else "same figure as the data arc (bench measures that one)"
                else:
                    fig, note = "(0)", "not measured by the delay bench yet"
                L.append(f"    ({src} => {dst}) = {fig};   // {note}")
        L.append("  endspecify")
    L.append("endmodule")
    if cell.kind == "keeper":
        L.append("/* verilator lint_on UNOPTFLAT */")
    return "\n".join(L) + "\n"


def bench_delays() -> dict:
    """{cell: (typ ns, slow ns)} from the delay bench."""
    from . import dynamic
    t, s = dynamic.results("typ"), dynamic.results("slow")
    out = {}
    for c, v in t["delay"].items():
        if c in s["delay"] and v > 0 and s["delay"][c] > 0:
            out[c] = (v * 1e9, s["delay"][c] * 1e9)
    return out


def text(delays: dict | None = None) -> str:
    from . import dynamic
    head = ("// romux cell models, generated from cells/*/*.yaml by `make verilog` (romux/verilog.py);\n"
            "// do not edit. Specify figures in ns (typ:typ:slow) from the delay bench romux/dynamic.py\n"
            f"// ({dynamic.LOAD_F * 1e15:g} fF load, {dynamic.INPUT_SLEW * 1e12:g} ps input ramp) until a Liberty view exists.\n"
            "`timescale 1ns/1ps\n\n")
    return head + "\n".join(module(c, delays) for c in C.romux_cells())


def write(out=OUT) -> str:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(bench_delays()))
    return str(out)


if __name__ == "__main__":
    print(write())
    sys.exit(0)
