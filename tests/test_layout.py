"""Layout chain: kit DRC (library + abutment array, one run), kit LVS per cell, and planted
faults that must make the chain fail (the XOR against the kit's cells: test_layout_xor.py)."""
import pytest
import yaml

from faults import FaultError, plant
from romux import layout as L
from romux.paths import ROOT, TECH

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
# Each is a patch of tests/faults/ applied to a copy of this run's library (faults.plant).
def test_fault_tgmux2_inputs_swapped(lib, tmp_path):
    gds = plant("labels_swapped", lib, tmp_path / "f.gds", cell="romux_tgmux2_1", a="A0", b="A1")
    r = L.lvs("romux_tgmux2_1", gds, tmp_path / "lvs")
    assert not r["match"]
    assert {(x["layout"].upper(), x["schematic"].upper()) for x in r["diff"]["renamed"]} == {("A0", "A1"), ("A1", "A0")}


def test_unknown_tag_is_refused(lib, tmp_path):
    """A fault whose tag names no shape would be silently harmless: the patch refuses it."""
    with pytest.raises(FaultError, match="no shape tagged cont:nonet:pad in romux_tgmux2_1"):
        plant("contact_removed", lib, tmp_path / "f.gds", cell="romux_tgmux2_1", net="nonet")


def test_fault_load_well_tie_removed(lib, tmp_path):
    """The ntap that ties MLP's well to its drain X_P removed: the load's bulk floats, LVS fails."""
    gds = plant("well_tie_removed", lib, tmp_path / "f.gds", cell="romux_sclmux2", device="MLP")
    r = L.lvs("romux_sclmux2", gds, tmp_path / "lvs")
    assert not r["match"]
    assert {"MLP", "X_P"} <= L.lvs_names(r["diff"]), r["diff"]


def test_fault_tail_device_bypassed(lib, tmp_path):
    """The upper tail device's gate removed (its source and drain one diffusion): LVS fails."""
    gds = plant("tail_gate_removed", lib, tmp_path / "f.gds", cell="romux_sclmux2", device="MT2")
    r = L.lvs("romux_sclmux2", gds, tmp_path / "lvs")
    assert not r["match"]
    assert "MT2" in L.lvs_names(r["diff"]), r["diff"]


def test_same_named_labels_are_one_metal_net(lib):
    """Each Metal2 label name (bias tracks, their straps' taps) is one net by metal alone."""
    split = {c: {n: k for n, k in names.items() if k != 1} for c, names in L.label_nets().items()}
    assert {c: v for c, v in split.items() if v} == {}


def test_fault_bias_strap_removed(lib, tmp_path):
    """The Metal3 strap joining VBN1's track copies and the tail gate's tap removed: the tap is
    unlabelled, so the kit LVS sees the tail gate cut off; the metal-only check sees the track
    copies split."""
    gds = plant("bias_strap_removed", lib, tmp_path / "f.gds", cell="romux_sclmux2", net="VBN1")
    assert L.label_nets(gds)["romux_sclmux2"]["VBN1"] > 1
    r = L.lvs("romux_sclmux2", gds, tmp_path / "lvs")
    assert not r["match"]
    assert "VBN1" in {x["schematic"].upper() for x in r["diff"]["renamed"]}, r["diff"]


def test_stscl_tags_for_the_deck(lib, tmp_path):
    """The library carries every shape tag the STSCL faults look for: each fault applies to a
    copy (a patch that finds no tagged shape raises)."""
    gds = lib
    for k, d in enumerate(("MT1", "MT2")):
        gds = plant("tail_gate_removed", gds, tmp_path / f"t{k}.gds", cell="romux_sclmux2", device=d,
                    **{"as": f"romux_sclmux2__tail_{d}"})
    for d in ("MLP", "MLN"):
        gds = plant("well_tie_removed", gds, tmp_path / f"w{d}.gds", cell="romux_sclmux2", device=d,
                    **{"as": f"romux_sclmux2__tie_{d}"})
    for n in ("VBN1", "VBN2", "VBP"):
        for s in ("left", "right"):
            gds = plant("bias_end_cut", gds, tmp_path / f"b{n}{s}.gds", cell="romux_sclmux2", net=n,
                        side=s, **{"as": f"romux_sclmux2__bias_{n}_{s}"})


def test_product_build_writes_no_planted_cell(lib):
    """The library and both arrays hold product cells only: every top cell of the library is a
    registered generator cell, and the arrays place nothing else."""
    import json
    import subprocess
    out = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tests" / "cases" / "cell_names.rb"),
                          "-rd", f"gds={lib}"], capture_output=True, text=True, check=True).stdout
    assert sorted(out.split()) == sorted(CELLS)
    for arr in ("romux_drc.json", "romux_deck.json"):
        groups = json.loads((L.GDS / arr).read_text())
        assert {c for g in groups for c in g["cells"]} <= set(CELLS) | {"romux_scl_row"}, arr
        assert not any(k not in ("cells", "box") for g in groups for k in g), arr
