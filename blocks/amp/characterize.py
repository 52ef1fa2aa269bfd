"""Amplifier: measured in place, in the core's operating point (the amplifier's real load and bias).

Benches are the core's (blocks/core/tb_core.spice with tb_core.ctl / tb_core_ac.ctl, DUT = the core,
whose amplifier is the instance XAMP of this block):
  pm_core        phase margin of the core loop the amplifier closes (Tian probe, same run as the core's)
  amp_gain       DC gain v(out)/v(inp - inn): tb_core_ac.ctl's ac run with the Tian voltage drive alone at 0.01
                 and 0.1 Hz, more than a decade below the dominant pole (lowest about 1.45 Hz), read at 0.01 Hz;
                 a point where the two readings differ by more than FLAT_DB (not flat: not below the pole) is
                 an error, never a figure; worst (lowest) over corners, VDD, T
  (an ac point whose op is not the working point, checked whole by the core's ac_unphysical: every node within
   the rails, this gain and the loop gain in range, makes amp_gain an error as it does the core's ac rows)
  amp_offset_3s  the input difference v(inp) - v(inn) the loop settles at (systematic + mismatch):
                 |mean| + 3 sigma over the 40-sample (CI) tt mismatch Monte Carlo, 27 C, 1.2 V
"""
from __future__ import annotations

import importlib.util
import statistics
from pathlib import Path

from dovetail import blockbench as bb
from dovetail.harness import run_grid, run_mc
from dovetail.sim import SimError

_s = importlib.util.spec_from_file_location("core_characterize", Path(__file__).parent.parent / "core" / "characterize.py")
core = importlib.util.module_from_spec(_s)
_s.loader.exec_module(core)


FLAT_DB = 0.1           # dB: the most the gain may change from 0.01 to 0.1 Hz (the 0.01 Hz reading is then the DC gain)
GAIN_WHAT = ("amplifier DC gain in place: Tian voltage drive at the amplifier's output, v(out)/v(inp - inn) at "
             "0.01 Hz, flat to 0.1 Hz within 0.1 dB at every point")


def not_flat(values: dict) -> str | None:
    """Why an ac point's gain reading is not the DC gain (the readings at 0.01 and 0.1 Hz differ by more than
    FLAT_DB, or the droop is not a number), or None."""
    d = values["amp_gain_droop_db"]
    if not abs(d) <= FLAT_DB:
        return (f"gain {values['amp_gain_db']:.4g} dB at 0.01 Hz changes by {d:+.3g} dB to 0.1 Hz (more than "
                f"{FLAT_DB:g} dB): not below the dominant pole, no DC figure")
    return None


