"""Every worst, least or greatest value that is judged or reported, on unequal inputs in both orders (no ngspice).

Each such value has a test on unequal inputs, in both orders, that fails if min and max change places: each one
is fed planted figures in which the extreme point stands FIRST and, in a second
case, LAST (in the order the code walks: the harness's corner, supply, temperature order for a grid, seed order for
a Monte Carlo, the table's order for a table, the array's order for a wave), with every other figure on the other
side of it.  Taking min for max (or max for min), or the first or the last element in place of the extreme, then
reads another figure or names another point, and the test fails.  Where the extreme is a magnitude, the planted
extreme is negative and larger signed figures of smaller magnitude stand beside it.

Covered here: the measures (box TC, line regulation's box, lowest PSRR over frequency, overshoot in either step
direction, the last exit from the settling band, the spread figure and its interval), the spec row's margin, the
harness's yield, the core's rows and information (core_current, vref_tc_box, vref_line_reg, psrr_dc, psrr_1meg,
psrr_min_band with its frequency, noise_1k, pm_core, vref_spread_3s and info_spread_interval, the MC yield count, info_psrr_sweep with its per-corner
table, info_tc_tc1 and its table, info_pnp_noise, the sensitivity table's order, the nearest kept state), the
amplifier's (amp_gain, amp_offset_3s, the amplifier-alone table), the start-up's (startup_time and
startup_off_current over the ramp grid, info_startup_table, the slowest point of the plot, the brown-out and slow
ramp figures, the step check's choice of the slowest points and its verdict, the Monte Carlo's slowest sample, the
settling and release times of a wave with a sample that is not a number), the trade-off study's noise and offset,
the CI stage table's order, the benchmark's usable parallelism, the area report's largest examples and the pnp
array's shape, and the milestone-1 hand analyses' worst margins (headroom, first-stage load, CM window).

The grids, Monte Carlo runs and bench results are planted in place of the harness's (tests/test_worst_case.py's
helpers); the aggregation code is the product's own.
"""
import importlib.util
import json
import math
import statistics
from types import SimpleNamespace

import numpy as np
import pytest

from dovetail import ROOT, area, benchmark, cistages, spec
from dovetail import blockbench as bb
from dovetail import measures as M
from dovetail.analysis import budgets as bd
from dovetail.analysis import headroom as hd
from dovetail.harness import state_file, yield_of

from test_worst_case import AC, CI, OP, ST, TEMPS, VDDS, _gauss, _load, grid, mc, verdict, where  # noqa: F401
from test_worst_case import amp, core, spread_gauss, su  # noqa: F401 (the blocks' characterize.py as module fixtures)

ENDS = ("first", "last")


def end_point(at, corners=CI, vdds=VDDS, temps=TEMPS):
    """The grid's first or last point in the harness's order (corner, supply, temperature)."""
    i = 0 if at == "first" else -1
    return corners[i], float(vdds[i]), float(temps[i])


def index(c, v, t, corners=CI, vdds=VDDS, temps=TEMPS):
    """Position of a point in the harness's order (0 .. n-1): the background figures are made distinct with it."""
    return (corners.index(c) * len(vdds) + vdds.index(v)) * len(temps) + temps.index(t)


@pytest.fixture
def fresh(isolated_blocks, monkeypatch):
    """A fresh bench memo, the committed reports and plots untouched (tests/conftest.py)."""
    monkeypatch.setattr(bb, "MEMO", {})


# =============================================================================================== measures

@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("peak", ["early", "late"])
def test_tc_box_is_max_minus_min(order, peak):
    """A bowed Vref whose highest and lowest samples lie inside the sweep (never its ends), the peak early or late,
    the sweep given rising or falling in temperature: the box TC takes max - min of both axes."""
    temps = [-40.0, -10.0, 27.0, 80.0, 125.0]
    vals = [0.5010, 0.5030, 0.5020, 0.5000, 0.5015] if peak == "early" else [0.5015, 0.5000, 0.5020, 0.5030, 0.5010]
    want = (0.5030 - 0.5000) / (statistics.fmean(vals) * 165.0) * 1e6
    if order == "reversed":
        temps, vals = temps[::-1], vals[::-1]
    assert M.tc_box_ppm(temps, vals) == pytest.approx(want, rel=1e-12)
    assert M.tc_box_ppm(temps, vals, nominal=0.5) == pytest.approx(0.003 / (0.5 * 165.0) * 1e6, rel=1e-12)


@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("peak", ["early", "late"])
def test_line_regulation_box_is_max_minus_min(order, peak):
    """maxdelta: (max - min of Vref) / (max - min of VDD); the extremes of Vref at the middle supplies."""
    vdds = [1.0, 1.1, 1.2, 1.3]
    vals = [0.5000, 0.5009, 0.4997, 0.5002] if peak == "early" else [0.5002, 0.4997, 0.5009, 0.5000]
    if order == "reversed":
        vdds, vals = vdds[::-1], vals[::-1]
    assert M.line_regulation_mv_per_v(vdds, vals, "maxdelta") == pytest.approx(1.2e-3 / 0.3 * 1e3, rel=1e-9)


def _two_dips(f, deep_at, shallow_at):
    """Supply gain with two peaks (Gaussian in log f): -10 dB at deep_at and -15 dB at shallow_at, over a -60 dB floor
    (PSRR 10 dB and 15 dB at the peaks, 60 dB elsewhere)."""
    lf = np.log10(f)
    db = -60.0 + 50.0 * np.exp(-((lf - math.log10(deep_at)) / 0.3) ** 2) \
        + 45.0 * np.exp(-((lf - math.log10(shallow_at)) / 0.3) ** 2)
    return 10 ** (db / 20) + 0j


