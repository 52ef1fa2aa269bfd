"""The clock cell over corners x supplies x temperatures (tb_clk.spice + tb_clk.ctl through dovetail.harness.run_grid).

    PYTHONPATH=. .venv/bin/python blocks/clk/characterize.py                 # 5 corners x 1.0/1.2/1.3 V x -40/27/125 C
    PYTHONPATH=. .venv/bin/python blocks/clk/characterize.py --quick         # tt 1.2 V 27 C only
    PYTHONPATH=. .venv/bin/python blocks/clk/characterize.py --inb 0.15u     # the same grid at another NB current
    ... --nb-late      no NB current until 25 us (the hold state must not need NB)
    ... --half-step    the maximum time step halved (a figure that moves is a step artefact)
    ... --corners ff,ss --vdds 1.3 --temps=-40,125                            # a subset

At most 2 ngspice processes (DOVETAIL_WORKERS=2 unless set lower), one thread each (dovetail.sim).  Per point,
from the waves of the five lines, the latch node Q and the cell's supply current (after the 30 us release):
  f_step     steps per second (one RT line falls at every step), mean over the run after the first step
  dead_ns    chop dead time, min over edges: the falling CH line's VDD/2 crossing minus the other line's last
             rising VDD/2 crossing; dead90_ns the same with both crossings at 0.9 VDD (both switches surely off)
  dead_pct   dead_ns as a percentage of the mean step period (the largest over edges)
  ovl_ns     rotation overlap, min over steps: the previous RT line's rising VDD/2 crossing minus the next line's
             falling VDD/2 crossing; ovl10_ns the same at 0.1 VDD (the next switch fully on before the previous
             begins to turn off)
  bad        samples after the ramp (t >= 10 us) in a forbidden state (both CH below VDD/2; all RT above VDD/2;
             all RT below VDD/2), plus sequence errors (a step that is not chop toggle + rotation 0->1->2->0)
  idd_ua     average supply current over whole 6-step cycles (from the first step's RT1N fall, an even number of
             RT1N falls)
  hold_ok    1 when, from the end of the ramp to the release, CH1N and RT0N stay below 0.1 VDD, CH2N, RT1N and RT2N
             above 0.9 VDD and Q does not move (oscillator stopped)

The project's view (dovetail.characterize): measure() gives the information entries of the schematic, and
measure_extracted() those of the extracted cell (build/extract/clk/clk_c.spice, the C-only extraction that `make pex
BLOCK=clk` writes beside the R+C one: dovetail.blockbench.EXTRACTED_FILE says why; Q read at Q_NODE["extracted"], the
node the layout labels Q) with the core clocked by the extracted cell beside the
core clocked by the schematic one (tb_core_clkcell, the core and its start-up at their schematics).
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))


from dovetail import blockbench as bb  # noqa: E402
from dovetail.harness import run_grid  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
VDDS = (1.0, 1.2, 1.3)
TEMPS = (-40.0, 27.0, 125.0)
T_RAMP, T_REL = 10e-6, 30e-6
WAVES = {"ch1": "v(ch1n)", "ch2": "v(ch2n)", "rt0": "v(rt0n)", "rt1": "v(rt1n)", "rt2": "v(rt2n)",
         "q": "v(xdut.q)", "idd": "i(vid)"}
# the latch node Q (the hold check: the oscillator stopped) inside the cell: the extracted view wraps the extracted cell
# as instance Xext (dovetail.flow.wrap_extracted), where Q is the node the layout labels Q.  An extraction without a
# node Q (a layout that labels none) is run with the hold check on the five lines alone, and says so (hold_q 0, and
# the entry info_clk_hold); the schematic always has Q.
Q_NODE = {"schematic": "v(xdut.q)", "extracted": "v(xdut.xext.q)"}


def has_node(text: str, node: str) -> bool:
    """Whether a netlist's element lines name `node` (a whole token, any case; continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    want = node.lower()
    return any(want in (t.lower() for t in line.split()[1:] if "=" not in t)
               for line in text.splitlines() if line[:1] not in ("*", ".", "") and line.strip())


def q_wave(view: str, blocks_dir=None) -> dict:
    """{"q": vector} where the view's netlist has the latch node Q, else {} (the extracted cell without a label Q).  A
    missing extracted netlist gives the vector: the run then fails on the netlist itself."""
    if view == "extracted":
        from dovetail.sim import SimError
        try:
            text = bb.dut_netlist("clk", view, blocks_dir).read_text(errors="replace")
        except SimError:
            return {"q": Q_NODE[view]}
        m = re.search(r"^Xext\s.*\s(\S+)\s*$", text, re.M | re.I)
        inner = m.group(1) if m else None
        body = re.search(rf"^\.subckt\s+{re.escape(inner)}\b.*?^\.ends\b", text, re.M | re.S | re.I) if inner else None
        if body is not None and not has_node(body.group(0), "q"):
            return {}
    return {"q": Q_NODE[view]}
