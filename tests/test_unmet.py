"""The one list of unmet figures (romux/unmet.py, tech/spec.yaml): a failing proof brings its row
onto the list and a passing one takes it off; a row with no test stays on it; a stale specification (a
test that does not exist), an open bar that passes and an open bar that crashes fail the gate;
`make release` refuses, naming the rows. The results are junit files written here in tmp_path,
in the form pytest and .ci/run write them."""
import re
import subprocess
import sys

import pytest

from romux import unmet as U
from romux.paths import ROOT

PG = "tests/test_leak.py::test_power_gated_driver_tenth_of_rivals"
PG_IDS = [f"{PG}[romux_pgtbufn_1]", f"{PG}[romux_pgtbufn_2]"]
OPEN_AREA = "tests/open/test_area.py::test_stscl_cells_within_their_area_bound"
SECTIONS = "sections: {test: a section for these cases}\n"


def junit(path, cases: dict, name="test.xml"):
    """A junit file of {node id: outcome, or (outcome, message[, cores, seconds])}; outcome
    passed, failed or error."""
    path.mkdir(parents=True, exist_ok=True)
    out = ['<?xml version="1.0" encoding="utf-8"?><testsuites><testsuite name="pytest">']
    for nid, o in cases.items():
        outcome, msg = (o, "") if isinstance(o, str) else o[:2]
        f, name_ = nid.split("::", 1)
        cls = "ci" if f == "ci" else f.removesuffix(".py").replace("/", ".")
        tag = {"failed": "failure", "error": "error"}.get(outcome)
        body = f'<{tag} message="{msg}"/>' if tag else ""
        props = ""
        if isinstance(o, tuple) and len(o) > 2:
            props = f'<properties><property name="cores" value="{o[2]}"/></properties>'
        t = o[3] if isinstance(o, tuple) and len(o) > 3 else 1.0
        out.append(f'<testcase classname="{cls}" name="{name_}" time="{t}">{props}{body}</testcase>')
    out.append("</testsuite></testsuites>")
    (path / name).write_text("\n".join(out))
    return path


@pytest.fixture(scope="module")
def rows():
    return U.load()


def _ids(unmet):
    return {r["id"] for r in unmet}


def test_the_spec_loads_every_cell_of_the_cdl(rows):
    cells = {r["id"][5:]: r for r in rows if r["id"].startswith("cell ")}
    assert not [c for c in U.cdl_cells() if c not in cells], "CDL cells without a row"
    assert cells["romux_tgmux2_1"]["tests"] and "tests/test_layout.py::test_lvs[romux_tgmux2_1]" in cells["romux_tgmux2_1"]["tests"]
    assert "tests/test_romux_deck.py::test_laid_cells_pass[tgmux2]" in cells["romux_tgmux2_1"]["tests"]
    for parked in ("romux_tgmux8_1", "romux_tgmux8_2", "romux_sclmux8"):
        assert cells[parked]["tests"] == [] and cells[parked]["parked"], parked


def test_selectors():
    ids = ["tests/a.py::t[x-typ]", "tests/a.py::t[x-slow]", "tests/a.py::tt", "tests/b.py::t[x]"]
    assert U.matches("tests/a.py::t", ids) == ids[:2]
    assert U.matches("tests/a.py::t[x-typ]", ids) == ids[:1]
    assert U.matches("tests/a.py::t[x-*]", ids) == ids[:2]
    assert U.matches("tests/a.py", ids) == ids[:3]
    assert U.matches("tests/a.py::t[y]", ids) == []


