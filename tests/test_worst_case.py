"""Worst-case aggregation of the characterisation, on planted result sets (no ngspice).

The figures written to build/measured/<block>.json are aggregated over corners, supplies, temperatures and
Monte Carlo samples by the blocks' characterize.py:
  core     op_rows (vref_nom, vref_tc_box, vref_line_reg, core_current; physical() on every point),
           _ac_rows (psrr_dc, psrr_1meg, psrr_min_band, noise_1k, pm_core; operating point of every ac point,
           loop probe, the lowest in-band PSRR of every point),
           _spread (vref_spread_3s over the per-corner MC), _yield (info_core_mc_yield, feeding mc_yield)
  amp      measure (amp_gain over the ac grid, amp_offset_3s over the tt MC)
  startup  ramp_rows (startup_time, startup_off_current; started() on every point), mc_rows and measure (a
           Monte Carlo sample that does not start fails startup_time)
Each is fed planted points in place of the harness's (the bench runners of the module are replaced; the
aggregation code is the module's own).  In each set ONE point, sample or corner alone is bad and the row must
not pass: a figure past the limit on the row's side (too low for a lo limit, too high for a hi limit, both for
two-sided figures), a point that is not physical or not settled, a failed or missing Monte Carlo sample.  When
every point passes the row passes and names its worst point (min for a lo row, max for a hi row), which is
planted in the middle of the set, never first or last.

"""
import math
import statistics
from types import SimpleNamespace

import pytest

from dovetail import ROOT, characterize, spec
from dovetail import blockbench as bb
from dovetail import measures as M

ROWS = {r.id: r for r in spec.load()[1]}
CI = ("tt", "ss", "ff")
VDDS = (1.0, 1.2, 1.3)
TEMPS = (-40.0, 27.0, 125.0)


def _load(block):
    """A fresh copy of the block's characterize.py (dovetail.characterize's loader)."""
    return characterize._load_block(block)


pytestmark = pytest.mark.usefixtures("isolated_blocks")    # tests/conftest.py


@pytest.fixture(scope="module")
def core():
    return _load("core")


@pytest.fixture(scope="module")
def su():
    return _load("startup")


@pytest.fixture(scope="module")
def amp():
    return _load("amp")


def grid(corners, vdds, temps, base, plant=None, fn=None):
    """Harness-shaped grid: points in the harness's order (corner, vdd, temp), values `base`, updated by
    fn(corner, vdd, temp) -> dict and by plant = {(corner, vdd, temp): {name: value}}."""
    pts = []
    for c in corners:
        for v in vdds:
            for t in temps:
                vals = dict(base)
                if fn:
                    vals.update(fn(c, v, t))
                vals.update((plant or {}).get((c, v, t), {}))
                pts.append({"corner": c, "vdd": float(v), "temp": float(t), "view": "schematic", "values": vals})
    return SimpleNamespace(points=pts)


def mc(corner, vdd, temp, values, n=40, seed0=1, ok=None):
    """Harness-shaped MC result: values(k) -> the k-th sample's values (k = 0..n-1); ok(k) -> False fails it."""
    samples = []
    for k in range(n):
        good = ok(k) if ok else True
        pts = [{"corner": corner, "vdd": vdd, "temp": temp, "view": "schematic", "values": values(k)}] if good else []
        samples.append({"seed": seed0 + k, "ok": good, "error": None if good else "no figure printed",
                        "points": pts, "figures": {}})
    return SimpleNamespace(samples=samples, seeds=[seed0 + k for k in range(n)])


def verdict(row_id, entry):
    return spec.check_row(ROWS[row_id], entry)


def where(entry):
    return entry.get("corner"), entry.get("vdd"), entry.get("temp")


def past(row_id, side):
    """A figure one part in 10^4 past the row's limit on `side` (1e-4 in the row's unit at a limit of 0, as
    tests/test_spec_gates.py steps)."""
    lim = getattr(ROWS[row_id], side)
    step = 1e-4 * abs(lim) if lim else 1e-4
    return lim - step if side == "lo" else lim + step


# ------------------------------------------------------------------------------------------ core op grid

OP = {"vref": 0.5, "idd": 5e-6, "va": 0.6, "vb": 0.6, "vpg": 0.5, "vid": 0.0, "vdrift": 0.0, "idrift": 0.0}
MID = ("ss", 1.2, 65.0)         # a point in the middle of the op grid (neither first nor last)


