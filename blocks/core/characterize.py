"""Core (Banba bandgap with its amplifier): which benches run where, and which spec rows they feed.

Benches (files in this folder, the same for every view and corner):
  tb_core.spice + tb_core.ctl     power-up from zero at 27 and -40 C, per corner and supply: the settled state (every
                                  node) that the DC ops start from; also every DC op's second method
  tb_core.spice + tb_core_dc.ctl  op from that state: Vref, supply current, core nodes at 13 temperatures
                                                                                  -> vref_nom, vref_tc_box,
                                                                                     vref_line_reg, core_current
  tb_core.spice + tb_core_ac.ctl  op from the DC op's state, then PSRR (ac on VDD), noise at Vref, Tian loop
                                  probe                                           -> psrr_dc, psrr_1meg,
                                                                                     noise_1k, pm_core
  tb_core.spice + tb_core_dc.ctl  mismatch MC, 27 C, 1.2 V, per corner (each sample from the state)
                                                                                  -> vref_spread_3s
  blocks/startup tb_startup       the core with its start-up from a 10 us ramp    -> startup_time
Every core bench includes the start-up cell (blocks/startup) beside the core, as the tile does.
Every operating point is checked for physics (branch current 1..20 uA, Vref 0.3..0.7 V, settled): a point in
the zero state or at an absurd voltage runs once more by the power-up from zero; if that fails too it is a
failed point, never a figure.
"""
from __future__ import annotations

import math
import statistics
from pathlib import Path

from dovetail import blockbench as bb
from dovetail import measures as M
from dovetail.harness import run_grid, run_mc
from dovetail.sim import SimError

TEMPS_TC = (-40.0, -25.0, -10.0, 5.0, 20.0, 27.0, 35.0, 50.0, 65.0, 80.0, 95.0, 110.0, 125.0)
TEMPS_AC = (-40.0, 27.0, 125.0)
VDDS = (1.0, 1.2, 1.3)
CI_CORNERS = ("tt", "ss", "ff")      # tt and the two process extremes (slow and fast for both devices)
ALL_CORNERS = ("tt", "ss", "ff", "sf", "fs")
OP_OUT = ("vref", "idd", "va", "vb", "vpg", "vid", "vdrift", "idrift")


def _startup():
    """blocks/startup/characterize.py (its ramp grid is memoised: the start-up block reuses this run)."""
    import importlib.util
    f = Path(__file__).parent.parent / "startup" / "characterize.py"
    sp = importlib.util.spec_from_file_location("startup_characterize", f)
    m = importlib.util.module_from_spec(sp)
    sp.loader.exec_module(m)
    return m


def physical(v: dict) -> str | None:
    if not (1e-6 <= v["idd"] <= 20e-6):
        return f"supply current {v['idd'] * 1e6:.3g} uA: not the working point (zero state or absurd)"
    if not (0.3 <= v["vref"] <= 0.7):
        return f"Vref {v['vref']:.4g} V out of the physical range"
    if "vdrift" in v and (abs(v["vdrift"]) > 20e-6 or abs(v["idrift"]) > 0.01 * v["idd"]):
        return f"not settled: Vref moved {v['vdrift'] * 1e6:.3g} uV, current {v['idrift'] * 1e9:.3g} nA in the last 0.1 ms"
    return None


def _states(blocks_dir=None, kind="powerup") -> Path:
    """Where settled node voltages are kept (one tree per blocks folder): `powerup` = the power-up transients at
    27 C (the start of every DC op), `dc` = the DC ops of the op grid (the start of the ac ops)."""
    from dovetail.harness import RESULTS
    return RESULTS / "core" / "core" / "states" / ("main" if blocks_dir is None else Path(blocks_dir).parent.name) / kind


