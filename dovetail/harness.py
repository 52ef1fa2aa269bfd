"""Characterisation harness: run a block's bench over corners x supplies x temperatures, or Monte Carlo.

How a bench plugs in
====================
A bench is a `Bench` object.  The harness writes the deck; the bench gives the pieces:

    from dovetail.harness import Bench, run_grid, run_mc

    bench = Bench(
        block="core", name="vref",
        circuit=lambda view: CIRCUIT_TEXT,   # netlist body for a view ("schematic", later "extracted");
                                             # a plain string is used for every view.  No .lib, no .control.
        measure='''op
                   keep vref = v(ref)
                   keep idd = -i(VDD)
                   dc temp -40 125 5
                   meas dc vmax max v(ref)
                   meas dc vmin min v(ref)
                   keep vspan = vmax - vmin''', # ngspice control lines run at EVERY point.  `keep NAME = EXPR`
                                             # (harness macro) records output NAME right away, in the
                                             # current plot: use it whenever a later analysis follows,
                                             # since ngspice only sees the current plot's vectors.
                                             # Outputs not kept are read at the end of the lines (they
                                             # must then be scalars visible from the last plot).
                                             # A callable measure(cond) -> str gets cond = {corner, vdd,
                                             # temp, view}; in a string {vdd} {temp} {corner} {view} are
                                             # substituted.
        outputs=("vref", "idd", "vspan"),    # lowercase identifiers without "__"
        supply="VDD",                        # V source whose dc value the harness sets to each supply
                                             # (None: the bench handles the supply itself, e.g. via {vdd})
        setup="",                            # control lines run once after the circuit is loaded
        derive=None,                         # optional derive(points) -> {figure: float}: per corner (grid)
                                             # or per sample (MC) over that group's points, e.g. a TC.
                                             # points = [{"corner","vdd","temp","view","values":{...}}]
                                             # Raise measures.MeasureError to fail a sample.
        waves={"vt": "v(ref)"},              # optional: vectors written per point (wrdata) and handed,
                                             # as {name: (x, y)} (y complex for ac), to
        post=lambda cond, w: {"tc": tc_box_ppm(*w["vt"])},   # post(cond, waves) -> extra figures
        specs=(("vref", 0.55, 0.65),),       # (figure, lo, hi) for yield; None = no limit on that side
        res_tc1_scale=1.0,                   # the xhigh_po body's tc1 as a multiple of the kit's (a
                                             # sensitivity study; give such a run its own `run` name)
    )

    grid = run_grid(bench)                    # 5 corners x (1.0, 1.2, 1.3) V x (-40, 27, 125) C, schematic
    grid.value("vref", corner="ss", vdd=1.2, temp=125)
    mc = run_mc(bench, n=40, corner="tt")     # mismatch MC (the kit's <corner>_mm), seeds 1..40
    mc.yield_["yield"], mc.samples[0]["figures"]

Functions
    run_grid(bench, corners=CORNERS, vdds=VDDS, temps=TEMPS, views=("schematic",), workers=None,
             run=None, progress=True, keep=False) -> GridResult     (.points, .value(), .select(), .derived)
    run_mc(bench, n=40, corner="tt", vdds=(1.2,), temps=(27,), view="schematic", seeds=None, seed0=1,
           specs=None, workers=None, run=None, progress=True, chunks=None, keep=False) -> MCResult
                                              (.samples, .seeds, .yield_, .figure(name))
    read_wrdata(path) -> (x, y)               one vector written by `wrdata`
    keep=True leaves the run folders under build/runs/<block>/<bench>/ (they are kept on failure anyway).
    yield_of(samples, specs) -> {"total","passed","failed","yield","fails_by_spec"}
    load_results(block, bench, run) -> dict   (the JSON written by a run)

Each point runs, in one ngspice process: `destroy all`, `unlet` of the outputs, `alter SUPPLY dc=V`,
`option temp=T`, then the measure lines; in MC the vector `dvt_seed` holds the sample's seed.

Speed rule: each ngspice start loads the kit (about 0.2 s with the trimmed per-section library that
dovetail.kit writes by default, 4-5 s with the full combined library under DOVETAIL_FULL_LIB=1), so one ngspice process runs a whole corner
(every supply x temperature point, `alter` + `option temp=`), and an MC chunk runs many seeds in a
control-script `while` loop (`setseed N`, `reset`).  Decks/chunks run in parallel over `workers`
(default os.cpu_count(), or $DOVETAIL_WORKERS) with a one-line progress display on stderr.

Progress lines: as each corner (and view) of a grid, and each Monte Carlo run, finishes, one line goes to the
console (progress_line): bench, block, corner, view, points or samples, and seconds, e.g.
    bench <block>/<bench> grid: corner ss, view schematic, 9 points, T s since the bench started (its decks D s)
A progress display of the callers' own (Progress) ends with one such line too.  The line goes to PROGRESS_SINK
when set (tests/conftest.py sets it to pytest's terminal, past the output capture), else to the file
$DOVETAIL_PROGRESS names (a subprocess's lines, relayed by whoever set it), else to sys.__stderr__; flushed.

Results: one JSON per run at build/results/<block>/<bench>/<run>.json (run defaults to
"grid_<view>" or "mc_<corner>_<view>"), written to a temporary file and renamed only when the run
completed, so a crashed run never replaces the last good file.

Counts, not seconds: every deck is bounded by dovetail.sim.bound_deck (iteration options, `stop after
Bench.max_points` accepted points per analysis); each point's block starts with `echo dvt_at p<j> s<seed>`, so
a count hit raises SimError naming the bench, corner, supply, temperature and seed of the point that hit it.

States shared between benches: a measure line `state` (when Bench.state_dir is set, in grids) keeps the
point's final node voltages as a .nodeset file (state_file()); a bench with Bench.nodeset(cond) -> file runs
each point in its own deck with that file included, so its op starts from the other bench's settled state.

Second method: a bench with Bench.absurd(values) -> why and Bench.retry(measure) -> measure re-runs every
grid point or Monte Carlo sample (same seed) whose figures are absurd once, alone, by the second method
(without any nodeset); both runs are kept in the point or sample (`tries`), and its figures become the
second run's.

Failures: a grid deck that fails or leaves a figure unprinted raises SimError naming block, bench,
corner, vdd, temp and seed (None in a grid).  In MC, a sample that did not converge, printed no
figure, or whose derive() raised is a FAILED sample (counted against yield, never skipped); an ngspice
process that crashes or hits its count raises SimError (naming the seed) and writes
nothing.  Every deck echoes END_MARK as its last control line: a log without it was cut off (its last figure
line may be cut short and still read as a number) and raises SimError, as a crash does.  An unknown corner raises
KitError before anything runs.
"""
from __future__ import annotations

