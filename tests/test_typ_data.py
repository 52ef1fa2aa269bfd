"""Typical figures and plot data of the core's and the start-up's characterisation, for the generated datasheet.

Every row entry of the core (vref_nom, vref_tc_box, vref_line_reg, core_current, psrr_dc, psrr_1meg, noise_1k,
pm_core, vref_spread_3s, and startup_time from the start-up) and of the start-up (startup_time,
startup_off_current) carries "typ", the same figure at tt, 1.2 V, 27 C (the box TC of the tt curve at 1.2 V, the
line regulation of the tt curve at 27 C, the spread of the tt corner), and "typ_at" (None for a swept quantity);
the worst figure and its point stay as they were.  Checked on planted grids (tests/test_worst_case.py's helpers in
place of the harness's results; the aggregation code is the product's own) in which the typical point's figure
differs from the worst and from every other point, the worst at the first or the last point of the harness's order
and tt the first or the last corner: taking the worst, the first or the last point, or another tt point for the
typical one reads another figure and the test fails.  A grid without tt, 1.2 V, 27 C gives no typ (typ_note says
why) and the row keeps its worst figure; an error entry gets none.

The information entries' plot data ("data", plain lists of floats, at most 400 points per curve): info_vref_curves
(Vref against temperature per corner at 1.2 V, the box of vref_tc_box's curve, that curve as worst_curve when it
lies at another supply), info_psrr_curves and info_noise_spectrum (the curves the ac bench keeps, written here by
the bench's own post-processing from planted waves), info_spread_samples (the spread MC's samples at its worst
corner and at tt), info_startup_wave (the kept ramp waves of the slowest point and of tt, 1.2 V, 27 C, the settling
region kept).  A missing point or kept file, or a file older than the run, is named, never drawn.

Real checks (ngspice, 20-30 s each with 3 workers): the op grid at tt, 1.2 V (13 temperatures) and the ramp at
tt, 1.2 V, 27 and 125 C: each typical figure is the figure of its point, the curve data are the run's, the ramp
wave stays in the 1 % band after the settling time it is drawn with.
"""
import json
import math
import os
import statistics
from types import SimpleNamespace

import numpy as np
import pytest

from dovetail import spec
from dovetail import blockbench as bb
from dovetail import measures as M

from test_worst_case import AC, OP, ST, TEMPS, VDDS, _gauss, _load, grid, mc  # noqa: F401
from test_worst_case import core, spread_gauss, su  # noqa: F401 (the blocks' characterize.py as module fixtures)

ROWS = {r.id: r for r in spec.load()[1]}
TYP_AT = {"corner": "tt", "vdd": 1.2, "temp": 27.0}
ORDERS = {"tt first": ("tt", "ss", "ff"), "tt last": ("ss", "ff", "tt")}
ENDS = ("first", "last")

pytestmark = pytest.mark.usefixtures("isolated_blocks")    # tests/conftest.py


def index(c, v, t, corners, vdds=VDDS, temps=TEMPS):
    """Position of a point in the harness's order: the background figures are made distinct with it."""
    return (corners.index(c) * len(vdds) + vdds.index(v)) * len(temps) + temps.index(t)


def end_point(at, corners, vdds=VDDS, temps=TEMPS):
    i = 0 if at == "first" else -1
    return corners[i], float(vdds[i]), float(temps[i])


def where(e):
    return e.get("corner"), e.get("vdd"), e.get("temp")


def plain(data) -> bool:
    """The data holds only JSON's plain types (lists of floats, no numpy) and writes as JSON."""
    def ok(x):
        if isinstance(x, dict):
            return all(isinstance(k, str) and ok(v) for k, v in x.items())
        if isinstance(x, list):
            return all(ok(v) for v in x)
        return x is None or type(x) in (float, int, str, bool)
    json.dumps(data)
    return ok(data)


def has_typ(e, value, **swept):
    """The entry's typ is `value` at tt, 1.2 V, 27 C (swept quantities None)."""
    return e["typ"] == pytest.approx(value, rel=1e-12) and e["typ_at"] == {**TYP_AT, **swept}


# ============================================================================================ core op grid

def op_rows(core, monkeypatch, corners, fn=None, plant=None, vdds=VDDS):
    g = grid(corners, vdds, core.TEMPS_TC, OP, fn=fn, plant=plant)
    monkeypatch.setattr(core, "powerup_states", lambda *a, **k: None)
    monkeypatch.setattr(core, "op_bench", lambda blocks_dir=None, **k: "op bench")
    monkeypatch.setattr(core, "run_grid", lambda *a, **k: g)
    monkeypatch.setattr(bb, "MEMO", {})
    return core.op_rows(corners, vdds=vdds), g


@pytest.mark.parametrize("at", ENDS)
@pytest.mark.parametrize("order", ORDERS)
def test_core_current_and_vref_nom_typ(core, monkeypatch, order, at):
    """The largest current at the grid's first or last point (tt may be the first corner), the typical point's own
    figure between the background and the worst: typ is that point's, the row's figure and point the worst's."""
    corners, temps = ORDERS[order], core.TEMPS_TC
    worst = end_point(at, corners, temps=temps)
    fn = lambda c, v, t: {"idd": 3e-6 + 1e-8 * index(c, v, t, corners, temps=temps)}      # noqa: E731
    rows, _ = op_rows(core, monkeypatch, corners, fn=fn,
                      plant={worst: {"idd": 9.5e-6}, ("tt", 1.2, 27.0): {"idd": 6.5e-6, "vref": 0.5013}})
    e = rows["core_current"]
    assert (e["value"], where(e)) == (pytest.approx(9.5), worst)
    assert has_typ(e, 6.5) and e["typ"] != e["value"]
    assert rows["vref_nom"]["value"] == 0.5013 and has_typ(rows["vref_nom"], 0.5013)


