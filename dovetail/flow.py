"""The sign-off flow of every block, in one place: layout, DRC, LVS, parasitic extraction, sign-off.

    python -m dovetail.flow {layout,drc,lvs,pex,signoff} --block b      (make layout|drc|lvs|pex|signoff BLOCK=b)

Python drives; Magic, netgen, KLayout and ngspice do the work (the Magic Tcl lives in flow/).  Every step
returns a `Result` (step, block, ok, reason, data, seconds) and writes it to build/flow/<block>/<step>.json
(`dovetail.unmet` reads the DRC and LVS ones).  A tool that writes no output, or output that cannot be read,
is a failure with a reason, never a zero.  All output lies under build/ (or the folder a caller names);
nothing is written into $PDK_ROOT: after every tool run the flow checks that no file of the kit changed
(`KitWriteError`).

Steps for a block b (layout script blocks/<b>/<b>.tcl, schematic blocks/<b>/<b>.sch):
  layout(b)  Magic sources blocks/<b>/<b>.tcl inside a guard (flow/magic_layout.tcl) with
             DOVETAIL_LAYOUT_OUT=build/layout/<b>; the guard must print "FLOW: done" (an uncaught Tcl error
             fails the step: Magic itself exits 0 on one), and <b>.mag and <b>.gds must be written afresh
             (stale ones are removed first).
  drc(b)     (1) Magic drc(full) on <b>.gds, read by a fresh Magic (flow/magic_drc.tcl): `drc list count
             total` must be 0; (2) the kit's KLayout deck sky130A_mr.drc (feol, beol, offgrid) on <b>.gds: the
             .lyrdb must hold no item and declare every rule of the three groups (a deck run with a group
             switched off is no check); (3) the views: Magic loads <b>.mag and its cells and writes them as GDS
             (flow/magic_views.tcl), which must equal <b>.gds shape by shape and label by label
             (flow/gds_compare.py).  Per deck, per rule counts; build/drc/<b>/summary.
  lvs(b)     Magic extraction of <b>.gds (read by a fresh Magic; extract all; ext2spice lvs) against the
             xschem LVS netlist (dovetail.netlist.block_netlist), compared by netgen with the kit's setup.
             Clean = the port order agrees everywhere (port_order: the symbol's pins, the netlist's
             `.subckt` line, every positional instance in the benches; netgen matches pins by name and would
             not see two ports swapped), the report's final result is "Circuits match uniquely.", no property
             error (neither the sentence nor any property line), no failed pin matching, no netgen error, and
             no cell of ours empty or unknown on either side (netgen treats such a cell as a black box and can
             still report a unique match: see parse_netgen).
  pex(b)     C only (hierarchy flattened by ext2spice) and R+C on a flattened copy of <b>.gds, each in its own
             Magic process; written as build/extract/<b>/<b>.spice (R+C) and <b>_c.spice, each a
             `.subckt <b>` with the schematic's port order around the extracted `<b>__rc` / `<b>__c`,
             Magic's substrate node tied to the block's ground pin.  Checked: kit devices only, and an
             ngspice `op` with the kit's combined library (tt) and the block powered at 1.2 V.
  signoff(b) layout, drc, lvs, pex, then `python -m dovetail.characterize --block <b> --ci` (which runs the
             extracted view beside the schematic one); step times in build/flow/<b>/times.json.

Every Magic and KLayout run's messages are read (read_problems): a read error or warning (a cell that
couldn't be read, a file with a format error, an unexpected end of file, any other warning but the few
known harmless ones in MAGIC_HARMLESS / KLAYOUT_HARMLESS) fails the step it occurs in.

Each verdict records the files it judged with their SHA-256 (`data["inputs"]`: the GDS, the .mag files, the
netlists, the script that drew the layout); `stale_inputs` names those that changed since, and the unmet list
takes a verdict whose inputs changed for no verdict.

Subprocesses get a hang guard (HANG_GUARD for a tool run, CHARACTERIZE_GUARD for the characterisation),
far above any expected run time; it is not a limit on the flow.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import BLOCKS, BUILD, ROOT
from . import netlist as netlist_mod
from .kit import KitError, pdk_root

FLOW_DIR = ROOT / "flow"
HANG_GUARD = 600            # s; a hang guard for one EDA tool run (each takes seconds here)
CHARACTERIZE_GUARD = 6 * 3600   # s; a hang guard for the block's characterisation (about 10 min for the start-up)
STEPS = ("layout", "drc", "lvs", "pex", "signoff")
KIT_PREFIX = "sky130_fd_pr__"
SUBSTRATE_NODES = ("VSUBS",)            # Magic's substrate node (sky130A.magicrc: set SUB VSUBS)
GROUND_PINS = ("VSS", "GND", "VGND")    # the block's ground pin, first found
SUPPLY_PINS = ("VDD", "VPWR", "VCC")
CHECK_VDD = 1.2                         # V, the tile's nominal rail (the specification)
# Magic paint names of the layers a marks file may name
MAGIC_LAYERS = {"li": "locali", "li1": "locali", "met1": "metal1", "met2": "metal2", "met3": "metal3",
                "met4": "metal4", "met5": "metal5", "poly": "poly", "locali": "locali",
                "metal1": "metal1", "metal2": "metal2", "metal3": "metal3", "metal4": "metal4", "metal5": "metal5",
                # diffusion and the MOS gate types (a size fault on a cell drawn from the kit's layers: blocks/clk)
                "ndiff": "ndiff", "pdiff": "pdiff", "nmos": "nmos", "pmos": "pmos", "nmoslvt": "nmoslvt",
                "pmoslvt": "pmoslvt"}


class FlowError(RuntimeError):
    """A step could not run (tool missing, hang guard hit, input missing)."""


class KitWriteError(FlowError):
    """A tool wrote into $PDK_ROOT."""


class ParseError(ValueError):
    """A tool's output is missing or cannot be read: a failure, never a zero."""


@dataclass
class Result:
    step: str
    block: str
    ok: bool
    reason: str
    data: dict = field(default_factory=dict)
    seconds: float = 0.0

    def to_dict(self) -> dict:
        return json.loads(json.dumps(asdict(self), default=str))

    def line(self) -> str:
        return f"{self.step} {self.block}: {'PASS' if self.ok else 'FAIL'} ({self.seconds:.1f} s)" + \
            (f": {self.reason}" if self.reason else "")


# --------------------------------------------------------------------------------------------- kit, tools

def kit_root() -> Path:
    """$PDK_ROOT/sky130A (dovetail.kit.pdk_root), its errors as a FlowError."""
    try:
        return pdk_root()
    except KitError as e:
        raise FlowError(str(e)) from e


def _kit_file(*rel: str) -> Path:
    p = kit_root().joinpath(*rel)
    if not p.is_file():
        raise FlowError(f"kit file missing: {p}")
    return p


def magicrc() -> Path:
    return _kit_file("libs.tech", "magic", "sky130A.magicrc")


def _tool(name: str) -> str:
    exe = shutil.which(name)
    if exe is None:
        raise FlowError(f"{name} not found on PATH")
    return exe


def _kit_snapshot() -> float:
    return time.time()


def kit_changed_since(t0: float) -> list[str]:
    """Files under $PDK_ROOT modified (or created) at or after t0."""
    out = []
    if not os.environ.get("PDK_ROOT") or not Path(os.environ["PDK_ROOT"]).is_dir():
        return out
    root = Path(os.environ["PDK_ROOT"])
    for dirpath, dirnames, filenames in os.walk(root):
        for n in filenames + dirnames:
            p = os.path.join(dirpath, n)
            try:
                st = os.lstat(p)
            except OSError:
                continue
            if st.st_mtime >= t0 or st.st_ctime >= t0:
                out.append(p)
    return out


