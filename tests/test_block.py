"""The routed block ([spec: ci block], [spec: fault block]): every romux CMOS row cell placed and routed with the
kit's cells, and the STSCL row placed explicitly and abutted in the same block,
signed off by the kit's DRC and LVS and romux's deck on the merged GDS; planted damage caught.
Each planted fault is a file of tests/faults/ applied to a copy of a built artifact (the LEF, the
routed DEF, the merged GDS); the flow itself runs as shipped."""
import re

import pytest

from faults import FaultError, plant
from romux import block as B

MUXBLOCK = B.BUILD / "block" / "muxblock"

ROW_CELLS = B.row_cells()     # every laid row cell (a cell without layout: test_layout_coverage)
SCL_SEQ = B.scl_sequence(B.config("muxblock"))   # the STSCL row, fillers included


@pytest.fixture(scope="session")
def blk():
    return B.ensure("muxblock")


@pytest.mark.parametrize("cell", ROW_CELLS)
def test_row_cell_instanced(blk, cell):
    assert blk["cells"].get(cell, 0) >= 1, f"{cell} is not in the routed muxblock"


def test_placement_and_routing_clean(blk):
    # pnr stops unless check_placement is clean (BlockError); the router's own count
    assert blk["route_violations"] == 0


def test_rails_on_vss(blk):
    assert blk["rails"] == []


@pytest.mark.parametrize("cell", B.scl_cells(B.config("muxblock")))
def test_scl_cell_instanced(blk, cell):
    assert blk["cells"].get(cell, 0) == 1, f"{cell} is not once in the routed muxblock"


def test_scl_row_placed_abutted(blk):
    """The STSCL row in the block: every cell FIXED in R0 at the place the flow gave it, each
    abutting the one before (read from the routed DEF)."""
    assert SCL_SEQ and blk["scl_row"]["masters"] == SCL_SEQ
    assert blk["scl_row"]["placement"] == []


def test_scl_row_bias_continuous(blk):
    """romux's deck on the merged block: the bias tracks continue across every abutment (RX.BT1)
    and no other romux rule fails."""
    d = blk["scl_row"]["deck"]
    assert "RX.BT1" in d, "the deck did not run RX.BT1 on the block"
    assert not any(d.values()), {k: v[:3] for k, v in d.items() if v}


@pytest.mark.damage
def test_scl_bias_cut_caught_by_deck(blk):
    """One bias track of the sclmux4 in the merged block cut at its left edge (fault cut_bias on a
    copy of the merged GDS): romux's deck on the block names the cut and the broken abutment
    (RX.BT1)."""
    from romux import deck as D
    out = B.BUILD / "block" / "faults" / "cut_bias"
    gds = plant("cut_bias", MUXBLOCK / "muxblock.gds", out / "scl_cut.gds",
                cell="romux_sclmux4", net="VBN1", template=D.TEMPLATE)
    d = B.deck(gds, "muxblock", out)
    assert any("broken at the abutment of romux_sclmux4" in m for m in d["RX.BT1"]), d["RX.BT1"]


def test_scl_row_check_catches_a_gap(blk, tmp_path):
    """One STSCL cell moved one site right of its neighbour (fault def_scl_gap on a copy of the
    routed DEF): the placement check names it."""
    good = MUXBLOCK / "def" / "muxblock.def"
    m = re.search(r"^\s*- (\S+) romux_sclmux2 \+ FIXED ", good.read_text(), re.M)
    assert m, "no FIXED romux_sclmux2 in the DEF"
    assert B.scl_row_placement(good, SCL_SEQ) == [], "the unpatched DEF must pass"
    f = plant("def_scl_gap", good, tmp_path / "scl_gap.def", cell="romux_sclmux2")
    bad = B.scl_row_placement(f, SCL_SEQ)
    assert any(m.group(1) in b and "does not abut" in b for b in bad), bad


def test_scl_wrapper_ties_and_bias():
    """The generated wrapper: the bias nets shared by every STSCL cell, one tie per held input,
    the CMOS ends on the wrapper's ports and data."""
    c = B.config("muxblock")
    v = B.cells_wrapper("w", [], B.scl_cells(c))
    for net in ("VBN1", "VBN2"):
        assert v.count(f"(scl_{net})") == len(B.scl_cells(c))
    ties = re.findall(r"sg13g2_tie(?:hi|lo) u_tie_(\w+) \(\.L_(?:HI|LO)\(scl_(\w+)\)\)", v)
    assert ties and all(a == b for a, b in ties)
    assert len({b for _, b in ties}) == len(ties)
    for _, net in ties:                    # every tie drives at least one STSCL input
        assert v.count(f"(scl_{net})") >= 2
    assert ".SLEEP(sleep)" in v and ".IREF(iref)" in v and ".VSW(vsw)" in v