def test_a_failing_proof_brings_its_row_in_and_a_passing_one_takes_it_off(rows, tmp_path):
    row = "bar power-gated driver"
    ok = U.judge(rows, U.results(junit(tmp_path / "ok", {i: "passed" for i in PG_IDS})))
    assert row not in _ids(ok)
    bad = U.judge(rows, U.results(junit(tmp_path / "bad", {PG_IDS[0]: "passed", PG_IDS[1]: (
        "failed", "AssertionError: romux_pgtbufn_2 2.1 nA against 1.0 nA&#10;assert False")})))
    r = next(r for r in bad if r["id"] == row)
    assert r["why"] == "failed" and r["details"] == [f"{PG_IDS[1]}: failed: romux_pgtbufn_2 2.1 nA against 1.0 nA"]


def test_rows_not_built_and_not_run_stay_on_the_list(rows, tmp_path):
    res = U.results(junit(tmp_path, {i: "passed" for i in PG_IDS}))
    unmet = {r["id"]: r for r in U.judge(rows, res)}
    assert unmet["cell romux_tgmux8_1"]["why"] == "not built (no test)"
    assert unmet["kit 8:1 composite"]["why"] == "not built (no test)"
    assert unmet["bar area sclmux2"]["why"] == "not run"
    assert unmet["cell romux_tgmux2_1"]["why"] == "not run"


def test_time_rows_hold_their_bound_on_their_cores(rows, tmp_path):
    def res(secs, cores):
        return U.results(junit(tmp_path / f"{secs}_{cores}", {"ci::total": ("passed", "", cores, secs)}, "ci-total.xml"))
    assert "ci under 60 minutes" not in _ids(U.judge(rows, res(3600, 2)))
    over = {r["id"]: r for r in U.judge(rows, res(3601, 2))}
    assert over["ci under 60 minutes"]["why"] == "over its time bound"
    assert over["ci under 60 minutes"]["details"] == ["3601 s against 3600 s (on 2 cores)"]
    elsewhere = {r["id"]: r for r in U.judge(rows, res(1000, 8))}
    assert elsewhere["ci under 30 minutes"]["why"] == "not measured on its cores"


def test_a_spec_naming_no_test_fails_the_gate(tmp_path):
    spec = tmp_path / "spec.yaml"
    spec.write_text(SECTIONS + "rows:\n  - {id: a, what: a, source: test, tests: [tests/test_leak.py::test_no_such_test]}\n"
                     "  - {id: b, what: b, source: test, tests: ['ci::make-tset']}\n")
    res = U.results(junit(tmp_path / "j", {PG_IDS[0]: "passed"}))
    p = U.problems(U.load(spec), res)
    assert "a: names tests/test_leak.py::test_no_such_test, which is no test of this run" in p
    assert any(x.startswith("b: names ci::make-tset, which .ci/run does not record") for x in p), p


def test_every_row_names_a_section_of_the_spec(rows):
    sections = U.yaml.safe_load(U.SPEC.read_text())["sections"]
    assert {r["source"] for r in rows} <= set(sections)
    assert {"cells", "views", "CI", "next release"} <= set(sections)


def test_a_row_whose_source_is_no_section_is_refused(tmp_path):
    spec = tmp_path / "spec.yaml"
    row = "rows:\n  - {id: a, what: a, source: %s, tests: [tests/test_unmet.py]}\n"
    spec.write_text(SECTIONS + row % "test")
    assert [r["source"] for r in U.load(spec)] == ["test"]
    spec.write_text(SECTIONS + row % "ninth")
    with pytest.raises(U.SpecError, match=r"row 'a' names source 'ninth', which is no section .*\(test\)"):
        U.load(spec)
    spec.write_text(row % "test")
    with pytest.raises(U.SpecError, match=r"no section of its `sections:` \(none\)"):
        U.load(spec)


def test_a_missing_spec_is_named(tmp_path):
    p = _run(["--spec", str(tmp_path / "nospec.yaml"), "--junit", str(tmp_path)])
    assert p.returncode == 2 and str(tmp_path / "nospec.yaml") in p.stderr, p.stderr


