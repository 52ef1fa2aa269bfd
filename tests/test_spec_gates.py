"""Every row of spec/spec.toml gated just past and just inside its limits, through the measured file.

For each row (read from the table: a new row is covered without editing this file) and each side it has, a
figure one part in 10^4 of the limit past it fails and one part in 10^4 inside passes (the limit itself passes:
limits are inclusive, "at least" / "at most").  A limit of 0 has no relative step: there the step is 1e-4 in
the row's own unit (STEP_AT_ZERO).  Each kind of figure that is not a pass gives its own non-PASS status: a
figure past the limit FAIL, a non-finite figure NAN, no entry or an entry without a number NO MEASUREMENT, a
bench error ERROR.  The figures are written to a measured file in a temporary folder and read back by
spec.load_measured, as `make spec` reads build/measured/<block>.json.
"""
import json
import math

import pytest

from dovetail import spec

META, ROWS = spec.load()
REL_STEP = 1e-4             # one part in 10^4 of the limit
STEP_AT_ZERO = 1e-4         # absolute step (row's unit) where the limit is 0


def step(limit: float) -> float:
    return STEP_AT_ZERO if limit == 0 else REL_STEP * abs(limit)


def _sides():
    out = []
    for r in ROWS:
        for side in ("lo", "hi"):
            if getattr(r, side) is not None:
                out.append(pytest.param(r, side, id=f"{r.id}-{side}"))
    return out


SIDES = _sides()
BY_ROW = [pytest.param(r, id=r.id) for r in ROWS]


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """One temporary measured folder for the module (each test rewrites the files it reads)."""
    return tmp_path_factory.mktemp("measured")


def _verdicts(folder, row, entry):
    """The row's verdict in every block that carries it, from a measured file written into `folder`; entry None
    leaves the row out of the file."""
    out = []
    for b in row.blocks:
        rows = {} if entry is None else {row.id: entry}
        spec.measured_file(b, folder=folder).write_text(json.dumps({"block": b, "rows": rows}))
        got = [v for v in spec.check(b, spec.load_measured(b, folder), ROWS) if v.row.id == row.id]
        assert len(got) == 1, (b, row.id)
        out.append(got[0])
    return out


def _entry(value):
    return {"value": value, "bench": "planted", "corner": "ss", "vdd": 1.0, "temp": -40.0, "seed": None}


def test_every_side_of_every_row_is_covered():
    """The parametrisation reaches every row and every limit of the table."""
    assert {p.values[0].id for p in SIDES} == {r.id for r in ROWS}
    assert len(SIDES) == sum((r.lo is not None) + (r.hi is not None) for r in ROWS)


def test_step_at_zero_is_absolute():
    assert step(0.0) == STEP_AT_ZERO and step(-0.0) == STEP_AT_ZERO
    assert step(-5.0) == pytest.approx(5e-4) and step(60.0) == pytest.approx(6e-3)


@pytest.mark.parametrize("row,side", SIDES)
def test_one_part_in_1e4_past_the_limit_fails(folder, row, side):
    lim = getattr(row, side)
    past = lim - step(lim) if side == "lo" else lim + step(lim)
    for v in _verdicts(folder, row, _entry(past)):
        assert v.status == "FAIL" and not v.passed, (row.id, side, past, v.status)
        assert v.margin < 0
        assert v.where["corner"] == "ss" and v.where["temp"] == -40.0


@pytest.mark.parametrize("row,side", SIDES)
def test_one_part_in_1e4_inside_the_limit_passes(folder, row, side):
    lim = getattr(row, side)
    inside = lim + step(lim) if side == "lo" else lim - step(lim)
    for v in _verdicts(folder, row, _entry(inside)):
        assert v.status == "PASS" and v.passed, (row.id, side, inside, v.status, v.note)
        assert v.margin > 0
        assert v.value == inside


@pytest.mark.parametrize("row,side", SIDES)
def test_the_limit_itself_passes(folder, row, side):
    lim = getattr(row, side)
    for v in _verdicts(folder, row, _entry(lim)):
        assert v.status == "PASS", (row.id, side, lim, v.status)
        assert v.margin == 0


