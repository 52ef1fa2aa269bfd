"""The clocked core's spot check (blocks/core/characterize.py clk_figures, clk_rows): the figures read from the waves
of tb_core_clk, the vref_ripple row over the runs, and the runs' supply current and settling into core_current and
startup_time.  Synthetic waves and planted runs (no ngspice): what each figure must be, and the cases that must fail."""
import math

import numpy as np
import pytest

from dovetail import characterize, spec

ROWS = {r.id: r for r in spec.load()[1]}
pytestmark = pytest.mark.usefixtures("isolated_blocks")    # tests/conftest.py


@pytest.fixture(scope="module")
def core():
    return characterize._load_block("core")


def waves(vdd=1.2, t_step=0.5e-6, n_steps=150, ripple=0.6e-3, vmean=0.5, slope=0.0, t0=20e-6):
    """Clock lines stepping from t0 (chop toggling, rotation advancing every step: a period of six steps, starting
    where RT0N falls with CH1N low) and a Vref with a sine at the rotation rate (peak to peak `ripple`) and a slope."""
    t = np.linspace(0.0, t0 + n_steps * t_step, 200001)
    k = np.floor((t - t0) / t_step).astype(int)
    on = t >= t0
    r0 = np.where(on & (k % 3 == 0), 0.0, vdd)
    r0[~on] = 0.0
    c1 = np.where(on & (k % 2 == 1), vdd, 0.0)
    vr = vmean + ripple / 2 * np.sin(2 * np.pi * t / (3 * t_step)) + slope * (t - t[-1])
    idd = np.full_like(t, 7e-6)
    return t, vr, r0, c1, idd


def test_figures_of_known_waves(core):
    t, vr, r0, c1, idd = waves()
    f = core.clk_figures(t, vr, r0, c1, idd, 1.2)
    assert f["vavg"] == pytest.approx(0.5, abs=2e-6)
    assert f["ripple"] == pytest.approx(0.6e-3, rel=0.03)   # (the straight line fitted to whole sine periods tilts a little)
    assert f["f_step"] == pytest.approx(2e6, rel=1e-3)
    assert f["idd"] == pytest.approx(7e-6, rel=1e-6)
    assert f["t_settle"] == 0.0


def test_ripple_is_what_is_left_of_a_drift(core):
    """A slow drift through the window is taken out (a straight line): the ripple stays the sine's peak to peak; a
    ripple twice as large reads twice as large (not a fixed figure)."""
    f1 = core.clk_figures(*waves(slope=20.0), 1.2)
    f2 = core.clk_figures(*waves(ripple=1.2e-3), 1.2)
    assert f1["ripple"] == pytest.approx(0.6e-3, rel=0.03)
    assert f2["ripple"] == pytest.approx(1.2e-3, rel=0.03)


def test_settling_after_the_ramp(core):
    t, vr, r0, c1, idd = waves()
    vr = np.where(t < 15e-6, 0.0, vr)           # Vref up at 15 us: 5 us after the 10 us ramp
    f = core.clk_figures(t, vr, r0, c1, idd, 1.2)
    assert f["t_settle"] == pytest.approx(5e-6, abs=0.01e-6)


