"""Planted faults are patches of tests/faults/ applied to copies, never switches in the product.

Every fault file is marked as a deliberate test bug on its first line, is planted by a test and
has its row in tests/faults/README.md; the product code (romux/, layout/, checks/, cells/,
blocks/, mk/, the Makefile) has no option, parameter, environment or make variable, or -rd
global that would make a step draw, write or simulate something faulty. The scanner has its
must-pass and must-fail lines below."""
import re
import subprocess

import pytest

import faults
from romux.paths import ROOT

PRODUCT = ["romux", "layout", "checks", "cells", "blocks", "mk", "Makefile"]
# what a fault switch looks like, by language (the words of the planted faults' switches)
WORD = r"(?:fault|faults|damage|damaged|omit|swap|planted|plant|broken|bug)"
SWITCH = [
    re.compile(rf"def \w+\([^)]*\b{WORD}\b\s*[:=)]", re.I),                 # Python parameter
    re.compile(rf"add_argument\(\s*['\"]--?{WORD}\b", re.I),              # command-line option
    re.compile(rf"environ(?:\.get\(|\[)\s*['\"]\w*{WORD}\w*['\"]", re.I),  # environment variable
    re.compile(rf"\$\(?{WORD}\w*\)?|\$\w*_{WORD}\b", re.I),                # Ruby -rd global, make variable
    re.compile(r"^\s*(?:[A-Z0-9]+_)*(?:FAULTS?|DAMAGED?|OMIT|SWAP|PLANT(?:ED)?|BUG)(?:_[A-Z0-9]+)*"
               r"\s*[:?+]?="),                                              # make variable / constant
    re.compile(rf"\b{WORD}\w*\s*:\s*(?:nil|None)\b", re.I),               # Ruby keyword / typed default
]


def switches(text: str) -> list[str]:
    """The lines of a source text that look like a fault switch."""
    return [ln.strip() for ln in text.splitlines()
            if not ln.lstrip().startswith("#") and any(p.search(ln) for p in SWITCH)]


@pytest.mark.parametrize("line", [
    "def build(out: Path = LIB, cells=None, omit=None, swap=None, fault=None) -> Path:",
    "def run(name: str = 'muxblock', damage: str | None = None) -> dict:",
    "    ap.add_argument('--damage', choices=['pin_off'])",
    "    o[:omit] = $omit if defined?($omit) && $omit",
    "if os.environ.get('ROMUX_FAULT'):",
    "PLANTED_DRC = ('romux_tgmux2_1', 'm1_space')",
    "FAULT ?= none",
    "    def chain_deck(cn, fault=None):",
])
def test_scanner_flags_a_switch(line):
    assert switches(line) == [line.strip()]


@pytest.mark.parametrize("line", [
    "def build(out: Path = LIB, cells=None) -> Path:",
    "      if swap_upper?",
    "      swap = swap_upper?",
    'DEFAULT_PDK_ROOT = "/opt/pdk"',
    "# a planted fault is a patch of tests/faults/ applied to a copy",
    "    ap.add_argument('--corner', default='typ')",
    "        seen.setdefault(sense, side)",
])
def test_scanner_passes_product_lines(line):
    assert switches(line) == []


def test_no_fault_switch_in_product_code():
    files = subprocess.run(["git", "ls-files", "--", *PRODUCT], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.split()
    assert files, "git ls-files found no product file"
    found = {f: s for f in files if (s := switches((ROOT / f).read_text(errors="replace")))}
    assert found == {}


def test_every_fault_file_is_marked_planted_and_listed():
    table = (faults.HERE / "README.md").read_text()
    tests = "\n".join(p.read_text() for p in (ROOT / "tests").rglob("test_*.py"))
    names = [p.stem for p in faults.files()]
    assert names, "no fault file in tests/faults"
    for n in names:
        faults.path(n)                                   # raises unless its first line is marked
        assert re.search(rf"[\"']{n}[\"']", tests), f"tests/faults/{n}: no test plants it"
        assert f"| `{n}` |" in table, f"tests/faults/{n}: no row in tests/faults/README.md"


def test_unmarked_or_missing_fault_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(faults, "HERE", tmp_path)
    (tmp_path / "plain.py").write_text("def patch(text):\n    return text + 'x'\n")
    with pytest.raises(faults.FaultError, match="first line"):
        faults.path("plain")
    with pytest.raises(faults.FaultError, match="no files"):
        faults.path("nothing")


def test_a_patch_that_changes_nothing_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(faults, "HERE", tmp_path)
    (tmp_path / "idle.py").write_text("# Deliberate test bug: none at all (this test's own)\n"
                                     "def patch(text):\n    return text\n")
    src = tmp_path / "a.txt"
    src.write_text("x\n")
    with pytest.raises(faults.FaultError, match="changed nothing"):
        faults.plant("idle", src, tmp_path / "b.txt")
    with pytest.raises(faults.FaultError, match="must be a copy"):
        faults.plant("idle", src, src)