import dataclasses
import json
import math
import os
import re
import shutil
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

from . import BUILD
from .kit import ALL_CORNERS, CORNERS, KitError, lib_section, model_header
from .sim import COUNT_HIT, MAX_POINTS, SimError, run_deck

VDDS = (1.0, 1.2, 1.3)
TEMPS = (-40.0, 27.0, 125.0)
RESULTS = BUILD / "results"

Spec = tuple  # (name, lo | None, hi | None)

_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
_KEEP = re.compile(r"^keep\s+([A-Za-z]\w*)\s*=\s*(.+)$", re.I)


@dataclass
class Bench:
    block: str
    name: str
    circuit: str | Callable[[str], str]
    measure: str | Callable[[dict], str]
    outputs: Sequence[str]
    supply: str | None = "VDD"
    setup: str = ""
    derive: Callable[[list[dict]], dict] | None = None
    specs: Sequence[Spec] = ()
    waves: dict | None = None     # {name: ngspice vector expression} exported per point with wrdata
    post: Callable[[dict, dict], dict] | None = None   # post(cond, {name: (x, y)}) -> {figure: float}
    use_kit: bool = True          # False: ideal-element bench, no model library (corner is only a label)
    max_points: int = MAX_POINTS  # accepted points per analysis (time points, sweep points): the run's count
    state_dir: Path | None = None # grid runs: where the measure's `state` line writes each point's final
                                  # node voltages as a .nodeset file (None: `state` writes nothing)
    nodeset: Callable[[dict], Path | None] | None = None   # nodeset(cond) -> a .nodeset file for that point
                                  # (another bench's state): each point then runs in its own deck with it
    absurd: Callable[[dict], str | None] | None = None     # absurd(values) -> why a grid point's figures are
                                  # not a physical solution, or None
    retry: Callable[[str], str] | None = None  # the second method: retry(measure_text) -> measure text; every
                                  # absurd grid point runs once more, alone, by it; both runs are recorded
    noise: bool = False           # True: load the xhigh_po copy whose strips carry thermal noise (noise benches)
    res_tc1_scale: float = 1.0    # the xhigh_po body's tc1 as a multiple of the kit's (dovetail.kit.res_tc_model):
                                  # 1 for every figure of the spec; other values only in sensitivity studies

    def __post_init__(self):
        self.outputs = tuple(self.outputs)
        if not self.outputs:
            raise ValueError(f"bench {self.block}/{self.name} declares no outputs")
        self.waves = dict(self.waves or {})
        for o in list(self.outputs) + list(self.waves):
            if not _NAME.match(o) or "__" in o:
                raise ValueError(f"bench {self.block}/{self.name}: output name {o!r} must be a lowercase "
                                 "identifier without '__'")

    def circuit_text(self, view: str) -> str:
        text = self.circuit(view) if callable(self.circuit) else self.circuit
        if not text:
            raise SimError(f"bench has no circuit for view {view!r}", {"block": self.block, "bench": self.name})
        return text

    def measure_text(self, cond: dict) -> str:
        # a callable measure (e.g. a second method's control text) gets the same placeholders filled
        text = self.measure(dict(cond)) if callable(self.measure) else self.measure
        for k in ("vdd", "temp", "corner", "view"):
            text = text.replace("{" + k + "}", str(cond[k]))
        return text


