"""The one list of what is not met: `make test` prints it at its end (`python -m dovetail.unmet`).

It holds
- every spec row, per block and view, that fails or has no measurement in this run (the best figure and where),
- every block or view not built yet: per block its schematic, symbol, layout, DRC, LVS and extracted view;
  the tile adds LEF, Verilog-A and the datasheet,
- every later cell of the specification not built yet (LATER_CELLS: the core's 4-bit resistor trim with its
  trim-search script, the reference-good flag, the SG13G2 Brokaw cell), until the files that make it are there,
- every planted fault of the specification (spec/faults.toml) not built yet, whose test failed, or whose
  test did not run in this session,
- what a test recorded as not met although the test itself passed (build/unmet/*.json; e.g. a planted fault
  that was measured but not caught, because the design does not yet make it catchable),
- every block over its line of the tile's floorplan budget (device footprints x the placement factor over the
  budget, or its MIM over its share), and the budget lines if they add up to more than the tile limit; the
  budget itself while it was not checked in this session.
It is empty only when all of these are built and met.

Where each fact comes from (all written during the run, under build/):
  build/measured/<block>.json, <block>.extracted.json   the characterisation (dovetail.characterize.run)
  build/layout/<block>/<block>.gds                      the layout script (make layout)
  build/flow/<block>/<step>.json  {"ok": bool, ...}     DRC, LVS and PEX verdicts (dovetail.flow), each with the
                                                        hashes of the files it judged: a verdict whose inputs
                                                        changed since is stale, no verdict
  build/extract/<block>/<block>.spice                   the extracted view (make pex)
  build/test_outcomes.json {nodeid: outcome}            the pytest session (tests/conftest.py)
  build/area/budget.json                                the floorplan budget (make area, dovetail.floorplan)
"""
from __future__ import annotations

import argparse
import ast
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import BLOCKS, BUILD, ROOT, spec

BLOCK_VIEWS = ("schematic", "symbol", "layout", "drc", "lvs", "extracted")
TILE_VIEWS = ("lef", "verilog-a", "datasheet")
FAULTS = ROOT / "spec" / "faults.toml"
OUTCOMES = BUILD / "test_outcomes.json"
RECORDED = BUILD / "unmet"
LIST_FILE = BUILD / "unmet.md"
BUDGET = Path("area") / "budget.json"        # under build/: the floorplan budget's verdict (dovetail.floorplan)


@dataclass(frozen=True)
class Item:
    kind: str       # row | view | fault | recorded | area
    block: str
    view: str
    item: str
    best: str
    where: str

    def line(self) -> str:
        return f"{self.kind:8s} {self.block:8s} {self.view:10s} {self.item}: {self.best}" + \
            (f" [{self.where}]" if self.where else "")


def _flow_ok(build: Path, block: str, step: str) -> tuple[bool, str]:
    """A flow verdict (build/flow/<block>/<step>.json) and why it does not stand: missing, unreadable, not clean,
    or stale (a file it judged changed or is gone since: dovetail.flow.stale_inputs)."""
    from .flow import stale_inputs
    f = build / "flow" / block / f"{step}.json"
    if not f.is_file():
        return False, "not run in this session"
    try:
        d = json.loads(f.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError):
        return False, f"{f.name} unreadable"
    if not isinstance(d, dict) or not isinstance(d.get("ok"), bool):
        return False, f"{f.name} holds no verdict"
    stale = stale_inputs(d.get("data"))
    if stale:
        return False, f"stale {step} verdict: its inputs changed since ({', '.join(stale[:3])})"
    return d["ok"], str(d.get("reason", ""))


