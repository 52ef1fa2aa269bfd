"""The benches' conditions held against spec/spec.toml (no ngspice).

What the characterisation runs (blocks/{core,amp,startup}/characterize.py, driven by dovetail/characterize.py
from the Makefile's targets and by the sign-off flow, dovetail/flow.py) is recorded: every grid (bench,
corners, supplies, temperatures, view) and every Monte Carlo (bench, corner, supply, temperature, samples,
first seed) a block's measure() asks the harness for, with the harness replaced by a recorder that returns
planted, passing figures.  The record must equal the list derived from the table: the [meta] corners,
supplies, temperatures, sample counts and seed, and the conditions the rows name (the MC yield point, the
spread and offset points, the noise row's points, the ramp, the clocked spot check's points and samples of vref_ripple with the clock cell's timing runs at them), and the start-up's step check: the ramp bench with
its maximum step halved, run alone at each of the three slowest points of the ramp grid (the recorder plants a
settling time that differs from point to point, so that the slowest are definite points of the grid).  The short
form (CI, `--ci`) is tt and the two process extremes, ss and ff.  A list changed anywhere, in the code or in the table, fails: planted changes
on both sides prove the comparison can fail.  The limits the benches carry inside (the core MC yield's
current and Vref band, the amplifier bench's 60 dB, the start-up's ramp and 1 % band) are held against the
rows' limits and conditions; the table's own limits are pinned by value in tests/test_spec.py.
Extraction: the flow extracts with the kit's one (nominal) RC style: no corner is selected.
"""
import inspect
import re
import threading
from types import SimpleNamespace

import pytest

from dovetail import ROOT, characterize, flow, harness, kit, spec
from dovetail import blockbench as bb

SHORT = ("tt", "ss", "ff")          # the short form: tt and the two process extremes
SHORT_CLK_MC = ("tt",)              # ... where it runs the clocked spot check's mismatch samples
SWEEP = "sweep"                     # a fine temperature sweep through every table temperature, same extremes


def _cond(rows: dict, row_id: str, pattern: str, field: str = "condition") -> tuple:
    text = getattr(rows[row_id], field)
    m = re.search(pattern, text)
    assert m, f"the {field} of {row_id} no longer reads as expected: {text!r}"
    return m.groups()


def table_conditions(meta: dict, rows: list) -> SimpleNamespace:
    """What the table asks of the benches: [meta] and the conditions its rows name."""
    rows = {r.id: r for r in rows}
    vdd, temps = tuple(float(v) for v in meta["vdd"]), tuple(float(t) for t in meta["temps"])
    y = _cond(rows, "mc_yield", r"VDD ([\d.]+) V, (\w+), (-?\d+) C, fixed seeds \((\d+) in CI, (\d+) in make mc\)")
    s = _cond(rows, "vref_spread_3s", r"mismatch MC at each corner, (-?\d+) C, VDD ([\d.]+) V")
    o = _cond(rows, "amp_offset_3s", r"mismatch MC, (\w+), (-?\d+) C, VDD ([\d.]+) V")
    n = _cond(rows, "noise_1k", r"at (-?\d+) C and (-?\d+) C, VDD ([\d.]+) V")
    k = _cond(rows, "vref_ripple", r"every corner: without mismatch at VDD ([\d.]+) V, (-?\d+) C \(the slowest clock\) "
                                   r"and ([\d.]+) V, (-?\d+) C \(the fastest\), and mismatch samples \(seeds (\d+)\.\.(\d+), "
                                   r"the spread Monte Carlo's\) at ([\d.]+) V, (-?\d+) C")
    return SimpleNamespace(
        corners=tuple(meta["corners"]), vdd=vdd, temps=temps, extremes=((min(vdd), max(vdd)), (min(temps), max(temps))),
        mc_ci=meta["mc_samples_ci"], mc_full=meta["mc_samples_full"], seed0=meta["mc_seed0"],
        yield_={"vdd": float(y[0]), "corner": y[1], "temp": float(y[2]), "ci": int(y[3]), "full": int(y[4])},
        spread={"temp": float(s[0]), "vdd": float(s[1])},
        offset={"corner": o[0], "temp": float(o[1]), "vdd": float(o[2])},
        noise={"temps": (float(n[0]), float(n[1])), "vdd": float(n[2])},
        clk={"points": ((float(k[0]), float(k[1])), (float(k[2]), float(k[3]))), "seed0": int(k[4]),
             "samples": int(k[5]) - int(k[4]) + 1, "mc": (float(k[6]), float(k[7]))},
        ramp_us=float(_cond(rows, "startup_time", r"end of a (\d+) us 0-to-VDD ramp")[0]),
        band_pct=float(_cond(rows, "startup_time", r"within (\d+) % of final", "parameter")[0]),
        limits={r.id: (r.lo, r.hi) for r in rows.values()})


