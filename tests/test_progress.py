"""Progress on the console during long benches (dovetail.harness.progress_line): one line per bench and corner (and
view) as it finishes, naming bench, block, corner, view, points or samples and seconds; through pytest's output
capture to the console (tests/conftest.py: console_progress, and relay_progress for a subprocess's lines, as the
sign-off's characterisation is)."""
import io
import re
import subprocess
import sys
import textwrap
import time

import pytest

from dovetail import ROOT
from dovetail import harness as H
from dovetail.harness import Bench, run_grid, run_mc

IDEAL = """VDD vdd 0 1.2
R1 vdd out 30k
R2 out 0 10k tc1=1e-3
"""


def ideal_bench(name="ideal"):
    return Bench("test", name, circuit=IDEAL, measure="op\nlet vo = v(out)", outputs=("vo",), use_kit=False)


LINE = re.compile(r"^bench test/ideal (grid|mc): corner (\w+), view (\w+), (\d+) (points|samples), "
                  r"(\d+\.\d) s since the bench started \(its decks (\d+\.\d) s\)$")


@pytest.fixture
def stderr_lines(tmp_path, monkeypatch):
    """The harness's default route (sys.__stderr__) into a buffer; results under tmp_path."""
    monkeypatch.setattr(H, "RESULTS", tmp_path / "results")
    monkeypatch.setattr(H, "PROGRESS_SINK", None)
    monkeypatch.delenv(H.PROGRESS_ENV, raising=False)
    buf = io.StringIO()
    monkeypatch.setattr(sys, "__stderr__", buf)
    # each line starts with a carriage return (over a progress display): lines are split at newlines only
    return lambda: [l.removeprefix("\r") for l in buf.getvalue().split("\n")[:-1]]


def test_grid_one_line_per_corner_and_view(stderr_lines, monkeypatch):
    """Two corners x two views on five workers: each corner's points are split over two decks, and its line comes
    once, when both are done, with all its points; its seconds are its decks' (each held 0.3 s longer here) and
    those since the bench started."""
    job = H._grid_job

    def slow_job(*a):
        time.sleep(0.3)
        return job(*a)
    monkeypatch.setattr(H, "_grid_job", slow_job)
    run_grid(ideal_bench(), corners=("tt", "ss"), vdds=(1.0, 1.2), temps=(27.0,), views=("schematic", "extracted"),
             workers=5)
    got = [LINE.match(l) for l in stderr_lines()]
    assert all(got) and len(got) == 4, stderr_lines()
    assert sorted((m[1], m[2], m[3], m[4], m[5]) for m in got) == sorted(
        ("grid", c, v, "2", "points") for c in ("tt", "ss") for v in ("schematic", "extracted"))
    assert all(float(m[7]) >= 0.6 and float(m[6]) >= 0.3 for m in got), stderr_lines()


def test_grid_quiet_writes_no_line(stderr_lines):
    run_grid(ideal_bench(), corners=("tt",), vdds=(1.2,), temps=(27.0,), workers=1, progress=False)
    assert stderr_lines() == []


def test_mc_one_line_for_its_corner(stderr_lines):
    run_mc(ideal_bench(), n=4, corner="ss", workers=2, chunks=2)
    got = [LINE.match(l) for l in stderr_lines()]
    assert all(got) and len(got) == 1, stderr_lines()
    assert got[0].group(1, 2, 3, 4, 5) == ("mc", "ss", "schematic", "4", "samples")


def test_line_goes_to_the_sink_or_the_named_file(tmp_path, monkeypatch, stderr_lines):
    f = tmp_path / "progress.txt"
    monkeypatch.setenv(H.PROGRESS_ENV, str(f))
    H.progress_line("one")
    assert f.read_text() == "one\n" and stderr_lines() == []
    got = []
    monkeypatch.setattr(H, "PROGRESS_SINK", got.append)
    H.progress_line("two\n")
    assert got == ["two"] and f.read_text() == "one\n" and stderr_lines() == []


INNER_TEST = '''
import subprocess, sys
from dovetail import harness as H
from dovetail.harness import Bench, run_grid

def test_bench(tmp_path, monkeypatch, relay):
    monkeypatch.setattr(H, "RESULTS", tmp_path / "results")
    print("a captured print")
    run_grid(Bench("test", "ideal", circuit="VDD vdd 0 1.2\\nR1 vdd out 30k\\nR2 out 0 10k\\n",
                   measure="op\\nlet vo = v(out)", outputs=("vo",), use_kit=False),
             corners=("ff",), vdds=(1.2,), temps=(27.0,), workers=1)
    with relay(tmp_path / "p.txt", every=0.1):
        subprocess.run([sys.executable, "-c", "from dovetail.harness import progress_line; "
                        "progress_line('a line of a subprocess')"], check=True)
'''


