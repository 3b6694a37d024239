"""Planted faults: each must fail the chain for its own reason, and the test asserts that reason
(the nets and devices the kit LVS's cross-reference names, the DRC rule). Each fault is a patch of
tests/faults/ applied to a copy of this run's library. A kit LVS run that gives no verdict is an
error, never a pass."""
import pytest

from faults import plant
from romux import layout as L


@pytest.fixture(scope="module")
def lib():
    return L.build_once()


def _lvs(lib, tmp_path, fault, cell, **args):
    gds = plant(fault, lib, tmp_path / "f.gds", cell=cell, **args)
    r = L.lvs(cell, gds, tmp_path / "lvs")
    assert not r["match"], f"planted fault {fault} {args} on {cell} passed LVS"
    return r["diff"]


@pytest.mark.damage
def test_fault_aoimux2_inputs_swapped(lib, tmp_path):
    """A0 and A1 labels swapped: topology equal, so the nets pair up, but A0's label sits on the
    schematic's A1 and back (the kit's strict port mode fails it)."""
    d = _lvs(lib, tmp_path, "labels_swapped", "romux_aoimux2_1", a="A0", b="A1")
    assert {(x["layout"].upper(), x["schematic"].upper()) for x in d["renamed"]} == {("A0", "A1"), ("A1", "A0")}


@pytest.mark.damage
def test_fault_only_contact_removed(lib, tmp_path):
    """The output inverter's gate node m has one Cont (its pad); without it the inverter's gates
    float: LVS names m and the output inverter's devices."""
    d = _lvs(lib, tmp_path, "contact_removed", "romux_tgmux2_1", net="m")
    assert "M" in {str(x["schematic"]).upper() for x in d["nets"]}, d["nets"]
    assert {"MNO", "MPO"} <= L.lvs_names({**d, "nets": [], "pins": []}), d["devices"]
    assert d["renamed"] == []


@pytest.mark.damage
def test_fault_mux4_inner_node_cut(lib, tmp_path):
    """The wire of first-level node m01 (tag wire:m01) cut: LVS names m01 or a device on it."""
    d = _lvs(lib, tmp_path, "wire_cut", "romux_tgmux4_1", net="m01")
    on_m01 = {"M01", "MNT0", "MPT0", "MNT1", "MPT1", "MNU0", "MPU0"}
    assert on_m01 & L.lvs_names(d), d


SPACING_CELL = "romux_tgmux2_1"


@pytest.fixture(scope="module")
def m1_space(lib, tmp_path_factory):
    """The kit DRC on a copy of the library with tests/faults/m1_space.rb planted in SPACING_CELL:
    (violations, the run folder with its report)."""
    d = tmp_path_factory.mktemp("m1_space")
    gds = plant("m1_space", lib, d / "f.gds", cell=SPACING_CELL)
    return L.drc(gds, SPACING_CELL, d / "drc"), d / "drc"


@pytest.mark.damage
def test_fault_metal1_spacing(m1_space):
    """A Metal1 bar closer than M1.b to the top VSS rail (tests/faults/m1_space.rb) in a copy of
    romux_tgmux2_1: the kit DRC names M1.b and only it. The must-pass side is the cell as built,
    clean alone and abutted in the library's own DRC run (test_layout.py::test_drc_and_abutment),
    not waited for here: that run takes minutes and this test would hold a worker idle."""
    v, _ = m1_space
    assert v and {x["rule"] for x in v} == {"M1.b"}, v


def _garble(text: str, how: str) -> str | None:
    """The kit's report damaged as a crashed or cut-off run could leave it (None: no file)."""
    import re
    if how == "missing":
        return None
    if how == "empty":
        return ""
    if how == "no_items":
        return re.sub(r"<items>.*</items>", "", text, flags=re.S)
    if how == "cut_off":
        return text[: text.index("<items>") + len("<items>") + 40]
    if how == "item_without_rule":
        return re.sub(r"<category>[^<]*</category>", "<category></category>", text, count=1)
    raise ValueError(how)


def test_drc_report_as_written_is_read(m1_space, tmp_path):
    """The must-pass side of the reader: the kit's own report, copied, reads back as the run's."""
    v, run = m1_space
    db = next(run.glob("*.lyrdb"))
    copy = tmp_path / db.name
    copy.write_text(db.read_text())
    assert L.read_lyrdb(copy, SPACING_CELL) == v


@pytest.mark.parametrize("how", ["missing", "empty", "no_items", "cut_off", "item_without_rule"])
def test_drc_report_unreadable_fails(m1_space, tmp_path, how):
    """A report the reader cannot read is an error naming the file, never zero violations."""
    _, run = m1_space
    db = next(run.glob("*.lyrdb"))
    bad = tmp_path / db.name
    text = _garble(db.read_text(), how)
    if text is not None:
        bad.write_text(text)
    with pytest.raises(L.ChainError, match=db.name):
        L.read_lyrdb(bad, SPACING_CELL)


def test_lvs_of_a_missing_layout_raises(tmp_path):
    with pytest.raises(L.ChainError, match="no_such.gds"):
        L.lvs("romux_tgmux2_1", tmp_path / "no_such.gds", tmp_path / "lvs")


def test_lvs_that_crashes_raises(lib, tmp_path, monkeypatch):
    """The kit's runner not found (the interpreter exits at once): an error naming the cell."""
    monkeypatch.setattr(L, "RUN_LVS", tmp_path / "run_lvs_missing.py")
    gds = lib
    with pytest.raises(L.ChainError, match="romux_tgmux2_1"):
        L.lvs("romux_tgmux2_1", gds, tmp_path / "lvs")
