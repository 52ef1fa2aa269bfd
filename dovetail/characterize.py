"""`make characterize`: characterise every view of every block that exists, print the spec table, write the
block reports and the datasheet.

A block plugs in with blocks/<block>/characterize.py defining
    measure(mode: dict) -> dict[row_id, {"value": float, "bench": str, "corner": str, "vdd": float,
                                         "temp": float, "seed": int | None, ...}]
(and measure_extracted(mode) where the block has a layout) where mode = {"mc": samples, "full": bool, "ci": bool}.
Its figures are written to build/measured/<block>.json (<block>.extracted.json; only after the block's run
finished) and checked against spec/spec.toml.  A block with no characterisation yet leaves its rows "NO
MEASUREMENT": the table says so, nothing is invented.

Views: a block with a layout script is signed off first (dovetail.flow: layout, DRC, LVS, PEX), or its verdicts
are reused when every one of them stands and the files they judged are unchanged (dovetail.flow.stale_inputs), so
that its extracted view is characterised beside the schematic one; one line says which views ran.

Reports: every run writes each block's report (report.md, and report.json: the figures of every view with the run
that made them: command, commit, date, mode) and its plots into a staging folder, build/reports/blocks/<block>/
(or $DOVETAIL_REPORTS/blocks/<block>/, which the tests set).  Only a complete run is published to blocks/<block>/:
the full mode, not the short CI form, every view the block has, and no error of the block's run.  A cheaper run
(`make spec FAST=1`, `make signoff`'s extracted benches, a run whose sign-off failed) never replaces a committed
report, so no section of it is dropped; the console names the folder it went to.  The datasheet
(dovetail.datasheet) is built from the published reports.
"""
from __future__ import annotations

import argparse
import datetime
import importlib.util
import json
import math
import os
import shutil
import subprocess
import sys
import time
import traceback
from pathlib import Path

from . import BLOCKS, BUILD, ROOT, spec
from .blockbench import extracted_file

DATASHEET = ROOT / "reports" / "datasheet.md"
GIT_HANG_GUARD = 60         # s: a hang guard for one git command (each takes milliseconds), not a limit on a run


def staging_dir(block: str) -> Path:
    """Where a run writes a block's report and plots: <DOVETAIL_REPORTS>/blocks/<block>/ when that is set (the
    tests set it to build/reports), else build/reports/blocks/<block>/."""
    alt = os.environ.get("DOVETAIL_REPORTS")
    return (Path(alt) if alt else BUILD / "reports") / "blocks" / block


def report_dir(block: str) -> Path:
    """The folder a block's characterisation writes its report and plots into: the staging folder (published to
    blocks/<block>/ only by a complete run, see publish())."""
    d = staging_dir(block)
    d.mkdir(parents=True, exist_ok=True)
    return d


def published_dir(block: str) -> Path:
    return ROOT / "blocks" / block


def has_layout(block: str) -> bool:
    return (ROOT / "blocks" / block / f"{block}.tcl").is_file()


def existing_views(block: str, mod=None) -> tuple[str, ...]:
    """The views a block has: its schematic, and its extracted view where it has a layout script and an extracted
    bench (measure_extracted)."""
    mod = mod if mod is not None else _load_block(block)
    if mod is None:
        return ()
    return ("schematic",) + (("extracted",) if has_layout(block) and hasattr(mod, "measure_extracted") else ())


