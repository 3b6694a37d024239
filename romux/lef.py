"""LEF abstracts of the laid cells (views/lef/romux.lef), written from the library GDS.

KLayout (layout/shapes.rb) reads the GDS: prBoundary, pin shapes (Metal1.pin 8/2, Metal2.pin
10/2) with their labels (8/25, 10/25), and each metal less its pins. This module turns that
into LEF:

- SITE romux_dh from tech/template.yaml (site:);
- one MACRO per laid cell, CLASS CORE (fillers CLASS CORE SPACER), ORIGIN 0 0, SIZE from the
  prBoundary, the site's macro symmetry, SITE romux_dh;
- every pin of the cell's record (cells/<fam>/<fam>.yaml) with DIRECTION and USE, its RECTs the
  GDS pin shapes carrying its label; VDD/VSS (rails) and the STSCL bias tracks SHAPE ABUTMENT;
  differential pins carry the property romux_diff_pair (the pair's logical name);
- a pin's own Metal2 (reached from its Metal1 pin through a Via1) joins its PORT, so a router
  may land there; OBS: the rest of Metal1, any other Metal2, all Metal3, and every Via1 and
  Via2 (a router via beside a cell's own keeps V1.b instead of overlapping it).

    python -m romux.lef [--gds build/gds/romux.gds] [--out views/lef/romux.lef]

`read_lef` parses a LEF back (for the checks); `check` proves a LEF against the GDS.
"""
from __future__ import annotations

import json
import re
import subprocess
import sys
from pathlib import Path

import yaml

from . import cells as C
from .layout import LIB, LAYOUT, laid_cells, ChainError
from .paths import BUILD, ROOT, TECH

LEF = ROOT / "views" / "lef" / "romux.lef"
T = yaml.safe_load((TECH / "template.yaml").read_text())
DIR = {"input": ("INPUT", "SIGNAL"), "output": ("OUTPUT", "SIGNAL"), "inout": ("INOUT", "SIGNAL"),
       "bias": ("INPUT", "ANALOG"), "power": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND")}
FILL_PINS = {"VDD": "power", "VSS": "ground"}


class LefError(RuntimeError):
    pass


def shapes(gds: Path = LIB, out: Path | None = None) -> dict:
    """{cell: {layers: {name: [rects]}, labels: {...}}} read from the GDS by KLayout."""
    if not Path(gds).exists():
        raise LefError(f"library GDS {gds} is missing (make cells)")
    out = out or BUILD / "lef" / (Path(gds).stem + ".shapes.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(["klayout", "-zz", "-r", str(LAYOUT / "shapes.rb"), "-rd", f"lib={gds}",
                        "-rd", f"out={out}"], capture_output=True, text=True)
    if p.returncode or not out.exists():
        raise ChainError(f"klayout shapes.rb failed on {gds}:\n{p.stdout}\n{p.stderr}")
    return json.loads(out.read_text())


def _inside(x, y, r):
    return r[0] <= x <= r[2] and r[1] <= y <= r[3]


def pin_shapes(d: dict, cell: str) -> dict:
    """{net: [(layer, rect)]}: every pin shape of the cell with the label that sits on it."""
    out = {}
    for metal in ("Metal1", "Metal2"):
        labels = d["labels"].get(f"{metal}.text", [])
        for r in d["layers"].get(f"{metal}.pin", []):
            names = sorted({n for n, x, y in labels if _inside(x, y, r)})
            if len(names) != 1:
                raise LefError(f"{cell}: {metal}.pin shape {r} carries "
                               f"{'no label' if not names else 'labels ' + ' '.join(names)}")
            out.setdefault(names[0], []).append((metal, r))
    return out


def _pins_of(cell: str) -> tuple[list, dict]:
    if cell.startswith("romux_fill"):
        return list(FILL_PINS), dict(FILL_PINS)
    c = C.get(cell)
    return list(c.pins), dict(c.dirs)


def _n(v: float) -> str:
    return f"{v:.3f}".rstrip("0").rstrip(".")


def _rect(r) -> str:
    return "RECT " + " ".join(_n(v) for v in r) + " ;"


def _gate_area(cell: str, pin: str) -> float:
    if cell.startswith("romux_fill"):
        return 0.0
    return sum(d.w * d.l for d in C.get(cell).devices if d.g == pin)


