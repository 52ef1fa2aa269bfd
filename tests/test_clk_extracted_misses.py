"""The core clocked by the drawn clock cell, against the specification's VREF ripple limit.

The core clocked by the extracted clock cell (tb_core_clkcell, the core and its start-up at their schematics) runs
in the full form only (several CPU-minutes a point: blocks/clk/README.md, "The extracted view"), so CI reads its
figure from the clock cell's published report (blocks/clk/report.json, written by `make characterize`).  A figure
over the `vref_ripple` limit stands on the one list of what is not met (dovetail.unmet.record); a report without the
figure, or with an error or a figure that does not read, fails here.
"""
from __future__ import annotations

import copy
import json
import math

import pytest

from dovetail import ROOT, spec, unmet

REPORT = ROOT / "blocks" / "clk" / "report.json"
ENTRY = "info_clk_core_ripple"
NOTE = "clk_extracted_core_ripple"


def ripple_limit() -> float:
    _, rows = spec.load()
    (row,) = [r for r in rows if r.id == "vref_ripple"]
    if row.hi is None or row.lo is not None:
        raise ValueError("vref_ripple is no upper limit")
    return row.hi


def ripple_miss(report: dict, limit: float) -> tuple[float, str] | None:
    """(figure, where) of the core's VREF ripple with the extracted clock when it is over `limit`, else None.  A
    missing entry, an error or a figure that is not a finite number raises ValueError."""
    try:
        e = report["views"]["extracted"][ENTRY]
    except (KeyError, TypeError) as x:
        raise ValueError(f"the report has no extracted {ENTRY}: {x!r}")
    if not isinstance(e, dict) or "error" in e:
        raise ValueError(f"{ENTRY}: {e!r}")
    try:
        v = float(e["value"])
    except (KeyError, TypeError, ValueError) as x:
        raise ValueError(f"{ENTRY} has no figure: {x!r}")
    if not math.isfinite(v):
        raise ValueError(f"{ENTRY} is {v}")
    where = f"{e.get('corner')} {e.get('vdd')} V {e.get('temp')} C"
    return (v, where) if v > limit else None


def test_published_core_ripple_with_the_drawn_clock_is_judged():
    report = json.loads(REPORT.read_text())
    limit = ripple_limit()
    miss = ripple_miss(report, limit)
    note = unmet.RECORDED / f"{NOTE}.json"
    if miss:
        v, where = miss
        unmet.record(NOTE, "clk", "extracted", "vref_ripple of the core clocked by the drawn clock cell",
                     f"{v:.3f} mV (limit {limit:g} mV)", f"{where}; blocks/clk/report.json {ENTRY}")
        assert note.is_file()
    else:
        note.unlink(missing_ok=True)


def _planted(value, corner="sf"):
    return {"views": {"extracted": {ENTRY: {"value": value, "corner": corner, "vdd": 1.0, "temp": -40.0}}}}


@pytest.mark.parametrize("delta, missed", [(+0.001, True), (-0.001, False)])
def test_planted_figure_just_past_and_just_inside_the_limit(delta, missed):
    limit = ripple_limit()
    got = ripple_miss(_planted(limit + delta), limit)
    assert (got is not None) == missed
    if missed:
        assert got == (pytest.approx(limit + delta), "sf 1.0 V -40.0 C")


@pytest.mark.parametrize("damage", ["no entry", "no extracted view", "error", "nan", "text", "no value"])
def test_damaged_report_fails(damage):
    r = _planted(0.5)
    e = r["views"]["extracted"][ENTRY]
    if damage == "no entry":
        del r["views"]["extracted"][ENTRY]
    elif damage == "no extracted view":
        del r["views"]["extracted"]
    elif damage == "error":
        e["error"] = "tb_core_clkcell: no convergence"
    elif damage == "nan":
        e["value"] = math.nan
    elif damage == "text":
        e["value"] = "1.3 mV"
    else:
        del e["value"]
    with pytest.raises(ValueError):
        ripple_miss(copy.deepcopy(r), ripple_limit())


def test_the_limit_is_the_specifications():
    _, rows = spec.load()
    (row,) = [r for r in rows if r.id == "vref_ripple"]
    assert ripple_limit() == row.hi == 1.0
