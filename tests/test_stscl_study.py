"""Proof of the STSCL operating point ([spec: study STSCL bias loop], [spec: study STSCL transfer],
[spec: study STSCL speed]), re-simulated at typ and slow: the bias loop
holds the swing, the sclmux2 noise margin has the stated margin, and the delay at I_tail
matches the study table in report/stscl.md; and ([spec: study STSCL mismatch], [spec: study STSCL standby]) the 200-run Monte Carlo, the noise
margin and bias loop over the 15 PVT corners, standby and SLEEP. `make stscl` runs the study."""
import numpy as np
import pytest

from romux import stscl as S

CORNERS = ("typ", "slow")


@pytest.mark.parametrize("corner", CORNERS)
def test_bias_loop_holds_swing(corner):
    b = S.bias_point(corner, tag="stscl_test_bias")
    vsw, tol = S.op()["v_sw"], S.study()["swing_tol"]
    assert abs(b["swing"] / vsw - 1) <= tol, (
        f"{corner}: swing {b['swing'] * 1e3:.1f} mV, V_SW {vsw * 1e3:.0f} mV +-{tol:.0%}")
    assert b["settled"], f"{corner}: bias loop not settled {b['settle_s']:.3g} s after SLEEP fell"
    # [spec: study STSCL bias loop] SLEEP high: both tail references below 50 mV
    assert max(b["sleep_vbn1"], b["sleep_vbn2"]) < 0.05, f"{corner}: SLEEP leaves tail refs up"


@pytest.mark.parametrize("corner", CORNERS)
def test_sclmux2_noise_margin(corner):
    x = S.transfer(corner, ("mux2_data", "mux2_sel"), tag="stscl_test_xfer")
    need = S.study()["snm_min_frac"] * S.op()["v_sw"]
    for path, r in x.items():
        assert r["snm"] >= need, f"{corner} {path}: SNM {r['snm'] * 1e3:.1f} mV < {need * 1e3:.0f} mV"


@pytest.mark.parametrize("corner", CORNERS)
def test_delay_matches_study_table(corner):
    it = S.op()["i_tail"]
    d = S.delay_point(corner, it, tag="stscl_test_dly")["tpd_fo1"]
    ref = S.table_delay(corner)
    tol = S.study()["delay_tol"]
    assert abs(d / ref - 1) <= tol, f"{corner}: t_pd {d:.3e} s vs table {ref:.3e} s"


# ---- matching, every-corner noise margin, standby; each re-simulated here
# ([spec: study STSCL mismatch], [spec: study STSCL transfer], [spec: study STSCL bias loop], [spec: study STSCL standby])
def test_monte_carlo_swing_and_snm():
    mc = S.mc_study(tag="stscl_test_mc")
    vsw, s = S.op()["v_sw"], S.study()
    assert len(mc) == s["mc_runs"]
    sw = np.array([m["swing1"] for m in mc])
    nm = np.array([m["snm"] for m in mc])
    sw3, nm3 = sw.mean() - 3 * sw.std(ddof=1), nm.mean() - 3 * nm.std(ddof=1)
    assert sw3 >= s["mc_swing_min_frac"] * vsw, (
        f"swing mean {sw.mean() * 1e3:.1f} mV sigma {sw.std(ddof=1) * 1e3:.1f} mV: mean - 3 sigma "
        f"{sw3 * 1e3:.1f} mV < {s['mc_swing_min_frac'] * vsw * 1e3:.0f} mV")
    assert nm3 > 0, f"SNM mean {nm.mean() * 1e3:.1f} mV sigma {nm.std(ddof=1) * 1e3:.1f} mV: mean - 3 sigma {nm3 * 1e3:.1f} mV"


def test_pvt_noise_margin_every_path():
    vsw, need = S.op()["v_sw"], S.study()["snm_pvt_min_frac"]
    x = S.transfer_study(S.pvt_corners(), tag="stscl_test_pvt")
    low = [(c, p, r["snm"]) for c, d in x.items() for p, r in d.items() if r["snm"] < need * vsw]
    assert len(x) == 15 and all(len(d) == len(S.PATHS) for d in x.values())
    assert not low, "SNM below " + f"{need:.2f} V_SW: " + ", ".join(f"{c} {p} {v / vsw:.3f}" for c, p, v in low)


def test_bias_loop_every_pvt_corner():
    vsw, tol = S.op()["v_sw"], S.study()["swing_tol"]
    b = S.bias_study(S.pvt_corners(), tag="stscl_test_pvtbias")
    bad = [(x["corner"], x["swing"]) for x in b if abs(x["swing"] / vsw - 1) > tol or not x["settled"]]
    assert len(b) == 15 and not bad, ", ".join(f"{c}: {v * 1e3:.1f} mV" for c, v in bad)


def test_standby_and_sleep():
    s = S.study()
    r = S.standby_study()
    assert r["ratio"] <= s["standby_max_ratio"], (
        f"{r['corner']}: sclmux2 + bias/{r['share']} {r['with_bias'] * 1e9:.3f} nA, "
        f"sg13g2_mux2_1 {r['kit'] * 1e9:.2f} nA, ratio {r['ratio']:.3f}")
    for c in S.stscl_cells(("stscl",)):          # the gates: supply current is the tail's alone
        v = r["sleep"][c]
        assert v["active"] > 0 and v["ratio"] < s["sleep_max_frac"], f"{c} slow: SLEEP high {v['ratio']:.2e} of active"