@pytest.mark.parametrize("at", ENDS)
@pytest.mark.parametrize("order", ORDERS)
def test_vref_tc_box_typ_is_the_tt_curve_at_1v2(core, monkeypatch, order, at):
    """The steepest (corner, VDD) curve first or last in the loop; tt's curves at 1.0 and 1.3 V steeper than its
    1.2 V one: typ is the box TC of tt at 1.2 V, with no temperature."""
    corners = ORDERS[order]
    c0, v0, _ = end_point(at, corners)
    slope = {(c, v): 1e-7 * (1 + index(c, v, TEMPS[0], corners)) for c in corners for v in VDDS}
    slope.update({("tt", 1.0): 1.5e-5, ("tt", 1.2): 1.0e-5, ("tt", 1.3): 2.0e-5})
    slope[(c0, v0)] = 2.5e-5
    rows, _ = op_rows(core, monkeypatch, corners, fn=lambda c, v, t: {"vref": 0.5 + slope[(c, v)] * (t - 27.0)})
    tc = {k: M.tc_box_ppm(core.TEMPS_TC, [0.5 + s * (t - 27.0) for t in core.TEMPS_TC]) for k, s in slope.items()}
    e = rows["vref_tc_box"]
    assert (e["value"], e["corner"], e["vdd"]) == (pytest.approx(tc[(c0, v0)]), c0, v0)
    assert has_typ(e, tc[("tt", 1.2)], temp=None)
    assert all(abs(e["typ"] - tc[k]) > 1.0 for k in (("tt", 1.0), ("tt", 1.3), (c0, v0)))


@pytest.mark.parametrize("at", ENDS)
@pytest.mark.parametrize("order", ORDERS)
def test_vref_line_reg_typ_is_the_tt_curve_at_27c(core, monkeypatch, order, at):
    """The steepest (corner, T) curve (falling) first or last in the loop; tt's other temperatures steeper than
    its 27 C curve, which falls: typ is the magnitude at tt, 27 C, with no supply."""
    corners, temps = ORDERS[order], core.TEMPS_TC
    c0, t0 = (corners[0], temps[0]) if at == "first" else (corners[-1], temps[-1])
    slope = {(c, t): 1e-3 + 1e-5 * index(c, VDDS[0], t, corners, temps=temps) for c in corners for t in temps}
    slope.update({("tt", t): 3e-3 + 1e-5 * temps.index(t) for t in temps})
    slope[("tt", 27.0)] = -2.2e-3
    slope[(c0, t0)] = -4.5e-3
    rows, _ = op_rows(core, monkeypatch, corners, fn=lambda c, v, t: {"vref": 0.5 + slope[(c, t)] * (v - 1.2)})
    e = rows["vref_line_reg"]
    assert (e["value"], e["corner"], e["temp"]) == (pytest.approx(4.5), c0, t0)
    assert has_typ(e, 2.2, vdd=None)


def _curve_slopes(corners, worst):
    """Vref slopes per (corner, VDD): all distinct, the steepest at `worst`."""
    s = {(c, v): 1e-7 * (1 + index(c, v, TEMPS[0], corners)) for c in corners for v in VDDS}
    s[worst] = 3e-5
    return s


@pytest.mark.parametrize("worst", [("ss", 1.2), ("ff", 1.0), ("tt", 1.3)])
def test_vref_curves_data_and_the_worst_box(core, monkeypatch, worst):
    """info_vref_curves: one curve per corner at 1.2 V (13 temperatures, rising, Vref the op grid's), and the box
    of the curve vref_tc_box reports; that curve also given whole when it lies at 1.0 or 1.3 V."""
    corners = ORDERS["tt first"]
    slope = _curve_slopes(corners, worst)
    rows, g = op_rows(core, monkeypatch, corners, fn=lambda c, v, t: {"vref": 0.5 + slope[(c, v)] * (t - 27.0)})
    e, row = rows["info_vref_curves"], rows["vref_tc_box"]
    d = e["data"]
    assert plain(d) and e["unit"] == "ppm/C" and e["what"]
    assert (row["corner"], row["vdd"]) == worst
    assert d["vdd"] == 1.2 and [c["corner"] for c in d["curves"]] == list(corners)
    for c in d["curves"]:
        assert c["temp"] == list(core.TEMPS_TC)
        assert c["vref"] == [0.5 + slope[(c["corner"], 1.2)] * (t - 27.0) for t in core.TEMPS_TC]
    wv = [0.5 + slope[worst] * (t - 27.0) for t in core.TEMPS_TC]
    box = d["box"]
    assert (box["corner"], box["vdd"], box["tmin"], box["tmax"]) == (*worst, -40.0, 125.0)
    assert (box["vmin"], box["vmax"]) == (min(wv), max(wv))
    assert box["tc_ppm"] == e["value"] == row["value"] and (e["corner"], e["vdd"]) == worst
    if worst[1] == 1.2:
        assert "worst_curve" not in d
    else:
        assert d["worst_curve"] == {"corner": worst[0], "vdd": worst[1], "temp": list(core.TEMPS_TC), "vref": wv}


