"""Harness and netlister tests (real ngspice and xschem; about 20-30 s on 2 cores)."""
import json
import shutil
from pathlib import Path

import pytest

from dovetail import harness as H
from dovetail.harness import Bench, run_grid, run_mc, yield_of
from dovetail.kit import CORNERS, KitError
from dovetail.measures import MeasureError
from dovetail.netlist import NetlistError, netlist
from dovetail.sim import SimError

CASES = Path(__file__).parent / "cases"

DIODE = """VDD vdd 0 1.2
R1 vdd d 10k
XM1 d d 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
"""
IDEAL = """VDD vdd 0 1.2
R1 vdd out 30k
R2 out 0 10k tc1=1e-3
"""


@pytest.fixture
def results_dir(tmp_path, monkeypatch):
    """Send results of the tests to a temporary tree (the real build/results is left alone)."""
    monkeypatch.setattr(H, "RESULTS", tmp_path / "results")
    return tmp_path / "results"


def diode_bench(name="diode"):
    return Bench("test", name, circuit=DIODE, measure="op\nlet vd = v(d)\nlet idd = -i(VDD)",
                 outputs=("vd", "idd"))


# -------------------------------------------------------------------------------------- grid

def test_grid_45_points_distinct_per_corner(results_dir):
    g = run_grid(diode_bench(), progress=False)
    assert len(g.points) == 45
    keys = {(p["corner"], p["vdd"], p["temp"]) for p in g.points}
    assert len(keys) == 45
    for v in H.VDDS:
        for t in H.TEMPS:
            vals = [g.value("vd", c, v, t) for c in CORNERS]
            assert len(set(vals)) == 5, (v, t, vals)          # every corner gives its own answer
    # supply and temperature really applied
    assert g.value("vd", "tt", 1.3, 27) > g.value("vd", "tt", 1.0, 27)
    assert g.value("vd", "tt", 1.2, -40) != g.value("vd", "tt", 1.2, 125)
    assert g.value("idd", "tt", 1.2, 27) == pytest.approx((1.2 - g.value("vd", "tt", 1.2, 27)) / 10e3, rel=1e-6)
    data = json.loads(g.path.read_text())
    assert g.path == results_dir / "test" / "diode" / "grid_schematic.json"
    assert len(data["points"]) == 45 and data["corners"] == list(CORNERS)


def test_unknown_corner_raises_with_name(results_dir):
    with pytest.raises(KitError, match="xx"):
        run_grid(diode_bench(), corners=("tt", "xx"), progress=False)
    with pytest.raises(KitError, match="zz"):
        run_mc(diode_bench(), n=2, corner="zz", progress=False)
    assert not results_dir.exists()


def _fails_hot(cond):
    # a measure that leaves no figure at 125 C only
    return "op\nlet v = v(out)" if cond["temp"] < 100 else "op\nlet v = v(nosuch)"


def test_failed_point_names_context_and_keeps_good_results(results_dir):
    good = Bench("blk", "bn", circuit=IDEAL, measure="op\nlet v = v(out)", outputs=("v",), use_kit=False)
    g = run_grid(good, corners=("tt",), vdds=(1.2,), temps=(27.0, 125.0), run="r", progress=False)
    before = g.path.read_bytes()
    assert g.value("v", "tt", 1.2, 125) == pytest.approx(1.2 * 10e3 * 1.098 / (30e3 + 10e3 * 1.098), rel=1e-9)

    bad = Bench("blk", "bn", circuit=IDEAL, measure=_fails_hot, outputs=("v",), use_kit=False)
    with pytest.raises(SimError) as e:
        run_grid(bad, corners=("tt",), vdds=(1.2,), temps=(27.0, 125.0), run="r", progress=False)
    msg = str(e.value)
    for part in ("block=blk", "bench=bn", "corner=tt", "vdd=1.2", "temp=125.0", "seed=None"):
        assert part in msg, msg
    assert g.path.read_bytes() == before

    crash = Bench("blk", "bn", circuit=IDEAL + "X1 out 0 nosuch_subckt\n", measure="op\nlet v = v(out)",
                  outputs=("v",), use_kit=False)
    with pytest.raises(SimError, match="ngspice failed") as e:
        run_grid(crash, corners=("ss",), vdds=(1.2,), temps=(27.0,), run="r", progress=False)
    assert "corner=ss" in str(e.value) and "bench=bn" in str(e.value)
    assert g.path.read_bytes() == before
    assert not list(g.path.parent.glob("*.tmp"))