@pytest.mark.parametrize("deep", ["low", "high"])
def test_psrr_min_takes_the_lowest_of_two_dips(deep):
    """Two dips of the PSRR at 100 Hz and 316 kHz, the deeper one first or last in frequency: the lowest PSRR and
    its frequency are the deeper dip's."""
    f = 10 ** (np.arange(0, 8 * 20 + 1) / 20)          # 1 Hz .. 100 MHz, 20 per decade
    lo, hi = 100.0, 10 ** 5.5
    deep_at, shallow_at = (lo, hi) if deep == "low" else (hi, lo)
    got, at = M.psrr_min_db(f, _two_dips(f, deep_at, shallow_at))
    assert got == pytest.approx(10.0, abs=0.02) and at == pytest.approx(deep_at, rel=0.01)


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_overshoot_in_either_step_direction(direction):
    """A rising step's peak is its highest sample, a falling step's its lowest: 20 % either way (a 1 % dip against the
    step before the peak is no overshoot)."""
    y = 0.5 + direction * np.array([0.0, -0.01, 0.3, 0.8, 1.2, 0.95, 1.05, 1.0])
    t = np.arange(y.size) * 1e-6
    assert M.overshoot(t, y) == pytest.approx(0.2)


@pytest.mark.parametrize("late", [False, True])
def test_settling_time_is_the_last_exit(late):
    """A wave inside the 1 % band but for one sample early (and, in the second case, one more later): the settling
    time ends after the last sample outside the band."""
    t = np.arange(101) * 1e-6
    y = np.full(101, 1.0)
    y[20] = 1.1
    if late:
        y[70] = 0.9
    k = 70 if late else 20
    # the band crossing is interpolated between the last sample outside (k) and the next (inside)
    assert M.settling_time(t, y) == pytest.approx(t[k] + (0.1 - 0.01) / 0.1 * 1e-6)


@pytest.mark.parametrize("side", [1.0, -1.0])
def test_spread_interval_on_either_side_of_vref(side):
    """The spread figure is the larger of |mu +- 3 sigma - Vref(tt)|: a mean above or below Vref(tt) gives the same
    interval, d + 3 sigma at the chi-square bounds of sigma."""
    vtt, d, sd = 0.5, 0.001, 0.005
    lo, hi = M.spread_interval_pct(vtt + side * d, sd, 40, vtt)
    assert lo == pytest.approx((d + 3 * sd * 0.8196) / vtt * 100, rel=2e-3)
    assert hi == pytest.approx((d + 3 * sd * 1.2842) / vtt * 100, rel=2e-3)


# =============================================================================================== spec, harness

@pytest.mark.parametrize("value,margin", [(0.491, 0.001), (0.508, 0.002)])
def test_row_margin_is_the_nearer_limit(value, margin):
    """A two-sided row's margin is the least of the distances to its limits: near the low limit or near the high."""
    row = spec.Row("x", 1, "p", ["core"], "c", "V", "t", lo=0.49, hi=0.51)
    assert row.margin(value) == pytest.approx(margin)
    assert spec.check_row(row, {"value": value}).margin == pytest.approx(margin)


@pytest.mark.parametrize("at", ENDS)
def test_yield_counts_a_failed_sample_wherever_it_stands(at):
    """One sample below the low limit and one above the high, first and last (or the other way round): both fail."""
    low, high = {"ok": True, "figures": {"a": 0.4}}, {"ok": True, "figures": {"a": 2.5}}
    good = [{"ok": True, "figures": {"a": 1.0 + 0.1 * k}} for k in range(8)]
    samples = [low] + good + [high] if at == "first" else [high] + good + [low]
    y = yield_of(samples, [("a", 0.5, 2.0)])
    assert (y["passed"], y["failed"], y["fails_by_spec"]["a"], y["yield"]) == (8, 2, 2, 0.8)


# =============================================================================================== core

@pytest.mark.parametrize("fn,want", [(max, 9.0), (min, 1.0)])
def test_worst_helper_in_both_orders(core, fn, want):
    pts = [{"k": k, "values": {"x": x}} for k, x in enumerate([1.0, 5.0, 9.0])]
    for order in (pts, pts[::-1]):
        p, v = core._worst(order, lambda p: p["values"]["x"], fn)
        assert v == want and p["values"]["x"] == want
    # a pick keeps the worst among the picked points only
    p, v = core._worst(pts, lambda p: p["values"]["x"], fn, pick=lambda p: p["k"] != (2 if fn is max else 0))
    assert v == 5.0


def op_rows(core, monkeypatch, **kw):
    g = grid(CI, VDDS, core.TEMPS_TC, OP, **kw)
    monkeypatch.setattr(core, "powerup_states", lambda *a, **k: None)
    monkeypatch.setattr(core, "op_bench", lambda blocks_dir=None, **k: "op bench")
    monkeypatch.setattr(core, "run_grid", lambda *a, **k: g)
    monkeypatch.setattr(bb, "MEMO", {})
    return core.op_rows(CI)


@pytest.mark.usefixtures("fresh")
@pytest.mark.parametrize("at", ENDS)
def test_core_current_greatest(core, monkeypatch, at):
    c, v, t = end_point(at, temps=core.TEMPS_TC)
    rows = op_rows(core, monkeypatch, plant={(c, v, t): {"idd": 9.5e-6}},
                   fn=lambda c_, v_, t_: {"idd": 3e-6 + 1e-8 * index(c_, v_, t_, temps=core.TEMPS_TC)})
    assert rows["core_current"]["value"] == pytest.approx(9.5) and where(rows["core_current"]) == (c, v, t)
    assert verdict("core_current", rows["core_current"]).status == "PASS"


@pytest.mark.usefixtures("fresh")
@pytest.mark.parametrize("at", ENDS)
def test_vref_tc_box_steepest_curve(core, monkeypatch, at):
    """The steepest (corner, VDD) curve at the first or the last of the loop; the others flatter, distinct."""
    c, v, _ = end_point(at)
    slope = {(c_, v_): 1e-7 * (1 + index(c_, v_, TEMPS[0])) for c_ in CI for v_ in VDDS}
    slope[(c, v)] = 2.5e-5                                             # 50 ppm/C of 0.5 V
    rows = op_rows(core, monkeypatch, fn=lambda c_, v_, t_: {"vref": 0.5 + slope[(c_, v_)] * (t_ - 27.0)})
    want = M.tc_box_ppm(core.TEMPS_TC, [0.5 + 2.5e-5 * (t - 27.0) for t in core.TEMPS_TC])
    assert rows["vref_tc_box"]["value"] == pytest.approx(want)
    assert (rows["vref_tc_box"]["corner"], rows["vref_tc_box"]["vdd"]) == (c, v)


