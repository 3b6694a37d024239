"""The tree speaks its own terms: every limit names the row of tech/spec.yaml it comes from, every
row it names exists, and no file speaks of anything outside the project.

- Citations. A citation is written like [spec: ci XOR] (the row id exactly as romux.unmet.load()
  gives it, cell rows included). Every citation in a tracked file under tech/, romux/, tests/,
  layout/, checks/, cells/, blocks/, mk/ and scripts/ names a row; tech/spec.yaml itself, which
  defines the rows, is not read for citations.
- Limits of tech/*.yaml (tech/spec.yaml aside). The rule: a line that sets a key to a number or a
  list of numbers (in block or flow style) and whose key, split at '_', holds one of the words of
  MARKING_WORDS (tol, tolerance, max, min, ratio, bound, limit, frac, fraction, margin, agreement,
  threshold, keepout) carries a citation in its comment.
- Limits of romux/ and tests/. The rule: a module-level assignment to an UPPER_CASE name that,
  split at '_', holds one of those words carries a citation on one of its lines or on the comment
  line right above it.
- Foreign terms. No tracked file matches FOREIGN (case-insensitive): the words of another
  project's bookkeeping and the old file names of the reference folder. The pattern is built from
  pieces so that this file does not match it.
- Reference documents. No tracked file names a file of ../shared/reference (from the project root)
  other than INDEX.md: documents are cited by title and section as INDEX.md gives them. The
  folder's listing is read at test time; a missing folder fails, naming it.

Each check has a must-pass and a must-fail case, and a missing or garbled input is an error
naming it (TermsError), never a pass."""
import ast
import re
import subprocess

import pytest
import yaml

from romux import unmet as U
from romux.paths import ROOT

SPEC = ROOT / "tech" / "spec.yaml"
REFS = ROOT.parent / "shared" / "reference"
CITING = ["tech", "romux", "tests", "layout", "checks", "cells", "blocks", "mk", "scripts"]
TAG = "spec"
CITE = re.compile(r"\[" + TAG + r":([^\]\n]*)\]")
MARKING_WORDS = frozenset("tol tolerance max min ratio bound limit frac fraction margin agreement threshold keepout".split())
NUM = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
YAML_NUMBER_KEY = re.compile(rf"(?<![\w.])(\w+)\s*:\s*(?:{NUM}|\[\s*{NUM}(?:\s*,\s*{NUM})*\s*\])\s*(?=[,}}]|$)")
FOREIGN = re.compile("|".join(["bri" + "ef", "iss" + "ue [0-9]", "mile" + "stone", "shared/" + "reference/[^I]"]),
                     re.I)


class TermsError(Exception):
    """A missing or garbled input of these checks, named."""


# ------------------------------------------------------------------ inputs
def tracked(*dirs: str) -> list[str]:
    """Tracked files (git ls-files) under dirs (all of them without dirs)."""
    out = subprocess.run(["git", "ls-files", "-z", "--", *dirs], cwd=ROOT, capture_output=True, check=True).stdout
    files = [f for f in out.decode().split("\0") if f]
    if not files:
        raise TermsError(f"git ls-files found no file under {', '.join(dirs) or ROOT}")
    return files


def text_of(name: str, root=ROOT) -> str:
    p = root / name
    if not p.is_file():
        raise TermsError(f"{name}: tracked but missing from {root}")
    return p.read_bytes().decode("utf-8", errors="replace")


def row_ids(path=SPEC) -> set[str]:
    """The row ids of the specification (romux.unmet.load: listed rows and one row per cell)."""
    if not path.is_file():
        raise TermsError(f"{path}: the specification is missing")
    try:
        rows = U.load(path)
    except Exception as e:          # a garbled file: any error of the loader, named
        raise TermsError(f"{path}: not a readable specification ({type(e).__name__}: {e})") from None
    if not rows:
        raise TermsError(f"{path}: the specification holds no row")
    return {r["id"] for r in rows}


def reference_files(folder=REFS) -> list[str]:
    """The documents of the reference folder, INDEX.md aside."""
    if not folder.is_dir():
        raise TermsError(f"{folder}: the reference folder is missing")
    names = {p.name for p in folder.iterdir() if p.is_file()}
    if "INDEX.md" not in names:
        raise TermsError(f"{folder}: no INDEX.md")
    docs = sorted(names - {"INDEX.md"})
    if not docs:
        raise TermsError(f"{folder}: no document besides INDEX.md")
    return docs


# ------------------------------------------------------------------ the checks
def marks_limit(name: str) -> bool:
    return any(w in MARKING_WORDS for w in name.lower().split("_"))


