"""Results computed once for their inputs, shared by every process (tests under xdist,
`make report` right after `make test`) through build/.

A result is stored as JSON beside a key: the sha256 of everything it was computed from (the
deck texts, the content of every file they .include -- followed recursively -- the kit's
.spiceinit and the model library, and the source of the code that built and read the decks).
A stored result whose key differs is recomputed, never reused, so nothing needs clearing
between runs; the first process to ask holds a file lock while it computes, the others wait
and read.
"""
from __future__ import annotations

import fcntl
import hashlib
import json
import os
import re
from pathlib import Path

from .paths import BUILD, KIT_MODELS, KIT_SPICEINIT, ROOT

_INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\S+)", re.I | re.M)


def _file_digest(p: Path, h, seen: set) -> None:
    p = Path(p)
    if p in seen:
        return
    seen.add(p)
    h.update(str(p).encode() + b"\0")
    try:
        st = p.stat()
    except OSError:
        h.update(b"missing\0")
        return
    if st.st_size > 4_000_000:          # a large kit model file: its identity, not its bytes
        h.update(f"{st.st_size}:{st.st_mtime_ns}\0".encode())
        return
    text = p.read_bytes()
    h.update(text)
    _includes(text.decode(errors="replace"), p.parent, h, seen)


def _includes(text: str, where: Path, h, seen: set) -> None:
    for m in _INCLUDE.finditer(text):
        f = m.group(1).strip("'\"")
        p = Path(f) if os.path.isabs(f) else where / f
        if not p.exists() and (KIT_MODELS / f).exists():
            p = KIT_MODELS / f            # .lib names resolved through the kit's sourcepath
        _file_digest(p, h, seen)


def key(texts=(), code=(), extra=None) -> str:
    """Digest of deck texts (and what they include), romux modules named in code
    (e.g. "leak.py") and any JSON-able extra settings."""
    h = hashlib.sha256()
    seen: set = set()
    for t in texts:
        h.update(t.encode() + b"\0")
        _includes(t, BUILD, h, seen)
    _file_digest(KIT_SPICEINIT, h, seen)
    for m in ("ngspice.py", "simcache.py", *code):
        h.update((ROOT / "romux" / m).read_bytes())
    h.update(json.dumps(extra, sort_keys=True, default=str).encode())
    h.update(os.environ.get("ROMUX_NETLIST", "").encode() + os.environ.get("ROMUX_KIT_NETLIST", "").encode())
    return h.hexdigest()


def cached(path: Path, k: str, compute):
    """The JSON result at path if it was stored under key k, else compute() stored there."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_suffix(".lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if path.exists():
            try:
                d = json.loads(path.read_text())
            except ValueError:
                d = {}
            if isinstance(d, dict) and d.get("_key") == k:
                return d["result"]
        out = compute()
        tmp = path.with_name(f"{path.name}.{os.getpid()}.tmp")
        tmp.write_text(json.dumps({"_key": k, "result": out}, indent=1, default=str))
        os.replace(tmp, path)
        return out