def powerup_bench(blocks_dir=None, states=False):
    """The power-up from zero (tb_core.ctl: VDD ramps in 10 us, 600 us settling); with states=True each grid point
    keeps its settled node voltages."""
    # the power-up takes 330-350 accepted points (tt, ss 1.0 V -40 C, ff 1.3 V 125 C): 5000 is the count
    return bb.load("core", "core", outputs=OP_OUT, ctl="core", blocks_dir=blocks_dir, max_points=5000,
                   state_dir=_states(blocks_dir) if states else None)


def _powerup_text(_measure: str) -> str:
    """The DC op bench's second method: the power-up transient from zero (tb_core.ctl)."""
    return bb.bench_files("core", "core")[1].read_text()


POWERUP_TEMPS = (27.0, -40.0)   # the power-up states the DC ops start from: Newton from the 27 C state fails at
                                # -40 C (gmin stepping, 15-60 s per op), from the -40 C state it converges at once


def _state_at(blocks_dir=None, kind="powerup", temps=None):
    """nodeset(cond) -> the kept state of `kind` at the same corner, view and supply, and at the same temperature
    (temps None) or the nearest of `temps`; None where there is none."""
    from dovetail.harness import state_file

    def at(cond):
        t = float(cond["temp"]) if temps is None else min(temps, key=lambda x: abs(x - float(cond["temp"])))
        f = state_file(_states(blocks_dir, kind), {**cond, "temp": t})
        return f if f.is_file() else None
    return at


def op_bench(blocks_dir=None, states=False):
    """The DC op bench (tb_core_dc.ctl) started from the power-up state (powerup_states() must have run for its
    corners and supplies); with states=True each grid point keeps its node voltages for the ac bench.  A point
    or Monte Carlo sample whose figures are not physical (physical()) runs once more by the power-up transient
    from zero; both runs are recorded."""
    return bb.load("core", "core", outputs=OP_OUT, ctl="core_dc", blocks_dir=blocks_dir, max_points=5000,
                   nodeset=_state_at(blocks_dir, "powerup", POWERUP_TEMPS),
                   state_dir=_states(blocks_dir, "dc") if states else None,
                   absurd=physical, retry=_powerup_text)


_POWERED: set = set()       # (corner, vdd, view, blocks_dir) whose power-up states this process has written


def powerup_states(corners, view="schematic", blocks_dir=None, vdds=VDDS):
    """The power-up at POWERUP_TEMPS of every (corner, supply) not yet run in this process: the settled states
    every DC op starts from (a state left by an earlier process is never used: the schematic may have changed)."""
    todo_c = [c for c in corners if any((c, v, view, str(blocks_dir)) not in _POWERED for v in vdds)]
    todo_v = [v for v in vdds if any((c, v, view, str(blocks_dir)) not in _POWERED for c in corners)]
    if not todo_c:
        return None
    g = run_grid(powerup_bench(blocks_dir, states=True), corners=todo_c, vdds=todo_v, temps=POWERUP_TEMPS,
                 views=(view,),
                 run=f"powerup_{view}" if blocks_dir is None else f"powerup_{Path(blocks_dir).parent.name}")
    _POWERED.update((c, v, view, str(blocks_dir)) for c in todo_c for v in todo_v)
    return g


def op_grid(corners, view="schematic", blocks_dir=None, vdds=VDDS):
    """The op grid (13 temperatures x VDD) over the corners, by DC ops from the power-up states, run once per
    process (the ac grid's ops start from its states)."""
    def run():
        powerup_states(corners, view, blocks_dir, vdds)
        return run_grid(op_bench(blocks_dir, states=True), corners=corners, vdds=vdds, temps=TEMPS_TC, views=(view,),
                        run=None if blocks_dir is None else f"grid_{Path(blocks_dir).parent.name}")
    return bb.memo(("core_op", tuple(corners), view, str(blocks_dir), tuple(vdds)), run)