def unknown_citations(name: str, text: str, ids: set[str]) -> list[str]:
    return [f"{name}:{i}: [{TAG}: {m.group(1).strip()}] names no row of tech/spec.yaml"
            for i, ln in enumerate(text.splitlines(), 1) for m in CITE.finditer(ln)
            if m.group(1).strip() not in ids]


def uncited_yaml_limits(name: str, text: str) -> list[str]:
    try:
        yaml.safe_load(text)
    except yaml.YAMLError as e:
        raise TermsError(f"{name}: not YAML ({e})") from None
    bad = []
    for i, ln in enumerate(text.splitlines(), 1):
        code = re.split(r"(?:^|\s)#", ln, maxsplit=1)[0]
        keys = [k for k in YAML_NUMBER_KEY.findall(code) if marks_limit(k)]
        if keys and not CITE.search(ln):
            bad.append(f"{name}:{i}: {', '.join(keys)} cites no row")
    return bad


def uncited_constants(name: str, text: str) -> list[str]:
    try:
        tree = ast.parse(text, filename=name)
    except SyntaxError as e:
        raise TermsError(f"{name}: not Python ({e})") from None
    lines = text.splitlines()
    bad = []
    for node in tree.body:
        if not isinstance(node, (ast.Assign, ast.AnnAssign)):
            continue
        targets = node.targets if isinstance(node, ast.Assign) else [node.target]
        names = [n.id for t in targets for n in ast.walk(t) if isinstance(n, ast.Name)]
        marked = [n for n in names if n.isupper() and marks_limit(n)]
        if not marked:
            continue
        span = lines[node.lineno - 1:node.end_lineno]
        above = lines[node.lineno - 2] if node.lineno > 1 else ""
        if not any(CITE.search(ln) for ln in span) and not (above.lstrip().startswith("#") and CITE.search(above)):
            bad.append(f"{name}:{node.lineno}: {', '.join(marked)} cites no row")
    return bad


def foreign_terms(name: str, text: str) -> list[str]:
    return [f"{name}:{i}: {m.group(0)!r}" for i, ln in enumerate(text.splitlines(), 1)
            for m in FOREIGN.finditer(ln)]


def reference_names(name: str, text: str, docs: list[str]) -> list[str]:
    """Lines naming a document of the reference folder by its file name (or that name's stem)."""
    words = set(docs) | {d.rsplit(".", 1)[0] for d in docs}
    pat = re.compile(r"(?<![\w.-])(?:" + "|".join(map(re.escape, sorted(words, key=len, reverse=True))) + r")(?![\w-])")
    return [f"{name}:{i}: names {m.group(0)}" for i, ln in enumerate(text.splitlines(), 1) for m in pat.finditer(ln)]


# ------------------------------------------------------------------ the tree
def test_every_citation_names_a_spec_row():
    ids = row_ids()
    bad = [b for f in tracked(*CITING) if f != "tech/spec.yaml" for b in unknown_citations(f, text_of(f), ids)]
    assert not bad, "\n".join(bad)


def test_tech_limits_cite_a_row():
    files = [f for f in tracked("tech") if f.endswith(".yaml") and f != "tech/spec.yaml"]
    assert files, "no tech/*.yaml tracked"
    bad = [b for f in files for b in uncited_yaml_limits(f, text_of(f))]
    assert not bad, "\n".join(bad)


def test_limit_constants_cite_a_row():
    files = [f for f in tracked("romux", "tests") if f.endswith(".py")]
    bad = [b for f in files for b in uncited_constants(f, text_of(f))]
    assert not bad, "\n".join(bad)


def test_no_foreign_terms():
    bad = [b for f in tracked() for b in foreign_terms(f, text_of(f))]
    assert not bad, "\n".join(bad)


def test_no_reference_file_named():
    docs = reference_files()
    bad = [b for f in tracked() for b in reference_names(f, text_of(f), docs)]
    assert not bad, "\n".join(bad)


# ------------------------------------------------------------------ must pass, must fail
def _cite(row: str) -> str:
    return "[" + TAG + ": " + row + "]"


def test_citation_of_a_row_passes_and_a_made_up_one_fails():
    ids = row_ids()
    assert "ci XOR" in ids and "cell romux_tgmux2_1" in ids
    good = f"X = 1    # {_cite('ci XOR')}\n# {_cite('cell romux_tgmux2_1')}\n"
    assert unknown_citations("a.py", good, ids) == []
    bad = f'x = 1\nS = "limit {_cite("ci XOR plus")}"\n'
    assert unknown_citations("a.py", bad, ids) == [f"a.py:2: {_cite('ci XOR plus')} names no row of tech/spec.yaml"]


