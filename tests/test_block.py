"""The routed block (issue: a real block): every romux CMOS row cell placed and routed with the
kit's cells, and the STSCL row placed explicitly and abutted in the same block (issue 12 item 4),
signed off by the kit's DRC and LVS and romux's deck on the merged GDS; planted damage caught."""
import re

import pytest

from romux import block as B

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
    """One bias track of the sclmux4 in the merged block cut at its left edge: romux's deck on the
    block names the cut and the broken abutment (RX.BT1)."""
    import subprocess
    from romux import deck as D
    out = B.BUILD / "block" / "damage"
    out.mkdir(parents=True, exist_ok=True)
    gds = out / "scl_cut.gds"
    subprocess.run(["klayout", "-zz", "-r", str(B.ROOT / "tests" / "cases" / "cut_bias.rb"),
                    "-rd", f"in={B.BUILD / 'block' / 'muxblock' / 'muxblock.gds'}", "-rd", f"out={gds}",
                    "-rd", "cell=romux_sclmux4", "-rd", "net=VBN1",
                    "-rd", f"template={D.TEMPLATE}"], check=True, capture_output=True)
    d = B.deck(gds, "muxblock", out)
    assert any("broken at the abutment of romux_sclmux4" in m for m in d["RX.BT1"]), d["RX.BT1"]


def test_scl_row_check_catches_a_gap(blk):
    """One STSCL cell moved one site right of its neighbour: the placement check names it."""
    d = (B.BUILD / "block" / "muxblock" / "def" / "muxblock.def").read_text()
    m = re.search(r"^(\s*- (\S+) romux_sclmux2 \+ FIXED \( )(-?\d+)", d, re.M)
    assert m, "no FIXED romux_sclmux2 in the DEF"
    f = B.BUILD / "block" / "damage" / "scl_gap.def"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(d[:m.start(3)] + str(int(m.group(3)) + 480) + d[m.end(3):])
    bad = B.scl_row_placement(f, SCL_SEQ)
    assert any(m.group(2) in b and "does not abut" in b for b in bad), bad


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
