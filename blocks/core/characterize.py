"""Core (Banba bandgap with its amplifier): which benches run where, and which spec rows they feed.

Benches (files in this folder, the same for every view and corner):
  tb_core.spice + tb_core.ctl     power-up from zero at 27 and -40 C, per corner and supply: the settled state (every
                                  node) that the DC ops start from; also every DC op's second method
  tb_core.spice + tb_core_dc.ctl  op from that state: Vref, supply current, core nodes at 13 temperatures
                                                                                  -> vref_nom, vref_tc_box,
                                                                                     vref_line_reg, core_current
  tb_core.spice + tb_core_ac.ctl  op from the DC op's state, then PSRR (ac on VDD), noise at Vref, Tian loop
                                  probe                                           -> psrr_dc, psrr_1meg,
                                                                                     noise_1k, pm_core
                                  the amplifier's DC gain: the Tian voltage drive alone at 0.01 and 0.1 Hz,
                                  below its dominant pole (blocks/amp checks the two agree) -> amp_gain
                                  the same PSRR run, 20 points per decade: its lowest value over 1 Hz..10 MHz
                                  and where                                       -> psrr_min_band, and
                                  beside it per corner, with plot psrr_sweep.png  -> info_psrr_sweep
  (no bench yet)                  the clocked core (chopped amplifier, rotated mirror) with its clock cell is
                                  being built: vref_ripple gets no entry, so it stands as NO MEASUREMENT (the
                                  spec check, the report, the unmet list), never a figure made up here
  tb_core.spice + tb_core_dc.ctl  the op at 1.2 V, 13 temperatures, with the xhigh_po body's tc1 at 0.75x and
                                  1.25x the kit's card (dovetail.kit tc1_scale; 1x: the op grid's own points),
                                  at tt and the corner vref_tc_box finds worst     -> info_tc_tc1
  tb_core.spice + tb_core_dc.ctl  mismatch MC, 27 C, 1.2 V, per corner (each sample from the state)
                                                                                  -> vref_spread_3s, and its 95 %
                                                                                     interval info_spread_interval
  tb_strip_mm                     mismatch MC of one xhigh_po strip per size      -> info_strip_mismatch
  tb_core.spice + tb_core_bias.ctl the NB/PB line currents, PG and A at tt, 27 C, 1.2 V: the amplifier-alone
                                  bench's stand-in figures are held to them (tests/test_schgen.py)
  blocks/startup tb_startup       the core with its start-up from a 10 us ramp    -> startup_time
Every row entry also carries "typ": the same figure at tt, 1.2 V, 27 C where the row's grid has that point (the
box TC of the tt curve at 1.2 V, the line regulation of the tt curve at 27 C, the spread of the tt corner's MC), and
"typ_at" (None for a swept quantity); where the grid lacks that point, "typ_note" says so instead.  Plot data for
the datasheet (information entries with a "data" dict of plain lists, read from the runs above, never a run of
their own): info_vref_curves (Vref against temperature per corner at 1.2 V, the box of vref_tc_box's curve),
info_psrr_curves (the kept PSRR curves at psrr_dc's and psrr_1meg's worst points and at tt, 1.2 V, 27 C),
info_noise_spectrum (the kept noise spectra, noise_file(), at noise_1k's worst point and at tt, 1.2 V, 27 C),
info_spread_samples (the spread MC's Vref samples at its worst corner and at tt).
Every core bench includes the start-up cell (blocks/startup) beside the core, as the tile does.
Every operating point is checked for physics (branch current 1..20 uA, Vref 0.3..0.7 V, settled): a point in
the zero state or at an absurd voltage runs once more by the power-up from zero; if that fails too it is a
failed point, never a figure.  The ac bench's op is checked whole (ac_unphysical): Vref and node A in range, every
node of the circuit within the rails (its lowest and highest node voltage, kept by tb_core_ac.ctl from sensing
sources over every node, node_range_sources), the op the one under every figure (each ac and noise analysis runs
an op of its own: tb_core_ac.ctl keeps how far any of them moved from the checked op, op_moved), the loop settled
(the amplifier's input difference within 1 mV), the amplifier's DC gain and the loop gain at low frequency in
range; a point that fails any of them makes every ac row an error naming the point and why, never a figure.
"""
from __future__ import annotations

import dataclasses
import math
import re
import statistics
from pathlib import Path

import numpy as np

from dovetail.typical import TYP, is_typ, set_typ, typ_point  # noqa: F401 (used by the amp's rows too)
from dovetail import BUILD
from dovetail import blockbench as bb
from dovetail import measures as M
from dovetail.harness import run_grid, run_mc
from dovetail.sim import SimError

TEMPS_TC = (-40.0, -25.0, -10.0, 5.0, 20.0, 27.0, 35.0, 50.0, 65.0, 80.0, 95.0, 110.0, 125.0)
TEMPS_AC = (-40.0, 27.0, 125.0)
VDDS = (1.0, 1.2, 1.3)
CI_CORNERS = ("tt", "ss", "ff")      # tt and the two process extremes (slow and fast for both devices)
ALL_CORNERS = ("tt", "ss", "ff", "sf", "fs")
OP_OUT = ("vref", "idd", "va", "vb", "vpg", "vid", "vdrift", "idrift")
MAX_DATA_POINTS = 400                               # points per curve of an information entry's plot data


def info_data(name: str, fn, *args) -> dict:
    """fn(*args), an information entry with plot data; one that fails is NaN naming why (plot data never hides or
    replaces a figure, nor fails the block)."""
    try:
        return fn(*args)
    except Exception as e:
        return {"value": math.nan, "what": f"{name}: not drawn: {type(e).__name__}: {str(e)[:200]}"}


def _near(p, where) -> bool:
    """The point stands where a row entry names it (corner, supply, temperature)."""
    return p.get("corner") == where.get("corner") and all(
        where.get(k) is not None and math.isclose(float(p[k]), float(where[k])) for k in ("vdd", "temp"))


def floats(x) -> list:
    """Plain floats for an information entry's data (JSON)."""
    return [float(v) for v in np.asarray(x, float).ravel()]


def thin(n: int, keep: int = MAX_DATA_POINTS) -> np.ndarray:
    """Indices of at most `keep` of n samples, evenly spread, first and last kept."""
    if n <= keep:
        return np.arange(n)
    return np.unique(np.round(np.linspace(0, n - 1, keep)).astype(int))


def read_kept(f: Path, keys, grid=None):
    """A curve a bench kept (npz): ({key: array}, None), or (None, why) when it is missing, unreadable, empty, not
    finite, or older than the run of `grid` (a file left by an earlier run: the run's results file, written when
    it ended, dates the run's start by its elapsed time; a planted grid has none)."""
    if not f.is_file():
        return None, f"no kept curve {f.name}"
    res, el = getattr(grid, "path", None), getattr(grid, "elapsed_s", None)
    if res is not None and el is not None and Path(res).is_file():
        if f.stat().st_mtime < Path(res).stat().st_mtime - float(el) - 2.0:
            return None, f"the kept curve {f.name} is older than the run"
    try:
        with np.load(f) as d:
            out = {k: np.asarray(d[k], float) for k in keys}
    except Exception as e:          # a damaged file: no curve, never a crash
        return None, f"the kept curve {f.name} does not read ({type(e).__name__})"
    if any(v.size == 0 or not np.all(np.isfinite(v)) for v in out.values()) or len({v.size for v in out.values()}) != 1:
        return None, f"the kept curve {f.name} is empty, not finite or ragged"
    return out, None


def _startup():
    """blocks/startup/characterize.py (its ramp grid is memoised: the start-up block reuses this run)."""
    import importlib.util
    f = Path(__file__).parent.parent / "startup" / "characterize.py"
    sp = importlib.util.spec_from_file_location("startup_characterize", f)
    m = importlib.util.module_from_spec(sp)
    sp.loader.exec_module(m)
    return m


def physical(v: dict) -> str | None:
    if not (1e-6 <= v["idd"] <= 20e-6):
        return f"supply current {v['idd'] * 1e6:.3g} uA: not the working point (zero state or absurd)"
    if not (0.3 <= v["vref"] <= 0.7):
        return f"Vref {v['vref']:.4g} V out of the physical range"
    if "vdrift" in v and (abs(v["vdrift"]) > 20e-6 or abs(v["idrift"]) > 0.01 * v["idd"]):
        return f"not settled: Vref moved {v['vdrift'] * 1e6:.3g} uV, current {v['idrift'] * 1e9:.3g} nA in the last 0.1 ms"
    return None


def _states(blocks_dir=None, kind="powerup") -> Path:
    """Where settled node voltages are kept (one tree per blocks folder): `powerup` = the power-up transients at
    27 C (the start of every DC op), `dc` = the DC ops of the op grid (the start of the ac ops)."""
    from dovetail.harness import RESULTS
    return RESULTS / "core" / "core" / "states" / ("main" if blocks_dir is None else Path(blocks_dir).parent.name) / kind


def powerup_bench(blocks_dir=None, states=False):
    """The power-up from zero (tb_core.ctl: VDD ramps in 10 us, 300 us in all); with states=True each grid point
    keeps its settled node voltages."""
    # the power-up takes about 3100 accepted points (0.1 us step, reltol 1e-4): 10000 is the count
    return bb.load("core", "core", outputs=OP_OUT, ctl="core", blocks_dir=blocks_dir, max_points=10000,
                   state_dir=_states(blocks_dir) if states else None)


def _powerup_text(_measure: str) -> str:
    """The DC op bench's second method: the power-up transient from zero once per clock phase, averaged as the
    ops are (tb_core_avg.ctl)."""
    return bb.bench_files("core", "core_avg")[1].read_text()


POWERUP_TEMPS = (27.0, -40.0)   # the power-up states the DC ops start from: Newton from the 27 C state fails at
                                # -40 C (gmin stepping, 15-60 s per op), from the -40 C state it converges at once


def _state_at(blocks_dir=None, kind="powerup", temps=None):
    """nodeset(cond) -> the kept state of `kind` at the same corner, view and supply, and at the same temperature
    (temps None) or the nearest of `temps`; None where there is none."""
    from dovetail.harness import state_file

    def at(cond):
        t = float(cond["temp"]) if temps is None else min(temps, key=lambda x: abs(x - float(cond["temp"])))
        f = state_file(_states(blocks_dir, kind), {**cond, "temp": t})
        return f if f.is_file() else None
    return at


def op_bench(blocks_dir=None, states=False, tc1_scale=1.0):
    """The DC op bench (tb_core_dc.ctl) started from the power-up state (powerup_states() must have run for its
    corners and supplies); with states=True each grid point keeps its node voltages for the ac bench.  A point
    or Monte Carlo sample whose figures are not physical (physical()) runs once more by the power-up transient
    from zero; both runs are recorded.  tc1_scale != 1 (the TC study, never a spec figure): the xhigh_po body's
    tc1 is the kit's times that scale, in the ops and in their second method; such a bench keeps no state."""
    if tc1_scale != 1.0 and states:
        raise ValueError("a tc1-scaled op keeps no state: the ac bench starts from the kit's own model's states")
    return bb.load("core", "core", outputs=OP_OUT, ctl="core_dc", blocks_dir=blocks_dir, max_points=5000,
                   nodeset=_state_at(blocks_dir, "powerup", POWERUP_TEMPS),
                   state_dir=_states(blocks_dir, "dc") if states else None,
                   absurd=physical, retry=_powerup_text, res_tc1_scale=tc1_scale)


_POWERED: set = set()       # (corner, vdd, view, blocks_dir) whose power-up states this process has written


