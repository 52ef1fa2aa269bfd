"""The core's DC figures held against a second simulation by another method, at tt (every figure as its row reports
it: the unit of the row, at the point the row names).

The rows come from the op grid at tt, 1.2 V (blocks/core/characterize.py op_rows: 13 DC ops, tb_core_dc.ctl, each
from the power-up state of its supply at the nearer of 27 and -40 C; the same memoised grid as
tests/test_typ_data.py and tests/test_core_faults.py run).  The second methods:

1. vref_nom (V, at tt 1.2 V 27 C) and core_current (uA, worst over the grid, at the point it names: 125 C): the
   power-up transient from zero (tb_core.ctl) at the same point.  At 27 and -40 C the op grid's ops start from the
   power-up's own settled state (powerup_states ran it in this process), whose Vref is read from that state; at
   any other point the transient runs here.  Vref within 5 uV, the supply current within 0.5 %.  Planted: the row
   in A or in mV (a factor 1e6 or 1e3) fails.
2. vref_tc_box (ppm/C): Vref of the row's curve (info_vref_curves, the 13 temperatures) at the sweep's two ends and
   at its extremes (at present the highest Vref at 35 C, the lowest at the 125 C end) against the power-up
   transient at each of those temperatures, within 5 uV; the box TC of those three transient Vrefs equals the
   row's within 1 %.  Planted (no simulation: copies of the row code on the same grid): the box from the sweep's
   end points (one sixth of the figure) and the curve's Vref listed against reversed temperatures both fail.  That
   the box takes max - min inside the range, not the end points, is tests/test_extremes.py::
   test_tc_box_is_max_minus_min (bowed planted curves, peak early or late, either order).
   A `.dc temp -40 125 5` sweep from the 27 C DC state is no second method here: measured, it gave 0.5072 V at
   27 C (the op: 0.5020 V) and 1.12 V at -40 C, in 86 s (the xhigh_po body's TC is an expression of `temper`,
   dovetail.kit.res_tc_model).
3. vref_line_reg (mV/V) and psrr_dc (dB) at tt 27 C: the row's line regulation (its typ: the least-squares slope of
   the tt curve at 27 C over 1.0/1.2/1.3 V, op_rows' _typ_curve over the op bench's points; the 1.0 and 1.3 V ops
   from power-up states of their own supply run here) against DC sweeps of VDD on the ac bench's circuit from the
   DC state at 1.2 V (1.2 down to 1.0 V and up to 1.3 V by continuation): Vref at each supply within 5 uV and the
   line regulation within 1 %.  The small-signal slope dVref/dVDD of a 1.19..1.21 V sweep gives
   PSRR = -20 log10 |slope|, which psrr_dc as the ac bench's row reads it at 1 Hz (tb_core_ac.ctl) matches within
   0.5 dB; the line regulation over 1.0..1.3 V lies within a factor 1.25 of that slope.  Planted: the line
   regulation in V/V (the measure's x 1e3 dropped) and the ac bench with the supply driven at ac 2 (psrr_dc 6 dB
   low) fail.
"""
import dataclasses
import importlib.util
import math
import re

import numpy as np
import pytest

from dovetail import ROOT
from dovetail import characterize, harness
from dovetail import measures as M
from dovetail.harness import run_grid

CORNER, VDD, T_NOM = "tt", 1.2, 27.0
VDDS_LINE = (1.0, 1.2, 1.3)
VREF_TOL = 5e-6                 # V: an op against the power-up transient, or against a DC sweep
IDD_REL = 5e-3                  # the supply current against the power-up transient's
TC_REL = 0.01                   # the row's box TC against the box of the transient Vrefs at its points
LINE_REL = 0.01                 # the row's line regulation against the DC sweep's
PSRR_TOL_DB = 0.5               # psrr_dc against -20 log10 |dVref/dVDD|
LINE_FACTOR = 1.25              # line regulation over 1.0..1.3 V against the small-signal slope at 1.2 V
CHAR = ROOT / "blocks" / "core" / "characterize.py"