@pytest.mark.usefixtures("fresh")
@pytest.mark.parametrize("at", ENDS)
def test_vref_line_reg_largest_magnitude(core, monkeypatch, at):
    """The steepest curve (falling, -4.5 mV/V) at the first or last (corner, T) of the loop; every other curve rises
    (1 to 3 mV/V): the row is the falling one's magnitude (the measure is a magnitude), never a rising curve's."""
    first = at == "first"
    c, t = (CI[0], core.TEMPS_TC[0]) if first else (CI[-1], core.TEMPS_TC[-1])

    def fn(c_, v_, t_):
        s = -4.5e-3 if (c_, t_) == (c, t) else 1e-3 + 2e-3 * (CI.index(c_) * 13 + core.TEMPS_TC.index(t_)) / 39
        return {"vref": 0.5 + s * (v_ - 1.2)}
    rows = op_rows(core, monkeypatch, fn=fn)
    assert rows["vref_line_reg"]["value"] == pytest.approx(4.5)
    assert (rows["vref_line_reg"]["corner"], rows["vref_line_reg"]["temp"]) == (c, t)


def ac_rows(core, **kw):
    g = grid(CI, VDDS, TEMPS, AC, **kw)
    rows = {}
    core._ac_rows(g, rows)
    return rows


@pytest.mark.parametrize("at", ENDS)
@pytest.mark.parametrize("row,key,low", [("psrr_dc", "psrr_dc", 51.0), ("psrr_1meg", "psrr_1meg", 21.0),
                                         ("psrr_min_band", "psrr_min", 2.0), ("pm_core", "pm", 56.0)])
def test_ac_rows_least(core, at, row, key, low):
    """The lowest point first or last; the others above it, each different."""
    p = end_point(at)
    rows = ac_rows(core, fn=lambda c, v, t: {key: AC[key] + 0.1 * index(c, v, t)}, plant={p: {key: low}})
    assert (rows[row]["value"], where(rows[row])) == (low, p)
    assert verdict(row, rows[row]).status == "PASS"


@pytest.mark.parametrize("at", ENDS)
def test_noise_1k_greatest_among_its_points(core, at):
    """noise_1k: the highest among VDD 1.2 V at 27 and 125 C, first or last of them; a higher figure at the grid's
    first and last points (1.0 V, -40 C and 1.3 V, 125 C) lies outside the row's condition."""
    p = ("tt", 1.2, 27.0) if at == "first" else ("ff", 1.2, 125.0)
    plant = {p: {"noise_1k": 0.9}, end_point("first"): {"noise_1k": 1.4}, end_point("last"): {"noise_1k": 1.5}}
    rows = ac_rows(core, fn=lambda c, v, t: {"noise_1k": 0.3 + 0.01 * index(c, v, t)}, plant=plant)
    assert (rows["noise_1k"]["value"], where(rows["noise_1k"])) == (0.9, p)


spread = spread_gauss          # the planted spread runs (tests/test_worst_case.py)


@pytest.mark.parametrize("at", ENDS)
def test_vref_spread_worst_corner_and_its_interval(core, monkeypatch, at):
    """The widest corner (mean 1 mV low, 2.8 mV sigma) first or last of the corners; the others narrower, one of
    them with a mean further off (3 mV high, but 0.5 mV sigma).  The row and its 95 % interval come from the widest."""
    worst, other = (CI[0], CI[-1]) if at == "first" else (CI[-1], CI[0])
    rows = spread(core, monkeypatch, {worst: (0.499, 2.8e-3), "ss": (0.5, 1.0e-3), other: (0.503, 0.5e-3)})
    e = rows["vref_spread_3s"]
    sp = max(abs(0.499 + 3 * 2.8e-3 - 0.5), abs(0.499 - 3 * 2.8e-3 - 0.5)) / 0.5 * 100
    assert e["corner"] == worst and e["value"] == pytest.approx(sp)
    lo, hi = M.spread_interval_pct(0.499, 2.8e-3, 40, 0.5)
    i = rows["info_spread_interval"]
    assert i["corner"] == worst and i["value"] == pytest.approx(hi) and f"{lo:.2f} .. {hi:.2f}" in i["what"]


@pytest.mark.parametrize("at", ENDS)
def test_vref_spread_failed_corner_wins(core, monkeypatch, at):
    """A corner with a failed sample stands as the worst (no figure) first or last of the corners."""
    bad = CI[0] if at == "first" else CI[-1]
    rows = spread(core, monkeypatch, {c: None if c == bad else (0.5, 1e-3) for c in CI})
    e = rows["vref_spread_3s"]
    assert "error" in e and e["corner"] == bad and "info_spread_interval" not in rows


@pytest.mark.parametrize("at", ENDS)
def test_core_mc_yield_counts_the_bad_sample_first_or_last(core, monkeypatch, at):
    k_bad = 0 if at == "first" else 39
    monkeypatch.setattr(core, "powerup_states", lambda *a, **k: None)
    monkeypatch.setattr(core, "op_bench", lambda blocks_dir=None, **k: "op bench")
    monkeypatch.setattr(core, "run_mc", lambda bench, n, corner, vdds, temps, view, run, seed0:
                        mc(corner, vdds[0], temps[0], lambda k: {**OP, **({"idd": 10.5e-6} if k == k_bad else {})},
                           n=n, seed0=seed0))
    rows = {"vref_nom": {"value": 0.5}}
    core._yield({"mc": 40, "seed0": 1}, "schematic", rows)
    assert rows["info_core_mc_yield"]["value"] == pytest.approx(97.5)
    assert rows["info_core_mc_yield"]["fails"] == {"core current > 10 uA": 1}


@pytest.mark.parametrize("at", ENDS)
def test_psrr_min_band_least_with_its_frequency(core, at):
    """psrr_min_band: the lowest in-band PSRR at the grid's first or last point, below 0 dB (a supply gain), every
    other point higher and each different, and the frequencies different at every point: the row's figure, point
    and frequency are the lowest point's (max for min, or the first or last point for the least, read another)."""
    p = end_point(at)
    rows = ac_rows(core, fn=lambda c, v, t: {"psrr_min": 1.0 + 0.1 * index(c, v, t),
                                             "f_psrr_min": 1e4 * (1 + index(c, v, t))},
                   plant={p: {"psrr_min": -4.9, "f_psrr_min": 1.26e5}})
    e = rows["psrr_min_band"]
    assert (e["value"], where(e), e["f_hz"]) == (-4.9, p, 1.26e5)
    assert verdict("psrr_min_band", e).status == "FAIL"


