"""Each measure against a circuit in tests/cases/ whose answer is known by hand.

All cases live in one ideal-element deck (tests/cases/ideal_cases.cir, no kit: runs in well under 1 s):
  1. RC divider  VDD-30k-out-(10k || 10 pF)-0   -> PSRR at DC and 1 MHz, noise at 1 kHz, line
     regulation, supply current
  2. unity-feedback loop L(s) = 100/((1+s/2pi 1k)(1+s/2pi 100k)) with a Tian probe -> UGF, DC gain, PM;
     its closed-loop step -> overshoot and damping ratio
  3. 10k (tc1=+1e-3) + 5k (tc1=-5e-4) carrying 1 mA, dc temp -40..125 -> box TC
  4. 0 -> 1 V ramp in 10 us -> settling time to 1 %
  5. CCCS mirror of gain 2.02 against a nominal 2 -> mirror ratio error +1 %
"""
import math
from pathlib import Path

import numpy as np
import pytest

from dovetail import measures as M
from dovetail.measures import MeasureError
from dovetail.sim import run_deck

CASES = Path(__file__).parent / "cases"
K_B = 1.380649e-23
T_K = 300.15          # ngspice's default 27 C

R1, R2, C2 = 30e3, 10e3, 10e-12
A, F1, F2 = 100.0, 1e3, 1e5


@pytest.fixture(scope="module")
def sim(tmp_path_factory):
    wd = tmp_path_factory.mktemp("ideal_cases")
    # its transient (tran 2n 60u 0 2n) takes 30000 accepted points: the count is 100000
    res = run_deck((CASES / "ideal_cases.cir").read_text(), "ideal_cases", workdir=wd, max_points=100_000)

    def load(name, complex_cols=False):
        a = np.loadtxt(wd / name, ndmin=2)
        if not complex_cols:
            return a[:, 0], [a[:, k] for k in range(1, a.shape[1])]
        return a[:, 0], [a[:, k] + 1j * a[:, k + 1] for k in range(1, a.shape[1], 2)]

    return res, load


def divider_h(f):
    zp = 1 / (1 / R2 + 2j * math.pi * f * C2)
    return zp / (R1 + zp)


# ---------------------------------------------------------------------------------- RC divider

def test_psrr_dc_and_1mhz(sim):
    _, load = sim
    f, (h,) = load("ac_psrr.dat", complex_cols=True)
    dc, at1m = M.psrr_dc_and_1mhz(f, h)
    assert dc == pytest.approx(-20 * math.log10(0.25), abs=0.01)          # 12.04 dB
    assert at1m == pytest.approx(-20 * math.log10(abs(divider_h(1e6))), abs=0.02)
    assert at1m > dc + 0.5          # the 10 pF pole at 2.1 MHz is already visible at 1 MHz
    assert M.supply_gain_db(f, h, 0) == pytest.approx(-dc)


def test_noise_density_1khz(sim):
    _, load = sim
    f, (d,) = load("noise.dat")
    rp = R1 * R2 / (R1 + R2)
    hand = math.sqrt(4 * K_B * T_K * rp) * abs(1 / (1 + 2j * math.pi * 1e3 * rp * C2))
    assert M.noise_density_at(f, d, 1e3) == pytest.approx(hand, rel=2e-3)
    # the pole shows at 10 MHz: interpolation must follow it
    hand10m = math.sqrt(4 * K_B * T_K * rp) * abs(1 / (1 + 2j * math.pi * 1e7 * rp * C2))
    assert M.noise_density_at(f, d, 1e7) == pytest.approx(hand10m, rel=0.05)


def test_noise_outside_range_raises(sim):
    _, load = sim
    f, (d,) = load("noise.dat")
    with pytest.raises(MeasureError, match="outside"):
        M.noise_density_at(f, d, 1e9)


