"""Deliberate test bug: two ports of a cell's extracted netlist exchanged in its .subckt line, so every instance drives input a with b's signal and b with a's.

Applied to a copy of the Magic netlist build/pex/<cell>.spice (romux/extract.py). Only the
`.subckt <cell>` line changes; the devices and parasitics stay. On an asymmetric cell the
extracted truth table must fail on exactly the states where the Verilog model's output changes
when a and b are exchanged (tests/test_extracted.py::test_planted_swapped_inputs_fail).
"""
import re

from faults import FaultError


def patch(text: str, cell: str, a: str, b: str) -> str:
    head = re.search(rf"^\.subckt {re.escape(cell)} (.*)$", text, re.M)
    if not head:
        raise FaultError(f"pex_ports_swapped: no .subckt {cell} in the netlist")
    ports = head.group(1).split()
    for p in (a, b):
        if p not in ports:
            raise FaultError(f"pex_ports_swapped: {cell} has no port {p!r} (ports: {' '.join(ports)})")
    if a == b:
        raise FaultError(f"pex_ports_swapped: port {a!r} exchanged with itself changes nothing")
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    return text.replace(head.group(0), f".subckt {cell} {' '.join(ports)}", 1)
