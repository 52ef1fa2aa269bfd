"""The clock cell's extracted view (blocks/clk/characterize.py measure_extracted): its line timing entries and the
core clocked by the extracted cell, beside the schematic ones in the block's report; the worst of each entry is the
right end (min or max) whatever order the points come in; a missing or cut extracted netlist makes every extracted
figure an error, never a figure and never a silent skip.

Planted line timings and clocked runs stand in for ngspice where the figures are judged; the error cases run the
real benches (each fails when ngspice loads the netlist, or before it starts)."""
import math
import shutil

import pytest

from dovetail import ROOT, characterize, spec
from dovetail import blockbench as bb

pytestmark = pytest.mark.usefixtures("isolated_blocks")    # tests/conftest.py

CI = {"mc": 40, "full": False, "ci": True, "seed0": 1}
FULL = {"mc": 40, "full": True, "ci": False, "seed0": 1}


def _clk():
    return characterize._load_block("clk")


def _timing(t_step=650e-9, dead=5e-9, brk=0.2e-9, edge=1.1e-9, idd=0.66e-6):
    return {"t_step": t_step, "dead": dead, "brk": brk, "edge": edge, "idd": idd, "rt_rise": 0.7e-9,
            "rt_fall": edge, "ch_rise": 0.9e-9, "ch_fall": 0.9e-9}


def _run(corner, vdd, temp, ripple, t_settle):
    return {"corner": corner, "vdd": vdd, "temp": temp, "view": "schematic",
            "values": {"ripple": ripple, "t_settle": t_settle, "vavg": 0.5, "idd": 5e-6, "f_step": 1.5e6}}


# ------------------------------------------------------------------------------------- side by side in the report

@pytest.mark.parametrize("mode", ["full", "ci"])
def test_extracted_rows_beside_schematic(monkeypatch, mode):
    """`characterize --block clk` (`--full`, `--ci`) with an extracted netlist measures both views; the report sets
    every extracted information entry beside the schematic one (the core clocked by the cell, full form only: its
    schematic-clock figure measured in the same run), with the figures of each view and the point where each was
    taken."""
    mode = FULL if mode == "full" else CI
    clk = _clk()
    planted = {"schematic": _timing(), "extracted": _timing(t_step=700e-9, dead=4e-9, brk=0.5e-9, edge=1.5e-9,
                                                            idd=0.71e-6)}
    monkeypatch.setattr(clk, "line_timing", lambda c, v, t, view="schematic", blocks_dir=None: planted[view])
    monkeypatch.setattr(clk, "core_runs", lambda mode, clk_views=("schematic", "extracted"), blocks_dir=None: {
        "schematic": [_run("sf", 1.0, -40.0, 1.1e-3, 150e-6), _run("tt", 1.2, 27.0, 0.4e-3, 60e-6)],
        "extracted": [_run("sf", 1.0, -40.0, 1.3e-3, 155e-6), _run("tt", 1.2, 27.0, 0.5e-3, 61e-6)]})
    monkeypatch.setattr(characterize, "_load_block", lambda b: clk)
    monkeypatch.setattr(characterize, "has_layout", lambda b: b == "clk")
    net = characterize.extracted_netlist("clk")
    if not net.is_file():           # the stand-in's place; a real extraction there is left as it is
        net.parent.mkdir(parents=True, exist_ok=True)
        net.write_text("* planted: never simulated here\n")
        created = True
    else:
        created = False
    try:
        _, errors = characterize.run(mode, ("clk",), signoff=False)
        assert errors == []
        assert characterize.VIEWS_RUN["clk"] == {"schematic": "run", "extracted": "extraction left in build/"}
        xrows = spec.load_measured("clk", view="extracted")
        assert set(xrows) == set(clk.TIMING_KEYS) | set(clk.CORE_KEYS)
        assert all(math.isfinite(xrows[k]["value"]) for k in clk.TIMING_KEYS), xrows
        for k in clk.CORE_KEYS:         # the short form says the clocked core is not run; the full form measures it
            assert math.isfinite(xrows[k]["value"]) == mode["full"], xrows[k]
        text = (characterize.report_dir("clk") / "report.md").read_text()
    finally:
        if created:
            net.unlink()
    assert "Extracted view: " + clk.EXTRACTED_NOTE in text
    table = text.split("| entry | schematic | at | extracted | at |", 1)[1].split("\n\n", 1)[0]
    lines = {line.split(" | ")[0].lstrip("| "): line for line in table.splitlines()[2:]}
    want = {"the shortest chop dead time": ("5 ns", "4 ns"), "the longest rotation break": ("0.2 ns", "0.5 ns"),
            "the slowest 10-90 % fall": ("1.1 ns", "1.5 ns"), "the cell's average supply current": ("0.66 uA", "0.71 uA"),
            "step frequency": ("1.538 .. 1.538 MHz", "1.429 .. 1.429 MHz"),
            "Vref ripple peak to peak": ("1.1 mV", "1.3 mV"), "settling of Vref": ("150 us", "155 us")}
    if not mode["full"]:
        want = {k: v for k, v in want.items() if k not in ("Vref ripple peak to peak", "settling of Vref")}
        for k in ("the core clocked by the cell (the ripple", "the core clocked by the cell (the settling"):
            (line,) = [v for w, v in lines.items() if w.startswith(k)]
            assert "full form only" in line and "| - | - | no figure |" in line, line
    for what, (s, x) in want.items():
        (line,) = [v for k, v in lines.items() if k.startswith(what)]
        cells = [c.strip() for c in line.strip("|").split("|")]
        assert cells[1] == s and cells[3] == x, line
        assert "points" in cells[2] and "points" in cells[4], line
    # the schematic column holds the schematic view's points (short form: 7), the extracted one its own (3); the
    # full form: the same 15 in both
    dead = lines["the shortest chop dead time (both CH lines high), VDD/2"]
    assert all(f"({n} points)" in dead for n in ((15,) if mode["full"] else (7, 3))), dead
    # the clocked core per point, both clocks (full form)
    assert ("info_clk_core_ripple, per point:" in text and "| sf | 1 | -40 | 1.1 | 1.3 |" in text) == mode["full"]