C = table_conditions(*spec.load())


# --------------------------------------------------------------------------------------- the recorder

FIGURES = {  # planted figures, inside every limit and physical check (the values matter only for running)
    "vref": 0.5, "idd": 5e-6, "va": 0.6, "vb": 0.6, "vpg": 0.5, "vid": 0.0, "vdrift": 0.0, "idrift": 0.0,
    "psrr_dc": 70.0, "psrr_1meg": 30.0, "amp_gain_db": 80.0, "amp_gain_droop_db": 0.01, "vref_op": 0.5, "va_op": 0.6,
    "vmin_op": 0.0, "vmax_op": 1.0, "vid_op": 0.0, "op_moved": 0.0,
    "noise_1k": 0.5, "pm": 65.0, "ugf": 1e6, "loop_dc_db": 80.0, "psrr_min": 10.0, "f_psrr_min": 3e4,
    "vfin": 0.5, "vbefore": 0.5, "ioff": 1e-9, "t_settle": 5.0, "vmax": 0.52, "t_release": 3.0, "ik_peak": 2e-6,
    "pg_min": 0.3, "pb_min": 0.3, "pg_fin": 0.5, "pb_fin": 0.5,
    "ripple": 1e-4, "vavg": 0.5, "f_step": 1.5e6,                                   # the clocked core (tb_core_clk)
    "bad": 0.0, "hold_ok": 1.0, "dead_ns": 5.0, "ovl_ns": -5.0, "edge_ns": 2.0, "idd_ua": 1.0,   # the clock cell
    "rt_rise_ns": 2.0, "rt_fall_ns": 2.0, "ch_rise_ns": 2.0, "ch_fall_ns": 2.0,
    "vos_sys": 1e-4, "gain_db": 80.0, "gbw": 1e6, "cm_lo": 0.3, "cm_hi": 0.9, "out_lo": 0.1, "out_hi": 1.0,
}


CORNER_SLOWNESS = {"ss": 4, "sf": 3, "tt": 2, "fs": 1, "ff": 0}


def planted_settle(corner: str, vdd: float, temp: float) -> float:
    """The planted settling time (us) of a start-up ramp at one point: a different figure at every point of the
    table's grid, slowest at the slow corners, the lowest supply and the coldest temperature (all far inside the
    row's limit)."""
    return FIGURES["t_settle"] + 0.1 * CORNER_SLOWNESS[corner] + 0.1 * (1.3 - vdd) + 1e-4 * (125.0 - temp)


def planted_clk_settle(corner: str, vdd: float, temp: float) -> float:
    """The clocked core's planted settling time (tb_core_clk reads it in s, from its own ramp's end): half the ramp
    bench's at the point, so that startup_time stays the ramp's."""
    return 0.5e-6 * planted_settle(corner, vdd, temp)


STEP_POINTS = 3         # the start-up's step check: the three slowest ramp points, each again with the step halved


def slowest_points(corners, vdds, temps, n: int = STEP_POINTS) -> list[tuple]:
    """The n points of the ramp grid with the longest planted settling times."""
    pts = [(c, float(v), float(t)) for c in corners for v in vdds for t in temps]
    return sorted(pts, key=lambda p: -planted_settle(*p))[:n]


def _temps(temps) -> tuple | str:
    """The temperatures of a call; SWEEP for a fine sweep (>= 10 points) through every table temperature with
    the table's extremes."""
    t = tuple(float(x) for x in temps)
    if t != C.temps and set(C.temps) <= set(t) and (min(t), max(t)) == C.extremes[1] and len(t) >= 10:
        return SWEEP
    return t