def test_missing_or_garbled_spec_is_named(tmp_path):
    with pytest.raises(TermsError, match=re.escape(str(tmp_path / "none.yaml"))):
        row_ids(tmp_path / "none.yaml")
    g = tmp_path / "garbled.yaml"
    g.write_text("rows: [ {id: a\n")
    with pytest.raises(TermsError, match=re.escape(str(g))):
        row_ids(g)
    g.write_text("sections: {s: x}\nrows:\n  - {id: a, source: s}\n")      # a row without `what`
    with pytest.raises(TermsError, match=re.escape(str(g))):
        row_ids(g)


def test_missing_tracked_file_is_named(tmp_path):
    with pytest.raises(TermsError, match="tech/gone.yaml: tracked but missing"):
        text_of("tech/gone.yaml", tmp_path)


def test_yaml_limit_rule():
    good = (f"swing_tol: 0.10   # {_cite('study STSCL bias loop')} within 10 %\n"
            f"romux_x: {{kit: k, ratio: 2.0}}   # {_cite('bar area CMOS')}\n"
            "vdd: 1.20     # not a limit\n"
            "min_fraction_note: text  # a word, not a number\n"
            "# max_gap: 3 (a comment)\n")
    assert uncited_yaml_limits("t.yaml", good) == []
    bad = ("delay_tol: 0.20   # re-simulated delay within 20 %\n"
           "romux_x: {kit: k, ratio: 2.0, scale: 1.5}\n"
           "pins: {min_len: 0.50}\n"
           "release_max: [0.8, 0.2]  # fractions\n")
    assert uncited_yaml_limits("t.yaml", bad) == [
        "t.yaml:1: delay_tol cites no row", "t.yaml:2: ratio cites no row",
        "t.yaml:3: min_len cites no row", "t.yaml:4: release_max cites no row"]


def test_yaml_limit_rule_garbled_is_named():
    with pytest.raises(TermsError, match="tech/g.yaml: not YAML"):
        uncited_yaml_limits("tech/g.yaml", "a: [1, 2\nb: }\n")


def test_constant_limit_rule():
    good = (f"PG_RATIO = 0.10   # {_cite('bar power-gated driver')}\n"
            f"# {_cite('bar forced-stack leakage')}\nFS_LEAK_RATIO = 0.2\n"
            f"A_TOL, B = (0.1,\n             2)   # {_cite('ci XOR')}\n"
            "CELLS = ['a']\n"
            "def f():\n    LOCAL_MAX = 3\n    return LOCAL_MAX\n")
    assert uncited_constants("m.py", good) == []
    bad = ("SETTLE_TOL = 0.01   # settled\n"
           "# a comment without a row\nSWING_MIN = 0.8\n"
           "X, Y_LIMIT = 1, 2\n")
    assert uncited_constants("m.py", bad) == [
        "m.py:1: SETTLE_TOL cites no row", "m.py:3: SWING_MIN cites no row", "m.py:4: Y_LIMIT cites no row"]


def test_constant_limit_rule_garbled_is_named():
    with pytest.raises(TermsError, match="romux/g.py: not Python"):
        uncited_constants("romux/g.py", "X_TOL = (\n")


def test_foreign_terms_rule():
    assert foreign_terms("a.md", "a pull-down branch; see ../shared/reference/INDEX.md; a 9-site cell") == []
    text = "ok\n" + "see Iss" + "ue 13 item 3\n" + "MILE" + "STONE 2c; the " + "bri" + "ef\n" + \
        "../shared/" + "reference/000_x.txt\n"
    assert [b.split(": ")[0] for b in foreign_terms("a.md", text)] == ["a.md:2", "a.md:3", "a.md:3", "a.md:4"]


def test_reference_names_rule(tmp_path):
    docs = ["thesis-a.txt", "slides-b.txt"]
    assert reference_names("a.md", "Design of a library (diploma thesis), section 9; INDEX.md; thesis-ab.txt", docs) == []
    assert reference_names("a.md", "x\n(../shared/" + "reference/thesis-a.txt)\nslides-b, 3\n", docs) == [
        "a.md:2: names thesis-a.txt", "a.md:3: names slides-b"]


def test_missing_reference_folder_is_named(tmp_path):
    with pytest.raises(TermsError, match=re.escape(str(tmp_path / "reference")) + ": the reference folder is missing"):
        reference_files(tmp_path / "reference")
    (tmp_path / "reference").mkdir()
    (tmp_path / "reference" / "a.txt").write_text("x")
    with pytest.raises(TermsError, match="no INDEX.md"):
        reference_files(tmp_path / "reference")
    (tmp_path / "reference" / "INDEX.md").write_text("x")
    assert reference_files(tmp_path / "reference") == ["a.txt"]
