"""The STSCL measured table: swing, tail current, FO1/FO4 delay and maximum toggle rate of each
STSCL cell at a corner and a tail current. romux/postlayout.py runs it on the extracted netlists
(ROMUX_NETLIST, the bias cell extracted too); the decks are the same on the schematic netlist.

Rounds of parallel ngspice sessions (romux.ngspice.run_many), one deck per (cell, corner,
I_tail) in each:

1. delay: one rising and one falling input edge, far enough apart for every node to settle
   (checked). The gate under test drives one load (FO1) or four (FO4), each on its own copy of
   the gate; the FO1 copy has its own supply, whose settled current is the tail current.
2. toggle: square-wave bursts at frequencies set from round 1's FO1 delay of the same row,
   `toggle_octaves` around 1/(2 t_pd FO1) in `toggle_per_octave` steps (tech/stscl.yaml
   measured:), ideal full-swing drive. The maximum toggle rate is where the swing a burst's
   output reaches falls through `toggle_frac` of the settled swing of round 1 (fmax() says
   how); outside the sweep it is a bound, so stated.
3. refine (CMOS output only, which swings rail to rail or not at all): bursts that split the
   bracketing step into `toggle_refine`.

Cells (every STSCL cell of the library), inputs and loads:
- the muxes (kind stscl: sclmux2, sclmux4, sclmux8): the A0 data path, every select at 0,
  driven by an sclmux2 (the shaper, a real STSCL edge).
- romux_c2scl: CMOS input A, driven by sg13g2_mux2_1 (a real CMOS edge).
- romux_scl2c: STSCL input A, driven by an sclmux2; CMOS output X.
STSCL outputs drive sclmux2 A0 data inputs (S = 0); scl2c's CMOS output drives sg13g2_mux2_1
A0 inputs (S = 0). Delay: the mean of rise and fall, from the input's 50 % (the differential
crossing, or VDD/2 for c2scl's A) to the output's (differential crossing, or VDD/2 for scl2c's
X). Swing: STSCL output single-ended, half the settled differential high - low; scl2c the
settled CMOS high - low of X. Tail current: the FO1 gate's own settled supply current, mean of
both states; for scl2c with A = 1 only (with A = 0 its output mirror carries a copy of the
tail as well, so its supply draws twice the tail).
"""
from __future__ import annotations

import numpy as np

from .common import *  # noqa: F401,F403
from .common import _crossings
from .speed import fo4_guess

CELLS = stscl_cells()
CMOS_IN, CMOS_OUT = {"romux_c2scl"}, {"romux_scl2c"}
SCL_LOAD, CMOS_LOAD = "romux_sclmux2", "sg13g2_mux2_1"


def _selects(c):
    return sorted((p for p in c.logical(c.inputs) if p.startswith("S") and p != "SLEEP"), reverse=True)


def path(cell):
    """The measured path of a cell, as the table states it."""
    c = C.get(cell)
    return f"A0 ({' = '.join(_selects(c))} = 0)" if c.kind == "stscl" else "A"
# delay round: a first guess of the FO4 delay (speed.fo4_guess) sets the time scale;
# the edges sit GAP guesses apart; maximum time step the gap / STEPS_PER_GAP, the truncation-error
# control refines the edges. Settling is checked, never assumed: a row whose output still moves
# is run again with the gap doubled, up to SETTLE_TRIES runs.
GAP, STEPS_PER_GAP, SETTLE_TRIES = 60, 100, 4
SETTLE_TOL = 0.01      # [spec: study STSCL measured table] settled: the output moves less than this fraction of its swing in the gap's last fifth
BURST_PERIODS = 3      # periods per burst; peak-to-peak over its second half


class MeasureError(RuntimeError):
    pass


class Unsettled(MeasureError):
    pass


def settings():
    return op()["measured"]


def _x(cell, name, nets):
    return f"X{name} " + " ".join(nets[p] for p in C.get(cell).pins) + f" {cell}"


def _dut(cell, name, a, y, vdd):
    """The gate under test: a is its input (a pair, or a CMOS node for c2scl), y its output."""
    zero = pair("zero")
    nets = {"VBN1": "VBN1", "VBN2": "VBN2", "VBP": "VBP", "VDD": vdd, "VSS": "0"}
    c = C.get(cell) if cell in CELLS else None
    if c is not None and c.kind == "stscl":            # a mux: the A0 path, every other input 0
        nets.update({"A0_P": a[0], "A0_N": a[1], "X_P": y[0], "X_N": y[1]})
        for p in c.logical(c.inputs):
            if p != "A0":
                nets.update({f"{p}_P": zero[0], f"{p}_N": zero[1]})
    elif cell == "romux_c2scl":
        nets.update({"A": a, "X_P": y[0], "X_N": y[1]})
    elif cell == "romux_scl2c":
        nets.update({"A_P": a[0], "A_N": a[1], "SLEEP": "sleep", "X": y})
    else:
        raise MeasureError(f"no measured bench for {cell!r} (cells: {', '.join(CELLS)})")
    return _x(cell, name, nets)


