"""A block's bench files as harness Benches: written once, run on every view and every corner.

    blocks/<block>/tb_<name>.spice   the bench circuit (sources, loads, probes) and `.include {DUT}`
                                     where the device under test's netlist goes
    blocks/<block>/tb_<name>.ctl     ngspice control lines run at every point (harness conventions:
                                     `keep NAME = EXPR`, {vdd} {temp} {corner} {view} substituted)

The view decides what {DUT} is: "schematic" = the xschem netlist of blocks/<block>/<block>.sch made by
command (dovetail.netlist.block_netlist); "extracted" = build/extract/<block>/<block>.spice written by
the layout flow (an error until that exists).  The bench text is the same for both.
"""
from __future__ import annotations

import functools
from pathlib import Path

from . import BUILD, ROOT
from .harness import Bench
from .netlist import block_netlist
from .sim import SimError

VIEWS = ("schematic", "extracted")


@functools.lru_cache(maxsize=None)
def dut_netlist(block: str, view: str) -> Path:
    if view == "schematic":
        return block_netlist(block, lvs=True)
    if view == "extracted":
        p = BUILD / "extract" / block / f"{block}.spice"
        if not p.is_file():
            raise SimError(f"no extracted netlist for {block}: {p} (run the layout and extraction first)",
                           {"block": block, "view": view})
        return p
    raise SimError(f"unknown view {view!r}", {"block": block})


def bench_files(block: str, name: str) -> tuple[Path, Path]:
    d = ROOT / "blocks" / block
    return d / f"tb_{name}.spice", d / f"tb_{name}.ctl"


def load(block: str, name: str, outputs, dut_block: str | None = None, **kw) -> Bench:
    """Bench `name` of `block`; the DUT is `dut_block` (default: the block itself)."""
    cir, ctl = bench_files(block, name)
    for f in (cir, ctl):
        if not f.is_file():
            raise FileNotFoundError(f"bench file missing: {f}")
    circuit_text = cir.read_text()
    if "{DUT}" not in circuit_text:
        raise ValueError(f"{cir} has no `.include {{DUT}}` line")
    dblock = dut_block or block

    def circuit(view: str) -> str:
        return circuit_text.replace("{DUT}", str(dut_netlist(dblock, view)))

    return Bench(block=block, name=name, circuit=circuit, measure=ctl.read_text(), outputs=outputs, **kw)