class Recorder:
    """Stands in for dovetail.harness.run_grid / run_mc: records each call, returns planted figures."""

    def __init__(self):
        self.calls, self._lock = [], threading.Lock()

    def _add(self, call):
        with self._lock:
            self.calls.append(call)

    @staticmethod
    def _name(bench, conds) -> str:
        """The bench's name; a bench whose control text is made per point (its measure a function) is run at each
        point as the harness does, and named by the tb_ file its text says it is (tb_core_clk borrows
        tb_core.ctl's name)."""
        name = bench.name
        if callable(getattr(bench, "measure", None)):
            tags = {re.match(r"\*\s*tb_(\w+)", bench.measure(dict(c)) + " ") for c in conds}
            tags = {m.group(1) if m else name for m in tags}
            assert len(tags) == 1, f"bench {name}: per-point texts of several benches {tags}"
            name = tags.pop()
        return name

    def run_grid(self, bench, corners=harness.CORNERS, vdds=harness.VDDS, temps=harness.TEMPS,
                 views=("schematic",), **kw):
        name = self._name(bench, [{"corner": c, "vdd": float(v), "temp": float(t), "view": w}
                                  for w in views for c in corners for v in vdds for t in temps])
        name += (f"@tc1x{bench.res_tc1_scale:g}" if getattr(bench, "res_tc1_scale", 1.0) != 1.0 else "")
        self._add(("grid", name, tuple(corners), tuple(float(v) for v in vdds), _temps(temps), tuple(views)))
        vals = {**FIGURES, **{o: FIGURES.get(o, 1.0) for o in bench.outputs}}
        settle = planted_clk_settle if name == "core_clk" else planted_settle
        return SimpleNamespace(points=[{"corner": c, "vdd": float(v), "temp": float(t), "view": w,
                                        "values": {**vals, "t_settle": settle(c, float(v), float(t))}}
                                       for w in views for c in corners for v in vdds for t in temps])

    def run_mc(self, bench, n=40, corner="tt", vdds=(1.2,), temps=(27.0,), view="schematic", seeds=None, seed0=1,
               **kw):
        name = self._name(bench, [{"corner": corner, "vdd": float(vdds[0]), "temp": float(temps[0]), "view": view}])
        self._add(("mc", name, corner, tuple(float(v) for v in vdds), _temps(temps), view, n, seed0))
        samples = [{"seed": seed0 + k, "ok": True, "error": None, "figures": {},
                    "points": [{"corner": corner, "vdd": float(vdds[0]), "temp": float(temps[0]), "view": view,
                                "values": {**FIGURES, **{o: FIGURES.get(o, 1.0) for o in bench.outputs},
                                           "vref": 0.5 + 1e-4 * (-1) ** k, "vid": 5e-5 * (-1) ** k,
                                           **({"t_settle": planted_clk_settle(corner, float(vdds[0]), float(temps[0]))}
                                              if name == "core_clk" else {})}}]}
                   for k in range(n)]
        return SimpleNamespace(samples=samples, seeds=[s["seed"] for s in samples])


def _load(block):
    """A fresh copy of the block's characterize.py (dovetail.characterize's loader)."""
    return characterize._load_block(block)


pytestmark = pytest.mark.usefixtures("isolated_blocks")    # tests/conftest.py


@pytest.fixture
def recorded(monkeypatch):
    """recorded(block, mode, view="schematic", patch=None) -> the harness calls of the block's measure (or
    measure_extracted) in that mode; patch(module) may change the freshly loaded module first."""
    def run(block, mode, view="schematic", patch=None):
        rec = Recorder()
        monkeypatch.setattr(harness, "run_grid", rec.run_grid)      # modules loaded below bind the recorder
        monkeypatch.setattr(harness, "run_mc", rec.run_mc)
        monkeypatch.setattr(bb, "MEMO", {})
        su = _load("startup")
        su.plot_points = lambda *a, **k: {"value": 0.0, "what": "plot left out"}
        su.plot_dc = lambda *a, **k: "left out"
        if block == "core":
            mod = _load("core")
            mod._startup = lambda: su
            mod.plot_psrr = lambda *a, **k: "left out"
            mod.sensitivity = lambda view="schematic", blocks_dir=None, seed0=1: \
                rec._add(("sensitivity", view, seed0)) or {"value": 1.0}
            mod.strip_mismatch = lambda view="schematic", blocks_dir=None, n=200, seed0=1: \
                rec._add(("strip_mismatch", view, seed0)) or {"value": 1.0}
        else:
            mod = su if block == "startup" else _load(block)
        if patch:
            patch(mod)
        if view == "extracted":
            mod.measure_extracted(mode)
        else:
            mod.measure(mode)
        return rec.calls
    return run


def _mode(monkeypatch, argv):
    """The mode dovetail.characterize builds from a command line (its run() replaced by a recorder)."""
    got = {}

    def run(mode, blocks=None, views=None, argv=None, signoff=False):
        got.update(mode=mode, blocks=blocks, views=views, signoff=signoff)
        return {}, []
    monkeypatch.setattr(characterize, "run", run)
    assert characterize.main(argv) == 0
    return got


