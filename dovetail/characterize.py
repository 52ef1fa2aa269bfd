"""`make characterize`: run every block's characterisation that exists, print the spec table, write the datasheet.

A block plugs in with blocks/<block>/characterize.py defining
    measure(mode: dict) -> dict[row_id, {"value": float, "bench": str, "corner": str, "vdd": float,
                                         "temp": float, "seed": int | None, ...}]
where mode = {"mc": samples, "full": bool}.  Its figures are written to build/measured/<block>.json
(only after the block's run finished) and checked against spec/spec.toml.  A block with no
characterisation yet leaves its rows "NO MEASUREMENT": the table says so, nothing is invented.
"""
from __future__ import annotations

import argparse
import datetime
import importlib.util
import json
import os
import sys
import time
import traceback
from pathlib import Path

from . import BLOCKS, BUILD, ROOT, spec

DATASHEET = ROOT / "reports" / "datasheet.md"


def report_dir(block: str) -> Path:
    """Where a block's generated report and plots go: blocks/<block>/ (what `make characterize` and `make spec`
    publish), or <DOVETAIL_REPORTS>/blocks/<block>/ when that is set (the tests set it to build/reports, so
    that `make test` leaves the committed reports alone and a clean clone clean)."""
    alt = os.environ.get("DOVETAIL_REPORTS")
    d = Path(alt) / "blocks" / block if alt else ROOT / "blocks" / block
    d.mkdir(parents=True, exist_ok=True)
    return d


def _load_block(block: str):
    f = ROOT / "blocks" / block / "characterize.py"
    if not f.exists():
        return None
    s = importlib.util.spec_from_file_location(f"blocks_{block}_characterize", f)
    mod = importlib.util.module_from_spec(s)
    s.loader.exec_module(mod)
    return mod


def extracted_netlist(block: str) -> Path:
    """The extracted view the layout flow writes (`make pex BLOCK=b`)."""
    return BUILD / "extract" / block / f"{block}.spice"


def _cell(v) -> tuple[str, str, str, str]:
    """(measured, worst at, margin, result) of one verdict for the report's table."""
    r = v.row
    where = ", ".join(f"{k}={x}" for k, x in v.where.items() if x is not None and k not in ("bench", "view"))
    val = "-" if v.value is None else f"{v.value:.4g} {r.unit}".strip()
    mar = "-" if v.margin is None else f"{v.margin:+.3g}"
    res = v.status + (f": {v.note[:160]}" if v.note else "")
    return val, where, mar, res


