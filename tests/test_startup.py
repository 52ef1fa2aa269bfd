"""Start-up: the settling measure, the joined bench, the degenerate states and the planted fault of the
specification: the kick device's gate left unconnected on a copy of the start-up's netlist fails startup_time at the
cold corner; the same open gate drawn on a copy of the schematic is refused by the netlister (xschem's exit 10)."""
import importlib.util
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from dovetail import ROOT, spec
from dovetail import blockbench as bb
from dovetail.netlist import NetlistError, block_netlist


def _char():
    s = importlib.util.spec_from_file_location("startup_char", ROOT / "blocks" / "startup" / "characterize.py")
    m = importlib.util.module_from_spec(s)
    s.loader.exec_module(m)
    return m


@pytest.fixture(scope="module")
def rows_table():
    return {r.id: r for r in spec.load()[1]}


def test_settle_time():
    m = _char()
    t = np.linspace(0, 100e-6, 1001)
    v = 0.5 * (1 - np.exp(-t / 10e-6))              # 1 % band reached at 10 us * ln(100) = 46.05 us
    assert m.settle_time(t, v, 10e-6) == pytest.approx(46.05e-6 - 10e-6, abs=0.2e-6)
    assert m.settle_time(t, np.full_like(t, 0.5), 10e-6) == 0.0
    v2 = v.copy()
    v2[900] = 0.7                                    # a late excursion counts
    assert m.settle_time(t, v2, 10e-6) == pytest.approx(t[901] - 10e-6)


def test_diagnose():
    m = _char()
    t = np.linspace(0, 100e-6, 1001)
    vref = np.where(t < 10e-6, 0.0, 0.5 + 0.3 * np.exp(-(t - 10e-6) / 5e-6))   # over-run to 0.8 V
    ik = np.where(t < 25e-6, 1e-6, 1e-9)                                          # kick on until 25 us
    pg = 0.6 - 0.2 * np.exp(-t / 20e-6)
    pb = np.full_like(t, 0.55)
    d = m.diagnose(t, vref, pg, pb, ik, 10e-6)
    assert d["vmax"] == pytest.approx(0.8)
    assert d["t_release"] == pytest.approx(24.9 - 10, abs=0.11)
    assert d["pg_min"] == pytest.approx(0.6 - 0.2 * np.exp(-0.5), abs=1e-3)
    assert d["pb_fin"] == pytest.approx(0.55)
    assert m.diagnose(t, vref, pg, pb, np.zeros_like(t), 10e-6)["t_release"] == 0.0


def test_joined_bench_includes_both_blocks():
    text = _char().bench("startup").circuit_text("schematic")
    assert "{DUT" not in text
    assert re.search(r"^\.include \S+/startup\.spice$", text, re.M)
    assert re.search(r"^\.include \S+/core\.spice$", text, re.M)


def bug_open_gate_schematic(blocks_dir):
    """Deliberate test bug: the kick MKZ's gate pin gets a net of its own (MKZ_GATE_OPEN) instead of Z, on a copy of
    the start-up schematic.  The net has one pin only, so xschem exits with 10 and the netlister refuses it."""
    sch = blocks_dir / "startup" / "startup.sch"
    text = sch.read_text()
    m = re.search(r"name=MKZ W=.*\n(?:C \{devices/lab_pin.sym\}.*\n)*", text)
    assert m, "no MKZ in startup.sch"
    block = m.group(0)
    new_block, n = re.subn(r"(C \{devices/lab_pin.sym\} [\d.-]+ [\d.-]+ 0 0 \{name=\w+ sig_type=std_logic lab=)Z\}",
                           r"\1MKZ_GATE_OPEN}", block)
    assert n == 1, "MKZ's gate pin not found"
    sch.write_text(text.replace(block, new_block))


def bug_open_gate_netlist(net, outdir):
    """Deliberate test bug: the kick MKZ's gate node becomes a net of its own (MKZ_GATE_OPEN) instead of Z, the gate
    left unconnected, in a copy of the start-up's netlist `net` written to `outdir` (returned).  Exactly one line
    changes."""
    lines = net.read_text().splitlines(keepends=True)
    hit = [i for i, l in enumerate(lines) if re.match(r"XMKZ PG Z VSS VSS ", l)]
    assert len(hit) == 1, f"MKZ's line not found once in {net}"
    new = list(lines)
    new[hit[0]] = re.sub(r"^XMKZ PG Z ", "XMKZ PG MKZ_GATE_OPEN ", lines[hit[0]])
    assert sum(a != b for a, b in zip(lines, new)) == 1 and len(new) == len(lines)
    out = outdir / net.name
    outdir.mkdir(parents=True, exist_ok=True)
    out.write_text("".join(new))
    return out


