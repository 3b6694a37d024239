"""Run ngspice decks the kit's way and read back the results they echo.

Every deck is written to build/sim/<name>/, beside a copy of the kit's .spiceinit, and run
with PDK=ihp-sg13g2 (the machine's default PDK names another kit). A deck reports values
with lines "RES <key> <value>" (a vector: "RESV <prefix>:<what> <values>", romux/sweep.py); a
failed run raises SimError carrying ngspice's own lines.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache

import yaml

from .paths import BUILD, KIT_SPICEINIT, KIT_SPICE, TECH, PDK_ROOT
from .cells import write_netlists


class SimError(RuntimeError):
    pass


@lru_cache(maxsize=None)
def corners() -> dict:
    return yaml.safe_load((TECH / "corners.yaml").read_text())


def corner(name: str) -> dict:
    """A corner: a tech/corners.yaml name, or 'mos_xx@T', a PVT corner of the STSCL study
    (tech/stscl.yaml study: pvt: its VDD, the kit section mos_xx at T degC)."""
    cs = corners()
    if "@" in name:
        lib, t = name.split("@", 1)
        pvt = stscl_op()["study"]["pvt"]
        try:
            temp = float(t)
        except ValueError:
            temp = None
        if lib not in pvt["libs"] or temp is None:
            raise SimError(f"unknown corner {name!r} (PVT corners are mos_xx@T with mos_xx one of "
                           f"{', '.join(pvt['libs'])})")
        return {"lib": lib, "vdd": pvt["vdd"], "temp": temp}
    if name not in cs:
        raise SimError(f"unknown corner {name!r} (tech/corners.yaml has: {', '.join(cs)})")
    return cs[name]


@lru_cache(maxsize=None)
def stscl_op() -> dict:
    return yaml.safe_load((TECH / "stscl.yaml").read_text())


def header(corner_name: str, title: str, kit_cells: bool = True) -> str:
    c = corner(corner_name)
    nets = write_netlists()
    # ROMUX_NETLIST / ROMUX_KIT_NETLIST name other netlists of the same cells (the post-layout
    # benches of romux/postlayout.py run the same decks on the extracted cells this way)
    lines = [f"* {title} at corner {corner_name}: {c['lib']}, {c['vdd']} V, {c['temp']} C",
             f".lib cornerMOSlv.lib {c['lib']}",
             f".include {os.environ.get('ROMUX_NETLIST') or nets['spice']}"]
    if kit_cells:
        lines.append(f".include {os.environ.get('ROMUX_KIT_NETLIST') or KIT_SPICE}")
    lines += [f".temp {c['temp']}", f".param vdd={c['vdd']}",
              ".options gmin=1e-15 reltol=1e-4 abstol=1e-16 vntol=1e-7"]
    return "\n".join(lines) + "\n"


_ERR = re.compile(r"(error|fatal|abort|unknown|could not|can't find|not found|singular|"
                  r"too many|no convergence|timestep too small)", re.I)


DURATIONS: dict = {}     # deck name -> seconds ngspice ran (0 when read back from the cache)
_INPUTS = (".spiceinit", "deck.sp")


def run(name: str, deck: str, timeout: int = 600, files: dict | None = None, cache: bool = False) -> dict:
    """Run one deck; returns {key: float} from its RES lines. `files` are written beside it
    (circuits that the deck's control block loads with `source`). With cache, a deck already
    solved for the same inputs (deck, files, everything they include, the kit's .spiceinit:
    romux/simcache.py) has its log and output files copied back from build/simcache/."""
    if cache:
        from . import simcache
        k = simcache.key(texts=[deck, *(files or {}).values()], extra=sorted(files or {}))
        hit = BUILD / "simcache" / k
        if (hit / "ngspice.log").exists():
            d = BUILD / "sim" / name
            shutil.rmtree(d, ignore_errors=True)
            shutil.copytree(hit, d)
            shutil.copy(KIT_SPICEINIT, d / ".spiceinit")
            (d / "deck.sp").write_text(deck)
            for fname, text in (files or {}).items():
                (d / fname).write_text(text)
            DURATIONS[name] = 0.0
            return _parse(name, (d / "ngspice.log").read_text(), 0)
        d = BUILD / "sim" / name
        shutil.rmtree(d, ignore_errors=True)      # only this run's outputs go into the cache
        res = run(name, deck, timeout, files)
        tmp = BUILD / "simcache" / f".{k}.{os.getpid()}.{threading.get_ident()}"
        shutil.rmtree(tmp, ignore_errors=True)
        tmp.mkdir(parents=True)
        for f in d.iterdir():
            if f.is_file() and f.name not in _INPUTS and f.name not in (files or {}):
                shutil.copy(f, tmp / f.name)
        try:
            os.rename(tmp, hit)
        except OSError:              # another process stored the same deck meanwhile
            shutil.rmtree(tmp, ignore_errors=True)
        return res
    for tool in ("ngspice",):
        if shutil.which(tool) is None:
            raise SimError(f"{tool} is not on PATH (install ngspice 45)")
    if not KIT_SPICEINIT.exists():
        raise SimError(f"the kit's .spiceinit is missing: {KIT_SPICEINIT} (set PDK_ROOT to the kit root)")
    d = BUILD / "sim" / name
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT_SPICEINIT, d / ".spiceinit")
    (d / "deck.sp").write_text(deck)
    for fname, text in (files or {}).items():
        (d / fname).write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1",
               OMP_WAIT_POLICY="passive")   # spinning OpenMP threads starve each other on 2 cores
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env, capture_output=True,
                       text=True, timeout=timeout)
    DURATIONS[name] = time.time() - t0
    log = p.stdout + p.stderr
    (d / "ngspice.log").write_text(log)
    return _parse(name, log, p.returncode)


def _parse(name: str, log: str, returncode: int) -> dict:
    res = {}
    for line in log.splitlines():
        if line.startswith("RESV "):        # a vector: "RESV <prefix>:<what> v0 v1 ..." (romux/sweep.py)
            parts = line.split()
            prefix, _, what = parts[1].partition(":")
            try:
                res.update({f"{prefix}.{k}:{what}": float(v) for k, v in enumerate(parts[2:])})
            except ValueError:
                raise SimError(f"ngspice deck {name}: unreadable result line {line[:200]!r}")
        elif line.startswith("RES "):
            parts = line.split()
            try:
                res[parts[1]] = float(parts[2])
            except (IndexError, ValueError):
                raise SimError(f"ngspice deck {name}: unreadable result line {line!r}")
    bad = [l for l in log.splitlines() if _ERR.search(l) and not l.startswith(("RES ", "RESV "))
           and "warning" not in l.lower()]
    if returncode != 0 or "DONE" not in res:
        msg = "\n".join(bad[:20]) or "\n".join(log.splitlines()[-20:])
        raise SimError(f"ngspice failed on deck {name} (build/sim/{name}/deck.sp, exit {returncode}):\n{msg}")
    return res


def cores() -> int:
    """Cores this process may use (taskset and CI limits included)."""
    return len(os.sched_getaffinity(0))


def run_many(jobs: dict, workers: int | None = None, cache: bool = False) -> dict:
    """Run {name: deck or (deck, timeout, files)} in parallel, started in the order given;
    returns {name: results or SimError}. cache: see run()."""
    workers = workers or max(1, min(len(jobs), cores()))
    out = {}
    with ThreadPoolExecutor(workers) as ex:
        futs = {n: ex.submit(run, n, *(d if isinstance(d, tuple) else (d, 600, None)), cache=cache)
                for n, d in jobs.items()}
        for n, f in futs.items():
            try:
                out[n] = f.result()
            except SimError as e:
                out[n] = e
    return out
