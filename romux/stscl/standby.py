"""Step 8: standby of the STSCL family on the library's leakage bench (romux/leak.py): sclmux2
plus its share of the sleeping bias cell against sg13g2_mux2_1 at the ranking corner (the same
bench, same state convention), and the SLEEP-high current of each STSCL cell against its
active current at slow."""
from __future__ import annotations

from .common import *  # noqa: F401,F403


def standby_study():
    """The leakage bench at the ranking corner and slow (its results are cached by content:
    netlists, settings and code, romux/simcache.py)."""
    from .. import leak
    from ..report import RANK_CORNER, SHARE, leak_of
    res = {cn: leak.results(cn) for cn in (RANK_CORNER, "slow")}
    r = res[RANK_CORNER]
    mine = leak_of(r, "romux_sclmux2")[1]           # worst state, + worst bias / SHARE
    kit = r["cells"]["sg13g2_mux2_1"]["worst"]
    s = res["slow"]
    sleep = {c: {"standby": s["cells"][c]["worst"], "active": s["active"][c],
                 "ratio": s["cells"][c]["worst"] / s["active"][c]} for c in stscl_cells()}
    return {"corner": RANK_CORNER, "share": SHARE, "sclmux2": r["cells"]["romux_sclmux2"]["worst"],
            "bias": r["cells"]["romux_sclbias"]["worst"], "with_bias": mine, "kit": kit,
            "ratio": mine / kit, "sleep": sleep}