def op_rows(core, monkeypatch, **kw):
    g = grid(CI, VDDS, core.TEMPS_TC, OP, **kw)
    assert g.points[0]["corner"] == "tt" and g.points[-1]["corner"] == "ff"
    monkeypatch.setattr(core, "powerup_states", lambda *a, **k: None)
    monkeypatch.setattr(core, "op_bench", lambda blocks_dir=None, **k: "op bench")
    monkeypatch.setattr(core, "run_grid", lambda *a, **k: g)
    monkeypatch.setattr(bb, "MEMO", {})             # the op grid is memoised per process: a fresh planted grid
    return core.op_rows(CI)


def test_op_rows_all_pass_worst_named(core, monkeypatch):
    """Current spread 3..9.9 uA, the largest in the middle of the grid; a TC per (corner, VDD) and a line
    regulation per (corner, T), each largest at one middle curve; all inside their limits."""
    # V/K: 4, 44 and 10 ppm/C of 0.5 V; V/V: the largest falling, at 27 C where the TC terms vanish
    slope_t = {("tt", 1.0): 2e-6, ("ss", 1.2): 2.2e-5, ("ff", 1.3): 5e-6}
    slope_v = {("ss", 27.0): -4.5e-3, ("tt", -40.0): 1e-3, ("ff", 125.0): 1e-3}

    def fn(c, v, t):
        idd = 3e-6 + 1e-6 * (CI.index(c) + VDDS.index(v)) + 1e-8 * (t + 40)
        vref = 0.5 + slope_t.get((c, v), 0.0) * (t - 27.0) + slope_v.get((c, t), 0.0) * (v - 1.2)
        return {"idd": idd, "vref": vref}

    rows = op_rows(core, monkeypatch, fn=fn, plant={MID: {"idd": 9.9e-6}})
    for r in ("vref_nom", "vref_tc_box", "vref_line_reg", "core_current"):
        assert verdict(r, rows[r]).status == "PASS", (r, rows[r])
    assert where(rows["core_current"]) == MID and rows["core_current"]["value"] == pytest.approx(9.9)
    assert where(rows["vref_nom"]) == ("tt", 1.2, 27.0) and rows["vref_nom"]["value"] == pytest.approx(0.5)
    tc_worst = M.tc_box_ppm(core.TEMPS_TC, [0.5 + 2.2e-5 * (t - 27.0) for t in core.TEMPS_TC])
    assert rows["vref_tc_box"]["value"] == pytest.approx(tc_worst) and 30 < tc_worst < 60
    assert (rows["vref_tc_box"]["corner"], rows["vref_tc_box"]["vdd"]) == ("ss", 1.2)
    assert rows["vref_line_reg"]["value"] == pytest.approx(4.5)          # the magnitude of a falling Vref
    assert (rows["vref_line_reg"]["corner"], rows["vref_line_reg"]["temp"]) == ("ss", 27.0)


@pytest.mark.parametrize("vref,side", [(0.49 - 0.49e-4, "lo"), (0.51 + 0.51e-4, "hi")])
def test_vref_nom_is_read_at_its_own_point(core, monkeypatch, vref, side):
    """vref_nom is the tt, 1.2 V, 27 C figure: off there it fails on that side (the whole tt 1.2 V curve is
    moved, so no other row changes); off by as much anywhere else it passes."""
    rows = op_rows(core, monkeypatch, fn=lambda c, v, t: {"vref": vref} if (c, v) == ("tt", 1.2) else {})
    v = verdict("vref_nom", rows["vref_nom"])
    assert v.status == "FAIL" and (v.value < 0.49 if side == "lo" else v.value > 0.51)
    rows = op_rows(core, monkeypatch, fn=lambda c, v, t: {"vref": vref} if (c, v) == ("ss", 1.2) else {})
    assert verdict("vref_nom", rows["vref_nom"]).status == "PASS"


def test_core_current_one_point_too_high(core, monkeypatch):
    rows = op_rows(core, monkeypatch, plant={MID: {"idd": past("core_current", "hi") * 1e-6}})
    assert verdict("core_current", rows["core_current"]).status == "FAIL"
    assert where(rows["core_current"]) == MID


def test_tc_one_curve_too_steep(core, monkeypatch):
    """One (corner, VDD) curve at 61 ppm/C, every other flat: the TC row fails there."""
    k = 61e-6 * 0.5                 # V/K for 61 ppm/C of a linear 0.5 V curve (box method, mean reference)
    rows = op_rows(core, monkeypatch,
                   fn=lambda c, v, t: {"vref": 0.5 + k * (t - 27.0)} if (c, v) == ("ss", 1.2) else {})
    assert verdict("vref_tc_box", rows["vref_tc_box"]).status == "FAIL"
    assert (rows["vref_tc_box"]["corner"], rows["vref_tc_box"]["vdd"]) == ("ss", 1.2)


