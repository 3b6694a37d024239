"""Deliberate test bug: the chain bench holds sclmux2's select at 1 instead of 0, so sclmux2 passes A1 (held at 1) and not the chain's path on A0.

Applied to a copy of the STSCL chain bench deck (romux.scl_row.chain_deck(corner)). The two
held-input sources of `net`'s pair (V<net>_P, V<net>_N) exchange their levels so that _P is the
high side: logical 1. Nothing else changes. OUT is then 1 before IN rises, and
romux.scl_row.chain_verdict says "OUT not 0 after waking"
(tests/test_scl_row.py::test_chain_wrong_select_is_caught).
"""
import re

from faults import FaultError


def patch(text: str, net: str = "sclmux2_S") -> str:
    lines = {}
    for side in ("P", "N"):
        n = f"{net}_{side}"
        m = re.search(rf"^(V{re.escape(n)} {re.escape(n)} 0 )(\S+)$", text, re.M)
        if not m:
            raise FaultError(f"scl_chain_select_high: no held source V{n} in the deck")
        lines[side] = m
    p, n = (float(lines[s].group(2)) for s in ("P", "N"))
    if p > n:
        raise FaultError(f"scl_chain_select_high: {net} is held at 1 already ({net}_P {p} V > {net}_N {n} V)")
    out = text
    for side, v in (("P", lines["N"].group(2)), ("N", lines["P"].group(2))):
        m = lines[side]
        out = out.replace(m.group(0), m.group(1) + v, 1)
    return out