OUTS = ("hold_ch1", "hold_ch2", "hold_rt0", "hold_rt1", "hold_rt2")


def crossings(t, v, level, rising):
    """Times where v crosses level (linear interpolation), rising or falling."""
    a, b = v[:-1] - level, v[1:] - level
    k = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k])


def analyse(vdd, w) -> dict:
    t = w["ch1"][0]
    ch = [w["ch1"][1], w["ch2"][1]]
    rt = [w[f"rt{k}"][1] for k in range(3)]
    q = w["q"][1] if "q" in w else None       # the latch node; an extraction whose layout labels none has no Q
    i = w["idd"][1]                           # current into the cell's VDD pin (Vid: vdd -> the cell)
    half, hi90, lo10 = vdd / 2, 0.9 * vdd, 0.1 * vdd
    out = {}
    # hold state from the end of the ramp (+0.5 us) to the release
    hm = (t >= T_RAMP + 0.5e-6) & (t <= T_REL)
    ok = (ch[0][hm].max() < lo10 and rt[0][hm].max() < lo10 and ch[1][hm].min() > hi90 and
          rt[1][hm].min() > hi90 and rt[2][hm].min() > hi90 and (q is None or np.ptp(q[hm]) < 0.05 * vdd))
    out["hold_ok"] = 1.0 if ok else 0.0
    out["hold_q"] = 0.0 if q is None else 1.0  # 1: the hold check read Q (the oscillator stopped) besides the lines
    hm2 = (t >= 20e-6) & (t <= T_REL - 0.1e-6)
    out["ihold_ua"] = float(np.trapezoid(i[hm2], t[hm2]) / (t[hm2][-1] - t[hm2][0])) * 1e6
    # forbidden states after the ramp
    am = t >= T_RAMP
    lo = [x[am] < half for x in ch]
    rlo = [x[am] < half for x in rt]
    # (all RT lines high is the break of each rotation step, measured below: not counted here)
    bad = int(np.sum(lo[0] & lo[1]) + np.sum(rlo[0] & rlo[1] & rlo[2]))
    # steps: RT falls after the release (each step one line falls)
    falls = sorted((tt, k) for k in range(3) for tt in crossings(t, rt[k], half, False) if tt > T_REL)
    rises = {k: crossings(t, rt[k], half, True) for k in range(3)}
    if len(falls) < 13:
        out.update(f_step=math.nan, dead_ns=math.nan, dead90_ns=math.nan, dead_pct=math.nan, ovl_ns=math.nan,
                   ovl10_ns=math.nan, idd_ua=math.nan, bad=float(bad + 1000), steps=float(len(falls)))
        return out
    ts = np.array([f[0] for f in falls])
    seq = [f[1] for f in falls]
    bad += sum(1 for a, b in zip(seq, seq[1:]) if b != (a + 1) % 3) + (seq[0] != 1)
    period = (ts[-1] - ts[0]) / (len(ts) - 1)
    out["f_step"] = 1.0 / period
    out["steps"] = float(len(ts))
    # overlap: previous line's rise minus next line's fall, at VDD/2 and at 0.1 VDD
    ovl, ovl10 = [], []
    rises10 = {k: crossings(t, rt[k], lo10, True) for k in range(3)}
    for tf, k in falls:
        if tf > t[-1] - 0.5 * period:        # the run ends before this step's previous line could rise
            continue
        prev = (k - 1) % 3
        r = rises[prev][rises[prev] > tf - 0.5 * period]
        if len(r) and r[0] < tf + 0.5 * period:
            ovl.append(r[0] - tf)
        else:
            bad += 1
        f10 = crossings(t, rt[k], lo10, False)
        f10 = f10[(f10 > tf) & (f10 < tf + 0.5 * period)]
        r10 = rises10[prev][(rises10[prev] > tf - 0.5 * period) & (rises10[prev] < tf + 0.5 * period)]
        if len(f10) and len(r10):
            ovl10.append(r10[0] - f10[0])
    # edge times: the slowest 10-90 % fall and rise of the RT lines and of the CH lines after the release
    def slowest(lines, rising):
        got = []
        for x in lines:
            a_, b_ = (crossings(t, x, lo10, True), crossings(t, x, hi90, True)) if rising else \
                     (crossings(t, x, hi90, False), crossings(t, x, lo10, False))
            for a in a_[a_ > T_REL]:
                b = b_[b_ > a]
                if len(b) and b[0] - a < 0.5 * period:
                    got.append(b[0] - a)
        return max(got) * 1e9 if got else math.nan
    out["edge_ns"] = slowest(rt, False)
    out["rt_rise_ns"], out["rt_fall_ns"] = slowest(rt, True), slowest(rt, False)
    out["ch_rise_ns"], out["ch_fall_ns"] = slowest(ch, True), slowest(ch, False)
    out["ovl_ns"] = min(ovl) * 1e9 if ovl else math.nan
    out["ovl10_ns"] = min(ovl10) * 1e9 if ovl10 else math.nan
    # chop: at each step one CH line falls; dead time from the other line's last rise
    dead, dead90 = [], []
    chf = sorted((tt, k) for k in range(2) for tt in crossings(t, ch[k], half, False) if tt > T_REL)
    chseq = [k for _, k in chf]
    bad += sum(1 for a, b in zip(chseq, chseq[1:]) if a == b) + (chseq[0] != 1 if chseq else 1)
    for tf, k in chf:
        o = 1 - k
        r = crossings(t, ch[o], half, True)
        r = r[(r < tf) & (r > tf - period)]
        f90 = crossings(t, ch[k], hi90, False)
        f90 = f90[(f90 <= tf) & (f90 > tf - period)]
        r90 = crossings(t, ch[o], hi90, True)
        r90 = r90[(r90 < tf) & (r90 > tf - period)]
        if len(r):
            dead.append(tf - r[-1])
        else:
            bad += 1
        if len(f90) and len(r90):
            dead90.append(f90[-1] - r90[-1])
    # each CH fall must come with an RT step: as many CH falls as RT falls (within one)
    bad += max(0, abs(len(chf) - len(falls)) - 1)
    out["dead_ns"] = min(dead) * 1e9 if dead else math.nan
    out["dead90_ns"] = min(dead90) * 1e9 if dead90 else math.nan
    out["dead_pct"] = max(dead) / period * 100 if dead else math.nan
    out["bad"] = float(bad)
    # supply current over whole 6-step cycles: between RT1N falls 2n apart
    t1 = [tt for tt, k in falls if k == 1]
    n = (len(t1) - 1) // 2 * 2
    if n >= 2:
        a, b = t1[0], t1[n]
        m = (t >= a) & (t <= b)
        out["idd_ua"] = float(np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0])) * 1e6
        out["cycles"] = n / 2
    else:
        out["idd_ua"] = math.nan
    return out




