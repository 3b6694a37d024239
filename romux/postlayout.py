"""Post-layout comparison: the report's benches (romux/leak.py, romux/dynamic.py) run unchanged
on the extracted netlists, next to their schematic (pre-layout) figures.

The laid romux cells are Magic netlists (romux/extract.py): R+C for the delay benches, devices + C
for the leakage bench (DC_MODE below says why); the kit's mux2_1, mux4_1 and
ebufn_2 are extracted by the same extractor from the kit's own GDS. Cells not laid stay
schematic in the netlist (so that benches sharing a deck still run) but their rows say
"not laid", never a figure. The benches run in a subprocess with ROMUX_NETLIST /
ROMUX_KIT_NETLIST naming the post-layout netlists and ROMUX_BUILD=build/post/<bench>, so their decks
and caches stay apart from the schematic ones.

Area is the laid prBoundary (tech/template.yaml layers.prBoundary) of the cell in its GDS.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import yaml

from . import checks
from . import extract as X
from . import layout
from .paths import BUILD, KIT_SPICE, ROOT, TECH
from .stscl.measured import CELLS as STSCL_CELLS

POST = BUILD / "post"
TABLE_LEAK_CORNERS = ("typ", "slow", "ff125")
LEAK_CORNERS = TABLE_LEAK_CORNERS + ("ss125",)   # ss125: the forced-stack bar (fs_section)
DELAY_CORNERS = ("typ", "slow")


class PostError(RuntimeError):
    pass


# ------------------------------------------------------------------ area from the layout
def _real8(b: bytes) -> float:
    sign = -1 if b[0] & 0x80 else 1
    exp = (b[0] & 0x7F) - 64
    mant = int.from_bytes(b[1:8], "big") / 2 ** 56
    return sign * mant * 16.0 ** exp


def boundary_um2(gds: Path, cell: str) -> float:
    """Area of the cell's prBoundary box in um2, read from the GDS."""
    layer = tuple(yaml.safe_load((TECH / "template.yaml").read_text())["layers"]["prBoundary"])
    data = gds.read_bytes()
    i, dbu, name, cur, el, pts = 0, None, None, None, None, []
    while i + 4 <= len(data):
        n = int.from_bytes(data[i:i + 2], "big")
        if n < 4:
            break
        typ, body = data[i + 2], data[i + 4:i + n]
        if typ == 0x03:
            dbu = _real8(body[8:16])
        elif typ == 0x06:
            name = body.rstrip(b"\0").decode()
        elif typ == 0x08:
            el = {"layer": None, "dt": None}
        elif typ == 0x0D and el is not None:
            el["layer"] = struct.unpack(">h", body[:2])[0]
        elif typ == 0x0E and el is not None:
            el["dt"] = struct.unpack(">h", body[:2])[0]
        elif typ == 0x10 and el is not None and name == cell and (el["layer"], el["dt"]) == layer:
            xy = struct.unpack(f">{len(body) // 4}i", body)
            pts += list(zip(xy[0::2], xy[1::2]))
        elif typ == 0x11:
            el = None
        i += n
    if not pts or dbu is None:
        raise PostError(f"{cell} has no prBoundary {layer[0]}/{layer[1]} in {gds}")
    xs, ys = [p[0] for p in pts], [p[1] for p in pts]
    um = dbu * 1e6
    return (max(xs) - min(xs)) * (max(ys) - min(ys)) * um * um


