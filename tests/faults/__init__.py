"""Planted faults: one file per fault, each a patch that a test applies to a copy of a built
artifact (a GDS, a CDL, a LEF, a Liberty file, an extracted netlist, a DEF, a bench deck).
Product code has no fault switch: the generators, benches and flow make only what users get.

    from faults import plant
    bad = plant("tgmux2_1_a0_a1_labels", good_gds, tmp_path / "bad.gds")

A fault file's first line says that it is a deliberate test bug and what it breaks
(README.md beside this file lists them all):
- NAME.rb: a KLayout Ruby script, run as `klayout -zz -r NAME.rb -rd in=SRC -rd out=DST
  [-rd key=value ...]`; it raises when it finds nothing to damage.
- NAME.py: a Python module with `patch(text: str, **args) -> str`; a patch that leaves the text
  as it was is an error here, never a harmless fault.
"""
from __future__ import annotations

import importlib.util
import shutil
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
MARK = "deliberate test bug"


class FaultError(RuntimeError):
    """A planted fault that cannot be applied (no such file, an unmarked file, a patch that
    changes nothing, a script that fails)."""


def path(name: str) -> Path:
    """The fault file NAME.rb or NAME.py, checked for its first-line mark."""
    found = [p for p in (HERE / f"{name}.rb", HERE / f"{name}.py") if p.exists()]
    if len(found) != 1:
        raise FaultError(f"planted fault {name!r}: {'no' if not found else 'two'} files "
                         f"tests/faults/{name}.rb|.py")
    first = found[0].read_text().splitlines()[0] if found[0].read_text() else ""
    if MARK not in first.lower():
        raise FaultError(f"{found[0]}: its first line must say it is a {MARK}")
    return found[0]


def files() -> list[Path]:
    """Every fault file (the library helpers under lib/ and this module excluded)."""
    return sorted(p for p in HERE.iterdir() if p.suffix in (".rb", ".py") and p.stem != "__init__")


def plant(name: str, src: Path, dst: Path, **args) -> Path:
    """Apply fault NAME to a copy of src, written to dst (never to src itself)."""
    f = path(name)
    src, dst = Path(src), Path(dst)
    if not src.exists():
        raise FaultError(f"planted fault {name}: no input {src}")
    if src.resolve() == dst.resolve():
        raise FaultError(f"planted fault {name}: the output must be a copy, not {src} itself")
    dst.parent.mkdir(parents=True, exist_ok=True)
    if f.suffix == ".rb":
        cmd = ["klayout", "-zz", "-r", str(f), "-rd", f"in={src}", "-rd", f"out={dst}"]
        for k, v in args.items():
            cmd += ["-rd", f"{k}={v}"]
        if dst.exists():
            dst.unlink()
        p = subprocess.run(cmd, capture_output=True, text=True)
        if p.returncode or "ERROR" in p.stderr or not dst.exists():
            raise FaultError(f"planted fault {name} on {src} failed:\n{p.stdout}\n{p.stderr}")
        return dst
    spec = importlib.util.spec_from_file_location(f"faults_{name}", f)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    text = src.read_text()
    new = mod.patch(text, **args)
    if new == text:
        raise FaultError(f"planted fault {name} changed nothing in {src}")
    dst.write_text(new)
    return dst


def copy(src: Path, dst: Path) -> Path:
    """An unpatched copy (the must-pass side of a fault's test, run the same way)."""
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(src, dst)
    return Path(dst)