# ------------------------------------------------------------------------------------- the worst end of each entry

@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_timing_worst_ends(order):
    """Two points with unequal figures, in both orders: the highest and lowest step frequency, the shortest dead time,
    the longest break, the slowest edge and the largest current each come from the right point."""
    clk = _clk()
    a = ({"corner": "ss", "vdd": 1.0, "temp": -40.0, "view": "extracted"},
         _timing(t_step=900e-9, dead=9e-9, brk=-1e-9, edge=3e-9, idd=0.4e-6))
    b = ({"corner": "ff", "vdd": 1.3, "temp": 125.0, "view": "extracted"},
         _timing(t_step=500e-9, dead=2e-9, brk=0.4e-9, edge=1e-9, idd=1.2e-6))
    got = [a, b] if order == "as given" else [b, a]
    e = clk.timing_entries(got, "extracted")
    f = e["info_clk_f_step"]
    assert f["value"] == pytest.approx(2.0) and f["corner"] == "ff"
    assert f["low"] == pytest.approx(1e-6 / 900e-9) and f["low_at"]["corner"] == "ss"
    assert e["info_clk_dead"]["value"] == pytest.approx(2.0) and e["info_clk_dead"]["corner"] == "ff"
    assert e["info_clk_break"]["value"] == pytest.approx(0.4) and e["info_clk_break"]["corner"] == "ff"
    assert e["info_clk_edge"]["value"] == pytest.approx(3.0) and e["info_clk_edge"]["corner"] == "ss"
    assert e["info_clk_current"]["value"] == pytest.approx(1.2) and e["info_clk_current"]["corner"] == "ff"


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_clocked_core_worst_ends(order):
    """The core clocked by the cell: the largest ripple and the longest settling, of the extracted clock's runs and
    (beside them) of the schematic clock's, each from its own point, whatever order the runs come in."""
    clk = _clk()
    sch = [_run("sf", 1.0, -40.0, 2.0e-3, 100e-6), _run("tt", 1.2, 27.0, 0.5e-3, 180e-6)]
    ext = [_run("sf", 1.0, -40.0, 0.7e-3, 190e-6), _run("tt", 1.2, 27.0, 0.9e-3, 90e-6)]
    if order == "reversed":
        sch, ext = sch[::-1], ext[::-1]
    e = clk.core_entries({"schematic": sch, "extracted": ext}, "extracted")
    r, s = e["info_clk_core_ripple"], e["info_clk_core_startup"]
    assert (r["value"], r["corner"]) == (pytest.approx(0.9), "tt")
    assert (r["schematic"]["value"], r["schematic"]["corner"]) == (pytest.approx(2.0), "sf")
    assert (s["value"], s["corner"]) == (pytest.approx(190.0), "sf")
    assert (s["schematic"]["value"], s["schematic"]["corner"]) == (pytest.approx(180.0), "tt")
    assert r["clk_view"] == "extracted" and r["view"] == "schematic"
    assert sorted((row["corner"], round(row["mV (clock schematic)"], 6), round(row["mV (clock extracted)"], 6))
                  for row in r["table"]) == [("sf", 2.0, 0.7), ("tt", 0.5, 0.9)]