def _cmos_gate(name, a, x):
    return _x(CMOS_LOAD, name, {"A0": a, "A1": "0", "S": "0", "X": x, "VDD": "VDD", "VSS": "0"})


def _stage(cell, tag, a, n_load, vdd, supply="VDD"):
    """Gate under test (input a) and its n_load loads: (lines, output signal, its zero level)."""
    zero = pair("zero")
    if cell in CMOS_OUT:
        y = f"{tag}y"
        L = [_dut(cell, tag, a, y, supply)] + [_cmos_gate(f"{tag}L{k}", y, f"{tag}z{k}") for k in range(n_load)]
        return L, f"v({y})-{vdd / 2}"
    y = pair(f"{tag}y")
    L = [_dut(cell, tag, a, y, supply)] + [mux2(f"{tag}L{k}", y, zero, zero, pair(f"{tag}z{k}"))
                                           for k in range(n_load)]
    return L, f"v({y[0]})-v({y[1]})"


def _head(cell, cn, itail, what):
    lib, vdd, temp = named(cn)
    L = [hdr(lib, vdd, temp, f"{cell} {what} at {itail:.3g} A", kit_cells=True), f"VDD VDD 0 {vdd}",
         "VSL sleep 0 0"] + bias_lines(vdd, itail) + static("zero", 0, vdd)
    return L, vdd


def delay_deck(cell, cn, itail, stretch=1):
    """Round 1: the input steps up at t1 and down at t2, GAP x stretch time scales apart;
    returns (deck, meta)."""
    L, vdd = _head(cell, cn, itail, "delay")
    vsw = op()["v_sw"]
    gap = GAP * stretch * fo4_guess(itail)
    t1, t2, tend = gap / 4, gap / 4 + gap, gap / 4 + 2 * gap
    e = gap / 1000                                  # ideal source edge, before the shaper
    lo, hi = (0, vdd) if cell in CMOS_IN else (-vsw, vsw)
    L += [f"VR r 0 PWL(0 {lo} {t1} {lo} {t1 + e} {hi} {t2} {hi} {t2 + e} {lo})"]
    if cell in CMOS_IN:
        L += [_cmos_gate("SH", "r", "a")]          # shaper: a real CMOS edge
        a, da = "a", f"v(a)-{vdd / 2}"
    else:
        L += driven("in", "r", vdd) + [mux2("SH", pair("in"), pair("zero"), pair("zero"), pair("a"))]
        a, da = pair("a"), "v(ap)-v(an)"
    L += ["VD1 VDD vd1 0"]                          # the FO1 gate's own supply
    s1, y1 = _stage(cell, "D1", a, 1, vdd, "vd1")
    s4, y4 = _stage(cell, "D4", a, 4, vdd)
    L += s1 + s4
    L += [".options reltol=1e-3",   # transient accuracy is set by the time-step control
          ".control", f"tran {gap / STEPS_PER_GAP / 4:.4e} {tend:.4e} 0 {gap / STEPS_PER_GAP:.4e}",
          f"let da = {da}", f"let y1 = {y1}", f"let y4 = {y4}", "let ig = i(VD1)",
          "wrdata dly.txt da y1 y4 ig", "echo RES DONE 1", ".endc", ".end"]
    return "\n".join(L) + "\n", {"t1": t1, "t2": t2, "tend": tend, "gap": gap}


def _level(t, y, a, b):
    """Mean of y over the samples in [a, b], trapezoidal: the alternating error of the
    trapezoidal method in a source's current (each step's mean is right) cancels."""
    m = (t >= a) & (t <= b)
    if m.sum() < 3:
        raise MeasureError(f"fewer than 3 time points in [{a:.4g}, {b:.4g}] s")
    return float(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))


