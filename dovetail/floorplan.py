"""The tile's floorplan budget (blocks/tile/floorplan.toml) held against the blocks' device footprints.

Each budget line gives one block a share of the tile, in placed um2; the lines add up to at most the tile limit
(the specification's `tile_area` row, 0.04 mm2 = 40,000 um2; the toml states it and the two must agree).  A
block's placed area is the placement factor (1.4) times the sum of its devices' generator footprints
(`dovetail.area`: every kit device drawn alone by the kit's Magic generator, xhigh_po strips of one cell instance
and size as one array, pnp units of one instance as one array).  The MIM (cap_mim_m3_1, between met3 and met4)
sits over the block's devices and is not in that sum; its own footprint must lie within `mim_fraction` (0.8) of
the budget, because the MIM outline keeps a keep-out band (rule capm.10: no n-well, diffusion, tap, poly, li or
met1 edge under the MIM's edge) and the nets leave from under it on met2.  A block fits when both hold.

Where the figure comes from:
- a block with a schematic (blocks/<b>/<b>.sch): every kit device of its LVS netlist (the core with its amplifier
  instance);
- a block without one yet (mirrors, sink): the planned device list of the toml, kit generator calls measured with
  the same generators, and instances of our own amplifier cell with size parameters: the cell's own parameters
  (their defaults the sizes drawn in amp.sch, `dovetail.area.cell_netlist`) with the instance's values over them;
  a name the cell does not declare is an error.

`make area` (`dovetail.area.report_and_budget`) measures every line together with the blocks' report (one cached
Magic run for all generator calls, `dovetail.area.measure_tile`), checks them (`check`), prints the table
(`section`) and writes the verdict to build/area/budget.json, which the one list of what is not met reads
(`dovetail.unmet`).
"""
from __future__ import annotations

import json
import math
import os
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, ROOT
from . import area
from .netlist import BLOCKS_DIR

FLOORPLAN = ROOT / "blocks" / "tile" / "floorplan.toml"
VERDICT = BUILD / "area" / "budget.json"
END_LINE = "# end of the floorplan"   # the file's last line (load() checks it is there)
TILE_LINE = "tile"            # the line that holds no devices: rails, routing channels, spacing, pins
_TOL_UM2 = 1e-6               # rounding of the factor's product, far below one um2


class FloorplanError(ValueError):
    pass


# ----------------------------------------------------------------------------------------------- the toml

@dataclass(frozen=True)
class Line:
    block: str
    budget_um2: float
    holds: str


@dataclass
class Floorplan:
    limit_um2: float
    factor: float
    mim_fraction: float
    lines: list
    planned: dict = field(default_factory=dict)          # block -> {"assumptions": str, "device": [entries]}
    path: Path = FLOORPLAN

    def line(self, block: str) -> Line:
        return next(x for x in self.lines if x.block == block)

    @property
    def total_um2(self) -> float:
        return sum(x.budget_um2 for x in self.lines)


def load(path: Path = FLOORPLAN) -> Floorplan:
    """The floorplan file; it must end with END_LINE (a file cut off between two entries of a planned device list
    still parses, with devices missing, and would be checked on the devices left)."""
    from .spec import read_closed_toml
    d = read_closed_toml(path, END_LINE, FloorplanError, "floorplan")
    try:
        lines = [Line(x["block"], float(x["budget_um2"]), x.get("holds", "")) for x in d["line"]]
        fl = Floorplan(float(d["tile_limit_um2"]), float(d["placement_factor"]), float(d["mim_fraction"]), lines,
                       dict(d.get("planned", {})), Path(path))
    except KeyError as e:
        raise FloorplanError(f"{path}: missing {e}") from None
    except (TypeError, ValueError) as e:
        raise FloorplanError(f"{path}: a figure that is not a number ({e})") from None
    if not all(math.isfinite(x) for x in [fl.limit_um2, fl.factor, fl.mim_fraction] + [x.budget_um2 for x in lines]):
        raise FloorplanError(f"{path}: a figure that is not finite")
    names = [x.block for x in lines]
    if len(set(names)) != len(names):
        raise FloorplanError(f"{path}: a block has two budget lines: {names}")
    if fl.factor < 1 or not 0 < fl.mim_fraction <= 1:
        raise FloorplanError(f"{path}: placement factor {fl.factor} < 1 or MIM fraction {fl.mim_fraction} outside (0, 1]")
    return fl