def view_status(block: str, view: str, root: Path = ROOT, build: Path = BUILD) -> tuple[bool, str]:
    """(built, what is missing) of one view of a block."""
    bd = root / "blocks" / block
    if view == "schematic":
        return (bd / f"{block}.sch").is_file(), f"no blocks/{block}/{block}.sch"
    if view == "symbol":
        return (bd / f"{block}.sym").is_file(), f"no blocks/{block}/{block}.sym"
    if view == "layout":
        if not (bd / f"{block}.tcl").is_file() and not (bd / f"{block}_layout.py").is_file():
            return False, f"no layout script blocks/{block}/{block}.tcl"
        return (build / "layout" / block / f"{block}.gds").is_file(), "layout not built in this session"
    if view in ("drc", "lvs"):
        if not (bd / f"{block}.tcl").is_file() and not (bd / f"{block}_layout.py").is_file():
            return False, "no layout"
        ok, why = _flow_ok(build, block, view)
        return ok, why or f"{view} not clean"
    if view == "extracted":
        if not (bd / f"{block}.tcl").is_file() and not (bd / f"{block}_layout.py").is_file():
            return False, "no layout"
        net = build / "extract" / block / f"{block}.spice"
        if not net.is_file():
            return False, "not extracted in this session"
        ok, why = _flow_ok(build, block, "pex")
        if not ok:
            return False, why or "pex not clean"
        f = spec.measured_file(block, "extracted", build / "measured")
        if not f.is_file() or f.stat().st_mtime < net.stat().st_mtime:
            return False, "extracted but not re-simulated on this extraction"
        return True, ""
    if view == "lef":
        return (build / "lef" / f"{block}.lef").is_file(), "no LEF"
    if view == "verilog-a":
        return (bd / f"{block}.va").is_file(), f"no blocks/{block}/{block}.va"
    if view == "datasheet":
        ok = spec.measured_file(block, "schematic", build / "measured").is_file() and \
            (root / "reports" / "datasheet.md").is_file()
        return ok, "the tile is not characterised"
    raise ValueError(f"unknown view {view!r}")


def _fmt_value(v: spec.Verdict) -> str:
    if v.value is None:
        return v.status + (f" ({v.note[:140]})" if v.note else "")
    return f"{v.value:.4g} {v.row.unit} against {v.row.limit_text()} ({v.status})"


def row_items(rows: list, root: Path = ROOT, build: Path = BUILD) -> list[Item]:
    out = []
    for b in BLOCKS:
        brows = spec.rows_for(b, rows)
        if not brows:
            continue
        for view in ("schematic", "extracted"):
            built, why = view_status(b, view, root, build)
            if not built:
                out.append(Item("row", b, view, f"{len(brows)} rows unmeasured",
                                "waiting for the view: " + ", ".join(r.id for r in brows), why))
                continue
            f = spec.measured_file(b, view, build / "measured")
            try:
                measured = spec.load_measured(b, build / "measured", view) if f.is_file() else {}
            except spec.SpecError as e:
                out.append(Item("row", b, view, f"{len(brows)} rows unmeasured", f"measured figures unreadable: {e}",
                                str(f)))
                continue
            if view == "extracted":      # an extracted bench feeds only the rows it names
                brows_v = [r for r in brows if r.id in measured] or brows
                rest = [r for r in brows if r not in brows_v]
                if rest:
                    out.append(Item("row", b, view, f"{len(rest)} rows without an extracted bench",
                                    ", ".join(r.id for r in rest), ""))
            else:
                brows_v = brows
            for v in spec.check(b, measured, brows_v):
                if not v.passed:
                    where = ", ".join(f"{k}={x}" for k, x in v.where.items() if x is not None)
                    out.append(Item("row", b, view, v.row.id, _fmt_value(v), where or
                                    ("not characterised in this session" if not f.is_file() else "")))
    return out


# The specification's later cells: (block, what it is, the files whose presence makes it built).  Each stands in
# the list as a cell not built until all its files are there; its views and rows are listed as every block's are
# once it is one of BLOCKS.
LATER_CELLS = (
    ("trim", "the core's 4-bit resistor trim with its trim-search script",
     ("blocks/trim/trim.sch", "blocks/trim/trim_search.py")),
    ("refgood", "the reference-good flag", ("blocks/refgood/refgood.sch",)),
    ("brokaw_sg13g2", "the SG13G2 Brokaw cell: the thesis's bandgap on the IHP SG13G2 kit, on the same spec table",
     ("blocks/brokaw_sg13g2/brokaw_sg13g2.sch",)),
)


