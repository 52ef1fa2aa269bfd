"""Start-up: which benches run where, and which spec rows they feed.

DUT: this block's start-up together with the core it starts (tb_startup.spice includes both netlists,
{DUT} = startup, {DUT:core} = core; the core stays at its schematic when the start-up runs extracted).
  tb_startup.spice + tb_startup.ctl           ramp 0 -> VDD in 10 us, corners x VDD 1.0/1.2/1.3 x -40/27/125 C
                                              -> startup_time, startup_off_current
  tb_startup.spice + tb_startup.ctl           the same ramp on the 40-sample (CI) mismatch MC at ss, 1.0 V,
                                              -40 C: a sample that does not start fails startup_time
  tb_startup.spice + tb_startup_brownout.ctl  VDD to 0.5 V for 10 us and back: must recover (information)
  tb_startup.spice + tb_startup_slow.ctl      1 ms ramp (information)
  tb_startup_dc.spice + tb_startup_dc.ctl     the core's degenerate states: the core alone and the core with
                                              its start-up from held initial conditions, ss/ff x 1.0/1.3 V x
                                              -40/125 C (information, with a plot blocks/startup/
                                              startup_dc.png; full mode only: 40 runs of 20-120 s, 11 min
                                              with 3 workers on a loaded 8-core machine)
  tb_startup.spice + tb_startup.ctl           the extracted view (measure_extracted, when `make pex` has run):
                                              the same ramp grid -> startup_time, startup_off_current
A point counts as started only when Vref ends in 0.3..0.7 V, settled (drift < 20 uV over the last 50 us)
and the supply current is 1..20 uA; otherwise startup_time has no figure and the row fails with the point.
Both rows carry "typ", the same figure at tt, 1.2 V, 27 C of the ramp grid, and "typ_at" (startup_time: the tt
1.2 V 27 C ramp's settling time, whatever bench the worst comes from); a grid without that point gives
"typ_note" instead.  info_startup_wave: Vref against time of the slowest ramp point and of tt, 1.2 V, 27 C (the
waves the ramp bench kept, as the plot reads them), plot data for the datasheet, schematic view only.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from dovetail.typical import is_typ, set_typ     # the typical figure, as the core's rows
from dovetail import BUILD
from dovetail import blockbench as bb
from dovetail.harness import run_grid, run_mc
from dovetail.sim import SimError

VDDS = (1.0, 1.2, 1.3)
TEMPS = (-40.0, 27.0, 125.0)
CI_CORNERS = ("tt", "ss", "ff")      # tt and the two process extremes, as the core's short form
ALL_CORNERS = ("tt", "ss", "ff", "sf", "fs")
RAMP_END = {"startup": 10e-6, "startup_half": 10e-6, "startup_brownout": 312e-6, "startup_slow": 1e-3}
STEP_TOL = 0.05                     # a figure that moves more than 5 % when the step is halved is an error
N_STEP_CHECK = 3                    # the slowest points run again with the step halved


def settle_time(t, v, t_from: float, tol: float = 0.01) -> float:
    """Time after t_from until v stays within tol of its final value (0 if it never leaves the band).  A sample
    that is not a number is outside the band (a NaN final value: never settled in the window)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    vf = v[-1]
    out = np.nonzero(~(np.abs(v - vf) <= tol * abs(vf)) & (t >= t_from))[0]
    if len(out) == 0:
        return 0.0
    k = out[-1]
    if k + 1 >= len(t):
        return float(t[-1] - t_from)
    return float(t[k + 1] - t_from)


def started(v: dict) -> str | None:
    if not (0.3 <= v["vfin"] <= 0.7):
        return f"Vref {v['vfin']:.4g} V at the end: the core did not start"
    if not (1e-6 <= v["idd"] <= 20e-6):
        return f"supply current {v['idd'] * 1e6:.3g} uA: not the working point"
    if abs(v["vdrift"]) > 20e-6:
        return f"not settled: Vref moved {v['vdrift'] * 1e6:.3g} uV over the last 50 us"
    return None


WAVES = {"vr": "v(vref)", "pg": "v(pg)", "pb": "v(pb)", "ik": "i(vk)"}
WAVE_DIR = BUILD / "waves" / "startup"


def diagnose(t, vref, pg, pb, ik, t_from: float) -> dict:
    """How the start-up went (figures, all after t_from, the end of the ramp): the Vref peak (over-run above
    its final value), the last time the start-up still drew more than 0.1 uA through its PG pin (the OTA, the floor
    and the kick together: the release), and the lowest PG and PB; ik_peak is the largest PG-pin current of the
    whole run, ramp included."""
    t, vref, pg, pb, ik = (np.asarray(x, float) for x in (t, vref, pg, pb, ik))
    after = t >= t_from
    on = np.nonzero(~(np.abs(ik) <= 0.1e-6) & after)[0]        # a sample that is not a number: still drawing
    return {"vmax": float(vref[after].max()), "t_release": float(t[on[-1]] - t_from) * 1e6 if len(on) else 0.0,
            "ik_peak": float(np.abs(ik).max()),
            "pg_min": float(pg[after].min()), "pb_min": float(pb[after].min()),
            "pg_fin": float(pg[-1]), "pb_fin": float(pb[-1])}