@pytest.mark.parametrize("slope", [5.1e-3, -5.1e-3])
def test_line_regulation_one_curve_too_steep(core, monkeypatch, slope):
    """Vref rising or falling 5.1 mV/V at one (corner, T) only: the row (a magnitude) fails either way."""
    rows = op_rows(core, monkeypatch,
                   fn=lambda c, v, t: {"vref": 0.5 + slope * (v - 1.2)} if (c, t) == ("ff", 50.0) else {})
    v = verdict("vref_line_reg", rows["vref_line_reg"])
    assert v.status == "FAIL" and v.value == pytest.approx(5.1)
    assert (rows["vref_line_reg"]["corner"], rows["vref_line_reg"]["temp"]) == ("ff", 50.0)


@pytest.mark.parametrize("bad,word", [
    ({"vdrift": 25e-6}, "not settled"),             # Vref still moving
    ({"idrift": 0.02 * 5e-6}, "not settled"),       # current still moving
    ({"idd": 0.5e-6}, "supply current"),            # the zero state
    ({"idd": 25e-6}, "supply current"),             # absurd current
    ({"vref": 0.25}, "physical range"),
])
def test_op_rows_one_point_not_physical(core, monkeypatch, bad, word):
    """A point that is not physical or not settled fails all four rows, whatever its other figures, and the
    error names it."""
    rows = op_rows(core, monkeypatch, plant={MID: bad})
    for r in ("vref_nom", "vref_tc_box", "vref_line_reg", "core_current"):
        v = verdict(r, rows[r])
        assert v.status == "ERROR", (r, rows[r])
        assert word in v.note and "1 of 117" in v.note
        assert where(rows[r]) == MID


# ------------------------------------------------------------------------------------------ core ac grid

AC = {"psrr_dc": 70.0, "psrr_1meg": 30.0, "amp_gain_db": 80.0, "amp_gain_droop_db": 0.01, "vref_op": 0.5, "va_op": 0.6,
      "vmin_op": 0.0, "vmax_op": 1.0, "vid_op": 0.0, "op_moved": 0.0, "loop_dc_db": 80.0, "noise_1k": 0.5, "pm": 65.0,
      "psrr_min": 10.0, "f_psrr_min": 3e4}
AC_MID = ("ss", 1.2, 27.0)
AC_ROWS = ("psrr_dc", "psrr_1meg", "psrr_min_band", "noise_1k", "pm_core")


def ac_rows(core, **kw):
    g = grid(CI, VDDS, TEMPS, AC, **kw)
    rows = {}
    core._ac_rows(g, rows)
    return rows


def test_ac_rows_all_pass_worst_named(core):
    """psrr_dc, psrr_1meg and pm_core report their lowest point, noise_1k its highest among the points of its
    condition (VDD 1.2 V, 27 C and 125 C): a higher noise at 1.0 V or at -40 C is outside the row."""
    def fn(c, v, t):
        k = CI.index(c) * 9 + VDDS.index(v) * 3 + TEMPS.index(t)
        return {"psrr_dc": 60.0 + k % 7, "psrr_1meg": 25.0 + k % 5, "pm": 58.0 + k % 4, "noise_1k": 0.3 + 0.01 * k,
                "psrr_min": 2.0 + k % 6, "f_psrr_min": 1e4 * (1 + k)}
    rows = ac_rows(core, fn=fn, plant={("ss", 1.2, 125.0): {"noise_1k": 0.95}, ("ff", 1.0, 27.0): {"noise_1k": 1.5},
                                       ("ff", 1.2, -40.0): {"noise_1k": 1.4}, AC_MID: {"psrr_dc": 51.0},
                                       ("tt", 1.3, 125.0): {"psrr_1meg": 21.0}, ("ss", 1.0, -40.0): {"pm": 56.0},
                                       ("ss", 1.0, 125.0): {"psrr_min": 0.0, "f_psrr_min": 1.1e5}})
    for r in AC_ROWS:
        assert verdict(r, rows[r]).status == "PASS", (r, rows[r])
    assert (where(rows["psrr_dc"]), rows["psrr_dc"]["value"]) == (AC_MID, 51.0)
    assert (where(rows["psrr_1meg"]), rows["psrr_1meg"]["value"]) == (("tt", 1.3, 125.0), 21.0)
    # the in-band row at its limit (0 dB: inclusive) passes, its point and frequency named
    assert (where(rows["psrr_min_band"]), rows["psrr_min_band"]["value"], rows["psrr_min_band"]["f_hz"]) == \
        (("ss", 1.0, 125.0), 0.0, 1.1e5)
    assert (where(rows["pm_core"]), rows["pm_core"]["value"]) == (("ss", 1.0, -40.0), 56.0)
    assert (where(rows["noise_1k"]), rows["noise_1k"]["value"]) == (("ss", 1.2, 125.0), 0.95)


