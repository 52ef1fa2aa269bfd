"""startup_time, vref_spread_3s (with info_spread_interval) and the core's Monte Carlo yield, each held against an
independent method written here, on real bench runs and on planted inputs whose answer is known.

startup_time (blocks/startup/characterize.py settle_time: the time after the ramp end at which Vref last enters
and stays within +-1 % of its final value) against scan_settle(): a plain walk back from the last sample to the last
one outside the band, the band edge's crossing interpolated between it and the next sample.  settle_time gives the
first sample inside after the crossing: it must lie at or after the crossing and at most one sample step later.
  - on the real ramp at tt, 1.2 V, 27 C (the ramp grid at that one point, its full wave as the bench's post reads it);
  - on planted waves with a known answer: an exponential approach from below and from above (tau * ln(|v0 - vf| /
    (0.01 vf)) by hand), a damped ringing whose last band exit lies in a known lobe (from above and from below), a
    wave that enters the band, leaves it and enters again (the last entry counts).
  Already held elsewhere: tests/test_startup.py::test_settle_time (an exponential approach, a late excursion),
  tests/test_extremes.py::test_settle_time_counts_a_sample_that_is_not_a_number, and for dovetail.measures'
  settling_time tests/test_extremes.py::test_settling_time_is_the_last_exit.  The halved-step rule (step_verdict,
  STEP_TOL): 4.9 % passes and 5.1 % fails on either side in tests/test_startup.py::test_step_check_gate; here the
  just-past cases (4.999 % / 5.001 %, and 5 % itself) and the figure against its arithmetic.

vref_spread_3s (blocks/core/characterize.py _spread: max(|mu + 3 sigma - Vtt|, |mu - 3 sigma - Vtt|) / Vtt * 100):
  - on the real 40-sample mismatch MC at tt (spread_mc("tt", 40, 1)), the row recomputed here from the sample values
    as the harness wrote them to its result file, and the row's window Vtt * (1 +- row/100) against the samples'
    extremes (it holds them all, and is less than twice the widest);
  - on 200000 planted normal draws (fixed seed), the row against the same figure from the samples' 0.135 % and
    99.865 % quantiles;
  - info_spread_interval (measures.spread_interval_pct, a chi-square interval of sigma) against the quantiles of the
    sample sigma of 200000 simulated 40-sample sets.
The core MC yield (_yield, feeding mc_yield): a count made here of the samples outside +-2 % of Vref(tt), over
10 uA or not at the working point, on the real tt samples and on a planted set with 3 failures of 40 (92.5 %), with
harness.yield_of as a third count.  Vref(tt, 27 C, 1.2 V) is the core's op bench at that point.

Each check fails on a copy of the product with a planted fault (the bug_* patches below: a factor of 2, a swapped
edge or sign, min for max, the first crossing for the last).  Simulation: the ramp (about 9 s) and the core's
power-up, one op and the 40-sample MC (about 30 s), at one worker.
"""
import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from dovetail import ROOT, characterize, harness
from dovetail import blockbench as bb
from dovetail import measures as M
from dovetail.harness import run_grid, yield_of

from test_worst_case import OP, mc

pytestmark = pytest.mark.usefixtures("isolated_blocks")    # tests/conftest.py

T_FROM = 10e-6          # the ramp's end (tb_startup.ctl: VDD ramps in 10 us)
VTT_PLANT = 0.5


# ================================================================================== copies with planted faults

def _swap(src, old, new):
    assert src.count(old) == 1, f"the product's text changed: `{old}` is no longer there once"
    return src.replace(old, new)


def bug_first_exit(src):
    """Deliberate test bug: settle_time takes the first sample outside the band after the ramp, not the last."""
    return _swap(src, "k = out[-1]", "k = out[0]")


def bug_band_doubled(src):
    """Deliberate test bug: settle_time's band is +-2 % of the final value, not +-1 %."""
    return _swap(src, "<= tol * abs(vf)", "<= 2 * tol * abs(vf)")


def bug_band_one_sided(src):
    """Deliberate test bug: settle_time counts a sample outside the band only above the final value (the sign kept)."""
    return _swap(src, "np.abs(v - vf) <= tol", "(v - vf) <= tol")


