"""Positional LVS (romux.layout.lvs_ports): every laid cell's CDL .SUBCKT line judged by
position. The kit's own LVS of a cell pairs the top cell's pins by name, so two pins swapped on
the line (the body unchanged) still match, while every positional user of the line (a block
netlist from OpenROAD's write_cdl, a SPICE bench) wires them wrong. Here one wrapper top holds
one instance of each cell with top-level labels I<k>_P<j> on its pins in the Verilog module's
port order (views/verilog/romux.v), against a copy of the CDL with one X line per cell: one kit
LVS run (strict port mode) for the library, one more for the planted swaps."""
import pytest

from faults import plant
from romux import layout as L

CELLS = L.lvs_cells()
CELL = "romux_aoimux2_1"
VERILOG = "views/verilog/romux.v"


@pytest.fixture(scope="session")
def positional():
    return L.lvs_ports_library()


@pytest.mark.parametrize("cell", CELLS)
def test_positional_lvs(positional, cell):
    """The cell's CDL line, position by position, against its layout's pins in the Verilog order."""
    assert cell in positional["cells"], f"{cell} is not in the positional LVS run ({positional['log']})"
    r = positional["cells"][cell]
    assert r["ok"], f"{r['message']} (see {positional['log']})"


# ---------------------------------------------------------------- planted swaps
# One library run on a CDL copy with two lines damaged: a data/data pair on one cell and a
# data/select pair on another; each fails, named with both pins, and every other cell passes.
SWAPS = {CELL: ("A0", "A1"), "romux_tgmux2_1": ("A0", "S")}


@pytest.mark.damage
def test_swapped_ports_fail_and_the_rest_pass(tmp_path):
    """romux_aoimux2_1's A0<->A1 and romux_tgmux2_1's A0<->S swapped on their CDL lines (bodies
    unchanged): the positional run over the whole library fails exactly these two cells, each
    message naming the cell and both pins."""
    L.build_once()
    bad = L.netlists()
    for k, (cell, (a, b)) in enumerate(SWAPS.items()):
        bad = plant("ports_swapped", bad, tmp_path / f"bad{k}.cdl", cell=cell, a=a, b=b)
    r = L.lvs_ports(cdl=bad, run_dir=tmp_path / "lvs")
    assert not r["match"] and sorted(r["cells"]) == sorted(CELLS), r["log"]
    for cell, (a, b) in SWAPS.items():
        assert r["cells"][cell]["message"] == (
            f"{cell}: pins {a} and {b} swapped on the CDL .SUBCKT line (against the port order of {VERILOG})")
    assert {c: x["message"] for c, x in r["cells"].items() if c not in SWAPS and not x["ok"]} == {}


# ---------------------------------------------------------------- the order and the errors
def test_port_order_takes_the_module_order_and_a_fixed_tail():
    """Pins the module lacks follow its ports: VDD, VSS, then the rest alphabetically; the CDL
    line's own order never decides a position."""
    assert L.port_order("c", ["A", "X"], ["X", "VSS", "B", "A", "VDD", "AA"]) == ["A", "X", "VDD", "VSS", "AA", "B"]
    assert L.port_order("c", ["A", "X"], ["VDD", "X", "A", "VSS"]) == ["A", "X", "VDD", "VSS"]


def test_every_laid_cell_has_a_module_in_the_verilog():
    mods = L.verilog_ports()
    assert [c for c in CELLS if c not in mods] == []


def test_missing_cdl_raises(tmp_path):
    with pytest.raises(L.ChainError, match="no_such.cdl"):
        L.lvs_ports([CELL], cdl=tmp_path / "no_such.cdl", run_dir=tmp_path / "lvs")


def test_positional_run_that_crashes_raises(tmp_path, monkeypatch):
    """The kit's runner not found: an error naming the wrapper, never a pass."""
    L.build_once()
    monkeypatch.setattr(L, "RUN_LVS", tmp_path / "run_lvs_missing.py")
    with pytest.raises(L.ChainError, match=f"{CELL}_wrap"):
        L.lvs_ports([CELL], run_dir=tmp_path / "lvs")


# ---------------------------------------------------------------- the verdict, cell by cell
SPEC = [{"cell": "c0", "pins": ["A0", "A1", "S", "VSS"], "labels": ["I0_P1", "I0_P2", "I0_P3", "VSS"]},
        {"cell": "c1", "pins": ["A", "Y", "VSS"], "labels": ["I1_P1", "I1_P2", "VSS"]},
        {"cell": "c2", "pins": ["A", "Y", "VSS"], "labels": ["I2_P1", "I2_P2", "VSS"]}]


def _diff(top="T", **k):
    d = {"circuits": {"T": "NoMatch", "c0": "Match", "c1": "Match", "c2": "Match"},
         "nets": [], "devices": [], "pins": [], "renamed": []}
    d["circuits"][top] = d["circuits"].pop("T")
    d.update(k)
    return d


def test_verdict_maps_a_swap_and_a_substrate_move_to_their_cells():
    """The shapes a failed library run takes (as measured: a swap pairs the wrapper's nets under
    each other's names; a pin moved onto VSS's position leaves that pin's net and the shared
    substrate net unpaired): each difference names its cell, the other cells pass."""
    d = _diff(renamed=[{"circuit": "T", "layout": "I0_P1", "schematic": "I0_P3"},
                       {"circuit": "T", "layout": "I0_P3", "schematic": "I0_P1"}],
              nets=[{"circuit": "T", "layout": "I1_P1", "schematic": "I1_P1", "status": "Mismatch"},
                    {"circuit": "T", "layout": "VSS", "schematic": "VSS", "status": "Mismatch"}])
    v = L._ports_verdict(d, SPEC, "T")
    assert v == {"c0": f"c0: pins A0 and S swapped on the CDL .SUBCKT line (against the port order of {VERILOG})",
                 "c1": "c1: nets that do not match: I1_P1 (A), and VSS (the substrate net every instance shares)",
                 "c2": ""}


def test_verdict_names_a_cell_whose_own_circuit_fails_and_judges_no_other():
    """A cell's own circuit unlike its CDL names that cell (measured with a W step on one cell of
    the library run: that cell's circuit NoMatch, the top still compared and Match, the other
    cells pass); were the top left uncompared (Skipped), no other cell would count as judged."""
    d = _diff(devices=[{"circuit": "c1", "layout": "$4", "schematic": "NA0", "status": "MatchWithWarning",
                        "message": "parameters differ: W layout 0.74 schematic 0.741"}])
    d["circuits"].update(T="Skipped", c1="NoMatch")
    v = L._ports_verdict(d, SPEC, "T")
    assert v["c1"] == ("c1: its own circuit does not match the CDL (status NoMatch: device NA0 "
                       "(parameters differ: W layout 0.74 schematic 0.741))")
    assert v["c0"] == "c0: not judged: T was not compared (Skipped) because c1 failed"


def test_verdict_fails_every_cell_when_no_difference_names_one():
    v = L._ports_verdict(_diff(), SPEC, "T")
    assert all(v[c].startswith(f"{c}: positional LVS of T failed") for c in ("c0", "c1", "c2")), v
