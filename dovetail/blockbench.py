"""A block's bench files as harness Benches: written once, run on every view and every corner.

    blocks/<block>/tb_<name>.spice   the bench circuit (sources, loads, probes) and `.include {DUT}`
                                     where the device under test's netlist goes
    blocks/<block>/tb_<name>.ctl     ngspice control lines run at every point (harness conventions:
                                     `keep NAME = EXPR`, {vdd} {temp} {corner} {view} substituted)

The view decides what {DUT} is: "schematic" = the xschem netlist of blocks/<block>/<block>.sch made by
command (dovetail.netlist.block_netlist); "extracted" = build/extract/<block>/<block>.spice written by
the layout flow (`make pex BLOCK=b`: R+C extraction of the layout, wrapped in the schematic's port order; an
error until that exists), or the C-only <block>_c.spice where EXTRACTED_FILE names it (the clock cell).  The bench text is the same for both.
"""
from __future__ import annotations

import functools
import re
import threading
from pathlib import Path

from . import BUILD, ROOT
from .harness import Bench
from . import netlist as netlist_mod
from .netlist import block_netlist
from .sim import SimError

VIEWS = ("schematic", "extracted")
# The view a bench runs on is the view of its device under test ({DUT}); the blocks it is joined with
# ({DUT:<block>}, e.g. the core beside the start-up it is started by) stay at their schematic, so an extracted
# figure tells what the block's own layout changes.  Reports say which view each joined block had.  A bench may
# name a joined block's view itself (load(joined=...)): the core clocked by the clock cell's extracted netlist while
# the core and its start-up stay at their schematics (blocks/core/characterize.py clkcell_bench).
JOINED_VIEW = {"schematic": "schematic", "extracted": "schematic"}
# The netlist a block's extracted view simulates, where it is not the R+C one (<block>.spice).  The clock cell's is
# its C-only extraction: its currents are below 1 uA and its wires short, so their resistance (at most a few hundred
# ohms into tens of fF: below 0.1 ns) is far below its edges (1 ns and more), while the R+C network's thousands of
# small resistors made one 60 us run of its bench take over six minutes against 83 s (blocks/clk/README.md).
EXTRACTED_FILE = {"clk": "clk_c.spice"}


def extracted_file(block: str) -> str:
    return EXTRACTED_FILE.get(block, f"{block}.spice")


_lock = threading.Lock()
MEMO: dict = {}     # results shared between blocks' characterisations in one process (e.g. core and amp)


def memo(key, fn):
    """fn() once per process for `key` (a tuple naming the bench, corners, view and blocks tree)."""
    if key not in MEMO:
        MEMO[key] = fn()
    return MEMO[key]


def dut_netlist(block: str, view: str, blocks_dir: Path | None = None) -> Path:
    with _lock:                 # harness threads: netlist once per process and view
        return _dut_netlist(block, view, blocks_dir)


@functools.lru_cache(maxsize=None)
def _dut_netlist(block: str, view: str, blocks_dir: Path | None) -> Path:
    if view == "schematic":
        return block_netlist(block, lvs=True, blocks_dir=blocks_dir)
    if view == "extracted":
        # a copy of the blocks (a layout fault planted in a test) carries its own extraction in <block>/extracted/
        p = (Path(blocks_dir) / block / "extracted" / f"{block}.spice" if blocks_dir is not None
             else BUILD / "extract" / block / extracted_file(block))
        if not p.is_file():
            raise SimError(f"no extracted netlist for {block}: {p} (run the layout and extraction first)",
                           {"block": block, "view": view})
        return p
    raise SimError(f"unknown view {view!r}", {"block": block})


def bench_files(block: str, name: str) -> tuple[Path, Path]:
    d = netlist_mod.BLOCKS_DIR / block
    return d / f"tb_{name}.spice", d / f"tb_{name}.ctl"


def _symbol_pins(sub: str) -> list[str]:
    """Pin order of blocks/<sub>/<sub>.sym (the order xschem prints an instance's nodes in)."""
    sym = netlist_mod.BLOCKS_DIR / sub / f"{sub}.sym"
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+)", sym.read_text(), re.M)