def _make_args(target: str, **var) -> list[str]:
    """The arguments the Makefile's `target` passes to dovetail.characterize (with make variables `var`)."""
    text = (ROOT / "Makefile").read_text()
    m = re.search(rf"^{re.escape(target)}:[^\n]*\n((?:\t[^\n]*\n)+)", text, re.M)
    assert m, f"no Makefile target {target}"
    line = next(l for l in m.group(1).splitlines() if "-m dovetail.characterize" in l)
    line = line.split("-m dovetail.characterize", 1)[1].split("||")[0]
    line = re.sub(r"\$\(if \$\((\w+)\),([^,()]*),([^,()]*)\)",
                  lambda k: k.group(2) if var.get(k.group(1)) else k.group(3), line)
    line = re.sub(r"\$\((\w+)\)", lambda k: var[k.group(1)], line)
    assert "$" not in line, line
    return line.split()


# --------------------------------------------------------------------------------------- expectations

def expected(block: str, mode: dict, view: str = "schematic", c: SimpleNamespace = C) -> list[tuple]:
    """Every harness call the table (conditions c) asks of the block's characterisation in `mode` (the mode's
    sample count; the corners: the short form with mode["ci"], else the table's)."""
    k = tuple(x for x in SHORT if x in c.corners) if mode["ci"] else c.corners
    n, s0 = mode["mc"], c.seed0

    def g(bench, corners, vdds, temps):
        return ("grid", bench, tuple(corners), tuple(vdds), temps, (view,))

    def m(bench, at):
        return ("mc", bench, at["corner"], (at["vdd"],), (at["temp"],), view, n, s0)

    if block == "core":
        return ([g("core", k, c.vdd, (27.0, -40.0)),          # the power-up states every DC op starts from
                 g("core_dc", k, c.vdd, SWEEP),               # vref_nom, vref_tc_box, vref_line_reg, core_current
                 g("core_ac", k, c.vdd, c.temps)]             # psrr_dc, psrr_1meg, psrr_min_band, noise_1k, pm_core
                + [m("core_dc", {**c.spread, "corner": x}) for x in k]               # vref_spread_3s
                + [m("core_dc", c.yield_),                                           # mc_yield (the core's share)
                   g("startup", k, c.vdd, c.temps),                                  # startup_time
                   g("pnp_noise", k, (c.noise["vdd"],), c.noise["temps"]),           # beside noise_1k
                   ("sensitivity", view, s0),                                        # information
                   ("strip_mismatch", view, s0)]                                     # information
                # information: TC with the xhigh_po body's tc1 scaled, at tt (the planted figures give every
                # corner the same TC, so tt is also the worst); 1x is the op grid's own points
                + [g(f"core_dc@tc1x{x:g}", ("tt",), (1.2,), SWEEP) for x in (0.75, 1.25)]
                # vref_ripple: the clocked spot check at each corner, nominal at the row's two points and its mismatch
                # samples (the spread Monte Carlo's seeds) at its third; the clock lines timed by the clock cell's own
                # bench at each of those points (blocks/clk/characterize.py line_timing, one run a point)
                + [g("core_clk", k, (v,), (t,)) for v, t in c.clk["points"]]
                # (the short form: the mismatch samples at tt only, SHORT_CLK_MC)
                + [("mc", "core_clk", x, (c.clk["mc"][0],), (c.clk["mc"][1],), view, c.clk["samples"], c.clk["seed0"])
                   for x in k if not mode["ci"] or x in SHORT_CLK_MC]
                + [g("clk", (x,), (v,), (t,)) for x in k for v, t in (c.clk["points"][0], c.clk["mc"], c.clk["points"][1])
                   if not mode["ci"] or x in SHORT_CLK_MC or (v, t) != c.clk["mc"]]
                # the full form: the core with the clock cell itself in place at the start-up's slowest point
                + ([] if mode["ci"] else [g("core_clkcell", ("sf",), (1.0,), (-40.0,))]))
    if block == "amp":
        return [g("core", k, c.vdd, (27.0, -40.0)),           # the power-up states every DC op starts from
                g("core_dc", k, c.vdd, SWEEP),                # the settled states the ac ops start from
                g("core_ac", k, c.vdd, c.temps),                                     # amp_gain, pm_core
                g("amp", k, c.vdd, c.temps),                                         # the amplifier alone
                m("core_dc", c.offset)]                                              # amp_offset_3s
    if block == "startup" and view == "extracted":
        return [g("startup", k, c.vdd, c.temps)]
    if block == "clk" and view == "extracted":
        # the cell's own bench, one run a point: the short form at tt at the clocked spot check's mismatch point and at
        # the two extreme points, ss at the slowest clock's and ff at the fastest's; the full form at the schematic's
        # points (every corner at the three); then, in the full form only, the core clocked by the cell
        # (tb_core_clkcell, the core at its schematic: twice, with the schematic and with the extracted cell) at sf,
        # 1.0 V, -40 C and tt, 1.2 V, 27 C
        pts = ([("tt", *c.clk["mc"]), (SHORT[1], *c.clk["points"][0]), (SHORT[2], *c.clk["points"][1])] if mode["ci"]
               else [(x, v, t) for x in k for v, t in (c.clk["points"][0], c.clk["mc"], c.clk["points"][1])])
        cells = [] if mode["ci"] else [("sf", 1.0, -40.0), ("tt", 1.2, 27.0)]
        return ([g("clk", (x,), (v,), (t,)) for x, v, t in pts]
                + [("grid", "core_clkcell", (x,), (v,), (t,), ("schematic",)) for x, v, t in cells for _ in range(2)])
    if block == "startup":
        out = [g("startup", k, c.vdd, c.temps),                                      # startup_time, off current
               m("startup", c.yield_),                                               # MC: every sample starts
               g("startup_brownout", k, *c.extremes), g("startup_slow", k, *c.extremes)]       # information
        # startup_time's step check: the ramp bench with the step halved, alone at each of the slowest ramp points
        out += [g("startup_half", (x,), (v,), (t,)) for x, v, t in slowest_points(k, c.vdd, c.temps)]
        if mode["full"]:    # degenerate states (information): the process extremes, extreme supplies and temps
            out += [g("startup_dc", (x,), (v,), (t,)) for x in SHORT[1:] for v in c.extremes[0]
                    for t in c.extremes[1] for _ in range(5)]
        return out
    raise ValueError(block)


