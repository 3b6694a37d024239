"""One device's size moved on a copy of the CDL: the kit LVS must fail and its report name the
device with both sizes (layout/lvsdb.rb's diff and romux.layout.lvs_mismatch).

The deck's tolerance: neither sg13g2.lvs nor its rule_decks give the MOS classes a compare
tolerance (mos_extraction.lvs extracts them with mos4(), custom_reader.lvs creates the
schematic's as a plain RBA::DeviceClassMOS4Transistor; custom_devices.lvs sets 5 % for the
inductor's w/s/d and 1 % for the diode's A/P only), so W and L are compared by KLayout's
default: equal within a relative 1e-6 (MOS_TOL). One step of the CDL's resolution (0.001 um,
romux.cells._fmt) is 1.35e-3 of W = 0.74 um and 7.7e-3 of L = 0.13 um, far outside it."""
import pytest

from faults import plant
from romux import cells as C
from romux import layout as L

CELL = "romux_aoimux2_1"
DEVICE = "MNA0"               # the CDL's name; the kit's reader drops the M
NAME = DEVICE[1:]
STEP = 0.001                  # um, the CDL's resolution
MOS_TOL = 1e-6                # KLayout's default relative tolerance (see the module docstring)
SIZE = {d.name: {"W": d.w, "L": d.l} for d in C.get(CELL).devices}[DEVICE]
CASES = [(p, s) for p in ("W", "L") for s in (STEP, -STEP)]


def _lvs(tmp_path, cdl):
    L.build_once()
    return L.lvs(CELL, cdl=cdl, run_dir=tmp_path / "lvs")


@pytest.mark.damage
@pytest.mark.parametrize("param,step", CASES, ids=[f"{p}{'+' if s > 0 else '-'}" for p, s in CASES])
def test_one_step_fails_and_names_the_device(tmp_path, param, step):
    """MNA0's W or L one CDL step up or down: LVS fails; both reports name NA0 with the layout's
    and the schematic's W and L."""
    bad = plant("cdl_device_size", L.netlists(), tmp_path / "bad.cdl",
                cell=CELL, device=DEVICE, param=param, step=step)
    r = _lvs(tmp_path, bad)
    assert not r["match"], f"{DEVICE} {param} {step:+} um passed LVS ({r['log']})"
    new = round(SIZE[param] + step, 9)
    other = "L" if param == "W" else "W"
    devs = r["diff"]["devices"]
    assert [(d["schematic"], d["status"]) for d in devs] == [(NAME, "MatchWithWarning")], devs
    assert devs[0]["message"] == f"parameters differ: {param} layout {SIZE[param]} schematic {new}"
    sizes = {k: {p: devs[0]["parameters"][k][p] for p in ("W", "L")} for k in ("layout", "schematic")}
    assert sizes == {"layout": SIZE, "schematic": {param: new, other: SIZE[other]}}
    mm = L.lvs_mismatch(tmp_path / "lvs")
    assert NAME in mm["devices"], mm
    assert mm["parameters"] == [{"device": NAME, "layout": SIZE,
                                 "schematic": {param: new, other: SIZE[other]}}], mm


def test_inside_the_tolerance_passes(tmp_path):
    """W and L of MNA0 each moved up by half the tolerance (W 0.74 -> 0.74000037 um, L 0.13 ->
    0.130000065 um): the CDL text carries the digits, and the kit LVS must match."""
    a = plant("cdl_device_size", L.netlists(), tmp_path / "w.cdl",
              cell=CELL, device=DEVICE, param="W", step=SIZE["W"] * MOS_TOL / 2)
    b = plant("cdl_device_size", a, tmp_path / "wl.cdl",
              cell=CELL, device=DEVICE, param="L", step=SIZE["L"] * MOS_TOL / 2)
    r = _lvs(tmp_path, b)
    assert r["match"], f"{DEVICE} moved by half the tolerance failed LVS ({r['log']})"


@pytest.mark.damage
def test_twice_the_tolerance_fails(tmp_path):
    """W of MNA0 up by twice the tolerance (0.74 -> 0.74000148 um): outside it, LVS fails and
    names NA0; with the case above this brackets the tolerance the module docstring states."""
    bad = plant("cdl_device_size", L.netlists(), tmp_path / "bad.cdl",
                cell=CELL, device=DEVICE, param="W", step=SIZE["W"] * MOS_TOL * 2)
    r = _lvs(tmp_path, bad)
    assert not r["match"], r["log"]
    assert [d["schematic"] for d in r["diff"]["devices"]] == [NAME], r["diff"]["devices"]


def test_missing_cdl_raises(tmp_path):
    L.build_once()
    with pytest.raises(L.ChainError, match="no_such.cdl"):
        L.lvs(CELL, cdl=tmp_path / "no_such.cdl", run_dir=tmp_path / "lvs")
