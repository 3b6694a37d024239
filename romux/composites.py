"""Composite rivals measured as used: tri-state drivers sharing one node with a keeper.

They are bench-level subcircuits, not library cells: two romux_tbufn_1 (or tinvn_1) on a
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


COMPOSITES = {
    c.name: c for c in (
        _composite("bench_tbufmux2", "romux_tbufn_1", "A1 if S else A0"),
        _composite("bench_tinvmux2", "romux_tinvn_1", "1 - (A1 if S else A0)"),
    )
}