def _run(cmd: list[str], cwd: Path, log: Path, env: dict | None = None, what: str = "",
         guard: float = HANG_GUARD) -> tuple[int, str]:
    """Run a tool; return (exit code, stdout+stderr); the text is also written to `log`."""
    full_env = dict(os.environ)
    full_env.update(env or {})
    log.parent.mkdir(parents=True, exist_ok=True)
    t0 = _kit_snapshot()
    # own process group: on the hang guard, the tool and whatever it started are stopped together
    try:
        proc = subprocess.Popen(cmd, cwd=cwd, env=full_env, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                stdin=subprocess.DEVNULL, text=True, errors="replace", start_new_session=True)
    except OSError as e:
        raise FlowError(f"{what or cmd[0]} could not start: {e}")
    def stop():
        try:
            os.killpg(proc.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass

    try:
        stdout, stderr = proc.communicate(timeout=guard)
    except subprocess.TimeoutExpired:
        stop()
        stdout, stderr = proc.communicate()
        log.write_text((stdout or "") + (stderr or ""))
        raise FlowError(f"{what or cmd[0]} hung (no exit within the {guard} s guard); log {log}")
    except BaseException:           # e.g. Ctrl-C: leave no tool running
        stop()
        raise
    text = (stdout or "") + (stderr or "")
    log.write_text(text)
    changed = kit_changed_since(t0)
    if changed:
        raise KitWriteError(f"{what or cmd[0]} wrote into the kit: {', '.join(changed[:5])}")
    return proc.returncode, text


# Messages of a normal run that name a warning but report no problem with what was read (measured on every
# Magic and KLayout run of the flow): Magic's start-up note on the open-file limit, its note that a GDS read
# cannot be undone, the kit device generator's note on `snap` (three lines) and the DRC's "No errors found.";
# the KLayout deck's own Ruby notes on the switches it defines twice.
MAGIC_HARMLESS = (r"^WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues",
                  r"^Warning: Calma reading is not undoable!  I hope that's OK\.$",
                  r"^Warning:  snap setting is also changing units\.  This usage is deprecated$",
                  r"^and may be removed in the future\.  Use \"units\" to change units, and$",
                  r"^change units before setting snap to keep this message from appearing\.$",
                  r"^No errors found\.$")
KLAYOUT_HARMLESS = (r"sky130A_mr\.drc:\d+: warning: already initialized constant DRC::DRCEngine::[A-Z_]+$",
                    r"sky130A_mr\.drc:\d+: warning: previous definition of [A-Z_]+ was here$")
_PROBLEM = re.compile(r"(?i)error|warning|couldn't|could not|cannot|unavailable|unexpected|not found|no such file|"
                      r"creating new cell|unknown|unreadable|invalid|failed|abort")


def read_problems(text: str, harmless: tuple[str, ...] = MAGIC_HARMLESS) -> list[str]:
    """The lines of a tool's messages that report an error or a warning (a cell that couldn't be read, a format
    error, an unexpected end of file, a warning of any kind), less the known harmless lines.  Lines the flow's
    own scripts print (`FLOW: ...`, `CMP: ...`) are the scripts' results, judged elsewhere."""
    out = []
    for line in (text or "").splitlines():
        s = line.strip()
        # words inside a path (a folder named after a test, say) are no message: paths are left out of the search
        if not s or s.startswith(("FLOW:", "CMP:")) or not _PROBLEM.search(re.sub(r"\S*/\S*", " ", s)):
            continue
        if any(re.search(h, s) for h in harmless):
            continue
        out.append(s)
    return out


def run_magic(script: Path, env: dict, cwd: Path, log: Path, what: str) -> str:
    """Magic in batch on a Tcl script of flow/; the script must end by printing `FLOW: done`, and Magic must
    report no read error or warning (read_problems)."""
    exe = _tool("magic")
    rc, text = _run([exe, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)], cwd, log, env, what)
    err = re.findall(r"^FLOW: error (.*)$", text, re.M)
    if err:
        raise FlowError(f"{what}: Magic script error: {err[0]} (log {log})")
    if not re.search(r"^FLOW: done\s*$", text, re.M):
        raise FlowError(f"{what}: Magic did not finish its script (exit {rc}; log {log})")
    bad = read_problems(text)
    if bad:
        raise FlowError(f"{what}: Magic reported {len(bad)} error/warning line(s): {bad[0]} (log {log})")
    if rc != 0:
        raise FlowError(f"{what}: Magic exited {rc} (log {log})")
    return text


# --------------------------------------------------------------------------------------------- verdict inputs

def file_digest(path: Path) -> str:
    import hashlib
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def digests(paths) -> dict[str, str]:
    """{absolute path: SHA-256} of the files a verdict judged (a missing file is a FlowError: a verdict
    on a file that is not there is no verdict)."""
    out = {}
    for p in paths:
        p = Path(p).resolve()
        if not p.is_file():
            raise FlowError(f"input of the verdict missing: {p}")
        out[str(p)] = file_digest(p)
    return out


def stale_inputs(data: dict) -> list[str]:
    """The recorded inputs of a verdict (`data["inputs"]`) that are gone or changed since it was given; a verdict
    that records no inputs is stale as a whole."""
    inputs = (data or {}).get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        return ["(the verdict records no inputs)"]
    out = []
    for path, h in inputs.items():
        p = Path(path)
        if not p.is_file():
            out.append(f"{path} (gone)")
        elif file_digest(p) != h:
            out.append(f"{path} (changed)")
    return out


def flow_files() -> list[Path]:
    """The flow's own code (this module, the Magic scripts and the GDS comparison): an input of every verdict, so
    that a verdict given by another flow is not reused as this one's."""
    return [Path(__file__).resolve()] + sorted(FLOW_DIR.glob("magic_*.tcl")) + [FLOW_DIR / "gds_compare.py"]


def layout_inputs(block: str, layout_dir: Path, blocks_dir: Path | None = None) -> list[Path]:
    """The files a layout verdict rests on: the layout folder's GDS and .mag files, the block's layout script,
    the generator it runs (<block>_layout.py, where there is one) and the shared layout procs it sources."""
    lay = Path(layout_dir)
    bd = Path(blocks_dir or netlist_mod.BLOCKS_DIR)
    files = [lay / f"{block}.gds"] + sorted(lay.glob("*.mag"))
    script = bd / block / f"{block}.tcl"
    if script.is_file():
        files.append(script)
        gen = bd / block / f"{block}_layout.py"         # a generator the script runs (blocks/clk)
        if gen.is_file():
            files.append(gen)
        for lib in re.findall(r"\[file join \$repo flow (\S+)\]", script.read_text()):
            if (FLOW_DIR / lib).is_file():
                files.append(FLOW_DIR / lib)
    return files


def schematic_inputs(block: str, blocks_dir: Path | None = None) -> list[Path]:
    """The block's schematic and symbol and those of the blocks it instantiates (their netlists go into its
    LVS netlist)."""
    bd = Path(blocks_dir or netlist_mod.BLOCKS_DIR)
    out, todo, seen = [], [block], set()
    while todo:
        b = todo.pop()
        if b in seen:
            continue
        seen.add(b)
        for suffix in (".sch", ".sym"):
            f = bd / b / f"{b}{suffix}"
            if f.is_file():
                out.append(f)
        sch = bd / b / f"{b}.sch"
        if sch.is_file():
            todo += [s for s in re.findall(r"^C \{(\w+)/\1\.sym\}", sch.read_text(), re.M) if (bd / s).is_dir()]
    return out


def _save(res: Result, out: Path | None = None) -> Result:
    out = out or BUILD / "flow" / res.block
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{res.step}.json").write_text(json.dumps(res.to_dict(), indent=1))
    return res


def _default_layout_dir(block: str) -> Path:
    return BUILD / "layout" / block


def need_layout(block: str, layout_dir: Path, suffixes: tuple[str, ...] = (".mag",)) -> None:
    """FlowError unless layout_dir holds <block><suffix> for each suffix."""
    for suffix in suffixes:
        f = Path(layout_dir) / f"{block}{suffix}"
        if not f.is_file():
            raise FlowError(f"no layout {f} (run `make layout BLOCK={block}` first)")


# --------------------------------------------------------------------------------------------- parsers