def _inner(tmp_path, console: bool) -> str:
    """A pytest session (output captured, as in `make test`) whose conftest loads tests/conftest.py's helpers; with
    `console` its pytest_configure sends the progress lines to the console."""
    d = tmp_path / ("console" if console else "captured")
    d.mkdir()
    (d / "conftest.py").write_text(textwrap.dedent(f'''
        import importlib.util
        import pytest
        spec = importlib.util.spec_from_file_location("dovetail_conftest", {str(ROOT / "tests" / "conftest.py")!r})
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)

        @pytest.fixture
        def relay():
            return mod.relay_progress
        ''') + ("\ndef pytest_configure(config):\n    mod.console_progress(config)\n" if console else ""))
    (d / "test_inner.py").write_text(INNER_TEST)
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(d)], cwd=d,
                       capture_output=True, text=True, env={**__import__("os").environ, "PYTHONPATH": str(ROOT)},
                       timeout=300)
    assert p.returncode == 0 and "1 passed" in p.stdout, p.stdout + p.stderr
    return p.stdout + p.stderr


def test_lines_reach_the_console_through_pytest_capture(tmp_path):
    """With console_progress, the bench's line and a subprocess's relayed line appear on the console of a pytest
    session that captures output; without it (the control) both stay in the captured output, as a print does."""
    out = _inner(tmp_path, console=True)
    assert re.search(r"^bench test/ideal grid: corner ff, view schematic, 1 points, \d+\.\d s", out, re.M), out
    assert re.search(r"^a line of a subprocess$", out, re.M), out
    assert "a captured print" not in out
    control = _inner(tmp_path, console=False)
    assert "bench test/ideal" not in control and "a line of a subprocess" not in control, control


def test_make_test_prints_the_slowest_tests():
    """The Makefile's `test` target runs pytest with --durations (CI's log ends with the slowest tests)."""
    text = (ROOT / "Makefile").read_text()
    m = re.search(r"^test:[^\n]*\n((?:\t[^\n]*\n)+)", text, re.M)
    assert m, "no Makefile target test"
    call = next(l for l in m.group(1).splitlines() if "-m pytest" in l)
    n = re.search(r"\s--durations=(\d+)\s", call)
    assert n and int(n.group(1)) >= 10, call


SIGNOFF_CONFTEST = """
import importlib.util, subprocess, sys, types
from pathlib import Path
spec = importlib.util.spec_from_file_location("dovetail_conftest", {conftest!r})
mod = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mod)
mod.PROGRESS_DIR = Path({folder!r})


def signoff(block, echo):
    # in place of the sign-off: a step line here, a bench line from a subprocess (as the characterisation's)
    echo(f"layout {{block}}: PASS (1.0 s)")
    subprocess.run([sys.executable, "-c", "from dovetail.harness import progress_line; "
                    "progress_line('bench startup/startup grid: corner ss, view extracted, 4 points')"], check=True)
    return types.SimpleNamespace(results={{}})


mod.flow.signoff = signoff
mod.flow.kit_changed_since = lambda t0: []
signed_off = mod.signed_off


def pytest_configure(config):
    mod.console_progress(config)
"""


def test_signoff_fixture_lines_reach_the_console(tmp_path):
    """tests/conftest.py's `signed_off` (its sign-off replaced by a stand-in, in a pytest session of its own) puts the
    sign-off's step lines and its subprocess's bench lines on the console while pytest captures the output."""
    d = tmp_path / "session"
    d.mkdir()
    (d / "conftest.py").write_text(SIGNOFF_CONFTEST.format(conftest=str(ROOT / "tests" / "conftest.py"),
                                                           folder=str(tmp_path / "progress")))
    (d / "test_inner.py").write_text("def test_x(signed_off):\n    print('a captured print')\n")
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(d)], cwd=d,
                       capture_output=True, text=True, env={**__import__("os").environ, "PYTHONPATH": str(ROOT)},
                       timeout=300)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "1 passed" in p.stdout, out
    assert re.search(r"^sign-off: layout startup: PASS \(1\.0 s\)$", out, re.M), out
    assert re.search(r"^bench startup/startup grid: corner ss, view extracted, 4 points$", out, re.M), out
    assert "a captured print" not in out
