"""Every laid cell against the double-height template (layout/template_check.rb): whole-site
boundary, rails at the template's lines and width over the full width, mirror-symmetric side
edges, no Metal2 in the bias-track band of a cell without bias pins; and each check's planted
fault (tests/cases/template_cases.rb) failing for its own reason."""
import pytest
import yaml

from romux import cells as C
from romux import layout as L
from romux.paths import TECH

from conftest import TEMPLATE_CHECKS as CHECKS

CELLS = L.laid_cells()
T = yaml.safe_load((TECH / "template.yaml").read_text())
POWER = {n for n in T["rails"] if n != "width"}
BIAS = {n for n in T["bias_tracks"] if n != "width"}


@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("cell", CELLS)
def test_template(facts, cell, check):
    assert facts[cell][check] == []


@pytest.mark.parametrize("cell", CELLS)
def test_every_signal_pin_is_labelled(facts, cell):
    """The check below reads the pins from their labels: each schematic signal pin has one."""
    lib = C.library()
    want = set(lib[cell].pins) - POWER - BIAS if cell in lib else set()
    assert set(facts[cell]["pins"]) == want


# each case: the checks that must fail, and a piece of the message naming the reason
PLANTED = {
    "boundary": ({"boundary"}, "not a whole number of"),
    "rail_narrow": ({"rails", "edges"}, f"VSS rail at y={max(T['rails']['VSS'])}: Metal1 missing"),
    "rail_wide": ({"rails", "edges"}, f"VDD rail at y={T['rails']['VDD'][0]}: Metal1 full width above"),
    "rail_short": ({"rails"}, f"VDD rail at y={T['rails']['VDD'][0]}: Metal1 missing"),
    "edges": ({"edges"}, "Activ within"),
    "bias_band": ({"bias_band"}, "Metal2 in the bias-track band"),
}


@pytest.mark.parametrize("case", sorted(PLANTED))
def test_planted_template_fault(planted, case):
    cell, _, res = planted
    checks, why = PLANTED[case]
    r = res[f"{cell}__{case}"]
    assert {k for k in CHECKS if r[k]} == checks
    first = sorted(checks - {"edges"})[0] if checks != {"edges"} else "edges"
    assert any(why in m for m in r[first]), r[first]


def test_bias_band_is_derived_from_the_template(planted):
    lo = max(y for n in BIAS for y in T["bias_tracks"][n] if y < T["site"]["height"] / 2)
    band = lo + T["bias_tracks"]["width"] / 2 + T["rules"]["M2_b"]
    cell, _, res = planted
    msg = res[f"{cell}__bias_band"]["bias_band"][0]
    assert f"y < {round(band, 3):g}" in msg and f"y > {round(T['site']['height'] - band, 3):g}" in msg