@pytest.mark.parametrize("row,key,side", [("psrr_dc", "psrr_dc", "lo"), ("psrr_1meg", "psrr_1meg", "lo"),
                                          ("psrr_min_band", "psrr_min", "lo"),
                                          ("pm_core", "pm", "lo"), ("noise_1k", "noise_1k", "hi")])
def test_ac_rows_one_point_past(core, row, key, side):
    rows = ac_rows(core, plant={AC_MID: {key: past(row, side)}})
    assert verdict(row, rows[row]).status == "FAIL"
    assert where(rows[row]) == AC_MID
    for other in set(AC_ROWS) - {row}:
        assert verdict(other, rows[other]).status == "PASS"


@pytest.mark.parametrize("bad", [{"vref_op": 0.25}, {"vref_op": 0.75}, {"va_op": 1.05}, {"va_op": 0.2}])
def test_ac_rows_one_point_not_physical(core, bad):
    rows = ac_rows(core, plant={AC_MID: bad})
    for r in AC_ROWS:
        v = verdict(r, rows[r])
        assert v.status == "ERROR" and "1 ac points at an unphysical operating point" in v.note
        assert where(rows[r]) == AC_MID


@pytest.mark.parametrize("side", ["past", "inside"])
def test_psrr_min_band_just_past_and_inside_at_one_point(core, side):
    """One point alone, in the middle of the grid, 1e-4 dB below the row's 0 dB (a supply gain of 1e-4 dB in band)
    fails the row there; 1e-4 dB above passes; the other rows are untouched either way."""
    lim = ROWS["psrr_min_band"].lo
    v = lim - 1e-4 if side == "past" else lim + 1e-4
    rows = ac_rows(core, plant={AC_MID: {"psrr_min": v, "f_psrr_min": 1.26e5}})
    e = rows["psrr_min_band"]
    assert verdict("psrr_min_band", e).status == ("FAIL" if side == "past" else "PASS")
    assert (where(e), e["value"], e["f_hz"]) == (AC_MID, v, 1.26e5)
    for other in set(AC_ROWS) - {"psrr_min_band"}:
        assert verdict(other, rows[other]).status == "PASS"


@pytest.mark.parametrize("bad", [math.nan, math.inf, "missing"])
def test_psrr_min_band_no_figure_at_one_point(core, bad):
    """One point whose PSRR run gave no lowest in-band figure (a sweep too coarse or short: measures.psrr_min_db
    raised and _post_ac recorded NaN; a figure that is not finite; none recorded): the row is an error naming that
    point, never the least of the others; the rows read at 1 Hz and 1 MHz keep their figures."""
    g = grid(CI, VDDS, TEMPS, AC, plant=None if bad == "missing" else {AC_MID: {"psrr_min": bad}})
    if bad == "missing":
        next(p for p in g.points if where(p) == AC_MID)["values"].pop("psrr_min")
    rows = {}
    core._ac_rows(g, rows)
    v = verdict("psrr_min_band", rows["psrr_min_band"])
    assert v.status == "ERROR" and "value" not in rows["psrr_min_band"]
    assert "no lowest in-band PSRR at 1 of 27 ac points" in v.note and where(rows["psrr_min_band"]) == AC_MID
    for other in ("psrr_dc", "psrr_1meg", "noise_1k", "pm_core"):
        assert verdict(other, rows[other]).status == "PASS"


def test_loop_probe_failed_at_one_point(core):
    rows = ac_rows(core, plant={AC_MID: {"pm": math.nan}})
    v = verdict("pm_core", rows["pm_core"])
    assert v.status == "ERROR" and "loop probe failed at 1 ac points" in v.note and where(rows["pm_core"]) == AC_MID


# ------------------------------------------------------------------------------------------ core spread MC

def spread_gauss(core, monkeypatch, per_corner, vtt=0.5, corners=CI):
    """The core's spread row on planted Monte Carlo runs: per_corner[c] = (mean, sd) of a 40-sample run (exact), or
    None for a corner whose sample 17 failed."""
    def run(c, n, seed0, view="schematic", blocks_dir=None):
        if per_corner[c] is None:
            return mc(c, 1.2, 27.0, lambda k: dict(OP), n=n, seed0=seed0, ok=lambda k: k != 17)
        vals = _gauss(*per_corner[c])
        return mc(c, 1.2, 27.0, lambda k: {**OP, "vref": vals[k]}, n=n, seed0=seed0)
    monkeypatch.setattr(core, "spread_mc", run)
    rows = {"vref_nom": {"value": vtt}}
    core._spread({"mc": 40, "seed0": 1}, corners, "schematic", rows)
    return rows