def mismatches(want: list, got: list) -> list[str]:
    """Calls expected but not made, and made but not expected (as multisets)."""
    rest, out = list(got), []
    for w in want:
        if w in rest:
            rest.remove(w)
        else:
            out.append(f"expected, not run: {w}")
    return out + [f"run, not expected: {r}" for r in rest]


# --------------------------------------------------------------------------------------- the modes

def test_table_conditions_read():
    """The conditions the rows name agree with [meta] (the MC yield's sample counts) and lie on its grid."""
    assert (C.yield_["ci"], C.yield_["full"]) == (C.mc_ci, C.mc_full)
    assert set(SHORT) <= set(C.corners) and C.corners[0] == "tt"
    assert C.yield_["corner"] in SHORT and C.yield_["vdd"] in C.vdd and C.yield_["temp"] in C.temps
    assert C.spread["vdd"] in C.vdd and C.spread["temp"] in C.temps and C.offset["corner"] in SHORT
    assert C.noise["vdd"] in C.vdd and set(C.noise["temps"]) <= set(C.temps)
    # the clocked spot check: its points are the core module's and the clock cell's timing points, on the grid
    core, clk = _load("core"), _load("clk")
    assert core.CLK_POINTS == C.clk["points"] and core.CLK_MC_POINT == C.clk["mc"] and core.CLK_SEEDS == C.clk["samples"]
    assert core.CLKCELL_POINT == ("sf", 1.0, -40.0)      # the full form's run with the clock cell in place
    assert C.clk["seed0"] == C.seed0 and set(clk.SPOT) == {*C.clk["points"], C.clk["mc"]}
    assert all(v in C.vdd and t in C.temps for v, t in clk.SPOT)


MODES = {   # name: (how it is asked for, what the mode must be)
    "ci": (["--block", "core", "--ci"], {"mc": C.mc_ci, "full": False, "ci": True}),
    "make spec FAST=1": (_make_args("spec", BLOCK="core", FAST="1"),
                         {"mc": C.mc_ci, "full": False, "ci": True}),
    "make spec": (_make_args("spec", BLOCK="core"), {"mc": C.mc_ci, "full": True, "ci": False}),
    "make characterize": (_make_args("characterize") + ["--block", "core"],
                          {"mc": C.mc_ci, "full": True, "ci": False}),
    "make corners": (_make_args("corners") + ["--block", "core"],
                     {"mc": C.mc_ci, "full": True, "ci": False}),
    "make mc": (_make_args("mc") + ["--block", "core"], {"mc": C.mc_full, "full": False, "ci": False}),
}


@pytest.mark.parametrize("name", MODES)
def test_modes_from_the_table(monkeypatch, name):
    """Each way of asking for a characterisation gives its corners, sample count and seed from the table."""
    argv, want = MODES[name]
    got = _mode(monkeypatch, argv)["mode"]
    assert got == {**want, "seed0": C.seed0}, (name, argv)


