"""Netlist an xschem schematic in batch (no display).

    netlist(sch, outdir=None, lvs=False, timeout=120) -> Path of the produced .spice

Runs `xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -o OUTDIR FILE.sch`
(plus `--tcl "set lvs_netlist 1"` for an LVS netlist, which writes a real `.subckt` with `*.PININFO`
instead of a commented-out top cell).  Output goes under build/netlists/<sim|lvs>/ unless `outdir` is
given.  A netlist without any element line is an error.  A stale netlist is removed first, so a netlist that xschem failed to write is never mistaken for
a fresh one.  Raises NetlistError when xschem is missing, fails, or writes no netlist.
"""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

from . import BUILD
from .kit import pdk_root


class NetlistError(RuntimeError):
    pass


def xschemrc() -> Path:
    rc = pdk_root() / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise NetlistError(f"xschemrc not found in the kit: {rc}")
    return rc


def netlist(sch: str | Path, outdir: str | Path | None = None, lvs: bool = False, timeout: float = 120) -> Path:
    """Netlist `sch` with xschem; return the path of the .spice file it wrote."""
    sch = Path(sch).resolve()
    if not sch.is_file():
        raise NetlistError(f"schematic not found: {sch}")
    exe = shutil.which("xschem")
    if exe is None:
        raise NetlistError("xschem not found on PATH: cannot netlist " + str(sch))
    outdir = Path(outdir) if outdir is not None else BUILD / "netlists" / ("lvs" if lvs else "sim")
    outdir = outdir.resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / (sch.stem + ".spice")
    if out.exists():
        out.unlink()
    cmd = [exe, "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc()), "-o", str(outdir)]
    if lvs:
        cmd += ["--tcl", "set lvs_netlist 1"]
    cmd.append(str(sch))
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, cwd=sch.parent,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem timed out after {timeout} s netlisting {sch}")
    msg = (proc.stdout + proc.stderr).strip()
    if proc.returncode != 0:
        raise NetlistError(f"xschem failed (exit {proc.returncode}) on {sch}:\n{msg[-2000:]}")
    if not out.is_file() or out.stat().st_size == 0:
        raise NetlistError(f"xschem wrote no netlist {out} for {sch}:\n{msg[-2000:]}")
    text = out.read_text(errors="replace")
    elements = [l for l in text.splitlines() if l.strip() and l.lstrip()[0] not in "*.+"]
    if not elements:
        raise NetlistError(f"xschem wrote an empty netlist {out} for {sch} (unreadable schematic or no "
                           f"instances):\n{msg[-2000:]}")
    if lvs and not any(l.lower().startswith(".subckt") for l in text.splitlines()):
        raise NetlistError(f"LVS netlist {out} has no .subckt (lvs_netlist not honoured)")
    return out