def spec_limit_um2() -> float:
    return area.tile_budget_um2()


# ----------------------------------------------------------------------------------------------- the check

@dataclass
class Figure:
    """What one budget line holds today."""
    block: str
    source: str              # "schematic", "planned" or "" (the tile line: no devices)
    devices_um2: float | None = None      # generator footprints, xhigh_po and pnp as arrays, MIM apart
    mim_um2: float | None = None
    where: str = ""
    drawn_um2: float | None = None        # the layout's bounding box, where the block is drawn


@dataclass
class LineVerdict:
    line: Line
    figure: Figure
    placed_um2: float | None
    mim_limit_um2: float
    ok: bool | None           # None: nothing to check (the tile line)
    reasons: list

    @property
    def margin_um2(self) -> float | None:
        return None if self.placed_um2 is None else self.line.budget_um2 - self.placed_um2

    @property
    def mim_margin_um2(self) -> float | None:
        return None if self.figure.mim_um2 is None else self.mim_limit_um2 - self.figure.mim_um2


@dataclass
class Verdict:
    limit_um2: float
    factor: float
    mim_fraction: float
    total_um2: float
    lines: list

    @property
    def sum_ok(self) -> bool:
        return self.total_um2 <= self.limit_um2 + _TOL_UM2

    @property
    def ok(self) -> bool:
        return self.sum_ok and all(v.ok is not False for v in self.lines)

    def failures(self) -> list:
        out = [v for v in self.lines if v.ok is False]
        return out

    def to_json(self) -> dict:
        return {"limit_um2": self.limit_um2, "factor": self.factor, "mim_fraction": self.mim_fraction,
                "total_um2": self.total_um2, "sum_ok": self.sum_ok, "ok": self.ok,
                "lines": [{"block": v.line.block, "budget_um2": v.line.budget_um2, "source": v.figure.source,
                           "devices_um2": v.figure.devices_um2, "placed_um2": v.placed_um2,
                           "mim_um2": v.figure.mim_um2, "mim_limit_um2": v.mim_limit_um2,
                           "drawn_um2": v.figure.drawn_um2, "ok": v.ok,
                           "reasons": v.reasons, "where": v.figure.where} for v in self.lines]}


def check(fl: Floorplan, figures: dict[str, Figure], limit_um2: float | None = None) -> Verdict:
    """Every budget line against its figure (1.4 x the footprints, the MIM's share and, where the block is drawn,
    its layout's bounding box), and the lines' sum against the tile limit.  `limit_um2` is the
    specification's tile_area (default: read from spec/spec.toml); the toml must state the same figure."""
    limit = spec_limit_um2() if limit_um2 is None else float(limit_um2)
    if abs(fl.limit_um2 - limit) > 1e-6 * limit:
        raise FloorplanError(f"{fl.path}: tile_limit_um2 = {fl.limit_um2:g} but the specification's tile_area is "
                             f"{limit:g} um2")
    out = []
    for ln in fl.lines:
        fig = figures.get(ln.block, Figure(ln.block, ""))
        mim_limit = fl.mim_fraction * ln.budget_um2
        if fig.devices_um2 is None:
            if ln.block != TILE_LINE:
                raise FloorplanError(f"budget line {ln.block}: no figure (no schematic and no planned device list)")
            out.append(LineVerdict(ln, fig, None, mim_limit, None, []))
            continue
        placed = fl.factor * fig.devices_um2
        reasons = []
        if placed > ln.budget_um2 + _TOL_UM2:
            reasons.append(f"placed {placed:.0f} um2 ({fl.factor:g} x {fig.devices_um2:.0f} um2 of device "
                           f"footprints) over its budget {ln.budget_um2:.0f} um2 by {placed - ln.budget_um2:.0f}")
        if fig.drawn_um2 is not None and fig.drawn_um2 > ln.budget_um2 + _TOL_UM2:
            reasons.append(f"layout bounding box {fig.drawn_um2:.0f} um2 over its budget {ln.budget_um2:.0f} um2 by "
                           f"{fig.drawn_um2 - ln.budget_um2:.0f}")
        mim = fig.mim_um2 or 0.0
        if mim > mim_limit + _TOL_UM2:
            reasons.append(f"MIM {mim:.0f} um2 over {fl.mim_fraction:g} x budget = {mim_limit:.0f} um2 by "
                           f"{mim - mim_limit:.0f}")
        out.append(LineVerdict(ln, fig, placed, mim_limit, not reasons, reasons))
    return Verdict(limit, fl.factor, fl.mim_fraction, fl.total_um2, out)