# ----------------------------------------------------------------------------------------- utilities

def default_workers() -> int:
    env = os.environ.get("DOVETAIL_WORKERS")
    if env:
        return max(1, int(env))
    return os.cpu_count() or 1


def _check_corners(corners, mismatch=False):
    for c in corners:
        if c not in ALL_CORNERS:
            raise KitError(f"unknown corner {c!r}: expected one of {', '.join(ALL_CORNERS)}")
        lib_section(c, mismatch)


def _ctx(bench: Bench, corner, vdd, temp, seed=None, view=None) -> dict:
    ctx = {"block": bench.block, "bench": bench.name, "corner": corner, "vdd": vdd, "temp": temp, "seed": seed}
    if view is not None:
        ctx["view"] = view
    return ctx


PROGRESS_ENV = "DOVETAIL_PROGRESS"     # a file a subprocess's progress lines are appended to (tests/conftest.py)
PROGRESS_SINK: Callable[[str], None] | None = None     # where progress lines go in this process, when set
_PROGRESS_LOCK = threading.Lock()


def progress_line(text: str) -> None:
    """One line to the console, flushed: to PROGRESS_SINK when set, else appended to the file $DOVETAIL_PROGRESS
    names, else to sys.__stderr__ (a carriage return first, over a progress display's line)."""
    text = text.rstrip("\n")
    sink = PROGRESS_SINK
    if sink is not None:
        sink(text)
        return
    with _PROGRESS_LOCK:
        path = os.environ.get(PROGRESS_ENV)
        if path:
            try:
                with open(path, "a") as f:
                    f.write(text + "\n")
                return
            except OSError:
                pass
        err = sys.__stderr__
        if err is not None:
            err.write("\r" + text + "\n")
            err.flush()


def corner_line(bench: "Bench", kind: str, corner: str, view: str, n: int, unit: str, since_start: float,
                decks: float) -> str:
    """The progress line of one bench and corner (and view) finished: `kind` grid or mc."""
    return (f"bench {bench.block}/{bench.name} {kind}: corner {corner}, view {view}, {n} {unit}, "
            f"{since_start:.1f} s since the bench started (its decks {decks:.1f} s)")


class Progress:
    """One-line progress display on stderr (thread safe); closed, it writes one progress line (progress_line)
    unless `line` is False (run_grid and run_mc write one per corner instead)."""

    def __init__(self, label: str, total: int, unit: str, enabled: bool = True, line: bool = True):
        self.label, self.total, self.unit, self.enabled, self.line = label, total, unit, enabled, line
        self.done = 0
        self.t0 = time.monotonic()
        self.lock = threading.Lock()
        self._show()

    def _show(self, end=""):
        if not self.enabled:
            return
        el = time.monotonic() - self.t0
        self.last = time.monotonic()
        sys.stderr.write(f"\r{self.label}: {self.done}/{self.total} {self.unit}  {el:6.1f} s  " + end)
        sys.stderr.flush()

    def add(self, k: int):
        with self.lock:
            self.done += k
            if self.done >= self.total or time.monotonic() - getattr(self, "last", 0) > 0.2:
                self._show()

    def close(self):
        self._show("\n")
        if self.enabled and self.line:
            progress_line(f"{self.label}: {self.done}/{self.total} {self.unit}, {time.monotonic() - self.t0:.1f} s")


def _timed(fn, *args):
    """fn(*args) and the seconds it took."""
    t = time.monotonic()
    out = fn(*args)
    return out, time.monotonic() - t


def _write_json_atomic(path: Path, data: dict):
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=path.name + ".", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as f:
            json.dump(data, f, indent=1, default=_jsonable)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def _jsonable(x):
    try:
        return float(x)
    except Exception:
        return str(x)



def results_path(block: str, bench: str, run: str) -> Path:
    return RESULTS / block / bench / f"{run}.json"


def load_results(block: str, bench: str, run: str) -> dict:
    return json.loads(results_path(block, bench, run).read_text())


_AT = re.compile(r"^dvt_at\s+p(\d+)\s+s(\S+)\s*$", re.M)


def _count_hit(bench: Bench, log: str, conds: list[dict], corner: str, view: str) -> SimError | None:
    """The error for the first point (and seed) whose analysis hit the bench's count, or None."""
    hit = COUNT_HIT.search(log)
    if hit is None:
        return None
    at = [m for m in _AT.finditer(log) if m.start() < hit.start()]
    j, seed = (int(at[-1].group(1)), at[-1].group(2)) if at else (0, "-")
    cond = conds[j] if j < len(conds) else conds[0]
    seed = None if seed == "-" else int(float(seed))
    return SimError(f"ngspice hit its count: more than {hit.group(1)} accepted points in one analysis "
                    f"(the bench's max_points); the point's figures are not used",
                    _ctx(bench, corner, cond["vdd"], cond["temp"], seed, view), log)


END_MARK = "dvt_end"      # echoed as a deck's last control line: its log holds every figure line whole
_END = re.compile(rf"^{END_MARK}\s*$", re.M)


