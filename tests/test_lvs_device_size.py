"""One device's size moved on a copy of the CDL: the kit LVS must fail and its report name the
device with both sizes (layout/lvsdb.rb's diff and romux.layout.lvs_mismatch).

The deck's tolerance: neither sg13g2.lvs nor its rule_decks give the MOS classes a compare
tolerance (mos_extraction.lvs extracts them with mos4(), custom_reader.lvs creates the
schematic's as a plain RBA::DeviceClassMOS4Transistor; custom_devices.lvs sets 5 % for the
inductor's w/s/d and 1 % for the diode's A/P only), so W and L are compared by KLayout's
default: equal within a relative 1e-6 (MOS_TOL). One step of the CDL's resolution (0.001 um,
romux.cells._fmt) is 1.35e-3 of W = 0.74 um and 7.7e-3 of L = 0.13 um, far outside it."""
import json

import pytest

from faults import plant
from romux import cells as C
from romux import layout as L

CELL = "romux_aoimux2_1"
STEP = 0.001                  # [spec: damage device size] um, the CDL's resolution
MOS_TOL = 1e-6                # [spec: damage device size] KLayout's default relative tolerance (see the module docstring)
# One CDL copy, one device moved in each of five cells: one step up and down in W and in L, and
# one by twice the tolerance. Judged by one kit LVS run over the whole library (the positional
# wrapper, romux.layout.lvs_ports), in which each cell is compared with its own subcircuit. One
# device a cell: with several moved in one cell the comparer no longer pairs that cell's nets
# (measured on romux_aoimux2_1 with five moved) and names no device.
MOVES = {("romux_aoimux2_1", "MNA0"): ("W", STEP), ("romux_tgmux2_1", "MPO"): ("W", -STEP),
         ("romux_tinvn_1", "MNA"): ("L", STEP), ("romux_tbufn_1", "MPA"): ("L", -STEP),
         ("romux_keeper_1", "MPS"): ("W", 0.45 * MOS_TOL * 2)}


def _sizes(cell, dev):
    d = {x.name: x for x in C.get(cell).devices}[dev]
    return {"W": d.w, "L": d.l}


def _moved(cell, dev):
    param, step = MOVES[cell, dev]
    return {**_sizes(cell, dev), param: round(_sizes(cell, dev)[param] + step, 9)}


@pytest.mark.damage
def test_each_step_fails_and_names_its_device(tmp_path):
    """MNA0 of aoimux2_1 W +1 step, MPO of tgmux2_1 W -1 step, MNA of tinvn_1 L +1 step, MPA of
    tbufn_1 L -1 step (0.001 um each) and MPS of keeper_1 W up by twice the tolerance (0.45 ->
    0.4500009 um), on one CDL copy: the kit LVS fails exactly these five cells, each naming its
    device with the layout's and the schematic's size, and the lvsdb reports (layout/lvsdb.rb,
    lvs_mismatch) list each device's W and L on both sides; every other cell passes."""
    assert _sizes("romux_keeper_1", "MPS")["W"] == 0.45
    L.build_once()
    bad = L.netlists()
    for k, ((cell, dev), (param, step)) in enumerate(MOVES.items()):
        bad = plant("cdl_device_size", bad, tmp_path / f"bad{k}.cdl", cell=cell, device=dev, param=param, step=step)
    r = L.lvs_ports(cdl=bad, run_dir=tmp_path / "lvs")
    assert not r["match"], r["log"]
    moved = {c for c, _ in MOVES}
    assert {c for c, x in r["cells"].items() if not x["ok"]} == moved, {c: x["message"] for c, x in r["cells"].items() if not x["ok"]}
    for (cell, dev), (param, _) in MOVES.items():
        want = f"device {dev[1:]} (parameters differ: {param} layout {_sizes(cell, dev)[param]} schematic {_moved(cell, dev)[param]})"
        assert want in r["cells"][cell]["message"], r["cells"][cell]["message"]
    diff = json.loads((tmp_path / "lvs" / "diff.json").read_text())
    got = {(d["circuit"], d["schematic"]): d for d in diff["devices"]}
    assert sorted(got) == sorted((c, d[1:]) for c, d in MOVES), sorted(got)     # the reader drops the M
    for (cell, dev) in MOVES:
        d = got[cell, dev[1:]]
        assert d["status"] == "MatchWithWarning", d
        sizes = {k: {p: d["parameters"][k][p] for p in ("W", "L")} for k in ("layout", "schematic")}
        assert sizes == {"layout": _sizes(cell, dev), "schematic": _moved(cell, dev)}, (cell, dev, sizes)
    mm = L.lvs_mismatch(tmp_path / "lvs")
    assert sorted(mm["devices"]) == sorted(d[1:] for _, d in MOVES), mm
    assert sorted(mm["parameters"], key=lambda x: x["device"]) == sorted(
        ({"device": d[1:], "layout": _sizes(c, d), "schematic": _moved(c, d)} for c, d in MOVES),
        key=lambda x: x["device"]), mm


def test_inside_the_tolerance_passes(tmp_path):
    """W and L of aoimux2_1's MNA0 each moved up by half the tolerance (W 0.74 -> 0.74000037 um,
    L 0.13 -> 0.130000065 um): the CDL text carries the digits, and the kit LVS must match."""
    s = _sizes(CELL, "MNA0")
    a = plant("cdl_device_size", L.netlists(), tmp_path / "w.cdl",
              cell=CELL, device="MNA0", param="W", step=s["W"] * MOS_TOL / 2)
    b = plant("cdl_device_size", a, tmp_path / "wl.cdl",
              cell=CELL, device="MNA0", param="L", step=s["L"] * MOS_TOL / 2)
    L.build_once()
    r = L.lvs(CELL, cdl=b, run_dir=tmp_path / "lvs")
    assert r["match"], f"MNA0 moved by half the tolerance failed LVS ({r['log']})"


def test_missing_cdl_raises(tmp_path):
    L.build_once()
    with pytest.raises(L.ChainError, match="no_such.cdl"):
        L.lvs(CELL, cdl=tmp_path / "no_such.cdl", run_dir=tmp_path / "lvs")
