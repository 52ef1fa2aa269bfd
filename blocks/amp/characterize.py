"""Amplifier: measured in place, in the core's operating point (the amplifier's real load and bias).

Benches are the core's (blocks/core/tb_core.spice with tb_core.ctl / tb_core_ac.ctl, DUT = the core,
whose amplifier is the instance XAMP of this block):
  amp_gain       low-frequency gain v(out)/v(inp - inn) from the Tian run, worst over corners, VDD, T
  amp_offset_3s  the input difference v(inp) - v(inn) the loop settles at (systematic + mismatch):
                 |mean| + 3 sigma over the 40-sample (CI) tt mismatch Monte Carlo, 27 C, 1.2 V
"""
from __future__ import annotations

import importlib.util
import statistics
from pathlib import Path

from dovetail.harness import run_grid, run_mc
from dovetail.sim import SimError

_s = importlib.util.spec_from_file_location("core_characterize", Path(__file__).parent.parent / "core" / "characterize.py")
core = importlib.util.module_from_spec(_s)
_s.loader.exec_module(core)


def measure(mode: dict, view: str = "schematic", blocks_dir=None) -> dict:
    corners = core.ALL_CORNERS if mode.get("full") else core.CI_CORNERS
    rows = {}
    try:
        a = run_grid(core.ac_bench(blocks_dir), corners=corners, vdds=core.VDDS, temps=core.TEMPS_AC, views=(view,))
        p, v = core._worst(a.points, lambda p: p["values"]["amp_gain_db"], min)
        rows["amp_gain"] = core._entry(v, "core_ac (in place)", p)
    except SimError as e:
        rows["amp_gain"] = {"error": str(e).splitlines()[0][:300], "bench": "core_ac", **e.context}
    n = mode.get("mc", 40)
    mc = run_mc(core.op_bench(blocks_dir), n=n, corner="tt", vdds=(1.2,), temps=(27.0,), view=view,
                seed0=mode.get("seed0", 1))
    vals = []
    for s in mc.samples:
        pv = s["points"][0]["values"] if s["ok"] and s.get("points") else None
        if pv is None or core.physical(pv):
            vals = None
            break
        vals.append(pv["vid"] * 1e3)
    if vals is None:
        rows["amp_offset_3s"] = {"error": "a Monte Carlo sample failed or left the working point",
                                 "bench": "core MC", "corner": "tt"}
    else:
        mu, sd = statistics.fmean(vals), statistics.stdev(vals)
        # signed figure for a two-sided limit: the side of the mean, magnitude |mean| + 3 sigma
        val = (abs(mu) + 3 * sd) * (1 if mu >= 0 else -1)
        rows["amp_offset_3s"] = core._entry(val, "core MC (in place)", {"corner": "tt", "vdd": 1.2, "temp": 27.0},
                                            samples=n, seed0=mode.get("seed0", 1), mean_mv=mu, sigma_mv=sd)
    return rows