def _check_end(res, ctx: dict) -> None:
    """A log without the deck's end marker was cut off (its last figure line may be cut short and still read as a
    number): an error, as a crash is."""
    if not _END.search(res.log):
        raise SimError(f"ngspice's log ends before the deck's end marker {END_MARK!r} (cut off; run folder "
                       f"{res.workdir})", ctx, res.log)


def _run(bench: Bench, deck: str, name: str, ctx: dict, keep: bool):
    base = BUILD / "runs" / bench.block / bench.name
    base.mkdir(parents=True, exist_ok=True)
    wd = Path(tempfile.mkdtemp(prefix=name + "_", dir=base))
    res = run_deck(deck, name=name, workdir=wd, max_points=bench.max_points, context=ctx, strict=False)
    return res


def _point_block(bench: Bench, cond: dict, tag: str, ftag: str, j: int = 0, seed: str = "-",
                 states: bool = False) -> list[str]:
    """Control lines for one point; `tag` is appended to each output's printed name, `ftag` names the
    point's wave files; the marker `dvt_at p<j> s<seed>` names the point in the log (count hits)."""
    lines = [f"echo dvt_at p{j} s{seed}", "destroy all", "unlet " + " ".join(bench.outputs)]
    if bench.supply:
        lines.append(f"alter {bench.supply} dc={cond['vdd']}")
    lines.append(f"option temp={cond['temp']}")
    kept = set()
    for l in bench.measure_text(cond).splitlines():
        l = l.strip()
        if not l:
            continue
        if l.lower() == "state":        # the current plot's final node voltages, for another bench's op
            if states:
                lines += ["set filetype=ascii", f"write {_wave_file(ftag, 'state')}.raw", "set filetype=binary"]
            continue
        m = _KEEP.match(l)
        if m:
            o = m.group(1).lower()
            if o not in bench.outputs:
                raise ValueError(f"bench {bench.block}/{bench.name}: 'keep {o}' is not a declared output")
            kept.add(o)
            lines += [f"let {o} = {m.group(2)}", f"let {o}{tag} = {o}", f"print {o}{tag}"]
        else:
            lines.append(l)
    for o in bench.outputs:
        if o not in kept:
            lines.append(f"let {o}{tag} = {o}")
            lines.append(f"print {o}{tag}")
    for w, expr in bench.waves.items():
        lines.append(f"wrdata {_wave_file(ftag, w)} {expr}")
    return lines


def _log_errors(log: str, n: int = 12) -> str:
    errs = [l.strip() for l in log.splitlines() if re.search(r"error|warning from checkvalid|failed", l, re.I)]
    return "\n".join(errs[:n]) or "\n".join(log.strip().splitlines()[-10:])


def _wave_file(ftag: str, name: str) -> str:
    return f"dvt_w{ftag}__{name}.dat"


def read_wrdata(path: str | Path):
    """Read one vector written by `wrdata FILE VEC`: returns (x, y), y complex when the file has 3 columns."""
    import numpy as np
    a = np.loadtxt(path, ndmin=2)
    if a.shape[1] == 2:
        return a[:, 0], a[:, 1]
    if a.shape[1] == 3:
        return a[:, 0], a[:, 1] + 1j * a[:, 2]
    raise ValueError(f"{path}: expected 2 or 3 columns from wrdata of one vector, found {a.shape[1]}")


def _post(bench: Bench, cond: dict, workdir: Path, ftag: str) -> dict:
    """Read the point's waves and run bench.post; raises on a missing wave or a measure error."""
    if not bench.waves and bench.post is None:
        return {}
    waves = {}
    for w in bench.waves:
        f = workdir / _wave_file(ftag, w)
        if not f.is_file():
            raise FileNotFoundError(f"wave {w!r} was not written ({f.name})")
        waves[w] = read_wrdata(f)
    if bench.post is None:
        return {}
    out = bench.post(dict(cond), waves)
    return {k: float(v) for k, v in out.items()}


def _deck_head(bench: Bench, corner: str, view: str, mismatch: bool, title: str, nodeset: Path | None = None) -> list[str]:
    out = [f"* dovetail {bench.block}/{bench.name} {title} corner={corner} view={view}"]
    if bench.use_kit:
        out.append(model_header(corner, mismatch=mismatch, noise=bench.noise, tc1_scale=bench.res_tc1_scale).rstrip())
    out.append(bench.circuit_text(view).rstrip())
    if nodeset is not None:
        out.append(f"* the op starts from another bench's settled state at this point\n.include {nodeset}")
    return out


# ------------------------------------------------------------------------ states shared between benches

def state_file(state_dir: Path, cond: dict) -> Path:
    """Where a point's final node voltages are kept (.nodeset lines), by corner, view, supply, temperature."""
    return Path(state_dir) / f"{cond['view']}_{cond['corner']}_{float(cond['vdd']):g}_{float(cond['temp']):g}.nodeset"


