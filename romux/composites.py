"""Composite rivals measured as used: tri-state drivers sharing one node with a keeper.

They are bench-level subcircuits, not library cells: two romux_tbufn_1 (or tinvn_1) on a
shared node Z with romux_keeper_1 form a mux2. The enables are decoded from S by a bench
inverter (a minimum sg13_lv inverter), counted with the composite.
"""
from .cells import Cell

_INV = ("XMNS sb S VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1\n"
        "XMPS sb S VDD VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1\n")


def _composite(name, driver, out_fn):
    text = (f".SUBCKT {name} A0 A1 S Z VDD VSS\n{_INV}"
            f"XD0 A0 S Z VDD VSS {driver}\n"
            f"XD1 A1 sb Z VDD VSS {driver}\n"
            f"XK Z VDD VSS romux_keeper_1\n.ENDS\n")
    pins = ("A0", "A1", "S", "Z", "VDD", "VSS")
    dirs = {"A0": "input", "A1": "input", "S": "input", "Z": "output", "VDD": "power", "VSS": "ground"}
    return Cell(name, name, "logic", None, pins, dirs, {"Z": out_fn}, None, (), kit=False,
                bench_text=text)


COMPOSITES = {
    c.name: c for c in (
        _composite("bench_tbufmux2", "romux_tbufn_1", "A1 if S else A0"),
        _composite("bench_tinvmux2", "romux_tinvn_1", "1 - (A1 if S else A0)"),
    )
}
