"""The one list of unmet figures: tech/spec.yaml judged on this run's own results.

Every deliverable of the specification is a row of tech/spec.yaml that names the tests proving it.
A row is met when every test it names ran in this run and passed (a time row also within its
bound, measured on the cores it names). Every other row is on the list: a proof that failed
(an open bar with its measured figure, from its assertion), a proof that did not run, and a
row with no test at all (a cell, view or check of the specification not built yet).

Results come from the run's junit XML files in build/junit/ (pytest's `--junitxml`, and the
phases `.ci/run` records: `ci::make-test`, `ci::make-report`, `ci::total`); nothing is re-run.

    python -m romux.unmet            # print the list and write build/unmet.md (make unmet)
    python -m romux.unmet --gate RC  # after make test's pytest (exit status RC): fail on any
                                     # failure outside tests/open, on an open bar that passes
                                     # and on a specification row naming a test this run does not have
    python -m romux.unmet --release  # refuse, naming the rows, while the list holds one
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import yaml

from .paths import BUILD, ROOT, TECH

SPEC = TECH / "spec.yaml"
JUNIT = BUILD / "junit"
OUT = BUILD / "unmet.md"
OPEN = "tests/open/"                       # the open bars: they run, and may fail, in make test
CI_PHASES = ("make-test", "make-report", "total")   # what .ci/run records (ci::<phase>)
SHOWN = 8                                  # failing tests shown under a row; the rest counted


class SpecError(Exception):
    """tech/spec.yaml (or a file given in its place) is malformed."""


# ------------------------------------------------------------------ the specification
def _expand(chains: dict, name: str, path: Path, seen=()) -> list[str]:
    if name not in chains:
        raise SpecError(f"{path}: no chain {name!r} (chains: {', '.join(chains)})")
    if name in seen:
        raise SpecError(f"{path}: chain {name!r} includes itself")
    out = []
    for t in chains[name]:
        out += _expand(chains, t[6:], path, seen + (name,)) if t.startswith("chain:") else [t]
    return out


def load(path: Path = SPEC) -> list[dict]:
    """Every row of the specification: {id, what, source, tests, [max_seconds, cores], [parked]}.
    Each row's `source` must be a section of the file's `sections:`.
    A family's cells become one row each, its chain's tests with {cell} and {family} filled in;
    a parked family's cells are rows with no test (their reason in `parked`)."""
    d = yaml.safe_load(Path(path).read_text())
    chains = d.get("chains", {})
    rows = []
    for fam, f in d.get("families", {}).items():
        tests = _expand(chains, f["chain"], path)
        for cell in f["cells"]:
            row = {"id": f"cell {cell}", "what": f"{cell}: {f['what']}", "source": f.get("source", "cells"),
                   "tests": [] if f.get("parked") else [t.format(cell=cell, family=fam) for t in tests]}
            if f.get("parked"):
                row["parked"] = f["parked"]
            rows.append(row)
    for r in d.get("rows", []):
        missing = {"id", "what", "source"} - set(r)
        if missing:
            raise SpecError(f"{path}: row {r.get('id', r)!r} lacks {', '.join(sorted(missing))}")
        rows.append(dict(r, tests=list(r.get("tests") or [])))
    sections = d.get("sections") or {}
    for r in rows:
        if r["source"] not in sections:
            raise SpecError(f"{path}: row {r['id']!r} names source {r['source']!r}, which is no section "
                            f"of its `sections:` ({', '.join(sections) or 'none'})")
    ids = [r["id"] for r in rows]
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise SpecError(f"{path}: row ids named twice: {', '.join(dup)}")
    return rows


# ------------------------------------------------------------------ this run's results
def nodeid(classname: str, name: str) -> str:
    if classname == "ci":
        return f"ci::{name}"
    return classname.replace(".", "/") + ".py::" + name


