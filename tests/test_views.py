"""Library views: `make views` output equals the committed views byte for byte; OpenSTA and Yosys
read every Liberty; one arc per cell re-simulated from scratch lies within tolerance of its
table; planted damage (a delay halved, a function with two inputs swapped) is caught.

The characterization is shared with `make views` through build/char/ (one run per CI)."""
import os
import re
import shutil
import subprocess

import pytest

from romux import characterize as K
from romux import layout as L
from romux import lef, liberty
from romux.paths import BUILD, ROOT

CMOS = K.cmos_cells()
CORNERS = list(K.SET["corners"])
VIEWS = ROOT / "views"
OUT = BUILD / "views" / os.environ.get("PYTEST_XDIST_WORKER", "main")   # one per xdist worker


@pytest.fixture(scope="session")
def regenerated():
    """LEF and every Liberty corner regenerated into build/views/ (the make views code path)."""
    L.build_once()
    lef_file = lef.write(out=OUT / "lef" / "romux.lef")
    libs = liberty.write(CORNERS, OUT / "lib", lef_file=lef_file)
    return {"lef": lef_file, "libs": dict(zip(CORNERS, libs))}


def test_lef_byte_identical(regenerated):
    assert regenerated["lef"].read_bytes() == (VIEWS / "lef" / "romux.lef").read_bytes(), \
        "views/lef/romux.lef differs from a regeneration: run make views and commit"


@pytest.mark.parametrize("cn", CORNERS)
def test_liberty_byte_identical(regenerated, cn):
    new = regenerated["libs"][cn]
    old = VIEWS / "lib" / new.name
    assert old.exists(), f"{old} is not committed"
    diff = liberty.first_difference(new, old)
    assert diff is None, f"{old} differs from a regeneration (run make views): {diff}"


@pytest.mark.damage
def test_planted_halved_delay_fails_equality(regenerated, tmp_path):
    """The comparison of test_liberty_byte_identical catches a halved delay and names the cell
    and the table that differ."""
    src = regenerated["libs"]["typ"]
    cell = CMOS[0]
    bad = _halve_delay(src, tmp_path / src.name, cell)
    diff = liberty.first_difference(bad, VIEWS / "lib" / src.name)
    assert diff is not None and diff.startswith(f"{cell} / pin "), diff
    assert " / timing (related_pin " in diff and diff.split(": line")[0].split(" / ")[-1].startswith("cell_rise "), diff


def _halve_delay(src, dst, cell=None):
    """A copy of a Liberty with the first cell_rise value of one cell's first timing halved."""
    cell = cell or CMOS[0]
    t = src.read_text()
    a = t.index(f"cell ({cell})")
    k = t.index("cell_rise", a)
    v = t.index("values", k)
    m = re.compile(r'"([-0-9.e]+)').search(t, v)
    half = f"{float(m.group(1)) / 2:.5g}"
    dst.write_text(t[:m.start(1)] + half + t[m.end(1):])
    return dst


