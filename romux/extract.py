"""Parasitic extraction of laid cells with Magic (the sign-off extractor of this study).

    python -m romux.extract [cell ...]        # every laid cell with a schematic when none named
    python -m romux.extract --kit [cell ...]  # kit reference cells from the kit's own GDS

Each cell is extracted by its own Magic process (the kit's magicrc): devices, then R and C
(`extresist`), written by `ext2spice` with `subcircuit top on` into build/pex/<cell>.spice
(kit cells: build/pex/kit/<cell>.spice). The result is post-processed:

- Magic's `**FLOATING` comment lines are removed (ngspice stops on them);
- the .subckt ports are reordered to the CDL's order, matched by name (romux cells:
  build/cdl/romux.cdl; kit cells: the kit's sg13g2_stdcell.cdl). A CDL port that the layout
  lacks, or a layout port that the CDL lacks, is an ExtractError naming it.

Results are cached by content: a netlist is reused when the cell's GDS structures (and the
ones it references; file dates ignored), its CDL subcircuit,
the Magic script and the mode are unchanged (key in build/pex/<cell>.key), so the tests and
the report never extract the same layout twice.

Magic's extresist crashes (segmentation fault) on the kit's antenna diodes. When the R+C run
dies, the cell is extracted again with C only, the netlist's second line says
`* romux-extract: mode=c (extresist failed: ...)`, and a RuntimeWarning names the cell;
`mode_of(path)` reads the mode back. Nothing falls back silently.
"""
from __future__ import annotations

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import layout
from .paths import BUILD, KIT

PEX = BUILD / "pex"
MAGICRC = KIT / "libs.tech/magic/ihp-sg13g2.magicrc"
KIT_CDL = KIT / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_REF = ("sg13g2_mux2_1", "sg13g2_mux4_1", "sg13g2_ebufn_2")
MODES = ("rc", "c")
TIMEOUT = 300


class ExtractError(RuntimeError):
    pass


