"""Delay and wake-up benches (typ unless asked), one ngspice session per bench kind.

- delay: every CMOS rival switches its data input (A0 or A; select fixed to pass it) with a
  LOAD_F load and an INPUT_SLEW 0-100% ramp; tpd is the mean of the two edges at 50% VDD.
  STSCL: romux_sclmux2 with romux_sclbias, differential A0 step, same load on each output,
  tpd at the differential zero crossing.
- wake-up: STSCL, from SLEEP falling (reference current switched on at the same instant) to
  |X_P-X_N| >= 80% V_SW with the right sign, bias cell and one gate together; tri-state,
  from TE_B falling to the output within 10% of its new rail, the bus held at the opposite
  level by romux_keeper_1 before; a power-gated driver (a SLEEP pin: romux_pgtbufn) from SLEEP
  falling with TE_B already low, the same way; static CMOS cells have no standby state to
  leave: zero.
  Charge is the integral of the VDD current (including the reference) over that interval.
"""
from __future__ import annotations

from functools import lru_cache

from . import cells as C
from . import simcache
from .composites import COMPOSITES
from .ngspice import header, run_many, corner, stscl_op, SimError
from .paths import BUILD

LOAD_F = 10e-15
INPUT_SLEW = 100e-12
TRI = ("romux_tbufn_1", "romux_tbufn_2", "romux_tinvn_1", "romux_tinvn_2", "sg13g2_ebufn_2",
       "romux_pgtbufn_1", "romux_pgtbufn_2")


def delay_cells():
    lib = C.library()
    return [c for c in lib.values() if c.kind in ("logic", "tristate")] + list(COMPOSITES.values())


def _data_pin(c):
    return "A0" if "A0" in c.inputs else "A"


def cmos_delay_deck(cn, cells=None):
    """The CMOS delay deck for `cells` (delay_cells() by default; a cell with bench_text brings
    its own subcircuit, as the composites do)."""
    cells = delay_cells() if cells is None else list(cells)
    vdd = corner(cn)["vdd"]
    t1, t2 = 1e-9, 3e-9
    ramp = (f"PWL(0 0 {t1} 0 {t1 + INPUT_SLEW} {vdd} {t2} {vdd} {t2 + INPUT_SLEW} 0)")
    lines = [header(cn, "CMOS delay")] + [c.bench_text for c in cells if c.bench_text]
    lines += [f"VDD VDD 0 {vdd}", f"VIN in 0 {ramp}"]
    ctrl = [f"tran 2p 5n"]
    for i, c in enumerate(cells):
        dp = _data_pin(c)
        conn = []
        for p in c.pins:
            d = c.dirs[p]
            conn.append("VDD" if d == "power" else "0" if d == "ground" else
                        "in" if p == dp else f"o{i}" if d == "output" else "0")
        lines.append(f"X{i} {' '.join(conn)} {c.name}")
        lines.append(f"C{i} o{i} 0 {LOAD_F}")
        for e in (1, 2):
            ctrl.append(f"meas tran d{i}_{e} trig v(in) val={vdd / 2} cross={e} targ v(o{i}) val={vdd / 2} cross={e}")
        ctrl.append(f"let a = (d{i}_1 + d{i}_2) / 2")
        ctrl.append(f"echo RES delay:{c.name} $&a")
    lines.append(".control\n" + "\n".join(ctrl) + "\necho RES DONE 1\n.endc\n.end\n")
    return "\n".join(lines)