@pytest.mark.parametrize("bad", ["few periods", "clock stopped", "nan"])
def test_garbled_waves_give_no_figures(core, bad):
    t, vr, r0, c1, idd = waves(n_steps=150 if bad != "few periods" else 40)
    if bad == "clock stopped":
        r0 = np.where(t > 30e-6, 1.2, r0)
    if bad == "nan":
        vr = vr.copy()
        vr[len(vr) // 2] = math.nan
    with pytest.raises(ValueError):
        core.clk_figures(t, vr, r0, c1, idd, 1.2)


def _runs(ripples, idds=None, settles=None, cell=(2,)):
    """Planted clocked runs; those at the indices in `cell` are the clock cell itself in place (tb_core_clkcell)."""
    runs = []
    for k, r in enumerate(ripples):
        runs.append({"corner": ("tt", "ss", "ff")[k % 3], "vdd": 1.0 if k < 3 else 1.2, "temp": -40.0 if k < 3 else 27.0,
                     "seed": None if k < 3 else k, "view": "schematic",
                     "values": {"vavg": 0.5, "ripple": r, "idd": (idds or [7e-6] * len(ripples))[k],
                                "f_step": 2e6, "t_settle": (settles or [15e-6] * len(ripples))[k]}})
        if k in cell:
            runs[-1]["bench"] = "core_clkcell"
    return runs


def _rows(core, monkeypatch, runs, current=8.0, startup=17.0, clk_idd=0.0):
    monkeypatch.setattr(core, "clk_runs", lambda *a, **k: runs)
    monkeypatch.setattr(core, "op_grid", lambda *a, **k: type("G", (), {"points": []})())
    monkeypatch.setattr(core, "clk_timing", lambda *a, **k: {"idd": clk_idd})
    rows = {"core_current": {"value": current, "corner": "tt", "vdd": 1.2, "temp": 27.0},
            "startup_time": {"value": startup, "corner": "ss", "vdd": 1.0, "temp": -40.0}}
    core.clk_rows({"ci": True}, ("tt", "ss", "ff"), "schematic", rows)
    return rows


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_ripple_row_takes_the_largest_run(core, monkeypatch, order):
    rip = [0.2e-3, 0.3e-3, 0.25e-3, 0.9e-3]
    runs = _runs(rip if order == "worst last" else rip[::-1])
    rows = _rows(core, monkeypatch, runs)
    assert rows["vref_ripple"]["value"] == pytest.approx(0.9)
    w = max(runs, key=lambda r: r["values"]["ripple"])
    assert (rows["vref_ripple"]["corner"], rows["vref_ripple"]["seed"]) == (w["corner"], w["seed"])


@pytest.mark.parametrize("side", ["past", "inside"])
def test_ripple_row_just_past_its_limit_at_one_run(core, monkeypatch, side):
    hi = ROWS["vref_ripple"].hi
    v = (hi + 1e-4) if side == "past" else (hi - 1e-4)
    rows = _rows(core, monkeypatch, _runs([0.2e-3, v * 1e-3, 0.3e-3, 0.4e-3]))
    assert spec.check_row(ROWS["vref_ripple"], rows["vref_ripple"]).status == ("FAIL" if side == "past" else "PASS")


@pytest.mark.parametrize("bad", ["error", "nan"])
def test_a_run_without_figures_fails_the_row(core, monkeypatch, bad):
    runs = _runs([0.2e-3, 0.3e-3, 0.25e-3, 0.4e-3])
    if bad == "error":
        del runs[2]["values"]
        runs[2]["error"] = "the clock periods do not read"
    else:
        runs[2]["values"]["ripple"] = math.nan
    rows = _rows(core, monkeypatch, runs)
    assert spec.check_row(ROWS["vref_ripple"], rows["vref_ripple"]).status == "ERROR"
    assert rows["vref_ripple"]["corner"] == runs[2]["corner"]


@pytest.mark.parametrize("order", ["first", "last"])
def test_clocked_current_and_settling_join_their_rows(core, monkeypatch, order):
    """A clocked run drawing more than the op grid's worst (the clock and its switches' gate charge) sets core_current,
    and the run with the clock cell in place settling later than the ramp grid sets startup_time; in both orders of
    the runs; a lower figure leaves the row as it was.  A bench-driven run settling later does not count (its lines
    are released at a fixed time, not by the start-up)."""
    idds = [7e-6, 9.5e-6, 8e-6, 7.5e-6]
    settles = [15e-6, 16e-6, 18.5e-6, 30e-6]        # index 2: the cell in place; index 3: bench lines, released late
    cell = (2,)
    if order == "last":
        idds, settles, cell = idds[::-1], settles[::-1], (1,)
    rows = _rows(core, monkeypatch, _runs([0.2e-3] * 4, idds, settles, cell), current=8.0, startup=17.0)
    assert rows["core_current"]["value"] == pytest.approx(9.5) and rows["core_current"]["bench"] == "core_clk + clk"
    assert rows["startup_time"]["value"] == pytest.approx(18.5) and rows["startup_time"]["bench"] == "core_clk"
    rows = _rows(core, monkeypatch, _runs([0.2e-3] * 4, idds, settles, cell), current=10.0, startup=19.0)
    assert rows["core_current"]["value"] == 10.0 and rows["startup_time"]["value"] == 19.0


def test_the_clock_cells_current_is_added(core, monkeypatch):
    """The clocked runs' supply current is the core's with bench-driven lines: the clock cell's own current at the same
    point is added (0.6 uA here): 9.0 + 0.6 uA against an op-grid worst of 9.5 uA sets the row at 9.6 uA."""
    rows = _rows(core, monkeypatch, _runs([0.2e-3] * 4, [7e-6, 9.0e-6, 8e-6, 7.5e-6]), current=9.5, clk_idd=0.6e-6)
    assert rows["core_current"]["value"] == pytest.approx(9.6)


def _crossings(pulse, t_end):
    """Times where a 0..1 PULSE(V1 V2 TD TR TF PW PER) crosses 0.5, rising and falling (linear edges)."""
    v1, v2, td, tr, tf, pw, per = pulse
    up, down, k = [], [], 0
    while td + k * per < t_end:
        s = td + k * per
        first, second = (s + tr / 2, s + tr + pw + tf / 2)
        (up if v2 > v1 else down).append(first)
        (down if v2 > v1 else up).append(second)
        k += 1
    return up, down


@pytest.mark.parametrize("brk", [2e-9, -1e-9])
def test_line_pulses_cross_where_the_clock_cell_does(core, brk):
    """tb_core_clk's lines from clk_line_pulses: at each step the rising RT line crosses VDD/2 at the step's start and
    the falling one `brk` later (an overlap when negative), the falling CH line `dead` after the rising one; the held
    phase before the release; each line low one step in three (RT) or two (CH); unequal rise and fall times keep
    those crossings (a swapped TR/TF would move them by half their difference)."""
    T, d, t0 = 0.6e-6, 7e-9, 40e-6
    p = core.clk_line_pulses(T, d, brk, 2e-9, 9e-9, 3e-9, 5e-9, t0=t0)
    t_end = t0 + 13 * T
    ups = {k: _crossings(v, t_end)[0] for k, v in p.items()}
    downs = {k: _crossings(v, t_end)[1] for k, v in p.items()}
    for k in range(1, 12):
        s = t0 + k * T
        rise_rt = [x for n in ("vpr0", "vpr1", "vpr2") for x in ups[n] if abs(x - s) < T / 4]
        fall_rt = [x for n in ("vpr0", "vpr1", "vpr2") for x in downs[n] if abs(x - s) < T / 4]
        assert rise_rt == [pytest.approx(s, abs=1e-12)] and fall_rt == [pytest.approx(s + brk, abs=1e-12)], k
        rise_ch = [x for n in ("vpc1", "vpc2") for x in ups[n] if abs(x - s) < T / 4]
        fall_ch = [x for n in ("vpc1", "vpc2") for x in downs[n] if abs(x - s) < T / 4]
        assert rise_ch == [pytest.approx(s, abs=1e-12)] and fall_ch == [pytest.approx(s + d, abs=1e-12)], k
    # held phase: CH1N and RT0N low (pulses from 0), the others high (from 1), until the first step
    assert [p[n][0] for n in ("vpc1", "vpc2", "vpr0", "vpr1", "vpr2")] == [0, 1, 0, 1, 1]
    assert min(min(ups[n] + downs[n]) for n in p) > t0 + T / 2
    # mid-step k: RTrN low for r = k mod 3 alone, CH1N low for even k and CH2N for odd k
    for k in range(0, 12):
        mid = t0 + (k + 0.5) * T
        rt_low = [r for r, n in enumerate(("vpr0", "vpr1", "vpr2")) if _level(p[n], mid) < 0.5]
        ch_low = [c for c, n in enumerate(("vpc1", "vpc2")) if _level(p[n], mid) < 0.5]
        assert rt_low == [k % 3] and ch_low == [k % 2], k


def _level(pulse, t):
    """A PULSE's value at t (linear edges)."""
    v1, v2, td, tr, tf, pw, per = pulse
    if t < td:
        return v1
    x = (t - td) % per
    if x < tr:
        return v1 + (v2 - v1) * x / tr
    if x < tr + pw:
        return v2
    if x < tr + pw + tf:
        return v2 + (v1 - v2) * (x - tr - pw) / tf
    return v1


def test_line_timing_that_is_not_a_clock_is_refused(core):
    with pytest.raises(ValueError):
        core.clk_line_pulses(0.5e-6, 5e-9, -0.2e-6, 2e-9, 2e-9, 2e-9, 2e-9)     # an overlap of 40 % of a step
    with pytest.raises(ValueError):
        core.clk_line_pulses(0.5e-6, 0.6e-6, 1e-9, 2e-9, 2e-9, 2e-9, 2e-9)      # a dead time longer than a step


def test_control_text_needs_its_placeholders(core):
    """tb_core_clk.ctl is a template: the lines' pulses, the step and the run's end go in; a template without one of
    them is refused (a run would keep the held phase or the harness's default step), and the filled text holds every
    line's pulse and the run's end."""
    timing = {"t_step": 0.6e-6, "dead": 5e-9, "brk": 1e-9, "rt_rise": 2e-9, "rt_fall": 3e-9, "ch_rise": 2e-9,
              "ch_fall": 2e-9}
    text = core.clk_measure_text(timing)
    assert all(f"alter @{s}[pulse]" in text for s in ("vpc1", "vpc2", "vpr0", "vpr1", "vpr2"))
    assert "{" not in text.replace("{vdd}", "")
    t_end = core.CLK_RELEASE + core.CLK_SETTLE + (core.CLK_PERIODS + 2) * 6 * timing["t_step"]
    assert f"tran 5e-08 {t_end:.6g} 0 5e-08 uic" in text
    for key in ("{PULSES}", "{TMAX}", "{TEND}"):
        with pytest.raises(ValueError):
            core.clk_measure_text(timing, text.replace(key, "") if key in text else
                                  (core.bb.bench_files("core", "core_clk")[1].read_text().replace(key, "")))