@pytest.mark.parametrize("row,side", SIDES)
def test_a_limit_of_zero_uses_the_absolute_step(row, side):
    """The table's limits planted at 0 (on a copy of the row): 1e-4 past fails, 1e-4 inside passes."""
    zero = spec.Row(**{**row.__dict__, side: 0.0, ("hi" if side == "lo" else "lo"): None})
    sign = -1 if side == "lo" else 1
    assert spec.check_row(zero, _entry(sign * STEP_AT_ZERO)).status == "FAIL"
    assert spec.check_row(zero, _entry(-sign * STEP_AT_ZERO)).status == "PASS"
    assert spec.check_row(zero, _entry(0.0)).status == "PASS"


@pytest.mark.parametrize("kind,entry,status", [
    ("nan", _entry(math.nan), "NAN"),
    ("inf", _entry(math.inf), "NAN"),
    ("-inf", _entry(-math.inf), "NAN"),
    ("missing", None, "NO MEASUREMENT"),
    ("empty entry", {}, "NO MEASUREMENT"),
    ("no value", {"bench": "planted", "corner": "tt"}, "NO MEASUREMENT"),
    ("value null", {"value": None, "corner": "tt"}, "NO MEASUREMENT"),
    ("value text", {"value": "0.5", "corner": "tt"}, "NO MEASUREMENT"),
    ("value bool", {"value": True, "corner": "tt"}, "NO MEASUREMENT"),
    ("error", {"error": "3 of 45 operating points not physical", "bench": "planted", "corner": "ss"}, "ERROR"),
    ("error beside a figure", {**_entry(0.0), "error": "a Monte Carlo sample failed"}, "ERROR"),
], ids=lambda x: x if isinstance(x, str) else "")
@pytest.mark.parametrize("row", BY_ROW)
def test_each_kind_of_non_pass(folder, row, kind, entry, status):
    """Whatever the row, each kind of bad entry gives its own non-PASS status (an error wins over a figure,
    even one inside the limit)."""
    if kind == "error beside a figure":
        lim = row.lo if row.lo is not None else row.hi
        entry = {**entry, "value": lim}
    for v in _verdicts(folder, row, entry):
        assert v.status == status, (row.id, kind, v.status)
        assert not v.passed
        assert v.margin is None
        if status == "ERROR":
            assert v.note == entry["error"] and v.value is None
        if status == "NAN":
            assert not math.isfinite(v.value)


def test_no_file_is_no_measurement(tmp_path):
    """A block whose measured file was never written: every row of it NO MEASUREMENT."""
    for b in ("core", "startup", "tile"):
        vs = spec.check(b, spec.load_measured(b, tmp_path / "nowhere"), ROWS)
        assert vs and all(v.status == "NO MEASUREMENT" for v in vs)


def test_unreadable_file_is_an_error(tmp_path):
    spec.measured_file("core", folder=tmp_path).write_text('{"rows": {"vref_nom": ')
    with pytest.raises(spec.SpecError, match="unreadable"):
        spec.load_measured("core", tmp_path)


def test_one_bad_row_does_not_touch_the_others(tmp_path):
    """In one block's file, the row planted past its limit fails and every other row, inside its limit, passes."""
    rows = spec.rows_for("core", ROWS)
    good = {r.id: _entry(r.lo if r.lo is not None else r.hi) for r in rows}
    bad = rows[len(rows) // 2]
    lim = bad.hi if bad.hi is not None else bad.lo
    good[bad.id] = _entry(lim + step(lim) if bad.hi is not None else lim - step(lim))
    spec.measured_file("core", folder=tmp_path).write_text(json.dumps({"rows": good}))
    got = {v.row.id: v.status for v in spec.check("core", spec.load_measured("core", tmp_path), ROWS)}
    assert got == {r.id: ("FAIL" if r.id == bad.id else "PASS") for r in rows}