def test_op_grid_without_tt_gives_no_typ(core, monkeypatch):
    """A grid of ss and ff only: no typical figure (typ_note says why), the worst figures stand; vref_nom, read at
    tt, 1.2 V, 27 C, is an error; the curves are drawn from the corners there are."""
    corners = ("ss", "ff")
    slope = _curve_slopes(corners, ("ff", 1.3))
    rows, _ = op_rows(core, monkeypatch, corners, fn=lambda c, v, t: {"vref": 0.5 + slope[(c, v)] * (t - 27.0)},
                      plant={("ss", 1.0, 50.0): {"idd": 8e-6}})
    assert "error" in rows["vref_nom"] and "tt, 1.2 V, 27 C" in rows["vref_nom"]["error"]
    for r in ("vref_tc_box", "vref_line_reg", "core_current"):
        assert "typ" not in rows[r] and "typ_at" not in rows[r] and "tt" in rows[r]["typ_note"], r
    assert (rows["core_current"]["value"], where(rows["core_current"])) == (pytest.approx(8.0), ("ss", 1.0, 50.0))
    d = rows["info_vref_curves"]["data"]
    assert [c["corner"] for c in d["curves"]] == ["ss", "ff"] and (d["box"]["corner"], d["box"]["vdd"]) == ("ff", 1.3)


def test_unphysical_op_point_no_typ_no_curves(core, monkeypatch):
    rows, _ = op_rows(core, monkeypatch, ORDERS["tt first"], plant={("ss", 1.2, 65.0): {"idd": 0.2e-6}})
    for r in ("vref_nom", "vref_tc_box", "vref_line_reg", "core_current"):
        assert "error" in rows[r] and "typ" not in rows[r] and "typ_note" not in rows[r]
    e = rows["info_vref_curves"]
    assert math.isnan(e["value"]) and "data" not in e and "not drawn" in e["what"]


# ============================================================================================ core ac grid

AC_ROWS = {"psrr_dc": ("psrr_dc", min), "psrr_1meg": ("psrr_1meg", min), "psrr_min_band": ("psrr_min", min),
           "pm_core": ("pm", min), "noise_1k": ("noise_1k", max)}


def ac_grid(corners, fn=None, plant=None):
    return grid(corners, VDDS, TEMPS, AC, fn=fn, plant=plant)


def _ac_worst(row, at, corners):
    """Where a planted worst stands: the grid's first or last point; noise_1k's among its own points (1.2 V, 27 and
    125 C), never the typical point itself."""
    if row == "noise_1k":
        return (corners[0] if at == "first" else corners[-1], 1.2, 125.0)
    return end_point(at, corners)


@pytest.mark.parametrize("at", ENDS)
@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("row", AC_ROWS)
def test_ac_rows_typ(core, row, order, at):
    """Each ac row's worst at the first or last point (its own points for noise_1k), tt's typical point planted
    apart from the worst and from the background: typ is the typical point's."""
    corners = ORDERS[order]
    key, fn = AC_ROWS[row]
    sign = -1 if fn is min else 1
    worst = _ac_worst(row, at, corners)
    typ_v = AC[key] + sign * 0.35
    g = ac_grid(corners, fn=lambda c, v, t: {key: AC[key] - sign * 0.01 * index(c, v, t, corners)},
                plant={worst: {key: AC[key] + sign * 5.0}, ("tt", 1.2, 27.0): {key: typ_v}})
    rows = {}
    core._ac_rows(g, rows)
    e = rows[row]
    assert (e["value"], where(e)) == (AC[key] + sign * 5.0, worst)
    assert has_typ(e, typ_v)


def test_ac_rows_errors_have_no_typ(core):
    rows = {}
    core._ac_rows(ac_grid(ORDERS["tt first"], plant={("ss", 1.2, 27.0): {"pm": math.nan}}), rows)
    assert "error" in rows["pm_core"] and "typ" not in rows["pm_core"]
    assert has_typ(rows["psrr_dc"], AC["psrr_dc"])
    rows = {}
    core._ac_rows(ac_grid(ORDERS["tt first"], plant={("ff", 1.0, 125.0): {"vref_op": 0.1}}), rows)
    assert all("error" in rows[r] and "typ" not in rows[r] for r in AC_ROWS)


def test_ac_grid_without_tt_gives_no_typ(core):
    rows = {}
    core._ac_rows(ac_grid(("ss", "ff"), plant={("ff", 1.0, -40.0): {"psrr_dc": 50.0}}), rows)
    assert (rows["psrr_dc"]["value"], where(rows["psrr_dc"])) == (50.0, ("ff", 1.0, -40.0))
    for r in AC_ROWS:
        assert "typ" not in rows[r] and "tt, 1.2 V, 27 C" in rows[r]["typ_note"], r


# ---------------------------------------------------------------- the kept curves (the bench's own post-processing)

F_AC = 10 ** (np.arange(0, 8 * 20 + 1) / 20)            # 1 Hz .. 100 MHz, 20 per decade (tb_core_ac.ctl)
F_NZ = 10 ** (2 + np.arange(0, 21) / 10)                 # 100 Hz .. 10 kHz, 10 per decade


def psrr_of(k):
    return 40.0 + 0.5 * k                                # the planted PSRR of the grid's k-th point (flat)


def nz_of(k):
    return 1e-7 * (1 + 0.1 * k) * np.sqrt(1e3 / F_NZ)   # the planted noise density of the k-th point (V/rtHz)


