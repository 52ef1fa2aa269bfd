"""Device area of each block: bare bodies from the schematic netlist, and footprints from the kit's own Magic generators.

Bodies (a lower bound): MOS gate area W*L*m, xhigh_po strip body w*l (w from the cell name, e.g. _1p41 = 1.41 um;
heads and contacts not counted), MIM W*L, pnp emitter area (from the cell name, W3p40L3p40 = 3.40 x 3.40 um) times
its m.  Our own cells are expanded recursively with their m: the core counts its amplifier instance.

Footprints: every kit device of a block's LVS netlist (made by command, `dovetail.netlist.block_netlist`) is drawn
alone by the kit's Magic device generator (`magic::gencell sky130::<model> D key value ...`, the generator's own
defaults otherwise, i.e. with its guard ring), and its footprint is the bounding box of the mask layers Magic writes
to GDS (wells, taps, implants included), read back with KLayout.  Magic's own `box` of the cell is kept too: for
nfets and xhigh_po strips it also counts the generator's pwell paint, which is no mask layer (0.18 um beyond the
guard ring; 7 % of a lone nfet w 2 l 1).  Schematic sizes become generator calls the way layout draws them:

- MOS: `w W/nf l L nf nf m m` with nf = max(nf, ceil(W / 10 um)): fingers of at most 10 um.  xschem's W is the
  total width, the generator's w is per finger (checked: the GDS gate area of `w 10 nf 2` is 2 x 10 x L); w per
  finger is rounded to the 0.005 um grid.
- xhigh_po: one strip per instance, `l L nx 1`.  Strips drawn side by side as an array share one guard ring; the
  same strips as one array per cell and strip size (`nx n`) are reported beside them.
- pnp: the kit's fixed model cell, an instance of m units as one `nx a ny b` array, a*b = m, as square as m allows.
- MIM (`cap_mim_m3_1`): the generator clamps a unit to 30 x 30 um, so W x L becomes an array of
  nx = ceil(W/30) by ny = ceil(L/30) units of W/nx x L/ny.  The MIM lies between met3 and met4 and may sit over
  the other devices: it is reported apart, the device total both without and with it.

One Magic process draws every unique generator call (deduplicated by model and parameters) in batch and writes the
table of boxes and a GDS of the devices under build/area/; KLayout reads the GDS.  The result is cached under a key
of the parameter set and the mtimes of the kit's Magic tech file and generator script, so a re-run is instant.
Magic saves no cell (it writes only the table and the GDS, under build/area/), so nothing is written into the kit.
Where a layout exists (build/layout/<block>/<block>.gds or .mag) its bounding box is reported beside the sum.

Our own cells may carry size parameters (defaults on their .subckt line, instance values over them, devices
sized by names or simple arithmetic of them): they are evaluated before bodies and generator calls are made
(see "parameters" below).  A cell netlisted alone carries its defaults from its symbol's template (dovetail.netlist).

`make area` writes reports/area.md, ending with the tile's floorplan budget (`dovetail.floorplan`,
blocks/tile/floorplan.toml: every generator call of the blocks and of the planned device lists measured in the
same run), and exits non-zero when a block is over its line or the lines exceed the tile limit.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, ROOT
from .kit import pdk_root
from .netlist import BLOCKS_DIR, block_netlist
from . import spec

CLASSES = ("mos", "xhigh_po", "mim", "pnp")
DRAWN = ("core", "amp", "startup", "clk")   # blocks with a schematic so far
FINGER_MAX_UM = 10.0                         # MOS finger width limit (layout rule of this project)
MIM_UNIT_MAX_UM = 30.0                       # the cap_mim_m3_1 generator clamps a unit side to 30 um
GRID_UM = 0.005                              # SKY130 manufacturing grid
AREA_DIR = BUILD / "area"
LAYOUT_DIR = BUILD / "layout"
MAGIC_TIMEOUT_S = 1800                       # hang guard only (a cold run takes about a second)
_VERSION = "1"                               # part of the cache key: change when the measure changes
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", re.S | re.M | re.I)
SIZE_KEYS = ("w", "l", "nf", "m")             # device parameters a footprint needs: must evaluate to numbers


class AreaError(RuntimeError):
    pass


# ----------------------------------------------------------------------------------------------- bodies

def _params(tokens) -> dict[str, float]:
    out = {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            try:
                out[k.lower()] = float(v)
            except ValueError:
                pass
    return out


def _um(code: str) -> float:
    """'1p41' -> 1.41."""
    return float(code.replace("p", "."))


def _kit_model(toks) -> str | None:
    return next((t for t in toks[1:] if t.lower().startswith("sky130_fd_pr__")), None)


def device_class(model: str) -> str:
    """mos / xhigh_po / mim / pnp of a kit model name; ValueError for a device this module has no rule for."""
    name = model.lower()
    if re.search(r"__[np]fet_", name):
        return "mos"
    if re.search(r"res_xhigh_po_\d+p\d+$", name):
        return "xhigh_po"
    if "cap_mim" in name:
        return "mim"
    if re.search(r"__pnp_05v5_w\d+p\d+l\d+p\d+$", name):
        return "pnp"
    raise ValueError(f"kit device without an area rule: {model}")


def device_area(line: str) -> tuple[str, float] | None:
    """(class, um2) of one kit-device line, or None if the line is not a kit device."""
    toks = line.split()
    model = _kit_model(toks)
    if model is None:
        return None
    p = _params(toks)
    m = p.get("m", 1.0)
    name = model.lower()
    try:
        cls = device_class(model)
    except ValueError:
        raise ValueError(f"kit device without an area rule: {line.strip()}") from None
    if cls == "mos":
        return "mos", p["w"] * p["l"] * m
    if cls == "xhigh_po":
        w = _um(re.search(r"res_xhigh_po_(\d+p\d+)", name).group(1))
        return "xhigh_po", w * p["l"] * m
    if cls == "mim":
        return "mim", p["w"] * p["l"] * m
    g = re.search(r"w(\d+p\d+)l(\d+p\d+)", name)
    return "pnp", _um(g.group(1)) * _um(g.group(2)) * m


# ----------------------------------------------------------------------------------------------- parameters
#
# Our own cells may carry size parameters: xschem writes their defaults on the .subckt line
# (`.subckt amp inp inn ... VSS WIN=96 LIN=20`), devices use them (`... L=LIN W=WIN`) and instances override them
# (`XAMP ... amp WIN=24 LIN=10`).  A value is a number, a parameter name or a simple arithmetic expression of them
# (+ - * / **, parentheses, min/max/abs/sqrt), bare or in quotes or braces ('WIN/2', {2*LIN}).  Names are
# case-insensitive, as in SPICE.  Instance values override the cell's defaults; a default may use the cell's
# parameters before it; `.param` lines (top level: everywhere; in a body: that cell) add to the context.  An
# instance parameter the cell does not declare is an error, and so is a size (W, L, nf, m) that does not evaluate.

_PARAM_TOKEN = re.compile(r"""([A-Za-z_][\w.$]*)\s*=\s*('[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{}]+)""")
_WORD = re.compile(r"""'[^']*'|"[^"]*"|\{[^}]*\}|\S+""")


class ParamError(ValueError):
    pass


def split_line(line: str) -> tuple[list[str], list[tuple[str, str]]]:
    """(positional words, [(key, value text)]) of one netlist line; a quoted or braced value keeps its spaces."""
    pos, params, i, s = [], [], 0, line.strip()
    while i < len(s):
        if s[i].isspace():
            i += 1
            continue
        m = _PARAM_TOKEN.match(s, i)
        if m:
            params.append((m.group(1), m.group(2)))
        else:
            m = _WORD.match(s, i)
            pos.append(m.group(0))
        i = m.end()
    return pos, params


_FUNCS = {"min": min, "max": max, "abs": abs, "sqrt": math.sqrt}


def evaluate(text: str, ctx: dict[str, float]) -> float:
    """A parameter value (number, name or simple arithmetic of them; bare, quoted or braced) in context `ctx`
    (lower-case names).  ParamError names what is unknown or not allowed."""
    import ast
    import operator as op
    src = text.strip()
    if len(src) >= 2 and (src[0], src[-1]) in (("'", "'"), ('"', '"'), ("{", "}")):
        src = src[1:-1].strip()
    src = src.replace("^", "**")
    try:
        tree = ast.parse(src, mode="eval")
    except SyntaxError:
        raise ParamError(f"cannot read {text!r} as a number or an arithmetic expression") from None
    ops = {ast.Add: op.add, ast.Sub: op.sub, ast.Mult: op.mul, ast.Div: op.truediv, ast.Pow: op.pow}

    def ev(n):
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)) and not isinstance(n.value, bool):
            return float(n.value)
        if isinstance(n, ast.Name):
            if n.id.lower() not in ctx:
                raise ParamError(f"unknown parameter {n.id!r} in {text!r}")
            return float(ctx[n.id.lower()])
        if isinstance(n, ast.BinOp) and type(n.op) in ops:
            try:
                return float(ops[type(n.op)](ev(n.left), ev(n.right)))
            except ZeroDivisionError:
                raise ParamError(f"division by zero in {text!r}") from None
        if isinstance(n, ast.UnaryOp) and isinstance(n.op, (ast.UAdd, ast.USub)):
            v = ev(n.operand)
            return -v if isinstance(n.op, ast.USub) else v
        if (isinstance(n, ast.Call) and isinstance(n.func, ast.Name) and n.func.id.lower() in _FUNCS
                and not n.keywords and n.args):
            return float(_FUNCS[n.func.id.lower()](*(ev(a) for a in n.args)))
        raise ParamError(f"not a simple arithmetic expression: {text!r}")

    return ev(tree)


