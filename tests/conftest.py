"""Session bookkeeping for the one list of what is not met (dovetail/unmet.py): what tests record is cleared at
the start, and every test's outcome is written to build/test_outcomes.json at the end, so that the list can say
which planted faults' tests ran and passed in this session.  `make test` prints the list after pytest."""
import json
import shutil

from dovetail import unmet

_OUTCOMES: dict[str, str] = {}


def pytest_sessionstart(session):
    shutil.rmtree(unmet.RECORDED, ignore_errors=True)
    unmet.OUTCOMES.unlink(missing_ok=True)


def pytest_runtest_logreport(report):
    if report.when == "call" or report.outcome != "passed":
        prev = _OUTCOMES.get(report.nodeid)
        if prev is None or prev == "passed":
            _OUTCOMES[report.nodeid] = report.outcome


def pytest_sessionfinish(session, exitstatus):
    unmet.OUTCOMES.parent.mkdir(parents=True, exist_ok=True)
    unmet.OUTCOMES.write_text(json.dumps(_OUTCOMES, indent=0))