PSRR_INFO = {**AC, "psrr_min": -5.0, "f_psrr_min": 3e4}


@pytest.mark.parametrize("at", ENDS)
def test_psrr_sweep_lowest_point_and_per_corner_table(core, at):
    """The lowest PSRR of the grid at its first or last point; each corner's own lowest at that corner's first or
    last point; every other point higher, each different."""
    plant = {}
    for i, c in enumerate(CI):
        p = end_point(at, corners=(c,))
        plant[p] = {"psrr_min": -7.0 - i, "f_psrr_min": 1e4 * (i + 1)}
    p_worst = end_point(at)
    plant[p_worst] = {"psrr_min": -12.0, "f_psrr_min": 5e4}
    g = grid(CI, VDDS, TEMPS, PSRR_INFO, fn=lambda c, v, t: {"psrr_min": -1.0 - 0.1 * index(c, v, t)}, plant=plant)
    e = core.psrr_sweep(g, blocks_dir="planted")
    assert (e["value"], where(e), e["f_hz"]) == (-12.0, p_worst, 5e4)
    want = {c: plant[end_point(at, corners=(c,))]["psrr_min"] for c in CI}
    assert {r["corner"]: r["psrr_min_db"] for r in e["table"]} == want
    assert all((r["vdd"], r["temp"]) == end_point(at)[1:] for r in e["table"])


def op_points(corner, curv, temps, rising=0.0, vdd=1.2):
    """Op points at one corner and supply: Vref a parabola of curvature curv peaking at 40 C, tilted by `rising`."""
    return [{"corner": corner, "vdd": vdd, "temp": t, "view": "schematic",
             "values": {**OP, "vref": 0.5 - curv * (t - 40.0) ** 2 + rising * (t - 27.0)}} for t in temps]


@pytest.mark.parametrize("tilt", [2e-5, -2e-5])
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_tc1_table_span_and_peak(core, tilt, order):
    """Vref rising (peak at 125 C) or falling (peak at -40 C), the points given in rising or falling temperature:
    the span is max - min, the peak temperature the highest Vref's."""
    pts = op_points("tt", 0.0, core.TEMPS_TC, rising=tilt)
    if order == "reversed":
        pts = pts[::-1]
    (r,) = core.tc1_table({1.0: pts})
    assert r["span_mv"] == pytest.approx(abs(tilt) * 165.0 * 1e3)
    assert r["t_peak_c"] == (125.0 if tilt > 0 else -40.0)
    assert r["tc_ppm"] == pytest.approx(M.tc_box_ppm(core.TEMPS_TC, [p["values"]["vref"] for p in
                                                                     sorted(pts, key=lambda p: p["temp"])]))


@pytest.mark.usefixtures("fresh")
@pytest.mark.parametrize("at", ENDS)
def test_tc_tc1_largest_of_the_table(core, monkeypatch, at):
    """The table runs tt 0.75x, 1x, 1.25x, then ss: the largest TC planted at its first row (tt, 0.75x) or its last
    (ss, 1.25x), every other row flatter."""
    big = ("tt", 0.75) if at == "first" else ("ss", 1.25)
    curv = {(c, k): 1e-7 * (1 + 0.1 * i) for i, (c, k) in enumerate((c, k) for c in ("tt", "ss")
                                                                      for k in (0.75, 1.0, 1.25))}
    curv[big] = 3e-7
    monkeypatch.setattr(core, "tc1_grid", lambda corner, scale, view="schematic", blocks_dir=None:
                        SimpleNamespace(points=op_points(corner, curv[(corner, scale)], core.TEMPS_TC)))
    e = core.tc_tc1({"vref_tc_box": {"value": 40.0, "corner": "ss", "vdd": 1.0}}, CI)
    assert [(r["corner"], r["tc1_x"]) for r in e["table"]][0 if at == "first" else -1] == big
    assert (e["corner"], e["tc1_x"]) == big and e["value"] == max(r["tc_ppm"] for r in e["table"])
    assert e["value"] > 1.5 * sorted(r["tc_ppm"] for r in e["table"])[-2]