def test_open_gate_schematic_refused(tmp_path):
    """The kick MKZ's gate left unconnected on a copy of the schematic: the netlist would carry a net on one pin only,
    xschem exits with 10 and the netlister refuses the schematic (and leaves no netlist of it)."""
    copy = tmp_path / "blocks"
    shutil.copytree(ROOT / "blocks", copy)
    out = block_netlist("startup", blocks_dir=copy)          # the unchanged copy netlists
    bug_open_gate_schematic(copy)
    with pytest.raises(NetlistError, match="exit 10"):
        block_netlist("startup", blocks_dir=copy)
    assert not out.exists(), "a refused netlist was left in its folder"


def test_open_gate_fault(tmp_path, rows_table, monkeypatch):
    """The kick MKZ's gate left unconnected on a copy of the start-up's netlist: at the cold corner (ss, 1.0 V,
    -40 C) the core then starts only by itself, long after the limit (measured 30 us against 17 us with the kick), so
    startup_time fails there; the same point without the fault passes.  The copy of the blocks is netlisted unchanged
    and the fault planted in that netlist (the netlister refuses an open net in a schematic); the benches of the copy
    take the patched netlist as the start-up's {DUT}."""
    copy = (tmp_path / "blocks").resolve()
    shutil.copytree(ROOT / "blocks", copy)
    faulty = bug_open_gate_netlist(block_netlist("startup", blocks_dir=copy), tmp_path / "netlist_open_gate")
    net = faulty.read_text()
    assert re.search(r"^XMKZ PG MKZ_GATE_OPEN VSS VSS ", net, re.M), "fault not in the netlist"
    assert not re.search(r"^XMKZ PG Z ", net, re.M)

    real = bb.block_netlist

    def dut_block_netlist(block, lvs=True, blocks_dir=None):
        if block == "startup" and blocks_dir is not None and Path(blocks_dir).resolve() == copy:
            assert lvs, "the bench takes the start-up's LVS netlist"
            return faulty
        return real(block, lvs=lvs, blocks_dir=blocks_dir)

    bb._dut_netlist.cache_clear()
    try:
        with monkeypatch.context() as mp:
            mp.setattr(bb, "block_netlist", dut_block_netlist)
            bench_text = _char().bench("startup", blocks_dir=copy).circuit_text("schematic")
            assert re.search(rf"^\.include {re.escape(str(faulty))}$", bench_text, re.M), \
                "the bench does not take the patched netlist"
            got = _char().ramp_rows(("ss",), blocks_dir=copy, vdds=(1.0,), temps=(-40.0,))
    finally:
        bb._dut_netlist.cache_clear()
    ref = _char().ramp_rows(("ss",), vdds=(1.0,), temps=(-40.0,))
    assert spec.check_row(rows_table["startup_time"], ref.get("startup_time")).status == "PASS", ref["startup_time"]
    v = spec.check_row(rows_table["startup_time"], got.get("startup_time"))
    assert v.status in ("FAIL", "ERROR"), (v.status, got.get("startup_time"))


def _dc_values(**over):
    """tb_startup_dc outputs for one condition (n = 1) of both copies: a working point unless overridden."""
    m = _char()
    base = {"vr": 0.492, "vr0": 0.4921, "pg": 0.24, "nb": 0.56, "pb": 0.21, "va": 0.7876, "vb": 0.7875,
            "id": 5.47e-6, "id0": 5.47e-6}
    v = {f"{c}1_{q}": base[q] for c in "as" for q in m.DC_QTY}
    v["t1_ok"] = 1.0
    v.update(over)
    return m, v