def macro(cell: str, d: dict) -> list[str]:
    site = T["site"]
    b = d["layers"]["prBoundary"]
    if len(b) != 1:
        raise LefError(f"{cell}: expected one prBoundary box, found {len(b)}")
    x0, y0, x1, y1 = b[0]
    if (x0, y0) != (0, 0):
        raise LefError(f"{cell}: prBoundary does not start at the origin ({x0}, {y0})")
    pins, dirs = _pins_of(cell)
    ps = pin_shapes(d, cell)
    extra = sorted(set(ps) - set(pins))
    if extra:
        raise LefError(f"{cell}: GDS pin labels {' '.join(extra)} are not pins of the cell record")
    abut = set(T["rails"]) | set(T["bias_tracks"])
    spacer = cell.startswith("romux_fill")
    L = [f"MACRO {cell}", f"  CLASS CORE{' SPACER' if spacer else ''} ;", "  ORIGIN 0 0 ;",
         f"  FOREIGN {cell} 0 0 ;", f"  SIZE {_n(x1)} BY {_n(y1)} ;",
         f"  SYMMETRY {site['macro_symmetry']} ;", f"  SITE {site['name']} ;"]
    for p in pins:
        if p not in ps:
            raise LefError(f"{cell}: pin {p} has no pin shape in the GDS")
        direction, use = DIR[dirs[p]]
        if dirs[p] == "output" and not spacer and C.get(cell).kind == "tristate":
            direction = "OUTPUT TRISTATE"
        L += [f"  PIN {p}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if p in abut:
            L.append("    SHAPE ABUTMENT ;")
        if p.endswith(("_P", "_N")):
            L.append(f'    PROPERTY romux_diff_pair "{p[:-2]}" ;')
        ga = _gate_area(cell, p)
        if ga and dirs[p] in ("input", "inout", "bias"):
            metal = min(m for m, _ in ps[p])
            L += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_n(ga)} LAYER {metal} ;"]
        L.append("    PORT")
        own = [("Metal2", r) for r in d.get("pin_metal2", {}).get(p, [])]
        for metal in ("Metal1", "Metal2"):
            rs = sorted(r for m, r in ps[p] + own if m == metal)
            if rs:
                L.append(f"      LAYER {metal} ;")
                L += [f"        {_rect(r)}" for r in rs]
        L += ["    END", f"  END {p}"]
    obs = [(m, d["layers"].get(k, [])) for m, k in
           (("Metal1", "Metal1.obs"), ("Via1", "Via1"), ("Metal2", "Metal2.obs"), ("Via2", "Via2"),
            ("Metal3", "Metal3"))]
    if any(rs for _, rs in obs):
        L.append("  OBS")
        for m, rs in obs:
            if rs:
                L.append(f"    LAYER {m} ;")
                L += [f"      {_rect(r)}" for r in rs]
        L.append("  END")
    L.append(f"END {cell}")
    return L


def write(gds: Path = LIB, out: Path = LEF, cells=None) -> Path:
    sh = shapes(gds)
    cells = cells or laid_cells()
    missing = [c for c in cells if c not in sh]
    if missing:
        raise LefError(f"cells {' '.join(missing)} are not in {gds} (make cells)")
    site = T["site"]
    L = ["# romux cell abstracts, written by romux/lef.py from the library GDS; do not edit",
         "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         "PROPERTYDEFINITIONS", "  PIN romux_diff_pair STRING ;", "END PROPERTYDEFINITIONS", "",
         f"SITE {site['name']}", f"  CLASS {site['class']} ;", f"  SYMMETRY {site['symmetry']} ;",
         f"  SIZE {_n(site['width'])} BY {_n(site['height'])} ;", f"END {site['name']}", ""]
    for c in cells:
        L += macro(c, sh[c]) + [""]
    L.append("END LIBRARY")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    return out


