"""Cell metadata: one YAML record per family (cells/<family>/<family>.yaml).

From it come the CDL (for LVS), the ngspice netlist (for every bench), and the pin and
function views the benches use. Sizes come from the family's table, each with its reason.
"""
from __future__ import annotations

import dataclasses
from functools import lru_cache
from pathlib import Path

import yaml

from .paths import CELLS, KIT_SPICE, BUILD

MOS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
KIT_CELLS = {
    # kit cell -> (kind, pins in subckt order, function, enable)
    "sg13g2_mux2_1": ("logic", ["X", "A0", "A1", "S", "VDD", "VSS"], {"X": "A1 if S else A0"}, None),
    "sg13g2_mux4_1": ("logic", ["X", "A0", "A1", "A2", "A3", "S0", "S1", "VDD", "VSS"],
                      {"X": "[A0, A1, A2, A3][2*S1 + S0]"}, None),
    "sg13g2_ebufn_2": ("tristate", ["Z", "A", "TE_B", "VDD", "VSS"], {"Z": "A"}, "not TE_B"),
}


class CellError(KeyError):
    """A cell or pin that the library does not have."""

    def __str__(self):
        return self.args[0]


def base(pin: str) -> str:
    """The logical name of a pin: A0_P and A0_N are A0, any other pin is itself."""
    return pin[:-2] if pin.endswith(("_P", "_N")) else pin


def levels(pin: str, vdd: float, lo: float) -> tuple[float, float]:
    """(voltage for logic 0, for logic 1) at an input pin: a CMOS pin 0 / VDD; an STSCL pin
    swings between lo (= VDD - V_SW) and VDD, the _P side high for 1, the _N side low."""
    return (lo, vdd) if pin.endswith("_P") else (vdd, lo) if pin.endswith("_N") else (0.0, vdd)


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str          # nmos | pmos
    d: str
    g: str
    s: str
    b: str
    w: float           # total width, um
    l: float           # um
    ng: int
    reason: str


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    family: str
    kind: str
    drive: int | None
    pins: tuple          # ordered pin names
    dirs: dict           # pin -> input/output/inout/bias/power/ground
    function: dict       # output (logical name) -> python expression over logical inputs
    enable: str | None
    devices: tuple       # of Device; empty for kit cells
    kit: bool = False
    bench_text: str | None = None   # subcircuit text of a bench-level composite
    parts: tuple = ()               # library cells a composite is built from

    @property
    def inputs(self):
        return [p for p in self.pins if self.dirs[p] == "input"]

    @property
    def outputs(self):
        return [p for p in self.pins if self.dirs[p] in ("output", "inout")]

    def logical(self, pins):
        """Logical names of differential pins (A0_P, A0_N -> A0), order kept."""
        out = []
        for p in pins:
            if base(p) not in out:
                out.append(base(p))
        return out

    def pin(self, name):
        if name not in self.pins:
            raise CellError(f"cell {self.name} has no pin {name!r} (pins: {' '.join(self.pins)})")
        return name

    def evaluate(self, state: dict) -> dict:
        """Expected logical outputs for a dict of logical input values (0/1)."""
        env = {k: int(v) for k, v in state.items()}
        return {o: int(eval(expr, {}, env)) for o, expr in self.function.items()}

    def enabled(self, state: dict) -> bool:
        if self.enable is None:
            return True
        return bool(eval(self.enable, {}, {k: int(v) for k, v in state.items()}))

    def area_um2(self) -> float:
        """Gate area (sum of W x L) of the cell and, for a composite, of its parts."""
        return sum(d.w * d.l for d in self.devices) + sum(get(p).area_um2() for p in self.parts)

    def device_count(self) -> int:
        return len(self.devices) + sum(get(p).device_count() for p in self.parts)


def _param(value, table, family, what):
    if isinstance(value, (int, float)):
        return value
    try:
        return float(value)
    except ValueError:
        pass
    if value not in table:
        raise CellError(f"family {family}: device {what} uses size {value!r}, which its drive table lacks")
    return table[value]


