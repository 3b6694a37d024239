"""Deliberate test bug: the first romux cell of a routed DEF moved up by one CoreSite row (3.78 um), so its VSS rails sit on VDD follow-pins.

Applied to a copy of the routed block's DEF (build/block/muxblock/def/muxblock.def). Only the y of
the first COMPONENTS line whose master is a romux cell changes. romux.block.rails must name that
instance (tests/test_block.py::test_single_row_damage_caught_by_rail_check).
"""
import re

from faults import FaultError


def patch(text: str) -> str:
    u = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not u:
        raise FaultError("def_romux_up_one_row: no UNITS DISTANCE MICRONS in the DEF")
    m = re.search(r"^(\s*- (\S+) romux_\w+ .*?\( (-?\d+) )(-?\d+)( \))", text, re.M)
    if not m:
        raise FaultError("def_romux_up_one_row: no placed romux component in the DEF")
    y = int(m.group(4)) + round(3.78 * float(u.group(1)))
    return text[:m.start()] + m.group(1) + str(y) + m.group(5) + text[m.end():]
