"""The core's ac figures held against the operating point under them and against a second simulation.

The whole op under every ac figure (blocks/core/characterize.py ac_unphysical).  The ac bench (tb_core_ac.ctl) runs
its own op before the ac analyses; the check once read only Vref and V(A) in range.  It now also holds every node of
the circuit within the rails (the lowest and highest node voltage over every node, vmin_op and vmax_op, from sensing
sources over the node list of the bench's circuit, node_range_sources), the op the one under every figure (each ac
and noise analysis runs an op of its own; op_moved is how far any of them moved from the checked op), the loop
settled (the amplifier's input difference vid_op), the amplifier's DC gain (amp_gain_db, read at 0.01 Hz) and the
loop gain at the Tian probe's lowest frequency (loop_dc_db) in their ranges.  A point that fails any term makes
psrr_dc, psrr_1meg, noise_1k, pm_core, amp_gain and info_psrr_sweep errors naming the point and why, never figures.
  planted values (no ngspice): each term alone fails one point in the middle of the grid (a node past either rail,
  an analysis at another op, the loop not settled either way, the amplifier's gain low or negative, the loop gain
  below 0 dB, a figure not recorded); just inside every range the rows are figures;
  the node list: every node of the schematic's circuit at every level (the core's, the amplifier's, the start-up's,
  the Tian probe's node), ground left out, each read by the three sources; it is the list of nodes ngspice solves
  at the op (the op bench's state) but a kit device's inner nodes; planted, the list cut at the top level is not;
  the planted fault: R2 long (every strip of R2a and R2b, a copy of core.sch), the ac op started from the bench's op
  guess, as a grid point without a settled state starts.  With the chopped core, over the ac grid from the guess
  (the whole grid at 1.25x, its 1.3 V points at 1.15x and 1.35x), two points passed the old check (Vref and V(A) in
  range) with figures that are not the working point's, and both are run: at 1.15x fs, 1.3 V, -40 C, whose checked
  op is the working point but whose analyses each ran at an op of their own (82.6 V away; amp_gain 46.2 dB, loop
  gain -46.7 dB, PSRR 29.4 dB at DC and 23.4 dB at 1 MHz), and at 1.25x ss, 1.3 V, -40 C, whose loop is open and
  whose op runs far past the rails (V(B) - V(A) 319 mV, loop gain -179.8 dB, nodes at +-2e15 V; PSRR 22.9 and
  16.0 dB).  (The unchopped core's were fs, 1.3 V, 27 C and tt, 1.3 V, -40 C at 1.25x.)  The whole check makes each
  an error in every ac row, amp_gain and the PSRR sweep entry; a fresh op there (the op bench from the power-up
  state) is physical, and the ac bench from it passes the check with a PSRR at DC more than 10 dB from the guess's.

PSRR at 1 MHz against a transient (tt, 1.2 V, 27 C): the same deck as the ac figure's (the ac bench's circuit and op
start, the dc op's settled state) with a 1 mV, 1 MHz sine on VDD, started from its op; after 4 us of settling the
ripple of Vref and of VDD over 4 whole cycles (least squares: offset, slope, sine and cosine at 1 MHz); 20 log10 of
their amplitude ratio is held to psrr_1meg within 1 dB (measured: 21.84 against 21.86 dB).  Planted: Vref's ripple
read peak to peak (twice its amplitude) against VDD's amplitude is caught.
"""
import dataclasses
import math
import re
import shutil

import numpy as np
import pytest

from dovetail import ROOT, characterize
from dovetail.harness import run_grid, state_file

from test_worst_case import AC, AC_MID, CI, TEMPS, VDDS, amp_rows, grid, mc, verdict, where
from test_worst_case import amp, core  # noqa: F401 (the blocks' characterize.py as module fixtures)

AC_ROWS = ("psrr_dc", "psrr_1meg", "psrr_min_band", "noise_1k", "pm_core")




# ------------------------------------------------------------------------------- the whole-op check, planted values

MARGIN = 0.05           # V: tb_core_ac's nodes within -50 mV .. VDD + 50 mV (characterize.RAIL_MARGIN)