@pytest.mark.parametrize("at", ENDS)
def test_pnp_noise_greatest_at_the_core_current(core, monkeypatch, at):
    """The largest difference V_BE noise at 1x the core's current, at the grid's first or last point; larger figures
    at 3x (every point) are outside the figure."""
    pick = ("tt", 27.0) if at == "first" else ("ff", 125.0)

    def run(bench, corners, vdds, temps, views):
        pts = []
        for c in corners:
            for t in temps:
                k = 1 + corners.index(c) * 2 + temps.index(t)
                vals = {}
                for label, x in core.PNP_MULT:
                    n1 = 10.0 * k if label == "1x" else 500.0 * x
                    vals[f"nq1_{label}"], vals[f"nq2_{label}"] = (300.0, 100.0) if (c, t) == pick and label == "1x" \
                        else (n1, n1 / 3)
                pts.append({"corner": c, "vdd": 1.2, "temp": t, "view": views[0], "values": vals})
        return SimpleNamespace(points=pts)
    monkeypatch.setattr(core, "run_grid", run)
    monkeypatch.setattr(bb, "load", lambda *a, **k: "pnp noise bench")
    e = core.pnp_noise(CI)
    assert (e["corner"], e["temp"]) == pick and e["value"] == pytest.approx(math.hypot(300.0, 100.0))
    assert {(r["corner"], r["temp"]) for r in e["table"]} == {pick}


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_nearest_kept_state(core, monkeypatch, tmp_path, order):
    """A DC op starts from the kept power-up state at the nearest of the power-up temperatures, whichever order they
    are listed in."""
    monkeypatch.setattr(core, "_states", lambda blocks_dir=None, kind="powerup": tmp_path / kind)
    temps = (27.0, -40.0) if order == "forward" else (-40.0, 27.0)
    for t in temps:
        f = state_file(tmp_path / "powerup", {"view": "schematic", "corner": "ss", "vdd": 1.0, "temp": t})
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(f"* {t}\n")
    at = core._state_at(None, "powerup", temps)
    for t, near in ((-25.0, -40.0), (-10.0, -40.0), (5.0, 27.0), (125.0, 27.0)):
        f = at({"view": "schematic", "corner": "ss", "vdd": 1.0, "temp": t})
        assert f.read_text() == f"* {near}\n", (t, f)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_sensitivity_table_largest_first(core, monkeypatch, tmp_path, order):
    """The sensitivity table lists the devices by the size of their Vref shift per sigma, largest first (a negative
    shift by its magnitude), whichever order the netlist gives them in; the figure is their root sum of squares."""
    devs = [{"device": f"M{k}", "source": f"vg{k}", "type": "n", "w": 1.0, "l": 1.0} for k in range(4)]
    dv = {"M0": -4e-4, "M1": 1e-4, "M2": 3e-4, "M3": -0.5e-4}          # Vref shift per mV of gate source
    if order == "reversed":
        devs = devs[::-1]
    net = tmp_path / "core.spice"
    net.write_text("* planted\n")
    monkeypatch.setattr(core, "run_mc", lambda *a, **k: SimpleNamespace(samples=[
        {"ok": True, "points": [{"values": {"vgn": 0.01 * (-1) ** s, "vgp": 0.01 * (-1) ** s}}]} for s in range(10)]))
    monkeypatch.setattr(bb, "load", lambda *a, **k: "avt bench")
    monkeypatch.setattr(bb, "dut_netlist", lambda *a, **k: net)
    monkeypatch.setattr(bb, "gate_sources", lambda text, block: (text, devs))
    monkeypatch.setattr(bb, "bench_files", lambda block, name: (net, net))
    monkeypatch.setattr(bb, "join_duts", lambda text, view, blocks_dir: text)
    monkeypatch.setattr(core, "_tt_state", lambda *a, **k: net)
    monkeypatch.setattr("dovetail.kit.model_header", lambda corner: "* kit\n")
    log = "\n".join(["vbase = 0.5", "dbase = 0.0"] + [f"vr = {0.5 + dv[d['device']]}" for d in devs]
                    + [f"vd = {1e-5}" for _ in devs] + ["vagain = 0.5"])
    monkeypatch.setattr("dovetail.sim.run_deck", lambda *a, **k: SimpleNamespace(log=log))
    e = core.sensitivity(n_avt=10)
    assert [r["device"] for r in e["table"]] == ["M0", "M2", "M1", "M3"]
    assert e["value"] == pytest.approx(math.sqrt(sum(r["vref_mv_per_sigma"] ** 2 for r in e["table"])))


# =============================================================================================== amplifier

def amp_rows(amp, monkeypatch, plant=None, fn=None, vid=None):
    g = grid(CI, VDDS, TEMPS, AC, plant=plant, fn=fn)
    monkeypatch.setattr(amp.core, "ac_grid", lambda corners, view="schematic", blocks_dir=None: g)
    monkeypatch.setattr(amp, "alone", lambda corners, view="schematic", blocks_dir=None: {})
    monkeypatch.setattr(amp.core, "spread_mc", lambda c, n, seed0, view="schematic", blocks_dir=None:
                        mc(c, 1.2, 27.0, lambda k: {**OP, "vid": (vid or (lambda k: 0.0))(k)}, n=n, seed0=seed0))
    return amp.measure({"mc": 40, "seed0": 1, "ci": True})


@pytest.mark.parametrize("at", ENDS)
def test_amp_gain_least(amp, monkeypatch, at):
    p = end_point(at)
    rows = amp_rows(amp, monkeypatch, fn=lambda c, v, t: {"amp_gain_db": 70.0 + 0.1 * index(c, v, t)},
                    plant={p: {"amp_gain_db": 61.0}})
    assert (rows["amp_gain"]["value"], where(rows["amp_gain"])) == (61.0, p)


@pytest.mark.parametrize("x", [3e-3, -3e-3])
@pytest.mark.parametrize("at", ENDS)
def test_amp_offset_far_sample_first_or_last(amp, monkeypatch, at, x):
    """One sample 3 mV off (above or below), the first or the last seed; the others +-0.05 mV: the figure is
    |mean| + 3 sigma on the mean's side, past the limit."""
    k_far = 0 if at == "first" else 39
    off = lambda k: x if k == k_far else (-1) ** k * 0.05e-3          # noqa: E731
    rows = amp_rows(amp, monkeypatch, vid=off)
    vals = [off(k) * 1e3 for k in range(40)]
    mu, sd = statistics.fmean(vals), statistics.stdev(vals)
    assert rows["amp_offset_3s"]["value"] == pytest.approx(math.copysign(abs(mu) + 3 * sd, x))
    assert verdict("amp_offset_3s", rows["amp_offset_3s"]).status == "FAIL"


ALONE = {"vos_sys": 1e-4, "gain_db": 80.0, "gbw": 1e6, "cm_lo": 0.3, "cm_hi": 0.9, "out_lo": 0.1, "out_hi": 1.0}
# figure: (the worst planted, the direction of the background away from it per grid position)
ALONE_WORST = {"gain_db": (62.0, +0.1), "gbw": (2e5, +1e4), "cm_lo": (0.45, -0.001), "cm_hi": (0.7, +0.001),
               "out_lo": (0.25, -0.001), "out_hi": (0.85, +0.001), "vos_sys": (-2e-3, +1e-5)}


@pytest.mark.parametrize("at", ENDS)
def test_amp_alone_table_worst_cases(amp, monkeypatch, at):
    """Each figure of the amplifier-alone table at its worst (lowest gain and bandwidth, highest low edges, lowest
    high edges, largest |offset|, the last negative beside positive ones) at the grid's first or last point."""
    p = end_point(at)
    fn = lambda c, v, t: {k: ALONE[k] + d * index(c, v, t) for k, (_, d) in ALONE_WORST.items()}  # noqa: E731
    g = grid(CI, VDDS, TEMPS, ALONE, fn=fn, plant={p: {k: w for k, (w, _) in ALONE_WORST.items()}})
    monkeypatch.setattr(bb, "load", lambda *a, **k: "amp bench")
    monkeypatch.setattr(amp, "run_grid", lambda *a, **k: g)
    e = amp.alone(CI)["info_amp_alone"]
    assert e["value"] == 62.0
    got = {r["figure"]: (r["value"], (r["corner"], r["vdd"], r["temp"])) for r in e["table"]}
    assert len(got) == len(ALONE_WORST)
    for label, key in (("open-loop gain", "gain_db"), ("unity-gain", "gbw"), ("input CM range, highest low", "cm_lo"),
                       ("input CM range, lowest high", "cm_hi"), ("output swing, highest low", "out_lo"),
                       ("output swing, lowest high", "out_hi"), ("systematic input offset", "vos_sys")):
        (v, at_p), = [x for f, x in got.items() if f.startswith(label)]
        assert (v, at_p) == (ALONE_WORST[key][0], p), key


