"""Proof of the STSCL operating point (issue 4), re-simulated at typ and slow: the bias loop
holds the swing, the sclmux2 noise margin has the stated margin, and the delay at I_tail
matches the study table in report/stscl.md. Small benches only; `make stscl` runs the study."""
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
