"""Harness benchmark: `python -m dovetail.benchmark [--mc N] [--workers W] [--ci]` -> reports/benchmark.md.

Times, in one run, the kit load with the full combined library and with the trimmed per-section library
(dovetail.kit.trimmed_lib), then with each library, serially (1 worker) and in parallel (2, 4, all
cores; the full library only at 1 and all):
  * the 5-corner x 3-supply x 3-temperature grid of a small kit test case, one ngspice process per
    corner either way (that is the harness's normal schedule; serial runs the five decks one by one);
  * a mismatch Monte Carlo of N samples (default 200) x 9 points: serially as ONE ngspice process
    running all seeds (the best serial schedule: one kit load), then with 2, 4 and all workers (one chunk
    of seeds per worker).
Speed-up = serial time / parallel time; the kit load (~3 s per process) is paid once per process, so
the grid's speed-up cannot exceed the number of corner decks (5) whatever the core count.
"""
from __future__ import annotations

import argparse
import os
import platform
import subprocess
import sys
import time

from . import ROOT
from .harness import Bench, default_workers, run_grid, run_mc
from .measures import line_regulation_mv_per_v, tc_box_ppm

CASE = """* benchmark case: nfet_01v8_lvt diode fed by an xhigh_po resistor, pfet_01v8_lvt mirror to a load
VDD vdd 0 1.2
XR1 vdd d vss sky130_fd_pr__res_xhigh_po_0p35 l=10
XM1 d d vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XM2 o d vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XP1 o o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XP2 out o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
RL out vss 20k
CL out vss 1p
Vss vss 0 0
"""

MEASURE = """op
keep vd = v(d)
keep vout = v(out)
keep idd = -i(VDD)
dc temp -40 125 5
meas dc vout_max max v(out)
meas dc vout_min min v(out)
meas dc vout27 find v(out) at=27
keep tc_ppm = (vout_max - vout_min) / (vout27 * 165) * 1e6
alter VDD ac=1
ac dec 10 10 1g
meas ac gdc find vdb(out) at=10
keep psrr_dc = -gdc
alter VDD ac=0
"""


# each MC sample is characterised at the 3 supplies x 3 temperatures (9 points), like a block's TC MC
MC_VDDS = (1.0, 1.2, 1.3)
MC_TEMPS = (-40.0, 27.0, 125.0)


def case_bench() -> Bench:
    return Bench("bench", "mirror", circuit=CASE, measure=MEASURE,
                 outputs=("vd", "vout", "idd", "tc_ppm", "psrr_dc"),
                 specs=(("vout", 0.0, 1.2), ("tc_ppm", None, 5000)))


def _ngspice_version() -> str:
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=20).stdout
        return next((l.strip("* ").strip() for l in out.splitlines() if "ngspice-" in l), "?")
    except Exception:
        return "?"


def _derive(points):
    """Per-sample figures over the 9 points: TC at 1.2 V (box, -40..125 C) and line regulation at 27 C."""
    at12 = [p for p in points if p["vdd"] == 1.2]
    at27 = [p for p in points if p["temp"] == 27.0]
    return {"vout_tc_ppm": tc_box_ppm([p["temp"] for p in at12], [p["values"]["vout"] for p in at12]),
            "vout_line_mv_v": line_regulation_mv_per_v([p["vdd"] for p in at27],
                                                       [p["values"]["vout"] for p in at27])}


