"""Run one ngspice deck through spicelib and read what its control script printed.

Convention for control scripts: every figure a bench reports is printed as `print NAME` (a scalar,
ngspice writes `NAME = value`) or written with `wrdata` to a file in the run folder.  `run_deck`
returns the scalars by name; a deck that fails, times out or prints no figure raises SimError naming
the context (block, bench, corner, supply, temperature, seed) it was given.
"""
from __future__ import annotations

import math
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


def run_deck(deck: str, name: str = "deck", workdir: Path | None = None, timeout: float = 300,
             context: dict | None = None, keep: bool = True, strict: bool = True) -> SimResult:
    """Write `deck` into a run folder with the kit's .spiceinit, run ngspice -b, return its scalars.

    With strict=False a non-convergence message in the log does not raise: decks that run many points
    (harness loops, Monte Carlo) check each point's printed figures themselves."""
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
    shutil.copyfile(spiceinit(), workdir / ".spiceinit")
    net = workdir / f"{name}.sp"
    net.write_text(deck)
    try:
        rc = NGspiceSimulator.run(net, timeout=timeout, cwd=workdir,
                                  stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice timed out after {timeout} s on {net}", context)
    logf = net.with_suffix(".log")
    log = logf.read_text(errors="replace") if logf.exists() else ""
    if rc != 0 or "fatal error" in log.lower():
        tail = "\n".join(log.strip().splitlines()[-15:])
        raise SimError(f"ngspice failed (exit {rc}) on {net}:\n{tail}", context, log)
    for bad in (("simulation(s) aborted", "timestep too small", "no convergence") if strict else ()):
        if bad in log.lower():
            raise SimError(f"ngspice did not converge ({bad!r}) on {net}", context, log)
    return SimResult(parse_scalars(log), log, workdir, context)
