"""Router access of signal pins: every signal pin (a Metal1.pin box, rails excluded) sits on the
template's Metal1 x grid (pins.x_grid) and offers at least MIN_CROSSINGS Metal2 tracks
(metal2_tracks) where a router can land a Via1 on it and bring a horizontal Metal2 wire in from
one side of the cell without coming closer than M2.b to the cell's own Metal2.

    python -m romux.pinaccess [cell ...]      (on build/gds/romux.gds, built by `make cells`)
"""
from __future__ import annotations

import json
import math
import sys

import yaml

from .paths import BUILD, TECH

T = yaml.safe_load((TECH / "template.yaml").read_text())
R = T["rules"]
MIN_CROSSINGS = 2
EPS = 1e-6


def _gap(a, b):
    dx = max(0.0, a[0] - b[2], b[0] - a[2])
    dy = max(0.0, a[1] - b[3], b[1] - a[3])
    return math.hypot(dx, dy)


def crossings(pin, metal2, width):
    """Track y's of one pin [x1, y1, x2, y2] where a Via1 lands and a Metal2 wire gets in."""
    x1, y1, x2, y2 = pin
    xc = (x1 + x2) / 2
    land = R["V1_a"] / 2 + R["V1_c1"]           # Metal1 end enclosure of the Via1, along y
    if x2 - x1 < R["V1_a"] + 2 * R["V1_c"] - EPS:
        return []
    e = R["V1_a"] / 2 + R["M2_c1"]               # the router's Metal2 end past the via
    s = R["M2_a"] / 2
    out = []
    for y in T["metal2_tracks"]["lower"] + T["metal2_tracks"]["upper"]:
        if y - land < y1 - EPS or y + land > y2 + EPS:
            continue
        from_left = (0.0, y - s, xc + e, y + s)
        from_right = (xc - e, y - s, width, y + s)
        for w in (from_left, from_right):
            if all(_gap(w, m) >= R["M2_b"] - EPS for m in metal2):
                out.append(y)
                break
    return out


def problems(geom: dict) -> list[str]:
    """Every access problem of one cell's geometry (layout/pins.rb format); [] when none."""
    grid = T["pins"]["x_grid"]
    bad = []
    for name, x1, y1, x2, y2 in geom["pins"]:
        if name in ("VDD", "VSS"):
            continue
        xc = (x1 + x2) / 2
        k = round(xc / grid)
        if abs(xc - k * grid) > EPS:
            bad.append(f"{name}: pin x {xc:.3f} off the Metal1 grid ({grid})")
        n = crossings((x1, y1, x2, y2), geom["metal2"], geom["width"])
        if len(n) < MIN_CROSSINGS:
            bad.append(f"{name}: {len(n)} free Metal2 track crossings (< {MIN_CROSSINGS})")
    return bad


def geometry(gds=None, out=None) -> dict:
    from . import layout as L
    gds = gds or L.LIB
    out = out or BUILD / "pins.json"
    L.klayout("pins.rb", lib=gds, out=out)
    return json.loads(out.read_text())


def main(argv=None) -> int:
    argv = argv if argv is not None else sys.argv[1:]
    g = geometry()
    bad = 0
    for c in argv or sorted(g):
        if c not in g:
            print(f"pinaccess: no cell {c} in the library")
            bad = 1
            continue
        p = problems(g[c])
        print(f"pinaccess {c}: {'ok' if not p else '; '.join(p)}")
        bad |= bool(p)
    return bad


if __name__ == "__main__":
    sys.exit(main())
