"""romux's own deck (checks/romux.lvs): each rule on its must-pass and must-fail layouts
(tests/cases/deck_cases.rb), then every laid cell, the abutment array and planted faults.

Everything the deck checks is built and checked once per pytest run, whichever xdist worker
gets there first (a file lock in build/deck/); the tests read the results.
"""
from __future__ import annotations

import fcntl
import json
import os
import time
import uuid
from pathlib import Path

import pytest
import yaml

from romux import deck
from romux.paths import BUILD, KIT

OUT = BUILD / "deck"
RULES = deck.rule_ids()                    # rule key -> ID
# case names: deck_<short>_<pass|fail>[_what]; the short name of each rule key
SHORT = {"well_space": "nw", "load_well": "lw", "bias_track": "bt", "tail_stack": "ts"}
RUN_ID = os.environ.get("PYTEST_XDIST_TESTRUNUID") or f"solo-{os.getpid()}-{uuid.uuid4().hex[:6]}"


def _once(name: str, build):
    """Run build(out_dir) once per pytest run across xdist workers; returns its JSON-able result."""
    OUT.mkdir(parents=True, exist_ok=True)
    stamp = OUT / f"{name}.done.json"
    with open(OUT / f"{name}.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if stamp.exists():
            got = json.loads(stamp.read_text())
            if got.get("run") == RUN_ID:
                return got["result"]
        t0 = time.monotonic()
        result = build(OUT)
        stamp.write_text(json.dumps({"run": RUN_ID, "seconds": time.monotonic() - t0, "result": result}))
        return result


def _cases(out: Path):
    gds, cdl = deck.build_cases(out / "cases")
    return deck.run(gds, out / "cases" / "cases.json", cdl=(deck.CDL, cdl))


@pytest.fixture(scope="session")
def cases():
    return _once("cases", _cases)


def test_template_section_matches_the_kit():
    tpl = yaml.safe_load(deck.TEMPLATE.read_text())
    sec = tpl["romux_deck"]
    assert set(RULES) == set(SHORT)
    assert RULES["well_space"] == "NW.b1"
    kit = json.loads((KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())
    key = sec["well_space_rule"]
    assert float(tpl["rules"][key]) == float(kit["drc_rules"][key])


def test_every_rule_id_is_in_the_deck():
    text = deck.DECK.read_text()
    for rid in RULES.values():
        assert text.count(rid) >= 2, rid          # its comment and its message


def _of(cases, key, verdict):
    pre = f"deck_{SHORT[key]}_{verdict}"
    got = {u: r for u, r in cases.items() if u == pre or u.startswith(pre + "_")}
    assert got, f"no {verdict} layout for {key}"
    return got


@pytest.mark.parametrize("key", sorted(SHORT))
def test_must_pass(cases, key):
    for unit, r in _of(cases, key, "pass").items():
        assert not deck.failed(r), (unit, deck.summary({unit: r}))


@pytest.mark.parametrize("key", sorted(SHORT))
def test_must_fail_for_its_rule_only(cases, key):
    for unit, r in _of(cases, key, "fail").items():
        assert deck.failed(r) == {RULES[key]}, (unit, deck.summary({unit: r}))


def test_every_case_is_judged(cases):
    assert all(any(u.startswith(f"deck_{s}_") for s in SHORT.values()) for u in cases), sorted(cases)


def test_tail_reference_comes_from_the_schematic(cases):
    r = cases["deck_ts_pass"]
    assert r["tail_chains_ref"] == [len(yaml.safe_load(deck.TEMPLATE.read_text())["romux_deck"]["tail_gate_nets"])]
    assert r["tail_chains"] == r["tail_chains_ref"]
    assert cases["deck_ts_fail"]["tail_chains"] == [1]


def test_unknown_cell_is_an_error(tmp_path, cases):
    with pytest.raises(deck.DeckError, match="no_such_cell"):
        deck.run(OUT / "cases" / "cases.gds", tmp_path / "x.json", cells=["no_such_cell"])


def test_kit_drc_misses_what_nw_b1_here_finds(cases, tmp_path):
    """The reason for the deck: the kit's own NW.b1 (net-aware, but joining source and drain
    through Activ) passes the drain-tied load well of deck_nw_fail, which ours flags."""
    assert deck.failed(cases["deck_nw_fail"]) == {RULES["well_space"]}
    rdb = tmp_path / "kit.lyrdb"
    kit_drc = KIT / "libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
    deck.klayout(kit_drc, input=OUT / "cases" / "cases.gds", topcell="deck_nw_fail", report=rdb,
                 run_mode="flat", no_beol="true", threads=1)
    import xml.etree.ElementTree as ET
    items = ET.parse(rdb).getroot().find("items")
    cats = [i.find("category").text.strip("'") for i in items] if items is not None else []
    assert "NW.b1" not in cats, cats


# ------------------------------------------------------------------ laid cells
ROOT = deck.ROOT
FAMILIES = sorted(p.parent.name for p in ROOT.glob("cells/*/*.rb") if p.stem == p.parent.name)
STSCL_FAULT_CELL = "romux_sclmux2"


def _laid(out: Path):
    """The library of this run (romux.layout.build_once), the deck on it, then planted faults:
    tests/faults/ patches on a copy of it, each on a renamed copy of STSCL_FAULT_CELL (the upper
    tail device's gate removed; the right end of the first bias track cut)."""
    from faults import plant
    from romux import cells as C
    from romux import layout as L
    d = out / "laid"
    d.mkdir(parents=True, exist_ok=True)
    lib = L.build_once()                 # the library and deck array of this run, built once
    res = {"lib": deck.run(lib, d / "romux.json")}
    if res["lib"].get(STSCL_FAULT_CELL):
        upper = deck.tail_gate_nets()[-1]
        dev = [x.name for x in C.get(STSCL_FAULT_CELL).devices if x.g == upper]
        assert len(dev) == 1, f"{STSCL_FAULT_CELL}: one tail device on {upper}, not {dev}"
        gds = plant("tail_gate_removed", lib, d / "faults_tail.gds", cell=STSCL_FAULT_CELL,
                    device=dev[0], **{"as": f"{STSCL_FAULT_CELL}__tail"})
        gds = plant("bias_end_cut", gds, d / "faults.gds", cell=STSCL_FAULT_CELL,
                    net=deck.bias_nets()[0], side="right", **{"as": f"{STSCL_FAULT_CELL}__bias"})
        res["faults"] = deck.run(gds, d / "faults.json", [f"{STSCL_FAULT_CELL}__{k}" for k in ("tail", "bias")])
    return res


def _need_generators():
    """The laid checks need the layout generators: without them they fail, naming what is missing."""
    if not (ROOT / "layout" / "build.rb").exists():
        pytest.fail("layout/build.rb (the library's layout generator) is missing: no cell can be laid")


@pytest.fixture(scope="session")
def laid():
    _need_generators()
    return _once("laid", _laid)


def _array(out: Path):
    """The deck array of this run: its own run, which another xdist worker may make meanwhile."""
    from romux import layout as L
    L.build_once()
    return deck.run(L.DECK_ARRAY, out / "laid" / "romux_drc.json")


@pytest.fixture(scope="session")
def laid_array():
    _need_generators()
    return _once("array", _array)


# first of the laid checks: the longest single deck run, so that another worker takes the
# library, the faults and the cases meanwhile
def test_abutment_array_passes(laid_array):
    assert laid_array
    for unit, r in laid_array.items():
        assert not deck.failed(r), deck.summary({unit: r})


@pytest.mark.parametrize("family", FAMILIES)
def test_laid_cells_pass(laid, family):
    units = {u: r for u, r in laid["lib"].items() if u.startswith(f"romux_{family}")}
    assert units, f"no laid cell of {family} in the library"
    for unit, r in units.items():
        assert not deck.failed(r), deck.summary({unit: r})


def test_laid_stscl_cells_have_their_schematic_tail(laid):
    stscl = {u: r for u, r in laid["lib"].items() if r.get("tail_chains_ref")}
    assert STSCL_FAULT_CELL in stscl, sorted(laid["lib"])
    for unit, r in stscl.items():
        assert r["tail_chains"] == r["tail_chains_ref"], unit


def test_laid_sclmux2_load_wells_are_seen(laid):
    """NW.b1 and RX.LW1 are not vacuous on the real cell: both drain-tied wells are found."""
    assert laid["lib"][STSCL_FAULT_CELL]["load_wells"] == ["X_N", "X_P"]


def test_fault_tail_device_bypassed(laid):
    r = laid["faults"][f"{STSCL_FAULT_CELL}__tail"]
    assert deck.failed(r) == {RULES["tail_stack"]}, deck.summary({"tail": r})


def test_fault_bias_segment_deleted(laid):
    r = laid["faults"][f"{STSCL_FAULT_CELL}__bias"]
    assert deck.failed(r) == {RULES["bias_track"]}, deck.summary({"bias": r})