# =============================================================================================== start-up

def ramp_rows(su, monkeypatch, tmp_path, **kw):
    g = grid(CI, VDDS, TEMPS, ST, **kw)
    monkeypatch.setattr(su, "ramp_grid", lambda *a, **k: g)
    monkeypatch.setattr(su, "plot_points", lambda *a, **k: pytest.fail("plot of planted points"))
    return su.ramp_rows(CI, blocks_dir=tmp_path)


@pytest.mark.parametrize("at", ENDS)
def test_startup_time_and_off_current_greatest(su, monkeypatch, tmp_path, at):
    """The slowest settling and the largest off current each at the grid's first or last point (the other one at
    the other end); the table's figure is the slowest too."""
    p, q = end_point(at), end_point("last" if at == "first" else "first")
    rows = ramp_rows(su, monkeypatch, tmp_path,
                     fn=lambda c, v, t: {"t_settle": 2.0 + 0.1 * index(c, v, t), "ioff": 1e-9 * (1 + index(c, v, t))},
                     plant={p: {"t_settle": 18.0}, q: {"ioff": 90e-9}})
    assert (rows["startup_time"]["value"], where(rows["startup_time"])) == (18.0, p)
    assert rows["startup_off_current"]["value"] == pytest.approx(90.0) and where(rows["startup_off_current"]) == q
    assert rows["info_startup_table"]["value"] == 18.0


@pytest.mark.parametrize("at", ENDS)
def test_brownout_and_slow_ramp_slowest(su, monkeypatch, at):
    p = end_point(at, vdds=(1.0, 1.3), temps=(-40.0, 125.0))

    def run(bench, corners, vdds, temps, views, run):
        return grid(corners, vdds, temps, {**ST, "vbefore": 0.5},
                    fn=lambda c, v, t: {"t_settle": 1.0 + 0.1 * index(c, v, t, corners, vdds, temps)},
                    plant={p: {"t_settle": 9.0}})
    monkeypatch.setattr(su, "run_grid", run)
    monkeypatch.setattr(su, "bench", lambda *a, **k: "bench")
    for ctl in ("startup_brownout", "startup_slow"):
        e = su._info(ctl, CI, "schematic", None, "planted")
        assert (e["value"], where(e), e["failed"]) == (9.0, p, 0)


@pytest.mark.parametrize("at", ENDS)
def test_step_check_runs_the_slowest_points(su, monkeypatch, at):
    """The three slowest ramp points at the start or at the end of the grid: those, and only those, run again."""
    pts = grid(CI, VDDS, TEMPS, ST, fn=lambda c, v, t: {"t_settle": 2.0 + 0.01 * index(c, v, t)}).points
    slow = pts[:3] if at == "first" else pts[-3:]
    for k, p in enumerate(slow):
        p["values"]["t_settle"] = 15.0 - k
    ran = []

    def run(bench, corners, vdds, temps, views, run):
        ran.append((corners[0], vdds[0], temps[0]))
        src = next(p for p in pts if where(p) == ran[-1])
        return SimpleNamespace(points=[{**src, "values": dict(src["values"])}])
    monkeypatch.setattr(su, "run_grid", run)
    monkeypatch.setattr(su, "bench", lambda *a, **k: "bench")
    e = su.step_check(pts)
    assert ran == [where(p) for p in slow] and e["ok"] and e["value"] == 0.0


@pytest.mark.parametrize("at", ENDS)
def test_step_verdict_slowest_of_each_column(su, at):
    """The slowest point (its halved step 5.2 % slower) first or last of the table, beside faster points that move
    little: the row's figure moves 5.2 % and fails; with the slowest unmoved it passes."""
    row = lambda a, b: {"corner": "ss", "vdd": 1.0, "temp": -40.0, "t_settle_us": a, "t_settle_half_us": b}  # noqa
    others = [row(8.0, 8.1), row(6.0, 6.05)]
    for slow, ok in ((row(10.0, 10.52), False), (row(10.0, 10.0), True)):
        table = [slow] + others if at == "first" else others + [slow]
        v = su.step_verdict(table)
        assert v["ok"] is ok and v["value"] == pytest.approx(5.2 if not ok else 0.0, abs=1e-9)


@pytest.mark.parametrize("at", ENDS)
def test_startup_mc_slowest_sample(su, monkeypatch, at):
    k_slow = 0 if at == "first" else 39
    monkeypatch.setattr(su, "bench", lambda *a, **k: "bench")
    monkeypatch.setattr(su, "run_mc", lambda bench, n, corner, vdds, temps, view, run, seed0:
                        mc(corner, vdds[0], temps[0],
                           lambda k: {**ST, "t_settle": 12.5 if k == k_slow else 3.0 + 0.1 * k}, n=n, seed0=seed0))
    e = su.mc_rows({"mc": 40, "seed0": 1})["info_startup_mc"]
    assert e["value"] == 100.0 and f"slowest settling 12.5 us (seed {1 + k_slow})" in e["what"]


@pytest.mark.usefixtures("fresh")
@pytest.mark.parametrize("at", ENDS)
def test_startup_plot_names_the_slowest(su, monkeypatch, tmp_path, at):
    """The ramp plot shows the slowest point (first or last of the grid) beside tt, 1.2 V, 27 C; its figure is the
    slowest settling."""
    p = end_point(at)
    g = grid(CI, VDDS, TEMPS, ST, fn=lambda c, v, t: {"t_settle": 2.0 + 0.1 * index(c, v, t)},
             plant={p: {"t_settle": 17.0}})
    t = np.linspace(0, 100e-6, 50)
    monkeypatch.setattr(su, "WAVE_DIR", tmp_path)
    for q in g.points:
        tag = "_".join(str(q.get(k)) for k in ("corner", "vdd", "temp", "seed", "view"))
        np.savez(tmp_path / f"startup_{tag}.npz", t=t, vref=np.full(50, 0.5), pg=np.full(50, 0.4),
                 pb=np.full(50, 0.6), ik=np.zeros(50))
    e = su.plot_points(g.points, "schematic")
    assert (e["value"], where(e)) == (17.0, p)


