"""Run one ngspice deck through spicelib and read what its control script printed.

Convention for control scripts: every figure a bench reports is printed as `print NAME` (a scalar,
ngspice writes `NAME = value`) or written with `wrdata` to a file in the run folder.  `run_deck`
returns the scalars by name; a deck that fails, hits its count or prints no figure raises SimError naming
the context (block, bench, corner, supply, temperature, seed) it was given.

Runs are bounded by counts, never by seconds (`bound_deck`, applied to every deck):
- Newton iterations: `.options itl1=100 itl2=50 itl4=10` (ngspice 45's own defaults, written out so that every
  deck states them; gmin and source stepping keep ngspice's default dynamic schemes: `gminsteps=10` would
  switch to the spice3 ladder, which failed on the amplifier bench and fell through to a transient op of
  many minutes);
- accepted points per analysis (transient time points, dc and ac sweep points): `stop after N` at the top of
  the control script (N = `max_points`, default MAX_POINTS); ngspice then interrupts the analysis and
  prints "condition met: stop after N", which `run_deck` turns into a SimError naming the count;
- one thread per ngspice process: `set num_threads=1` in the run folder's .spiceinit (the binary links
  OpenMP and defaults to 2) and OMP_NUM_THREADS=1 in its environment.
The only wall-clock limit is HANG_GUARD_S per ngspice process, a guard against a hung process far above any
normal run on a loaded 2-core host; no bench is tuned to it.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import BUILD
from .kit import check_deck_devices, spiceinit

# spicelib defaults to ngspice's LTspice compatibility ("kiltpsa"); the kit is written for the
# spinit's own mode (hs a), which .spiceinit in the run folder sets.
NGspiceSimulator.set_compatibility_mode(None)

_SCALAR = re.compile(r"^\s*([A-Za-z_][\w.\[\]#()-]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|-?inf)\s*$",
                     re.I | re.M)


HANG_GUARD_S = 3600.0      # per ngspice process: a hang guard only (the longest normal deck takes minutes)
MAX_POINTS = 20_000        # accepted points per analysis unless a bench states its own count (the longest
                           # normal transient here, the start-up's 1 ms dc-state run, takes about 2000)
ITL_OPTIONS = ".options itl1=100 itl2=50 itl4=10"
COUNT_HIT = re.compile(r"condition met:\s*stop\s+after\s+(\d+)", re.I)

os.environ["OMP_NUM_THREADS"] = "1"        # inherited by every ngspice this process starts


def bound_deck(deck: str, max_points: int = MAX_POINTS) -> str:
    """The deck with its counts written in: the iteration options before the first .control (or .end), and
    `stop after max_points` as the control script's first line and again after every `reset` (which clears
    ngspice's breakpoints).  A deck without a control script gets one that runs its analyses (`run`).
    Idempotent on the options line."""
    if max_points < 1:
        raise ValueError("max_points must be >= 1")
    lines = deck.splitlines()
    low = [l.strip().lower() for l in lines]
    ctl = next((i for i, l in enumerate(low) if l.startswith(".control")), None)
    if ctl is None:
        end = next((i for i, l in enumerate(low) if l == ".end"), len(lines))
        lines[end:end] = [".control", "run", ".endc"]
        ctl = end
    stop = f"stop after {int(max_points)}"
    out = [ITL_OPTIONS] if not any(l.startswith(".options itl1=") for l in low) else []
    out = lines[:ctl] + out + [lines[ctl], stop]
    for line in lines[ctl + 1:]:
        out.append(line)
        if line.strip().lower() == "reset":        # `reset` clears breakpoints: the count is set again
            out.append(stop)
    return "\n".join(out) + "\n"


def spiceinit_text() -> str:
    """The kit's ngspice init with one OpenMP thread per process."""
    return spiceinit().read_text() + "\n* one thread per ngspice process (dovetail.sim)\nset num_threads=1\n"


def count_hits(log: str) -> list[int]:
    """Counts that a run hit (`stop after N` met), in log order."""
    return [int(n) for n in COUNT_HIT.findall(log)]


class SimError(RuntimeError):
    def __init__(self, message: str, context: dict | None = None, log: str = ""):
        ctx = ", ".join(f"{k}={v}" for k, v in (context or {}).items())
        super().__init__(f"{message}" + (f" [{ctx}]" if ctx else ""))
        self.context = context or {}
        self.log = log


@dataclass
class SimResult:
    values: dict[str, float]
    log: str
    workdir: Path
    context: dict = field(default_factory=dict)

    def __getitem__(self, key: str) -> float:
        if key not in self.values:
            raise SimError(f"bench printed no figure named {key!r}", self.context, self.log)
        return self.values[key]


def parse_scalars(text: str) -> dict[str, float]:
    out = {}
    for name, val in _SCALAR.findall(text):
        try:
            out[name.lower()] = float(val)
        except ValueError:
            out[name.lower()] = math.nan
    return out


def run_deck(deck: str, name: str = "deck", workdir: Path | None = None, max_points: int = MAX_POINTS,
             context: dict | None = None, keep: bool = True, strict: bool = True) -> SimResult:
    """Write `deck` (bounded by `bound_deck`) into a run folder with the kit's .spiceinit, run ngspice -b,
    return its scalars.

    With strict=False a non-convergence message in the log does not raise: decks that run many points
    (harness loops, Monte Carlo) check each point's printed figures themselves, and name the point where a
    count was hit.  With strict=True a count hit raises here."""
    context = dict(context or {})
    check_deck_devices(deck)          # a kit device missing from a trimmed library is an error, never a fall-back
    if shutil.which("ngspice") is None:
        raise SimError("ngspice not found on PATH", context)
    if workdir is None:
        base = BUILD / "runs"
        base.mkdir(parents=True, exist_ok=True)
        workdir = Path(tempfile.mkdtemp(prefix=f"{name}_", dir=base))
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit_text())
    net = workdir / f"{name}.sp"
    net.write_text(bound_deck(deck, max_points))
    try:
        rc = NGspiceSimulator.run(net, timeout=HANG_GUARD_S, cwd=workdir,
                                  stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice hung: still running after the {HANG_GUARD_S:.0f} s hang guard on {net}", context)
    logf = net.with_suffix(".log")
    log = logf.read_text(errors="replace") if logf.exists() else ""
    if rc != 0 or "fatal error" in log.lower():
        tail = "\n".join(log.strip().splitlines()[-15:])
        raise SimError(f"ngspice failed (exit {rc}) on {net}:\n{tail}", context, log)
    if strict and count_hits(log):
        raise SimError(f"ngspice hit its count: more than {count_hits(log)[0]} accepted points in one analysis "
                       f"on {net}", context, log)
    for bad in (("simulation(s) aborted", "timestep too small", "no convergence") if strict else ()):
        if bad in log.lower():
            raise SimError(f"ngspice did not converge ({bad!r}) on {net}", context, log)
    return SimResult(parse_scalars(log), log, workdir, context)