def bug_edge_before(src):
    """Deliberate test bug: settle_time ends at the last sample outside the band, not the first one inside after it."""
    return _swap(src, "return float(t[k + 1] - t_from)", "return float(t[k] - t_from)")


def bug_ramp_kept(src):
    """Deliberate test bug: settle_time counts from time 0, not from the ramp's end."""
    return _swap(src, "return float(t[k + 1] - t_from)", "return float(t[k + 1])")


def bug_step_tol_doubled(src):
    """Deliberate test bug: the step check lets the figure move 10 % with the step halved."""
    return _swap(src, "STEP_TOL = 0.05 ", "STEP_TOL = 0.10 ")


def bug_six_sigma(src):
    """Deliberate test bug: vref_spread_3s at mu +- 6 sigma."""
    return _swap(src, "max(abs(mu + 3 * sd - vtt), abs(mu - 3 * sd - vtt))",
                 "max(abs(mu + 6 * sd - vtt), abs(mu - 6 * sd - vtt))")


def bug_min_side(src):
    """Deliberate test bug: vref_spread_3s takes the nearer of mu +- 3 sigma to Vtt (min for max)."""
    return _swap(src, "max(abs(mu + 3 * sd - vtt), abs(mu - 3 * sd - vtt))",
                 "min(abs(mu + 3 * sd - vtt), abs(mu - 3 * sd - vtt))")


def bug_mean_dropped(src):
    """Deliberate test bug: vref_spread_3s as 3 sigma alone, the mean's offset from Vtt left out."""
    return _swap(src, "max(abs(mu + 3 * sd - vtt), abs(mu - 3 * sd - vtt))", "3 * sd")


def bug_current_edge_swapped(src):
    """Deliberate test bug: the yield fails a sample drawing less than 10 uA, not more."""
    return _swap(src, 'pv["idd"] > 10e-6', 'pv["idd"] < 10e-6')


def bug_vref_band_one_sided(src):
    """Deliberate test bug: the yield fails a sample only above +2 % of Vref(tt) (the sign kept)."""
    return _swap(src, 'abs(pv["vref"] - vtt) > 0.02 * vtt', 'pv["vref"] - vtt > 0.02 * vtt')


def bug_vref_band_doubled(src):
    """Deliberate test bug: the yield's Vref band is +-4 % of Vref(tt)."""
    return _swap(src, 'abs(pv["vref"] - vtt) > 0.02 * vtt', 'abs(pv["vref"] - vtt) > 0.04 * vtt')


def bug_working_point_unchecked(src):
    """Deliberate test bug: the yield does not ask whether a sample is at the working point (physical())."""
    return _swap(src, 'bad = "failed" if pv is None else physical(pv)', 'bad = "failed" if pv is None else None')


def bug_interval_tails_swapped(src):
    """Deliberate test bug: spread_interval_pct takes each bound of sigma from the other tail of the chi-square."""
    src = _swap(src, "lo_sd = sd * math.sqrt((n - 1) / chi2.ppf(1 - a, n - 1))",
                "lo_sd = sd * math.sqrt((n - 1) / chi2.ppf(a, n - 1))")
    return _swap(src, "hi_sd = sd * math.sqrt((n - 1) / chi2.ppf(a, n - 1))",
                 "hi_sd = sd * math.sqrt((n - 1) / chi2.ppf(1 - a, n - 1))")


def _copy(path: Path, bug, tmp_path):
    """A copy of the product file `path` with the patch `bug` applied, loaded as a module of its own."""
    f = tmp_path / "blocks" / path.parent.name / path.name
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(bug(path.read_text()))
    s = importlib.util.spec_from_file_location(f"planted_{bug.__name__}", f)
    m = importlib.util.module_from_spec(s)
    s.loader.exec_module(m)
    return m


STARTUP = ROOT / "blocks" / "startup" / "characterize.py"
CORE = ROOT / "blocks" / "core" / "characterize.py"
MEASURES = ROOT / "dovetail" / "measures.py"


# ================================================================================== real runs (module fixtures)

@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """The harness's results and the core's kept states in a folder of this module's own (build/results untouched)."""
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(harness, "RESULTS", tmp_path_factory.mktemp("results"))
        mp.setattr(bb, "MEMO", {})
        yield


