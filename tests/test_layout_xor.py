"""No romux cell copies a kit standard cell (layout/xor.rb): every window of each half, mirrored
or not, slid on the site grid, XORs to at least xor.min_fraction of the kit cell's area. The
check must find a kit cell stacked into a double-height cell and a kit cell with a small Metal1
square added, both built here from the kit GDS (tests/cases/xor_cases.rb)."""
import json

import pytest
import yaml

from romux import layout as L
from romux.paths import ROOT, TECH

CELLS = L.laid_cells()
FRAC = yaml.safe_load((TECH / "template.yaml").read_text())["xor"]["min_fraction"]   # [spec: ci XOR]


@pytest.fixture(scope="session")
def xor_lib():
    L.build_once()
    return L.xor()


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("xor") / "cases.gds"
    L.klayout(ROOT / "tests" / "cases" / "xor_cases.rb", kit=L.KIT_GDS, out=out)
    return L.xor(out), json.loads(out.with_suffix(".json").read_text())


@pytest.mark.parametrize("cell", CELLS)
def test_no_window_copies_a_kit_cell(xor_lib, cell):
    assert xor_lib[cell]["flagged"] == []


def _window(res, kit, half, mirror, x):
    return [w for w in res["flagged"]
            if (w["kit"], w["half"], w["mirror"]) == (kit, half, mirror) and abs(w["x"] - x) < 1e-6]


def test_stacked_kit_cells_are_found(cases):
    """Two kit cells, one mirrored, stacked into one 7.56 um cell: both copies found, each in its
    half, with its mirroring and offset, XOR zero."""
    res, meta = cases
    for kit, (half, mirror, x) in meta["xor_stack"].items():
        w = _window(res["xor_stack"], kit, half, mirror, x)
        assert w and w[0]["xor_um2"] == 0, (kit, res["xor_stack"]["flagged"])


def test_kit_cell_with_a_metal1_square_is_found(cases):
    """The square is all the XOR there is, and it stays below the bar."""
    res, meta = cases
    (kit, (half, mirror, x)), = meta["xor_square"].items()
    x0, y0, x1, y1 = meta["square"]
    w = _window(res["xor_square"], kit, half, mirror, x)
    assert w, res["xor_square"]
    assert w[0]["xor_um2"] == pytest.approx((x1 - x0) * (y1 - y0), abs=1e-4)
    assert 0 < w[0]["fraction"] < FRAC
    assert {f["kit"] for f in res["xor_square"]["flagged"]} == {kit}


def test_missing_kit_gds_is_named(tmp_path, monkeypatch):
    monkeypatch.setattr(L, "KIT_GDS", tmp_path / "no_such_kit.gds")
    with pytest.raises(L.ChainError, match="no_such_kit.gds"):
        L.xor(L.build_once())