def test_line_regulation(sim):
    _, load = sim
    v, (out,) = load("dc_vdd.dat")
    assert M.line_regulation_mv_per_v(v, out) == pytest.approx(250.0, rel=1e-6)
    assert M.line_regulation_mv_per_v(v, out, "maxdelta") == pytest.approx(250.0, rel=1e-6)
    with pytest.raises(MeasureError):
        M.line_regulation_mv_per_v(v, out, "bogus")
    with pytest.raises(MeasureError):
        M.line_regulation_mv_per_v([1.2, 1.2], [0.3, 0.3])


def test_supply_current(sim):
    res, _ = sim
    # deck printed idd = -i(VDD); the measure applies the same sign convention to i(VDD)
    assert res.values["idd"] == pytest.approx(1.2 / (R1 + R2), rel=1e-9)
    assert M.supply_current(-res.values["idd"]) == pytest.approx(30e-6, rel=1e-9)


def test_mirror_ratio_error(sim):
    res, _ = sim
    err = M.mirror_ratio_error(res.values["iout"], res.values["iref"], 2.0)
    assert err == pytest.approx(0.01, abs=1e-9)
    assert M.mirror_ratio_error(res.values["iout"], res.values["iref"], 2.02) == pytest.approx(0, abs=1e-9)
    with pytest.raises(MeasureError):
        M.mirror_ratio_error(1e-6, 0.0, 1)


# ------------------------------------------------------------------------------ second-order loop

def loop_hand():
    # |L| = 1: (1 + u/F1^2)(1 + u/F2^2) = A^2 with u = f^2
    a, b, c = 1 / (F1 * F2) ** 2, 1 / F1 ** 2 + 1 / F2 ** 2, 1 - A ** 2
    u = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    fu = math.sqrt(u)
    pm = 180 - math.degrees(math.atan(fu / F1) + math.atan(fu / F2))
    zeta = (F1 + F2) / (2 * math.sqrt(F1 * F2 * (1 + A)))
    return fu, pm, zeta