@pytest.fixture(scope="module")
def ramp(results, tmp_path_factory):
    """startup_time of the ramp grid at tt, 1.2 V, 27 C (ramp_rows at that one point) and the full Vref wave its
    figure was taken from (the bench's own post, wrapped to keep the wave)."""
    import dataclasses
    su = characterize._load_block("startup")
    su.WAVE_DIR = tmp_path_factory.mktemp("waves")
    b = su.bench("startup")
    kept = {}

    def post(cond, w):
        kept["t"], kept["v"] = (np.array(x, float) for x in w["vr"])
        return b.post(cond, w)
    wrapped = dataclasses.replace(b, post=post)
    su.bench = lambda *a, **k: wrapped
    rows = su.ramp_rows(("tt",), vdds=(1.2,), temps=(27.0,))
    return rows["startup_time"], kept["t"], kept["v"]


@pytest.fixture(scope="module")
def core_mc(results):
    """The core's 40-sample mismatch MC at tt, 27 C, 1.2 V (spread_mc("tt", 40, 1)), Vref(tt, 27 C, 1.2 V) from the op
    bench at that point, and the rows _spread made of them."""
    core = characterize._load_block("core")
    res = core.spread_mc("tt", 40, 1)
    g = run_grid(core.op_bench(), corners=("tt",), vdds=(1.2,), temps=(27.0,), views=("schematic",), run="vtt")
    vtt = g.points[0]["values"]["vref"]
    assert core.physical(g.points[0]["values"]) is None
    rows = {"vref_nom": {"value": vtt}}
    core._spread({"mc": 40, "seed0": 1}, ("tt",), "schematic", rows)
    return core, res, vtt, rows


# ================================================================================== startup_time

def scan_settle(t, v, t_from, tol=0.01):
    """The last crossing of the +-tol band around the final sample's value, after t_from: walk back from the end while
    the samples are inside; between the sample found (outside) and the next (inside) the crossing of the band's edge
    is interpolated linearly.  Returns (crossing time after t_from, the sample step there); (0, 0) when no sample
    after t_from lies outside."""
    t, v = list(map(float, t)), list(map(float, v))
    end = v[-1]
    band = tol * abs(end)
    i = len(v) - 1
    while i >= 0 and t[i] >= t_from:
        if not abs(v[i] - end) <= band:        # a sample that is not a number is outside
            break
        i -= 1
    if i < 0 or t[i] < t_from:
        return 0.0, 0.0
    if i == len(v) - 1:
        return t[i] - t_from, 0.0
    edge = end + band if v[i] > end else end - band
    frac = (v[i] - edge) / (v[i] - v[i + 1]) if math.isfinite(v[i]) else 1.0
    return t[i] + frac * (t[i + 1] - t[i]) - t_from, t[i + 1] - t[i]


def agree_settle(figure, t, v, t_from=T_FROM):
    """settle_time's figure (s) lies at or after the scan's crossing, by at most one sample step."""
    cross, step = scan_settle(t, v, t_from)
    assert -1e-12 <= figure - cross <= step + 1e-12, (figure, cross, step)
    return cross, step


def test_startup_time_real_ramp_against_a_scan(ramp):
    """The row at tt, 1.2 V, 27 C against the scan on the same wave: within one sample step (0.1 us) and 1 %, the
    figure at or after the crossing; the wave leaves the band above its final value after the ramp's overshoot."""
    row, t, v = ramp
    assert "error" not in row and (row["corner"], row["vdd"], row["temp"]) == ("tt", 1.2, 27.0)
    cross, step = agree_settle(row["value"] * 1e-6, t, v)
    assert abs(row["value"] - cross * 1e6) <= 0.01 * cross * 1e6 and 0 < step <= 0.1e-6 * (1 + 1e-9)
    assert 3.0 < cross * 1e6 < 100.0                 # a settling after the ramp, not a run without a start


def _exp_wave(v0, vf=0.5, tau=5e-6, dt=0.05e-6):
    """A linear ramp from 0 to v0 in 10 us, then an exponential approach to vf with time constant tau."""
    t = np.arange(0, 250e-6 + dt / 2, dt)
    x = t - T_FROM
    return t, np.where(x < 0, v0 * t / T_FROM, vf - (vf - v0) * np.exp(-np.maximum(x, 0) / tau))