def resolve(line: str, ctx: dict[str, float]) -> str:
    """The line with every parameter value evaluated in `ctx` (numbers written out); a value that does not evaluate
    stays as written, except a size (W, L, nf, m), which is an error naming the line."""
    pos, params = split_line(line)
    out = []
    for k, v in params:
        try:
            out.append(f"{k}={evaluate(v, ctx):.12g}")
        except ParamError as e:
            if k.lower() in SIZE_KEYS:
                raise ParamError(f"{e} (in `{line.strip()}`)") from None
            out.append(f"{k}={v}")
    return " ".join(pos + out)


@dataclass
class Cell:
    """One .subckt: pins, parameter defaults (in order, as written) and body text."""
    name: str
    pins: list
    defaults: list          # [(lower-case name, value text)]
    body: str

    def context(self, overrides: dict[str, float], outer: dict[str, float], where: str = "") -> dict[str, float]:
        """Parameter values of one instance: `overrides` (already numbers) over the defaults, defaults evaluated in
        order; an override the cell does not declare is an error."""
        declared = [k for k, _ in self.defaults]
        unknown = sorted(set(overrides) - set(declared))
        if unknown:
            raise ParamError(f"unknown parameter{'s' if len(unknown) > 1 else ''} {', '.join(unknown)} of cell "
                             f"{self.name} (it declares: {', '.join(declared) or 'none'})" + (f" in `{where}`" if where else ""))
        ctx = dict(outer)
        for k, v in self.defaults:
            ctx[k] = overrides[k] if k in overrides else evaluate(v, ctx)
        return ctx


def _join_continuations(text: str) -> str:
    return re.sub(r"\n[ \t]*\+", " ", text)


def cells(text: str) -> dict[str, Cell]:
    """Every .subckt of a netlist by lower-case name, with its pins and parameter defaults."""
    out = {}
    for m in _SUBCKT.finditer(_join_continuations(text)):
        pos, params = split_line(m.group(2))
        pos = [t for t in pos if t.lower() != "params:"]
        out[m.group(1).lower()] = Cell(m.group(1), pos, [(k.lower(), v) for k, v in params], m.group(3))
    return out


def _bodies(text: str) -> dict[str, str]:
    return {k: c.body for k, c in cells(text).items()}


def global_params(text: str) -> dict[str, float]:
    """`.param` values written outside any .subckt."""
    outside = _SUBCKT.sub("", _join_continuations(text))
    ctx: dict[str, float] = {}
    for line in outside.splitlines():
        s = line.strip()
        if s.lower().startswith(".param"):
            for k, v in split_line(s[6:])[1]:
                ctx[k.lower()] = evaluate(v, ctx)
    return ctx


