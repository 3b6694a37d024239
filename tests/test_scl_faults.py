"""Planted faults on the laid STSCL cells, each failing for its own reason.

The deck faults are patches of tests/faults/ applied in turn to one copy of this run's library,
each damaging a renamed copy of the cell (<cell>__<label>), and judged by one run of romux's
deck (it compares <cell>__<label> with <cell>'s schematic); the input swap and the well tie are
judged by the kit LVS, whose cross-reference must name the devices they touch."""
import pytest

from faults import FaultError, plant
from romux import deck, layout as L

RULES = deck.rule_ids()
LAID = set(L.laid_cells())
MUX4 = "romux_sclmux4"
BIAS_CELL = "romux_sclbias"

# (cell, label, fault file, its arguments, the one rule that must fail)
DECK_FAULTS = [(MUX4, f"tail_{d}", "tail_gate_removed", {"device": d}, RULES["tail_stack"])
               for d in ("MT2", "MT1")]
DECK_FAULTS += [(MUX4, f"bias_{n}_{s}", "bias_end_cut", {"net": n, "side": s}, RULES["bias_track"])
                for n in deck.bias_nets() for s in ("left", "right")]


@pytest.fixture(scope="module")
def lib():
    return L.build_once()


@pytest.fixture(scope="module")
def judged(lib, tmp_path_factory):
    d = tmp_path_factory.mktemp("scl_faults")
    gds = lib
    for k, (cell, label, fault, args, _) in enumerate(f for f in DECK_FAULTS if f[0] in LAID):
        gds = plant(fault, gds, d / f"faults{k}.gds", cell=cell, **args, **{"as": f"{cell}__{label}"})
    return deck.run(gds, d / "faults.json", [f"{c}__{lab}" for c, lab, *_ in DECK_FAULTS if c in LAID])


@pytest.mark.parametrize("cell,label,fault,args,rule", DECK_FAULTS, ids=[f[1] for f in DECK_FAULTS])
def test_deck_fault(judged, cell, label, fault, args, rule):
    if cell not in LAID:
        pytest.fail(f"{cell} is not laid: no generator registers it")
    r = judged[f"{cell}__{label}"]
    assert deck.failed(r) == {rule}, deck.summary({label: r})


def test_unknown_fault_tag_is_refused(lib, tmp_path):
    with pytest.raises(FaultError, match="no shape tagged tail:MT9"):
        plant("tail_gate_removed", lib, tmp_path / "f.gds", cell=MUX4, device="MT9")


def test_sclmux4_a0p_a1p_swapped_is_named_by_lvs(lib, tmp_path):
    """A0_P and A1_P labels swapped: the kit LVS fails, and what it cannot pair is the A0/A1
    branch (data pairs 0 and 1 and the S0 pair above them), nothing else."""
    gds = plant("labels_swapped", lib, tmp_path / "f.gds", cell=MUX4, a="A0_P", b="A1_P")
    r = L.lvs(MUX4, gds, tmp_path / "lvs")
    assert not r["match"]
    mm = L.lvs_mismatch(tmp_path / "lvs")
    assert mm["devices"], mm
    assert all(n.startswith(("D0", "D1", "S0A")) for n in mm["devices"]), mm


def test_sclbias_replica_well_tie_removed_is_named_by_lvs(lib, tmp_path):
    """The ntap tying the replica load MRL's well to its drain removed: the well floats, so the
    kit LVS sees MRL's bulk on no net of the schematic and names MRL."""
    gds = plant("well_tie_removed", lib, tmp_path / "f.gds", cell=BIAS_CELL, device="MRL")
    r = L.lvs(BIAS_CELL, gds, tmp_path / "lvs")
    assert not r["match"]
    mm = L.lvs_mismatch(tmp_path / "lvs")
    assert "RL" in mm["devices"], mm
