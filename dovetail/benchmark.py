"""Harness benchmark: `python -m dovetail.benchmark [--mc N] [--workers W]` -> reports/benchmark.md.

Times, serially (1 worker) and in parallel (all cores, or --workers):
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


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mc", type=int, default=200, help="Monte Carlo samples (default 200)")
    ap.add_argument("--workers", type=int, default=None, help="parallel workers (default: all cores)")
    ap.add_argument("--out", default=str(ROOT / "reports" / "benchmark.md"))
    a = ap.parse_args(argv)
    cores = os.cpu_count() or 1
    workers = a.workers or default_workers()
    b = case_bench()
    b.derive = _derive
    b.specs = (("vout_tc_ppm", None, 20000), ("vout_line_mv_v", None, 1000))

    def timed(label, fn):
        t0 = time.monotonic()
        r = fn()
        dt = time.monotonic() - t0
        print(f"{label}: {dt:.2f} s", file=sys.stderr)
        return r, dt

    g1, tg1 = timed("grid serial", lambda: run_grid(b, workers=1, run="bench_grid_serial"))
    gp, tgp = timed("grid parallel", lambda: run_grid(b, workers=workers, run="bench_grid_parallel"))
    same_grid = [p["values"] for p in g1.points] == [p["values"] for p in gp.points]
    m1, tm1 = timed("mc serial", lambda: run_mc(b, n=a.mc, vdds=MC_VDDS, temps=MC_TEMPS, workers=1, chunks=1,
                                                    run="bench_mc_serial"))
    scan = sorted({w for w in (2, 4, workers) if 1 < w <= max(workers, 2)})
    mc_rows, same_mc = [], True
    for w in scan:
        mp, tmp = timed(f"mc {w} workers", lambda: run_mc(b, n=a.mc, vdds=MC_VDDS, temps=MC_TEMPS, workers=w,
                                                             run=f"bench_mc_{w}w"))
        same_mc &= [s["figures"] for s in m1.samples] == [s["figures"] for s in mp.samples]
        mc_rows.append((w, tmp, mp))

    t_load = _kit_load_time()
    probe = _scaling_probe(b, sorted({1, 2, max(2, workers // 2), workers}))
    npts = len(g1.points)
    lines = [
        "# Harness benchmark",
        "",
        f"Written by `python -m dovetail.benchmark` on {time.strftime('%Y-%m-%d %H:%M')}.",
        f"Machine: {platform.machine()}, {cores} cores (os.cpu_count); {_ngspice_version()}.",
        "",
        "Test case: nfet_01v8_lvt diode fed by an xhigh_po resistor, pfet_01v8_lvt mirror into 20k||1p; "
        "per point: op, `dc temp` -40..125 C (34 points), ac 10 Hz..1 GHz.",
        "Serial grid = the five corner decks one after another; serial MC = one ngspice process for all "
        "seeds (one kit load, the best serial schedule). Parallel MC = one chunk of seeds per worker. "
        "Each MC sample runs the 3 VDD x 3 T points (as a block's per-sample TC/line figures need).",
        "",
        "| run | workers | time (s) | speed-up vs 1 worker | speed-up / workers | throughput |",
        "| --- | --- | --- | --- | --- | --- |",
        f"| grid 5 corners x 3 VDD x 3 T ({npts} points) | 1 | {tg1:.2f} | 1.00 | 1.00 | {npts / tg1:.1f} points/s |",
        f"| grid 5 corners x 3 VDD x 3 T ({npts} points) | {workers} | {tgp:.2f} | {tg1 / tgp:.2f} | "
        f"{tg1 / tgp / workers:.2f} | {npts / tgp:.1f} points/s |",
        f"| MC tt_mm, {a.mc} samples x 9 points | 1 | {tm1:.2f} | 1.00 | 1.00 | {a.mc / tm1:.1f} samples/s |",
    ]
    for w, tmp, _ in mc_rows:
        lines.append(f"| MC tt_mm, {a.mc} samples x 9 points | {w} | {tmp:.2f} | {tm1 / tmp:.2f} | "
                     f"{tm1 / tmp / w:.2f} | {a.mc / tmp:.1f} samples/s |")
    y = mc_rows[-1][2].yield_ if mc_rows else m1.yield_
    lines += [
        "",
        f"Same figures serial and parallel: grid {'yes' if same_grid else 'NO'}, MC {'yes' if same_mc else 'NO'}. "
        f"MC yield against the case's (loose) specs: {y['passed']}/{y['total']}.",
        "",
        f"Notes. Measured kit load: {t_load:.2f} s per ngspice process (an empty deck with the tt header); it is "
        "paid once per process, so the grid cannot run faster than one corner deck: its speed-up is capped "
        "at 5 (the number of corner decks) whatever the core count.",
        "",
        "Host scaling probe: k identical single-process MC decks (25 samples each) started side by side; "
        "if the host scaled perfectly each copy would take as long as one alone.",
        "",
        "| copies side by side | wall time (s) | time per copy / time alone |",
        "| --- | --- | --- |",
    ] + [f"| {k} | {t:.2f} | {t / probe[0][1]:.2f} |" for k, t in probe] + [
        "",
        "Set DOVETAIL_WORKERS to the best count of the machine when the probe shows the host saturating.",
        "",
    ]
    out = a.out
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as f:
        f.write("\n".join(lines))
    print("\n".join(lines))
    return 0 if (same_grid and same_mc) else 1


def _kit_load_time() -> float:
    from .kit import model_header
    from .sim import run_deck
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