SWEEPS = """option reltol=1e-6
op
keep vref_op = v(vref)
dc vdd 1.19 1.21 0.01
let vs = v(vref)
let xs = v(vdd)
keep slope = (vs[2] - vs[0]) / (xs[2] - xs[0])
keep slope_lo = (vs[1] - vs[0]) / (xs[1] - xs[0])
keep slope_hi = (vs[2] - vs[1]) / (xs[2] - xs[1])
dc vdd 1.2 1.0 -0.02
let vd = v(vref)
let xd = v(vdd)
keep v_hi0 = vd[0]
keep x_lo = xd[length(xd) - 1]
keep v_lo = vd[length(vd) - 1]
dc vdd 1.2 1.3 0.02
let vu = v(vref)
let xu = v(vdd)
keep v_hi1 = vu[0]
keep x_hi = xu[length(xu) - 1]
keep v_top = vu[length(vu) - 1]
"""
SWEEP_OUT = ("vref_op", "slope", "slope_lo", "slope_hi", "v_hi0", "x_lo", "v_lo", "v_hi1", "x_hi", "v_top")


# ------------------------------------------------------------------------------------------- planted faults

def _sub(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, old
    return text.replace(old, new)


def current_in_amperes(text: str) -> str:
    """Deliberate test bug: core_current reported in A (the row's x 1e6 to uA dropped)."""
    return _sub(text, "set_typ(_entry(i * 1e6, ", "set_typ(_entry(i, ")


def vref_in_millivolts(text: str) -> str:
    """Deliberate test bug: vref_nom reported in mV."""
    return _sub(text, 'set_typ(_entry(p0["values"]["vref"], "core", p0)',
                'set_typ(_entry(p0["values"]["vref"] * 1e3, "core", p0)')


def tc_from_end_points(text: str) -> str:
    """Deliberate test bug: the box TC of each curve from its two end points only (not max - min over the range)."""
    return _sub(text, '"temp", M.tc_box_ppm)\n        rows["vref_tc_box"]',
                '"temp", lambda t, v: M.tc_box_ppm([t[0], t[-1]], [v[0], v[-1]]))\n        rows["vref_tc_box"]')


def curve_reversed(text: str) -> str:
    """Deliberate test bug: info_vref_curves lists each curve's Vref against its temperatures in reverse order."""
    return _sub(text, 'floats([p["values"]["vref"] for p in cur])', 'floats([p["values"]["vref"] for p in cur[::-1]])')


def line_reg_in_volts_per_volt(text: str) -> str:
    """Deliberate test bug: the least-squares line regulation in V/V (the measure's x 1e3 to mV/V dropped)."""
    return _sub(text, "return float(abs(np.polyfit(x, y, 1)[0]) * 1e3)", "return float(abs(np.polyfit(x, y, 1)[0]))")


def supply_ac_2(text: str) -> str:
    """Deliberate test bug: the PSRR run of tb_core_ac.ctl drives VDD with ac 2 (the transfer read 6 dB high)."""
    return _sub(text, "alter vdd ac=1\n", "alter vdd ac=2\n")


def _copy(path, plant, tmp_path, name):
    """A module loaded from a copy of `path` with `plant` applied."""
    f = tmp_path / f"{name}.py"
    f.write_text(plant(path.read_text()))
    s = importlib.util.spec_from_file_location(name, f)
    mod = importlib.util.module_from_spec(s)
    s.loader.exec_module(mod)
    return mod


def planted_rows(plant, tmp_path):
    """op_rows of a copy of the core's characterize.py with `plant` applied, on the same memoised op grid."""
    return _copy(CHAR, plant, tmp_path, "core_char_" + plant.__name__).op_rows((CORNER,), vdds=(VDD,))


# ------------------------------------------------------------------------------------------------ the runs

def _at(e) -> tuple:
    return e["corner"], float(e["vdd"]), None if e.get("temp") is None else float(e["temp"])


@pytest.fixture(scope="module")
def core():
    return characterize._load_block("core")


@pytest.fixture(scope="module")
def op(core):
    """The rows and the op grid at tt, 1.2 V (13 temperatures)."""
    rows = core.op_rows((CORNER,), vdds=(VDD,))
    g = core.op_grid((CORNER,), vdds=(VDD,))
    assert all(core.physical(p["values"]) is None for p in g.points), rows
    curve = sorted(g.points, key=lambda p: p["temp"])
    v = [p["values"]["vref"] for p in curve]
    t = [p["temp"] for p in curve]
    tc_at = sorted({t[0], t[-1], t[int(np.argmax(v))], t[int(np.argmin(v))]})
    return {"rows": rows, "points": g.points, "tc_at": tc_at}


def _state_vref(core, temp: float) -> float:
    """Vref of the power-up's settled state at tt, 1.2 V, `temp` (kept by powerup_states)."""
    f = harness.state_file(core._states(None, "powerup"), {"view": "schematic", "corner": CORNER, "vdd": VDD,
                                                          "temp": temp})
    (v,) = re.findall(r"^\+ v\(vref\)=(\S+)$", f.read_text(), re.M)
    return float(v)


@pytest.fixture(scope="module")
def powerup(core, op):
    """The power-up transient's figures at tt, 1.2 V at each temperature compared: {temp: {"vref", "idd"}} (idd
    None where the power-up state kept by powerup_states stands in: 27 and -40 C)."""
    cc = op["rows"]["core_current"]
    assert cc["corner"] == CORNER and cc["vdd"] == VDD, cc
    want = set(op["tc_at"]) | {T_NOM, float(cc["temp"])}
    run = sorted(t for t in want if t not in core.POWERUP_TEMPS or t == float(cc["temp"]))
    g = run_grid(core.powerup_bench(), corners=(CORNER,), vdds=(VDD,), temps=run, run="test_crosscheck_op_powerup",
                 progress=False)
    out = {p["temp"]: {"vref": p["values"]["vref"], "idd": p["values"]["idd"]} for p in g.points}
    assert all(core.physical(p["values"]) is None for p in g.points), g.points
    for t in want - set(out):
        out[t] = {"vref": _state_vref(core, t), "idd": None}
    return out


@pytest.fixture(scope="module")
def line_ops(core, op, tmp_path_factory):
    """The op bench at tt, 27 C, 1.0 and 1.3 V, each from the power-up state of its own supply at 27 C (run here,
    kept in a folder of its own), beside the op grid's 1.2 V point."""
    states = tmp_path_factory.mktemp("powerup_states")
    pb = dataclasses.replace(core.powerup_bench(), state_dir=states)
    others = tuple(v for v in VDDS_LINE if v != VDD)
    run_grid(pb, corners=(CORNER,), vdds=others, temps=(T_NOM,), run="test_crosscheck_op_powerup_line",
             progress=False)
    ob = dataclasses.replace(core.op_bench(),
                             nodeset=lambda cond: harness.state_file(states, {**cond, "temp": T_NOM}))
    assert all(ob.nodeset({"view": "schematic", "corner": CORNER, "vdd": v, "temp": T_NOM}).is_file() for v in others)
    g = run_grid(ob, corners=(CORNER,), vdds=others, temps=(T_NOM,), run="test_crosscheck_op_line", progress=False)
    pts = list(g.points) + [p for p in op["points"] if p["temp"] == T_NOM]
    assert sorted(p["vdd"] for p in pts) == list(VDDS_LINE)
    assert all(core.physical(p["values"]) is None and not p.get("tries") for p in pts), pts
    return pts


@pytest.fixture(scope="module")
def ac(core, op):
    """The ac bench at tt, 1.2 V, 27 C (from the op grid's DC state there), and the same bench planted."""
    at = {"corners": (CORNER,), "vdds": (VDD,), "temps": (T_NOM,), "progress": False}
    b = core.ac_bench()
    a = run_grid(b, run="test_crosscheck_op_ac", **at)
    # (neither keeps a curve: the ac bench's kept curve of this point stays the real one)
    (planted,) = run_grid(dataclasses.replace(b, measure=supply_ac_2(b.measure), waves={}, post=None),
                          run="test_crosscheck_op_ac_planted", **at).points
    (sweep,) = run_grid(dataclasses.replace(b, measure=SWEEPS, waves={}, post=None, outputs=SWEEP_OUT),
                        run="test_crosscheck_op_sweeps", **at).points
    rows = {}
    core._ac_rows(a, rows)
    return {"rows": rows, "bench": a.points[0]["values"], "planted": planted["values"], "sweep": sweep["values"]}


# ------------------------------------------------------------------------------------------------ the checks

def misses_nom_current(rows, pu) -> list[str]:
    """Where vref_nom (V) and core_current (uA) differ from the power-up transient at the points they name."""
    out = []
    e = rows["vref_nom"]
    assert _at(e) == (CORNER, VDD, T_NOM), e
    if not abs(e["value"] - pu[T_NOM]["vref"]) < VREF_TOL:
        out.append(f"vref_nom {e['value']!r} against the power-up's {pu[T_NOM]['vref']!r} V")
    e = rows["core_current"]
    want = pu[float(e["temp"])]["idd"] * 1e6
    if not abs(e["value"] / want - 1) < IDD_REL:
        out.append(f"core_current {e['value']!r} against the power-up's {want!r} uA at {e['temp']} C")
    return out


def misses_tc(rows, pu, tc_at) -> list[str]:
    """Where the row's curve (info_vref_curves, tt at 1.2 V) and vref_tc_box differ from the power-up transients at
    the sweep's ends and extremes."""
    (c,) = [c for c in rows["info_vref_curves"]["data"]["curves"] if c["corner"] == CORNER]
    out = [f"curve at {t:g} C: {c['vref'][c['temp'].index(t)]!r} against the power-up's {pu[t]['vref']!r} V"
           for t in tc_at if not abs(c["vref"][c["temp"].index(t)] - pu[t]["vref"]) < VREF_TOL]
    tc = M.tc_box_ppm(tc_at, [pu[t]["vref"] for t in tc_at])
    e = rows["vref_tc_box"]
    assert _at(e) == (CORNER, VDD, None), e
    if not abs(e["value"] / tc - 1) < TC_REL:
        out.append(f"vref_tc_box {e['value']!r} against {tc!r} ppm/C from the power-up at {tc_at}")
    return out


def line_reg(mod, measures, points) -> float:
    """The row's line regulation of the tt curve at 27 C (op_rows: abs of _typ_curve's figure)."""
    lr, why = mod._typ_curve(points, "temp", T_NOM, "vdd", measures.line_regulation_mv_per_v)
    assert why is None, why
    return abs(lr)


def misses_line(lr, points, sw) -> list[str]:
    """Where the ops and their line regulation differ from the DC sweeps of VDD."""
    at = {1.0: sw["v_lo"], 1.2: sw["v_hi0"], 1.3: sw["v_top"]}
    out = [f"Vref at {p['vdd']:g} V: op {p['values']['vref']!r}, sweep {at[p['vdd']]!r} V" for p in points
           if not abs(p["values"]["vref"] - at[p["vdd"]]) < VREF_TOL]
    want = M.line_regulation_mv_per_v(list(at), list(at.values()))
    if not abs(lr / want - 1) < LINE_REL:
        out.append(f"line regulation {lr!r} against the sweep's {want!r} mV/V")
    ratio = lr / (abs(sw["slope"]) * 1e3)
    if not 1 / LINE_FACTOR < ratio < LINE_FACTOR:
        out.append(f"line regulation {lr!r} mV/V is {ratio:.3g} x the slope at 1.2 V")
    return out


def misses_psrr(psrr_db, sw) -> list[str]:
    want = -20 * math.log10(abs(sw["slope"]))
    return [] if abs(psrr_db - want) < PSRR_TOL_DB else [f"psrr_dc {psrr_db!r} against {want!r} dB from the DC slope"]


# ------------------------------------------------------------------------------------------------ the tests

def test_vref_nom_and_core_current_are_the_power_up(op, powerup):
    """vref_nom (V) within 5 uV of the power-up transient at tt 1.2 V 27 C, core_current (uA) within 0.5 % of the
    transient's supply current at the point the row names (its Vref there within 5 uV of the op's too)."""
    assert misses_nom_current(op["rows"], powerup) == []
    e = op["rows"]["core_current"]
    (p,) = [p for p in op["points"] if p["temp"] == e["temp"]]
    assert e["value"] == p["values"]["idd"] * 1e6 == max(q["values"]["idd"] for q in op["points"]) * 1e6
    assert abs(p["values"]["vref"] - powerup[e["temp"]]["vref"]) < VREF_TOL


@pytest.mark.parametrize("plant", [current_in_amperes, vref_in_millivolts], ids=lambda f: f.__name__)
def test_wrong_unit_is_caught(op, powerup, plant, tmp_path):
    """Planted: the row in A (core_current) or in mV (vref_nom) fails the comparison with the power-up."""
    got = misses_nom_current(planted_rows(plant, tmp_path), powerup)
    assert len(got) == 1 and got[0].startswith({current_in_amperes: "core_current",
                                                vref_in_millivolts: "vref_nom"}[plant]), got


def test_tc_box_is_the_power_up_box(op, powerup):
    """The row's curve at the sweep's ends and at its extremes within 5 uV of the power-up transient there; the
    box TC of those transient Vrefs within 1 % of vref_tc_box (the extreme lies inside the range: not the ends)."""
    tc_at = op["tc_at"]
    assert any(min(tc_at) < t < max(tc_at) for t in tc_at), tc_at
    assert misses_tc(op["rows"], powerup, tc_at) == []
    assert op["rows"]["vref_tc_box"]["value"] == op["rows"]["info_vref_curves"]["value"]


@pytest.mark.parametrize("plant", [tc_from_end_points, curve_reversed], ids=lambda f: f.__name__)
def test_wrong_box_is_caught(op, powerup, plant, tmp_path):
    """Planted: the box from the end points fails the TC comparison; the curve against reversed temperatures fails
    the Vref comparison at the ends."""
    got = misses_tc(planted_rows(plant, tmp_path), powerup, op["tc_at"])
    if plant is tc_from_end_points:
        assert len(got) == 1 and got[0].startswith("vref_tc_box"), got
    else:
        assert any(g.startswith(f"curve at {min(op['tc_at']):g} C") for g in got), got


def test_line_reg_and_psrr_dc_are_the_dc_sweep(core, line_ops, ac):
    """The ops at 1.0/1.2/1.3 V within 5 uV of the DC sweeps; the row's line regulation within 1 % of the sweeps'
    and within a factor 1.25 of the small-signal slope at 1.2 V; psrr_dc within 0.5 dB of -20 log10 |slope|."""
    sw = ac["sweep"]
    assert (sw["x_lo"], sw["x_hi"]) == (pytest.approx(1.0, abs=1e-9), pytest.approx(1.3, abs=1e-9)), sw
    assert abs(sw["v_hi0"] - sw["v_hi1"]) < 1e-7 and abs(sw["vref_op"] - sw["v_hi0"]) < 1e-7, sw
    assert sw["slope_lo"] == pytest.approx(sw["slope_hi"], rel=0.05), sw        # the small step is linear
    assert misses_line(line_reg(core, M, line_ops), line_ops, sw) == []
    e = ac["rows"]["psrr_dc"]
    assert _at(e) == (CORNER, VDD, T_NOM) and e["value"] == ac["bench"]["psrr_dc"], e
    assert abs(ac["bench"]["vref_op"] - sw["vref_op"]) < 1e-7
    assert misses_psrr(e["value"], sw) == []


def test_line_reg_in_v_per_v_is_caught(core, line_ops, ac, tmp_path):
    """Planted: the line regulation in V/V fails the comparison with the sweeps."""
    planted = _copy(ROOT / "dovetail" / "measures.py", line_reg_in_volts_per_volt, tmp_path, "measures_planted")
    got = misses_line(line_reg(core, planted, line_ops), line_ops, ac["sweep"])
    assert got and all(g.startswith("line regulation") for g in got), got


def test_psrr_at_ac_2_is_caught(ac):
    """Planted: the ac bench driving VDD at ac 2 reads psrr_dc 6 dB low, which fails the comparison."""
    assert ac["planted"]["psrr_dc"] == pytest.approx(ac["bench"]["psrr_dc"] - 20 * math.log10(2), abs=0.01)
    assert misses_psrr(ac["planted"]["psrr_dc"], ac["sweep"]) != []