def _ring_wave(sign, vf=0.5, a=0.3, tau=4e-6, half=2e-6, dt=0.05e-6):
    """vf (1 + sign a exp(-x/tau) cos(pi x/half)), x after the ramp end: peaks every 2 us, the one at 12 us still
    outside the band (0.3 e^-3 = 1.49 %), the next, at 14 us, inside (0.3 e^-3.5 = 0.91 %)."""
    t = np.arange(0, 250e-6 + dt / 2, dt)
    x = np.maximum(t - T_FROM, 0)
    return t, np.where(t < T_FROM, vf * t / T_FROM, vf * (1 + sign * a * np.exp(-x / tau) * np.cos(np.pi * x / half)))


def _reentry_wave(sign, vf=0.5, dt=0.05e-6):
    """An exponential approach from 0.1 V (tau 3 us: in the band from 3 ln 80 = 13.1 us) and a Gaussian bump of 3 % of
    vf (sign: above or below), centred 60 us after the ramp, 4 us wide: out of the band again from 60 - 4 sqrt(ln 3)
    to 60 + 4 sqrt(ln 3) us."""
    t, v = _exp_wave(0.1, vf, 3e-6, dt)
    x = t - T_FROM
    return t, v + sign * 0.03 * vf * np.exp(-((x - 60e-6) / 4e-6) ** 2)


def planted_waves():
    """(name, t, v, the settling time by hand)."""
    out = []
    for v0, side in ((0.1, "below"), (0.9, "above")):
        t, v = _exp_wave(v0)
        out.append((f"exponential from {side}", t, v, 5e-6 * math.log(abs(0.5 - v0) / (0.01 * 0.5))))
    for sign, side in ((1, "above"), (-1, "below")):
        t, v = _ring_wave(sign)
        # the last band exit: in the lobe that peaks 12 us after the ramp, where 0.3 exp(-x/4us) cos(pi x/2us) = 0.01
        x = brentq(lambda x: 0.3 * math.exp(-x / 4e-6) * math.cos(math.pi * x / 2e-6) - 0.01, 12e-6, 13e-6)
        out.append((f"ringing, last exit {side}", t, v, x))
    for sign, side in ((1, "above"), (-1, "below")):
        t, v = _reentry_wave(sign)
        out.append((f"entered, left {side}, entered again", t, v, 60e-6 + 4e-6 * math.sqrt(math.log(3.0))))
    return out


WAVES = planted_waves()


def check_planted(settle_time):
    """settle_time on every planted wave against the hand answer and the scan: at or after the hand answer, within
    one sample step (0.05 us)."""
    for name, t, v, want in WAVES:
        got = settle_time(t, v, T_FROM)
        assert want - 1e-12 <= got <= want + 0.05e-6 + 1e-12, (name, got, want)
        agree_settle(got, t, v)


@pytest.mark.parametrize("case", range(len(WAVES)), ids=[w[0] for w in WAVES])
def test_scan_finds_the_hand_answer(case):
    """The scan itself on each planted wave: the hand answer within 1 ns (linear interpolation over 0.05 us)."""
    name, t, v, want = WAVES[case]
    cross, step = scan_settle(t, v, T_FROM)
    assert abs(cross - want) <= 1e-9 and step == pytest.approx(0.05e-6)


def test_settle_time_planted_waves():
    """The product's settle_time on the planted waves (the answers 21.9, 12.5 and 64.2 us: the first entry into the
    band, the envelope's 1 % time and the first entry before the bump lie 1 us or more away)."""
    su = characterize._load_block("startup")
    check_planted(su.settle_time)
    assert su.settle_time(*_exp_wave(0.5)[:2], T_FROM) == 0.0 and scan_settle(*_exp_wave(0.5)[:2], T_FROM)[0] == 0.0


@pytest.mark.parametrize("bug", [bug_first_exit, bug_band_doubled, bug_band_one_sided, bug_edge_before, bug_ramp_kept])
def test_settle_time_planted_fault_fails(bug, tmp_path, ramp):
    """Each planted fault of settle_time fails the planted waves' check; all but the one-sided band (the real wave
    leaves the band above) fail the real wave's too."""
    m = _copy(STARTUP, bug, tmp_path)
    with pytest.raises(AssertionError):
        check_planted(m.settle_time)
    _, t, v = ramp
    if bug is not bug_band_one_sided:
        with pytest.raises(AssertionError):
            agree_settle(m.settle_time(t, v, T_FROM), t, v)