def delay_result(cell, cn, itail, name, meta):
    t, (da, y1, y4, ig) = read_wr(name, "dly.txt")
    t1, t2, tend, gap = meta["t1"], meta["t2"], meta["tend"], meta["gap"]
    w = gap / 10                                    # settled windows: the last tenth before an edge
    out = {"cell": cell, "corner": cn, "i_tail": itail, "path": path(cell)}
    for tag, y in (("fo1", y1), ("fo4", y4)):
        lo, hi = _level(t, y, t1 - w, t1), _level(t, y, t2 - w, t2)
        full = hi - lo
        for end in (t2, tend):
            moved = abs(np.interp(end, t, y) - np.interp(end - gap / 5, t, y))
            if not full > 0 or moved > SETTLE_TOL * full:
                raise Unsettled(
                    f"{cell} {cn} I_tail {itail:.3g} A {tag}: output not settled before "
                    f"t = {end:.3g} s (moved {moved * 1e3:.2f} mV of a {full * 1e3:.1f} mV swing in "
                    f"the last {gap / 5:.3g} s; deck build/sim/{name}/deck.sp)")
            out[f"settle_{tag}"] = max(out.get(f"settle_{tag}", 0), moved / full)
        dr = _crossings(t, y, t1, True) - _crossings(t, da, t1, True)
        df = _crossings(t, y, t2, False) - _crossings(t, da, t2, False)
        if not (dr > 0 and df > 0):
            raise MeasureError(f"{cell} {cn} I_tail {itail:.3g} A {tag}: no output edge after "
                               f"each input edge (rise {dr!r} s, fall {df!r} s; build/sim/{name})")
        out[f"tpd_{tag}"] = (dr + df) / 2
        out[f"full_{tag}"] = full                  # settled peak-to-peak of the signal
    out["swing"] = out["full_fo1"] if cell in CMOS_OUT else out["full_fo1"] / 2
    i_lo, i_hi = _level(t, ig, t1 - w, t1), _level(t, ig, t2 - w, t2)
    out["i_gate_states"] = (i_lo, i_hi)
    out["i_gate"] = i_hi if cell in CMOS_OUT else (i_lo + i_hi) / 2
    return out


def burst_freqs(tpd_fo1):
    s = settings()
    a, b = s["toggle_octaves"]
    n = s["toggle_per_octave"]
    return [float(x) for x in 0.5 / tpd_fo1 * 2.0 ** (np.arange(a * n, b * n + 1) / n)]


def toggle_deck(cell, cn, itail, freqs):
    """Round 2: square-wave bursts at freqs (ascending), BURST_PERIODS periods each."""
    L, vdd = _head(cell, cn, itail, "toggle")
    vsw = op()["v_sw"]
    lo, hi = (0, vdd) if cell in CMOS_IN else (-vsw, vsw)
    pts, bursts = bursts_pwl(freqs, lo, hi, BURST_PERIODS)
    tcur = bursts[-1][2]
    L += ["VT t 0 PWL(" + " ".join(f"{x:.6e} {v}" for x, v in pts) + ")"]
    if cell in CMOS_IN:
        a = "t"
    else:
        L += driven("tin", "t", vdd)
        a = pair("tin")
    s1, y1 = _stage(cell, "T1", a, 1, vdd)
    s4, y4 = _stage(cell, "T4", a, 4, vdd)
    L += s1 + s4
    # maximum step: a quarter of the fastest burst's half period (the whole half period gave
    # the same swings within 0.1 % on sclmux2 at typ x10, 1.5x faster, but stopped scl2c at
    # typ x10 with "timestep too small" at the bias cell's IREF node)
    step = 0.5 / freqs[-1] / 4
    L += [".options reltol=1e-3", ".control", f"tran {step / 4:.4e} {tcur:.4e} 0 {step:.4e}",
          f"let e1 = {y1}", f"let e4 = {y4}", "wrdata tgl.txt e1 e4", "echo RES DONE 1", ".endc", ".end"]
    return "\n".join(L) + "\n", {"bursts": bursts}


def fmax(curve, bar, cmos):
    """Maximum toggle rate from curve = [(f, fraction of the settled swing reached), ...]:
    {"f", "lo", "hi", "bound"}. lo/hi: the last burst (ascending) that reaches bar and the next,
    which does not; f: the STSCL output's fraction interpolated in log f between them to bar, the
    CMOS output's lo (it swings rail to rail or not at all). bound: "" when bracketed, else
    "below" (the slowest burst fails: f is that burst) or "above" (every burst passes: f is
    the fastest)."""
    curve = sorted(curve)
    ok = [a >= bar for _, a in curve]
    if not ok[0]:
        return {"f": curve[0][0], "lo": None, "hi": curve[0][0], "bound": "below"}
    if all(ok):
        return {"f": curve[-1][0], "lo": curve[-1][0], "hi": None, "bound": "above"}
    k = ok.index(False)
    (f0, a0), (f1, a1) = curve[k - 1], curve[k]
    f = f0 if cmos else f0 * (f1 / f0) ** ((a0 - bar) / (a0 - a1))
    return {"f": f, "lo": f0, "hi": f1, "bound": ""}