def _device_lines(text: str, top: str, overrides: dict[str, float] | None = None):
    """Every kit-device line below .subckt `top`, our own cells expanded and parameters evaluated: yields (instance
    path, resolved line, multiplicity), the multiplicity being the product of the m of the cell instances above the
    line.  `overrides` are instance values for `top`'s own parameters."""
    cs = cells(text)
    if top.lower() not in cs:
        raise ValueError(f"no .subckt {top} in the netlist")
    glob = global_params(text)

    def walk(name, path, mult, stack, ctx):
        if name in stack:
            raise ValueError(f"recursive subckt {name}")
        for line in cs[name].body.splitlines():
            s = line.strip()
            if not s or s[0] == "*":
                continue
            if s[0] == ".":
                if s.lower().startswith(".param"):
                    for k, v in split_line(s[6:])[1]:
                        ctx[k.lower()] = evaluate(v, ctx)
                continue
            pos, params = split_line(s)
            if _kit_model(pos) is not None:
                yield path, resolve(s, ctx), mult
                continue
            if s[0] in "xX":
                sub = pos[-1].lower()
                if sub in cs:
                    vals = {}
                    for k, v in params:
                        try:
                            vals[k.lower()] = evaluate(v, ctx)
                        except ParamError as e:
                            raise ParamError(f"{e} (in `{s}`)") from None
                    k = vals.pop("m", 1.0)
                    vals.pop("mult", None)
                    child = cs[sub].context(vals, glob, s)
                    yield from walk(sub, path + (pos[0],), mult * k, stack + (name,), child)
                    continue
                raise ValueError(f"instance of an unknown cell: {s}")

    top_ctx = cs[top.lower()].context({k.lower(): v for k, v in (overrides or {}).items()}, glob, f".subckt {top}")
    yield from walk(top.lower(), (top.lower(),), 1.0, (), top_ctx)


def subckt_areas(text: str) -> dict[str, dict[str, float]]:
    """Body area per class of every .subckt in `text`, our own sub-cells expanded (recursively)."""
    out = {}
    for name in _bodies(text):
        acc = dict.fromkeys(CLASSES, 0.0)
        for _, line, k in _device_lines(text, name):
            cls, a = device_area(line)
            acc[cls] += k * a
        out[name] = acc
    return out




def cell_netlist(block: str, blocks_dir: Path | None = None) -> str:
    """The LVS netlist text of a block; a cell with size parameters carries its defaults on its top .subckt line
    (dovetail.netlist adds them from the symbol's template when the cell is netlisted alone)."""
    return block_netlist(block, lvs=True, blocks_dir=blocks_dir).read_text()


def block_area(block: str, blocks_dir: Path | None = None) -> dict[str, float]:
    """Body area per class of a block (from its LVS netlist)."""
    return subckt_areas(cell_netlist(block, blocks_dir))[block.lower()]


def tile_budget_um2() -> float:
    """The `tile_area` limit of spec/spec.toml (mm2) in um2."""
    row = next(r for r in spec.load()[1] if r.id == "tile_area")
    assert row.unit == "mm2" and row.hi is not None, row
    return row.hi * 1e6


# ----------------------------------------------------------------------------------------------- generator calls

def _grid(x: float) -> float:
    return round(round(x / GRID_UM) * GRID_UM, 6)


def _fmt(x: float) -> str:
    s = f"{x:.6f}".rstrip("0").rstrip(".")
    return s or "0"


@dataclass(frozen=True, order=True)
class GenCall:
    """One call of a kit generator: `magic::gencell sky130::<model> D <key value ...>`."""
    model: str
    params: tuple[tuple[str, str], ...]

    @property
    def cls(self) -> str:
        return device_class(self.model)

    def args(self) -> str:
        return " ".join(f"{k} {v}" for k, v in self.params)

    def __str__(self) -> str:
        return f"{self.model} {self.args()}"

    def get(self, key: str) -> float:
        return float(dict(self.params)[key])


def mos_fingers(w_total: float, nf: int = 1) -> tuple[int, float]:
    """(nf, w per finger) for a MOS of total width `w_total` (xschem's W) and schematic nf: fingers of at most
    FINGER_MAX_UM, w per finger on the 0.005 um grid."""
    if w_total <= 0:
        raise ValueError(f"MOS width must be positive: {w_total}")
    nf = max(int(nf), 1, math.ceil(w_total / FINGER_MAX_UM - 1e-9))
    return nf, _grid(w_total / nf)


def pnp_array(m: int) -> tuple[int, int]:
    """(nx, ny), nx * ny = m, nx >= ny, as square as m allows."""
    m = int(round(m))
    if m < 1:
        raise ValueError(f"pnp m must be >= 1: {m}")
    ny = max(d for d in range(1, math.isqrt(m) + 1) if m % d == 0)
    return m // ny, ny


def mim_array(w: float, l: float) -> tuple[int, int, float, float]:
    """(nx, ny, unit w, unit l) of a W x L MIM as units of at most MIM_UNIT_MAX_UM a side."""
    nx = max(1, math.ceil(w / MIM_UNIT_MAX_UM - 1e-9))
    ny = max(1, math.ceil(l / MIM_UNIT_MAX_UM - 1e-9))
    return nx, ny, _grid(w / nx), _grid(l / ny)


def generator_call(line: str) -> tuple[GenCall, int]:
    """(generator call, copies) drawing one kit-device line as layout will draw it (module docstring)."""
    toks = line.split()
    model = _kit_model(toks)
    if model is None:
        raise ValueError(f"not a kit device: {line.strip()}")
    try:
        cls = device_class(model)
    except ValueError:
        raise ValueError(f"kit device without a generator rule: {line.strip()}") from None
    p = _params(toks)
    m = int(round(p.get("m", 1.0)))
    if cls == "mos":
        nf, w = mos_fingers(p["w"], int(p.get("nf", 1)))
        return GenCall(model, (("w", _fmt(w)), ("l", _fmt(p["l"])), ("nf", str(nf)), ("m", str(m)))), 1
    if cls == "xhigh_po":
        return xhigh_call(model, p["l"], 1), m
    if cls == "pnp":
        nx, ny = pnp_array(m)
        return GenCall(model, (("nx", str(nx)), ("ny", str(ny)))), 1
    nx, ny, w, l = mim_array(p["w"], p["l"])
    return GenCall(model, (("w", _fmt(w)), ("l", _fmt(l)), ("nx", str(nx)), ("ny", str(ny)))), m


def xhigh_call(model: str, l: float, nx: int) -> GenCall:
    return GenCall(model, (("l", _fmt(l)), ("nx", str(nx))))


def call_body(call: GenCall) -> float:
    """Body area (um2) the call draws: a footprint must hold at least this."""
    name = call.model.lower()
    if call.cls == "mos":
        return call.get("w") * call.get("l") * call.get("nf") * call.get("m")
    if call.cls == "xhigh_po":
        return _um(re.search(r"res_xhigh_po_(\d+p\d+)", name).group(1)) * call.get("l") * call.get("nx")
    if call.cls == "mim":
        return call.get("w") * call.get("l") * call.get("nx") * call.get("ny")
    g = re.search(r"w(\d+p\d+)l(\d+p\d+)", name)
    return _um(g.group(1)) * _um(g.group(2)) * call.get("nx") * call.get("ny")


# ----------------------------------------------------------------------------------------------- measuring

