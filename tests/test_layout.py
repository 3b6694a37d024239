"""Layout chain: kit DRC (library + abutment array, one run), kit LVS per cell, and planted
faults that must make the chain fail (the XOR against the kit's cells: test_layout_xor.py)."""
import pytest
import yaml

from romux import layout as L
from romux.paths import TECH

CELLS = L.laid_cells()
LVS_CELLS = L.lvs_cells()
T = yaml.safe_load((TECH / "template.yaml").read_text())


@pytest.fixture(scope="session")
def lib():
    return L.build_once()


@pytest.fixture(scope="session")
def drc_lib(lib):
    return L.drc_library()


def test_template_is_symmetric():
    h = T["site"]["height"]
    assert T["rails"]["VDD"] == [h / 2]
    assert sorted(T["rails"]["VSS"]) == [0.0, h]
    rw = T["rails"]["width"] / 2
    for net in ("VBN1", "VBN2", "VBP"):
        lo, hi = T["bias_tracks"][net]
        assert abs(lo + hi - h) < 1e-9, net                    # mirror pair about the VDD line
        for y in (lo, hi):                                       # never on a rail
            for r in T["rails"]["VSS"] + T["rails"]["VDD"]:
                assert abs(y - r) >= rw + T["bias_tracks"]["width"] / 2, (net, y)
    nw = T["nwell"]
    assert nw["load_keepout"] >= T["rules"]["NW_b1"] + nw["x_overhang"]


def test_drc_library_clean(drc_lib):
    assert drc_lib["violations"] == [], drc_lib["violations"][:5]


@pytest.mark.parametrize("cell", CELLS)
def test_drc_and_abutment(drc_lib, cell):
    """Zero kit-DRC errors on the cell alone, next to every cell in R0/MX/MY, in the double row."""
    assert drc_lib["per_cell"].get(cell, []) == []


@pytest.mark.parametrize("cell", LVS_CELLS)
def test_lvs(lib, cell):
    r = L.lvs(cell)
    assert r["match"], f"LVS mismatch, see {r['log']}"


# ---------------------------------------------------------------- planted faults
def test_fault_tgmux2_inputs_swapped(tmp_path):
    gds = L.build(tmp_path / "f.gds", cells=["romux_tgmux2_1"], swap="A0:A1")
    r = L.lvs("romux_tgmux2_1", gds, tmp_path / "lvs")
    assert not r["match"]
    assert {(x["layout"].upper(), x["schematic"].upper()) for x in r["diff"]["renamed"]} == {("A0", "A1"), ("A1", "A0")}


def test_unknown_omit_tag_is_refused(tmp_path):
    with pytest.raises(L.ChainError):
        L.build(tmp_path / "f.gds", cells=["romux_tgmux2_1"], omit=["cont:nonet:pad"])


def test_fault_load_well_tie_removed(tmp_path):
    """The ntap that ties MLP's well to its drain X_P removed: the load's bulk floats, LVS fails."""
    gds = L.build(tmp_path / "f.gds", cells=["romux_sclmux2"], omit=["tie:MLP"])
    r = L.lvs("romux_sclmux2", gds, tmp_path / "lvs")
    assert not r["match"]
    assert {"MLP", "X_P"} <= L.lvs_names(r["diff"]), r["diff"]


def test_fault_tail_device_bypassed(tmp_path):
    """The upper tail device's gate removed (its source and drain one diffusion): LVS fails."""
    gds = L.build(tmp_path / "f.gds", cells=["romux_sclmux2"], omit=["tail:MT2"])
    r = L.lvs("romux_sclmux2", gds, tmp_path / "lvs")
    assert not r["match"]
    assert "MT2" in L.lvs_names(r["diff"]), r["diff"]


def test_same_named_labels_are_one_metal_net(lib):
    """Each Metal2 label name (bias tracks, their straps' taps) is one net by metal alone."""
    split = {c: {n: k for n, k in names.items() if k != 1} for c, names in L.label_nets().items()}
    assert {c: v for c, v in split.items() if v} == {}


def test_fault_bias_strap_removed(tmp_path):
    """The Metal3 strap joining VBN1's track copies and the tail gate's tap removed: the tap is
    unlabelled, so the kit LVS sees the tail gate cut off; the metal-only check sees the track
    copies split."""
    gds = L.build(tmp_path / "f.gds", cells=["romux_sclmux2"], omit=["strap:VBN1"])
    assert L.label_nets(gds)["romux_sclmux2"]["VBN1"] > 1
    r = L.lvs("romux_sclmux2", gds, tmp_path / "lvs")
    assert not r["match"]
    assert "VBN1" in {x["schematic"].upper() for x in r["diff"]["renamed"]}, r["diff"]


def test_stscl_tags_for_the_deck(tmp_path):
    """Every name tag the deck engineer's planted faults use exists (build refuses unknown ones)."""
    tags = ["tie:MLP", "tie:MLN", "tail:MT1", "tail:MT2"]
    tags += [f"bias:{n}:{s}" for n in ("VBN1", "VBN2", "VBP") for s in ("left", "right")]
    L.build(tmp_path / "f.gds", cells=["romux_sclmux2"], omit=tags)
