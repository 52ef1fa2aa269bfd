"""Session fixtures and bookkeeping.

- The one list of what is not met (dovetail/unmet.py): what tests record, and the floorplan budget's verdict,
  are cleared at the start, and every test's outcome is written to build/test_outcomes.json at the end, so that
  the list can say which planted faults' tests ran and passed (and whether the budget was checked) in this
  session.  `make test` prints the list after pytest.
- Reports: DOVETAIL_REPORTS points the generated block reports and plots at build/reports (a clean clone stays
  clean after `make test`; tests/test_clean_tree.py checks it).
- `signed_off`: `make signoff` (layout, DRC, LVS, PEX, extracted benches) of every block with a layout, once
  per session.
- Progress on the console: pytest captures what tests print, so the harness's progress lines (one per bench and
  corner, dovetail.harness.progress_line) and the sign-off's step lines go to pytest's terminal with the capture
  suspended for the line (console_progress); the sign-off's characterisation runs in a subprocess, whose lines
  are relayed from the file $DOVETAIL_PROGRESS names (relay_progress)."""
import contextlib
import json
import os
import shutil
import sys
import threading
import time

import pytest

from dovetail import BUILD, flow, harness, unmet

# `make test` leaves a clean clone clean: the block reports and plots the tests generate go under build/
# (dovetail.characterize.report_dir); the committed ones change only through `make characterize`/`make spec`.
os.environ["DOVETAIL_REPORTS"] = str(BUILD / "reports")

_OUTCOMES: dict[str, str] = {}
SIGNED_OFF = ("startup", "clk")      # blocks with a layout script (tests/test_signoff.py holds every such block here)


def pytest_sessionstart(session):
    shutil.rmtree(unmet.RECORDED, ignore_errors=True)
    unmet.OUTCOMES.unlink(missing_ok=True)
    (BUILD / unmet.BUDGET).unlink(missing_ok=True)      # the floorplan budget stands as checked in this session


def console_progress(config):
    """Send the harness's progress lines to pytest's terminal, past its output capture (suspended for each line,
    as pytest's live log does); without a terminal reporter (pytest -p no:terminal) they go to sys.__stderr__."""
    lock = threading.Lock()

    def sink(line: str) -> None:
        # looked up per line: conftest's pytest_configure runs before the terminal reporter is registered
        tr = config.pluginmanager.getplugin("terminalreporter")
        capman = config.pluginmanager.getplugin("capturemanager")
        with lock, (capman.global_and_fixture_disabled() if capman else contextlib.nullcontext()):
            if tr is None:
                sys.__stderr__.write(line + "\n")
                sys.__stderr__.flush()
                return
            tr.ensure_newline()
            if getattr(getattr(tr, "_tw", None), "width_of_current_line", 0):
                tr.write("\n")         # after the dots of `pytest -q`, on a line of its own
            tr.write_line(line)
            tr.flush()
    harness.PROGRESS_SINK = sink


def pytest_configure(config):
    console_progress(config)


def pytest_unconfigure(config):
    harness.PROGRESS_SINK = None


PROGRESS_DIR = BUILD / "progress"      # the files a subprocess's progress lines are relayed from


@contextlib.contextmanager
def relay_progress(path, every: float = 0.5):
    """While open: $DOVETAIL_PROGRESS names `path` (a subprocess's harness appends its progress lines there) and a
    thread passes each complete line on to dovetail.harness.progress_line, at the latest `every` seconds later."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")
    before = os.environ.get(harness.PROGRESS_ENV)
    os.environ[harness.PROGRESS_ENV] = str(path)
    stop = threading.Event()
    state = {"at": 0, "rest": ""}

    def drain():
        with open(path) as f:
            f.seek(state["at"])
            text = f.read()
            state["at"] = f.tell()
        *lines, state["rest"] = (state["rest"] + text).split("\n")
        for line in lines:
            harness.progress_line(line)

    def loop():
        while not stop.wait(every):
            drain()
    t = threading.Thread(target=loop, name="progress relay", daemon=True)
    t.start()
    try:
        yield
    finally:
        stop.set()
        t.join()
        drain()
        if state["rest"]:
            harness.progress_line(state["rest"])
        if before is None:
            os.environ.pop(harness.PROGRESS_ENV, None)
        else:
            os.environ[harness.PROGRESS_ENV] = before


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
        # its step lines and its characterisation's bench lines reach the console as they come
        with relay_progress(PROGRESS_DIR / f"signoff_{b}.txt"):
            res = flow.signoff(b, echo=lambda line: harness.progress_line("sign-off: " + line))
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