def block_report(block: str, mode: dict, elapsed: float, views: dict | None = None) -> Path:
    """blocks/<block>/report.md: the block's rows with measured figure, worst point, limit and margin; with an
    extracted view (views = {"extracted": note}) the extracted figures stand beside the schematic ones."""
    views = views or {}
    verdicts = spec.check(block)
    ext = spec.check(block, spec.load_measured(block, view="extracted")) if "extracted" in views else None
    lines = [f"# {block}: generated report (`make spec BLOCK={block}` / `make characterize`; do not edit)", "",
             f"Generated {datetime.datetime.now():%Y-%m-%d %H:%M}; mode {mode}; run time {elapsed:.0f} s. "
             "Each figure is the worst over the corners, supplies and temperatures run (the point is named); "
             "an ERROR row says why no figure could be measured.", ""]
    if ext is None:
        lines += ["| row | measured | worst at | limit | target | margin | result |", "|---|---|---|---|---|---|---|"]
        for v in verdicts:
            val, where, mar, res = _cell(v)
            lines.append(f"| {v.row.id} | {val} | {where} | {v.row.limit_text()} | {v.row.target} | {mar} | {res} |"
                         .replace("\n", " "))
    else:
        lines += [f"Extracted view: {views['extracted']}", "",
                  "| row | schematic | worst at | extracted | worst at | limit | margin sch / ext | result sch / ext |",
                  "|---|---|---|---|---|---|---|---|"]
        for v, x in zip(verdicts, ext):
            val, where, mar, res = _cell(v)
            xval, xwhere, xmar, xres = _cell(x)
            lines.append(f"| {v.row.id} | {val} | {where} | {xval} | {xwhere} | {v.row.limit_text()} | {mar} / {xmar} "
                         f"| {res} / {xres} |".replace("\n", " "))
    n = sum(v.passed for v in verdicts)
    lines += ["", f"{n}/{len(verdicts)} rows pass (schematic)"
              + (f"; {sum(x.passed for x in ext)}/{len(ext)} (extracted)." if ext is not None else "."), ""]
    info = {k: e for k, e in spec.load_measured(block).items() if k.startswith("info_")}
    if info:
        lines += ["Information (not a row of this block):", ""]
        for k, e in info.items():
            where = ", ".join(f"{x}={e[x]}" for x in ("corner", "vdd", "temp", "samples", "seed0") if x in e)
            lines.append(f"- {e.get('what', k)}: {e.get('value', e.get('error')):.4g} {e.get('unit', '')} ({where})"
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
    out = report_dir(block) / "report.md"
    out.write_text("\n".join(lines))
    return out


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


def run(mode: dict, blocks=BLOCKS, views=("schematic", "extracted")) -> tuple[dict, list[str]]:
    """Characterise each block's schematic view and, where the layout flow has written the block's extracted
    view and the block's characterize.py has measure_extracted(mode), the extracted view too (`views` picks;
    `make signoff` runs the extracted one after extraction).  The report shows every view measured on the
    netlists now in build/."""
    measured, errors = {}, []
    for b in blocks:
        mod = _load_block(b)
        if mod is None:
            print(f"[{b}] no characterisation yet", file=sys.stderr)
            continue
        for view in views:
            spec.measured_file(b, view).unlink(missing_ok=True)     # never check a stale figure
        t0 = time.monotonic()
        if "schematic" in views:
            print(f"[{b}] characterising ...", file=sys.stderr)
            try:
                rows = mod.measure(mode)
            except Exception as e:  # a crashed block fails its rows, and says why
                errors.append(f"{b}: {e}")
                traceback.print_exc()
                continue
            _write(b, "schematic", mode, rows)
            measured[b] = rows
        if "extracted" in views and hasattr(mod, "measure_extracted") and extracted_netlist(b).is_file():
            print(f"[{b}] characterising the extracted view ...", file=sys.stderr)
            try:
                xrows = mod.measure_extracted(mode)
            except Exception as e:
                errors.append(f"{b} (extracted): {e}")
                traceback.print_exc()
                xrows = None
            if xrows is not None:
                _write(b, "extracted", mode, xrows)
                measured[b + ".extracted"] = xrows
        shown = {"extracted": getattr(mod, "EXTRACTED_NOTE", "the block's extracted netlist")} \
            if fresh_extracted(b) else {}
        if spec.measured_file(b, "schematic").is_file():
            print(f"[{b}] report: {block_report(b, mode, time.monotonic() - t0, shown)}", file=sys.stderr)
    return measured, errors


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--mc", type=int, default=None, help="mismatch MC samples (default: the table's CI count)")
    ap.add_argument("--full", action="store_true", help="all corners x temperatures x supplies")
    ap.add_argument("--ci", action="store_true", help="short form: tt and the two process extremes (ss, ff)")
    ap.add_argument("--block", action="append", choices=BLOCKS,
                    help="characterise only this block (repeatable); no datasheet is written")
    ap.add_argument("--view", action="append", choices=("schematic", "extracted"),
                    help="only this view (repeatable; default both, the extracted one where `make pex` wrote it)")
    a = ap.parse_args(argv)
    meta, rows = spec.load()
    mode = {"mc": a.mc or meta.get("mc_samples_ci", 40), "full": a.full, "ci": a.ci, "seed0": meta.get("mc_seed0", 1)}
    views = tuple(a.view or ("schematic", "extracted"))
    if a.block:
        _, errors = run(mode, a.block, views)
        for e in errors:
            print("ERROR " + e, file=sys.stderr)
        return 1 if errors else 0
    _, errors = run(mode)
    # one verdict per row: the figure of the first block (in BLOCKS order) that measured it
    verdicts = []
    allm = {b: spec.load_measured(b) for b in BLOCKS}
    for r in rows:
        entry = next((allm[b][r.id] for b in r.blocks if r.id in allm.get(b, {})), None)
        verdicts.append(spec.check_row(r, entry))
    text = spec.table(verdicts)
    print(text)
    n_pass = sum(v.passed for v in verdicts)
    summary = f"{n_pass}/{len(verdicts)} rows pass"
    print("\n" + summary)
    for e in errors:
        print("ERROR " + e, file=sys.stderr)
    DATASHEET.parent.mkdir(parents=True, exist_ok=True)
    md = ["# dovetail-bias datasheet (generated by `make characterize`; do not edit)", "",
          f"Generated {datetime.date.today()}; mode: {mode}. {summary}.", "",
          "| " + " | ".join(("parameter", "condition", "measured", "limit", "target", "margin", "result")) + " |",
          "|---|---|---|---|---|---|---|"]
    md += ["| " + " | ".join(c.replace("|", "/") for c in line.split(" | ")) + " |" for line in text.splitlines()[1:]]
    DATASHEET.write_text("\n".join(md) + "\n")
    print(f"datasheet written: {DATASHEET.relative_to(ROOT)}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
