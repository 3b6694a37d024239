"""Bad input gets an error that names it."""
import pytest

from romux import bench, cells as C
from romux.ngspice import run, header, SimError


def test_unknown_cell_is_named():
    with pytest.raises(C.CellError, match="romux_tgmux3_1"):
        bench.op_point("romux_tgmux3_1", {})


def test_misspelled_pin_is_named():
    with pytest.raises(C.CellError, match="'SEL'"):
        bench.op_point("romux_tgmux2_1", {"A0": 0, "A1": 1, "SEL": 1})


def test_missing_pin_is_named():
    with pytest.raises(C.CellError, match="S"):
        bench.op_point("romux_tgmux2_1", {"A0": 0, "A1": 1})


def test_unknown_corner_is_named():
    with pytest.raises(SimError, match="'tipical'"):
        bench.op_point("romux_tgmux2_1", {"A0": 0, "A1": 1, "S": 0}, "tipical")


@pytest.mark.parametrize("name", ["mos_xx@25", "mos_tt@hot"])
def test_unknown_pvt_corner_is_named(name):
    from romux.ngspice import corner, stscl_op
    assert corner("mos_ff@125") == {"lib": "mos_ff", "vdd": stscl_op()["study"]["pvt"]["vdd"], "temp": 125.0}
    with pytest.raises(SimError, match=f"'{name}'"):
        corner(name)


def test_ngspice_failure_shows_its_own_lines():
    deck = header("typ", "broken") + "X1 a b c d no_such_model_xyz w=1u l=1u\n.control\nop\necho RES DONE 1\n.endc\n.end\n"
    with pytest.raises(SimError) as e:
        run("broken_deck", deck)
    assert "no_such_model_xyz" in str(e.value)


def test_op_point_cli_level():
    out = bench.op_point("romux_tgmux2_1", {"A0": 0, "A1": 1, "S": 1})
    assert out["X"] > 1.0