TERMS = {  # each term of the check alone, at AC_MID (VDD 1.2 V): (planted values, a word of the reason)
    "node below the ground rail": ({"vmin_op": -MARGIN - 0.01}, "past a rail"),
    "node above the supply rail": ({"vmax_op": 1.2 + MARGIN + 0.01}, "past a rail"),
    "amplifier gain low": ({"amp_gain_db": 39.0}, "amplifier DC gain"),
    "amplifier gain negative": ({"amp_gain_db": -58.6}, "amplifier DC gain"),
    "an analysis at another op": ({"op_moved": 1.1e-3}, "other ops"),
    "loop not settled, B above A": ({"vid_op": 1.2e-3}, "not settled"),
    "loop not settled, A above B": ({"vid_op": -1.2e-3}, "not settled"),
    "loop gain below 0 dB": ({"loop_dc_db": -3.0}, "loop gain"),
    "loop gain not recorded": ({"loop_dc_db": math.nan}, "loop gain"),
    "node range not recorded": ({"vmin_op": math.nan}, "past a rail"),
    "Vref out of range": ({"vref_op": 0.25}, "Vref"),
}


def ac_rows(core, plant=None):
    rows = {}
    core._ac_rows(grid(CI, VDDS, TEMPS, AC, plant=plant), rows)
    return rows


@pytest.mark.usefixtures("isolated_blocks")
@pytest.mark.parametrize("term", TERMS)
def test_each_term_alone_fails_the_point(core, amp, monkeypatch, term):
    """One point in the middle of the grid fails one term of the check: every ac row, amp_gain and the PSRR sweep
    entry are errors naming that point and the term; no figure is given."""
    bad, word = TERMS[term]
    p = {"corner": AC_MID[0], "vdd": AC_MID[1], "temp": AC_MID[2], "values": {**AC, **bad}}
    why = core.ac_unphysical(p)
    assert why and word in why, why
    rows = ac_rows(core, {AC_MID: bad})
    for r in AC_ROWS:
        v = verdict(r, rows[r])
        assert v.status == "ERROR" and "value" not in rows[r], (r, rows[r])
        assert "1 ac points at an unphysical operating point" in v.note and word in v.note, v.note
        assert where(rows[r]) == AC_MID
    e = amp_rows(amp, monkeypatch, ac={"plant": {AC_MID: bad}})["amp_gain"]
    assert verdict("amp_gain", e).status == "ERROR" and word in e["error"] and where(e) == AC_MID, e
    s = core.psrr_sweep(grid(CI, VDDS, TEMPS, {**AC, "psrr_min": -5.0, "f_psrr_min": 1e5}, plant={AC_MID: bad}),
                        blocks_dir="planted")
    assert math.isnan(s["value"]) and word in s["what"] and where(s) == AC_MID, s


@pytest.mark.usefixtures("isolated_blocks")
def test_clean_grid_and_range_edges_pass(core, amp, monkeypatch):
    """Every term just inside its range at every point (nodes 49 mV past each rail, the input difference 0.99 mV
    either way, the analyses' ops 0.99 mV from the checked op, the loop gain at 40 dB; the amplifier's gain at 40 dB
    on a point of its own): the rows are figures, the worst named."""
    edge = lambda c, v, t: {"vmin_op": -MARGIN + 1e-3, "vmax_op": v + MARGIN - 1e-3,     # noqa: E731
                            "vid_op": 0.99e-3 * (-1) ** TEMPS.index(t), "op_moved": 0.99e-3,
                            "amp_gain_db": 60.0 + CI.index(c),
                            "loop_dc_db": 40.0}
    g = grid(CI, VDDS, TEMPS, AC, fn=edge, plant={AC_MID: {"psrr_dc": 51.0}})
    assert all(core.ac_unphysical(p) is None for p in g.points)
    rows = {}
    core._ac_rows(g, rows)
    for r in AC_ROWS:
        assert verdict(r, rows[r]).status == "PASS", (r, rows[r])
    assert (where(rows["psrr_dc"]), rows["psrr_dc"]["value"]) == (AC_MID, 51.0)
    e = amp_rows(amp, monkeypatch, ac={"fn": edge})["amp_gain"]
    assert verdict("amp_gain", e).status == "PASS" and e["value"] == 60.0, e
    assert core.ac_unphysical({"vdd": 1.2, "values": {**AC, "amp_gain_db": 40.0}}) is None