@pytest.mark.parametrize("at", ENDS)
def test_settle_time_counts_a_sample_that_is_not_a_number(su, at):
    """A sample that is not a number, early or late, is outside the band: the settling time ends after it, whether an
    excursion stands before or after it; a final value that is not a number never settles."""
    t = np.arange(101) * 1e-6
    v = np.full(101, 0.5)
    nan_k, exc_k = (30, 70) if at == "first" else (70, 30)
    v[nan_k], v[exc_k] = math.nan, 0.6
    assert su.settle_time(t, v, 10e-6) == pytest.approx(t[max(nan_k, exc_k) + 1] - 10e-6)
    v = np.full(101, 0.5)
    v[-1] = math.nan
    assert su.settle_time(t, v, 10e-6) == pytest.approx(t[-1] - 10e-6)


@pytest.mark.parametrize("at", ENDS)
def test_diagnose_extremes_in_either_place(su, at):
    """The Vref peak, the lowest PG and PB, the largest PG-pin current (negative) and the last time the start-up
    drew current, each early or late after the ramp (a sample that is not a number counts as drawing)."""
    t = np.linspace(0, 100e-6, 1001)
    early, late = 200, 800
    k1, k2 = (early, late) if at == "first" else (late, early)
    vref, pg, pb, ik = (np.full(t.size, x) for x in (0.5, 0.6, 0.55, 0.0))
    vref[k1], vref[k2] = 0.8, 0.7
    pg[k1], pg[k2] = 0.1, 0.3
    pb[k2], pb[k1] = 0.2, 0.4
    ik[k1], ik[k2] = -3e-6, 1e-6
    d = su.diagnose(t, vref, pg, pb, ik, 10e-6)
    assert (d["vmax"], d["pg_min"], d["pb_min"], d["ik_peak"]) == (0.8, 0.1, 0.2, 3e-6)
    assert d["t_release"] == pytest.approx((t[late] - 10e-6) * 1e6)
    ik[late] = math.nan
    assert su.diagnose(t, vref, pg, pb, ik, 10e-6)["t_release"] == pytest.approx((t[late] - 10e-6) * 1e6)


# =============================================================================================== trade-off study

@pytest.fixture(scope="module")
def tradeoff():
    s = importlib.util.spec_from_file_location("core_tradeoff", ROOT / "blocks" / "core" / "tradeoff.py")
    m = importlib.util.module_from_spec(s)
    s.loader.exec_module(m)
    return m


@pytest.mark.parametrize("at", ["first", "last"])
def test_tradeoff_noise_greatest_of_its_points(tradeoff, monkeypatch, tmp_path, at):
    p = ("tt", 1.2, 27.0) if at == "first" else ("tt", 1.2, 125.0)
    g = grid(("tt",), VDDS, TEMPS, AC, fn=lambda c, v, t: {"noise_1k": 0.3 + 0.01 * index(c, v, t, ("tt",))},
             plant={p: {"noise_1k": 0.8}, ("tt", 1.0, -40.0): {"noise_1k": 2.0}, ("tt", 1.3, 125.0): {"noise_1k": 2.0}})
    monkeypatch.setattr(tradeoff.core, "ac_grid", lambda *a, **k: g)
    assert tradeoff.noise_tt(tmp_path / "blocks") == 0.8


@pytest.mark.parametrize("at", ["first", "last"])
def test_tradeoff_offset_far_sample(tradeoff, monkeypatch, tmp_path, at):
    k_far = 0 if at == "first" else 39
    off = lambda k: -2e-3 if k == k_far else (-1) ** k * 0.05e-3      # noqa: E731
    monkeypatch.setattr(tradeoff.core, "powerup_states", lambda *a, **k: None)
    monkeypatch.setattr(tradeoff.core, "op_bench", lambda *a, **k: "op bench")
    monkeypatch.setattr(tradeoff, "run_mc", lambda bench, n, corner, vdds, temps, run, progress:
                        mc(corner, vdds[0], temps[0], lambda k: {**OP, "vid": off(k)}, n=n))
    _, _, got = tradeoff.spread_tt(tmp_path / "blocks")
    vals = [off(k) for k in range(40)]
    assert got == pytest.approx((abs(statistics.fmean(vals)) + 3 * statistics.stdev(vals)) * 1e3)


# =============================================================================================== reports

def _clone(tmp_path, name, durs):
    clone = tmp_path / name / "main"
    (clone / "build").mkdir(parents=True)
    (clone / "build" / "test_durations.json").write_text(json.dumps({"workers": "2", "tests": durs}))
    (clone.parent / "run.out").write_text("==== 2 passed in 10s ====\n\tUser time (seconds): 60.0\n"
                                          "\tSystem time (seconds): 1.0\n"
                                          "\tElapsed (wall clock) time (h:mm:ss or m:ss): 0:10\nEXIT 0\n")
    return clone


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_ci_stages_slowest_stage_first(tmp_path, order):
    """Stages are listed by their slowest time over the runs: x (300 s in one run, 5 s in the other) before y (200 s
    and 10 s) before z, with the runs in either order."""
    a = _clone(tmp_path, "a", {"tests/test_x.py::t": 300.0, "tests/test_y.py::t": 10.0, "tests/test_z.py::t": 1.0})
    b = _clone(tmp_path, "b", {"tests/test_x.py::t": 5.0, "tests/test_y.py::t": 200.0, "tests/test_z.py::t": 2.0})
    runs = {"a": a, "b": b} if order == "forward" else {"b": b, "a": a}
    text = cistages.section(runs)
    pos = [text.index(f"| tests/test_{s}.py |") for s in "xyz"]
    assert pos == sorted(pos)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_usable_parallelism_largest_k(order):
    """The largest k whose copies run within 1.25 x one alone (4 here; 8 is too slow), in either order of the probe."""
    probe = [(1, 10.0), (2, 10.5), (4, 12.4), (8, 19.0)]
    assert benchmark.usable_parallelism(probe if order == "forward" else probe[::-1]) == 4


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_area_report_largest_examples_first(order):
    """The area report's example calls of a class: the three largest bodies, largest first, whatever the order."""
    calls = [area.GenCall("sky130_fd_pr__nfet_01v8_lvt", (("w", f"{w:g}"), ("l", "1"), ("nf", "1"), ("m", "1")))
             for w in (2.0, 8.0, 1.0, 4.0, 6.0)]
    line = area._class_line("mos", calls if order == "forward" else calls[::-1])
    assert [x.split()[1] for x in line.split("`")[1::2]] == ["8", "6", "4"] and line.endswith("and 2 more")