def test_clocked_core_failed_run_is_an_error():
    """A clocked run without figures (either clock) makes both entries errors naming the run, never a figure."""
    clk = _clk()
    sch = [_run("sf", 1.0, -40.0, 1e-3, 100e-6), _run("tt", 1.2, 27.0, 0.5e-3, 60e-6)]
    ext = [_run("sf", 1.0, -40.0, 1e-3, 100e-6),
           {"corner": "tt", "vdd": 1.2, "temp": 27.0, "error": "ngspice stopped"}]
    for runs in ({"schematic": sch, "extracted": ext}, {"schematic": ext, "extracted": sch}, {"schematic": sch}):
        e = clk.core_entries(runs, "extracted")
        for k in clk.CORE_KEYS:
            assert "error" in e[k] and not math.isfinite(e[k]["value"]), (runs, e[k])


# ------------------------------------------------------------------------------------- no netlist, a cut netlist

def _blocks_copy(tmp_path):
    bd = tmp_path / "blocks"
    shutil.copytree(ROOT / "blocks", bd, ignore=shutil.ignore_patterns("*.png", "report.*"))
    return bd


def _plant_schematic_clock(clk, bd):
    """The schematic clock's clocked runs planted in the bench memo (they run minutes and are not in question here):
    only the extracted clock's runs go to ngspice."""
    core = clk._core_module(bd)
    for p, rip in ((core.CLKCELL_POINT, 1e-3), (core.CLKCELL_TYP, 0.5e-3)):
        bb.MEMO[("core_clkcell", p[0], p[1], p[2], "schematic", "schematic", str(bd))] = \
            {**_run(*p, rip, 100e-6), "bench": "core_clkcell", "clk_view": "schematic"}