def test_open_bars_that_pass_or_crash_fail_the_gate(tmp_path):
    spec = tmp_path / "spec.yaml"
    spec.write_text(SECTIONS + f"rows:\n  - {{id: area, what: a, source: test, tests: [{OPEN_AREA}]}}\n")
    rows = U.load(spec)
    passing = U.problems(rows, U.results(junit(tmp_path / "p", {OPEN_AREA: "passed"})))
    assert passing == [f"open bar {OPEN_AREA} passes: move it into tests/ and its row off the list"]
    crash = U.problems(rows, U.results(junit(tmp_path / "c", {OPEN_AREA: ("failed", "KeyError: 'romux_x'")})))
    assert crash == [f"open bar {OPEN_AREA} did not measure (failed): KeyError: 'romux_x'"]
    measured = U.problems(rows, U.results(junit(tmp_path / "m", {OPEN_AREA: ("failed", "AssertionError: 101 um2")})))
    assert measured == []
    orphan = "tests/open/test_other.py::test_bar"
    p = U.problems(rows, U.results(junit(tmp_path / "o", {OPEN_AREA: ("failed", "AssertionError: x"),
                                                          orphan: ("failed", "AssertionError: y")})))
    assert p == [f"open bar {orphan} is named by no row of tech/spec.yaml"]
    assert U.problems(rows, U.results(junit(tmp_path / "x", {})), cells=["romux_new_1"]) == [
        f"area: names {OPEN_AREA}, which is no test of this run",
        "romux_new_1 (in the CDL) has no row in tech/spec.yaml"]


def test_failures_outside_the_open_bars_fail_the_gate(tmp_path):
    res = U.results(junit(tmp_path, {OPEN_AREA: ("failed", "AssertionError: x"), PG_IDS[0]: "passed",
                                     PG_IDS[1]: ("error", "fixture crashed")}))
    assert U.failures_outside_open(res) == [f"{PG_IDS[1]}: error: fixture crashed"]


def _run(args):
    return subprocess.run([sys.executable, "-m", "romux.unmet", *args], cwd=ROOT, capture_output=True, text=True)


def test_make_unmet_prints_the_list_and_its_count(tmp_path):
    j = junit(tmp_path / "j", {i: "passed" for i in PG_IDS})
    p = _run(["--junit", str(j), "--out", str(tmp_path / "unmet.md")])
    assert p.returncode == 0, p.stderr
    n = len(U.judge(U.load(), U.results(j)))
    assert p.stdout.startswith(f"# Unmet figures: {n} rows") and p.stdout.rstrip().endswith(f"{n} unmet rows.")
    assert "**cell romux_tgmux8_1**" in p.stdout and "**bar power-gated driver**" not in p.stdout
    assert (tmp_path / "unmet.md").read_text() == p.stdout


def test_release_is_refused_naming_the_rows(tmp_path):
    j = junit(tmp_path / "j", {i: "passed" for i in PG_IDS})
    p = _run(["--junit", str(j), "--release"])
    assert p.returncode == 1 and "release refused" in p.stderr
    assert re.search(r"romux:   cell romux_tgmux8_1 -- not built", p.stderr), p.stderr
    tags = subprocess.run(["git", "tag", "--list", "romux-*"], cwd=ROOT, capture_output=True, text=True).stdout
    assert not tags.strip()


def test_no_results_is_named(tmp_path):
    p = _run(["--junit", str(tmp_path / "none")])
    assert p.returncode == 2 and "no junit results in" in p.stderr and str(tmp_path / "none") in p.stderr


def test_ci_records_every_phase_and_ends_with_the_list():
    ci = (ROOT / ".ci" / "run").read_text()
    for ph in U.CI_PHASES:
        assert re.search(rf"\b(phase|record) {ph}\b", ci), ph
    assert ci.rstrip().splitlines()[-2].strip().startswith("make -s unmet")
    mk = (ROOT / "Makefile").read_text()
    assert "--junitxml=build/junit/test.xml tests;" in mk and "romux.unmet --gate $$?" in mk
    assert "--ignore" not in mk