def keep_curves(core, g, corners):
    """Run the ac bench's post-processing (_post_ac) on planted waves of every point of g: it keeps each point's PSRR
    curve and noise spectrum (core.WAVE_DIR, planted by the caller)."""
    ones = np.ones(4, complex)
    fl = np.array([10.0, 100.0, 1e3, 1e4])
    for p in g.points:
        k = index(p["corner"], p["vdd"], p["temp"], corners)
        w = {"tv1": (fl, ones), "ti1": (fl, ones), "tv2": (fl, ones), "ti2": (fl, ones), "nz": (F_NZ, nz_of(k)),
             "psg": (F_AC, np.full(F_AC.size, 10 ** (-psrr_of(k) / 20), complex))}
        core._post_ac(p, w)


@pytest.fixture
def waves(core, monkeypatch, tmp_path):
    monkeypatch.setattr(core, "WAVE_DIR", tmp_path)
    return tmp_path


@pytest.mark.parametrize("at", ENDS)
@pytest.mark.parametrize("order", ORDERS)
def test_psrr_and_noise_curves(core, waves, order, at):
    """psrr_dc's worst at the first or last point, psrr_1meg's at the other end, noise_1k's among its points: the
    curves drawn are those points' and tt, 1.2 V, 27 C's, each the curve the bench kept for that point."""
    corners = ORDERS[order]
    w_dc, w_1m = end_point(at, corners), end_point("last" if at == "first" else "first", corners)
    w_nz = _ac_worst("noise_1k", at, corners)
    g = ac_grid(corners, fn=lambda c, v, t: {"psrr_dc": 70.0 + 0.1 * index(c, v, t, corners),
                                             "psrr_1meg": 30.0 + 0.1 * index(c, v, t, corners)},
                plant={w_dc: {"psrr_dc": 52.0}, w_1m: {"psrr_1meg": 21.0}, w_nz: {"noise_1k": 0.9}})
    keep_curves(core, g, corners)
    rows = {}
    core._ac_rows(g, rows)
    e = core.psrr_curves(g, rows)
    assert plain(e["data"]) and (e["value"], where(e), e["unit"]) == (52.0, w_dc, "dB")
    got = [(c["label"], (c["corner"], c["vdd"], c["temp"])) for c in e["data"]["curves"]]
    assert got == [("psrr_dc worst", w_dc), ("psrr_1meg worst", w_1m), ("typical", ("tt", 1.2, 27.0))]
    assert "missing" not in e["data"]
    for c in e["data"]["curves"]:
        k = index(c["corner"], c["vdd"], c["temp"], corners)
        assert len(c["f"]) == len(c["psrr_db"]) == 141 and (c["f"][0], c["f"][-1]) == (1.0, pytest.approx(1e7))
        assert c["psrr_db"] == pytest.approx([psrr_of(k)] * 141, abs=1e-9)
    e = core.noise_spectrum(g, rows)
    assert plain(e["data"]) and (e["value"], where(e), e["unit"]) == (0.9, w_nz, "uV/rtHz")
    got = [(c["label"], (c["corner"], c["vdd"], c["temp"])) for c in e["data"]["curves"]]
    assert got == [("noise_1k worst", w_nz), ("typical", ("tt", 1.2, 27.0))]
    for c in e["data"]["curves"]:
        k = index(c["corner"], c["vdd"], c["temp"], corners)
        assert c["f"] == pytest.approx(list(F_NZ)) and c["uv_rthz"] == pytest.approx(list(nz_of(k) * 1e6))


def test_curves_missing_point_file_or_stale(core, waves, tmp_path):
    """No tt in the grid, a kept file removed, a kept file older than the run: each curve named with why, the
    others drawn; a row without a figure: no data."""
    corners = ("ss", "ff")
    g = ac_grid(corners, plant={("ss", 1.0, -40.0): {"psrr_dc": 50.0}, ("ff", 1.3, 125.0): {"psrr_1meg": 20.0},
                                ("ff", 1.2, 27.0): {"noise_1k": 0.8}})
    keep_curves(core, g, corners)
    rows = {}
    core._ac_rows(g, rows)
    e = core.psrr_curves(g, rows)
    assert [c["label"] for c in e["data"]["curves"]] == ["psrr_dc worst", "psrr_1meg worst"]
    assert e["data"]["missing"] == [{"label": "typical", "why": "the ac grid has no such point"}]
    assert "no typical curve" in e["what"] and e["value"] == 50.0
    core.noise_file({"corner": "ff", "vdd": 1.2, "temp": 27.0, "view": "schematic"}).unlink()
    nz = core.noise_spectrum(g, rows)
    assert nz["data"]["curves"] == [] and nz["value"] == 0.8
    (m_worst, m_typ) = nz["data"]["missing"]
    assert (m_worst["label"], m_worst["corner"], m_worst["temp"]) == ("noise_1k worst", "ff", 27.0)
    assert "no kept curve" in m_worst["why"] and m_typ["label"] == "typical"
    # the run's results file dates its start 10 s before it was written: the psrr_1meg worst curve, written
    # 100 s before, is an earlier run's; with a run of 200 s it is this run's
    res = tmp_path / "run.json"
    res.write_text("{}")
    t_res = res.stat().st_mtime
    old = core.psrr_file({"corner": "ff", "vdd": 1.3, "temp": 125.0, "view": "schematic"})
    os.utime(old, (t_res - 100, t_res - 100))
    e = core.psrr_curves(SimpleNamespace(points=g.points, path=res, elapsed_s=10.0), rows)
    assert [c["label"] for c in e["data"]["curves"]] == ["psrr_dc worst"]
    stale = e["data"]["missing"][0]
    assert (stale["label"], stale["corner"], stale["vdd"]) == ("psrr_1meg worst", "ff", 1.3)
    assert "older than the run" in stale["why"]
    e = core.psrr_curves(SimpleNamespace(points=g.points, path=res, elapsed_s=200.0), rows)
    assert [c["label"] for c in e["data"]["curves"]] == ["psrr_dc worst", "psrr_1meg worst"]
    rows = {"psrr_dc": {"error": "planted", "bench": "core_ac"}, "noise_1k": {"error": "planted"}}
    for e in (core.psrr_curves(g, rows), core.psrr_curves(None, rows), core.noise_spectrum(None, rows)):
        assert math.isnan(e["value"]) and "data" not in e and "not drawn" in e["what"]


