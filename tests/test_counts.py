"""Runs bounded by counts, not seconds (dovetail.sim.bound_deck, the harness's count hits).

Ideal-element decks (no kit) with a known number of accepted time points: an RC driven by a pulse, run
with `tran 10n 20u` and tmax 10 ns, takes a little over 2000 accepted points.  A bench whose count is just
above what a point needs passes; one just below fails with an error naming the bench, corner, supply,
temperature and seed of the point that hit it, while every other point of the run stays within its count."""
import re

import pytest

from dovetail import harness as H
from dovetail import sim
from dovetail.harness import Bench, run_grid, run_mc
from dovetail.sim import SimError, bound_deck, run_deck

RC = """V1 in 0 dc 0 pulse(0 1 0 1n 1n 5u 10u)
R1 in out 1k
C1 out 0 1n
"""
# the time span depends on the point: at 1.3 V the transient runs 4x longer (4x the points)
MEASURE = "tran 10n {span} 0 10n\nlet npts = length(time)\nlet vout = v(out)[length(time) - 1]"


@pytest.fixture
def results_dir(tmp_path, monkeypatch):
    monkeypatch.setattr(H, "RESULTS", tmp_path / "results")
    return tmp_path / "results"


def rc_bench(max_points, spans=None):
    spans = spans or {}

    def measure(cond):
        return MEASURE.format(span=spans.get((cond["vdd"], cond["temp"]), "5u"))
    return Bench("test", "rc", circuit=RC, measure=measure, outputs=("npts", "vout"), supply=None,
                 use_kit=False, max_points=max_points)


def deck(span="20u"):
    return ("* rc\n" + RC + f".control\ntran 10n {span} 0 10n\nlet n = length(time)\nprint n\n.endc\n.end\n")


def test_bound_deck_writes_counts_and_options():
    d = bound_deck(deck(), 1234)
    lines = d.splitlines()
    i = lines.index(".control")
    assert lines[i - 1] == sim.ITL_OPTIONS and lines[i + 1] == "stop after 1234"
    assert bound_deck(d, 1234).count(sim.ITL_OPTIONS) == 1          # idempotent on the options line
    plain = bound_deck("* no control\n" + RC + ".tran 10n 1u\n.end\n", 10)
    assert ".control\nstop after 10\nrun\n.endc" in plain
    with pytest.raises(ValueError):
        bound_deck(deck(), 0)