# ------------------------------------------------------------------------------------ Monte Carlo

def test_mc_repeatable_and_varies(results_dir):
    b = diode_bench("diode_mc")
    m1 = run_mc(b, n=10, temps=(27.0, 125.0, 27.0), run="a", workers=2, progress=False)
    m2 = run_mc(b, n=10, temps=(27.0, 125.0, 27.0), run="b", workers=3, progress=False)
    assert m1.seeds == list(range(1, 11)) == m2.seeds
    assert all(s["ok"] for s in m1.samples)
    v1 = [[p["values"]["vd"] for p in s["points"]] for s in m1.samples]
    v2 = [[p["values"]["vd"] for p in s["points"]] for s in m2.samples]
    assert v1 == v2                                    # same seeds, same answers (any chunking)
    first = [v[0] for v in v1]
    assert len(set(first)) == 10                       # every sample draws its own mismatch
    for v in v1:                                       # mismatch fixed within a sample
        assert v[0] == v[2] and v[1] != v[0]
    data = json.loads(m1.path.read_text())
    assert data["seeds"] == list(range(1, 11)) and data["mismatch_section"] == "tt_mm"
    # different seeds -> different samples
    m3 = run_mc(b, n=3, seed0=101, run="c", progress=False)
    assert m3.seeds == [101, 102, 103]
    assert {s["figures"]["vd"] for s in m3.samples}.isdisjoint({v[0] for v in v1})


def test_failed_sample_counts_as_failure(results_dir):
    measure = ("op\nif dvt_seed = 3\nlet v = v(nosuch)\nelse\nlet v = v(out)\nend")
    b = Bench("blk", "mcfail", circuit=IDEAL, measure=measure, outputs=("v",), use_kit=False,
              specs=(("v", 0.29, 0.31),))
    m = run_mc(b, n=6, progress=False, workers=2)
    bad = [s for s in m.samples if not s["ok"]]
    assert [s["seed"] for s in bad] == [3]
    assert "no figure" in bad[0]["error"]
    assert m.yield_["total"] == 6 and m.yield_["passed"] == 5 and m.yield_["failed"] == 1
    assert m.yield_["fails_by_spec"]["<simulation>"] == 1
    assert m.figure("v")[2] is None
    # a derive that raises fails the sample too
    def derive(points):
        if points[0]["values"]["v"] > 0:
            raise MeasureError("no crossing")
        return {}
    b2 = Bench("blk", "mcderive", circuit=IDEAL, measure="op\nlet v = v(out)", outputs=("v",),
               use_kit=False, derive=derive)
    m2 = run_mc(b2, n=2, progress=False)
    assert m2.yield_["passed"] == 0 and "no crossing" in m2.samples[0]["error"]
    # an ngspice process that dies raises, names the seed, and writes no results
    crash = Bench("blk", "mccrash", circuit=IDEAL + "X1 out 0 nosuch_subckt\n", measure="op\nlet v = v(out)",
                  outputs=("v",), use_kit=False)
    with pytest.raises(SimError) as e:
        run_mc(crash, n=2, seed0=5, workers=1, progress=False)
    assert "seed=5" in str(e.value) and "bench=mccrash" in str(e.value)
    assert not (results_dir / "blk" / "mccrash").exists()


def test_yield_of_limits():
    samples = [{"ok": True, "figures": {"a": 1.0}}, {"ok": True, "figures": {"a": 3.0}},
               {"ok": True, "figures": {}}, {"ok": False, "figures": {"a": 1.0}}]
    y = yield_of(samples, [("a", 0.5, 2.0)])
    assert (y["passed"], y["failed"], y["fails_by_spec"]["a"]) == (1, 3, 2)
    assert yield_of(samples, [("a", None, None)])["passed"] == 2