def test_kept_noise_spectrum_is_the_figures_curve(core, waves):
    """The kept spectrum is the one noise_1k is read from (over 100 Hz..10 kHz, in uV/rtHz): read at 1 kHz it gives
    the point's figure; a spectrum run wider is kept over that range only."""
    cond = {"corner": "tt", "vdd": 1.2, "temp": 27.0, "view": "schematic"}
    ones, fl = np.ones(4, complex), np.array([10.0, 100.0, 1e3, 1e4])
    f = 10 ** (1 + np.arange(0, 41) / 10)                       # 10 Hz .. 100 kHz
    d = 2e-7 * np.sqrt(1e3 / f) * (1 + 0.01 * np.sin(f))
    out = core._post_ac(cond, {"tv1": (fl, ones), "ti1": (fl, ones), "tv2": (fl, ones), "ti2": (fl, ones),
                               "nz": (f, d), "psg": (F_AC, np.full(F_AC.size, 0.01, complex))})
    with np.load(core.noise_file(cond)) as k:
        kf, kd = k["f"], k["uv_rthz"]
    assert kf.size == 21 and kf[0] == pytest.approx(100.0) and kf[-1] == pytest.approx(1e4)
    assert kd == pytest.approx(d[10:31] * 1e6)
    assert M.noise_density_at(kf, kd, 1e3) == pytest.approx(out["noise_1k"], rel=1e-12)


# ============================================================================================ core spread MC

def spread(core, monkeypatch, corners, per_corner, vtt=0.5):
    """The planted spread runs (tests/test_worst_case.py) over `corners` in their order."""
    return spread_gauss(core, monkeypatch, per_corner, vtt, tuple(corners))


def spread_of(mean, sd, vtt=0.5):
    return max(abs(mean + 3 * sd - vtt), abs(mean - 3 * sd - vtt)) / vtt * 100


@pytest.mark.parametrize("worst", ["ss", "ff"])
@pytest.mark.parametrize("order", ORDERS)
def test_spread_typ_and_samples(core, monkeypatch, order, worst):
    """The widest corner ss or ff (first or last of the corners other than tt), tt between it and the third corner:
    typ is tt's spread; the samples drawn are exactly the worst corner's and tt's, beside Vref(tt) and the row's
    window (its limit in spec/spec.toml)."""
    corners = ORDERS[order]
    other = "ff" if worst == "ss" else "ss"
    stats = {worst: (0.499, 2.8e-3), "tt": (0.5005, 1.3e-3), other: (0.5, 0.8e-3)}
    rows = spread(core, monkeypatch, corners, stats)
    e = rows["vref_spread_3s"]
    assert (e["value"], e["corner"]) == (pytest.approx(spread_of(*stats[worst])), worst)
    assert has_typ(e, spread_of(*stats["tt"])) and e["typ"] != e["value"]
    i = rows["info_spread_samples"]
    assert plain(i["data"]) and i["unit"] == "%" and (i["value"], i["corner"]) == (e["value"], worst)
    d = i["data"]
    assert d["worst_corner"] == worst and d["vtt"] == 0.5 and d["window_pct"] == ROWS["vref_spread_3s"].hi == 2.0
    assert set(d["samples"]) == {worst, "tt"}
    for c in (worst, "tt"):
        assert d["samples"][c] == _gauss(*stats[c]) and len(d["samples"][c]) == 40
        assert statistics.fmean(d["samples"][c]) == pytest.approx(stats[c][0])


def test_spread_worst_at_tt_and_failed_corner(core, monkeypatch):
    """tt the widest: typ is the figure itself, one set of samples; a failed sample: an error, no typ, no data."""
    rows = spread(core, monkeypatch, ORDERS["tt first"], {"tt": (0.5, 2e-3), "ss": (0.5, 1e-3), "ff": (0.5, 1.5e-3)})
    e = rows["vref_spread_3s"]
    assert e["corner"] == "tt" and e["typ"] == e["value"] and list(rows["info_spread_samples"]["data"]["samples"]) == ["tt"]
    rows = spread(core, monkeypatch, ORDERS["tt first"], {"tt": (0.5, 1e-3), "ss": None, "ff": (0.5, 1e-3)})
    assert "error" in rows["vref_spread_3s"] and "typ" not in rows["vref_spread_3s"]
    i = rows["info_spread_samples"]
    assert math.isnan(i["value"]) and "data" not in i and "not drawn" in i["what"]
    rows = spread(core, monkeypatch, ("ss", "ff"), {"ss": (0.5, 2e-3), "ff": (0.5, 1e-3)})
    assert "typ" not in rows["vref_spread_3s"] and "no tt" in rows["vref_spread_3s"]["typ_note"]
    assert list(rows["info_spread_samples"]["data"]["samples"]) == ["ss"]


# ============================================================================================ start-up

