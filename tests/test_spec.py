"""The spec table and its checker: every brief row present, and a row out of limit, NaN or unmeasured fails."""
import json
import math
import subprocess
import sys
import tomllib

import pytest

from dovetail import ROOT, spec

BRIEF_ROWS = {1: "Vref", 2: "temperature coefficient", 3: "line regulation", 4: "PSRR", 5: "noise",
              6: "current", 7: "mirror", 8: "phase margin", 9: "start-up", 10: "sink",
              11: "area", 12: "yield"}


def test_all_twelve_brief_rows_with_brief_figures():
    _, rows = spec.load()
    for n, word in BRIEF_ROWS.items():
        mine = [r for r in rows if r.brief_row == n]
        assert mine, f"brief row {n} ({word}) missing from the spec table"
        assert all(r.brief.strip() for r in mine)
        assert any(word.lower() in (r.parameter + " " + r.brief).lower() for r in mine), (n, word)


def test_limits_pinned_at_milestone_1():
    """After milestone 1 a limit never changes: the table must equal the pinned copy."""
    pinned = json.loads((ROOT / "tests" / "cases" / "spec_limits_m1.json").read_text())
    _, rows = spec.load()
    now = {r.id: [r.lo, r.hi] for r in rows}
    for rid, lims in pinned.items():
        assert rid in now, f"spec row {rid} dropped"
        assert now[rid] == lims, f"limit of {rid} changed after milestone 1: {lims} -> {now[rid]}"


def test_revisions_carry_reason_and_brief_limit():
    _, rows = spec.load()
    for r in rows:
        if r.revision:
            assert len(r.revision["reason"]) > 40
            assert r.revision["milestone"] == 1


def _row(**kw):
    base = dict(id="x", brief_row=1, parameter="p", blocks=["core"], condition="c", unit="V", brief="b")
    base.update(kw)
    return base


@pytest.mark.parametrize("value,status", [(0.5, "PASS"), (0.6, "FAIL"), (0.3, "FAIL"),
                                          (float("nan"), "NAN"), (float("inf"), "NAN"),
                                          (None, "NO MEASUREMENT"), ("0.5", "NO MEASUREMENT")])
def test_checker_verdicts(value, status):
    row = spec.parse_rows({"row": [_row(lo=0.49, hi=0.51)]})[0]
    entry = None if value is None else {"value": value, "corner": "tt"}
    v = spec.check_row(row, entry)
    assert v.status == status
    assert v.passed == (status == "PASS")


def test_margin_sign():
    row = spec.parse_rows({"row": [_row(hi=10.0)]})[0]
    assert spec.check_row(row, {"value": 9.0}).margin == pytest.approx(1.0)
    assert spec.check_row(row, {"value": 11.0}).margin == pytest.approx(-1.0)


def test_bench_error_fails():
    row = spec.parse_rows({"row": [_row(hi=10.0)]})[0]
    v = spec.check_row(row, {"value": 1.0, "error": "ngspice did not converge"})
    assert v.status == "ERROR" and not v.passed


@pytest.mark.parametrize("bad", [
    {"lo": None, "hi": None}, {"hi": "ten"}, {"lo": 2.0, "hi": 1.0}, {"hi": float("nan")},
    {"hi": 1.0, "blocks": ["nonsuch"]}, {"hi": 1.0, "revision": [{}, {}]},
    {"hi": 1.0, "revision": {"reason": "r", "analysis_figure": "f", "milestone": 2, "brief_lo": None, "brief_hi": 1}},
])
def test_malformed_rows_rejected(bad):
    r = _row(**{k: v for k, v in bad.items() if v is not None})
    with pytest.raises(spec.SpecError):
        spec.parse_rows({"row": [r]})


def test_missing_field_rejected():
    r = _row(hi=1.0)
    del r["brief"]
    with pytest.raises(spec.SpecError, match="brief"):
        spec.parse_rows({"row": [r]})


def _run_cli(tmp_path, block, measured):
    d = tmp_path / "m"
    d.mkdir(exist_ok=True)
    (d / f"{block}.json").write_text(json.dumps({"rows": measured}))
    return subprocess.run([sys.executable, "-m", "dovetail.spec", block, "--measured", str(d)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_fails_when_unmeasured(tmp_path):
    p = _run_cli(tmp_path, "startup", {})
    assert p.returncode != 0
    assert "NO MEASUREMENT" in p.stdout
    out = json.loads((ROOT / "build" / "spec" / "startup.json").read_text())
    assert out["pass"] is False


def test_cli_passes_only_when_every_row_measured_in_limit(tmp_path):
    _, rows = spec.load()
    mine = spec.rows_for("startup", rows)
    good = {r.id: {"value": (r.lo if r.lo is not None else r.hi), "corner": "tt"} for r in mine}
    p = _run_cli(tmp_path, "startup", good)
    assert p.returncode == 0, p.stdout + p.stderr
    assert p.stdout.count("PASS") == len(mine)
    # one row nudged out of limit fails the whole block
    r0 = mine[0]
    bad = dict(good)
    bad[r0.id] = {"value": (r0.hi + 1 if r0.hi is not None else r0.lo - 1)}
    assert _run_cli(tmp_path, "startup", bad).returncode != 0
    bad[r0.id] = {"value": math.nan}
    assert _run_cli(tmp_path, "startup", bad).returncode != 0


def test_unknown_block_is_an_error(tmp_path):
    p = _run_cli(tmp_path, "nonsuch", {})
    assert p.returncode != 0 and "unknown block" in p.stderr


def test_spec_file_is_valid_toml():
    tomllib.loads((ROOT / "spec" / "spec.toml").read_text())
