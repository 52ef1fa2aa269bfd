"""Budgets (milestone part d): mismatch MC, device noise, Vref spread sum, hand vs direct formulas."""
import math

import pytest

from dovetail.analysis import budgets as bd
from dovetail.analysis import headroom as hd


@pytest.fixture(scope="module")
def design():
    return hd.core_design()


@pytest.fixture(scope="module")
def mc(design):
    return bd.mc_bench(design, n=60)


@pytest.fixture(scope="module")
def nz(design):
    return bd.noise_bench(design)


def test_sigmas_positive_finite(mc):
    for name in bd.MC_COLS:
        s = mc[f"{name}_sigma"]
        assert s > 0 and math.isfinite(s), name


def test_lvt_pelgrom_matches_kit_card(mc):
    # kit: sigma(Vth) = 5.456 mV um / sqrt(W L); 60 samples -> sigma known to about +-20 %
    avt = mc["vgs_lvt_sigma"] * 1e3 * math.sqrt(bd._area(hd.SIZES.pair_lvt))
    assert 3.5 < avt < 8.0


def test_resistor_sigma_matches_kit_card(mc):
    card = 0.0464 / math.sqrt(0.35 * mc["strip_l"])
    assert 0.6 * card < mc["r_strip_rel_sigma"] < 1.5 * card


def test_noise_physical(nz):
    for k in ("vn_lvt", "vn_nat", "vn_load", "vn_mirror"):
        assert 1e-9 < nz[k] < 1e-5, k            # 1 nV .. 10 uV per rtHz at 1 kHz
    assert 1e-14 < nz["in_mirror"] < 1e-10


def test_offset_gain_hand_vs_direct(design):
    for k in (1.0, 0.3):
        direct = abs(bd.sensitivities(design, k)["vos"])
        assert direct == pytest.approx(bd.offset_gain_hand(design, k), rel=0.1)


def test_output_mirror_and_r3_are_proportional(design):
    s = bd.sensitivities(design, 1.0)
    assert s["d_mir_out"] == pytest.approx(s["vref0"], rel=1e-4)
    assert s["d_r3"] == pytest.approx(s["vref0"], rel=1e-4)


def test_vref_budget_sums_in_quadrature(mc, nz, design):
    b = bd.budget(mc, nz, None, design, k_tap=1.0)
    assert b["total_1s"] == pytest.approx(math.sqrt(sum(v * v for v in b["contrib"].values())))
    assert b["total_3s_pct"] == pytest.approx(300 * b["total_1s"] / b["vref"])
    # the least-area allocation meets the target exactly (pnp share is fixed)
    if b["areas_need"]:
        var = b["groups"]["pnp"] ** 2 + sum(
            b["groups"][g] ** 2 * b["areas_now"][g] / b["areas_need"][g] for g in b["areas_need"])
        assert var == pytest.approx(b["target_1s"] ** 2, rel=1e-6)
    assert "Summary" in bd.report(dict(design=design, mc=mc, nz=nz, budget=b))


def test_mirror_factor_matches_lead(design):
    mf = bd.mirror_factor(bd.sensitivities(design, 1.0))
    assert mf["a"] + mf["b"] + mf["o"] == pytest.approx(0, abs=1e-6)
    assert 1.8 < mf["rss"] < 2.05


def test_core_and_amp_benches_tt(design):
    c = bd.core_bench("tt", design)["m256"]
    assert 0.45 < c["op"][(27.0, 1.2)]["vref"] < 0.55
    assert c["vin_h"] < c["vin_c"] and c["psrr"][10.0] > c["psrr"][1e6] > 0
    a = bd.amp_bench("tt", 125.0)
    assert a["pair80x20_tail40x4"]["lo"] < a["pair10x10_tail4x4"]["lo"]   # wider pair: lower V_GS


def test_mirror_mc_pelgrom(design):
    m = bd.mirror_mc(design, n=30)
    assert m["256x16"]["s_i"] < m["128x8"]["s_i"]
    assert 6 < m["128x8"]["avt_mv_um"] < 16


def test_low_vsg_load_opens_cm_window(design):
    # chosen first-stage load vs the (d3) reference 16x1, 5 corners x -40/125 C at VDD 1.0 V, inputs on the emitter
    from concurrent.futures import ThreadPoolExecutor
    v = {n: bd.LOAD_VARIANTS[n] for n in ("load16x1", bd.CHOSEN_LOAD)}
    with ThreadPoolExecutor(max_workers=2) as ex:
        fs = ex.submit(bd.load_small_signal, 40, v)
        lb = dict(zip(hd.CORNERS, ex.map(lambda c: bd.load_bench(c, design, v), hd.CORNERS)))
        ss = fs.result()
    for c, r in lb.items():
        for t, x in r[bd.CHOSEN_LOAD].items():
            assert x["m_hi"] > 0 and x["m_lo"] > 0, (c, t, x)
            assert 0.45 < x["vin"] < 0.85
    assert lb["sf"]["load16x1"][hd.T_COLD]["m_hi"] < 0          # the (d3) failure is reproduced
    s = bd.load_summary(lb, ss, v)
    assert s[bd.CHOSEN_LOAD]["m_hi"] > s["load16x1"]["m_hi"]
    for n in v:
        assert 0.5 < ss[n]["ratio"] < 1.3 and 1e-4 < ss[n]["sigma_vsg"] < 1e-2
        assert 1e-8 < ss[n]["vn"] < 1e-6
    assert any("Chosen for the CM window" in x for x in bd.load_report(lb, ss, 1.18e-3, v))