def test_kit_drc_zero(blk):
    assert blk["drc"] == [], blk["drc"][:5]

def test_kit_lvs_match(blk):
    assert blk["lvs"]["match"], f"block LVS mismatch, see {blk['lvs']['log']}"

@pytest.mark.damage
def test_lef_pin_off_damage_caught(monkeypatch):
    """A romux LEF pin moved off its GDS shape (fault lef_pin_off on a copy of views/lef/romux.lef,
    the flow unchanged, pointed at the copy): the router reaches the wrong place, and the kit LVS
    or DRC of the merged block says so."""
    out = B.BUILD / "block" / "faults" / "lef_pin_off"
    good = B.ROMUX_LEF.read_text()
    lef = plant("lef_pin_off", B.ROMUX_LEF, out.parent / "lef_pin_off.lef",
                cell="romux_tgmux2_1", pin="A0", dx=0.48)
    monkeypatch.setattr(B, "ROMUX_LEF", lef)
    r = B.run("pinblock", out=out)
    # the damaged copy is the one LEF the run read: OpenROAD (pnr.log) and the merge and checks
    # (the run's recorded lef); the view itself is untouched
    assert r["lef"] == str(lef)
    log = (out / "pnr.log").read_text()
    assert str(lef) in log and str(B.VIEWS / "lef") not in log, "OpenROAD did not read the damaged copy alone"
    assert B.VIEWS.joinpath("lef", "romux.lef").read_text() == good
    assert r["cells"].get("romux_tgmux2_1") == 1
    lvs_bad = not r["lvs"]["match"]
    assert lvs_bad or r["drc"], "a LEF pin off its shape was not caught"
    if lvs_bad:
        log = open(r["lvs"]["log"]).read()
        assert "Netlists don't match" in log


def test_sta_ran(blk):
    assert blk["worst_slack_ns"] is not None and blk["worst_slack_ns"] > 0
    assert blk["leakage_w"] and blk["leakage_w"] > 0


@pytest.mark.damage
def test_single_row_damage_caught_by_rail_check(blk, tmp_path):
    """A double-height cell moved by one CoreSite row (fault def_romux_up_one_row on a copy of the
    routed DEF) puts its VSS rails on VDD follow-pins."""
    good = MUXBLOCK / "def" / "muxblock.def"
    assert B.rails(good) == [], "the unpatched DEF must pass"
    f = plant("def_romux_up_one_row", good, tmp_path / "single_row.def")
    comp = r"^\s*- \S+ romux_\w+ .*$"         # one line per placed romux component
    moved = set(re.findall(comp, f.read_text(), re.M)) ^ set(re.findall(comp, good.read_text(), re.M))
    moved = {re.match(r"\s*- (\S+)", line).group(1) for line in moved}
    assert len(moved) == 1, moved
    inst = moved.pop()
    found = B.rails(f)
    assert len(found) == 1 and found[0].startswith(inst) and "VDD follow-pins" in found[0]



def test_missing_input_is_named(tmp_path, monkeypatch):
    monkeypatch.setattr(B, "ROMUX_LIB", tmp_path / "nothing.lib")
    with pytest.raises(B.BlockError, match="nothing.lib"):
        B.synth(B.config("pinblock"), tmp_path)


def test_move_lef_pin_names_missing_pin(tmp_path):
    """The lef_pin_off fault refuses a pin or a macro it cannot find, naming it."""
    with pytest.raises(FaultError, match="no PIN Q in MACRO romux_tgmux2_1"):
        plant("lef_pin_off", B.ROMUX_LEF, tmp_path / "x.lef", cell="romux_tgmux2_1", pin="Q")
    with pytest.raises(FaultError, match="no MACRO romux_nosuch"):
        plant("lef_pin_off", B.ROMUX_LEF, tmp_path / "x.lef", cell="romux_nosuch", pin="A0")
    assert not (tmp_path / "x.lef").exists()