def parse_magic_drc(text: str | None) -> dict:
    """Read what flow/magic_drc.tcl printed.  Returns {"total": n (drc list count total), "cells": {cell: n}
    (drc listall count), "rules": {rule text: boxes}}.  Raises ParseError when the run did not finish or
    printed no count."""
    if not text:
        raise ParseError("no Magic DRC output")
    if not re.search(r"^FLOW: done\s*$", text, re.M):
        err = re.findall(r"^FLOW: error (.*)$", text, re.M)
        raise ParseError("Magic DRC did not finish" + (f": {err[0]}" if err else ""))
    m = re.findall(r"^FLOW: drc_total\s+(\S*)\s*$", text, re.M)
    if len(m) != 1 or not re.fullmatch(r"\d+", m[0]):
        raise ParseError(f"Magic DRC printed no readable total ({m!r})")
    cells = {c: int(n) for c, n in re.findall(r"^FLOW: drc_cell\s+(\S+)\s+(\d+)\s*$", text, re.M)}
    rules: dict[str, int] = {}
    for n, why in re.findall(r"^FLOW: drc_rule\s+(\d+)\s+(.*?)\s*$", text, re.M):
        rules[why] = rules.get(why, 0) + int(n)
    return {"total": int(m[0]), "cells": cells, "rules": rules}


def magic_drc_verdict(d: dict) -> tuple[bool, str]:
    """Clean when the top cell's count, every cell's count and the listed rules are all zero."""
    bad = {c: n for c, n in d["cells"].items() if n}
    if d["total"] == 0 and not bad and not d["rules"]:
        return True, ""
    if d["rules"]:
        return False, "; ".join(f"{why}: {n}" for why, n in sorted(d["rules"].items()))
    return False, f"{d['total']} errors (cells {bad}) but no rule text listed"


def drc_verdict(decks: dict) -> tuple[bool, str]:
    """The DRC step's verdict from {"magic": parsed or {"error"}, "klayout": parsed or {"error"}, "views": parsed
    or {"error"}} (each dict gains "ok").  Clean only when both decks and the view check are present, ran, and
    found nothing."""
    reasons = []
    for deck, judge in (("magic", magic_drc_verdict), ("klayout", klayout_drc_verdict), ("views", views_verdict)):
        d = decks.get(deck)
        if d is None:
            reasons.append(f"{deck}: not run")
            continue
        if "error" in d:
            d["ok"] = False
            reasons.append(f"{deck}: {d['error']}")
            continue
        ok, why = judge(d)
        d["ok"] = ok
        if not ok:
            reasons.append(f"{deck}: {why}")
    return not reasons, "; ".join(reasons)


def _rule_of(cat: str) -> str:
    return cat.strip().strip("'\"")


def parse_lyrdb(text: str | None) -> dict:
    """Items per rule of a KLayout report database.  Returns {"rules": {rule: count}, "total": n,
    "categories": number of rules the deck declared, "top_cell": name}.  Raises ParseError for a missing or
    unreadable report, and for a report that declares no rule (the deck ran no check: e.g. without the
    feol/beol switches)."""
    if not text or not text.strip():
        raise ParseError("no KLayout report")
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise ParseError(f"KLayout report unreadable: {e}")
    if root.tag != "report-database":
        raise ParseError(f"not a KLayout report database (root <{root.tag}>)")
    names = [_rule_of(c.findtext("name") or "") for c in root.findall(".//categories/category")]
    ncat = len(names)
    if ncat == 0:
        raise ParseError("KLayout report declares no rule: the deck ran no check")
    items = root.find("items")
    rules: dict[str, int] = {}
    for it in (items.findall("item") if items is not None else []):
        cat = it.findtext("category")
        if cat is None:
            raise ParseError("KLayout report item without a category")
        mult = it.findtext("multiplicity")
        n = int(mult) if mult and mult.strip().isdigit() else 1
        rules[_rule_of(cat)] = rules.get(_rule_of(cat), 0) + n
    return {"rules": rules, "total": sum(rules.values()), "categories": ncat, "names": sorted(set(names)),
            "top_cell": (root.findtext("top-cell") or "").strip()}


KLAYOUT_GROUPS = ("FEOL", "BEOL", "OFFGRID")     # the deck's switches the flow turns on (feol, beol, offgrid)


def klayout_rule_groups(deck_text: str) -> dict[str, set[str]]:
    """The rule names (`.output("name", ...)`) the kit's KLayout deck declares under each switch the flow turns
    on: {group: names}.  Rules inside a nested `if SEAL` or `if FLOATING_MET` (switches the flow leaves off)
    are not expected; the deck's other nested blocks (SRAM_EXCLUDE, on by default, and `backend_flow = AL`, an
    assignment that is always true) run.  Commented lines declare nothing."""
    out: dict[str, set[str]] = {g: set() for g in KLAYOUT_GROUPS}
    stack: list[str] = []
    for line in deck_text.splitlines():
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        m = re.match(r"^if\s+(.*?)\s*$", s)
        if m:
            stack.append(m.group(1))
            continue
        if re.match(r"^end\b", s):
            if stack:
                stack.pop()
            continue
        if not stack or stack[0] not in KLAYOUT_GROUPS or any(x in ("SEAL", "FLOATING_MET") for x in stack[1:]):
            continue
        for name in re.findall(r"""\.output\(\s*["']([^"']+)["']""", s):
            out[stack[0]].add(name)
    return out


def klayout_rules_missing(names, groups: dict[str, set[str]]) -> dict[str, list[str]]:
    """{group: rule names the report does not declare} for every group with a rule missing."""
    have = set(names)
    return {g: sorted(want - have) for g, want in groups.items() if want - have}


def klayout_drc_verdict(d: dict) -> tuple[bool, str]:
    if d["total"] == 0:
        return True, ""
    return False, "; ".join(f"{r}: {n}" for r, n in sorted(d["rules"].items()))


def _kit_cell(name: str) -> bool:
    """A kit primitive (netgen may treat it as a placeholder): sky130_fd_pr__* and not a cell that Magic's
    device generator made (those end in _ and six capitals/digits, e.g. _K4KKM2) or any other of ours."""
    return name.startswith(KIT_PREFIX) and not re.search(r"_[A-Z0-9]{6}$", name)


def parse_netgen(report: str | None, log: str | None = "", top: str | None = None) -> dict:
    """Verdict of a netgen LVS run from its report file (and its console output, where netgen prints some
    facts only).  Returns {"ok", "reason", "final", "property_errors": [lines], "pins_failed",
    "black_boxes": [cells of ours], "errors": [lines], "sub_mismatches": n (subcell comparisons that failed
    before the cell was flattened into its parent; information only)}.

    Clean only when all hold:
    - a report exists and its last "Final result:" is "Circuits match uniquely.";
    - no "Property errors were found." anywhere, and no property line ("w circuit1: 2.03 circuit2: 2 ...") in
      the report (a report cut after its final result keeps those lines but loses the sentence);
    - no "failed pin matching" (a pin mismatch);
    - no netgen error (cannot find/open a cell or file, a syntax error);
    - no cell of ours is a black box: netgen turns a cell that is empty ("Circuit X contains no devices.",
      "disconnected node") or unknown ("Call to undefined subcircuit X" -> "Creating placeholder cell
      definition", "cell X is a placeholder, treated as a black box", "X ... are black boxes") into a
      black box and then matches only its pins; an empty cell on one side against a full one on the other
      still ended "Circuits match uniquely." (measured on this machine).  Kit primitives (sky130_fd_pr__*)
      are black boxes by design and are fine.
    """
    out = {"ok": False, "reason": "", "final": None, "property_errors": [], "pins_failed": False,
           "black_boxes": [], "errors": [], "sub_mismatches": 0}
    if report is None:
        out["reason"] = "no netgen report"
        return out
    if not report.strip():
        out["reason"] = "netgen report is empty"
        return out
    text = report + "\n" + (log or "")
    finals = re.findall(r"^Final result:\s*(.*?)\s*$", report, re.M)
    final = finals[-1] if finals else None
    out["final"] = final
    bb = set()
    for pat in (r"^Circuit (\S+) contains no devices\.", r"Call to undefined subcircuit (\S+)",
                r"cell (\S+) is a placeholder, treated as a black box", r"Circuit \d+ cell (\S+) is a black box",
                r"Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes", r"^Cell (\S+) \(\d+\) disconnected node"):
        for m in re.finditer(pat, text, re.M):
            for g in m.groups():
                if g and not _kit_cell(g):
                    bb.add(g)
    out["black_boxes"] = sorted(bb)
    errs = [l.strip() for l in text.splitlines()
            if re.search(r"(?i)\berror\b(?!s were found)|cannot find|could not|no such file|syntax", l)
            and "Property errors were found" not in l]
    out["errors"] = errs
    out["property_errors"] = [l.strip() for l in report.splitlines()
                              if re.match(r"^\s*\S+\s+circuit1:\s*\S+\s+circuit2:\s*\S+", l)]
    # the property lines themselves, not only the closing sentence: a report cut after its final result (its
    # console lost) still holds "w circuit1: 2.03 circuit2: 2" lines
    props = "Property errors were found." in text or bool(out["property_errors"])
    out["pins_failed"] = "failed pin matching" in text
    # a subcell that does not match is flattened into its parent and compared again there: only the final
    # result decides; how many comparisons failed on the way is kept for the record
    out["sub_mismatches"] = report.count("Netlists do not match") - (final == "Netlists do not match.")
    reasons = []
    if final is None:
        reasons.append("the report has no final result")
    elif final != "Circuits match uniquely.":
        reasons.append(f"final result: {final}")
    if out["pins_failed"]:
        reasons.append("top level cell failed pin matching")
    if props:
        reasons.append("property errors" + (": " + "; ".join(out["property_errors"][:6])
                                            if out["property_errors"] else ""))
    if bb:
        reasons.append("cells of ours empty or unknown (black boxes): " + ", ".join(sorted(bb)))
    if errs:
        reasons.append("netgen error: " + errs[0])
    if top is not None and final is not None and not re.search(
            rf"^Circuit 1: {re.escape(top)}\s*\|", report, re.M):
        reasons.append(f"the report never compares the top cell {top}")
    out["ok"] = not reasons
    out["reason"] = "; ".join(reasons)
    return out