def tian_split(text: str, sub: str, inst: str, pin: str) -> str:
    """Insert a Tian probe at pin `pin` of instance `inst` inside .subckt `sub`: the instance's node N on
    that pin is renamed N_tian (driver side) and `Vi_tian N N_tian 0` (+ on the load side) and
    `Ii_tian 0 N 0` are added.  Bench-side surgery on a netlist copy: the block itself is not changed."""
    m = re.search(rf"^\.subckt\s+{re.escape(sub)}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not m:
        raise SimError(f"tian probe: .subckt {sub} not found", {"block": sub})
    body = m.group(0)
    lines = body.splitlines()
    hit = [i for i, l in enumerate(lines) if l.split() and l.split()[0].lower() == inst.lower()]
    if len(hit) != 1:
        raise SimError(f"tian probe: instance {inst} not found once in {sub}", {"block": sub})
    toks = lines[hit[0]].split()
    model = [t for t in toks[1:] if "=" not in t][-1]
    pins = _symbol_pins(model)
    nodes = [t for t in toks[1:] if "=" not in t][:-1]
    if pin not in pins or len(pins) != len(nodes):
        raise SimError(f"tian probe: pin {pin} of {model} not matched ({pins} vs {nodes})", {"block": sub})
    k = pins.index(pin)
    node = nodes[k]
    toks[1 + k] = node + "_tian"
    lines[hit[0]] = " ".join(toks)
    lines[-1:-1] = [f"Vi_tian {node} {node}_tian dc 0 ac 0", f"Ii_tian 0 {node} dc 0 ac 0"]
    return text[:m.start()] + "\n".join(lines) + text[m.end():]


_DUT_REF = re.compile(r"\{DUT:([^{}]*)\}")


def join_duts(text: str, view: str, blocks_dir: Path | None = None, joined: dict | None = None) -> str:
    """A bench that joins blocks (e.g. the start-up with the core it starts) names the others as
    {DUT:<block>}: every such name is replaced by the path of that block's netlist at JOINED_VIEW[view], or at
    joined[block] where `joined` names that block's view (a view with no netlist raises SimError, as for {DUT}).
    Used by load() and by any code that builds a deck from a bench file itself (e.g. the core's
    sensitivity run).  Raises SimError for a name that is not a block of the tree (no
    <blocks>/<block>/<block>.sch), before anything is netlisted."""
    bd = Path(blocks_dir or netlist_mod.BLOCKS_DIR)
    names = _DUT_REF.findall(text)
    for name in names:
        if not re.fullmatch(r"\w+", name) or not (bd / name / f"{name}.sch").is_file():
            raise SimError(f"bench names {{DUT:{name}}}, which is not a block with a schematic in {bd}",
                           {"block": name, "view": view})
    joined = joined or {}
    unknown = sorted(set(joined) - set(names))
    if unknown:
        raise SimError(f"a joined view is given for {unknown}, which the bench does not name as {{DUT:<block>}}",
                       {"block": unknown[0], "view": view})
    return _DUT_REF.sub(lambda m: str(dut_netlist(m.group(1), joined.get(m.group(1), JOINED_VIEW[view]), blocks_dir)),
                        text)


def load(block: str, name: str, outputs, dut_block: str | None = None, ctl: str | None = None,
         blocks_dir: Path | None = None, joined: dict | None = None, **kw) -> Bench:
    """Bench `name` of `block` (tb_<name>.spice with tb_<ctl or name>.ctl); the DUT is `dut_block`
    (default: the block itself); `joined` ({block: view}) sets the view of a joined block ({DUT:<block>}) whatever
    the bench's own view is."""
    cir, _ = bench_files(block, name)
    _, ctl = bench_files(block, ctl or name)
    bench_name = ctl.stem
    for f in (cir, ctl):
        if not f.is_file():
            raise FileNotFoundError(f"bench file missing: {f}")
    circuit_text = cir.read_text()
    if "{DUT}" not in circuit_text:
        raise ValueError(f"{cir} has no `.include {{DUT}}` line")
    dblock = dut_block or block
    tian = re.findall(r"^\*@tian\s+(\S+)\s+(\S+)\s+(\S+)\s*$", circuit_text, re.M)

    def circuit(view: str) -> str:
        net = dut_netlist(dblock, view, blocks_dir)
        if tian:
            text = net.read_text()
            for sub, inst, pin in tian:
                text = tian_split(text, sub, inst, pin)
            out = net.with_name(net.stem + f"_tian_{bench_name}.spice")
            with _lock:
                if not out.is_file() or out.read_text() != text:
                    out.write_text(text)
            net = out
        text = circuit_text.replace("{DUT}", str(net))
        return join_duts(text, view, blocks_dir, joined) if joined else join_duts(text, view, blocks_dir)

    return Bench(block=block, name=ctl.stem[3:], circuit=circuit, measure=ctl.read_text(), outputs=outputs, **kw)


_MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__([np])fet_\w+)\b(.*)$", re.I)


def gate_sources(text: str, top: str) -> tuple[str, list[dict]]:
    """Bench-side copy of a netlist with a 0 V source in series with every MOS gate (for linear
    sensitivities to each device's threshold): returns the text and, per device, the ngspice name of its
    source seen from instance `xdut` of `top`, its type (n/p) and its W, L (um)."""
    subs = {m.group(1).lower(): m for m in re.finditer(r"^\.subckt\s+(\S+)\s.*?^\.ends\b", text, re.M | re.S | re.I)}
    if top.lower() not in subs:
        raise SimError(f"gate sources: .subckt {top} not found", {"block": top})
    paths = {top.lower(): "xdut"}
    for line in subs[top.lower()].group(0).splitlines():       # one level of our own cells under the top
        toks = line.split()
        if toks and toks[0][0] in "xX":
            model = [t for t in toks[1:] if "=" not in t][-1].lower()
            if model in subs and model != top.lower():
                paths[model] = f"xdut.{toks[0].lower()}"
    from .area import _device_lines, split_line      # sizes with the cells' parameters evaluated (amp instance)
    sizes = {}
    for dpath, line, _k in _device_lines(text, top):
        pos, params = split_line(line)
        p = {k.lower(): v for k, v in params}
        if "w" in p and "l" in p:
            sizes[(".".join(["xdut"] + [x.lower() for x in dpath[1:]]), pos[0].lower())] = (float(p["w"]), float(p["l"]))
    devices, out = [], text
    for sub, path in paths.items():
        m = subs[sub]
        body = m.group(0)
        new_lines = []
        for line in body.splitlines():
            mm = _MOS.match(line)
            if mm:
                inst, d, g, s, b, model, kind, rest = mm.groups()
                w, l = sizes[(path, inst.lower())]
                nf = re.search(r"\bnf=(\d+)", rest, re.I)
                src = f"vs_{inst.lower()}"
                new_lines += [f"{inst} {d} {g}_{src} {s} {b} {model}{rest}", f"{src} {g}_{src} {g} dc 0 pwl(0 0 1 0)"]
                devices.append({"source": f"v.{path}.{src}", "device": f"{path}.{inst.lower()}", "type": kind.lower(),
                                "w": w, "l": l, "nf": int(nf.group(1)) if nf else 1})
            else:
                new_lines.append(line)
        out = out.replace(body, "\n".join(new_lines))
    return out, devices
