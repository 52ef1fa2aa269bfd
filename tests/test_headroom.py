"""Headroom benches (milestone part c): every corner at 1.0 V, -40 C, one ngspice start per corner."""
import math

import pytest

from dovetail.analysis import headroom as hd


@pytest.fixture(scope="module")
def res():
    return hd.analyse()


def test_every_corner_measured(res):
    assert set(res["meas"]) == set(hd.CORNERS)


def test_bench_numbers_are_physical(res):
    mc = hd.SIZES.mirror_choice
    for c, v in res["meas"].items():
        assert 0.3 < v[f"vsg_m{mc}_c"] < 0.9, c            # PMOS mirror V_SG at -40 C
        assert 0.70 < v["vbe_c"] < 0.90, c                  # pnp V_BE at ~1 uA, -40 C
        assert 0.35 < v["vbe_h"] < 0.60, c                  # and at 125 C
        assert v["vbe_h"] < v["vbe_c"]
        assert 0.3 < v["vgs_lvt_c"] < 0.8, c                # lvt pair V_GS (body on substrate)
        assert -0.3 < v["vgs_nat_c"] < 0.3, c               # native pair: near-zero threshold
        assert v["vgs_nat_c"] < v["vgs_lvt_c"] - 0.3
        for t in ("tl", "n2", "p2", "on", "op", f"ps{mc}"):
            assert 0.02 < v[f"vdsat_{t}"] < 0.45, (c, t)     # measured saturation knees
        assert v["gds_ps0"] > 0 and math.isfinite(v["gds_ps0"])


def test_vdsat_follows_inversion(res):
    # the weak-inversion (wide) PMOS mirror saturates earlier than the strong-inversion stack
    for c, v in res["meas"].items():
        assert v["vdsat_ps0"] < v["vdsat_ps2"], c
        assert v["gmid_m0"] > v["gmid_m2"], c


def test_margin_formulas_match_direct_compute(res):
    for c, v in res["meas"].items():
        m = res["margins"][c]
        mc = hd.SIZES.mirror_choice
        assert m["m_mirror_vsd"] == pytest.approx(1.0 - v["vbe_c"] - v[f"vdsat_ps{mc}"])
        assert m["cm_min_nat_c"] == pytest.approx(v["vgs_nat_c"] + v["vdsat_tl"])
        assert m["k_lo_nat"] <= m["cm_min_nat_c"] / v["vbe_c"] + 1e-12 or \
            m["k_lo_nat"] == pytest.approx(m["cm_min_nat_h"] / v["vbe_h"])


def test_conclusion_consistent(res):
    con = res["conclusion"]
    if con["pair"] is not None:
        lo, hi = con["k_window"][con["pair"]]
        assert lo < con["k_choice"] < hi
    assert "Conclusion" in hd.report(res)
