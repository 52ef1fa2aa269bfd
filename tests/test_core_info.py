"""Two information figures of the core's characterisation.

info_psrr_sweep (the figure of the row psrr_min_band, with a per-corner table and a plot): the lowest PSRR over
1 Hz..10 MHz and where, from the ac bench's PSRR run (tb_core_ac.ctl, 20
points per decade), worst over the ac grid, with a plot.  Checked on synthetic curves (no ngspice): a supply-gain
peak between the rows' two frequencies, which both rows pass, is found and placed; a sweep of 10 points per
decade, or one that stops short of 10 MHz, gives no figure; the aggregation names the worst point and the plot is
written; the bench's counts hold every analysis of its control file.

info_tc_tc1: the box TC at 1.2 V with the xhigh_po body's tc1 at 0.75x/1x/1.25x the kit's card, scaled in the
generated model copy (dovetail.kit).  Checked on the copy's text (the kit's own expression times the scale, body
and noise twin), on one strip's R(T) in ngspice (the scaled card followed, and different from the unscaled one),
on planted op grids (the corners picked, the worst named, an unphysical op reported), and on one real corner:
tt at 1.25x against 1x, whose TCs must differ (the op grid's 1x points and the 1.25x grid are the ones the
session's characterisation memoised, when it ran first)."""
import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from dovetail import ROOT, characterize, kit, spec
from dovetail import blockbench as bb
from dovetail import measures as M
from dovetail.analysis import kitchecks as kc
from dovetail.sim import run_deck

ROWS = {r.id: r for r in spec.load()[1]}
F0 = 35e3           # Hz: the planted supply-gain peak, between the rows' 1 Hz and 1 MHz


def _load():
    return characterize._load_block("core")


@pytest.fixture(scope="module")
def core():
    return _load()


# ----------------------------------------------------------------------------------- PSRR: synthetic curves

def supply_gain(f, f0=F0, peak_db=6.0, q=2.0, floor_db=-70.0):
    """A supply-to-Vref transfer with a -70 dB floor and a band-pass bump of `peak_db` at f0 (a loop's peaking
    that rides on the supply): both PSRR rows pass, the bump lies between their frequencies."""
    s = 1j * np.asarray(f, float) / f0
    k = 10 ** (peak_db / 20)
    return 10 ** (floor_db / 20) + k * (s / q) / (1 + s / q + s * s)


def sweep(per_decade, f_lo=1.0, f_hi=100e6):
    n = int(round(per_decade * math.log10(f_hi / f_lo)))
    return f_lo * 10 ** (np.arange(n + 1) / per_decade)


def test_sweep_finds_the_peak_the_rows_miss():
    f = sweep(20)
    h = supply_gain(f)
    assert M.psrr_db(f, h, 0) >= ROWS["psrr_dc"].lo and M.psrr_db(f, h, 1e6) >= ROWS["psrr_1meg"].lo
    got, at = M.psrr_min_db(f, h)
    fine = sweep(2000, 1e3, 1e6)
    true = float(np.min(-20 * np.log10(np.abs(supply_gain(fine)))))
    assert true == pytest.approx(-6.0, abs=0.01)
    assert got == pytest.approx(true, abs=0.02) and at == pytest.approx(F0, rel=0.01)


def test_refinement_between_samples():
    """A peak halfway (in log f) between two samples: the parabola gets closer to it than the lowest sample,
    and never leaves the neighbours' interval."""
    f = sweep(20)
    f0 = 10 ** (4.5 + 0.025)
    h = supply_gain(f, f0=f0, q=4.0)
    got, at = M.psrr_min_db(f, h)
    samples = -20 * np.log10(np.abs(h))
    k = int(np.argmin(samples[f <= 10e6]))
    true = -6.0
    assert abs(got - true) < abs(samples[k] - true)
    assert f[k - 1] <= at <= f[k + 1] and at == pytest.approx(f0, rel=0.02)


