"""[spec: ci extracted], [spec: view Verilog]: extraction of every laid cell (Magic R+C), the Verilog models, and the extracted
truth tables judged against the Verilog model, with planted faults that must fail (files of
tests/faults/ applied to copies of the extracted or schematic netlists)."""
import re
import shutil
import subprocess
import warnings

import pytest

from faults import plant
from romux import cells as C
from romux import checks
from romux import extract as X
from romux import extracted as E
from romux import layout as L
from romux import verilog as V
from romux.paths import BUILD

CORNERS = ("typ", "slow")
CELLS = E.cells()
VFLAGS = ["--lint-only", "-Wall", "-Wno-SPECIFYIGN", "-Wno-DECLFILENAME", "-Wno-MULTITOP"]


@pytest.fixture(scope="session")
def extracted():
    return X.extract_all(CELLS)


@pytest.fixture(scope="session")
def ext_results():
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(len(CORNERS)) as ex:
        return dict(zip(CORNERS, ex.map(E.results, CORNERS)))


# ------------------------------------------------------------------ extraction
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_netlist_ports_in_cdl_order(cell, extracted):
    text = extracted[cell].read_text()
    assert "**FLOATING" not in text
    head = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    assert head, f"no .subckt {cell}"
    assert head.group(1).split() == X.cdl_ports(cell, L.CDL)
    assert X.mode_of(extracted[cell]) == "rc", "extracted without wire resistance"
    assert re.search(r"^R\d+ ", text, re.M) and re.search(r"^C\d+ ", text, re.M), "no R or no C"


@pytest.mark.parametrize("cell", X.KIT_REF)
def test_kit_cell_extracted_in_kit_cdl_order(cell):
    p = X.extract_kit(cell)
    head = re.search(rf"^\.subckt {cell} (.*)$", p.read_text(), re.M)
    assert head.group(1).split() == X.cdl_ports(cell, X.KIT_CDL)
    assert X.mode_of(p) == "rc"


def test_extresist_crash_falls_back_marked():
    """Magic's extresist dies on the kit's antenna diode: the C-only fallback is marked, and warned."""
    with warnings.catch_warnings(record=True) as w:
        warnings.simplefilter("always")
        dest = X.PEX / "kit" / "sg13g2_antennanp.spice"
        for f in (dest, dest.with_suffix(".key")):
            f.unlink(missing_ok=True)
        p = X.extract_kit("sg13g2_antennanp")
    assert X.mode_of(p).startswith("c (extresist failed: segmentation fault")
    assert any("sg13g2_antennanp" in str(x.message) and "C only" in str(x.message) for x in w)


def test_port_mapping_errors_name_the_port():
    raw = ".subckt romux_tgmux2_1 A0 S A1 X VSS VDD\n**FLOATING junk\nX0 a b c d e\nC9 a 0 0.3f $ **FLOATING\n.ends\n"
    good = X.fix_netlist(raw, "romux_tgmux2_1", ["A0", "A1", "S", "X", "VDD", "VSS"])
    assert ".subckt romux_tgmux2_1 A0 A1 S X VDD VSS" in good and "FLOATING" not in good
    assert "0.3f" in good and "$" not in good
    with pytest.raises(X.ExtractError, match=r"port\(s\) Q of the CDL are missing"):
        X.fix_netlist(raw, "romux_tgmux2_1", ["A0", "A1", "S", "X", "VDD", "VSS", "Q"])
    with pytest.raises(X.ExtractError, match=r"port\(s\) S that\s+the CDL lacks"):
        X.fix_netlist(raw, "romux_tgmux2_1", ["A0", "A1", "X", "VDD", "VSS"])
    with pytest.raises(X.ExtractError, match="no .subckt"):
        X.fix_netlist(raw.replace(".subckt romux_tgmux2_1", "* no"), "romux_tgmux2_1", ["A0"])


def test_extract_missing_cell_is_named():
    with pytest.raises(X.ExtractError, match="romux_nosuchcell has no .SUBCKT"):
        X.extract("romux_nosuchcell")
    with pytest.raises(X.ExtractError, match="sg13g2_nosuch has no .SUBCKT"):
        X.extract_kit("sg13g2_nosuch")


def test_extraction_is_cached(extracted):
    c = CELLS[0]
    before = extracted[c].stat().st_mtime_ns
    assert X.extract(c) == extracted[c]
    assert extracted[c].stat().st_mtime_ns == before, "extracted twice"


# ------------------------------------------------------------------ Verilog
def test_verilog_model_is_current():
    """views/verilog/romux.v is what the generator writes (figures aside): make verilog."""
    strip = lambda t: re.sub(r"= \([0-9.:]+\);\s*//[^\n]*", "= (#);", t)
    assert strip(V.OUT.read_text()) == strip(V.text({})), "views/verilog/romux.v is stale: run make verilog"