def post(cond, w):
    return analyse(float(cond["vdd"]), w)


TRAN = "tran 2n 50u 0 4n uic"
# the extracted cell runs slower than its schematic (its wiring loads the timing nodes): 60 us in all, so that at the
# slowest point at least the 13 steps after the release that analyse() reads fit in (fewer: no figure, an error)
TRAN_EXTRACTED = "tran 2n 60u 0 4n uic"


def bench(inb: str | None = None, nb_late: bool = False, half_step: bool = False, view: str = "schematic",
          blocks_dir=None):
    """inb: another NB current; nb_late: no NB current until 25 us (ramped in by 26 us, before the release): the hold
    state must not need NB; half_step: the maximum time step halved (the figures must not move); view: the view the
    bench runs on (where the latch node Q is read, Q_NODE: a node the netlist lacks fails the run); blocks_dir: a copy
    of the blocks (its cell, and its extraction in clk/extracted/)."""
    waves = {k: v for k, v in WAVES.items() if k != "q"}
    b = bb.load("clk", "clk", outputs=OUTS, waves={**waves, **q_wave(view, blocks_dir)}, post=post, max_points=400000,
                blocks_dir=blocks_dir)
    base = b.circuit

    def circuit(view, base=base):
        text = base(view)
        if inb:
            text = text.replace(".param inb=0.261u", f".param inb={inb}")
        if nb_late:
            text = text.replace("Inb vdd nb dc {inb}", "Inb vdd nb dc 0 pwl(0 0 25u 0 26u {inb})")
        return text
    b.circuit = circuit
    if half_step or view == "extracted":
        if TRAN not in b.measure:
            raise ValueError(f"tb_clk.ctl has no line {TRAN!r}")
        tran = TRAN_EXTRACTED if view == "extracted" else TRAN
        b.measure = b.measure.replace(TRAN, tran.replace(" 2n ", " 1n ").replace(" 4n ", " 2n ") if half_step else tran)
    return b