def later_cell_items(root: Path = ROOT) -> list[Item]:
    """The later cells of the specification not built yet, each naming the files it lacks."""
    out = []
    for block, what, files in LATER_CELLS:
        missing = [f for f in files if not (root / f).is_file()]
        if missing:
            out.append(Item("view", block, "cell", "not built", what, "no " + ", ".join(missing)))
    return out


def view_items(root: Path = ROOT, build: Path = BUILD) -> list[Item]:
    out = []
    for b in BLOCKS:
        for view in BLOCK_VIEWS + (TILE_VIEWS if b == "tile" else ()):
            built, why = view_status(b, view, root, build)
            if not built:
                out.append(Item("view", b, view, "not built", why, ""))
    return out + later_cell_items(root)


_TEST_NAME = re.compile(r"^(\w+)(?:\[([^\[\]]+)\])?$")


def _test_defined(nodeid: str, root: Path) -> bool:
    """The test a fault names exists: `file::function`, or `file::function[selection]` (one block's cases of a
    parametrized test, see _outcome), the function defined at the top level of the file."""
    path, _, func = nodeid.partition("::")
    f = root / path
    m = _TEST_NAME.match(func)
    if not m or not f.is_file():
        return False
    tree = ast.parse(f.read_text())
    return any(isinstance(n, ast.FunctionDef) and n.name == m.group(1) for n in tree.body)


def _selected(nodeid: str, key: str) -> bool:
    """Whether the session's node id `key` is one of the cases `nodeid` names: `file::function` names every case
    of the function (`key` equal, or the function with any parameters); `file::function[a-b]` names the cases whose
    parameter ids include each of a and b (tests/test_signoff.py::test_fault_met1_spacing[clk] names
    test_fault_met1_spacing[clk-0.135-True] and [clk-0.14-False], not the start-up's)."""
    base, _, sel = nodeid.partition("[")
    if not sel:
        return key == nodeid or key.startswith(nodeid + "[")
    kbase, _, kids = key.partition("[")
    if kbase != base or not kids.endswith("]"):
        return False
    return set(sel[:-1].split("-")) <= set(kids[:-1].split("-"))


def _outcome(nodeid: str, outcomes: dict) -> str | None:
    got = [o for k, o in outcomes.items() if _selected(nodeid, k)]
    if not got:
        return None
    return "passed" if all(o == "passed" for o in got) else next(o for o in got if o != "passed")


FAULTS_END = "# end of the planted faults"      # spec/faults.toml's last line


def fault_items(outcomes: dict | None, root: Path = ROOT, faults: Path | None = None) -> list[Item]:
    path = faults or root / "spec" / "faults.toml"
    try:
        text = path.read_text()
        data = tomllib.loads(text)
        for f in data.get("fault", []):
            f["id"], f["block"], f["view"], f["fault"], f["check"]
        for g in data.get("generic", []):
            [(b, name, fault, check) for b in g["blocks"] for name, fault, check in g["faults"]]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as e:
        return [Item("fault", "tile", "-", "spec/faults.toml", f"unreadable: {type(e).__name__}: {e}", str(path))]
    if FAULTS_END not in text.splitlines() or not data.get("fault"):
        return [Item("fault", "tile", "-", "spec/faults.toml", f"cut off: no fault, or no closing line {FAULTS_END!r}",
                     str(path))]
    out, ids = [], set()
    for f in data.get("fault", []):
        ids.add(f["id"])
        test = f.get("test", "")
        what = f"{f['fault']} -> {f['check']}"
        if not test:
            out.append(Item("fault", f["block"], f["view"], f["id"], "not built", what))
        elif not _test_defined(test, root):
            out.append(Item("fault", f["block"], f["view"], f["id"], f"its test {test} does not exist", what))
        elif outcomes is not None:
            o = _outcome(test, outcomes)
            if o is None:
                out.append(Item("fault", f["block"], f["view"], f["id"], "its test did not run in this session", test))
            elif o != "passed":
                out.append(Item("fault", f["block"], f["view"], f["id"], f"its test {o}", test))
    for g in data.get("generic", []):
        for b in g["blocks"]:
            for name, fault, check in g["faults"]:
                if f"{b}_{name}" not in ids:
                    out.append(Item("fault", b, "layout", f"{b}_{name}", "not built", f"{fault} -> {check}"))
    return out