def spread(core, monkeypatch, per_corner, n_mode=40, vtt=0.5):
    """per_corner[c] = (values(k), n, ok(k)): the planted MC of corner c."""
    monkeypatch.setattr(core, "spread_mc", lambda c, n, seed0, view="schematic", blocks_dir=None:
                        mc(c, 1.2, 27.0, *per_corner[c][:1], n=per_corner[c][1], seed0=seed0, ok=per_corner[c][2]))
    rows = {} if vtt is None else {"vref_nom": {"value": vtt}}
    core._spread({"mc": n_mode, "seed0": 1}, CI, "schematic", rows)
    return rows["vref_spread_3s"]


def _gauss(mean, sd):
    """40 values with exactly this mean and (sample) standard deviation."""
    z = [(-1) ** k * (1 + (k % 5) / 5) for k in range(40)]
    mz, sz = statistics.fmean(z), statistics.stdev(z)
    return [mean + sd * (x - mz) / sz for x in z]


def _samples(mean, sd, over=None):
    """values(k) of a spread MC: Vref of the k-th sample, and the figures of over[k] in place of the good ones."""
    vals = _gauss(mean, sd)
    return lambda k: {**OP, "vref": vals[k], **(over or {}).get(k, {})}


def _spread_of(mean, sd, vtt=0.5):
    return max(abs(mean + 3 * sd - vtt), abs(mean - 3 * sd - vtt)) / vtt * 100


def test_spread_all_pass_worst_corner_named(core, monkeypatch):
    e = spread(core, monkeypatch, {"tt": (_samples(0.5, 1.0e-3), 40, None), "ss": (_samples(0.499, 2.8e-3), 40, None),
                                   "ff": (_samples(0.501, 1.5e-3), 40, None)})
    assert verdict("vref_spread_3s", e).status == "PASS"
    assert e["corner"] == "ss" and e["value"] == pytest.approx(_spread_of(0.499, 2.8e-3))
    assert e["samples"] == 40


@pytest.mark.parametrize("mean", [0.5 - 0.0021, 0.5 + 0.0021])
def test_spread_one_corner_past(core, monkeypatch, mean):
    """One corner's MC (ss) 2.02 % from Vref(tt) at 3 sigma, below or above it; the other corners tight."""
    e = spread(core, monkeypatch, {"tt": (_samples(0.5, 1e-3), 40, None), "ss": (_samples(mean, 2.7e-3), 40, None),
                                   "ff": (_samples(0.5, 1e-3), 40, None)})
    assert _spread_of(mean, 2.7e-3) > 2.0
    v = verdict("vref_spread_3s", e)
    assert v.status == "FAIL" and e["corner"] == "ss"


@pytest.mark.parametrize("case", ["failed sample", "zero state", "not settled"])
def test_spread_one_sample_bad(core, monkeypatch, case):
    """One of 40 samples at one corner failed, or left the working point, or did not settle: no spread."""
    ok = (lambda k: k != 17) if case == "failed sample" else None
    over = {"zero state": {17: {"idd": 0.2e-6}}, "not settled": {17: {"vdrift": 30e-6}}}.get(case, {})
    e = spread(core, monkeypatch, {"tt": (_samples(0.5, 1e-3), 40, None), "ss": (_samples(0.5, 1e-3, over), 40, ok),
                                   "ff": (_samples(0.5, 1e-3), 40, None)})
    v = verdict("vref_spread_3s", e)
    assert v.status == "ERROR" and e["corner"] == "ss"


def test_spread_without_vref_nom_fails(core, monkeypatch):
    e = spread(core, monkeypatch, {c: (_samples(0.5, 1e-3), 40, None) for c in CI}, vtt=None)
    assert verdict("vref_spread_3s", e).status == "ERROR"


def test_spread_39_of_40_samples_is_not_a_full_run(core, monkeypatch):
    e = spread(core, monkeypatch, {"tt": (_samples(0.5, 1e-3), 40, None), "ss": (_samples(0.5, 1e-3), 39, None),
                                   "ff": (_samples(0.5, 1e-3), 40, None)})
    assert verdict("vref_spread_3s", e).status != "PASS"


# ------------------------------------------------------------------------------------------ core MC yield

