"""The specification table (spec/spec.toml) and the spec checker behind `make spec BLOCK=<name>`.

A row passes only when a bench measured it and the figure is finite and inside the limit in force.
A missing figure, a NaN, a failed bench or a malformed row fails.  Measured figures come from
build/measured/<block>.json, written by the block's characterisation (dovetail.harness); each entry
carries the condition it was measured at (corner, VDD, temperature, seed, bench).
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import BLOCKS, BUILD, ROOT

SPEC_FILE = ROOT / "spec" / "spec.toml"
MEASURED = BUILD / "measured"
REQUIRED = ("id", "spec_row", "parameter", "blocks", "condition", "unit", "target")
END_LINE = "# end of the specification table"      # the table's last line (load() checks it is there)


class SpecError(ValueError):
    pass


@dataclass
class Row:
    id: str
    spec_row: int          # the specification's numbered row (1..12); 0: a row added (at milestone 1 or later)
    parameter: str
    blocks: list[str]
    condition: str
    unit: str
    target: str            # the specification's own figure, printed beside the limit
    lo: float | None = None
    hi: float | None = None
    revision: dict | None = None

    def limit_text(self) -> str:
        u = f" {self.unit}" if self.unit else ""
        if self.lo is not None and self.hi is not None:
            return f"{self.lo:g} .. {self.hi:g}{u}"
        if self.lo is not None:
            return f">= {self.lo:g}{u}"
        return f"<= {self.hi:g}{u}"

    def margin(self, value: float) -> float:
        """Distance to the nearest limit; positive inside the limit, negative outside."""
        m = []
        if self.lo is not None:
            m.append(value - self.lo)
        if self.hi is not None:
            m.append(self.hi - value)
        return min(m)


@dataclass
class Verdict:
    row: Row
    value: float | None
    status: str            # PASS, FAIL, NO MEASUREMENT, NAN, ERROR
    margin: float | None = None
    where: dict = field(default_factory=dict)
    note: str = ""

    @property
    def passed(self) -> bool:
        return self.status == "PASS"


def parse_rows(data: dict) -> list[Row]:
    rows, seen = [], set()
    for i, r in enumerate(data.get("row", [])):
        missing = [k for k in REQUIRED if k not in r]
        if missing:
            raise SpecError(f"spec row {i} ({r.get('id', '?')}): missing {', '.join(missing)}")
        if r["id"] in seen:
            raise SpecError(f"spec row {r['id']}: duplicate id")
        seen.add(r["id"])
        lo, hi = r.get("lo"), r.get("hi")
        if lo is None and hi is None:
            raise SpecError(f"spec row {r['id']}: no limit (lo or hi)")
        for name, v in (("lo", lo), ("hi", hi)):
            if v is not None and (not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v)):
                raise SpecError(f"spec row {r['id']}: {name} = {v!r} is not a finite number")
        if lo is not None and hi is not None and lo > hi:
            raise SpecError(f"spec row {r['id']}: lo {lo} > hi {hi}")
        bad = [b for b in r["blocks"] if b not in BLOCKS]
        if bad:
            raise SpecError(f"spec row {r['id']}: unknown block(s) {bad}")
        rev = r.get("revision")
        if rev is not None:
            if not isinstance(rev, dict):
                raise SpecError(f"spec row {r['id']}: more than one revision (at most one is allowed)")
            for k in ("reason", "analysis_figure", "milestone", "target_lo", "target_hi"):
                if k not in rev:
                    raise SpecError(f"spec row {r['id']}: revision lacks {k!r}")
            if rev["milestone"] != 1:
                raise SpecError(f"spec row {r['id']}: a limit may be revised only at milestone 1")
        rows.append(Row(r["id"], int(r["spec_row"]), r["parameter"], list(r["blocks"]), r["condition"],
                        r["unit"], r["target"], lo, hi, rev))
    return rows


def load(path: Path = SPEC_FILE) -> tuple[dict, list[Row]]:
    """The table's [meta] and rows.  The file must end with END_LINE: a table cut off between two rows still
    parses, with rows missing, and would be checked on the rows left."""
    data = read_closed_toml(path, END_LINE, SpecError, "spec table")
    return data.get("meta", {}), parse_rows(data)


def read_closed_toml(path: Path, end_line: str, error: type, what: str) -> dict:
    """A TOML file that must end with `end_line` (a file cut off between two entries still parses, with entries
    missing): its data, or `error` naming `what` when it cannot be read or lacks its closing line."""
    try:
        text = Path(path).read_text()
        data = tomllib.loads(text)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as e:
        raise error(f"cannot read the {what} {path}: {e}") from None
    if text.rstrip().splitlines()[-1:] != [end_line]:
        raise error(f"the {what} {path} does not end with its closing line {end_line!r} (cut off?)")
    return data


def rows_for(block: str, rows: list[Row]) -> list[Row]:
    if block not in BLOCKS:
        raise SpecError(f"unknown block {block!r}: expected one of {', '.join(BLOCKS)}")
    return [r for r in rows if block in r.blocks]


def measured_file(block: str, view: str = "schematic", folder: Path = MEASURED) -> Path:
    """build/measured/<block>.json (schematic view) or <block>.<view>.json (e.g. extracted)."""
    return Path(folder) / (f"{block}.json" if view == "schematic" else f"{block}.{view}.json")


def load_measured(block: str, folder: Path = MEASURED, view: str = "schematic") -> dict:
    f = measured_file(block, view, folder)
    if not f.exists():
        return {}
    try:
        data = json.loads(f.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise SpecError(f"measured figures of block {block} unreadable ({f}): {e}") from e
    if not isinstance(data, dict) or not isinstance(data.get("rows", {}), dict):
        raise SpecError(f"measured figures of block {block} unreadable ({f}): not an object holding a table of rows")
    return data.get("rows", {})


def check_row(row: Row, entry: dict | None) -> Verdict:
    if not entry:
        return Verdict(row, None, "NO MEASUREMENT", note="no bench measured this row")
    if not isinstance(entry, dict):
        return Verdict(row, None, "NO MEASUREMENT", note=f"entry {entry!r} is not a table (a figure and its condition)")
    where = {k: entry[k] for k in ("bench", "corner", "vdd", "temp", "seed", "view") if k in entry}
    if entry.get("error"):
        return Verdict(row, None, "ERROR", where=where, note=str(entry["error"]))
    value = entry.get("value")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return Verdict(row, None, "NO MEASUREMENT", where=where, note=f"value {value!r} is not a number")
    if not math.isfinite(value):
        return Verdict(row, float(value), "NAN", where=where, note="measured figure is not finite")
    m = row.margin(float(value))
    return Verdict(row, float(value), "PASS" if m >= 0 else "FAIL", m, where)


def check(block: str, measured: dict | None = None, rows: list[Row] | None = None) -> list[Verdict]:
    if rows is None:
        _, rows = load()
    if measured is None:
        measured = load_measured(block)
    return [check_row(r, measured.get(r.id)) for r in rows_for(block, rows)]


def _fmt(v: float | None, unit: str) -> str:
    if v is None:
        return "-"
    return f"{v:.4g}" + (f" {unit}" if unit else "")


def table(verdicts: list[Verdict]) -> str:
    head = ("parameter", "condition", "measured", "limit", "target", "margin", "result")
    lines = [" | ".join(head)]
    for v in verdicts:
        r = v.row
        where = ", ".join(f"{k}={x}" for k, x in v.where.items())
        cond = r.condition + (f" [measured at {where}]" if where else "")
        limit = r.limit_text() + (" (revised at M1)" if r.revision else "")
        lines.append(" | ".join((r.parameter, cond, _fmt(v.value, r.unit), limit, r.target,
                                 _fmt(v.margin, r.unit), v.status + (f": {v.note}" if v.note else ""))))
    return "\n".join(lines)


def write_json(block: str, verdicts: list[Verdict], out_dir: Path = BUILD / "spec") -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{block}.json"
    rows = [{"id": v.row.id, "parameter": v.row.parameter, "condition": v.row.condition, "unit": v.row.unit,
             "measured": v.value, "lo": v.row.lo, "hi": v.row.hi, "target": v.row.target,
             "margin": v.margin, "status": v.status, "where": v.where, "note": v.note,
             "revision": v.row.revision} for v in verdicts]
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps({"block": block, "rows": rows,
                               "pass": all(v.passed for v in verdicts)}, indent=1))
    tmp.replace(out)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="check one block's measured figures against the spec table")
    ap.add_argument("block")
    ap.add_argument("--measured", type=Path, default=MEASURED, help="folder of <block>.json measured figures")
    a = ap.parse_args(argv)
    try:
        _, rows = load()
        verdicts = check(a.block, load_measured(a.block, a.measured), rows)
    except SpecError as e:
        print(f"spec check of block {a.block}: {e}", file=sys.stderr)
        return 2
    print(table(verdicts))
    out = write_json(a.block, verdicts)
    bad = [v for v in verdicts if not v.passed]
    print(f"\n{a.block}: {len(verdicts) - len(bad)}/{len(verdicts)} rows pass; written {out.relative_to(ROOT)}")
    return 1 if bad or not verdicts else 0


if __name__ == "__main__":
    sys.exit(main())
