"""Deliberate test bug: the bus keeper's devices replaced by one 1 GOhm resistor from Z to VSS, a "keeper" that only loads Z and has no feedback to hold it.

Applied to a copy of the keeper's schematic subcircuit (romux.cells.subckt(romux_keeper_1,
"spice")). The .SUBCKT line and its ports stay; every line between it and .ENDS becomes
`R1 Z VSS 1g`. The keeper's hold test must fail: set to 1 and released with 10 MOhm to VSS, Z
does not hold (tests/test_extracted.py::test_planted_keeper_without_feedback_fails).
"""
import re

from faults import FaultError


def patch(text: str, cell: str = "romux_keeper_1", node: str = "Z", rail: str = "VSS") -> str:
    m = re.search(rf"^(\.subckt {re.escape(cell)} ([^\n]*)\n)(.*?)(^\.ends\b)", text, re.M | re.S | re.I)
    if not m:
        raise FaultError(f"keeper_no_feedback: no .SUBCKT {cell} ... .ENDS in the netlist")
    ports = m.group(2).split()
    for p in (node, rail):
        if p not in ports:
            raise FaultError(f"keeper_no_feedback: {cell} has no port {p!r} (ports: {' '.join(ports)})")
    return text[:m.start(3)] + f"R1 {node} {rail} 1g\n" + text[m.end(3):]