def test_coarse_or_short_sweep_gives_no_figure():
    """Planted: 10 points per decade (the bench before this figure) and a sweep that stops at 1 MHz both fail;
    the range's end points count (a minimum at 10 MHz is found there, not past it)."""
    with pytest.raises(M.MeasureError, match="fewer than 20 points per decade"):
        M.psrr_min_db(sweep(10), supply_gain(sweep(10)))
    with pytest.raises(M.MeasureError, match="does not cover"):
        M.psrr_min_db(sweep(20, 1, 1e6), supply_gain(sweep(20, 1, 1e6)))
    f = sweep(20)
    rising = 1e-3 * f / 1e6 + 0j                 # supply gain rising with f: the worst is the range's top
    got, at = M.psrr_min_db(f, rising)
    assert at == pytest.approx(10e6) and got == pytest.approx(-20 * math.log10(1e-2), abs=1e-9)


def _waves(f, h):
    ones = np.ones(4, complex)
    fl = np.array([10.0, 100.0, 1e3, 1e4])
    nf = sweep(10, 100, 1e4)
    return {"tv1": (fl, ones), "ti1": (fl, ones), "tv2": (fl, ones), "ti2": (fl, ones),
            "nz": (nf, np.full(nf.size, 5e-7)), "psg": (f, h)}


def test_post_ac_reads_the_written_curve(core, monkeypatch, tmp_path):
    """The ac bench's post-processing takes the figure from the psg wave and keeps the curve over the range for
    the plot; a coarse curve gives NaN (the grid goes on, the entry says so)."""
    monkeypatch.setattr(core, "WAVE_DIR", tmp_path)
    cond = {"corner": "ss", "vdd": 1.0, "temp": 125.0, "view": "schematic"}
    f = sweep(20)
    out = core._post_ac(cond, _waves(f, supply_gain(f)))
    assert out["psrr_min"] == pytest.approx(-6.0, abs=0.02) and out["f_psrr_min"] == pytest.approx(F0, rel=0.01)
    d = np.load(core.psrr_file(cond))
    assert d["f"][0] == pytest.approx(1.0) and d["f"][-1] == pytest.approx(10e6) and d["f"].size == 141
    out = core._post_ac(cond, _waves(sweep(10), supply_gain(sweep(10))))
    assert math.isnan(out["psrr_min"])


AC = {"psrr_dc": 70.0, "psrr_1meg": 33.0, "vref_op": 0.5, "va_op": 0.63, "vmin_op": 0.0, "vmax_op": 1.0,
      "vid_op": 0.0, "op_moved": 0.0, "amp_gain_db": 80.0, "loop_dc_db": 80.0, "psrr_min": -5.0, "f_psrr_min": 3e4}


def ac_grid(plant=None):
    pts = [{"corner": c, "vdd": v, "temp": t, "view": "schematic", "values": {**AC, **(plant or {}).get((c, v, t), {})}}
           for c in ("tt", "ss", "ff") for v in (1.0, 1.2, 1.3) for t in (-40.0, 27.0, 125.0)]
    return SimpleNamespace(points=pts)


@pytest.mark.usefixtures("isolated_blocks")
def test_sweep_entry_names_the_worst_point_and_plots(core, monkeypatch, tmp_path):
    """Planted ac grid: one middle point dips deepest; the entry names it and its frequency, the table has each
    corner's worst point, and the plot is written from the kept curves (under build/ in the tests)."""
    monkeypatch.setattr(core, "WAVE_DIR", tmp_path)
    g = ac_grid({("ss", 1.0, 27.0): {"psrr_min": -7.5, "f_psrr_min": 22e3},
                 ("ff", 1.3, 125.0): {"psrr_min": -6.0, "f_psrr_min": 41e3}})
    f = sweep(20)
    for p in g.points:
        core._post_ac(p, _waves(f, supply_gain(f, f0=p["values"]["f_psrr_min"], peak_db=-p["values"]["psrr_min"])))
    e = core.psrr_sweep(g)
    assert (e["value"], e["corner"], e["vdd"], e["temp"], e["f_hz"]) == (-7.5, "ss", 1.0, 27.0, 22e3)
    assert "at 22 kHz" in e["what"]
    assert {r["corner"]: r["psrr_min_db"] for r in e["table"]} == {"tt": -5.0, "ss": -7.5, "ff": -6.0}
    png = characterize.report_dir("core") / e["image"]
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and "build" in png.parts