@dataclass(frozen=True)
class Footprint:
    width: float          # um, GDS mask-layer bounding box (KLayout)
    height: float
    magic_width: float    # um, Magic's `box` of the cell (includes non-mask pwell paint)
    magic_height: float
    gate_um2: float       # poly AND diff in the GDS (MOS gate area as drawn), 0 otherwise

    @property
    def area(self) -> float:
        return self.width * self.height

    @property
    def magic_area(self) -> float:
        return self.magic_width * self.magic_height


def _magic_files() -> tuple[Path, Path, Path]:
    mdir = pdk_root() / "libs.tech" / "magic"
    files = (mdir / "sky130A.magicrc", mdir / "sky130A.tech", mdir / "sky130A.tcl")
    for f in files:
        if not f.is_file():
            raise AreaError(f"kit Magic file missing: {f}")
    return files


def kit_stamp() -> str:
    """The mtimes of the kit's Magic tech file and generator script (part of the cache key)."""
    _, tech, gen = _magic_files()
    return f"{tech.stat().st_mtime_ns}:{gen.stat().st_mtime_ns}"


def cache_key(calls, stamp: str | None = None) -> str:
    """Key of a set of generator calls (order and repeats do not matter) and the kit stamp."""
    stamp = kit_stamp() if stamp is None else stamp
    text = "\n".join(sorted({str(c) for c in calls})) + f"\n{stamp}\n{_VERSION}"
    return hashlib.sha256(text.encode()).hexdigest()[:16]


_KLAYOUT_SCRIPT = r'''
import json, sys
try:
    job
except NameError:
    job = sys.argv[1]
try:
    import klayout.db as db
except ImportError:
    import pya as db
spec = json.load(open(job))
ly = db.Layout()
ly.read(spec["gds"])
poly = ly.find_layer(66, 20)
diff = ly.find_layer(65, 20)
names = list(dict.fromkeys(list(spec.get("cells") or []) + [c.name for c in ly.top_cells()]))
out = {"top": [c.name for c in ly.top_cells()], "cells": {}}
for name in names:
    c = ly.cell(name)
    if c is None:
        out["cells"][name] = None
        continue
    b = c.dbbox()
    gate = 0.0
    if poly is not None and diff is not None:
        g = db.Region(c.begin_shapes_rec(poly)) & db.Region(c.begin_shapes_rec(diff))
        gate = g.area() * ly.dbu * ly.dbu
    out["cells"][name] = None if b.empty() else [b.left, b.bottom, b.right, b.top, gate]
json.dump(out, open(spec["out"], "w"))
'''


def _klayout_runner() -> list[str]:
    """How to run the KLayout reader: this interpreter, $PYTHON_EXE, or the klayout binary (first that works)."""
    try:
        import klayout.db  # noqa: F401
        return [sys.executable]
    except ImportError:
        pass
    exe = os.environ.get("PYTHON_EXE")
    if exe and shutil.which(exe) and subprocess.run([exe, "-c", "import klayout.db"], capture_output=True,
                                                    stdin=subprocess.DEVNULL).returncode == 0:
        return [exe]
    kl = shutil.which("klayout")
    if kl:
        return [kl, "-b", "-r"]
    raise AreaError("no KLayout: neither the klayout Python module ($PYTHON_EXE or this venv) nor the klayout binary")


def gds_boxes(gds: Path, cells=None, workdir: Path | None = None) -> dict:
    """{'top': [top cell names], 'cells': {name: [x0, y0, x1, y1, gate_um2] or None}} of a GDS, read with KLayout,
    for the named cells and every top cell (None: no such cell, or an empty one)."""
    runner = _klayout_runner()
    with tempfile.TemporaryDirectory(dir=workdir) as td:
        script, job, out = Path(td) / "read.py", Path(td) / "job.json", Path(td) / "out.json"
        script.write_text(_KLAYOUT_SCRIPT)
        job.write_text(json.dumps({"gds": str(gds), "cells": list(cells or []), "out": str(out)}))
        cmd = runner + [str(script)] + (["-rd", f"job={job}"] if runner[-1] == "-r" else [str(job)])
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S, stdin=subprocess.DEVNULL)
        if proc.returncode != 0 or not out.is_file():
            raise AreaError(f"KLayout could not read {gds}:\n{(proc.stdout + proc.stderr)[-2000:]}")
        return json.loads(out.read_text())


def _run_magic(script: Path, cwd: Path) -> str:
    exe = shutil.which("magic")
    if exe is None:
        raise AreaError("magic not found on PATH: footprints need the kit's Magic generators")
    rc = _magic_files()[0]
    try:
        proc = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=cwd,
                              capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise AreaError(f"Magic did not finish within {MAGIC_TIMEOUT_S} s on {script}")
    log = proc.stdout + proc.stderr
    (cwd / "magic.log").write_text(log)
    if proc.returncode != 0:
        raise AreaError(f"Magic failed (exit {proc.returncode}) on {script}:\n{log[-2000:]}")
    return log


def _tcl_word(s: str) -> str:
    if not re.fullmatch(r"[A-Za-z0-9_.\-]+", s):
        raise ValueError(f"unsafe token for the Magic script: {s!r}")
    return s


def _magic_script(calls: list[GenCall], tsv: Path, gds: Path) -> str:
    """One Magic session: each call in a cell of its own (nothing saved), a table row per call, one GDS of all."""
    lines = ["units microns", f"set out [open {{{tsv}}} w]", "set ok {}"]
    for i, c in enumerate(calls):
        args = " ".join(f"{_tcl_word(k)} {_tcl_word(v)}" for k, v in c.params)
        keys = " ".join(_tcl_word(k) for k, _ in c.params)
        cell = f"dovetail_area_{i}"
        lines += [
            f"load {cell}",
            "box 0 0 0 0",
            f"if {{[catch {{magic::gencell sky130::{_tcl_word(c.model)} D {args}}} err]}} {{",
            f'  puts $out "{i}\\terror\\t[string map {{"\\n" " " "\\t" " "}} $err]"',
            "} else {",
            "  select top cell",
            "  set used {}",
            f"  foreach ch [cellname list children {cell}] {{",
            "    if {[catch {cellname list property $ch parameters} p] || $p eq {}} continue",
            f"    foreach k {{{keys}}} {{ if {{[dict exists $p $k]}} {{ append used \" $k [dict get $p $k]\" }} }}",
            "  }",
            f'  puts $out "{i}\\tok\\t[join [box values] {{ }}]\\t[string trim $used]"',
            f"  lappend ok {i}",
            "}",
        ]
    lines += ["load dovetail_area_all",
              "foreach i $ok { box 0 0 0 0; getcell dovetail_area_$i }",
              f"gds write {{{gds}}}",
              'puts $out "end"',                   # the table's closing line: a table without it was cut off
              "close $out",
              "quit -noprompt"]
    return "\n".join(lines) + "\n"