@pytest.mark.parametrize("block", ["core", "amp", "startup"])
@pytest.mark.parametrize("name", MODES)
def test_bench_conditions(monkeypatch, recorded, name, block):
    """What each block's characterisation runs in each mode equals what the table asks, call for call."""
    mode = _mode(monkeypatch, MODES[name][0])["mode"]
    got = recorded(block, mode)
    assert mismatches(expected(block, mode), got) == []


def test_extracted_view_conditions(monkeypatch, recorded, tmp_path):
    """The sign-off flow characterises the extracted start-up in the short form, from the table's counts."""
    cmds = []
    monkeypatch.setattr(flow, "BUILD", tmp_path)
    monkeypatch.setattr(flow, "_run", lambda cmd, *a, **k: (cmds.append(cmd), (0, ""))[1])
    assert flow.characterize("startup").ok
    (cmd,) = cmds
    argv = cmd[cmd.index("dovetail.characterize") + 1:]
    got = _mode(monkeypatch, argv)
    assert got["views"] == ("extracted",) and tuple(got["blocks"]) == ("startup",)
    assert got["signoff"] is False          # the flow's own extraction, just made: no second sign-off
    assert got["mode"] == {"mc": C.mc_ci, "full": False, "ci": True, "seed0": C.seed0}
    calls = recorded("startup", got["mode"], view="extracted")
    assert mismatches(expected("startup", got["mode"], "extracted"), calls) == []


@pytest.mark.parametrize("name", ["ci", "make spec"])
def test_clk_extracted_view_conditions(monkeypatch, recorded, name):
    """The clock cell's extracted view runs the points the table's clocked spot check names (short form: three)."""
    mode = _mode(monkeypatch, MODES[name][0])["mode"]
    calls = recorded("clk", mode, view="extracted")
    assert mismatches(expected("clk", mode, "extracted"), calls) == []


def test_harness_defaults_are_the_table():
    assert C.corners == harness.CORNERS == kit.CORNERS
    assert C.vdd == harness.VDDS and C.temps == harness.TEMPS


# --------------------------------------------------------------------------------------- planted changes

CI_MODE = {"mc": C.mc_ci, "full": False, "ci": True, "seed0": C.seed0}


def _mutate(calls, i, pos, value):
    out = list(calls)
    c = list(out[i])
    c[pos] = value
    out[i] = tuple(c)
    return out


@pytest.mark.parametrize("change", ["corner dropped", "supply changed", "temperature dropped", "samples 39",
                                    "seed changed", "view changed", "call dropped", "call added"])
def test_comparison_fails_on_a_changed_list(change):
    """The comparison catches a changed list: on a mutated copy of the expected calls."""
    want = expected("core", CI_MODE)
    grid_i = next(i for i, c in enumerate(want) if c[:2] == ("grid", "core_ac"))
    mc_i = next(i for i, c in enumerate(want) if c[0] == "mc")
    got = {"corner dropped": lambda: _mutate(want, grid_i, 2, ("tt", "ss")),
           "supply changed": lambda: _mutate(want, grid_i, 3, (1.0, 1.2, 1.35)),
           "temperature dropped": lambda: _mutate(want, grid_i, 4, (-40.0, 27.0)),
           "samples 39": lambda: _mutate(want, mc_i, 6, C.mc_ci - 1),
           "seed changed": lambda: _mutate(want, mc_i, 7, C.seed0 + 1),
           "view changed": lambda: _mutate(want, grid_i, 5, ("extracted",)),
           "call dropped": lambda: want[:-1],
           "call added": lambda: want + [want[mc_i]]}[change]()
    assert got != want
    assert mismatches(want, got) != []


