"""Every laid cell against the double-height template (layout/template_check.rb): whole-site
boundary, rails at the template's lines and width over the full width, mirror-symmetric side
edges, no Metal2 in the bias-track band of a cell without bias pins, the rail bands kept
([spec: rail bands]; the cells of rail_bands pending are held to them in tests/open/test_rail_bands.py)
and the ties continuous; and each check's planted fault (tests/cases/template_cases.rb) failing
for its own reason."""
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


PENDING = T["rail_bands"]["pending"]


# every (cell, check) but the bands of a pending cell (held to them by tests/open/test_rail_bands.py)
@pytest.mark.parametrize("cell,check", [(c, k) for c in CELLS for k in CHECKS if not (k == "bands" and c in PENDING)])
def test_template(facts, cell, check):
    assert facts[cell][check] == []


def test_pending_cells_miss_the_bands(facts):
    """rail_bands pending names exactly the laid cells that miss the bands today: a cell that keeps
    them leaves the list (and so comes under test_template), a name that is no laid cell is an error."""
    assert sorted(set(PENDING) - set(CELLS)) == [], "rail_bands pending names cells that are not laid"
    clean = [c for c in PENDING if not facts[c]["bands"]]
    assert clean == [], f"{', '.join(clean)} keep the rail bands: take them off rail_bands pending"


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


HH = round(max(max(h for _, h in T["pdn_stack"]["pads"].get(n, [[0, T["pdn_stack"]["cuts"].get(n, [0])[0]]])) / 2
               + T["rules"][T["rail_bands"]["spacing"][n]] for n in T["rail_bands"]["layers"]), 3)
RAIL_LINES = [(n, y) for n in T["rails"] if n != "width" for y in T["rails"][n]]   # in the file's order (xdist workers collect alike)


def test_band_half_height_is_the_metal5_pad_plus_its_space():
    """The band's half-height, recomputed here from the stack's pads and cuts: the widest reach is
    Metal5's 0.62 um pad (viagen56), a wide line, plus Mn.e."""
    assert HH == round(max(h for _, h in T["pdn_stack"]["pads"]["Metal5"]) / 2 + T["rules"]["Mn_e"], 3)


@pytest.mark.parametrize("layer", T["rail_bands"]["layers"])
@pytest.mark.parametrize("rail", [f"{n}_{y}" for n, y in RAIL_LINES])
def test_planted_band(planted, layer, rail):
    """A box of each band layer one grid step inside each rail's band fails the band check alone
    among the band messages, naming the layer and the rail; the same box with its edge on the
    band's edge passes it."""
    cell, _, res = planted
    net, y = rail.split("_")
    inside = res[f"{cell}__band_{layer}_{rail}_in"]["bands"]
    assert len(inside) == 1 and inside[0].startswith(f"{layer} in the {net} rail band (y={float(y)} +- {HH:g})"), inside
    assert res[f"{cell}__band_{layer}_{rail}_edge"]["bands"] == []


@pytest.mark.parametrize("rail", [f"{n}_{y}" for n, y in RAIL_LINES])
def test_planted_tie_cut(planted, rail):
    """One grid step of a rail's tap Activ cut away (no poly there) fails the tie check, naming the
    rail; the cell as built passes it (test_template)."""
    cell, _, res = planted
    net, y = rail.split("_")
    r = res[f"{cell}__tie_{rail}"]
    assert {k for k in CHECKS if r[k]} == {"ties"}, r
    assert any(m.startswith(f"{net} rail at y={float(y)}:") and "cut" in m for m in r["ties"]), r["ties"]