def raw_final_state(path: Path) -> dict[str, float]:
    """The last point's node voltages of an ascii rawfile written by ngspice's `write`: {node: volts} for every
    circuit node (device-internal nodes, named with '#', and branch currents left out)."""
    text = Path(path).read_text(errors="replace")
    if "Values:\n" not in text or "Variables:\n" not in text:
        raise ValueError(f"{path}: not an ascii rawfile")
    head, vals = text.split("Values:\n", 1)
    names = []
    for line in head.split("Variables:\n", 1)[1].splitlines():
        f = line.split()
        if len(f) >= 3 and f[0].isdigit():
            names.append((f[1], f[2]))
    toks = vals.split()
    if len(toks) < len(names) + 1:
        raise ValueError(f"{path}: no complete point")
    last = toks[-len(names):]
    out = {}
    for (name, kind), v in zip(names, last):
        if kind == "voltage" and name.lower().startswith("v(") and name.endswith(")") and "#" not in name:
            out[name[2:-1]] = float(v.split(",")[0])
    if not out:
        raise ValueError(f"{path}: no node voltage")
    return out


def write_nodeset(path: Path, state: dict[str, float]) -> Path:
    lines = [f"* settled node voltages ({len(state)} nodes), written by dovetail.harness", ".nodeset"]
    lines += [f"+ v({n})={v:.10g}" for n, v in sorted(state.items())]
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text("\n".join(lines) + "\n")
    os.replace(tmp, path)
    return path


# ------------------------------------------------------------------------------------------ grid

@dataclass
class GridResult:
    block: str
    bench: str
    points: list[dict]
    derived: dict = field(default_factory=dict)     # {(corner, view): {figure: value}}
    path: Path | None = None
    elapsed_s: float = 0.0

    def value(self, name: str, corner: str, vdd: float, temp: float, view: str = "schematic") -> float:
        for p in self.points:
            if (p["corner"], p["view"]) == (corner, view) and math.isclose(p["vdd"], vdd) \
                    and math.isclose(p["temp"], temp):
                return p["values"][name]
        raise KeyError(f"no point corner={corner} vdd={vdd} temp={temp} view={view}")

    def select(self, **match) -> list[dict]:
        return [p for p in self.points if all(p[k] == v for k, v in match.items())]


def grid_deck(bench: Bench, corner: str, view: str, points: list[dict]) -> str:
    ns = None
    if bench.nodeset is not None:
        if len(points) != 1:
            raise ValueError(f"bench {bench.block}/{bench.name}: a nodeset deck runs one point")
        ns = bench.nodeset(dict(points[0]))
    lines = _deck_head(bench, corner, view, False, "grid", ns)
    lines += [".control", "set numdgt=12"]
    lines += [l.strip() for l in bench.setup.splitlines() if l.strip()]
    for j, cond in enumerate(points):
        lines += _point_block(bench, cond, f"__p{j}", f"__p{j}", j, states=bench.state_dir is not None)
    lines += [f"echo {END_MARK}", ".endc", ".end", ""]
    return "\n".join(lines)


def _grid_job(bench, corner, view, points, keep):
    deck = grid_deck(bench, corner, view, points)
    vdds = sorted({p["vdd"] for p in points})
    temps = sorted({p["temp"] for p in points})
    ctx = _ctx(bench, corner, vdds, temps, None, view)
    res = _run(bench, deck, f"grid_{corner}_{view}", ctx, keep)
    hit = _count_hit(bench, res.log, points, corner, view)
    if hit is not None:
        raise hit
    _check_end(res, ctx)
    out = []
    for j, cond in enumerate(points):
        vals = {}
        for o in bench.outputs:
            v = res.values.get(f"{o}__p{j}")
            if v is None or not math.isfinite(v):
                raise SimError(f"point printed no figure {o!r} (run folder {res.workdir}):\n"
                               + _log_errors(res.log),
                               _ctx(bench, corner, cond["vdd"], cond["temp"], None, view), res.log)
            vals[o] = v
        try:
            vals.update(_post(bench, cond, res.workdir, f"__p{j}"))
        except Exception as e:
            raise SimError(f"post-processing failed: {type(e).__name__}: {e} (run folder {res.workdir})",
                           _ctx(bench, corner, cond["vdd"], cond["temp"], None, view), res.log) from e
        if bench.state_dir is not None:     # an absurd point leaves no state (nor an older one) to start from
            raw = res.workdir / (_wave_file(f"__p{j}", "state") + ".raw")
            state_file(bench.state_dir, cond).unlink(missing_ok=True)
            if raw.is_file() and not (bench.absurd and bench.absurd(vals)):
                write_nodeset(state_file(bench.state_dir, cond), raw_final_state(raw))
            raw.unlink(missing_ok=True)
        out.append({**cond, "values": vals})
    if not keep:
        shutil.rmtree(res.workdir, ignore_errors=True)
    return out