@pytest.mark.parametrize("damage", ["missing", "cut"])
def test_damaged_extracted_netlist_is_an_error(tmp_path, damage):
    """No extracted netlist, or one cut short (the wrapper's .subckt clk and part of the cell lost), makes every
    extracted entry of measure_extracted an error naming the point, and the report says ERROR for each."""
    bd = _blocks_copy(tmp_path)
    clk = _clk()
    if damage == "cut":
        from dovetail import flow, netlist
        text = netlist.block_netlist("clk", lvs=True, blocks_dir=bd).read_text()
        full = flow.wrap_extracted(text, "clk", flow.subckt_ports(text, "clk"), "clk__rc")
        (bd / "clk" / "extracted").mkdir()
        (bd / "clk" / "extracted" / "clk.spice").write_text(full[:len(full) // 2])
    _plant_schematic_clock(clk, bd)
    rows = clk.measure_extracted(FULL, blocks_dir=bd)
    assert set(rows) == set(clk.TIMING_KEYS) | set(clk.CORE_KEYS)
    for k, e in rows.items():
        assert "error" in e and not math.isfinite(e["value"]), (k, e)
        assert e.get("corner"), (k, e)
    if damage == "missing":
        assert "no extracted netlist" in rows["info_clk_dead"]["error"]
        assert "no extracted netlist" in rows["info_clk_core_ripple"]["error"]
    data = {"block": "clk", "run": {"command": "test", "commit": "-", "date": "-", "mode": FULL, "views": {},
                                    "seconds": 0},
            "views": {"schematic": {}, "extracted": rows}, "extracted_note": clk.EXTRACTED_NOTE}
    text = characterize.render_report(data)
    table = text.split("| entry | schematic | at | extracted | at |", 1)[1].split("\n\n", 1)[0]
    body = table.splitlines()[2:]
    assert len(body) == len(rows) and all("| ERROR: " in line for line in body), table


def test_missing_netlist_fails_the_run(monkeypatch, tmp_path):
    """An extracted view asked for with no extracted netlist is an error of the run (non-zero exit), not a skip."""
    clk = _clk()
    monkeypatch.setattr(clk, "measure", lambda mode, view="schematic", blocks_dir=None: {})
    monkeypatch.setattr(characterize, "_load_block", lambda b: clk)
    monkeypatch.setattr(characterize, "has_layout", lambda b: b == "clk")
    monkeypatch.setattr(characterize, "extracted_netlist", lambda b: tmp_path / "none.spice")
    _, errors = characterize.run(CI, ("clk",), signoff=False)
    assert any("no extracted netlist" in e for e in errors), errors
    assert characterize.VIEWS_RUN["clk"]["extracted"].startswith("not run")


# ------------------------------------------------------------------------------------- which netlists the bench joins

def test_clocked_core_joins_the_extracted_clock(tmp_path):
    """tb_core_clkcell with the clock cell's extracted view includes the cell's extracted netlist (whose edges couple
    through its parasitics) while the core and the start-up stay at their schematics; with the
    schematic clock, all three are schematics."""
    import re
    from dovetail.netlist import block_netlist
    bd = _blocks_copy(tmp_path)
    (bd / "clk" / "extracted").mkdir()
    ext = bd / "clk" / "extracted" / "clk.spice"
    ext.write_text("* planted: never simulated here\n")
    core = _clk()._core_module(bd)
    sch = {b: str(block_netlist(b, lvs=True, blocks_dir=bd)) for b in ("core", "startup", "clk")}
    for clk_view, want, tran in (("extracted", {sch["core"], sch["startup"], str(ext)}, core.CLKCELL_TRAN_EXTRACTED),
                                 ("schematic", set(sch.values()), core.CLKCELL_TRAN)):
        b = core.clkcell_bench(bd, clk_view)
        assert set(re.findall(r"^\.include (\S+)", b.circuit_text("schematic"), re.M)) == want, clk_view
        # the slower extracted clock runs longer, so that the periods the figures read fit in
        assert [l for l in b.measure.splitlines() if l.startswith("tran ")] == [tran], clk_view


def test_joined_view_of_a_block_the_bench_does_not_join():
    """A joined view named for a block the bench does not include is an error, not ignored."""
    from dovetail.sim import SimError
    with pytest.raises(SimError, match="does not name"):
        bb.join_duts(".include {DUT:core}\n", "schematic", joined={"clk": "extracted"})


# ------------------------------------------------------------------------------------- the latch node Q

def test_has_node():
    clk = _clk()
    text = "* q\nX1 a Q b c sky130_fd_pr__nfet_01v8 w=1 l=q\nC1 qb 0 1f\n.ends q\n"
    assert clk.has_node(text, "q") and clk.has_node(text.replace("X1 a Q", "X1 a\n+ Q"), "q")
    assert not clk.has_node(text.replace(" Q ", " Q.n1 "), "q")        # a split node's part is not the node


@pytest.mark.parametrize("case", ["labelled", "unlabelled", "missing"])
def test_q_wave_follows_the_extraction(tmp_path, case):
    """The extracted bench reads Q where the extracted cell has a node Q; without one it reads no Q (the hold check
    on the lines alone, said by info_clk_hold); with no netlist it asks for Q (the run fails on the netlist)."""
    clk = _clk()
    bd = tmp_path / "blocks"
    (bd / "clk" / "extracted").mkdir(parents=True)
    node = {"labelled": "Q", "unlabelled": "a_10_20#"}[case] if case != "missing" else None
    if node:
        (bd / "clk" / "extracted" / "clk.spice").write_text(
            f".subckt clk__rc VDD VSS\nX0 {node} VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends clk__rc\n"
            ".subckt clk VDD VSS\nXext VDD VSS clk__rc\n.ends clk\n")
    want = {} if case == "unlabelled" else {"q": clk.Q_NODE["extracted"]}
    assert clk.q_wave("extracted", bd) == want
    assert clk.q_wave("schematic", bd) == {"q": clk.Q_NODE["schematic"]}


def test_hold_entry_says_what_it_read():
    clk = _clk()
    p = [({"corner": c, "vdd": 1.2, "temp": 27.0, "view": "extracted"}, _timing()) for c in ("tt", "ss")]
    e = clk.hold_entry(p)
    assert e["value"] == 2 and e["q_read"] == 2 and "the latch node Q still" in e["what"]
    p[1][1]["hold_q"] = 0.0
    e = clk.hold_entry(p)
    assert e["q_read"] == 1 and "lines alone at 1 of 2 points" in e["what"] and e["corner"] == "ss"


def test_extracted_bench_runs_longer():
    """The extracted cell's bench runs TRAN_EXTRACTED (60 us: its slower clock still gives the steps the analysis
    reads), the schematic's the bench file's 50 us; the step check halves the steps of either."""
    clk = _clk()
    def tran(**kw):
        return [l for l in clk.bench(**kw).measure.splitlines() if l.startswith("tran ")]
    assert tran() == [clk.TRAN] and tran(view="extracted") == [clk.TRAN_EXTRACTED]
    assert tran(half_step=True) == ["tran 1n 50u 0 2n uic"]
    assert tran(view="extracted", half_step=True) == ["tran 1n 60u 0 2n uic"]