def test_verilog_has_every_cdl_cell_in_port_order():
    L.netlists()
    text = V.OUT.read_text()
    for c in C.romux_cells():
        m = re.search(rf"^module {c.name} \(([^)]*)\);", text, re.M)
        assert m, f"no module {c.name}"
        assert [p.strip() for p in m.group(1).split(",")] == X.cdl_ports(c.name, L.CDL)


def _tool(name):
    assert shutil.which(name), f"{name} is not on PATH (make check names how to get it)"


def _iverilog(path):
    _tool("iverilog")
    return subprocess.run(["iverilog", "-gspecify", "-o", str(BUILD / "romux_v.vvp"), str(path)],
                          capture_output=True, text=True)


def _verilator(path):
    _tool("verilator")
    return subprocess.run(["verilator", *VFLAGS, str(path)], capture_output=True, text=True)


def test_verilog_compiles_in_iverilog_and_verilator():
    BUILD.mkdir(exist_ok=True)
    p = _iverilog(V.OUT)
    assert p.returncode == 0, p.stderr
    p = _verilator(V.OUT)
    assert p.returncode == 0, p.stderr


def test_verilog_planted_error_fails_both():
    bad = BUILD / "extracted" / "broken.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(V.OUT.read_text().replace("assign X = ", "assign X == ", 1))
    assert _iverilog(bad).returncode != 0
    p = _verilator(bad)
    assert p.returncode != 0 and "syntax error" in p.stderr


def test_verilog_specify_has_one_path_per_arc():
    text = V.OUT.read_text()
    for c in C.romux_cells():
        body = re.search(rf"^module {c.name} .*?^endmodule", text, re.M | re.S).group(0)
        paths = re.findall(r"^\s+\((\w+) => (\w+)\)", body, re.M)
        want = sum(2 if f"{o}_P" in c.pins else 1 for _, o in V.arcs(c))
        assert len(paths) == len(set(paths)) == want, c.name


def test_verilog_model_matches_the_record_function():
    """The generated model gives, on every state, the output the record's function names."""
    names = [c.name for c in C.romux_cells() if c.kind in E.KINDS_CMOS + E.KINDS_STSCL]
    exp = E.verilog_expect(names)
    for n in names:
        c = C.get(n)
        for st, ev in zip(E._vstates(c), exp[n]):
            if c.kind == "tristate" and not c.enabled(st):
                want = {c.outputs[0]: st["W"]}
            else:
                want = c.evaluate({k: v for k, v in st.items() if k != "W"})
            for o, v in want.items():
                key = o if o in ev else f"{o}_P"
                assert ev[key] == str(v), f"{n} {st}: model {key}={ev[key]}, record says {v}"


# ------------------------------------------------------------------ extracted truth tables
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_extracted(cell, corner, ext_results):
    r = ext_results[corner]
    c = C.get(cell)
    if c.kind in E.KINDS_CMOS + E.KINDS_STSCL:
        rows = r["cells"][cell].get("rows", [])
        assert len(rows) == len(E._vstates(c)), "not every input combination was simulated"
    bad = E.failures(cell, r)
    assert not bad, "\n".join(bad)


def _asymmetric():
    """The first laid CMOS cell with two inputs whose exchange changes the function."""
    for n in CELLS:
        c = C.get(n)
        if c.kind != "logic":
            continue
        ins = c.logical(c.inputs)
        for i, a in enumerate(ins):
            for b in ins[i + 1:]:
                for st in E._vstates(c):
                    sw = dict(st, **{a: st[b], b: st[a]})
                    if c.evaluate(st) != c.evaluate(sw):
                        return n, a, b
    pytest.fail("no laid logic cell with two exchangeable inputs")


@pytest.mark.damage
def test_planted_swapped_inputs_fail(ext_results, tmp_path):
    """Fault ports_swapped on a copy of an asymmetric cell's extracted netlist."""
    cell, a, b = _asymmetric()
    bad_net = plant("ports_swapped", X.extract(cell), tmp_path / f"{cell}__{a}_{b}.spice",
                    cell=cell, a=a, b=b)
    res = E.simulate("typ", {cell: str(bad_net)}, [cell], tag="fault")
    exp = E.verilog_expect([cell])
    fails = E.failures(cell, res, exp)
    assert fails, f"{cell} with {a} and {b} swapped passed its extracted truth table"
    # it fails exactly on the states where the model's output changes when a and b are exchanged
    c = C.get(cell)
    states = E._vstates(c)
    idx = {tuple(sorted(s.items())): k for k, s in enumerate(states)}
    want = set()
    for k, st in enumerate(states):
        sw = dict(st, **{a: st[b], b: st[a]})
        if exp[cell][k] != exp[cell][idx[tuple(sorted(sw.items()))]]:
            want.add(" ".join(f"{p}={v}" for p, v in st.items()))
    got = {re.match(rf"{cell} (.*?): ", f).group(1) for f in fails}
    assert got == want, (got, want)
    assert ext_results["typ"]["cells"][cell].get("rows"), "the good netlist was simulated"
    assert not E.failures(cell, ext_results["typ"]), "the unswapped netlist must pass"