COLS = ("ihold_ua", "f_step", "dead_ns", "dead90_ns", "dead_pct", "ovl_ns", "ovl10_ns", "edge_ns", "idd_ua", "bad",
        "hold_ok")


def line_timing(corner, vdd, temp, view="schematic", blocks_dir=None) -> dict:
    """The clock lines' timing at one point, from this cell's bench (the core's clocked spot check drives its lines
    with it, blocks/core/characterize.py clk_bench): t_step (s), dead (the shortest chop dead time), brk (the longest
    rotation break: the previous line's rise before the next line's fall, VDD/2 crossings; negative: an overlap), edge (the slowest 10-90 %
    fall of an RT line), idd (the cell's average supply current, its lines loaded by the switch gates' capacitance).
    Raises when the cell's run at that point is not a clean clock (a forbidden state, a
    sequence error, a wrong hold, or an overlap where a break is drawn)."""
    from dovetail import blockbench as _bb

    def run():
        return run_grid(bench(view=view, blocks_dir=blocks_dir), corners=(corner,), vdds=(float(vdd),),
                        temps=(float(temp),), views=(view,),
                        run=f"timing_{corner}_{vdd}_{temp}" + ("" if view == "schematic" else f"_{view}")
                        + ("" if blocks_dir is None else "_copy"), progress=False)
    g = _bb.memo(("clk_timing", corner, float(vdd), float(temp), view, str(blocks_dir)), run)
    (p,) = g.points
    v = p["values"]
    if v.get("bad", 1) != 0 or v.get("hold_ok") != 1.0 or not all(
            math.isfinite(v.get(k, math.nan)) for k in ("f_step", "dead_ns", "ovl_ns", "edge_ns", "rt_rise_ns",
                                                        "rt_fall_ns", "ch_rise_ns", "ch_fall_ns")):
        raise ValueError(f"clock cell at {corner} {vdd} V {temp} C is not a clean clock: bad {v.get('bad')}, hold "
                         f"{v.get('hold_ok')}, timing {[v.get(k) for k in ('f_step', 'dead_ns', 'ovl_ns', 'edge_ns')]}")
    return {"t_step": 1.0 / v["f_step"], "dead": v["dead_ns"] * 1e-9, "brk": -v["ovl_ns"] * 1e-9,
            "edge": v["edge_ns"] * 1e-9, "idd": v["idd_ua"] * 1e-6,
            "hold_q": v.get("hold_q", 1.0),
            "rt_rise": v["rt_rise_ns"] * 1e-9, "rt_fall": v["rt_fall_ns"] * 1e-9,
            "ch_rise": v["ch_rise_ns"] * 1e-9, "ch_fall": v["ch_fall_ns"] * 1e-9}


def table(points) -> str:
    head = f"{'corner':6} {'vdd':>4} {'temp':>5} | {'f_MHz':>6} {'dead':>6} {'dead90':>6} {'dead%':>5} " \
           f"{'ovl':>6} {'ovl10':>6} {'idd_uA':>6} {'ihold':>6} {'bad':>4} {'hold':>4}"
    lines = [head, "-" * len(head)]
    for p in points:
        v = p["values"]
        lines.append(f"{p['corner']:6} {p['vdd']:4.1f} {p['temp']:5.0f} | {v['f_step'] / 1e6:6.3f} {v['dead_ns']:6.1f} "
                     f"{v['dead90_ns']:6.1f} {v['dead_pct']:5.2f} {v['ovl_ns']:6.1f} {v['ovl10_ns']:6.1f} "
                     f"{v['idd_ua']:6.3f} {v['ihold_ua']:6.3f} {v['bad']:4.0f} {v['hold_ok']:4.0f}")
    return "\n".join(lines)


def worst(points) -> str:
    def at(p):
        return f"{p['corner']} {p['vdd']:g} V {p['temp']:g} C"
    rows = []
    for key, fn, unit, scale in (("f_step", min, "MHz", 1e-6), ("f_step", max, "MHz", 1e-6),
                                 ("dead_ns", min, "ns", 1), ("dead90_ns", min, "ns", 1), ("dead_pct", max, "%", 1),
                                 ("ovl_ns", min, "ns", 1), ("ovl10_ns", min, "ns", 1), ("idd_ua", max, "uA", 1), ("ihold_ua", max, "uA", 1),
                                 ("bad", max, "", 1), ("hold_ok", min, "", 1)):
        vals = [p for p in points if math.isfinite(p["values"][key])]
        if not vals:
            rows.append(f"{fn.__name__} {key}: no figure")
            continue
        p = fn(vals, key=lambda p: p["values"][key])
        rows.append(f"{fn.__name__} {key:9}: {p['values'][key] * scale:8.3f} {unit:3}  at {at(p)}")
    return "\n".join(rows)