# ------------------------------------------------------------------------------- the node list of the bench circuit

def top_level_only(core):
    """Deliberate test bug: the node list stops at the bench's top level (no node inside the core, the amplifier or
    the start-up)."""
    def nodes(text):
        return sorted({n for toks in core._logical_lines(text) if not toks[0].startswith(".")
                       and toks[0][0].lower() in "xvcr"
                       for n in core._element_nodes([t.lower() for t in toks], {})[0]} - set(core.GROUND))
    return nodes


def test_node_list_reaches_every_level(core):
    """The ac bench's circuit (schematic) as its deck holds it: the node list has the top level's nets, the core's,
    the amplifier's and the start-up's inner nodes and the Tian probe's node, no ground; the three sources read them.
    The top level holds the clock lines the bench holds in one phase and the start-up's EN output."""
    text = core.ac_bench().circuit_text("schematic")
    nodes = core.circuit_nodes(text.split("* the op's node range")[0])
    top = {"vref", "pg", "nb", "pb", "a", "b", "x", "gc", "vdd", "ch1n", "ch2n", "rt0n", "rt1n", "rt2n", "en"}
    assert top <= set(nodes) and not set(core.GROUND) & set(nodes)
    for inner in ("xdut.bq", "xdut.pg_tian", "xdut.dm0", "xdut.sm2", "xdut.xamp.cz", "xdut.xamp.d1", "xdut.xamp.g1",
                  "xsu.kx", "xsu.u15"):
        assert inner in nodes, inner
    assert len(nodes) > 100
    src = text.split("* the op's node range")[1]
    for name, fn in (("vmin", "min("), ("vmax", "max("), ("vsum", "v(")):
        assert re.search(rf"^Bdvt_{name} dvt_{name} 0 V={re.escape(fn)}", src, re.M), name
    for n in nodes:
        assert src.count(f"v({n})") == 3, n
    assert set(top_level_only(core)(text.split("* the op's node range")[0])) == top


# ------------------------------------------------------------------------------- the planted fault: R2 25 % long

# the ac grid's points where the fault's ac op from the guess passed the old check with figures that are not the
# working point's (found by running the whole ac grid from the guess with R2 1.15x, 1.25x and 1.35x long, at 16ad9f7:
# the second-order VREF filter and the re-sized compensation; no other point of the 135 passed the old check with
# figures the whole check refuses, save tt, 1.2 V, -40 C at 1.35x, whose PSRR lay within 1.7 dB of the fresh op's):
# (R2's factor, point, the term of the whole check that finds it first, a figure whose range term finds it too,
# whether the checked op itself is another op than the fresh one, the PSRR figures that differ from the fresh op's
# by more than 10 dB).  Before (the one-pole filter, the Miller MIM 62 um, and the xhigh_po copy without its field
# floor) the points were fs, 1.3 V, -40 C at 1.15x and a loop open past a rail at ss, 1.3 V, -40 C at 1.25x; neither
# repeats (each term of the whole check has its planted case in tests/test_crosscheck_ac.py's checks above).
R2_POINTS = {
    "analyses elsewhere": (1.15, ("ss", 1.2, 125.0), "other ops", "loop_dc_db", False, ("psrr_dc",)),
}


def plant_r2(blocks_dir, factor=1.25):
    """Deliberate test bug: every R2 strip (R2a and R2b) of a copy of the core's schematic made `factor` times
    longer."""
    sch = blocks_dir / "core" / "core.sch"
    text = sch.read_text()
    new, n = re.subn(r"(name=R2[a-z]?_\d+ L=)([\d.]+)", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:g}", text)
    assert n == 20, f"{n} R2 strips found in core.sch (R2a and R2b, 10 each)"
    sch.write_text(new)
    return n


def old_check(values) -> bool:
    """The check the ac points had before: Vref and V(A) in range, nothing else."""
    return 0.3 <= values["vref_op"] <= 0.7 and 0.3 <= values["va_op"] <= 1.0


