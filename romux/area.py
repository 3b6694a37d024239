"""Area of the laid cells against their kit counterparts: `python -m romux.area` (make area)
writes docs/area.md. Laid area from each cell's prBoundary in the library GDS; kit area from
the kit LEF's SIZE; counterparts and bounds from tech/area.yaml."""
from __future__ import annotations

import sys
from pathlib import Path

import yaml

from . import cells as C
from . import layout as L
from .paths import KIT, ROOT, TECH
from .provenance import run_line

KIT_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
DOC = ROOT / "docs" / "area.md"


class AreaError(RuntimeError):
    pass


def spec() -> dict:
    return yaml.safe_load((TECH / "area.yaml").read_text())


def kit_areas(lef: Path = KIT_LEF) -> dict:
    """{macro: area um2} from the LEF's SIZE w BY h."""
    if not lef.exists():
        raise AreaError(f"kit LEF not found: {lef}")
    from .lef import sizes
    return {m: w * h for m, (w, h) in sizes(lef).items()}


def outlines(gds: Path = L.LIB) -> dict:
    """{cell: (width, height)} from prBoundary."""
    d = L.klayout_json("outline.rb", gds.with_suffix(".outline.json"), lib=gds)
    return {c: tuple(v) if v else None for c, v in d.items()}


def laid_areas(gds: Path = L.LIB) -> dict:
    return {c: (v[0] * v[1] if v else None) for c, v in outlines(gds).items()}


def bound(cell: str, sp: dict | None = None, kit: dict | None = None):
    """(kit counterpart or None, kit area or None, bound um2 or None) of a romux cell."""
    sp = sp or spec()
    kit = kit if kit is not None else kit_areas()
    if cell not in sp["cells"]:
        raise AreaError(f"{cell} has no entry in tech/area.yaml")
    e = sp["cells"][cell] or {}
    if "kit" in e:
        # one kit cell, or a list of kit cells whose areas add (the kit's way to build a function
        # it has no cell for: romux_tgmux8 against two mux4_1 and a mux2_1)
        parts = e["kit"] if isinstance(e["kit"], list) else [e["kit"]]
        for k in parts:
            if k not in kit:
                raise AreaError(f"{cell}: kit cell {k} is not in {KIT_LEF}")
        ka = sum(kit[k] for k in parts)
        return " + ".join(parts), ka, e.get("ratio", sp["default_ratio"]) * e.get("scale", 1.0) * ka
    return None, None, e.get("bound_um2")


def rows(gds: Path = L.LIB) -> list[dict]:
    """One row per laid cell with a schematic and per fill cell: sites, area, kit, ratio, bound."""
    sp, kit = spec(), kit_areas()
    site = yaml.safe_load((TECH / "template.yaml").read_text())["site"]
    out = []
    lib = C.library()
    for cell, wh in sorted(outlines(gds).items()):
        r = {"cell": cell, "sites": round(wh[0] / site["width"]) if wh else None,
             "area": wh[0] * wh[1] if wh else None, "kit": None, "kit_area": None, "bound": None}
        if cell in lib:
            r["kit"], r["kit_area"], r["bound"] = bound(cell, sp, kit)
        r["ratio"] = r["area"] / r["kit_area"] if r["kit_area"] and r["area"] else None
        r["within"] = None if r["bound"] is None else r["area"] <= r["bound"] + 1e-9
        out.append(r)
    return out


def _f(v, fmt):
    return "-" if v is None else format(v, fmt)


def markdown(rs: list[dict], run: str | None = None) -> str:
    """docs/area.md; run is its run line (romux.provenance), that of the tree here unless given."""
    sp = spec()
    unlaid = sorted(c.name for c in C.romux_cells() if c.name not in {r["cell"] for r in rs})
    lines = ["# Laid cells and their area", "", run or run_line("make area"), "",
             "Written by romux/area.py (`make area`) from the library GDS (`make cells`); "
             "do not edit. Area from each cell's prBoundary (sites x "
             f"{yaml.safe_load((TECH / 'template.yaml').read_text())['site']['height']} um); kit area from the "
             f"kit LEF's SIZE; counterparts and bounds from `tech/area.yaml` (bound = ratio x scale x kit area, "
             f"ratio {sp['default_ratio']} unless stated, or a fixed bound in um2).", "",
             "| cell | sites | area um2 | kit counterpart | kit area um2 | ratio | bound um2 | within |",
             "|---|---|---|---|---|---|---|---|"]
    for r in rs:
        w = "-" if r["within"] is None else ("yes" if r["within"] else "**no**")
        lines.append(f"| {r['cell']} | {_f(r['sites'], 'd')} | {_f(r['area'], '.2f')} | {r['kit'] or '-'} | "
                     f"{_f(r['kit_area'], '.2f')} | {_f(r['ratio'], '.2f')} | {_f(r['bound'], '.2f')} | {w} |")
    lines += ["", f"Not laid yet ({len(unlaid)}): " + (", ".join(unlaid) if unlaid else "none") + "."]
    lines += stscl_pitch(rs, sp)
    return "\n".join(lines) + "\n"


def stscl_pitch(rs: list[dict], sp: dict) -> list[str]:
    """The laid STSCL cells beside the reference STSCL library's cell pitch (tech/area.yaml)."""
    ref = sp["stscl_reference_pitch"]
    lib = C.library()
    h = yaml.safe_load((TECH / "template.yaml").read_text())["site"]["height"]
    mine = [r for r in rs if r["cell"] in lib and lib[r["cell"]].kind in sp["stscl_kinds"] and r["area"]]
    if not mine:
        return []
    L = ["", "## STSCL cells beside the reference cell pitch", "",
         f"Reference: {ref['source']}: cells on a {ref['um']} um vertical pitch. romux STSCL cells are "
         f"{h} um tall ({h / ref['um']:.2f}x that pitch): two rows of the double-height template, "
         "with the bias tracks on Metal2 joined by abutment as the reference's bias rails are.", "",
         "| cell | sites | width um | height um | reference pitch um | height / pitch | area um2 |",
         "|---|---|---|---|---|---|---|"]
    for r in mine:
        w = r["area"] / h
        L.append(f"| {r['cell']} | {r['sites']} | {w:.2f} | {h} | {ref['um']} | {h / ref['um']:.2f} | {r['area']:.2f} |")
    return L


def main(argv=None) -> int:
    L.netlists()
    L.build()
    rs = rows()
    DOC.parent.mkdir(exist_ok=True)
    DOC.write_text(markdown(rs))
    over = [r["cell"] for r in rs if r["within"] is False]
    print(f"area: {DOC} ({len(rs)} laid cells, {len(over)} over their bound: {' '.join(over) or 'none'})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