def main(argv=None) -> int:
    os.environ["DOVETAIL_WORKERS"] = str(min(2, int(os.environ.get("DOVETAIL_WORKERS", "2"))))
    ap = argparse.ArgumentParser()
    ap.add_argument("--quick", action="store_true", help="tt 1.2 V 27 C only")
    ap.add_argument("--inb", default=None, help="NB current (e.g. 0.15u); default 0.261u")
    ap.add_argument("--nb-late", action="store_true", help="no NB current until 25 us (hold without NB)")
    ap.add_argument("--half-step", action="store_true", help="maximum time step halved (step check)")
    ap.add_argument("--corners", default=None)
    ap.add_argument("--vdds", default=None)
    ap.add_argument("--temps", default=None)
    ap.add_argument("--extracted", action="store_true", help="the extracted view's entries (measure_extracted, its "
                    "short form; with --full the full form) beside the schematic at the same points, with run times")
    ap.add_argument("--full", action="store_true", help="with --extracted: the full form")
    ap.add_argument("--core", action="store_true", help="with --extracted: the core clocked by the cell (the full "
                    "form's points) in the short form too")
    a = ap.parse_args(argv)
    if a.extracted:
        return extracted_main({"ci": not a.full, "full": a.full}, a.core)
    corners = ("tt",) if a.quick else CORNERS
    vdds = (1.2,) if a.quick else VDDS
    temps = (27.0,) if a.quick else TEMPS
    if a.corners:
        corners = tuple(a.corners.split(","))
    if a.vdds:
        vdds = tuple(float(x) for x in a.vdds.split(","))
    if a.temps:
        temps = tuple(float(x) for x in a.temps.split(","))
    run = "grid" + ("" if not a.inb else "_inb_" + a.inb) + ("_nblate" if a.nb_late else "") + \
        ("_half" if a.half_step else "")
    g = run_grid(bench(a.inb, a.nb_late, a.half_step), corners=corners, vdds=vdds, temps=temps,
                 workers=int(os.environ["DOVETAIL_WORKERS"]), run=run)
    print(f"NB current {a.inb or '0.261u'}{' (from 25 us)' if a.nb_late else ''}"
          f"{'; maximum step halved' if a.half_step else ''}; results {g.path}")
    print(table(g.points))
    print()
    print(worst(g.points))
    return 0



# ------------------------------------------------------------------------------------------------ the project's view
SPOT = ((1.0, -40.0), (1.2, 27.0), (1.3, 125.0))   # the points the core's clocked spot check runs at (its timing)
SPOT_MC = (1.2, 27.0)           # ... of which its mismatch samples' point, run at tt only in the short form (CI)


def spot_points(corner: str, mode: dict) -> tuple:
    """The spot points of one corner: all of SPOT, but in the short form the mismatch point at tt only (as the
    core's clocked spot check: blocks/core/characterize.py CLK_MC_CORNERS_CI)."""
    if mode.get("ci") and corner != "tt":
        return tuple(p for p in SPOT if p != SPOT_MC)
    return SPOT


TIMING_KEYS = ("info_clk_f_step", "info_clk_dead", "info_clk_break", "info_clk_edge", "info_clk_current",
               "info_clk_hold")
CORE_KEYS = ("info_clk_core_ripple", "info_clk_core_startup")
# the extracted view's short form (CI): tt at the typical point and the two extreme points of the schematic's short
# form, the slowest clock (ss, 1.0 V, -40 C) and the fastest and hungriest (ff, 1.3 V, 125 C); the full form runs the
# schematic's points (every corner at SPOT)
EXTRACTED_CI = (("tt", 1.2, 27.0), ("ss", 1.0, -40.0), ("ff", 1.3, 125.0))


def timing_points(mode: dict) -> list[tuple]:
    """The schematic view's points: the core's clocked spot check's (every corner at SPOT; short form: tt, ss, ff,
    the mismatch point at tt only)."""
    corners = ("tt", "ss", "ff") if mode.get("ci") else CORNERS
    return [(c, vdd, temp) for c in corners for vdd, temp in spot_points(c, mode)]


def extracted_points(mode: dict) -> list[tuple]:
    """The extracted view's points: EXTRACTED_CI in the short form, the schematic's in the full form."""
    return list(EXTRACTED_CI) if mode.get("ci") else timing_points(mode)