def _check_used(call: GenCall, used: str) -> None:
    """The generator must keep every requested size (it clamps some silently, e.g. a MIM unit to 30 um)."""
    if not used:
        return
    toks = used.split()
    got = dict(zip(toks[0::2], toks[1::2]))
    for k, v in call.params:
        if k in got:
            try:
                same = abs(float(got[k]) - float(v)) <= 1e-6 * max(1.0, abs(float(v)))
            except ValueError:
                same = got[k] == v
            if not same:
                raise AreaError(f"the generator changed {k} {v} -> {got[k]} in `{call}`")


def _measure_uncached(calls: list[GenCall], key: str) -> dict[GenCall, Footprint]:
    AREA_DIR.mkdir(parents=True, exist_ok=True)
    run = Path(tempfile.mkdtemp(prefix=f"run-{key}-", dir=AREA_DIR))
    try:
        return _measure_in(run, calls, key)
    except Exception:
        if (run / "magic.log").is_file():       # keep the last failed run's Magic log, not its scratch
            shutil.copy(run / "magic.log", AREA_DIR / f"failed-{key}.log")
        raise
    finally:
        shutil.rmtree(run, ignore_errors=True)


def _measure_in(run: Path, calls: list[GenCall], key: str) -> dict[GenCall, Footprint]:
    tsv, gds = run / "boxes.tsv", run / "devices.gds"
    script = run / "devices.tcl"
    script.write_text(_magic_script(calls, tsv, gds))
    log = _run_magic(script, run)
    if not tsv.is_file():
        raise AreaError(f"Magic wrote no table {tsv}:\n{log[-2000:]}")
    magic = {}
    rows = tsv.read_text().splitlines()
    if rows[-1:] != ["end"]:
        raise AreaError(f"Magic's table {tsv.name} is cut off (no closing line 'end'):\n{log[-2000:]}")
    for row in rows[:-1]:
        f = row.split("\t")
        try:
            i = int(f[0])
            call = calls[i]
            if f[1] == "ok":
                x0, y0, x1, y1 = map(float, f[2].split())
                if len(f) != 4 or len(f[3].split()) % 2:
                    raise ValueError(row)
        except (IndexError, ValueError):
            raise AreaError(f"Magic's table {tsv.name} has a line that cannot be read: {row!r}") from None
        if f[1] != "ok":
            raise AreaError(f"the kit generator failed on `{call}`: {f[2] if len(f) > 2 else ''}")
        _check_used(call, f[3] if len(f) > 3 else "")
        magic[i] = (x1 - x0, y1 - y0)
    missing = [str(calls[i]) for i in range(len(calls)) if i not in magic]
    if missing:
        raise AreaError(f"Magic reported nothing for: {'; '.join(missing)}\n{log[-2000:]}")
    if not gds.is_file():
        raise AreaError(f"Magic wrote no GDS {gds}:\n{log[-2000:]}")
    boxes = gds_boxes(gds, [f"dovetail_area_{i}" for i in range(len(calls))], run)["cells"]
    out = {}
    for i, c in enumerate(calls):
        b = boxes.get(f"dovetail_area_{i}")
        if b is None:
            raise AreaError(f"the generator drew nothing for `{c}` (empty cell in {gds})")
        fp = Footprint(b[2] - b[0], b[3] - b[1], *magic[i], b[4])
        body = call_body(c)
        if fp.area < body:
            raise AreaError(f"footprint {fp.area:.1f} um2 smaller than the body {body:.1f} um2 of `{c}`")
        if c.cls == "mos" and abs(fp.gate_um2 - body) > 0.01 * body:
            raise AreaError(f"drawn gate area {fp.gate_um2:.3f} um2 != W*L {body:.3f} um2 of `{c}`")
        out[c] = fp
    # publish: table under the key (atomic rename), GDS beside it
    table = AREA_DIR / f"footprints-{key}.tsv"
    rows = ["model\tparams\twidth_um\theight_um\tmagic_width_um\tmagic_height_um\tgate_um2\t" + _stamp_tag()]
    rows += [f"{c.model}\t{c.args()}\t{fp.width:.4f}\t{fp.height:.4f}\t{fp.magic_width:.4f}\t"
             f"{fp.magic_height:.4f}\t{fp.gate_um2:.4f}" for c, fp in sorted(out.items())]
    os.replace(gds, AREA_DIR / f"devices-{key}.gds")
    part = run / "table.tsv"
    part.write_text("\n".join(rows) + "\n")
    os.replace(part, table)
    return _read_table(table)          # the figures as cached, so a cold and a warm run give the same numbers


def _read_table(table: Path) -> dict[GenCall, Footprint]:
    """A cached footprint table; AreaError if it is cut off (no final newline) or a line does not read as a
    model, its parameters and five finite figures."""
    text = table.read_text()
    if not text.endswith("\n"):
        raise AreaError(f"footprint table {table} is cut off (no final newline)")
    out = {}
    for row in text.splitlines()[1:]:
        model, args, *nums = row.split("\t")
        t = args.split()
        try:
            fig = [float(x) for x in nums]
        except ValueError:
            fig = []
        if len(t) % 2 or len(fig) != 5 or not all(math.isfinite(x) for x in fig):
            raise AreaError(f"footprint table {table}: a line that cannot be read: {row!r}")
        out[GenCall(model, tuple(zip(t[0::2], t[1::2])))] = Footprint(*fig)
    return out


def _read_cached(table: Path) -> dict[GenCall, Footprint] | None:
    """A cached table, or None (a cache miss: measured again) when it cannot be read."""
    try:
        return _read_table(table)
    except (OSError, UnicodeDecodeError, AreaError):
        return None


LAST_RUN: dict = {}          # what the last measure() did: cached or not, seconds, key


def _stamp_tag(stamp: str | None = None) -> str:
    """The kit stamp and measure version a table was made under (its header's last field)."""
    return f"# stamp {kit_stamp() if stamp is None else stamp} version {_VERSION}"


def _cached_superset(uniq: list, stamp: str) -> tuple[str, dict] | None:
    """(key, footprints) of a cached table made under the same kit stamp and version that holds every call asked
    for (a report measures the union of the blocks and the floorplan; a subset of it needs no second run)."""
    tag, want = _stamp_tag(stamp), set(uniq)
    for table in sorted(AREA_DIR.glob("footprints-*.tsv")) if AREA_DIR.is_dir() else []:
        try:
            with table.open() as f:
                head = f.readline().rstrip("\n")
        except OSError:
            continue
        if not head.endswith(tag):
            continue
        got = _read_cached(table)
        if got is not None and want <= set(got):
            return table.stem.split("-", 1)[1], {c: got[c] for c in uniq}
    return None