def _family_cells(path: Path):
    rec = yaml.safe_load(path.read_text())
    fam = rec["family"]
    pins = tuple(p["name"] for p in rec["pins"])
    dirs = {p["name"]: p["dir"] for p in rec["pins"]}
    drives = rec.get("drives") or {None: {}}
    cells = []
    for drive, table in drives.items():
        table = table or {}
        name = f"romux_{fam}" + ("" if drive is None else f"_{drive}")
        devs = []
        for line in rec["devices"]:
            if not isinstance(line, str):
                raise CellError(f"family {fam}: device line {line!r} is not one string "
                                "(a ': ' in its reason makes YAML read a mapping; write ' -- ')")
            spec, _, reason = line.partition(";")
            t = spec.split()
            if len(t) != 9 or t[1] not in MOS:
                raise CellError(f"family {fam}: bad device line {line!r}")
            w = _param(t[6], table, fam, t[0])
            l = _param(t[7], table, fam, t[0])
            ng = int(_param(t[8], table, fam, t[0]))
            if ng == 0:
                continue    # a device whose finger count is 0 at this drive is absent from it
            devs.append(Device(t[0], t[1], *t[2:6], float(w), float(l), ng, reason.strip()))
        nets = {n for d in devs for n in (d.d, d.g, d.s, d.b)}
        for p in pins:
            if p not in nets and dirs[p] not in ("bias",):
                raise CellError(f"{name}: pin {p} is connected to no device")
        cells.append(Cell(name, fam, rec["kind"], drive, pins, dirs, rec.get("function", {}),
                          rec.get("enable"), tuple(devs)))
    return cells


@lru_cache(maxsize=None)
def library() -> dict:
    """All romux cells and the three kit reference cells, by name."""
    lib = {}
    for y in sorted(CELLS.glob("*/*.yaml")):
        for c in _family_cells(y):
            lib[c.name] = c
    for name, (kind, pins, fn, en) in KIT_CELLS.items():
        dirs = {p: ("power" if p == "VDD" else "ground" if p == "VSS" else
                    "output" if p in fn else "input") for p in pins}
        lib[name] = Cell(name, name, kind, None, tuple(pins), dirs, fn, en, (), kit=True)
    return lib


def get(name: str) -> Cell:
    lib = library()
    if name not in lib:
        close = [n for n in lib if n.split("_")[1:2] == name.split("_")[1:2]][:6]
        raise CellError(f"unknown cell {name!r}" + (f" (did you mean one of: {', '.join(close)})" if close else ""))
    return lib[name]


def romux_cells(kind: str | None = None):
    return [c for c in library().values() if not c.kit and (kind is None or c.kind == kind)]


def _fmt(x):
    return f"{x:.3f}".rstrip("0").rstrip(".") + "u"


def subckt(cell: Cell, style: str = "cdl") -> str:
    """The cell as a subcircuit. style='cdl' (M devices, kit CDL form) or 'spice' (X devices
    for ngspice, where sg13_lv_* are subcircuits)."""
    lines = [f".SUBCKT {cell.name} {' '.join(cell.pins)}"]
    if style == "cdl":
        info = {"input": "I", "output": "O", "inout": "B", "bias": "I", "power": "B", "ground": "B"}
        lines.append("*.PININFO " + " ".join(f"{p}:{info[cell.dirs[p]]}" for p in cell.pins))
    for d in cell.devices:
        pre = "" if style == "cdl" else "X"
        lines.append(f"{pre}{d.name} {d.d} {d.g} {d.s} {d.b} {MOS[d.kind]} "
                     f"m=1 w={_fmt(d.w)} l={_fmt(d.l)} ng={d.ng}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def resized(cell: Cell, widths: dict, name: str) -> Cell:
    """The cell with the width (um) of each device named in `widths` replaced, its record's other
    device fields kept, as a bench-level subcircuit `name` (bench_text): a sizing sweep's point.
    A device the cell lacks, or a width that is not a positive number, is an error naming it."""
    have = {d.name for d in cell.devices}
    unknown = [n for n in widths if n not in have]
    if unknown:
        raise CellError(f"{cell.name} has no device {', '.join(map(repr, unknown))} "
                        f"(devices: {' '.join(d.name for d in cell.devices)})")
    for n, w in widths.items():
        if isinstance(w, bool) or not isinstance(w, (int, float)) or not w > 0:
            raise CellError(f"{cell.name}: width {w!r} for device {n} is not a positive number (um)")
    devs = tuple(dataclasses.replace(d, w=float(widths[d.name])) if d.name in widths else d
                 for d in cell.devices)
    out = dataclasses.replace(cell, name=name, devices=devs)
    return dataclasses.replace(out, bench_text=subckt(out, "spice"))


def write_netlists(out: Path = BUILD / "cdl") -> dict:
    """Write build/cdl/romux.cdl (LVS reference) and build/cdl/romux.spice (benches)."""
    out.mkdir(parents=True, exist_ok=True)
    cells = romux_cells()
    paths = {}
    for style, ext in (("cdl", "cdl"), ("spice", "spice")):
        text = "* romux cells, generated from cells/*/*.yaml; do not edit\n\n"
        text += "\n".join(subckt(c, style) for c in cells)
        p = out / f"romux.{ext}"
        if not p.exists() or p.read_text() != text:
            p.write_text(text)
        paths[style] = p
    return paths


if __name__ == "__main__":
    import sys
    ps = write_netlists()
    print(" ".join(str(p) for p in ps.values()))
    sys.exit(0)