def test_waves_and_post(results_dir):
    from dovetail import measures as M
    # `keep` records op figures before a later analysis replaces the current plot
    b = Bench("blk", "waves", circuit=IDEAL, measure="op\nkeep v = v(out)\nkeep i = -i(VDD)\ndc temp -40 125 5",
              outputs=("v", "i"), waves={"vt": "v(out)"}, use_kit=False,
              post=lambda cond, w: {"tc": M.tc_box_ppm(*w["vt"])})
    g = run_grid(b, corners=("tt",), vdds=(1.0, 1.2), temps=(27.0,), progress=False)
    assert g.value("tc", "tt", 1.0, 27) == pytest.approx(g.value("tc", "tt", 1.2, 27))
    assert 600 < g.value("tc", "tt", 1.2, 27) < 800
    assert g.value("v", "tt", 1.2, 27) == pytest.approx(0.3, rel=1e-9)
    assert g.value("i", "tt", 1.0, 27) == pytest.approx(1.0 / 40e3, rel=1e-9)
    with pytest.raises(ValueError, match="not a declared output"):
        run_grid(Bench("blk", "w2", circuit=IDEAL, measure="op\nkeep zz = v(out)\nlet v = 1", outputs=("v",),
                       use_kit=False), corners=("tt",), vdds=(1.2,), temps=(27.0,), progress=False)
    m = run_mc(b, n=2, progress=False)
    assert all(s["ok"] and "tc" in s["figures"] for s in m.samples)


# ------------------------------------------------------------------------------------- netlist

def test_netlist_divider(tmp_path):
    out = netlist(CASES / "divider.sch", outdir=tmp_path / "sim")
    text = out.read_text()
    assert "R1 vdd mid 30k" in text and "R2 mid GND 10k" in text and "V1 vdd GND 1.2" in text
    assert "**.subckt divider" in text                # top cell commented out in a simulation netlist
    lvs = netlist(CASES / "divider.sch", outdir=tmp_path / "lvs", lvs=True)
    assert any(l.startswith(".subckt divider") for l in lvs.read_text().splitlines())


def test_netlist_errors(tmp_path, monkeypatch):
    with pytest.raises(NetlistError, match="not found"):
        netlist(tmp_path / "nosuch.sch", outdir=tmp_path)
    bad = tmp_path / "bad.sch"
    bad.write_text("this is not a schematic\n")
    with pytest.raises(NetlistError):
        netlist(bad, outdir=tmp_path / "o")
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(NetlistError, match="xschem not found"):
        netlist(CASES / "divider.sch", outdir=tmp_path)


def test_second_method_gets_the_point_conditions():
    """A bench's second method (a callable measure, e.g. the core's power-up from zero) gets the point's supply and
    temperature written into its control text, as a plain measure does: a `{vdd}` left in the text kept VDD at
    0 V and the retry ended in the zero state.  Planted: the placeholder must not survive, the value must be there."""
    ctl = "alter @vdd[pwl] = [ 0 0 10u {vdd} ]\noption temp={temp}\ntran 1u 10u uic\nlet v = v(out)"
    first = Bench("blk", "bn", circuit=IDEAL, measure="op\nlet v = v(out)", outputs=("v",), use_kit=False,
                  retry=lambda _text: ctl)
    second = H._alt_bench(first)
    text = second.measure_text({"corner": "tt", "vdd": 1.3, "temp": -40.0, "view": "schematic"})
    assert "{vdd}" not in text and "{temp}" not in text
    assert "[ 0 0 10u 1.3 ]" in text and "temp=-40.0" in text
    plain = Bench("blk", "bn", circuit=IDEAL, measure=ctl, outputs=("v",), use_kit=False)
    assert plain.measure_text({"corner": "tt", "vdd": 1.3, "temp": -40.0, "view": "schematic"}) == text
