"""Deliberate test bug: the bias cell's IREF and VSW ports exchanged in its .SUBCKT line, so the bench's reference current flows into the cell's VSW node and its VSW source drives the IREF (reference diode) node.

Applied to a copy of the bias cell's schematic subcircuit (romux.cells.subckt(romux_sclbias,
"spice")). Only the .SUBCKT line changes. The bias DC test must fail on the bias voltages against
the unchanged schematic cell ("extracted vs ... schematic",
tests/test_extracted.py::test_planted_bias_fault_fails).
"""
import re

from faults import FaultError


def patch(text: str, cell: str = "romux_sclbias", a: str = "IREF", b: str = "VSW") -> str:
    head = re.search(rf"^\.subckt {re.escape(cell)} (.*)$", text, re.M | re.I)
    if not head:
        raise FaultError(f"bias_iref_vsw_swapped: no .SUBCKT {cell} in the netlist")
    ports = head.group(1).split()
    for p in (a, b):
        if p not in ports:
            raise FaultError(f"bias_iref_vsw_swapped: {cell} has no port {p!r} (ports: {' '.join(ports)})")
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    return text.replace(head.group(0), head.group(0).split()[0] + f" {cell} {' '.join(ports)}", 1)