@pytest.fixture(scope="module")
def r2_copy(tmp_path_factory):
    """r2_copy(factor): a copy of the blocks with every R2 strip `factor` times longer (one copy per factor)."""
    copies = {}

    def get(factor):
        if factor not in copies:
            copy = tmp_path_factory.mktemp(f"r2_fault_{factor:g}") / "blocks"
            shutil.copytree(ROOT / "blocks", copy)
            plant_r2(copy, factor)
            copies[factor] = copy
        return copies[factor]
    return get


@pytest.fixture(scope="module", params=R2_POINTS)
def r2_point(core, r2_copy, request):
    """R2 long (R2_POINTS' factor) at one of R2_POINTS: the ac bench's point started from the bench's op guess (as a
    grid point without a settled state starts); then a fresh op there: the power-up state, the op bench from it, and
    the ac bench from that op's state."""
    factor, at, word, also, moved, psrr = R2_POINTS[request.param]
    r2_copy = r2_copy(factor)
    c, v, t = at
    grid_at = {"corners": (c,), "vdds": (v,), "temps": (t,), "progress": False}
    guess = dataclasses.replace(core.ac_bench(r2_copy), nodeset=lambda cond: None)
    (g,) = run_grid(guess, run="test_crosscheck_ac_r2_guess", **grid_at).points
    start = min(core.POWERUP_TEMPS, key=lambda x: abs(x - t))
    run_grid(core.powerup_bench(r2_copy, states=True), run="test_crosscheck_ac_r2_powerup",
             **{**grid_at, "temps": (start,)})
    (op,) = run_grid(core.op_bench(r2_copy, states=True), run="test_crosscheck_ac_r2_op", **grid_at).points
    (a,) = run_grid(core.ac_bench(r2_copy), run="test_crosscheck_ac_r2_ac", **grid_at).points
    return {"at": at, "word": word, "also": also, "moved": moved, "psrr": psrr, "guess": g, "op": op, "ac": a}


@pytest.mark.usefixtures("isolated_blocks")
def test_r2_fault_point_is_an_error(core, amp, monkeypatch, r2_point):
    """The fault's ac op from the guess passes the old check, and its PSRR would have been figures; the whole check
    finds it unphysical (the analyses at other ops, or the loop open; a figure's range finds it too), so every
    ac row, amp_gain and the PSRR sweep entry are errors naming the point, the other points of the grid clean."""
    g, at = r2_point["guess"], r2_point["at"]
    assert old_check(g["values"]), g["values"]
    why = core.ac_unphysical(g)
    assert why and r2_point["word"] in why, (why, g["values"])
    key = r2_point["also"]
    assert g["values"][key] < {"amp_gain_db": core.AMP_GAIN_DB, "loop_dc_db": core.LOOP_GAIN_DB}[key][0], g["values"]
    plant = {at: g["values"]}
    corners = core.ALL_CORNERS           # the grid the point lies on: every corner (the fault's points are fs and ss)
    rows = {}
    core._ac_rows(grid(corners, VDDS, TEMPS, AC, plant=plant), rows)
    for r in AC_ROWS:
        v = verdict(r, rows[r])
        assert v.status == "ERROR" and "value" not in rows[r] and where(rows[r]) == at, (r, rows[r])
        assert r2_point["word"] in v.note, v.note
    g_all = grid(corners, VDDS, TEMPS, AC, plant=plant)
    monkeypatch.setattr(amp.core, "ac_grid", lambda corners, view="schematic", blocks_dir=None: g_all)
    monkeypatch.setattr(amp, "alone", lambda corners, view="schematic", blocks_dir=None: {})
    monkeypatch.setattr(amp.core, "spread_mc", lambda c, n, seed0, view="schematic", blocks_dir=None:
                        mc(c, 1.2, 27.0, lambda k: {"vref": 0.5, "idd": 5e-6, "vid": 0.0}, n=n, seed0=seed0))
    e = amp.measure({"mc": 40, "seed0": 1, "ci": False})["amp_gain"]
    assert verdict("amp_gain", e).status == "ERROR" and where(e) == at, e
    s = core.psrr_sweep(grid(corners, VDDS, TEMPS, {**AC, "psrr_min": -5.0, "f_psrr_min": 1e5}, plant=plant),
                        blocks_dir="planted")
    assert math.isnan(s["value"]) and where(s) == at, s