def _step_row(full, half):
    return {"corner": "ss", "vdd": 1.0, "temp": -40.0, "t_settle_us": full, "t_settle_half_us": half}


STEP_CASES = [(10.0, 10.4999, True), (10.0, 10.5001, False), (10.0, 9.5001, True), (10.0, 9.4999, False),
              (10.0, 10.5, True)]


def check_step(step_verdict):
    """Just inside and just past 5 % on either side (4.999 %, 5.001 %), and 5 % itself (not more than 5 %: passes);
    the figure is 100 |half - full| / full."""
    for full, half, ok in STEP_CASES:
        v = step_verdict([_step_row(full, half), _step_row(8.0, 8.0)])
        assert v["ok"] is ok, (full, half, v)
        assert v["value"] == pytest.approx(100 * abs(half - full) / full, rel=1e-9)


def test_step_check_just_past():
    """The halved-step rule at its edge (4.9 % and 5.1 %: tests/test_startup.py::test_step_check_gate)."""
    check_step(characterize._load_block("startup").step_verdict)


def test_step_check_planted_fault_fails(tmp_path):
    with pytest.raises(AssertionError):
        check_step(_copy(STARTUP, bug_step_tol_doubled, tmp_path).step_verdict)


# ================================================================================== vref_spread_3s

def spread_figure(vals, vtt):
    """max(|mu + 3 sigma - Vtt|, |mu - 3 sigma - Vtt|) / Vtt in %, mu and the sample sigma by numpy."""
    vals = np.asarray(vals, float)
    mu, sd = vals.mean(), vals.std(ddof=1)
    return max(abs(mu + 3 * sd - vtt), abs(mu - 3 * sd - vtt)) / vtt * 100


def _raw_vref(res):
    """Vref of each sample as the harness wrote it to its result file."""
    d = json.loads(Path(res.path).read_text())
    assert len(d["samples"]) == 40 and all(s["ok"] for s in d["samples"])
    return np.array([s["points"][0]["values"]["vref"] for s in d["samples"]], float)


def check_spread_real(row, res, vtt):
    """The row from the raw samples (to 1e-9), and its window Vtt (1 +- row/100) holds the samples' extremes but is
    less than twice as wide as the farthest of them."""
    vals = _raw_vref(res)
    assert row == pytest.approx(spread_figure(vals, vtt), rel=1e-9)
    widest = np.abs(vals - vtt).max() / vtt * 100
    assert widest <= row < 2 * widest, (row, widest)
    return widest


def test_spread_real_mc_recomputed(core_mc):
    core, res, vtt, rows = core_mc
    e = rows["vref_spread_3s"]
    assert "error" not in e and e["corner"] == "tt" and e["samples"] == 40
    check_spread_real(e["value"], res, vtt)


N_DRAWS = 200_000


_PLANTED: dict = {}


def _normal_set(mu, sd, n=N_DRAWS, seed=2026):
    """n normal draws (fixed seed) and a harness-shaped MC result of them (built once per set)."""
    if (mu, sd) not in _PLANTED:
        vals = np.random.default_rng(seed).normal(mu, sd, n)
        _PLANTED[(mu, sd)] = vals, mc("tt", 1.2, 27.0, lambda k: {**OP, "vref": float(vals[k])}, n=n)
    return _PLANTED[(mu, sd)]