def core_yield(core, monkeypatch, values, n=40, ok=None, n_mode=40):
    monkeypatch.setattr(core, "powerup_states", lambda *a, **k: None)
    monkeypatch.setattr(core, "op_bench", lambda blocks_dir=None, **k: "op bench")
    monkeypatch.setattr(core, "run_mc", lambda bench, n, corner, vdds, temps, view, run, seed0:
                        mc(corner, vdds[0], temps[0], values, n=n_sim, seed0=seed0, ok=ok))
    n_sim = n
    rows = {"vref_nom": {"value": 0.5}}
    core._yield({"mc": n_mode, "seed0": 1}, "schematic", rows)
    return rows["info_core_mc_yield"]


@pytest.mark.parametrize("over,ok,fail", [
    ({}, None, None),
    ({"idd": 10.2e-6}, None, "core current > 10 uA"),
    ({"vref": 0.5 * 1.021}, None, "Vref outside +-2 % of Vref(tt)"),
    ({"vref": 0.5 * 0.979}, None, "Vref outside +-2 % of Vref(tt)"),
    ({"vdrift": 30e-6}, None, "not settled"),
    ({}, (lambda k: k != 5), "failed"),
])
def test_yield_counts_one_bad_sample(core, monkeypatch, over, ok, fail):
    e = core_yield(core, monkeypatch, lambda k: {**OP, **(over if k == 5 else {})}, ok=ok)
    assert e["samples"] == 40 and (e["corner"], e["vdd"], e["temp"]) == ("ss", 1.0, -40.0)
    if fail is None:
        assert e["value"] == 100.0 and e["fails"] == {}
    else:
        assert e["value"] == pytest.approx(97.5) and e["fails"] == {fail: 1}


def test_yield_39_of_40_samples_counts_the_missing_one_as_failed(core, monkeypatch):
    e = core_yield(core, monkeypatch, lambda k: dict(OP), n=39)
    assert e["value"] == pytest.approx(97.5) and e["samples"] == 40


# ------------------------------------------------------------------------------------------ amplifier

def amp_rows(amp, monkeypatch, ac=None, offset=None, n_mc=40, ok=None):
    """amp.measure with a planted ac grid (plant dict) and a planted tt MC (vid in V per sample)."""
    g = grid(CI, VDDS, TEMPS, AC, **(ac or {}))
    vid = offset or (lambda k: (-1) ** k * 0.05e-3)
    monkeypatch.setattr(amp.core, "ac_grid", lambda corners, view="schematic", blocks_dir=None: g)
    monkeypatch.setattr(amp, "alone", lambda corners, view="schematic", blocks_dir=None: {})
    monkeypatch.setattr(amp.core, "spread_mc", lambda c, n, seed0, view="schematic", blocks_dir=None:
                        mc(c, 1.2, 27.0, lambda k: {**OP, "vid": vid(k)}, n=n_mc, seed0=seed0, ok=ok))
    return amp.measure({"mc": 40, "seed0": 1, "ci": True})


def test_amp_all_pass_worst_named(amp, monkeypatch):
    fn = lambda c, v, t: {"amp_gain_db": 70.0 + (CI.index(c) + VDDS.index(v) + TEMPS.index(t)) % 4}
    rows = amp_rows(amp, monkeypatch, ac={"fn": fn, "plant": {AC_MID: {"amp_gain_db": 60.5}}})
    assert verdict("amp_gain", rows["amp_gain"]).status == "PASS"
    assert (where(rows["amp_gain"]), rows["amp_gain"]["value"]) == (AC_MID, 60.5)
    vals = [(-1) ** k * 0.05 for k in range(40)]
    mu, sd = statistics.fmean(vals), statistics.stdev(vals)
    assert verdict("amp_offset_3s", rows["amp_offset_3s"]).status == "PASS"
    assert rows["amp_offset_3s"]["value"] == pytest.approx(abs(mu) + 3 * sd)
    assert rows["amp_offset_3s"]["corner"] == "tt" and rows["amp_offset_3s"]["samples"] == 40


def test_amp_gain_one_point_too_low(amp, monkeypatch):
    rows = amp_rows(amp, monkeypatch, ac={"plant": {AC_MID: {"amp_gain_db": past("amp_gain", "lo")}}})
    assert verdict("amp_gain", rows["amp_gain"]).status == "FAIL" and where(rows["amp_gain"]) == AC_MID


def test_amp_gain_one_point_not_physical(amp, monkeypatch):
    rows = amp_rows(amp, monkeypatch, ac={"plant": {AC_MID: {"vref_op": 0.2}}})
    assert verdict("pm_core", rows["pm_core"]).status == "ERROR"
    assert verdict("amp_gain", rows["amp_gain"]).status != "PASS"


