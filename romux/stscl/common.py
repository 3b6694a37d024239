"""STSCL study: operating point (tech/stscl.yaml), deck pieces shared by every step, output helpers."""
from __future__ import annotations

import csv
import math
import os
from functools import lru_cache

import numpy as np
import yaml

from .. import cells as C
from .. import ngspice as _ng
from ..ngspice import corner, SimError  # noqa: F401 (the step modules import them from here)
from ..paths import BUILD, KIT_SPICE, REPORT, TECH  # noqa: F401

OUT = BUILD / "stscl"


# Every STSCL deck is solved once for its inputs: the tests (tests/test_stscl_study.py) and the
# study (`make stscl`, part of `make report`) share the same decks, so ngspice's output is kept
# in build/simcache/ keyed by the deck, the files it sources and everything they include
# (romux/simcache.py), and a deck solved by the tests is read back by the study, not re-run.
def run(name, deck, timeout=600, files=None):
    return _ng.run(name, deck, timeout, files, cache=True)


def run_many(jobs, workers=None):
    return _ng.run_many(jobs, workers, cache=True)
K_B, Q = 1.380649e-23, 1.602176634e-19


def ut(temp):
    return K_B * (temp + 273.15) / Q


@lru_cache(maxsize=None)
def stscl_cells(kinds=("stscl", "c2scl", "scl2c")) -> tuple:
    """The library's STSCL cells of these kinds, in library order (kind stscl: the gates, whose
    supply current is the tail's alone)."""
    return tuple(c.name for c in C.library().values() if c.kind in kinds)


def op() -> dict:
    return yaml.safe_load((TECH / "stscl.yaml").read_text())


def study():
    return op()["study"]


# ---------------------------------------------------------------------------- decks
def hdr(lib, vdd, temp, title, kit_cells=False):
    """The header of romux.ngspice.header() for any (lib, vdd, temp), not only the named corners."""
    nets = C.write_netlists()
    lines = [f"* {title}: {lib}, {vdd} V, {temp} C", f".lib cornerMOSlv.lib {lib}",
             f".include {os.environ.get('ROMUX_NETLIST') or nets['spice']}"]   # as ngspice.header
    if kit_cells:
        lines.append(f".include {os.environ.get('ROMUX_KIT_NETLIST') or KIT_SPICE}")
    lines += [f".temp {temp}", f".param vdd={vdd}",
              ".options gmin=1e-15 reltol=1e-4 abstol=1e-16 vntol=1e-7"]
    return "\n".join(lines) + "\n"


def named(cn):
    """(lib, vdd, temp) of a corner: a tech/corners.yaml name, or 'mos_xx@T' (VDD of the study)."""
    c = corner(cn)
    return c["lib"], c["vdd"], c["temp"]


def pvt_corners():
    p = study()["pvt"]
    return [f"{lib}@{t}" for lib in p["libs"] for t in p["temps"]]


def read_wr(name, fname):
    """wrdata columns (x, y1, x, y2, ...) -> x, [y1, y2, ...]."""
    a = np.loadtxt(BUILD / "sim" / name / fname, ndmin=2)
    return a[:, 0], [a[:, i] for i in range(1, a.shape[1], 2)]


def check(res):
    bad = {k: v for k, v in res.items() if isinstance(v, SimError)}
    if bad:
        raise SimError("\n".join(f"{k}: {v}" for k, v in bad.items()))
    return res


def bias_lines(vdd, itail=None, sleep="0", supply="VDD"):
    o = op()
    itail = o["i_tail"] if itail is None else itail
    return [f"IREF {supply} iref {itail}", f"VSW vsw 0 {vdd - o['v_sw']}",
            f"XB iref vsw {sleep} VBN1 VBN2 VBP {supply} 0 romux_sclbias"]


def mux2(name, a0, a1, s, x, vdd="VDD"):
    """romux_sclmux2 instance; a0, a1, s, x are (P, N) node pairs."""
    return (f"X{name} {a0[0]} {a0[1]} {a1[0]} {a1[1]} {s[0]} {s[1]} {x[0]} {x[1]} "
            f"VBN1 VBN2 VBP {vdd} 0 romux_sclmux2")


def pair(n):
    return (f"{n}p", f"{n}n")


def static(n, v, vdd):
    """Ideal STSCL logic level on pair n: 1 = P at VDD, N at VDD - V_SW."""
    lo = vdd - op()["v_sw"]
    return [f"V{n}p {n}p 0 {vdd if v else lo}", f"V{n}n {n}n 0 {lo if v else vdd}"]


def driven(n, ctl, vdd):
    """Pair n driven by a differential voltage v(ctl) around the STSCL common mode."""
    cm = vdd - op()["v_sw"] / 2
    return [f"B{n}p {n}p 0 V={cm}+v({ctl})/2", f"B{n}n {n}n 0 V={cm}-v({ctl})/2"]


def bursts_pwl(freqs, lo, hi, periods):
    """Square-wave bursts for a toggle-rate bench: at each frequency (ascending) `periods`
    periods of hi then lo, edges 1/50 of a half period, starting at lo. Returns the PWL corners
    [(t, v)] and the bursts [(f, t_start, t_end)]."""
    pts, tcur, bursts = [(0, lo)], 0.0, []
    for f in freqs:
        hp, t0 = 0.5 / f, tcur
        for _ in range(periods):
            for lvl in (hi, lo):
                pts += [(tcur + hp / 50, lvl), (tcur + hp, lvl)]
                tcur += hp
        bursts.append((f, t0, tcur))
    return pts, bursts


def _crossings(t, y, after, rising):
    s = np.sign(y)
    k = np.where((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    k = k[t[k] > after]
    if not len(k):
        return float("nan")
    k = k[0]
    return t[k] - y[k] * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


# ---------------------------------------------------------------------------- the study
def write_csv(name, rows):
    OUT.mkdir(parents=True, exist_ok=True)
    if not rows:
        return
    keys = list(rows[0])
    with open(OUT / f"{name}.csv", "w", newline="") as f:
        w = csv.DictWriter(f, keys, extrasaction="ignore")
        w.writeheader()
        for r in rows:
            w.writerow({k: (float(v) if isinstance(v, np.floating) else v) for k, v in r.items()})


def _fig(name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4), dpi=80)
    return plt, fig, ax


def _save(plt, fig, name):
    fig.tight_layout()
    fig.savefig(REPORT / f"stscl_{name}.png")
    plt.close(fig)


def _eng(x, unit=""):
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "n/a"
    if x == 0:
        return f"0 {unit}".strip()
    p = int(math.floor(math.log10(abs(x)) / 3))
    p = max(-5, min(2, p))
    pre = {-5: "f", -4: "p", -3: "n", -2: "u", -1: "m", 0: "", 1: "k", 2: "M"}[p]
    return f"{x / 10 ** (3 * p):.3g} {pre}{unit}".strip()