def _script(gds: Path, cell: str, work: Path, out: Path, mode: str) -> str:
    lines = ["gds readonly true", f"gds read {gds}",
             f"if {{[lsearch [cellname list allcells] {cell}] < 0}} {{",
             f"  puts stderr \"ROMUX-NOCELL {cell}\"; quit -noprompt }}",
             f"load {cell}", "select top cell",
             f"extract path {work}", "extract all"]
    if mode == "rc":
        lines += ["ext2sim labels on", "ext2sim", "extresist tolerance 10", "extresist all"]
    lines += ["ext2spice lvs", "ext2spice cthresh 0",
              f"ext2spice extresist {'on' if mode == 'rc' else 'off'}",
              "ext2spice subcircuit top on", f"ext2spice -o {out}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def cdl_ports(cell: str, cdl: Path) -> list[str]:
    """Port names of .SUBCKT <cell> in a CDL (continuation lines joined)."""
    if not cdl.exists():
        raise ExtractError(f"CDL {cdl} is missing (make netlists)")
    text = re.sub(r"\n\+", " ", cdl.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        raise ExtractError(f"cell {cell} has no .SUBCKT in {cdl}")
    return [p for p in m.group(1).split() if "=" not in p]


def _cdl_text(cell: str, cdl: Path) -> str:
    text = cdl.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.I | re.M | re.S)
    return m.group(0) if m else ""


def fix_netlist(text: str, cell: str, ports: list[str]) -> str:
    """Strip **FLOATING lines, reorder the .subckt ports of `cell` to `ports` (by name)."""
    text = re.sub(r"\n\+", " ", text)
    # whole **FLOATING lines, and the trailing "$ **FLOATING" Magic puts on the capacitor of a
    # net no device touches (a bias track that only passes through the cell)
    lines = [re.sub(r"\s*\$\s*\*\*FLOATING.*$", "", l) for l in text.splitlines()
             if not l.startswith("**FLOATING")]
    head = [i for i, l in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", l, re.I)]
    if not head:
        raise ExtractError(f"extracted netlist of {cell} has no .subckt {cell} "
                           "(ext2spice subcircuit top on missing?)")
    i = head[0]
    have = lines[i].split()[2:]
    missing = [p for p in ports if p not in have]
    extra = [p for p in have if p not in ports]
    if missing:
        raise ExtractError(f"{cell}: port(s) {' '.join(missing)} of the CDL are missing from "
                           f"the extracted layout (it has: {' '.join(have)}); a pin label is "
                           "missing or not on a text purpose")
    if extra:
        raise ExtractError(f"{cell}: the extracted layout has port(s) {' '.join(extra)} that "
                           f"the CDL lacks (CDL: {' '.join(ports)})")
    lines[i] = f".subckt {cell} {' '.join(ports)}"
    return "\n".join(canonical(drop_floating(lines, i, ports), i)) + "\n"


def drop_floating(lines: list[str], i: int, ports: list[str]) -> list[str]:
    """Remove the conductors no device and no port reaches (Magic's **FLOATING nets: a bias
    track that only passes through the cell), with the R and C on them, and name them in a
    comment. Alone in a cell such a net is a node with no DC path, a singular matrix in every
    operating point of a deck holding the cell; in a row it is the neighbours' track."""
    end = next((j for j in range(i + 1, len(lines)) if lines[j].lower().startswith(".ends")), len(lines))
    live, edges = set(ports) | {"0"}, {}     # ngspice's ground is global
    for l in lines[i + 1:end]:
        f = l.split()
        if not f:
            continue
        if f[0][0].upper() == "X":
            live.update(t for t in f[1:5] if "=" not in t)
        elif f[0][0].upper() == "R" and len(f) >= 4:
            edges.setdefault(f[1], set()).add(f[2])
            edges.setdefault(f[2], set()).add(f[1])
    todo = list(live)
    while todo:                     # a node joined by resistors to a live node is live
        for m in edges.get(todo.pop(), ()):
            if m not in live:
                live.add(m)
                todo.append(m)
    dead, keep = set(), []
    for l in lines[i + 1:end]:
        f = l.split()
        if f and f[0][0].upper() in "CR" and len(f) >= 4 and not {f[1], f[2]} <= live:
            dead.update(n for n in f[1:3] if n not in live)
            continue
        keep.append(l)
    note = [f"* romux-extract: floating conductor(s) removed: {' '.join(sorted(dead))}"] if dead else []
    return lines[:i + 1] + note + keep + lines[end:]


PARASITIC_DIGITS = 4    # significant digits kept of an extracted R or C


def _sig(v: str) -> str:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        return v
    return f"{float(m.group(1)):.{PARASITIC_DIGITS}g}{m.group(2)}"


def canonical(lines: list[str], i: int) -> list[str]:
    """The body of the .subckt at line i in one order: Magic writes the same elements in an order
    (and with C/R numbers) that changes from run to run, and ngspice's sums then differ in the
    fifth digit. Elements are sorted by what they connect and their values (a capacitor's two
    nodes in name order), then renumbered per kind; R and C values keep PARASITIC_DIGITS
    significant digits."""
    end = next((j for j in range(i + 1, len(lines)) if lines[j].lower().startswith(".ends")), None)
    if end is None:
        raise ExtractError("extracted netlist: .subckt without .ends")
    body, other = [], []
    for l in lines[i + 1:end]:
        f = l.split()
        if f and f[0][0].upper() in "CRX":
            if f[0][0].upper() in "CR" and len(f) >= 4:
                f[3] = _sig(f[3])       # Magic's last digit of a parasitic also varies by run
            if f[0][0].upper() == "C" and len(f) >= 4:
                f[1:3] = sorted(f[1:3])
            body.append((f[0][0].upper(), f[1:]))
        else:
            other.append(l)
    body.sort(key=lambda e: (e[0], e[1]))
    n = {}
    out = []
    for kind, rest in body:
        k = n.get(kind, 0)
        n[kind] = k + 1
        out.append(" ".join([f"{kind}{k}"] + rest))
    return lines[:i + 1] + other + out + lines[end:]


def mode_of(path: Path) -> str:
    m = re.search(r"romux-extract: mode=(.*?) gds=", Path(path).read_text()[:2000])
    return m.group(1) if m else "?"


def _structures(gds: Path) -> dict:
    """{structure name: (record bytes with the date fields zeroed, [referenced names])}."""
    data = gds.read_bytes()
    out, i, name, buf, refs = {}, 0, None, [], []
    while i + 4 <= len(data):
        n = int.from_bytes(data[i:i + 2], "big")
        if n < 4:
            break
        rec = data[i:i + n]
        typ = rec[2]
        if typ == 0x05:                               # BGNSTR: dates
            buf, refs, rec = [], [], rec[:4] + bytes(n - 4)
        elif typ == 0x06:                             # STRNAME
            name = rec[4:].rstrip(b"\0").decode()
        elif typ == 0x12:                             # SNAME (reference)
            refs.append(rec[4:].rstrip(b"\0").decode())
        buf.append(rec)
        if typ == 0x07 and name is not None:          # ENDSTR
            out[name] = (b"".join(buf), refs)
            name = None
        i += n
    return out


def cell_digest(gds: Path, cell: str) -> str:
    """Hash of a cell's GDS content and of every cell it references (dates ignored)."""
    st = _structures(gds)
    h, seen, todo = hashlib.sha256(), set(), [cell]
    while todo:
        c = todo.pop()
        if c in seen or c not in st:
            h.update(f"missing:{c}".encode()) if c not in st else None
            continue
        seen.add(c)
        h.update(c.encode() + st[c][0])
        todo += sorted(st[c][1])
    return h.hexdigest()


def _run_magic(gds: Path, cell: str, work: Path, mode: str) -> tuple[Path | None, str]:
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH (install Magic 8.3)")
    if not MAGICRC.exists():
        raise ExtractError(f"the kit's magicrc is missing: {MAGICRC} (set PDK_ROOT)")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    out = work / f"{cell}.spice"
    (work / "extract.tcl").write_text(_script(gds, cell, work, out, mode))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"],
                           cwd=work, env=env, capture_output=True, text=True, timeout=TIMEOUT,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"magic timed out after {TIMEOUT} s extracting {cell} ({work})")
    log = p.stdout + p.stderr
    (work / "magic.log").write_text(log)
    if f"ROMUX-NOCELL {cell}" in log:
        raise ExtractError(f"cell {cell} is not in {gds}")
    if p.returncode != 0 or not out.exists():
        why = f"signal {-p.returncode}" if p.returncode < 0 else f"exit {p.returncode}"
        if p.returncode == -11 or p.returncode == 139:
            why = "segmentation fault"
        return None, why
    return out, ""


def _extract(gds: Path, cell: str, cdl: Path, dest: Path, mode: str) -> Path:
    if mode not in MODES:
        raise ExtractError(f"unknown extraction mode {mode!r} (one of {', '.join(MODES)})")
    if not gds.exists():
        raise ExtractError(f"GDS {gds} is missing")
    ports = cdl_ports(cell, cdl)
    key = hashlib.sha256()
    key.update(cell_digest(gds, cell).encode())
    key.update(_cdl_text(cell, cdl).encode())
    key.update(_script(Path("G"), cell, Path("W"), Path("O"), mode).encode())
    key.update(Path(__file__).read_bytes())
    key = key.hexdigest()
    dest.parent.mkdir(parents=True, exist_ok=True)
    stamp = dest.with_suffix(".key")
    with open(dest.with_suffix(".lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if dest.exists() and stamp.exists() and stamp.read_text() == key:
            return dest
        work = dest.parent / "work" / f"{cell}.{mode}"
        raw, why = _run_magic(gds, cell, work, mode)
        used = mode
        if raw is None and mode == "rc":
            warnings.warn(f"magic extresist failed on {cell} ({why}); extracted with C only "
                          "(no wire resistance), marked in the netlist", RuntimeWarning)
            raw, why2 = _run_magic(gds, cell, work, "c")
            used = f"c (extresist failed: {why})"
            if raw is None:
                raise ExtractError(f"magic failed on {cell} also without extresist ({why2}); "
                                   f"see {work}/magic.log")
        elif raw is None:
            raise ExtractError(f"magic failed on {cell} ({why}); see {work}/magic.log")
        text = fix_netlist(raw.read_text(), cell, ports)
        first, _, rest = text.partition("\n")
        dest.write_text(f"{first}\n* romux-extract: mode={used} gds={gds.name} ports from {cdl.name}\n{rest}")
        stamp.write_text(key)
        return dest


def extract(cell: str, mode: str = "rc", gds: Path | None = None) -> Path:
    """Extracted netlist of one romux cell (build/pex/<cell>.spice), .subckt ports in CDL order.
    mode 'rc' (devices + R + C) or 'c' (devices + C, written to build/pex/c/)."""
    if gds is None:
        gds = layout.build_once()      # the library of this run, built once from the generators
    else:
        layout.netlists()
    dest = PEX / (f"{cell}.spice" if mode == "rc" else f"{mode}/{cell}.spice")
    if gds != layout.LIB:
        dest = PEX / "other" / hashlib.sha1(str(gds).encode()).hexdigest()[:8] / dest.name
    return _extract(gds, cell, layout.CDL, dest, mode)


def extract_kit(cell: str, mode: str = "rc") -> Path:
    """A kit cell extracted from the kit's GDS by the same extractor; ports in the kit CDL order."""
    dest = PEX / "kit" / (f"{cell}.spice" if mode == "rc" else f"{mode}/{cell}.spice")
    return _extract(layout.KIT_GDS, cell, KIT_CDL, dest, mode)


def extract_all(cells=None, mode: str = "rc", workers: int | None = None) -> dict:
    """{cell: Path} for the named cells (default: every laid cell with a schematic), in a pool
    of as many workers as this process has cores. Kit cells (sg13g2_*) go to extract_kit."""
    if cells is None:
        layout.build_once()
        cells = layout.lvs_cells()
    cells = list(cells)
    workers = workers or max(1, min(len(cells), len(os.sched_getaffinity(0))))
    one = lambda c: extract_kit(c, mode) if c.startswith("sg13g2_") else extract(c, mode)
    with ThreadPoolExecutor(workers) as ex:
        return dict(zip(cells, ex.map(one, cells)))


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--kit", action="store_true", help="the kit reference cells")
    ap.add_argument("--mode", default="rc", choices=MODES)
    a = ap.parse_args(argv)
    cells = a.cells or (list(KIT_REF) if a.kit else layout.lvs_cells())
    try:
        for c, p in extract_all(cells, a.mode).items():
            print(f"extract {c}: {p} (mode {mode_of(p)})")
    except ExtractError as e:
        print(f"extract: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
