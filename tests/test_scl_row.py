"""The STSCL row ([spec: composite STSCL chain]): sclbias, c2scl, sclmux2, sclmux4, scl2c abutted, in R0, in
MX and with a filler; kit DRC (one run over the three rows), kit LVS against the row CDL
written from the cell list, romux's deck (RX.BT1: every bias track continuous), and the chain
c2scl -> sclmux2 -> sclmux4 -> scl2c in ngspice at typ and slow, woken from SLEEP."""
import pytest

from faults import plant
from romux import deck, layout as L, scl_row as S

CORNERS = ("typ", "slow")


@pytest.fixture(scope="module")
def row():
    return S.build_row()


def test_row_drc_clean(row):
    """The rows sit in the library's DRC array (layout/arrays.rb), judged by its one run."""
    d = L.drc_library()
    groups = __import__("json").loads((L.GDS / "romux_drc.json").read_text())
    assert any(g["cells"] == ["romux_scl_row"] for g in groups), "no STSCL row in the DRC array"
    assert d["per_cell"]["romux_scl_row"] == [], d["per_cell"]["romux_scl_row"][:5]


@pytest.mark.parametrize("top", S.ROW_TOPS)
def test_row_lvs(row, top):
    gds, cdl = row
    r = S.row_lvs(gds, cdl, top, S.ROW_DIR / f"lvs_{top}")
    assert r["match"], f"LVS mismatch, see {r['log']}"


def test_row_deck_clean(row):
    gds, _ = row
    res = deck.run(gds, S.ROW_DIR / "deck.json", cells=list(S.ROW_TOPS))
    for top in S.ROW_TOPS:
        assert not deck.failed(res[top]), deck.summary({top: res[top]})
        assert res[top]["tail_chains"] == res[top]["tail_chains_ref"] != []


def test_row_cdl_shares_only_abutment_nets():
    text = S.row_cdl()
    head = text.splitlines()[0].split()[2:]
    assert {"VDD", "VSS", "VBN1", "VBN2", "VBP"} <= set(head)
    assert all(n in ("VDD", "VSS", "VBN1", "VBN2", "VBP") or n.startswith("I") for n in head)


def test_row_refuses_an_unlaid_cell():
    with pytest.raises(L.ChainError, match="romux_sclnone"):
        S.build_row(["romux_c2scl", "romux_sclnone"])


@pytest.fixture(scope="module")
def chain():
    return S.chain_results(CORNERS)


@pytest.mark.parametrize("cn", CORNERS)
def test_chain_passes_a_bit_and_wakes(chain, cn):
    r = chain[cn]
    assert not isinstance(r, Exception), r
    assert S.chain_verdict(cn, r) == []


def test_chain_wrong_select_is_caught(tmp_path):
    """sclmux2's select held at 1 (fault scl_chain_select_high on a copy of the chain bench deck)
    passes A1 (held at 1): OUT is 1 before IN rises."""
    good = tmp_path / "scl_chain_typ.sp"
    good.write_text(S.chain_deck("typ"))
    bad_deck = plant("scl_chain_select_high", good, tmp_path / "scl_chain_select_high_typ.sp")
    r = S.chain_run({"typ": bad_deck.read_text()}, name="scl_chain_select_high")["typ"]
    assert not isinstance(r, Exception), r
    bad = S.chain_verdict("typ", r)
    assert any("OUT not 0 after waking" in b for b in bad), bad