def timing_entries(got: list, view: str) -> dict:
    """The information entries of the line timing from [(point, line_timing)]: the step frequency's range, the
    shortest chop dead time, the longest rotation break (negative: the shortest overlap), the slowest edge, the largest
    supply current, each with its point."""
    def entry(key, fn, scale, unit, what):
        p, v = fn(got, key=lambda x: x[1][key])
        return {"value": v[key] * scale, "unit": unit, "bench": "clk", **p, "what": what, "points": len(got)}
    f_hi, f_lo = min(got, key=lambda x: x[1]["t_step"]), max(got, key=lambda x: x[1]["t_step"])
    return {
        "info_clk_f_step": {"value": 1e-6 / f_hi[1]["t_step"], "unit": "MHz", "bench": "clk", **f_hi[0],
                            "low": 1e-6 / f_lo[1]["t_step"], "low_at": f_lo[0], "points": len(got),
                            "what": "step frequency (one step per chop half-period and rotation step): the highest, "
                                    "with the lowest beside it (low, low_at)"},
        "info_clk_dead": entry("dead", min, 1e9, "ns", "the shortest chop dead time (both CH lines high), VDD/2"),
        "info_clk_break": entry("brk", max, 1e9, "ns", "the longest rotation break (the previous RT line's rise "
                                                       "before the next one's fall, VDD/2; negative: an overlap)"),
        "info_clk_edge": entry("edge", max, 1e9, "ns", "the slowest 10-90 % fall of an RT line (200 fF load)"),
        "info_clk_current": entry("idd", max, 1e6, "uA", "the cell's average supply current, its lines loaded by "
                                                         "the switch gates (40 fF per CH line, 200 fF per RT line)"),
        "info_clk_hold": hold_entry(got),
    }


def hold_entry(got: list) -> dict:
    """How many points rested in the hold state (every point run: line_timing refuses one that did not), and what the
    check read: the five lines and the latch node Q, or, at a point whose netlist has no node Q, the lines alone."""
    no_q = [p for p, v in got if v.get("hold_q", 1.0) != 1.0]
    what = ("points where the cell rested in the hold state until the release (CH1N, RT0N below 0.1 VDD, the other "
            "lines above 0.9 VDD, ") + (
        "the latch node Q still)" if not no_q else
        f"read on the lines alone at {len(no_q)} of {len(got)} points: the netlist has no node Q, the layout labels "
        "none)")
    return {"value": float(len(got)), "unit": "", "bench": "clk", **(no_q[0] if no_q else got[0][0]),
            "points": len(got), "q_read": len(got) - len(no_q), "what": what}


def side_by_side(fn, items) -> list:
    """fn over items, as many at once as the harness has workers (DOVETAIL_WORKERS): each item one ngspice run."""
    from concurrent.futures import ThreadPoolExecutor
    from dovetail.harness import default_workers
    items = list(items)
    with ThreadPoolExecutor(max_workers=max(1, min(len(items), default_workers()))) as ex:
        return list(ex.map(fn, items))


def timing(points, view: str = "schematic", blocks_dir=None) -> dict:
    """timing_entries over `points` [(corner, vdd, temp)] at `view`.  A point that is not a clean clock (or whose run
    failed: a missing or cut extracted netlist) makes every entry an error naming it (the first such point in the
    order given), never a figure."""
    def one(p):
        c, vdd, temp = p
        try:
            return ({"corner": c, "vdd": vdd, "temp": temp, "view": view}, line_timing(c, vdd, temp, view, blocks_dir)), None
        except Exception as e:           # a failed run or an unclean clock: an error entry, never a figure
            return None, {"error": f"{c} {vdd} V {temp} C ({view}): {str(e).splitlines()[0][:240]}", "bench": "clk",
                          "corner": c, "vdd": vdd, "temp": temp, "view": view}
    done = side_by_side(one, points)
    got = [g for g, _ in done if g is not None]
    err = next((e for _, e in done if e is not None), None)
    if err or not got:
        err = err or {"error": "no point to run", "bench": "clk", "view": view}
        return {k: dict(err, value=math.nan) for k in TIMING_KEYS}
    return timing_entries(got, view)


def measure(mode: dict, view: str = "schematic", blocks_dir=None) -> dict:
    """Information entries (the cell has no spec row of its own; the core's rows carry its effect): the clock's line
    timing at the points the core's clocked spot check runs at, each corner (line_timing, shared with the core's
    run): the step frequency's range, the shortest chop dead time, the longest rotation break and overlap, the
    slowest edge, the largest supply current.  A point that is not a clean clock makes every entry an error naming
    it."""
    return timing(timing_points(mode), view, blocks_dir)


