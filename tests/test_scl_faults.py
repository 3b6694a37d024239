"""Planted faults on the laid STSCL cells, each failing for its own reason (issue 9, item 4).

All deck faults are drawn by the generators themselves (omit=<tag>, layout/faults.rb) into one
GDS and judged by one run of romux's deck; the input swap is judged by the kit LVS, whose
cross-reference must name the devices on the swapped inputs."""
import pytest

from romux import deck, layout as L

RULES = deck.rule_ids()
LAID = set(L.laid_cells())
MUX4 = "romux_sclmux4"
BIAS_CELL = "romux_sclbias"

# (cell, label, tag, the one rule that must fail)
DECK_FAULTS = [(MUX4, f"tail_{d}", f"tail:{d}", RULES["tail_stack"]) for d in ("MT2", "MT1")]
DECK_FAULTS += [(MUX4, f"bias_{n}_{s}", f"bias:{n}:{s}", RULES["bias_track"])
                for n in deck.bias_nets() for s in ("left", "right")]


@pytest.fixture(scope="module")
def judged(tmp_path_factory):
    d = tmp_path_factory.mktemp("scl_faults")
    have = [f for f in DECK_FAULTS if f[0] in LAID]
    specs = ";".join(f"{c}|{lab}|{tag}" for c, lab, tag, _ in have)
    gds = d / "faults.gds"
    L.klayout("faults.rb", out=gds, specs=specs)
    L.netlists()
    return deck.run(gds, d / "faults.json")


@pytest.mark.parametrize("cell,label,tag,rule", DECK_FAULTS, ids=[f[1] for f in DECK_FAULTS])
def test_deck_fault(judged, cell, label, tag, rule):
    if cell not in LAID:
        pytest.fail(f"{cell} is not laid: no generator registers it")
    r = judged[f"{cell}__{label}"]
    assert deck.failed(r) == {rule}, deck.summary({label: r})


def test_unknown_fault_tag_is_refused(tmp_path):
    with pytest.raises(L.ChainError, match="no shape tagged"):
        L.klayout("faults.rb", out=tmp_path / "f.gds", specs=f"{MUX4}|x|tail:MT9")


def test_sclmux4_a0p_a1p_swapped_is_named_by_lvs(tmp_path):
    """A0_P and A1_P labels swapped: the kit LVS fails, and what it cannot pair is the A0/A1
    branch (data pairs 0 and 1 and the S0 pair above them), nothing else."""
    gds = L.build(tmp_path / "f.gds", cells=[MUX4], swap="A0_P:A1_P")
    r = L.lvs(MUX4, gds, tmp_path / "lvs")
    assert not r["match"]
    mm = L.lvs_mismatch(tmp_path / "lvs")
    assert mm["devices"], mm
    assert all(n.startswith(("D0", "D1", "S0A")) for n in mm["devices"]), mm


def test_sclbias_replica_well_tie_removed_is_named_by_lvs(tmp_path):
    """The ntap tying the replica load MRL's well to its drain removed: the well floats, so the
    kit LVS sees MRL's bulk on no net of the schematic and names MRL."""
    gds = L.build(tmp_path / "f.gds", cells=[BIAS_CELL], omit=["tie:MRL"])
    r = L.lvs(BIAS_CELL, gds, tmp_path / "lvs")
    assert not r["match"]
    mm = L.lvs_mismatch(tmp_path / "lvs")
    assert "RL" in mm["devices"], mm