def check_spread_quantiles(core, monkeypatch, mu, sd):
    """The row on N_DRAWS planted normal samples against the same figure from their 0.135 % and 99.865 % quantiles
    (within 3 %), each quantile against mu -+ 3 sigma (within 3 % of 3 sigma)."""
    vals, res = _normal_set(mu, sd)
    monkeypatch.setattr(core, "spread_mc", lambda c, n, seed0, view="schematic", blocks_dir=None: res)
    rows = {"vref_nom": {"value": VTT_PLANT}}
    core._spread({"mc": N_DRAWS, "seed0": 1}, ("tt",), "schematic", rows)
    lo, hi = np.quantile(vals, [0.00135, 0.99865])
    m, s = vals.mean(), vals.std(ddof=1)
    assert abs(lo - (m - 3 * s)) <= 0.03 * 3 * s and abs(hi - (m + 3 * s)) <= 0.03 * 3 * s
    by_quantiles = max(abs(hi - VTT_PLANT), abs(lo - VTT_PLANT)) / VTT_PLANT * 100
    assert rows["vref_spread_3s"]["value"] == pytest.approx(by_quantiles, rel=0.03)
    return rows["vref_spread_3s"]["value"], by_quantiles


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_spread_against_sample_quantiles(core_mc, monkeypatch, offset):
    """A mean 1 mV above or below Vtt, sigma 3 mV: the row 2 % by either method."""
    core = core_mc[0]
    row, q = check_spread_quantiles(core, monkeypatch, VTT_PLANT + offset, 3e-3)
    assert row == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("bug", [bug_six_sigma, bug_min_side, bug_mean_dropped])
def test_spread_planted_fault_fails(bug, core_mc, monkeypatch, tmp_path):
    """Each planted fault fails both checks: the quantiles' and the real MC's recomputation."""
    _, res, vtt, _ = core_mc
    m = _copy(CORE, bug, tmp_path)
    with pytest.raises(AssertionError):
        check_spread_quantiles(m, monkeypatch, VTT_PLANT + 1e-3, 3e-3)
    monkeypatch.setattr(m, "spread_mc", lambda c, n, seed0, view="schematic", blocks_dir=None: res)
    rows = {"vref_nom": {"value": vtt}}
    m._spread({"mc": 40, "seed0": 1}, ("tt",), "schematic", rows)
    with pytest.raises(AssertionError):
        check_spread_real(rows["vref_spread_3s"]["value"], res, vtt)


def sigma_bounds(n=40, conf=0.95, sets=200_000, seed=7):
    """The bounds of sigma, as multiples of a sample sigma s of n samples, from simulated sets: s / sigma's
    (1 + conf) / 2 and (1 - conf) / 2 quantiles give sigma's lower and upper bound."""
    z = np.random.default_rng(seed).standard_normal((sets, n))
    r = z.std(axis=1, ddof=1)
    a = (1 - conf) / 2
    q_lo, q_hi = np.quantile(r, [a, 1 - a])
    return 1 / q_hi, 1 / q_lo


SIGMA_BOUNDS = None


def check_interval(spread_interval_pct, mu, sd, vtt):
    """spread_interval_pct against the figure at the simulated bounds of sigma, within 1 %."""
    global SIGMA_BOUNDS
    SIGMA_BOUNDS = SIGMA_BOUNDS or sigma_bounds()
    fig = lambda s: max(abs(mu + 3 * s - vtt), abs(mu - 3 * s - vtt)) / vtt * 100  # noqa: E731
    lo, hi = spread_interval_pct(mu, sd, 40, vtt)
    assert lo == pytest.approx(fig(sd * SIGMA_BOUNDS[0]), rel=0.01)
    assert hi == pytest.approx(fig(sd * SIGMA_BOUNDS[1]), rel=0.01)
    return lo, hi


def test_spread_interval_against_simulated_sigma(core_mc):
    """On the real MC: info_spread_interval's bounds (the upper its figure) from the chi-square interval against the
    simulated sample sigma's quantiles; a planted mean and sigma besides."""
    _, res, vtt, rows = core_mc
    vals = _raw_vref(res)
    lo, hi = check_interval(M.spread_interval_pct, vals.mean(), vals.std(ddof=1), vtt)
    i = rows["info_spread_interval"]
    assert i["value"] == pytest.approx(hi, rel=1e-9) and f"{lo:.2f} .. {hi:.2f}" in i["what"]
    assert lo < rows["vref_spread_3s"]["value"] < hi
    check_interval(M.spread_interval_pct, 0.499, 2.8e-3, 0.5)


def test_spread_interval_planted_fault_fails(tmp_path):
    m = _copy(MEASURES, bug_interval_tails_swapped, tmp_path)
    with pytest.raises(AssertionError):
        check_interval(m.spread_interval_pct, 0.499, 2.8e-3, 0.5)