@pytest.mark.parametrize("x,side", [(3.0e-3, "hi"), (-3.0e-3, "lo")])
def test_amp_offset_one_sample_far_out(amp, monkeypatch, x, side):
    """One sample of 40 with a 3 mV offset, the others +-0.05 mV: |mean| + 3 sigma beyond 1 mV, on its side."""
    rows = amp_rows(amp, monkeypatch, offset=lambda k: x if k == 20 else (-1) ** k * 0.05e-3)
    v = verdict("amp_offset_3s", rows["amp_offset_3s"])
    assert v.status == "FAIL" and (v.value > 1.0 if side == "hi" else v.value < -1.0)


@pytest.mark.parametrize("case", ["failed sample", "zero state"])
def test_amp_offset_one_sample_bad(amp, monkeypatch, case):
    if case == "failed sample":
        rows = amp_rows(amp, monkeypatch, ok=lambda k: k != 20)
    else:
        g = lambda k: {**OP, "vid": 0.0, **({"idd": 0.1e-6} if k == 20 else {})}
        monkeypatch.setattr(amp.core, "spread_mc", lambda c, n, seed0, view="schematic", blocks_dir=None:
                            mc(c, 1.2, 27.0, g, n=n, seed0=seed0))
        monkeypatch.setattr(amp.core, "ac_grid", lambda corners, view="schematic", blocks_dir=None:
                            grid(CI, VDDS, TEMPS, AC))
        monkeypatch.setattr(amp, "alone", lambda corners, view="schematic", blocks_dir=None: {})
        rows = amp.measure({"mc": 40, "seed0": 1, "ci": True})
    assert verdict("amp_offset_3s", rows["amp_offset_3s"]).status == "ERROR"


def test_amp_offset_39_of_40_samples_is_not_a_full_run(amp, monkeypatch):
    rows = amp_rows(amp, monkeypatch, n_mc=39)
    assert verdict("amp_offset_3s", rows["amp_offset_3s"]).status != "PASS"


# ------------------------------------------------------------------------------------------ start-up

ST = {"vfin": 0.5, "vdrift": 0.0, "ioff": 1e-9, "idd": 5e-6, "t_settle": 5.0, "vmax": 0.52, "t_release": 3.0,
      "ik_peak": 2e-6, "pg_min": 0.3, "pb_min": 0.3, "pg_fin": 0.5, "pb_fin": 0.5}
ST_MID = ("ss", 1.2, 27.0)


def ramp_rows(su, monkeypatch, tmp_path, **kw):
    g = grid(CI, VDDS, TEMPS, ST, **kw)
    monkeypatch.setattr(su, "ramp_grid", lambda *a, **k: g)
    monkeypatch.setattr(su, "plot_points", lambda *a, **k: pytest.fail("plot of planted points"))
    return su.ramp_rows(CI, blocks_dir=tmp_path)


def test_ramp_all_pass_worst_named(su, monkeypatch, tmp_path):
    fn = lambda c, v, t: {"t_settle": 2.0 + CI.index(c) + VDDS.index(v) + TEMPS.index(t),
                          "ioff": 1e-9 * (1 + CI.index(c) + VDDS.index(v))}
    rows = ramp_rows(su, monkeypatch, tmp_path, fn=fn,
                     plant={ST_MID: {"t_settle": 19.9}, ("tt", 1.3, -40.0): {"ioff": 99e-9}})
    assert verdict("startup_time", rows["startup_time"]).status == "PASS"
    assert (where(rows["startup_time"]), rows["startup_time"]["value"]) == (ST_MID, 19.9)
    assert rows["startup_time"]["points"] == 27
    assert verdict("startup_off_current", rows["startup_off_current"]).status == "PASS"
    assert where(rows["startup_off_current"]) == ("tt", 1.3, -40.0)
    assert rows["startup_off_current"]["value"] == pytest.approx(99.0)


@pytest.mark.parametrize("row,plant", [("startup_time", {"t_settle": past("startup_time", "hi")}),
                                       ("startup_off_current", {"ioff": past("startup_off_current", "hi") * 1e-9})])
def test_ramp_one_point_past(su, monkeypatch, tmp_path, row, plant):
    rows = ramp_rows(su, monkeypatch, tmp_path, plant={ST_MID: plant})
    assert verdict(row, rows[row]).status == "FAIL" and where(rows[row]) == ST_MID


@pytest.mark.parametrize("bad,word", [({"vfin": 0.05}, "did not start"), ({"vfin": 0.75}, "did not start"),
                                      ({"idd": 0.3e-6}, "not the working point"),
                                      ({"vdrift": 25e-6}, "not settled")])