# ------------------------------------------------------------------ netlists
def netlists(mode: str = "rc") -> tuple[Path, Path, dict]:
    """(romux netlist, kit netlist, {cell: extracted path}) for the post-layout benches, from
    the extraction of the given mode ('rc' for the delay benches, 'c' for leakage: see DC)."""
    from .cells import romux_cells, subckt
    laid = layout.lvs_cells()
    ext = X.extract_all(laid, mode)
    kit = {c: X.extract_kit(c, mode) for c in X.KIT_REF}
    POST.mkdir(parents=True, exist_ok=True)
    rom = [f"* romux post-layout netlist ({mode}): extracted laid cells, schematic for the others"]
    rom += [f".include {p}" for p in ext.values()]
    rom += [subckt(c, "spice") for c in romux_cells() if c.name not in ext]
    kt = KIT_SPICE.read_text()
    for c in kit:
        kt, n = re.subn(rf"^\.subckt {c}\s.*?^\.ends[^\n]*\n", "", kt, flags=re.I | re.M | re.S)
        if n != 1:
            raise PostError(f"kit cell {c} not found once in {KIT_SPICE}")
    kt += "\n" + "\n".join(f".include {p}" for p in kit.values()) + "\n"
    tag = "" if mode == "rc" else f"_{mode}"
    rp, kp = POST / f"romux_post{tag}.spice", POST / f"kit_post{tag}.spice"
    _put(rp, "\n".join(rom) + "\n")
    _put(kp, kt)
    return rp, kp, {**ext, **kit}


def _put(path: Path, text: str) -> None:
    """Write text unless the file holds it already, atomically: a bench of another process
    (make test runs several under xdist) may be reading the netlist at that moment."""
    if path.exists() and path.read_text() == text:
        return
    tmp = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


# The leakage bench runs on the devices + C extraction: at DC the extracted resistors carry
# picoamps (nanovolt drops), and the R+C netlists gave the same standby currents within 2.5 %
# (typ, every state of every cell) in twice the time. The delay benches keep R+C.
DC_MODE = "c"
_CODE = {"leak": "from romux import leak as m", "dynamic": "from romux import dynamic as m"}