@pytest.mark.parametrize("what,patch,mode", [
    ("CI corners without ff", lambda m: setattr(m, "CI_CORNERS", ("tt", "ss")), CI_MODE),
    ("ac temperatures without 125 C", lambda m: setattr(m, "TEMPS_AC", (-40.0, 27.0)), CI_MODE),
    ("TC sweep without 125 C", lambda m: setattr(m, "TEMPS_TC", m.TEMPS_TC[:-1]), CI_MODE),
    ("supplies without 1.3 V", lambda m: setattr(m, "VDDS", (1.0, 1.2)), CI_MODE),
    ("two clocked mismatch samples", lambda m: setattr(m, "CLK_SEEDS", 2), CI_MODE),
    ("clocked spot check without 125 C", lambda m: setattr(m, "CLK_POINTS", ((1.0, -40.0), (1.3, 27.0))), CI_MODE),
    ("clocked mismatch samples at ss too", lambda m: setattr(m, "CLK_MC_CORNERS_CI", ("tt", "ss")), CI_MODE),
    ("clocked mismatch samples at no corner", lambda m: setattr(m, "CLK_MC_CORNERS_CI", ()), CI_MODE),
    ("39 Monte Carlo samples", None, {**CI_MODE, "mc": C.mc_ci - 1}),
    ("seed 2", None, {**CI_MODE, "seed0": C.seed0 + 1}),
])
def test_comparison_fails_on_a_planted_code_change(recorded, what, patch, mode):
    """A changed list in the code (a constant of the freshly loaded core module, or the mode) is caught."""
    got = recorded("core", mode, patch=patch)
    assert mismatches(expected("core", CI_MODE), got) != [], what


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("vdd = [1.0, 1.2, 1.3]", "vdd = [1.0, 1.2, 1.35]", 1),
    lambda t: t.replace("temps = [-40, 27, 125]", "temps = [-40, 27, 85]", 1),
    lambda t: t.replace('corners = ["tt", "ss", "ff", "sf", "fs"]', 'corners = ["tt", "ss", "sf", "fs"]', 1),
    lambda t: t.replace("mc_seed0 = 1", "mc_seed0 = 2", 1),
    lambda t: t.replace("VDD 1.0 V, ss, -40 C, fixed seeds", "VDD 1.0 V, ff, -40 C, fixed seeds", 1),
    lambda t: t.replace("at each corner, 27 C, VDD 1.2 V", "at each corner, 27 C, VDD 1.0 V", 1),
    lambda t: t.replace("at 27 C and 125 C, VDD 1.2 V", "at 27 C and 125 C, VDD 1.3 V", 1),
    lambda t: t.replace("and 1.3 V, 125 C (the fastest)", "and 1.3 V, 27 C (the fastest)", 1),
    lambda t: t.replace("(seeds 1..3, the spread", "(seeds 1..4, the spread", 1),
], ids=["vdd", "temps", "corners", "seed", "yield point", "spread supply", "noise supply", "clocked point",
        "clocked samples"])
@pytest.mark.parametrize("name", ["ci", "make corners"])
def test_comparison_fails_on_a_changed_table(monkeypatch, recorded, tmp_path, edit, name):
    """A copy of the table with one condition changed: what the code runs (in the mode the real table gives)
    no longer matches what the changed table asks, for some block."""
    text = (ROOT / "spec" / "spec.toml").read_text()
    changed = edit(text)
    assert changed != text
    (tmp_path / "spec.toml").write_text(changed)
    c = table_conditions(*spec.load(tmp_path / "spec.toml"))
    mode = _mode(monkeypatch, MODES[name][0])["mode"]
    assert any(mismatches(expected(b, mode, c=c), recorded(b, mode)) for b in ("core", "amp", "startup"))


def _half_step_at_27(m):
    run_grid = m.run_grid
    m.run_grid = lambda b, **kw: run_grid(b, **({**kw, "temps": (27.0,)} if b.name == "startup_half" else kw))


def _step_check_on_fastest(m):
    step_check = m.step_check
    m.step_check = lambda pts, *a, **k: step_check(sorted(pts, key=lambda p: p["values"]["t_settle"])[:STEP_POINTS],
                                                   *a, **k)


def _step_check_on(m, n):
    step_check = m.step_check
    m.step_check = lambda pts, *a, **k: step_check(pts, *a, **{**k, "n": n})


@pytest.mark.parametrize("what,patch", [
    ("step check at two points", lambda m: _step_check_on(m, STEP_POINTS - 1)),
    ("step check at four points", lambda m: _step_check_on(m, STEP_POINTS + 1)),
    ("step check at the fastest points", _step_check_on_fastest),
    ("halved step at 27 C", _half_step_at_27),
    ("no step check", lambda m: setattr(m, "step_check", lambda *a, **k: {"value": 0.0, "ok": True})),
])
def test_comparison_fails_on_a_planted_step_check_change(recorded, what, patch):
    """The start-up's step check run at other points than the slowest three (fewer, more, the fastest, another
    temperature) or not at all is caught; unchanged, the same recording matches."""
    assert mismatches(expected("startup", CI_MODE), recorded("startup", CI_MODE)) == []
    got = recorded("startup", CI_MODE, patch=patch)
    assert mismatches(expected("startup", CI_MODE), got) != [], what


def test_planted_settling_times_name_definite_points():
    """Every point of the table's grid has its own planted settling time, and the slowest lie where the model says."""
    pts = [(x, v, t) for x in C.corners for v in C.vdd for t in C.temps]
    assert len({planted_settle(*p) for p in pts}) == len(pts)
    assert slowest_points(SHORT, C.vdd, C.temps)[0] == ("ss", min(C.vdd), min(C.temps))
    assert max(planted_settle(*p) for p in pts) < C.limits["startup_time"][1]


