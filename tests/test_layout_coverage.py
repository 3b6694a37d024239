"""Every subckt of the CDL (the LVS reference) has a layout generator: no cell stays unlaid."""
import re

import pytest

from romux import layout as L

SUBCKTS = sorted(re.findall(r"^\.SUBCKT\s+(\S+)", L.netlists().read_text(), re.M | re.I))
LAID = set(L.laid_cells())


def test_cdl_lists_cells():
    assert SUBCKTS, f"no .SUBCKT in {L.CDL}"


@pytest.mark.parametrize("cell", SUBCKTS)
def test_cell_has_a_layout(cell):
    assert cell in LAID, f"{cell} is in {L.CDL.name} but no cells/*/*.rb generator lays it"
