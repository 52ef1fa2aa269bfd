"""The spec table and its checker: every numbered row of the specification present, every limit and the global
conditions pinned by value, and a row out of limit, NaN or unmeasured fails."""
import json
import math
import subprocess
import sys
import tomllib

import pytest

from dovetail import ROOT, spec

SPEC_ROWS = {1: "Vref", 2: "temperature coefficient", 3: "line regulation", 4: "PSRR", 5: "noise",
             6: "current", 7: "mirror", 8: "phase margin", 9: "start-up", 10: "sink",
             11: "area", 12: "yield"}

# The limits fixed at milestone 1, by value: {row id: [lo, hi]} (None: no limit on that side), written once
# by tests/cases/pin_spec.py; and the table's global conditions ([meta]).  Nothing else of the table is pinned:
# a reworded condition or a renamed descriptive field needs no new pin, a changed limit or condition fails.
PINNED_LIMITS = ROOT / "tests" / "cases" / "spec_limits_m1.json"
PINNED_META = {"vdd": [1.0, 1.2, 1.3], "temps": [-40, 27, 125], "corners": ["tt", "ss", "ff", "sf", "fs"],
               "mc_samples_ci": 40, "mc_samples_full": 500, "mc_seed0": 1}
# Rows added after milestone 1 (the specification allows added rows), pinned by value the same way from the day
# they were added: the milestone-1 file stays as it was written, and a later row's limit never changes either.
PINNED_ADDED = {"psrr_min_band": [0.0, None], "vref_ripple": [None, 1.0]}


def pinned_limits() -> dict:
    """Every pinned row: the milestone-1 file's and the rows added since (no id in both)."""
    m1 = json.loads(PINNED_LIMITS.read_text())
    assert not set(m1) & set(PINNED_ADDED), "a row pinned twice"
    return {**m1, **PINNED_ADDED}


def pin_mismatches(meta: dict, rows: list, limits: dict, pinned_meta: dict) -> list[str]:
    """Every difference between the table (meta, rows) and the pinned limits and conditions."""
    out = []
    now = {r.id: [r.lo, r.hi] for r in rows}
    for rid, lims in limits.items():
        if rid not in now:
            out.append(f"spec row {rid} dropped")
        elif now[rid] != lims:
            out.append(f"limit of {rid} changed after milestone 1: {lims} -> {now[rid]}")
    out += [f"spec row {rid} is not pinned (a row added after milestone 1?)" for rid in now if rid not in limits]
    for k in sorted(set(pinned_meta) | set(meta)):
        if meta.get(k) != pinned_meta.get(k):
            out.append(f"[meta] {k} changed: {pinned_meta.get(k)!r} -> {meta.get(k)!r}")
    return out


def test_all_twelve_spec_rows_with_target_figures():
    _, rows = spec.load()
    for n, word in SPEC_ROWS.items():
        mine = [r for r in rows if r.spec_row == n]
        assert mine, f"row {n} of the specification ({word}) missing from the spec table"
        assert all(r.target.strip() for r in mine)
        assert any(word.lower() in (r.parameter + " " + r.target).lower() for r in mine), (n, word)
    assert {r.spec_row for r in rows} <= set(SPEC_ROWS) | {0}


def test_limits_pinned_at_milestone_1():
    """After milestone 1 a limit never changes: every row's id, lo and hi and the [meta] conditions equal the
    pinned values (no digest: a renamed or reworded descriptive field does not touch the pin)."""
    meta, rows = spec.load()
    m1 = json.loads(PINNED_LIMITS.read_text())
    assert len(m1) == 22 and all(isinstance(v, list) and len(v) == 2 for v in m1.values())
    limits = pinned_limits()
    assert len(limits) == 24 and all(isinstance(v, list) and len(v) == 2 for v in limits.values())
    assert pin_mismatches(meta, rows, limits, PINNED_META) == []


def _mutated_table(tmp_path, edit):
    """A copy of spec/spec.toml with one text edit, loaded."""
    text = (ROOT / "spec" / "spec.toml").read_text()
    new = edit(text)
    assert new != text, "the planted edit did not apply"
    f = tmp_path / "spec.toml"
    f.write_text(new)
    return spec.load(f)


