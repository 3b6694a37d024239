"""Planted faults: each must fail the chain for its own reason, and the test asserts that reason
(the nets and devices the kit LVS's cross-reference names, the DRC rule). A kit LVS run that
gives no verdict is an error, never a pass."""
import pytest

from romux import layout as L


def _lvs(tmp_path, cell, **fault):
    gds = L.build(tmp_path / "f.gds", cells=[cell], **fault)
    r = L.lvs(cell, gds, tmp_path / "lvs")
    assert not r["match"], f"planted fault {fault} on {cell} passed LVS"
    return r["diff"]


@pytest.mark.damage
def test_fault_aoimux2_inputs_swapped(tmp_path):
    """A0 and A1 labels swapped: topology equal, so the nets pair up, but A0's label sits on the
    schematic's A1 and back (the kit's strict port mode fails it)."""
    d = _lvs(tmp_path, "romux_aoimux2_1", swap="A0:A1")
    assert {(x["layout"].upper(), x["schematic"].upper()) for x in d["renamed"]} == {("A0", "A1"), ("A1", "A0")}


@pytest.mark.damage
def test_fault_only_contact_removed(tmp_path):
    """The output inverter's gate node m has one Cont (its pad); without it the inverter's gates
    float: LVS names m and the output inverter's devices."""
    d = _lvs(tmp_path, "romux_tgmux2_1", omit=["cont:m:pad"])
    assert "M" in {str(x["schematic"]).upper() for x in d["nets"]}, d["nets"]
    assert {"MNO", "MPO"} <= L.lvs_names({**d, "nets": [], "pins": []}), d["devices"]
    assert d["renamed"] == []


@pytest.mark.damage
def test_fault_mux4_inner_node_cut(tmp_path):
    """The wire of first-level node m01 (tag wire:m01) cut: LVS names m01 or a device on it."""
    d = _lvs(tmp_path, "romux_tgmux4_1", omit=["wire:m01"])
    on_m01 = {"M01", "MNT0", "MPT0", "MNT1", "MPT1", "MNU0", "MPU0"}
    assert on_m01 & L.lvs_names(d), d


@pytest.mark.damage
def test_fault_metal1_spacing():
    """A Metal1 bar closer than M1.b to the top VSS rail (fault=m1_space), checked in the
    library's one kit DRC run: the kit DRC names M1.b and only it."""
    cell, fault = L.PLANTED_DRC
    assert fault == "m1_space"
    v = L.drc_library()["planted"][f"{cell}__planted"]
    assert v and {x["rule"] for x in v} == {"M1.b"}


def test_lvs_of_a_missing_layout_raises(tmp_path):
    with pytest.raises(L.ChainError, match="no_such.gds"):
        L.lvs("romux_tgmux2_1", tmp_path / "no_such.gds", tmp_path / "lvs")


def test_lvs_that_crashes_raises(tmp_path, monkeypatch):
    """The kit's runner not found (the interpreter exits at once): an error naming the cell."""
    monkeypatch.setattr(L, "RUN_LVS", tmp_path / "run_lvs_missing.py")
    gds = L.build(tmp_path / "f.gds", cells=["romux_tgmux2_1"])
    with pytest.raises(L.ChainError, match="romux_tgmux2_1"):
        L.lvs("romux_tgmux2_1", gds, tmp_path / "lvs")