def test_unreadable_condition_fails():
    with pytest.raises(AssertionError, match="no longer reads"):
        _cond({"mc_yield": SimpleNamespace(condition="VDD 1.0 V, ss, -40 C")}, "mc_yield", r"fixed seeds \((\d+) in CI")


# --------------------------------------------------------------------------------------- limits inside benches

def _core_yield(core, monkeypatch, **over):
    rec = Recorder()
    monkeypatch.setattr(core, "powerup_states", lambda *a, **k: None)
    monkeypatch.setattr(core, "op_bench", lambda blocks_dir=None, **k: SimpleNamespace(name="core", outputs=()))

    def run_mc(bench, n, corner, vdds, temps, view, run, seed0):
        got = rec.run_mc(bench, n=n, corner=corner, vdds=vdds, temps=temps, view=view, seed0=seed0)
        got.samples[7]["points"][0]["values"].update(over)
        return got
    monkeypatch.setattr(core, "run_mc", run_mc)
    rows = {"vref_nom": {"value": 0.5}}
    core._yield(dict(CI_MODE), "schematic", rows)
    return rows["info_core_mc_yield"]["value"]


@pytest.mark.parametrize("side", [-1, 1])
def test_core_mc_yield_limits_are_the_rows(monkeypatch, side):
    """The core MC yield counts a sample good with a current up to core_current's limit and a Vref within
    vref_spread_3s's band around Vref(tt): one part in 10^4 past either fails the sample, inside passes."""
    core = _load("core")
    i_hi = C.limits["core_current"][1] * 1e-6
    band = C.limits["vref_spread_3s"][1] / 100
    full, one_bad = 100.0, 100.0 * (C.mc_ci - 1) / C.mc_ci
    assert _core_yield(core, monkeypatch, idd=i_hi * (1 - 1e-4)) == full
    assert _core_yield(core, monkeypatch, idd=i_hi * (1 + 1e-4)) == one_bad
    assert _core_yield(core, monkeypatch, vref=0.5 * (1 + side * band * (1 - 1e-4))) == full
    assert _core_yield(core, monkeypatch, vref=0.5 * (1 + side * band * (1 + 1e-4))) == one_bad


def test_amp_bench_gain_threshold_is_the_row():
    """tb_amp's input and output ranges are where the gain stays at amp_gain's limit or above."""
    text = (ROOT / "blocks" / "amp" / "tb_amp.ctl").read_text()
    found = [float(x) for x in re.findall(r"^\s*if gk ge ([\d.]+)\s*$", text, re.M)]
    assert len(found) == 4 and set(found) == {C.limits["amp_gain"][0]}, found


def test_startup_ramp_and_band_are_the_row():
    """The start-up bench ramps VDD in the row's time, startup_time counts from the ramp's end, and the band
    is the row's."""
    su = _load("startup")
    ramps = re.findall(r"^alter @vdd\[pwl\] = \[ 0 0 ([\d.]+)u \{vdd\} \]\s*$",
                       (ROOT / "blocks" / "startup" / "tb_startup.ctl").read_text(), re.M)
    assert ramps == [f"{C.ramp_us:g}"]
    assert su.RAMP_END["startup"] == pytest.approx(C.ramp_us * 1e-6)
    assert inspect.signature(su.settle_time).parameters["tol"].default == pytest.approx(C.band_pct / 100)


# --------------------------------------------------------------------------------------- extraction corners

def extraction_styles(tcl: str) -> tuple[list[str], set[str]]:
    """(`extract style` commands, FLOW_MODE branches) of the flow's Magic extraction script."""
    styles = re.findall(r"^\s*extract\s+style\b.*$", tcl, re.M)
    modes = set(re.findall(r'\$mode eq "(\w+)"', tcl))
    return styles, modes


def test_extraction_is_nominal_rc():
    """One extraction per mode, in the kit's default (nominal) RC style: the script selects no corner style,
    and the flow's R+C netlist is the one the extracted benches read."""
    styles, modes = extraction_styles((ROOT / "flow" / "magic_extract.tcl").read_text())
    assert styles == [] and modes == {"lvs", "c", "rc"}
    assert characterize.extracted_netlist("startup").name == "startup.spice"


def test_extraction_check_can_fail():
    tcl = (ROOT / "flow" / "magic_extract.tcl").read_text()
    planted = tcl.replace("        extract do resistance\n", "        extract style ngspice(max)\n"
                          "        extract do resistance\n", 1)
    assert planted != tcl
    assert extraction_styles(planted)[0] == ["        extract style ngspice(max)"]