def _post_ac(cond, w):
    T = M.tian_loop_gain(w["tv1"][1], w["ti1"][1], w["tv2"][1], w["ti2"][1])
    try:
        m = M.loop_metrics(w["tv1"][0], T)
    except M.MeasureError:
        # e.g. the op in the zero state (no loop to probe): _ac_rows reports the point's operating point as
        # unphysical; a physical point with no loop metrics is reported as a failed probe, never a figure
        m = {"pm_deg": math.nan, "ugf_hz": math.nan, "dc_gain_db": math.nan}
    return {"noise_1k": M.noise_density_at(w["nz"][0], w["nz"][1], 1e3) * 1e6, "pm": m["pm_deg"],
            "ugf": m["ugf_hz"], "loop_dc_db": m["dc_gain_db"]}


def ac_bench(blocks_dir=None):
    """The ac bench; each point's op starts from the op grid's settled state at that point (every node set),
    which converges in a few Newton iterations where the op from a few guessed nodes took minutes of gmin and
    source stepping and could land in the zero state."""
    return bb.load("core", "core_ac", outputs=("psrr_dc", "psrr_1meg", "amp_gain_db", "vref_op", "va_op"), blocks_dir=blocks_dir,
                   noise=True, nodeset=_state_at(blocks_dir, "dc"),
                   waves={"tv1": "{$tp}.v1", "ti1": "{$tp}.i1", "tv2": "v(pg)", "ti2": "i(v.xdut.vi_tian)",
                          "nz": "{$np}.onoise_spectrum"}, post=_post_ac)


def _worst(points, key, fn=max, pick=None):
    pts = [p for p in points if (pick is None or pick(p))]
    best = fn(pts, key=lambda p: key(p))
    return best, key(best)


def _worst_curve(points, corners, fixed, values, sweep, measure):
    """Worst |measure(sweep, Vref)| over corners x `fixed` values (e.g. TC per corner and VDD)."""
    out = []
    for c in corners:
        for x in values:
            pts = sorted((p for p in points if p["corner"] == c and p[fixed] == x), key=lambda p: p[sweep])
            where = {"corner": c, "vdd": None, "temp": None, fixed: x}
            out.append((measure([p[sweep] for p in pts], [p["values"]["vref"] for p in pts]), where))
    return max(out, key=lambda r: abs(r[0]))


def _entry(value, bench, p, **extra):
    e = {"value": float(value), "bench": bench, "corner": p.get("corner"), "vdd": p.get("vdd"),
         "temp": p.get("temp"), "seed": p.get("seed"), "view": p.get("view", "schematic")}
    e.update(extra)
    return e


def measure(mode: dict, view: str = "schematic", blocks_dir=None) -> dict:
    corners = CI_CORNERS if mode.get("ci") else ALL_CORNERS
    rows = op_rows(corners, view, blocks_dir)
    try:
        a = ac_grid(corners, view, blocks_dir)
    except SimError as e:           # a point without a working core (no loop gain) fails these rows
        for r in ("psrr_dc", "psrr_1meg", "noise_1k", "pm_core"):
            rows[r] = {"error": str(e).splitlines()[0][:300], "bench": "core_ac", **e.context}
        a = None
    if a is not None:
        _ac_rows(a, rows)
    _spread(mode, corners, view, rows, blocks_dir)
    _yield(mode, view, rows, blocks_dir)
    rows["startup_time"] = _startup().ramp_rows(corners, view, blocks_dir)["startup_time"]
    rows["info_pnp_noise"] = pnp_noise(corners, view, blocks_dir)
    try:
        rows["info_core_sensitivity"] = sensitivity(view, blocks_dir, seed0=mode.get("seed0", 1))
    except SimError as e:
        rows["info_core_sensitivity"] = {"value": math.nan, "what": f"sensitivity failed: {e}"}
    return rows


