"""Deliberate test bug: two pins swapped on one cell's .SUBCKT line of a CDL copy (the body unchanged), so every positional user of the line (a block netlist, a SPICE bench) wires them wrong.

patch(text, cell, a, b): on the line `.SUBCKT <cell> ...` the pins a and b change places. The
kit's own LVS of the cell still matches (it pairs a top cell's pins by name); the positional
LVS (romux.layout.lvs_ports) must fail and name the cell and both pins.
"""
import re


def patch(text: str, cell: str, a: str, b: str) -> str:
    m = re.search(rf"(?im)^(\.SUBCKT[ \t]+{re.escape(cell)})[ \t]+([^\n]*)$", text)
    if not m:
        raise ValueError(f"cdl_ports_swapped: no .SUBCKT {cell}")
    pins = m.group(2).split()
    for p in (a, b):
        if pins.count(p) != 1:
            raise ValueError(f"cdl_ports_swapped: {cell}'s .SUBCKT line has no pin {p} (pins {' '.join(pins)})")
    i, j = pins.index(a), pins.index(b)
    pins[i], pins[j] = pins[j], pins[i]
    return text[:m.start()] + m.group(1) + " " + " ".join(pins) + text[m.end():]