def measure(calls) -> dict[GenCall, Footprint]:
    """Footprint of every unique generator call: from the cache if the key matches (or a cached table made under
    the same kit stamp holds them all), else one Magic run."""
    uniq = sorted(set(calls))
    if not uniq:
        return {}
    stamp = kit_stamp()
    key = cache_key(uniq, stamp)
    table = AREA_DIR / f"footprints-{key}.tsv"
    t0 = time.monotonic()
    if table.is_file():
        out = _read_cached(table)
        if out is not None and set(out) == set(uniq):
            LAST_RUN.update(key=key, cached=True, seconds=time.monotonic() - t0, devices=len(uniq))
            return out
    hit = _cached_superset(uniq, stamp)
    if hit:
        LAST_RUN.update(key=hit[0], cached=True, seconds=time.monotonic() - t0, devices=len(uniq))
        return hit[1]
    out = _measure_uncached(uniq, key)
    LAST_RUN.update(key=key, cached=False, seconds=time.monotonic() - t0, devices=len(uniq))
    return out


# ----------------------------------------------------------------------------------------------- layouts

def layout_bbox(block: str, layout_dir: Path | None = None) -> tuple[float, float, str] | None:
    """(width um, height um, source file) of build/layout/<block>/<block>.gds (KLayout) or .mag (Magic); None if
    the block has no layout yet."""
    d = Path(layout_dir or LAYOUT_DIR) / block
    gds, mag = d / f"{block}.gds", d / f"{block}.mag"
    if gds.is_file():
        res = gds_boxes(gds, [block])
        tops = res["top"]
        name = block if res["cells"].get(block) is not None else (tops[0] if len(tops) == 1 else None)
        if name is None:
            raise AreaError(f"{gds}: no cell {block} and {len(tops)} top cells")
        b = res["cells"][name]
        if b is None:
            raise AreaError(f"{gds}: cell {name} is empty")
        return b[2] - b[0], b[3] - b[1], str(gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds)
    if mag.is_file():
        AREA_DIR.mkdir(parents=True, exist_ok=True)
        run = Path(tempfile.mkdtemp(prefix="layout-", dir=AREA_DIR))
        script = run / "bbox.tcl"
        script.write_text(f"units microns\naddpath {{{d}}}\nload {block}\nselect top cell\n"
                          f"set f [open {{{run / 'bbox.txt'}}} w]\nputs $f [box values]\nclose $f\nquit -noprompt\n")
        log = _run_magic(script, run)
        try:
            x0, y0, x1, y1 = map(float, (run / "bbox.txt").read_text().split())
        except (OSError, ValueError):
            raise AreaError(f"Magic could not read {mag}:\n{log[-2000:]}")
        finally:
            shutil.rmtree(run, ignore_errors=True)
        return x1 - x0, y1 - y0, str(mag.relative_to(ROOT) if mag.is_relative_to(ROOT) else mag)
    return None


def hold_layout_boxes(figs: dict, lays: dict | None = None, layout_dir: Path | None = None) -> dict:
    """A drawn block's layout box is held to its budget line as well: each figure of a block with a layout
    (`lays` {block: layout_bbox(...)}, or read from `layout_dir`, build/layout/ by default) gets its box's area as
    `drawn_um2`.  Returns `figs`."""
    if lays is None:
        lays = {b: layout_bbox(b, layout_dir) for b in figs}
    for b, lay in lays.items():
        if lay and b in figs:
            figs[b].drawn_um2 = lay[0] * lay[1]
    return figs


# ----------------------------------------------------------------------------------------------- per block

@dataclass
class Plan:
    """Every kit device of one cell (our own cells expanded): bodies, and generator calls with their weights."""
    bodies: dict          # class -> um2
    units: dict           # class -> devices (MOS devices, strips, pnp units, MIM caps)
    calls: dict           # GenCall -> weight (how many times it is drawn)
    arrays: dict          # xhigh_po strips as one array per cell instance and strip size: GenCall -> weight

    def all_calls(self):
        return list(self.calls) + list(self.arrays)


def plan(text: str, top: str, overrides: dict[str, float] | None = None) -> Plan:
    """Bodies and generator calls of every kit device below .subckt `top` (`overrides`: values of top's own
    parameters, as an instance would give them)."""
    bodies, units = dict.fromkeys(CLASSES, 0.0), dict.fromkeys(CLASSES, 0.0)
    calls: dict[GenCall, float] = defaultdict(float)
    strips: dict[tuple, float] = defaultdict(float)      # (path, model, l, mult) -> strips
    for path, line, k in _device_lines(text, top, overrides):
        call, copies = generator_call(line)
        cls, a = device_area(line)
        bodies[cls] += k * a
        calls[call] += k * copies
        p = _params(line.split())
        units[cls] += k * p.get("m", 1.0)
        if cls == "xhigh_po":
            strips[(path, call.model, call.get("l"), k)] += copies
    arrays: dict[GenCall, float] = defaultdict(float)
    for (_, model, l, k), n in strips.items():
        arrays[xhigh_call(model, l, int(round(n)))] += k
    return Plan(bodies, units, dict(calls), dict(arrays))


def footprints(p: Plan, fp: dict[GenCall, Footprint]) -> dict[str, float]:
    """Footprint per class (um2), plus 'xhigh_po_arrays' (the strips as arrays)."""
    out = dict.fromkeys(CLASSES, 0.0)
    for c, k in p.calls.items():
        out[c.cls] += k * fp[c].area
    out["xhigh_po_arrays"] = sum(k * fp[c].area for c, k in p.arrays.items())
    return out


def _nomim(d: dict) -> float:
    return d["mos"] + d["xhigh_po"] + d["pnp"]


def _ratio(a: float, b: float) -> str:
    return f"{a / b:.2f}" if b else "-"


def _class_line(cls: str, calls) -> str:
    ex = sorted((c for c in calls if c.cls == cls), key=lambda c: (-call_body(c), str(c)))
    if not ex:
        return "(none drawn)"
    return ", ".join(f"`{c.args()}`" for c in ex[:3]) + (f" and {len(ex) - 3} more" if len(ex) > 3 else "")


def _lone_pnp(plans: dict[str, Plan]) -> set[GenCall]:
    return {GenCall(c.model, (("nx", "1"), ("ny", "1"))) for p in plans.values() for c in p.calls if c.cls == "pnp"}