def stscl_deck(cn):
    """sclmux2 delay (driving LOAD_F per output) and the wake-up of bias cell + gate."""
    vdd, op = corner(cn)["vdd"], stscl_op()
    lo = vdd - op["v_sw"]
    itail = op["i_tail"]
    tw = 5e-6                       # SLEEP falls here
    tstop = 2e-3
    t1 = 1e-3                       # delay bench: A0 steps here
    lines = [header(cn, "STSCL delay and wake-up", kit_cells=False), f"VDD vdd 0 {vdd}",
             # delay part: awake from the start
             f"IREF vdd iref {itail}", f"VSW vsw 0 {lo}", "VSL sl 0 0",
             "XB iref vsw sl bn1 bn2 bp vdd 0 romux_sclbias",
             f"VA0P a0p 0 PWL(0 {lo} {t1} {lo} {t1 + INPUT_SLEW} {vdd})",
             f"VA0N a0n 0 PWL(0 {vdd} {t1} {vdd} {t1 + INPUT_SLEW} {lo})",
             f"VHI hi 0 {vdd}", f"VLO lo 0 {lo}",
             "XD a0p a0n lo hi lo hi xp xn bn1 bn2 bp vdd 0 romux_sclmux2",
             f"CP xp 0 {LOAD_F}", f"CN xn 0 {LOAD_F}"]
    thr = 0.8 * op["v_sw"]
    ctrl = [f"tran 100n {tstop} 0 200n",
            "let din = v(a0p) - v(a0n)", "let dout = v(xp) - v(xn)",
            "meas tran dd trig din val=0 cross=1 targ dout val=0 cross=1",
            "echo RES delay:romux_sclmux2 $&dd"]
    # wake-up: a bias cell and one gate on their own supply, so the charge is theirs alone;
    # every select and data input at 1, so X = 1 for both muxes
    for c in (c for c in C.library().values() if c.kind == "stscl"):
        g = c.name
        ins = " ".join("hi" if p.endswith("_P") else "lo" for p in c.inputs)
        lines += [f"VDD_{g} d_{g} 0 {vdd}",
                  f"IREF_{g} d_{g} r_{g} PWL(0 0 {tw} 0 {tw + 1e-9} {itail})",
                  f"XB_{g} r_{g} vsw s_{g} n1_{g} n2_{g} p_{g} d_{g} 0 romux_sclbias",
                  f"VSL_{g} s_{g} 0 PWL(0 {vdd} {tw} {vdd} {tw + INPUT_SLEW} 0)",
                  f"X_{g} {ins} xp_{g} xn_{g} n1_{g} n2_{g} p_{g} d_{g} 0 {g}",
                  f"CP_{g} xp_{g} 0 {LOAD_F}", f"CN_{g} xn_{g} 0 {LOAD_F}"]
        ctrl += [f"let dw = v(xp_{g}) - v(xn_{g})",
                 f"meas tran tw when dw={thr} rise=1",
                 f"let wake = tw - {tw}", f"echo RES wake_t:{g} $&wake",
                 f"meas tran qw integ i(VDD_{g}) from={tw} to=$&tw",
                 "let q = -qw", f"echo RES wake_q:{g} $&q"]
    lines.append(".control\n" + "\n".join(ctrl) + "\necho RES DONE 1\n.endc\n.end\n")
    return "\n".join(lines)


def tri_wake_deck(cn):
    """Each tri-state cell: bus held low by a keeper, driver disabled with A=1 (or A=0 for
    inverting cells), TE_B falls at tw; time and VDD charge until the bus is within 10%."""
    vdd = corner(cn)["vdd"]
    tw = 1e-9
    lines = [header(cn, "tri-state wake-up"), f"VTE te 0 PWL(0 {vdd} {tw} {vdd} {tw + INPUT_SLEW} 0)"]
    ctrl = ["tran 2p 8n"]
    for i, name in enumerate(TRI):
        c = C.get(name)
        inv = "not" in c.function[c.outputs[0]]
        a = "0" if inv else f"h{i}"
        lines += [f"V{i} d{i} 0 {vdd}", f"VH{i} h{i} 0 {vdd}", f"VK{i} k{i} 0 {vdd}"]
        conn = []
        for p in c.pins:
            d = c.dirs[p]
            gated = "SLEEP" in c.inputs      # wakes on SLEEP (the same falling edge), TE_B low
            conn.append(f"d{i}" if d == "power" else "0" if d == "ground" else
                        ("0" if gated else "te") if p == "TE_B" else "te" if p == "SLEEP" else
                        a if p == "A" else f"z{i}")
        lines.append(f"X{i} {' '.join(conn)} {c.name}")
        lines.append(f"XK{i} z{i} k{i} 0 romux_keeper_1")
        lines.append(f"C{i} z{i} 0 {LOAD_F}")
        lines.append(f".ic v(z{i})=0")
        ctrl += [f"meas tran t{i} when v(z{i})={0.9 * vdd} rise=1",
                 f"let w = t{i} - {tw}", f"echo RES wake_t:{name} $&w",
                 f"meas tran q{i} integ i(V{i}) from={tw} to=t{i}",
                 f"let q = -q{i}", f"echo RES wake_q:{name} $&q"]
    lines.append(".control\n" + "\n".join(ctrl) + "\necho RES DONE 1\n.endc\n.end\n")
    return "\n".join(lines)


@lru_cache(maxsize=None)
def results(cn: str = "typ") -> dict:
    """Delay and wake-up at one corner, computed once for its inputs (decks, netlists, code)
    and shared through build/dynamic/<corner>.json."""
    decks = {f"delay_cmos_{cn}": cmos_delay_deck(cn), f"stscl_dyn_{cn}": stscl_deck(cn),
             f"tri_wake_{cn}": tri_wake_deck(cn)}

    def compute():
        runs = run_many(decks)
        out = {"corner": cn, "load_f": LOAD_F, "input_slew": INPUT_SLEW, "vdd": corner(cn)["vdd"],
               "delay": {}, "wake_t": {}, "wake_q": {}, "bench": {}}
        for name, r in runs.items():
            if isinstance(r, SimError):
                raise r
            for k, v in r.items():
                if ":" in k:
                    kind, cell = k.split(":", 1)
                    out.setdefault(kind, {})[cell] = v
                    out["bench"][f"{kind}:{cell}"] = name
        return out
    k = simcache.key(texts=list(decks.values()), code=("dynamic.py",), extra=corner(cn))
    return simcache.cached(BUILD / "dynamic" / f"{cn}.json", k, compute)


if __name__ == "__main__":
    import pprint
    pprint.pprint(results("typ"))