# ------------------------------------------------------------------------------------------------ the extracted view
EXTRACTED_NOTE = ("the clock cell's layout (its C-only extraction, `make pex BLOCK=clk`: dovetail.blockbench.EXTRACTED_FILE) "
                  "in the cell's own bench (tb_clk, 60 us instead of 50 us, its clock being slower); the short form "
                  "(CI) runs it at tt, 1.2 V, 27 C, ss, 1.0 V, -40 C and ff, 1.3 V, 125 C, the full form at the "
                  "schematic column's points. The core clocked by the cell (tb_core_clkcell: the core and its start-up "
                  "at their schematics, the extracted cell in place, so its edges reach the core through its extracted "
                  "capacitances; 120 us instead of 80 us, its clock being slower) at sf, 1.0 V, -40 C and tt, 1.2 V, "
                  "27 C, beside the same bench with the cell's schematic, in the full form only.")


def _core_module(blocks_dir=None):
    """blocks/core/characterize.py (its tb_core_clkcell runs, shared with the core's own run in one process)."""
    import importlib.util
    f = (Path(blocks_dir) if blocks_dir else HERE.parent) / "core" / "characterize.py"
    sp = importlib.util.spec_from_file_location("core_characterize_for_clk", f)
    m = importlib.util.module_from_spec(sp)
    sp.loader.exec_module(m)
    return m


def core_entries(runs: dict, clk_view: str) -> dict:
    """The core clocked by the cell at its view `clk_view`, beside the same with the cell's schematic: from
    runs {clock view: [tb_core_clkcell runs]} (blocks/core/characterize.py clkcell_point; each {corner, vdd, temp,
    values | error}).  info_clk_core_ripple: the largest Vref ripple (mV peak to peak, the core's vref_ripple
    figure); info_clk_core_startup: the longest settling after the ramp (us, the core's startup_time figure).  Each
    entry's figure is the `clk_view` runs' worst, its "schematic" the schematic-clock runs' worst over the same points,
    "table" both per point.  A run without figures makes both entries errors naming it."""
    keys = {"info_clk_core_ripple": ("ripple", 1e3, "mV", "Vref ripple peak to peak of the core clocked by the cell "
                                                          "(tb_core_clkcell, the core's vref_ripple figure): the largest"),
            "info_clk_core_startup": ("t_settle", 1e6, "us", "settling of Vref within 1 % after the 10 us ramp of the core "
                                                             "with its start-up, clocked by the cell (tb_core_clkcell, "
                                                             "the core's startup_time figure): the longest")}
    bad = [(v, r) for v, rs in runs.items() for r in rs
           if "values" not in r or not all(math.isfinite(r["values"].get(k, math.nan)) for k, *_ in keys.values())]
    if bad or not runs.get(clk_view):
        v, r = bad[0] if bad else (clk_view, {})
        err = {"error": f"core clocked by the cell ({v}) at {r.get('corner')} {r.get('vdd')} V {r.get('temp')} C: "
                        + str(r.get("error", "no figures" if r else "no run"))[:240],
               "bench": "core_clkcell", "corner": r.get("corner"), "vdd": r.get("vdd"), "temp": r.get("temp"),
               "clk_view": v, "value": math.nan}
        return {k: dict(err, what=keys[k][3]) for k in keys}
    out = {}
    for k, (fig, scale, unit, what) in keys.items():
        def worst(rs):
            r = max(rs, key=lambda r: r["values"][fig])
            return {"value": r["values"][fig] * scale, "corner": r["corner"], "vdd": r["vdd"], "temp": r["temp"]}
        w = worst(runs[clk_view])
        e = {**w, "unit": unit, "bench": "core_clkcell", "view": "schematic", "clk_view": clk_view,
             "points": len(runs[clk_view]), "what": what + "; the core and its start-up at their schematics, the "
                                                          f"clock cell at its {clk_view} netlist"}
        if clk_view != "schematic" and runs.get("schematic"):
            e["schematic"] = {**worst(runs["schematic"]), "clk_view": "schematic"}
            e["table"] = [{"corner": a["corner"], "vdd": a["vdd"], "temp": a["temp"],
                           f"{unit} (clock schematic)": a["values"][fig] * scale,
                           f"{unit} (clock {clk_view})": b["values"][fig] * scale}
                          for a in runs["schematic"] for b in runs[clk_view]
                          if (a["corner"], a["vdd"], a["temp"]) == (b["corner"], b["vdd"], b["temp"])]
        out[k] = e
    return out