# ----------------------------------------------------------------------------------------------- planned lists

_KEYS = {"mos": ("w", "l", "nf", "m"), "xhigh_po": ("l", "nx"), "pnp": ("nx", "ny"), "mim": ("w", "l", "nx", "ny")}
_DEFAULTS = {"nf": 1, "m": 1, "nx": 1, "ny": 1}
_INTEGER = ("nf", "m", "nx", "ny")


def gen_call(model: str, gen: dict) -> area.GenCall:
    """A planned kit generator call, its keys in the order `dovetail.area` writes them (so that the same device
    drawn from a schematic and from a plan is one cached footprint); the finger and MIM-unit rules hold."""
    try:
        cls = area.device_class(model)
    except ValueError as e:
        raise FloorplanError(str(e)) from None
    keys = _KEYS[cls]
    extra = set(k.lower() for k in gen) - set(keys)
    if extra:
        raise FloorplanError(f"{model}: keys {sorted(extra)} not taken (a {cls} call takes {' '.join(keys)})")
    g = {k.lower(): v for k, v in gen.items()}
    vals = []
    for k in keys:
        if k not in g and k not in _DEFAULTS:
            raise FloorplanError(f"{model}: {k} missing")
        v = float(g.get(k, _DEFAULTS.get(k)))
        if v <= 0 or (k in _INTEGER and v != int(v)):
            raise FloorplanError(f"{model}: {k} = {v:g} must be a positive {'integer' if k in _INTEGER else 'size'}")
        vals.append((k, str(int(v)) if k in _INTEGER else area._fmt(area._grid(v))))
    d = dict(vals)
    if cls == "mos" and float(d["w"]) > area.FINGER_MAX_UM + 1e-9:
        raise FloorplanError(f"{model}: w {d['w']} per finger over the {area.FINGER_MAX_UM:g} um finger rule")
    if cls == "mim" and max(float(d["w"]), float(d["l"])) > area.MIM_UNIT_MAX_UM + 1e-9:
        raise FloorplanError(f"{model}: a MIM unit side over {area.MIM_UNIT_MAX_UM:g} um (the generator clamps it)")
    return area.GenCall(model, tuple(vals))


def _empty_plan() -> area.Plan:
    return area.Plan(dict.fromkeys(area.CLASSES, 0.0), dict.fromkeys(area.CLASSES, 0.0), {}, {})


def merge(*plans: area.Plan) -> area.Plan:
    out = _empty_plan()
    calls, arrays = defaultdict(float), defaultdict(float)
    for p in plans:
        for c in area.CLASSES:
            out.bodies[c] += p.bodies[c]
            out.units[c] += p.units[c]
        for k, w in p.calls.items():
            calls[k] += w
        for k, w in p.arrays.items():
            arrays[k] += w
    out.calls, out.arrays = dict(calls), dict(arrays)
    return out