def _post(name, suffix=""):
    def post(cond, w):
        t, v = w["vr"]
        out = {"t_settle": settle_time(t, v, RAMP_END[name]) * 1e6}
        out.update(diagnose(t, v, w["pg"][1], w["pb"][1], w["ik"][1], RAMP_END[name]))
        # the waves, thinned, for the report's plots (build/, never committed)
        WAVE_DIR.mkdir(parents=True, exist_ok=True)
        tag = "_".join(str(cond.get(k)) for k in ("corner", "vdd", "temp", "seed", "view")) + suffix
        k = max(1, len(t) // 2000)
        np.savez(WAVE_DIR / f"{name}_{tag}.npz", t=t[::k], vref=v[::k], pg=w["pg"][1][::k], pb=w["pb"][1][::k],
                 ik=w["ik"][1][::k])
        return out
    return post


def bench(ctl="startup", blocks_dir=None):
    if ctl == "startup_half":
        return half_step(bench("startup", blocks_dir))
    outs = {"startup": ("vfin", "vdrift", "ioff", "idd"),
            "startup_brownout": ("vfin", "vbefore", "vdrift", "idd"),
            "startup_slow": ("vfin", "vdrift", "idd")}[ctl]
    # accepted points (ss 1.0 V -40 C, reltol 1e-4): ramp 2600 (0.1 us), halved step 5200, brown-out and slow ramp
    # about 6000-7000: 20000 is the count
    return bb.load("startup", "startup", outputs=outs, ctl=ctl, blocks_dir=blocks_dir, max_points=20000,
                   waves=dict(WAVES), post=_post(ctl, "" if blocks_dir is None else "_copy"))


WAVE_POINTS = 400                                   # samples per curve of info_startup_wave's data
WAVE_WINDOW_US = 60.0                               # ... over 0..60 us at least (ramp and settling)


def _entry(value, benchname, p, **extra):
    e = {"value": float(value), "bench": benchname, "corner": p.get("corner"), "vdd": p.get("vdd"),
         "temp": p.get("temp"), "seed": p.get("seed"), "view": p.get("view", "schematic")}
    e.update(extra)
    return e


def ramp_grid(corners, view="schematic", blocks_dir=None, vdds=VDDS, temps=TEMPS):
    return bb.memo(("startup_ramp", tuple(corners), tuple(vdds), tuple(temps), view, str(blocks_dir)),
                   lambda: run_grid(bench("startup", blocks_dir), corners=corners, vdds=vdds, temps=temps,
                                    views=(view,), run=f"ramp_{view}" if blocks_dir is None else "ramp_fault"))


def ramp_rows(corners, view="schematic", blocks_dir=None, vdds=VDDS, temps=TEMPS) -> dict:
    """startup_time and startup_off_current from the 10 us ramp over corners x VDD x T."""
    rows = {}
    try:
        g = ramp_grid(corners, view, blocks_dir, vdds, temps)
    except SimError as e:
        err = {"error": str(e).splitlines()[0][:300], "bench": "startup", **e.context}
        return {"startup_time": err, "startup_off_current": dict(err)}
    bad = [(p, started(p["values"])) for p in g.points if started(p["values"])]
    if bad:
        p, why = bad[0]
        err = {"error": f"{len(bad)} of {len(g.points)} ramps did not reach the working point, first "
                        f"{p['corner']} {p['vdd']} V {p['temp']} C: {why}",
               "bench": "startup", "corner": p["corner"], "vdd": p["vdd"], "temp": p["temp"]}
        return {"startup_time": err, "startup_off_current": dict(err)}
    t = next((q for q in g.points if is_typ(q)), None)
    p = max(g.points, key=lambda p: p["values"]["t_settle"])
    rows["startup_time"] = set_typ(_entry(p["values"]["t_settle"], "startup", p, points=len(g.points)),
                                   None if t is None else t["values"]["t_settle"])
    p = max(g.points, key=lambda p: p["values"]["ioff"])
    rows["startup_off_current"] = set_typ(_entry(p["values"]["ioff"] * 1e9, "startup", p),
                                          None if t is None else t["values"]["ioff"] * 1e9)
    worst = max(q["values"]["t_settle"] for q in g.points)
    rows["info_startup_table"] = {
        "value": worst, "what": "10 us ramp, every point (the figure: the slowest settling): settling time "
        "after the ramp (us), off current (nA)", "unit": "us",
        "table": [{"corner": q["corner"], "vdd": q["vdd"], "temp": q["temp"], "vref": q["values"]["vfin"],
                   "t_settle_us": q["values"]["t_settle"], "vref_peak": q["values"]["vmax"],
                   "pg_pin_release_us": q["values"]["t_release"], "pg_pin_peak_ua": q["values"]["ik_peak"] * 1e6, "pg_min": q["values"]["pg_min"],
                   "pg_final": q["values"]["pg_fin"], "pb_min": q["values"]["pb_min"],
                   "pb_final": q["values"]["pb_fin"], "ioff_na": q["values"]["ioff"] * 1e9,
                   "idd_ua": q["values"]["idd"] * 1e6} for q in g.points]}
    if blocks_dir is not None or len(g.points) < 2 or view != "schematic":
        return rows                 # a fault copy, a one-point check or the extracted view: the plot is the schematic's
    try:
        rows["info_startup_plot"] = plot_points(g.points, view)
    except Exception as e:          # a plot never hides or replaces a figure
        rows["info_startup_plot"] = {"value": math.nan, "what": f"start-up plot not written: {e}"}
    try:
        rows["info_startup_wave"] = wave_data(g.points, g)
    except Exception as e:          # plot data never hides or replaces a figure
        rows["info_startup_wave"] = {"value": math.nan, "what": f"start-up waves not drawn: {type(e).__name__}: {e}"}
    return rows


def _limit(row_id: str, side: str):
    """A row's limit from spec/spec.toml (dovetail.spec), or None when the table does not read."""
    from dovetail import spec
    try:
        return getattr({r.id: r for r in spec.load()[1]}[row_id], side)
    except (spec.SpecError, KeyError):
        return None


def wave_pick(t_us, n: int = WAVE_POINTS) -> np.ndarray:
    """Indices of at most n samples of a wave (times t_us, rising), spread evenly in time: the sample nearest each
    of n - 2 evenly spaced times, and the first and the last sample (samples are picked, never interpolated)."""
    t_us = np.asarray(t_us, float)
    if t_us.size <= n:
        return np.arange(t_us.size)
    grid = np.linspace(t_us[0], t_us[-1], n - 2)
    k = np.clip(np.searchsorted(t_us, grid), 1, t_us.size - 1)
    k = np.where(np.abs(t_us[k - 1] - grid) <= np.abs(t_us[k] - grid), k - 1, k)
    return np.unique(np.concatenate(([0, t_us.size - 1], k)))


def wave_data(points, grid=None) -> dict:
    """info_startup_wave: Vref against time of the slowest ramp point and of tt, 1.2 V, 27 C (the waves the ramp
    bench kept, as plot_points() reads them), over 0 .. WAVE_WINDOW_US (longer when the slowest settles later),
    at most WAVE_POINTS samples each; the figure: the slowest settling.  A wave that is missing, unreadable or
    older than the run of `grid` is named, never drawn."""
    ramp_us = RAMP_END["startup"] * 1e6
    slow = max(points, key=lambda p: p["values"]["t_settle"])
    typ = next((p for p in points if is_typ(p)), None)
    end_us = max(WAVE_WINDOW_US, ramp_us + 1.5 * slow["values"]["t_settle"] + 10.0)
    limit = _limit("startup_time", "hi")
    curves, missing = [], []
    for label, p in (("slowest", slow), ("typical", typ)):
        if p is None:
            missing.append({"label": label, "why": "the ramp grid has no such point"})
            continue
        at = {"label": label, "corner": p["corner"], "vdd": float(p["vdd"]), "temp": float(p["temp"])}
        tag = "_".join(str(p.get(k)) for k in ("corner", "vdd", "temp", "seed", "view"))
        f = WAVE_DIR / f"startup_{tag}.npz"
        why = None if f.is_file() else f"no kept wave {f.name}"
        res, el = getattr(grid, "path", None), getattr(grid, "elapsed_s", None)
        if why is None and res is not None and el is not None and Path(res).is_file() \
                and f.stat().st_mtime < Path(res).stat().st_mtime - float(el) - 2.0:
            why = f"the kept wave {f.name} is older than the run"
        if why is None:
            try:
                with np.load(f) as d:
                    t, v = np.asarray(d["t"], float) * 1e6, np.asarray(d["vref"], float)
                if t.size != v.size or t.size < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
                    why = f"the kept wave {f.name} is empty or ragged"
            except Exception as e:      # a damaged file: no curve, never a crash
                why = f"the kept wave {f.name} does not read ({type(e).__name__})"
        if why is not None:
            missing.append({**at, "why": why})
            continue
        inside = t <= end_us
        t, v = t[inside], v[inside]
        k = wave_pick(t)
        curves.append({**at, "t_us": [float(x) for x in t[k]], "vref": [float(x) for x in v[k]],
                       "vfinal": float(p["values"]["vfin"]), "t_settle_us": float(p["values"]["t_settle"])})
    return {"value": float(slow["values"]["t_settle"]), "unit": "us", "bench": "startup", "corner": slow["corner"],
            "vdd": slow["vdd"], "temp": slow["temp"],
            "what": f"Vref against time over 0..{end_us:g} us of the 10 us ramp's slowest point and of tt 1.2 V 27 C "
                    f"(the kept waves, at most {WAVE_POINTS} samples each); the figure: the slowest settling"
                    + "".join(f"; no {m['label']} wave: {m['why']}" for m in missing)
                    + ("" if limit is not None else "; the spec table does not read: no limit"),
            "data": {"ramp_end_us": ramp_us, "limit_us": None if limit is None else float(limit), "curves": curves,
                     **({"missing": missing} if missing else {})}}


def plot_points(points, view) -> dict:
    """blocks/startup/startup_ramp.png: Vref, PG, PB and the start-up's PG-pin current of the slowest point and of tt,
    1.2 V, 27 C (from the waves the ramp bench wrote)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    slow = max(points, key=lambda p: p["values"]["t_settle"])
    picks = [slow] + [p for p in points if (p["corner"], p["vdd"], p["temp"]) == ("tt", 1.2, 27.0) and p is not slow]
    fig, axs = plt.subplots(len(picks), 1, figsize=(8, 3.2 * len(picks)), squeeze=False)
    for ax, p in zip(axs[:, 0], picks):
        tag = "_".join(str(p.get(k)) for k in ("corner", "vdd", "temp", "seed", "view"))
        d = np.load(WAVE_DIR / f"startup_{tag}.npz")
        t = d["t"] * 1e6
        for k in ("vref", "pg", "pb"):
            ax.plot(t, d[k], label=f"V({k.upper()})")
        ax.plot(t, d["ik"] * 1e6, "--", label="start-up PG-pin current (uA)")
        ax.axvline(10, color="grey", lw=0.5)
        ax.axvline(30, color="red", lw=0.5)
        ax.set_title(f"{p['corner']} {p['vdd']} V {p['temp']:g} C ({view}): settled "
                     f"{p['values']['t_settle']:.3g} us after the ramp (limit: red line)", fontsize=9)
        ax.set_xlim(0, min(t[-1], 400))
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7, ncol=4)
    axs[-1, 0].set_xlabel("time (us)")
    fig.tight_layout()
    from dovetail.characterize import report_dir
    out = report_dir("startup") / "startup_ramp.png"
    fig.savefig(out, dpi=80)
    plt.close(fig)
    return {"value": slow["values"]["t_settle"], "unit": "us", "what": f"start-up transients (slowest point "
            f"and tt 1.2 V 27 C; the figure: the slowest settling)", "image": out.name, "corner": slow["corner"], "vdd": slow["vdd"],
            "temp": slow["temp"]}


def _info(ctl, corners, view, blocks_dir, what):
    try:
        g = run_grid(bench(ctl, blocks_dir), corners=corners, vdds=(1.0, 1.3), temps=(-40.0, 125.0),
                     views=(view,), run=f"{ctl}_{view}")
    except SimError as e:
        return {"value": math.nan, "what": f"{what}: bench failed: {str(e).splitlines()[0][:200]}"}
    bad = [(p, started(p["values"])) for p in g.points if started(p["values"])]
    if ctl == "startup_brownout":
        bad += [(p, f"Vref before the dip {p['values']['vbefore']:.4g} V") for p in g.points
                if not 0.3 <= p["values"]["vbefore"] <= 0.7]
    p = max(g.points, key=lambda p: p["values"]["t_settle"])
    e = _entry(p["values"]["t_settle"], ctl, p, unit="us", what=what + (
        f"; {len(bad)} of {len(g.points)} points FAILED, first {bad[0][0]['corner']} {bad[0][0]['vdd']} V "
        f"{bad[0][0]['temp']} C: {bad[0][1]}" if bad else f"; all {len(g.points)} points recovered"))
    e["failed"] = len(bad)
    e["points"] = len(g.points)
    return e


RAMP_TRAN = "tran 0.1u 250u uic"


def half_step(b):
    """The ramp bench (tb_startup.ctl) with its maximum step halved: the same text but for the tran line, so that the
    two cannot drift apart (a copy of the control file could)."""
    import dataclasses
    if b.measure.count(RAMP_TRAN) != 1:
        raise ValueError(f"tb_startup.ctl has no single `{RAMP_TRAN}` line to halve")
    return dataclasses.replace(b, name="startup_half", measure=b.measure.replace(RAMP_TRAN, "tran 0.05u 250u uic"))


def step_check(points, view="schematic", blocks_dir=None, n=N_STEP_CHECK) -> dict:
    """The n slowest points of the ramp grid again with the maximum step halved (half_step): the largest
    relative change of a settling time, and whether the row's figure (the slowest settling) moves more than
    STEP_TOL."""
    worst = sorted(points, key=lambda p: -p["values"]["t_settle"])[:n]
    out = []
    for p in worst:
        g = run_grid(bench("startup_half", blocks_dir), corners=(p["corner"],), vdds=(p["vdd"],), temps=(p["temp"],),
                     views=(view,), run=f"half_{view}" if blocks_dir is None else "half_fault")
        q = g.points[0]["values"]
        why = started(q)
        out.append({"corner": p["corner"], "vdd": p["vdd"], "temp": p["temp"], "t_settle_us": p["values"]["t_settle"],
                    "t_settle_half_us": q["t_settle"] if why is None else math.nan, "problem": why})
    return step_verdict(out)


def step_verdict(table) -> dict:
    """The step check's figure from its table (rows with t_settle_us and t_settle_half_us): the worst relative
    change, and the row figure's change (the slowest of either column against the slowest of the other)."""
    rel = [abs(r["t_settle_half_us"] - r["t_settle_us"]) / max(r["t_settle_us"], 1e-9) for r in table]
    rel = [x if math.isfinite(x) else math.inf for x in rel]      # a point without a figure: never a max's blind spot
    full = max(r["t_settle_us"] for r in table)
    halves = [r["t_settle_half_us"] for r in table]
    half = max(halves) if all(math.isfinite(h) for h in halves) else math.nan
    fig_rel = abs(half - full) / max(full, 1e-9) if math.isfinite(half) else math.inf
    return {"value": 100.0 * fig_rel, "unit": "%", "table": table, "worst_point_pct": 100.0 * max(rel),
            "ok": bool(fig_rel <= STEP_TOL),
            "what": f"the {len(table)} slowest ramp points again with the maximum step halved (0.05 us): change of "
                    f"the row's figure (limit {100 * STEP_TOL:g} %); largest change of one point "
                    f"{100.0 * max(rel):.3g} %"}


def combine_time(ramp: dict, brown: dict, slow: dict, step: dict) -> dict:
    """startup_time over the ramp grid, the brown-out and the slow ramp (the slowest of the three), failed when any
    point of the two did not recover or when the figure moves more than STEP_TOL with the step halved."""
    if "error" in ramp:
        return ramp
    for e, name in ((brown, "brown-out"), (slow, "slow ramp")):
        if not math.isfinite(e.get("value", math.nan)) or e.get("failed"):
            return {"error": f"{name}: {e.get('what', 'no figure')}", "bench": e.get("bench"),
                    "corner": e.get("corner"), "vdd": e.get("vdd"), "temp": e.get("temp")}
    if not step.get("ok"):
        return {"error": f"the figure moved {step['value']:.3g} % with the step halved (limit {100 * STEP_TOL:g} %)",
                "bench": "startup_half", "corner": ramp.get("corner"), "vdd": ramp.get("vdd"), "temp": ramp.get("temp")}
    out = dict(max((ramp, brown, slow), key=lambda e: e["value"]))
    for k in ("typ", "typ_at", "typ_note"):     # the typical figure is the ramp grid's, whichever bench is worst
        out.pop(k, None)
        if k in ramp:
            out[k] = ramp[k]
    out["what"] = (f"slowest of the 10 us ramp grid ({ramp['value']:.3g} us), the brown-out ({brown['value']:.3g} us) "
                   f"and the 1 ms ramp ({slow['value']:.3g} us); step halved: {step['value']:.2g} %")
    return out


def mc_rows(mode, view="schematic", blocks_dir=None) -> dict:
    n = mode.get("mc", 40)
    mc = run_mc(bench("startup", blocks_dir), n=n, corner="ss", vdds=(1.0,), temps=(-40.0,), view=view,
                run=f"mc_ss_{view}", seed0=mode.get("seed0", 1))
    fails, worst = {}, None
    for s in mc.samples:
        pv = s["points"][0]["values"] if s["ok"] and s.get("points") else None
        why = "failed" if pv is None else started(pv)
        if why:
            fails[why.split(":")[0]] = fails.get(why.split(":")[0], 0) + 1
        elif worst is None or pv["t_settle"] > worst[1]:
            worst = (s["seed"], pv["t_settle"])
    if len(mc.samples) < n:             # a sample that never ran counts as failed, never as a pass
        fails["did not run"] = n - len(mc.samples)
    e = {"value": 100.0 * (n - sum(fails.values())) / n, "unit": "%", "bench": "startup MC", "corner": "ss",
         "vdd": 1.0, "temp": -40.0, "samples": n, "seed0": mode.get("seed0", 1), "fails": fails,
         "what": "start-up MC (ramp at ss, 1.0 V, -40 C): samples that reach the working point"
                 + (f"; slowest settling {worst[1]:.4g} us (seed {worst[0]})" if worst else "")}
    return {"info_startup_mc": e}


# ------------------------------------------------------------------ degenerate states (issue 8)

DC_ICS = (("PG at VDD", "PG held at VDD: the zero state, the amplifier's output railed high"),
          ("PG at VDD/2", "PG held at VDD/2"),
          ("PG at 0", "PG held at 0: the amplifier's output railed low"),
          ("Vref at 0.05 V", "Vref held at 0.05 V"),
          ("none", "no node held: the plain power-up from 0 V"))
DC_QTY = ("vr", "vr0", "pg", "nb", "pb", "va", "vb", "id", "id0")
DC_CORNERS, DC_VDDS, DC_TEMPS = ("ss", "ff"), (1.0, 1.3), (-40.0, 125.0)
DC_T_STATE = 420e-6                 # the state is read at 420 us; at 1.3 V the supply then steps down in stairs


def dc_stairs(t, vdd, vref, t_from=DC_T_STATE, window=20e-6, tol=1e-3):
    """Settled points of a staircase supply: for the level at t_from and each later stair (found from the VDD
    wave: a stair ends where VDD next moves by more than 10 mV), VDD and Vref at its end, and whether Vref
    still moved by more than `tol` over the stair's last `window` (not settled)."""
    t, vdd, vref = (np.asarray(x, float) for x in (t, vdd, vref))
    ends = [i for i in range(1, len(t) - 1) if t[i] >= t_from - 1e-9 and abs(vdd[i + 1] - vdd[i]) > 0.01
            and abs(vdd[i] - vdd[i - 1]) <= 0.01]
    if len(t) and t[-1] > t_from:
        ends.append(len(t) - 1)
    out = []
    for i in ends:
        v0 = np.interp(t[i] - window, t, vref)
        out.append((float(vdd[i]), float(vref[i]), bool(abs(vref[i] - v0) > tol)))
    return out


def _dc_post(n):
    def post(cond, w):
        """Keep condition n's settled stairs (Vref of both copies against VDD) for the report's plot."""
        WAVE_DIR.mkdir(parents=True, exist_ok=True)
        tag = "_".join(str(cond.get(k)) for k in ("corner", "vdd", "temp", "view"))
        arrays = {}
        t, vdd = w[f"r{n}d"]
        if len(np.atleast_1d(t)) >= 10:                 # (a failed transient leaves no points)
            for c in "as":
                st = dc_stairs(t, vdd, w[f"r{n}{c}"][1])
                arrays[f"vdd{c}"] = np.array([s[0] for s in st])
                arrays[f"vref{c}"] = np.array([s[1] for s in st])
                arrays[f"moving{c}"] = np.array([s[2] for s in st], dtype=bool)
        np.savez(WAVE_DIR / f"startup_dc_{tag}_ic{n}.npz", **arrays)
        return {}
    return post


def dc_bench(n: int, blocks_dir=None):
    """tb_startup_dc for initial condition n alone (the control file's loop cut to n): one ngspice process per
    condition and point, so that a transient that crawls (twice in about 80 runs of a condition: the step shrinking
    without end) costs only its own cell of the table: it stops at its count (20000 accepted points, twice a
    normal run's: with the 0.1 us step about 4300 for 420 us and 10000 for 980 us at 1.3 V) and the cell says
    "run failed" with the count named."""
    b = bb.load("startup", "startup_dc", outputs=[f"{c}{n}_{q}" for c in "as" for q in DC_QTY] + [f"t{n}_ok"],
                ctl="startup_dc", blocks_dir=blocks_dir, max_points=20000,
                waves={f"r{n}{k}": f"{{$tr{n}}}.r{k}" for k in "das"}, post=_dc_post(n))
    loop = "foreach icn " + " ".join(str(k) for k in range(1, len(DC_ICS) + 1))
    if loop not in b.measure:
        raise ValueError(f"tb_startup_dc.ctl has no `{loop}` line")
    b.measure = b.measure.replace(loop, f"foreach icn {n}")
    return b


def dc_state(v: dict, copy: str, n: int, vdd: float) -> str:
    """The state copy `copy` (a: core alone, s: with the start-up) of condition n ended in, at 420 us:
    failed (the transient did not run to its end), non-physical (a node outside the rails by more than 50 mV
    or a supply current outside -0.1..100 uA: never a state), working (Vref 0.3..0.7 V, supply current
    1..20 uA, amplifier inputs within 5 mV), zero (supply current below 0.1 uA and Vref below 50 mV), false
    low (anything else physical with Vref below 0.3 V) or false; "(moving)" when Vref moved more than 1 mV
    or the current more than 2 % (and 5 nA) over the last 50 us: not settled, so not yet a state."""
    if not v[f"t{n}_ok"]:
        return "failed"
    g = {q: v[f"{copy}{n}_{q}"] for q in DC_QTY}
    if any(not (-0.05 <= g[q] <= vdd + 0.05) for q in ("vr", "vr0", "pg", "nb", "pb", "va", "vb")) \
            or not (-0.1e-6 <= g["id"] <= 100e-6):
        return "non-physical"
    if 0.3 <= g["vr"] <= 0.7 and 1e-6 <= g["id"] <= 20e-6 and abs(g["va"] - g["vb"]) <= 5e-3:
        s = "working"
    elif g["id"] < 0.1e-6 and g["vr"] < 0.05:
        s = "zero"
    elif g["vr"] < 0.3:
        s = "false low"
    else:
        s = "false"
    if abs(g["vr"] - g["vr0"]) > 1e-3 or abs(g["id"] - g["id0"]) > max(0.02 * abs(g["id"]), 5e-9):
        s += " (moving)"
    return s


def dc_point(n: int, corner: str, vdd: float, temp: float, view="schematic", blocks_dir=None) -> dict:
    """Outputs of tb_startup_dc for condition n at one point (raises SimError when the run fails)."""
    g = run_grid(dc_bench(n, blocks_dir), corners=(corner,), vdds=(vdd,), temps=(temp,), views=(view,), workers=1,
                 progress=False, run=f"startup_dc_ic{n}_{corner}_{vdd}_{temp}_{view}"
                 + ("" if blocks_dir is None else "_fault"))
    return g.points[0]["values"]


def dc_rows(corners=DC_CORNERS, view="schematic", blocks_dir=None, vdds=DC_VDDS, temps=DC_TEMPS,
            plot=True) -> dict:
    """info_startup_dc: per point and initial condition, the state the core alone and the core with its
    start-up reach (tb_startup_dc); the figure: in how many cases the start-up did NOT end in the working
    point (0 is the aim; a failed run counts); with the plot of Vref against VDD stepped down from each state."""
    from concurrent.futures import ThreadPoolExecutor
    from dovetail.harness import Progress, default_workers
    jobs = [(n, c, v, t) for c in corners for v in vdds for t in temps for n in range(1, len(DC_ICS) + 1)]
    got: dict = {}
    prog = Progress("startup/startup_dc", len(jobs), "conditions")

    def one(job):
        try:
            got[job] = dc_point(*job, view=view, blocks_dir=blocks_dir)
        except SimError as e:
            got[job] = str(e).splitlines()[0][:160]
        prog.add(1)

    try:
        with ThreadPoolExecutor(max_workers=default_workers()) as ex:
            list(ex.map(one, jobs))
    finally:
        prog.close()
    table = []
    for (n, c, v, t) in jobs:
        row = {"corner": c, "vdd": v, "temp": t, "initial": DC_ICS[n - 1][0]}
        vals = got[(n, c, v, t)]
        for k, label in (("a", "alone"), ("s", "startup")):
            if isinstance(vals, str):
                row.update({f"vref_{label}": math.nan, f"idd_ua_{label}": math.nan, f"pg_{label}": math.nan,
                            f"state_{label}": f"run failed: {vals}"})
            else:
                row.update({f"vref_{label}": vals[f"{k}{n}_vr"], f"idd_ua_{label}": vals[f"{k}{n}_id"] * 1e6,
                            f"pg_{label}": vals[f"{k}{n}_pg"], f"state_{label}": dc_state(vals, k, n, v)})
        table.append(row)
    bad = [r for r in table if r["state_startup"] != "working"]
    degenerate = sorted({r["state_alone"] for r in table if r["state_alone"] != "working"})
    e = {"value": float(len(bad)), "unit": "cases", "samples": len(table), "table": table,
         "what": "degenerate states (tb_startup_dc; transients from held initial conditions, the state read 400 us "
                 "after release; the plot: VDD then stepped down in settled stairs): the core alone reaches "
                 + (", ".join(degenerate) or "only the working point")
                 + "; the figure: cases in which the core WITH its start-up did not end in the working point"
                 + (f" (first: {bad[0]['corner']} {bad[0]['vdd']} V {bad[0]['temp']} C from {bad[0]['initial']}: "
                    f"{bad[0]['state_startup']})" if bad else "")}
    if plot and blocks_dir is None:
        try:
            e["image"] = plot_dc(table, view)
        except Exception as ex:          # a plot never hides or replaces a figure
            e["what"] += f" (plot not written: {ex})"
    return {"info_startup_dc": e}


def plot_dc(table, view, out: Path | None = None) -> str:
    """blocks/startup/startup_dc.png: Vref against VDD from each initial condition's state, stepped down in
    settled 0.1 V stairs (a hollow marker: Vref still moving at the stair's end), core alone (solid) and with
    the start-up (dashed), at the cold and hot extremes (the runs at the highest VDD); and, as x (alone) and
    + (with the start-up), the state each condition reaches when it starts at a lower VDD (the other runs):
    where those differ from the stepped-down curve, the core has more than one state at that VDD."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    top = max(r["vdd"] for r in table)
    panels = sorted({(r["corner"], r["temp"]) for r in table if r["vdd"] == top})
    ncol = 2
    nrow = math.ceil(len(panels) / ncol)
    fig, axs = plt.subplots(nrow, ncol, figsize=(10, 3.8 * nrow), squeeze=False)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for ax, (corner, temp) in zip(axs.flat, panels):
        for n, (name, _) in enumerate(DC_ICS, 1):
            row = next(r for r in table if (r["corner"], r["vdd"], r["temp"], r["initial"]) == (corner, top, temp, name))
            f = WAVE_DIR / f"startup_dc_{corner}_{top}_{temp}_{view}_ic{n}.npz"
            if not f.is_file() or row["state_alone"].startswith("run failed"):
                continue
            d = np.load(f)
            col = colors[n % len(colors)]
            for c, ls, mk, label in (("a", "-", "o", "alone"), ("s", "--", "s", "startup")):
                if f"vdd{c}" not in d:
                    continue
                x, y, mv = d[f"vdd{c}"], d[f"vref{c}"], d[f"moving{c}"]
                who = "alone" if c == "a" else "with start-up"
                ax.plot(x, y, ls, color=col, lw=1.0, label=f"{name}, {who}: {row[f'state_{label}']}")
                ax.plot(x[~mv], y[~mv], mk, color=col, ms=4, ls="none")
                ax.plot(x[mv], y[mv], mk, color=col, ms=4, ls="none", mfc="none")
            for r in table:
                if (r["corner"], r["temp"], r["initial"]) == (corner, temp, name) and r["vdd"] != top:
                    ax.plot([r["vdd"]], [r["vref_alone"]], "x", color=col, ms=7)
                    ax.plot([r["vdd"]], [r["vref_startup"]], "+", color=col, ms=9)
        ax.set_title(f"{corner} {temp:g} C ({view}): Vref from each state, VDD stepped down", fontsize=9)
        ax.set_xlabel("VDD (V)")
        ax.set_ylabel("Vref (V)")
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=5.5, ncol=2, loc="best", framealpha=0.6)
    for ax in list(axs.flat)[len(panels):]:
        ax.axis("off")
    fig.suptitle("lines: VDD stepped down from the state at the top in 80 us stairs (hollow: still moving); "
                 "x / +: the state reached when starting at that VDD (alone / with the start-up)", fontsize=8)
    fig.tight_layout()
    from dovetail.characterize import report_dir
    out = out or report_dir("startup") / "startup_dc.png"
    fig.savefig(out, dpi=80)
    plt.close(fig)
    return out.name


def measure(mode: dict, view: str = "schematic", blocks_dir=None) -> dict:
    corners = CI_CORNERS if mode.get("ci") else ALL_CORNERS
    rows = ramp_rows(corners, view, blocks_dir)
    rows.update(mc_rows(mode, view, blocks_dir))
    if "error" not in rows.get("startup_time", {}) and rows.get("info_startup_mc", {}).get("fails"):
        # a Monte Carlo sample that does not start fails the row (issue 8): nothing is skipped
        rows["startup_time"] = {"error": f"start-up MC: samples failed {rows['info_startup_mc']['fails']}",
                                "bench": "startup MC", "corner": "ss", "vdd": 1.0, "temp": -40.0}
    rows["info_brownout"] = _info("startup_brownout", corners, view, blocks_dir,
                                  "brown-out (VDD to 0.5 V for 10 us and back): recovery time after VDD returns")
    rows["info_slow_ramp"] = _info("startup_slow", corners, view, blocks_dir,
                                   "1 ms supply ramp: settling time after the ramp ends")
    if "error" not in rows["startup_time"]:
        try:
            rows["info_startup_step"] = step_check(ramp_grid(corners, view, blocks_dir).points, view, blocks_dir)
        except SimError as e:
            rows["info_startup_step"] = {"value": math.nan, "ok": False,
                                         "what": f"step check failed: {str(e).splitlines()[0][:200]}"}
        rows["startup_time"] = combine_time(rows["startup_time"], rows["info_brownout"], rows["info_slow_ramp"],
                                            rows["info_startup_step"])
    if mode.get("full"):
        rows.update(dc_rows(view=view, blocks_dir=blocks_dir))
    else:       # 40 runs of 20-120 s (11 min with 3 workers): too slow for the CI run
        rows["info_startup_dc"] = {"value": math.nan, "what": "degenerate states (tb_startup_dc): run in the "
                                                              "full mode only (make spec BLOCK=startup, or make corners)"}
    return rows


EXTRACTED_NOTE = ("the start-up's layout (R+C extraction, `make pex BLOCK=startup`) beside the core's schematic "
                  "(the core has no layout yet); the 10 us ramp over the same corners, supplies and temperatures as "
                  "the schematic column (CI: tt, ss, ff). The Monte Carlo, brown-out and slow-ramp benches run on the "
                  "schematic only.")


def measure_extracted(mode: dict) -> dict:
    """startup_time and startup_off_current of the extracted start-up (tb_startup.spice, the same bench text)."""
    corners = CI_CORNERS if mode.get("ci") else ALL_CORNERS
    rows = ramp_rows(corners, view="extracted")
    return {k: v for k, v in rows.items() if k in ("startup_time", "startup_off_current")}
