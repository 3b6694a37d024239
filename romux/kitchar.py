"""The kit's cells through romux's own characterizer: sg13g2_mux2_1, sg13g2_mux4_1 and
sg13g2_ebufn_2, extracted from the kit's GDS by romux/extract.py and characterized by
romux/characterize.py like every romux cell (results in build/char/ only, never in our
Liberty), written to report/liberty_kit.md (`make kit-compare`, part of `make report`):

1. beside the romux cells that do the same job (tech/area.yaml names each cell's kit
   counterpart), at the same index points (the datasheet's slews and loads,
   tech/datasheet.yaml), typ;
2. against the kit's own Liberty at every point of every table: how far our characterizer is
   from the one the kit's views came from.

    python -m romux.kitchar [--corner typ]
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np
import yaml

from . import area as A
from . import characterize as K
from .extract import KIT_REF
from .liberty import LibertyError, table_values
from .paths import REPORT, TECH
from .provenance import run_line

DS = yaml.safe_load((TECH / "datasheet.yaml").read_text())
OUT = REPORT / "liberty_kit.md"


class KitCharError(RuntimeError):
    pass


def peers() -> dict:
    """{kit cell: [romux cells naming it as their counterpart in tech/area.yaml]} for KIT_REF,
    laid CMOS cells only (the ones with Liberty)."""
    laid = set(K.cmos_cells())
    out = {k: [] for k in KIT_REF}
    for cell, spec in A.spec()["cells"].items():
        if isinstance(spec.get("kit"), str) and spec["kit"] in out and cell in laid:
            out[spec["kit"]].append(cell)
    return out


DATA_PIN = re.compile(r"A\d*$")    # data inputs: A, A0, A1, ... (selects are S*, enables TE_B)
# Liberty table -> (characterize.py edge, field of its (delay, transition, energy) triple)
FIELD = {"cell_rise": ("rise", 0), "cell_fall": ("fall", 0),
         "rise_transition": ("rise", 1), "fall_transition": ("fall", 1)}
KINDS = tuple(FIELD)


def data_arc(res: dict) -> dict:
    """The first combinational arc from a data input of a characterization result."""
    for a in res["arcs"]:
        if a["type"] == "combinational" and DATA_PIN.match(a["pin"]):
            return a
    raise KitCharError(f"{res['cell']}: no combinational arc from a data input (A, A0, ...)")


def _tables(arc: dict, cn: str) -> dict:
    sl, ld = K.indices(cn)
    return {kind: K.table(arc, *FIELD[kind], len(sl), len(ld)) for kind in KINDS}


def beside(char: dict, cn: str) -> list[str]:
    """Markdown: every kit reference and its romux peers, data arc, at the datasheet's points."""
    sl, ld = K.indices(cn)
    pts = [(i, j) for i in DS["slews"] for j in DS["loads"]]
    head = " | ".join(f"{sl[i]:g} ns, {ld[j] * 1e3:g} fF" for i, j in pts)
    L = [f"## Beside the romux cells ({cn}, data input to output, delay rise / fall in ps)", "",
         f"| cell | arc | {head} |", "|---|---|" + "---|" * len(pts)]
    for kit, mine in peers().items():
        for cell in (kit, *mine):
            res = char[cell]
            a = data_arc(res)
            t = _tables(a, cn)
            vals = " | ".join(f"{t['cell_rise'][i][j] * 1e3:.0f} / {t['cell_fall'][i][j] * 1e3:.0f}" for i, j in pts)
            name = f"**{cell}**" if cell == kit else cell
            L.append(f"| {name} | {a['pin']}->{a['out']} | {vals} |")
    return L + [""]


def against_kit(char: dict, cn: str, cells=KIT_REF, arcs=None) -> tuple[list[str], dict]:
    """Markdown and {(cell, kind): (mean, worst)} of (ours - kit) / kit over the whole 7x7 table,
    every combinational arc of each cell (or the one arc `arcs(result)` picks), against the kit's
    Liberty of the corner."""
    kit = K.kit_library(cn)
    L = [f"## Our characterizer against the kit's Liberty ({cn})", "",
         "(ours - kit) / kit over every point of each table, every combinational arc; each sense of a "
         "non_unate pin (a select) is its own arc here, against the kit's one table for that pin.", "",
         "| cell | table | arcs | mean | worst | ours at (3,3) ns | kit at (3,3) ns |", "|---|---|---|---|---|---|---|"]
    stats = {}
    for cell in cells:
        res = char[cell]
        picked = [arcs(res)] if arcs else [a for a in res["arcs"] if a["type"] == "combinational"]
        ours_of = [(a, _tables(a, cn)) for a in picked]
        for kind in KINDS:
            rels, mid = [], None
            for a, t in ours_of:
                ours = t[kind]
                try:
                    ref = table_values(kit, cell, a["out"], a["pin"], kind)
                except (LibertyError, AssertionError):
                    continue
                rels.append((ours - ref) / np.abs(ref))
                mid = mid or (ours[3][3], ref[3][3])
            if not rels:
                raise KitCharError(f"{cell}: no {kind} table in the kit's Liberty to compare with")
            r = np.concatenate([x.ravel() for x in rels])
            stats[(cell, kind)] = (float(np.mean(r)), float(r[np.argmax(np.abs(r))]))
            L.append(f"| {cell} | {kind} | {len(rels)} | {stats[(cell, kind)][0]:+.1%} | "
                     f"{stats[(cell, kind)][1]:+.1%} | {mid[0]:.4g} | {mid[1]:.4g} |")
    return L + [""], stats


def write(cn: str = "typ", out: Path = OUT, command: str = "make report") -> Path:
    run = run_line(command)
    mine = [c for cs in peers().values() for c in cs]
    char = {**K.results_all([cn], KIT_REF)[cn], **K.results_all([cn], mine)[cn]}
    for cell in KIT_REF:
        src = char[cell]["source"]
        if not src.startswith("extracted"):
            raise KitCharError(f"{cell} was characterized from its {src}, not extracted from the kit's GDS")
    L = ["# The kit's cells through romux's characterizer", "", run, "",
         f"Written by romux/kitchar.py (`make report`, `make kit-compare`). {', '.join(KIT_REF)} are extracted from the kit's "
         "GDS by romux/extract.py (Magic R+C, as every romux cell) and characterized by "
         "romux/characterize.py on the kit's own index_1/index_2 (results in build/char/, never in "
         "views/lib). Points: slew x load from tech/datasheet.yaml.", ""]
    L += beside(char, cn)
    L += against_kit(char, cn)[0]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L))
    return out


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="typ")
    a = ap.parse_args(argv)
    try:
        print(write(a.corner, command="make kit-compare"))
    except (KitCharError, K.CharError) as e:
        print(f"kitchar: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