# ================================================================================== core MC yield

def count_passing(samples, vtt):
    """Samples that ran, sit at the working point (1..20 uA, Vref 0.3..0.7 V, settled: Vref moved at most 20 uV and the
    current at most 1 % over the last 0.1 ms), draw at most 10 uA and have Vref within +-2 % of vtt."""
    good = 0
    for s in samples:
        if not s["ok"] or not s.get("points"):
            continue
        v = s["points"][0]["values"]
        working = 1e-6 <= v["idd"] <= 20e-6 and 0.3 <= v["vref"] <= 0.7 and abs(v.get("vdrift", 0.0)) <= 20e-6 \
            and abs(v.get("idrift", 0.0)) <= 0.01 * v["idd"]
        good += working and v["idd"] <= 10e-6 and abs(v["vref"] - vtt) <= 0.02 * vtt
    return good


def core_yield(core, monkeypatch, res, vtt):
    """_yield of `core` fed the MC result `res` in place of its ss, 1.0 V, -40 C run."""
    monkeypatch.setattr(core, "powerup_states", lambda *a, **k: None)
    monkeypatch.setattr(core, "op_bench", lambda blocks_dir=None, **k: "op bench")
    monkeypatch.setattr(core, "run_mc", lambda *a, **k: res)
    rows = {"vref_nom": {"value": vtt}}
    core._yield({"mc": 40, "seed0": 1}, "schematic", rows)
    return rows["info_core_mc_yield"]


def planted_yield_set(vtt=VTT_PLANT):
    """40 samples, 3 failing: Vref 2.01 % low, 10.1 uA, not settled (Vref moved 30 uV, inside the band at 10 uA or
    less); beside them passing samples near each edge (Vref 1.99 % high and low, 9.9 uA)."""
    over = {3: {"vref": vtt * (1 - 0.0201)}, 17: {"idd": 10.1e-6}, 30: {"vdrift": 30e-6},
            5: {"vref": vtt * (1 + 0.0199)}, 6: {"vref": vtt * (1 - 0.0199)}, 7: {"idd": 9.9e-6}}
    return mc("ss", 1.0, -40.0, lambda k: {**OP, "vref": vtt * (1 + 0.001 * math.sin(k)), **over.get(k, {})})


def check_yield(core, monkeypatch, res, vtt):
    e = core_yield(core, monkeypatch, res, vtt)
    assert e["value"] == pytest.approx(100.0 * count_passing(res.samples, vtt) / 40, abs=1e-9), e
    return e


def test_yield_planted_three_of_forty():
    """3 of 40 fail: 92.5 % by the count here, by _yield and by harness.yield_of."""
    res = planted_yield_set()
    assert count_passing(res.samples, VTT_PLANT) == 37
    with pytest.MonkeyPatch.context() as mp:
        e = check_yield(characterize._load_block("core"), mp, res, VTT_PLANT)
    assert e["value"] == pytest.approx(92.5) and sum(e["fails"].values()) == 3
    for s in res.samples:
        s["figures"] = dict(s["points"][0]["values"])
    y = yield_of(res.samples, [("vref", 0.98 * VTT_PLANT, 1.02 * VTT_PLANT), ("idd", 1e-6, 10e-6),
                               ("vdrift", -20e-6, 20e-6)])
    assert (y["passed"], y["yield"]) == (37, 0.925)


def test_yield_real_samples(core_mc, monkeypatch):
    """The real tt MC's 40 samples through _yield's count (in place of its ss, 1.0 V, -40 C run: the count is checked,
    not that run's figure) against the count here, around the measured Vref(tt)."""
    _, res, vtt, _ = core_mc
    e = check_yield(characterize._load_block("core"), monkeypatch, res, vtt)
    assert 0.0 < e["value"] <= 100.0


@pytest.mark.parametrize("bug", [bug_current_edge_swapped, bug_vref_band_one_sided, bug_vref_band_doubled,
                                 bug_working_point_unchecked])
def test_yield_planted_fault_fails(bug, tmp_path, monkeypatch):
    m = _copy(CORE, bug, tmp_path)
    with pytest.raises(AssertionError):
        check_yield(m, monkeypatch, planted_yield_set(), VTT_PLANT)
