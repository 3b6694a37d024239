"""Deliberate test bug: one STSCL cell of a routed DEF moved one site (0.48 um) right, leaving a gap in the abutted STSCL row.

Applied to a copy of the routed block's DEF (build/block/muxblock/def/muxblock.def). Only the x of
the FIXED component of master `cell` (default romux_sclmux2) changes. romux.block.scl_row_placement
must say that instance does not abut the cell before it
(tests/test_block.py::test_scl_row_check_catches_a_gap).
"""
import re

from faults import FaultError


def patch(text: str, cell: str = "romux_sclmux2", dx: float = 0.48) -> str:
    u = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not u:
        raise FaultError("def_scl_gap: no UNITS DISTANCE MICRONS in the DEF")
    m = re.search(rf"^(\s*- (\S+) {re.escape(cell)} \+ FIXED \( )(-?\d+)", text, re.M)
    if not m:
        raise FaultError(f"def_scl_gap: no FIXED {cell} in the DEF")
    x = int(m.group(3)) + round(float(dx) * float(u.group(1)))
    return text[:m.start(3)] + str(x) + text[m.end(3):]