# ---------------------------------------------------------------- reading back and checking
def read_lef(path: Path) -> dict:
    """{site: {...}, macros: {cell: {size, symmetry, site, class, pins: {name: {direction,
    use, shape, rects: [(layer, rect)]}}, obs: [(layer, rect)]}}}, parsed statement by statement."""
    toks = re.sub(r"#[^\n]*", "", Path(path).read_text()).split(";")
    out = {"site": {}, "macros": {}}
    stack, mac, pin, layer = [], None, None, None
    for raw in toks:
        for line in [l.strip() for l in raw.strip().splitlines() if l.strip()]:
            w = line.split()
            k = w[0]
            if k == "SITE" and mac is None:
                stack.append(("SITE", w[1])); out["site"]["name"] = w[1]
            elif k == "MACRO":
                mac = {"pins": {}, "obs": []}; out["macros"][w[1]] = mac; stack.append(("MACRO", w[1]))
            elif k == "PIN" and mac is not None:
                pin = {"rects": []}; mac["pins"][w[1]] = pin; stack.append(("PIN", w[1]))
            elif k == "OBS":
                stack.append(("OBS", None))
            elif k == "PORT":
                stack.append(("PORT", None))
            elif k == "PROPERTYDEFINITIONS":
                stack.append(("PROPERTYDEFINITIONS", None))
            elif k == "END":
                if len(w) == 1 or w[1] != "LIBRARY":
                    what = stack.pop() if stack else None
                    if what and what[0] == "MACRO":
                        mac = None
                    elif what and what[0] == "PIN":
                        pin = None
            elif k == "LAYER":
                layer = w[1]
            elif k == "RECT":
                r = tuple(float(v) for v in w[1:5])
                ctx = stack[-1][0] if stack else None
                if ctx == "PORT" and pin is not None:
                    pin["rects"].append((layer, r))
                elif ctx == "OBS" and mac is not None:
                    mac["obs"].append((layer, r))
            elif stack and stack[-1][0] == "SITE":
                out["site"][k.lower()] = " ".join(w[1:])
            elif pin is not None and k in ("DIRECTION", "USE", "SHAPE"):
                pin[k.lower()] = " ".join(w[1:])
            elif mac is not None and pin is None and k in ("SIZE", "SYMMETRY", "SITE", "CLASS", "ORIGIN"):
                mac[k.lower()] = " ".join(w[1:])
    return out


def sizes(path: Path) -> dict[str, tuple[float, float]]:
    """{macro: (width, height)} from each MACRO's SIZE (read_lef)."""
    return {n: tuple(float(v) for v in m["size"].split(" BY "))
            for n, m in read_lef(path)["macros"].items() if "size" in m}


def _within(a, b, tol=1e-4):     # um [spec: view LEF]: a LEF pin lies on its GDS pin shape
    return a[0] >= b[0] - tol and a[1] >= b[1] - tol and a[2] <= b[2] + tol and a[3] <= b[3] + tol


def check(lef: Path = LEF, gds: Path = LIB, cells=None, sh: dict | None = None) -> list[str]:
    """Faults of a LEF against the GDS: a pin RECT not on a GDS pin shape (or the pin's own Metal2) of its own net, a
    SIZE other than the prBoundary, a pin of the cell record missing, a pin without
    DIRECTION/USE, a rail or bias track without SHAPE ABUTMENT. Empty list when it holds."""
    lf, sh = read_lef(lef), sh or shapes(gds)
    bad = []
    for cell in cells or laid_cells():
        m = lf["macros"].get(cell)
        if m is None:
            bad.append(f"{cell}: no MACRO in {lef}")
            continue
        d = sh[cell]
        b = d["layers"]["prBoundary"][0]
        size = tuple(float(v) for v in m.get("size", "0 BY 0").split(" BY "))
        if abs(size[0] - b[2]) > 1e-4 or abs(size[1] - b[3]) > 1e-4:
            bad.append(f"{cell}: SIZE {size} differs from the prBoundary {b[2]} x {b[3]}")
        gp = pin_shapes(d, cell)
        pins, dirs = _pins_of(cell)
        for p in pins:
            if p not in m["pins"]:
                bad.append(f"{cell}: pin {p} missing from the LEF")
        for p, pd in m["pins"].items():
            if p not in pins:
                bad.append(f"{cell}: LEF pin {p} is not a pin of the cell")
                continue
            if "direction" not in pd or "use" not in pd:
                bad.append(f"{cell}: pin {p} lacks DIRECTION or USE")
            if (p in T["rails"] or p in T["bias_tracks"]) and pd.get("shape") != "ABUTMENT":
                bad.append(f"{cell}: pin {p} lacks SHAPE ABUTMENT")
            if not pd["rects"]:
                bad.append(f"{cell}: pin {p} has no RECT")
            own = [("Metal2", r) for r in d.get("pin_metal2", {}).get(p, [])]
            for layer, r in pd["rects"]:
                if not any(m2 == layer and _within(r, g) for m2, g in gp.get(p, []) + own):
                    bad.append(f"{cell}: pin {p} RECT {layer} {r} lies on no GDS pin shape of net {p}")
    return bad


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="LEF abstracts from the library GDS")
    ap.add_argument("--gds", default=str(LIB))
    ap.add_argument("--out", default=str(LEF))
    a = ap.parse_args(argv)
    out = write(Path(a.gds), Path(a.out))
    bad = check(out, Path(a.gds))
    for b in bad:
        print(b, file=sys.stderr)
    print(f"lef: {out} ({'ok' if not bad else f'{len(bad)} faults'})")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