def _bench(kind: str, corners, rp: Path, kp: Path) -> subprocess.Popen:
    code = ("import json,sys\nfrom concurrent.futures import ThreadPoolExecutor\n"
            f"{_CODE[kind]}\nC={tuple(corners)!r}\n"
            "with ThreadPoolExecutor(2) as ex:\n"
            "    json.dump(dict(zip(C, ex.map(m.results, C))), sys.stdout)\n")
    env = dict(os.environ, ROMUX_BUILD=str(POST / kind), ROMUX_NETLIST=str(rp), ROMUX_KIT_NETLIST=str(kp))
    return subprocess.Popen([sys.executable, "-c", code], cwd=ROOT, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def check_leak(lk: dict) -> None:
    """Every state's standby current is positive and finite, or the bench is wrong: say which."""
    bad = [(cn, c, r["state"], r["total"]) for cn, d in lk.items() for c, v in d["cells"].items()
           if isinstance(v, dict) for r in v.get("rows", ())
           if not (isinstance(r["total"], float) and 0 < r["total"] < 1e-3)]
    if bad:
        cn, c, st, t = bad[0]
        raise PostError(f"post-layout leakage of {c} at {cn}, state {st}: {t!r} A is not a "
                        f"standby current ({len(bad)} such states; decks in {POST}/leak/sim)")


def _run_benches(nets: dict, key: str) -> dict:
    out = POST / "benches.json"
    if out.exists():
        d = json.loads(out.read_text())
        if d.get("key") == key:
            return d
    for sub in ("leak", "dynamic"):
        shutil.rmtree(POST / sub, ignore_errors=True)
    procs = {"leak": _bench("leak", LEAK_CORNERS, *nets[DC_MODE][:2]),
             "dynamic": _bench("dynamic", DELAY_CORNERS, *nets["rc"][:2])}
    d = {}
    for kind, p in procs.items():
        so, se = p.communicate()
        if p.returncode:
            raise PostError(f"post-layout {kind} bench failed:\n{se[-3000:]}")
        d[kind] = json.loads(so)
    check_leak(d["leak"])
    d["key"] = key
    out.write_text(json.dumps(d))
    return d


def results() -> dict:
    """Post-layout leakage and delay/wake-up results, cached by the netlists' content."""
    nets = {m: netlists(m) for m in dict.fromkeys(("rc", DC_MODE))}
    h = hashlib.sha256()
    for rp, kp, ext in nets.values():
        for p in [rp, kp, *ext.values()]:
            h.update(Path(p).read_bytes())
    for m in ("leak.py", "dynamic.py", "ngspice.py", "postlayout.py"):
        h.update((ROOT / "romux" / m).read_bytes())
    d = _run_benches(nets, h.hexdigest())
    d["extracted"] = {c: str(p) for c, p in nets["rc"][2].items()}
    d["extracted_dc"] = {c: str(p) for c, p in nets[DC_MODE][2].items()}
    return d


# ------------------------------------------------------------------ report section
def _laid(name: str) -> tuple[bool, str]:
    """(laid, note) of a report row: kit cells are laid (the kit's GDS); a composite when all its
    parts are; an STSCL row names its bias cell when that is still schematic."""
    c = checks.lookup(name)
    if c.kit:
        return True, ""
    laid = set(layout.lvs_cells())
    parts = c.parts or (name,)
    missing = [p for p in dict.fromkeys(parts) if p not in laid]
    if missing:
        return False, "not laid: " + ", ".join(missing)
    if c.kind == "stscl" and "romux_sclbias" not in laid:
        return True, "bias cell share still schematic (romux_sclbias not laid)"
    return True, ""


def post_area(name: str):
    from . import report as R
    c = checks.lookup(name)
    if c.kit:
        return boundary_um2(layout.KIT_GDS, name)
    a = sum(boundary_um2(layout.LIB, p) for p in (c.parts or (name,)))
    if c.parts:       # the bench select inverter of a composite has no layout: its estimate
        a += sum(d.w * d.l for d in c.devices) + R.DEVICE_OVERHEAD_UM2 * len(c.devices)
    if c.kind == "stscl":
        bias = ("romux_sclbias" in layout.lvs_cells() and boundary_um2(layout.LIB, "romux_sclbias")
                or R.area_um2("romux_sclbias"))
        a += bias / R.SHARE
    return a


def _cmp(post, pre, fmt):
    if post is None:
        return "n/a"
    s = fmt(post)
    if pre is None or pre == 0:
        return s + (" (pre n/a)" if pre is None else "")
    return f"{s} ({fmt(pre)}, {100 * (post / pre - 1):+.0f}%)"


def section(pre_lk: dict, pre_dyn: dict, post: dict) -> list[str]:
    """Markdown lines of the post-layout ranked table. pre_lk: {corner: leak results};
    pre_dyn: {corner: dynamic results} (schematic); post: results()."""
    from . import report as R
    from . import dynamic
    lk, dy = post["leak"], post["dynamic"]
    pa = lambda x: f"{x * 1e12:.1f}"
    ps = lambda x: f"{x * 1e12:.0f} ps" if x < 1e-8 else f"{x * 1e9:.0f} ns"
    ns = lambda x: "0" if x == 0 else f"{x * 1e9:.2f} ns"
    fj = lambda v: (lambda q: "0" if q == 0 else f"{q * v * 1e15:.1f} fJ")
    rows, notlaid = [], []
    for label, name in R.ROWS:
        ok, note = _laid(name)
        if not ok:
            notlaid.append((label, name, note))
            continue
        r = {"label": label, "name": name, "note": note}
        r["area"] = _cmp(post_area(name), R.area_um2(name), lambda x: f"{x:.1f}")
        for cn in DELAY_CORNERS:
            d, p = dy[cn]["delay"].get(name), pre_dyn[cn]["delay"].get(name)
            r[f"d_{cn}"] = _cmp(d, p, ps)
        for cn in TABLE_LEAK_CORNERS:
            (a, w), (pa_, pw) = R.leak_of(lk[cn], name), R.leak_of(pre_lk[cn], name)
            r[f"l_{cn}"] = f"{_cmp(a, pa_, pa)} / {_cmp(w, pw, pa)}"
            if cn == R.RANK_CORNER:
                r["rank"] = w
        wt, wq = R.wake(dy["typ"], name)
        pwt, pwq = R.wake(pre_dyn["typ"], name)
        vdd = dy["typ"]["vdd"]
        r["wt"] = "n/a" if wt is None else ("0 (static)" if wt == 0 else _cmp(wt, pwt, ns))
        r["wq"] = "n/a" if wq is None else ("0" if wq == 0 else _cmp(wq, pwq, fj(vdd)))
        rows.append(r)
    rows.sort(key=lambda r: r["rank"])
    L = ["## Post-layout ranking (extracted netlists)", "",
         "Every figure is post-layout, with the pre-layout (schematic) figure and the change beside it: "
         "`post (pre, change)`. Laid romux cells are Magic netlists (`make extract`): R+C for delay and wake-up, "
         "devices + C for leakage (at DC the extracted resistors carry pA: R+C gave the same currents within "
         "2.5% at typ in twice the time); the kit's mux2_1, "
         "mux4_1 and ebufn_2 are extracted by the same extractor from the kit's own GDS. The benches are the "
         "schematic ones (`romux.leak`, `romux.dynamic`) run unchanged on these netlists "
         "(romux/postlayout.py, decks in build/post/leak/sim/ and build/post/dynamic/sim/). Ranked by worst-state standby leakage at "
         f"{R.RANK_CORNER}, wake-up cost beside it. Area: the laid prBoundary (kit cells: the kit's); "
         "pre-layout area is the device-sum estimate.", "",
         f"Delay: data input, {dynamic.LOAD_F * 1e15:g} fF load, {dynamic.INPUT_SLEW * 1e12:g} ps ramp; "
         "leakage in pA, average / worst state.", "",
         "| rank | topology | cell | leak ff125 avg / worst | wake-up time (typ) | wake-up energy (typ) | "
         "leak typ avg / worst | leak slow avg / worst | delay typ | delay slow | area um2 | note |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for i, r in enumerate(rows, 1):
        L.append(f"| {i} | {r['label']} | {r['name']} | {r['l_ff125']} | {r['wt']} | {r['wq']} | {r['l_typ']} | "
                 f"{r['l_slow']} | {r['d_typ']} | {r['d_slow']} | {r['area']} | {r['note']} |")
    for label, name, note in notlaid:
        L.append(f"| - | {label} | {name} | not laid | not laid | not laid | not laid | not laid | not laid | "
                 f"not laid | not laid | {note} |")
    L.append("")
    return L


# ------------------------------------------------------------------ forced-stack bar
# the forced-stack bars (read by tests/test_leak.py, tests/open)
FS_LEAK_RATIO = 0.2     # [spec: bar forced-stack leakage] worst state at ss125 at most 1/5 of sg13g2_mux2_1's
FS_DELAY_RATIO = 2.0    # [spec: bar forced-stack delay] fsmux2_2's 10 fF delay at typ within 2x of sg13g2_mux2_1's


def fs_section(post: dict) -> list[str]:
    """The forced-stack mux2 against sg13g2_mux2_1 on the extracted netlists: worst-state
    standby at ss125 (bar: 1/5) and the 10 fF delay at typ of the drive-2 cell (bar: 2x).
    post: results()."""
    lk, dy = post["leak"]["ss125"]["cells"], post["dynamic"]["typ"]["delay"]
    kit_l, kit_d = lk["sg13g2_mux2_1"]["worst"], dy["sg13g2_mux2_1"]
    L = ["## Forced-stack mux2 against sg13g2_mux2_1 (extracted netlists)", "",
         f"Worst-state standby at ss125 (bar: at most {FS_LEAK_RATIO:g} of mux2_1's) and the "
         f"delay at typ with 10 fF (bar for romux_fsmux2_2: within {FS_DELAY_RATIO:g}x of mux2_1's); "
         "sizes and the leakage-delay sweep in cells/fsmux2/fsmux2.yaml.", "",
         "| cell | leak ss125 worst | / mux2_1 | delay typ 10 fF | / mux2_1 |", "|---|---|---|---|---|"]
    for c in ("sg13g2_mux2_1", "romux_fsmux2_1", "romux_fsmux2_2"):
        L.append(f"| {c} | {lk[c]['worst'] * 1e12:.0f} pA | {lk[c]['worst'] / kit_l:.2f} | "
                 f"{dy[c] * 1e12:.0f} ps | {dy[c] / kit_d:.2f} |")
    return L + [""]


# ------------------------------------------------------------------ STSCL measured table
STSCL_CORNERS = ("typ", "slow")

_STSCL_CODE = """
import json, sys
from romux.stscl import measured
json.dump(measured.measure(CORNERS, cells=CELLS, tag="post"), sys.stdout)
"""


def stscl_results() -> list:
    """The STSCL measured table's rows (romux/stscl/measured.py) on the post-layout netlist, with
    its bias cell: every laid cell of STSCL_CELLS at typ and slow, I_tail x tech/stscl.yaml
    measured: itail_mult. Computed once for the netlists' and the bench's content
    (build/post/stscl.json, under a lock): `make test` computes it, `make report` reads it."""
    from . import simcache
    rp, kp, ext = netlists()
    cells = tuple(c for c in STSCL_CELLS if c in ext)
    code = _STSCL_CODE.replace("CORNERS", repr(STSCL_CORNERS)).replace("CELLS", repr(cells))
    h = hashlib.sha256(code.encode())
    for p in [rp, kp, *ext.values(), TECH / "stscl.yaml", TECH / "corners.yaml",
              *sorted((ROOT / "romux" / "stscl").glob("*.py")),
              *(ROOT / "romux" / m for m in ("ngspice.py", "simcache.py", "cells.py"))]:
        h.update(str(p).encode() + b"\0" + Path(p).read_bytes())

    def compute():
        env = dict(os.environ, ROMUX_BUILD=str(POST), ROMUX_NETLIST=str(rp), ROMUX_KIT_NETLIST=str(kp))
        p = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=env, capture_output=True, text=True)
        if p.returncode:
            raise PostError(f"post-layout STSCL bench failed (decks in {POST}/sim/post_*):\n{p.stderr[-3000:]}")
        return json.loads(p.stdout)
    return simcache.cached(POST / "stscl.json", h.hexdigest(), compute)


def _hz(x):
    return f"{x / 1e6:.3g} MHz" if x >= 1e6 else f"{x / 1e3:.3g} kHz"


def _toggle(r, tag):
    f, b = r[f"fmax_{tag}"], r[f"fmax_{tag}_bound"]
    if b == "below":
        return f"< {_hz(f)} (slowest burst)"
    if b == "above":
        return f"> {_hz(f)} (fastest burst)"
    return _hz(f)


def stscl_section() -> list[str]:
    """Markdown lines of the STSCL measured table (stscl_results())."""
    from .ngspice import stscl_op
    from .stscl import measured as M
    o, ms = stscl_op(), stscl_op()["measured"]
    laid = set(layout.lvs_cells())
    bias = "extracted" if "romux_sclbias" in laid else "schematic (romux_sclbias not laid)"
    rows = stscl_results() if any(c in laid for c in STSCL_CELLS) else []
    a, b = ms["toggle_octaves"]
    L = ["## STSCL measured on extracted netlists", "",
         f"romux/stscl/measured.py on the post-layout netlist (R+C), bias cell {bias} and fed "
         f"I_tail (its IREF) at x{', x'.join(str(m) for m in ms['itail_mult'])} the operating point "
         f"(I_tail = {o['i_tail'] * 1e9:g} nA, V_SW = {o['v_sw'] * 1e3:g} mV, tech/stscl.yaml). Each gate under "
         "test drives one load (FO1) or four (FO4), each load on its own copy of the gate: STSCL outputs "
         f"drive {M.SCL_LOAD} A0 data inputs (S = 0), romux_scl2c's CMOS output drives {M.CMOS_LOAD} A0 "
         "inputs (S = 0). Inputs: sclmux2 A0 (S = 0); sclmux4 the A0 data path (S1 = S0 = 0); scl2c A; all "
         "three driven by an sclmux2 (a real STSCL edge); c2scl's CMOS A driven by sg13g2_mux2_1 (a real "
         "CMOS edge).", "",
         "- **Delay**: mean of rise and fall, from the input's 50 % (the differential crossing; c2scl: A "
         "at VDD/2) to the output's (the differential crossing; scl2c: X at VDD/2), one rising and one "
         "falling edge far enough apart for every output to settle (checked; a row that has not is run "
         "again with twice the time).",
         "- **Swing**: STSCL outputs single-ended, half the settled differential high - low of the FO1 "
         "output; scl2c the settled high - low of its CMOS output X.",
         "- **Tail current**: the FO1 gate's own supply current, settled, mean of both input states; "
         "scl2c with A = 1 only (with A = 0 its output mirror carries a copy of the tail too, so it draws "
         "twice the tail).",
         f"- **Max toggle**: square-wave bursts ({M.BURST_PERIODS} periods each, ideal full-swing drive "
         f"at the input) from 2^{a} to 2^{b} times 1/(2 delay FO1) of the same row, "
         f"{ms['toggle_per_octave']} per octave. STSCL outputs: the frequency at which the swing reached at "
         "the end of each half period (just before the next input edge; lowest high minus highest low over "
         f"the burst's second half) falls through {ms['toggle_frac']:.0%} of the settled swing, interpolated "
         "in log f between the last burst reaching it and the next, which does not. scl2c's X swings rail to "
         "rail or not at all: the highest burst frequency at which X still swings (max - min over a burst's "
         f"second half) {ms['toggle_frac']:.0%} of its settled swing, after a third run splits the "
         f"bracketing step into {ms['toggle_refine']} (the next burst, "
         f"1/{ms['toggle_per_octave'] * ms['toggle_refine']} octave higher, does not).", ""]
    bounds = [r for r in rows for t in ("fo1", "fo4") if r[f"fmax_{t}_bound"]]
    if bounds:
        L += [f"{len(bounds)} max-toggle figure(s) below are bounds: the swing curve did not cross "
              f"{ms['toggle_frac']:.0%} inside the sweep (\"slowest burst\": even the slowest burst falls "
              "short, the output does not settle within its half period; \"fastest burst\": every burst "
              "passes); each is so marked.", ""]
    L += ["| cell | corner | I_tail set | swing mV | tail current nA | delay FO1 | delay FO4 | max toggle FO1 | max toggle FO4 |",
          "|---|---|---|---|---|---|---|---|---|"]
    t = lambda x: f"{x * 1e9:.1f} ns" if x < 1e-6 else f"{x * 1e6:.2f} us"
    for r in rows:
        sw = f"{r['swing'] * 1e3:.0f}" + (" (CMOS X)" if r["cell"] in M.CMOS_OUT else "")
        L.append(f"| {r['cell']} | {r['corner']} | x{r['mult']} ({r['i_tail'] * 1e9:g} nA) | {sw} | "
                 f"{r['i_gate'] * 1e9:.2f} | {t(r['tpd_fo1'])} | {t(r['tpd_fo4'])} | "
                 f"{_toggle(r, 'fo1')} | {_toggle(r, 'fo4')} |")
    for c in STSCL_CELLS:
        if c not in laid:
            L.append(f"| {c} | - | - | not laid | not laid | not laid | not laid | not laid | not laid |")
    L.append("")
    return L