def _yield(mode, view, rows, blocks_dir=None):
    """Information for the tile's mc_yield row: the 40-sample (CI) mismatch MC at VDD 1.0 V, ss, -40 C.
    A sample passes when it reaches the working point, draws <= 10 uA and its Vref is within the
    +-2 % band of the spread row around Vref(tt, 27 C, 1.2 V)."""
    vtt = rows.get("vref_nom", {}).get("value")
    n = mode.get("mc", 40)
    if vtt is None:
        rows["info_core_mc_yield"] = {"value": math.nan, "bench": "core MC", "corner": "ss", "vdd": 1.0,
                                      "temp": -40.0, "samples": n, "unit": "%",
                                      "what": "core MC yield: not run, Vref(tt, 27 C, 1.2 V) was not measured "
                                              "(the band is relative to it)"}
        return
    powerup_states(("ss",), view, blocks_dir, (1.0,))
    mc = run_mc(op_bench(blocks_dir), n=n, corner="ss", vdds=(1.0,), temps=(-40.0,), view=view,
                run=f"mc_yield_ss_{view}",
                seed0=mode.get("seed0", 1))
    ok, why = 0, {}
    for s in mc.samples:
        pv = s["points"][0]["values"] if s["ok"] and s.get("points") else None
        bad = "failed" if pv is None else physical(pv)
        if not bad and pv["idd"] > 10e-6:
            bad = "core current > 10 uA"
        if not bad and (vtt is None or abs(pv["vref"] - vtt) > 0.02 * vtt):
            bad = "Vref outside +-2 % of Vref(tt)"
        if bad:
            why[bad.split(":")[0]] = why.get(bad.split(":")[0], 0) + 1
        else:
            ok += 1
    rows["info_core_mc_yield"] = {"value": 100.0 * ok / n, "bench": "core MC", "corner": "ss", "vdd": 1.0,
                                  "temp": -40.0, "samples": n, "seed0": mode.get("seed0", 1), "fails": why,
                                  "unit": "%", "what": "core MC yield (working point, <= 10 uA, Vref within "
                                                       "+-2 % of Vref(tt)); feeds the tile's mc_yield row"}


def ac_grid(corners, view="schematic", blocks_dir=None):
    """The ac bench over corners x VDD x (-40, 27, 125) C (shared by the core's and the amp's rows)."""
    def run():
        try:
            op_grid(corners, view, blocks_dir)      # the settled states the ac ops start from
        except SimError:
            pass                                    # points without a state start from the bench's guess
        return run_grid(ac_bench(blocks_dir), corners=corners, vdds=VDDS, temps=TEMPS_AC, views=(view,))
    return bb.memo(("core_ac", tuple(corners), view, str(blocks_dir)), run)


def spread_mc(corner, n, seed0, view="schematic", blocks_dir=None):
    """Mismatch MC of the op bench at one corner, 27 C, 1.2 V (shared by the spread and offset rows)."""
    def run():
        powerup_states((corner,), view, blocks_dir, (1.2,))
        return run_mc(op_bench(blocks_dir), n=n, corner=corner, vdds=(1.2,), temps=(27.0,), view=view,
                      run=f"mc_spread_{corner}_{view}", seed0=seed0)
    return bb.memo(("core_mc", corner, n, seed0, view, str(blocks_dir)), run)


def op_rows(corners, view="schematic", blocks_dir=None, vdds=VDDS) -> dict:
    """vref_nom, vref_tc_box, vref_line_reg, core_current from the op grid (13 temperatures x 3 VDD)."""
    rows: dict = {}
    try:
        g = op_grid(corners, view, blocks_dir, vdds)
    except SimError as e:
        for r in ("vref_nom", "vref_tc_box", "vref_line_reg", "core_current"):
            rows[r] = {"error": str(e).splitlines()[0][:300], "bench": "core", **e.context}
        return rows
    bad = [(p, physical(p["values"])) for p in g.points if physical(p["values"])]
    if bad:
        p, why = bad[0]
        err = f"{len(bad)} of {len(g.points)} operating points not physical, first {p['corner']} " \
              f"{p['vdd']} V {p['temp']} C: {why}"
        if p.get("tries"):
            first = p["tries"][0]["absurd"]
            err += f" (both methods: first run {first}; again with a 4x smaller time step: {p['tries'][1]['absurd']})"
        for r in ("vref_nom", "vref_tc_box", "vref_line_reg", "core_current"):
            rows[r] = {"error": err, "bench": "core", "corner": p["corner"], "vdd": p["vdd"], "temp": p["temp"]}
    else:
        p0 = next(p for p in g.points if p["corner"] == "tt" and p["vdd"] == 1.2 and p["temp"] == 27.0)
        rows["vref_nom"] = _entry(p0["values"]["vref"], "core", p0)
        tc, where = _worst_curve(g.points, corners, "vdd", vdds, "temp", M.tc_box_ppm)
        rows["vref_tc_box"] = _entry(tc, "core", where)
        if len(vdds) > 1:               # (a one-supply run, e.g. the R1 fault test, has no line regulation)
            lr, where = _worst_curve(g.points, corners, "temp", TEMPS_TC, "vdd", M.line_regulation_mv_per_v)
            rows["vref_line_reg"] = _entry(abs(lr), "core", where)
        p, i = _worst(g.points, lambda p: p["values"]["idd"])
        rows["core_current"] = _entry(i * 1e6, "core", p)
    return rows


