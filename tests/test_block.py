"""The routed block (issue: a real block): every romux CMOS row cell placed and routed with the
kit's cells, signed off by the kit's DRC and LVS on the merged GDS; planted damage caught."""
import re

import pytest

from romux import block as B

ROW_CELLS = B.row_cells()     # every laid row cell (a cell without layout: test_layout_coverage)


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




def test_kit_drc_zero(blk):
    assert blk["drc"] == [], blk["drc"][:5]

def test_kit_lvs_match(blk):
    assert blk["lvs"]["match"], f"block LVS mismatch, see {blk['lvs']['log']}"

@pytest.mark.damage
def test_lef_pin_off_damage_caught():
    """A romux LEF pin moved off its GDS shape: the router reaches the wrong place, and the kit
    LVS or DRC of the merged block says so."""
    r = B.run("pinblock", damage="pin_off")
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
def test_single_row_damage_caught_by_rail_check(blk):
    """A double-height cell moved by one CoreSite row puts its VSS rails on VDD follow-pins."""
    d = (B.BUILD / "block" / "muxblock" / "def" / "muxblock.def").read_text()
    bad, inst = B.shift_to_single_row(d)
    f = B.BUILD / "block" / "damage" / "single_row.def"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(bad)
    found = B.rails(f)
    assert len(found) == 1 and found[0].startswith(inst) and "VDD follow-pins" in found[0]



def test_missing_input_is_named(tmp_path, monkeypatch):
    monkeypatch.setattr(B, "ROMUX_LIB", tmp_path / "nothing.lib")
    with pytest.raises(B.BlockError, match="nothing.lib"):
        B.synth(B.config("pinblock"), tmp_path)


def test_move_lef_pin_names_missing_pin():
    with pytest.raises(B.BlockError, match="no PIN Q"):
        B.move_lef_pin(B.ROMUX_LEF.read_text(), "romux_tgmux2_1", "Q")
