"""Pass/fail judgement of truth-table results, shared by pytest and the report."""
from __future__ import annotations

from . import cells as C
from .composites import COMPOSITES
from .truth import CHAIN

CMOS_MARGIN = 0.10     # [spec: bar CMOS levels] CMOS output within 10% of the rail
SWING_MIN = 0.80       # [spec: bar STSCL swing every corner] STSCL |X_P - X_N| at least 80% of V_SW
SLEEP_MAX = 0.01       # [spec: study STSCL standby] STSCL tail current in standby below 1% of active


def lookup(name):
    if name in COMPOSITES:
        return COMPOSITES[name]
    if name == CHAIN.name:
        return CHAIN
    return C.get(name)


def cmos_failures(cell, rows, vdd):
    bad = []
    for row in rows:
        st = dict(row["state"])
        if cell.kind == "tristate" and not cell.enabled(st):
            exp = {cell.outputs[0]: st["W"]}          # high impedance: follows the weak source
        else:
            st.pop("W", None)
            exp = cell.evaluate(st)
        for o, e in exp.items():
            m = row["meas"][o]
            if abs(m - e * vdd) > CMOS_MARGIN * vdd:
                bad.append(f"{cell.name} {row['state']}: {o}={m:.4f} V, expected {e * vdd:.2f} V")
    return bad


def stscl_failures(cell, rows, vdd, v_sw):
    bad = []
    for row in rows:
        exp = cell.evaluate(row["state"])
        for o, e in exp.items():
            m = row["meas"]
            if f"{o}_P" in m:
                diff = m[f"{o}_P"] - m[f"{o}_N"]
                if (diff > 0) != bool(e) or abs(diff) < SWING_MIN * v_sw:
                    bad.append(f"{cell.name} {row['state']}: {o}_P-{o}_N={diff * 1e3:.1f} mV, "
                               f"expected {'+' if e else '-'}{SWING_MIN * v_sw * 1e3:.0f} mV or more")
            elif abs(m[o] - e * vdd) > CMOS_MARGIN * vdd:
                bad.append(f"{cell.name} {row['state']}: {o}={m[o]:.4f} V, expected {e * vdd:.2f} V")
    return bad