def _ac_rows(a, rows):
    bad = [p for p in a.points if not (0.3 <= p["values"]["vref_op"] <= 0.7 and 0.3 <= p["values"]["va_op"] <= 1.0)]
    if bad:
        p = bad[0]
        for r in ("psrr_dc", "psrr_1meg", "noise_1k", "pm_core"):
            rows[r] = {"error": f"{len(bad)} ac points at an unphysical operating point, first {p['corner']} "
                                f"{p['vdd']} V {p['temp']} C (Vref {p['values']['vref_op']:.4g} V)",
                       "bench": "core_ac", "corner": p["corner"], "vdd": p["vdd"], "temp": p["temp"]}
        return
    p, v = _worst(a.points, lambda p: p["values"]["psrr_dc"], min)
    rows["psrr_dc"] = _entry(v, "core_ac", p)
    p, v = _worst(a.points, lambda p: p["values"]["psrr_1meg"], min)
    rows["psrr_1meg"] = _entry(v, "core_ac", p)
    p, v = _worst(a.points, lambda p: p["values"]["noise_1k"], max,
                  pick=lambda p: p["vdd"] == 1.2 and p["temp"] in (27.0, 125.0))
    rows["noise_1k"] = _entry(v, "core_ac", p)
    nan = [p for p in a.points if math.isnan(p["values"]["pm"])]
    if nan:
        p = nan[0]
        rows["pm_core"] = {"error": f"loop probe failed at {len(nan)} ac points, first {p['corner']} {p['vdd']} V "
                                    f"{p['temp']} C", "bench": "core_ac", "corner": p["corner"], "vdd": p["vdd"],
                           "temp": p["temp"]}
        return
    p, v = _worst(a.points, lambda p: p["values"]["pm"], min)
    rows["pm_core"] = _entry(v, "core_ac", p)


def _spread(mode, corners, view, rows, blocks_dir=None):
    # Vref spread: mismatch MC at each corner, 27 C, 1.2 V; process shift and mismatch together
    vtt = rows.get("vref_nom", {}).get("value")
    spreads = []
    for c in corners:
        n = mode.get("mc", 40)
        mc = spread_mc(c, n, mode.get("seed0", 1), view, blocks_dir)
        if len(mc.samples) != n:            # a short run is not the specified sample count
            spreads.append((math.inf, c, f"{len(mc.samples)} of {n} Monte Carlo samples ran"))
            continue
        vals = []
        for s in mc.samples:
            pv = s["points"][0]["values"] if s["ok"] and s.get("points") else None
            if pv is None or physical(pv):
                vals = None          # a failed sample fails the row: nothing is skipped
                break
            vals.append(pv["vref"])
        if vals is None:
            spreads.append((math.inf, c, f"a Monte Carlo sample failed or left the working point at {c}"))
            continue
        if vtt is None:
            spreads.append((math.inf, "tt", "Vref(tt, 27 C, 1.2 V) was not measured (vref_nom has no figure)"))
            continue
        mu, sd = statistics.fmean(vals), statistics.stdev(vals)
        spreads.append((max(abs(mu + 3 * sd - vtt), abs(mu - 3 * sd - vtt)) / vtt * 100, c, ""))
    sp, c, why = max(spreads, key=lambda s: s[0])
    if math.isfinite(sp):
        rows["vref_spread_3s"] = _entry(sp, "core MC", {"corner": c, "vdd": 1.2, "temp": 27.0},
                                        samples=mode.get("mc", 40), seed0=mode.get("seed0", 1))
    else:
        rows["vref_spread_3s"] = {"error": why, "bench": "core MC", "corner": c}