def git_commit(root: Path = ROOT) -> str:
    """The commit a run was made at: the short hash, with "+changes" when tracked files differ from it; "unknown"
    outside a git checkout (said, never guessed)."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root, capture_output=True, text=True,
                              timeout=GIT_HANG_GUARD)
        if head.returncode != 0:
            return "unknown"
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, timeout=GIT_HANG_GUARD)
        return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"


def run_record(argv, mode: dict, views: dict, seconds: float, commit: str | None = None) -> dict:
    """The run a report's figures come from: the command, the commit (read when the run started: the reports it
    publishes change tracked files), the date, the mode and the views run."""
    return {"command": "python -m dovetail.characterize" + ("" if not argv else " " + " ".join(argv)),
            "commit": commit or git_commit(), "date": datetime.datetime.now().strftime("%Y-%m-%d %H:%M"),
            "mode": mode, "views": views, "seconds": round(seconds)}


def _load_block(block: str):
    f = ROOT / "blocks" / block / "characterize.py"
    if not f.exists():
        return None
    s = importlib.util.spec_from_file_location(f"blocks_{block}_characterize", f)
    mod = importlib.util.module_from_spec(s)
    s.loader.exec_module(mod)
    return mod


def extracted_netlist(block: str) -> Path:
    """The extracted view the layout flow writes (`make pex BLOCK=b`) that the block's extracted benches simulate."""
    return BUILD / "extract" / block / extracted_file(block)


def _typ(e, unit: str) -> str:
    """A row's figure at tt, 1.2 V, 27 C, where the block's characterisation gives one ("typ" of its entry)."""
    return "-" if not isinstance(e, dict) or not isinstance(e.get("typ"), (int, float)) else \
        f"{e['typ']:.4g} {unit}".strip()


def _cell(v) -> tuple[str, str, str, str]:
    """(measured, worst at, margin, result) of one verdict for the report's table."""
    r = v.row
    where = ", ".join(f"{k}={x}" for k, x in v.where.items() if x is not None and k not in ("bench", "view"))
    val = "-" if v.value is None else f"{v.value:.4g} {r.unit}".strip()
    mar = "-" if v.margin is None else f"{v.margin:+.3g}"
    res = v.status + (f": {v.note[:160]}" if v.note else "")
    return val, where, mar, res


def report_data(block: str, run: dict, extracted_note: str | None = None) -> dict:
    """A block's report as data: the run, the figures of each view measured in build/measured/ (the extracted one
    only where it was measured on the extracted netlist now in build/, fresh_extracted) and the note on the
    extracted view."""
    views = {"schematic": spec.load_measured(block)}
    if extracted_note is not None and fresh_extracted(block):
        views["extracted"] = spec.load_measured(block, view="extracted")
    out = {"block": block, "run": run, "views": views,
           **({"extracted_note": extracted_note} if "extracted" in views else {})}
    if "extracted" in views:        # the drawn layout's box, from the GDS that was signed off
        from .area import AreaError, layout_bbox
        try:
            box = layout_bbox(block)
        except AreaError as e:
            box, out["layout_error"] = None, str(e)
        if box is not None:
            out["layout"] = {"w_um": round(box[0], 4), "h_um": round(box[1], 4), "source": box[2]}
    return out


def _fmt_info(v) -> str:
    """An information entry's figure; one that is not a number reads "no figure" (its text says why)."""
    try:
        x = float(v)
    except (TypeError, ValueError):
        return str(v)
    return f"{x:.4g}" if math.isfinite(x) else "no figure"


def _info_at(e: dict) -> str:
    return ", ".join(f"{x}={e[x]}" for x in ("corner", "vdd", "temp") if e.get(x) is not None)


def _info_figure(e: dict | None) -> tuple[str, str]:
    """(figure, where) of an information entry for the side-by-side table: "ERROR: why" for an entry without a
    figure; an entry with a lowest value beside its highest ("low", "low_at") reads as a range."""
    if not isinstance(e, dict):
        return "-", "-"
    if "error" in e:
        return "ERROR: " + str(e["error"])[:200].replace("|", "/"), _info_at(e) or "-"
    unit = e.get("unit", "")
    fig, at = _fmt_info(e.get("value")), _info_at(e)
    if isinstance(e.get("low"), (int, float)):
        low_at = e.get("low_at") or {}
        fig = f"{_fmt_info(e['low'])} .. {fig}"
        at = f"low {_info_at(low_at)}; high {at}" if low_at else at
    n = f" ({e['points']} points)" if e.get("points") else ""
    return f"{fig} {unit}".strip(), (at or "-") + n