@pytest.mark.usefixtures("isolated_blocks")
@pytest.mark.parametrize("coarse", [None, ("ff", 1.2, -40.0)], ids=["every curve whole", "one curve coarse"])
def test_band_row_through_the_bench_post_processing(core, monkeypatch, tmp_path, coarse):
    """psrr_min_band from the bench's own post-processing (_post_ac on synthetic PSRR runs at 20 points per decade,
    each point's supply-gain peak planted): the row's figure, point and frequency are info_psrr_sweep's (one figure
    read two ways); a supply gain of 0.2 dB in band fails the row.  One point's run at 10 points per decade (a garbled
    bench: too coarse for the figure) makes the row an error naming that point, never the least of the others."""
    monkeypatch.setattr(core, "WAVE_DIR", tmp_path)
    plant = {("ss", 1.0, 125.0): {"psrr_min": -0.2, "f_psrr_min": 126e3},
             ("tt", 1.3, 27.0): {"psrr_min": 4.0, "f_psrr_min": 60e3}}
    g = ac_grid(plant)
    for p in g.points:
        v = p["values"]
        if (p["corner"], p["vdd"], p["temp"]) not in plant:       # the background: 6 dB at 30 kHz
            v.update(psrr_min=6.0, f_psrr_min=30e3)
        f = sweep(10 if (p["corner"], p["vdd"], p["temp"]) == coarse else 20)
        out = core._post_ac(p, _waves(f, supply_gain(f, f0=v["f_psrr_min"], peak_db=-v["psrr_min"])))
        v.update(psrr_min=out["psrr_min"], f_psrr_min=out["f_psrr_min"], noise_1k=0.5, pm=65.0)
    rows = {}
    core._ac_rows(g, rows)
    e = rows["psrr_min_band"]
    if coarse:
        assert "value" not in e and "no lowest in-band PSRR at 1 of 27" in e["error"], e
        assert (e["corner"], e["vdd"], e["temp"]) == coarse
        return
    s = core.psrr_sweep(g, blocks_dir="planted")
    assert (e["value"], e["corner"], e["vdd"], e["temp"], e["f_hz"]) == \
        (s["value"], s["corner"], s["vdd"], s["temp"], s["f_hz"])
    assert (e["corner"], e["vdd"], e["temp"]) == ("ss", 1.0, 125.0)
    assert e["value"] == pytest.approx(-0.2, abs=0.02) and e["f_hz"] == pytest.approx(126e3, rel=0.01)
    assert spec.check_row(ROWS["psrr_min_band"], e).status == "FAIL"


@pytest.mark.parametrize("bad,word", [({"psrr_min": math.nan}, "no figure"), ({"vref_op": 0.02}, "unphysical")])
def test_sweep_entry_without_figure_names_the_point(core, bad, word):
    e = core.psrr_sweep(ac_grid({("ff", 1.2, -40.0): bad}), blocks_dir="planted")
    assert math.isnan(e["value"]) and word in e["what"]
    assert (e["corner"], e["vdd"], e["temp"]) == ("ff", 1.2, -40.0)


# ----------------------------------------------------------------------------------- the ac bench's counts