# ---------------------------------------------------------------- OpenSTA
def _sta(script, tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    f = tmp_path / "run.tcl"
    f.write_text(script + "\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(f)], capture_output=True,
                       text=True, timeout=300, cwd=tmp_path)
    return p.stdout + p.stderr


def _one_gate(cell, path):
    c = liberty.C.get(cell)
    ports = [p for p in c.pins if c.dirs[p] not in ("power", "ground")]
    decl = ", ".join(ports)
    body = "\n".join(f"  {'input' if c.dirs[p] == 'input' else 'output' if c.dirs[p] == 'output' else 'inout'} {p};"
                     for p in ports)
    conn = ", ".join(f".{p}({p})" for p in ports)
    path.write_text(f"module top ({decl});\n{body}\n  {cell} u1 ({conn});\nendmodule\n")
    return path


@pytest.mark.parametrize("cn", CORNERS)
def test_sta_reads_liberty(regenerated, cn, tmp_path):
    lib = regenerated["libs"][cn]
    cmds = [f"read_liberty {lib}"] + [f"report_lib_cell {liberty.lib_name(cn)}/{c}" for c in CMOS]
    log = _sta("\n".join(cmds), tmp_path)
    assert not re.search(r"(?i)warning|error", log), log[:3000]
    for c in CMOS:
        assert f"Cell {c}" in log, (c, log[:2000])


@pytest.mark.parametrize("cell", [c for c in CMOS if K.arcs(c) and K.arcs(c)[0]["type"] == "combinational"])
def test_sta_report_dcalc_one_gate(regenerated, cell, tmp_path):
    lib = regenerated["libs"]["typ"]
    arc = K.arcs(cell)[0]
    v = _one_gate(cell, tmp_path / "top.v")
    log = _sta(f"read_liberty {lib}\nread_verilog {v}\nlink_design top\n"
               f"set_load 0.0234 [get_ports {arc['out']}]\nset_input_transition 0.0966 [all_inputs]\n"
               f"report_dcalc -from u1/{arc['pin']} -to u1/{arc['out']}", tmp_path)
    assert not re.search(r"(?i)warning|error", log), log[:3000]
    assert re.search(rf"{arc['pin']} [v^] -> {arc['out']} [v^]", log) and "Delay =" in log, log[:3000]


def test_sta_flags_broken_liberty(regenerated, tmp_path):
    """Planted: a table on a template the library lacks makes OpenSTA warn (the check can fail)."""
    bad = tmp_path / "broken.lib"
    t = regenerated["libs"]["typ"].read_text()
    bad.write_text(t.replace(f"cell_rise ({K.SET['delay_template']})", "cell_rise (NO_SUCH_TEMPLATE)", 1))
    log = _sta(f"read_liberty {bad}", tmp_path)
    assert re.search(r"(?i)warning", log) and "NO_SUCH_TEMPLATE" in log, log[:2000]


# ---------------------------------------------------------------- Yosys
def _yosys(lib, tmp_path, techmap=True):
    """Synthesize tests/cases/muxes.v: 2:1 selections placed on romux cells by a techmap
    (tests/cases/romux_mux2_map.v: ABC alone never picks a double-height mux on area), the rest
    mapped by abc -liberty on our Liberty and the kit's; returns (rc, log, {cell: count})."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    kit = K.KIT_LIB_DIR / "sg13g2_stdcell_typ_1p20V_25C.lib"
    tm = f"techmap -map {ROOT / 'tests/cases/romux_mux2_map.v'}\n" if techmap else ""
    script = (f"read_liberty -lib {lib}\nread_liberty -lib {kit}\n"
              f"read_verilog {ROOT / 'tests/cases/muxes.v'}\nsynth -top muxes -flatten -noabc\n{tm}"
              f"abc -liberty {lib} -liberty {kit} -dont_use sg13g2_mux*\nopt_clean\nhierarchy -check\n"
              "tee -o cells.txt stat\n")
    f = tmp_path / "map.ys"
    f.write_text(script)
    p = subprocess.run(["yosys", "-q", "-s", str(f)], capture_output=True, text=True, timeout=300,
                       cwd=tmp_path)
    stat = (tmp_path / "cells.txt").read_text() if (tmp_path / "cells.txt").exists() else ""
    counts = {c: int(n) for n, c in re.findall(r"^\s+(\d+)\s+(?:\S+\s+)?([$\w]+)\s*$", stat, re.M)
              if c.startswith(("romux_", "sg13g2_", "$"))}
    return p.returncode, p.stdout + p.stderr + stat, counts


@pytest.mark.parametrize("cn", CORNERS)
def test_yosys_reads_liberty(regenerated, cn, tmp_path):
    f = tmp_path / "read.ys"
    f.write_text(f"read_liberty -lib {regenerated['libs'][cn]}\ntee -o mods.txt select -list =*\n")
    p = subprocess.run(["yosys", "-s", str(f)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert p.returncode == 0 and not re.search(r"(?i)warning|error", p.stdout + p.stderr), p.stdout[-2000:]
    mods = set((tmp_path / "mods.txt").read_text().split())
    for c in CMOS:
        assert c in mods, c


def test_yosys_maps_muxes_onto_romux(regenerated, tmp_path):
    rc, log, counts = _yosys(regenerated["libs"]["typ"], tmp_path)
    assert rc == 0, log[-3000:]
    assert counts.get("romux_tgmux2_1", 0) == 10, counts        # every 2:1 selection of muxes.v
    assert not [c for c in counts if c.startswith("$")], counts   # nothing left unmapped


def test_yosys_without_map_places_no_romux(regenerated, tmp_path):
    """Planted: without the mux map, abc -liberty maps everything on kit gates and the count
    the previous test asserts fails."""
    rc, log, counts = _yosys(regenerated["libs"]["typ"], tmp_path, techmap=False)
    assert rc == 0, log[-3000:]
    assert counts.get("romux_tgmux2_1", 0) != 10 and any(c.startswith("sg13g2_") for c in counts), counts


# ---------------------------------------------------------------- function against the record
@pytest.mark.parametrize("cn", CORNERS)
def test_liberty_functions_match_record(regenerated, cn):
    # hook: the record is cells/*/*.yaml; views/verilog/romux.v models get the same check once present
    assert liberty.function_faults(regenerated["libs"][cn]) == []


@pytest.mark.damage
def test_planted_swapped_function_caught(regenerated, tmp_path):
    cell = next(c for c in CMOS if liberty.C.get(c).kind == "logic")
    t = regenerated["libs"]["typ"].read_text()
    a = t.index(f"cell ({cell})")
    m = re.compile(r'function : "([^"]*)"').search(t, a)
    f = m.group(1)
    swapped = f.replace("A0", "@").replace("A1", "A0").replace("@", "A1")
    assert swapped != f
    bad = tmp_path / "swapped.lib"
    bad.write_text(t[:m.start(1)] + swapped + t[m.end(1):])
    faults = liberty.function_faults(bad, [cell])
    assert len(faults) == 1 and faults[0].startswith(f"{cell}: pin X function"), faults


def test_verilog_models_hook():
    """views/verilog/romux.v (the Verilog models) is committed and has a module for every CMOS cell
    ([spec: view Verilog])."""
    v = VIEWS / "verilog" / "romux.v"
    assert v.exists(), "views/verilog/romux.v is missing: run make verilog and commit it"
    text = v.read_text()
    for c in CMOS:
        assert re.search(rf"module\s+{c}\b", text), f"{c} has no Verilog model"


# ---------------------------------------------------------------- re-simulation
@pytest.fixture(scope="session")
def resim_faults(regenerated):
    return liberty.resim_faults(regenerated["libs"]["typ"], "typ")


def test_resimulated_arcs_within_tolerance(resim_faults):
    assert resim_faults == []


@pytest.mark.damage
def test_planted_halved_delay_caught_by_resim(regenerated, tmp_path):
    cell = CMOS[0]
    bad = _halve_delay(regenerated["libs"]["typ"], tmp_path / "halved.lib", cell)
    assert bad.read_bytes() != regenerated["libs"]["typ"].read_bytes()
    # the halved entry is (0, 0); re-simulate at that point
    faults = liberty.resim_faults(bad, "typ", [cell], point=(0, 0))
    assert any(f.startswith(f"{cell}: cell_rise") and "off by more than" in f for f in faults), faults