def test_ramp_one_point_not_started(su, monkeypatch, tmp_path, bad, word):
    """A point that did not start, is not at the working point or not settled fails both rows, even with the
    fastest settling time of the grid."""
    rows = ramp_rows(su, monkeypatch, tmp_path, plant={ST_MID: {**bad, "t_settle": 0.1}})
    for r in ("startup_time", "startup_off_current"):
        v = verdict(r, rows[r])
        assert v.status == "ERROR" and word in v.note and "1 of 27 ramps" in v.note and where(rows[r]) == ST_MID


def startup_measure(su, monkeypatch, tmp_path, values=None, n=40, ok=None):
    """startup.measure with planted ramp grid and MC (ss, 1.0 V, -40 C); the brown-out and the slow ramp planted as
    recovered in 1 us (they feed the row), the step check as unmoved."""
    g = grid(CI, VDDS, TEMPS, ST)
    monkeypatch.setattr(su, "ramp_grid", lambda *a, **k: g)
    monkeypatch.setattr(su, "bench", lambda *a, **k: "startup bench")
    monkeypatch.setattr(su, "_info", lambda *a, **k: {"value": 1.0, "unit": "us", "failed": 0, "points": 12,
                                                      "what": "planted"})
    monkeypatch.setattr(su, "step_check", lambda points, *a, **k: su.step_verdict(
        [{"corner": p["corner"], "vdd": p["vdd"], "temp": p["temp"], "t_settle_us": p["values"]["t_settle"],
          "t_settle_half_us": p["values"]["t_settle"], "problem": None} for p in points[:3]]))
    monkeypatch.setattr(su, "run_mc", lambda bench, n, corner, vdds, temps, view, run, seed0:
                        mc(corner, vdds[0], temps[0], values or (lambda k: dict(ST)), n=n_sim, seed0=seed0, ok=ok))
    n_sim = n
    return su.measure({"mc": 40, "seed0": 1, "ci": True, "full": False}, blocks_dir=tmp_path)


def test_startup_mc_all_started(su, monkeypatch, tmp_path):
    rows = startup_measure(su, monkeypatch, tmp_path)
    assert verdict("startup_time", rows["startup_time"]).status == "PASS"
    assert rows["info_startup_mc"]["value"] == 100.0 and rows["info_startup_mc"]["samples"] == 40


@pytest.mark.parametrize("case", ["failed sample", "did not start", "not settled"])
def test_startup_one_mc_sample_bad_fails_the_row(su, monkeypatch, tmp_path, case):
    over = {"did not start": {"vfin": 0.02}, "not settled": {"vdrift": 40e-6}}.get(case, {})
    rows = startup_measure(su, monkeypatch, tmp_path, values=lambda k: {**ST, **(over if k == 33 else {})},
                           ok=(lambda k: k != 33) if case == "failed sample" else None)
    v = verdict("startup_time", rows["startup_time"])
    assert v.status == "ERROR" and "start-up MC" in v.note
    assert rows["info_startup_mc"]["value"] == pytest.approx(97.5)


def test_startup_39_of_40_samples_is_not_a_full_run(su, monkeypatch, tmp_path):
    rows = startup_measure(su, monkeypatch, tmp_path, n=39)
    assert rows["info_startup_mc"]["value"] < 100.0
    assert verdict("startup_time", rows["startup_time"]).status != "PASS"


# ------------------------------------------------------------------------------------------ the harness's share

def test_harness_mc_never_hands_back_fewer_samples_than_seeds(monkeypatch):
    """What keeps 39 of 40 samples from reaching the aggregation above in a real run: run_mc returns one sample
    per seed or raises (a chunk that loses a sample is an error, never a shorter run)."""
    from dovetail import harness
    bench = SimpleNamespace(block="planted", name="planted", use_kit=False, specs=(), outputs=(), absurd=None, retry=None)

    def job(bench, corner, view, seeds, conds, keep):
        return [{"seed": s, "ok": True, "error": None, "points": [], "figures": {}} for s in seeds if s != 17]
    monkeypatch.setattr(harness, "_mc_job", job)
    monkeypatch.setattr(harness, "_write_json_atomic", lambda *a, **k: pytest.fail("a short run was written"))
    with pytest.raises(KeyError):
        harness.run_mc(bench, n=40, seed0=1, workers=2, progress=False)
    monkeypatch.setattr(harness, "_mc_job", lambda bench, corner, view, seeds, conds, keep:
                        [{"seed": s, "ok": True, "error": None, "points": [], "figures": {}} for s in seeds])
    monkeypatch.setattr(harness, "_write_json_atomic", lambda *a, **k: None)
    assert [s["seed"] for s in harness.run_mc(bench, n=40, seed0=1, workers=2, progress=False).samples] == \
        list(range(1, 41))