def info_side_by_side(info: dict, xinfo: dict) -> list[str]:
    """The information entries the extracted view gives, beside the schematic view's (the schematic column: the
    schematic view's entry, or, where the extracted entry carries one, its "schematic" figure measured beside it in
    the same run), then the per-point tables the extracted entries carry."""
    lines = ["Information, schematic and extracted side by side (not a row of this block):", "",
             "| entry | schematic | at | extracted | at |", "|---|---|---|---|---|"]
    for k, x in xinfo.items():
        sfig, sat = _info_figure(info.get(k) or (x.get("schematic") and {**x, **x["schematic"]}
                                                 if isinstance(x, dict) and "error" not in x else None))
        xfig, xat = _info_figure(x)
        what = (x.get("what") or (info.get(k) or {}).get("what") or k).replace("|", "/")
        lines.append(f"| {what} | {sfig} | {sat} | {xfig} | {xat} |".replace("\n", " "))
    for k, x in xinfo.items():
        if isinstance(x, dict) and x.get("table"):
            cols = list(x["table"][0])
            lines += ["", f"{k}, per point:", "", "| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
            lines += ["| " + " | ".join(f"{r[c]:.4g}" if isinstance(r[c], float) else str(r[c]) for c in cols) + " |"
                      for r in x["table"]]
    return lines + [""]


def render_report(data: dict, rows: list | None = None) -> str:
    """report.md from a report's data (report_data): the block's rows with measured figure, worst point, limit and
    margin, the extracted figures beside the schematic ones where there are any, then the information entries (those
    the extracted view gives in a table beside the schematic ones, info_side_by_side).  A
    pure function of the data and the specification: the committed report.md is this of the committed report.json."""
    block, run = data["block"], data["run"]
    if rows is None:
        _, rows = spec.load()
    sch = data["views"].get("schematic", {})
    verdicts = spec.check(block, sch, rows)
    ext = spec.check(block, data["views"]["extracted"], rows) if "extracted" in data["views"] else None
    lines = [f"# {block}: generated report (`make characterize`, or `make spec BLOCK={block}`; do not edit)", "",
             "Typical: the figure at tt, 1.2 V, 27 C where the row's grid has that point.", "",
             f"Run: `{run['command']}` at commit {run['commit']}, {run['date']}; mode {run['mode']}; views "
             f"{', '.join(f'{k} ({v})' for k, v in run['views'].items())}; run time {run['seconds']} s. Each figure "
             "is the worst over the corners, supplies and temperatures run (the point is named); an ERROR row says "
             "why no figure could be measured.", ""]
    if ext is None:
        lines += ["| row | typical | measured | worst at | limit | target | margin | result |",
                  "|---|---|---|---|---|---|---|---|"]
        for v in verdicts:
            val, where, mar, res = _cell(v)
            lines.append(f"| {v.row.id} | {_typ(sch.get(v.row.id), v.row.unit)} | {val} | {where} | {v.row.limit_text()} | {v.row.target} | {mar} "
                         f"| {res} |".replace("\n", " "))
    else:
        lines += [f"Extracted view: {data.get('extracted_note', '')}", "",
                  "| row | typical | schematic | worst at | extracted | worst at | limit | margin sch / ext | "
                  "result sch / ext |", "|---|---|---|---|---|---|---|---|---|"]
        for v, x in zip(verdicts, ext):
            val, where, mar, res = _cell(v)
            xval, xwhere, xmar, xres = _cell(x)
            lines.append(f"| {v.row.id} | {_typ(sch.get(v.row.id), v.row.unit)} | {val} | {where} | {xval} | {xwhere} | {v.row.limit_text()} | "
                         f"{mar} / {xmar} | {res} / {xres} |".replace("\n", " "))
    n = sum(v.passed for v in verdicts)
    lines += ["", f"{n}/{len(verdicts)} rows pass (schematic)"
              + (f"; {sum(x.passed for x in ext)}/{len(ext)} (extracted)." if ext is not None else "."), ""]
    info = {k: e for k, e in data["views"].get("schematic", {}).items() if k.startswith("info_")}
    xinfo = {k: e for k, e in data["views"].get("extracted", {}).items() if k.startswith("info_")}
    if xinfo:
        lines += info_side_by_side(info, xinfo)
        info = {k: e for k, e in info.items() if k not in xinfo}
    if info:
        lines += ["Information (not a row of this block):", ""]
        for k, e in info.items():
            where = ", ".join(f"{x}={e[x]}" for x in ("corner", "vdd", "temp", "samples", "seed0") if x in e)
            lines.append(f"- {e.get('what', k)}: {_fmt_info(e.get('value', e.get('error')))} {e.get('unit', '')} ({where})"
                         + (f"; failures: {e['fails']}" if e.get("fails") else ""))
            if e.get("image"):          # a plot the block's characterisation wrote beside its report
                lines += ["", f"![{k}]({e['image']})", ""]
            if e.get("table"):
                cols = list(e["table"][0])
                lines += ["", "| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
                lines += ["| " + " | ".join(f"{r[c]:.3g}" if isinstance(r[c], float) else str(r[c]) for c in cols)
                          + " |" for r in e["table"]]
                lines.append("")
        lines.append("")
    return "\n".join(lines)


def block_report(block: str, run: dict, extracted_note: str | None = None) -> Path:
    """The block's report.md and report.json in its staging folder (report_dir); returns the report.md."""
    data = report_data(block, run, extracted_note)
    d = report_dir(block)
    (d / "report.json").write_text(json.dumps(data, indent=1, default=str) + "\n")
    out = d / "report.md"
    out.write_text(render_report(data))
    return out


def publish(block: str) -> Path:
    """Copy a block's staged report (report.md, report.json and the plots it shows) to blocks/<block>/, replacing the
    committed one; plots of the committed report that the new one does not show are removed."""
    src, dst = staging_dir(block), published_dir(block)
    data = json.loads((src / "report.json").read_text())
    images = {e["image"] for rows in data["views"].values() for e in rows.values()
              if isinstance(e, dict) and e.get("image")}
    missing = [i for i in images if not (src / i).is_file()]
    if missing:
        raise FileNotFoundError(f"{block}: the report shows plots that were not written: {missing}")
    for f in dst.glob("*.png"):
        if f.name not in images:
            f.unlink()
    for name in ["report.md", "report.json"] + sorted(images):
        shutil.copy(src / name, dst / name)
    return dst / "report.md"


def publishable(block: str, mode: dict, views_run: tuple, failed: bool, mod=None) -> tuple[bool, str]:
    """A run replaces the committed report only when it is complete: the full mode (not the CI short form), every
    view the block has, no error; never under the tests ($DOVETAIL_REPORTS)."""
    if os.environ.get("DOVETAIL_REPORTS"):
        return False, "a test run ($DOVETAIL_REPORTS set)"
    if not mode.get("full") or mode.get("ci"):
        return False, "not the full mode"
    want = existing_views(block, mod)
    if set(views_run) != set(want):
        return False, f"views run {', '.join(views_run) or 'none'} of {', '.join(want)}"
    if failed:
        return False, "the block's run had an error"
    return True, ""


def _write(block: str, view: str, mode: dict, rows: dict) -> None:
    out = spec.measured_file(block, view)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps({"block": block, "view": view, "mode": mode, "rows": rows}, indent=1))
    tmp.replace(out)


def fresh_extracted(block: str) -> bool:
    """The extracted figures exist and were measured on the extracted netlist now in build/ (not on an older one)."""
    f, net = spec.measured_file(block, "extracted"), extracted_netlist(block)
    return f.is_file() and net.is_file() and f.stat().st_mtime >= net.stat().st_mtime


SIGNOFF_STEPS = ("layout", "drc", "lvs", "pex")
VIEWS_RUN: dict = {}        # {block: {view: how it ran}} of the last run()
PUBLISHED_NOW: list = []    # the blocks whose reports the last run() published


def signoff_stands(block: str) -> tuple[bool, str]:
    """Whether the block's sign-off can be reused: every step's verdict (build/flow/<block>/<step>.json) is clean
    and the files it judged are unchanged (dovetail.flow.stale_inputs), and the extracted view is there."""
    from .flow import flow_files, stale_inputs
    for step in SIGNOFF_STEPS:
        f = BUILD / "flow" / block / f"{step}.json"
        if not f.is_file():
            return False, f"no {step} verdict"
        try:
            d = json.loads(f.read_text())
        except (OSError, json.JSONDecodeError):
            return False, f"{step} verdict unreadable"
        if d.get("ok") is not True:
            return False, f"{step} not clean"
        stale = stale_inputs(d.get("data"))
        if stale:
            return False, f"{step} verdict stale ({stale[0]})"
        if any(str(f) not in d["data"]["inputs"] for f in flow_files()):
            return False, f"{step} verdict given by another flow (it does not record this flow's files)"
    if not extracted_netlist(block).is_file():
        return False, "no extracted netlist"
    return True, ""


def ensure_signoff(block: str, echo=print) -> tuple[bool, str]:
    """The block's layout signed off (layout, DRC, LVS, PEX): reused where signoff_stands(), run otherwise (each
    step recorded as `make layout|drc|lvs|pex` records it).  Returns (ok, what was done)."""
    from . import flow
    ok, why = signoff_stands(block)
    if ok:
        return True, "sign-off reused (every verdict clean, its inputs unchanged)"
    echo(f"[{block}] signing off the layout ({why}) ...")
    try:
        for step, fn in (("layout", flow.layout), ("drc", flow.drc), ("lvs", flow.lvs), ("pex", flow.pex)):
            r = fn(block)
            if step == "layout":
                flow._save(r)
            echo(f"[{block}] {r.line()}")
            if not r.ok:
                return False, f"sign-off failed at {step}: {r.reason[:200]}"
    except flow.FlowError as e:
        return False, f"sign-off failed: {e}"
    return True, "sign-off run"


def run(mode: dict, blocks=BLOCKS, views=("schematic", "extracted"), argv=None,
        signoff: bool = False) -> tuple[dict, list[str]]:
    """Characterise each block's schematic view and, where the block has a layout and an extracted bench
    (measure_extracted), its extracted view: with `signoff` the layout is signed off first (or its sign-off
    reused, ensure_signoff), else the extracted netlist the flow left in build/ is used where there is one
    (`make signoff` runs the extracted view after extraction).  `views` picks.  Each block's report goes to its
    staging folder and is published where the run is complete (publishable()).  Returns (figures, errors); the
    views each block ran are in VIEWS_RUN afterwards."""
    measured, errors = {}, []
    commit = git_commit()           # before anything is published (a published report is a tracked file)
    VIEWS_RUN.clear()
    PUBLISHED_NOW.clear()
    for b in blocks:
        mod = _load_block(b)
        if mod is None:
            print(f"[{b}] no characterisation yet", file=sys.stderr)
            continue
        for view in views:
            spec.measured_file(b, view).unlink(missing_ok=True)     # never check a stale figure
        t0 = time.monotonic()
        ran, failed = {}, False
        if "schematic" in views:
            print(f"[{b}] characterising the schematic view ...", file=sys.stderr)
            try:
                rows = mod.measure(mode)
            except Exception as e:  # a crashed block fails its rows, and says why
                errors.append(f"{b}: {e}")
                traceback.print_exc()
                VIEWS_RUN[b] = {"schematic": f"error: {e}"}
                continue
            _write(b, "schematic", mode, rows)
            measured[b] = rows
            ran["schematic"] = "run"
        if "extracted" in views and "extracted" in existing_views(b, mod):
            note = "extraction left in build/"
            if signoff:
                ok, note = ensure_signoff(b, lambda s: print(s, file=sys.stderr))
                if not ok:
                    errors.append(f"{b} (extracted): {note}")
                    failed = True
            if extracted_netlist(b).is_file() and not failed:
                print(f"[{b}] characterising the extracted view ...", file=sys.stderr)
                try:
                    xrows = mod.measure_extracted(mode)
                except Exception as e:
                    errors.append(f"{b} (extracted): {e}")
                    traceback.print_exc()
                    xrows, failed = None, True
                if xrows is not None:
                    _write(b, "extracted", mode, xrows)
                    measured[b + ".extracted"] = xrows
                    ran["extracted"] = note
            elif not failed:        # an extracted view asked for and not measured is an error, never a silent skip
                note = "no extracted netlist (run `make signoff BLOCK=" + b + "`)"
                errors.append(f"{b} (extracted): {note}")
            if "extracted" not in ran:
                ran["extracted"] = "not run: " + note
                failed = True
        VIEWS_RUN[b] = ran
        done = tuple(v for v, s in ran.items() if not s.startswith(("not run", "error")))
        if spec.measured_file(b, "schematic").is_file():
            rec = run_record(argv, mode, ran, time.monotonic() - t0, commit)
            # the extracted figures are shown wherever they were measured on the extraction now in build/ (this
            # run or the sign-off's); the report is published only when this run ran every view
            out = block_report(b, rec, getattr(mod, "EXTRACTED_NOTE", "the block's extracted netlist"))
            ok, why = publishable(b, mode, done, failed or any(e.startswith(f"{b}") for e in errors), mod)
            if ok:
                out = publish(b)
                PUBLISHED_NOW.append(b)
                print(f"[{b}] report published: {out.relative_to(ROOT)}", file=sys.stderr)
            else:
                print(f"[{b}] report: {out} (the committed blocks/{b}/report.md is kept: {why})", file=sys.stderr)
    return measured, errors


def views_line(views: dict) -> str:
    """One line: the views each block ran (and how its extracted view came about)."""
    parts = [f"{b}: " + ", ".join(f"{v} ({s})" if s not in ("run",) else v for v, s in ran.items())
             for b, ran in views.items()]
    return "views characterised: " + ("; ".join(parts) if parts else "none")


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser()
    ap.add_argument("--mc", type=int, default=None, help="mismatch MC samples (default: the table's CI count)")
    ap.add_argument("--full", action="store_true", help="all corners x temperatures x supplies and every bench "
                    "(the mode whose reports are published)")
    ap.add_argument("--ci", action="store_true", help="short form: tt and the two process extremes (ss, ff)")
    ap.add_argument("--block", action="append", choices=BLOCKS,
                    help="characterise only this block (repeatable); no datasheet is written")
    ap.add_argument("--view", action="append", choices=("schematic", "extracted"),
                    help="only this view (repeatable; default every view the block has)")
    ap.add_argument("--no-signoff", action="store_true",
                    help="use the extraction left in build/ instead of signing the layouts off first")
    a = ap.parse_args(argv)
    meta, rows = spec.load()
    mode = {"mc": a.mc or meta.get("mc_samples_ci", 40), "full": a.full, "ci": a.ci, "seed0": meta.get("mc_seed0", 1)}
    views = tuple(a.view or ("schematic", "extracted"))
    blocks = tuple(a.block or BLOCKS)
    _, errors = run(mode, blocks, views, argv, signoff=not a.no_signoff)
    print(views_line(VIEWS_RUN))
    if a.block:
        if PUBLISHED_NOW:           # the datasheet follows the published reports
            from . import datasheet
            print(f"datasheet rewritten from the published block reports: {datasheet.write().relative_to(ROOT)}")
        for e in errors:
            print("ERROR " + e, file=sys.stderr)
        return 1 if errors else 0
    # one verdict per row: the figure of the first block (in BLOCKS order) that measured it
    verdicts = []
    allm = {b: spec.load_measured(b) for b in BLOCKS}
    for r in rows:
        entry = next((allm[b][r.id] for b in r.blocks if r.id in allm.get(b, {})), None)
        verdicts.append(spec.check_row(r, entry))
    text = spec.table(verdicts)
    print(text)
    n_pass = sum(v.passed for v in verdicts)
    print(f"\n{n_pass}/{len(verdicts)} rows pass (this run)")
    for e in errors:
        print("ERROR " + e, file=sys.stderr)
    from . import datasheet
    out = datasheet.write()
    print(f"datasheet written from the published block reports: {out.relative_to(ROOT)}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