def _reached(t, y, burst, cmos):
    """Peak-to-peak of a burst's output over its second half. STSCL output: the level reached at
    the end of each half period (just before the next input edge, so the edge's feedthrough
    kick is not counted), lowest high minus highest low. CMOS output: max - min (it swings rail
    to rail or not at all)."""
    f, t0, t1 = burst
    if cmos:
        m = (t > t0 + 0.5 * (t1 - t0)) & (t <= t1)
        return float(y[m].max() - y[m].min())
    hp = 0.5 / f
    ends = [(j, float(np.interp(t0 + j * hp, t, y))) for j in range(BURST_PERIODS + 1, 2 * BURST_PERIODS + 1)]
    return min(v for j, v in ends if j % 2) - max(v for j, v in ends if not j % 2)


def toggle_result(row, name, meta):
    """Add the bursts of one toggle run to row's curves and (re)compute its maximum toggle rates."""
    t, (e1, e4) = read_wr(name, "tgl.txt")
    bar = settings()["toggle_frac"]
    cmos = row["cell"] in CMOS_OUT
    for tag, y in (("fo1", e1), ("fo4", e4)):
        curve = row.setdefault(f"toggle_{tag}", [])
        curve += [(b[0], _reached(t, y, b, cmos) / row[f"full_{tag}"]) for b in meta["bursts"]]
        curve.sort()
        r = fmax(curve, bar, cmos)
        row.update({f"fmax_{tag}": r["f"], f"fmax_{tag}_lo": r["lo"], f"fmax_{tag}_hi": r["hi"],
                    f"fmax_{tag}_bound": r["bound"]})
    return row


def refine_freqs(row):
    """Round 3, CMOS output only: the bursts splitting its bracketing step(s) into
    toggle_refine steps; [] when a bound is left (nothing to split)."""
    n = settings()["toggle_refine"]
    if row["cell"] not in CMOS_OUT or any(row[f"fmax_{t}_bound"] for t in ("fo1", "fo4")):
        return []
    out = set()
    for t in ("fo1", "fo4"):
        lo, hi = row[f"fmax_{t}_lo"], row[f"fmax_{t}_hi"]
        out |= {lo * (hi / lo) ** (k / n) for k in range(1, n)}
    return sorted(out)


def measure(corners=("typ", "slow"), mults=None, cells=CELLS, tag="scl"):
    """Every (cell, corner, I_tail multiple) row, both rounds; I_tail = op i_tail x mult."""
    mults = settings()["itail_mult"] if mults is None else mults
    cases = {f"{tag}_{c.removeprefix('romux_')}_{cn}_x{m}": (c, cn, op()["i_tail"] * m, m)
             for c in cells for cn in corners for m in mults}
    metas, rows, stretch, todo = {}, {}, dict.fromkeys(cases, 1), list(cases)
    for _ in range(SETTLE_TRIES):
        jobs = {}
        for n in todo:
            c, cn, it, m = cases[n]
            jobs[n + "_dly"], metas[n] = delay_deck(c, cn, it, stretch[n])
        check(run_many(jobs))
        late = []
        for n in todo:
            c, cn, it, m = cases[n]
            try:
                rows[n] = delay_result(c, cn, it, n + "_dly", metas[n])
            except Unsettled as e:
                late.append(n)
                err = e
                stretch[n] *= 2
            else:
                rows[n].update(mult=m, stretch=stretch[n])
        todo = late
        if not todo:
            break
    else:
        raise MeasureError(f"{err} -- still after {SETTLE_TRIES} runs, the gap doubled each time")
    jobs = {}
    for n, (c, cn, it, m) in cases.items():
        jobs[n + "_tgl"], metas[n] = toggle_deck(c, cn, it, burst_freqs(rows[n]["tpd_fo1"]))
    check(run_many(jobs))
    for n in cases:
        toggle_result(rows[n], n + "_tgl", metas[n])
    jobs = {}
    for n, (c, cn, it, m) in cases.items():
        if fr := refine_freqs(rows[n]):
            jobs[n + "_fine"], metas[n] = toggle_deck(c, cn, it, fr)
    check(run_many(jobs))
    for n in cases:
        if n + "_fine" in jobs:
            toggle_result(rows[n], n + "_fine", metas[n])
    return [rows[n] for n in cases]