def test_r2_fault_fresh_op_is_another_point(core, r2_point):
    """A fresh op at the same point (the op bench from the power-up state) is physical; the ac bench from its state
    passes the whole check with every analysis at that op, and its PSRR differs from the guess's by more than 10 dB
    at DC: the guess's figures were not the working point's.  Where the guess's own op was another op (a point
    marked `moved`), its Vref lies more than 50 mV off the fresh one; where only the analyses went elsewhere (the
    point in R2_POINTS now), the guess's op is the fresh op and its analyses ran more than 0.1 V away from it."""
    g, op, a = (r2_point[k]["values"] for k in ("guess", "op", "ac"))
    assert core.physical(op) is None, op
    assert core.ac_unphysical(r2_point["ac"]) is None, a
    assert abs(a["vref_op"] - op["vref"]) < 1e-4 and a["op_moved"] < 1e-6, a
    assert "psrr_dc" in r2_point["psrr"]
    for k in r2_point["psrr"]:
        assert abs(a[k] - g[k]) > 10.0, (k, a[k], g[k])
    if r2_point["moved"]:
        assert abs(op["vref"] - g["vref_op"]) > 0.05, (op["vref"], g["vref_op"])
    else:
        assert abs(op["vref"] - g["vref_op"]) < 1e-3 and g["op_moved"] > 0.1, (op["vref"], g)


# ------------------------------------------------------------------------------- PSRR at 1 MHz against a transient

PSRR_AT = ("tt", 1.2, 27.0)
F_RIPPLE = 1e6          # Hz: psrr_1meg's frequency
RIPPLE = 1e-3           # V: the sine's amplitude on VDD (small signal: Vref's ripple is about 80 uV)
SETTLE = 4e-6           # s: from the op, before the ripple is read (the start's transient, a slow swing of about
                        # 0.25 mV, dies out over the first 4 us: read from 1 us the figure is 0.5 dB off)
CYCLES = 4              # whole cycles read after SETTLE
STEP = 4e-9             # s: the transient's largest step (250 per cycle)
TOL_DB = 1.0            # dB: the transient's PSRR against psrr_1meg at the same point
VDD_LINE = "pwl(0 0 10u 1.2)"      # tb_core_ac.spice's VDD waveform (a power-up ramp the ac bench never runs)


def ripple(t, y, f=F_RIPPLE, t0=None, cycles=None):
    """The amplitude of y's component at f over `cycles` whole cycles (CYCLES) from t0 (SETTLE): least squares on a
    uniform resampling (200 per cycle) with an offset and a slope beside the sine and cosine (a slow drift left from
    the start)."""
    t0, cycles = SETTLE if t0 is None else t0, CYCLES if cycles is None else cycles
    tu = t0 + np.arange(cycles * 200) / (200 * f)
    assert tu[-1] <= t[-1], "the transient stops before the cycles read"
    yu = np.interp(tu, t, y)
    a = np.column_stack([np.ones_like(tu), tu - tu.mean(), np.sin(2 * np.pi * f * tu), np.cos(2 * np.pi * f * tu)])
    c, *_ = np.linalg.lstsq(a, yu, rcond=None)
    return math.hypot(c[2], c[3])


def ripple_peak_to_peak(t, y, f=F_RIPPLE):
    """Deliberate test bug: the ripple read peak to peak over the same cycles (twice the amplitude of a sine)."""
    t0, cycles = SETTLE, CYCLES
    keep = (t >= t0) & (t <= t0 + cycles / f)
    return float(np.max(y[keep]) - np.min(y[keep]))


def ripple_bench(ac, vdd, f=F_RIPPLE, kept=None):
    """The ac bench's deck (the same circuit, the same op start) with a sine of RIPPLE at f on VDD around its dc value,
    run as a transient from its op (no uic: ngspice solves the op first, from the bench's start state); the waves of
    Vref and VDD go to `kept`, their amplitudes at f to the point's values."""
    circuit = ac.circuit
    stop = SETTLE + CYCLES / f

    def text(view):
        t = circuit(view)
        assert t.count(VDD_LINE) == 1, "tb_core_ac.spice's VDD line changed"
        return t.replace(VDD_LINE, f"sin({vdd:g} {RIPPLE:g} {f:g})")

    def post(cond, w):
        if kept is not None:
            kept.update(w)
        return {"a_vref": ripple(*w["vr"], f), "a_vdd": ripple(*w["vs"], f)}
    measure = f"option reltol=1e-5\ntran {STEP:g} {stop:g} 0 {STEP:g}\nkeep vref_t0 = v(vref)[0]\n"
    return dataclasses.replace(ac, circuit=text, measure=measure, outputs=("vref_t0",),
                               waves={"vr": "v(vref)", "vs": "v(vdd)"}, post=post, max_points=int(3 * stop / STEP))


