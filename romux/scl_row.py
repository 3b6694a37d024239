"""The STSCL row ([spec: composite STSCL chain]): sclbias, c2scl, sclmux2, sclmux4, scl2c abutted in one
double-height row, and the chain they make.

Netlists are written from the cell list and the cells' records (cells/*/*.yaml), never from
layout:
- row_cdl(): the LVS reference of the abutted row: only the nets abutment makes (rails and bias
  tracks) are shared; every other pin is its own port I<k>_<pin> (the row is not routed).
- chain_spice(): the chain wired as a circuit: c2scl -> sclmux2 (A0) -> sclmux4 (A0) -> scl2c,
  biased by sclbias; the other inputs are ports the bench holds.

    python -m romux.scl_row [typ slow]    # the chain bench (ngspice), one deck per corner
"""
from __future__ import annotations

import sys

from . import cells as C
from .ngspice import corner, header, run_many, stscl_op, SimError
from .paths import BUILD

ROW = ["romux_sclbias", "romux_c2scl", "romux_sclmux2", "romux_sclmux4", "romux_scl2c"]
ABUT = ("power", "ground", "bias")          # pin kinds abutment joins along the row
CHAIN = ["romux_c2scl", "romux_sclmux2", "romux_sclmux4", "romux_scl2c"]


def _cells(names):
    return [C.get(n) for n in names]


def row_ports(names=ROW) -> list[tuple[str, str]]:
    """(top net, instance pin) of the row, in instance order: shared nets by pin name."""
    out = []
    for k, c in enumerate(_cells(names)):
        for p in c.pins:
            out.append((p if c.dirs[p] in ABUT else f"I{k}_{p}", p))
    return out


def row_cdl(names=ROW, top="romux_scl_row") -> str:
    """LVS reference subcircuit of the abutted row (append to build/cdl/romux.cdl)."""
    nets, lines = [], []
    for k, c in enumerate(_cells(names)):
        conn = [p if c.dirs[p] in ABUT else f"I{k}_{p}" for p in c.pins]
        nets += [n for n in conn if n not in nets]
        lines.append(f"X{k} {' '.join(conn)} {c.name}")
    return "\n".join([f".SUBCKT {top} {' '.join(nets)}"] + lines + [".ENDS", ""])


def _pair(c, base):
    return (f"{base}_P", f"{base}_N") if f"{base}_P" in c.pins else None


def chain_nets(names=CHAIN) -> tuple[list[tuple[C.Cell, dict]], list[str]]:
    """The chain's connections: sclbias first (IREF VSW SLEEP ports, the bias nets), then
    c2scl -> ... -> scl2c, each cell's first input pair on the previous differential output.
    Nets: IN, OUT, SLEEP, IREF, VSW, VDD, VSS, the bias pin names, n<k>_<pin> inside the chain and
    <family>_<pin> for every input not on the path (held). Returns ([(cell, {pin: net})], held)."""
    cs = _cells(names)
    if cs[0].kind != "c2scl" or cs[-1].kind != "scl2c":
        raise C.CellError(f"chain must run from a c2scl to an scl2c cell: {names}")
    bias = C.get("romux_sclbias")
    out = [(bias, {p: p for p in bias.pins})]      # its pins are the chain's nets by name
    held = []
    prev = None                                  # (P, N) nets of the last differential output
    for k, c in enumerate(cs):
        conn = {}
        first = next((b for b in ("A", "A0") if _pair(c, b) or b in c.pins), None)
        for p in c.pins:
            d = c.dirs[p]
            if d in ("power", "ground", "bias"):
                conn[p] = {"power": "VDD", "ground": "VSS"}.get(d, p)
            elif p == "SLEEP":
                conn[p] = "SLEEP"
            elif d == "output":
                conn[p] = "OUT" if k == len(cs) - 1 else f"n{k}_{p}"
            elif prev is None and p == first:
                conn[p] = "IN"
            elif prev is not None and p in (f"{first}_P", f"{first}_N"):
                conn[p] = prev[0] if p.endswith("_P") else prev[1]
            else:
                conn[p] = f"{c.family}_{p}"
                held.append(conn[p])
        out.append((c, conn))
        if "X_P" in c.pins:
            prev = (f"n{k}_X_P", f"n{k}_X_N")
    return out, held


