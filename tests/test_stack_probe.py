"""The stack probe ([spec: stack probe], romux/probe.py): every laid cell that keeps the rail bands,
under the platform's follow-pin via stack at every quarter-site position, is clean in kit DRC and
kit LVS; the stack drawn (tech/template.yaml pdn_stack) is the one the platform's pdngen makes;
a planted Metal2 jumper across the VDD line (tests/faults/m2_jumper.rb) fails the probe while the
damaged cell alone stays clean; a missing layout is an error."""
import os
import re
import shutil
import subprocess

import pytest
import yaml

from romux import layout as L
from romux import probe as P
from romux.paths import ROOT, TECH

from faults import plant

T = yaml.safe_load((TECH / "template.yaml").read_text())
CELLS = P.default_cells()
PLATFORM = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2")
JUMPER = ("romux_tgmux2_1", "X")       # the planted case: a jumper on this cell's pin


@pytest.fixture(scope="session")
def probed(tmp_path_factory):
    L.build_once()
    return P.probe(CELLS, run_dir=tmp_path_factory.mktemp("probe"))


@pytest.mark.parametrize("cell", CELLS)
def test_cell_under_the_stack(probed, cell):
    r = probed["cells"][cell]
    assert r["copies"] >= len(P.positions(0.0)), r
    assert r["ok"], f"{cell}: kit DRC {sorted(set(r['drc']))}; LVS: {r['lvs']}"


def test_positions_step_a_quarter_site_over_the_whole_cell():
    t = T
    xs = P.positions(2.4, t)
    step = t["site"]["width"] / 4
    assert all(abs(b - a - step) < 1e-9 for a, b in zip(xs, xs[1:]))
    half = max(t["pdn_stack"]["stripe_width"], *(w for b in t["pdn_stack"]["pads"].values() for w, _ in b)) / 2
    assert xs[0] <= -half + step and xs[-1] >= 2.4 + half - step


def _via_defs(def_text: str) -> dict:
    """{name: {layers, cut, spacing, enclosure, rowcol}} of a DEF's VIAS section."""
    sec = re.search(r"^VIAS \d+ ;(.*?)^END VIAS", def_text, re.S | re.M)
    assert sec, "the pdngen DEF has no VIAS section"
    out = {}
    for m in re.finditer(r"- (\S+)(.*?);", sec.group(1), re.S):
        body = m.group(2)
        f = lambda key, n: [int(v) for v in re.search(rf"\+ {key} " + r"\s+".join([r"(-?\d+)"] * n), body).groups()]
        rc = re.search(r"\+ ROWCOL (\d+) (\d+)", body)
        out[m.group(1)] = {"layers": re.search(r"\+ LAYERS (\S+) (\S+) (\S+)", body).groups(),
                           "cut": f("CUTSIZE", 2), "spacing": f("CUTSPACING", 2), "enc": f("ENCLOSURE", 4),
                           "rowcol": [int(rc.group(1)), int(rc.group(2))] if rc else [1, 1]}
    return out


def test_stack_is_the_platforms(tmp_path):
    """pdngen with the platform's own pdn.tcl on a one-cell design: the vias it drops on a
    follow-pin (Metal1, 0.44 um) under a TopMetal1 stripe (2.2 um) have the pads and cuts of
    tech/template.yaml pdn_stack, layer by layer."""
    if not shutil.which("openroad"):
        pytest.fail("openroad is not on PATH: the stack cannot be compared with the platform's")
    pdn = open(os.path.join(PLATFORM, "pdn.tcl")).read()
    st = T["pdn_stack"]
    assert re.search(r"-layer \{Metal1\} -width \{%s\}" % T["rails"]["width"], pdn), "pdn.tcl's follow-pin width"
    assert re.search(r"-layer \{TopMetal1\} -width \{%.3f\}" % st["stripe_width"], pdn), "pdn.tcl's stripe width"
    (tmp_path / "one.v").write_text("module probe_one(input a, output y);\n  sg13g2_inv_1 u0 (.A(a), .Y(y));\nendmodule\n")
    env = dict(os.environ, PLATFORM_DIR=PLATFORM, NETLIST=str(tmp_path / "one.v"), OUT_DEF=str(tmp_path / "pdn.def"))
    p = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "tests" / "cases" / "pdngen_stack.tcl")],
                       capture_output=True, text=True, env=env, cwd=tmp_path)
    assert p.returncode == 0 and (tmp_path / "pdn.def").exists(), p.stdout[-2000:] + p.stderr[-2000:]
    text = (tmp_path / "pdn.def").read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    tag = f"_{round(st['stripe_width'] * units)}_{round(T['rails']['width'] * units)}_"
    vias = {n: v for n, v in _via_defs(text).items() if tag in n}
    assert vias, f"no follow-pin via ({tag}) in the pdngen DEF"
    pads, cuts = {}, {}
    for v in vias.values():
        bot, cut, top = v["layers"]
        r, c = v["rowcol"]
        w = (c * v["cut"][0] + (c - 1) * v["spacing"][0]) / units
        h = (r * v["cut"][1] + (r - 1) * v["spacing"][1]) / units
        ex = [e / units for e in v["enc"]]
        pads.setdefault(bot, set()).add((round(w + 2 * ex[0], 3), round(h + 2 * ex[1], 3)))
        pads.setdefault(top, set()).add((round(w + 2 * ex[2], 3), round(h + 2 * ex[3], 3)))
        assert r == 1, f"{cut}: {r} rows of cuts"
        cuts[cut] = [v["cut"][0] / units, c, (v["cut"][0] + v["spacing"][0]) / units]
    want = {n: {tuple(b) for b in boxes} for n, boxes in st["pads"].items()}
    assert pads == want
    assert cuts == {n: [a, k, p] for n, (a, k, p) in st["cuts"].items()}


def test_planted_jumper_fails_the_probe(tmp_path):
    """The planted case: a today-style Metal2 jumper on romux_tgmux2_1's X across the VDD line.
    The damaged cell alone is clean in kit DRC and LVS (must pass); under the stack it fails,
    the kit DRC or LVS naming the cell (must fail)."""
    L.build_once()
    cell, pin = JUMPER
    bad = plant("m2_jumper", L.LIB, tmp_path / "bad.gds", cell=cell, pin=pin)
    alone = L.drc(bad, cell, tmp_path / "drc")
    assert alone == [], alone
    assert L.lvs(cell, bad, tmp_path / "lvs")["match"]
    r = P.probe([cell], gds=bad, run_dir=tmp_path / "probe")["cells"][cell]
    assert not r["ok"] and (r["drc"] or cell in r["lvs"]), r


def test_missing_layout_is_named(tmp_path):
    with pytest.raises(L.ChainError, match="no layout"):
        P.probe(["romux_tgmux2_1"], gds=tmp_path / "none.gds", run_dir=tmp_path)