def device_plan(model: str, gen: dict, count: int = 1) -> area.Plan:
    """Plan of one planned generator call drawn `count` times (xhigh_po: `nx` strips as one array; the lone
    strips stand in `calls`, the array in `arrays`, as for a schematic)."""
    call = gen_call(model, gen)
    p = _empty_plan()
    cls = call.cls
    if cls == "xhigh_po":
        nx = int(call.get("nx"))
        lone = area.xhigh_call(model, call.get("l"), 1)
        p.calls[lone] = nx * count
        p.arrays[call] = count
        p.bodies[cls] = area.call_body(lone) * nx * count
        p.units[cls] = nx * count
        return p
    p.calls[call] = count
    p.bodies[cls] = area.call_body(call) * count
    p.units[cls] = count * (call.get("m") if cls == "mos" else call.get("nx") * call.get("ny") if cls == "pnp" else 1)
    return p


@dataclass
class Entry:
    """One entry of a planned device list, evaluated."""
    name: str
    what: str
    call: str               # the generator call, or the amp instance with its parameter values
    plan: area.Plan


def planned_plan(block: str, fl: Floorplan, amp_text: str | None = None) -> tuple[area.Plan, list[Entry]]:
    """Plan of a block's planned device list, and its entries (each with its own plan)."""
    entries = fl.planned.get(block, {}).get("device", [])
    if not entries:
        raise FloorplanError(f"{fl.path}: no planned device list for {block}")
    out = []
    for e in entries:
        count = int(e.get("count", 1))
        name, what = e.get("name", ""), e.get("what", "")
        if "cell" in e:
            if e["cell"] != "amp":
                raise FloorplanError(f"{block}: planned instance of {e['cell']!r}: only the amp cell is planned")
            if amp_text is None:
                amp_text = area.cell_netlist("amp")
            vals = {k.lower(): float(v) for k, v in e.get("params", {}).items()}
            try:
                p = area.plan(amp_text, "amp", vals)
            except area.ParamError as err:
                raise FloorplanError(f"{block}: planned amp instance {name}: {err}") from None
            call = "amp " + " ".join(f"{k.upper()}={area._fmt(v)}" for k, v in vals.items())
            out.append(Entry(name, what, call + (f", {count} instances" if count > 1 else ""),
                             merge(*[p] * count)))
        else:
            p = device_plan(e["model"], e["gen"], count)
            call = str(gen_call(e["model"], e["gen"]))
            out.append(Entry(name, what, call + (f", {count} times" if count > 1 else ""), p))
    return merge(*(x.plan for x in out)), out


# ----------------------------------------------------------------------------------------------- figures

def arrays_nomim(f: dict) -> float:
    """Device footprint without MIM, xhigh_po strips as arrays (pnp units are arrays already)."""
    return f["mos"] + f["xhigh_po_arrays"] + f["pnp"]


def has_schematic(block: str, blocks_dir: Path | None = None) -> bool:
    return (Path(blocks_dir or BLOCKS_DIR) / block / f"{block}.sch").is_file()


def plans(fl: Floorplan, blocks_dir: Path | None = None, drawn: dict | None = None,
          amp_text: str | None = None) -> dict:
    """{block: (plan, source, notes)} of every budget line with devices: a block with a schematic from its LVS
    netlist (`drawn` holds plans already made), one without from the floorplan's planned list."""
    out, drawn = {}, drawn or {}
    for ln in fl.lines:
        if ln.block == TILE_LINE:
            continue
        if has_schematic(ln.block, blocks_dir):
            p = drawn.get(ln.block) or area.plan(area.cell_netlist(ln.block, blocks_dir), ln.block)
            out[ln.block] = (p, "schematic", [])
        else:
            if amp_text is None:
                amp_text = area.cell_netlist("amp", blocks_dir)
            p, notes = planned_plan(ln.block, fl, amp_text)
            out[ln.block] = (p, "planned", notes)
    return out