def results(junit: Path = JUNIT) -> dict:
    """{node id: {outcome, message, time, props}} from every junit XML file in `junit`."""
    files = sorted(Path(junit).glob("*.xml"))
    if not files:
        raise FileNotFoundError(f"no junit results in {junit}: run make test first")
    out = {}
    for f in files:
        try:
            root = ET.parse(f).getroot()
        except ET.ParseError as e:
            raise SpecError(f"{f}: not a junit XML file ({e})") from None
        for tc in root.iter("testcase"):
            bad = next((e for e in tc if e.tag in ("failure", "error", "skipped")), None)
            outcome = "passed" if bad is None else {"failure": "failed"}.get(bad.tag, bad.tag)
            msg = "" if bad is None else (bad.get("message") or (bad.text or "").strip())
            props = {p.get("name"): p.get("value") for p in tc.iter("property")}
            out[nodeid(tc.get("classname", ""), tc.get("name", ""))] = {
                "outcome": outcome, "message": msg, "time": float(tc.get("time") or 0), "props": props}
    return out


def matches(selector: str, ids) -> list[str]:
    """Node ids a selector names: an exact id; a function id without parameters names every
    parametrization of it; a file names every test in it; `*` stands for any text."""
    if "*" in selector:
        rx = re.compile(".*".join(map(re.escape, selector.split("*"))) + r"\Z")
        return [i for i in ids if rx.match(i)]
    if "::" not in selector:
        return [i for i in ids if i.startswith(selector + "::")]
    return [i for i in ids if i == selector or ("[" not in selector and i.startswith(selector + "["))]


def first_line(msg: str) -> str:
    line = next((s for s in msg.splitlines() if s.strip()), "")
    return re.sub(r"^(AssertionError|Failed):\s*", "", line.strip())[:800]


# ------------------------------------------------------------------ judging
def judge(rows: list[dict], res: dict) -> list[dict]:
    """The unmet rows, each with why it is unmet (`why`) and what the run measured (`details`)."""
    out = []
    for r in rows:
        if not r["tests"]:
            out.append(dict(r, why="not built (no test)", details=[r["parked"]] if r.get("parked") else []))
            continue
        why, details, secs, cores = [], [], 0.0, set()
        for sel in r["tests"]:
            hit = matches(sel, res)
            if not hit:
                why.append("not run")
                details.append(f"{sel}: not in this run's results")
                continue
            for i in hit:
                x = res[i]
                secs += x["time"]
                cores.add(x["props"].get("cores"))
                if x["outcome"] != "passed":
                    why.append(x["outcome"])
                    details.append(f"{i}: {x['outcome']}: {first_line(x['message'])}")
        if not why and "max_seconds" in r:
            on = cores.pop() if len(cores) == 1 else None
            want = str(r.get("cores", on))
            if secs > r["max_seconds"]:
                why.append("over its time bound")
                details.append(f"{secs:.0f} s against {r['max_seconds']} s (on {on} cores)")
            elif on != want:
                why.append("not measured on its cores")
                details.append(f"{secs:.0f} s on {on} cores; the bar is {r['max_seconds']} s on {want} cores")
        if why:
            out.append(dict(r, why=", ".join(dict.fromkeys(why)), details=details))
    return out


def problems(rows: list[dict], res: dict, cells=None) -> list[str]:
    """What makes the list stale, each a reason for CI to fail: a test the specification names that this
    run does not have; an open bar that passes (it moves into tests/); an open bar that failed
    other than by its assertion (a bar must measure, not crash); an open bar no row names; a
    cell of the CDL with no row."""
    out = []
    named = set()
    for r in rows:
        for sel in r["tests"]:
            if sel.startswith("ci::"):
                if sel[4:] not in CI_PHASES:
                    out.append(f"{r['id']}: names {sel}, which .ci/run does not record ({', '.join(CI_PHASES)})")
                continue
            hit = matches(sel, res)
            named.update(hit)
            if not hit:
                out.append(f"{r['id']}: names {sel}, which is no test of this run")
    for i, x in sorted(res.items()):
        if not i.startswith(OPEN):
            continue
        if x["outcome"] == "passed":
            out.append(f"open bar {i} passes: move it into tests/ and its row off the list")
        elif x["outcome"] != "failed" or not x["message"].startswith("AssertionError"):
            out.append(f"open bar {i} did not measure ({x['outcome']}): {first_line(x['message'])}")
        if i not in named:
            out.append(f"open bar {i} is named by no row of tech/spec.yaml")
    have = {r["id"][5:] for r in rows if r["id"].startswith("cell ")}
    for c in cells or ():
        if c not in have:
            out.append(f"{c} (in the CDL) has no row in tech/spec.yaml")
    return out