def measure_tile(blocks=DRAWN, blocks_dir: Path | None = None, floor=None):
    """(plans of the blocks' netlists, {budget line: (plan, source, notes)} of the floorplan, footprints): every
    generator call of the drawn blocks and of the floorplan's planned lists in one measure (one Magic run for all,
    cached under one key), the lone pnp unit included for the report's note."""
    from . import floorplan
    fl = floorplan.load() if floor is None else floor
    texts = {b: cell_netlist(b, blocks_dir) for b in blocks}
    plans = {b: plan(t, b) for b, t in texts.items()}
    lines = floorplan.plans(fl, blocks_dir, drawn=plans, amp_text=texts.get("amp"))
    calls = [c for p in plans.values() for c in p.all_calls()] + [c for p, _, _ in lines.values() for c in p.all_calls()]
    return plans, lines, measure(calls + sorted(_lone_pnp(plans)))


def measure_blocks(blocks=DRAWN, blocks_dir: Path | None = None) -> tuple[dict[str, Plan], dict[GenCall, Footprint]]:
    """Plans of the blocks' netlists and the footprints of all their calls (measured with the floorplan's planned
    lists, `measure_tile`, so that every caller shares one cached run)."""
    plans, _, fp = measure_tile(blocks, blocks_dir)
    return plans, fp


def report(blocks=DRAWN, blocks_dir: Path | None = None, budget_um2: float | None = None,
           layout_dir: Path | None = None) -> str:
    return report_and_budget(blocks, blocks_dir, budget_um2, layout_dir)[0]


def report_and_budget(blocks=DRAWN, blocks_dir: Path | None = None, budget_um2: float | None = None,
                      layout_dir: Path | None = None, verdict_file: Path | None = None,
                      floorplan_file: Path | None = None):
    """(reports/area.md text, the floorplan budget's verdict); the verdict is written to build/area/budget.json
    (or `verdict_file`) for the one list of what is not met."""
    from . import floorplan
    budget_um2 = tile_budget_um2() if budget_um2 is None else budget_um2
    fl = floorplan.load(floorplan_file or floorplan.FLOORPLAN)
    plans, line_plans, fp = measure_tile(blocks, blocks_dir, fl)
    lone_pnp = _lone_pnp(plans)
    feet = {b: footprints(p, fp) for b, p in plans.items()}
    lays = {b: layout_bbox(b, layout_dir) for b in blocks}
    every = {c for p in plans.values() for c in p.calls}

    L = ["# Device area per block (generated by `make area`; do not edit)", "",
         "Footprint: each kit device of the block's LVS netlist drawn alone by the kit's Magic generator "
         "(`magic::gencell sky130::<model> D key value ...`, generator defaults otherwise, so with its guard ring), "
         "its bounding box taken over the mask layers of the GDS Magic writes (read with KLayout), summed per class; "
         "our own cells are expanded with their m (the core counts its amplifier instance). Bodies: bare W x L "
         "(MOS gates, xhigh_po strip bodies, pnp emitters, MIM plates). Spacing between devices and routing are in "
         "neither figure.", "",
         "Generator call per class (the finger rule):", "",
         f"- MOS: `w W/nf l L nf nf m m`, nf = max(nf, ceil(W / {FINGER_MAX_UM:g} um)), i.e. fingers of at most "
         f"{FINGER_MAX_UM:g} um (xschem's W is the total, the generator's w is per finger), w on the "
         f"{GRID_UM} um grid. Here: {_class_line('mos', every)}.",
         f"- xhigh_po: one strip per instance, `l L nx 1`. Here: {_class_line('xhigh_po', every)}.",
         f"- pnp: the kit's model cell, m units as one `nx a ny b` array (a x b = m, as square as m allows). "
         f"Here: {_class_line('pnp', every)}.",
         f"- MIM: `w W/nx l L/ny nx ceil(W/{MIM_UNIT_MAX_UM:g}) ny ceil(L/{MIM_UNIT_MAX_UM:g})` (the generator "
         f"clamps a unit to {MIM_UNIT_MAX_UM:g} x {MIM_UNIT_MAX_UM:g} um). Here: {_class_line('mim', every)}.", "",
         "## Per block and class", "",
         "| block | class | devices | bodies (um2) | footprint (um2) | footprint / bodies |",
         "|---|---|---|---|---|---|"]
    for b, p in plans.items():
        for cls in ("mos", "xhigh_po", "pnp", "mim"):
            if p.units[cls] == 0:
                continue
            L.append(f"| {b} | {cls} | {p.units[cls]:.0f} | {p.bodies[cls]:.0f} | {feet[b][cls]:.0f} | "
                     f"{_ratio(feet[b][cls], p.bodies[cls])} |")
    L += ["", "## Per block", "",
          "| block | footprint without MIM (um2) | MIM (um2) | footprint with MIM beside (um2) | "
          "bodies without MIM (um2) | footprint / bodies | xhigh_po as arrays: without MIM (um2) | layout bbox |",
          "|---|---|---|---|---|---|---|---|"]
    for b, p in plans.items():
        f = feet[b]
        lay = lays[b]
        if lay:
            la = lay[0] * lay[1]
            ltxt = (f"{lay[0]:.1f} x {lay[1]:.1f} um = {la:.0f} um2 (`{lay[2]}`): {_ratio(la, _nomim(f) + f['mim'])}x "
                    f"the footprints with MIM beside, {_ratio(la, _nomim(f))}x without")
        else:
            ltxt = "no layout yet"
        arr = f["mos"] + f["xhigh_po_arrays"] + f["pnp"]
        L.append(f"| {b} | {_nomim(f):.0f} | {f['mim']:.0f} | {_nomim(f) + f['mim']:.0f} | {_nomim(p.bodies):.0f} | "
                 f"{_ratio(_nomim(f), _nomim(p.bodies))} | {arr:.0f} | {ltxt} |")

    # xhigh_po: a lone strip vs the same strip in an array (pitch from the largest array drawn)
    arrays = sorted({c for p in plans.values() for c in p.arrays}, key=lambda c: (c.model, c.get("l"), c.get("nx")))
    notes = []
    for c in arrays:
        if c.get("nx") < 2:
            continue
        one = xhigh_call(c.model, c.get("l"), 1)
        if one not in fp:
            continue
        big = max((a for a in arrays if a.model == c.model and a.get("l") == c.get("l")), key=lambda a: a.get("nx"))
        if big != c:
            continue
        n = int(big.get("nx"))
        pitch = (fp[big].width - fp[one].width) / (n - 1)
        body = call_body(one)
        notes.append(f"- {c.model.split('__')[1]} l {c.get('l'):g}: a lone strip {fp[one].width:.2f} x "
                     f"{fp[one].height:.2f} um = {fp[one].area:.1f} um2 ({fp[one].area / body:.1f}x its body "
                     f"{body:.1f} um2); in an array of {n} the pitch is {pitch:.2f} um, {fp[big].area / n:.1f} um2 "
                     f"per strip ({fp[big].area / n / body:.1f}x the body; {pitch * fp[big].height:.1f} um2 per "
                     "added strip).")
    for c in sorted(lone_pnp):
        arr = [a for p in plans.values() for a in p.calls if a.model == c.model and a.get("nx") * a.get("ny") > 1]
        if arr:
            a = max(arr, key=lambda a: a.get("nx") * a.get("ny"))
            n = int(a.get("nx") * a.get("ny"))
            notes.append(f"- {c.model.split('__')[1]}: a lone unit {fp[c].width:.2f} x {fp[c].height:.2f} um = "
                         f"{fp[c].area:.1f} um2; in the `{a.args()}` array {fp[a].area / n:.1f} um2 per unit "
                         "(shared collector rings).")
    L += ["", "xhigh_po strips side by side share the array's guard ring (each keeps its own heads); the column "
          "\"xhigh_po as arrays\" draws the strips of each cell instance and strip size as one `nx n` array. "
          "Lone devices against arrays:"]
    L += notes or ["- (no xhigh_po array drawn)"]

    c_nomim = _nomim(feet.get("core", dict.fromkeys(CLASSES, 0.0)))
    L += ["", "## Tile", "",
          f"The tile's area limit is {budget_um2:.0f} um2 (`tile_area`, spec/spec.toml) for all five blocks with "
          "their spacing and routing. The mirrors and the sink have no schematic yet; the sink's amplifier is "
          "another instance of the amplifier cell.", ""]
    if "core" in feet and "amp" in feet:
        a_nomim = _nomim(feet["amp"])
        s_nomim = _nomim(feet["startup"]) if "startup" in feet else 0.0
        tile = c_nomim + a_nomim + s_nomim
        tile_arr = sum(feet[b]["mos"] + feet[b]["xhigh_po_arrays"] + feet[b]["pnp"]
                       for b in ("core", "amp", "startup") if b in feet)
        mim = feet["core"]["mim"] + feet["amp"]["mim"] + (feet["startup"]["mim"] if "startup" in feet else 0.0)
        bod = _nomim(plans["core"].bodies) + _nomim(plans["amp"].bodies) + \
            (_nomim(plans["startup"].bodies) if "startup" in plans else 0.0)
        L += ["| sum (core with its amplifier + the sink's amplifier + start-up) | um2 | % of the limit |",
              "|---|---|---|",
              f"| bodies without MIM | {bod:.0f} | {100 * bod / budget_um2:.0f} % |",
              f"| footprints without MIM | {tile:.0f} | {100 * tile / budget_um2:.0f} % |",
              f"| footprints without MIM, xhigh_po as arrays | {tile_arr:.0f} | {100 * tile_arr / budget_um2:.0f} % |",
              f"| MIM | {mim:.0f} | {100 * mim / budget_um2:.0f} % |",
              f"| footprints with MIM beside the devices | {tile + mim:.0f} | "
              f"{100 * (tile + mim) / budget_um2:.0f} % |", "",
              f"The core without its amplifier: {c_nomim - a_nomim:.0f} um2 of footprints without MIM "
              f"(MOS {feet['core']['mos'] - feet['amp']['mos']:.0f}, xhigh_po "
              f"{feet['core']['xhigh_po'] - feet['amp']['xhigh_po']:.0f}, pnp "
              f"{feet['core']['pnp'] - feet['amp']['pnp']:.0f}); with the xhigh_po strips as arrays "
              f"{c_nomim - a_nomim - feet['core']['xhigh_po'] + feet['amp']['xhigh_po'] + feet['core']['xhigh_po_arrays'] - feet['amp']['xhigh_po_arrays']:.0f} um2 "
              f"(xhigh_po {feet['core']['xhigh_po_arrays'] - feet['amp']['xhigh_po_arrays']:.0f}). The MIM may sit over the other devices (between "
              "met3 and met4), so the sum without it is the floor and the sum with it beside the devices the "
              "ceiling; neither counts the mirrors, the sink, spacing between devices or routing. The floorplan "
              "budget below counts them from their planned device lists, with small amplifier instances in place "
              "of the full-size second amplifier summed here."]
    figs = hold_layout_boxes(floorplan.figures(fl, line_plans, fp), lays)
    verdict = floorplan.check(fl, figs, budget_um2)
    floorplan.write_verdict(verdict, verdict_file or floorplan.VERDICT)
    L += floorplan.section(fl, verdict, {b: n for b, (_, _, n) in line_plans.items() if n}, fp)
    return "\n".join(L) + "\n", verdict