def powerup_states(corners, view="schematic", blocks_dir=None, vdds=VDDS):
    """The power-up at POWERUP_TEMPS of every (corner, supply) not yet run in this process: the settled states
    every DC op starts from (a state left by an earlier process is never used: the schematic may have changed)."""
    todo_c = [c for c in corners if any((c, v, view, str(blocks_dir)) not in _POWERED for v in vdds)]
    todo_v = [v for v in vdds if any((c, v, view, str(blocks_dir)) not in _POWERED for c in corners)]
    if not todo_c:
        return None
    g = run_grid(powerup_bench(blocks_dir, states=True), corners=todo_c, vdds=todo_v, temps=POWERUP_TEMPS,
                 views=(view,),
                 run=f"powerup_{view}" if blocks_dir is None else f"powerup_{Path(blocks_dir).parent.name}")
    _POWERED.update((c, v, view, str(blocks_dir)) for c in todo_c for v in todo_v)
    return g


def op_grid(corners, view="schematic", blocks_dir=None, vdds=VDDS):
    """The op grid (13 temperatures x VDD) over the corners, by DC ops from the power-up states, run once per
    process (the ac grid's ops start from its states)."""
    def run():
        powerup_states(corners, view, blocks_dir, vdds)
        return run_grid(op_bench(blocks_dir, states=True), corners=corners, vdds=vdds, temps=TEMPS_TC, views=(view,),
                        run=None if blocks_dir is None else f"grid_{Path(blocks_dir).parent.name}")
    return bb.memo(("core_op", tuple(corners), view, str(blocks_dir), tuple(vdds)), run)


PSRR_RANGE = (1.0, 10e6)        # Hz: the PSRR sweep's information range (the rows read 1 Hz and 1 MHz)
PSRR_PER_DECADE = 20            # points per decade the sweep must have there (tb_core_ac.ctl: ac dec 20)
WAVE_DIR = BUILD / "waves" / "core"


def psrr_file(cond, blocks_dir=None) -> Path:
    """Where the ac bench keeps a point's PSRR curve over PSRR_RANGE (build/, for the report's plot)."""
    tree = "main" if blocks_dir is None else Path(blocks_dir).parent.name
    return WAVE_DIR / tree / (f"psrr_{cond['view']}_{cond['corner']}_{float(cond['vdd']):g}_"
                              f"{float(cond['temp']):g}.npz")


NOISE_RANGE = (100.0, 10e3)     # Hz: the noise run of tb_core_ac.ctl (noise ... dec 10 100 10k)


def noise_file(cond, blocks_dir=None) -> Path:
    """Where the ac bench keeps a point's Vref noise spectrum over NOISE_RANGE (build/, for the datasheet)."""
    tree = "main" if blocks_dir is None else Path(blocks_dir).parent.name
    return WAVE_DIR / tree / (f"noise_{cond['view']}_{cond['corner']}_{float(cond['vdd']):g}_"
                              f"{float(cond['temp']):g}.npz")


def _keep_noise(cond, f, d, blocks_dir=None) -> None:
    """Keep the point's noise spectrum (uV/rtHz) over NOISE_RANGE (noise_1k has been read from it: positive and
    finite); a file that cannot be written leaves none of the point (never an older run's)."""
    dst = noise_file(cond, blocks_dir)
    f, d = np.asarray(f, float), np.abs(np.asarray(d))
    keep = (f >= NOISE_RANGE[0] * (1 - 1e-9)) & (f <= NOISE_RANGE[1] * (1 + 1e-9))
    try:
        dst.parent.mkdir(parents=True, exist_ok=True)
        np.savez(dst, f=f[keep], uv_rthz=d[keep] * 1e6)
    except OSError:                 # the spectrum is information: never a failed ac point
        dst.unlink(missing_ok=True)


def _post_ac(cond, w, blocks_dir=None):
    T = M.tian_loop_gain(w["tv1"][1], w["ti1"][1], w["tv2"][1], w["ti2"][1])
    try:
        m = M.loop_metrics(w["tv1"][0], T)
    except M.MeasureError:
        # e.g. the op in the zero state (no loop to probe): _ac_rows reports the point's operating point as
        # unphysical; a physical point with no loop metrics is reported as a failed probe, never a figure
        m = {"pm_deg": math.nan, "ugf_hz": math.nan}
    # the loop gain at the probe's lowest frequency (10 Hz), read whether or not the metrics above were found: part
    # of the whole-op check (ac_unphysical), which takes a loop gain outside LOOP_GAIN_DB as no working loop
    out = {"noise_1k": M.noise_density_at(w["nz"][0], w["nz"][1], 1e3) * 1e6, "pm": m["pm_deg"],
           "ugf": m["ugf_hz"], "loop_dc_db": float(20 * np.log10(np.abs(T[0])))}
    f, h = w["psg"]
    try:
        out["psrr_min"], out["f_psrr_min"] = M.psrr_min_db(f, h, *PSRR_RANGE, PSRR_PER_DECADE)
    except M.MeasureError:          # no figure (psrr_sweep() says where), never a failed grid
        out["psrr_min"], out["f_psrr_min"] = math.nan, math.nan
    keep = (f >= PSRR_RANGE[0] * (1 - 1e-9)) & (f <= PSRR_RANGE[1] * (1 + 1e-9))
    mag = np.abs(h[keep])
    if mag.size and np.all(mag > 0):
        dst = psrr_file(cond, blocks_dir)
        dst.parent.mkdir(parents=True, exist_ok=True)
        np.savez(dst, f=f[keep], psrr_db=-20 * np.log10(mag))
    _keep_noise(cond, *w["nz"], blocks_dir)
    return out


# ------------------------------------------------------------------ the ac op's node range

_TWO_NODES = set("rcldvib")         # element letters with two nodes first (B: the behavioural source)
_FOUR_NODES = set("meg")            # MOSFET (d g s b), controlled sources E and G (out+ out- in+ in-)


def _logical_lines(text: str) -> list[list[str]]:
    """The tokens of each line of a netlist, continuation lines (+) joined, comments and blank lines left out."""
    out: list[list[str]] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += s[1:].split()
        else:
            out.append(s.split())
    return out


