"""Composite rivals measured as used: tri-state drivers sharing one node with a keeper.

They are bench-level subcircuits, not library cells (bench_kitmux8 is the kit's 8:1, two
sg13g2_mux4_1 and a sg13g2_mux2_1, measured beside romux_tgmux8): two romux_tbufn_1 (or tinvn_1) on a
shared node Z with romux_keeper_1 form a mux2. The enables are decoded from S by a bench
inverter (a minimum sg13_lv inverter), counted with the composite.
"""
import dataclasses

from .cells import Cell, Device, subckt

# the bench inverter that decodes S into the two enables
_INV = (Device("MNS", "nmos", "sb", "S", "VSS", "VSS", 0.5, 0.13, 1, "select decode"),
        Device("MPS", "pmos", "sb", "S", "VDD", "VDD", 0.75, 0.13, 1, "select decode"))


def _composite(name, driver, out_fn):
    pins = ("A0", "A1", "S", "Z", "VDD", "VSS")
    dirs = {"A0": "input", "A1": "input", "S": "input", "Z": "output", "VDD": "power", "VSS": "ground"}
    cell = Cell(name, name, "logic", None, pins, dirs, {"Z": out_fn}, None, _INV,
                parts=(driver, driver, "romux_keeper_1"))
    text = subckt(cell, "spice").replace(".ENDS", f"XD0 A0 S Z VDD VSS {driver}\n"
                                         f"XD1 A1 sb Z VDD VSS {driver}\n"
                                         "XK Z VDD VSS romux_keeper_1\n.ENDS")
    return dataclasses.replace(cell, bench_text=text)


def _kit_mux8():
    """The kit's 8:1: two sg13g2_mux4_1 on A0..A3 and A4..A7 (S0 S1) into a sg13g2_mux2_1 (S2)."""
    pins = tuple(f"A{i}" for i in range(8)) + ("S0", "S1", "S2", "X", "VDD", "VSS")
    dirs = {p: "input" for p in pins[:11]} | {"X": "output", "VDD": "power", "VSS": "ground"}
    name = "bench_kitmux8"
    cell = Cell(name, name, "logic", None, pins, dirs,
                {"X": "[A0, A1, A2, A3, A4, A5, A6, A7][4*S2 + 2*S1 + S0]"}, None, (),
                parts=("sg13g2_mux4_1", "sg13g2_mux4_1", "sg13g2_mux2_1"))
    text = (f".SUBCKT {name} {' '.join(pins)}\n"
            "XL m03 A0 A1 A2 A3 S0 S1 VDD VSS sg13g2_mux4_1\n"
            "XH m47 A4 A5 A6 A7 S0 S1 VDD VSS sg13g2_mux4_1\n"
            "XO X m03 m47 S2 VDD VSS sg13g2_mux2_1\n.ENDS\n")
    return dataclasses.replace(cell, bench_text=text)


COMPOSITES = {
    c.name: c for c in (
        _composite("bench_tbufmux2", "romux_tbufn_1", "A1 if S else A0"),
        _composite("bench_tinvmux2", "romux_tinvn_1", "1 - (A1 if S else A0)"),
        # _kit_mux8() joins when romux_tgmux8 does (cells/tgmux8/tgmux8.yaml.wip): its 2048
        # states need the chunked truth decks and a leakage run not yet proven within the timeouts
    )
}