def test_planted_keeper_without_feedback_fails(tmp_path):
    """A 'keeper' that only loads Z (no feedback: fault keeper_no_feedback on a copy of the
    keeper's schematic subcircuit) must fail the hold test, and say so."""
    k = C.get("romux_keeper_1")
    good = tmp_path / "keeper_sch.spice"
    good.write_text(C.subckt(k, "spice"))
    p = plant("keeper_no_feedback", good, tmp_path / "fault_keeper.spice")
    res = E.simulate("typ", {k.name: str(p)}, tag="faultkeeper")
    bad = E.failures(k.name, res)
    assert any("started at 1" in b and "does not hold" in b for b in bad), bad


def test_planted_bias_fault_fails(tmp_path):
    """The bias DC test: the schematic cell passes against itself; with IREF and VSW exchanged
    (fault ports_swapped on a copy of its schematic subcircuit) it must fail on the bias
    voltages."""
    b = C.get("romux_sclbias")
    good = tmp_path / "bias_sch.spice"
    good.write_text(C.subckt(b, "spice"))
    res = E.simulate("typ", {b.name: str(good)}, tag="biasgood")
    assert E.failures(b.name, res) == []
    bad = plant("ports_swapped", good, tmp_path / "bias_swapped.spice", cell=b.name, a="IREF", b="VSW")
    res = E.simulate("typ", {b.name: str(bad)}, tag="biasfault")
    fails = E.failures(b.name, res)
    assert any("extracted vs" in f for f in fails), fails


def test_laid_boundary_area():
    """Area from the laid prBoundary: a whole number of sites, double height; kit cells from the kit GDS."""
    import yaml
    from romux import postlayout as P
    from romux.paths import TECH
    site = yaml.safe_load((TECH / "template.yaml").read_text())["site"]
    L.build_once()
    for c in L.lvs_cells():
        a = P.boundary_um2(L.LIB, c)
        n = a / (site["width"] * site["height"])
        assert abs(n - round(n)) < 1e-6 and n >= 1, (c, a)
    assert abs(P.boundary_um2(L.KIT_GDS, "sg13g2_mux2_1") - 4.8 * 3.78) < 1e-6
    with pytest.raises(P.PostError, match="romux_nosuchcell has no prBoundary"):
        P.boundary_um2(L.LIB, "romux_nosuchcell")


def test_not_laid_rows_say_so(monkeypatch):
    """Every report row whose cells are laid is laid; with romux_tbufn_1 planted as unlaid, its own
    row and the composite built on it say "not laid", every other row is unchanged."""
    from romux import postlayout as P
    from romux import report as R
    before = {name: P._laid(name) for _, name in R.ROWS}
    assert all(ok and not note.startswith("not laid") for ok, note in before.values()), before
    gone = "romux_tbufn_1"
    rest = [c for c in L.lvs_cells() if c != gone]
    monkeypatch.setattr(P.layout, "lvs_cells", lambda: rest)
    hit = []
    for _, name in R.ROWS:
        c = C.get(name) if not name.startswith("bench_") else None
        uses = name == gone or gone in ((c.parts if c else None) or checks.lookup(name).parts or ())
        ok, note = P._laid(name)
        if uses:
            hit.append(name)
            assert not ok and note == f"not laid: {gone}", (name, ok, note)
        else:
            assert (ok, note) == before[name], name
    assert set(hit) == {gone, "bench_tbufmux2"}, hit


def test_floating_conductor_is_dropped_and_named():
    """A net no device or port reaches (a pass-through track) leaves the netlist with its R and
    C, named in a comment; nets a resistor joins to a device stay."""
    from romux import extract as X
    text = (".subckt c A X VSS\nX0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\nR0 A A.t0 1\n"
            "C0 A.t0 VSS 1f\nC1 m2_0_1# VSS 2f\nR1 m2_0_1# m2_0_2# 3\nC2 m2_0_2# X 1f\n.ends\n")
    out = X.fix_netlist(text, "c", ["A", "X", "VSS"])
    assert "removed: m2_0_1# m2_0_2#" in out and "m2_0_1# VSS" not in out
    assert "A.t0" in out and out.count("\nC") == 1 and out.count("\nR") == 1


def test_post_layout_leak_sanity_names_the_state():
    """A standby current that is not positive (an operating point that failed) stops the report
    and names cell, corner and state."""
    from romux import postlayout as P
    lk = {"typ": {"cells": {"romux_x": {"rows": [{"state": {"A": 0}, "total": 1e-10},
                                                   {"state": {"A": 1}, "total": -2e-8}]}}}}
    with pytest.raises(P.PostError, match=r"romux_x at typ, state \{'A': 1\}"):
        P.check_leak(lk)