def _second_method(bench: Bench, points: list[dict], workers: int, keep: bool) -> None:
    """Re-run every absurd point once, alone, by the bench's second method; both runs are recorded in the
    point (`tries`), and the point's values become the second run's (still absurd if that is too)."""
    if bench.absurd is None or bench.retry is None:
        return
    again = [(p, why) for p in points for why in (bench.absurd(p["values"]),) if why]
    if not again:
        return
    alt = _alt_bench(bench)

    def job(p):
        try:
            got = _grid_job(alt, p["corner"], p["view"], [{k: p[k] for k in ("corner", "vdd", "temp", "view")}],
                            keep)
            return got[0]["values"], None
        except SimError as e:
            return None, str(e).splitlines()[0][:300]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        results = list(ex.map(job, [p for p, _ in again]))
    for (p, why), (vals, err) in zip(again, results):
        second_why = err or (bench.absurd(vals) if vals is not None else "no figure")
        p["tries"] = [{"method": "first", "values": p["values"], "absurd": why},
                      {"method": "second", "values": vals, "absurd": second_why, "error": err}]
        if vals is not None:
            p["values"] = vals


def _alt_bench(bench: Bench) -> Bench:
    meas = bench.measure

    def second(cond):
        text = meas(dict(cond)) if callable(meas) else bench.measure_text(cond)
        new = bench.retry(text)
        if new == text:
            raise ValueError(f"bench {bench.block}/{bench.name}: its second method changes nothing")
        return new
    # the second method starts from the bench's own circuit: no other bench's state
    return dataclasses.replace(bench, measure=second, absurd=None, retry=None, state_dir=None, nodeset=None)


def _sample_absurd(bench: Bench, sample: dict) -> str | None:
    """Why the first of a sample's complete points is absurd, or None."""
    return next((w for p in sample.get("points", []) if len(p.get("values", {})) >= len(bench.outputs)
                 for w in (bench.absurd(p["values"]),) if w), None)


def _second_method_mc(bench: Bench, corner: str, view: str, samples: list[dict], conds: list[dict], workers: int,
                      keep: bool) -> None:
    """A Monte Carlo sample with an absurd point runs once more, alone and with the same seed, by the bench's
    second method; both runs are recorded (`tries`) and the sample becomes the second run's."""
    if bench.absurd is None or bench.retry is None:
        return
    again = [(i, why) for i, s in enumerate(samples) for why in (_sample_absurd(bench, s),) if s["ok"] and why]
    if not again:
        return
    alt = _alt_bench(bench)

    def job(i):
        try:
            return _mc_job(alt, corner, view, [samples[i]["seed"]], conds, keep)[0], None
        except SimError as e:
            return None, str(e).splitlines()[0][:300]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        results = list(ex.map(job, [i for i, _ in again]))
    for (i, why), (s2, err) in zip(again, results):
        first = samples[i]
        why2 = err or _sample_absurd(bench, s2) or (None if s2["ok"] else s2["error"])
        new = dict(s2 if s2 is not None else first)
        new["tries"] = [{"method": "first", "points": first["points"], "absurd": why},
                        {"method": "second", "points": s2["points"] if s2 else None, "absurd": why2, "error": err}]
        samples[i] = new


