"""Start-up: which benches run where, and which spec rows they feed.

DUT: this block's start-up together with the core it starts (tb_startup.spice includes both netlists,
{DUT} = startup, {DUT:core} = core, the same view of each).
  tb_startup.spice + tb_startup.ctl           ramp 0 -> VDD in 10 us, corners x VDD 1.0/1.2/1.3 x -40/27/125 C
                                              -> startup_time, startup_off_current
  tb_startup.spice + tb_startup.ctl           the same ramp on the 40-sample (CI) mismatch MC at ss, 1.0 V,
                                              -40 C: a sample that does not start fails startup_time
  tb_startup.spice + tb_startup_brownout.ctl  VDD to 0.5 V for 10 us and back: must recover (information)
  tb_startup.spice + tb_startup_slow.ctl      1 ms ramp (information)
A point counts as started only when Vref ends in 0.3..0.7 V, settled (drift < 20 uV over the last 50 us)
and the supply current is 1..20 uA; otherwise startup_time has no figure and the row fails with the point.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from dovetail import BUILD
from dovetail import blockbench as bb
from dovetail.harness import run_grid, run_mc
from dovetail.sim import SimError

VDDS = (1.0, 1.2, 1.3)
TEMPS = (-40.0, 27.0, 125.0)
CI_CORNERS = ("tt", "ss", "ff")      # tt and the two process extremes, as the core's short form
ALL_CORNERS = ("tt", "ss", "ff", "sf", "fs")
RAMP_END = {"startup": 10e-6, "startup_brownout": 312e-6, "startup_slow": 1e-3}


def settle_time(t, v, t_from: float, tol: float = 0.01) -> float:
    """Time after t_from until v stays within tol of its final value (0 if it never leaves the band)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    vf = v[-1]
    out = np.nonzero((np.abs(v - vf) > tol * abs(vf)) & (t >= t_from))[0]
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
    its final value), the last time the kick still drew more than 0.1 uA from PG (the release), and the lowest
    PG and PB (how far the kick and the amplifier pulled the mirror and the PMOS bias lines)."""
    t, vref, pg, pb, ik = (np.asarray(x, float) for x in (t, vref, pg, pb, ik))
    after = t >= t_from
    on = np.nonzero((np.abs(ik) > 0.1e-6) & after)[0]
    return {"vmax": float(vref[after].max()), "t_release": float(t[on[-1]] - t_from) * 1e6 if len(on) else 0.0,
            "pg_min": float(pg[after].min()), "pb_min": float(pb[after].min()),
            "pg_fin": float(pg[-1]), "pb_fin": float(pb[-1])}


def _post(name):
    def post(cond, w):
        t, v = w["vr"]
        out = {"t_settle": settle_time(t, v, RAMP_END[name]) * 1e6}
        out.update(diagnose(t, v, w["pg"][1], w["pb"][1], w["ik"][1], RAMP_END[name]))
        # the waves, thinned, for the report's plots (build/, never committed)
        WAVE_DIR.mkdir(parents=True, exist_ok=True)
        tag = "_".join(str(cond.get(k)) for k in ("corner", "vdd", "temp", "seed", "view"))
        k = max(1, len(t) // 2000)
        np.savez(WAVE_DIR / f"{name}_{tag}.npz", t=t[::k], vref=v[::k], pg=w["pg"][1][::k], pb=w["pb"][1][::k],
                 ik=w["ik"][1][::k])
        return out
    return post


def bench(ctl="startup", blocks_dir=None, timeout=240.0):
    outs = {"startup": ("vfin", "vdrift", "ioff", "idd"),
            "startup_brownout": ("vfin", "vbefore", "vdrift", "idd"),
            "startup_slow": ("vfin", "vdrift", "idd")}[ctl]
    return bb.load("startup", "startup", outputs=outs, ctl=ctl, blocks_dir=blocks_dir, timeout_per_point=timeout,
                   waves=dict(WAVES), post=_post(ctl))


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
    p = max(g.points, key=lambda p: p["values"]["t_settle"])
    rows["startup_time"] = _entry(p["values"]["t_settle"], "startup", p, points=len(g.points))
    p = max(g.points, key=lambda p: p["values"]["ioff"])
    rows["startup_off_current"] = _entry(p["values"]["ioff"] * 1e9, "startup", p)
    worst = max(q["values"]["t_settle"] for q in g.points)
    rows["info_startup_table"] = {
        "value": worst, "what": "10 us ramp, every point (the figure: the slowest settling): settling time "
        "after the ramp (us), off current (nA)", "unit": "us",
        "table": [{"corner": q["corner"], "vdd": q["vdd"], "temp": q["temp"], "vref": q["values"]["vfin"],
                   "t_settle_us": q["values"]["t_settle"], "vref_peak": q["values"]["vmax"],
                   "kick_release_us": q["values"]["t_release"], "pg_min": q["values"]["pg_min"],
                   "pg_final": q["values"]["pg_fin"], "pb_min": q["values"]["pb_min"],
                   "pb_final": q["values"]["pb_fin"], "ioff_na": q["values"]["ioff"] * 1e9,
                   "idd_ua": q["values"]["idd"] * 1e6} for q in g.points]}
    if blocks_dir is not None or len(g.points) < 2:
        return rows                 # a fault copy or a one-point check: the committed plot stays the flow's
    try:
        rows["info_startup_plot"] = plot_points(g.points, view)
    except Exception as e:          # a plot never hides or replaces a figure
        rows["info_startup_plot"] = {"value": math.nan, "what": f"start-up plot not written: {e}"}
    return rows


def plot_points(points, view) -> dict:
    """blocks/startup/startup_ramp.png: Vref, PG, PB and the kick current of the slowest point and of tt,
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
        ax.plot(t, d["ik"] * 1e6, "--", label="kick current (uA)")
        ax.axvline(10, color="grey", lw=0.5)
        ax.axvline(30, color="red", lw=0.5)
        ax.set_title(f"{p['corner']} {p['vdd']} V {p['temp']:g} C ({view}): settled "
                     f"{p['values']['t_settle']:.3g} us after the ramp (limit: red line)", fontsize=9)
        ax.set_xlim(0, min(t[-1], 400))
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7, ncol=4)
    axs[-1, 0].set_xlabel("time (us)")
    fig.tight_layout()
    out = Path(__file__).parent / "startup_ramp.png"
    fig.savefig(out, dpi=80)
    plt.close(fig)
    return {"value": slow["values"]["t_settle"], "unit": "us", "what": f"start-up transients (slowest point "
            f"and tt 1.2 V 27 C; the figure: the slowest settling)", "image": out.name, "corner": slow["corner"], "vdd": slow["vdd"],
            "temp": slow["temp"]}


def _info(ctl, corners, view, blocks_dir, what):
    try:
        g = run_grid(bench(ctl, blocks_dir, timeout=400.0), corners=corners, vdds=(1.0, 1.3), temps=(-40.0, 125.0),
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
    return e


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
    e = {"value": 100.0 * (n - sum(fails.values())) / n, "unit": "%", "bench": "startup MC", "corner": "ss",
         "vdd": 1.0, "temp": -40.0, "samples": n, "seed0": mode.get("seed0", 1), "fails": fails,
         "what": "start-up MC (ramp at ss, 1.0 V, -40 C): samples that reach the working point"
                 + (f"; slowest settling {worst[1]:.4g} us (seed {worst[0]})" if worst else "")}
    return {"info_startup_mc": e}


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
    return rows
