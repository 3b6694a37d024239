"""Deliberate test bug: two ports exchanged on one cell's .SUBCKT line of a netlist copy (a CDL, an extracted netlist, a schematic subcircuit), the body unchanged, so every positional user of the line (a block netlist, a SPICE bench's instance) wires a to b's signal and b to a's.

patch(text, cell, a, b): on the line `.SUBCKT <cell> ...` (any case) the ports a and b change
places. What catches it depends on the copy: on the CDL the positional LVS
(romux.layout.lvs_ports) names the cell and both pins (the kit's per-cell LVS pairs a top cell's
pins by name and still matches); on an asymmetric cell's extracted netlist the extracted truth
table fails on exactly the states where the Verilog model's output changes when a and b are
exchanged; on romux_sclbias (IREF, VSW) the bias DC test fails on the bias voltages.
"""
import re


def patch(text: str, cell: str, a: str, b: str) -> str:
    if a == b:
        raise ValueError(f"ports_swapped: port {a!r} exchanged with itself changes nothing")
    m = re.search(rf"(?im)^(\.SUBCKT[ \t]+{re.escape(cell)})[ \t]+([^\n]*)$", text)
    if not m:
        raise ValueError(f"ports_swapped: no .SUBCKT {cell}")
    pins = m.group(2).split()
    for p in (a, b):
        if pins.count(p) != 1:
            raise ValueError(f"ports_swapped: {cell}'s .SUBCKT line has no pin {p} (pins {' '.join(pins)})")
    i, j = pins.index(a), pins.index(b)
    pins[i], pins[j] = pins[j], pins[i]
    return text[:m.start()] + m.group(1) + " " + " ".join(pins) + text[m.end():]