def held_level(net: str) -> bool:
    """The level a held chain input sits at (True: the high side): selects pass A0 (S=0), the
    other data inputs at logical 1 -- the opposite of IN while it is 0, so a wrong selection
    shows; each _P high for 1, _N high for 0."""
    pin = net.split("_", 1)[1]
    one = not C.base(pin).startswith("S")
    return pin.endswith("_P") == one


def chain_spice(names=CHAIN, top="romux_scl_chain") -> tuple[str, list[str]]:
    """The chain as a subcircuit: ports IN OUT SLEEP IREF VSW VDD VSS and, for every input not
    on the path, <cell>_<pin>. Returns (text, the held input ports)."""
    cells, held = chain_nets(names)
    lines = [f"X{'B' if k == 0 else k - 1} {' '.join(conn[p] for p in c.pins)} {c.name}"
             for k, (c, conn) in enumerate(cells)]
    ports = ["IN", "OUT", "SLEEP", "IREF", "VSW", "VDD", "VSS"] + held
    return "\n".join([f".SUBCKT {top} {' '.join(ports)}"] + lines + [".ENDS", ""]), held


# bench timing (s): SLEEP falls (reference on) at T_WAKE; IN rises at T_UP, falls at T_DOWN
T_WAKE, T_UP, T_DOWN, T_STOP = 2e-6, 10e-6, 30e-6, 50e-6
SLEW = 100e-12


def chain_deck(cn: str) -> str:
    """The chain bench at corner cn: the chain woken from SLEEP at T_WAKE, IN up at T_UP and down
    at T_DOWN, every held input at its level (held_level); RES lines: OUT and the last STSCL
    stage's differential output at each probe time, and the wake-up time."""
    vdd, op = corner(cn)["vdd"], stscl_op()
    lo = vdd - op["v_sw"]
    sub, held = chain_spice()
    last = len(CHAIN) - 2                # the last STSCL stage (its output feeds scl2c)
    title = "STSCL chain " + " -> ".join(n.removeprefix("romux_") for n in CHAIN)
    lines = [header(cn, title, kit_cells=False), sub,
             f"VDD vdd 0 {vdd}",
             f"IREF vdd iref PWL(0 0 {T_WAKE} 0 {T_WAKE + 1e-9} {op['i_tail']})",
             f"VSW vsw 0 {lo}",
             f"VSL sl 0 PWL(0 {vdd} {T_WAKE} {vdd} {T_WAKE + SLEW} 0)",
             f"VIN in 0 PWL(0 0 {T_UP} 0 {T_UP + SLEW} {vdd} {T_DOWN} {vdd} {T_DOWN + SLEW} 0)"]
    for h in held:                      # held inputs at their level (held_level)
        lines.append(f"V{h} {h} 0 {vdd if held_level(h) else lo}")
    lines.append(f"XC in out sl iref vsw vdd 0 {' '.join(held)} romux_scl_chain")
    lines.append("Cout out 0 10f")
    probes = {"sleep": T_WAKE * 0.75, "awake0": T_UP * 0.95, "one": T_DOWN * 0.98, "zero": T_STOP * 0.98}
    ctrl = [f"tran 20n {T_STOP} 0 50n", f"let dd = v(xc.n{last}_x_p) - v(xc.n{last}_x_n)"]
    for k, t in probes.items():
        ctrl += [f"meas tran out_{k} find v(out) at={t}",
                 f"meas tran d_{k} find dd at={t}",
                 f"echo RES out:{k} $&out_{k}", f"echo RES d:{k} $&d_{k}"]
    ctrl += ["let wake = 0",            # stays 0 (no wake-up) when the measure finds no edge
             f"meas tran wake when dd={-0.8 * op['v_sw']} fall=1",
             f"let tw = wake - {T_WAKE}", "echo RES wake $&tw"]
    lines.append(".control\n" + "\n".join(ctrl) + "\necho RES DONE 1\n.endc\n.end\n")
    return "\n".join(lines)


