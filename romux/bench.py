"""One-cell operating point: the smallest bench, and the command-line entry for a quick look.

    python -m romux.bench romux_tgmux2_1 A0=0 A1=1 S=1 [--corner typ]
"""
from __future__ import annotations

import argparse
import sys

from . import cells as C
from .ngspice import header, run, corner, SimError


def op_point(cell_name: str, inputs: dict, corner_name: str = "typ") -> dict:
    """DC outputs of one cell for pin voltages given as logic levels (0/1) or volts (float)."""
    cell = C.get(cell_name)
    for p in inputs:
        cell.pin(p)
    missing = [p for p in cell.inputs if p not in inputs]
    if missing:
        raise C.CellError(f"cell {cell.name}: no value given for input pin(s) {', '.join(missing)}")
    vdd = corner(corner_name)["vdd"]
    lines = [header(corner_name, f"op point of {cell.name}"), f"VDD VDD 0 {vdd}"]
    conn = ["VDD" if cell.dirs[p] == "power" else "0" if cell.dirs[p] == "ground" else f"n_{p}"
            for p in cell.pins]
    lines.append(f"X1 {' '.join(conn)} {cell.name}")
    for p, v in inputs.items():
        val = vdd * v if isinstance(v, int) else float(v)
        lines.append(f"V_{p} n_{p} 0 {val}")
    ctrl = ["op"] + [f"echo RES {o} $&n_{o.lower()}" for o in cell.outputs]
    lines.append(".control\n" + "\n".join(ctrl) + "\necho RES DONE 1\n.endc\n.end\n")
    res = run(f"op_{cell.name}_{corner_name}", "\n".join(lines))
    return {o: res[o] for o in cell.outputs}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("pins", nargs="*", help="PIN=0|1 (logic level) or PIN=0.6V")
    ap.add_argument("--corner", default="typ")
    a = ap.parse_args(argv)
    vals = {}
    for kv in a.pins:
        k, _, v = kv.partition("=")
        vals[k] = float(v[:-1]) if v.endswith("V") else int(v)
    try:
        print(op_point(a.cell, vals, a.corner))
    except (C.CellError, SimError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
