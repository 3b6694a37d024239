"""romux_tgmux4_{1,2} layout: router access of every signal pin, no Metal2/Metal3 on the STSCL
bias band, and planted faults
on the 4:1 tree (an inner node cut, the only contact of a node removed) that make the kit LVS
fail on the very net that was cut. Each geometry check is also shown failing on a planted case."""
from __future__ import annotations

import copy
import json
import re
import subprocess
from pathlib import Path

import pytest
import yaml

from romux import layout as L
from romux.paths import ROOT, TECH

T = yaml.safe_load((TECH / "template.yaml").read_text())
FAM = yaml.safe_load((ROOT / "cells" / "tgmux4" / "tgmux4.yaml").read_text())
CELLS = [c for c in L.laid_cells() if c.startswith("romux_tgmux4_")]
R = T["rules"]
POWER = {"VDD", "VSS"}


def shapes(gds: Path, cells: list[str], out: Path) -> dict:
    """Pins, Metal2/Via1/Metal3/Via2 boxes and boundary of the named cells (layout/shapes.rb)."""
    out.parent.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "shapes.rb"), "-rd", f"lib={gds}",
                        "-rd", f"out={out}", "-rd", f"cells={','.join(cells)}"], capture_output=True, text=True)
    if p.returncode or not out.exists():
        raise L.ChainError(f"layout/shapes.rb failed on {gds}:\n{p.stdout}\n{p.stderr}")
    got = json.loads(out.read_text())
    missing = [c for c in cells if c not in got]
    if missing:
        raise L.ChainError(f"{gds} has no cell {', '.join(missing)}")
    return got


def _gap(a, b) -> float:
    """Euclidean distance between two boxes (0 when they touch or overlap)."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def _inside(a, b) -> bool:
    return a[0] >= b[0] - 1e-6 and a[1] >= b[1] - 1e-6 and a[2] <= b[2] + 1e-6 and a[3] <= b[3] + 1e-6


def access_errors(rec: dict) -> list[str]:
    """Every signal pin on the Metal1 x grid with at least two Metal2 track crossings where a Via1
    fits on the pin and its Metal2 landing keeps M2.b from all Metal2 of other nets (Metal2 on a
    Via1 that sits on the pin is the pin's own)."""
    v = R["V1_a"] / 2
    e1 = v + R["V1_c1"]                    # Metal1 end enclosure of the Via1
    e2 = v + R["M2_c1"]                    # Metal2 landing half length
    h2 = R["M2_a"] / 2
    tracks = T["metal2_tracks"]["lower"] + T["metal2_tracks"]["upper"]
    grid = T["pins"]["x_grid"]
    errs = []
    for p in rec["pins"]:
        net, b = p["net"], p["box"]
        if net in POWER:
            continue
        if net is None:
            errs.append(f"pin at {b} has no label")
            continue
        xc = (b[0] + b[2]) / 2
        if abs(xc / grid - round(xc / grid)) > 1e-6:
            errs.append(f"{net}: x {xc:.3f} off the {grid} grid")
        own_vias = [w for w in rec["Via1"] if _inside(w, b)]
        foreign = [m for m in rec["Metal2"] if not any(_inside(w, m) for w in own_vias)]
        free = []
        for y in tracks:
            if y - e1 < b[1] - 1e-6 or y + e1 > b[3] + 1e-6:
                continue
            land = (xc - e2, y - h2, xc + e2, y + h2)
            if all(_gap(land, m) >= R["M2_b"] - 1e-6 for m in foreign):
                free.append(y)
        if len(free) < 2:
            errs.append(f"{net}: {len(free)} free Metal2 track crossings {free}")
    return errs


def band() -> tuple[float, float]:
    """CMOS Metal2/Metal3 must stay in lo..hi: the bias tracks' edges plus M2.b (template)."""
    bt = T["bias_tracks"]
    nets = [k for k in bt if k != "width"]
    h = bt["width"] / 2 + R["M2_b"]
    lo = max(min(bt[n]) for n in nets) + h
    hi = min(max(bt[n]) for n in nets) - h
    return lo, hi


def band_errors(rec: dict) -> list[str]:
    lo, hi = band()
    return [f"{layer} {b} on the bias band" for layer in ("Metal2", "Metal3") for b in rec[layer]
            if b[1] < lo - 1e-6 or b[3] > hi + 1e-6]


@pytest.fixture(scope="module")
def recs(tmp_path_factory):
    gds = L.build_once()
    return shapes(gds, CELLS, tmp_path_factory.mktemp("shapes") / "tgmux4.json")


def test_family_is_laid():
    assert CELLS == [f"romux_tgmux4_{d}" for d in sorted(FAM["drives"])]


@pytest.mark.parametrize("cell", CELLS)
def test_router_access(recs, cell):
    assert access_errors(recs[cell]) == []


@pytest.mark.parametrize("cell", CELLS)
def test_no_metal_on_bias_band(recs, cell):
    assert band_errors(recs[cell]) == []


def test_access_check_fails_on_planted_cases(recs):
    rec = copy.deepcopy(recs[CELLS[0]])
    pin = next(p for p in rec["pins"] if p["net"] == "A1")
    b = pin["box"]
    # a foreign Metal2 strap over both of the pin's crossings
    bad = copy.deepcopy(rec)
    bad["Metal2"].append([b[0] - 0.5, b[1], b[2] + 0.5, b[3]])
    assert any(e.startswith("A1: 0 free") for e in access_errors(bad))
    # the pin moved off the grid by one grid step
    bad = copy.deepcopy(rec)
    g = R["grid"]
    q = next(p for p in bad["pins"] if p["net"] == "A1")
    q["box"] = [b[0] + g, b[1], b[2] + g, b[3]]
    assert any(e.startswith("A1: x") and "off the" in e for e in access_errors(bad))


def test_band_check_fails_on_planted_case(recs):
    bad = copy.deepcopy(recs[CELLS[0]])
    lo, _ = band()
    bad["Metal3"].append([1.0, lo - 0.3, 1.2, lo + 0.3])
    assert len(band_errors(bad)) == 1


# ---------------------------------------------------------------- planted faults (kit LVS)
def mismatched_nets(lvsdb: Path) -> set[str]:
    """Reference (CDL) nets the kit LVS cross-reference marks as not matching."""
    text = lvsdb.read_text()
    ref_part = text[text.index("\nH("):]
    ref_part = ref_part[:ref_part.index("\nZ(")] if "\nZ(" in ref_part else ref_part
    ref = dict(re.findall(r"^\s*N\((\d+) I\(([^)]*)\)\)", ref_part, re.M))
    xref = text[text.index("\nZ("):]
    return {ref[b] for _, b, s in re.findall(r"N\((\S+) (\S+) (\d)\)", xref) if s == "0" and b in ref}


@pytest.mark.parametrize("tag,net,other", [("wire:m01", "M01", "M23"), ("cont:m:pad", "M", "M01")])
def test_fault_inner_node_open(tmp_path, tag, net, other):
    """An inner node of the tree cut (the first-level output m01's Metal2), and the output gate's
    only contact to m removed: the kit LVS fails and names that node, not the untouched one."""
    cell = "romux_tgmux4_1"
    gds = L.build(tmp_path / "f.gds", cells=[cell], omit=[tag])
    r = L.lvs(cell, gds, tmp_path / "lvs")
    assert not r["match"]
    dbs = list((tmp_path / "lvs").glob("*.lvsdb"))
    assert dbs, f"kit LVS wrote no database, see {r['log']}"
    bad = mismatched_nets(dbs[0])
    assert net in bad and other not in bad, bad