def run_grid(bench: Bench, corners: Sequence[str] = CORNERS, vdds: Sequence[float] = VDDS,
             temps: Sequence[float] = TEMPS, views: Sequence[str] = ("schematic",), workers: int | None = None,
             run: str | None = None, progress: bool = True, keep: bool = False) -> GridResult:
    """Run `bench` at every corner x vdd x temp x view: one ngspice process per (corner, view), or per share
    of its points when there are fewer (corner, view) pairs than workers."""
    corners = tuple(corners)
    if bench.use_kit:
        _check_corners(corners)
    workers = workers or default_workers()
    jobs = []
    for view in views:
        for c in corners:
            pts = [{"corner": c, "vdd": float(v), "temp": float(t), "view": view} for v in vdds for t in temps]
            jobs.append((c, view, pts))
    groups = list(jobs)
    if bench.nodeset is not None:
        # each point starts from its own state: one deck per point
        jobs = [(c, view, [p]) for c, view, pts in groups for p in pts]
    elif len(jobs) < workers:
        # fewer decks than workers: split each corner's points over several ngspice processes
        k = math.ceil(workers / len(jobs))
        # contiguous shares: one supply's temperatures together, so the slow cold points spread over shares
        jobs = [(c, view, pts[i * len(pts) // n:(i + 1) * len(pts) // n])
                for c, view, pts in groups for n in (min(k, len(pts)),) for i in range(n)]
    total = sum(len(j[2]) for j in jobs)
    prog = Progress(f"{bench.block}/{bench.name} grid", total, "points", progress, line=False)
    t0 = time.monotonic()
    points: list[dict] = []
    # per corner and view: points still running, and the seconds its decks took (one line when it is done)
    size = {(c, view): len(pts) for c, view, pts in groups}
    left, decks = dict(size), {key: 0.0 for key in size}
    try:
        with ThreadPoolExecutor(max_workers=workers) as ex:
            futs = {ex.submit(_timed, _grid_job, bench, c, view, pts, keep): (c, view) for c, view, pts in jobs}
            for f in as_completed(futs):
                got, secs = f.result()
                points += got
                prog.add(len(got))
                key = futs[f]
                left[key] -= len(got)
                decks[key] += secs
                if progress and left[key] == 0:
                    progress_line(corner_line(bench, "grid", *key, size[key], "points", time.monotonic() - t0,
                                              decks[key]))
    finally:
        prog.close()
    order = {(c, v): i for i, (c, v, _) in enumerate(groups)}
    points.sort(key=lambda p: (order[(p["corner"], p["view"])], p["vdd"], p["temp"]))
    _second_method(bench, points, workers, keep)
    derived = {}
    if bench.derive:
        for c, view, _ in groups:
            grp = [p for p in points if p["corner"] == c and p["view"] == view]
            derived[(c, view)] = bench.derive(grp)
    el = time.monotonic() - t0
    run = run or ("grid_" + "_".join(views))
    path = results_path(bench.block, bench.name, run)
    _write_json_atomic(path, {
        "kind": "grid", "block": bench.block, "bench": bench.name, "run": run,
        "created": time.strftime("%Y-%m-%dT%H:%M:%S"), "elapsed_s": el, "workers": workers,
        "corners": list(corners), "vdds": list(map(float, vdds)), "temps": list(map(float, temps)),
        "views": list(views), "outputs": list(bench.outputs), "points": points,
        "derived": [{"corner": c, "view": v, "figures": d} for (c, v), d in derived.items()],
    })
    return GridResult(bench.block, bench.name, points, derived, path, el)


# ------------------------------------------------------------------------------------ Monte Carlo

@dataclass
class MCResult:
    block: str
    bench: str
    corner: str
    seeds: list[int]
    samples: list[dict]          # {"seed", "ok", "error", "points", "figures"}
    yield_: dict
    path: Path | None = None
    elapsed_s: float = 0.0

    def figure(self, name: str) -> list[float | None]:
        """The figure per sample (None where the sample failed), in seed order."""
        return [s["figures"].get(name) if s["ok"] else None for s in self.samples]


def mc_deck(bench: Bench, corner: str, view: str, seeds: Sequence[int], conds: list[dict]) -> str:
    ns = None
    if bench.nodeset is not None:
        if len({(c["vdd"], c["temp"]) for c in conds}) != 1:
            raise ValueError(f"bench {bench.block}/{bench.name}: a nodeset Monte Carlo deck runs one point per sample")
        ns = bench.nodeset(dict(conds[0]))
    lines = _deck_head(bench, corner, view, bench.use_kit, "mc", ns)
    lines += [".control", "set numdgt=12"]
    # a trailing 0 keeps a one-seed chunk a vector (ngspice cannot index a scalar); never used as a seed
    lines.append("compose dvt_seeds values " + " ".join(str(int(s)) for s in seeds) + " 0")
    lines += ["let dvt_i = 0", f"while dvt_i < {len(seeds)}",
              "setplot const", "let dvt_seed = dvt_seeds[dvt_i]", 'set dvt_s = "$&dvt_seed"',
              "setseed $&dvt_seed", "reset"]
    lines += [l.strip() for l in bench.setup.splitlines() if l.strip()]
    for j, cond in enumerate(conds):
        lines += _point_block(bench, cond, f"__p{j}__s$&dvt_seed", f"__p{j}__s{{$dvt_s}}", j, "$dvt_s")
    lines += ["setplot const", "let dvt_done = dvt_seed", "print dvt_done", "let dvt_i = dvt_i + 1", "end",
              f"echo {END_MARK}", ".endc", ".end", ""]
    return "\n".join(lines)


def _mc_job(bench, corner, view, seeds, conds, keep):
    deck = mc_deck(bench, corner, view, seeds, conds)
    c0 = conds[0]
    ctx = _ctx(bench, corner, c0["vdd"] if len(conds) == 1 else [c["vdd"] for c in conds],
               c0["temp"] if len(conds) == 1 else [c["temp"] for c in conds], list(seeds), view)
    try:
        res = _run(bench, deck, f"mc_{corner}_{view}_s{seeds[0]}", ctx, keep)
        hit = _count_hit(bench, res.log, conds, corner, view)
        if hit is not None:             # a count hit is the bench's error, never a failed sample
            raise hit
        _check_end(res, ctx)
    except SimError as e:
        if e.context.get("seed") is None or isinstance(e.context.get("seed"), list):
            # name the first seed of the chunk that did not finish
            done = {int(float(m)) for m in re.findall(r"^\s*dvt_done\s*=\s*(\S+)", e.log, re.M)}
            first = next((s for s in seeds if s not in done), seeds[0])
            e.context["seed"] = first
            e.context["chunk_seeds"] = f"{seeds[0]}..{seeds[-1]}"
            raise SimError(str(e).split(" [")[0], e.context, e.log) from None
        raise
    samples = []
    for s in seeds:
        pts, missing = [], []
        for j, cond in enumerate(conds):
            vals = {}
            for o in bench.outputs:
                v = res.values.get(f"{o}__p{j}__s{s}")
                if v is None or not math.isfinite(v):
                    missing.append(f"{o}@vdd={cond['vdd']},temp={cond['temp']}")
                else:
                    vals[o] = v
            if not any(m.endswith(f"@vdd={cond['vdd']},temp={cond['temp']}") for m in missing):
                try:
                    vals.update(_post(bench, cond, res.workdir, f"__p{j}__s{s}"))
                except Exception as e:
                    missing.append(f"post@vdd={cond['vdd']},temp={cond['temp']} ({type(e).__name__}: {e})")
            pts.append({**cond, "values": vals})
        samples.append(_finish_sample(bench, s, pts, missing))
    if not keep:
        shutil.rmtree(res.workdir, ignore_errors=True)
    return samples


def _finish_sample(bench, seed, pts, missing) -> dict:
    s = {"seed": int(seed), "ok": not missing, "error": None, "points": pts, "figures": {}}
    if missing:
        s["error"] = "no figure printed (simulation failed or measure found nothing): " + ", ".join(missing)
        return s
    figs = {}
    if len(pts) == 1:
        figs.update(pts[0]["values"])
    if bench.derive:
        try:
            figs.update(bench.derive(pts))
        except Exception as e:  # MeasureError and any derive bug: the sample fails, never skipped
            s["ok"], s["error"] = False, f"derive failed: {type(e).__name__}: {e}"
    s["figures"] = figs
    return s


def yield_of(samples: Sequence[dict], specs: Sequence[Spec]) -> dict:
    """Count samples inside all spec limits.  A failed sample, or one missing a spec'd figure, fails."""
    fails_by = {name: 0 for name, _, _ in specs}
    fails_by["<simulation>"] = 0
    passed = 0
    for s in samples:
        if not s.get("ok"):
            fails_by["<simulation>"] += 1
            continue
        good = True
        for name, lo, hi in specs:
            v = s["figures"].get(name)
            if v is None or not math.isfinite(v) or (lo is not None and v < lo) or (hi is not None and v > hi):
                fails_by[name] += 1
                good = False
        passed += good
    n = len(samples)
    return {"total": n, "passed": passed, "failed": n - passed, "yield": passed / n if n else 0.0,
            "fails_by_spec": fails_by, "specs": [list(s) for s in specs]}


def run_mc(bench: Bench, n: int = 40, corner: str = "tt", vdds: Sequence[float] = (1.2,),
           temps: Sequence[float] = (27.0,), view: str = "schematic", seeds: Sequence[int] | None = None,
           seed0: int = 1, specs: Sequence[Spec] | None = None, workers: int | None = None,
           run: str | None = None, progress: bool = True, chunks: int | None = None,
           keep: bool = False) -> MCResult:
    """Mismatch Monte Carlo at one corner: each sample (seed) runs every vdd x temp point."""
    if bench.use_kit:
        _check_corners([corner], mismatch=True)
    seeds = [int(s) for s in (seeds if seeds is not None else range(seed0, seed0 + n))]
    if not seeds or min(seeds) < 1:
        raise ValueError("MC seeds must be >= 1 (ngspice seed 0 does not repeat)")
    if len(set(seeds)) != len(seeds):
        raise ValueError("MC seeds must be distinct")
    specs = list(bench.specs if specs is None else specs)
    workers = workers or default_workers()
    nchunks = max(1, min(len(seeds), chunks or workers))
    size = math.ceil(len(seeds) / nchunks)
    parts = [seeds[i:i + size] for i in range(0, len(seeds), size)]
    conds = [{"corner": corner, "vdd": float(v), "temp": float(t), "view": view} for v in vdds for t in temps]
    prog = Progress(f"{bench.block}/{bench.name} mc {corner}", len(seeds), "samples", progress, line=False)
    t0 = time.monotonic()
    got: dict[int, dict] = {}
    decks = 0.0
    try:
        with ThreadPoolExecutor(max_workers=workers) as ex:
            futs = [ex.submit(_timed, _mc_job, bench, corner, view, p, conds, keep) for p in parts]
            for f in as_completed(futs):
                res, secs = f.result()
                decks += secs
                for s in res:
                    got[s["seed"]] = s
                prog.add(len(res))
    finally:
        prog.close()
    if progress:
        progress_line(corner_line(bench, "mc", corner, view, len(seeds), "samples", time.monotonic() - t0, decks))
    samples = [got[s] for s in seeds]
    _second_method_mc(bench, corner, view, samples, conds, workers, keep)
    y = yield_of(samples, specs)
    el = time.monotonic() - t0
    run = run or f"mc_{corner}_{view}"
    path = results_path(bench.block, bench.name, run)
    _write_json_atomic(path, {
        "kind": "mc", "block": bench.block, "bench": bench.name, "run": run,
        "created": time.strftime("%Y-%m-%dT%H:%M:%S"), "elapsed_s": el, "workers": workers,
        "corner": corner, "mismatch_section": f"{corner}_mm" if bench.use_kit else None, "view": view,
        "vdds": list(map(float, vdds)), "temps": list(map(float, temps)), "seeds": seeds,
        "outputs": list(bench.outputs), "yield": y, "samples": samples,
    })
    return MCResult(bench.block, bench.name, corner, seeds, samples, y, path, el)