# --------------------------------------------------------------------------------------------- layout

def layout(block: str, out_dir: Path | None = None, blocks_dir: Path | None = None) -> Result:
    """Run blocks/<block>/<block>.tcl in Magic under the guard flow/magic_layout.tcl (an uncaught Tcl error
    fails); <block>.mag and <block>.gds must be written afresh, and Magic must report no read error or warning
    but the known harmless ones."""
    t0 = time.monotonic()
    bd = Path(blocks_dir or netlist_mod.BLOCKS_DIR)
    script = bd / block / f"{block}.tcl"
    out = Path(out_dir or _default_layout_dir(block)).resolve()
    res = Result("layout", block, False, "", {"dir": str(out)})
    try:
        if not script.is_file():
            raise FlowError(f"no layout script {script}")
        out.mkdir(parents=True, exist_ok=True)
        for p in out.iterdir():                 # stale layout files of an earlier run
            if p.is_file() and p.suffix in (".mag", ".gds", ".marks", ".ext", ".lef"):
                p.unlink()
        start = time.time()
        run_magic(FLOW_DIR / "magic_layout.tcl", {"DOVETAIL_LAYOUT_OUT": str(out), "FLOW_SCRIPT": str(script.resolve())},
                  ROOT, out / "layout.log", f"layout of {block}")
        missing = [f"{block}{s}" for s in (".mag", ".gds")
                   if not (out / f"{block}{s}").is_file() or (out / f"{block}{s}").stat().st_mtime < start - 1]
        if missing:
            raise FlowError(f"the layout script wrote no {', '.join(missing)} in {out} (log {out / 'layout.log'})")
        res.data["inputs"] = digests(layout_inputs(block, out, bd) + flow_files())
        res.ok = True
        res.data.update({"mag": str(out / f"{block}.mag"), "gds": str(out / f"{block}.gds"),
                         "marks": str(out / f"{block}.marks") if (out / f"{block}.marks").is_file() else None})
    except FlowError as e:
        res.reason = str(e)
    res.seconds = time.monotonic() - t0
    return res


# --------------------------------------------------------------------------------------------- DRC

def magic_drc(block: str, layout_dir: Path, out: Path) -> dict:
    """Magic drc(full) of <block>.gds, read by a fresh Magic in its own process (no .mag is read); parsed
    counts (ParseError / FlowError on failure, a read error or warning included)."""
    need_layout(block, layout_dir, (".gds",))
    out.mkdir(parents=True, exist_ok=True)
    report = out / "magic_drc.txt"
    report.unlink(missing_ok=True)
    log = out / "magic_drc.log"
    run = out / "magic_run"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    exe = _tool("magic")
    rc, text = _run([exe, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(FLOW_DIR / "magic_drc.tcl")],
                    run, log, {"FLOW_CELL": block, "FLOW_GDS": str((Path(layout_dir) / f"{block}.gds").resolve()),
                               "FLOW_RUN_DIR": str(run), "FLOW_REPORT": str(report)}, f"Magic DRC of {block}")
    d = parse_magic_drc(text)
    bad = read_problems(text)
    if bad:
        raise ParseError(f"Magic reported {len(bad)} error/warning line(s) reading the layout: {bad[0]} (log {log})")
    if rc != 0:
        raise ParseError(f"Magic exited {rc} (log {log})")
    d["report"] = str(report)
    return d


def klayout_drc(block: str, gds: Path, out: Path) -> dict:
    """The kit's KLayout deck (feol, beol, offgrid) on the GDS; parsed items per rule.  The report must declare
    every rule of the three groups (klayout_rule_groups): a report of fewer rules is no check, whatever it
    found.  A read error or warning in KLayout's messages fails."""
    deck = _kit_file("libs.tech", "klayout", "drc", "sky130A_mr.drc")
    if not Path(gds).is_file():
        raise FlowError(f"no GDS {gds}")
    out.mkdir(parents=True, exist_ok=True)
    rdb = out / "klayout.lyrdb"
    rdb.unlink(missing_ok=True)
    run_klayout(deck, {"input": Path(gds).resolve(), "top_cell": block, "report": rdb, "feol": 1, "beol": 1,
                       "offgrid": 1}, out, out / "klayout.log", f"KLayout DRC of {block}")
    return judge_lyrdb(rdb.read_text(errors="replace") if rdb.is_file() else None, block, deck.read_text(), rdb)


def run_klayout(script: Path, defs: dict, cwd: Path, log: Path, what: str) -> str:
    """KLayout in batch on a script (`klayout -b -r SCRIPT -rd key=value ...`); its messages.  A non-zero exit, or a
    read error or warning in its messages but the harmless ones (read_problems), is a ParseError."""
    args = [_tool("klayout"), "-b", "-r", str(script)]
    for k, v in defs.items():
        args += ["-rd", f"{k}={v}"]
    rc, text = _run(args, cwd, log, None, what)
    if rc != 0:
        raise ParseError(f"{what}: KLayout exited {rc} (log {log})")
    bad = read_problems(text, KLAYOUT_HARMLESS)
    if bad:
        raise ParseError(f"{what}: KLayout reported {len(bad)} error/warning line(s): {bad[0]} (log {log})")
    return text


def judge_lyrdb(text: str | None, block: str, deck_text: str, report: Path | str = "") -> dict:
    """A KLayout report read and held to the deck: the top cell checked is the block, and every rule of the
    groups the flow turns on is declared (ParseError otherwise)."""
    d = parse_lyrdb(text)
    if d["top_cell"] != block:
        raise ParseError(f"KLayout checked cell {d['top_cell']!r}, not {block}")
    missing = klayout_rules_missing(d["names"], klayout_rule_groups(deck_text))
    if missing:
        raise ParseError("the KLayout report lacks rules of the deck (a group switched off?): " +
                         "; ".join(f"{g.lower()}: {len(v)} of its rules, e.g. {v[0]}" for g, v in missing.items()))
    d["report"] = str(report)
    return d


def parse_gds_compare(text: str | None) -> dict:
    """Read what flow/gds_compare.py printed: {"layers": {"L/D": polygons in the XOR}, "texts": [lines],
    "shapes": n}.  ParseError when it did not finish or compared nothing."""
    if not text or not re.search(r"^CMP: done\s*$", text, re.M):
        raise ParseError("the GDS comparison did not finish")
    m = re.findall(r"^CMP: shapes (\d+)\s*$", text, re.M)
    if len(m) != 1:
        raise ParseError("the GDS comparison printed no shape count")
    layers = {k: int(n) for k, n in re.findall(r"^CMP: layer (\d+/\d+) (\d+)\s*$", text, re.M)}
    texts = re.findall(r"^CMP: text (.*?)\s*$", text, re.M)
    if int(m[0]) == 0:
        raise ParseError("the GDS comparison found no shape in the layout")
    return {"layers": layers, "texts": texts, "shapes": int(m[0])}


