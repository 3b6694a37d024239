"""The run line at the head of every generated page: the command that made it and the commit of
the tree it was made from, one fixed format read back by one pattern (RUN_LINE):

    Run: `make report` at commit 1a2b3c4d5e6f.
    Run: `make area` at commit 1a2b3c4d5e6f with uncommitted changes.

The second form when a tracked file outside the generated outputs (GENERATED: report/, docs/,
views/) is modified or staged while the page is written: its figures then come from that tree,
not from the commit. No git, or a folder that is no git repository, is an error naming it; a page
never gets a run line without a commit.

The command: $ROMUX_RUN when set (the Makefile sets it to `make <goals>`, so every page of one
`make report` names that command), else the writer's own invocation."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from .paths import ROOT

ABBREV = 12                                    # hex digits of the commit in the run line
GENERATED = ("report", "docs", "views")        # outputs of the writers: their state is not the run's
HEAD_LINES = 5                                 # the run line stands within a page's first lines
DIRTY = " with uncommitted changes"
RUN_LINE = re.compile(r"^Run: `(?P<command>[^`\n]+)` at commit (?P<commit>[0-9a-f]{%d})(?P<dirty>%s)?\.$"
                      % (ABBREV, DIRTY))


class ProvenanceError(RuntimeError):
    pass


def _run(root: Path, *args: str) -> subprocess.CompletedProcess:
    git = shutil.which("git")
    if git is None:
        raise ProvenanceError(f"git is not on PATH: the run line of a page needs the commit of {root}")
    return subprocess.run([git, "-C", str(root), *args], capture_output=True, text=True)


def _git(root: Path, *args: str) -> str:
    p = _run(root, *args)
    if p.returncode != 0:
        raise ProvenanceError(f"{root}: git {' '.join(args)} failed: {p.stderr.strip() or p.returncode}")
    return p.stdout


def tree(root: Path = ROOT) -> tuple[str, list[str]]:
    """(full commit of HEAD, tracked files outside GENERATED that differ from it, staged or not)."""
    root = Path(root)
    if not root.is_dir():
        raise ProvenanceError(f"{root} is no folder: the run line of a page needs a git repository")
    inside = _run(root, "rev-parse", "--is-inside-work-tree")
    if inside.returncode != 0 or inside.stdout.strip() != "true":
        raise ProvenanceError(f"{root} is no git repository: the run line of a page needs the commit "
                              f"it was made from ({inside.stderr.strip() or inside.stdout.strip()})")
    commit = _git(root, "rev-parse", "--verify", "HEAD^{commit}").strip()
    spec = ["--", ":(top)", *(f":(top,exclude){g}" for g in GENERATED)]
    changed = _git(root, "diff", "-z", "--name-only", "HEAD", *spec).split("\0")
    return commit, sorted(c for c in changed if c)


def run_line(command: str, root: Path = ROOT) -> str:
    """The page's run line for `command` (overridden by $ROMUX_RUN) on the tree at root."""
    command = (os.environ.get("ROMUX_RUN") or command).replace("`", "'").strip()
    commit, changed = tree(root)
    return f"Run: `{command}` at commit {commit[:ABBREV]}{DIRTY if changed else ''}."


def parse(text: str) -> dict | None:
    """{command, commit, dirty} of the run line within the first HEAD_LINES lines, else None."""
    for line in text.splitlines()[:HEAD_LINES]:
        m = RUN_LINE.match(line)
        if m:
            return dict(command=m["command"], commit=m["commit"], dirty=bool(m["dirty"]))
    return None


def without_run_line(text: str) -> str:
    """The page less its run line (a regeneration names the current commit; all else must agree)."""
    lines = text.splitlines(keepends=True)
    head = [l for l in lines[:HEAD_LINES] if not RUN_LINE.match(l.rstrip("\n"))]
    return "".join(head + lines[HEAD_LINES:])