def figures(fl: Floorplan, line_plans: dict, fp: dict) -> dict[str, Figure]:
    out = {}
    for b, (p, source, _) in line_plans.items():
        f = area.footprints(p, fp)
        where = (f"blocks/{b}/{b}.sch (LVS netlist" + (", with its amplifier instance)" if b == "core" else ")")
                 if source == "schematic" else f"planned device list, {fl.path.relative_to(ROOT) if fl.path.is_relative_to(ROOT) else fl.path}")
        out[b] = Figure(b, source, arrays_nomim(f), f["mim"], where)
    return out


def write_verdict(v: Verdict, path: Path = VERDICT) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(v.to_json(), indent=1))
    os.replace(tmp, path)
    return path


# ----------------------------------------------------------------------------------------------- report

def _n(x) -> str:
    return "-" if x is None else f"{x:,.0f}"


def table(v: Verdict, notes: dict | None = None) -> list[str]:
    L = [f"| line | budget (um2) | device footprints (um2) | x {v.factor:g} placed (um2) | margin (um2) | "
         f"MIM (um2) | {v.mim_fraction:g} x budget (um2) | MIM margin (um2) | verdict | source |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for x in v.lines:
        verdict = "-" if x.ok is None else ("PASS" if x.ok else "FAIL")
        src = x.figure.where or "no devices: rails, routing channels, spacing between blocks, pins"
        L.append(f"| {x.line.block} | {_n(x.line.budget_um2)} | {_n(x.figure.devices_um2)} | {_n(x.placed_um2)} | "
                 f"{_n(x.margin_um2)} | {_n(x.figure.mim_um2)} | {_n(x.mim_limit_um2) if x.ok is not None else '-'} | "
                 f"{_n(x.mim_margin_um2)} | {verdict} | {src} |")
    L.append(f"| **sum of the lines** | **{_n(v.total_um2)}** | | | {_n(v.limit_um2 - v.total_um2)} | | | | "
             f"{'PASS' if v.sum_ok else 'FAIL'} | against the tile limit {_n(v.limit_um2)} um2 (tile_area) |")
    return L


def section(fl: Floorplan, v: Verdict, entries: dict, fp: dict | None = None) -> list[str]:
    """The report's budget section: the table, the planned lists entry by entry, what is not met."""
    L = ["", "## Floorplan budget", "",
         f"The tile's floorplan (`blocks/tile/floorplan.toml`, described in `blocks/tile/README.md`): each block's "
         f"share of the {v.limit_um2:,.0f} um2 tile in placed um2. Placed area = {v.factor:g} x the block's device "
         "footprints (the generator footprints above, xhigh_po strips of one cell instance and size as one array, "
         "pnp units as arrays, MIM apart). The MIM sits over the devices; its footprint must stay within "
         f"{v.mim_fraction:g} x the budget (the capm.10 keep-out band around the MIM outline: no n-well, diffusion, "
         "tap, poly, li or met1 edge under the MIM's edge). A block fits when both hold; `make area` exits non-zero "
         "when a block does not fit or the lines add up to more than the tile limit.", ""]
    L += table(v)
    fails = v.failures()
    L += ["", ("Not met: " + "; ".join(f"{x.line.block}: " + "; ".join(x.reasons) for x in fails) + ".") if fails
          else "Every block fits its line."]
    if not v.sum_ok:
        L.append(f"The budget lines add up to {v.total_um2:,.0f} um2, over the tile limit {v.limit_um2:,.0f} um2.")
    for b, es in entries.items():
        if not es:
            continue
        L += ["", f"Planned device list of {b} (no schematic yet; the assumptions are in the floorplan file):", "",
              "| entry | what | generator call | footprint (um2; strips as arrays) | MIM (um2) |", "|---|---|---|---|---|"]
        for e in es:
            f = area.footprints(e.plan, fp) if fp is not None else None
            L.append(f"| {e.name} | {e.what} | `{e.call}` | {_n(arrays_nomim(f)) if f else '-'} | "
                     f"{_n(f['mim']) if f and f['mim'] else '-'} |")
    return L