def views_verdict(d: dict) -> tuple[bool, str]:
    if not d["layers"] and not d["texts"]:
        return True, ""
    parts = [f"layer {k}: {n} polygons differ" for k, n in sorted(d["layers"].items())]
    parts += [f"label {x}" for x in d["texts"][:4]]
    return False, "the .mag and the GDS differ: " + "; ".join(parts)


def views_check(block: str, layout_dir: Path, out: Path) -> dict:
    """The .mag held to the GDS: Magic loads <block>.mag and its cells (any read error or warning fails) and
    writes them as GDS (flow/magic_views.tcl); KLayout compares that with <block>.gds (flow/gds_compare.py)."""
    need_layout(block, layout_dir, (".mag", ".gds"))
    out.mkdir(parents=True, exist_ok=True)
    from_mag = out / f"{block}_from_mag.gds"
    from_mag.unlink(missing_ok=True)
    run_magic(FLOW_DIR / "magic_views.tcl", {"FLOW_CELL": block, "FLOW_LAYOUT_DIR": str(Path(layout_dir).resolve()),
                                              "FLOW_OUT": str(from_mag)}, Path(layout_dir), out / "views_magic.log",
              f"the .mag of {block} read and written as GDS")
    if not from_mag.is_file():
        raise FlowError(f"Magic wrote no {from_mag}")
    text = run_klayout(FLOW_DIR / "gds_compare.py", {"a": from_mag, "b": (Path(layout_dir) / f"{block}.gds").resolve(),
                                                     "top": block}, out, out / "views_compare.log",
                       f"GDS comparison of {block}")
    return parse_gds_compare(text)


def drc(block: str, layout_dir: Path | None = None, out_dir: Path | None = None, record: bool = True,
        blocks_dir: Path | None = None) -> Result:
    """Both DRC decks on the block's GDS and the view check (.mag = GDS).  data = {"magic": {"total", "cells",
    "rules", "report"} or {"error"}, "klayout": {"total", "rules", "categories", "names", "report"} or {"error"},
    "views": {"layers", "texts", "shapes"} or {"error"}, "inputs": {path: sha256}}; ok only when all three ran
    and found nothing."""
    t0 = time.monotonic()
    lay = Path(layout_dir or _default_layout_dir(block)).resolve()
    out = Path(out_dir or BUILD / "drc" / block).resolve()
    out.mkdir(parents=True, exist_ok=True)
    res = Result("drc", block, False, "", {"layout_dir": str(lay)})
    try:
        res.data["inputs"] = digests(layout_inputs(block, lay, blocks_dir) + flow_files())
    except FlowError as e:
        res.data["inputs_error"] = str(e)
    for deck, fn in (("magic", lambda: magic_drc(block, lay, out)),
                     ("klayout", lambda: klayout_drc(block, lay / f"{block}.gds", out)),
                     ("views", lambda: views_check(block, lay, out))):
        td = time.monotonic()
        try:
            res.data[deck] = fn()
        except (FlowError, ParseError) as e:
            res.data[deck] = {"error": str(e)}
        res.data[deck]["seconds"] = round(time.monotonic() - td, 2)
    res.ok, res.reason = drc_verdict(res.data)
    res.seconds = time.monotonic() - t0
    if "inputs_error" in res.data:
        res.ok, res.reason = False, "; ".join(x for x in (res.reason, res.data["inputs_error"]) if x)
    lines = [f"DRC of {block} ({lay}): {'PASS' if res.ok else 'FAIL'}"]
    for deck in ("magic", "klayout", "views"):
        d = res.data[deck]
        if "error" in d:
            lines.append(f"  {deck}: not run/unreadable: {d['error']}")
        elif deck == "views":
            lines.append(f"  views: .mag and GDS {'equal' if d['ok'] else 'differ'} ({d['shapes']} polygons compared)")
        else:
            lines.append(f"  {deck}: {d['total']} errors")
            lines += [f"    {n:6d}  {r}" for r, n in sorted(d["rules"].items())]
    (out / "summary").write_text("\n".join(lines) + "\n")
    (out / "summary.json").write_text(json.dumps(res.to_dict(), indent=1))
    return _save(res) if record else res


# --------------------------------------------------------------------------------------------- extraction

def extract(block: str, layout_dir: Path, out_spice: Path, mode: str, ext_dir: Path) -> Path:
    """Magic extraction of <block>.gds in its own process (flow/magic_extract.tcl: a fresh Magic reads the GDS,
    no .mag); mode lvs | c | rc."""
    need_layout(block, layout_dir, (".gds",))
    out_spice = Path(out_spice).resolve()
    out_spice.parent.mkdir(parents=True, exist_ok=True)
    out_spice.unlink(missing_ok=True)
    ext_dir = Path(ext_dir).resolve()
    if ext_dir.is_dir():
        shutil.rmtree(ext_dir)
    ext_dir.mkdir(parents=True)
    run_magic(FLOW_DIR / "magic_extract.tcl",
              {"FLOW_CELL": block, "FLOW_GDS": str((Path(layout_dir) / f"{block}.gds").resolve()),
               "FLOW_EXT_DIR": str(ext_dir), "FLOW_OUT": str(out_spice), "FLOW_MODE": mode},
              ext_dir, out_spice.with_suffix(".log"), f"Magic extraction ({mode}) of {block}")
    if not out_spice.is_file() or not re.search(r"^\.subckt\s", out_spice.read_text(errors="replace"), re.M | re.I):
        raise FlowError(f"Magic wrote no netlist {out_spice} ({mode})")
    return out_spice


