"""LEF abstracts: written from the library GDS, read back and proven against it; OpenROAD reads
them beside the kit's tech LEF; planted faults (a pin moved off its shape, a pin dropped, a
wrong SIZE) are caught with their reason."""
import re
import shutil
import subprocess

import pytest

from romux import layout as L
from romux import lef
from romux.paths import BUILD, KIT

CELLS = L.laid_cells()
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


@pytest.fixture(scope="session")
def built():
    L.build_once()
    out = lef.write(out=BUILD / "lef" / "romux.lef")
    return out, lef.shapes()


@pytest.mark.parametrize("cell", CELLS)
def test_lef_matches_gds(built, cell):
    out, sh = built
    assert lef.check(out, cells=[cell], sh=sh) == []


@pytest.mark.parametrize("cell", CELLS)
def test_lef_macro_header(built, cell):
    m = lef.read_lef(built[0])["macros"][cell]
    assert m["site"] == "romux_dh" and m["symmetry"] == "X Y" and m["origin"] == "0 0"
    assert m["class"].startswith("CORE")
    pins = m["pins"]
    assert pins["VDD"]["use"] == "POWER" and pins["VSS"]["use"] == "GROUND"


def test_site(built):
    s = lef.read_lef(built[0])["site"]
    assert s == {"name": "romux_dh", "class": "CORE", "symmetry": "Y", "size": "0.48 BY 7.56"}


def _plant(src, dst, cell, edit):
    """Apply edit(text of one MACRO) to cell's MACRO only."""
    t = src.read_text()
    a = t.index(f"MACRO {cell}\n")
    b = t.index(f"END {cell}\n", a)
    dst.write_text(t[:a] + edit(t[a:b]) + t[b:])
    return dst


PIN_CELL = "romux_tgmux2_1"


@pytest.mark.damage
def test_planted_pin_moved_off_shape(built, tmp_path):
    out, sh = built
    def move(m):       # shift the first RECT of pin S one site to the right
        i = m.index("  PIN S\n")
        j = m.index(" RECT ", i) + 1
        k = m.index(";", j)
        x0, y0, x1, y1 = map(float, m[j + 4:k].split())
        return m[:j] + f"RECT {x0 + 0.48:g} {y0:g} {x1 + 0.48:g} {y1:g} " + m[k:]
    bad = lef.check(_plant(out, tmp_path / "moved.lef", PIN_CELL, move), cells=[PIN_CELL], sh=sh)
    assert len(bad) == 1 and "pin S RECT" in bad[0] and "lies on no GDS pin shape of net S" in bad[0]


def test_planted_pin_on_other_net(built, tmp_path):
    out, sh = built
    def rename(m):     # pin A0's shape claimed by A1: lies on a pin shape, but of another net
        return m.replace("PIN A0\n", "PIN A9\n").replace("PIN A1\n", "PIN A0\n").replace("PIN A9\n", "PIN A1\n")
    bad = lef.check(_plant(out, tmp_path / "swap.lef", PIN_CELL, rename), cells=[PIN_CELL], sh=sh)
    assert any("pin A0 RECT" in b and "net A0" in b for b in bad), bad


def test_planted_pin_missing_and_size(built, tmp_path):
    out, sh = built
    def drop(m):
        m = re.sub(r"  PIN X\n.*?  END X\n", "", m, flags=re.S)
        return re.sub(r"SIZE (\S+) BY", lambda g: f"SIZE {float(g.group(1)) + 0.48:g} BY", m)
    bad = lef.check(_plant(out, tmp_path / "drop.lef", PIN_CELL, drop), cells=[PIN_CELL], sh=sh)
    assert any("pin X missing" in b for b in bad), bad
    assert any("SIZE" in b and "prBoundary" in b for b in bad), bad


def test_unlabelled_pin_shape_named():
    d = {"layers": {"Metal1.pin": [[0, 0, 1, 1]]}, "labels": {"Metal1.text": [["A", 5, 5]]}}
    with pytest.raises(lef.LefError, match="romux_x: Metal1.pin shape .* carries no label"):
        lef.pin_shapes(d, "romux_x")


def _openroad(lef_path, tmp_path):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH (install OpenROAD)")
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_lef {TECH_LEF}\nread_lef {lef_path}\n"
                   "puts \"MASTERS [llength [[[ord::get_db] findLib romux] getMasters]]\"\nexit\n")
    p = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], capture_output=True,
                       text=True, timeout=120, cwd=tmp_path)
    return p.stdout + p.stderr


def test_openroad_reads_lef(built, tmp_path):
    log = _openroad(built[0], tmp_path)
    assert f"MASTERS {len(CELLS)}" in log, log
    assert not re.search(r"\[(WARNING|ERROR)", log), log


def test_openroad_rejects_broken_lef(built, tmp_path):
    bad = tmp_path / "broken.lef"
    bad.write_text(built[0].read_text().replace("  SITE romux_dh ;\n", "  SITE romux_nosite ;\n", 1))
    log = _openroad(bad, tmp_path)
    assert re.search(r"\[(WARNING|ERROR)", log) and "romux_nosite" in log, log
