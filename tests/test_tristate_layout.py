"""Compact tri-state and keeper layouts (tinvn, tbufn, keeper families): the 'wire:<net>' tags of
internal nodes (planted faults, tests/faults/wire_cut.rb on a copy: deleting the tagged Metal1
opens that net, so the kit LVS fails and the extracted layout has one net more than the
schematic)."""
import pytest

from faults import plant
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


def _omitted(tmp_path_factory, net):
    """One copy of the library per tag, every cell with that tag cut there (one patch per tag
    instead of one per cell, made once per run and shared by the xdist workers). Each cell's LVS
    below takes it as its top cell, so the other cells change nothing."""
    import fcntl
    import os
    cells = [c for c in CELLS if net in WIRE[C.get(c).family]]
    d = tmp_path_factory.getbasetemp()
    d = d.parent if os.environ.get("PYTEST_XDIST_WORKER") else d
    gds = d / f"omit_{net}.gds"
    with open(d / f"omit_{net}.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if not gds.exists():
            plant("wire_cut", L.build_once(), d / f"omit_{net}.tmp.gds", cell=",".join(cells), net=net)
            os.replace(d / f"omit_{net}.tmp.gds", gds)
    return gds


@pytest.mark.damage
@pytest.mark.parametrize("cell,net", [(c, n) for c in CELLS for n in WIRE[C.get(c).family]])
def test_wire_tag_opens_its_net(tmp_path, tmp_path_factory, cell, net):
    gds = _omitted(tmp_path_factory, net)
    r = L.lvs(cell, gds, tmp_path / "lvs", diff=False)
    assert not r["match"], f"omitting wire:{net} left {cell} matching"
    assert _net_count_extracted(tmp_path / "lvs", cell) == _net_count_schematic(cell) + 1, (
        f"wire:{net} omitted: expected exactly one net opened")