def main(argv=None) -> int:
    """`make area`: write reports/area.md, print it; exit 1 when the floorplan budget is not met (a block over its
    line or its MIM over its share, or the lines over the tile limit); exit 2, with no verdict file, when it cannot
    run (a floorplan or a table it cannot read, a tool missing)."""
    import argparse
    ap = argparse.ArgumentParser(description="device footprints per block and the tile's floorplan budget")
    ap.add_argument("--out", type=Path, default=ROOT / "reports" / "area.md")
    ap.add_argument("--floorplan", type=Path, default=None, help="budget file (default blocks/tile/floorplan.toml)")
    ap.add_argument("--verdict", type=Path, default=None, help="verdict file (default build/area/budget.json)")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    from . import floorplan
    (a.verdict or floorplan.VERDICT).unlink(missing_ok=True)      # a run that stops leaves no earlier verdict behind
    try:
        text, verdict = report_and_budget(verdict_file=a.verdict, floorplan_file=a.floorplan)
    except (AreaError, floorplan.FloorplanError) as e:
        print(f"make area: {e}", file=sys.stderr)
        return 2
    out = a.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    r = LAST_RUN
    how = "from the cache" if r.get("cached") else "one Magic run + KLayout"
    print(f"{r.get('devices', 0)} unique generator calls, {how} ({r.get('seconds', 0):.2f} s; key {r.get('key')}); "
          f"make area total {time.monotonic() - t0:.2f} s; wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")
    if not verdict.ok:
        print("make area: the floorplan budget is not met: " + "; ".join(
            [f"{v.line.block}: " + "; ".join(v.reasons) for v in verdict.failures()] +
            ([] if verdict.sum_ok else [f"the lines add up to {verdict.total_um2:.0f} um2 > {verdict.limit_um2:.0f} um2"])),
            file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # run as dovetail.area (not __main__), so that dovetail.floorplan and this module share one GenCall class
    from dovetail import area as _area
    sys.exit(_area.main())
