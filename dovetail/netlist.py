"""Netlist an xschem schematic in batch (no display).

    netlist(sch, outdir=None, lvs=False, timeout=120) -> Path of the produced .spice

Runs `xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -o OUTDIR FILE.sch`
(plus `--tcl "set lvs_netlist 1"` for an LVS netlist, which writes a real `.subckt` with `*.PININFO`
instead of a commented-out top cell).  Output goes under build/netlists/<sim|lvs>/ unless `outdir` is
given.  A netlist without any element line is an error.  A stale netlist is removed first, so a netlist that xschem failed to write is never mistaken for
a fresh one.  Raises NetlistError when xschem is missing, fails, or writes no netlist; xschem's exit 10 (a net on
one pin only: an open net) is a failure like any other non-zero exit, though xschem still writes a netlist then.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import re

from . import BUILD, ROOT
from .kit import pdk_root

# on xschem's library path: a block's symbol is `<block>/<block>.sym`.  DOVETAIL_BLOCKS_DIR points the flow at
# a copy of the blocks tree (planted-fault tests edit a copy, never the sources).
BLOCKS_DIR = Path(os.environ.get("DOVETAIL_BLOCKS_DIR") or ROOT / "blocks")
_RES_M = re.compile(r"^(X\S+\s.*\bsky130_fd_pr__res_xhigh_po_\w+\b.*?)\s+m=(\S+)\s*$", re.I)


def _fix_resistor_m(text: str, where: Path) -> str:
    """The kit's xhigh_po symbols print `mult=1 m=1`; ngspice stops on `m=` under the TC copy of the
    resistor ("Undefined parameter [m]", README).  m=1 is a no-op and is dropped; any other m is an error
    (parallel strips are drawn as separate instances)."""
    out = []
    for line in text.splitlines():
        m = _RES_M.match(line)
        if m:
            if m.group(2) != "1" or re.search(r"\bmult=(?!1\b)", line):
                raise NetlistError(f"{where}: xhigh_po strip with m/mult != 1 (draw parallel strips): {line}")
            line = m.group(1)
        out.append(line)
    return "\n".join(out) + "\n"


_TEMPLATE = re.compile(r'^template="((?:[^"\\]|\\.)*)"', re.M)


def _cell_defaults(text: str, sch: Path) -> str:
    """A cell with size parameters (its symbol's template, e.g. the amplifier's WPR=48 ...) netlisted alone: xschem
    writes the defaults on the .subckt line only where the cell is a sub-cell of the schematic netlisted, so the top
    .subckt line gets them here, as xschem writes them for the sub-cell (`name` is no parameter).  A bench of the cell
    alone then simulates its defaults instead of stopping on an undefined parameter."""
    sym = sch.with_suffix(".sym")
    m = _TEMPLATE.search(sym.read_text()) if sym.is_file() else None
    params = [t for t in (m.group(1).split() if m else []) if "=" in t and not t.lower().startswith("name=")]
    if not params:
        return text
    head = re.compile(rf"^(\.subckt[ \t]+{re.escape(sch.stem)}(?:[ \t]+[^=\s]+)*)[ \t]*$", re.M | re.I)
    return head.sub(lambda h: h.group(1) + "  " + " ".join(params), text, count=1)


_PNP_M = re.compile(r"^(X\S+\s.*\bsky130_fd_pr__pnp_05v5_\w+\b.*?\bm=(\d+))\s*$", re.I)


def _pnp_mult(text: str) -> str:
    """The kit's pnp symbol prints `m=@m mult=@m` in its simulation format but only `m=@m` in its LVS
    format.  The kit's pnp subcircuit divides its mismatch sigma by sqrt(mult) (m parallel devices), so
    without mult an m=36 unit would draw one unscaled mismatch value for 36 devices.  mult=m is added,
    as the kit's own simulation format does; netgen's setup deletes `mult` for bipolars, so LVS is
    unchanged."""
    out = []
    for line in text.splitlines():
        m = _PNP_M.match(line)
        if m and "mult=" not in line:
            line = f"{m.group(1)} mult={m.group(2)}"
        out.append(line)
    return "\n".join(out) + "\n"


class NetlistError(RuntimeError):
    pass


def xschemrc() -> Path:
    rc = pdk_root() / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise NetlistError(f"xschemrc not found in the kit: {rc}")
    return rc


def netlist(sch: str | Path, outdir: str | Path | None = None, lvs: bool = False, timeout: float = 120,
            blocks_dir: Path | None = None) -> Path:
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
    tcl = f"append XSCHEM_LIBRARY_PATH :{blocks_dir or BLOCKS_DIR}"
    if lvs:
        tcl = "set lvs_netlist 1; " + tcl
    cmd += ["--tcl", tcl]
    cmd.append(str(sch))
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, cwd=sch.parent,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem timed out after {timeout} s netlisting {sch}")
    msg = (proc.stdout + proc.stderr).strip()
    # xschem exits with 10 when the schematic has a net on one pin only (it still writes the netlist): an open net
    # is an error for every schematic, as is any other non-zero exit.  A test that simulates an open net plants it
    # on a copy of the netlist, never through the netlister.  A refused netlist is removed, so that no later reader
    # of the folder takes it for a fresh one.
    if proc.returncode != 0:
        out.unlink(missing_ok=True)
    if proc.returncode == 10:
        raise NetlistError(f"xschem exit 10 on {sch}: a net on one pin only (an open net), refused:\n{msg[-2000:]}")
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
    fixed = _cell_defaults(_pnp_mult(_fix_resistor_m(text, sch)), sch)
    if fixed != text:
        out.write_text(fixed)
    return out


def block_netlist(block: str, lvs: bool = True, blocks_dir: Path | None = None) -> Path:
    """Netlist <blocks>/<block>/<block>.sch (a .subckt with its sub-blocks) under build/netlists/."""
    bd = Path(blocks_dir or BLOCKS_DIR).resolve()     # xschem runs in the schematic's folder: no relative library path
    tag = "" if bd == BLOCKS_DIR else "_" + bd.parent.name
    return netlist(bd / block / f"{block}.sch", outdir=BUILD / "netlists" / ("lvs" if lvs else "sim") / (block + tag),
                   lvs=lvs, blocks_dir=bd)