def test_dc_state_classes():
    """The state names of the degenerate-state table, each reachable, on made-up figures at VDD 1.0 V."""
    m, v = _dc_values()
    assert m.dc_state(v, "a", 1, 1.0) == "working"
    _, v = _dc_values(a1_vr=1e-4, a1_vr0=1e-4, a1_id=2e-9, a1_id0=2e-9, a1_pg=0.99)
    assert m.dc_state(v, "a", 1, 1.0) == "zero"
    assert m.dc_state(v, "s", 1, 1.0) == "working"          # the other copy is read from its own outputs
    _, v = _dc_values(a1_vr=0.068, a1_vr0=0.068, a1_id=0.77e-6, a1_id0=0.77e-6, a1_va=0.176, a1_vb=0.176)
    assert m.dc_state(v, "a", 1, 1.0) == "false low"
    _, v = _dc_values(a1_vb=0.80)                             # amplifier inputs 12 mV apart: not in control
    assert m.dc_state(v, "a", 1, 1.0) == "false"
    _, v = _dc_values(a1_pg=-3.2)                             # an absurd node is never a state
    assert m.dc_state(v, "a", 1, 1.0) == "non-physical"
    _, v = _dc_values(a1_id=-2e-6, a1_id0=-2e-6)
    assert m.dc_state(v, "a", 1, 1.0) == "non-physical"
    _, v = _dc_values(a1_vr0=0.47)                            # Vref still moving: not yet a state
    assert m.dc_state(v, "a", 1, 1.0) == "working (moving)"
    _, v = _dc_values(t1_ok=0.0)
    assert m.dc_state(v, "a", 1, 1.0) == "failed"


def test_dc_degenerate_state_cold():
    """tb_startup_dc at the cold slow point (ss, 1.0 V, -40 C), PG held at VDD then let go: the same core with its
    start-up reaches the working point; the core alone either stays at a low current (a zero or false low state,
    settled or still crawling: the chopped core with the rotated mirror is at Vref 80 mV, 0.86 uA at 420 us, up
    1.1 mV and 1.4 % over the last 50 us, and still below the working range at 2,420 us, 173 mV and 1.8 uA; the
    unchopped core before the re-sizing settled at about 70 mV, 0.8 uA) or, as the re-sized unchopped core did from
    all five initial conditions, reaches the same working point by itself: then its Vref must be the start-up case's
    (one working point, no second one).  With the compensation re-sized for psrr_min_band (Miller MIM 36 um, nulling
    strip 60 um) the core alone sits in the low-current region where A = B below the pnps' turn-on at 1.98 uA against
    the working point's 5.26 uA (blocks/core/README.md, "False high-current state"): a low-current state is one below
    half the working point's current."""
    m = _char()
    n = 1                                       # condition 1: PG held at VDD
    assert m.DC_ICS[n - 1][0] == "PG at VDD"
    v = m.dc_point(n, "ss", 1.0, -40.0)
    alone, with_su = m.dc_state(v, "a", n, 1.0), m.dc_state(v, "s", n, 1.0)
    assert with_su == "working", (with_su, {k: x for k, x in v.items() if k.startswith("s1_")})
    if alone == "working":
        assert abs(v["a1_vr"] - v["s1_vr"]) < 1e-3, (v["a1_vr"], v["s1_vr"])
    else:
        assert alone in ("zero", "false low", "zero (moving)", "false low (moving)"), \
            (alone, {k: x for k, x in v.items() if k.startswith("a1_")})
        assert v["a1_id"] < 0.5 * v["s1_id"], "the core alone's state is not a low-current one"


def test_dc_stairs():
    """The stairs of the staircase supply are found from the VDD wave; a stair whose Vref still moves at its end
    is flagged."""
    m = _char()
    t = np.arange(0, 981e-6, 1e-6)
    vdd = np.interp(t, [0, 10e-6, 420e-6, 421e-6, 500e-6, 501e-6, 580e-6],
                    [0, 1.3, 1.3, 1.2, 1.2, 1.1, 1.1])
    vref = np.where(t < 501e-6, 0.49, 0.49 - 0.2 * (t - 501e-6) / 479e-6)        # drifts on the last stair
    st = m.dc_stairs(t, vdd, vref)
    assert [round(s[0], 3) for s in st] == [1.3, 1.2, 1.1]
    assert [s[2] for s in st] == [False, False, True]
    assert st[0][1] == pytest.approx(0.49) and st[2][1] == pytest.approx(0.29, abs=1e-3)


