"""Sign-off of the routed block (issue 12) not met yet: kit DRC and LVS on the merged muxblock
GDS, and the LEF-pin damage that only means something once the clean block signs off. See
tests/open/README.md."""
import pytest

from romux import block as B


@pytest.fixture(scope="session")
def blk():
    return B.ensure("muxblock")


def test_kit_drc_zero(blk):
    assert blk["drc"] == [], blk["drc"][:5]

def test_kit_lvs_match(blk):
    assert blk["lvs"]["match"], f"block LVS mismatch, see {blk['lvs']['log']}"

def test_lef_pin_off_damage_caught():
    """A romux LEF pin moved off its GDS shape: the router reaches the wrong place, and the kit
    LVS or DRC of the merged block says so."""
    r = B.run("pinblock", damage="pin_off")
    assert r["cells"].get("romux_tgmux2_1") == 1
    lvs_bad = not r["lvs"]["match"]
    assert lvs_bad or r["drc"], "a LEF pin off its shape was not caught"
    if lvs_bad:
        log = open(r["lvs"]["log"]).read()
        assert "Netlists don't match" in log