@pytest.fixture(scope="module")
def psrr_point(core):
    """At PSRR_AT: the power-up state (27 C), the op bench's op from it (its state is the ac bench's start), the ac
    bench's point and the ripple transient from the same start."""
    c, v, t = PSRR_AT
    at = {"corners": (c,), "vdds": (v,), "temps": (t,), "progress": False}
    run_grid(core.powerup_bench(states=True), run="test_crosscheck_ac_powerup", **at)
    (op,) = run_grid(core.op_bench(states=True), run="test_crosscheck_ac_op", **at).points
    assert core.physical(op["values"]) is None, op
    ac = core.ac_bench()
    (a,) = run_grid(ac, run="test_crosscheck_ac_ac", **at).points
    kept = {}
    (tr,) = run_grid(ripple_bench(ac, v, kept=kept), run="test_crosscheck_ac_ripple", **at).points
    return {"ac": a["values"], "tran": tr["values"], "waves": kept}


def psrr_tran_db(vals) -> float:
    return 20 * math.log10(vals["a_vdd"] / vals["a_vref"])


def test_psrr_1meg_is_the_transients(core, psrr_point):
    """The ac point is a figure (its op whole); the transient starts at that op (Vref the same at t = 0), VDD's
    ripple is the sine put on it, and 20 log10 of the ripples' ratio is psrr_1meg within 1 dB."""
    a, tr = psrr_point["ac"], psrr_point["tran"]
    assert core.ac_unphysical({"vdd": PSRR_AT[1], "values": a}) is None, a
    assert abs(tr["vref_t0"] - a["vref_op"]) < 1e-4, (tr, a["vref_op"])
    assert tr["a_vdd"] == pytest.approx(RIPPLE, rel=1e-3)
    assert abs(psrr_tran_db(tr) - a["psrr_1meg"]) < TOL_DB, (psrr_tran_db(tr), a["psrr_1meg"])


def test_peak_to_peak_reading_is_caught(psrr_point):
    """Planted: Vref's ripple read peak to peak against VDD's amplitude: 6 dB off, the comparison fails."""
    w, a = psrr_point["waves"], psrr_point["ac"]
    wrong = 20 * math.log10(ripple(*w["vs"]) / ripple_peak_to_peak(*w["vr"]))
    assert abs(wrong - a["psrr_1meg"]) > TOL_DB, (wrong, a["psrr_1meg"])


def kit_inner(node: str) -> bool:
    """A node inside a kit device's own subcircuit (the xhigh_po strip's inner instance x0, e.g. xdut.xr1a_1.x0.t2)."""
    return "x0" in node.split(".")


@pytest.mark.parametrize("nodes", ["circuit_nodes", "top level only"])
def test_node_list_is_the_ops_own(core, psrr_point, nodes):
    """The node list the sensing sources read is every node ngspice solves at the op (the op bench's state at
    PSRR_AT, written from its op) but a kit device's inner nodes; planted, the list cut at the top level is not."""
    c, v, t = PSRR_AT
    f = state_file(core._states(None, "dc"), {"view": "schematic", "corner": c, "vdd": v, "temp": t})
    solved = {n for n in re.findall(r"^\+ v\(([^)]+)\)=", f.read_text(), re.M) if not kit_inner(n)}
    text = core.ac_bench().circuit_text("schematic").split("* the op's node range")[0]
    got = set(core.circuit_nodes(text) if nodes == "circuit_nodes" else top_level_only(core)(text))
    assert len(solved) > 100
    assert (got == solved) == (nodes == "circuit_nodes"), sorted(solved ^ got)[:10]