def test_step_check_gate():
    """The row's figure may move at most 5 % when the step is halved: 4.9 % passes, 5.1 % fails, on either side, and
    a point that did not start with the halved step fails."""
    m = _char()
    row = lambda a, b: {"corner": "ss", "vdd": 1.0, "temp": -40.0, "t_settle_us": a, "t_settle_half_us": b}  # noqa: E731
    assert m.step_verdict([row(10.0, 10.49), row(8.0, 8.0)])["ok"]
    assert not m.step_verdict([row(10.0, 10.51), row(8.0, 8.0)])["ok"]
    assert m.step_verdict([row(10.0, 9.51)])["ok"] and not m.step_verdict([row(10.0, 9.49)])["ok"]
    assert not m.step_verdict([row(10.0, float("nan"))])["ok"]
    # one of several points without a figure with the halved step fails too, wherever it stands in the table
    for rows in ([row(10.0, 10.0), row(8.0, float("nan"))], [row(8.0, float("nan")), row(10.0, 10.0)]):
        assert not m.step_verdict(rows)["ok"]
    # one point moving a lot while the slowest holds still is reported, the figure is the row's
    v = m.step_verdict([row(10.0, 10.0), row(4.0, 6.0)])
    assert v["ok"] and v["worst_point_pct"] == 50.0


def test_startup_time_takes_the_slowest_of_three_benches():
    """startup_time: the slowest of the 10 us ramp grid, the brown-out and the 1 ms ramp; an error when a brown-out or
    slow-ramp point failed, when either has no figure, or when the step check failed."""
    m = _char()
    ramp = {"value": 12.0, "bench": "startup", "corner": "sf", "vdd": 1.3, "temp": -40.0}
    ok = lambda v: {"value": v, "failed": 0, "what": "x", "bench": "b"}  # noqa: E731
    step = {"ok": True, "value": 0.5}
    assert m.combine_time(ramp, ok(3.0), ok(2.0), step)["value"] == 12.0
    assert m.combine_time(ramp, ok(14.0), ok(2.0), step)["value"] == 14.0
    assert m.combine_time(ramp, ok(3.0), ok(15.0), step)["value"] == 15.0
    assert "error" in m.combine_time(ramp, {**ok(3.0), "failed": 1}, ok(2.0), step)
    assert "error" in m.combine_time(ramp, ok(3.0), {"value": float("nan"), "what": "bench failed"}, step)
    assert "error" in m.combine_time(ramp, ok(3.0), ok(2.0), {"ok": False, "value": 6.0})
    assert m.combine_time({"error": "x"}, ok(3.0), ok(2.0), step) == {"error": "x"}


def test_half_step_bench_is_the_ramp_bench():
    """The halved-step bench is the ramp bench's text with only the tran line's step halved."""
    m = _char()
    a, b = m.bench("startup"), m.bench("startup_half")
    assert b.name == "startup_half" and "tran 0.05u 250u uic" in b.measure
    assert b.measure.replace("tran 0.05u 250u uic", m.RAMP_TRAN) == a.measure
    with pytest.raises(ValueError):
        import dataclasses
        m.half_step(dataclasses.replace(a, measure=a.measure.replace(m.RAMP_TRAN, "tran 0.2u 250u uic")))


def test_slow_ramp_at_sf_cold_runs_and_its_miss_is_listed():
    """The 1 ms supply ramp at sf, 1.0 V, -40 C (the one point of the slow-ramp bench where the core has not started
    since the clocked core: it stays in the low-current region where A = B below the pnps' turn-on, Vref about
    0.14 V; blocks/core/README.md, "False high-current state").  The run must give its figures (a crash or a missing
    figure fails here); whether the core started is the design's verdict: a core that did not start stands in the
    unmet list (`dovetail.unmet.record`), one that started takes the note out."""
    from dovetail import unmet
    from dovetail.harness import run_grid
    m = _char()
    (p,) = run_grid(m.bench("startup_slow"), corners=("sf",), vdds=(1.0,), temps=(-40.0,), run="test_slow_sf",
                    progress=False, workers=1).points
    v = p.get("values") or {}
    assert all(np.isfinite(v.get(k, np.nan)) for k in ("vfin", "vdrift", "idd")), p
    why = m.started(v)
    note = unmet.RECORDED / "startup_slow_ramp_sf_cold.json"
    if why:
        unmet.record("startup_slow_ramp_sf_cold", "startup", "schematic", "1 ms supply ramp at sf, 1.0 V, -40 C",
                     why, "blocks/startup/characterize.py info_slow_ramp; blocks/core/README.md")
        assert note.is_file()
    else:
        note.unlink(missing_ok=True)
