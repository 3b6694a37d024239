"""Driver for romux's own deck (checks/romux.lvs): one KLayout run per library GDS.

    python -m romux.deck LIB.gds [--cells A,B] [--out DIR]     # exit 1 on any violation
    python -m romux.deck --cases                                # the rule test layouts

The deck's rules and their IDs are in tech/template.yaml (section romux_deck).
"""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

import yaml

from .paths import BUILD, ROOT, TECH

DECK = ROOT / "checks" / "romux.lvs"
CASES_RB = ROOT / "tests" / "cases" / "deck_cases.rb"
TEMPLATE = TECH / "template.yaml"
CDL = BUILD / "cdl" / "romux.cdl"


class DeckError(RuntimeError):
    pass


@lru_cache(maxsize=None)
def rule_ids() -> dict:
    """rule key -> rule ID, as the template records them."""
    return dict(yaml.safe_load(TEMPLATE.read_text())["romux_deck"]["rule_ids"])


def _section() -> dict:
    return yaml.safe_load(TEMPLATE.read_text())


def tail_gate_nets() -> list:
    """Tail gate nets, lowest (at ground) first."""
    return list(_section()["romux_deck"]["tail_gate_nets"])


def bias_nets() -> list:
    return [k for k in _section()["bias_tracks"] if k != "width"]


def klayout(script: Path, mode: str = "-b", **rd) -> None:
    cmd = ["klayout", mode, "-r", str(script)]
    for k, v in rd.items():
        if v is not None:
            cmd += ["-rd", f"{k}={v}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    # KLayout reports script errors on stderr and may still exit 0
    if p.returncode != 0 or "ERROR:" in p.stderr or "ERROR:" in p.stdout:
        raise DeckError(f"{' '.join(cmd)} failed:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")


def build_cases(out_dir: Path) -> tuple[Path, Path]:
    """Draw the rule test layouts; returns (cases.gds, cases.cdl)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / "cases.gds"
    klayout(CASES_RB, "-zz", out=gds, template=TEMPLATE)
    return gds, gds.with_suffix(".cdl")


def run(gds: Path, out_json: Path, cells=None, cdl=(CDL,)) -> dict:
    """Run the deck over every top cell of gds (or the given ones); returns unit -> result,
    each with 'violations': rule ID -> list of {where, message}. Writes a .lyrdb beside."""
    gds, out_json = Path(gds), Path(out_json)
    out_json.parent.mkdir(parents=True, exist_ok=True)
    klayout(DECK, input=gds, json=out_json, rdb=out_json.with_suffix(".lyrdb"), template=TEMPLATE,
            cells=",".join(cells) if cells else None,
            cdl=",".join(str(c) for c in cdl if Path(c).exists()) or None)
    return json.loads(out_json.read_text())["units"]


def failed(unit: dict) -> set:
    """The rule IDs a unit violates."""
    return {rid for rid, v in unit["violations"].items() if v}


def summary(results: dict) -> list[str]:
    lines = []
    for unit, r in sorted(results.items()):
        bad = failed(r)
        lines.append(f"{unit}: {'PASS' if not bad else 'FAIL ' + ' '.join(sorted(bad))}")
        for rid in sorted(bad):
            for v in r["violations"][rid][:5]:
                lines.append(f"  {v['message']}  at {v['where']}")
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m romux.deck", description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="?", help="library GDS (every top cell is checked)")
    ap.add_argument("--cells", help="comma-separated top cells to check")
    ap.add_argument("--cases", action="store_true", help="draw and check the rule test layouts")
    ap.add_argument("--out", default=str(BUILD / "deck"), help="output folder")
    a = ap.parse_args(argv)
    out = Path(a.out)
    cdl = [CDL]
    if a.cases:
        gds, case_cdl = build_cases(out)
        cdl.append(case_cdl)
    elif a.gds:
        gds = Path(a.gds)
        if not gds.exists():
            print(f"romux.deck: no such GDS {gds}", file=sys.stderr)
            return 2
    else:
        ap.error("give a GDS or --cases")
    res = run(gds, out / (gds.stem + ".json"), a.cells.split(",") if a.cells else None, cdl)
    print("\n".join(summary(res)))
    if a.cases:   # the cases are judged by their names
        wrong = [u for u, r in res.items() if ("_fail" in u) != bool(failed(r))]
        return 1 if wrong else 0
    return 1 if any(failed(r) for r in res.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