@pytest.mark.parametrize("edit,expect", [
    (lambda t: t.replace("lo = 0.490\n", "lo = 0.48995\n", 1), "limit of vref_nom changed"),   # 1e-4 of the limit
    (lambda t: t.replace("hi = 0.04\n", "hi = 0.040004\n", 1), "limit of tile_area changed"),
    (lambda t: t.replace("lo = -5.0\n", "", 1), "limit of mirror_error_3s changed"),      # a side removed...
    (lambda t: t.replace('target = "(added) the start-up disconnects itself"\nhi = 100.0\n',
                         'target = "(added) the start-up disconnects itself"\nlo = 0.0\nhi = 100.0\n', 1),
     "limit of startup_off_current changed"),                                               # ...or added
    (lambda t: t[:t.index('[[row]]\nid = "mc_yield"')] + t[t.index("# ------", t.index('id = "mc_yield"')):],
     "spec row mc_yield dropped"),
    (lambda t: t.replace('id = "amp_gain"', 'id = "amp_gain_dc"', 1), "spec row amp_gain dropped"),
    # the rows added after milestone 1: a limit moved by 1e-4 (in the row's unit at a limit of 0) or the row dropped
    (lambda t: t.replace('anywhere in band"\nlo = 0.0\n', 'anywhere in band"\nlo = -0.0001\n', 1),
     "limit of psrr_min_band changed"),
    (lambda t: t.replace('below 1 mV"\nhi = 1.0\n', 'below 1 mV"\nhi = 1.0001\n', 1), "limit of vref_ripple changed"),
    (lambda t: t[:t.index('[[row]]\nid = "vref_ripple"')] + t[t.rindex("# end of the specification table"):],
     "spec row vref_ripple dropped"),
    (lambda t: t.replace("mc_samples_ci = 40", "mc_samples_ci = 39", 1), "[meta] mc_samples_ci changed"),
    (lambda t: t.replace('corners = ["tt", "ss", "ff", "sf", "fs"]', 'corners = ["tt", "ss", "ff"]', 1),
     "[meta] corners changed"),
    (lambda t: t.replace("temps = [-40, 27, 125]", "temps = [-40, 27, 120]", 1), "[meta] temps changed"),
    (lambda t: t.replace("mc_seed0 = 1", "mc_seed0 = 2", 1), "[meta] mc_seed0 changed"),
])
def test_pin_catches_a_planted_change(tmp_path, edit, expect):
    """The pin's comparison can fail: a limit moved by one part in 10^4, a side removed or added, a row dropped
    or renamed, a global condition changed, each on a copy of the table."""
    meta, rows = _mutated_table(tmp_path, edit)
    got = pin_mismatches(meta, rows, pinned_limits(), PINNED_META)
    assert any(expect in m for m in got), got


def test_pin_ignores_descriptive_fields(tmp_path):
    """A reworded condition or target figure leaves the pin satisfied (the pin is by value, not a digest)."""
    meta, rows = _mutated_table(tmp_path, lambda t: t.replace('target = "near 0.5 V"', 'target = "about 0.5 V"')
                                .replace('condition = "tt, 27 C, VDD 1.2 V"', 'condition = "tt, 27 C, 1.2 V"'))
    assert pin_mismatches(meta, rows, pinned_limits(), PINNED_META) == []


def test_no_limit_revised():
    """Milestone 1 revised no limit (the hand analysis, reports/analysis.md section (d3)), and a revision can only
    be made at milestone 1: the table holds none.  (What a revision must carry is tested on planted rows below.)"""
    _, rows = spec.load()
    assert [r.id for r in rows if r.revision] == []


def _row(**kw):
    base = dict(id="x", spec_row=1, parameter="p", blocks=["core"], condition="c", unit="V", target="b")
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
    {"hi": 1.0, "revision": {"reason": "r", "analysis_figure": "f", "milestone": 2, "target_lo": 0.0, "target_hi": 1}},
    {"hi": 1.0, "revision": {"reason": "r", "analysis_figure": "f", "milestone": 1, "target_hi": 1}},
])
def test_malformed_rows_rejected(bad):
    r = _row(**{k: v for k, v in bad.items() if v is not None})
    with pytest.raises(spec.SpecError):
        spec.parse_rows({"row": [r]})


@pytest.mark.parametrize("name", spec.REQUIRED)
def test_missing_field_rejected(name):
    r = _row(hi=1.0)
    del r[name]
    with pytest.raises(spec.SpecError, match=name):
        spec.parse_rows({"row": [r]})


def test_well_formed_revision_accepted():
    """The malformed-revision cases above fail for their own reason: the same revision, well formed, parses."""
    rev = {"reason": "r", "analysis_figure": "f", "milestone": 1, "target_lo": 0.0, "target_hi": 1}
    assert spec.parse_rows({"row": [_row(hi=1.0, revision=rev)]})[0].revision == rev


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