def _subckts(text: str) -> dict:
    """{name: (ports, element lines)} of the .subckt definitions of a netlist (lower case, as ngspice names)."""
    subs, cur = {}, None
    for toks in _logical_lines(text):
        head = toks[0].lower()
        if head == ".subckt":
            cur = (toks[1].lower(), [t.lower() for t in toks[2:] if "=" not in t], [])
        elif head == ".ends" and cur is not None:
            subs[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None and not head.startswith("."):
            cur[2].append([t.lower() for t in toks])
    return subs


def _element_nodes(toks: list[str], subs: dict) -> tuple[list[str], str | None]:
    """(the nodes of one element line, the subcircuit it instantiates when that is one of `subs`, else None)."""
    kind = toks[0][0]
    if kind == "x":
        pos = [t for t in toks[1:] if "=" not in t]
        return pos[:-1], (pos[-1] if pos[-1] in subs else None)
    if kind in _TWO_NODES:
        return toks[1:3], None
    if kind in _FOUR_NODES:
        return toks[1:5], None
    if kind in "fhq":                   # current-controlled sources (2 nodes), a bipolar (c b e)
        return toks[1:3 if kind in "fh" else 4], None
    if kind == "k":                     # mutual inductance: no node
        return [], None
    raise SimError(f"node range: element {toks[0]!r} of unknown kind", {"bench": "core_ac"})


GROUND = ("0", "gnd")


def circuit_nodes(text: str) -> list[str]:
    """Every node of a bench circuit as ngspice names it (e.g. xdut.xamp.cz): the top level's elements and, through
    the netlists the circuit includes, every level of the project's own subcircuits (a kit device's inner nodes
    are its own, between its terminals); ground left out.  Sorted."""
    subs: dict = {}
    for inc in re.findall(r"^\.include\s+(\S+)\s*$", text, re.M | re.I):
        f = Path(inc.strip("'\""))
        if f.is_file():
            subs.update(_subckts(f.read_text()))
    nodes: set = set()

    def walk(lines, prefix, ports):
        for toks in lines:
            if toks[0].startswith("."):
                continue
            names, sub = _element_nodes(toks, subs)
            here = [n if n in GROUND else ports.get(n, prefix + n) for n in names]
            nodes.update(n for n in here if n not in GROUND)
            if sub is not None:
                sports, body = subs[sub]
                if len(sports) != len(here):
                    raise SimError(f"node range: {toks[0]} gives {len(here)} nodes to {sub}'s {len(sports)} ports",
                                   {"bench": "core_ac"})
                walk(body, prefix + toks[0] + ".", dict(zip(sports, here)))
    top, depth = [], 0
    for toks in _logical_lines(text):
        head = toks[0].lower()
        depth += head == ".subckt"
        if depth == 0 and not head.startswith("."):
            top.append([t.lower() for t in toks])
        depth -= head == ".ends"
    walk(top, "", {})
    return sorted(nodes)


def _fold(fn: str, terms: list[str]) -> str:
    """fn over every term as a balanced tree of two-argument calls (min/max of a B source)."""
    while len(terms) > 1:
        terms = [f"{fn}({a},{b})" for a, b in zip(terms[::2], terms[1::2])] + terms[len(terms) - len(terms) % 2:]
    return terms[0]


def _wrapped(line: str, width: int = 200) -> str:
    """A long netlist line split after commas and before plus signs into continuation lines."""
    out, cur = [], ""
    for part in re.split(r"(?<=,)|(?=\+)", line):
        if cur and len(cur) + len(part) > width:
            out.append(cur)
            cur = "+ "
        cur += part
    return "\n".join(out + [cur])


NODE_MIN, NODE_MAX, NODE_SUM = "dvt_vmin", "dvt_vmax", "dvt_vsum"


def node_range_sources(text: str) -> str:
    """Three behavioural sources whose voltages are the lowest, the highest and the sum of the node voltages of the
    circuit `text` (circuit_nodes()): tb_core_ac.ctl keeps the first two after its op (vmin_op, vmax_op) and holds
    all three, with the core's nets, to the op of each of its analyses (op_moved).  They only sense: each drives a
    node of its own that nothing else touches, so the circuit's solution is the same with them."""
    nodes = circuit_nodes(text)
    if not nodes:
        raise SimError("node range: the bench circuit has no node", {"bench": "core_ac"})
    terms = [f"v({n})" for n in nodes]
    return (f"* the op's node range over its {len(nodes)} nodes (blocks/core/characterize.py node_range_sources)\n"
            + _wrapped(f"B{NODE_MIN} {NODE_MIN} 0 V={_fold('min', terms)}") + "\n"
            + _wrapped(f"B{NODE_MAX} {NODE_MAX} 0 V={_fold('max', terms)}") + "\n"
            + _wrapped(f"B{NODE_SUM} {NODE_SUM} 0 V={'+'.join(terms)}") + "\n")


def with_node_range(circuit):
    """A bench's circuit(view) with node_range_sources() after it."""
    def text(view):
        t = circuit(view) if callable(circuit) else circuit
        return t.rstrip("\n") + "\n" + node_range_sources(t)
    return text


AC_OUT = ("psrr_dc", "psrr_1meg", "amp_gain_db", "amp_gain_droop_db", "vref_op", "va_op", "vmin_op", "vmax_op",
          "vid_op", "op_moved")


def ac_bench(blocks_dir=None):
    """The ac bench; each point's op starts from the op grid's settled state at that point (every node set),
    which converges in a few Newton iterations where the op from a few guessed nodes took minutes of gmin and
    source stepping and could land in the zero state.  Each point keeps its PSRR curve (psrr_file()) and its Vref
    noise spectrum (noise_file())."""
    # count: the longest analyses are the 161-point ac sweeps (20 per decade over 8 decades; the noise run 21, the
    # amplifier's DC gain run 2):
    # 1000 (tests/test_core_info.py holds every analysis of tb_core_ac.ctl below it)
    b = bb.load("core", "core_ac", outputs=AC_OUT, blocks_dir=blocks_dir,
                noise=True, nodeset=_state_at(blocks_dir, "dc"), max_points=1000,
                waves={"tv1": "{$tp}.v1", "ti1": "{$tp}.i1", "tv2": "v(pg)", "ti2": "i(v.xdut.vi_tian)",
                       "nz": "{$np}.onoise_spectrum", "psg": "{$sp}.psg"},
                post=lambda cond, w: _post_ac(cond, w, blocks_dir))
    # the op's lowest, highest and summed node voltage come from three sensing sources over every node (vmin_op,
    # vmax_op; op_moved compares them, with the core's nets, to the op of each analysis)
    return dataclasses.replace(b, circuit=with_node_range(b.circuit))


def _worst(points, key, fn=max, pick=None):
    pts = [p for p in points if (pick is None or pick(p))]
    best = fn(pts, key=lambda p: key(p))
    return best, key(best)


def _worst_curve(points, corners, fixed, values, sweep, measure):
    """Worst |measure(sweep, Vref)| over corners x `fixed` values (e.g. TC per corner and VDD)."""
    out = []
    for c in corners:
        for x in values:
            pts = sorted((p for p in points if p["corner"] == c and p[fixed] == x), key=lambda p: p[sweep])
            where = {"corner": c, "vdd": None, "temp": None, fixed: x}
            out.append((measure([p[sweep] for p in pts], [p["values"]["vref"] for p in pts]), where))
    return max(out, key=lambda r: abs(r[0]))


def _entry(value, bench, p, **extra):
    e = {"value": float(value), "bench": bench, "corner": p.get("corner"), "vdd": p.get("vdd"),
         "temp": p.get("temp"), "seed": p.get("seed"), "view": p.get("view", "schematic")}
    e.update(extra)
    return e


def measure(mode: dict, view: str = "schematic", blocks_dir=None) -> dict:
    corners = CI_CORNERS if mode.get("ci") else ALL_CORNERS
    rows = op_rows(corners, view, blocks_dir)
    try:
        a = ac_grid(corners, view, blocks_dir)
    except SimError as e:           # a point without a working core (no loop gain) fails these rows
        for r in AC_ROWS:
            rows[r] = {"error": str(e).splitlines()[0][:300], "bench": "core_ac", **e.context}
        a = None
    if a is not None:
        _ac_rows(a, rows)
    rows["info_psrr_curves"] = info_data("PSRR curves", psrr_curves, a, rows, blocks_dir)
    rows["info_noise_spectrum"] = info_data("noise spectra", noise_spectrum, a, rows, blocks_dir)
    _spread(mode, corners, view, rows, blocks_dir)
    _yield(mode, view, rows, blocks_dir)
    if a is None:
        rows["info_psrr_sweep"] = {"value": math.nan, "bench": "core_ac",
                                   "what": "PSRR sweep: " + rows["psrr_dc"]["error"][:200]}
    else:
        rows["info_psrr_sweep"] = psrr_sweep(a, view, blocks_dir)
    rows["info_tc_tc1"] = tc_tc1(rows, corners, view, blocks_dir)
    rows["startup_time"] = _startup().ramp_rows(corners, view, blocks_dir)["startup_time"]
    clk_rows(mode, corners, view, rows, blocks_dir)
    rows["info_pnp_noise"] = pnp_noise(corners, view, blocks_dir)
    rows["info_strip_mismatch"] = strip_mismatch(view, blocks_dir, seed0=mode.get("seed0", 1))
    try:
        rows["info_core_sensitivity"] = sensitivity(view, blocks_dir, seed0=mode.get("seed0", 1))
    except SimError as e:
        rows["info_core_sensitivity"] = {"value": math.nan, "what": f"sensitivity failed: {e}"}
    return rows


def _yield(mode, view, rows, blocks_dir=None):
    """Information for the tile's mc_yield row: the 40-sample (CI) mismatch MC at VDD 1.0 V, ss, -40 C.
    A sample passes when it reaches the working point, draws <= 10 uA and its Vref is within the
    +-2 % band of the spread row around Vref(tt, 27 C, 1.2 V)."""
    vtt = rows.get("vref_nom", {}).get("value")
    n = mode.get("mc", 40)
    if vtt is None:
        rows["info_core_mc_yield"] = {"value": math.nan, "bench": "core MC", "corner": "ss", "vdd": 1.0,
                                      "temp": -40.0, "samples": n, "unit": "%",
                                      "what": "core MC yield: not run, Vref(tt, 27 C, 1.2 V) was not measured "
                                              "(the band is relative to it)"}
        return
    powerup_states(("ss",), view, blocks_dir, (1.0,))
    mc = run_mc(op_bench(blocks_dir), n=n, corner="ss", vdds=(1.0,), temps=(-40.0,), view=view,
                run=f"mc_yield_ss_{view}",
                seed0=mode.get("seed0", 1))
    ok, why = 0, {}
    for s in mc.samples:
        pv = s["points"][0]["values"] if s["ok"] and s.get("points") else None
        bad = "failed" if pv is None else physical(pv)
        if not bad and pv["idd"] > 10e-6:
            bad = "core current > 10 uA"
        if not bad and (vtt is None or abs(pv["vref"] - vtt) > 0.02 * vtt):
            bad = "Vref outside +-2 % of Vref(tt)"
        if bad:
            why[bad.split(":")[0]] = why.get(bad.split(":")[0], 0) + 1
        else:
            ok += 1
    rows["info_core_mc_yield"] = {"value": 100.0 * ok / n, "bench": "core MC", "corner": "ss", "vdd": 1.0,
                                  "temp": -40.0, "samples": n, "seed0": mode.get("seed0", 1), "fails": why,
                                  "unit": "%", "what": "core MC yield (working point, <= 10 uA, Vref within "
                                                       "+-2 % of Vref(tt)); feeds the tile's mc_yield row"}


def ac_grid(corners, view="schematic", blocks_dir=None):
    """The ac bench over corners x VDD x (-40, 27, 125) C (shared by the core's and the amp's rows)."""
    def run():
        try:
            op_grid(corners, view, blocks_dir)      # the settled states the ac ops start from
        except SimError:
            pass                                    # points without a state start from the bench's guess
        return run_grid(ac_bench(blocks_dir), corners=corners, vdds=VDDS, temps=TEMPS_AC, views=(view,))
    return bb.memo(("core_ac", tuple(corners), view, str(blocks_dir)), run)


def spread_mc(corner, n, seed0, view="schematic", blocks_dir=None):
    """Mismatch MC of the op bench at one corner, 27 C, 1.2 V (shared by the spread and offset rows)."""
    def run():
        powerup_states((corner,), view, blocks_dir, (1.2,))
        return run_mc(op_bench(blocks_dir), n=n, corner=corner, vdds=(1.2,), temps=(27.0,), view=view,
                      run=f"mc_spread_{corner}_{view}", seed0=seed0)
    return bb.memo(("core_mc", corner, n, seed0, view, str(blocks_dir)), run)


def op_rows(corners, view="schematic", blocks_dir=None, vdds=VDDS) -> dict:
    """vref_nom, vref_tc_box, vref_line_reg, core_current from the op grid (13 temperatures x 3 VDD)."""
    rows: dict = {}
    try:
        g = op_grid(corners, view, blocks_dir, vdds)
    except SimError as e:
        for r in ("vref_nom", "vref_tc_box", "vref_line_reg", "core_current"):
            rows[r] = {"error": str(e).splitlines()[0][:300], "bench": "core", **e.context}
        rows["info_vref_curves"] = info_data("Vref curves", vref_curves, None, rows)
        return rows
    bad = [(p, physical(p["values"])) for p in g.points if physical(p["values"])]
    if bad:
        p, why = bad[0]
        err = f"{len(bad)} of {len(g.points)} operating points not physical, first {p['corner']} " \
              f"{p['vdd']} V {p['temp']} C: {why}"
        if p.get("tries"):
            first = p["tries"][0]["absurd"]
            err += f" (both methods: first run {first}; again with a 4x smaller time step: {p['tries'][1]['absurd']})"
        for r in ("vref_nom", "vref_tc_box", "vref_line_reg", "core_current"):
            rows[r] = {"error": err, "bench": "core", "corner": p["corner"], "vdd": p["vdd"], "temp": p["temp"]}
    else:
        p0 = next((p for p in g.points if p["corner"] == "tt" and p["vdd"] == 1.2 and p["temp"] == 27.0), None)
        if p0 is None:                  # (vref_nom is read there: a grid without that point has no figure for it)
            rows["vref_nom"] = {"error": "the op grid has no tt, 1.2 V, 27 C point", "bench": "core", **TYP}
        else:
            rows["vref_nom"] = set_typ(_entry(p0["values"]["vref"], "core", p0), p0["values"]["vref"])
        tc, where = _worst_curve(g.points, corners, "vdd", vdds, "temp", M.tc_box_ppm)
        rows["vref_tc_box"] = set_typ(_entry(tc, "core", where),
                                      *_typ_curve(g.points, "vdd", TYP["vdd"], "temp", M.tc_box_ppm), temp=None)
        if len(vdds) > 1:               # (a one-supply run, e.g. the R1 fault test, has no line regulation)
            lr, where = _worst_curve(g.points, corners, "temp", TEMPS_TC, "vdd", M.line_regulation_mv_per_v)
            typ, why = _typ_curve(g.points, "temp", TYP["temp"], "vdd", M.line_regulation_mv_per_v)
            rows["vref_line_reg"] = set_typ(_entry(abs(lr), "core", where), None if typ is None else abs(typ), why,
                                            vdd=None)
        p, i = _worst(g.points, lambda p: p["values"]["idd"])
        rows["core_current"] = set_typ(_entry(i * 1e6, "core", p), None if p0 is None else p0["values"]["idd"] * 1e6)
    rows["info_vref_curves"] = info_data("Vref curves", vref_curves, g, rows)
    return rows


def _typ_curve(points, fixed, x, sweep, measure):
    """(measure over the tt curve at fixed = x, None) by the rows' method (_worst_curve), or (None, why)."""
    pts = [p for p in points if p["corner"] == TYP["corner"] and math.isclose(float(p[fixed]), x)]
    if len({p[sweep] for p in pts}) < 2:
        return None, f"the grid has no tt curve at {fixed} {x:g}"
    try:
        return _worst_curve(pts, (TYP["corner"],), fixed, (pts[0][fixed],), sweep, measure)[0], None
    except M.MeasureError as e:
        return None, f"the tt curve at {fixed} {x:g} gives no figure: {e}"


def vref_curves(g, rows, vdd=TYP["vdd"]) -> dict:
    """info_vref_curves: Vref against temperature per corner at `vdd` from the op grid (its 13 temperatures), and
    the box of the curve vref_tc_box reports (its corner and supply, at whatever supply it lies: that curve is
    given as worst_curve too when its supply is not `vdd`); the figure: that box's TC (vref_tc_box's figure)."""
    what = (f"Vref against temperature per corner at VDD {vdd:g} V (the op grid's {len(TEMPS_TC)} temperatures) "
            f"and the box of vref_tc_box's curve; the figure: its box TC")
    row = rows.get("vref_tc_box", {})
    if g is None or "error" in row or "value" not in row:
        return {"value": math.nan, "bench": "core", "unit": "ppm/C",
                "what": f"{what}: not drawn, the op grid has no figure ({str(row.get('error', 'no vref_tc_box'))[:160]})"}

    def curve(c, v):
        cur = sorted((p for p in g.points if p["corner"] == c and math.isclose(float(p["vdd"]), float(v))),
                     key=lambda p: p["temp"])
        return floats([p["temp"] for p in cur]), floats([p["values"]["vref"] for p in cur])
    curves = []
    for c in dict.fromkeys(p["corner"] for p in g.points):
        t, v = curve(c, vdd)
        if t:
            curves.append({"corner": c, "temp": t, "vref": v})
    wc, wv = row["corner"], row["vdd"]
    t, v = curve(wc, wv)
    box = {"corner": wc, "vdd": float(wv), "tmin": min(t), "tmax": max(t), "vmin": min(v), "vmax": max(v),
           "tc_ppm": M.tc_box_ppm(t, v)}
    data = {"vdd": float(vdd), "curves": curves, "box": box}
    if not math.isclose(float(wv), vdd):
        data["worst_curve"] = {"corner": wc, "vdd": float(wv), "temp": t, "vref": v}
    return {"value": box["tc_ppm"], "bench": "core", "unit": "ppm/C", "corner": wc, "vdd": float(wv),
            "what": what + ("" if curves else f" (the grid has no curve at {vdd:g} V)"), "data": data}


RAIL_MARGIN = 0.05                  # V: every node of an ac op lies within -RAIL_MARGIN .. VDD + RAIL_MARGIN
AMP_GAIN_DB = (40.0, 160.0)         # dB: the amplifier's DC gain (amp_gain_db) of an op where it works
LOOP_GAIN_DB = (40.0, 160.0)        # dB: the loop gain at the probe's lowest frequency (loop_dc_db) of such an op
OP_MOVED_MAX = 1e-3                 # V: the most the op of any ac or noise analysis may differ from the bench's op
                                    # (op_moved: the core's nets, the lowest, highest and summed node voltage)
VID_MAX = 1e-3                      # V: the amplifier's input difference V(B) - V(A) the loop settles at (vid_op):
                                    # its systematic offset is tens of uV over the grid; more means the amplifier
                                    # does not set its output alone (e.g. the start-up's kick still on)


def ac_unphysical(p) -> str | None:
    """Why an ac point's operating point is not the working point, or None: the op is checked whole, not by two
    nodes alone: Vref and node A in range, every node of the circuit within the rails (vmin_op, vmax_op, with
    RAIL_MARGIN), the loop settled (the amplifier's input difference vid_op within VID_MAX), the amplifier's DC gain
    (amp_gain_db) and the loop gain at low frequency (loop_dc_db) in their ranges; and the op is the one under every
    figure: each ac and noise analysis runs an op of its own, which must be this op (op_moved within OP_MOVED_MAX).
    A figure the bench did not record (missing or not a number) fails its term."""
    v = p["values"]
    g = lambda k: v.get(k, math.nan)        # noqa: E731
    vdd = float(p["vdd"])
    if not 0.3 <= g("vref_op") <= 0.7:
        return f"Vref {g('vref_op'):.4g} V out of the physical range 0.3..0.7 V"
    if not 0.3 <= g("va_op") <= 1.0:
        return f"V(A) {g('va_op'):.4g} V out of the physical range 0.3..1 V"
    lo, hi = g("vmin_op"), g("vmax_op")
    if not (lo >= -RAIL_MARGIN and hi <= vdd + RAIL_MARGIN):
        return (f"a node past a rail: node voltages {lo:.4g} .. {hi:.4g} V, the rails 0 .. {vdd:g} V "
                f"(+-{RAIL_MARGIN * 1e3:g} mV)")
    m = g("op_moved")
    if not m <= OP_MOVED_MAX:
        return (f"the analyses ran at other ops: their ops differ from the checked op by up to {m * 1e3:.4g} mV (at "
                f"most {OP_MOVED_MAX * 1e3:g} mV)")
    d = g("vid_op")
    if not abs(d) <= VID_MAX:
        return (f"the loop not settled: the amplifier's input difference V(B) - V(A) is {d * 1e3:.4g} mV (at most "
                f"{VID_MAX * 1e3:g} mV)")
    a = g("amp_gain_db")
    if not AMP_GAIN_DB[0] <= a <= AMP_GAIN_DB[1]:
        return (f"amplifier DC gain {a:.4g} dB, not {AMP_GAIN_DB[0]:g}..{AMP_GAIN_DB[1]:g} dB: the amplifier is "
                f"not in its working range")
    t = g("loop_dc_db")
    if not LOOP_GAIN_DB[0] <= t <= LOOP_GAIN_DB[1]:
        return (f"loop gain {t:.4g} dB at low frequency, not {LOOP_GAIN_DB[0]:g}..{LOOP_GAIN_DB[1]:g} dB: "
                f"no working loop")
    return None


def _ac_physical(p) -> bool:
    """An ac point's operating point is the working point (ac_unphysical finds nothing)."""
    return ac_unphysical(p) is None


AC_ROWS = ("psrr_dc", "psrr_1meg", "psrr_min_band", "noise_1k", "pm_core")     # the rows the ac grid feeds


def _psrr_band_row(points, tv) -> dict:
    """psrr_min_band: the lowest PSRR over PSRR_RANGE of each point's whole PSRR run (20 points per decade, the
    lowest sample refined by a parabola: measures.psrr_min_db, in _post_ac), the least over the ac grid, its point
    and frequency named.  A point without that figure (its sweep too coarse or not covering the range) makes the
    row an error naming it, never a figure from the other points."""
    nan = [p for p in points if not math.isfinite(p["values"].get("psrr_min", math.nan))]
    if nan:
        p = nan[0]
        return {"error": f"no lowest in-band PSRR at {len(nan)} of {len(points)} ac points (the PSRR run too coarse "
                         f"or not covering {PSRR_RANGE[0]:g} Hz..{PSRR_RANGE[1] / 1e6:g} MHz), first {p['corner']} "
                         f"{p['vdd']} V {p['temp']} C", "bench": "core_ac", "corner": p["corner"], "vdd": p["vdd"],
                "temp": p["temp"]}
    p, v = _worst(points, lambda p: p["values"]["psrr_min"], min)
    f = p["values"]["f_psrr_min"]
    return set_typ(_entry(v, "core_ac", p, f_hz=f), tv("psrr_min"))


def _ac_rows(a, rows):
    bad = [(p, why) for p in a.points for why in (ac_unphysical(p),) if why]
    if bad:
        p, why = bad[0]
        for r in AC_ROWS:
            rows[r] = {"error": f"{len(bad)} ac points at an unphysical operating point, first {p['corner']} "
                                f"{p['vdd']} V {p['temp']} C: {why}",
                       "bench": "core_ac", "corner": p["corner"], "vdd": p["vdd"], "temp": p["temp"]}
        return
    t = typ_point(a.points)
    tv = (lambda k: None) if t is None else (lambda k: t["values"][k])
    p, v = _worst(a.points, lambda p: p["values"]["psrr_dc"], min)
    rows["psrr_dc"] = set_typ(_entry(v, "core_ac", p), tv("psrr_dc"))
    p, v = _worst(a.points, lambda p: p["values"]["psrr_1meg"], min)
    rows["psrr_1meg"] = set_typ(_entry(v, "core_ac", p), tv("psrr_1meg"))
    rows["psrr_min_band"] = _psrr_band_row(a.points, tv)
    p, v = _worst(a.points, lambda p: p["values"]["noise_1k"], max,
                  pick=lambda p: p["vdd"] == 1.2 and p["temp"] in (27.0, 125.0))
    rows["noise_1k"] = set_typ(_entry(v, "core_ac", p), tv("noise_1k"))
    nan = [p for p in a.points if math.isnan(p["values"]["pm"])]
    if nan:
        p = nan[0]
        rows["pm_core"] = {"error": f"loop probe failed at {len(nan)} ac points, first {p['corner']} {p['vdd']} V "
                                    f"{p['temp']} C", "bench": "core_ac", "corner": p["corner"], "vdd": p["vdd"],
                           "temp": p["temp"]}
        return
    p, v = _worst(a.points, lambda p: p["values"]["pm"], min)
    rows["pm_core"] = set_typ(_entry(v, "core_ac", p), tv("pm"))


def _kept_curves(a, picks, file, keys, blocks_dir=None):
    """The kept curves (file(point, blocks_dir), arrays `keys`) of the labelled points of the ac grid `a`:
    ([{"label", "corner", "vdd", "temp", key: [...]}], [{"label", ..., "why"}] for those without one)."""
    curves, missing = [], []
    for label, p in picks:
        if p is None:
            missing.append({"label": label, "why": "the ac grid has no such point"})
            continue
        at = {"label": label, "corner": p["corner"], "vdd": float(p["vdd"]), "temp": float(p["temp"])}
        d, why = read_kept(file(p, blocks_dir), keys, a)
        if d is None:
            missing.append({**at, "why": why})
            continue
        k = thin(d[keys[0]].size)
        curves.append({**at, **{key: floats(d[key][k]) for key in keys}})
    return curves, missing


def _curves_entry(a, rows, row_id, what, unit, picks, file, keys, blocks_dir=None) -> dict:
    """An information entry of kept ac curves whose figure is row_id's worst (its point named)."""
    row = rows.get(row_id, {})
    if a is None or "error" in row or "value" not in row:
        return {"value": math.nan, "bench": "core_ac", "unit": unit,
                "what": f"{what}: not drawn, {row_id} has no figure ({str(row.get('error', 'not measured'))[:160]})"}
    curves, missing = _kept_curves(a, picks, file, keys, blocks_dir)
    data = {"curves": curves}
    if missing:
        data["missing"] = missing
    return {"value": row["value"], "bench": "core_ac", "unit": unit, "corner": row["corner"], "vdd": row["vdd"],
            "temp": row["temp"], "data": data,
            "what": what + "".join(f"; no {m['label']} curve: {m['why']}" for m in missing)}


def _row_point(a, rows, row_id):
    """The ac grid's point where row_id names its worst, or None."""
    row = rows.get(row_id, {})
    return None if "error" in row or "value" not in row else next((p for p in a.points if _near(p, row)), None)


def psrr_curves(a, rows, blocks_dir=None) -> dict:
    """info_psrr_curves: PSRR against frequency over PSRR_RANGE (the ac bench's kept curves, psrr_file()) at
    psrr_dc's worst point, psrr_1meg's worst point and tt, 1.2 V, 27 C; the figure: psrr_dc's worst."""
    what = (f"PSRR against frequency, {PSRR_RANGE[0]:g} Hz..{PSRR_RANGE[1] / 1e6:g} MHz (the ac bench's kept "
            f"curves) at psrr_dc's and psrr_1meg's worst points and at tt 1.2 V 27 C; the figure: psrr_dc's worst")
    picks = [] if a is None else [("psrr_dc worst", _row_point(a, rows, "psrr_dc")),
                                  ("psrr_1meg worst", _row_point(a, rows, "psrr_1meg")),
                                  ("typical", typ_point(a.points))]
    return _curves_entry(a, rows, "psrr_dc", what, "dB", picks, psrr_file, ("f", "psrr_db"), blocks_dir)


def noise_spectrum(a, rows, blocks_dir=None) -> dict:
    """info_noise_spectrum: Vref noise density against frequency over NOISE_RANGE (the ac bench's noise run, kept
    as noise_file()) at noise_1k's worst point and at tt, 1.2 V, 27 C; the figure: noise_1k's worst."""
    what = (f"Vref noise density against frequency, {NOISE_RANGE[0]:g} Hz..{NOISE_RANGE[1] / 1e3:g} kHz (the ac "
            f"bench's noise run) at noise_1k's worst point and at tt 1.2 V 27 C; the figure: noise_1k's worst")
    picks = [] if a is None else [("noise_1k worst", _row_point(a, rows, "noise_1k")), ("typical", typ_point(a.points))]
    return _curves_entry(a, rows, "noise_1k", what, "uV/rtHz", picks, noise_file, ("f", "uv_rthz"), blocks_dir)


def _spread(mode, corners, view, rows, blocks_dir=None):
    # Vref spread: mismatch MC at each corner, 27 C, 1.2 V; process shift and mismatch together
    vtt = rows.get("vref_nom", {}).get("value")
    spreads, kept = [], {}
    for c in corners:
        n = mode.get("mc", 40)
        mc = spread_mc(c, n, mode.get("seed0", 1), view, blocks_dir)
        if len(mc.samples) != n:            # a short run is not the specified sample count
            spreads.append((math.inf, c, f"{len(mc.samples)} of {n} Monte Carlo samples ran", 0, 0, 0))
            continue
        vals = []
        for s in mc.samples:
            pv = s["points"][0]["values"] if s["ok"] and s.get("points") else None
            if pv is None or physical(pv):
                vals = None          # a failed sample fails the row: nothing is skipped
                break
            vals.append(pv["vref"])
        if vals is None:
            spreads.append((math.inf, c, f"a Monte Carlo sample failed or left the working point at {c}", 0, 0, 0))
            continue
        if vtt is None:
            spreads.append((math.inf, "tt", "Vref(tt, 27 C, 1.2 V) was not measured (vref_nom has no figure)", 0, 0, 0))
            continue
        mu, sd = statistics.fmean(vals), statistics.stdev(vals)
        spreads.append((max(abs(mu + 3 * sd - vtt), abs(mu - 3 * sd - vtt)) / vtt * 100, c, "", mu, sd, len(vals)))
        kept[c] = vals
    sp, c, why, *stats = max(spreads, key=lambda s: s[0])
    if math.isfinite(sp):
        tt = next((s for s in spreads if s[1] == TYP["corner"]), None)
        rows["vref_spread_3s"] = set_typ(_entry(sp, "core MC", {"corner": c, "vdd": 1.2, "temp": 27.0},
                                                samples=mode.get("mc", 40), seed0=mode.get("seed0", 1)),
                                         None if tt is None else tt[0], "the spread ran no tt corner")
        mu, sd, n = stats
        lo, hi = M.spread_interval_pct(mu, sd, n, vtt)
        rows["info_spread_interval"] = {
            "value": hi, "bench": "core MC", "corner": c, "vdd": 1.2, "temp": 27.0, "samples": n, "unit": "%",
            "what": f"vref_spread_3s's 95 % interval from the chi-square interval of a {n}-sample sigma (the mean as "
                    f"measured), at its worst corner: {lo:.2f} .. {hi:.2f} % around {sp:.2f} % (the upper end given)"}
    else:
        rows["vref_spread_3s"] = {"error": why, "bench": "core MC", "corner": c}
    rows["info_spread_samples"] = info_data("spread samples", spread_samples, rows, kept, vtt)


def _limit(row_id: str, side: str):
    """A row's limit from spec/spec.toml (dovetail.spec), or None when the table does not read."""
    from dovetail import spec
    try:
        return getattr({r.id: r for r in spec.load()[1]}[row_id], side)
    except (spec.SpecError, KeyError):
        return None


def spread_samples(rows, kept: dict, vtt) -> dict:
    """info_spread_samples: the spread MC's Vref samples at vref_spread_3s's worst corner and at tt (27 C, 1.2 V),
    beside Vref(tt, 27 C, 1.2 V) and the row's window (its limit, %); the figure: the row's spread."""
    what = ("Vref of the spread's Monte Carlo samples (27 C, 1.2 V) at its worst corner and at tt, beside "
            "Vref(tt, 27 C, 1.2 V) and the +- window of vref_spread_3s; the figure: the spread")
    row = rows.get("vref_spread_3s", {})
    if "error" in row or "value" not in row:
        return {"value": math.nan, "bench": "core MC", "unit": "%", "corner": row.get("corner"),
                "what": f"{what}: not drawn, vref_spread_3s has no figure ({str(row.get('error', 'not run'))[:160]})"}
    c = row["corner"]
    picked = [c] + [x for x in (TYP["corner"],) if x != c and x in kept]
    window = _limit("vref_spread_3s", "hi")
    return {"value": row["value"], "bench": "core MC", "unit": "%", "corner": c, "vdd": 1.2, "temp": 27.0,
            "samples": len(kept[c]),
            "what": what + ("" if TYP["corner"] in kept else "; the spread ran no tt corner")
                    + ("" if window is not None else "; the spec table does not read: no window"),
            "data": {"vtt": float(vtt), "window_pct": None if window is None else float(window),
                     "samples": {x: floats(kept[x]) for x in picked}, "worst_corner": c}}


# the six clock phases (chop phase 0/1, rotation phase 0/1/2) in the order the DC op bench runs them (tb_core_dc.ctl);
# the first is the phase the clock cell holds while the start-up runs
PHASES = ((0, 0), (1, 1), (0, 2), (1, 0), (0, 1), (1, 2))


def phase_alters(c: int, r: int) -> list[str]:
    """Control lines that set the bench's clock-phase sources (tb_core.spice) to chop phase c, rotation phase r: a
    line's VDD-following source has gain 0 (the line low: its switches on) or 1."""
    gains = {"ech1": c, "ech2": 1 - c, **{f"ert{k}": int(k != r) for k in range(3)}}
    return [f"alter @{n}[gain]={g}" for n, g in gains.items()]


def phase_ops(line: str) -> list[str]:
    """`*phase-op NAME=EXPR ...`: one op per clock phase, each NAME the average of its EXPR over the six phases (in the
    last op's plot), the sources left in the held phase."""
    pairs = [a.split("=", 1) for a in line.split()[1:]]
    out = []
    for k, (c, r) in enumerate(PHASES):
        out += phase_alters(c, r) + ["op"] + [f"let ph_{n} = {e}" for n, e in pairs]
        out.append('set dvt_ph = "$curplot"' if k == 0 else "set dvt_ph = ( $dvt_ph $curplot )")
    out += phase_alters(*PHASES[0])
    for n, _ in pairs:
        out += [f"let {n} = 0", "foreach dvt_p $dvt_ph", f"  let {n} = {n} + {{$dvt_p}}.ph_{n}", "end",
                f"let {n} = {n} / {len(PHASES)}"]
    return out


def _expand_phase_ops(ctl: str) -> str:
    return "\n".join(l for x in ctl.splitlines()
                     for l in (phase_ops(x) if x.startswith("*phase-op ") else [x]))


def _per_device(ctl: str, sources) -> str:
    """Repeat every *begin-per-device .. *end-per-device block once per gate source, {DEV} replaced."""
    out = ctl
    while "*begin-per-device\n" in out:
        head, rest = out.split("*begin-per-device\n", 1)
        block, tail = rest.split("*end-per-device\n", 1)
        out = head + "".join(block.replace("{DEV}", s) for s in sources) + tail
    return out


def _tt_state(view="schematic", blocks_dir=None) -> Path:
    """The settled node voltages of tt, 1.2 V, 27 C (the op grid's; run for that point alone if missing)."""
    from dovetail.harness import state_file
    cond = {"view": view, "corner": "tt", "vdd": 1.2, "temp": 27.0}
    f = state_file(_states(blocks_dir), cond)
    if not f.is_file():
        powerup_states(("tt",), view, blocks_dir, (1.2,))
    if not f.is_file():
        raise SimError("no settled state of tt, 1.2 V, 27 C for the sensitivity ops", {"bench": "core_sens"})
    return f


def sensitivity(view="schematic", blocks_dir=None, n_avt=200, seed0=1) -> dict:
    """Which devices dominate the Vref spread: linear sensitivity of Vref to each FET's gate (1 mV in a
    series gate source, DC ops from the settled tt state, tb_core_sens.ctl) times that device's sigma(V_T) = A_VT / sqrt(W L), with A_VT
    measured on the kit (tb_avt, tt_mm MC).  Returns an information entry with a table."""
    import re as _re
    from pathlib import Path as _P
    from dovetail.kit import model_header
    from dovetail.sim import run_deck

    avt = run_mc(bb.load("core", "avt", outputs=("vgn", "vgp"), blocks_dir=blocks_dir), n=n_avt, corner="tt",
                 vdds=(1.2,), temps=(27.0,), view=view, seed0=seed0, progress=False)
    a_vt = {}
    for k, key in (("n", "vgn"), ("p", "vgp")):
        vals = [s["points"][0]["values"][key] for s in avt.samples if s["ok"]]
        a_vt[k] = statistics.stdev(vals) * 1e3 * 10.0          # mV um (10 x 10 um device)
    net = bb.dut_netlist("core", view, blocks_dir)
    text, devs = bb.gate_sources(net.read_text(), "core")
    gnet = net.with_name(net.stem + "_gatesens.spice")
    gnet.write_text(text)
    cir, ctl = bb.bench_files("core", "core")
    _, sctl = bb.bench_files("core", "core_sens")
    # the bench joins the start-up ({DUT:startup}): the same substitution as every bench load()s
    circuit = bb.join_duts(cir.read_text().replace("{DUT}", str(gnet)), view, blocks_dir)
    deck = ("* core gate sensitivities\n" + model_header("tt") + circuit
            .replace("*@tian", "* (no probe)") + f"\n.include {_tt_state(view, blocks_dir)}\n.control\noption temp=27\n"
            + _per_device(_expand_phase_ops(sctl.read_text()), [d["source"] for d in devs]) + "\n.endc\n.end\n")
    log = run_deck(deck, name="core_sens", context={"bench": "core_sens"}).log

    def got(name):
        return [float(x) for x in _re.findall(rf"^{name}\s*=\s*(\S+)", log, _re.M)]
    (vb,), (db,) = got("vbase") or [math.nan], got("dbase") or [math.nan]
    if not 0.3 <= vb <= 0.7:
        raise SimError(f"sensitivity ops: the base op is not the working point (Vref {vb:.4g} V)", {"bench": "core_sens"})
    vr = [v - vb for v in got("vr")]
    vd = [v - db for v in got("vd")]
    if len(vr) != len(devs) or len(vd) != len(devs):
        raise SimError(f"sensitivity run printed {len(vr)} Vref values for {len(devs)} devices", {"bench": "core_sens"})
    again = got("vagain")
    if len(again) != 1 or abs(again[0] - vb) > 1e-7:
        raise SimError(f"sensitivity ops: the base op repeated gives {again} V, not {vb:.7g} V", {"bench": "core_sens"})
    table = []
    for i, d in enumerate(devs):
        sig = a_vt[d["type"]] / math.sqrt(d["w"] * d["l"])        # mV
        table.append({"device": d["device"], "W": d["w"], "L": d["l"], "sigma_vt_mv": sig,
                      "vref_mv_per_sigma": vr[i] / 1e-3 * sig,
                      "vid_mv_per_sigma": vd[i] / 1e-3 * sig})
    table.sort(key=lambda r: -abs(r["vref_mv_per_sigma"]))
    rss = math.sqrt(sum(r["vref_mv_per_sigma"] ** 2 for r in table))
    return {"value": rss, "unit": "mV", "corner": "tt", "vdd": 1.2, "temp": 27.0, "samples": n_avt,
            "what": f"Vref 1-sigma from FET threshold mismatch, linear sum of the devices below (A_VT measured: "
                    f"nfet_01v8_lvt {a_vt['n']:.2f}, pfet_01v8_lvt {a_vt['p']:.2f} mV um)",
            "table": table}


# tb_strip_mm: one strip of each size (model, W um, L um, output), the core's unit strip among them
STRIPS = (("res_xhigh_po_0p35", 0.35, 20.0, "r035"), ("res_xhigh_po_0p69", 0.69, 28.0, "r069"),
          ("res_xhigh_po_1p41", 1.41, 14.0, "r141"), ("res_xhigh_po_2p85", 2.85, 28.0, "r285"))
UNIT_STRIP = "res_xhigh_po_0p69"


def card_strip_mismatch() -> float:
    """The kit card's body mismatch coefficient of res_xhigh_po, sigma(R)/R x sqrt(W L) in % um (read from the
    kit's global model parameters, never typed here)."""
    import re as _re
    from dovetail.kit import combined_lib
    text = (combined_lib().parent / "continuous" / "models_global.spice").read_text()
    m = _re.search(r"sw_mm_sky130_fd_pr__res_xhigh_po\s*=\s*([0-9.eE+-]+)", text)
    if m is None:
        raise SimError("res_xhigh_po body mismatch coefficient not found in the kit's models_global", {})
    return float(m.group(1)) * 100


def strip_mismatch(view="schematic", blocks_dir=None, n=200, seed0=1) -> dict:
    """res_xhigh_po mismatch per area, measured: the mismatch MC of one strip of each of four sizes at 1 uA
    (tb_strip_mm, tt_mm): sigma(R)/R of each, and sigma(R)/R x sqrt(W L), which the card's body term makes one
    constant (the heads add a little on short strips).  The core's strips are all the unit res_xhigh_po_0p69 x 28."""
    mc = run_mc(bb.load("core", "strip_mm", outputs=tuple(s[3] for s in STRIPS), blocks_dir=blocks_dir), n=n,
                corner="tt", vdds=(1.2,), temps=(27.0,), view=view, seed0=seed0, run=f"strip_mm_{view}",
                progress=False)
    table = []
    for model, w, l, key in STRIPS:
        vals = [s["points"][0]["values"][key] for s in mc.samples if s["ok"]]
        if len(vals) != n:
            raise SimError(f"strip mismatch MC: {len(vals)} of {n} samples ran", {"bench": "strip_mm"})
        mu, sd = statistics.fmean(vals), statistics.stdev(vals)
        table.append({"strip": model, "w_um": w, "l_um": l, "body_um2": w * l, "r_kohm": mu,
                      "sigma_pct": 100 * sd / mu, "sigma_x_sqrt_area_pct_um": 100 * sd / mu * math.sqrt(w * l)})
    unit = next(r for r in table if r["strip"] == UNIT_STRIP)
    return {"value": unit["sigma_pct"], "unit": "%", "corner": "tt", "vdd": 1.2, "temp": 27.0, "samples": n,
            "what": f"res_xhigh_po mismatch per area, measured ({n}-sample MC of one strip per size at 1 uA): sigma(R)/R "
                    f"of the core's unit strip {UNIT_STRIP} x {unit['l_um']:g} um ({unit['r_kohm']:.1f} kohm); the "
                    f"card's body coefficient is {card_strip_mismatch():.2f} % um, the table's last column the "
                    f"measured one per size",
            "table": table}


PNP_MULT = (("1x", 1.0), ("1p5x", 1.5), ("2x", 2.0), ("3x", 3.0))


def pnp_noise(corners, view="schematic", blocks_dir=None) -> dict:
    """The floor under noise_1k: the kit pnp's own V_BE noise at 1 kHz (tb_pnp_noise), Q1 (one unit) and
    Q2 (eight units) at 1x .. 3x the core's Q1 current, at the noise row's temperatures (27, 125 C).  The
    difference V_BE noise (root sum of squares) reaches Vref multiplied by about R3/R1."""
    outs = [f"nq{q}_{t}" for t, _ in PNP_MULT for q in (1, 2)]
    try:
        g = run_grid(bb.load("core", "pnp_noise", outputs=outs, blocks_dir=blocks_dir, noise=True), corners=corners,
                     vdds=(1.2,), temps=(27.0, 125.0), views=(view,))
    except SimError as e:
        return {"value": math.nan, "what": f"pnp noise bench failed: {e}"}
    table = []
    for p in g.points:
        v = p["values"]
        for t, k in PNP_MULT:
            table.append({"corner": p["corner"], "temp": p["temp"], "current_x": k,
                          "q1_nv": v[f"nq1_{t}"], "q2_nv": v[f"nq2_{t}"],
                          "dvbe_nv": math.hypot(v[f"nq1_{t}"], v[f"nq2_{t}"])})
    worst = max((r for r in table if r["current_x"] == 1.0), key=lambda r: r["dvbe_nv"])
    return {"value": worst["dvbe_nv"], "unit": "nV/rtHz", "corner": worst["corner"], "vdd": 1.2, "temp": worst["temp"],
            "what": "pnp flicker floor: difference V_BE noise at 1 kHz of Q1 (1 unit) and Q2 (8 units) at the core's "
                    "Q1 current (0.7 uA, tb_pnp_noise; Vref sees it times about R3/R1), worst corner; the table "
                    "gives the same at 1x..3x that current at the worst corner and temperature",
            "table": [r for r in table if r["corner"] == worst["corner"] and r["temp"] == worst["temp"]]}


# ------------------------------------------------------------------ information: PSRR over frequency

def psrr_sweep(a, view="schematic", blocks_dir=None) -> dict:
    """info_psrr_sweep: the lowest PSRR over PSRR_RANGE (the ac bench's PSRR run at 20 points per decade, the
    lowest sample refined by a parabola, measures.psrr_min_db) and the frequency where it lies, worst over the
    ac grid's corners, supplies and temperatures (the point named): the figure of the row psrr_min_band
    (_psrr_band_row, from the same points), shown here with what the row does not carry: the table gives each
    corner's worst point beside its PSRR at psrr_dc's and psrr_1meg's frequencies; the plot (psrr_sweep.png beside
    the report) shows the curve at the worst point and at tt, 1.2 V, 27 C."""
    lo, hi = PSRR_RANGE
    what = (f"lowest PSRR over {lo:g} Hz..{hi / 1e6:g} MHz ({PSRR_PER_DECADE} points per decade; psrr_min_band's "
            f"figure), worst point")
    pts = list(a.points)
    bad = [(p, why) for p in pts for why in (ac_unphysical(p),) if why]
    if bad:
        p, why = bad[0]
        return {"value": math.nan, "bench": "core_ac", "corner": p["corner"], "vdd": p["vdd"], "temp": p["temp"],
                "what": f"{what}: {len(bad)} ac points at an unphysical operating point, first this one: {why}"}
    nan = [p for p in pts if not math.isfinite(p["values"].get("psrr_min", math.nan))]
    if nan:
        p = nan[0]
        return {"value": math.nan, "bench": "core_ac", "corner": p["corner"], "vdd": p["vdd"], "temp": p["temp"],
                "what": f"{what}: no figure at {len(nan)} of {len(pts)} ac points (sweep too coarse or not "
                        f"covering the range), first this one"}
    worst = min(pts, key=lambda p: p["values"]["psrr_min"])
    table = []
    for c in dict.fromkeys(p["corner"] for p in pts):
        q = min((p for p in pts if p["corner"] == c), key=lambda p: p["values"]["psrr_min"])
        table.append({"corner": c, "vdd": q["vdd"], "temp": q["temp"], "psrr_min_db": q["values"]["psrr_min"],
                      "f_min_khz": q["values"]["f_psrr_min"] / 1e3, "psrr_1hz_db": q["values"]["psrr_dc"],
                      "psrr_1mhz_db": q["values"]["psrr_1meg"]})
    f = worst["values"]["f_psrr_min"]
    e = _entry(worst["values"]["psrr_min"], "core_ac", worst, unit="dB", f_hz=f, points=len(pts),
               what=f"{what}, at {_hz(f)}; the table: each corner's worst point, with its PSRR at 1 Hz and 1 MHz")
    e["table"] = table
    if view == "schematic" and blocks_dir is None and len(pts) > 1:
        try:
            e["image"] = plot_psrr(worst, next((p for p in pts if (p["corner"], p["vdd"], p["temp"]) ==
                                                ("tt", 1.2, 27.0)), None), view)
        except Exception as x:      # a plot never hides or replaces a figure
            e["what"] += f" (plot not written: {type(x).__name__}: {x})"
    return e


def _hz(f: float) -> str:
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if f >= scale:
            return f"{f / scale:.3g} {unit}"
    return f"{f:.3g} Hz"


def plot_psrr(worst, typical, view="schematic") -> str:
    """psrr_sweep.png beside the report: PSRR against frequency at the worst point and at tt, 1.2 V, 27 C (the
    curves the ac bench kept, psrr_file()), with each curve's lowest point and the two PSRR rows' limits at
    their frequencies.  Returns the file name."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from dovetail import spec
    from dovetail.characterize import report_dir
    limits = {r.id: r.lo for r in spec.load()[1] if r.id in ("psrr_dc", "psrr_1meg", "psrr_min_band")}
    fig, ax = plt.subplots(figsize=(8, 4.2))
    picks = [(worst, "worst")] + ([(typical, "typical")] if typical is not None and typical is not worst else [])
    for p, label in picks:
        d = np.load(psrr_file(p))
        v = p["values"]
        line, = ax.semilogx(d["f"], d["psrr_db"], lw=1.4 if label == "worst" else 1.0,
                            label=f"{p['corner']} {p['vdd']:g} V {p['temp']:g} C ({label}): lowest "
                                  f"{v['psrr_min']:.1f} dB at {_hz(v['f_psrr_min'])}")
        ax.plot([v["f_psrr_min"]], [v["psrr_min"]], "o", color=line.get_color(), ms=5)
    for rid, f0, ha, dx in (("psrr_dc", PSRR_RANGE[0], "left", 6), ("psrr_1meg", 1e6, "right", -6)):
        if limits.get(rid) is not None:
            ax.plot([f0], [limits[rid]], "^", color="red", ms=7, clip_on=False)
            ax.annotate(f"{rid} >= {limits[rid]:g} dB", (f0, limits[rid]), textcoords="offset points",
                        xytext=(dx, 6), ha=ha, fontsize=7, color="red")
    if limits.get("psrr_min_band") is not None:        # the band row's limit holds over the whole range
        ax.plot(PSRR_RANGE, [limits["psrr_min_band"]] * 2, "--", color="red", lw=0.9,
                label=f"psrr_min_band >= {limits['psrr_min_band']:g} dB over the band")
    ax.axhline(0, color="grey", lw=0.6)
    ax.set_xlim(*PSRR_RANGE)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR = -20 log10 |v(vref)/v(vdd)| (dB)")
    ax.set_title(f"core PSRR ({view}): psrr_min_band's worst point and tt 1.2 V 27 C; red: the spec rows' limits",
                 fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    out = report_dir("core") / "psrr_sweep.png"
    fig.savefig(out, dpi=80)
    plt.close(fig)
    return out.name


# ------------------------------------------------------------------ information: TC against the body's tc1

TC1_SCALES = (0.75, 1.0, 1.25)  # the xhigh_po body's tc1 as multiples of the kit's card value
TC1_VDD = 1.2


def tc1_grid(corner, scale, view="schematic", blocks_dir=None):
    """The op at TC1_VDD and the 13 temperatures of vref_tc_box at one corner, with the xhigh_po body's tc1 at
    `scale` times the kit's (op_bench(tc1_scale=...)), from the kit model's power-up states; memoised per
    process, results under its own run name (tc1x<scale>_<corner>_<view>: the op grid's are untouched)."""
    def run():
        powerup_states((corner,), view, blocks_dir, (TC1_VDD,))
        tree = "" if blocks_dir is None else "_" + Path(blocks_dir).parent.name
        name = "tc1x" + f"{float(scale):g}".replace(".", "p")
        return run_grid(op_bench(blocks_dir, tc1_scale=scale), corners=(corner,), vdds=(TC1_VDD,), temps=TEMPS_TC,
                        views=(view,), run=f"{name}_{corner}_{view}{tree}")
    return bb.memo(("core_tc1", corner, float(scale), view, str(blocks_dir)), run)


def _kit_op_points(corner, view="schematic", blocks_dir=None):
    """The points at (corner, TC1_VDD) of an op grid this process already ran (the kit's own tc1), else a run
    of their own (tc1_grid at scale 1)."""
    for key, g in list(bb.MEMO.items()):
        if isinstance(key, tuple) and key[:1] == ("core_op",) and corner in key[1] and key[2] == view and key[3] == str(blocks_dir) \
                and TC1_VDD in key[4]:
            return [p for p in g.points if p["corner"] == corner and p["vdd"] == TC1_VDD]
    return tc1_grid(corner, 1.0, view, blocks_dir).points


def tc1_table(points_by_scale: dict) -> list[dict]:
    """One row per (corner, scale): the box TC over the temperatures (the vref_tc_box method), Vref's span and
    the temperature of its peak.  points_by_scale = {scale: op points (one or more corners, one supply)}."""
    out = []
    for k, pts in points_by_scale.items():
        for c in dict.fromkeys(p["corner"] for p in pts):
            tc, _ = _worst_curve(pts, (c,), "vdd", (TC1_VDD,), "temp", M.tc_box_ppm)
            cur = sorted((p for p in pts if p["corner"] == c), key=lambda p: p["temp"])
            v = [p["values"]["vref"] for p in cur]
            out.append({"corner": c, "vdd": TC1_VDD, "tc1_x": float(k), "tc_ppm": tc,
                        "span_mv": (max(v) - min(v)) * 1e3, "t_peak_c": cur[int(np.argmax(v))]["temp"]})
    return sorted(out, key=lambda r: (r["corner"] != "tt", r["corner"], r["tc1_x"]))


def tc_tc1(rows, corners, view="schematic", blocks_dir=None, scales=TC1_SCALES) -> dict:
    """info_tc_tc1: how much the box TC rests on the resistor TC treatment: vref_tc_box's method at TC1_VDD with
    the xhigh_po body's tc1 at each of `scales` times the kit's card value (the kit's expression, scaled in the
    generated model copy by dovetail.kit), at tt and at the corner vref_tc_box finds worst.  Scale 1 is the op
    grid's own points; the others run 13 DC ops per corner."""
    row = rows.get("vref_tc_box", {})
    what = (f"box TC at {TC1_VDD:g} V over the {len(TEMPS_TC)} temperatures (the vref_tc_box method) with the "
            f"xhigh_po body's tc1 at " + "/".join(f"{k:g}x" for k in scales) + " the kit's card")
    if "error" in row or "value" not in row:
        return {"value": math.nan, "bench": "core", "corner": "tt", "vdd": TC1_VDD,
                "what": f"{what}: not run, the op grid has no figure ({row.get('error', 'no vref_tc_box')[:160]})"}
    picked = ["tt"] + [c for c in (row.get("corner"),) if c in corners and c != "tt"]
    try:
        by_scale = {k: [p for c in picked for p in (_kit_op_points(c, view, blocks_dir) if k == 1.0
                                                       else tc1_grid(c, k, view, blocks_dir).points)]
                    for k in scales}
    except SimError as e:
        return {"value": math.nan, "bench": "core", "corner": e.context.get("corner", "tt"), "vdd": TC1_VDD,
                "what": f"{what}: {str(e).splitlines()[0][:200]}"}
    for k, pts in by_scale.items():
        bad = [(p, physical(p["values"])) for p in pts if physical(p["values"])]
        if bad:
            p, why = bad[0]
            return {"value": math.nan, "bench": "core", "corner": p["corner"], "vdd": p["vdd"], "temp": p["temp"],
                    "what": f"{what}: at {k:g}x, {len(bad)} ops not physical, first {p['temp']:g} C: {why}"}
    table = tc1_table(by_scale)
    try:
        from dovetail.analysis.kitchecks import kit_body_tc
        for r in table:
            r["tc1_ppm_per_k"] = r["tc1_x"] * kit_body_tc(r["corner"])[0] * 1e6
    except Exception:               # the kit's value is only a label here: the copy carries the scaled expression
        pass
    tt = {r["tc1_x"]: r["tc_ppm"] for r in table if r["corner"] == "tt"}
    worst = max(table, key=lambda r: r["tc_ppm"])
    return {"value": worst["tc_ppm"], "unit": "ppm/C", "bench": "core", "corner": worst["corner"], "vdd": TC1_VDD,
            "tc1_x": worst["tc1_x"], "tt_by_scale": tt, "corners": picked, "table": table,
            "what": f"{what}, at tt" + (f" and at {picked[1]}, where vref_tc_box is worst" if len(picked) > 1
                                        else ", where vref_tc_box is also worst")
                    + "; at tt " + ", ".join(f"{k:g}x: {v:.1f}" for k, v in tt.items())
                    + f" ppm/C; the figure: the largest of the table, at {worst['tc1_x']:g}x"}


# ------------------------------------------------------------------------------------------------ the clocked core
# tb_core_clk: the core, its start-up and its clock cell from VDD (the tile's three cells); the spot check of the
# clocked core against the phase-averaged DC benches, and the vref_ripple row.
CLK_WAVES = {"vr": "v(vref)", "r0": "v(rt0n)", "c1": "v(ch1n)", "id": "-i(vdd)"}
CLK_PERIODS = 8                 # whole clock periods (six steps each) averaged at the end of the run
CLK_POINTS = ((1.0, -40.0), (1.3, 125.0))   # (VDD, T) of the spot check at each corner: the clock's slowest and fastest
CLK_SEEDS = 3                   # mismatch samples per spot point besides the nominal run (seeds seed0 ..)


def _falls(t, v, level):
    """Times where v falls through level (linear interpolation)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    k = np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]
    return t[k] + (v[k] - level) / (v[k] - v[k + 1]) * (t[k + 1] - t[k])


def clk_figures(t, vr, r0, c1, idd, vdd, n_periods=CLK_PERIODS, t_ramp=10e-6) -> dict:
    """The clocked core's figures from its waves: the last n_periods whole clock periods (a period starts where RT0N
    falls while CH1N is low: rotation phase 0 with chop phase 1).  vavg: Vref's time average over them; ripple: Vref's
    peak to peak over them after the least-squares straight line is taken out (V); idd: the supply current's average;
    f_step: the step rate (six steps a period, Hz); t_settle: the time after the ramp until Vref stays within 1 % of
    vavg.  Raises when fewer whole periods than asked were run (the clock did not run, or not long enough)."""
    t, vr, r0, c1, idd = (np.asarray(x, float) for x in (t, vr, r0, c1, idd))
    if not (np.all(np.isfinite(vr)) and np.all(np.isfinite(idd))):
        raise ValueError("the clocked run's waves hold values that are not numbers")
    falls = _falls(t, r0, vdd / 2)
    if len(falls) < 2:
        raise ValueError(f"{len(falls)} falling edges of RT0N in the run: the clock did not run")
    half = float(np.median(np.diff(falls))) / 6      # half a step (RT0N falls once every three steps)
    starts = [x for x in falls if np.interp(x + half, t, c1) < vdd / 2]   # the chop line read mid-step
    if len(starts) < n_periods + 1:
        raise ValueError(f"{len(starts)} clock period starts in the run: fewer than the {n_periods + 1} needed")
    ta, tb = starts[-n_periods - 1], starts[-1]
    inside = (t >= ta) & (t <= tb)
    tt_, vv = np.concatenate(([ta], t[inside], [tb])), np.concatenate(([np.interp(ta, t, vr)], vr[inside], [np.interp(tb, t, vr)]))
    vavg = float(np.trapezoid(vv, tt_) / (tb - ta))
    ii = np.concatenate(([np.interp(ta, t, idd)], idd[inside], [np.interp(tb, t, idd)]))
    iavg = float(np.trapezoid(ii, tt_) / (tb - ta))
    res = vv - np.polyval(np.polyfit(tt_, vv, 1), tt_)
    out_band = np.nonzero(~(np.abs(vr - vavg) <= 0.01 * abs(vavg)) & (t >= t_ramp))[0]
    t_settle = 0.0 if len(out_band) == 0 else float(t[min(out_band[-1] + 1, len(t) - 1)] - t_ramp)
    return {"vavg": vavg, "ripple": float(res.max() - res.min()), "idd": iavg,
            "f_step": 6.0 * n_periods / (tb - ta), "t_settle": t_settle}


def _clk_post(cond, w):
    t, vr = w["vr"]
    return clk_figures(t, vr, w["r0"][1], w["c1"][1], w["id"][1], float(cond["vdd"]))


CLK_RELEASE = 40e-6             # tb_core_clk: the clock lines leave the held phase here (the start-up is done by then)
CLK_SETTLE = 30e-6              # ... and the clocked core settles for this long before the periods that are read


def clk_line_pulses(t_step, dead, brk, rt_rise, rt_fall, ch_rise, ch_fall, t0=CLK_RELEASE) -> dict:
    """The pulse (V1 V2 TD TR TF PW PER, 0..1 of VDD) of each clock line of tb_core_clk: step k starts at t0 + k t_step
    (where the lines that rise cross VDD/2); step 0 is the held phase (CH1N and RT0N low).  At every step the chop
    phase toggles (the falling CH line crosses VDD/2 `dead` after the rising one) and the rotation advances (the
    falling RT line crosses VDD/2 `brk` after the rising one: a break; negative, an overlap); each kind of edge takes
    its own 10-90 % time, as the clock cell's (line_timing): a PMOS switch conducts only near the bottom of its line's
    swing, so unequal rise and fall times move the break the switches see."""
    T, d, b = float(t_step), float(dead), float(brk)
    rr, rf, cr, cf = (float(x) for x in (rt_rise, rt_fall, ch_rise, ch_fall))
    pw = {"vpc1": T + d - cf / 2 - cr / 2, "vpc2": T - d - cr / 2 - cf / 2,
          "vpr0": 2 * T + b - rf / 2 - rr / 2, "vpr1": T - b - rr / 2 - rf / 2}
    if not (min(rr, rf, cr, cf) > 0 and d >= 0 and -0.25 * T < b and min(pw.values()) > 0):
        raise ValueError(f"clock line timing that is not a clock: step {T:.4g} s, dead {d:.4g} s, break {b:.4g} s, "
                         f"edges {rr:.3g}/{rf:.3g}/{cr:.3g}/{cf:.3g} s")
    return {"vpc1": (0, 1, t0 + T - cr / 2, cr, cf, pw["vpc1"], 2 * T),
            "vpc2": (1, 0, t0 + T + d - cf / 2, cf, cr, pw["vpc2"], 2 * T),
            "vpr0": (0, 1, t0 + T - rr / 2, rr, rf, pw["vpr0"], 3 * T),
            "vpr1": (1, 0, t0 + T + b - rf / 2, rf, rr, pw["vpr1"], 3 * T),
            "vpr2": (1, 0, t0 + 2 * T + b - rf / 2, rf, rr, pw["vpr1"], 3 * T)}


def clk_measure_text(timing: dict, template: str | None = None) -> str:
    """tb_core_clk's control text for one point: tb_core_clk.ctl with its placeholders filled: the clock lines
    released at CLK_RELEASE with the clock cell's timing at that point, a run long enough for CLK_SETTLE and the
    CLK_PERIODS whole periods that clk_figures reads (and two more), at most 50 ns a step (ngspice puts a time point on
    every corner of the pulses and shortens its steps there by itself)."""
    if template is None:
        template = bb.bench_files("core", "core_clk")[1].read_text()
    pulses = clk_line_pulses(timing["t_step"], timing["dead"], timing["brk"], timing["rt_rise"], timing["rt_fall"],
                             timing["ch_rise"], timing["ch_fall"])
    t_end = CLK_RELEASE + CLK_SETTLE + (CLK_PERIODS + 2) * 6 * timing["t_step"]
    lines = ["* the clock lines timed as the clock cell at this point: step "
             f"{timing['t_step'] * 1e9:.1f} ns, dead time {timing['dead'] * 1e9:.2f} ns, break "
             f"{timing['brk'] * 1e9:.2f} ns, RT rise/fall {timing['rt_rise'] * 1e9:.2f}/{timing['rt_fall'] * 1e9:.2f} ns, "
             f"CH rise/fall {timing['ch_rise'] * 1e9:.2f}/{timing['ch_fall'] * 1e9:.2f} ns"]
    for src, p in pulses.items():
        lines.append(f"alter @{src}[pulse] = [ " + " ".join(f"{x:.6g}" for x in p) + " ]")
    for key in ("{PULSES}", "{TMAX}", "{TEND}"):
        if template.count(key) < 1:
            raise ValueError(f"tb_core_clk.ctl has no {key}")
    return template.replace("{PULSES}", "\n".join(lines)).replace("{TMAX}", "5e-08").replace("{TEND}", f"{t_end:.6g}")


def clk_timing(corner, vdd, temp, view="schematic", blocks_dir=None) -> dict:
    """The clock cell's line timing at one point (blocks/clk/characterize.py line_timing): t_step, dead, brk, edge."""
    import importlib.util
    f = (Path(blocks_dir) if blocks_dir else Path(__file__).parent.parent) / "clk" / "characterize.py"
    sp = importlib.util.spec_from_file_location("clk_characterize", f)
    m = importlib.util.module_from_spec(sp)
    sp.loader.exec_module(m)
    return m.line_timing(corner, vdd, temp, view, blocks_dir)


def clk_bench(blocks_dir=None, view="schematic"):
    """tb_core_clk with each point's clock-line timing from the clock cell's bench at that point."""
    template = bb.bench_files("core", "core_clk")[1].read_text()

    def measure(cond):
        return clk_measure_text(clk_timing(cond["corner"], float(cond["vdd"]), float(cond["temp"]), view, blocks_dir),
                                template)
    # accepted points: about 140 us at <= 50 ns steps with 10 edges a step, under 40000
    b = bb.load("core", "core_clk", outputs=("vfin",), blocks_dir=blocks_dir, max_points=40000,
                waves=dict(CLK_WAVES), post=_clk_post)
    return dataclasses.replace(b, measure=measure)


def clkcell_bench(blocks_dir=None, clk_view="schematic"):
    """tb_core_clkcell: the same power-up with the clock cell itself in place (biased from NB, held by EN).  clk_view:
    the clock cell's view ({DUT:clk}: "extracted", its extraction, whose edges reach the core through its extracted
    parasitics); the core and the start-up stay at the bench's view."""
    # accepted points: 80 us at <= 4 ns with the cell's edges, about 60000 at sf, 1.0 V, -40 C: 200000 is the count
    b = bb.load("core", "core_clkcell", outputs=("vfin",), blocks_dir=blocks_dir, max_points=200000,
                waves=dict(CLK_WAVES), post=_clk_post, joined=None if clk_view == "schematic" else {"clk": clk_view})
    if clk_view != "schematic":
        if CLKCELL_TRAN not in b.measure:
            raise ValueError(f"tb_core_clkcell.ctl has no line {CLKCELL_TRAN!r}")
        b = dataclasses.replace(b, measure=b.measure.replace(CLKCELL_TRAN, CLKCELL_TRAN_EXTRACTED))
    return b


CLKCELL_TRAN = "tran 4n 80u 0 4n uic"
# the extracted clock cell steps slower than its schematic (its wiring loads the timing nodes): at sf, 1.0 V, -40 C the
# 80 us run held 7 of the CLK_PERIODS + 1 period starts clk_figures reads; 120 us holds them
CLKCELL_TRAN_EXTRACTED = "tran 4n 120u 0 4n uic"


CLK_MC_POINT = (1.2, 27.0)      # the mismatch samples of the spot check: the spread Monte Carlo's point, same seeds
CLK_MC_CORNERS_CI = ("tt",)     # the short form (CI) runs the mismatch samples at tt only; the nominal runs at every
                                # short-form corner (each clocked run costs 1-5 CPU-minutes)
CLKCELL_POINT = ("sf", 1.0, -40.0)  # full form: the core with the clock cell itself in place (tb_core_clkcell), at the
                                    # start-up's slowest point
CLKCELL_TYP = ("tt", 1.2, 27.0)     # ... and the typical point: the two where the clock cell's report sets the core
                                    # clocked by its extracted netlist beside the one clocked by its schematic


def clkcell_point(corner, vdd, temp, view="schematic", clk_view="schematic", blocks_dir=None) -> dict:
    """One run of tb_core_clkcell (once per process, bb.memo): the core and its start-up at `view`, the clock cell at
    `clk_view`.  {corner, vdd, temp, seed, view, clk_view, bench, values | error}: a failed run is an error entry."""
    def run():
        name = (f"clkcell_{view}" if blocks_dir is None else "clkcell_copy") \
            + ("" if (corner, float(vdd), float(temp)) == CLKCELL_POINT else f"_{corner}_{float(vdd):g}_{float(temp):g}") \
            + ("" if clk_view == "schematic" else f"_clk_{clk_view}")
        try:
            g = run_grid(clkcell_bench(blocks_dir, clk_view), corners=(corner,), vdds=(float(vdd),),
                         temps=(float(temp),), views=(view,), run=name)
            (p,) = g.points
            return dict(p, bench="core_clkcell", clk_view=clk_view, seconds=getattr(g, "elapsed_s", None))
        except SimError as e:
            return {"corner": corner, "vdd": float(vdd), "temp": float(temp), "seed": None, "view": view,
                    "clk_view": clk_view, "bench": "core_clkcell", "error": str(e).splitlines()[0][:300]}
    return bb.memo(("core_clkcell", corner, float(vdd), float(temp), view, clk_view, str(blocks_dir)), run)


def clk_runs(corners, mode, view="schematic", blocks_dir=None) -> list[dict]:
    """The clocked spot check: at each corner the nominal run at CLK_POINTS and CLK_SEEDS mismatch samples at
    CLK_MC_POINT (seeds seed0 ..; in the short form at CLK_MC_CORNERS_CI only).  Each run: {corner, vdd, temp, seed,
    view, values | error}."""
    def run():
        out = []
        for vdd, temp in CLK_POINTS:
            try:
                g = run_grid(clk_bench(blocks_dir), corners=corners, vdds=(vdd,), temps=(temp,), views=(view,),
                             run=f"clk_{view}_{vdd}_{temp}" if blocks_dir is None else f"clk_copy_{vdd}_{temp}")
                out += [dict(p) for p in g.points]
            except SimError as e:
                out.append({"corner": e.context.get("corner"), "vdd": vdd, "temp": temp, "seed": None,
                            "error": str(e).splitlines()[0][:300]})
        if not mode.get("ci"):          # the full form: the clock cell itself in place at the start-up's slowest point
            out.append({k: v for k, v in clkcell_point(*CLKCELL_POINT, view, "schematic", blocks_dir).items()
                        if k != "clk_view"})
        vdd, temp = CLK_MC_POINT
        for c in (x for x in corners if not mode.get("ci") or x in CLK_MC_CORNERS_CI):
            mc = run_mc(clk_bench(blocks_dir), n=CLK_SEEDS, corner=c, vdds=(vdd,), temps=(temp,), view=view,
                        run=f"clk_mc_{c}_{view}", seed0=mode.get("seed0", 1), progress=False)
            for s in mc.samples:
                p = {"corner": c, "vdd": vdd, "temp": temp, "seed": s["seed"], "view": view}
                if s["ok"] and s.get("points"):
                    p["values"] = s["points"][0]["values"]
                else:
                    p["error"] = str(s.get("error", "the sample failed"))[:300]
                out.append(p)
        return out
    return bb.memo(("core_clk", tuple(corners), view, str(blocks_dir), mode.get("seed0", 1)), run)


def clk_rows(mode, corners, view, rows, blocks_dir=None) -> None:
    """vref_ripple (the worst ripple of the clocked spot check), info_clk_average (the clocked runs' Vref average
    against the DC benches' phase average at the same point and seed), and the clocked runs' supply current and
    start-up settling into core_current and startup_time (the worse of those rows' benches and the clocked runs)."""
    runs = clk_runs(corners, mode, view, blocks_dir)
    bad = [r for r in runs if "values" not in r or not math.isfinite(r["values"].get("ripple", math.nan))]
    if bad:
        r = bad[0]
        err = f"{len(bad)} of {len(runs)} clocked runs without figures, first {r['corner']} {r['vdd']} V {r['temp']} C " \
              f"seed {r.get('seed')}: {r.get('error', 'no ripple')}"
        rows["vref_ripple"] = {"error": err, "bench": "core_clk", "corner": r["corner"], "vdd": r["vdd"],
                               "temp": r["temp"]}
        rows["info_clk_average"] = {"value": math.nan, "bench": "core_clk", "what": "clocked average: " + err[:200]}
        return
    w = max(runs, key=lambda r: r["values"]["ripple"])
    tt = next((r for r in runs if is_typ(r) and r.get("seed") is None), None)
    rows["vref_ripple"] = _entry(w["values"]["ripple"] * 1e3, w.get("bench", "core_clk"), w, samples=CLK_SEEDS,
                                 f_step_mhz=w["values"]["f_step"] / 1e6)
    set_typ(rows["vref_ripple"], None if tt is None else tt["values"]["ripple"] * 1e3,
            "the spot check runs tt, 1.2 V, 27 C with mismatch samples only (its nominal runs are at "
            + " and ".join(f"{v} V, {t:g} C" for v, t in CLK_POINTS) + ")")
    # the DC phase average at the same point: the op grid (nominal) or the spread Monte Carlo's sample (same seed)
    diffs = []
    g = op_grid(corners, view, blocks_dir)
    for r in runs:
        if r.get("seed") is None:
            ref = next((p["values"]["vref"] for p in g.points if p["corner"] == r["corner"]
                        and p["vdd"] == r["vdd"] and p["temp"] == r["temp"]), None)
        else:
            mc = spread_mc(r["corner"], mode.get("mc", 40), mode.get("seed0", 1), view, blocks_dir)
            ref = next((s["points"][0]["values"]["vref"] for s in mc.samples
                        if s["seed"] == r["seed"] and s["ok"] and s.get("points")), None)
        if ref is not None:
            diffs.append((r["values"]["vavg"] - ref, r, ref))
    if diffs:
        d, r, ref = max(diffs, key=lambda x: abs(x[0]))
        rows["info_clk_average"] = _entry(d * 1e3, "core_clk", r, unit="mV", compared=len(diffs),
                                          what=f"the clocked runs' Vref average against the DC benches' phase average "
                                               f"at the same point and seed: the largest difference over {len(diffs)} "
                                               f"runs ({ref:.5f} V phase average); step rates "
                                               f"{min(x['values']['f_step'] for x in runs) / 1e6:.2f} .. "
                                               f"{max(x['values']['f_step'] for x in runs) / 1e6:.2f} MHz")
    # the core's supply current clocked (tb_core_clk: its lines are bench sources, so their charge is not in it) plus
    # the clock cell's own at the same point (its bench loads each line with the switch gates' capacitance)
    tot = []
    for r in runs:
        try:
            tot.append((r["values"]["idd"] + clk_timing(r["corner"], r["vdd"], r["temp"], view, blocks_dir)["idd"], r))
        except Exception as e:          # no clock figure at that point: the row has no figure either
            rows["core_current"] = {"error": f"clock cell at {r['corner']} {r['vdd']} V {r['temp']} C: "
                                             f"{str(e).splitlines()[0][:200]}", "bench": "clk", "corner": r["corner"],
                                    "vdd": r["vdd"], "temp": r["temp"]}
            tot = []
            break
    cur = rows.get("core_current")
    if tot and cur is not None and "error" not in cur:
        i, cw = max(tot, key=lambda x: x[0])
        if i * 1e6 > cur["value"]:
            rows["core_current"] = {**_entry(i * 1e6, "core_clk + clk", cw),
                                    **{k: cur[k] for k in ("typ", "typ_at", "typ_note") if k in cur}}
    # the start-up's settling with the clock: only a run whose clock is released by the start-up itself (the cell in
    # place); the bench-driven lines are released at a fixed 40 us, so a mismatch sample's settling from the held
    # phase to the phases' average there is not a start-up figure
    cell = [r for r in runs if r.get("bench") == "core_clkcell"]
    if not cell:
        return
    sw = max(cell, key=lambda r: r["values"]["t_settle"])
    st = rows.get("startup_time")
    if st is not None and "error" not in st and sw["values"]["t_settle"] * 1e6 > st["value"]:
        rows["startup_time"] = {**_entry(sw["values"]["t_settle"] * 1e6, "core_clk", sw),
                                **{k: st[k] for k in ("typ", "typ_at", "typ_note") if k in st}}