def test_one_thread_per_run(tmp_path):
    r = run_deck(deck("1u"), "threads", workdir=tmp_path)
    assert (tmp_path / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")
    assert r["n"] > 10


def test_deck_count_just_above_and_below(tmp_path):
    n = int(run_deck(deck(), "count_free", workdir=tmp_path / "a")["n"])
    assert 2000 < n < 2600, n
    assert int(run_deck(deck(), "count_above", workdir=tmp_path / "b", max_points=n + 1)["n"]) == n
    with pytest.raises(SimError, match=rf"hit its count: more than {n - 1} accepted points"):
        run_deck(deck(), "count_below", workdir=tmp_path / "c", max_points=n - 1, context={"bench": "rc"})


def test_grid_one_point_hits_its_count(results_dir):
    """One point (1.3 V, 125 C) runs 4x longer than the rest: a count that holds the others but not it names
    that point; raising the count lets the same grid pass."""
    spans = {(1.3, 125.0): "20u"}
    g = run_grid(rc_bench(5000, spans), corners=("tt",), vdds=(1.0, 1.3), temps=(27.0, 125.0), workers=1,
                 progress=False)
    counts = {(p["vdd"], p["temp"]): p["values"]["npts"] for p in g.points}
    assert counts[(1.3, 125.0)] > 3.5 * max(v for k, v in counts.items() if k != (1.3, 125.0))
    limit = int(counts[(1.3, 125.0)]) - 1
    assert limit > max(v for k, v in counts.items() if k != (1.3, 125.0))
    with pytest.raises(SimError) as e:
        run_grid(rc_bench(limit, spans), corners=("tt",), vdds=(1.0, 1.3), temps=(27.0, 125.0), workers=1,
                 progress=False)
    msg = str(e.value)
    assert "hit its count" in msg and f"more than {limit}" in msg
    assert e.value.context["vdd"] == 1.3 and e.value.context["temp"] == 125.0
    assert e.value.context["bench"] == "rc" and e.value.context["corner"] == "tt"


def test_grid_first_point_hits_its_count(results_dir):
    """The planted long point first, the rest short: the error names the first point, not the last."""
    spans = {(1.0, 27.0): "20u"}
    with pytest.raises(SimError) as e:
        run_grid(rc_bench(1500, spans), corners=("tt",), vdds=(1.0, 1.3), temps=(27.0,), workers=1, progress=False)
    assert (e.value.context["vdd"], e.value.context["temp"]) == (1.0, 27.0)


def test_mc_count_hit_names_the_seed(results_dir, monkeypatch):
    """In a Monte Carlo chunk the point and seed that hit the count are named (a count hit is an error, never a
    failed sample).  The seed is planted through the span: seed 3 runs 4x longer."""
    def measure(cond):
        return ("if dvt_seed = 3\n" + MEASURE.format(span="20u") + "\nelse\n" + MEASURE.format(span="5u") + "\nend")
    b = Bench("test", "rc_mc", circuit=RC, measure=measure, outputs=("npts", "vout"), supply=None, use_kit=False,
              max_points=1500)
    with pytest.raises(SimError) as e:
        run_mc(b, n=4, corner="tt", workers=1, chunks=1, progress=False)
    assert e.value.context["seed"] == 3 and "hit its count" in str(e.value)
    b.max_points = 5000
    mc = run_mc(b, n=4, corner="tt", workers=1, chunks=1, progress=False)
    assert [s["ok"] for s in mc.samples] == [True] * 4
    assert mc.samples[2]["figures"]["npts"] > 3.5 * mc.samples[0]["figures"]["npts"]


def test_no_seconds_limit_in_benches():
    """No bench or run carries a per-point or per-run seconds limit: the only wall-clock limit is the hang
    guard in dovetail.sim (and the flow's own hang guard for Magic, netgen and KLayout)."""
    from dovetail import ROOT
    pat = re.compile(r"timeout_per_point|timeout\s*=\s*\d")
    found = []
    files = list((ROOT / "blocks").rglob("*.py")) + list((ROOT / "dovetail" / "analysis").rglob("*.py")) \
        + [ROOT / "dovetail" / f for f in ("sim.py", "harness.py", "blockbench.py", "characterize.py")]
    for f in files:
        for i, line in enumerate(f.read_text().splitlines(), 1):
            if pat.search(line) and "HANG_GUARD" not in line:
                found.append(f"{f.relative_to(ROOT)}:{i}: {line.strip()}")
    assert not found, found
    assert sim.HANG_GUARD_S >= 1800


def test_count_set_again_after_reset():
    d = bound_deck("* r\n" + RC + ".control\nop\nreset\ntran 10n 1u\n  reset\n.endc\n.end\n", 77)
    assert d.count("stop after 77") == 3
    assert "reset\nstop after 77\ntran" in d and "  reset\nstop after 77\n.endc" in d


# ------------------------------------------------------------------- a settled state handed to another bench

LATCH = """Bx xa 0 V = 0.5*(1 - tanh(20*(v(y)-0.5)))
Rx xa x 1k
Cx x 0 1n
By ya 0 V = 0.5*(1 - tanh(20*(v(x)-0.5)))
Ry ya y 1k
Cy y 0 1n
Iset 0 y dc 0 pulse(0 1m 0 1n 1n 2u 1)
VDD vdd 0 1.2
"""


def test_state_handed_to_another_benchs_op(results_dir, tmp_path):
    """A latch: the power-up transient (a set pulse on y) settles at x low, y high and keeps that state
    (`state`); an op from the bench's own start lands elsewhere (the symmetric point), an op that starts from
    the kept state lands in it.  One deck per point when a bench takes states."""
    sd = tmp_path / "states"
    a = Bench("test", "latch_tran", circuit=LATCH, measure="tran 10n 20u 0 10n uic\nstate\nlet xs = v(x)[length(time)-1]",
              outputs=("xs",), use_kit=False, state_dir=sd)
    ga = run_grid(a, corners=("tt",), vdds=(1.0, 1.2), temps=(27.0,), workers=1, progress=False)
    assert all(p["values"]["xs"] < 0.05 for p in ga.points)
    files = sorted(sd.glob("*.nodeset"))
    assert [f.name for f in files] == ["schematic_tt_1.2_27.nodeset", "schematic_tt_1_27.nodeset"]
    state = files[0].read_text()
    assert "+ v(x)=" in state and "+ v(y)=" in state and "#" not in state.split(".nodeset", 1)[1]
    op = "op\nlet xo = v(x)\nlet yo = v(y)"
    plain = run_grid(Bench("test", "latch_op", circuit=LATCH, measure=op, outputs=("xo", "yo"), use_kit=False),
                     corners=("tt",), vdds=(1.0, 1.2), temps=(27.0,), workers=1, progress=False)
    assert all(abs(p["values"]["xo"] - 0.5) < 0.05 for p in plain.points)
    b = Bench("test", "latch_op_ns", circuit=LATCH, measure=op, outputs=("xo", "yo"), use_kit=False,
              nodeset=lambda cond: H.state_file(sd, cond))
    assert ".include " + str(H.state_file(sd, {"view": "schematic", "corner": "tt", "vdd": 1.2, "temp": 27.0})) \
        in H.grid_deck(b, "tt", "schematic", [{"corner": "tt", "vdd": 1.2, "temp": 27.0, "view": "schematic"}])
    with pytest.raises(ValueError, match="one point"):
        H.grid_deck(b, "tt", "schematic", [{"corner": "tt", "vdd": v, "temp": 27.0, "view": "schematic"}
                                          for v in (1.0, 1.2)])
    got = run_grid(b, corners=("tt",), vdds=(1.0, 1.2), temps=(27.0,), workers=1, progress=False)
    assert all(p["values"]["xo"] < 0.05 and p["values"]["yo"] > 0.95 for p in got.points)


def test_raw_final_state_reads_the_last_point(tmp_path):
    raw = tmp_path / "s.raw"
    raw.write_text("Title: t\nPlotname: Transient\nFlags: real\nNo. Variables: 4\nNo. Points: 2\nVariables:\n"
                   "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(m.x1#body)\tvoltage\n\t3\ti(v1)\tcurrent\n"
                   "Values:\n 0\t0\n\t0.1\n\t0.2\n\t1e-3\n 1\t1e-6\n\t0.5\n\t0.7\n\t2e-3\n")
    assert H.raw_final_state(raw) == {"a": 0.5}
    raw.write_text("garbage")
    with pytest.raises(ValueError):
        H.raw_final_state(raw)


# ------------------------------------------------------------------- an absurd point re-run by a second method

def _retry_bench(retry):
    return Bench("test", "retry", circuit="VDD vdd 0 1.2\nR1 vdd 0 1k\n", measure="op\nlet xv = v(vdd) * 1",
                 outputs=("xv",), use_kit=False,
                 absurd=lambda v: f"xv {v['xv']:g} above 1.25" if v["xv"] > 1.25 else None, retry=retry)


def test_absurd_point_re_run_once_by_the_second_method(results_dir):
    """One point of four is absurd by the first method: it alone runs again by the second, both runs are
    recorded, and the point takes the second run's figures; the other points are untouched."""
    g = run_grid(_retry_bench(lambda m: m.replace("* 1", "* 0.5")), corners=("tt",), vdds=(1.0, 1.3),
                 temps=(27.0, 125.0), workers=2, progress=False)
    again = [p for p in g.points if p.get("tries")]
    assert [(p["vdd"], p["temp"]) for p in again] == [(1.3, 27.0), (1.3, 125.0)]
    for p in again:
        first, second = p["tries"]
        assert first["values"]["xv"] == pytest.approx(1.3) and "above 1.25" in first["absurd"]
        assert second["values"]["xv"] == pytest.approx(0.65) and second["absurd"] is None
        assert p["values"]["xv"] == pytest.approx(0.65)
    assert all(p["values"]["xv"] == pytest.approx(1.0) and "tries" not in p for p in g.points if p["vdd"] == 1.0)


def test_absurd_both_ways_stays_absurd(results_dir):
    g = run_grid(_retry_bench(lambda m: m.replace("* 1", "* 1.01")), corners=("tt",), vdds=(1.3,), temps=(27.0,),
                 workers=1, progress=False)
    (p,) = g.points
    assert p["tries"][1]["absurd"] and p["values"]["xv"] > 1.25


def test_second_method_that_changes_nothing_is_an_error(results_dir):
    with pytest.raises(ValueError, match="changes nothing"):
        run_grid(_retry_bench(lambda m: m), corners=("tt",), vdds=(1.3,), temps=(27.0,), workers=1, progress=False)


def test_absurd_mc_sample_re_run_with_its_seed(results_dir):
    """A Monte Carlo sample whose point is absurd by the first method runs again, alone, with its own seed, by the
    second; the others are untouched and both runs of the absurd one are recorded."""
    b = Bench("test", "retry_mc", circuit="VDD vdd 0 1.2\nR1 vdd 0 1k\n",
              measure="op\nlet xv = v(vdd) * 1 + (dvt_seed = 3) * 5", outputs=("xv",), use_kit=False,
              absurd=lambda v: f"xv {v['xv']:g} above 2" if v["xv"] > 2 else None,
              retry=lambda m: m.replace("* 5", "* 0"))
    mc = run_mc(b, n=4, corner="tt", workers=2, progress=False)
    assert [s["seed"] for s in mc.samples] == [1, 2, 3, 4]
    assert [round(s["figures"]["xv"], 3) for s in mc.samples] == [1.2] * 4
    (s3,) = [s for s in mc.samples if s.get("tries")]
    assert s3["seed"] == 3 and "above 2" in s3["tries"][0]["absurd"] and s3["tries"][1]["absurd"] is None
    assert mc.yield_["passed"] == 4


def test_absurd_point_leaves_no_state(results_dir, tmp_path):
    """A point whose figures are absurd keeps no settled state for another bench (and removes an older one); the
    point beside it keeps its own."""
    sd = tmp_path / "states"
    stale = H.state_file(sd, {"view": "schematic", "corner": "tt", "vdd": 1.3, "temp": 27.0})
    stale.parent.mkdir(parents=True)
    stale.write_text("* older state\n")
    b = Bench("test", "latch_absurd", circuit=LATCH, use_kit=False, state_dir=sd, outputs=("xs",),
              measure="tran 10n 20u 0 10n uic\nstate\nlet xs = v(x)[length(time)-1] + v(vdd)[0] - 1.2",
              absurd=lambda v: "planted" if v["xs"] > 0.05 else None, retry=lambda m: m + "\n* second")
    run_grid(b, corners=("tt",), vdds=(1.2, 1.3), temps=(27.0,), workers=1, progress=False)
    assert H.state_file(sd, {"view": "schematic", "corner": "tt", "vdd": 1.2, "temp": 27.0}).is_file()
    assert not stale.exists()
