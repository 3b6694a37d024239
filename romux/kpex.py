"""Cross-check of the sign-off extractor (Magic R+C, romux/extract.py) with klayout-pex (kpex,
its 2.5D analytical engine, --mode RC) on a few laid cells: the data-arc delay of each
netlist (schematic, Magic, kpex) under the delay bench's load and slew, typ and slow.

    python -m romux.kpex [cell ...]     # writes report/extract_crosscheck.md

kpex runs in its own Python 3.12 venv (build/kpex-venv, made by `make kpex-venv`). Its netlist
is post-processed like Magic's: ports reordered to the CDL order by name, and KLayout's `$` in
net and device names replaced (ngspice reads `$` as the start of a comment).
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

from . import cells as C
from . import dynamic
from . import extract as X
from . import layout
from .extracted import includes
from .ngspice import corner, header, run_many, SimError
from .paths import BUILD, PDK_ROOT, REPORT, ROOT
from .provenance import run_line

KPEX = BUILD / "kpex-venv" / "bin" / "kpex"
OUT = BUILD / "kpex"
CELLS = ("romux_tgmux2_1", "romux_aoimux2_1", "romux_tbufn_1", "romux_fsmux2_1")
CORNERS = ("typ", "slow")
MD = REPORT / "extract_crosscheck.md"


class KpexError(RuntimeError):
    pass


def kpex_extract(cell: str) -> Path:
    """kpex 2.5D RC netlist of one laid cell, ports in the CDL order."""
    if not KPEX.exists():
        raise KpexError(f"{KPEX} is missing: run `make kpex-venv` (needs Python 3.12)")
    gds = layout.build_once()
    ports = X.cdl_ports(cell, layout.CDL)
    run = OUT / cell
    run.mkdir(parents=True, exist_ok=True)
    raw = run / f"{cell}.kpex.spice"
    raw.unlink(missing_ok=True)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    p = subprocess.run([str(KPEX), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds),
                        "--schematic", str(layout.CDL), "--cell", cell, "--2.5D", "--mode", "RC",
                        "--threads", "1", "--out-dir", str(run / "out"), "-o", str(raw)],
                       cwd=run, env=env, capture_output=True, text=True, timeout=900)
    (run / "kpex.log").write_text(p.stdout + p.stderr)
    if not raw.exists():
        raise KpexError(f"kpex wrote no netlist for {cell} (exit {p.returncode}); see {run}/kpex.log")
    text = re.sub(r"\n\+", " ", raw.read_text())
    lines = []
    for l in text.splitlines():
        if l.startswith("*"):
            continue
        l = l.replace("\\$", "n_").replace("$", "_")
        m = re.match(rf"\.subckt\s+{re.escape(cell)}\s+(.*)$", l, re.I)
        if m:
            have = m.group(1).split()
            if sorted(have) != sorted(ports):
                raise KpexError(f"{cell}: kpex ports {' '.join(have)} differ from the CDL's {' '.join(ports)}")
            l = f".subckt {cell} {' '.join(ports)}"
        lines.append(l)
    out = run / f"{cell}.spice"
    out.write_text(f"* {cell}: kpex 2.5D RC, ports in CDL order\n" + "\n".join(lines) + "\n")
    return out


def delay_deck(cn: str, names, inc: str) -> str:
    vdd = corner(cn)["vdd"]
    t1, t2, sl = 1e-9, 3e-9, dynamic.INPUT_SLEW
    h = header(cn, "extractor cross-check delay")
    sch = h.splitlines()[2]
    lines = [h.replace(sch, inc, 1), f"VDD VDD 0 {vdd}",
             f"VIN in 0 PWL(0 0 {t1} 0 {t1 + sl} {vdd} {t2} {vdd} {t2 + sl} 0)"]
    ctrl = ["tran 1p 5n"]
    for i, n in enumerate(names):
        c = C.get(n)
        dp = "A0" if "A0" in c.inputs else "A"
        conn = ["VDD" if c.dirs[p] == "power" else "0" if c.dirs[p] == "ground" else
                "in" if p == dp else f"o{i}" if c.dirs[p] == "output" else "0" for p in c.pins]
        lines += [f"X{i} {' '.join(conn)} {n}", f"C{i} o{i} 0 {dynamic.LOAD_F}"]
        for e in (1, 2):
            ctrl.append(f"meas tran d{i}_{e} trig v(in) val={vdd / 2} cross={e} targ v(o{i}) val={vdd / 2} cross={e}")
        ctrl += [f"let a = (d{i}_1 + d{i}_2) / 2", f"echo RES {n} $&a"]
    lines.append(".control\n" + "\n".join(ctrl) + "\necho RES DONE 1\n.endc\n.end\n")
    return "\n".join(lines)


def compare(cells=CELLS) -> dict:
    cells = [c for c in cells if c in layout.lvs_cells()]
    if len(cells) < 3:
        raise KpexError(f"the cross-check needs three laid cells; laid of {CELLS}: {cells}")
    magic = X.extract_all(cells)
    kp = {c: kpex_extract(c) for c in cells}
    jobs = {}
    for cn in CORNERS:
        jobs[f"xchk_sch_{cn}"] = delay_deck(cn, cells, includes({}))
        jobs[f"xchk_magic_{cn}"] = delay_deck(cn, cells, includes({c: str(p) for c, p in magic.items()}))
        jobs[f"xchk_kpex_{cn}"] = delay_deck(cn, cells, includes({c: str(p) for c, p in kp.items()}))
    runs = run_many(jobs)
    for n, r in runs.items():
        if isinstance(r, SimError):
            raise r
    return {cn: {src: {c: runs[f"xchk_{src}_{cn}"][c] for c in cells} for src in ("sch", "magic", "kpex")}
            for cn in CORNERS}


def write_md(res: dict) -> Path:
    py = (BUILD / "kpex-venv" / "pyvenv.cfg").read_text() if (BUILD / "kpex-venv/pyvenv.cfg").exists() else ""
    ver = re.search(r"version\s*=\s*(\S+)", py)
    kv = subprocess.run([str(KPEX), "--version"], capture_output=True, text=True).stdout.strip()
    L = ["# Extractor cross-check: Magic R+C against kpex 2.5D RC", "", run_line("make kpex"), "",
         "Written by romux/kpex.py (`make kpex`); do not edit.", "",
         f"Data-arc delay (A0 or A; mean of rise and fall at 50% VDD), {dynamic.LOAD_F * 1e15:g} fF load, "
         f"{dynamic.INPUT_SLEW * 1e12:g} ps input ramp, same bench for every netlist. "
         f"Sign-off: Magic 8.3 with the kit's magicrc (devices, extresist R, C). "
         f"Cross-check: {kv or 'kpex'} `--2.5D --mode RC` in build/kpex-venv "
         f"(Python {ver.group(1) if ver else '3.12'}, /root/.pyenv/versions/3.12.1 here).", ""]
    for cn, r in res.items():
        L += [f"## {cn}", "", "| cell | schematic ps | Magic ps | kpex ps | Magic vs schematic | kpex vs Magic |",
              "|---|---:|---:|---:|---:|---:|"]
        for c in r["sch"]:
            s, m, k = (r[x][c] * 1e12 for x in ("sch", "magic", "kpex"))
            L.append(f"| {c} | {s:.1f} | {m:.1f} | {k:.1f} | {100 * (m / s - 1):+.1f}% | {100 * (k / m - 1):+.1f}% |")
        L.append("")
    MD.write_text("\n".join(L))
    return MD


def main(argv=None) -> int:
    argv = argv if argv is not None else sys.argv[1:]
    try:
        print(write_md(compare(argv or CELLS)))
    except (KpexError, X.ExtractError, SimError) as e:
        print(f"kpex: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