def core_points(mode: dict, core) -> tuple:
    """Where the core clocked by the cell runs: the core's CLKCELL_POINT (sf, 1.0 V, -40 C, the start-up's slowest
    point) and CLKCELL_TYP (tt, 1.2 V, 27 C), in the full form only (a run with the extracted cell takes tens of
    CPU-minutes: the measured times stand in the clock cell's README, "The extracted view")."""
    return () if mode.get("ci") else (core.CLKCELL_POINT, core.CLKCELL_TYP)


def core_runs(mode: dict, clk_views=("schematic", "extracted"), blocks_dir=None) -> dict:
    """tb_core_clkcell at core_points with the clock cell at each of `clk_views` (the core and the start-up at their
    schematics): {clock view: [runs]} (blocks/core/characterize.py clkcell_point: once per process, so the full
    form's schematic run at CLKCELL_POINT is the core's own)."""
    core = _core_module(blocks_dir)
    jobs = [(v, p) for v in clk_views for p in core_points(mode, core)]
    done = side_by_side(lambda j: core.clkcell_point(*j[1], "schematic", j[0], blocks_dir), jobs)
    return {v: [r for (w, _), r in zip(jobs, done) if w == v] for v in clk_views}


def measure_extracted(mode: dict, blocks_dir=None) -> dict:
    """The clock cell's extracted view: its line timing entries (timing, at extracted_points) and the core clocked by
    the extracted cell beside the core clocked by the schematic cell (core_entries).  A missing or cut extracted
    netlist makes every entry an error."""
    rows = timing(extracted_points(mode), "extracted", blocks_dir)
    if core_points(mode, _core_module(blocks_dir)):
        rows.update(core_entries(core_runs(mode, blocks_dir=blocks_dir), "extracted"))
    else:                   # the short form: said, not measured
        rows.update({k: {"value": math.nan, "bench": "core_clkcell", "what": "the core clocked by the cell (the "
                         f"{'ripple' if 'ripple' in k else 'settling'} of Vref): run in the full form only "
                         "(make characterize)"} for k in CORE_KEYS})
    return rows


def extracted_main(mode: dict, core: bool = False) -> int:
    """`characterize.py --extracted [--full] [--core]`: measure_extracted(mode) and the schematic's timing at the same
    points, side by side (with --core the core clocked by the cell at the full form's points in the short form too),
    then each run's seconds (one ngspice process a run, one thread: its wall time is its CPU time)."""
    import time
    t0 = time.monotonic()
    pts = extracted_points(mode)
    sch = timing(pts, "schematic")
    ext = measure_extracted(mode)
    cmode = {**mode, "ci": False, "full": True} if core else mode
    if core and mode.get("ci"):
        ext.update(core_entries(core_runs(cmode), "extracted"))
    cpts = core_points(cmode, _core_module())
    print(f"clock cell, {'full' if mode.get('full') else 'short'} form: {len(pts)} points of the cell's bench "
          f"({', '.join(f'{c} {v:g} V {t:g} C' for c, v, t in pts)}); the core clocked by it at "
          f"{', '.join(f'{c} {v:g} V {t:g} C' for c, v, t in cpts) or 'no point (full form only)'}")
    for k, x in ext.items():
        s = sch.get(k) or ({**x, **x["schematic"]} if "schematic" in x else {})
        def fig(e):
            if "error" in e:
                return "ERROR " + e["error"][:200]
            lo = f"{e['low']:.4g} .. " if isinstance(e.get("low"), float) else ""
            return f"{lo}{e['value']:.4g} {e.get('unit', '')} at {e.get('corner')} {e.get('vdd')} V {e.get('temp')} C"
        print(f"{k:22} schematic {fig(s) if s else '-':48} extracted {fig(x)}")
        for r in x.get("table", []):
            print("    " + ", ".join(f"{c} {v:.4g}" if isinstance(v, float) else f"{c} {v}" for c, v in r.items()))
    print("run seconds (one ngspice process each):")
    for (c, v, t) in pts:
        for view in ("schematic", "extracted"):
            g = bb.MEMO.get(("clk_timing", c, float(v), float(t), view, "None"))
            print(f"  tb_clk {c} {v:g} V {t:g} C {view}: {getattr(g, 'elapsed_s', math.nan):.1f} s")
    for p in cpts:
        for cv in ("schematic", "extracted"):
            r = bb.MEMO.get(("core_clkcell", *p, "schematic", cv, "None"), {})
            print(f"  tb_core_clkcell {p[0]} {p[1]:g} V {p[2]:g} C, clock {cv}: {r.get('seconds') or math.nan:.1f} s")
    print(f"wall {time.monotonic() - t0:.0f} s")
    return 1 if any("error" in e for e in ext.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