def _per_device(ctl: str, sources) -> str:
    """Repeat every *begin-per-device .. *end-per-device block once per gate source, {DEV} replaced."""
    out = ctl
    while "*begin-per-device\n" in out:
        head, rest = out.split("*begin-per-device\n", 1)
        block, tail = rest.split("*end-per-device\n", 1)
        out = head + "".join(block.replace("{DEV}", s) for s in sources) + tail
    return out


def _tt_state(view="schematic", blocks_dir=None) -> Path:
    """The settled node voltages of tt, 1.2 V, 27 C (the op grid's; run for that point alone if missing)."""
    from dovetail.harness import state_file
    cond = {"view": view, "corner": "tt", "vdd": 1.2, "temp": 27.0}
    f = state_file(_states(blocks_dir), cond)
    if not f.is_file():
        powerup_states(("tt",), view, blocks_dir, (1.2,))
    if not f.is_file():
        raise SimError("no settled state of tt, 1.2 V, 27 C for the sensitivity ops", {"bench": "core_sens"})
    return f


def sensitivity(view="schematic", blocks_dir=None, n_avt=200, seed0=1) -> dict:
    """Which devices dominate the Vref spread: linear sensitivity of Vref to each FET's gate (1 mV in a
    series gate source, DC ops from the settled tt state, tb_core_sens.ctl) times that device's sigma(V_T) = A_VT / sqrt(W L), with A_VT
    measured on the kit (tb_avt, tt_mm MC).  Returns an information entry with a table."""
    import re as _re
    from pathlib import Path as _P
    from dovetail.kit import model_header
    from dovetail.sim import run_deck

    avt = run_mc(bb.load("core", "avt", outputs=("vgn", "vgp"), blocks_dir=blocks_dir), n=n_avt, corner="tt",
                 vdds=(1.2,), temps=(27.0,), view=view, seed0=seed0, progress=False)
    a_vt = {}
    for k, key in (("n", "vgn"), ("p", "vgp")):
        vals = [s["points"][0]["values"][key] for s in avt.samples if s["ok"]]
        a_vt[k] = statistics.stdev(vals) * 1e3 * 10.0          # mV um (10 x 10 um device)
    net = bb.dut_netlist("core", view, blocks_dir)
    text, devs = bb.gate_sources(net.read_text(), "core")
    gnet = net.with_name(net.stem + "_gatesens.spice")
    gnet.write_text(text)
    cir, ctl = bb.bench_files("core", "core")
    _, sctl = bb.bench_files("core", "core_sens")
    # the bench joins the start-up ({DUT:startup}): the same substitution as every bench load()s
    circuit = bb.join_duts(cir.read_text().replace("{DUT}", str(gnet)), view, blocks_dir)
    deck = ("* core gate sensitivities\n" + model_header("tt") + circuit
            .replace("*@tian", "* (no probe)") + f"\n.include {_tt_state(view, blocks_dir)}\n.control\noption temp=27\n"
            + _per_device(sctl.read_text(), [d["source"] for d in devs]) + "\n.endc\n.end\n")
    log = run_deck(deck, name="core_sens", context={"bench": "core_sens"}).log

    def got(name):
        return [float(x) for x in _re.findall(rf"^{name}\s*=\s*(\S+)", log, _re.M)]
    (vb,), (db,) = got("vbase") or [math.nan], got("dbase") or [math.nan]
    if not 0.3 <= vb <= 0.7:
        raise SimError(f"sensitivity ops: the base op is not the working point (Vref {vb:.4g} V)", {"bench": "core_sens"})
    vr = [v - vb for v in got("vr")]
    vd = [v - db for v in got("vd")]
    if len(vr) != len(devs) or len(vd) != len(devs):
        raise SimError(f"sensitivity run printed {len(vr)} Vref values for {len(devs)} devices", {"bench": "core_sens"})
    again = got("vagain")
    if len(again) != 1 or abs(again[0] - vb) > 1e-7:
        raise SimError(f"sensitivity ops: the base op repeated gives {again} V, not {vb:.7g} V", {"bench": "core_sens"})
    table = []
    for i, d in enumerate(devs):
        sig = a_vt[d["type"]] / math.sqrt(d["w"] * d["l"])        # mV
        table.append({"device": d["device"], "W": d["w"], "L": d["l"], "sigma_vt_mv": sig,
                      "vref_mv_per_sigma": vr[i] / 1e-3 * sig,
                      "vid_mv_per_sigma": vd[i] / 1e-3 * sig})
    table.sort(key=lambda r: -abs(r["vref_mv_per_sigma"]))
    rss = math.sqrt(sum(r["vref_mv_per_sigma"] ** 2 for r in table))
    return {"value": rss, "unit": "mV", "corner": "tt", "vdd": 1.2, "temp": 27.0, "samples": n_avt,
            "what": f"Vref 1-sigma from FET threshold mismatch, linear sum of the devices below (A_VT measured: "
                    f"nfet_01v8_lvt {a_vt['n']:.2f}, pfet_01v8_lvt {a_vt['p']:.2f} mV um)",
            "table": table}