def ramp(su, monkeypatch, corners, fn=None, plant=None, blocks_dir=None):
    g = grid(corners, VDDS, TEMPS, ST, fn=fn, plant=plant)
    monkeypatch.setattr(su, "ramp_grid", lambda *a, **k: g)
    monkeypatch.setattr(su, "plot_points", lambda *a, **k: {"value": 0.0, "what": "plot left out"})
    return su.ramp_rows(corners, blocks_dir=blocks_dir), g


@pytest.mark.parametrize("at", ENDS)
@pytest.mark.parametrize("order", ORDERS)
def test_startup_rows_typ(su, monkeypatch, tmp_path, order, at):
    """The slowest settling and the largest off current at the grid's first or last point (one at each end), the
    typical point's figures apart: typ is the typical point's."""
    corners = ORDERS[order]
    p, q = end_point(at, corners), end_point("last" if at == "first" else "first", corners)
    rows, _ = ramp(su, monkeypatch, corners, blocks_dir=tmp_path,
                   fn=lambda c, v, t: {"t_settle": 2.0 + 0.1 * index(c, v, t, corners),
                                       "ioff": 1e-9 * (1 + index(c, v, t, corners))},
                   plant={p: {"t_settle": 18.0}, q: {"ioff": 90e-9},
                          ("tt", 1.2, 27.0): {"t_settle": 7.25, "ioff": 33.5e-9}})
    assert (rows["startup_time"]["value"], where(rows["startup_time"])) == (18.0, p)
    assert has_typ(rows["startup_time"], 7.25)
    assert (rows["startup_off_current"]["value"], where(rows["startup_off_current"])) == (pytest.approx(90.0), q)
    assert has_typ(rows["startup_off_current"], 33.5)


def test_startup_time_typ_survives_the_combination(su):
    """startup_time is the slowest of the ramp, the brown-out and the slow ramp: its typ stays the ramp's tt, 1.2 V,
    27 C settling time whichever is slowest; an error carries none."""
    ramp_e = {"value": 12.0, "bench": "startup", "corner": "ss", "vdd": 1.0, "temp": -40.0, "typ": 6.0,
              "typ_at": dict(TYP_AT)}
    ok = lambda v: {"value": v, "bench": "b", "corner": "ff", "vdd": 1.3, "temp": 125.0, "failed": 0}  # noqa: E731
    step = {"ok": True, "value": 1.0}
    for brown, slow, worst in ((3.0, 2.0, 12.0), (14.0, 2.0, 14.0), (3.0, 15.0, 15.0)):
        out = su.combine_time(ramp_e, ok(brown), ok(slow), step)
        assert out["value"] == worst and has_typ(out, 6.0)
    assert "typ" not in su.combine_time(ramp_e, ok(3.0), ok(2.0), {"ok": False, "value": 9.0})


def test_startup_grid_without_tt_gives_no_typ(su, monkeypatch, tmp_path):
    rows, _ = ramp(su, monkeypatch, ("ss", "ff"), blocks_dir=tmp_path, plant={("ff", 1.0, 27.0): {"t_settle": 11.0}})
    assert (rows["startup_time"]["value"], where(rows["startup_time"])) == (11.0, ("ff", 1.0, 27.0))
    for r in ("startup_time", "startup_off_current"):
        assert "typ" not in rows[r] and "tt, 1.2 V, 27 C" in rows[r]["typ_note"]


def ramp_wave(k, t_settle, n=3000):
    """A planted ramp wave (times rising, denser early): Vref rises with the supply, rings, and settles at its
    final value 0.49 + 0.001 k; ik, pg, pb flat."""
    t = 250e-6 * (np.linspace(0, 1, n) ** 1.5)
    vf = 0.49 + 0.001 * k
    tau = max(t_settle, 1.0) * 1e-6 / 5
    v = np.where(t < 10e-6, vf * t / 10e-6, vf * (1 - 0.3 * np.exp(-(t - 10e-6) / tau) * np.cos(t / 2e-6)))
    return t, v


@pytest.fixture
def su_waves(su, monkeypatch, tmp_path):
    monkeypatch.setattr(su, "WAVE_DIR", tmp_path)
    return tmp_path


def write_waves(su, g, corners):
    waves = {}
    for p in g.points:
        k = index(p["corner"], p["vdd"], p["temp"], corners)
        t, v = ramp_wave(k, p["values"]["t_settle"])
        tag = "_".join(str(p.get(x)) for x in ("corner", "vdd", "temp", "seed", "view"))
        np.savez(su.WAVE_DIR / f"startup_{tag}.npz", t=t, vref=v, pg=np.zeros_like(t), pb=np.zeros_like(t),
                 ik=np.zeros_like(t))
        p["values"]["vfin"] = float(v[-1])
        waves[where(p)] = (t * 1e6, v)
    return waves