def failures_outside_open(res: dict) -> list[str]:
    return [f"{i}: {x['outcome']}: {first_line(x['message'])}" for i, x in sorted(res.items())
            if not i.startswith(OPEN) and not i.startswith("ci::") and x["outcome"] != "passed"]


# ------------------------------------------------------------------ output
def render(unmet: list[dict], res_files=()) -> str:
    L = [f"# Unmet figures: {len(unmet)} rows", "",
         "Every row of tech/spec.yaml whose proof did not pass in this run, or that has no test "
         "yet (`make unmet`; read from " + (", ".join(res_files) or "build/junit/*.xml") + ").", ""]
    for r in unmet:
        L.append(f"- **{r['id']}** ({r['source']}): {r['what']} -- {r['why']}")
        L += [f"  - {d}" for d in r["details"][:SHOWN]]
        if len(r["details"]) > SHOWN:
            L.append(f"  - and {len(r['details']) - SHOWN} more (build/junit/)")
    L += ["", f"{len(unmet)} unmet rows."]
    return "\n".join(L) + "\n"


def cdl_cells() -> list[str]:
    from . import cells as C
    return [c.name for c in C.romux_cells()]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m romux.unmet", description=__doc__.split("\n\n")[0])
    ap.add_argument("--spec", type=Path, default=SPEC)
    ap.add_argument("--junit", type=Path, default=JUNIT)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--gate", type=int, metavar="RC", help="judge make test's pytest run (its exit status)")
    ap.add_argument("--release", metavar="TAG", nargs="?", const="", help="cut a release tag when the list is empty")
    a = ap.parse_args(argv)
    try:
        rows = load(a.spec)
        res = results(a.junit)
    except (SpecError, FileNotFoundError) as e:
        print(f"romux: {e}", file=sys.stderr)
        return 2
    unmet = judge(rows, res)
    if a.gate is not None:
        bad = failures_outside_open(res) + problems(rows, res, cdl_cells())
        if a.gate not in (0, 1):
            bad.insert(0, f"pytest stopped with exit status {a.gate} (not a test failure)")
        opened = sum(1 for i, x in res.items() if i.startswith(OPEN) and x["outcome"] != "passed")
        for b in bad:
            print(f"romux: {b}", file=sys.stderr)
        print(f"romux: {len(res)} results, {opened} open bars unmet (make unmet lists them), "
              f"{len(bad)} failures", file=sys.stderr)
        return 1 if bad else 0
    if a.release is not None:
        if unmet:
            print(f"romux: release refused: the list holds {len(unmet)} rows:", file=sys.stderr)
            for r in unmet:
                print(f"romux:   {r['id']} -- {r['why']}", file=sys.stderr)
            return 1
        tag = a.release or yaml.safe_load(a.spec.read_text())["release"]
        subprocess.run(["git", "tag", "-a", tag, "-m", f"romux {tag}: tech/spec.yaml met in full"],
                       cwd=ROOT, check=True)
        print(f"romux: tagged {tag}")
        return 0
    text = render(unmet, [str(p.relative_to(ROOT) if p.is_relative_to(ROOT) else p)
                          for p in sorted(a.junit.glob("*.xml"))])
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