def measure(mode: dict, view: str = "schematic", blocks_dir=None) -> dict:
    corners = core.CI_CORNERS if mode.get("ci") else core.ALL_CORNERS
    rows = {}
    try:
        a = core.ac_grid(corners, view, blocks_dir)
        loop = {}
        core._ac_rows(a, loop)          # the core loop's phase margin is also this block's row
        rows["pm_core"] = loop["pm_core"]
        if "error" in loop["psrr_dc"]:  # an ac point off the working point: its gain is no figure either
            rows["amp_gain"] = dict(loop["psrr_dc"], bench="core_ac (in place)")
        else:
            bad = [(p, why) for p in a.points for why in (not_flat(p["values"]),) if why]
            if bad:
                p, why = bad[0]
                rows["amp_gain"] = {"error": f"{len(bad)} of {len(a.points)} ac points not flat below the pole, first "
                                             f"{p['corner']} {p['vdd']} V {p['temp']} C: {why}",
                                    "bench": "core_ac (in place)", "corner": p["corner"], "vdd": p["vdd"],
                                    "temp": p["temp"]}
            else:
                p, v = core._worst(a.points, lambda p: p["values"]["amp_gain_db"], min)
                rows["amp_gain"] = core._entry(v, "core_ac (in place)", p, what=GAIN_WHAT,
                                               droop_db=p["values"]["amp_gain_droop_db"])
                t = core.typ_point(a.points)
                core.set_typ(rows["amp_gain"], None if t is None else t["values"]["amp_gain_db"])
    except SimError as e:
        rows["amp_gain"] = {"error": str(e).splitlines()[0][:300], "bench": "core_ac", **e.context}
    rows.update(alone(corners, view, blocks_dir))
    n = mode.get("mc", 40)
    mc = core.spread_mc("tt", n, mode.get("seed0", 1), view, blocks_dir)
    vals, why = [], "a Monte Carlo sample failed or left the working point"
    if len(mc.samples) != n:            # a short run is not the specified sample count
        vals, why = None, f"{len(mc.samples)} of {n} Monte Carlo samples ran"
    for s in (mc.samples if vals is not None else ()):
        pv = s["points"][0]["values"] if s["ok"] and s.get("points") else None
        if pv is None or core.physical(pv):
            vals = None
            break
        vals.append(pv["vid"] * 1e3)
    if vals is None:
        rows["amp_offset_3s"] = {"error": why, "bench": "core MC", "corner": "tt"}
    else:
        mu, sd = statistics.fmean(vals), statistics.stdev(vals)
        # signed figure for a two-sided limit: the side of the mean, magnitude |mean| + 3 sigma
        val = (abs(mu) + 3 * sd) * (1 if mu >= 0 else -1)
        rows["amp_offset_3s"] = core._entry(val, "core MC (in place)", {"corner": "tt", "vdd": 1.2, "temp": 27.0},
                                            samples=n, seed0=mode.get("seed0", 1), mean_mv=mu, sigma_mv=sd)
        core.set_typ(rows["amp_offset_3s"], val)     # the row's Monte Carlo runs at tt, 1.2 V, 27 C itself
    return rows


ALONE_OUT = ("vos_sys", "gain_db", "gbw", "cm_lo", "cm_hi", "out_lo", "out_hi")


def alone(corners, view="schematic", blocks_dir=None) -> dict:
    """The amplifier alone (tb_amp): open-loop gain, unity-gain frequency, input CM range and output swing
    (levels where the gain stays >= 60 dB), with the core's load and bias lines (bias currents at their
    tt 27 C values), over the corners, VDD and -40/27/125 C: information, worst case and where."""
    b = bb.load("amp", "amp", outputs=ALONE_OUT, blocks_dir=blocks_dir)
    try:
        g = run_grid(b, corners=corners, vdds=core.VDDS, temps=core.TEMPS_AC, views=(view,))
    except SimError as e:
        return {"info_amp_alone": {"value": float("nan"), "what": f"amplifier alone: bench failed: {e}"}}
    pts = g.points
    table = []
    for label, key, fn, unit in (("open-loop gain, lowest", "gain_db", min, "dB"),
                                 ("unity-gain frequency, lowest", "gbw", min, "Hz"),
                                 ("input CM range, highest low edge", "cm_lo", max, "V"),
                                 ("input CM range, lowest high edge", "cm_hi", min, "V"),
                                 ("output swing, highest low edge", "out_lo", max, "V"),
                                 ("output swing, lowest high edge", "out_hi", min, "V"),
                                 ("systematic input offset, largest", "vos_sys", lambda p, key: max(p, key=key), "V")):
        if key == "vos_sys":
            p = max(pts, key=lambda q: abs(q["values"][key]))
        else:
            p = fn(pts, key=lambda q: q["values"][key])
        table.append({"figure": label, "value": p["values"][key], "unit": unit, "corner": p["corner"],
                      "vdd": p["vdd"], "temp": p["temp"]})
    gmin = min(q["values"]["gain_db"] for q in pts)
    return {"info_amp_alone": {"value": gmin, "unit": "dB", "samples": len(pts),
                               "what": "amplifier alone (tb_amp, open loop, core load and bias): lowest gain; "
                                       "the table gives every figure's worst case (CM range and swing on a "
                                       "25 mV grid where the gain stays >= 60 dB)", "table": table}}