@pytest.mark.parametrize("slowest", [18.0, 45.0])
@pytest.mark.parametrize("at", ENDS)
def test_startup_wave_data(su, monkeypatch, su_waves, at, slowest):
    """info_startup_wave: the slowest point (first or last of the grid) and tt, 1.2 V, 27 C, each at most 400
    samples of its kept wave (picked, never made up) over 0 .. 60 us, or further when the slowest settles later;
    the settling region whole (the last sample at or past the window's end, the band crossing inside it)."""
    corners = ORDERS["tt first"]
    p = end_point(at, corners)
    plant = {p: {"t_settle": slowest}, ("tt", 1.2, 27.0): {"t_settle": 6.5}}
    g = grid(corners, VDDS, TEMPS, ST, fn=lambda c, v, t: {"t_settle": 2.0 + 0.1 * index(c, v, t, corners)},
             plant=plant)
    waves = write_waves(su, g, corners)
    monkeypatch.setattr(su, "ramp_grid", lambda *a, **k: g)
    monkeypatch.setattr(su, "plot_points", lambda *a, **k: {"value": 0.0, "what": "plot left out"})
    e = su.ramp_rows(corners)["info_startup_wave"]
    d = e["data"]
    assert plain(d) and (e["value"], where(e), e["unit"]) == (slowest, p, "us")
    assert d["ramp_end_us"] == 10.0 and d["limit_us"] == ROWS["startup_time"].hi and "missing" not in d
    assert [(c["label"], (c["corner"], c["vdd"], c["temp"])) for c in d["curves"]] == \
        [("slowest", p), ("typical", ("tt", 1.2, 27.0))]
    end = max(60.0, 10.0 + 1.5 * slowest + 10.0)
    for c in d["curves"]:
        t, v = waves[(c["corner"], c["vdd"], c["temp"])]
        assert c["t_settle_us"] == plant[(c["corner"], c["vdd"], c["temp"])]["t_settle"]
        assert c["vfinal"] == v[-1]
        assert 100 < len(c["t_us"]) == len(c["vref"]) <= 400 and c["t_us"] == sorted(c["t_us"])
        assert c["t_us"][0] == 0.0 and end - 1.0 < c["t_us"][-1] <= end
        assert c["t_us"][-1] >= 10.0 + c["t_settle_us"]
        k = np.searchsorted(t, c["t_us"])
        assert np.array_equal(t[k], c["t_us"]) and np.array_equal(v[k], c["vref"])   # the wave's own samples
        assert max(np.diff(c["t_us"])) < 2 * end / 398


def test_startup_wave_missing_or_not_drawn(su, monkeypatch, su_waves, tmp_path):
    """The typical wave not kept: named, the slowest drawn; no tt in the grid: named; a fault copy's run (a blocks
    folder): no entry, as no plot."""
    corners = ORDERS["tt last"]
    g = grid(corners, VDDS, TEMPS, ST, fn=lambda c, v, t: {"t_settle": 2.0 + 0.1 * index(c, v, t, corners)})
    write_waves(su, g, corners)
    (su.WAVE_DIR / "startup_tt_1.2_27.0_None_schematic.npz").unlink()
    monkeypatch.setattr(su, "ramp_grid", lambda *a, **k: g)
    monkeypatch.setattr(su, "plot_points", lambda *a, **k: {"value": 0.0, "what": "plot left out"})
    e = su.ramp_rows(corners)["info_startup_wave"]
    assert [c["label"] for c in e["data"]["curves"]] == ["slowest"]
    (m,) = e["data"]["missing"]
    assert (m["label"], m["corner"]) == ("typical", "tt") and "no kept wave" in m["why"] and "no typical wave" in e["what"]
    rows, _ = ramp(su, monkeypatch, ("ss", "ff"))
    assert rows["info_startup_wave"]["data"]["missing"][-1] == {"label": "typical",
                                                                "why": "the ramp grid has no such point"}
    rows, _ = ramp(su, monkeypatch, corners, blocks_dir=tmp_path)
    assert "info_startup_wave" not in rows and "info_startup_plot" not in rows


# ============================================================================================ through measure()

CORE_ROWS = ("vref_nom", "vref_tc_box", "vref_line_reg", "core_current", "psrr_dc", "psrr_1meg", "psrr_min_band",
             "noise_1k", "pm_core", "vref_spread_3s", "startup_time")
SWEPT = {"vref_tc_box": {"temp": None}, "vref_line_reg": {"vdd": None}}


def test_measure_rows_carry_typ_and_data(monkeypatch, tmp_path):
    """Both blocks' measure() with the harness replaced by tests/test_bench_conditions.py's recorder (figures equal
    at every point but the ramp's settling time, slowest at ss, 1.0 V, -40 C): every row has its typ at tt, 1.2 V,
    27 C but vref_ripple, whose note says why (the clocked spot check runs no nominal point there) (startup_time's the tt ramp's, in the core's rows and after the start-up's combination of its three
    benches), every information entry with plot data is there, without kept waves each curve is named missing,
    and the rows write as JSON."""
    from dovetail import harness
    from test_bench_conditions import FIGURES, Recorder, planted_settle
    rec = Recorder()
    monkeypatch.setattr(harness, "run_grid", rec.run_grid)
    monkeypatch.setattr(harness, "run_mc", rec.run_mc)
    monkeypatch.setattr(bb, "MEMO", {})
    su = _load("startup")
    su.plot_points = lambda *a, **k: {"value": 0.0, "what": "plot left out"}
    su.WAVE_DIR = tmp_path / "startup"
    core = _load("core")
    core._startup = lambda: su
    core.plot_psrr = lambda *a, **k: "left out"
    core.sensitivity = lambda *a, **k: {"value": 1.0}
    core.strip_mismatch = lambda *a, **k: {"value": 1.0}
    core.WAVE_DIR = tmp_path / "core"
    mode = {"mc": 40, "seed0": 1, "ci": True, "full": False}
    rows = core.measure(mode)
    json.dumps(rows)
    # the clocked spot check: a figure without a typ (no nominal run at tt, 1.2 V, 27 C: its note says so); the
    # clocked current (the core's and the clock cell's) is the worst of core_current, its typ the op grid's
    rip = rows["vref_ripple"]
    assert rip["value"] == pytest.approx(FIGURES["ripple"] * 1e3) and "typ" not in rip and "typ_at" not in rip, rip
    assert "mismatch samples only" in rip["typ_note"], rip
    assert rows["core_current"]["value"] == pytest.approx((FIGURES["idd"] + FIGURES["idd_ua"] * 1e-6) * 1e6)
    assert rows["core_current"]["bench"] == "core_clk + clk"
    for r in CORE_ROWS:
        assert "error" not in rows[r] and rows[r]["typ_at"] == {**TYP_AT, **SWEPT.get(r, {})}, r
    want = {"vref_nom": 0.5, "core_current": 5.0, "psrr_dc": 70.0, "psrr_1meg": 30.0, "psrr_min_band": 10.0,
            "noise_1k": 0.5, "pm_core": 65.0,
            "vref_tc_box": 0.0, "vref_line_reg": 0.0, "startup_time": planted_settle("tt", 1.2, 27.0)}
    assert {r: rows[r]["typ"] for r in want} == pytest.approx(want)
    assert rows["startup_time"]["value"] == planted_settle("ss", 1.0, -40.0) > rows["startup_time"]["typ"]
    assert [c["corner"] for c in rows["info_vref_curves"]["data"]["curves"]] == ["tt", "ss", "ff"]
    assert len(rows["info_spread_samples"]["data"]["samples"]["tt"]) == 40
    for k in ("info_psrr_curves", "info_noise_spectrum"):
        d = rows[k]["data"]
        assert d["curves"] == [] and all("no kept curve" in m["why"] for m in d["missing"]), k
        assert [m["label"] for m in d["missing"]][-1] == "typical"
    srows = su.measure(mode)
    json.dumps(srows)
    st = srows["startup_time"]
    assert (st["value"], st["typ"], st["typ_at"]) == (planted_settle("ss", 1.0, -40.0), planted_settle("tt", 1.2, 27.0),
                                                      TYP_AT)
    assert has_typ(srows["startup_off_current"], 1.0)
    w = srows["info_startup_wave"]
    assert w["data"]["curves"] == [] and [m["label"] for m in w["data"]["missing"]] == ["slowest", "typical"]


