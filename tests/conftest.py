"""Session fixtures and bookkeeping.

- The one list of what is not met (dovetail/unmet.py): what tests record, and the floorplan budget's verdict,
  are cleared at the start, and every test's outcome is written to build/test_outcomes.json at the end, so that
  the list can say which planted faults' tests ran and passed (and whether the budget was checked) in this
  session.  `make test` prints the list after pytest.
- Reports: DOVETAIL_REPORTS points the generated block reports and plots at build/reports (a clean clone stays
  clean after `make test`; tests/test_clean_tree.py checks it).
- `signed_off`: `make signoff` (layout, DRC, LVS, PEX, extracted benches) of every block with a layout, once
  per session."""
import json
import os
import shutil
import time

import pytest

from dovetail import BUILD, flow, unmet

# `make test` leaves a clean clone clean: the block reports and plots the tests generate go under build/
# (dovetail.characterize.report_dir); the committed ones change only through `make characterize`/`make spec`.
os.environ["DOVETAIL_REPORTS"] = str(BUILD / "reports")

_OUTCOMES: dict[str, str] = {}
SIGNED_OFF = ("startup",)      # blocks with a layout script


def pytest_sessionstart(session):
    shutil.rmtree(unmet.RECORDED, ignore_errors=True)
    unmet.OUTCOMES.unlink(missing_ok=True)
    (BUILD / unmet.BUDGET).unlink(missing_ok=True)      # the floorplan budget stands as checked in this session


_DURATIONS: dict[str, float] = {}
DURATIONS = BUILD / "test_durations.json"     # seconds per test (setup + call + teardown), for make bench's stages


def pytest_runtest_logreport(report):
    _DURATIONS[report.nodeid] = _DURATIONS.get(report.nodeid, 0.0) + float(report.duration)
    if report.when == "call" or report.outcome != "passed":
        prev = _OUTCOMES.get(report.nodeid)
        if prev is None or prev == "passed":
            _OUTCOMES[report.nodeid] = report.outcome


def pytest_sessionfinish(session, exitstatus):
    unmet.OUTCOMES.parent.mkdir(parents=True, exist_ok=True)
    unmet.OUTCOMES.write_text(json.dumps(_OUTCOMES, indent=0))
    DURATIONS.write_text(json.dumps({"workers": os.environ.get("DOVETAIL_WORKERS") or str(os.cpu_count()),
                                     "tests": _DURATIONS}, indent=0))


@pytest.fixture(scope="session")
def signed_off():
    """`make signoff` of every block with a layout, once per session: layout, DRC, LVS, PEX and the extracted
    benches (verdicts recorded in build/flow/<block>/ for the unmet list); the kit must be untouched by all of
    it.  Each step's Result is returned by name."""
    t0 = time.time()
    got = {}
    for b in SIGNED_OFF:
        res = flow.signoff(b)
        got[b] = {"signoff": res, **{k: res.results.get(k) for k in ("layout", "drc", "lvs", "pex", "characterize")}}
    yield got
    changed = flow.kit_changed_since(t0)
    assert not changed, f"the flow wrote into the kit: {changed[:5]}"


@pytest.fixture
def isolated_blocks(monkeypatch):
    """For tests that drive a block's characterize.py with planted or recorded harness results: a fresh bench
    memo (planted grids never reach a real characterisation in the same process), and the committed plots and
    reports untouched."""
    from dovetail import ROOT
    from dovetail import blockbench as bb
    monkeypatch.setattr(bb, "MEMO", {})
    watched = sorted(ROOT.glob("blocks/*/*.png")) + sorted(ROOT.glob("blocks/*/report.md"))
    before = {f: f.stat().st_mtime_ns for f in watched}
    yield
    assert {f: f.stat().st_mtime_ns for f in watched} == before, "a test wrote into blocks/"
