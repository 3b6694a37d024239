"""Router access of every signal pin (tech/template.yaml pins:, metal2_tracks:): the pin's
centre on the Metal1 x grid, and at least pins.min_access Metal2 tracks on which a Via1 fits
(its Metal1 landing inside the pin box, its Metal2 landing M2.b clear of the cell's Metal2).
The planted faults (tests/cases/template_cases.rb) start from a pin that passes both."""
import pytest
import yaml

from romux import layout as L
from romux.paths import TECH

CELLS = L.laid_cells()
T = yaml.safe_load((TECH / "template.yaml").read_text())
NEED = T["pins"]["min_access"]


@pytest.mark.parametrize("cell", CELLS)
def test_pins_on_x_grid(facts, cell):
    off = {n: p.get("x", p.get("error")) for n, p in facts[cell]["pins"].items() if not p.get("on_grid")}
    assert off == {}, f"pins off the {T['pins']['x_grid']} um Metal1 grid"


@pytest.mark.parametrize("cell", CELLS)
def test_pins_metal2_access(facts, cell):
    few = {n: p.get("access", p.get("error")) for n, p in facts[cell]["pins"].items()
           if len(p.get("access", [])) < NEED}
    assert few == {}, f"pins with fewer than {NEED} Metal2 tracks where a Via1 fits"


