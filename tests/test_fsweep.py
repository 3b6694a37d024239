"""The forced-stack sweep's deck generator (romux/fsweep.py): sizes substituted from the record's
sweep section, bad sweep input named. No simulation here: the sweep itself runs in `make report`."""
import copy
import re

import pytest

from romux import cells as C
from romux import fsweep as F


@pytest.fixture(scope="module")
def sp():
    return F.spec()


def _widths(text):
    """{device: W um} from a subcircuit's device lines."""
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^X(\S+) .* w=([\d.]+)u", text, re.M)}


def test_variant_substitutes_every_axis_device(sp):
    base = F.base_cell(sp)
    point = {"aoi": (0.37, 0.41), "out": (1.23, 1.87)}
    v = F.variant(sp, point, "fsweep_t")
    assert v.bench_text.startswith(".SUBCKT fsweep_t ")
    w = _widths(v.bench_text)
    (an, ap), (on, op) = sp["axes"]["aoi"], sp["axes"]["out"]
    want = {**{d: 0.37 for d in an}, **{d: 0.41 for d in ap}, **{d: 1.23 for d in on}, **{d: 1.87 for d in op}}
    for d in base.devices:
        assert w[d.name] == want.get(d.name, d.w), d.name     # the rest keeps the record's width
    # nets, L and fingers are the record's
    strip = lambda c: [(d.name, d.d, d.g, d.s, d.b, d.l, d.ng) for d in c.devices]
    assert strip(v) == strip(base)


def test_record_drives_are_sweep_points(sp):
    pts = F.points(sp)
    d = F.drives(sp)
    assert set(d) == {c.name for c in C.romux_cells() if c.family == F.FAMILY}
    for name, i in d.items():
        assert F.variant(sp, pts[i], "x").devices == C.get(name).devices, name


def test_decks_carry_the_point_sizes(sp):
    """Every deck that instantiates a point carries its subcircuit with the point's widths."""
    s = copy.deepcopy(sp)
    s["grids"] = [{"aoi": [[0.21, 0.33]], "out": [[0.77, 1.09]]}]
    keys, jobs, texts = F.decks(s)
    [p] = F.points(s)
    sub = F.variant(s, p, "fsweep_00").bench_text
    assert _widths(sub)["MNA0a"] == 0.21 and _widths(sub)["MPOb"] == 1.09
    using = [t for t in texts if re.search(r"^X\S* .* fsweep_00$", t, re.M)]
    assert any("CMOS delay" in t for t in using) and any("standby leakage" in t for t in using)
    assert all(sub in t for t in using)
    assert {c.name for _cn, plan in keys.values() for _, c, _ in plan} == {sp["reference"], "fsweep_00"}


def test_unknown_device_is_named():
    with pytest.raises(C.CellError, match=r"romux_fsmux2_2 has no device 'MNZZ'"):
        C.resized(C.get("romux_fsmux2_2"), {"MNOa": 0.5, "MNZZ": 0.3}, "x")


def test_unknown_axis_device_is_named(sp):
    s = copy.deepcopy(sp)
    s["axes"]["aoi"][0].append("MNZZ")
    with pytest.raises(F.SweepError, match=r"axis 'aoi'.*no device MNZZ"):
        F.decks(s)


@pytest.mark.parametrize("w", [0, -0.3, "wide", True])
def test_bad_width_is_named(w):
    with pytest.raises(C.CellError, match=r"width .* for device MNOa"):
        C.resized(C.get("romux_fsmux2_2"), {"MNOa": w}, "x")


def test_bad_sweep_section_is_named(tmp_path, sp):
    import yaml
    rec = yaml.safe_load(F.RECORD.read_text())
    rec["sweep"]["grids"] = [{"aoi": [[0.15, 0.15]], "outt": [[0.3, 0.45]]}]
    p = tmp_path / "r.yaml"
    p.write_text(yaml.safe_dump(rec))
    with pytest.raises(F.SweepError, match=r"unknown axis 'outt'"):
        F.spec(p)
    del rec["sweep"]["reference"]
    p.write_text(yaml.safe_dump(rec))
    with pytest.raises(F.SweepError, match=r"sweep lacks reference"):
        F.spec(p)
