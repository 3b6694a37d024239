"""Compact tri-state and keeper layouts (tinvn, tbufn, keeper families): the 'wire:<net>' tags of internal nodes (planted faults: omitting the tagged
Metal1 opens that net, so the kit LVS fails and the extracted layout has one net more than the
schematic)."""
import pytest

from romux import cells as C
from romux import layout as L

FAMILIES = ("tinvn", "tbufn", "keeper")
CELLS = [c for c in L.laid_cells() if not c.startswith("romux_fill") and C.get(c).family in FAMILIES]
# internal node per family whose Metal1 carries the wire:<net> tag
WIRE = {"tinvn": ["te"], "tbufn": ["te", "ab"], "keeper": ["zb"]}


def _net_count_extracted(log_dir, cell):
    cir = next(log_dir.glob("*_extracted.cir")).read_text()
    body = cir.split(f".SUBCKT {cell}")[1].split(".ENDS")[0]
    nets = set(body.split("\n")[0].split())
    for line in body.split("\n")[1:]:
        f = line.split()
        if f and f[0].startswith("M"):
            nets.update(f[1:5])
    return len(nets)


def _net_count_schematic(cell):
    c = C.get(cell)
    nets = set(c.pins)
    for d in c.devices:
        nets.update((d.d, d.g, d.s, d.b))
    return len(nets)


@pytest.mark.damage
@pytest.mark.parametrize("cell,net", [(c, n) for c in CELLS for n in WIRE[C.get(c).family]])
def test_wire_tag_opens_its_net(tmp_path, cell, net):
    gds = L.build(tmp_path / "f.gds", cells=[cell], omit=[f"wire:{net}"])
    r = L.lvs(cell, gds, tmp_path / "lvs")
    assert not r["match"], f"omitting wire:{net} left {cell} matching"
    assert _net_count_extracted(tmp_path / "lvs", cell) == _net_count_schematic(cell) + 1, (
        f"wire:{net} omitted: expected exactly one net opened")