def recorded_items(folder: Path = RECORDED) -> list[Item]:
    out = []
    for f in sorted(Path(folder).glob("*.json")) if Path(folder).is_dir() else []:
        try:
            d = json.loads(f.read_text())
            out.append(Item("recorded", d["block"], d["view"], d["item"], d["best"], d.get("where", "")))
        except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError):
            out.append(Item("recorded", "?", "?", f.name, "a recorded note that does not read", str(f)))
    return out


def record(key: str, block: str, view: str, item: str, best: str, where: str = "", folder: Path = RECORDED) -> Path:
    """A test's note that something it measured is not met yet (it stands in the list)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    f = folder / f"{key}.json"
    f.write_text(json.dumps({"block": block, "view": view, "item": item, "best": best, "where": where}))
    return f


def area_items(build: Path = BUILD) -> list[Item]:
    """Blocks over their line of the floorplan budget, and the lines' sum over the tile limit, from the verdict
    `make area` and the area tests write (build/area/budget.json)."""
    f = Path(build) / BUDGET
    where = "blocks/tile/floorplan.toml; reports/area.md (make area)"
    if not f.is_file():
        return [Item("area", "tile", "floorplan", "floorplan budget", "not checked in this session", where)]
    try:
        d = json.loads(f.read_text())
        lines = d.get("lines", [])
        assert isinstance(lines, list) and all(isinstance(ln, dict) for ln in lines)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, AttributeError, AssertionError):
        return [Item("area", "tile", "floorplan", "floorplan budget", f"{f.name} unreadable", where)]
    out = []
    for ln in lines:
        # a block's line passes only with "ok": true; the tile line (no devices) carries "ok": null
        if ln.get("ok") is False or (ln.get("block") != "tile" and ln.get("ok") is not True):
            out.append(Item("area", ln["block"], ln.get("source", ""), "floorplan budget",
                            "; ".join(ln.get("reasons", [])) or "over its line",
                            f"{ln.get('where', '')}; its line in {where}"))
    if d.get("sum_ok") is not True:
        out.append(Item("area", "tile", "floorplan", "floorplan budget lines",
                        f"the lines add up to {d.get('total_um2', 0):.0f} um2, over the tile limit "
                        f"{d.get('limit_um2', 0):.0f} um2", where))
    return out


def collect(outcomes: dict | None = None, root: Path = ROOT, build: Path = BUILD) -> list[Item]:
    _, rows = spec.load(root / "spec" / "spec.toml")
    return (row_items(rows, root, build) + view_items(root, build) + fault_items(outcomes, root)
            + recorded_items(build / "unmet") + area_items(build))


def render(items: list[Item]) -> str:
    if not items:
        return "NOT MET: nothing (every row, view and planted fault is built and met)\n"
    head = f"NOT MET ({len(items)}): kind, block, view, item: best figure or state [where]"
    return "\n".join([head, "-" * len(head)] + [i.line() for i in items]) + "\n"


def read_outcomes(path: Path | None = None) -> tuple[dict, str]:
    """The session's test outcomes, and why they are not there ("" when they are): a missing or unreadable file
    gives no outcome, so that every planted fault's test stands as not run."""
    path = path or OUTCOMES
    if not path.is_file():
        return {}, f"no {path.name}: no test session recorded its outcomes"
    try:
        d = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError):
        d = None
    if not isinstance(d, dict) or not all(isinstance(k, str) and isinstance(v, str) for k, v in d.items()):
        return {}, f"{path.name} unreadable"
    return d, ""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="print the one list of what is not met")
    ap.parse_args(argv)
    outcomes, why = read_outcomes()
    items = collect(outcomes)
    if why:
        items.append(Item("fault", "tile", "-", "test outcomes", why, str(OUTCOMES)))
    text = render(items)
    for f in sorted((BUILD / "flow").glob("*/times.json")):
        times = json.loads(f.read_text())
        text += f"sign-off of {f.parent.name}, seconds per step: " + \
            ", ".join(f"{k} {v:.1f}" for k, v in times.items()) + "\n"
    LIST_FILE.parent.mkdir(parents=True, exist_ok=True)
    LIST_FILE.write_text(text)
    print("\n" + text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
