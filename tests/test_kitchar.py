"""The kit's cells through romux's own characterizer ([spec: study kit characterized alike], [spec: bar kit agreement]): sg13g2_mux2_1 extracted
from the kit's GDS and characterized like every romux cell, into build/char/ only (never into our
Liberty), on the kit's index points, its data-arc delays close to the kit's own Liberty; a table
halved on purpose is seen. make report characterizes mux4_1 and ebufn_2 too (romux/kitchar.py,
report/liberty_kit.md) and reads this result back from build/char/."""
import numpy as np
import pytest

from romux import characterize as K
from romux import kitchar
from romux.paths import ROOT

KIT = "sg13g2_mux2_1"
TOL = K.SET["kit_agreement"]      # [spec: bar kit agreement] (tech/characterize.yaml)


@pytest.fixture(scope="module")
def res():
    return K.results_all(["typ"], [KIT])["typ"]


def test_kit_cell_characterized_from_its_extraction_into_build(res):
    r = res[KIT]
    assert r["source"].startswith("extracted"), r["source"]
    assert (K.CHAR / "typ" / f"{KIT}.json").exists()
    for lib in (ROOT / "views" / "lib").glob("*.lib"):
        assert "sg13g2_" not in lib.read_text(), f"{lib.name} holds a kit cell"


def test_tables_on_the_kit_index_points(res):
    sl, ld = K.indices("typ")
    a = kitchar.data_arc(res[KIT])
    for kind in kitchar.KINDS:
        edge, _ = kitchar.FIELD[kind]
        assert set(a["tables"][edge]) == {f"{i},{j}" for i in range(len(sl)) for j in range(len(ld))}


def _data_delay_mean(res):
    _, stats = kitchar.against_kit(res, "typ", cells=[KIT], arcs=kitchar.data_arc)
    return {k: v[0] for (c, k), v in stats.items() if k.startswith("cell_")}


def test_data_arc_delays_agree_with_the_kit_liberty(res):
    means = _data_delay_mean(res)
    assert means and all(abs(m) <= TOL for m in means.values()), \
        f"{KIT} through romux/characterize.py against the kit's Liberty: {means} (bound {TOL:.0%})"


def test_a_halved_table_is_seen(res):
    bad = {KIT: {**res[KIT], "arcs": [{**a, "tables": {e: {p: [v[0] * 0.5, *v[1:]] for p, v in t.items()}
                                                         for e, t in a["tables"].items()}}
                                       for a in res[KIT]["arcs"]]}}
    means = _data_delay_mean(bad)
    assert all(m < -TOL for m in means.values()), means
