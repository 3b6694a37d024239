"""Deliberate test bug: one signal pin of one LEF macro moved off its GDS shape (romux.lef), so the router connects where the layout has no pin.

Applied to a copy of views/lef/romux.lef. Every RECT of PIN `pin` in MACRO `cell` moves right by
`dx` um; y and every other pin stay. The default, romux_tgmux2_1's A0 moved one 0.48 um grid
column right, stays inside the cell (S, with its Metal2, moved either way blocks the router's
access to X or A1, and the flow stops before sign-off). The kit LVS or DRC of the merged block
must see it (tests/test_block.py::test_lef_pin_off_damage_caught).
"""
import re

from faults import FaultError


def patch(text: str, cell: str = "romux_tgmux2_1", pin: str = "A0", dx: float = 0.48) -> str:
    m = re.search(rf"MACRO {re.escape(cell)}\b.*?END {re.escape(cell)}\b", text, re.S)
    if not m:
        raise FaultError(f"lef_pin_off: no MACRO {cell} in the LEF")
    body = m.group(0)
    p = re.search(rf"PIN {re.escape(pin)}\b.*?END {re.escape(pin)}\b", body, re.S)
    if not p:
        raise FaultError(f"lef_pin_off: no PIN {pin} in MACRO {cell}")
    if not re.search(r"RECT\s", p.group(0)):
        raise FaultError(f"lef_pin_off: PIN {pin} of MACRO {cell} has no RECT to move")

    def shift(r):
        v = [float(x) for x in r.group(1).split()]
        return "RECT " + " ".join(f"{x + (float(dx) if i % 2 == 0 else 0):.3f}" for i, x in enumerate(v)) + " ;"
    moved = re.sub(r"RECT\s+([-\d.\s]+?)\s*;", shift, p.group(0))
    return text.replace(body, body.replace(p.group(0), moved))