def chain_run(decks: dict, name: str = "scl_chain") -> dict:
    """Run chain bench decks {corner: deck text} in ngspice, one session each in
    build/sim/<name>_<corner>; returns {corner: measured dict (RES lines) or SimError}."""
    out = run_many({f"{name}_{cn}": deck for cn, deck in decks.items()})
    return {cn: out[f"{name}_{cn}"] for cn in decks}


def chain_results(corners=("typ", "slow")) -> dict:
    """The chain bench (chain_deck) at each corner: {corner: measured dict or SimError}."""
    return chain_run({cn: chain_deck(cn) for cn in corners})


def chain_verdict(cn: str, r: dict) -> list[str]:
    """What the chain bench got wrong at corner cn (empty: the bit passed, woke and settled)."""
    vdd, vsw = corner(cn)["vdd"], stscl_op()["v_sw"]
    bad = []
    # levels as the truth tables judge them: CMOS within 10 % of a rail [spec: bar CMOS levels],
    # the STSCL pair at least 0.8 V_SW apart [spec: bar STSCL swing every corner]
    if not r.get("out:sleep", 1) < 0.1 * vdd:
        bad.append(f"OUT not 0 while asleep ({r.get('out:sleep')})")
    if not r.get("d:awake0", 0) <= -0.8 * vsw:
        bad.append(f"{CHAIN[-2].removeprefix('romux_')} not settled to 0 after waking ({r.get('d:awake0')} V)")
    if not r.get("out:awake0", 1) < 0.1 * vdd:
        bad.append(f"OUT not 0 after waking ({r.get('out:awake0')})")
    if not r.get("out:one", 0) > 0.9 * vdd:
        bad.append(f"OUT did not follow IN to 1 ({r.get('out:one')})")
    if not r.get("out:zero", 1) < 0.1 * vdd:
        bad.append(f"OUT did not return to 0 ({r.get('out:zero')})")
    if not 0 < r.get("wake", -1) < T_UP - T_WAKE:
        bad.append(f"no wake-up before IN rises ({r.get('wake')})")
    return bad


def main(argv=None) -> int:
    argv = argv if argv is not None else sys.argv[1:]
    for cn, r in chain_results(tuple(argv) or ("typ", "slow")).items():
        if isinstance(r, Exception):
            raise r
        print(cn, {k: v for k, v in r.items() if k != "DONE"})
    return 0


if __name__ == "__main__":
    sys.exit(main())


# ---------------------------------------------------------------- layout of the row
ROW_TOPS = ("romux_scl_row", "romux_scl_row_mx", "romux_scl_row_fill")
FILL = "romux_fill_scl_2"
ROW_DIR = BUILD / "scl_row"


def shared_nets(names=ROW) -> list[str]:
    return sorted({p for c in _cells(names) for p in c.pins if c.dirs[p] in ABUT})


def build_row(names=ROW, fill=FILL, out_dir=ROW_DIR):
    """Row GDS (three top cells, layout/scl_row.rb) and its LVS reference romux.cdl + row.
    A cell that no generator lays is refused by name."""
    from . import layout as L
    missing = [n for n in list(names) + [fill] if n not in L.laid_cells()]
    if missing:
        raise L.ChainError(f"the STSCL row needs cells that are not laid: {', '.join(missing)}")
    lib = L.build_once()
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / "row.gds"
    L.klayout("scl_row.rb", lib=lib, out=gds, cells=",".join(names), fill=fill,
              shared=",".join(shared_nets(names)))
    cdl = out_dir / "row.cdl"
    cdl.write_text(L.CDL.read_text() + "\n" + "".join(row_cdl(names, t) for t in ROW_TOPS))
    return gds, cdl


def row_lvs(gds, cdl, top, run_dir) -> dict:
    from . import layout as L
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.log"):
        old.unlink()
    import subprocess
    p = subprocess.run([L.KIT_PY, str(L.RUN_LVS), f"--layout={gds}", f"--netlist={cdl}",
                        f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"],
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run_dir / "run.log").write_text(log)
    return {"match": "Congratulations! Netlists match" in log and "Netlists don't match" not in log,
            "log": str(run_dir / "run.log")}