PNP_MULT = (("1x", 1.0), ("1p5x", 1.5), ("2x", 2.0), ("3x", 3.0))


def pnp_noise(corners, view="schematic", blocks_dir=None) -> dict:
    """The floor under noise_1k: the kit pnp's own V_BE noise at 1 kHz (tb_pnp_noise), Q1 (one unit) and
    Q2 (eight units) at 1x .. 3x the core's Q1 current, at the noise row's temperatures (27, 125 C).  The
    difference V_BE noise (root sum of squares) reaches Vref multiplied by about R3/R1."""
    outs = [f"nq{q}_{t}" for t, _ in PNP_MULT for q in (1, 2)]
    try:
        g = run_grid(bb.load("core", "pnp_noise", outputs=outs, blocks_dir=blocks_dir, noise=True), corners=corners,
                     vdds=(1.2,), temps=(27.0, 125.0), views=(view,))
    except SimError as e:
        return {"value": math.nan, "what": f"pnp noise bench failed: {e}"}
    table = []
    for p in g.points:
        v = p["values"]
        for t, k in PNP_MULT:
            table.append({"corner": p["corner"], "temp": p["temp"], "current_x": k,
                          "q1_nv": v[f"nq1_{t}"], "q2_nv": v[f"nq2_{t}"],
                          "dvbe_nv": math.hypot(v[f"nq1_{t}"], v[f"nq2_{t}"])})
    worst = max((r for r in table if r["current_x"] == 1.0), key=lambda r: r["dvbe_nv"])
    return {"value": worst["dvbe_nv"], "unit": "nV/rtHz", "corner": worst["corner"], "vdd": 1.2, "temp": worst["temp"],
            "what": "pnp flicker floor: difference V_BE noise at 1 kHz of Q1 (1 unit) and Q2 (8 units) at the core's "
                    "Q1 current (0.7 uA, tb_pnp_noise; Vref sees it times about R3/R1), worst corner; the table "
                    "gives the same at 1x..3x that current at the worst corner and temperature",
            "table": [r for r in table if r["corner"] == worst["corner"] and r["temp"] == worst["temp"]]}