def subckt_ports(text: str, name: str) -> list[str]:
    """Port list of `.subckt name` (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\b([^\n]*)$", joined, re.M | re.I)
    if not m:
        raise FlowError(f".subckt {name} not found")
    return [t for t in m.group(1).split() if "=" not in t]


def symbol_pins(block: str, blocks_dir: Path | None = None) -> list[str]:
    """Pin order of <blocks>/<block>/<block>.sym: the order xschem writes the cell's `.subckt` line and every
    instance of it in."""
    sym = Path(blocks_dir or netlist_mod.BLOCKS_DIR) / block / f"{block}.sym"
    if not sym.is_file():
        raise FlowError(f"no symbol {sym}")
    pins = re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+?)[\s}]", sym.read_text(), re.M)
    if not pins:
        raise FlowError(f"{sym} declares no pin")
    return pins


def _names_port(node: str, port: str) -> bool:
    """A bench's node names the port it is tied to: the port's name, or the name with a suffix after `_`
    (vdd_su, pg_s), any case; the ground node 0 names the ground pin."""
    n, p = node.lower(), port.lower()
    return n == p or n.startswith(p + "_") or (node == "0" and port in GROUND_PINS)


def positional_instances(block: str, blocks_dir: Path | None = None) -> list[tuple[str, str, list[str]]]:
    """Every instance of `block` written by position in the benches (<blocks>/*/tb_*.spice): (file, instance
    name, nodes)."""
    bd = Path(blocks_dir or netlist_mod.BLOCKS_DIR)
    out = []
    for f in sorted(bd.glob("*/tb_*.spice")):
        joined = re.sub(r"\n\+", " ", f.read_text(errors="replace"))
        for line in joined.splitlines():
            t = line.split()
            if not t or t[0][0] not in "Xx":
                continue
            nodes = [x for x in t[1:] if "=" not in x]
            if nodes and nodes[-1].lower() == block.lower():
                out.append((str(f), t[0], nodes[:-1]))
    return out


def port_order(block: str, netlist_text: str, blocks_dir: Path | None = None,
               extracted_text: str | None = None) -> list[str]:
    """Where the cell's port order disagrees (empty when it agrees everywhere): the symbol's pin order is the
    interface; the schematic netlist's `.subckt` line, the extracted view's `.subckt` line (when given) and every
    positional instance in the benches must follow it, each instance naming its nodes after the ports
    (_names_port).  netgen matches the top cell's pins by name, so two ports swapped in a `.subckt` line pass
    its comparison while every positional instance is then mis-wired."""
    pins = symbol_pins(block, blocks_dir)
    out = []
    for what, text in (("the schematic netlist", netlist_text), ("the extracted view", extracted_text)):
        if text is None:
            continue
        try:
            ports = subckt_ports(text, block)
        except FlowError as e:
            out.append(f"{what}: {e}")
            continue
        if ports != pins:
            out.append(f"{what}'s .subckt line {' '.join(ports)} against the symbol's pins {' '.join(pins)}")
    for f, inst, nodes in positional_instances(block, blocks_dir):
        where = f"{Path(f).name} {inst}"
        if len(nodes) != len(pins):
            out.append(f"{where}: {len(nodes)} nodes for {len(pins)} pins")
            continue
        wrong = [f"{n} on {p}" for n, p in zip(nodes, pins) if not _names_port(n, p)]
        if wrong:
            out.append(f"{where}: " + ", ".join(wrong))
    return out


# --------------------------------------------------------------------------------------------- LVS

def lvs(block: str, layout_dir: Path | None = None, schematic: Path | None = None, out_dir: Path | None = None,
        blocks_dir: Path | None = None, record: bool = True) -> Result:
    """Extract the layout (Magic, ext2spice lvs) and compare it with the schematic's LVS netlist (netgen,
    the kit's setup).  data = {"verdict": parse_netgen(...), "report", "layout_netlist", "schematic_netlist"}."""
    t0 = time.monotonic()
    lay = Path(layout_dir or _default_layout_dir(block)).resolve()
    out = Path(out_dir or BUILD / "lvs" / block).resolve()
    out.mkdir(parents=True, exist_ok=True)
    res = Result("lvs", block, False, "", {"layout_dir": str(lay)})
    report = out / "report.txt"
    report.unlink(missing_ok=True)
    try:
        sch = Path(schematic) if schematic else netlist_mod.block_netlist(block, lvs=True, blocks_dir=blocks_dir)
        sch_text = Path(sch).read_text(errors="replace")
        order = port_order(block, sch_text, blocks_dir)
        lay_sp = extract(block, lay, out / f"{block}_layout.spice", "lvs", out / "ext")
        setup = _kit_file("libs.tech", "netgen", "sky130A_setup.tcl")
        exe = _tool("netgen")
        rc, text = _run([exe, "-batch", "lvs", f"{lay_sp} {block}", f"{Path(sch).resolve()} {block}", str(setup),
                         str(report)], out, out / "netgen.log", None, f"netgen LVS of {block}")
        v = parse_netgen(report.read_text(errors="replace") if report.is_file() else None, text, top=block)
        res.data.update({"verdict": v, "port_order": order, "report": str(report), "layout_netlist": str(lay_sp),
                         "schematic_netlist": str(sch),
                         "inputs": digests([lay / f"{block}.gds", sch, lay_sp] + schematic_inputs(block, blocks_dir) +
                                           [Path(f) for f in sorted({f for f, _, _ in positional_instances(block, blocks_dir)})]
                                           + flow_files())})
        res.ok = v["ok"] and not order
        res.reason = "; ".join(x for x in (("port order: " + "; ".join(order)) if order else "", v["reason"]) if x)
    except (FlowError, netlist_mod.NetlistError) as e:
        res.reason = str(e)
    res.seconds = time.monotonic() - t0
    return _save(res) if record else res


# --------------------------------------------------------------------------------------------- PEX

def wrap_extracted(text: str, block: str, ports: list[str], inner: str) -> str:
    """The extracted netlist as `.subckt <block> <ports...>` (the schematic's order) around the extracted
    top cell renamed `inner`, instantiated by pin name; Magic's substrate node is tied to the block's
    ground pin.  ` **FLOATING` line endings (which ngspice rejects) are stripped."""
    text = re.sub(r"[ \t]+\*\*FLOATING[ \t]*$", "", text, flags=re.M)
    tops = [n for n in (block, f"{block}_flat") if re.search(rf"^\.subckt\s+{re.escape(n)}\b", text, re.M | re.I)]
    if not tops:
        raise FlowError(f"extracted netlist has no .subckt {block} or {block}_flat")
    top = tops[-1]
    if not re.search(rf"^\.subckt\s+{re.escape(top)}\b.*?^\.ends\b", text, re.M | re.S | re.I):
        raise FlowError(f"extracted netlist: .subckt {top} has no .ends (cut off?)")
    ext_ports = subckt_ports(text, top)
    ground = next((p for p in GROUND_PINS if p in ports), None)
    conns = []
    for p in ext_ports:
        if p in ports:
            conns.append(p)
        elif p in SUBSTRATE_NODES:
            if ground is None:
                raise FlowError(f"{block}: substrate node {p} but no ground pin ({'/'.join(GROUND_PINS)}) in {ports}")
            conns.append(ground)
        else:
            raise FlowError(f"{block}: extracted port {p} is not a pin of the schematic {ports}")
    missing = [p for p in ports if p not in ext_ports]
    if missing:
        raise FlowError(f"{block}: schematic pins {missing} are not ports of the extracted cell {ext_ports}")
    body = re.sub(rf"^(\.subckt\s+){re.escape(top)}\b", rf"\g<1>{inner}", text, flags=re.M | re.I)
    body = re.sub(rf"^(\.ends\s+){re.escape(top)}\b", rf"\g<1>{inner}", body, flags=re.M | re.I)
    wrapper = [f"* {block}: extracted by dovetail.flow; ports in the schematic's order", f".subckt {block} {' '.join(ports)}",
               f"Xext {' '.join(conns)} {inner}", f".ends {block}"]
    return body.rstrip() + "\n\n" + "\n".join(wrapper) + "\n"


def device_census(text: str) -> dict:
    """Element counts of an extracted netlist: {"devices": {model: n}, "resistors": n, "capacitors": n,
    "other": [lines]}.  Raises FlowError for a device that is not a kit subcircuit, or a MOS without w/l."""
    joined = re.sub(r"\n\+", " ", text)
    subckts = {m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", joined, re.M | re.I)}
    dev: dict[str, int] = {}
    nr = nc = 0
    for line in joined.splitlines():
        t = line.split()
        if not t or t[0][0] in "*.+":
            continue
        k = t[0][0].upper()
        if k in "RC" and len(t) < 4 or k == "X" and len([x for x in t[1:] if "=" not in x]) < 2:
            raise FlowError(f"extracted element line cut short: {line.strip()}")
        if k == "R":
            nr += 1
        elif k == "C":
            nc += 1
        elif k == "X":
            model = [x for x in t[1:] if "=" not in x][-1]
            if model.lower() in subckts:
                continue
            if not model.startswith(KIT_PREFIX):
                raise FlowError(f"extracted device is not a kit subcircuit: {line.strip()}")
            if re.search(r"[np]fet", model) and not (re.search(r"\bw=", line) and re.search(r"\bl=", line)):
                raise FlowError(f"extracted MOS without w/l: {line.strip()}")
            dev[model] = dev.get(model, 0) + 1
        else:
            raise FlowError(f"extracted element of unexpected kind: {line.strip()}")
    if not dev:
        raise FlowError("the extracted netlist holds no device")
    return {"devices": dev, "resistors": nr, "capacitors": nc}


def _terminal_kind(model: str, i: int) -> str:
    """A device terminal's role for comparing connectivity: a MOS's source and drain are interchangeable
    (extraction may swap them), so are a resistor strip's two ends."""
    if re.search(r"[np]fet", model):
        return ("sd", "g", "sd", "b")[i] if i < 4 else str(i)
    if "__res_" in model:
        return "r" if i < 2 else str(i)
    return str(i)


def topology(text: str, top: str) -> tuple:
    """Connectivity of an extracted netlist's top cell seen from its devices: every net (nodes joined by
    R elements collapse into one net) as the sorted tuple of the (model, terminal role) it touches; nets that
    hold a port are keyed by the port.  Two extractions of the same layout, one with R and one without,
    have equal topologies unless the resistor network left a device detached from its net."""
    joined = re.sub(r"\n\+", " ", text)
    ports = subckt_ports(joined, top)
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\b.*?^\.ends\b", joined, re.M | re.S | re.I)
    if m is None:
        raise FlowError(f"extracted netlist: .subckt {top} has no .ends (cut off?)")
    body = m.group(0)
    parent: dict[str, str] = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    def union(a, b):
        ra, rb = find(a), find(b)
        if ra != rb:
            parent[ra] = rb

    pins = []
    for line in body.splitlines():
        t = line.split()
        if not t or t[0][0] in "*.+":
            continue
        if t[0][0] in "Rr" and len(t) < 4 or t[0][0] in "Xx" and len([x for x in t[1:] if "=" not in x]) < 2:
            raise FlowError(f"extracted element line cut short: {line.strip()}")
        if t[0][0] in "Rr":
            union(t[1], t[2])
        elif t[0][0] in "Xx":
            nodes = [x for x in t[1:] if "=" not in x]
            model = nodes.pop()
            pins += [(n, (model, _terminal_kind(model, i))) for i, n in enumerate(nodes)]
    nets: dict[str, list] = {}
    for n, role in pins:
        nets.setdefault(find(n), []).append(role)
    keyed, anon = {}, []
    port_root = {}
    for p in ports:
        port_root.setdefault(find(p), []).append(p)
    for root, roles in nets.items():
        sig = tuple(sorted(roles))
        if root in port_root:
            keyed["/".join(sorted(port_root[root]))] = sig
        else:
            anon.append(sig)
    return tuple(sorted(keyed.items())), tuple(sorted(anon))


def ngspice_check(netlists: dict[str, Path], block: str, ports: list[str], run_dir: Path) -> dict:
    """ngspice `op` of each extracted netlist of the block ({tag: path}), all in one ngspice run (one load of
    the kit's combined library, tt), each powered at CHECK_VDD by its own source: the supply pin at
    CHECK_VDD, the ground pin at 0, every other pin to ground through 1 Gohm.  Every netlist defines
    `.subckt <block>`; each is loaded under its own name (wrapper renamed `<block>__check_<tag>`, copy in run_dir).
    Returns {tag: {"supply_current": A}}."""
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(_kit_file("libs.tech", "ngspice", "spinit"), run_dir / ".spiceinit")
    lib = _kit_file("libs.tech", "combined", "sky130.lib.spice")
    ground = next((p for p in GROUND_PINS if p in ports), None)
    supply = next((p for p in SUPPLY_PINS if p in ports), None)
    if ground is None or supply is None:
        raise FlowError(f"{block}: no supply/ground pin among {ports}")
    lines = [f"* load check of the extracted {block}", f".lib {lib} tt"]
    ctl = [".control", "op"]
    for tag, path in netlists.items():
        try:
            text = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as e:
            raise FlowError(f"{block}: extracted netlist {path} unreadable: {e}") from None
        text = re.sub(rf"^(\.subckt\s+){re.escape(block)}(\s)", rf"\g<1>{block}__check_{tag}\g<2>", text, flags=re.M | re.I)
        text = re.sub(rf"^(\.ends\s+){re.escape(block)}\s*$", rf"\g<1>{block}__check_{tag}", text, flags=re.M | re.I)
        copy = run_dir / f"{block}__check_{tag}.spice"
        copy.write_text(text)
        nodes = {p: ("0" if p == ground else f"{tag}_{p.lower()}") for p in ports}
        lines += [f".include {copy.name}", f"Vsup_{tag} {nodes[supply]} 0 {CHECK_VDD}",
                  f"Xdut_{tag} {' '.join(nodes[p] for p in ports)} {block}__check_{tag}"]
        lines += [f"Rpin_{tag}_{p} {nodes[p]} 0 1G" for p in ports if p not in (ground, supply)]
        ctl += [f"print i(Vsup_{tag})"]
    lines += ctl + ["echo FLOW_OP_DONE", ".endc", ".end"]
    deck = run_dir / "check.cir"
    deck.write_text("\n".join(lines) + "\n")
    rc, text = _run([_tool("ngspice"), "-b", deck.name], run_dir, run_dir / "check.log", None, "ngspice load check")
    bad = [l for l in text.splitlines() if re.search(r"(?i)\berror\b|unknown subckt|could not find|not found|"
                                                    r"singular|timestep too small|no convergence", l)]
    out = {}
    for tag in netlists:
        m = re.search(rf"^i\(vsup_{re.escape(tag.lower())}\)[ \t]*=[ \t]*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)[ \t]*$",
                      text, re.M | re.I)
        if m and math.isfinite(float(m.group(1))):
            out[tag] = {"supply_current": -float(m.group(1))}
    if rc != 0 or bad or len(out) != len(netlists) or "FLOW_OP_DONE" not in text:
        raise FlowError(f"ngspice could not load/solve the extracted {block} (exit {rc}): "
                        f"{(bad or ['no operating point printed'])[0].strip()} (log {run_dir / 'check.log'})")
    return out


def pex(block: str, layout_dir: Path | None = None, out_dir: Path | None = None, schematic: Path | None = None,
        blocks_dir: Path | None = None, record: bool = True) -> Result:
    """C-only and R+C extraction, wrapped to the schematic's ports; <block>.spice is the R+C netlist.
    data = {"rc", "c", "ports", "rc_census", "c_census", "check"}."""
    t0 = time.monotonic()
    lay = Path(layout_dir or _default_layout_dir(block)).resolve()
    out = Path(out_dir or BUILD / "extract" / block).resolve()
    out.mkdir(parents=True, exist_ok=True)
    final_rc, final_c = out / f"{block}.spice", out / f"{block}_c.spice"
    for p in (final_rc, final_c):
        p.unlink(missing_ok=True)
    res = Result("pex", block, False, "", {"layout_dir": str(lay)})
    try:
        sch = Path(schematic) if schematic else netlist_mod.block_netlist(block, lvs=True, blocks_dir=blocks_dir)
        ports = subckt_ports(Path(sch).read_text(errors="replace"), block)
        raw = out / "raw"
        c_raw = extract(block, lay, raw / f"{block}_c_raw.spice", "c", raw / "ext_c")
        rc_raw = extract(block, lay, raw / f"{block}_rc_raw.spice", "rc", raw / "ext_rc")
        c_text = wrap_extracted(c_raw.read_text(errors="replace"), block, ports, f"{block}__c")
        rc_text = wrap_extracted(rc_raw.read_text(errors="replace"), block, ports, f"{block}__rc")
        c_census, rc_census = device_census(c_text), device_census(rc_text)
        if c_census["devices"] != rc_census["devices"]:
            raise FlowError(f"C-only and R+C extraction disagree on devices: {c_census['devices']} vs "
                            f"{rc_census['devices']}")
        if topology(c_text, f"{block}__c") != topology(rc_text, f"{block}__rc"):
            raise FlowError("the R+C netlist's connectivity differs from the C-only one (a device detached "
                            "from its net by the resistor network?)")
        tmp_rc, tmp_c = out / f".{block}.spice.tmp", out / f".{block}_c.spice.tmp"
        tmp_rc.write_text(rc_text)
        tmp_c.write_text(c_text)
        order = port_order(block, Path(sch).read_text(errors="replace"), blocks_dir, extracted_text=rc_text) + \
            port_order(block, Path(sch).read_text(errors="replace"), blocks_dir, extracted_text=c_text)
        if order:
            raise FlowError("port order: " + "; ".join(dict.fromkeys(order)))
        checks = ngspice_check({"rc": tmp_rc, "c": tmp_c}, block, ports, out / "check")
        check, check_c = checks["rc"], checks["c"]
        tmp_c.replace(final_c)
        tmp_rc.replace(final_rc)
        inputs = digests([lay / f"{block}.gds", sch, final_rc, final_c] + flow_files())
        res.data.update({"rc": str(final_rc), "c": str(final_c), "ports": ports, "rc_census": rc_census,
                         "c_census": c_census, "check": check, "check_c": check_c, "inputs": inputs})
        res.ok = True
    except (FlowError, netlist_mod.NetlistError) as e:
        res.reason = str(e)
    res.seconds = time.monotonic() - t0
    return _save(res) if record else res


# --------------------------------------------------------------------------------------------- faults

def read_marks(path: Path) -> list[dict]:
    """Lines `KIND NAME LAYER x1 y1 x2 y2` (microns, top cell; `#` starts a comment) as dicts."""
    out = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        t = line.split()
        if len(t) != 7:
            raise ParseError(f"{path}:{n}: expected KIND NAME LAYER x1 y1 x2 y2, got {line!r}")
        try:
            box = [float(v) for v in t[3:]]
        except ValueError:
            raise ParseError(f"{path}:{n}: coordinates not numbers: {line!r}")
        out.append({"kind": t[0], "name": t[1], "layer": t[2], "box": box})
    return out


def mark(marks: list[dict], kind: str, name: str) -> dict:
    got = [m for m in marks if m["kind"] == kind and m["name"] == name]
    if len(got) != 1:
        raise ParseError(f"marks: expected one `{kind} {name}` line, found {len(got)}")
    return got[0]


def magic_layer(layer: str) -> str:
    if layer not in MAGIC_LAYERS:
        raise ParseError(f"unknown layer {layer!r} (known: {', '.join(sorted(MAGIC_LAYERS))})")
    return MAGIC_LAYERS[layer]


def copy_layout(src: Path, dst: Path) -> Path:
    """A copy of a layout folder (its .mag, .gds, .marks) to plant faults in."""
    dst = Path(dst)
    if dst.exists():
        shutil.rmtree(dst)
    shutil.copytree(src, dst, ignore=shutil.ignore_patterns("*.ext", "*.log"))
    return dst


def plant(block: str, layout_dir: Path, ops: list[tuple]) -> dict:
    """Apply fault operations to the layout in `layout_dir` (a copy!) with flow/magic_fault.tcl and save the
    top cell (and new cells of ours), then write <block>.gds again.  ops: ("erase"|"paint", layer, x1, y1,
    x2, y2), ("relabel", name, layer, x1, y1, x2, y2), ("pair", layer, gap, w, h, margin): two w x h
    rectangles gap apart, margin to the right of the cell's bounding box, ("scale", inst, key, factor, grid):
    the generated device `inst` re-made with parameter key x factor (rounded away from the old value to
    grid).  Returns {"scaled": [(inst, key, old, new)], "pairs": [[x1, y1, x2, y2, x3, y3, x4, y4]], "log"}."""
    lay = Path(layout_dir).resolve()
    if lay == _default_layout_dir(block).resolve() or ROOT / "blocks" in lay.parents:
        raise FlowError(f"plant() edits copies only, not {lay}")
    tcl_ops = []
    for op in ops:
        k = op[0]
        if k in ("erase", "paint"):
            tcl_ops.append(f"{{{k} {magic_layer(op[1])} {' '.join(f'{v:.4f}' for v in op[2:6])}}}")
        elif k == "relabel":
            tcl_ops.append(f"{{relabel {op[1]} {magic_layer(op[2])} {' '.join(f'{v:.4f}' for v in op[3:7])}}}")
        elif k == "pair":
            tcl_ops.append(f"{{pair {magic_layer(op[1])} {' '.join(f'{v:.4f}' for v in op[2:6])}}}")
        elif k == "scale":
            tcl_ops.append(f"{{scale {op[1]} {op[2]} {op[3]!r} {op[4]!r}}}")
        else:
            raise FlowError(f"unknown fault operation {k}")
    gds = lay / f"{block}.gds"
    gds.unlink(missing_ok=True)
    log = lay / "fault.log"
    text = run_magic(FLOW_DIR / "magic_fault.tcl",
                     {"FLOW_CELL": block, "FLOW_LAYOUT_DIR": str(lay), "FLOW_OPS": " ".join(tcl_ops),
                      "FLOW_PDK": str(kit_root().parent)}, lay, log, f"fault planting in {block}")
    if not gds.is_file():
        raise FlowError(f"fault planting wrote no {gds}")
    scaled = [(i, k, float(a), float(b)) for i, k, a, b in
              re.findall(r"^FLOW: scaled (\S+) (\S+) (\S+) (\S+)\s*$", text, re.M)]
    pairs = [[float(v) for v in m.split()] for m in re.findall(r"^FLOW: pair ((?:\S+ ){7}\S+)\s*$", text, re.M)]
    return {"scaled": scaled, "pairs": pairs, "log": str(log)}


# --------------------------------------------------------------------------------------------- sign-off

def characterize(block: str) -> Result:
    """`python -m dovetail.characterize --block <block> --ci --view extracted --no-signoff`: the extracted benches
    (CI's short form: tt and the two extreme corners) on the extraction just made; the schematic view is
    characterised by `make characterize`/`make spec`.  Its report stays under build/reports/ (a short run is never
    published: dovetail.characterize.publishable)."""
    t0 = time.monotonic()
    out = BUILD / "flow" / block
    out.mkdir(parents=True, exist_ok=True)
    env = {"PYTHONPATH": str(ROOT) + (os.pathsep + os.environ["PYTHONPATH"] if os.environ.get("PYTHONPATH") else "")}
    try:
        rc, text = _run([sys.executable, "-m", "dovetail.characterize", "--block", block, "--ci", "--view",
                         "extracted", "--no-signoff"], ROOT,
                        out / "characterize.log", env, f"characterisation of {block}", CHARACTERIZE_GUARD)
        errs = [l for l in text.splitlines() if l.startswith("ERROR ")]
        ok = rc == 0
        reason = "" if ok else (errs[0] if errs else f"characterize exited {rc}")
    except FlowError as e:
        ok, reason = False, str(e)
    return Result("characterize", block, ok, reason, {"log": str(out / "characterize.log")}, time.monotonic() - t0)


def signoff(block: str, blocks_dir: Path | None = None, echo=print) -> Result:
    """layout, drc, lvs, pex, then the extracted benches (characterize --view extracted).  DRC and LVS both run
    even when one fails; PEX needs a clean LVS, and characterisation a written extracted view.  Step times
    go to build/flow/<block>/times.json."""
    t0 = time.monotonic()
    steps: list[Result] = []

    def step(r: Result) -> Result:
        steps.append(r)
        echo(r.line())
        return r

    lay = step(layout(block, blocks_dir=blocks_dir))
    _save(lay)
    if lay.ok:
        step(drc(block, blocks_dir=blocks_dir))
        lv = step(lvs(block, blocks_dir=blocks_dir))
        if lv.ok:
            px = step(pex(block, blocks_dir=blocks_dir))
            if px.ok:
                step(characterize(block))
    times = {r.step: round(r.seconds, 2) for r in steps}
    times["total"] = round(time.monotonic() - t0, 2)
    out = BUILD / "flow" / block
    out.mkdir(parents=True, exist_ok=True)
    (out / "times.json").write_text(json.dumps(times, indent=1))
    failed = [r for r in steps if not r.ok]
    done = [r.step for r in steps]
    skipped = [s for s in ("layout", "drc", "lvs", "pex", "characterize") if s not in done]
    reason = "; ".join(f"{r.step}: {r.reason}" for r in failed)
    if skipped and failed:
        reason += f" (not run: {', '.join(skipped)})"
    res = Result("signoff", block, not failed and not skipped, reason,
                 {"steps": {r.step: {"ok": r.ok, "reason": r.reason, "seconds": round(r.seconds, 2)} for r in steps},
                  "times": times}, time.monotonic() - t0)
    res.results = {r.step: r for r in steps}       # each step's own Result (not saved in signoff.json)
    return _save(res)


# --------------------------------------------------------------------------------------------- CLI

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dovetail.flow", description="sign-off flow of one block")
    ap.add_argument("step", choices=STEPS)
    ap.add_argument("--block", required=True, choices=BLOCKS)
    a = ap.parse_args(argv)
    try:
        if a.step == "layout":
            r = _save(layout(a.block))
        elif a.step == "drc":
            r = drc(a.block)
        elif a.step == "lvs":
            r = lvs(a.block)
        elif a.step == "pex":
            r = pex(a.block)
        else:
            r = signoff(a.block)
    except FlowError as e:          # e.g. the kit written to: stop loudly
        print(f"{a.step} {a.block}: FAIL: {e}", file=sys.stderr)
        return 1
    if a.step == "drc":
        print(Path(BUILD / "drc" / a.block / "summary").read_text(), end="")
    if a.step == "signoff":
        print("times (s): " + json.dumps(r.data["times"]))
    print(r.line(), file=sys.stdout if r.ok else sys.stderr)
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