class _lib:
    """Context: run with the kit's full library (full=True) or the trimmed one (DOVETAIL_FULL_LIB)."""

    def __init__(self, full: bool):
        self.full = full

    def __enter__(self):
        self.old = os.environ.get("DOVETAIL_FULL_LIB")
        os.environ["DOVETAIL_FULL_LIB"] = "1" if self.full else "0"

    def __exit__(self, *exc):
        if self.old is None:
            os.environ.pop("DOVETAIL_FULL_LIB", None)
        else:
            os.environ["DOVETAIL_FULL_LIB"] = self.old


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mc", type=int, default=200, help="Monte Carlo samples (default 200)")
    ap.add_argument("--workers", type=int, default=None, help="parallel workers (default: all cores)")
    ap.add_argument("--ci", action="store_true", help="(kept for make bench; the CI stage times come from "
                    "python -m dovetail.cistages on clean-clone runs)")
    ap.add_argument("--out", default=str(ROOT / "reports" / "benchmark.md"))
    a = ap.parse_args(argv)
    cores = os.cpu_count() or 1
    workers = a.workers or default_workers()
    b = case_bench()
    b.derive = _derive
    b.specs = (("vout_tc_ppm", None, 20000), ("vout_line_mv_v", None, 1000))
    scan = sorted({1, 2, 4, workers})

    def timed(label, fn):
        t0 = time.monotonic()
        r = fn()
        dt = time.monotonic() - t0
        print(f"{label}: {dt:.2f} s", file=sys.stderr)
        return r, dt

    loads = {}
    for full in (True, False):
        with _lib(full):
            ts = sorted(_kit_load_time() for _ in range(3))
        loads[full] = ts[1]
        print(f"kit load {'full' if full else 'trimmed'}: median {ts[1]:.2f} s", file=sys.stderr)

    rows, ref_grid, ref_mc, same = [], {}, {}, True
    for full in (True, False):
        lib = "full" if full else "trimmed"
        with _lib(full):
            for w in ((1, workers) if full else scan):
                g, tg = timed(f"grid {lib} {w}w", lambda: run_grid(b, workers=w, run=f"bench_grid_{lib}_{w}w",
                                                                  progress=False))
                rows.append(("grid", lib, w, tg, len(g.points)))
                vals = [p["values"] for p in g.points]
                ref_grid.setdefault(lib, vals)
                same &= vals == ref_grid["full"] or _close(vals, ref_grid["full"])
            for w in ((1, workers) if full else scan):
                m, tm = timed(f"mc {lib} {w}w", lambda: run_mc(b, n=a.mc, vdds=MC_VDDS, temps=MC_TEMPS, workers=w,
                                                               chunks=None if w > 1 else 1,
                                                               run=f"bench_mc_{lib}_{w}w", progress=False))
                rows.append(("mc", lib, w, tm, a.mc))
                figs = [s["figures"] for s in m.samples]
                ref_mc.setdefault(lib, figs)
                same &= _close(figs, ref_mc["full"])
                y = m.yield_
    probe = _scaling_probe(b, sorted({1, 2, max(2, workers // 2), workers}))

    def t(kind, lib, w):
        return next(r[3] for r in rows if r[0] == kind and r[1] == lib and r[2] == w)

    lines = [
        "# Harness benchmark",
        "",
        f"Written by `python -m dovetail.benchmark{' --ci' if a.ci else ''}` on {time.strftime('%Y-%m-%d %H:%M')}, "
        "all figures from this one run.",
        f"Machine: {platform.machine()}, {cores} cores (os.cpu_count); {_ngspice_version()}.",
        "",
        "## Kit load: full combined library vs trimmed per-section library",
        "",
        "An empty deck with the tt header (xhigh_po TC copy + library section), median of 3 ngspice starts.",
        "",
        "| library | load (s) |",
        "| --- | --- |",
        f"| full `libs.tech/combined/sky130.lib.spice` tt (DOVETAIL_FULL_LIB=1) | {loads[True]:.2f} |",
        f"| trimmed (`dovetail.kit.trimmed_lib`, default) | {loads[False]:.2f} |",
        f"| **speed-up** | **{loads[True] / loads[False]:.1f}x** |",
        "",
        "## Grid and Monte Carlo",
        "",
        "Test case: nfet_01v8_lvt diode fed by an xhigh_po resistor, pfet_01v8_lvt mirror into 20k||1p; "
        "per point: op, `dc temp` -40..125 C (34 points), ac 10 Hz..1 GHz. Grid = 5 corner decks x 3 VDD x 3 T "
        "(one ngspice process per corner). MC = tt_mm, each sample at 3 VDD x 3 T; 1 worker = one ngspice "
        "process for all seeds; W workers = one chunk of seeds per worker. Speed-up is against 1 worker "
        "with the same library.",
        "",
        "| run | library | workers | time (s) | speed-up | speed-up / workers | vs full, same workers |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for kind, lib, w, tt, n in rows:
        sp = t(kind, lib, 1) / tt
        full_same = next((r[3] for r in rows if r[0] == kind and r[1] == "full" and r[2] == w), None)
        vs = f"{full_same / tt:.1f}x" if (lib == "trimmed" and full_same) else ""
        label = f"grid ({n} points)" if kind == "grid" else f"MC {n} samples x 9 points"
        lines.append(f"| {label} | {lib} | {w} | {tt:.2f} | {sp:.2f} | {sp / w:.2f} | {vs} |")
    mc_sp = t("mc", "trimmed", 1) / t("mc", "trimmed", workers)
    eff = usable_parallelism(probe)
    mc_eff = next((t("mc", "trimmed", 1) / r[3] for r in rows if r[0] == "mc" and r[1] == "trimmed" and r[2] == eff),
                  None)
    lines += [
        "",
        f"Same figures full vs trimmed and serial vs parallel (rel. 1e-6): {'yes' if same else 'NO'}. "
        f"MC yield against the case's (loose) specs: {y['passed']}/{y['total']}.",
        "",
        f"Monte Carlo speed-up at {workers} workers (trimmed): {mc_sp:.2f} = {mc_sp / workers:.2f} x workers "
        f"(goal 0.7 x workers: {'met' if mc_sp >= 0.7 * workers else 'NOT met, see the probe below'}).",
        "",
        "## Host scaling probe (trimmed library)",
        "",
        "k identical single-process MC decks (25 samples each) started side by side; if the host scaled "
        "perfectly each copy would take as long as one alone.",
        "",
        "| copies side by side | wall time (s) | time per copy / time alone |",
        "| --- | --- | --- |",
    ] + [f"| {k} | {tp:.2f} | {tp / probe[0][1]:.2f} |" for k, tp in probe] + [
        "",
        f"Usable parallelism by the probe (largest k whose copies run within 1.25 x alone): {eff}. "
        f"os.cpu_count() reports {cores}; the machine kind is documented with 2 cores, "
        "and other processes on the host (e.g. other simulations) "
        "share them. " + (f"MC speed-up at {eff} workers: {mc_eff:.2f} = {mc_eff / eff:.2f} x workers "
                         f"(goal 0.7 x workers: {'met' if mc_eff >= 0.7 * eff else 'NOT met'})." if mc_eff else ""),
        "",
        "Set DOVETAIL_WORKERS to the usable count when the probe shows the host saturating.",
        "",
    ]
    out = a.out
    os.makedirs(os.path.dirname(out), exist_ok=True)
    # the CI stage times (dovetail.cistages, from clean-clone runs of .ci/run) stay as they are
    from .cistages import BEGIN, END
    old = open(out).read() if os.path.isfile(out) else ""
    if BEGIN in old and END in old:
        lines += ["", old[old.index(BEGIN):old.index(END) + len(END)], ""]
    with open(out, "w") as f:
        f.write("\n".join(lines))
    print("\n".join(lines))
    return 0 if same else 1


def usable_parallelism(probe, slack: float = 1.25) -> int:
    """The largest k of the scaling probe [(k copies side by side, wall time)] whose copies each run within `slack` x
    the time of one copy alone (k = 1)."""
    alone = dict(probe)[1]
    return max(k for k, tp in probe if tp / alone <= slack)


def _close(a, b, rel=1e-6) -> bool:
    if len(a) != len(b):
        return False
    for x, y in zip(a, b):
        if set(x) != set(y):
            return False
        for k in x:
            u, v = x[k], y[k]
            if not (u == v or abs(u - v) <= rel * max(abs(u), abs(v))):
                return False
    return True


def _kit_load_time() -> float:
    from .kit import model_header
    from .sim import run_deck
    model_header("tt")                      # generate the trimmed copy outside the timing
    t0 = time.monotonic()
    run_deck("* kit load\n" + model_header("tt") + "V1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = v(a)\nprint x\n.endc\n.end\n",
             name="kitload", context={"bench": "kit load"})
    return time.monotonic() - t0


def _scaling_probe(b, counts) -> list[tuple[int, float]]:
    """Wall time of k identical one-process MC decks run side by side, for each k in counts."""
    from concurrent.futures import ThreadPoolExecutor
    out = []
    for k in counts:
        t0 = time.monotonic()
        with ThreadPoolExecutor(k) as ex:
            list(ex.map(lambda i: run_mc(b, n=25, vdds=MC_VDDS, temps=MC_TEMPS, workers=1, chunks=1,
                                         run=f"bench_probe_{k}_{i}", progress=False), range(k)))
        out.append((k, time.monotonic() - t0))
        print(f"probe {k} side by side: {out[-1][1]:.2f} s", file=sys.stderr)
    return out


if __name__ == "__main__":
    sys.exit(main())
