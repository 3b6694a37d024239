"""Cell areas from the laid library (prBoundary), the table build/layout/areas.md, and the
template's area bounds (tech/template.yaml area_bounds: sclmux2 at most 60 um2)."""
import pytest
import yaml

from romux import layout as L
from romux.paths import TECH

BOUNDS = yaml.safe_load((TECH / "template.yaml").read_text()).get("area_bounds", {})


@pytest.fixture(scope="module")
def areas():
    L.build_once()
    return L.areas()


def test_every_laid_cell_has_an_area(areas):
    assert set(L.laid_cells()) <= set(areas)
    site = yaml.safe_load((TECH / "template.yaml").read_text())["site"]["width"]
    for c in L.laid_cells():
        assert abs(areas[c]["sites"] * site - areas[c]["width"]) < 1e-6, c


def test_area_bounds_hold(areas):
    assert BOUNDS, "tech/template.yaml has no area_bounds"
    assert L.area_violations(areas, BOUNDS) == []


def test_area_bound_can_fail(areas):
    c, b = next(iter(BOUNDS.items()))
    bad = L.area_violations(areas, {c: areas[c]["area"] - 1.0, "romux_nocell": 1.0})
    assert len(bad) == 2 and bad[0].startswith(c) and "not laid" in bad[1]