def test_loop_gain_tian(sim):
    _, load = sim
    f, (v1, i1, v2, i2) = load("tian.dat", complex_cols=True)
    T = M.tian_loop_gain(v1, i1, v2, i2)
    # the probe gives the loop gain exactly (to wrdata's 8 digits, where |L| is not tiny)
    L = A / ((1 + 1j * f / F1) * (1 + 1j * f / F2))
    big = np.abs(L) > 1e-2
    assert big.sum() > 50
    assert np.max(np.abs(T[big] / L[big] - 1)) < 1e-5
    m = M.loop_metrics(f, T)
    fu, pm, _ = loop_hand()
    assert m["dc_gain"] == pytest.approx(abs(L[0]), rel=1e-5)
    assert m["dc_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert m["ugf_hz"] == pytest.approx(fu, rel=5e-3)
    assert m["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert 50 < pm < 54          # sanity of the hand answer itself (about 51.8 deg)


def test_loop_metrics_rejects(sim):
    _, load = sim
    f, (v1, i1, v2, i2) = load("tian.dat", complex_cols=True)
    T = M.tian_loop_gain(v1, i1, v2, i2)
    with pytest.raises(MeasureError, match="no unity-gain crossing"):
        M.loop_metrics(f, T / 1000)                  # DC gain 0.1: no crossing
    with pytest.raises(MeasureError, match="positive feedback"):
        M.loop_metrics(f, -T)                        # reversed probe
    with pytest.raises(MeasureError, match="stays above 1"):
        M.loop_metrics(f[:40], T[:40])               # window ends before the crossing
    with pytest.raises(MeasureError):
        M.tian_loop_gain(v1, i1, v2, i2[:-1])


def test_step_overshoot_and_damping(sim):
    _, load = sim
    t, (y,) = load("tran_step.dat")
    final = 1e-3 * A / (1 + A)
    os_ = M.overshoot(t, y, initial=0.0, final=final)
    _, _, zeta = loop_hand()
    hand_os = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert os_ == pytest.approx(hand_os, rel=5e-3)
    assert M.damping_from_overshoot(os_) == pytest.approx(zeta, rel=5e-3)
    with pytest.raises(MeasureError):
        M.damping_from_overshoot(0.0)
    # a ramp has no overshoot
    tr, (yr,) = load("tran_ramp.dat")
    assert M.overshoot(tr, yr) == 0.0


# --------------------------------------------------------------------------------- TC network

def test_tc_box(sim):
    _, load = sim
    temps, (v,) = load("dc_temp.dat")
    assert temps[0] == pytest.approx(-40) and temps[-1] == pytest.approx(125)
    # V = 1 mA * (15k + (10k*1e-3 - 5k*5e-4)(T-27)) = 15 + 7.5e-3 (T-27): linear, so the box TC is
    # slope / mean, the mean being the value at the mid temperature 42.5 C
    slope = 7.5e-3
    mean = 15 + slope * (42.5 - 27)
    assert M.tc_box_ppm(temps, v) == pytest.approx(slope / mean * 1e6, rel=1e-4)
    assert M.tc_box_ppm(temps, v, nominal=15.0) == pytest.approx(500.0, rel=1e-4)
    with pytest.raises(MeasureError):
        M.tc_box_ppm([27.0], [1.0])
    with pytest.raises(MeasureError, match="NaN"):
        M.tc_box_ppm([0, 1], [1.0, float("nan")])


# --------------------------------------------------------------------------------------- ramp

def test_settling_time_ramp(sim):
    _, load = sim
    t, (y,) = load("tran_ramp.dat")
    assert M.settling_time(t, y, tol=0.01) == pytest.approx(9.9e-6, rel=1e-3)
    assert M.settling_time(t, y, tol=0.10) == pytest.approx(9.0e-6, rel=1e-3)
    assert M.settling_time(t, y, tol=0.01, t_start=1e-6) == pytest.approx(8.9e-6, rel=1e-3)
    keep = t < 8e-6                                   # window ends mid-ramp: never settles
    with pytest.raises(MeasureError, match="not within"):
        M.settling_time(t[keep], y[keep], final=1.0)


def test_spread_interval_from_the_sigma_chi_square():
    """The spread row's 95 % interval: a 40-sample sigma lies within about -18 % / +29 % of the true one (the
    chi-square interval, 39 degrees of freedom), so the figure's interval is the spread at 0.82 and 1.28 sigma;
    500 samples narrow it; the point figure lies inside; low below high (a swap fails); bad input is an error."""
    from dovetail.measures import MeasureError, spread_interval_pct
    vtt, mu, sd = 0.5, 0.501, 0.005
    point = max(abs(mu + 3 * sd - vtt), abs(mu - 3 * sd - vtt)) / vtt * 100
    lo, hi = spread_interval_pct(mu, sd, 40, vtt)
    assert lo < point < hi
    assert lo == pytest.approx((0.001 + 3 * sd * 0.8196) / vtt * 100, rel=2e-3)
    assert hi == pytest.approx((0.001 + 3 * sd * 1.2842) / vtt * 100, rel=2e-3)
    lo5, hi5 = spread_interval_pct(mu, sd, 500, vtt)
    assert lo < lo5 < point < hi5 < hi
    with pytest.raises(MeasureError):
        spread_interval_pct(mu, sd, 1, vtt)


def test_loop_metrics_dominant_pole_below_the_sweep():
    """A negative-feedback loop whose dominant pole lies below the sweep's first point (0.5 Hz against 10 Hz, a second
    pole at 300 kHz: about -93 deg there) has its margin measured; the same loop of the other sign (+87 deg) and one
    lagging past PHASE_LAG_MAX are refused as positive feedback."""
    f = np.logspace(1, 8, 141)
    s = 1j * f
    T = 1e5 / ((1 + s / 0.5) * (1 + s / 3e5))
    m = M.loop_metrics(f, T)
    assert 40 < m["pm_deg"] < 90 and m["ugf_hz"] == pytest.approx(5e4, rel=0.05)
    with pytest.raises(MeasureError, match="positive feedback"):
        M.loop_metrics(f, -T)
    with pytest.raises(MeasureError, match="positive feedback"):
        M.loop_metrics(f, T * np.exp(-1j * np.radians(M.PHASE_LAG_MAX)))