# ============================================================================================ real checks (ngspice)

def test_real_op_grid_tt_typ_and_curves():
    """The op grid at tt, 1.2 V (13 DC ops from the power-up states): vref_nom and its typ are Vref at 27 C of the
    curve drawn; the TC's typ is the box TC of that one curve (also the worst), its box the curve's extremes;
    the current's typ is the 27 C op's, at or below the worst."""
    core = _load("core")
    rows = core.op_rows(("tt",), vdds=(1.2,))
    g = core.op_grid(("tt",), vdds=(1.2,))
    assert all(core.physical(p["values"]) is None for p in g.points), rows
    p27 = next(p for p in g.points if p["temp"] == 27.0)
    (curve,) = rows["info_vref_curves"]["data"]["curves"]
    assert curve["corner"] == "tt" and curve["temp"] == list(core.TEMPS_TC)
    assert curve["vref"] == [p["values"]["vref"] for p in sorted(g.points, key=lambda p: p["temp"])]
    assert rows["vref_nom"]["value"] == curve["vref"][core.TEMPS_TC.index(27.0)] and has_typ(rows["vref_nom"],
                                                                                            rows["vref_nom"]["value"])
    tc = M.tc_box_ppm(curve["temp"], curve["vref"])
    assert rows["vref_tc_box"]["value"] == tc and has_typ(rows["vref_tc_box"], tc, temp=None)
    box = rows["info_vref_curves"]["data"]["box"]
    assert (box["vmin"], box["vmax"], box["tc_ppm"]) == (min(curve["vref"]), max(curve["vref"]), tc)
    assert has_typ(rows["core_current"], p27["values"]["idd"] * 1e6)
    assert rows["core_current"]["typ"] <= rows["core_current"]["value"]
    assert 0.3 < rows["vref_nom"]["typ"] < 0.7 and 1 < rows["core_current"]["typ"] < 20


def test_real_ramp_tt_typ_and_wave():
    """The 10 us ramp at tt, 1.2 V, 27 and 125 C: typ is the 27 C ramp's settling time and off current; the
    typical wave starts at 0 V, and after the ramp's end plus its settling time every sample drawn lies within
    1 % of the final Vref the bench printed."""
    su = _load("startup")
    rows = su.ramp_rows(("tt",), vdds=(1.2,), temps=(27.0, 125.0))
    tab = {r["temp"]: r for r in rows["info_startup_table"]["table"]}
    assert has_typ(rows["startup_time"], tab[27.0]["t_settle_us"])
    assert has_typ(rows["startup_off_current"], tab[27.0]["ioff_na"])
    e = rows["info_startup_wave"]
    assert "missing" not in e["data"], e["what"]
    curves = {c["label"]: c for c in e["data"]["curves"]}
    typ = curves["typical"]
    assert (typ["corner"], typ["vdd"], typ["temp"]) == ("tt", 1.2, 27.0) and len(typ["t_us"]) <= 400
    assert typ["t_settle_us"] == rows["startup_time"]["typ"] and typ["vfinal"] == tab[27.0]["vref"]
    assert abs(typ["vref"][0]) < 0.05 and typ["t_us"][-1] >= 10.0 + typ["t_settle_us"]
    after = [v for t, v in zip(typ["t_us"], typ["vref"]) if t >= 10.0 + typ["t_settle_us"] + 1e-6]
    assert len(after) > 50 and all(abs(v - typ["vfinal"]) <= 0.01 * typ["vfinal"] + 1e-9 for v in after)
    assert curves["slowest"]["t_settle_us"] == rows["startup_time"]["value"] == max(r["t_settle_us"] for r in tab.values())