_AN = re.compile(r"^\s*(?:ac|noise\s+\S+\s+\S+)\s+dec\s+(\d+)\s+(\S+)\s+(\S+)", re.M)
_SUF = {"g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0}


def _hz(x: str) -> float:
    m = re.fullmatch(r"([\d.]+)(g|meg|k|)", x.lower())
    return float(m.group(1)) * _SUF[m.group(2)]


def sweep_points(ctl: str) -> list[int]:
    """Accepted points of each `ac dec`/`noise ... dec` analysis of a control file."""
    return [int(round(int(n) * math.log10(_hz(b) / _hz(a)))) + 1 for n, a, b in _AN.findall(ctl)]


def psrr_sweep_line(ctl: str) -> tuple[int, float, float]:
    """(points per decade, start, stop) of the ac analysis run with VDD ac=1."""
    m = re.search(r"^alter vdd ac=1\s*\nac dec (\d+) (\S+) (\S+)\s*$", ctl, re.M)
    assert m, "the PSRR sweep (ac on VDD) not found in tb_core_ac.ctl"
    return int(m.group(1)), _hz(m.group(2)), _hz(m.group(3))


def test_ac_bench_counts_hold_every_analysis(core):
    """Every analysis of tb_core_ac.ctl takes fewer accepted points than the bench's count (ngspice stops at the
    count itself, so fewer is needed); the PSRR sweep has the density and range the figure needs.  Planted: a
    sweep of 200 per decade passes the count."""
    ctl = (ROOT / "blocks" / "core" / "tb_core_ac.ctl").read_text()
    b = core.ac_bench()
    pts = sweep_points(ctl)
    assert len(pts) == 5 and max(pts) == 161, pts
    assert max(pts) < b.max_points
    n, lo, hi = psrr_sweep_line(ctl)
    assert n >= core.PSRR_PER_DECADE and lo <= core.PSRR_RANGE[0] and hi >= core.PSRR_RANGE[1]
    planted = ctl.replace("ac dec 20 1 100meg", "ac dec 200 1 100meg")
    assert max(sweep_points(planted)) >= b.max_points
    assert "psg" in b.waves and "{$sp}" in b.waves["psg"] and 'set sp = "$curplot"' in ctl


# ----------------------------------------------------------------------------------- tc1: the model copy

def test_scaled_copy_carries_the_kits_tc1_times_the_scale():
    t1, t2 = kit.res_tc_from_kit()["resbody"]
    plain = kit.res_tc_model()
    assert kit.res_tc_model(tc1_scale=1.0) == plain and kit.model_header("tt", tc1_scale=1.0) == kit.model_header("tt")
    for k in (0.75, 1.25):
        for noise in (False, True):
            p = kit.res_tc_model(noise, tc1_scale=k)
            assert p != plain and p.parent == kit.model_dir()
            assert kit.pdk_root() not in p.resolve().parents
            text = p.read_text()
            body = next(l for l in text.splitlines() if l.startswith("rbody "))
            assert f"(1+({k!r}*({t1}))*(temper-25)+({t2})*(temper-25)*(temper-25))" in body
            if noise:
                assert f"tc1={{{k!r}*({t1})}} tc2={{{t2}}}" in text
            assert f"times {k!r}" in text
        assert f".include {kit.res_tc_model(tc1_scale=k)}" in kit.model_header("ff", tc1_scale=k)
    assert f"*({t1}))" not in plain.read_text()                       # the ordinary copy is unscaled
    for bad in (0.0, -1.0, math.nan, 11.0):
        with pytest.raises(kit.KitError):
            kit.res_tc_model(tc1_scale=bad)
    with pytest.raises(kit.KitError):
        kit.model_header("tt", res_tc=False, tc1_scale=1.25)


def _strip_r(k: float) -> dict:
    """One 0.35 x 30 um strip at 0.1 V: R at 25 (tnom), -40 and 125 C under the copy with tc1 scaled by k."""
    lines = [f"* xhigh_po strip R(T), tc1 x{k}", kit.model_header("tt", tc1_scale=k).rstrip(),
             f"vt rt 0 {kc.RES_V}", f"xrt rt 0 0 {kc.RES} l={kc.RES_L_TC}", ".control"]
    for t, n in ((25, "r25"), (-40, "rm40"), (125, "r125")):
        lines += [f"option temp={t}", "op", f"let {n} = -{kc.RES_V}/i(vt)", f"print {n}"]
    r = run_deck("\n".join(lines + [".endc", ".end"]) + "\n", f"strip_tc1_{k:g}".replace(".", "p"))
    return {t: r[n] for t, n in ((25, "r25"), (-40, "rm40"), (125, "r125"))}


def test_strip_follows_the_scaled_card():
    """In ngspice a strip's R(T)/R(25) follows the card with tc1 times k (the heads, with their own card, are a
    small part of a 30 um strip: 1e-3), and 1.25x is not 1x."""
    tc1, tc2 = kc.kit_body_tc("tt")
    got = {}
    for k in (1.0, 1.25):
        r = _strip_r(k)
        for t in (-40, 125):
            card = 1 + k * tc1 * (t - 25) + tc2 * (t - 25) ** 2
            assert r[t] / r[25] == pytest.approx(card, rel=1e-3), (k, t)
        got[k] = r[125] / r[25]
    assert got[1.25] < got[1.0] - 0.05          # card: 0.777 against 0.715


# ----------------------------------------------------------------------------------- tc1: the aggregation

OP = {"vref": 0.5, "idd": 5e-6, "va": 0.6, "vb": 0.6, "vpg": 0.5, "vid": 0.0, "vdrift": 0.0, "idrift": 0.0}


def op_points(corner, curv, vdds=(1.2,), temps=None, core=None):
    """Op points whose Vref is a parabola peaking at 40 C, of curvature `curv` (V/K^2)."""
    temps = temps or core.TEMPS_TC
    return [{"corner": corner, "vdd": v, "temp": t, "view": "schematic",
             "values": {**OP, "vref": 0.5 - curv * (t - 40.0) ** 2}} for v in vdds for t in temps]


@pytest.mark.usefixtures("isolated_blocks")
def test_tc_tc1_table_and_worst(core, monkeypatch):
    """Planted: the op grid (1x) in the process memo, the scaled grids planted; vref_tc_box worst at ss, so tt and
    ss are run; the largest TC of the table is the figure, named by corner and scale."""
    curv = {1.0: 1e-7, 0.75: 1.5e-7, 1.25: 2e-7}
    grid = SimpleNamespace(points=[p for c in ("tt", "ss", "ff") for p in
                                   op_points(c, curv[1.0] * (1.2 if c == "ss" else 1.0), (1.0, 1.2, 1.3), core=core)])
    bb.MEMO[("core_op", ("tt", "ss", "ff"), "schematic", "None", (1.0, 1.2, 1.3))] = grid
    asked = []

    def tc1_grid(corner, scale, view="schematic", blocks_dir=None):
        asked.append((corner, scale))
        return SimpleNamespace(points=op_points(corner, curv[scale] * (1.2 if corner == "ss" else 1.0), core=core))
    monkeypatch.setattr(core, "tc1_grid", tc1_grid)
    rows = {"vref_tc_box": {"value": 40.0, "corner": "ss", "vdd": 1.0}}
    e = core.tc_tc1(rows, ("tt", "ss", "ff"))
    assert sorted(asked) == [("ss", 0.75), ("ss", 1.25), ("tt", 0.75), ("tt", 1.25)]     # 1x: the op grid's
    assert [(r["corner"], r["tc1_x"]) for r in e["table"]] == [("tt", 0.75), ("tt", 1.0), ("tt", 1.25),
                                                                ("ss", 0.75), ("ss", 1.0), ("ss", 1.25)]
    tc = {(r["corner"], r["tc1_x"]): r["tc_ppm"] for r in e["table"]}
    assert tc[("ss", 1.25)] == pytest.approx(1.2 * tc[("tt", 1.25)], rel=1e-3)
    assert tc[("tt", 1.25)] == pytest.approx(2 * tc[("tt", 1.0)], rel=1e-3)
    assert (e["value"], e["corner"], e["tc1_x"], e["vdd"]) == (tc[("ss", 1.25)], "ss", 1.25, 1.2)
    assert all(r["t_peak_c"] == 35.0 for r in e["table"])    # the sampled temperature nearest the planted 40 C peak
    assert e["tt_by_scale"] == {k: tc[("tt", k)] for k in (0.75, 1.0, 1.25)}
    # the worst corner is tt: only tt runs; the op grid without a figure: nothing runs
    asked.clear()
    core.tc_tc1({"vref_tc_box": {"value": 40.0, "corner": "tt"}}, ("tt", "ss", "ff"))
    assert sorted(asked) == [("tt", 0.75), ("tt", 1.25)]
    asked.clear()
    e = core.tc_tc1({"vref_tc_box": {"error": "op grid failed", "corner": "ss"}}, ("tt", "ss", "ff"))
    assert asked == [] and math.isnan(e["value"]) and "not run" in e["what"]


@pytest.mark.usefixtures("isolated_blocks")
def test_tc_tc1_unphysical_op_is_no_figure(core, monkeypatch):
    def tc1_grid(corner, scale, view="schematic", blocks_dir=None):
        pts = op_points(corner, 1e-7, core=core)
        if scale == 1.25:
            pts[4]["values"]["idd"] = 40e-3
        return SimpleNamespace(points=pts)
    monkeypatch.setattr(core, "tc1_grid", tc1_grid)
    bb.MEMO.clear()                     # no op grid in the memo: 1x comes from tc1_grid too
    e = core.tc_tc1({"vref_tc_box": {"value": 40.0, "corner": "tt"}}, ("tt",))
    assert math.isnan(e["value"]) and "1.25x" in e["what"] and e["temp"] == core.TEMPS_TC[4]


# ----------------------------------------------------------------------------------- tc1: one real corner

def test_real_tc_moves_with_tc1(core):
    """tt, 1.2 V, 13 DC ops at 1.25x (memoised by the session's characterisation when it ran first), against the
    1x points of the op grid (the memoised one, else a run of its own).  The TCs must differ; Vref near the
    card's 25 C reference moves far less than at the ends of the range (the scale acts through T - 25 C), and the
    curve tilts: the ends move apart; the
    1.25x results have their own run name and leave the op grid's alone."""
    from dovetail.harness import results_path
    main = results_path("core", "core_dc", "grid_schematic")
    before = main.stat().st_mtime_ns if main.is_file() else None
    base = core._kit_op_points("tt")
    hot = core.tc1_grid("tt", 1.25).points
    assert all(core.physical(p["values"]) is None for p in base + hot)
    tab = {r["tc1_x"]: r for r in core.tc1_table({1.0: base, 1.25: hot})}
    assert set(tab) == {1.0, 1.25} and all(math.isfinite(r["tc_ppm"]) for r in tab.values()), tab
    dv = {p["temp"]: q["values"]["vref"] - p["values"]["vref"] for p, q in
          zip(sorted(base, key=lambda p: p["temp"]), sorted(hot, key=lambda p: p["temp"]))}
    # the scale tilts Vref's curve (measured: -0.26 mV at -40 C, +1.28 mV at 125 C with the re-sized core; the box
    # TC itself may barely move when the curve sits near its TC minimum), while 27 C stays put
    assert abs(dv[125.0] - dv[-40.0]) > 0.5e-3, dv
    assert abs(dv[27.0]) < 0.1 * max(abs(dv[-40.0]), abs(dv[125.0]))
    assert results_path("core", "core_dc", "tc1x1p25_tt_schematic").is_file()
    assert (main.stat().st_mtime_ns if main.is_file() else None) == before


# ----------------------------------------------------------------------------------- xhigh_po mismatch per area

def test_strip_mismatch_per_area(core):
    """The strips' mismatch measured by the kit's MC (200 samples, tb_strip_mm) against the card's body coefficient
    read from the kit: sigma(R)/R x sqrt(W L) of every size within 20 % of it (a 200-sample sigma lies within about
    10 %; a strip of twice or half the area named would miss by 41 %), the smallest strip's sigma about
    sqrt(79.8 / 7) = 3.4x the largest's, and the core's unit strip about 88 kohm."""
    card = core.card_strip_mismatch()
    assert card == pytest.approx(4.64, abs=0.01)
    e = core.strip_mismatch(n=200)
    tab = {r["strip"]: r for r in e["table"]}
    assert set(tab) == {s[0] for s in core.STRIPS}
    for r in tab.values():
        assert r["sigma_x_sqrt_area_pct_um"] == pytest.approx(card, rel=0.2), r
    ratio = tab["res_xhigh_po_0p35"]["sigma_pct"] / tab["res_xhigh_po_2p85"]["sigma_pct"]
    assert 2.6 < ratio < 4.4, ratio
    assert 84 < tab[core.UNIT_STRIP]["r_kohm"] < 92 and e["value"] == tab[core.UNIT_STRIP]["sigma_pct"]
