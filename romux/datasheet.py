"""One-page datasheets: docs/cells/<cell>.md (committed, with a small layout PNG) and a PDF per
cell in build/datasheets/ (matplotlib), plus docs/cells/README.md listing every cell.

Everything is read from the views and benches, nothing retyped: pins and function from the
cell record, area and sites from views/lef/romux.lef, pin capacitance and delay/transition at
the datasheet loads and slews from the typ Liberty (exact table points), leakage per state
from romux/leak.py at typ and slow, the STSCL operating point from tech/stscl.yaml with its
delay and maximum rate from report/stscl.md (make stscl). A cell with no layout is listed
as "not laid".

    python -m romux.datasheet
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import yaml

from . import cells as C
from . import characterize as K
from . import leak, liberty
from .lef import LEF, read_lef
from .paths import BUILD, REPORT, ROOT, TECH
from .provenance import run_line

DOCS = ROOT / "docs" / "cells"
PDF = BUILD / "datasheets"
DS = yaml.safe_load((TECH / "datasheet.yaml").read_text())


class DatasheetError(RuntimeError):
    pass


def _laid():
    from .layout import laid_cells
    return set(laid_cells())


def _fmt(v, unit=""):
    return f"{v:.4g}{unit}"


def _stscl_speed():
    """(t_pd FO1, f_max FO1) at typ and the operating-point tail current, from report/stscl.md."""
    op = yaml.safe_load((TECH / "stscl.yaml").read_text())
    md = REPORT / "stscl.md"
    if not md.exists():
        return None
    want = f"{op['i_tail'] * 1e9:.3g} nA"
    for line in md.read_text().splitlines():
        cols = [c.strip() for c in line.strip("|").split("|")]
        if len(cols) >= 6 and cols[0] == "typ" and cols[1] == want:
            return cols[2], cols[4]
    return None


def _timing_rows(lib, cell, cn="typ"):
    sl, ld = K.indices(cn)
    rows = []
    c = C.get(cell)
    out = c.outputs[0]
    seen = set()
    for a in K.arcs(cell):
        if a["type"] == "capacitance" or (a["pin"], a["type"]) in seen:
            continue
        seen.add((a["pin"], a["type"]))
        for i in DS["slews"]:
            for j in DS["loads"]:
                vals = []
                for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    try:
                        vals.append(liberty.table_value(lib, cell, out, a["pin"], kind, i, j, a["type"]))
                    except (liberty.LibertyError, AssertionError):
                        vals.append(None)
                rows.append((a["pin"], a["type"], sl[i], ld[j], vals))
    return rows


def _caps(lib, cell):
    out = {}
    for cg in lib.get_groups("cell"):
        if str(cg.args[0]).strip('"') != cell:
            continue
        for pg in cg.get_groups("pin"):
            if "rise_capacitance" in pg:
                out[str(pg.args[0]).strip('"')] = (float(pg["rise_capacitance"]), float(pg["fall_capacitance"]))
    return out


def page(cell: str, libs: dict, macros: dict, png: Path | None, run: str | None = None) -> tuple[str, dict]:
    c = C.get(cell)
    m = macros[cell]
    w, h = (float(v) for v in m["size"].split(" BY "))
    site = yaml.safe_load((TECH / "template.yaml").read_text())["site"]["width"]
    L = [f"# {cell}", "", run or run_line("make datasheets"), "",
         "Written by romux/datasheet.py (`make datasheets`); do not edit.", ""]
    fn = "; ".join(f"{o} = {e}" for o, e in c.function.items()) or "bus keeper (holds its pin at the last driven level)"
    if c.enable:
        fn += f" when {c.enable}, else high impedance"
    L += [f"**Function:** {fn}", "", f"**Size:** {w:g} x {h:g} um = {w * h:.4g} um^2, "
          f"{round(w / site)} sites of romux_dh", ""]
    if png:
        L += [f"![{cell}]({png.name})", ""]
    cmos = c.kind in K.CMOS_KINDS
    caps = _caps(libs["typ"], cell) if cmos else {}
    L += ["## Pins", "", "| pin | direction | C rise (fF) | C fall (fF) |", "|---|---|---|---|"]
    for p in c.pins:
        cr, cf = caps.get(p, (None, None))
        L.append(f"| {p} | {c.dirs[p]} | {'' if cr is None else _fmt(cr * 1e3)} | {'' if cf is None else _fmt(cf * 1e3)} |")
    L += ["", "## Standby leakage per input state", "", "| state | typ (pA) | slow (pA) |", "|---|---|---|"]
    rows = {cn: leak.results(cn)["cells"].get(cell, {}).get("rows", []) for cn in ("typ", "slow")}
    slow = {str(r["state"]): r["total"] for r in rows["slow"]}
    typ, note = leak.shown(rows["typ"])         # a cell of many states: its highest at typ
    for r in typ:
        name = " ".join(f"{k}={v}" for k, v in r["state"].items()) or "-"
        L.append(f"| {name} | {r['total'] * 1e12:.4g} | {slow.get(str(r['state']), float('nan')) * 1e12:.4g} |")
    if note:
        L += ["", f"typ: {note}."]
    data = {"cell": cell, "timing": []}
    if cmos and K.arcs(cell) and K.arcs(cell)[0]["type"] != "capacitance":
        rows = _timing_rows(libs["typ"], cell)
        data["timing"] = rows
        L += ["", "## Timing at typ (Liberty table points)", "",
              "| from | arc | slew (ns) | load (pF) | rise delay (ns) | rise tr (ns) | fall delay (ns) | fall tr (ns) |",
              "|---|---|---|---|---|---|---|---|"]
        for pin, typ, s, l, vals in rows:
            L.append(f"| {pin} | {typ} | {s:g} | {l:g} | " +
                     " | ".join("" if v is None else _fmt(v) for v in vals) + " |")
    if c.kind in ("stscl", "c2scl", "scl2c"):
        op = yaml.safe_load((TECH / "stscl.yaml").read_text())
        sp = _stscl_speed()
        L += ["", "## STSCL operating point", "",
              f"- tail current {op['i_tail'] * 1e9:g} nA per gate, swing V_SW {op['v_sw'] * 1e3:g} mV "
              "(tech/stscl.yaml)",
              f"- delay t_pd FO1 {sp[0]}, maximum rate f_max FO1 {sp[1]} at typ (report/stscl.md)"
              if sp else "- delay and maximum rate: run `make stscl` (report/stscl.md)"]
        data["stscl"] = (op, sp)
    return "\n".join(L) + "\n", data


def _pdf(cell, md_text, data, png, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig = plt.figure(figsize=(8.27, 11.69))
    ax = fig.add_axes([0.05, 0.05, 0.6, 0.9])
    ax.axis("off")
    text = re.sub(r"!\[.*?\]\(.*?\)\n", "", md_text)
    ax.text(0, 1, text, va="top", family="monospace", fontsize=4.2)
    if png and png.exists():
        axi = fig.add_axes([0.68, 0.55, 0.3, 0.4])
        axi.imshow(plt.imread(png))
        axi.axis("off")
    if data["timing"]:
        axp = fig.add_axes([0.72, 0.1, 0.25, 0.3])
        for pin, typ, s, l, vals in data["timing"]:
            if vals[0] is not None and typ == "combinational":
                axp.plot(l, vals[0], "o", ms=3, label=f"{pin} s={s:g}")
        axp.set_xlabel("load (pF)")
        axp.set_ylabel("rise delay (ns)")
        axp.set_title("typ", fontsize=8)
    fig.savefig(out)
    plt.close(fig)


def _small_png(src: Path, dst: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    img = plt.imread(src)
    h, w = img.shape[:2]
    fig = plt.figure(figsize=(DS["png_width"] / 100, DS["png_width"] / 100 * h / w), dpi=100)
    ax = fig.add_axes([0, 0, 1, 1])
    ax.imshow(img)
    ax.axis("off")
    fig.savefig(dst, dpi=100, metadata={"Software": None})
    plt.close(fig)


def write(docs: Path = DOCS, pdf: Path = PDF) -> list[Path]:
    from . import layout
    run = run_line("make datasheets")          # one run line for every page of this run
    laid = _laid()
    if not LEF.exists():
        raise DatasheetError(f"{LEF} is missing (make views)")
    macros = read_lef(LEF)["macros"]
    libs = {cn: liberty.read(liberty.lib_path(cn)) for cn in ("typ",)}
    docs.mkdir(parents=True, exist_ok=True)
    pdf.mkdir(parents=True, exist_ok=True)
    # full-size renders beside the PDFs: each writer its own folder (parallel tests never share one)
    pngdir = layout.png(out=pdf / "png",
                        cells=sorted(c for c in laid if c in macros and not c.startswith("romux_fill")))
    index = ["# romux cells", "", run, "", "Written by romux/datasheet.py (`make datasheets`); one page per laid cell.", "",
             "| cell | kind | function | page |", "|---|---|---|---|"]
    out = []
    for c in sorted(C.romux_cells(), key=lambda c: c.name):
        fn = "; ".join(f"{o} = {e}" for o, e in c.function.items()) or c.kind
        if c.name not in laid or c.name not in macros:
            index.append(f"| {c.name} | {c.kind} | {fn} | not laid |")
            continue
        png = docs / f"{c.name}.png"
        _small_png(pngdir / f"{c.name}.png", png)
        md, data = page(c.name, libs, macros, png, run)
        p = docs / f"{c.name}.md"
        p.write_text(md)
        _pdf(c.name, md, data, png, pdf / f"{c.name}.pdf")
        index.append(f"| {c.name} | {c.kind} | {fn} | [{c.name}]({c.name}.md) |")
        out.append(p)
    (docs / "README.md").write_text("\n".join(index) + "\n")
    return out


def main(argv=None) -> int:
    ps = write()
    print(f"datasheets: {len(ps)} pages in {DOCS}, PDFs in {PDF}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