@pytest.mark.parametrize("m,shape", [(8, (4, 2)), (12, (4, 3)), (36, (6, 6)), (7, (7, 1))])
def test_pnp_array_largest_divisor(m, shape):
    """m pnp units as an nx x ny array as square as m allows: ny the largest divisor of m not above sqrt(m)."""
    assert area.pnp_array(m) == shape


# =============================================================================================== hand analyses

MARGIN_KEYS = ("m_out_low", "m_out_high", "m_mirror_vsd", "m_sink_out", "m_sink_cm_nat", "m_sink_cm_lvt", "m_deg_n",
               "m_deg_p", "m_cm_lvt_k1", "m_cm_nat_k1")


@pytest.mark.parametrize("at", ENDS)
def test_headroom_window_and_worst_margins(at):
    """The tap-ratio window is the highest low edge and the lowest high edge over the corners, each margin's worst
    the least; the tightest corner first or last."""
    corners = list(hd.CORNERS) if at == "first" else list(hd.CORNERS)[::-1]
    tight = corners[0] if at == "first" else corners[-1]
    margins = {}
    for i, c in enumerate(hd.CORNERS):
        m = {k: 0.2 + 0.01 * i for k in MARGIN_KEYS}
        m.update(k_lo_lvt=0.5 + 0.01 * i, k_hi_lvt=0.9 - 0.01 * i, k_lo_nat=0.2 + 0.01 * i, k_hi_nat=0.95 - 0.01 * i)
        if c == tight:
            m.update({k: -0.05 for k in MARGIN_KEYS}, k_lo_lvt=0.7, k_hi_lvt=0.75, k_lo_nat=0.4, k_hi_nat=0.5)
        margins[c] = m
    margins = {c: margins[c] for c in corners}
    assert hd.k_window(margins, "lvt") == (0.7, 0.75) and hd.k_window(margins, "nat") == (0.4, 0.5)
    con = hd.conclude(margins)
    assert con["pair"] == "nat" and con["k_choice"] == pytest.approx(0.45)
    assert all(con[k] == -0.05 for k in MARGIN_KEYS)


@pytest.mark.parametrize("at", ENDS)
def test_load_summary_worst_margins_and_gain(at):
    """The first-stage load's worst low and high margins and lowest peak gain, each at the first or the last
    (corner, temperature) of the set, the others larger."""
    corners = ("tt", "ss", "ff")
    pts = [(c, t) for c in corners for t in (-40.0, 125.0)]
    worst = pts[0] if at == "first" else pts[-1]
    lb = {c: {"v": {}} for c in corners}
    for i, (c, t) in enumerate(pts):
        x = {"m_lo": 0.1 + 0.01 * i, "m_hi": 0.2 + 0.01 * i, "gain_peak": 50.0 + i}
        if (c, t) == worst:
            x = {"m_lo": 0.01, "m_hi": 0.02, "gain_peak": 20.0}
        lb[c]["v"][t] = x
    s = bd.load_summary(lb, {}, {"v": None})["v"]
    assert (s["m_lo"], s["at_lo"], s["m_hi"], s["at_hi"], s["g_min"], s["at_g"]) == \
        (0.01, worst, 0.02, worst, 20.0, worst)


@pytest.mark.parametrize("at", ENDS)
def test_cm_margins_least(at):
    """The amplifier inputs' worst margins inside the CM window and the mirror's least V_SD, at the first or last
    corner; a bench point in the zero state (input below 0.3 V) is no CM figure."""
    corners = ("tt", "ss", "ff")
    tight = corners[0] if at == "first" else corners[-1]
    fa = {"corners": corners, "core": {}, "amp": {}}
    for i, c in enumerate(corners):
        vin = 0.6
        fa["core"][c] = {"cv": {"vin_c": vin, "vin_h": vin if c != corners[1] else 0.1,
                                "op": {(hd.T_COLD, 1.0): {"vsd": 0.05 if c == tight else 0.2 + 0.01 * i}}}}
        for t in (hd.T_COLD, hd.T_HOT):
            w = {"lo": 0.55, "hi": 0.62} if c == tight and t == hd.T_COLD else {"lo": 0.3 - 0.01 * i, "hi": 0.9}
            fa["amp"][(c, t)] = {"av": w}
    fa["amp"][(corners[1], hd.T_HOT)]["av"] = {"lo": 0.59, "hi": 0.6}  # the zero-state point's window: never read
    got = bd.cm_margins(fa, "cv", "av")
    assert got["lo"] == pytest.approx(0.05) and got["hi"] == pytest.approx(0.02)
    assert got["worst"] == pytest.approx(0.02) and got["vsd_cold"] == 0.05


@pytest.mark.parametrize("at", ENDS)
def test_amp_typ_is_the_tt_point_not_the_worst(amp, monkeypatch, at):
    """The amplifier's typical figures: amp_gain's at tt, 1.2 V, 27 C (99 dB here), whichever end of the grid the
    worst (61 dB) stands at; amp_offset_3s's Monte Carlo runs at that point, so its typical figure is the row's."""
    p = end_point(at)
    rows = amp_rows(amp, monkeypatch, fn=lambda c, v, t: {"amp_gain_db": 70.0 + 0.1 * index(c, v, t)},
                    plant={p: {"amp_gain_db": 61.0}, ("tt", 1.2, 27.0): {"amp_gain_db": 99.0}})
    assert rows["amp_gain"]["value"] == 61.0 and rows["amp_gain"]["typ"] == 99.0
    assert rows["amp_gain"]["typ_at"] == {"corner": "tt", "vdd": 1.2, "temp": 27.0}
    assert rows["amp_offset_3s"]["typ"] == rows["amp_offset_3s"]["value"]
